"""Pin capacitance and leakage from the written Liberty against direct ngspice runs of the same decks."""

import math
from dataclasses import dataclass
from pathlib import Path

from ..decks import run_deck
from ..pins import capacitance_pf, leakage_deck, leakage_nw, leakage_states, pincap_deck, pincap_points
from ..errors import KitrapError
from ..libread import read

BOUND = 0.05


@dataclass
class Row:
    corner: str
    cell: str
    figure: str                  # e.g. "A rise_capacitance" or "leakage A&!B"
    unit: str
    ours: float
    reference: float

    @property
    def error(self) -> float:
        if self.reference == 0:
            return 0.0 if self.ours == 0 else math.copysign(math.inf, self.ours)
        return (self.ours - self.reference) / self.reference

    @property
    def passed(self) -> bool:
        return abs(self.error) <= BOUND


def failures(rows: list[Row]) -> list[Row]:
    if not rows:
        raise KitrapError("pin capacitance and leakage: nothing was compared")
    return [row for row in rows if not row.passed]


def worst(rows: list[Row]) -> Row:
    return max(rows, key=lambda row: abs(row.error))


def written_value(group, name: str, where: str) -> float:
    try:
        return float(group.attributes[name])
    except (KeyError, ValueError):
        raise KitrapError(f"{where}: no readable {name}") from None


def check_cell(spec, corner, library_path: Path, netlist: Path, grid, folder: Path) -> list[Row]:
    cell = read(library_path).one("cell", spec.name)
    rows = []
    for pin in spec.inputs:
        group = cell.one("pin", pin)
        deck = pincap_deck(spec, corner, netlist, grid, pin, folder)
        cases = pincap_points(spec, pin)
        results = run_deck(deck, [params for params, _ in cases], "ngspice")
        where = f"{spec.name} pin {pin} at {corner.name} (ngspice)"
        for rises, name in ((True, "rise_capacitance"), (False, "fall_capacitance")):
            reference = max(capacitance_pf(result["charge"], up, corner.vdd, where)
                            for (_, up), result in zip(cases, results) if up == rises)
            ours = written_value(group, name, f"{library_path} {spec.name} pin {pin}")
            rows.append(Row(corner.name, spec.name, f"{pin} {name}", "pF", ours, reference))

    deck = leakage_deck(spec, corner, netlist, folder)
    states = leakage_states(spec)
    results = run_deck(deck, [params for _, params in states], "ngspice")
    written = {group.attributes.get("when", "").strip('"'): group for group in cell.find("leakage_power")}
    for (condition, _), result in zip(states, results):
        if condition not in written:
            raise KitrapError(f"{library_path}: {spec.name} has no leakage_power when {condition}")
        ours = written_value(written[condition], "value", f"{library_path} {spec.name} leakage {condition}")
        reference = leakage_nw(result["supply"], corner.vdd, f"{spec.name} at {corner.name} (ngspice)")
        rows.append(Row(corner.name, spec.name, f"leakage {condition}", "nW", ours, reference))
    return rows
