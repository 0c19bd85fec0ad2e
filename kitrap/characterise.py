"""Delay, transition, pin capacitance and leakage of leaf cells, from deck templates."""

import math
import re
import string
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import kit, ngspice
from .errors import KitrapError, MeasureError, NetlistError
from .logic import Function, when
from .results import Arc, Cell, Leakage, Pin, Table

DECKS = Path(__file__).resolve().parent.parent / "decks"
SUPPLIES = {"vgnd": "vgnd", "vnb": "vgnd", "vpwr": "vpwr", "vpb": "vpwr"}
START = 0.1e-9
SETTLE = 10e-9               # window past the ramp before an output's delay and transition are known
STEP = 5e-12
SETTLED_SHARE = 0.1          # the output must end within 10% of its rail
WINDOW_TRANSITIONS = 8       # a table's window, in output transitions past its slowest output edge
WINDOW_SLACK = 0.9           # a point's window may end this share of the way to its own
RETRIES = 3                  # doublings of an unsettled point's window before the corner stops
CROSSINGS = ("delay", "transition")
SEARCH_STEPS = 12
SEARCH_SHARE = 0.002         # the max_capacitance search stops within 0.2% of max_transition


@dataclass
class CellSpec:
    name: str
    source: str                      # "kit" or a path under cells/
    footprint: str
    output: str
    function: Function               # of the output, or of the next state of a flip-flop
    ports: list[str] = field(default_factory=list)
    clock: str | None = None         # a flip-flop's clock, rising edge
    latches: dict[str, str] = field(default_factory=dict)   # node -> master, !master, slave or !slave

    @property
    def inputs(self) -> list[str]:
        return [port for port in self.ports if port.lower() not in SUPPLIES and port != self.output]

    @property
    def data(self) -> list[str]:
        return [pin for pin in self.inputs if pin != self.clock]


@dataclass
class Grid:
    transition: list[float]          # ns
    load: list[float]                # pF
    max_transition: float            # ns
    load_limit: float                # pF, upper end of the max_capacitance search
    constraint: list[float] | None = None   # ns, data and clock transitions of setup, hold and pulse width
    load_points: int | None = None   # points of each cell's own load index, as many as load when not given


def load_cells(path: Path = Path("cells/cells.toml")) -> tuple[Grid, dict[str, CellSpec]]:
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitrapError(f"cell list {path}: {error}") from None
    grid = read_grid(data.get("grid"), path)
    specs = {}
    for entry in data["cell"]:
        spec = read_cell(entry, path)
        if spec.clock and grid.constraint is None:
            raise KitrapError(f"cell list {path}: flip-flop {spec.name} needs a constraint index in [grid]")
        specs[spec.name] = spec
    return grid, specs


FLOP_KEYS = {"clock", "next_state", "latches"}
LATCH_ROLES = ("master", "!master", "slave", "!slave")


def read_cell(entry: dict, path) -> CellSpec:
    name = entry.get("name", "?")
    where = f"cell list {path}: cell {name}"
    known = {"name", "source", "footprint", "output", "function"} | FLOP_KEYS
    unknown = sorted(set(entry) - known)
    if unknown:
        raise KitrapError(f"{where}: unknown keys {unknown}")
    flop = "clock" in entry
    needed = ["name", "source", "footprint", "output"] + (["next_state", "latches"] if flop else ["function"])
    missing = [key for key in needed if key not in entry]
    if missing:
        raise KitrapError(f"{where}: no {', '.join(missing)}")
    if flop and "function" in entry:
        raise KitrapError(f"{where}: a flip-flop's output follows its state, so it takes next_state, not function")
    if not flop and (FLOP_KEYS & set(entry)):
        raise KitrapError(f"{where}: next_state and latches belong to a flip-flop, which names its clock")

    spec = CellSpec(name, entry["source"], entry["footprint"], entry["output"],
                    Function(entry["next_state"] if flop else entry["function"]))
    spec.ports = subckt_ports(cell_text(spec), spec.name)
    named = spec.function.pins + [spec.output] + ([entry["clock"]] if flop else [])
    absent = [pin for pin in named if pin not in spec.ports]
    if absent:
        raise NetlistError(f"cell {spec.name}: pins {absent} are not ports of its netlist")
    if flop:
        spec.clock = entry["clock"]
        if spec.function.pins != spec.data or spec.function.text.strip() != spec.data[0]:
            raise KitrapError(f"{where}: next_state {spec.function.text!r} must name the one data input, "
                              f"which is {spec.data}")
        spec.latches = read_latches(entry["latches"], spec, where)
    return spec


def read_latches(latches, spec: CellSpec, where: str) -> dict[str, str]:
    """Latch nodes of a flip-flop, which every deck sets with .ic; each must be an inner node of its netlist."""
    from .spice import flatten
    if not isinstance(latches, dict) or not latches:
        raise KitrapError(f"{where}: latches must map inner nodes to {', '.join(LATCH_ROLES)}")
    odd = {node: role for node, role in latches.items() if role not in LATCH_ROLES}
    if odd:
        raise KitrapError(f"{where}: latch roles {odd} are not among {', '.join(LATCH_ROLES)}")
    roles = sorted(latches.values())
    if roles != sorted(LATCH_ROLES):
        raise KitrapError(f"{where}: latches name {roles}, not each of {', '.join(LATCH_ROLES)} once")
    nodes = set(flatten(cell_deck(spec), top=spec.name.lower()).nodes)
    absent = [node for node in latches if node.lower() not in nodes]
    if absent:
        raise NetlistError(f"{where}: latch nodes {absent} are not inner nodes of its netlist")
    return {node.lower(): role for node, role in latches.items()}


def read_grid(entry, path) -> Grid:
    where = f"cell list {path}: [grid]"
    if not isinstance(entry, dict):
        raise KitrapError(f"cell list {path}: no [grid] table")
    try:
        grid = Grid([float(v) for v in entry["transition"]], [float(v) for v in entry["load"]],
                    float(entry["max_transition"]), float(entry["load_limit"]),
                    [float(v) for v in entry["constraint"]] if "constraint" in entry else None,
                    entry.get("load_points"))
    except KeyError as missing:
        raise KitrapError(f"{where} has no {missing.args[0]}") from None
    except (TypeError, ValueError) as error:
        raise KitrapError(f"{where}: {error}") from None
    for name in ("transition", "load", "constraint"):
        index = getattr(grid, name)
        if index is None:
            continue
        if len(index) < 2 or index[0] <= 0 or any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise KitrapError(f"{where} {name} must be two or more positive values in increasing order")
    points = grid.load_points
    if points is not None and (isinstance(points, bool) or not isinstance(points, int) or points < 2):
        raise KitrapError(f"{where} load_points must be a whole number of two or more, not {points!r}")
    if not grid.max_transition > 0 or not grid.load_limit > grid.load[0]:
        raise KitrapError(f"{where} needs a positive max_transition and a load_limit above the first load")
    return grid


def cell_grid(grid: Grid, max_capacitance: float) -> Grid:
    """The cell's own load index, geometric from the grid's first load to its max_capacitance, in load_points
    points, or as many as the grid's loads."""
    first, count = grid.load[0], grid.load_points or len(grid.load)
    if not max_capacitance > first:
        raise MeasureError(f"max_capacitance {max_capacitance:g} pF is not above the first load {first:g} pF")
    ratio = (max_capacitance / first) ** (1 / (count - 1))
    return replace(grid, load=[first * ratio ** k for k in range(count - 1)] + [max_capacitance])


# netlists
def kit_spice() -> Path:
    return kit.models_path().parents[2] / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def cell_path(spec: CellSpec) -> Path:
    return kit_spice() if spec.source == "kit" else Path(spec.source)


def cell_text(spec: CellSpec, keep_lines: bool = False) -> str:
    """The cell's .subckt block, from the kit's SPICE or from cells/. With keep_lines, blank lines stand
    in for the file above the block, so that a parser's line numbers are the file's."""
    path = cell_path(spec)
    if not path.is_file():
        raise NetlistError(f"cell {spec.name}: netlist {path} not found")
    text = path.read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(spec.name)}\s.*?^\.ends\b.*?$", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if match is None:
        raise NetlistError(f"cell {spec.name}: no .subckt {spec.name} in {path}")
    above = "\n" * text.count("\n", 0, match.start()) if keep_lines else ""
    return above + match.group(0) + "\n"


def cell_deck(spec: CellSpec):
    from .spice import parse
    return parse(cell_text(spec, keep_lines=True), source=str(cell_path(spec)), title=False)


def subckt_ports(text: str, name: str) -> list[str]:
    header = text.splitlines()[0].split()
    return [token for token in header[2:] if "=" not in token]


def footprint_area(macro: str) -> float:
    lef = kit_spice().parents[1] / "lef" / "sky130_fd_sc_hd.lef"
    text = lef.read_text()
    match = re.search(rf"^MACRO {re.escape(macro)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text,
                      re.MULTILINE | re.DOTALL)
    if match is None:
        raise KitrapError(f"footprint {macro} not found in {lef}")
    return round(float(match.group(1)) * float(match.group(2)), 6)


# decks
def fill(template: str, **fields) -> str:
    return fill_path(DECKS / template, **fields)


def fill_path(path: Path, **fields) -> str:
    try:
        return string.Template(path.read_text()).substitute(fields)
    except OSError as error:
        raise KitrapError(f"deck template {path}: {error.strerror}") from None
    except KeyError as error:
        raise KitrapError(f"deck template {path}: no value for {error}") from None
    except ValueError as error:
        raise KitrapError(f"deck template {path}: {error}") from None


def deck_fields(spec: CellSpec, corner, netlist: Path, title: str, folder: Path) -> dict:
    """Fields shared by the cell decks. The models are the kit's FET models alone, written beside the decks."""
    ports = " ".join(SUPPLIES.get(port.lower(), port.lower()) for port in spec.ports)
    models = kit.write_fet_library(corner.process, Path(folder) / "models")
    latches, ic = latch_lines(spec)
    return dict(title=title, models=models, process=corner.process, netlist=netlist.resolve(),
                temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", ports=ports, cell=spec.name,
                output=spec.output.lower(), start=f"{START:g}", step=f"{STEP:g}", latches=latches, ic=ic)


def latch_lines(spec: CellSpec) -> tuple[str, str]:
    """A flip-flop's latch levels as parameters, and the .ic that starts each latch node at its level. Every
    latch of a flip-flop is idle in some state, and an idle latch has no operating point of its own."""
    if not spec.clock:
        return "", ""
    levels = {"master": "{master*vdd}", "!master": "{(1-master)*vdd}", "slave": "{slave*vdd}",
              "!slave": "{(1-slave)*vdd}"}
    ic = ".ic " + " ".join(f"v(xdut.{node})={levels[role]}" for node, role in spec.latches.items())
    return ".param master=0 slave=0", ic


def latch_params(clock: bool, data: bool, state: bool) -> dict:
    """Latch levels of a flip-flop holding state, with its clock and data input at these levels: the master
    follows the data input while the clock is low and holds the state while it is high."""
    return {"master": int(state if clock else data), "slave": int(state)}


def ramp_sources(pins: list[str]) -> tuple[str, str]:
    levels = ".param " + " ".join(f"{pin.lower()}_from=0 {pin.lower()}_to=0" for pin in pins)
    inputs = "\n".join(
        f"V{pin.lower()} {pin.lower()} 0 PWL(0 {{{pin.lower()}_from*vdd}} {{start}} {{{pin.lower()}_from*vdd}} "
        f"{{start+ramp}} {{{pin.lower()}_to*vdd}})" for pin in pins)
    return levels, inputs


def level_sources(pins: list[str]) -> tuple[str, str]:
    levels = ".param " + " ".join(f"{pin.lower()}_level=0" for pin in pins)
    inputs = "\n".join(f"V{pin.lower()} {pin.lower()} 0 {{{pin.lower()}_level*vdd}}" for pin in pins)
    return levels, inputs


def write_deck(path: Path, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# engines
def run_deck(deck: Path, points: list[dict], engine: str, tables=None, may_fail=()) -> list[dict]:
    """Run one deck at many parameter sets with our solver or with ngspice; only the measures of may_fail
    can come back as None."""
    if engine == "ngspice":
        return ngspice.run_points(deck, points, may_fail=may_fail)
    if engine != "kitrap":
        raise KitrapError(f"unknown engine {engine}")
    return solve_points(deck, points, tables, may_fail)


def solve_points(deck: Path, points: list[dict], tables, may_fail=()) -> list[dict]:
    """Our solver, one batch for each run length, since the members of a batch share one time grid."""
    from .solver import simulate
    from .spice import flatten, parse_file
    from .spice.measure import require_measures

    parsed = parse_file(deck)
    circuits = [flatten(parsed, params=point) for point in points]
    batches: dict[float | None, list[int]] = {}
    for member, circuit in enumerate(circuits):
        batches.setdefault(circuit.tran.tstop if circuit.tran else None, []).append(member)
    results: list[dict] = [{}] * len(points)
    for members in batches.values():
        _, found = simulate([circuits[member] for member in members], tables, name=str(deck))
        for member, result in zip(members, found):
            results[member] = result
    required = [{name: value for name, value in result.items() if name not in may_fail} for result in results]
    require_measures(deck, points, required)
    return results


def solve_deck(deck: Path, points: list[dict], tables, why: str = ""):
    """Our solver on one deck, one batch member a parameter set; every .meas must be found."""
    from .solver import simulate
    from .spice import flatten, parse_file
    from .spice.measure import require_measures

    parsed = parse_file(deck)
    circuits = [flatten(parsed, params=point) for point in points]
    waves, results = simulate(circuits, tables, name=str(deck))
    require_measures(deck, points, results, why)
    return waves, results, circuits


# arcs
@dataclass(frozen=True)
class ArcPoint:
    pin: str
    side: tuple                      # ((pin, level), ...)
    input_rises: bool
    output_rises: bool
    row: int                         # index_1 (transition)
    column: int                      # index_2 (load)


def arc_points(spec: CellSpec, grid: Grid) -> list[ArcPoint]:
    """Every point of every table, and each side state in which the pin's edge moves the output. A
    flip-flop's one arc is its clock's rising edge, with the data input at each level and the state
    opposite."""
    points = []
    if spec.clock:
        for data in (True, False):
            for row in range(len(grid.transition)):
                for column in range(len(grid.load)):
                    points.append(ArcPoint(spec.clock, ((spec.data[0], data),), True, data, row, column))
        return points
    for pin in spec.inputs:
        for side in spec.function.sensitising(pin):
            for input_rises in (True, False):
                output_rises = spec.function.evaluate({**side, pin: input_rises})
                for row in range(len(grid.transition)):
                    for column in range(len(grid.load)):
                        points.append(ArcPoint(pin, tuple(side.items()), input_rises, output_rises, row, column))
    return points


def arc_params(spec: CellSpec, grid: Grid, point: ArcPoint, transition=None, load=None) -> dict:
    params = {"slew": (transition if transition is not None else grid.transition[point.row]) * 1e-9,
              "load": (load if load is not None else grid.load[point.column]) * 1e-12}
    levels = dict(point.side)
    for pin in spec.inputs:
        if pin == point.pin:
            start, end = (0, 1) if point.input_rises else (1, 0)
        else:
            start = end = int(levels[pin])
        params[f"{pin.lower()}_from"] = start
        params[f"{pin.lower()}_to"] = end
    if spec.clock:
        data = bool(levels[spec.data[0]])
        params.update(latch_params(False, data, not data))
    return params


def slowest_points(spec: CellSpec, grid: Grid, column: int) -> list[ArcPoint]:
    """Every arc and side state at the grid's slowest slew and at one load position."""
    row = len(grid.transition) - 1
    return [point for point in arc_points(spec, grid) if point.row == row and point.column == column]


# windows
def first_window(slew_ns: float) -> float:
    """The ramp and SETTLE, for an output whose delay and transition are not known yet."""
    return START + slew_ns * 1e-9 / 0.6 + SETTLE


def table_window(slew_ns: float, delay_ns: float, transition_ns: float) -> float:
    """WINDOW_TRANSITIONS output transitions past the output's 50% point, and never before the ramp ends."""
    ramp = slew_ns * 1e-9 / 0.6
    return START + max(ramp, ramp / 2 + (delay_ns + WINDOW_TRANSITIONS * transition_ns) * 1e-9)


def arc_tstop(grid: Grid) -> float:
    return first_window(max(grid.transition))


def arc_deck(spec: CellSpec, corner, netlist: Path, grid: Grid, folder: Path) -> Path:
    levels, inputs = ramp_sources(spec.inputs)
    text = fill("arc.sp", **deck_fields(spec, corner, netlist, f"kitrap {spec.name} delay and transition "
                                         f"at {corner.name}", folder),
                slew=f"{grid.transition[0] * 1e-9:g}", load=f"{grid.load[0] * 1e-12:g}",
                levels=levels, inputs=inputs, window=f"{arc_tstop(grid):g}")
    return write_deck(folder / f"{spec.name}.arc.sp", text)


def arc_figures(result: dict, point: ArcPoint, vdd: float, where: str) -> tuple[float, float]:
    """Delay and transition in ns, with the output's edge and final level checked."""
    delay, transition, settled = result["delay"], result["transition"], result["settled"]
    if (transition > 0) != point.output_rises:
        raise MeasureError(f"{where}: output moved the wrong way for {point}")
    rail = vdd if point.output_rises else 0.0
    if abs(settled - rail) > SETTLED_SHARE * vdd:
        raise MeasureError(f"{where}: output ended at {settled:.3f} V, not at its rail, for {point}")
    return delay * 1e9, abs(transition) * 1e9


def settled(result: dict, point: ArcPoint, vdd: float) -> bool:
    """The output crossed, and ended its window within SETTLED_SHARE of its rail."""
    if any(result[name] is None for name in CROSSINGS):
        return False
    rail = vdd if point.output_rises else 0.0
    return abs(result["settled"] - rail) <= SETTLED_SHARE * vdd


def longer_window(result: dict, point: ArcPoint, params: dict, vdd: float, energy: bool) -> float | None:
    """None when the point's window was long enough, else the window to run it again in: twice as long and,
    where energy counts, WINDOW_TRANSITIONS past its own output edge. A rising output's supply charge
    falls short by the load times its distance from the rail, so an output within 10% of its rail can
    leave the energy of a large load several times wrong."""
    window = params["window"]
    needed = 0.0
    if energy and all(result[name] is not None for name in CROSSINGS):
        needed = table_window(params["slew"] * 1e9, result["delay"] * 1e9, abs(result["transition"]) * 1e9)
    if settled(result, point, vdd) and window >= WINDOW_SLACK * needed:
        return None
    return max(2 * window, needed)


def point_text(point: ArcPoint, params: dict) -> str:
    edge = "rising" if point.input_rises else "falling"
    side = " ".join(f"{pin}={int(level)}" for pin, level in point.side) or "no side inputs"
    return f"{point.pin} {edge} ({side}), slew {params['slew'] * 1e9:g} ns, load {params['load'] * 1e12:g} pF"


def settled_runs(deck: Path, points: list[ArcPoint], params: list[dict], vdd: float, engine: str, tables,
                 where: str, energy: bool = False) -> tuple[list[dict], list[dict]]:
    """Each point in the window of its parameters. The points whose window was too short run again in a
    longer one, up to RETRIES times, and then the corner stops. Returns the results and the parameters
    with the window each point settled in."""
    params = [dict(entry) for entry in params]
    results: list[dict] = [{}] * len(points)
    waiting = list(range(len(points)))
    for attempt in range(RETRIES + 1):
        found = run_deck(deck, [params[member] for member in waiting], engine, tables, CROSSINGS) if waiting else []
        longer = {}
        for member, result in zip(waiting, found):
            results[member] = result
            window = longer_window(result, points[member], params[member], vdd, energy)
            if window is not None:
                longer[member] = window
        if not longer:
            return results, params
        if attempt == RETRIES:
            break
        waiting = list(longer)
        for member, window in longer.items():
            params[member] = {**params[member], "window": window}
    member = next(iter(longer))
    raise MeasureError(f"{where}: output has not settled for {point_text(points[member], params[member])}: it "
                       f"ended at {results[member]['settled']:.3f} V in a window of "
                       f"{params[member]['window'] * 1e9:g} ns, after {RETRIES} lengthenings")


def table_windows(spec: CellSpec, corner, deck: Path, grid: Grid, engine: str, tables, where: str) -> dict:
    """(pin, output rises) -> window of that table, from its slowest point at every side state."""
    points = slowest_points(spec, grid, len(grid.load) - 1)
    slew = grid.transition[-1]
    params = [{**arc_params(spec, grid, point), "window": first_window(slew)} for point in points]
    results, _ = settled_runs(deck, points, params, corner.vdd, engine, tables, where)
    windows: dict[tuple, float] = {}
    for point, result in zip(points, results):
        delay, transition = arc_figures(result, point, corner.vdd, where)
        key = (point.pin, point.output_rises)
        windows[key] = max(windows.get(key, 0.0), table_window(slew, delay, transition))
    return windows


def arc_runs(spec: CellSpec, corner, deck: Path, grid: Grid, engine: str, tables, where: str):
    """Every point of every table in its table's window; returns the points, results and windows."""
    windows = table_windows(spec, corner, deck, grid, engine, tables, where)
    points = arc_points(spec, grid)
    params = [{**arc_params(spec, grid, point), "window": windows[(point.pin, point.output_rises)]}
              for point in points]
    results, params = settled_runs(deck, points, params, corner.vdd, engine, tables, where, energy=True)
    return points, results, [entry["window"] for entry in params]


def internal_energy_pj(result: dict, output_rises: bool, vdd: float, load_pf: float, window: float) -> float:
    """Energy from VPWR over the window less its leakage and, on a rising output, the load's charge times
    VPWR. That charge is C V at the output's end rather than C VPWR, so the tail of the load's charge that
    a window cuts off counts on neither side."""
    supplied = -result["supply_charge"] * vdd
    leaked = -result["idle"] * vdd * window
    load = load_pf * 1e-12 * result["settled"] * vdd if output_rises else 0.0
    return (supplied - leaked - load) * 1e12


def worst_side(entries: list[tuple[float, float, tuple]]) -> tuple[float, float, tuple]:
    """The side state with the largest delay, with its transition."""
    if not entries:
        raise MeasureError("no side state to choose from")
    return max(entries, key=lambda entry: entry[0])


def arc_tables(spec: CellSpec, grid: Grid, points: list[ArcPoint], results: list[dict], windows: list[float],
               vdd: float, where: str) -> list[Arc]:
    collected: dict[tuple, list] = {}
    energies: dict[tuple, float] = {}
    for point, result, window in zip(points, results, windows, strict=True):
        delay, transition = arc_figures(result, point, vdd, where)
        key = (point.pin, point.output_rises, point.row, point.column)
        collected.setdefault(key, []).append((delay, transition, point.side))
        energies[key + (point.side,)] = internal_energy_pj(result, point.output_rises, vdd,
                                                           grid.load[point.column], window)
    arcs = []
    for pin in spec.inputs:
        if spec.clock and pin != spec.clock:
            continue
        arc = Arc(related_pin=pin, timing_sense=spec.function.sense(pin))
        if spec.clock:
            arc.timing_type, arc.timing_sense = "rising_edge", "non_unate"
        for output_rises in (True, False):
            delays = [[0.0] * len(grid.load) for _ in grid.transition]
            transitions = [[0.0] * len(grid.load) for _ in grid.transition]
            energy = [[0.0] * len(grid.load) for _ in grid.transition]
            for row in range(len(grid.transition)):
                for column in range(len(grid.load)):
                    key = (pin, output_rises, row, column)
                    delay, transition, side = worst_side(collected[key])
                    delays[row][column] = delay
                    transitions[row][column] = transition
                    energy[row][column] = energies[key + (side,)]
            tables = [Table(grid.transition, grid.load, values) for values in (delays, transitions, energy)]
            if output_rises:
                arc.cell_rise, arc.rise_transition, arc.rise_power = tables
            else:
                arc.cell_fall, arc.fall_transition, arc.fall_power = tables
        arcs.append(arc)
    return arcs


# max_capacitance
def positive(value) -> bool:
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def excess(transition_at, load: float, target: float, where: str) -> float:
    value = transition_at(load)
    if not positive(value):
        raise MeasureError(f"{where}: output transition {value!r} ns at {load:g} pF is not a positive number")
    return value - target


def search_load(transition_at, ends: tuple[float, float], target: float, where: str) -> float:
    """The load between the two ends at which transition_at(load), in ns, comes within SEARCH_SHARE of
    target: regula falsi with the Illinois step, at most SEARCH_STEPS runs past the ends."""
    for value in (*ends, target):
        if not positive(value):
            raise MeasureError(f"{where}: max_capacitance search given {value!r}, not a positive number")
    (low, high), tolerance = ends, SEARCH_SHARE * target
    low_excess, high_excess = (excess(transition_at, load, target, where) for load in ends)
    for load, gap in ((low, low_excess), (high, high_excess)):
        if abs(gap) <= tolerance:
            return load
    if low_excess * high_excess > 0:
        raise MeasureError(f"{where}: output transitions of {low_excess + target:.4g} ns at {low:g} pF and "
                           f"{high_excess + target:.4g} ns at {high:g} pF do not bracket max_transition "
                           f"{target:g} ns")

    for _ in range(SEARCH_STEPS):
        load = high - high_excess * (high - low) / (high_excess - low_excess)
        gap = excess(transition_at, load, target, where)
        if abs(gap) <= tolerance:
            return load
        if gap * high_excess < 0:
            low, low_excess = high, high_excess
        else:
            low_excess /= 2
        high, high_excess = load, gap
    raise MeasureError(f"{where}: max_capacitance search came no closer than {high_excess + target:.4g} ns "
                       f"to {target:g} ns in {SEARCH_STEPS} steps")


def measure_max_capacitance(spec: CellSpec, corner, netlist: Path, grid: Grid, engine: str, tables,
                            folder: Path) -> float:
    """The load at which the slowest arc and side state reach max_transition at the grid's slowest slew."""
    where = f"{spec.name} at {corner.name}"
    deck = arc_deck(spec, corner, netlist, grid, folder)
    points = slowest_points(spec, grid, 0)
    window = first_window(grid.transition[-1])

    def transition_at(load: float) -> float:
        params = [{**arc_params(spec, grid, point, load=load), "window": window} for point in points]
        results, _ = settled_runs(deck, points, params, corner.vdd, engine, tables, where)
        return max(arc_figures(result, point, corner.vdd, where)[1] for point, result in zip(points, results))

    return search_load(transition_at, (grid.load[0], grid.load_limit), grid.max_transition, where)


# pin capacitance
PINCAP_TRANSITION = 3        # grid positions of the slew and load the pin capacitance is taken at
PINCAP_LOAD = 2


def pincap_deck(spec: CellSpec, corner, netlist: Path, grid: Grid, pin: str, folder: Path) -> Path:
    levels, inputs = ramp_sources(spec.inputs)
    text = fill("pincap.sp", **deck_fields(spec, corner, netlist, f"kitrap {spec.name} pin {pin} capacitance "
                                            f"at {corner.name}", folder),
                slew=f"{grid.transition[PINCAP_TRANSITION] * 1e-9:g}",
                load=f"{grid.load[PINCAP_LOAD] * 1e-12:g}", levels=levels, inputs=inputs,
                source=f"v{pin.lower()}", tstop=f"{START + 4 * grid.transition[PINCAP_TRANSITION] * 1e-9 + 2e-9:g}")
    return write_deck(folder / f"{spec.name}.pincap_{pin}.sp", text)


def pincap_points(spec: CellSpec, pin: str) -> list[tuple[dict, bool]]:
    if spec.clock:
        from .sequential import flop_pincap_points
        return flop_pincap_points(spec, pin)
    points = []
    for side in spec.function.states(exclude=(pin,)):
        for rises in (True, False):
            params = {}
            for other in spec.inputs:
                if other == pin:
                    params[f"{other.lower()}_from"], params[f"{other.lower()}_to"] = (0, 1) if rises else (1, 0)
                else:
                    params[f"{other.lower()}_from"] = params[f"{other.lower()}_to"] = int(side[other])
            points.append((params, rises))
    return points


def capacitance_pf(charge: float, rises: bool, vdd: float, where: str) -> float:
    swing = -vdd if rises else vdd
    value = charge / swing * 1e12
    if not value > 0:
        raise MeasureError(f"{where}: charge {charge:.4g} C gives no positive capacitance")
    return value


# leakage
def sweep_gmin(deck: Path = DECKS / "table_sweep.sp") -> float:
    """The gmin on the option line of the table sweep."""
    try:
        text = deck.read_text()
    except OSError as error:
        raise KitrapError(f"sweep deck {deck}: {error.strerror}") from None
    lines = [line for line in text.splitlines() if re.match(r"\s*\.options?\s", line, re.IGNORECASE)]
    values = [match.group(1) for line in lines
              for match in re.finditer(r"\bgmin\s*=\s*(\S+)", line, re.IGNORECASE)]
    if len(values) != 1:
        raise KitrapError(f"sweep deck {deck}: its option lines set gmin {len(values)} times, not once")
    try:
        value = float(values[0])
    except ValueError:
        raise KitrapError(f"sweep deck {deck}: gmin={values[0]} is not a plain number") from None
    if not value > 0:
        raise KitrapError(f"sweep deck {deck}: gmin={values[0]} is not positive")
    return value


# The tables carry the sweep's gmin in their junction currents, so the leakage and playback decks and our
# solver take their gmin from the sweep deck, whose hash is part of the table cache key.
GMIN = sweep_gmin()


def leakage_deck(spec: CellSpec, corner, netlist: Path, folder: Path, gmin: float = GMIN) -> Path:
    levels, inputs = level_sources(spec.inputs)
    text = fill("leakage.sp", **deck_fields(spec, corner, netlist, f"kitrap {spec.name} leakage at {corner.name}",
                                            folder),
                levels=levels, inputs=inputs, tstop="1e-09", gmin=f"{gmin!r}")
    return write_deck(folder / f"{spec.name}.leakage.sp", text)


def leakage_nw(supply: float, vdd: float, where: str) -> float:
    value = -supply * vdd * 1e9
    if value < 0:
        raise MeasureError(f"{where}: leakage current {supply:.4g} A flows the wrong way through the supplies")
    return value


def characterise_cell(spec: CellSpec, corner, netlist: Path, grid: Grid, engine: str, tables,
                      folder: Path, max_capacitance: float | None = None) -> Cell:
    """Given a max_capacitance, the tables take the cell's own load index up to it and the output pin
    carries it; without one, they take the grid's loads. Pin capacitance keeps the grid's loads."""
    where = f"{spec.name} at {corner.name}"

    own = grid if max_capacitance is None else cell_grid(grid, max_capacitance)
    deck = arc_deck(spec, corner, netlist, own, folder)
    points, results, windows = arc_runs(spec, corner, deck, own, engine, tables, where)
    arcs = arc_tables(spec, own, points, results, windows, corner.vdd, where)

    pins = []
    for pin in spec.inputs:
        deck = pincap_deck(spec, corner, netlist, grid, pin, folder)
        cases = pincap_points(spec, pin)
        results = run_deck(deck, [params for params, _ in cases], engine, tables)
        rise = max(capacitance_pf(r["charge"], True, corner.vdd, where) for (_, up), r in zip(cases, results) if up)
        fall = max(capacitance_pf(r["charge"], False, corner.vdd, where)
                   for (_, up), r in zip(cases, results) if not up)
        pins.append(Pin(pin, "input", capacitance=max(rise, fall), rise_capacitance=rise, fall_capacitance=fall,
                        clock=pin == spec.clock))
    function = "IQ" if spec.clock else spec.function.text
    pins.append(Pin(spec.output, "output", function=function, max_capacitance=max_capacitance, arcs=arcs))

    deck = leakage_deck(spec, corner, netlist, folder)
    states = leakage_states(spec)
    results = run_deck(deck, [params for _, params in states], engine, tables)
    leakage = [Leakage(state, leakage_nw(result["supply"], corner.vdd, where))
               for (state, _), result in zip(states, results)]

    cell = Cell(spec.name, footprint_area(spec.footprint), pins, leakage)
    if spec.clock:
        from .sequential import characterise_flop
        characterise_flop(cell, spec, corner, netlist, grid, engine, tables, folder)
    return cell


def leakage_states(spec: CellSpec) -> list[tuple[str, dict]]:
    """Each state's when and its deck parameters."""
    if spec.clock:
        from .sequential import flop_leakage_states
        return flop_leakage_states(spec)
    return [(when(state), {f"{pin.lower()}_level": int(level) for pin, level in state.items()})
            for state in spec.function.states()]
