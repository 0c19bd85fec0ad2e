"""Our solver against ngspice, one worker each, on inverter chains, a batch, the leaf cells and a column."""

import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import arcs, decks, flow, kit, ngspice, pins
from . import corners as corner_files
from .errors import KitrapError, MeasureError, NgspiceError
from .files import write_atomic

TEMPLATES = Path(__file__).resolve().parent.parent / "bench"
CORNERS = Path("corners/bench.toml")
CORNER = "tt_025C_1v80"
INVERTER = Path("cells/kitrap_inv_1.sp")

CASES = ("chains", "batch", "cells", "column")
STAGES = (4, 16, 64, 256)

# chains
SLEW = 50e-12                    # 20-80% of the input ramp
LOAD = 2e-15                     # each stage's own load, beside the next stage's input
# Each stage gets twice the 41 ps stage delay that ngspice gives the 64-stage chain at 50 ps, counted
# from the end of the input ramp, and the last edge a tail after that.
STAGE_TIME = 80e-12
TAIL = 0.2e-9

BATCH_STAGES = 16
BATCH_SLEWS = tuple(10e-12 * (1.5e-9 / 10e-12) ** (k / 19) for k in range(20))
WARM_UP_STAGES = 4

TIME_KINDS = ("delay", "when")   # kinds of .meas whose value is a time
SPLIT = ("bl_read", "blb_read")  # bitline levels of the column's read


@dataclass
class Job:
    deck: Path
    points: list[dict]


@dataclass
class Case:
    name: str
    jobs: list[Job]
    note: str = ""

    @property
    def runs(self) -> int:
        return sum(len(job.points) for job in self.jobs)


@dataclass(frozen=True)
class Difference:
    measure: str
    run: str
    ours: float                  # s
    reference: float             # s, ngspice

    @property
    def seconds(self) -> float:
        return self.ours - self.reference

    @property
    def percent(self) -> float:
        if self.reference == 0:
            return 0.0 if self.seconds == 0 else math.copysign(math.inf, self.seconds)
        return 100.0 * self.seconds / abs(self.reference)


@dataclass
class Row:
    case: str
    runs: int
    ours: float                  # s, wall
    analysis: float              # s, ngspice's analysis time summed over the runs
    whole: float                 # s, wall of the ngspice processes
    worst: Difference
    notes: tuple = ()


# options
def parse_cases(text: str) -> tuple[str, ...]:
    names = tuple(name.strip() for name in text.split(","))
    if not text.strip() or any(not name for name in names):
        raise KitrapError(f"--cases {text!r}: give case names separated by commas ({','.join(CASES)})")
    unknown = [name for name in names if name not in CASES]
    if unknown:
        raise KitrapError(f"--cases: unknown case {unknown[0]!r} (cases: {', '.join(CASES)})")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise KitrapError(f"--cases lists {repeated[0]!r} twice")
    return names


def parse_stages(text: str) -> tuple[int, ...]:
    counts = []
    for word in text.split(","):
        word = word.strip()
        if not re.fullmatch(r"\d+", word) or int(word) < 1:
            raise KitrapError(f"--stages {text!r}: {word!r} is not a stage count (a whole number from 1)")
        counts.append(int(word))
    repeated = sorted({count for count in counts if counts.count(count) > 1})
    if repeated:
        raise KitrapError(f"--stages lists {repeated[0]} twice")
    return tuple(counts)


def check_stages(stages) -> int:
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 1:
        raise KitrapError(f"chain stage count {stages!r} is not a whole number from 1")
    return stages


# decks
def fill(template: str, **fields) -> str:
    return decks.fill_path(TEMPLATES / template, **fields)


def chain_tstop(stages: int, slowest: float) -> float:
    return decks.START + slowest / 0.6 + stages * STAGE_TIME + TAIL


def chain_deck(stages: int, corner, folder: Path, slowest: float = SLEW, name: str | None = None) -> Path:
    """A chain of kitrap_inv_1 from a rising input ramp of SLEW; slowest is the slowest slew that the deck
    will be run at, which sets tstop."""
    check_stages(stages)
    if isinstance(slowest, bool) or not isinstance(slowest, (int, float)) or not slowest > 0:
        raise KitrapError(f"chain slowest slew {slowest!r} is not a positive time")
    nodes = ["in"] + [f"s{k}" for k in range(1, stages + 1)]
    lines = []
    for k in range(1, stages + 1):
        lines.append(f"X{k} {nodes[k - 1]} vgnd vgnd vpwr vpwr {nodes[k]} kitrap_inv_1")
        lines.append(f"C{k} {nodes[k]} 0 {{load}}")
    text = fill("chain.sp", title=f"kitrap bench chain of {stages} kitrap_inv_1 at {corner.name}",
                models=kit.write_fet_library(corner.process, Path(folder) / "models"), process=corner.process,
                netlist=INVERTER.resolve(),
                temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", slew=f"{SLEW:g}", load=f"{LOAD:g}",
                start=f"{decks.START:g}", stages="\n".join(lines), last=nodes[-1],
                step=f"{decks.STEP:g}", tstop=f"{chain_tstop(stages, slowest):g}")
    return decks.write_deck(Path(folder) / (name or f"chain_{stages}.sp"), text)


def column_deck(corner, folder: Path) -> Path:
    text = fill("column.sp", title=f"kitrap bench column of 16 6T cells at {corner.name}",
                models=kit.write_fet_library(corner.process, Path(folder) / "models"), process=corner.process,
                temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}")
    return decks.write_deck(Path(folder) / "column.sp", text)


def cell_jobs(corner_file: Path, folder: Path) -> list[Job]:
    """The arc, pin capacitance and leakage decks of every cell of the corner file at CORNER. The arcs run
    at every point of the cell list's grid, all in the window of its slowest slew."""
    grid, planned = flow.plan(corner_file)
    planned = [job for job in planned if job.corner.name == CORNER]
    if not planned:
        raise KitrapError(f"{corner_file}: no configuration at corner {CORNER}")
    window = arcs.arc_tstop(grid)
    decks = Path(folder) / "cells"
    jobs = []
    for entry in planned:
        for spec in entry.cells:
            netlist = flow.write_netlist(spec, entry.corner, folder)
            deck = arcs.arc_deck(spec, entry.corner, netlist, grid, decks)
            jobs.append(Job(deck, [{**arcs.arc_params(spec, grid, point), "window": window}
                                   for point in arcs.arc_points(spec, grid)]))
            for pin in spec.inputs:
                deck = pins.pincap_deck(spec, entry.corner, netlist, grid, pin, decks)
                jobs.append(Job(deck, [params for params, _ in pins.pincap_points(spec, pin)]))
            deck = pins.leakage_deck(spec, entry.corner, netlist, decks)
            jobs.append(Job(deck, [{f"{pin.lower()}_level": int(level) for pin, level in state.items()}
                                   for state in spec.function.states()]))
    return jobs


def plan_cases(cases, stages, corner, folder: Path, corner_file: Path = CORNERS) -> list[Case]:
    planned = []
    for name in cases:
        if name == "chains":
            planned += [Case(f"chain {count}", [Job(chain_deck(count, corner, folder), [{}])]) for count in stages]
        elif name == "batch":
            deck = chain_deck(BATCH_STAGES, corner, folder, max(BATCH_SLEWS), f"batch_{BATCH_STAGES}.sp")
            planned.append(Case(f"batch {BATCH_STAGES} x {len(BATCH_SLEWS)}",
                                [Job(deck, [{"slew": slew} for slew in BATCH_SLEWS])]))
        elif name == "cells":
            planned.append(Case("cells", cell_jobs(corner_file, folder),
                                "the delay and transition of every arc are compared, pin capacitance and "
                                "leakage runs are timed only"))
        elif name == "column":
            planned.append(Case("column", [Job(column_deck(corner, folder), [{}])]))
        else:
            raise KitrapError(f"unknown bench case {name!r}")
    return planned


# our solver
def case_tables(cases: list[Case], corner, build: Path) -> dict:
    """Device tables of every case, swept where the cache under build has none."""
    from .solver import instances_of
    from .spice import flatten, parse_file
    from .tables import build_tables, cache_folder

    circuits = [flatten(parse_file(job.deck), params=job.points[0]) for case in cases for job in case.jobs]
    return build_tables(instances_of(circuits), corner.process, corner.temp, cache=cache_folder(Path(build)))


def solve_job(job: Job, tables) -> list[dict]:
    """One simulate call for every point of the deck, which must share one time grid."""
    from .solver import simulate
    from .spice import flatten, parse_file

    parsed = parse_file(job.deck)
    circuits = [flatten(parsed, params=point) for point in job.points]
    lengths = {circuit.tran.tstop if circuit.tran else None for circuit in circuits}
    if len(lengths) != 1:
        raise KitrapError(f"{job.deck}: the runs of one batch need one tstop, found {sorted(map(str, lengths))}")
    _, results = simulate(circuits, tables, name=str(job.deck))
    names = [measure.name for measure in circuits[0].measures]
    return [complete(result, names, job.deck, point, "our solver") for result, point in zip(results, job.points)]


# ngspice
def ngspice_job(job: Job, folder: Path) -> tuple[list[dict], float, float]:
    """Every point of the deck in one ngspice process: the results, the analysis time summed over the runs
    and the process's wall time."""
    names = ngspice.measure_names(job.deck.read_text())
    started = time.perf_counter()
    found, seconds = ngspice.run_points(job.deck, job.points, workers=1, folder=folder, timed=True)
    whole = time.perf_counter() - started
    results = [complete(result, names, job.deck, point, "ngspice") for result, point in zip(found, job.points)]
    return results, sum(seconds), whole


def complete(result: dict, names: list[str], deck: Path, point: dict, engine: str) -> dict:
    """Every measure of the deck, each a finite number."""
    if not names:
        raise MeasureError(f"{deck}: deck has no .meas tran lines")
    for name in names:
        value = result.get(name)
        if value is None or not math.isfinite(value):
            state = "was not printed" if name not in result else "failed"
            raise MeasureError(f"{deck}: measure {name} from {engine} {state} at {point or 'the deck values'}")
    return {name: result[name] for name in names}


# comparison
def time_measures(deck: Path) -> list[str]:
    from .spice import parse_file
    return [spec.name for spec in parse_file(deck).measures if spec.measure.kind in TIME_KINDS]


def differences(job: Job, ours: list[dict], reference: list[dict]) -> list[Difference]:
    found = []
    for name in time_measures(job.deck):
        for index, (mine, theirs) in enumerate(zip(ours, reference, strict=True)):
            found.append(Difference(name, f"{job.deck.stem} run {index}", mine[name], theirs[name]))
    return found


def worst_difference(entries: list[Difference]) -> Difference:
    """The largest difference in seconds, of either sign."""
    if not entries:
        raise KitrapError("no delay measure to compare")
    return max(entries, key=lambda entry: abs(entry.seconds))


def split_note(case: Case, ours: list[list[dict]], reference: list[list[dict]]) -> list[str]:
    notes = []
    for job, mine, theirs in zip(case.jobs, ours, reference):
        for index, (one, other) in enumerate(zip(mine, theirs)):
            if all(name in one for name in SPLIT):
                low, high = SPLIT
                notes.append(f"{case.name}: bitline split at the sample time of {job.deck.stem} run {index}, "
                             f"ours {(one[high] - one[low]) * 1e3:.1f} mV, ngspice "
                             f"{(other[high] - other[low]) * 1e3:.1f} mV")
    return notes


# runs
def run_case(case: Case, tables, folder: Path, log=None) -> Row:
    """Our solver and then ngspice, each on every job of the case in turn."""
    log = log or sys.stdout
    try:
        started = time.perf_counter()
        ours = [solve_job(job, tables) for job in case.jobs]
        our_seconds = time.perf_counter() - started

        reference, analysis, whole = [], 0.0, 0.0
        for job in case.jobs:
            results, seconds, wall = ngspice_job(job, Path(folder) / job.deck.stem)
            reference.append(results)
            analysis += seconds
            whole += wall
        if not analysis > 0:
            raise NgspiceError(f"ngspice printed an analysis time of {analysis:g} s in all")

        found = []
        for job, mine, theirs in zip(case.jobs, ours, reference):
            found += differences(job, mine, theirs)
        worst = worst_difference(found)
    except KitrapError as error:
        raise KitrapError(f"bench case {case.name}: {error}") from None

    notes = ([f"{case.name}: {case.note}"] if case.note else []) + split_note(case, ours, reference)
    notes.append(f"{case.name}: the worst delay difference is {worst.measure} of {worst.run}")
    print(f"  {case.name}: ours {our_seconds:.2f} s, ngspice {analysis:.2f} s analysis, {whole:.2f} s whole",
          file=log, flush=True)
    return Row(case.name, case.runs, our_seconds, analysis, whole, worst, tuple(notes))


def warm_up(job: Job, tables) -> tuple[float, float]:
    """Two runs of our solver that are not counted; the first one carries any compilation."""
    times = []
    for _ in range(2):
        started = time.perf_counter()
        solve_job(job, tables)
        times.append(time.perf_counter() - started)
    return times[0], times[1]


def run_bench(build: Path, cases=CASES, stages=STAGES, generator: str = "", commit: str = "", log=None,
              corner_file: Path = CORNERS) -> tuple[str, Path]:
    """Every case side by side; returns the table and the path of the written report."""
    log = log or sys.stdout
    build = Path(build)
    folder = build / "bench"
    corner = bench_corner(corner_file)
    for count in stages:
        check_stages(count)

    planned = plan_cases(cases, stages, corner, folder, corner_file)
    warm = Job(chain_deck(WARM_UP_STAGES, corner, folder, name=f"warm_up_{WARM_UP_STAGES}.sp"), [{}])
    print(f"bench: device tables of {len(planned)} cases at {corner.name}", file=log, flush=True)
    tables = case_tables(planned + [Case("warm-up", [warm])], corner, build)

    try:
        first, second = warm_up(warm, tables)
    except KitrapError as error:
        raise KitrapError(f"bench warm-up: {error}") from None
    rows = []
    for case in planned:
        try:
            rows.append(run_case(case, tables, folder / "ngspice" / slug(case.name), log))
        except KitrapError:
            if rows:
                print("bench: the cases that finished before it stopped", file=log)
                print(format_table(rows), file=log, end="", flush=True)
            raise

    table = format_table(rows)
    path = build / "reports" / "bench.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(path, report(table, rows, corner, (first, second), generator, commit))
    return table, path


def bench_corner(corner_file: Path = CORNERS):
    _, corners = corner_files.load(corner_file)
    if CORNER not in corners:
        raise KitrapError(f"{corner_file}: no corner {CORNER}")
    return corners[CORNER]


def slug(name: str) -> str:
    return re.sub(r"\W+", "_", name).strip("_")


# report
HEADER = ("Case", "Runs", "Ours (s)", "ngspice analysis (s)", "ngspice whole (s)", "Ours / analysis",
          "Ours / whole", "Worst delay difference")


def figure(value: float) -> str:
    if not math.isfinite(value):
        return str(value)
    if abs(value) >= 1000:
        return f"{value:.0f}"
    text = f"{value:#.3g}"
    return f"{value:.2e}" if "e" in text else text.rstrip(".")


def difference_text(entry: Difference) -> str:
    return f"{entry.seconds * 1e12:+.2f} ps ({entry.percent:+.3f}%), {entry.measure}"


def format_table(rows: list[Row]) -> str:
    if not rows:
        raise KitrapError("bench: no case to tabulate")
    lines = ["| " + " | ".join(HEADER) + " |", "| --- | " + " | ".join(["---:"] * (len(HEADER) - 2)) + " | --- |"]
    for row in rows:
        cells = [row.case, str(row.runs), figure(row.ours), figure(row.analysis), figure(row.whole),
                 figure(row.ours / row.analysis), figure(row.ours / row.whole), difference_text(row.worst)]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def report(table: str, rows: list[Row], corner, warm: tuple[float, float], generator: str, commit: str) -> str:
    first, second = warm
    if "numba" in sys.modules:
        compiled = f"numba was loaded, so about {first - second:.2f} s of the first run is compilation"
    else:
        compiled = "our solver loaded no numba kernels"
    lines = [
        "# Solver benchmark",
        "",
        f"Our solver against ngspice at {corner.name} ({corner.vdd:g} V, {corner.temp:g} C), each with one worker "
        f"and ngspice with one thread, from `{generator or 'kitrap bench'}` at commit {commit or 'unknown'}.",
        "Our time is the wall time of parsing, flattening and solving every deck of the case, with its device "
        "tables already loaded. ngspice's analysis time is the sum of what `rusage time` printed after each run. "
        "Its whole time is the wall time of its processes, one for each deck, each of which loads the models "
        "once. A difference is ours less ngspice's, and the percentage is of ngspice's value.",
        "",
        table.rstrip("\n"),
        "",
        f"- warm-up on the {WARM_UP_STAGES}-stage chain, not counted: {first:.2f} s, then {second:.2f} s; "
        f"{compiled}",
    ]
    lines += [f"- {note}" for row in rows for note in row.notes]
    return "\n".join(lines) + "\n"
