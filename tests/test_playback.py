from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from kitrap import kit
from kitrap.checks import playback
from kitrap.checks.playback import (EDGE_SHARE, Point, Report, Row, caller_points, judge, listed_misses, capacitance_points, compare, current_points,
                                    parse_reference, recorded_biases, recorded_params, run_for_corners,
                                    run_reference, table_values)
from kitrap.errors import KitrapError, MeasureError
from kitrap.flow import plan, write_netlist
from kitrap.ngspice import run_script
from kitrap.tables import (BODY_FORWARD, DRAIN_REACH, SPACING, DeviceTable, Instance, _prefix, assemble, body_position,
                           body_volts, drain_position, drain_volts, grid_axes, read_raw, sweep_deck)

CASES = Path(__file__).parent / "cases" / "playback"

NFET = Instance("sky130_fd_pr__nfet_01v8", 0.65, 0.15, 1, 0.1885, 0.06825, 1.88, 0.86)
PFET = Instance("sky130_fd_pr__pfet_01v8", 1.0, 0.15, 1, 0.29, 0.29, 2.58, 2.58)
BIAS = (0.9, 1.2, 0.0, 0.0)


def row(quantity, table, reference):
    kind = "current" if quantity in ("id", "ib") else "capacitance"
    return Row(Point(NFET, kind, "test", BIAS), quantity, table, reference)


# Bounds

@pytest.mark.parametrize("quantity", ["id", "ib"])
def test_current_bound_is_one_percent(quantity):
    assert row(quantity, 1.0099e-6, 1e-6).passed
    assert not row(quantity, 1.0101e-6, 1e-6).passed
    assert not row(quantity, 0.9899e-6, 1e-6).passed
    assert row(quantity, -1.0099e-6, -1e-6).passed
    assert not row(quantity, -1.0101e-6, -1e-6).passed


@pytest.mark.parametrize("quantity", ["id", "ib"])
def test_current_floor_of_one_nanoampere(quantity):
    # 1% of 20 nA is 0.2 nA, so the 1 nA floor applies
    assert row(quantity, 20.99e-9, 20e-9).passed
    assert not row(quantity, 21.01e-9, 20e-9).passed
    assert not row(quantity, 18.99e-9, 20e-9).passed
    assert row(quantity, 0.99e-9, 0.0).passed
    assert not row(quantity, -1.01e-9, 0.0).passed


def test_body_current_of_opposite_sign_misses():
    assert not row("ib", 5e-9, -5e-9).passed
    assert row("ib", 0.4e-9, -0.4e-9).passed


@pytest.mark.parametrize("quantity", ["cgg", "cgd"])
def test_capacitance_bound_is_two_percent(quantity):
    assert row(quantity, 1.0199e-15, 1e-15).passed
    assert not row(quantity, 1.0201e-15, 1e-15).passed
    assert not row(quantity, 0.9799e-15, 1e-15).passed
    # no floor: a nonzero value against zero misses
    assert row(quantity, 0.0, 0.0).passed
    assert not row(quantity, 1e-21, 0.0).passed


def test_ratio_and_percent():
    assert row("id", 1.005e-6, 1e-6).ratio == pytest.approx(0.5)
    assert row("cgd", 0.99e-15, 1e-15).percent == pytest.approx(-1.0)


# Report

def test_worst_in_both_orders():
    small, large = row("id", 1.002e-6, 1e-6), row("id", 0.994e-6, 1e-6)
    assert Report("tt", 25.0, [small, large]).worst() is large
    assert Report("tt", 25.0, [large, small]).worst() is large


def test_worst_of_one_quantity():
    current, gate, drain = row("id", 1.009e-6, 1e-6), row("cgg", 1.001e-15, 1e-15), row("cgd", 1.003e-15, 1e-15)
    body = row("ib", 1.2e-9, 1e-9)
    report = Report("tt", 25.0, [current, body, drain, gate])
    assert report.worst() is current
    assert report.worst("ib") is body
    assert report.worst("cgg") is gate
    assert Report("tt", 25.0, [gate, drain]).worst("cgd") is drain
    with pytest.raises(MeasureError):
        Report("tt", 25.0, [gate]).worst("id")
    with pytest.raises(MeasureError):
        Report("tt", 25.0, [current, gate]).worst("ib")


def test_worst_body_current_in_both_orders():
    small, large = row("ib", -2.5e-9, -2e-9), row("ib", 1.013e-6, 1e-6)
    assert Report("tt", 25.0, [small, large]).worst("ib") is large
    assert Report("tt", 25.0, [large, small]).worst("ib") is large


def test_report_names_the_worst_body_current():
    inside, past = row("ib", 1.0099e-6, 1e-6), row("ib", 2e-9, 0.5e-9)
    report = Report("tt", 25.0, [row("id", 1e-6, 1e-6), inside, past])
    assert not report.passed
    text = report.text()
    assert "worst ib: +300.000% (1.50 of its bound)" in text
    assert "1 of 3 comparisons miss" in text
    assert [line for line in text.splitlines() if " ib " in line and "MISS" in line]


def test_one_miss_fails_the_report():
    good, bad = row("id", 1e-6, 1e-6), row("cgd", 1.03e-15, 1e-15)
    assert Report("tt", 25.0, [good]).passed
    report = Report("tt", 25.0, [good, bad])
    assert not report.passed
    assert "MISS" in report.text() and "1 of 2 comparisons miss" in report.text()


def test_empty_report_fails():
    report = Report("tt", 25.0, [])
    assert not report.passed
    assert "FAIL: nothing compared" in report.text()
    with pytest.raises(MeasureError):
        report.worst()


# ngspice output

POINTS = [Point(NFET, "current", "a", BIAS), Point(PFET, "capacitance", "b", (0.5, 0.0, 1.8, 1.8))]
GOOD = ("noise\n@@point 1 cgd 2.5e-16\n@@point 0 id 1.25e-05\nmore noise\n@@point 1 cgg 9e-16\n"
        "@@point 0 ib -3.5e-10\n")


def test_reference_output_parses_in_any_order():
    values = parse_reference(GOOD, POINTS, "deck")
    assert values == [{"id": 1.25e-05, "ib": -3.5e-10}, {"cgg": 9e-16, "cgd": 2.5e-16}]


@pytest.mark.parametrize("output, message", [
    (GOOD.replace("@@point 1 cgd 2.5e-16\n", ""), "was not printed"),
    (GOOD.replace("@@point 0 id 1.25e-05", "@@point 0 id"), "garbled"),
    (GOOD.replace("@@point 0 id 1.25e-05", "@@point 0 id 1.25e-05 A"), "garbled"),
    (GOOD.replace("1.25e-05", "1.25e-05x"), "not a number"),
    (GOOD.replace("9e-16", "nan"), "not finite"),
    ("", "was not printed"),
    (GOOD.replace("@@point 0 ib -3.5e-10\n", ""), "ib of .* was not printed"),
    (GOOD.replace("@@point 0 ib -3.5e-10", "@@point 0 ib"), "garbled"),
    (GOOD.replace("@@point 0 ib -3.5e-10", "@@point 0 ib -3.5e-10 nA"), "garbled"),
    (GOOD.replace("-3.5e-10", "-3.5e-1O"), "ib of .* not a number"),
    (GOOD.replace("-3.5e-10", "-inf"), "ib of .* not finite"),
])
def test_missing_or_garbled_reference_fails(output, message):
    with pytest.raises(MeasureError, match=message):
        parse_reference(output, POINTS, "deck")


def test_reference_deck_runs_one_thread():
    deck = playback.reference_deck([NFET], POINTS[:1], "tt", 25, Path("/models.lib"))
    assert "set num_threads=1" in deck


def test_reference_deck_prints_both_currents_into_the_device():
    lines = playback.reference_deck([NFET], POINTS[:1], "tt", 25, Path("/models.lib")).splitlines()
    drain, body = lines.index("let value = -i(vd0)"), lines.index("let value = -i(vb0)")
    assert lines[drain + 1] == 'echo "@@point 0 id $&value"'
    assert lines[body + 1] == 'echo "@@point 0 ib $&value"'


class FixedTable:
    """Stands in for a device table, with given currents into (drain, gate, source, body)."""

    def __init__(self, current):
        self.current = np.asarray(current, dtype=float)

    def terminal(self, vd, vg, vs, vb, clamp=True):
        count = len(vd)
        dq = np.zeros((count, 4, 4))
        dq[:, 1, 1], dq[:, 1, 0] = 2e-15, -3e-16
        return np.tile(self.current, (count, 1)), None, None, dq, np.zeros(count, dtype=bool)


def test_table_body_current_is_the_current_into_the_body():
    values = table_values({NFET: FixedTable([4e-6, 0.0, -3.9e-6, -1e-7])}, POINTS[:1])
    assert values == [{"id": 4e-6, "ib": -1e-7, "cgg": 2e-15, "cgd": 3e-16}]


# Recorded points

def test_caller_points_with_and_without_labels():
    points = caller_points(NFET, [BIAS, ("xna 0 110.0 ps", (1.9, 0.4, 0.0, 0.0))])
    assert [(point.kind, point.label) for point in points] == [
        ("current", "recorded 0"), ("capacitance", "recorded 0"),
        ("current", "xna 0 110.0 ps"), ("capacitance", "xna 0 110.0 ps")]
    assert points[2].bias == (1.9, 0.4, 0.0, 0.0)


@pytest.mark.parametrize("entry", [(0.9, 1.2, 0.0), (0.9, 1.2, 0.0, 0.0, 0.0), ("label", (0.9, 1.2, 0.0)),
                                   (0.9, 1.2, float("nan"), 0.0), ("a", "b", "c", "d")])
def test_garbled_caller_point_fails(entry):
    with pytest.raises(MeasureError, match="expected"):
        caller_points(NFET, [entry])


# Points in the first drain intervals

def small_drain_points(instance):
    return [point for point in current_points(instance, 1.98) if point.label == "small Vds"]


@pytest.mark.parametrize("instance", [NFET, PFET])
def test_small_drain_points_in_both_frames(instance):
    gate, drain, body = grid_axes(1.98)
    points = small_drain_points(instance)
    assert len(points) == 2 * len(playback.SMALL_GATES) * len(playback.SMALL_DRAINS) * len(playback.SMALL_BODIES)

    found = set()
    for point in points:
        vd, vg, vs, vb = (instance.polarity * value for value in point.bias)
        flipped = vd == 0.0
        low, high = (vd, vs) if flipped else (vs, vd)
        assert low == 0.0 and 0.0 < high < 0.045
        found.add((flipped, int((float(drain_position(high)) - drain.start) // drain.step),
                   round(vb, 3), round(vg, 3)))
    cells = {int((float(drain_position(value)) - drain.start) // drain.step) for value in playback.SMALL_DRAINS}
    assert {cell for _, cell, _, _ in found} == cells
    assert {flipped for flipped, _, _, _ in found} == {False, True}
    assert len(found) == len(points)

    bodies = sorted({vb for _, _, vb, _ in found})
    assert len(bodies) == len(playback.SMALL_BODIES)
    for target, value in zip(playback.SMALL_BODIES, bodies):
        assert abs(body_position(value) - body_position(target)) < body.step
    gates = sorted({vg for _, _, _, vg in found})
    for target, value in zip(playback.SMALL_GATES, gates):
        assert abs(value - target) < gate.step


def test_small_drain_points_sit_midway_in_the_first_intervals():
    _, drain, _ = grid_axes(1.98)
    highs = {max(abs(value) for value in (point.bias[0], point.bias[2])) for point in small_drain_points(NFET)}
    positions = sorted((float(drain_position(value)) - drain.start) / drain.step for value in highs)
    assert positions == pytest.approx([0.5, 1.5, 3.5, 6.5, 11.5])
    assert sorted(round(1e4 * value) for value in highs) == [15, 46, 109, 208, 388]


# Points near the edges of the reach

def n_frame(point):
    """(Vgs, Vds, Vbs) of a point, taken from its low side as the tables do."""
    vd, vg, vs, vb = (point.instance.polarity * value for value in point.bias)
    low = min(vd, vs)
    return vg - low, max(vd, vs) - low, vb - low


@pytest.mark.parametrize("instance", [NFET, PFET])
@pytest.mark.parametrize("kind", ["current", "capacitance"])
def test_points_reach_the_forward_body_and_drain_edges(instance, kind):
    _, drain, body = grid_axes(1.98)
    made = current_points if kind == "current" else capacitance_points
    points = [n_frame(point) for point in made(instance, 1.98)]
    last_body_step = BODY_FORWARD - float(body_volts(body.stop - body.step))
    last_drain_step = 1.98 + DRAIN_REACH - float(drain_volts(drain.stop - drain.step))

    forward = [bs for _, _, bs in points]
    assert BODY_FORWARD - last_body_step < max(forward) < BODY_FORWARD
    top = [ds for _, ds, _ in points]
    assert 1.98 + DRAIN_REACH - last_drain_step < max(top) < 1.98 + DRAIN_REACH
    # the top of the drain axis together with the body near its forward end
    assert any(ds > 1.98 + DRAIN_REACH - last_drain_step and bs > BODY_FORWARD - last_body_step
               for _, ds, bs in points)


def test_forward_body_points_fill_every_interval_from_their_start():
    _, _, body = grid_axes(1.98)
    points = [point for point in current_points(NFET, 1.98) if point.label == "forward body"]
    cells = {int((float(body_position(n_frame(point)[2])) - body.start) // body.step) for point in points}
    first = int((float(body_position(playback.FORWARD_BODY_FROM)) - body.start) // body.step)
    assert cells == set(range(first, body.count - 1))
    assert len(points) == len(cells) * len({n_frame(point)[:2] for point in points})


def test_forward_body_capacitance_points_cover_off_and_on():
    points = [n_frame(point) for point in capacitance_points(PFET, 1.98) if point.label == "forward body"]
    gates = sorted({round(gs, 6) for gs, _, _ in points})
    assert gates[0] < -1.9 and gates[-1] > 1.98
    assert min(bs for _, _, bs in points) > 0.45


def test_edge_spans_every_moving_node():
    time = np.linspace(0.0, 1e-9, 101)
    ramp = np.clip((time - 0.2e-9) / 0.1e-9, 0.0, 1.0) * 1.8
    late = 1.8 - np.clip((time - 0.4e-9) / 0.1e-9, 0.0, 1.0) * 1.8
    start, stop = playback._edge(time, np.stack([ramp, late, np.full_like(time, 1.8)], axis=1), "test")
    assert start == pytest.approx(0.2e-9) and stop == pytest.approx(0.5e-9)


def test_edge_without_a_moving_node_fails():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(MeasureError, match="no node moved"):
        playback._edge(time, np.full((11, 2), 1.8), "test")
    with pytest.raises(MeasureError, match="no node moved"):
        playback._edge(time, np.zeros((11, 2)), "test")


# Corner files

def test_corners_without_netlists_fail(tmp_path):
    with pytest.raises(KitrapError, match="not found: run kitrap characterise first"):
        run_for_corners(Path("corners/ci.toml"), tmp_path)
    assert playback.main(["--corners", "corners/ci.toml", "--build", str(tmp_path)]) == 2


def test_corners_without_arc_deck_fail(tmp_path):
    _, jobs = plan(CASES / "nand2_tt.toml")
    for spec in jobs[0].cells:
        write_netlist(spec, jobs[0].corner, tmp_path)
    with pytest.raises(KitrapError, match=r"kitrap_nand2_1\.arc\.sp not found"):
        run_for_corners(CASES / "nand2_tt.toml", tmp_path)


def test_corners_without_the_recorded_cell_fail(tmp_path):
    _, jobs = plan(CASES / "inverter_only.toml")
    for spec in jobs[0].cells:
        write_netlist(spec, jobs[0].corner, tmp_path)
    with pytest.raises(KitrapError, match="no kitrap_nand2_1 at tt 25 C"):
        run_for_corners(CASES / "inverter_only.toml", tmp_path)


def test_recorded_params_take_both_edges_of_one_arc():
    grid, jobs = plan(CASES / "nand2_tt.toml")
    params = recorded_params(jobs[0].cells[0], grid)
    assert [(point["a_from"], point["a_to"], point["b_from"], point["b_to"]) for point in params] == [
        (0, 1, 1, 1), (1, 0, 1, 1)]
    assert all(point["slew"] == pytest.approx(1e-11) and point["load"] == pytest.approx(5e-16) for point in params)


# Real tables of the nand2 at tt

# NFET and its swap are the two pull-down devices of the nand2
NAND2 = (NFET, NFET.swapped(), PFET)


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    """Raw plots of the nand2's devices at tt 25 C, one ngspice run a device on two workers."""
    models = kit.models_path()
    root = tmp_path_factory.mktemp("sweeps")

    def run(instance):
        folder = root / f"device-{NAND2.index(instance)}"
        run_script(sweep_deck([instance], "tt", 25, 1.98, SPACING, models), folder, "table_sweep")
        return {name: read_raw(folder / f"{name}.raw") for name in ("gate", "body", "grid", "near")}

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(NAND2, pool.map(run, NAND2)))


def without_overlap(plots, instance):
    """A copy of one device's sweep output whose overlap capacitances read zero."""
    prefix = _prefix(0, instance)
    copied = {kind: [dict(plot) for plot in found] for kind, found in plots.items()}
    for name in ("cgso", "cgdo", "cgbo"):
        vector = f"{prefix}[{name}]"
        copied["gate"][0][vector] = np.zeros_like(copied["gate"][0][vector])
    return copied


def device_tables(surfaces):
    tables = {}
    for instance in NAND2:
        reverse = surfaces[instance] if instance.symmetric else surfaces[instance.swapped()]
        tables[instance] = DeviceTable(instance, "tt", 25.0, surfaces[instance], reverse)
    return tables


@pytest.fixture(scope="module")
def real_tables(sweeps):
    return device_tables({instance: assemble(instance, 0, plots, "tt", 25, 1.98, SPACING)
                          for instance, plots in sweeps.items()})


@pytest.mark.ngspice
def test_intrinsic_charges_alone_miss_cgd(sweeps, real_tables, tmp_path):
    intrinsic = device_tables({instance: assemble(instance, 0, without_overlap(plots, instance), "tt", 25, 1.98,
                                                  SPACING)
                               for instance, plots in sweeps.items()})
    points = capacitance_points(NFET, 1.98) + capacitance_points(PFET, 1.98)
    reference = run_reference([NFET, PFET], points, "tt", 25, tmp_path, kit.models_path(), workers=2)

    real = Report("tt", 25.0, compare(points, table_values(real_tables, points), reference))
    assert real.passed, real.text()

    stripped = Report("tt", 25.0, compare(points, table_values(intrinsic, points), reference))
    assert not stripped.worst("cgd").passed
    misses = [row for row in stripped.rows if row.quantity == "cgd" and not row.passed]
    assert len(misses) > len(points) // 2


@pytest.fixture(scope="module")
def recorded(real_tables, tmp_path_factory):
    from kitrap.arcs import arc_deck

    build = tmp_path_factory.mktemp("build")
    grid, jobs = plan(CASES / "nand2_tt.toml")
    spec, corner = jobs[0].cells[0], jobs[0].corner
    deck = arc_deck(spec, corner, write_netlist(spec, corner, build), grid, build / "decks")
    return recorded_biases(deck, real_tables, recorded_params(spec, grid))


@pytest.mark.ngspice
def test_recorded_biases_of_a_real_transient(recorded):
    assert sorted(len(entries) for entries in recorded.values()) == [24, 24, 48]
    output = [bias[0] for label, bias in recorded[NFET] if label.startswith("xna ")]
    assert len(output) == 24
    # a falling output first kicks above VPWR, and a rising one dips below ground
    assert max(output[:12]) > 1.85 and min(output[12:]) < -0.05
    # the first sample is where a node has moved by the edge share of its swing
    assert output[0] == pytest.approx(1.8, abs=EDGE_SHARE * 1.8) and output[11] < 0.2
    labels = [label for label, _ in recorded[PFET]]
    assert len(set(labels)) == 48


@pytest.mark.ngspice
def test_recorded_biases_within_bounds(recorded, real_tables, tmp_path):
    points = [point for instance, entries in recorded.items() for point in caller_points(instance, entries)]
    reference = run_reference(list(NAND2), points, "tt", 25, tmp_path, kit.models_path(), workers=2)
    report = Report("tt", 25.0, compare(points, table_values(real_tables, points), reference))
    assert report.passed, report.text()


# Listed misses

DEVICE = "sky130_fd_pr__pfet_01v8_w1_l0.15_ad0_as0"


def _report_with(ratios, labels=None):
    instance = Instance("sky130_fd_pr__pfet_01v8", 1.0, 0.15)
    rows = []
    for number, ratio in enumerate(ratios):
        label = labels[number] if labels else f"xpa {number} 1.0 ps"
        point = Point(instance, "capacitance", label, (0.0, 0.0, 0.0, 0.0))
        measured = 1e-15
        rows.append(Row(point, "cgd", measured * (1.0 + 0.02 * ratio), measured))
    return Report("ff", -40.0, rows)


def test_listed_miss_passes_and_unlisted_fails():
    report = _report_with([0.5, 14.3])
    key = f"miss/playback/ff_-40/cgd/{DEVICE}/xpa_1_1.0_ps"
    passed, lines = judge(report, {key: 14.3})
    assert passed and lines[0].startswith("listed miss at 14.30 times")
    assert judge(report, {})[0] is False


def test_listed_miss_must_keep_its_stated_error():
    key = f"miss/playback/ff_-40/cgd/{DEVICE}/xpa_1_1.0_ps"
    assert judge(_report_with([0.5, 15.6]), {key: 14.3})[0] is True
    assert judge(_report_with([0.5, 15.8]), {key: 14.3})[0] is False
    assert judge(_report_with([0.5, 12.8]), {key: 14.3})[0] is False
    assert judge(_report_with([0.5, 14.3]), {key: None})[0] is False


def test_listed_key_that_matches_several_rows_fails():
    report = _report_with([3.0, 3.0], labels=["random", "random"])
    passed, lines = judge(report, {f"miss/playback/ff_-40/cgd/{DEVICE}/random_vg0.000_vb0.000": 3.0})
    assert not passed and "matches 2 rows" in lines[0]


def test_misses_that_share_a_label_are_keyed_by_their_bias():
    report = _report_with([3.0, 5.0], labels=["forward body", "forward body"])
    report.rows[1].point = Point(report.rows[1].point.instance, "capacitance", "forward body", (0.0, -0.5, 0.0, -0.6))
    base = f"miss/playback/ff_-40/cgd/{DEVICE}/forward_body"
    listed = {f"{base}_vg0.000_vb0.000": 3.0, f"{base}_vg-0.500_vb-0.600": 5.0}
    assert judge(report, listed)[0] is True
    assert judge(report, {base: 3.0})[0] is False


def test_listed_key_that_no_longer_misses_fails():
    passed, lines = judge(_report_with([0.5, 0.5]), {f"miss/playback/ff_-40/cgd/{DEVICE}/xpa_0_1.0_ps": 14.3})
    assert not passed and "no longer misses" in lines[0]


def test_listed_key_of_another_corner_is_left_alone():
    assert judge(_report_with([0.5]), {f"miss/playback/tt_25/cgd/{DEVICE}/xpa_0_1.0_ps": 2.0}) == (True, [])


def test_listed_misses_read_from_pending(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# note\nslice/x   not built\nmiss/playback/ff_-40/cgd/a/b   missed by 14.3 times the 2% bound\n"
                       "miss/playback/ff_-40/cgd/a/c   no figure\n")
    assert listed_misses(pending) == {"miss/playback/ff_-40/cgd/a/b": 14.3, "miss/playback/ff_-40/cgd/a/c": None}
    assert listed_misses(tmp_path / "absent") == {}


# Cgd where it crosses zero: the case behind the listed AC miss

@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="ngspice's AC Cgd lies about 2.75 zF above the derivative of BSIM4's own "
                                       "gate charge here, because its Cgb differs from dQg/dVbs, and Cgd crosses "
                                       "zero, so the 2% bound cannot be met by a table of charges")
def test_cgd_at_its_zero_crossing_against_ac(tmp_path):
    from kitrap import kit
    from kitrap.tables import build_tables

    instance = Instance("sky130_fd_pr__pfet_01v8", 1.0, 0.15, 1, 0.29, 0.29, 2.58, 2.58)
    models = kit.models_path()
    tables = build_tables([instance], "ff", -40, cache=tmp_path / "tables", workers=1, models=models)
    points = [point for point in caller_points(instance, [(0.683, 0.0, 1.95, 1.95)])
              if point.kind == "capacitance"]
    reference = run_reference([instance], points, "ff", -40, tmp_path / "ac", models, workers=1)
    rows = [row for row in compare(points, table_values(tables, points), reference) if row.quantity == "cgd"]
    assert rows[0].passed, f"table {rows[0].table:.4g} F against AC {rows[0].reference:.4g} F"


# Cgd at small Vds with the drain on the low side: the case behind the review's open row

@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="ngspice's AC Cgd of the kit pfet at ss, 100 C, with the drain on the low "
                                       "side, 1.5 mV below the source (Vgs 0.52 V, Vbs -0.97 V in the n frame), is "
                                       "2.362 aF against 1.829 aF from the derivative of BSIM4's own gate charge, at "
                                       "1 kHz, 1 MHz and 100 MHz alike, and the table has 1.846 aF, so it misses by "
                                       "10.9 times the 2% bound")
def test_small_vds_cgd_on_the_low_side_against_ac(tmp_path):
    from kitrap.tables import build_tables

    # the point midway in the grid intervals near Vgs 0.5 V, Vds 2 mV and Vbs -1.0 V of the grid it was found on
    bias = (0.0, -0.52096, -0.0014992, 0.96617)
    models = kit.models_path()
    tables = build_tables([PFET], "ss", 100, cache=tmp_path / "tables", workers=1, models=models)
    points = [point for point in caller_points(PFET, [bias]) if point.kind == "capacitance"]
    reference = run_reference([PFET], points, "ss", 100, tmp_path / "ac", models, workers=1)
    rows = [row for row in compare(points, table_values(tables, points), reference) if row.quantity == "cgd"]
    assert rows[0].passed, f"table {rows[0].table:.4g} F against AC {rows[0].reference:.4g} F"
