from pathlib import Path

import pytest

from kitrap.cells import CellSpec
from kitrap.checks.constraints import Row, compare, failures, sample, written
from kitrap.errors import KitrapError
from kitrap.liberty import write_library
from kitrap.libread import read
from kitrap.logic import Function
from kitrap.results import Arc, Cell, Library, Pin, Table
from kitrap.constraint import Probe

INDEX = [0.01, 0.5, 1.5]
SPEC = CellSpec("flop", "cells/flop.sp", "sky130_fd_sc_hd__dfxtp_1", "Q", Function("D"), ["CLK", "D", "Q"],
                clock="CLK")


class Corner:
    name = "tt_025C_1v80"


def table(base):
    return Table(INDEX, INDEX, [[base + 0.01 * row + 0.001 * column for column in range(3)] for row in range(3)])


def library(tmp_path) -> Path:
    data = Pin("D", "input", capacitance=0.001, arcs=[
        Arc("CLK", "setup_rising", rise_constraint=table(0.1), fall_constraint=table(0.2)),
        Arc("CLK", "hold_rising", rise_constraint=table(-0.1), fall_constraint=table(-0.2))])
    clock = Pin("CLK", "input", capacitance=0.001, clock=True, arcs=[
        Arc("CLK", "min_pulse_width", rise_constraint=Table(INDEX, [], [[0.11], [0.12], [0.13]]),
            fall_constraint=Table(INDEX, [], [[0.21], [0.22], [0.23]]))])
    output = Pin("Q", "output", function="IQ", arcs=[])
    cell = Cell("flop", 20.0, [clock, data, output],
                ff={"iq": "IQ", "iqn": "IQN", "clocked_on": "CLK", "next_state": "D"})
    return write_library(Library("case", "tt", 1.8, 25, [cell]), tmp_path / "tt_025C_1v80.lib")


@pytest.mark.parametrize("ours, reference, passed", [
    (0.1049, 0.1, True), (0.0951, 0.1, True), (0.1051, 0.1, False), (0.0949, 0.1, False),
    (-0.0451, -0.05, True), (-0.0551, -0.05, False), (-0.0449, -0.05, False)])
def test_setup_and_hold_bound_is_five_picoseconds(ours, reference, passed):
    assert Row("c", "flop", "hold D rise at 0.5/0.5 ns", ours, reference).passed is passed


@pytest.mark.parametrize("ours, reference, passed", [
    (0.2098, 0.2, True), (0.1902, 0.2, True), (0.2102, 0.2, False), (0.1898, 0.2, False),
    (0.0219, 0.02, True), (0.0181, 0.02, True), (0.0221, 0.02, False), (0.0179, 0.02, False)])
def test_pulse_bound_is_five_percent_or_two_picoseconds(ours, reference, passed):
    assert Row("c", "flop", "CLK high pulse at 0.5 ns", ours, reference).passed is passed


def test_entries_are_read_at_the_probes_slews(tmp_path):
    cell = read(library(tmp_path)).one("cell", "flop")
    assert written(cell, SPEC, Probe("setup", False, 1.5, 0.01, 2, 0), "case") == pytest.approx(0.22)
    assert written(cell, SPEC, Probe("hold", True, 0.5, 1.5, 1, 2), "case") == pytest.approx(-0.088)
    assert written(cell, SPEC, Probe("low", True, 0.01, 0.5, 0, 1), "case") == pytest.approx(0.22)


@pytest.mark.parametrize("first, second", [(0.30, 0.25), (0.25, 0.30)])
def test_the_pulse_reference_is_the_longer_captured_width(tmp_path, first, second):
    cell = read(library(tmp_path)).one("cell", "flop")
    found = {Probe("high", True, 0.01, 0.5, 0, 1): first * 1e-9, Probe("high", False, 0.01, 0.5, 0, 1): second * 1e-9}
    [row] = compare(SPEC, Corner, cell, found, "case")
    assert row.reference == pytest.approx(0.30) and row.ours == pytest.approx(0.12)


def test_a_pulse_searched_for_one_value_only_fails(tmp_path):
    cell = read(library(tmp_path)).one("cell", "flop")
    with pytest.raises(KitrapError, match="searched for 1 captured values, not 2"):
        compare(SPEC, Corner, cell, {Probe("low", True, 0.01, 0.5, 0, 1): 1e-10}, "case")


def test_a_missing_or_garbled_table_fails(tmp_path):
    path = library(tmp_path)
    text = path.read_text()
    probe = Probe("setup", True, 0.5, 0.5, 1, 1)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace('"0.11, 0.111, 0.112"', '"0.11, x, 0.112"'))
    with pytest.raises(KitrapError, match=r"'x' is not a number"):
        written(read(garbled).one("cell", "flop"), SPEC, probe, "case")
    missing = tmp_path / "missing.lib"
    missing.write_text(text.replace("setup_rising", "setup_falling"))
    with pytest.raises(KitrapError, match="expected one setup_rising timing group, found 0"):
        written(read(missing).one("cell", "flop"), SPEC, probe, "case")
    with pytest.raises(KitrapError, match=r"does not hold 0.25"):
        written(read(path).one("cell", "flop"), SPEC, Probe("setup", True, 0.25, 0.5, 1, 1), "case")


def test_nothing_compared_fails():
    with pytest.raises(KitrapError, match="nothing was compared"):
        failures([])


def test_the_sample_is_fixed():
    chosen = sample(INDEX)
    assert len(chosen) == 2 * 2 * 2 + 2 * 2
    assert chosen == sample(INDEX)
