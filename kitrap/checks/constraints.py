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

# The sample that CI runs at every corner. Each setup and hold edge is taken at the middle of its table,
# at the slowest data ramp against the fastest clock, and at points between index points, where a timing
# tool reads the table by bilinear interpolation. A point between is a position on the index, k + f lying
# f of the way from entry k to entry k + 1: the first interval of one axis against the last of the other,
# both ways, the middle interval of both, and three quarters into the last interval of both. Both pulse
# widths are taken at the middle clock slew.
def table_points(index: list[float]) -> tuple[tuple[int, int], ...]:
    middle, last = (len(index) - 1) // 2, len(index) - 1
    return (middle, middle), (last, 0)


def between_points(index: list[float]) -> tuple[tuple[float, float], ...]:
    last = len(index) - 1
    middle = (len(index) - 2) // 2 + 0.5
    return (0.5, last - 0.5), (last - 0.5, 0.5), (middle, middle), (last - 0.25, last - 0.25)


def pulse_columns(index: list[float]) -> tuple[int, ...]:
    return ((len(index) - 1) // 2,)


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


def slew_at(index: list[float], position: float) -> float:
    """The slew at a position on the index, rounded to 0.1 ps."""
    entry = math.floor(position)
    if not 0 <= entry < len(index) - 1:
        raise KitrapError(f"position {position:g} does not lie between two entries of the index {index}")
    return round(index[entry] + (position - entry) * (index[entry + 1] - index[entry]), 4)


def sample(index: list[float]) -> list[Probe]:
    chosen = [Probe(kind, rises, index[row], index[column], row, column)
              for kind in ("setup", "hold") for rises in (True, False) for row, column in table_points(index)]
    chosen += [Probe(kind, rises, slew_at(index, row), slew_at(index, column), None, None)
               for kind in ("setup", "hold") for rises in (True, False) for row, column in between_points(index)]
    chosen += [Probe(kind, rises, index[0], index[column], 0, column)
               for kind in ("high", "low") for rises in (True, False) for column in pulse_columns(index)]
    return chosen


def sample_text(index: list[float]) -> str:
    on = ", ".join(f"{index[row]:g}/{index[column]:g}" for row, column in table_points(index))
    off = ", ".join(f"{slew_at(index, row):g}/{slew_at(index, column):g}" for row, column in between_points(index))
    return f"{on} ns on the index and {off} ns between its points"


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


def interval(index: list[float], value: float, where: str) -> tuple[int, float]:
    """The interval of a sorted index that holds value, and the share of the way through it."""
    if len(index) < 2 or any(second <= first for first, second in zip(index, index[1:])):
        raise KitrapError(f"{where}: the written index {index} is not two or more rising entries")
    if not index[0] <= value <= index[-1]:
        raise KitrapError(f"{where}: {value:g} lies outside the written index {index}")
    entry = min(max(k for k in range(len(index)) if index[k] <= value), len(index) - 2)
    return entry, (value - index[entry]) / (index[entry + 1] - index[entry])


def bilinear(rows: list[float], columns: list[float], values: list[list[float]], row: float, column: float,
             where: str) -> float:
    """A table's value between its points, interpolated in both axes as a timing tool reads it."""
    first, across = interval(rows, row, f"{where} index_1")
    second, down = interval(columns, column, f"{where} index_2")
    near = values[first][second] + down * (values[first][second + 1] - values[first][second])
    far = values[first + 1][second] + down * (values[first + 1][second + 1] - values[first + 1][second])
    return near + across * (far - near)


def written(cell: Group, spec, probe: Probe, where: str) -> float:
    """The Liberty entry at the probe's slews, interpolated where they lie between index points."""
    if probe.kind in ("setup", "hold"):
        pin = cell.one("pin", spec.data[0])
        group = timing(pin, f"{probe.kind}_rising", f"{where} pin {spec.data[0]}")
        name = "rise_constraint" if probe.rises else "fall_constraint"
        where = f"{where} {probe.kind}_rising {name}"
        rows, columns, values = table(group.one(name), where)
        if not columns:
            raise KitrapError(f"{where}: no index_2")
        if probe.row is None:
            return bilinear(rows, columns, values, probe.data_slew, probe.clock_slew, where)
        return values[position(rows, probe.data_slew, where)][position(columns, probe.clock_slew, where)]
    pin = cell.one("pin", spec.clock)
    group = timing(pin, "min_pulse_width", f"{where} pin {spec.clock}")
    name = "rise_constraint" if probe.kind == "high" else "fall_constraint"
    rows, _, values = table(group.one(name), f"{where} min_pulse_width {name}")
    return values[position(rows, probe.clock_slew, where)][0]


def figure(spec, probe: Probe) -> str:
    if probe.kind in ("setup", "hold"):
        edge = "rise" if probe.rises else "fall"
        place = " between index points" if probe.row is None else ""
        return f"{probe.kind} {spec.data[0]} {edge} at {probe.data_slew:g}/{probe.clock_slew:g} ns{place}"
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
