"""Delay, transition and energy tables of every arc, and the max_capacitance of each cell."""

from dataclasses import dataclass
from pathlib import Path

from .cells import CellSpec, Grid
from .decks import START, deck_fields, fill, latch_params, ramp_sources, run_deck, write_deck
from .errors import MeasureError
from .results import Arc, Table
from .search import SEARCH_SHARE, SEARCH_STEPS, search_load  # noqa: F401 (the steps and share are read by tests)

SETTLE = 10e-9               # window past the ramp before an output's delay and transition are known
SETTLED_SHARE = 0.1          # the output must end within 10% of its rail
WINDOW_TRANSITIONS = 8       # a table's window, in output transitions past its slowest output edge
WINDOW_SLACK = 0.9           # a point's window may end this share of the way to its own
RETRIES = 3                  # doublings of an unsettled point's window before the corner stops
CROSSINGS = ("delay", "transition")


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


def cell_arcs(spec: CellSpec, corner, netlist: Path, grid: Grid, engine: str, tables, folder: Path) -> list[Arc]:
    """Every arc of the cell over the grid's slews and loads."""
    where = f"{spec.name} at {corner.name}"
    deck = arc_deck(spec, corner, netlist, grid, folder)
    points, results, windows = arc_runs(spec, corner, deck, grid, engine, tables, where)
    return arc_tables(spec, grid, points, results, windows, corner.vdd, where)
