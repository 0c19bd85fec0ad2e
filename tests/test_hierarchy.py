from pathlib import Path

import pytest

from kitrap import flow, ngspice, traps
from kitrap.arcs import arc_deck, arc_figures, arc_params, arc_points
from kitrap.cells import cell_deck, load_cells
from kitrap.corners import Corner, load
from kitrap.errors import CornerError, NetlistError
from kitrap.spice import flatten, parse_file

CASES = Path(__file__).resolve().parent / "cases" / "hierarchy"
TT = Corner("tt_025C_1v80", "tt", 1.80, 25.0)


@pytest.fixture
def cells(monkeypatch):
    monkeypatch.chdir(CASES)
    return load_cells(CASES / "cells.toml")


def flat(spec):
    return flatten(cell_deck(spec), top=spec.name.lower())


def devices(circuit):
    """Each transistor by its model, size and nets, without its name."""
    return sorted((mos.model, mos.d, mos.g, mos.s, mos.b, mos.w, mos.l, mos.nf, mos.ad, mos.as_, mos.pd, mos.ps)
                  for mos in circuit.mos)


# flattening
def test_two_levels_flatten_to_the_devices_of_the_flat_twin(cells):
    _, specs = cells
    hierarchical, twin = flat(specs["kitrap_buf2_h"]), flat(specs["kitrap_buf2_flat"])
    assert devices(hierarchical) == devices(twin)
    assert sorted(mos.name for mos in hierarchical.mos) == [
        "x_first.x_cell.xn", "x_first.x_cell.xp", "x_second.x_cell.xn", "x_second.x_cell.xp"]


def test_device_names_keep_the_spelling_of_every_level(cells):
    _, specs = cells
    assert flow.device_names(specs["kitrap_buf2_h"]) == {
        "x_first.x_cell.XN": "sky130_fd_pr__nfet_01v8", "x_first.x_cell.XP": "sky130_fd_pr__pfet_01v8",
        "x_second.x_cell.XN": "sky130_fd_pr__nfet_01v8", "x_second.x_cell.XP": "sky130_fd_pr__pfet_01v8"}


def test_a_subcircuit_of_another_cell_is_read_from_that_cell_s_file(cells):
    _, specs = cells
    deck = cell_deck(specs["kitrap_buf2_h"])
    assert sorted(deck.subckts) == ["kitrap_buf2_h", "kitrap_leaf_1", "kitrap_stage"]
    assert deck.subckts["kitrap_leaf_1"].where.source == "leaf.sp"


# stops
def test_m_on_an_own_subcircuit_stops_naming_it(cells):
    _, specs = cells
    with pytest.raises(NetlistError, match=r"multiplied\.sp, line 3: m= on own subcircuit kitrap_leaf_1"):
        flow.device_names(specs["kitrap_multiplied_1"])


def test_m_on_an_own_subcircuit_stops_the_plan(cells):
    with pytest.raises(NetlistError, match=r"m= on own subcircuit kitrap_leaf_1"):
        flow.plan(CASES / "multiplied.toml", CASES / "cells.toml")


def test_a_subcircuit_that_exists_nowhere_stops_naming_it(cells):
    _, specs = cells
    with pytest.raises(NetlistError, match=r"orphan\.sp, line 3: x_gone uses kitrap_missing_1, which is neither a "
                                           r"subcircuit of orphan\.sp, two_level\.sp, flat\.sp, leaf\.sp"):
        flow.device_names(specs["kitrap_orphan_1"])


def test_a_subcircuit_that_instances_itself_through_a_second_stops(cells):
    _, specs = cells
    with pytest.raises(NetlistError, match=r"loop\.sp, line 11: subcircuit kitrap_ring_a instances itself"):
        flow.device_names(specs["kitrap_loop_1"])


def test_a_subcircuit_that_two_other_files_define_stops_naming_both(cells):
    _, specs = cells
    with pytest.raises(NetlistError, match=r"kitrap_twice_1: subcircuit kitrap_shared is defined in both "
                                           r"spare_a\.sp and spare_b\.sp"):
        flow.device_names(specs["kitrap_twice_1"])


def test_a_cell_s_own_subcircuit_wins_over_other_files(cells):
    _, specs = cells
    deck = cell_deck(specs["kitrap_spare_a"])
    assert deck.subckts["kitrap_shared"].where.source == "spare_a.sp"


# traps
def test_a_trap_two_levels_down_gets_its_gate_source(cells, tmp_path):
    grid, jobs = flow.plan(CASES / "corners.toml", CASES / "cells.toml")
    corner = jobs[0].corner
    spec = next(spec for spec in jobs[0].cells if spec.name == "kitrap_buf2_h")
    written = flow.write_netlist(spec, corner, tmp_path)
    circuit = flatten(parse_file(written, title=False), top="kitrap_buf2_h")

    device = next(mos for mos in circuit.mos if mos.name == "x_second_x_cell_xp")
    source = next(source for source in circuit.vsources if source.name == "vtrap_x_second_x_cell_xp")
    shift = traps.shift("sky130_fd_pr__pfet_01v8", "tt", 1.0, 0.15, 300)
    assert (source.plus, source.minus) == ("mid", device.g)
    assert source.wave.level == pytest.approx(-shift, rel=1e-12)
    assert 0.035 < shift < 0.045
    untouched = [mos for mos in circuit.mos if mos.name != "x_second_x_cell_xp"]
    assert all(not mos.g.endswith("_gtrap") for mos in untouched)


def test_a_trap_on_a_device_that_is_not_there_names_the_devices(cells):
    with pytest.raises(CornerError, match=r"cell kitrap_buf2_h has no device x_second\.x_cell\.XQ \(devices: "
                                          r"x_first\.x_cell\.XN, x_first\.x_cell\.XP, x_second\.x_cell\.XN"):
        flow.plan(CASES / "no_device.toml", CASES / "cells.toml")


# the same delay in ngspice
def rising_delay(spec, grid, netlist: Path, folder: Path) -> float:
    point = next(point for point in arc_points(spec, grid)
                 if point.input_rises and point.row == 1 and point.column == 1)
    deck = arc_deck(spec, TT, netlist, grid, folder)
    result = ngspice.run_points(deck, [{**arc_params(spec, grid, point), "window": 3e-9}], workers=1)[0]
    return arc_figures(result, point, TT.vdd, spec.name)[0]


@pytest.mark.ngspice
def test_two_levels_give_the_delay_of_the_flat_twin_in_ngspice(cells, tmp_path):
    grid, specs = cells
    hierarchical, twin = specs["kitrap_buf2_h"], specs["kitrap_buf2_flat"]
    sources = tmp_path / "sources.sp"
    sources.write_text(f".include {CASES / 'two_level.sp'}\n.include {CASES / 'leaf.sp'}\n")
    written = flow.write_netlist(hierarchical, TT, tmp_path / "build")

    by_ngspice = rising_delay(hierarchical, grid, sources, tmp_path / "sources")
    by_kitrap = rising_delay(hierarchical, grid, written, tmp_path / "written")
    by_twin = rising_delay(twin, grid, CASES / "flat.sp", tmp_path / "twin")
    assert 0.005 < by_twin < 0.2
    assert by_ngspice == pytest.approx(by_twin, rel=1e-3)
    assert by_kitrap == pytest.approx(by_twin, rel=1e-3)
