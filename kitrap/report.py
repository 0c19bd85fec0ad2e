"""Our solver against ngspice at every grid point, on the flat netlists that characterise wrote."""

import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .errors import KitrapError

RELATIVE = 0.05
ABSOLUTE_NS = 0.002
CONSTRAINT_NS = 0.005
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")
CAPACITANCE = ("rise_capacitance", "fall_capacitance")
ENGINES = ("kitrap", "ngspice")
CONSTRAINTS = {"setup_rising": "setup", "hold_rising": "hold", "min_pulse_width": "pulse"}
EDGES = {"setup": ("rise", "fall"), "hold": ("rise", "fall"), "pulse": ("high", "low")}


@dataclass(frozen=True)
class Entry:
    corner: str
    cell: str
    pin: str                     # related pin of a table, the input of a capacitance, the state of a leakage
    figure: str                  # table name, rise_capacitance, fall_capacitance, leakage, or a constraint
                                 # such as "hold rise" or "pulse high"
    slew: float | None           # ns, the data slew of setup and hold and the clock slew of a pulse
    load: float | None           # pF, or the clock slew (ns) of setup and hold
    ours: float
    reference: float             # ngspice
    unit: str

    @property
    def difference(self) -> float:
        return self.ours - self.reference

    @property
    def percent(self) -> float:
        return _ratio(100.0 * self.difference, self.reference)

    @property
    def constraint(self) -> bool:
        return self.figure.split()[0] in EDGES

    @property
    def bound(self) -> float | None:
        """5% or 2 ps for delay, transition and pulse width, 5 ps for setup and hold, 5% for capacitance and
        leakage, none for energy."""
        if self.figure in TIMING or self.figure.startswith("pulse "):
            return max(RELATIVE * abs(self.reference), ABSOLUTE_NS)
        if self.constraint:
            return CONSTRAINT_NS
        if self.figure in POWER:
            return None
        return RELATIVE * abs(self.reference)

    @property
    def share(self) -> float | None:
        bound = self.bound
        return None if bound is None else _ratio(abs(self.difference), bound)


def _ratio(numerator: float, denominator: float) -> float:
    if denominator == 0:
        return 0.0 if numerator == 0 else math.copysign(math.inf, numerator)
    return numerator / abs(denominator)


def worst(entries: list[Entry]) -> Entry:
    """The largest share of its bound, or for energies, which have none, the largest difference."""
    if not entries:
        raise KitrapError("compare: no entry to pick the worst from")
    return max(entries, key=lambda entry: entry.share if entry.share is not None else abs(entry.difference))


# comparison of two characterised cells
def compare_cells(corner: str, ours, reference) -> list[Entry]:
    """Every table entry, pin capacitance and leakage state of our Cell against ngspice's."""
    if ours.name != reference.name:
        raise KitrapError(f"compare at {corner}: cell {ours.name} against ngspice's {reference.name}")
    where = f"{ours.name} at {corner}"
    entries = []

    pins = _matched({pin.name: pin for pin in ours.pins}, {pin.name: pin for pin in reference.pins},
                    f"{where}: pins")
    for name, (mine, theirs) in pins.items():
        if mine.direction != theirs.direction:
            raise KitrapError(f"{where}: pin {name} is an {mine.direction} in ours and an {theirs.direction} "
                              f"in ngspice's")
        if mine.direction == "input":
            for figure in CAPACITANCE:
                values = [getattr(mine, figure), getattr(theirs, figure)]
                for engine, value in zip(ENGINES, values):
                    if value is None:
                        raise KitrapError(f"{where}: pin {name} has no {figure} from {engine}")
                entries.append(Entry(corner, ours.name, name, figure, None, None, *values, "pF"))

        arcs = _matched(_arcs(mine, where), _arcs(theirs, where), f"{where}: arcs of pin {name}")
        for key, (my_arc, their_arc) in arcs.items():
            if key[1] in CONSTRAINTS:
                kind = CONSTRAINTS[key[1]]
                for table, edge in zip(("rise_constraint", "fall_constraint"), EDGES[kind]):
                    entries += _table_entries(corner, ours.name, name, f"{kind} {edge}", getattr(my_arc, table),
                                              getattr(their_arc, table), "ns", f"{where}: {key[1]} {table}")
                continue
            for figure in TIMING + POWER:
                unit = "pJ" if figure in POWER else "ns"
                entries += _table_entries(corner, ours.name, key[0], figure, getattr(my_arc, figure),
                                          getattr(their_arc, figure), unit, f"{where}: {figure} from {key[0]}")

    states = _matched({item.when: item for item in ours.leakage}, {item.when: item for item in reference.leakage},
                      f"{where}: leakage states")
    if not states:
        raise KitrapError(f"{where}: no leakage state to compare")
    for state, (mine, theirs) in states.items():
        entries.append(Entry(corner, ours.name, state, "leakage", None, None, mine.value, theirs.value, "nW"))
    return entries


def _matched(ours: dict, reference: dict, what: str) -> dict:
    if ours.keys() != reference.keys():
        raise KitrapError(f"{what} differ: ours {sorted(map(str, ours))}, ngspice's {sorted(map(str, reference))}")
    return {key: (ours[key], reference[key]) for key in reference}


def _arcs(pin, where: str) -> dict:
    found = {}
    for arc in pin.arcs:
        key = (arc.related_pin, arc.timing_type, arc.when)
        if key in found:
            raise KitrapError(f"{where}: two arcs of pin {pin.name} from {arc.related_pin} ({arc.timing_type})")
        found[key] = arc
    return found


def _table_entries(corner, cell, pin, figure, ours, reference, unit, where) -> list[Entry]:
    for engine, table in zip(ENGINES, (ours, reference)):
        if table is None:
            raise KitrapError(f"{where}: no table from {engine}")
        if len(table.values) != len(table.index_1) or any(len(row) != max(len(table.index_2), 1)
                                                          for row in table.values):
            raise KitrapError(f"{where}: the table from {engine} does not match its own indices")
    if ours.index_1 != reference.index_1 or ours.index_2 != reference.index_2:
        raise KitrapError(f"{where}: ours is {len(ours.index_1)} by {len(ours.index_2)} on "
                          f"{ours.index_1} by {ours.index_2}, ngspice's {len(reference.index_1)} by "
                          f"{len(reference.index_2)} on {reference.index_1} by {reference.index_2}")
    columns = reference.index_2 or [None]
    return [Entry(corner, cell, pin, figure, slew, load, ours.values[row][column],
                  reference.values[row][column], unit)
            for row, slew in enumerate(reference.index_1) for column, load in enumerate(columns)]


# both engines on the written netlists
def compare_corners(corner_file: Path, build: Path, cell_file: Path = Path("cells/cells.toml"),
                    log=None, pending: Path = Path("signoff/pending")) -> list[Entry]:
    """Cells that the pending list leaves out of a library are not compared there."""
    from .flow import characterise_cell
    from .flow import check_characterised, corner_tables, left_out, library_path, netlist_path, plan

    grid, jobs = plan(corner_file, cell_file)
    check_characterised(corner_file, jobs, build)
    omitted = left_out(pending)
    entries, done = [], set()
    for job in jobs:
        for spec in job.cells:
            if (job.configuration, spec.name, job.corner.name) in omitted:
                print(f"  {job.corner.name} {spec.name} left out of the library, as signoff/pending lists",
                      file=log or sys.stdout, flush=True)
                done.add((job.corner.name, spec.name))
        specs = [spec for spec in job.cells if (job.corner.name, spec.name) not in done]
        if not specs:
            continue
        netlists = {spec.name: netlist_path(job.corner.name, spec.name, build) for spec in specs}
        tables = corner_tables(list(netlists.values()), job.corner, build)
        library = library_path(job.configuration, job.corner.name, build)
        for spec in specs:
            print(f"  {job.corner.name} {spec.name}", file=log or sys.stdout, flush=True)
            limit = written_max_capacitance(library, spec)
            cells = [characterise_cell(spec, job.corner, netlists[spec.name], grid, engine,
                                       tables if engine == "kitrap" else None,
                                       build / "compare" / engine / job.corner.name, limit)
                     for engine in ENGINES]
            entries += compare_cells(job.corner.name, *cells)
            done.add((job.corner.name, spec.name))
    if not entries:
        raise KitrapError(f"{corner_file}: no cell to compare")
    return entries


def written_max_capacitance(library: Path, spec) -> float:
    """The load grid of a cell ends at the max_capacitance that characterise wrote, so both engines
    run the written grid."""
    from .libread import read
    try:
        pin = read(library).one("cell", spec.name).one("pin", spec.output)
        value = float(pin.attributes["max_capacitance"])
    except (KitrapError, KeyError, ValueError) as error:
        raise KitrapError(f"{library}: no readable max_capacitance on {spec.name} pin {spec.output} "
                          f"({error})") from None
    if not value > 0:
        raise KitrapError(f"{library}: max_capacitance of {spec.name} is {value}")
    return value


# outputs
FIELDS = ["corner", "cell", "pin", "figure", "slew_ns", "load_pf", "unit", "ours", "ngspice", "difference",
          "percent", "bound", "share"]


def write_csv(path: Path, entries: list[Entry]) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(FIELDS)
        for entry in entries:
            writer.writerow([entry.corner, entry.cell, entry.pin, entry.figure, _blank(entry.slew),
                             _blank(entry.load), entry.unit, repr(entry.ours), repr(entry.reference),
                             repr(entry.difference), f"{entry.percent:.4f}", _blank(entry.bound),
                             "" if entry.share is None else f"{entry.share:.4f}"])
    return path


def _blank(value) -> str:
    return "" if value is None else repr(value)


def _groups(entries: list[Entry], key) -> dict:
    grouped: dict = {}
    for entry in entries:
        grouped.setdefault(key(entry), []).append(entry)
    return grouped


def _timing_row(entry: Entry) -> str:
    return (f"{entry.slew:.4g} | {entry.load:.4g} | {entry.ours:.5f} | {entry.reference:.5f} | "
            f"{entry.percent:+.2f}% | {entry.difference * 1e3:+.3f} | {entry.share:.2f} |")


def report_text(entries: list[Entry], command: str, commit: str, csv_path: Path, omitted=()) -> str:
    """omitted names each cell and corner that the pending list leaves out, which has no entry."""
    timing = [entry for entry in entries if entry.figure in TIMING]
    power = [entry for entry in entries if entry.figure in POWER]
    constraints = [entry for entry in entries if entry.constraint]
    single = [entry for entry in entries if entry.figure in CAPACITANCE or entry.figure == "leakage"]
    if not timing:
        raise KitrapError("compare: no delay or transition entry to report")

    lines = ["# Leaf cells: our solver against ngspice at every grid point", "",
             f"Made by `{command}` at commit {commit}.", "",
             "## Worst per cell", "",
             f"Both engines ran the same decks on the flat netlists that `kitrap characterise` wrote, at "
             f"every grid point of every table. The error is ours less ngspice's, and its share is of the "
             f"larger of {100 * RELATIVE:g}% and {ABSOLUTE_NS * 1e3:g} ps. This report gates nothing, and "
             f"every entry stands in `{csv_path}`.", "",
             *([f"Left out of their libraries, as `signoff/pending` lists, and not compared: "
                f"{', '.join(omitted)}.", ""] if omitted else []),
             "| cell | corner | pin | table | slew ns | load pF | ours ns | ngspice ns | error | error ps | share |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell, group in _groups(timing, lambda entry: entry.cell).items():
        entry = worst(group)
        lines.append(f"| {cell} | {entry.corner} | {entry.pin} | {entry.figure} | " + _timing_row(entry))

    lines += ["", "## Delay and transition tables", "",
              "One row for each table gives the number of entries compared and its worst entry.", "",
              "| corner | cell | pin | table | entries | slew ns | load pF | ours ns | ngspice ns | error | "
              "error ps | share |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, cell, pin, figure), group in _groups(
            timing, lambda entry: (entry.corner, entry.cell, entry.pin, entry.figure)).items():
        lines.append(f"| {corner} | {cell} | {pin} | {figure} | {len(group)} | " + _timing_row(worst(group)))

    if power:
        lines += ["", "## Internal energy tables", "",
                  "These have no bound, so the worst entry is the one with the largest difference.", "",
                  "| corner | cell | pin | table | entries | slew ns | load pF | ours pJ | ngspice pJ | error | "
                  "error fJ |", "|---|---|---|---|---|---|---|---|---|---|---|"]
        for (corner, cell, pin, figure), group in _groups(
                power, lambda entry: (entry.corner, entry.cell, entry.pin, entry.figure)).items():
            entry = worst(group)
            lines.append(f"| {corner} | {cell} | {pin} | {figure} | {len(group)} | {entry.slew:.4g} | "
                         f"{entry.load:.4g} | {entry.ours:.5f} | {entry.reference:.5f} | {entry.percent:+.2f}% | "
                         f"{entry.difference * 1e3:+.3f} |")

    if constraints:
        lines += ["", "## Setup, hold and pulse width", "",
                  f"Both engines ran the same lockstep search on the same probe deck. The bound is "
                  f"{CONSTRAINT_NS * 1e3:g} ps for setup and hold and the larger of {100 * RELATIVE:g}% and "
                  f"{ABSOLUTE_NS * 1e3:g} ps for pulse widths. The slews are the data's and the clock's (ns), "
                  f"and a pulse has the clock's alone.", "",
                  "| corner | cell | constraint | entries | slews ns | ours ns | ngspice ns | error ps | share |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for (corner, cell, figure), group in _groups(
                constraints, lambda entry: (entry.corner, entry.cell, entry.figure)).items():
            entry = worst(group)
            slews = f"{entry.slew:g}" + ("" if entry.load is None else f" / {entry.load:g}")
            lines.append(f"| {corner} | {cell} | {figure} | {len(group)} | {slews} | {entry.ours:.5f} | "
                         f"{entry.reference:.5f} | {entry.difference * 1e3:+.2f} | {entry.share:.2f} |")

    lines += ["", "## Pin capacitance and leakage", "",
              f"The share is of {100 * RELATIVE:g}% of ngspice's value.", "",
              "| corner | cell | figure | unit | ours | ngspice | error | share |",
              "|---|---|---|---|---|---|---|---|"]
    for entry in single:
        figure = f"leakage {entry.pin}" if entry.figure == "leakage" else f"{entry.pin} {entry.figure}"
        lines.append(f"| {entry.corner} | {entry.cell} | {figure} | {entry.unit} | {entry.ours:.5g} | "
                     f"{entry.reference:.5g} | {entry.percent:+.2f}% | {entry.share:.2f} |")
    return "\n".join(lines) + "\n"


def write_cells_report(path: Path, entries: list[Entry], command: str, commit: str, csv_path: Path,
                       omitted=()) -> Path:
    text = report_text(entries, command, commit, csv_path, omitted)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# the slice's functional run in both engines
FUNCTIONAL_FIGURES = (("access", "CLK to DOUT", 1e12, "ps"), ("split", "split at SAE", 1e3, "mV"),
                      ("word_line", "CLK to word line", 1e12, "ps"), ("word_line_rise", "word-line rise", 1e12, "ps"))


def _figure(read, attribute, scale):
    value = getattr(read, attribute)
    return None if value is None else value * scale


def functional_rows(runs) -> list[tuple]:
    """runs: our solver and ngspice at the deck's step limit and at the finer one, in that order, all on the
    same cycles. Per figure: the four values at our slowest read, and the largest difference of ours at the
    deck's limit from ngspice at the finer one over every read that has the figure, with its cycle."""
    ours, reference = runs[0], runs[3]
    at = ours.reads.index(ours.slowest)
    rows = []
    for attribute, name, scale, unit in FUNCTIONAL_FIGURES:
        values = [_figure(run.reads[at], attribute, scale) for run in runs]
        pairs = [(a, b) for a, b in zip(ours.reads, reference.reads, strict=True)
                 if getattr(a, attribute) is not None and getattr(b, attribute) is not None]
        largest = max(pairs, key=lambda pair: abs(getattr(pair[0], attribute) - getattr(pair[1], attribute)))
        difference = _figure(largest[0], attribute, scale) - _figure(largest[1], attribute, scale)
        rows.append((name, unit, values, difference, _ratio(100.0 * difference, _figure(largest[1], attribute,
                                                                                           scale)),
                     largest[0].cycle.text))
    return rows


def functional_text(corners, command: str, commit: str) -> str:
    """corners: for each corner, the slice's Functional runs of our solver and of ngspice at the deck's step
    limit and at the finer one."""
    return "\n".join(["# kitrap_sram16x1: functional run, our solver against ngspice", "",
                      f"Generated by `{command}` at commit {commit}. " + functional_lines(corners)[0],
                      *functional_lines(corners)[1:]])


def functional_lines(corners) -> list[str]:
    """The functional run's paragraph, its figures and its run times."""
    first = corners[0]
    coarse, fine = first[0].max_step * 1e12, first[1].max_step * 1e12
    lines = [
        f"Both engines ran the same functional deck of each corner, "
        f"one process each and side by side, with the deck's step limit of {coarse:g} ps and again with "
        f"{fine:g} ps: 112 cycles of 6 ns (every word written with the parity of its address and read, the same "
        "with the inverse, row 5 alternated with rows 4, 7, 1 and 13, and every word read again). Every run "
        "passed every cycle. ngspice's own step control leaves its figures at the deck's limit off its figures "
        f"at {fine:g} ps, so differences are taken against ngspice at {fine:g} ps. A figure is given at our "
        "slowest read, and the largest difference over the reads where both runs have the figure (CLK to DOUT "
        "only where DOUT switches).",
        "",
        f"| Corner | Figure | Ours, {coarse:g} ps | Ours, {fine:g} ps | ngspice, {coarse:g} ps | ngspice, {fine:g} ps "
        f"| Ours ({coarse:g} ps) less ngspice ({fine:g} ps) | Largest difference | At |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for runs in corners:
        for name, unit, values, largest, percent, where in functional_rows(runs):
            difference = values[0] - values[3]
            lines.append(f"| {runs[0].corner} | {name} ({unit}) | " + " | ".join(f"{value:.1f}" for value in values)
                         + f" | {difference:+.1f} ({_ratio(100.0 * difference, values[3]):+.2f}%) | "
                         f"{largest:+.1f} ({percent:+.2f}%) | {where} |")
    lines += [
        "",
        f"| Corner | Ours, {coarse:g} ps (s) | Ours, {fine:g} ps (s) | ngspice, {coarse:g} ps (s) | "
        f"ngspice, {fine:g} ps (s) | Ratio at {coarse:g} ps | Ratio at {fine:g} ps |",
        "|---|---|---|---|---|---|---|",
    ]
    for runs in corners:
        seconds = [run.seconds for run in runs]
        lines.append(f"| {runs[0].corner} | " + " | ".join(f"{value:.1f}" for value in seconds) +
                     f" | {seconds[0] / seconds[2]:.2f} | {seconds[1] / seconds[3]:.2f} |")
    lines += ["", "Run times are wall times of the whole run, deck parsing and measures included; ngspice's "
                  "includes loading the FET models (about 0.2 s). The ratio is our time over ngspice's.", ""]
    return lines


# the slice's cycles in both engines
GROUPS = ("sides", "table", "writes")
EDGE_NAMES = {1: "rising", 0: "falling"}


@dataclass
class SliceComparison:
    """A slice corner as our solver characterised it, and ngspice on the same cycles."""
    corner: str
    ours: dict                   # sides, table and writes -> Runs, as characterise_slice ran them
    reference: dict              # the same from ngspice, on the same deck with the same settled parameters
    max_capacitance: float       # pF, DOUT's, from our search
    ours_seconds: float          # the whole characterisation
    reference_seconds: dict      # group -> s
    workers: int                 # ngspice runs at a time


def paired(ours, reference, where: str) -> list[tuple]:
    """(ours, ngspice) CycleResults of the same cycles; a cycle that either engine ran otherwise or left
    without a figure stops the report."""
    count = len(ours.accesses)
    for engine, runs in (("ours", ours), ("ngspice", reference)):
        if len(runs.results) != count or len(runs.params) != count:
            raise KitrapError(f"{where}: {engine} has {len(runs.results)} results for {count} cycles")
    if list(reference.accesses) != list(ours.accesses):
        raise KitrapError(f"{where}: ngspice ran other cycles than ours")
    pairs = []
    for access, mine, theirs, my_params, their_params in zip(ours.accesses, ours.results, reference.results,
                                                             ours.params, reference.params):
        what = f"{where}: {access.text}"
        if my_params != their_params:
            changed = sorted(name for name in my_params.keys() | their_params.keys()
                             if my_params.get(name) != their_params.get(name))
            raise KitrapError(f"{what}: ngspice ran other parameters than ours ({', '.join(changed)}: ours "
                              f"{[my_params.get(name) for name in changed]}, ngspice's "
                              f"{[their_params.get(name) for name in changed]})")
        for engine, result in (("ours", mine), ("ngspice", theirs)):
            if result is None or result.access != access:
                raise KitrapError(f"{what}: no result from {engine}")
            if not access.write and (result.delay is None or result.slew is None):
                raise KitrapError(f"{what}: no CLK to DOUT or DOUT slew from {engine}")
        pairs.append((mine, theirs))
    return pairs


def slice_pairs(comparison: SliceComparison) -> dict[str, list[tuple]]:
    where = f"slice at {comparison.corner}"
    for engine, runs in (("ours", comparison.ours), ("ngspice", comparison.reference)):
        if set(runs) != set(GROUPS):
            raise KitrapError(f"{where}: {engine} ran {sorted(runs)}, not {list(GROUPS)}")
    return {group: paired(comparison.ours[group], comparison.reference[group], f"{where}, {group}")
            for group in GROUPS}


def bound_ns(reference: float) -> float:
    """signoff's arcs check: 5% or 2 ps, the larger."""
    return max(RELATIVE * abs(reference), ABSOLUTE_NS)


def share_of_bound(ours: float, reference: float) -> float:
    return abs(ours - reference) / bound_ns(reference)


def slowest_states(pairs: list[tuple]) -> dict[int, tuple]:
    """DOUT's new value -> the slowest side state of that edge in each engine, and the spread of CLK to DOUT
    over the edge's side states in each (ns)."""
    from .slice import slowest
    found = {}
    for value in (1, 0):
        edge = [pair for pair in pairs if pair[0].access.value == value]
        if not edge:
            raise KitrapError(f"no side state of DOUT {EDGE_NAMES[value]}")
        engines = []
        for side in (0, 1):
            results = [pair[side] for pair in edge]
            delays = [result.delay for result in results]
            engines.append((slowest(results, "side states"), max(delays) - min(delays)))
        found[value] = tuple(engines)
    return found


def clock_capacitance(pairs: list[tuple]) -> list[tuple[str, float, float]]:
    """CLK's rise and fall capacitance as the library takes them, the largest over the side states."""
    return [(edge, max(getattr(pair[0], f"clk_{edge}") for pair in pairs),
             max(getattr(pair[1], f"clk_{edge}") for pair in pairs)) for edge in ("rise", "fall")]


def energy_rows(pairs: dict[str, list[tuple]], where: str) -> list[tuple]:
    """(transition, read or write, our cycle, ngspice's cycle) at each CLK transition: the cycle of most
    energy in each engine, as the library takes it, from the reads at the middle load and from the writes."""
    from .slice import SIDE_POINT, most_energy
    loads = sorted({pair[0].load_pf for pair in pairs["table"]})
    if len(loads) <= SIDE_POINT[1]:
        raise KitrapError(f"{where}: the access table has {len(loads)} loads")
    middle = loads[SIDE_POINT[1]]
    rows = []
    for transition in dict.fromkeys(pair[0].transition_ns for pair in pairs["table"]):
        for kind, group in (("read", "table"), ("write", "writes")):
            chosen = [pair for pair in pairs[group] if pair[0].transition_ns == transition
                      and (kind == "write" or pair[0].load_pf == middle)]
            what = f"{where}: {kind} energy at {transition:g} ns"
            rows.append((transition, kind, most_energy([pair[0] for pair in chosen], what),
                         most_energy([pair[1] for pair in chosen], what)))
    return rows


def _state(access) -> str:
    return f"word {access.word}, {access.value}"


def _percent(ours: float, reference: float) -> str:
    return f"{_ratio(100.0 * (ours - reference), reference):+.2f}%"


def worst_point(pairs: list[tuple], figure: str) -> tuple:
    """The read with the largest share of the bound for a figure (delay or slew), as (share, ours, ngspice)."""
    reads = [pair for pair in pairs if not pair[0].access.write]
    if not reads:
        raise KitrapError("no read to compare")
    share, pair = max(((share_of_bound(getattr(mine, figure), getattr(theirs, figure)), (mine, theirs))
                       for mine, theirs in reads), key=lambda item: item[0])
    return share, *pair


def slice_corner_lines(comparison: SliceComparison) -> list[str]:
    where = f"slice at {comparison.corner}"
    pairs = slice_pairs(comparison)
    sides, table = pairs["sides"], pairs["table"]
    lines = [f"### {comparison.corner}", "",
             f"Our search put DOUT's max_capacitance at {comparison.max_capacitance:.4g} pF, and the access table's "
             f"loads run up to it.", "",
             "| DOUT edge | Slowest side state, ours | CLK to DOUT (ps) | Slowest side state, ngspice | "
             "CLK to DOUT (ps) | Same state | Spread of the side states, ours (ps) | Spread, ngspice (ps) |",
             "|---|---|---|---|---|---|---|---|"]
    for value, ((mine, my_spread), (theirs, their_spread)) in slowest_states(sides).items():
        lines.append(f"| {EDGE_NAMES[value]} | {_state(mine.access)} | {mine.delay * 1e3:.1f} | "
                     f"{_state(theirs.access)} | {theirs.delay * 1e3:.1f} | "
                     f"{'yes' if mine.access == theirs.access else 'no'} | {my_spread * 1e3:.2f} | "
                     f"{their_spread * 1e3:.2f} |")

    first = sides[0][0]
    lines += ["", f"Side states at a CLK transition of {first.transition_ns:g} ns and a DOUT load of "
                  f"{first.load_pf:.4g} pF:", "",
              "| Word | Value | CLK to DOUT, ours (ps) | ngspice (ps) | Difference (ps) | Difference |",
              "|---|---|---|---|---|---|"]
    for mine, theirs in sides:
        lines.append(f"| {mine.access.word} | {mine.access.value} | {mine.delay * 1e3:.2f} | {theirs.delay * 1e3:.2f} "
                     f"| {(mine.delay - theirs.delay) * 1e3:+.2f} | {_percent(mine.delay, theirs.delay)} |")

    delay, slew = worst_point(table, "delay"), worst_point(table, "slew")
    lines += ["", "Access table, at each edge's slowest side state of ours:", "",
              "| DOUT edge | Side state | CLK transition (ns) | Load (pF) | CLK to DOUT, ours (ns) | ngspice (ns) | "
              "Difference (ps) | Share of bound | DOUT slew, ours (ns) | ngspice (ns) | Difference (ps) | "
              "Share of bound |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for mine, theirs in table:
        lines.append(f"| {EDGE_NAMES[mine.access.value]} | {_state(mine.access)} | {mine.transition_ns:g} | "
                     f"{mine.load_pf:.4g} | {mine.delay:.4f} | {theirs.delay:.4f} | "
                     f"{(mine.delay - theirs.delay) * 1e3:+.2f} | {share_of_bound(mine.delay, theirs.delay):.2f} | "
                     f"{mine.slew:.4f} | {theirs.slew:.4f} | {(mine.slew - theirs.slew) * 1e3:+.2f} | "
                     f"{share_of_bound(mine.slew, theirs.slew):.2f} |")
    lines += ["", f"The worst share of the bound is {delay[0]:.2f} for CLK to DOUT ({_table_point(delay[1])}) and "
                  f"{slew[0]:.2f} for DOUT slew ({_table_point(slew[1])}).", "",
              "| CLK transition (ns) | Cycle | Cycle of most energy, ours | ngspice | Rise, ours (pJ) | ngspice (pJ) | "
              "Fall, ours (pJ) | ngspice (pJ) | Rise plus fall, difference |", "|---|---|---|---|---|---|---|---|---|"]
    for transition, kind, mine, theirs in energy_rows(pairs, where):
        lines.append(f"| {transition:g} | {kind} | {mine.access.text} | {theirs.access.text} | "
                     f"{mine.rise_energy:.4f} | {theirs.rise_energy:.4f} | {mine.fall_energy:.4f} | "
                     f"{theirs.fall_energy:.4f} | "
                     f"{_percent(mine.rise_energy + mine.fall_energy, theirs.rise_energy + theirs.fall_energy)} |")
    lines += ["", "| CLK capacitance | Ours (pF) | ngspice (pF) | Difference |", "|---|---|---|---|"]
    for edge, mine, theirs in clock_capacitance(sides):
        lines.append(f"| {edge} | {mine:.5f} | {theirs:.5f} | {_percent(mine, theirs)} |")
    return lines + [""]


def commit_text(commit: str) -> str:
    """cli.commit's "-dirty" spelled out."""
    if commit.endswith("-dirty"):
        return f"commit {commit[:-len('-dirty')]}, with uncommitted changes in the tree"
    return f"commit {commit}"


def _table_point(result) -> str:
    return (f"DOUT {EDGE_NAMES[result.access.value]}, {result.transition_ns:g} ns and {result.load_pf:.4g} pF")


def slice_text(functional, comparisons: list[SliceComparison], command: str, commit: str) -> str:
    """The slice report: the functional run in both engines, and for each corner our characterisation's
    cycles against ngspice on the same cycles."""
    if not comparisons:
        raise KitrapError("slice report: no corner to compare")
    rows = []
    for comparison in comparisons:
        pairs = slice_pairs(comparison)
        delay, slew = worst_point(pairs["table"], "delay"), worst_point(pairs["table"], "slew")
        side = max(pairs["sides"], key=lambda pair: abs(pair[0].delay - pair[1].delay))
        same = all(mine.access == theirs.access for (mine, _), (theirs, _) in slowest_states(pairs["sides"]).values())
        rows.append(f"| {comparison.corner} | {comparison.max_capacitance:.4g} | "
                    f"{(side[0].delay - side[1].delay) * 1e3:+.2f} ({_state(side[0].access)}) | "
                    f"{'yes' if same else 'no'} | {delay[0]:.2f} | {slew[0]:.2f} |")
    counts = {group: len(comparisons[0].ours[group].accesses) for group in GROUPS}
    lines = [
        "# kitrap_sram16x1: our solver against ngspice",
        "",
        f"Generated by `{command}` at {commit_text(commit)}.",
        "",
        "## Read access, energy and CLK capacitance",
        "",
        f"At each corner our solver characterised the slice as `kitrap characterise` does, and ngspice then ran "
        f"the same cycles on the same cycle deck with the parameters that each of our cycles settled in, the "
        f"high phase of CLK included: the {counts['sides']} side states (every word read with each value), the "
        f"{counts['table']} points of the access table at each edge's slowest side state of ours, and the "
        f"{counts['writes']} writes. DOUT's max_capacitance comes from our search alone, and ngspice ran the "
        f"pin capacitance and leakage decks of neither. Differences are ours less ngspice's. A delay or slew "
        f"of the access table is held by signoff's arcs check to within {100 * RELATIVE:g}% or "
        f"{ABSOLUTE_NS * 1e3:g} ps of ngspice, the larger, and its share is of that bound. Energies are each "
        f"engine's cycle of most energy, as the library takes them, and CLK capacitance is the largest over "
        f"the side states. This report gates nothing.",
        "",
        "| Corner | DOUT max_capacitance (pF) | Largest side-state difference (ps) | Same slowest side states "
        "| Worst share, CLK to DOUT | Worst share, DOUT slew |",
        "|---|---|---|---|---|---|",
        *rows,
        "",
    ]
    lines[4:4] = ["## Functional run", "", *functional_lines(functional)]
    for comparison in comparisons:
        lines += slice_corner_lines(comparison)
    lines += ["### Run times", "",
              "| Corner | Our characterisation (s) | ngspice, side states (s) | ngspice, access table (s) | "
              "ngspice, writes (s) | ngspice runs at a time |", "|---|---|---|---|---|---|"]
    for comparison in comparisons:
        seconds = comparison.reference_seconds
        lines.append(f"| {comparison.corner} | {comparison.ours_seconds:.1f} | {seconds['sides']:.1f} | "
                     f"{seconds['table']:.1f} | {seconds['writes']:.1f} | {comparison.workers} |")
    lines += ["", "Our characterisation is one process and holds every run that `kitrap characterise` makes for "
                  "the slice, the search for max_capacitance, pin capacitance and leakage among them. ngspice's "
                  "times are wall times of the same cycles alone. The two are not a like-for-like ratio, which "
                  "the README's benchmark gives.", ""]
    return "\n".join(lines)


# the slice's read cycles timed in both engines
@dataclass
class TimedCycles:
    """Cycles that both engines ran with the same parameters, one worker each, and their wall times."""
    name: str
    ours: object                 # Runs
    reference: object            # Runs, ngspice
    ours_seconds: float
    reference_seconds: float


def largest_difference(pairs: list[tuple], figure: str) -> str:
    """The largest difference of a figure (delay or slew) over the reads, in ps and in percent."""
    reads = [pair for pair in pairs if not pair[0].access.write]
    if not reads:
        raise KitrapError("no read to compare")
    mine, theirs = max(reads, key=lambda pair: abs(getattr(pair[0], figure) - getattr(pair[1], figure)))
    ours, reference = getattr(mine, figure), getattr(theirs, figure)
    return f"{(ours - reference) * 1e3:+.2f} ps ({_percent(ours, reference)})"


def bench_table(groups: list[TimedCycles], where: str) -> str:
    if not groups:
        raise KitrapError(f"{where}: no cycles timed")
    for group in groups:
        if not (group.ours_seconds > 0 and group.reference_seconds > 0):
            raise KitrapError(f"{where}: {group.name} took {group.ours_seconds:g} s in ours and "
                              f"{group.reference_seconds:g} s in ngspice")
    rows = [(group.name, paired(group.ours, group.reference, f"{where}, {group.name}"), group.ours_seconds,
             group.reference_seconds) for group in groups]
    if len(rows) > 1:
        rows.append(("all", [pair for row in rows for pair in row[1]], sum(row[2] for row in rows),
                     sum(row[3] for row in rows)))
    lines = ["| Cycles | Runs | Ours (s) | ngspice (s) | Ours / ngspice | Ours (runs/s) | ngspice (runs/s) | "
             "Worst CLK to DOUT difference | Worst DOUT slew difference |",
             "| --- | ---: | ---: | ---: | ---: | ---: | ---: | --- | --- |"]
    for name, pairs, ours, reference in rows:
        lines.append(f"| {name} | {len(pairs)} | {ours:.1f} | {reference:.1f} | {ours / reference:.3f} | "
                     f"{len(pairs) / ours:.3g} | {len(pairs) / reference:.3g} | {largest_difference(pairs, 'delay')} "
                     f"| {largest_difference(pairs, 'slew')} |")
    return "\n".join(lines) + "\n"


def bench_text(table: str, corner: str, command: str, commit: str, loads: tuple[float, float]) -> str:
    before, after = loads
    return "\n".join([
        "# kitrap_sram16x1: read cycles timed in both engines",
        "",
        f"Generated by `{command}` at {commit_text(commit)}. Our solver characterised the slice at {corner} first, "
        f"which is not timed, and then each engine ran the same cycles with the parameters that our cycles "
        f"settled in, one worker each and ngspice with one thread. Times are wall times of the whole run of "
        f"each set of cycles, deck parsing, measures and the judging of each cycle included, with our device "
        f"tables already loaded and ngspice loading its FET models once a set. A difference is ours less "
        f"ngspice's, the largest over the cycles. The 1-minute load average was {before:.2f} before the timed "
        f"runs and {after:.2f} after them.",
        "",
        table.rstrip("\n"),
        "",
    ])
