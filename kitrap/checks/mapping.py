"""Mapping check: Yosys maps a small design onto a written library, and OpenSTA reads it."""

import argparse
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

from kitrap.errors import KitrapError

DESIGNS = Path(__file__).parent / "designs"
COMBINATIONAL = ("adder4", DESIGNS / "adder4.v")
REGISTERED = ("adder4_registered", DESIGNS / "adder4_registered.v")
COUNTER = ("counter4", DESIGNS / "counter4.v")
SEQUENTIAL = (REGISTERED, COUNTER)

_CELL = re.compile(r'\bcell\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{')
_PIN = re.compile(r'\bpin\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{\s*direction\s*:\s*"?(\w+)"?')
_FUNCTION = re.compile(r'\bfunction\s*:\s*"([^"]*)"')
_FF = re.compile(r"\bff\s*\(")
_COMMENT = re.compile(r"/\*.*?\*/", re.DOTALL)


class Findings(list):
    """Problems found (empty when the library passes), with notes on what was run or skipped."""

    def __init__(self, problems=(), notes=()):
        super().__init__(problems)
        self.notes = list(notes)


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise KitrapError(f"mapping check: executable {name} not found on PATH")
    return path


def library_cells(liberty_path: Path) -> dict:
    """Cell name -> (input pins, output functions, has an ff group), read loosely from the text."""
    try:
        text = _COMMENT.sub(" ", liberty_path.read_text())
    except OSError as error:
        raise KitrapError(f"mapping check: cannot read Liberty {liberty_path} ({error.strerror})") from None
    except UnicodeDecodeError:
        raise KitrapError(f"mapping check: Liberty {liberty_path} is not text") from None

    starts = list(_CELL.finditer(text))
    cells = {}
    for index, match in enumerate(starts):
        block = text[match.end():starts[index + 1].start() if index + 1 < len(starts) else len(text)]
        inputs = [name for name, direction in _PIN.findall(block) if direction == "input"]
        cells[match.group(1)] = (inputs, _FUNCTION.findall(block), bool(_FF.search(block)))
    return cells


def has_buffer(cells: dict) -> bool:
    for inputs, functions, _ in cells.values():
        if len(inputs) == 1 and len(functions) == 1 and functions[0].replace(" ", "").strip("()") == inputs[0]:
            return True
    return False


# ABC's scorr prints this for every purely combinational network, whatever the library, so
# it is the one warning line that is not held against the library.
BENIGN = ('ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").',)

_PROBLEM = re.compile(r"\b(warning|error)s?\b|cannot be used", re.IGNORECASE)


def log_problems(tool_name: str, log: str) -> list[str]:
    return [f"{tool_name}: {line.strip()}" for line in log.splitlines()
            if _PROBLEM.search(line) and line.strip() not in BENIGN]


def _run(command: list[str], workdir: Path) -> tuple[int, str]:
    run = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


def synthesise(liberty_path: Path, workdir: Path, top: str, design: Path, flops: bool) -> tuple[list[str], Path]:
    netlist = workdir / f"{top}.mapped.v"
    mapped = workdir / f"{top}.mapped.json"
    steps = [f"read_verilog {design}", f"synth -top {top} -flatten"]
    if flops:
        steps.append(f"dfflibmap -liberty {liberty_path}")
    steps += [f"abc -liberty {liberty_path}", "opt_clean", f"stat -liberty {liberty_path}",
              f"write_verilog -noattr {netlist}", f"write_json {mapped}"]
    script = workdir / f"{top}.ys"
    script.write_text("\n".join(steps) + "\n")

    code, log = _run([tool("yosys"), "-s", str(script)], workdir)
    (workdir / f"{top}.yosys.log").write_text(log)
    problems = log_problems("yosys", log)
    if code != 0:
        problems.append(f"yosys: exit status {code} (log in {workdir / (top + '.yosys.log')})")
    return problems, mapped


def mapped_cells(mapped: Path, top: str) -> dict[str, int]:
    try:
        modules = json.loads(mapped.read_text())["modules"]
        cells = modules[top]["cells"].values()
    except (OSError, ValueError, KeyError) as error:
        raise KitrapError(f"mapping check: no mapped netlist of {top} in {mapped} ({error})") from None
    counts = {}
    for cell in cells:
        counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    return counts


def read_in_sta(liberty_path: Path, workdir: Path, top: str, netlist: Path | None) -> list[str]:
    lines = [f"read_liberty {liberty_path}"]
    if netlist is not None:
        lines += [f"read_verilog {netlist}", f"link_design {top}"]
    lines.append('puts "sta finished"')
    script = workdir / f"{top}.sta.tcl"
    script.write_text("\n".join(lines) + "\n")

    code, log = _run([tool("sta"), "-no_init", "-exit", str(script)], workdir)
    (workdir / f"{top}.sta.log").write_text(log)
    problems = log_problems("sta", log)
    if code != 0 or "sta finished" not in log:
        problems.append(f"sta: did not finish reading (exit status {code}, log in {workdir / (top + '.sta.log')})")
    return problems


def check_mapping(liberty_path, workdir) -> Findings:
    liberty_path = Path(liberty_path).resolve()
    workdir = Path(workdir).resolve()
    tool("yosys")
    tool("sta")
    if not liberty_path.is_file():
        raise KitrapError(f"mapping check: Liberty {liberty_path} not found")
    cells = library_cells(liberty_path)
    if not cells:
        raise KitrapError(f"mapping check: Liberty {liberty_path} holds no cell")
    flops = any(ff for _, _, ff in cells.values())
    workdir.mkdir(parents=True, exist_ok=True)

    findings = Findings()
    designs = [COMBINATIONAL]
    if flops:
        designs += SEQUENTIAL
    else:
        findings.notes.append(f"{liberty_path.name} holds no ff cell, so dfflibmap and the designs with "
                              f"registers ({', '.join(top for top, _ in SEQUENTIAL)}) were skipped")

    for top, design in designs:
        problems, mapped = synthesise(liberty_path, workdir, top, design, (top, design) in SEQUENTIAL)
        findings += problems
        if any(line.startswith("yosys: exit status") for line in problems):
            # ABC's &nf mapper crashes on a library without a buffer ("ABC failed with status B")
            # and refuses one with fewer than three cell functions, so we name the likely cause.
            if not has_buffer(cells):
                findings.append(f"{top}: {liberty_path.name} holds no buffer cell, which abc -liberty needs")
            findings += read_in_sta(liberty_path, workdir, top, None)
            continue
        counts = mapped_cells(mapped, top)
        if not counts:
            findings.append(f"{top}: the mapped netlist holds no cell")
        foreign = sorted(name for name in counts if name not in cells)
        if foreign:
            findings.append(f"{top}: cells not in the library: {', '.join(foreign)}")
        findings.notes.append(f"{top}: " + ", ".join(f"{count} {name}" for name, count in sorted(counts.items())))
        findings += read_in_sta(liberty_path, workdir, top, workdir / f"{top}.mapped.v")
    return findings


def main(arguments=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m kitrap.checks.mapping")
    parser.add_argument("libraries", type=Path, nargs="+", metavar="LIB")
    parser.add_argument("--build", type=Path, default=Path("build"), help="folder of the check's work")
    arguments = parser.parse_args(arguments)
    failed = 0
    for path in arguments.libraries:
        workdir = arguments.build / "checks" / "mapping" / f"{path.parent.name}_{path.stem}"
        try:
            findings = check_mapping(path, workdir)
        except KitrapError as error:
            findings = Findings([str(error)])
        for note in findings.notes:
            print(f"  note: {note}")
        if findings:
            failed += 1
            print(f"FAIL {path}")
            for problem in findings:
                print(f"  {problem}")
        else:
            print(f"PASS {path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
