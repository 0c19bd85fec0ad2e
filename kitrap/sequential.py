"""Flip-flops: the ff group, setup and hold tables of the data input and the clock's pulse widths."""

from pathlib import Path

from .cells import CellSpec, Grid
from .constraint import Probe, find, probes
from .errors import MeasureError
from .results import Arc, Cell, Table


def constraint_table(found: dict[Probe, float], grid: Grid, kind: str, rises: bool) -> Table:
    index = grid.constraint
    values = [[found[Probe(kind, rises, index[row], index[column], row, column)] * 1e9
               for column in range(len(index))] for row in range(len(index))]
    return Table(list(index), list(index), values)


def widest(entries: list[float], where: str) -> float:
    """The longest of the pulse widths that each captured value needs."""
    if not entries:
        raise MeasureError(f"{where}: no pulse width to choose from")
    return max(entries)


def pulse_table(found: dict[Probe, float], grid: Grid, kind: str, where: str) -> Table:
    index = grid.constraint
    values = [[widest([found[Probe(kind, rises, index[0], index[column], 0, column)] * 1e9
                       for rises in (True, False)], where)] for column in range(len(index))]
    return Table(list(index), [], values)


def characterise_flop(cell: Cell, spec: CellSpec, corner, netlist: Path, grid: Grid, engine: str, tables,
                      folder: Path):
    """Adds the ff group, setup and hold on the data pin and the clock's pulse widths to a characterised cell."""
    where = f"{spec.name} at {corner.name}"
    found = find(spec, corner, netlist, grid, engine, tables, folder, probes(grid))
    pins = {pin.name: pin for pin in cell.pins}
    data, clock = pins[spec.data[0]], pins[spec.clock]
    for kind in ("setup", "hold"):
        data.arcs.append(Arc(related_pin=spec.clock, timing_type=f"{kind}_rising",
                             rise_constraint=constraint_table(found, grid, kind, True),
                             fall_constraint=constraint_table(found, grid, kind, False)))
    clock.arcs.append(Arc(related_pin=spec.clock, timing_type="min_pulse_width",
                          rise_constraint=pulse_table(found, grid, "high", where),
                          fall_constraint=pulse_table(found, grid, "low", where)))
    cell.ff = {"iq": "IQ", "iqn": "IQN", "clocked_on": spec.clock, "next_state": spec.function.text}
