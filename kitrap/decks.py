"""Deck templates filled for a cell and corner, and run in either engine."""

import string
from dataclasses import dataclass
from pathlib import Path

from . import kit, ngspice
from .cells import SUPPLIES, CellSpec
from .errors import KitrapError

DECKS = Path(__file__).resolve().parent.parent / "decks"
START = 0.1e-9
STEP = 5e-12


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
    return solve_points(deck, points, tables, may_fail).results


@dataclass
class Solved:
    results: list[dict]                  # the measures of each parameter set
    circuits: list                       # the flat circuit of each
    batches: list[tuple[list[int], object]]   # members and waveforms of each batch


def solve_points(deck: Path, points: list[dict], tables, may_fail=(), why: str = "") -> Solved:
    """Our solver, one batch for each run length, since the members of a batch share one time grid."""
    from .solver import simulate
    from .spice import flatten, parse_file
    from .spice.measure import require_measures

    parsed = parse_file(deck)
    circuits = [flatten(parsed, params=point) for point in points]
    grouped: dict[float | None, list[int]] = {}
    for member, circuit in enumerate(circuits):
        grouped.setdefault(circuit.tran.tstop if circuit.tran else None, []).append(member)

    results: list[dict] = [{}] * len(points)
    batches = []
    for members in grouped.values():
        waves, found = simulate([circuits[member] for member in members], tables, name=str(deck))
        batches.append((members, waves))
        for member, result in zip(members, found):
            results[member] = result

    required = [{name: value for name, value in result.items() if name not in may_fail} for result in results]
    require_measures(deck, points, required, why)
    return Solved(results, circuits, batches)
