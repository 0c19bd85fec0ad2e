import math
import os
from pathlib import Path

import pytest

from kitrap.checks import paths
from kitrap.corners import Corner
from kitrap.errors import KitrapError, MeasureError

CASES = Path(__file__).parent / "cases" / "paths"
TT = Corner("tt_025C_1v80", "tt", 1.8, 25)
KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"


def log_text() -> str:
    return (CASES / "timing.log").read_text()


# OpenSTA's lines
def test_figures_read_from_log():
    figures = paths.parse_sta(log_text(), "case")
    assert figures["rise"] == paths.Figures(0.523790, 1.486003)
    assert figures["fall"] == paths.Figures(0.534802, 1.462722)


@pytest.mark.parametrize("cut, message", [
    ("kitrap_path fall from launch/Q clock clock arrival 0.534802 slack 1.462722\n", "no line for the fall edge"),
    ("kitrap_path rise from launch/Q clock clock arrival 0.523790 slack 1.486003\n", "no line for the rise edge"),
    ("kitrap_path done\n", "did not finish"),
])
def test_missing_line_fails(cut, message):
    with pytest.raises(KitrapError, match=message):
        paths.parse_sta(log_text().replace(cut, ""), "case")


def test_no_figures_at_all_fails():
    with pytest.raises(KitrapError, match="no line for the rise and fall edge"):
        paths.parse_sta("OpenSTA 3.1.0\n", "case")


@pytest.mark.parametrize("line", [
    "kitrap_path rise from launch/Q clock clock arrival 0.52x790 slack 1.486003",
    "kitrap_path rise from launch/Q clock clock arrival 0.523790",
    "kitrap_path rise from launch/Q clock clock arrival nan slack 1.486003",
    "kitrap_path rising from launch/Q clock clock arrival 0.523790 slack 1.486003",
    "kitrap_path rise: 0 paths end at capture/D",
])
def test_garbled_line_fails(line):
    text = log_text().replace("kitrap_path rise from launch/Q clock clock arrival 0.523790 slack 1.486003", line)
    with pytest.raises(KitrapError, match="garbled line"):
        paths.parse_sta(text, "case")


def test_edge_printed_twice_fails():
    line = "kitrap_path fall from launch/Q clock clock arrival 0.534802 slack 1.462722\n"
    with pytest.raises(KitrapError, match="fall edge is printed twice"):
        paths.parse_sta(log_text().replace(line, line + line), "case")


def test_path_from_elsewhere_fails():
    with pytest.raises(KitrapError, match="starts at data, not at launch/Q"):
        paths.parse_sta(log_text().replace("rise from launch/Q", "rise from data"), "case")
    with pytest.raises(KitrapError, match="launched by other, not by clock"):
        paths.parse_sta(log_text().replace("rise from launch/Q clock clock", "rise from launch/Q clock other"), "case")


def test_warning_and_error_lines():
    log = "\n".join(["This program comes with ABSOLUTELY NO WARRANTY; for details type `show_warranty'.",
                     "Warning 195: x.sdf line 98, instance gate_9 not found.",
                     "Error: e.tcl, 2 invalid command name \"bogus\"",
                     "kitrap_path done"])
    assert paths.log_problems("OpenSTA", log) == ["OpenSTA: Warning 195: x.sdf line 98, instance gate_9 not found.",
                                                  "OpenSTA: Error: e.tcl, 2 invalid command name \"bogus\""]


# the 10% comparison
@pytest.mark.parametrize("sta, reference, passed", [
    (1.0999, 1.0, True), (1.1001, 1.0, False),
    (0.9001, 1.0, True), (0.8999, 1.0, False),
    (-1.0999, -1.0, True), (-1.1001, -1.0, False),
    (-0.9001, -1.0, True), (-0.8999, -1.0, False),
])
def test_bound_in_both_directions(sta, reference, passed):
    row = paths.Row("tt_025C_1v80", "rise", "slack", sta, reference)
    assert row.passed is passed


def test_zero_reference():
    assert paths.Row("tt", "rise", "slack", 0.0, 0.0).passed
    assert math.isinf(paths.Row("tt", "rise", "slack", 0.001, 0.0).error)


def test_every_row_and_problem_counts():
    sta = {"rise": paths.Figures(0.50, 1.50), "fall": paths.Figures(0.56, 1.44)}
    inside = {"rise": paths.Figures(0.48, 1.52), "fall": paths.Figures(0.55, 1.45)}
    result = paths.CornerResult("tt_025C_1v80", Path("x.lib"), rows=paths.compare("tt_025C_1v80", sta, inside))
    assert [(row.edge, row.figure) for row in result.rows] == [
        ("rise", "arrival"), ("rise", "slack"), ("fall", "arrival"), ("fall", "slack")]
    assert result.passed

    # a miss on one edge only, first on one and then on the other
    for edge in paths.EDGES:
        other = dict(inside, **{edge: paths.Figures(0.40, getattr(inside[edge], "slack"))})
        rows = paths.compare("tt_025C_1v80", sta, other)
        assert [row.edge for row in rows if not row.passed] == [edge]
        assert not paths.CornerResult("tt_025C_1v80", Path("x.lib"), rows=rows).passed

    result.problems.append("OpenSTA sdf_readback: Warning 195: instance gate_9 not found.")
    assert not result.passed
    assert not paths.CornerResult("tt_025C_1v80", Path("x.lib")).passed


# the path and its instances
def test_verilog_chains_the_path():
    text = paths.verilog(paths.KIT)
    assert "sky130_fd_sc_hd__dfxtp_1 launch (.CLK(clock), .D(data), .Q(launched));" in text
    assert "sky130_fd_sc_hd__nand3_1 gate_3 (.A(net_2), .B(side), .C(side), .Y(net_3));" in text
    assert "sky130_fd_sc_hd__dfxtp_1 capture (.CLK(clock), .D(net_3), .Q(captured));" in text
    assert paths.OWN.cells == ["kitrap_dff_1", "kitrap_inv_1", "kitrap_nand2_1"]


def test_instance_ports_in_netlist_order():
    instance = paths.instances(paths.KIT)[3]
    line = paths.instance_line(instance, ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"], {})
    assert line == "Xgate_3 net_2 side side vgnd vgnd vpwr vpwr net_3 sky130_fd_sc_hd__nand3_1"


def test_netlist_that_does_not_fit_fails():
    instance = paths.instances(paths.KIT)[3]
    with pytest.raises(KitrapError, match="has no port C"):
        paths.instance_line(instance, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], {})
    with pytest.raises(KitrapError, match="port D of sky130_fd_sc_hd__nand3_1 is neither"):
        paths.instance_line(instance, ["A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "Y"], {})
    with pytest.raises(KitrapError, match="holds no .subckt sky130_fd_sc_hd__nand3_1"):
        paths.subckt_ports(CASES / "inverter.sp", "sky130_fd_sc_hd__nand3_1")
    assert paths.subckt_ports(CASES / "inverter.sp", "sky130_fd_sc_hd__inv_1") == [
        "a", "vgnd", "vnb", "vpb", "vpwr", "y"]


# the search for the least period, on made-up ngspice results
def made_up_runs(least: dict, push_out: dict | None = None, clock_to_q=0.25, vdd=1.8, held_wrong=False):
    """Results as the deck measures them: an edge is captured from its least period (ns) on, with clock to Q
    20% late below least + push_out."""
    push_out = push_out or {}

    def run(deck, points, may_fail=(), workers=None):
        found = []
        for point in points:
            edge = "rise" if point["data_to"] == 0 else "fall"
            period = point["period"] * 1e9
            captured = period >= least[edge]
            late = period < least[edge] + push_out.get(edge, 0.0)
            image_after = 1 - point["data_to"]
            found.append({
                "arrival": 0.3e-9,
                "clock_to_q": (clock_to_q * (1.2 if late else 1.0)) * 1e-9 if captured else None,
                "launched_before": point["data_from"] * vdd,
                "held": (point["data_from"] if held_wrong else 1 - point["data_from"]) * vdd,
                "data_after": image_after * vdd,
                "captured": (image_after if captured else 1 - image_after) * vdd,
            })
        return found
    return run


@pytest.fixture
def no_deck(monkeypatch, tmp_path):
    monkeypatch.setattr(paths, "path_deck", lambda *arguments: tmp_path / "path.sp")


@pytest.mark.parametrize("least", [{"rise": 0.4123, "fall": 0.6789}, {"rise": 0.6789, "fall": 0.4123}])
def test_least_period_found_to_a_picosecond(monkeypatch, no_deck, tmp_path, least):
    monkeypatch.setattr(paths, "run_points", made_up_runs(least))
    figures, searches = paths.ngspice_figures(paths.KIT, TT, {}, tmp_path)
    for edge in paths.EDGES:
        assert 0 <= searches[edge].high - least[edge] <= paths.RESOLUTION
        assert figures[edge].slack == pytest.approx(paths.PERIOD - least[edge], abs=paths.RESOLUTION)
        assert figures[edge].arrival == pytest.approx(0.3)
        assert searches[edge].relaxed_clock_to_q == pytest.approx(0.25)


def test_late_clock_to_q_fails_a_probe(monkeypatch, no_deck, tmp_path):
    least = {"rise": 0.4, "fall": 0.5}
    monkeypatch.setattr(paths, "run_points", made_up_runs(least, push_out={"rise": 0.05}))
    _, searches = paths.ngspice_figures(paths.KIT, TT, {}, tmp_path)
    assert 0 <= searches["rise"].high - 0.45 <= paths.RESOLUTION
    assert 0 <= searches["fall"].high - 0.5 <= paths.RESOLUTION


@pytest.mark.parametrize("least, message", [
    ({"rise": 0.4, "fall": paths.PERIOD + 0.1}, "fall edge is not captured at the relaxed period"),
    ({"rise": 0.0, "fall": 0.4}, "rise edge is captured at a period of 0 ns"),
])
def test_bracket_that_does_not_open_fails(monkeypatch, no_deck, tmp_path, least, message):
    monkeypatch.setattr(paths, "run_points", made_up_runs(least))
    with pytest.raises(MeasureError, match=message):
        paths.ngspice_figures(paths.KIT, TT, {}, tmp_path)


def test_wrong_start_state_fails(monkeypatch, no_deck, tmp_path):
    monkeypatch.setattr(paths, "run_points", made_up_runs({"rise": 0.4, "fall": 0.5}, held_wrong=True))
    with pytest.raises(MeasureError, match="capturing flop held"):
        paths.ngspice_figures(paths.KIT, TT, {}, tmp_path)


# OpenSTA on the kit's Liberty, with made-up ngspice figures
def close_to_opensta(*arguments, **keywords):
    figures = {"rise": paths.Figures(0.50, paths.PERIOD - 0.52), "fall": paths.Figures(0.51, paths.PERIOD - 0.545)}
    return figures, {}


def test_clean_sdf_read_back_passes(monkeypatch, tmp_path):
    monkeypatch.setattr(paths, "ngspice_figures", close_to_opensta)
    result = paths.check_corner(KIT_LIBERTY / "sky130_fd_sc_hd__tt_025C_1v80.lib", TT, {}, tmp_path, paths.KIT)
    assert result.problems == []
    assert result.passed
    assert result.readback["rise"].arrival == pytest.approx(result.sta["rise"].arrival, abs=1e-5)
    assert "(INSTANCE gate_3)" in (tmp_path / "timed_path.sdf").read_text()


def test_warning_in_sdf_read_back_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(paths, "ngspice_figures", close_to_opensta)
    real = paths.run_sta

    def with_stray_instance(*arguments, sdf_in=None, **keywords):
        if sdf_in is not None:
            text = sdf_in.read_text().rstrip()
            sdf_in.write_text(text[:-1] + (CASES / "stray_instance.sdf").read_text() + ")\n")
        return real(*arguments, sdf_in=sdf_in, **keywords)

    monkeypatch.setattr(paths, "run_sta", with_stray_instance)
    result = paths.check_corner(KIT_LIBERTY / "sky130_fd_sc_hd__tt_025C_1v80.lib", TT, {}, tmp_path, paths.KIT)
    assert all(row.passed for row in result.rows)
    assert not result.passed
    assert len(result.problems) == 1
    assert result.problems[0].startswith("OpenSTA sdf_readback: Warning")
    assert "instance gate_9 not found" in result.problems[0]


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(KitrapError, match="nokit.lib not found"):
        paths.check_corner(tmp_path / "nokit.lib", TT, {}, tmp_path / "work", paths.KIT)


# the whole check on the kit's own cells
@pytest.mark.ngspice
def test_kit_path_at_tt(tmp_path):
    netlists = paths.write_kit_netlists(paths.KIT, TT, tmp_path / "build")
    result = paths.check_corner(KIT_LIBERTY / "sky130_fd_sc_hd__tt_025C_1v80.lib", TT, netlists, tmp_path / "work",
                                paths.KIT, workers=2)
    assert result.problems == []
    assert len(result.rows) == 4
    for edge in paths.EDGES:
        search = result.searches[edge]
        arrival = next(row for row in result.rows if row.edge == edge and row.figure == "arrival")
        slack = next(row for row in result.rows if row.edge == edge and row.figure == "slack")
        assert 0.2 < arrival.reference < 0.5
        assert search.high - search.low <= paths.RESOLUTION
        assert arrival.reference - 0.1 < search.high < arrival.reference + 0.1
        assert slack.reference == pytest.approx(paths.PERIOD - search.high)
        # The kit's Liberty puts the arrival near 50% above ngspice on the kit's cell netlists at tt.
        assert arrival.error > paths.BOUND
    assert not result.passed
    text = paths.report([result], paths.KIT)
    assert "MISS" in text and "ngspice least period" in text
