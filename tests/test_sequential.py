from pathlib import Path

import pytest

from kitrap.cells import load_cells, read_cell
from kitrap.decks import START
from kitrap.corners import load
from kitrap.errors import KitrapError, MeasureError, NetlistError
from kitrap.flow import write_netlist
from kitrap.constraint import Probe, clock_corners, find, probe_params, relaxed, verdict
from kitrap.pins import flop_leakage_states, flop_pincap_points
from kitrap.sequential import widest

CASES = Path(__file__).parent / "cases" / "flops"
DFF = {"name": "kitrap_dff_1", "source": "cells/kitrap_dff_1.sp", "footprint": "sky130_fd_sc_hd__dfxtp_1",
       "output": "Q", "clock": "CLK", "next_state": "D",
       "latches": {"m": "master", "m_b": "!master", "s": "slave", "s_b": "!slave"}}


@pytest.fixture(scope="module")
def cells():
    return load_cells(Path("cells/cells.toml"))


@pytest.fixture(scope="module")
def tt():
    return load(Path("corners/ci.toml"))[1]["tt_025C_1v80"]


# probe verdicts
@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("delay, passed", [(1.099e-10, True), (1.101e-10, False), (0.901e-10, True),
                                           (0.899e-10, True), (1e-12, True), (0.0, False), (-1e-12, False),
                                           (None, False)])
def test_setup_and_hold_fail_a_push_out_past_ten_percent_and_a_q_before_the_clock(kind, delay, passed):
    probe = Probe(kind, True, 0.5, 0.5, 1, 1)
    captured = 0.0 if kind == "hold" else 1.8
    assert verdict({"captured": captured, "clock_to_q": delay}, probe, 1e-10, 1.8) is passed


@pytest.mark.parametrize("kind", ["high", "low"])
@pytest.mark.parametrize("delay, passed", [(1.099e-10, True), (1.101e-10, False), (0.901e-10, True),
                                           (0.899e-10, False), (-1e-12, False), (None, False)])
def test_a_pulse_must_stay_within_ten_percent_of_the_relaxed_delay_both_ways(kind, delay, passed):
    probe = Probe(kind, True, 0.01, 0.5, 0, 1)
    assert verdict({"captured": 1.8, "clock_to_q": delay}, probe, 1e-10, 1.8) is passed


@pytest.mark.parametrize("kind, rises, captured, passed", [
    ("setup", True, 1.63, True), ("setup", True, 1.61, False), ("setup", False, 0.17, True),
    ("hold", True, 0.17, True), ("hold", True, 1.8, False), ("low", False, 0.19, False)])
def test_the_captured_value_must_be_within_a_tenth_of_its_rail(kind, rises, captured, passed):
    probe = Probe(kind, rises, 0.5, 0.5, 1, 1)
    assert verdict({"captured": captured, "clock_to_q": 1e-10}, probe, 1e-10, 1.8) is passed


@pytest.mark.parametrize("first, second", [(0.31, 0.27), (0.27, 0.31)])
def test_the_pulse_width_is_the_longer_of_both_values(first, second):
    assert widest([first, second], "case") == 0.31


def test_no_pulse_width_to_choose_from_fails():
    with pytest.raises(MeasureError, match="case: no pulse width"):
        widest([], "case")


# bench timing
def edges(params):
    """Centre of the clock's first and second edge, and its ramp, from the PWL corners."""
    return (params["ct1"] + params["ct2"]) / 2, (params["ct3"] + params["ct4"]) / 2, params["ct2"] - params["ct1"]


@pytest.mark.parametrize("value", [0.3e-9, -0.7e-9, 32e-9, -32e-9])
def test_setup_puts_the_data_edge_value_ahead_of_the_clock(value):
    params = probe_params(Probe("setup", True, 1.5, 0.01, 2, 0), value)
    clock, _, ramp = edges(params)
    assert clock - params["dfirst"] == pytest.approx(value)
    assert min(params["dfirst"] - params["dramp"] / 2, params["ct1"]) >= START
    assert params["check"] == pytest.approx(clock + ramp / 2 + 2e-9)
    assert (params["d0"], params["d1"], params["d2"], params["master"], params["slave"]) == (0, 1, 1, 0, 0)
    assert (params["cv0"], params["cv1"], params["cv2"]) == (0, 0, 1)


@pytest.mark.parametrize("value", [0.2e-9, -0.5e-9, -32e-9])
def test_hold_returns_the_data_value_after_the_clock(value):
    probe = Probe("hold", True, 0.5, 1.5, 1, 2)
    params = probe_params(probe, value)
    clock, _, _ = edges(params)
    assert params["dsecond"] - clock == pytest.approx(value)
    assert clock - params["dfirst"] >= relaxed(probe)
    assert params["dsecond"] - params["dramp"] / 2 > params["dfirst"] + params["dramp"] / 2
    # a rising hold captures 0: the state starts at 1, D falls early and rises back after the clock
    assert (params["d0"], params["d1"], params["d2"], params["master"], params["slave"]) == (1, 0, 1, 1, 1)


@pytest.mark.parametrize("kind, expected", [("setup", 2.5e-9 / 3 + 2.5e-9 + 2e-9), ("hold", 2.5e-9 / 3 + 2.5e-9 + 2e-9),
                                             ("high", 2.5e-9 + 2e-9), ("low", 2.5e-9 + 2e-9)])
def test_the_relaxed_separation_lies_beyond_both_full_ramps_plus_two_nanoseconds(kind, expected):
    assert relaxed(Probe(kind, True, 0.5, 1.5, 1, 2)) == pytest.approx(expected)


def test_the_low_pulse_starts_high_and_captures_at_its_end():
    params = probe_params(Probe("low", False, 0.01, 0.5, 0, 1), 0.9e-9)
    first, second, _ = edges(params)
    assert [params[f"cv{k}"] for k in range(5)] == [1, 1, 0, 0, 1]
    assert second - first == pytest.approx(0.9e-9)
    assert params["check"] > second
    high = probe_params(Probe("high", True, 0.01, 0.5, 0, 1), 0.9e-9)
    assert [high[f"cv{k}"] for k in range(5)] == [0, 0, 1, 1, 0]
    assert (high["master"], high["slave"]) == (0, 0)


def test_a_pulse_shorter_than_its_ramps_keeps_their_slope():
    corners = clock_corners(0, 1, 0, 1.5e-9, 1.9e-9, 1e-9)
    assert [corners[f"ct{k}"] for k in range(1, 5)] == pytest.approx([1e-9, 1.4e-9, 2e-9, 2.4e-9])
    assert [corners[f"cv{k}"] for k in range(5)] == pytest.approx([0, 0, 0.4, 0.4, 0])
    low = clock_corners(1, 0, 1, 1.5e-9, 1.5e-9, 1e-9)
    assert [low[f"cv{k}"] for k in range(5)] == pytest.approx([1, 1, 1, 1, 1])
    assert all(low[f"ct{k + 1}"] > low[f"ct{k}"] for k in range(1, 4))


# pin capacitance and leakage states
def test_the_clock_swings_with_the_state_at_the_data_input(cells):
    _, specs = cells
    for params, rises in flop_pincap_points(specs["kitrap_dff_1"], "CLK"):
        assert params["d_from"] == params["d_to"] == params["master"] == params["slave"]
        assert (params["clk_from"], params["clk_to"]) == ((0, 1) if rises else (1, 0))


def test_the_master_follows_the_data_input_only_while_the_clock_is_low(cells):
    _, specs = cells
    points = flop_pincap_points(specs["kitrap_dff_1"], "D")
    assert len(points) == 8
    for params, rises in points:
        if params["clk_from"] == 0:
            assert params["master"] == params["d_from"]
        else:
            assert params["master"] == params["slave"]


def test_three_leakage_states(cells):
    _, specs = cells
    states = flop_leakage_states(specs["sky130_fd_sc_hd__dfxtp_1"])
    assert [text for text, _ in states] == ["!CLK&!D&!Q", "!CLK&D&Q", "CLK&!D&Q"]
    assert states[2][1] == {"clk_level": 1, "d_level": 0, "master": 1, "slave": 1}


# cell list
@pytest.mark.parametrize("change, error, message", [
    ({"clock": "CK"}, NetlistError, r"pins \['CK'\] are not ports"),
    ({"next_state": "E"}, NetlistError, r"pins \['E'\] are not ports"),
    ({"next_state": "!D"}, KitrapError, r"next_state '!D' must name the one data input"),
    ({"latches": {"m": "master", "m_b": "!master", "s": "slave", "x9": "!slave"}}, NetlistError,
     r"latch nodes \['x9'\] are not inner nodes"),
    ({"latches": {"m": "master", "m_b": "!master", "s": "slave"}}, KitrapError, r"not each of master"),
    ({"latches": {"m": "master", "m_b": "!master", "s": "slave", "s_b": "slave_b"}}, KitrapError, "latch roles"),
    ({"function": "D"}, KitrapError, "takes next_state, not function"),
    ({"reset": "R"}, KitrapError, r"unknown keys \['reset'\]"),
])
def test_a_bad_flip_flop_entry_fails(change, error, message):
    with pytest.raises(error, match=message):
        read_cell({**DFF, **change}, "case")


def test_a_flop_without_a_clock_is_no_flop():
    entry = {key: value for key, value in DFF.items() if key != "clock"}
    with pytest.raises(KitrapError, match="no function"):
        read_cell(entry, "case")


# searches in ngspice
def ngspice_search(spec, corner, grid, tmp_path, probe, **keywords) -> float:
    netlist = write_netlist(spec, corner, tmp_path)
    return find(spec, corner, netlist, grid, "ngspice", None, tmp_path / "decks", [probe], **keywords)[probe]


def case_flop(name):
    return read_cell({**DFF, "name": name, "source": str(CASES / f"{name}.sp")}, "case")


@pytest.mark.ngspice
def test_the_kit_flop_holds_below_zero(cells, tt, tmp_path):
    grid, specs = cells
    found = ngspice_search(specs["sky130_fd_sc_hd__dfxtp_1"], tt, grid, tmp_path, Probe("hold", False, 1.5, 0.01, 2, 0))
    assert -0.6e-9 < found < -0.3e-9


@pytest.mark.ngspice
def test_a_clock_that_never_reaches_the_flop_stops_the_search(cells, tt, tmp_path):
    grid, _ = cells
    with pytest.raises(MeasureError, match=r"dff_clock_open at tt_025C_1v80: setup of D rising, .* the clock does "
                                           r"not reach the flop's output"):
        ngspice_search(case_flop("dff_clock_open"), tt, grid, tmp_path, Probe("setup", True, 0.5, 0.5, 1, 1))


@pytest.mark.ngspice
def test_a_missing_measure_that_the_bench_does_not_list_is_an_error(cells, tt, tmp_path):
    grid, specs = cells
    with pytest.raises(MeasureError, match=r"measure captured (failed|was not printed)"):
        ngspice_search(specs["kitrap_dff_1"], tt, grid, tmp_path, Probe("setup", False, 0.5, 0.5, 1, 1),
                       template=CASES / "probe_late_reading.sp")


@pytest.mark.ngspice
def test_a_bracket_that_only_a_doubling_opens(cells, tt, tmp_path):
    # the filter on D delays its falling edge past the first bracket's +2 ns
    grid, _ = cells
    found = ngspice_search(case_flop("dff_slow_data"), tt, grid, tmp_path, Probe("setup", False, 1.5, 1.5, 2, 2))
    assert 2e-9 < found < 2.3e-9
