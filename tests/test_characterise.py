import math
from pathlib import Path

import pytest

from kitrap import arcs, flow
from kitrap.arcs import (ArcPoint, arc_deck, arc_figures, arc_params, arc_points, search_load, settled_runs,
                         table_window, worst_side)
from kitrap.cells import cell_grid, load_cells
from kitrap.decks import fill
from kitrap.pins import capacitance_pf, leakage_nw
from kitrap.corners import Corner
from kitrap.errors import KitrapError, MeasureError

FALLING = ArcPoint("A", (), True, False, 0, 0)
RISING = ArcPoint("A", (), False, True, 0, 0)
WINDOWS = Path(__file__).resolve().parent / "cases" / "windows"
TT = Corner("tt_025C_1v80", "tt", 1.8, 25)


def test_worst_side_in_both_orders():
    slow, fast = (0.031, 0.020, (("B", True),)), (0.029, 0.025, (("B", False),))
    assert worst_side([slow, fast]) == slow
    assert worst_side([fast, slow]) == slow


def test_worst_side_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst_side([])


def test_arc_figures_in_ns():
    delay, transition = arc_figures({"delay": 4.2e-11, "transition": -3.0e-11, "settled": 0.01}, FALLING, 1.8, "x")
    assert delay == pytest.approx(0.042)
    assert transition == pytest.approx(0.030)


def test_swapped_output_edge_fails():
    with pytest.raises(MeasureError, match="wrong way"):
        arc_figures({"delay": 4e-11, "transition": 3e-11, "settled": 0.0}, FALLING, 1.8, "x")
    with pytest.raises(MeasureError, match="wrong way"):
        arc_figures({"delay": 4e-11, "transition": -3e-11, "settled": 1.8}, RISING, 1.8, "x")


def test_output_short_of_its_rail_fails():
    # 10% of 1.8 V is 0.18 V: just inside passes, just past fails
    arc_figures({"delay": 4e-11, "transition": 3e-11, "settled": 1.621}, RISING, 1.8, "x")
    with pytest.raises(MeasureError, match="rail"):
        arc_figures({"delay": 4e-11, "transition": 3e-11, "settled": 1.619}, RISING, 1.8, "x")


def test_capacitance_from_charge_both_edges():
    # 2 fF charged to 1.8 V: a rising input sources 3.6 fC, which ngspice reports as negative
    assert capacitance_pf(-3.6e-15, True, 1.8, "x") == pytest.approx(0.002)
    assert capacitance_pf(3.6e-15, False, 1.8, "x") == pytest.approx(0.002)
    with pytest.raises(MeasureError):
        capacitance_pf(3.6e-15, True, 1.8, "x")


def test_leakage_sign():
    assert leakage_nw(-1e-11, 1.8, "x") == pytest.approx(0.018)
    with pytest.raises(MeasureError):
        leakage_nw(1e-12, 1.8, "x")


def test_template_without_a_field_fails():
    with pytest.raises(KitrapError, match="no value"):
        fill("leakage.sp", title="t")


def test_garbled_cell_list_fails(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text("[grid\ntransition = [0.01]")
    with pytest.raises(KitrapError, match="cells.toml"):
        load_cells(path)


def test_cell_list_reads():
    grid, specs = load_cells()
    assert specs["sky130_fd_sc_hd__nand2_1"].inputs == ["A", "B"]
    assert specs["kitrap_inv_1"].ports[-1] == "Y"
    assert len(grid.transition) >= 7


def test_internal_energy_against_a_hand_calculation():
    from kitrap.arcs import internal_energy_pj
    result = {"supply_charge": -20e-15, "idle": -10e-9, "settled": 1.8}
    # 36 fJ from VPWR, 0.18 fJ of leakage (10 nA) over 10 ns, 16.2 fJ into a 5 fF load at 1.8 V
    assert internal_energy_pj(result, True, 1.8, 0.005, 10e-9) == pytest.approx(0.01962)
    assert internal_energy_pj(result, False, 1.8, 0.005, 10e-9) == pytest.approx(0.03582)
    # twice the window leaks twice as long
    assert internal_energy_pj(result, True, 1.8, 0.005, 20e-9) == pytest.approx(0.01944)


def test_internal_energy_of_a_load_short_of_its_rail():
    from kitrap.arcs import internal_energy_pj
    # 0.9 fC short of the rail is 1.62 fJ less from VPWR, and as much less into the load
    settled = {"supply_charge": -20e-15, "idle": 0.0, "settled": 1.8}
    short = {"supply_charge": -19.1e-15, "idle": 0.0, "settled": 1.62}
    assert internal_energy_pj(short, True, 1.8, 0.005, 10e-9) == \
        pytest.approx(internal_energy_pj(settled, True, 1.8, 0.005, 10e-9))


# cell list and load grids
GRID = """[grid]
transition = [0.01, 1.5]
load = [0.0005, 0.001335, 0.003565, 0.009521, 0.02542, 0.06789, 0.1813]
max_transition = 1.5
load_limit = 1.0
"""


def read_grid_text(tmp_path, text):
    path = tmp_path / "cells.toml"
    path.write_text("cell = []\n" + text)
    return load_cells(path)[0]


def test_grid_reads_its_max_transition_and_load_limit(tmp_path):
    grid = read_grid_text(tmp_path, GRID)
    assert (grid.max_transition, grid.load_limit, len(grid.load)) == (1.5, 1.0, 7)


@pytest.mark.parametrize("change, message", [
    (("max_transition = 1.5\n", ""), "has no max_transition"),
    (("load_limit = 1.0", "load_limit = 0.0004"), "load_limit above the first load"),
    (("max_transition = 1.5", "max_transition = 0"), "positive max_transition"),
    (("0.001335, 0.003565", "0.003565, 0.001335"), "load must be two or more positive values in increasing order"),
    (("load_limit = 1.0", 'load_limit = "big"'), "could not convert"),
])
def test_garbled_grid_fails(tmp_path, change, message):
    with pytest.raises(KitrapError, match=f"cells.toml: \\[grid\\].*{message}"):
        read_grid_text(tmp_path, GRID.replace(*change))


def test_own_grid_is_geometric_up_to_max_capacitance(tmp_path):
    grid = read_grid_text(tmp_path, GRID)
    # the kit's hd loads are geometric from 0.5 fF to 0.1813 pF, so the same end gives them back
    assert cell_grid(grid, 0.1813).load == pytest.approx(grid.load, rel=2e-3)
    own = cell_grid(grid, 0.09)
    assert own.load[0] == 0.0005 and own.load[-1] == 0.09 and len(own.load) == 7
    ratios = [later / earlier for earlier, later in zip(own.load, own.load[1:])]
    assert ratios == pytest.approx([(0.09 / 0.0005) ** (1 / 6)] * 6)
    assert own.transition == grid.transition and grid.load[-1] == 0.1813


def test_own_grid_takes_its_number_of_points(tmp_path):
    grid = read_grid_text(tmp_path, GRID + "load_points = 11\n")
    own = cell_grid(grid, 0.09)
    assert len(own.load) == 11 and own.load[0] == 0.0005 and own.load[-1] == 0.09
    assert len(grid.load) == 7


@pytest.mark.parametrize("value", ["1", "2.5", "true", '"11"'])
def test_garbled_load_points_fail(tmp_path, value):
    with pytest.raises(KitrapError, match="load_points must be a whole number of two or more"):
        read_grid_text(tmp_path, GRID + f"load_points = {value}\n")


def test_max_capacitance_below_the_first_load_fails(tmp_path):
    with pytest.raises(MeasureError, match="not above the first load"):
        cell_grid(read_grid_text(tmp_path, GRID), 0.0005)


# max_capacitance search
def linear(load):
    return 0.1 + 8.0 * load             # reaches 1.5 ns at 0.175 pF


def bent(load):
    return 0.2 + 3.0 * math.sqrt(load)  # reaches 1.5 ns at (1.3 / 3)^2 pF


@pytest.mark.parametrize("transition_at, expected", [(linear, 0.175), (bent, (1.3 / 3) ** 2)])
@pytest.mark.parametrize("ends", [(0.0005, 1.0), (1.0, 0.0005)])
def test_search_finds_the_load_from_either_end(transition_at, expected, ends):
    loads = []

    def recorded(load):
        loads.append(load)
        return transition_at(load)

    found = search_load(recorded, ends, 1.5, "cell x at tt")
    assert transition_at(found) == pytest.approx(1.5, rel=arcs.SEARCH_SHARE)
    assert found == pytest.approx(expected, rel=0.01)
    assert sorted(loads[:2]) == [0.0005, 1.0] and len(loads) <= 2 + arcs.SEARCH_STEPS


@pytest.mark.parametrize("ends", [(0.0005, 1.0), (1.0, 0.0005)])
def test_search_with_a_falling_transition(ends):
    found = search_load(lambda load: 3.0 - 2.0 * load, ends, 1.5, "cell x at tt")
    assert found == pytest.approx(0.75, rel=0.01)


def test_unopened_bracket_names_the_cell():
    with pytest.raises(MeasureError, match=r"^cell x at tt: output transitions of 0.1005 ns at 0.0005 pF and "
                                           r"1.1 ns at 1 pF do not bracket max_transition 1.5 ns$"):
        search_load(lambda load: 0.1 + load, (0.0005, 1.0), 1.5, "cell x at tt")


def test_search_is_limited_by_its_count():
    # a jump at 0.3 pF has no load within 0.2% of 1.5 ns
    with pytest.raises(MeasureError, match=f"in {arcs.SEARCH_STEPS} steps"):
        search_load(lambda load: 1.0 if load < 0.3 else 2.0, (0.0005, 1.0), 1.5, "cell x at tt")


@pytest.mark.parametrize("transition_at, ends, message", [
    (lambda load: math.nan, (0.0005, 1.0), "output transition nan ns at 0.0005 pF is not a positive number"),
    (lambda load: None, (0.0005, 1.0), "output transition None ns"),
    (linear, (0.0, 1.0), "given 0.0, not a positive number"),
    (linear, ("0.0005", 1.0), "given '0.0005', not a positive number"),
])
def test_garbled_search_input_fails(transition_at, ends, message):
    with pytest.raises(MeasureError, match=f"^cell x at tt: .*{message}"):
        search_load(transition_at, ends, 1.5, "cell x at tt")


# windows
@pytest.fixture
def rc_cells(monkeypatch):
    monkeypatch.chdir(WINDOWS)
    return load_cells(WINDOWS / "cells.toml")


def recorded_runs(monkeypatch):
    """The windows of every run of a deck, and the results."""
    runs = []
    run_deck = arcs.run_deck

    def recorder(deck, points, engine, tables=None, may_fail=()):
        results = run_deck(deck, points, engine, tables, may_fail)
        runs.append(([point["window"] for point in points], results))
        return results

    monkeypatch.setattr(arcs, "run_deck", recorder)
    return runs


def rc_points(rc_cells, tmp_path, name):
    grid, specs = rc_cells
    spec = specs[name]
    deck = arc_deck(spec, TT, Path(spec.source), grid, tmp_path)
    points = [point for point in arc_points(spec, grid) if point.row == 0 and point.column == 0]
    return deck, points, [arc_params(spec, grid, point) for point in points]


def settle_after_one_lengthening(rc_cells, tmp_path, monkeypatch, engine):
    # 1 ns: 85% of the way at 2 ns, 98% at 4 ns
    deck, points, params = rc_points(rc_cells, tmp_path, "kitrap_rc_1")
    runs = recorded_runs(monkeypatch)
    params = [{**params[0], "window": 2e-9}, {**params[1], "window": 20e-9}]
    results, used = settled_runs(deck, points, params, 1.8, engine, {}, "kitrap_rc_1 at tt_025C_1v80")
    assert [windows for windows, _ in runs] == [[2e-9, 20e-9], [4e-9]]
    assert [entry["window"] for entry in used] == [4e-9, 20e-9]
    assert results[0]["settled"] == pytest.approx(1.8 * (1 - math.exp(-3.9)), rel=0.01)
    assert results[1]["settled"] == pytest.approx(1.8 * math.exp(-19.9), abs=1e-3)


def test_output_settles_after_one_lengthening(rc_cells, tmp_path, monkeypatch):
    settle_after_one_lengthening(rc_cells, tmp_path, monkeypatch, "kitrap")


@pytest.mark.ngspice
def test_output_settles_after_one_lengthening_in_ngspice(rc_cells, tmp_path, monkeypatch):
    settle_after_one_lengthening(rc_cells, tmp_path, monkeypatch, "ngspice")


def test_energy_window_runs_its_transitions_past_the_edge(rc_cells, tmp_path, monkeypatch):
    deck, points, params = rc_points(rc_cells, tmp_path, "kitrap_rc_1")
    runs = recorded_runs(monkeypatch)
    results, used = settled_runs(deck, points[:1], [{**params[0], "window": 2e-9}], 1.8, "kitrap", {},
                                 "kitrap_rc_1 at tt_025C_1v80", energy=True)
    first = runs[0][1][0]
    wanted = table_window(0.01, first["delay"] * 1e9, first["transition"] * 1e9)
    assert [windows for windows, _ in runs] == [[2e-9], [wanted]]
    # eight 20-80% transitions of 1.39 ns past the 50% point at 0.69 ns
    assert wanted == pytest.approx(0.1e-9 + 0.69e-9 + 8 * 1.386e-9, rel=0.02)
    assert results[0]["settled"] == pytest.approx(1.8, abs=1e-4)


def test_output_that_never_settles_stops_the_corner(tmp_path, monkeypatch):
    monkeypatch.chdir(WINDOWS)
    build = tmp_path / "build"
    with pytest.raises(MeasureError, match=r"^kitrap_never_1 at tt_025C_1v80: output has not settled for A rising "
                                           r"\(no side inputs\), slew 0.1 ns, load 0.0005 pF: it ended at "
                                           r"0.1[34]\d V in a window of 82.1333 ns, after 3 lengthenings$"):
        flow.characterise(WINDOWS / "never.toml", build=build, cell_file=WINDOWS / "cells.toml")
    assert not (build / "lib").exists()


def test_table_window_starts_after_the_ramp():
    # a fast output edge on a slow ramp still waits for the ramp to end
    assert table_window(1.5, -0.5, 0.01) == pytest.approx(0.1e-9 + 2.5e-9)
    assert table_window(0.01, 0.1, 0.2) == pytest.approx(0.1e-9 + 0.01e-9 / 1.2 + 0.1e-9 + 1.6e-9)


@pytest.mark.ngspice
def test_written_max_capacitance_against_ngspice(tmp_path):
    from kitrap import ngspice
    from kitrap.libread import read

    build = tmp_path / "build"
    flow.characterise(WINDOWS / "inverter_tt.toml", build=build, cell_file=WINDOWS / "kit_inverter.toml")
    cell = read(build / "lib" / "inverter" / "tt_025C_1v80.lib").one("cell", "sky130_fd_sc_hd__inv_1")
    written = float(cell.one("pin", "Y").attributes["max_capacitance"])

    # both edges at the slowest slew, in a window long enough for any engine
    deck = build / "decks" / "tt_025C_1v80" / "sky130_fd_sc_hd__inv_1.arc.sp"
    runs = [{"slew": 1.5e-9, "load": written * 1e-12, "window": 40e-9, "a_from": start, "a_to": 1 - start}
            for start in (0, 1)]
    results = ngspice.run_points(deck, runs, workers=2, folder=tmp_path / "ngspice")
    worst = max(abs(result["transition"]) * 1e9 for result in results)
    assert worst == pytest.approx(1.5, rel=0.02)
