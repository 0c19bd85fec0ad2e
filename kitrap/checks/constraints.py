"""Constraint gate: written setup, hold and pulse widths against a direct ngspice search of the same bench."""

import math
from dataclasses import dataclass
from pathlib import Path

from ..errors import KitrapError
from ..libread import Group, read
from ..constraint import Probe, find

SETUP_HOLD_BOUND = 5e-3      # ns
PULSE_SHARE = 0.05
PULSE_FLOOR = 2e-3           # ns

# The sample that CI runs at every corner: each setup and hold edge at the middle of its table and at
# the slowest data ramp against the fastest clock, and both pulse widths at the middle clock slew.
TABLE_POINTS = ((1, 1), (2, 0))
PULSE_COLUMNS = (1,)


@dataclass
class Row:
    corner: str
    cell: str
    figure: str
    ours: float                  # ns
    reference: float             # ns

    @property
    def difference(self) -> float:
        return self.ours - self.reference

    @property
    def pulse(self) -> bool:
        return "pulse" in self.figure

    @property
    def passed(self) -> bool:
        if self.pulse:
            return abs(self.difference) <= max(PULSE_SHARE * abs(self.reference), PULSE_FLOOR)
        return abs(self.difference) <= SETUP_HOLD_BOUND

    def text(self) -> str:
        bound = "5% or 2 ps" if self.pulse else "5 ps"
        return (f"{self.corner} {self.cell} {self.figure}: ours {self.ours * 1e3:.1f} ps, ngspice "
                f"{self.reference * 1e3:.1f} ps, {self.difference * 1e3:+.1f} ps (bound {bound})")


def sample(index: list[float]) -> list[Probe]:
    chosen = [Probe(kind, rises, index[row], index[column], row, column)
              for kind in ("setup", "hold") for rises in (True, False) for row, column in TABLE_POINTS]
    chosen += [Probe(kind, rises, index[0], index[column], 0, column)
               for kind in ("high", "low") for rises in (True, False) for column in PULSE_COLUMNS]
    return chosen


def sample_text(index: list[float]) -> str:
    return ", ".join(f"{index[row]:g}/{index[column]:g}" for row, column in TABLE_POINTS) + " ns"


def numbers(text, where: str) -> list[float]:
    parts = text if isinstance(text, list) else [text]
    values = []
    for part in parts:
        for item in str(part).split(","):
            try:
                value = float(item)
            except ValueError:
                raise KitrapError(f"{where}: {item.strip()!r} is not a number") from None
            if not math.isfinite(value):
                raise KitrapError(f"{where}: {item.strip()!r} is not a finite number")
            values.append(value)
    return values


def table(group: Group, where: str) -> tuple[list[float], list[float], list[list[float]]]:
    for name in ("index_1", "values"):
        if name not in group.attributes:
            raise KitrapError(f"{where}: no {name}")
    rows = numbers(group.attributes["index_1"], f"{where} index_1")
    columns = numbers(group.attributes["index_2"], f"{where} index_2") if "index_2" in group.attributes else []
    values = [numbers(text, f"{where} values") for text in group.attributes["values"]]
    if columns:
        if len(values) != len(rows) or any(len(row) != len(columns) for row in values):
            raise KitrapError(f"{where}: values are not {len(rows)} rows of {len(columns)}")
    else:
        flat = [value for row in values for value in row]
        if len(flat) != len(rows):
            raise KitrapError(f"{where}: {len(flat)} values for an index of {len(rows)}")
        values = [[value] for value in flat]
    return rows, columns, values


def timing(pin: Group, kind: str, where: str) -> Group:
    found = [group for group in pin.find("timing") if group.attributes.get("timing_type", "").strip('"') == kind]
    if len(found) != 1:
        raise KitrapError(f"{where}: expected one {kind} timing group, found {len(found)}")
    return found[0]


def position(index: list[float], value: float, where: str) -> int:
    for number, entry in enumerate(index):
        if math.isclose(entry, value, rel_tol=1e-6):
            return number
    raise KitrapError(f"{where}: the written index {index} does not hold {value:g}")


def written(cell: Group, spec, probe: Probe, where: str) -> float:
    """The Liberty entry at the probe's slews."""
    if probe.kind in ("setup", "hold"):
        pin = cell.one("pin", spec.data[0])
        group = timing(pin, f"{probe.kind}_rising", f"{where} pin {spec.data[0]}")
        name = "rise_constraint" if probe.rises else "fall_constraint"
        rows, columns, values = table(group.one(name), f"{where} {probe.kind}_rising {name}")
        return values[position(rows, probe.data_slew, where)][position(columns, probe.clock_slew, where)]
    pin = cell.one("pin", spec.clock)
    group = timing(pin, "min_pulse_width", f"{where} pin {spec.clock}")
    name = "rise_constraint" if probe.kind == "high" else "fall_constraint"
    rows, _, values = table(group.one(name), f"{where} min_pulse_width {name}")
    return values[position(rows, probe.clock_slew, where)][0]


def figure(spec, probe: Probe) -> str:
    if probe.kind in ("setup", "hold"):
        edge = "rise" if probe.rises else "fall"
        return f"{probe.kind} {spec.data[0]} {edge} at {probe.data_slew:g}/{probe.clock_slew:g} ns"
    return f"{spec.clock} {probe.kind} pulse at {probe.clock_slew:g} ns"


def compare(spec, corner, cell: Group, found: dict[Probe, float], where: str) -> list[Row]:
    """A row for every setup and hold probe, and one for each pulse width, whose reference is the longer of
    the two captured values' widths, as the written one is."""
    rows, pulses = [], {}
    for probe, seconds in found.items():
        if probe.kind in ("setup", "hold"):
            rows.append(Row(corner.name, spec.name, figure(spec, probe), written(cell, spec, probe, where),
                            seconds * 1e9))
            continue
        key = (probe.kind, probe.clock_slew)
        pulses.setdefault(key, (probe, []))[1].append(seconds * 1e9)
    for probe, widths in pulses.values():
        if len(widths) != 2:
            raise KitrapError(f"{where}: {figure(spec, probe)} was searched for {len(widths)} captured values, not 2")
        rows.append(Row(corner.name, spec.name, figure(spec, probe), written(cell, spec, probe, where), max(widths)))
    return rows


def check_flop(spec, corner, library_path: Path, netlist: Path, grid, folder: Path) -> list[Row]:
    where = f"{library_path} cell {spec.name}"
    cell = read(library_path).one("cell", spec.name)
    chosen = sample(grid.constraint)
    found = find(spec, corner, netlist, grid, "ngspice", None, folder, chosen)
    return compare(spec, corner, cell, found, where)


def failures(rows: list[Row]) -> list[Row]:
    if not rows:
        raise KitrapError("constraints: nothing was compared")
    return [row for row in rows if not row.passed]
