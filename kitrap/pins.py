"""Pin capacitance and leakage, of combinational cells and flip-flops."""

from pathlib import Path

from .cells import PIN_LOAD, CellSpec, Grid
from .decks import START, deck_fields, fill, latch_params, level_sources, ramp_sources, run_deck, write_deck
from .errors import MeasureError
from .logic import when
from .results import Leakage, Pin
from .tables import GMIN

PINCAP_TRANSITION = 3        # grid position of the slew the pin capacitance is taken at
LEAKAGE_STATES = ((False, False, False), (False, True, True), (True, False, True))   # clock, data, state


def pincap_deck(spec: CellSpec, corner, netlist: Path, grid: Grid, pin: str, folder: Path) -> Path:
    levels, inputs = ramp_sources(spec.inputs)
    text = fill("pincap.sp", **deck_fields(spec, corner, netlist, f"kitrap {spec.name} pin {pin} capacitance "
                                            f"at {corner.name}", folder),
                slew=f"{grid.transition[PINCAP_TRANSITION] * 1e-9:g}",
                load=f"{grid.load[PIN_LOAD] * 1e-12:g}", levels=levels, inputs=inputs,
                source=f"v{pin.lower()}", tstop=f"{START + 4 * grid.transition[PINCAP_TRANSITION] * 1e-9 + 2e-9:g}")
    return write_deck(folder / f"{spec.name}.pincap_{pin}.sp", text)


def pincap_points(spec: CellSpec, pin: str) -> list[tuple[dict, bool]]:
    if spec.clock:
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


def flop_pincap_points(spec: CellSpec, pin: str) -> list[tuple[dict, bool]]:
    """The clock swings with the data input at the state, so Q stays. The data input swings at each clock
    level and state."""
    clock, data = spec.clock, spec.data[0]
    points = []
    for state in (False, True):
        for rises in (True, False):
            if pin == clock:
                params = {f"{clock.lower()}_from": int(not rises), f"{clock.lower()}_to": int(rises),
                          f"{data.lower()}_from": int(state), f"{data.lower()}_to": int(state),
                          **latch_params(not rises, state, state)}
                points.append((params, rises))
                continue
            for level in (False, True):
                params = {f"{clock.lower()}_from": int(level), f"{clock.lower()}_to": int(level),
                          f"{data.lower()}_from": int(not rises), f"{data.lower()}_to": int(rises),
                          **latch_params(level, not rises, state)}
                points.append((params, rises))
    return points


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


def leakage_states(spec: CellSpec) -> list[tuple[str, dict]]:
    """Each state's when and its deck parameters."""
    if spec.clock:
        return flop_leakage_states(spec)
    return [(when(state), {f"{pin.lower()}_level": int(level) for pin, level in state.items()})
            for state in spec.function.states()]


def flop_leakage_states(spec: CellSpec) -> list[tuple[str, dict]]:
    clock, data = spec.clock, spec.data[0]
    states = []
    for clock_level, data_level, state in LEAKAGE_STATES:
        text = "&".join(("" if level else "!") + pin
                        for pin, level in ((clock, clock_level), (data, data_level), (spec.output, state)))
        states.append((text, {f"{clock.lower()}_level": int(clock_level), f"{data.lower()}_level": int(data_level),
                              **latch_params(clock_level, data_level, state)}))
    return states


# characterisation
def input_pins(spec: CellSpec, corner, netlist: Path, grid: Grid, engine: str, tables, folder: Path) -> list[Pin]:
    """Each input's rise and fall capacitance, the larger of each over its cases."""
    where = f"{spec.name} at {corner.name}"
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
    return pins


def leakage(spec: CellSpec, corner, netlist: Path, engine: str, tables, folder: Path) -> list[Leakage]:
    where = f"{spec.name} at {corner.name}"
    deck = leakage_deck(spec, corner, netlist, folder)
    states = leakage_states(spec)
    results = run_deck(deck, [params for _, params in states], engine, tables)
    return [Leakage(state, leakage_nw(result["supply"], corner.vdd, where))
            for (state, _), result in zip(states, results)]
