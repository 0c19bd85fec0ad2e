from pathlib import Path

import pytest

from kitrap.cells import CellSpec
from kitrap.checks.constraints import Row, bilinear, compare, failures, sample, slew_at, written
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
    assert len(chosen) == 2 * 2 * 2 + 4 * 2 * 2 + 2 * 2
    assert chosen == sample(INDEX)


def test_points_between_lie_off_the_index_in_both_axes_and_in_its_last_interval():
    index = [0.01, 0.1, 0.25, 0.5, 0.75, 1.0, 1.5]
    between = [probe for probe in sample(index) if probe.row is None]
    assert len(between) == 4 * 2 * 2
    for probe in between:
        assert probe.data_slew not in index and probe.clock_slew not in index
    pairs = {(probe.data_slew, probe.clock_slew) for probe in between}
    assert pairs == {(0.055, 1.25), (1.25, 0.055), (0.375, 0.375), (1.375, 1.375)}


def test_a_slew_is_placed_by_its_position_on_the_index():
    assert slew_at(INDEX, 0.5) == pytest.approx(0.255)
    assert slew_at(INDEX, 1.75) == pytest.approx(1.25)
    assert slew_at(INDEX, 0) == pytest.approx(0.01)
    with pytest.raises(KitrapError, match="does not lie between two entries"):
        slew_at(INDEX, 2)
    with pytest.raises(KitrapError, match="does not lie between two entries"):
        slew_at(INDEX, -0.5)


# A table whose every entry differs, so a swapped axis or interval shows
ROWS, COLUMNS = [0.01, 0.5, 1.5], [0.02, 0.4, 1.2]
VALUES = [[1.0, 2.0, 7.0], [3.0, 11.0, 13.0], [5.0, 17.0, 23.0]]


@pytest.mark.parametrize("row, column, expected", [
    (0.01, 0.02, 1.0), (1.5, 1.2, 23.0), (0.5, 0.4, 11.0),
    # off the grid in the first axis, then the second, then both
    (0.255, 0.4, 6.5), (0.5, 0.8, 12.0), (0.255, 0.21, 4.25),
])
def test_bilinear_lookup_against_a_hand_calculation(row, column, expected):
    assert bilinear(ROWS, COLUMNS, VALUES, row, column, "case") == pytest.approx(expected)


def test_bilinear_lookup_in_the_last_interval_by_hand():
    # rows 0.5 to 1.5 at 1.25 (0.75 of the way), columns 0.4 to 1.2 at 1.0 (0.75 of the way)
    near = 11.0 + 0.75 * (13.0 - 11.0)
    far = 17.0 + 0.75 * (23.0 - 17.0)
    assert bilinear(ROWS, COLUMNS, VALUES, 1.25, 1.0, "case") == pytest.approx(near + 0.75 * (far - near))
    assert bilinear(ROWS, COLUMNS, VALUES, 1.25, 1.0, "case") == pytest.approx(19.25)


@pytest.mark.parametrize("row, column", [(1.5001, 0.4), (0.005, 0.4), (0.5, 1.21), (0.5, 0.01)])
def test_bilinear_lookup_outside_the_index_fails(row, column):
    with pytest.raises(KitrapError, match="lies outside the written index"):
        bilinear(ROWS, COLUMNS, VALUES, row, column, "case")


def test_bilinear_lookup_on_an_index_that_does_not_rise_fails():
    with pytest.raises(KitrapError, match="is not two or more rising entries"):
        bilinear([0.01, 1.5, 0.5], COLUMNS, VALUES, 0.7, 0.4, "case")


def test_entries_between_index_points_are_read_bilinearly(tmp_path):
    cell = read(library(tmp_path)).one("cell", "flop")
    # setup fall: 0.2 + 0.01 row + 0.001 column, so linear in both, at rows 1.75 and columns 0.5 of the way
    probe = Probe("setup", False, 1.25, 0.255, None, None)
    assert written(cell, SPEC, probe, "case") == pytest.approx(0.2 + 0.01 * 1.75 + 0.001 * 0.5)
    probe = Probe("hold", True, 0.255, 1.25, None, None)
    assert written(cell, SPEC, probe, "case") == pytest.approx(-0.1 + 0.01 * 0.5 + 0.001 * 1.75)


def test_a_table_without_a_clock_axis_read_between_points_fails(tmp_path):
    path = library(tmp_path)
    flat = tmp_path / "flat.lib"
    flat.write_text(path.read_text().replace('index_2 ("0.01, 0.5, 1.5");', ""))
    with pytest.raises(KitrapError, match="9 values for an index of 3"):
        written(read(flat).one("cell", "flop"), SPEC, Probe("setup", True, 0.255, 1.0, None, None), "case")
