"""Reference runs in ngspice: one thread a run, one run folder a worker, models loaded once a worker."""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .errors import KitrapError, MeasureError, NgspiceError, SettingError

RUN_MARK = "@@run"
MEASURE_LINE = re.compile(r"^\s*\.meas(?:ure)?\s+tran\s+(\S+)", re.IGNORECASE | re.MULTILINE)
END_LINE = re.compile(r"^\s*\.end\s*$", re.IGNORECASE | re.MULTILINE)
ANALYSIS_TIME = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S*)\s*$", re.MULTILINE)

# Lines that mean a run cannot be trusted. A failed .meas also prints "Error: measure ...",
# which is judged against the bench's list of measures that may be missing instead.
FATAL = [
    re.compile(r"^Error(?!: measure)", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
    re.compile(r"^\s*fatal", re.IGNORECASE),
]


def executable() -> str:
    path = shutil.which("ngspice")
    if path is None:
        raise NgspiceError("ngspice is not on PATH")
    return path


def default_workers() -> int:
    """KITRAP_WORKERS when it is set, taken as given, else every core that this process may use."""
    value = os.environ.get("KITRAP_WORKERS")
    if value is None:
        return usable_cores()
    if not re.fullmatch(r"[0-9]+", value) or int(value) < 1:
        raise SettingError(f"KITRAP_WORKERS={value!r} is not a positive whole number")
    return int(value)


def usable_cores(root: Path = Path("/")) -> int:
    """The cores of this process's affinity, no more than its cgroup's CPU quota rounded up."""
    try:
        cores = len(os.sched_getaffinity(0))
    except AttributeError:
        cores = os.cpu_count() or 1
    quota = cpu_quota(root)
    if quota is not None:
        cores = min(cores, math.ceil(quota))
    return max(1, cores)


def cpu_quota(root: Path = Path("/")) -> float | None:
    """The smallest CPU quota (in cores) of this process's cgroup and the cgroups above it, or None.

    Both cgroup v2 (cpu.max) and v1 (cpu.cfs_quota_us) are read. A quota file that is missing, cannot
    be read or does not parse counts as no quota.
    """
    mount = Path(root) / "sys" / "fs" / "cgroup"
    own = _own_cgroups(Path(root) / "proc" / "self" / "cgroup")
    quotas = []
    for folder in _up_to(mount, own.get("v2", "/")):
        quotas.append(_quota_v2(folder / "cpu.max"))
    for folder in _up_to(mount / "cpu", own.get("cpu", "/")):
        quotas.append(_quota_v1(folder / "cpu.cfs_quota_us", folder / "cpu.cfs_period_us"))
    found = [quota for quota in quotas if quota is not None]
    return min(found) if found else None


def _own_cgroups(path: Path) -> dict:
    """The cgroup paths of /proc/self/cgroup: "v2" for the unified line, "cpu" for the v1 cpu line."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError):
        return {}
    found = {}
    for line in lines:
        parts = line.split(":", 2)
        if len(parts) != 3:
            continue
        hierarchy, controllers, cgroup = parts
        if hierarchy == "0" and controllers == "":
            found["v2"] = cgroup
        elif "cpu" in controllers.split(","):
            found["cpu"] = cgroup
    return found


def _up_to(mount: Path, cgroup: str) -> list[Path]:
    """The folder of a cgroup under its mount and every folder above it, up to the mount."""
    folders = [mount]
    for part in Path(cgroup).parts:
        if part in ("/", "", ".", ".."):
            continue
        folders.append(folders[-1] / part)
    return folders


def _quota_v2(path: Path) -> float | None:
    try:
        words = path.read_text().split()
    except (OSError, UnicodeDecodeError):
        return None
    if len(words) != 2 or words[0] == "max":
        return None
    return _ratio(words[0], words[1])


def _quota_v1(quota_path: Path, period_path: Path) -> float | None:
    try:
        quota, period = quota_path.read_text().strip(), period_path.read_text().strip()
    except (OSError, UnicodeDecodeError):
        return None
    return _ratio(quota, period)


def _ratio(quota: str, period: str) -> float | None:
    # v1 writes -1 for no quota, which fails the digit test like any garbled value
    if not (re.fullmatch(r"[0-9]+", quota) and re.fullmatch(r"[0-9]+", period)):
        return None
    if int(quota) == 0 or int(period) == 0:
        return None
    return int(quota) / int(period)


def write_spinit(folder: Path):
    """ngspice reads .spiceinit from its working folder. The kit's own sets ngbehavior=hsa, without which
    the delay of kitrap_nand2_1 at ff, -40 C, 1.95 V (10 ps, 9.5 fF) comes out 5% slower."""
    from . import kit
    (Path(folder) / ".spiceinit").write_text(kit.spinit_path().read_text())


def run_script(text: str, folder: Path, name: str) -> str:
    """Run one deck with its own .control block and return what ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    write_spinit(folder)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([executable(), "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True, errors="replace")
    output = result.stdout + "\n" + result.stderr
    if result.returncode != 0:
        raise NgspiceError(f"ngspice failed on {name} (exit {result.returncode}): {_first_fatal(output)}")
    fatal = _first_fatal(output, default=None)
    if fatal is not None:
        raise NgspiceError(f"ngspice reported an error on {name}: {fatal}")
    return output


def _first_fatal(output: str, default: str | None = "no message") -> str | None:
    for line in output.splitlines():
        if any(pattern.search(line) for pattern in FATAL):
            return line.strip()
    return default


def measure_names(deck_text: str) -> list[str]:
    return [name.lower() for name in MEASURE_LINE.findall(deck_text)]


def control_block(points: list[dict], first_index: int = 0, timed: bool = False) -> str:
    lines = [".control", "set noaskquit", "set num_threads=1"]
    for offset, params in enumerate(points):
        for key, value in params.items():
            lines.append(f"alterparam {key}={float(value)!r}")
        lines.append("reset")
        lines.append(f"echo {RUN_MARK} {first_index + offset}")
        lines.append("run")
        # reset clears ngspice's clock, which makes this the analysis time of one run alone
        if timed:
            lines.append("rusage time")
    lines += ["quit", ".endc"]
    return "\n".join(lines) + "\n"


def with_control(deck_text: str, points: list[dict], first_index: int = 0, timed: bool = False) -> str:
    if re.search(r"^\s*\.control", deck_text, re.IGNORECASE | re.MULTILINE):
        raise NgspiceError("deck already holds a .control block")
    ends = list(END_LINE.finditer(deck_text))
    block = control_block(points, first_index, timed)
    if not ends:
        return deck_text.rstrip() + "\n" + block + ".end\n"
    cut = ends[-1].start()
    return deck_text[:cut] + block + deck_text[cut:]


def split_runs(output: str, count: int, first_index: int, name: str) -> list[str]:
    pieces = re.split(rf"^{RUN_MARK} (\d+)\s*$", output, flags=re.MULTILINE)
    runs = {}
    for k in range(1, len(pieces) - 1, 2):
        runs[int(pieces[k])] = pieces[k + 1]
    missing = [first_index + k for k in range(count) if first_index + k not in runs]
    if missing:
        raise NgspiceError(f"{name}: ngspice printed nothing for runs {missing}")
    return [runs[first_index + k] for k in range(count)]


def analysis_time(text: str, where: str) -> tuple[float, str]:
    """The analysis time that rusage printed in one run's output, and the output without that line."""
    found = ANALYSIS_TIME.findall(text)
    if len(found) != 1:
        raise NgspiceError(f"{where}: expected one analysis time, ngspice printed {len(found)}")
    try:
        seconds = float(found[0])
    except ValueError:
        raise NgspiceError(f"{where}: analysis time {found[0]!r} is not a number") from None
    if not seconds >= 0:
        raise NgspiceError(f"{where}: analysis time {found[0]!r} is not a time")
    return seconds, ANALYSIS_TIME.sub("", text)


def run_points(deck_path: Path, points: list[dict], may_fail=(), workers: int | None = None,
               folder: Path | None = None, timed: bool = False):
    """Run one deck at many .param sets; returns each run's .meas values (None only where allowed).

    With timed, it returns the values and, beside them, ngspice's analysis time of each run in
    seconds, which leaves out the load of the deck and its models.
    """
    from .spice.measure import parse_output

    deck_path = Path(deck_path)
    folder = deck_path.parent / "ngspice" if folder is None else Path(folder)
    if not deck_path.is_file():
        raise NgspiceError(f"deck {deck_path} not found")
    deck_text = deck_path.read_text()
    names = measure_names(deck_text)
    if not names:
        raise NgspiceError(f"{deck_path}: deck has no .meas tran lines")
    allowed = {name.lower() for name in may_fail}
    workers = workers or default_workers()
    chunks = _chunks(points, workers)

    def work(job):
        worker, (start, chunk) = job
        text = with_control(_absolute_includes(deck_text, deck_path.parent), chunk, start, timed)
        try:
            output = run_script(text, folder / f"worker-{os.getpid()}-{worker}", deck_path.stem)
        except NgspiceError as error:
            raise NgspiceError(f"{deck_path}: {error}") from None
        return start, split_runs(output, len(chunk), start, str(deck_path))

    results: list[dict | None] = [None] * len(points)
    seconds: list[float | None] = [None] * len(points)
    with ThreadPoolExecutor(max_workers=len(chunks)) as pool:
        for start, outputs in pool.map(work, enumerate(chunks)):
            for offset, text in enumerate(outputs):
                index = start + offset
                if timed:
                    seconds[index], text = analysis_time(text, f"{deck_path} run {index}")
                try:
                    values = parse_output(text)
                except MeasureError as error:
                    raise MeasureError(f"{deck_path}: {error}") from None
                results[index] = _checked(values, names, allowed, deck_path, points[index])
    return (results, seconds) if timed else results


def _checked(values: dict, names: list[str], allowed: set, deck_path: Path, params: dict) -> dict:
    kept = {}
    for name in names:
        value = values.get(name)
        if value is None and name not in allowed:
            state = "failed" if name in values else "was not printed"
            raise MeasureError(f"{deck_path}: measure {name} {state} at {params}")
        kept[name] = value
    return kept


def _chunks(points: list, workers: int) -> list[tuple[int, list]]:
    count = max(1, min(workers, len(points)))
    size = -(-len(points) // count)
    return [(start, points[start:start + size]) for start in range(0, len(points), size)]


def _absolute_includes(text: str, base: Path) -> str:
    """Run folders sit elsewhere, so relative .include and .lib paths are made absolute."""
    def fix(match):
        keyword, quote, path, rest = match.group(1), match.group(2), match.group(3), match.group(4)
        resolved = Path(path) if os.path.isabs(path) else (base / path).resolve()
        return f"{keyword} {quote}{resolved}{quote}{rest}"
    return re.sub(r"^(\s*\.(?:include|inc|lib))\s+(\"?)([^\"\s]+)\2(.*)$", fix, text,
                  flags=re.IGNORECASE | re.MULTILINE)


def main(argv=None) -> int:
    """`python -m kitrap.ngspice workers` prints the worker count, which the Makefile hands to pytest."""
    argv = sys.argv[1:] if argv is None else argv
    if argv != ["workers"]:
        print("usage: python -m kitrap.ngspice workers", file=sys.stderr)
        return 2
    try:
        print(default_workers())
    except KitrapError as error:
        print(f"kitrap: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
