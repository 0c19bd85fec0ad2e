"""Delay, transition, pin capacitance and leakage of leaf cells, from deck templates."""

import re
import string
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, ngspice
from .errors import KitrapError, MeasureError, NetlistError
from .logic import Function, when
from .results import Arc, Cell, Leakage, Pin, Table

DECKS = Path(__file__).resolve().parent.parent / "decks"
SUPPLIES = {"vgnd": "vgnd", "vnb": "vgnd", "vpwr": "vpwr", "vpb": "vpwr"}
START = 0.1e-9
SETTLE = 10e-9
STEP = 5e-12
SETTLED_SHARE = 0.1          # the output must end within 10% of its rail


@dataclass
class CellSpec:
    name: str
    source: str                      # "kit" or a path under cells/
    footprint: str
    output: str
    function: Function
    ports: list[str] = field(default_factory=list)

    @property
    def inputs(self) -> list[str]:
        return [port for port in self.ports if port.lower() not in SUPPLIES and port != self.output]


@dataclass
class Grid:
    transition: list[float]          # ns
    load: list[float]                # pF


def load_cells(path: Path = Path("cells/cells.toml")) -> tuple[Grid, dict[str, CellSpec]]:
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitrapError(f"cell list {path}: {error}") from None
    grid = Grid([float(v) for v in data["grid"]["transition"]], [float(v) for v in data["grid"]["load"]])
    specs = {}
    for entry in data["cell"]:
        spec = CellSpec(entry["name"], entry["source"], entry["footprint"], entry["output"],
                        Function(entry["function"]))
        spec.ports = subckt_ports(cell_text(spec), spec.name)
        missing = [pin for pin in spec.function.pins + [spec.output] if pin not in spec.ports]
        if missing:
            raise NetlistError(f"cell {spec.name}: pins {missing} are not ports of its netlist")
        specs[spec.name] = spec
    return grid, specs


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
    path = DECKS / template
    try:
        return string.Template(path.read_text()).substitute(fields)
    except KeyError as error:
        raise KitrapError(f"deck template {path}: no value for {error}") from None
    except ValueError as error:
        raise KitrapError(f"deck template {path}: {error}") from None


def deck_fields(spec: CellSpec, corner, netlist: Path, title: str) -> dict:
    ports = " ".join(SUPPLIES.get(port.lower(), port.lower()) for port in spec.ports)
    return dict(title=title, models=kit.models_path(), process=corner.process, netlist=netlist.resolve(),
                temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", ports=ports, cell=spec.name,
                output=spec.output.lower(), start=f"{START:g}", step=f"{STEP:g}")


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
def run_deck(deck: Path, points: list[dict], engine: str, tables=None) -> list[dict]:
    """Run one deck at many parameter sets with our solver or with ngspice."""
    if engine == "ngspice":
        return ngspice.run_points(deck, points)
    if engine != "kitrap":
        raise KitrapError(f"unknown engine {engine}")
    return solve_deck(deck, points, tables)[1]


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
    points = []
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
    return params


def arc_tstop(grid: Grid) -> float:
    return START + max(grid.transition) * 1e-9 / 0.6 + SETTLE


def arc_deck(spec: CellSpec, corner, netlist: Path, grid: Grid, folder: Path) -> Path:
    levels, inputs = ramp_sources(spec.inputs)
    text = fill("arc.sp", **deck_fields(spec, corner, netlist, f"kitrap {spec.name} delay and transition "
                                         f"at {corner.name}"),
                slew=f"{grid.transition[0] * 1e-9:g}", load=f"{grid.load[0] * 1e-12:g}",
                levels=levels, inputs=inputs, tstop=f"{arc_tstop(grid):g}")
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


def internal_energy_pj(result: dict, output_rises: bool, vdd: float, load_pf: float, tstop: float) -> float:
    """Energy from VPWR less its leakage over the run and, on a rising output, the load's C V^2."""
    supplied = -result["supply_charge"] * vdd
    leaked = -result["idle"] * vdd * tstop
    load = load_pf * 1e-12 * vdd * vdd if output_rises else 0.0
    return (supplied - leaked - load) * 1e12


def worst_side(entries: list[tuple[float, float, tuple]]) -> tuple[float, float, tuple]:
    """The side state with the largest delay, with its transition."""
    if not entries:
        raise MeasureError("no side state to choose from")
    return max(entries, key=lambda entry: entry[0])


def arc_tables(spec: CellSpec, grid: Grid, points: list[ArcPoint], results: list[dict], vdd: float,
               where: str) -> list[Arc]:
    collected: dict[tuple, list] = {}
    energies: dict[tuple, float] = {}
    tstop = arc_tstop(grid)
    for point, result in zip(points, results):
        delay, transition = arc_figures(result, point, vdd, where)
        key = (point.pin, point.output_rises, point.row, point.column)
        collected.setdefault(key, []).append((delay, transition, point.side))
        energies[key + (point.side,)] = internal_energy_pj(result, point.output_rises, vdd,
                                                           grid.load[point.column], tstop)
    arcs = []
    for pin in spec.inputs:
        arc = Arc(related_pin=pin, timing_sense=spec.function.sense(pin))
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


# pin capacitance
PINCAP_TRANSITION = 3        # grid positions of the slew and load the pin capacitance is taken at
PINCAP_LOAD = 2


def pincap_deck(spec: CellSpec, corner, netlist: Path, grid: Grid, pin: str, folder: Path) -> Path:
    levels, inputs = ramp_sources(spec.inputs)
    text = fill("pincap.sp", **deck_fields(spec, corner, netlist, f"kitrap {spec.name} pin {pin} capacitance "
                                            f"at {corner.name}"),
                slew=f"{grid.transition[PINCAP_TRANSITION] * 1e-9:g}",
                load=f"{grid.load[PINCAP_LOAD] * 1e-12:g}", levels=levels, inputs=inputs,
                source=f"v{pin.lower()}", tstop=f"{START + 4 * grid.transition[PINCAP_TRANSITION] * 1e-9 + 2e-9:g}")
    return write_deck(folder / f"{spec.name}.pincap_{pin}.sp", text)


def pincap_points(spec: CellSpec, pin: str) -> list[tuple[dict, bool]]:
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
def leakage_deck(spec: CellSpec, corner, netlist: Path, folder: Path) -> Path:
    levels, inputs = level_sources(spec.inputs)
    text = fill("leakage.sp", **deck_fields(spec, corner, netlist, f"kitrap {spec.name} leakage at {corner.name}"),
                levels=levels, inputs=inputs, tstop="1e-09")
    return write_deck(folder / f"{spec.name}.leakage.sp", text)


def leakage_nw(supply: float, vdd: float, where: str) -> float:
    value = -supply * vdd * 1e9
    if value < 0:
        raise MeasureError(f"{where}: supply current {supply:.4g} A flows back into VPWR")
    return value


def characterise_cell(spec: CellSpec, corner, netlist: Path, grid: Grid, engine: str, tables,
                      folder: Path) -> Cell:
    where = f"{spec.name} at {corner.name}"

    points = arc_points(spec, grid)
    deck = arc_deck(spec, corner, netlist, grid, folder)
    results = run_deck(deck, [arc_params(spec, grid, point) for point in points], engine, tables)
    arcs = arc_tables(spec, grid, points, results, corner.vdd, where)

    pins = []
    for pin in spec.inputs:
        deck = pincap_deck(spec, corner, netlist, grid, pin, folder)
        cases = pincap_points(spec, pin)
        results = run_deck(deck, [params for params, _ in cases], engine, tables)
        rise = max(capacitance_pf(r["charge"], True, corner.vdd, where) for (_, up), r in zip(cases, results) if up)
        fall = max(capacitance_pf(r["charge"], False, corner.vdd, where)
                   for (_, up), r in zip(cases, results) if not up)
        pins.append(Pin(pin, "input", capacitance=max(rise, fall), rise_capacitance=rise, fall_capacitance=fall))
    pins.append(Pin(spec.output, "output", function=spec.function.text, max_capacitance=max(grid.load),
                    arcs=arcs))

    deck = leakage_deck(spec, corner, netlist, folder)
    states = list(spec.function.states())
    results = run_deck(deck, [{f"{pin.lower()}_level": int(level) for pin, level in state.items()}
                              for state in states], engine, tables)
    leakage = [Leakage(when(state), leakage_nw(result["supply"], corner.vdd, where))
               for state, result in zip(states, results)]

    return Cell(spec.name, footprint_area(spec.footprint), pins, leakage)
