import errno
import fcntl
import json
import multiprocessing
import os
import re
from pathlib import Path

import numpy as np
import pytest

from kitrap import kit
from kitrap.checks.playback import CURRENT_BOUND, CURRENT_FLOOR
from kitrap.errors import TableError
from kitrap.ngspice import run_script
import kitrap.tables as tables_module
from kitrap.tables import (BODY_FORWARD, COMPONENTS, DRAIN_REACH, FORMAT, GATE_REACH, I0, SPACING, SWAP, Axis,
                           DeviceTable, Instance, Spline, Surface, _junction_currents, _terminal_grad, body_position,
                           body_slope, body_volts, build_tables, cache_folder, cache_key, drain_position, drain_slope,
                           drain_volts, grid_axes, load_surface, model_digest, read_raw, save_surface, table_locks)

CASES = Path(__file__).parent / "cases"
STUB_MODELS = CASES / "kit" / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"

NFET = Instance("sky130_fd_pr__nfet_01v8", 0.42, 0.15, 1, 0.1134, 0.0441, 1.38, 0.63)
PFET = Instance("sky130_fd_pr__pfet_01v8", 1.0, 0.15, 1, 0.29, 0.29, 2.58, 2.58)


# Spline on a synthetic table

AXES = (Axis(-1.0, 0.25, 9), Axis(0.0, 0.2, 7), Axis(-0.6, 0.3, 6))


def cubic(x, y, z):
    return x ** 3 - 2.0 * x * y * z + 0.5 * y * y * z + 0.3 * z ** 3 + x * y ** 3 * z * z


def exponential(x, y, z):
    return np.exp(0.8 * x - 0.5 * y + 0.4 * z)


def synthetic(x, y, z):
    return np.stack([cubic(x, y, z) + exponential(x, y, z), np.sin(x + y) * np.cosh(z)], axis=-1)


def synthetic_gradient(x, y, z):
    e = exponential(x, y, z)
    first = [3 * x * x - 2 * y * z + y ** 3 * z * z + 0.8 * e,
             -2 * x * z + y * z + 3 * x * y * y * z * z - 0.5 * e,
             -2 * x * y + 0.5 * y * y + 0.9 * z * z + 2 * x * y ** 3 * z + 0.4 * e]
    c = np.cos(x + y)
    second = [c * np.cosh(z), c * np.cosh(z), np.sin(x + y) * np.sinh(z)]
    return np.stack([np.stack(first, axis=-1), np.stack(second, axis=-1)], axis=-1)


# Largest error allowed off the grid. The exponential and the sine leave up to 4.4e-4 in the
# end intervals, while a swapped axis or a shifted cell gives errors of order 1.
OFF_GRID_ERROR = 1e-3


@pytest.fixture(scope="module")
def spline():
    grid = np.meshgrid(*(axis.points for axis in AXES), indexing="ij")
    return Spline.fit(AXES, synthetic(*grid))


def at(*coordinates):
    return np.array(coordinates, dtype=float).reshape(-1, 3)


def middles(axis):
    return axis.points[:-1] + 0.5 * axis.step


def test_synthetic_corners_all_differ():
    corners = [synthetic(x, y, z)[0] for x in (AXES[0].start, AXES[0].stop) for y in (AXES[1].start, AXES[1].stop)
               for z in (AXES[2].start, AXES[2].stop)]
    assert len({round(float(value), 9) for value in corners}) == 8


def test_spline_exact_at_grid_points(spline):
    grid = np.meshgrid(*(axis.points for axis in AXES), indexing="ij")
    points = np.stack([g.ravel() for g in grid], axis=1)
    values = spline.evaluate(points)[:, 0, :]
    assert np.max(np.abs(values - synthetic(*points.T))) < 1e-12


def test_spline_keeps_the_cubic_part_exactly():
    grid = np.meshgrid(*(axis.points for axis in AXES), indexing="ij")
    only_cubic = Spline.fit(AXES, cubic(*grid)[..., None])
    points = np.stack([np.random.default_rng(3).uniform(axis.start, axis.stop, 200) for axis in AXES], axis=1)
    assert np.max(np.abs(only_cubic.evaluate(points)[:, 0, 0] - cubic(*points.T))) < 1e-12


@pytest.mark.parametrize("dimension", [0, 1, 2])
def test_spline_off_grid_in_one_axis(spline, dimension):
    points = []
    for value in middles(AXES[dimension]):
        point = [axis.points[2] for axis in AXES]
        point[dimension] = value
        points.append(point)
    points = np.array(points)
    error = spline.evaluate(points)[:, 0, :] - synthetic(*points.T)
    assert np.max(np.abs(error)) < OFF_GRID_ERROR


def test_spline_off_grid_in_every_axis_at_once(spline):
    grid = np.meshgrid(*(middles(axis) for axis in AXES), indexing="ij")
    points = np.stack([g.ravel() for g in grid], axis=1)
    error = spline.evaluate(points)[:, 0, :] - synthetic(*points.T)
    assert np.max(np.abs(error)) < OFF_GRID_ERROR


def test_spline_in_the_last_and_first_interval(spline):
    last = [axis.stop - 0.3 * axis.step for axis in AXES]
    first = [axis.start + 0.3 * axis.step for axis in AXES]
    points = np.array([last, first, [last[0], first[1], last[2]], [first[0], last[1], first[2]]])
    error = spline.evaluate(points)[:, 0, :] - synthetic(*points.T)
    assert np.max(np.abs(error)) < OFF_GRID_ERROR


def test_spline_derivatives_against_finite_differences(spline):
    points = np.stack([np.random.default_rng(5).uniform(axis.start + 0.01, axis.stop - 0.01, 40) for axis in AXES],
                      axis=1)
    result = spline.evaluate(points)
    step = 1e-6
    for dimension in range(3):
        shift = np.zeros(3)
        shift[dimension] = step
        difference = (spline.evaluate(points + shift)[:, 0, :] - spline.evaluate(points - shift)[:, 0, :]) / (2 * step)
        assert np.max(np.abs(result[:, 1 + dimension, :] - difference)) < 1e-6
    assert np.max(np.abs(result[:, 1:, :] - synthetic_gradient(*points.T))) < 0.05


def test_spline_continues_linearly_past_its_edges(spline):
    edge = at(AXES[0].stop, 0.5, 0.1)
    beyond = edge + [0.2, 0.0, 0.0]
    inside = spline.evaluate(edge)
    assert spline.outside(beyond)[0] and not spline.outside(edge)[0]
    assert np.allclose(spline.evaluate(beyond)[:, 0, :], inside[:, 0, :] + 0.2 * inside[:, 1, :])


def test_spline_needs_four_points_an_axis():
    with pytest.raises(TableError, match="at least 4"):
        Spline.fit((Axis(0.0, 1.0, 3),), np.zeros((3, 1)))


# Frames of a device table, with a fake surface

class FakeSurface:
    """An analytic device in the n frame with its exact derivatives; it records what it was asked."""

    def __init__(self, scale, vdd_max=1.98):
        self.scale = scale
        self.spline = Spline(grid_axes(vdd_max), np.zeros(tuple(a.count + 2 for a in grid_axes(vdd_max)) + (6,)))
        self.asked = []

    def outside(self, points):
        return self.spline.outside(Surface.mapped(self, points))

    def terminal(self, points):
        self.asked.append(points.copy())
        gs, ds, bs = points.T
        k = self.scale
        drain = k * (gs * gs + 0.3 * gs * ds + 0.2 * ds * ds + 0.1 * bs * gs + ds)
        drain_grad = k * np.stack([2 * gs + 0.3 * ds + 0.1 * bs, 0.3 * gs + 0.4 * ds + 1.0, 0.1 * gs], axis=1)
        body = 0.01 * k * (bs ** 3 + ds * bs)
        body_grad = 0.01 * k * np.stack([0 * gs, bs, 3 * bs * bs + ds], axis=1)
        qg = 1e-12 * k * (gs * gs + 0.5 * gs * ds - 0.2 * bs * gs)
        qg_grad = 1e-12 * k * np.stack([2 * gs + 0.5 * ds - 0.2 * bs, 0.5 * gs, -0.2 * gs], axis=1)
        qd = 1e-12 * k * (-0.4 * ds * gs + 0.1 * ds * ds)
        qd_grad = 1e-12 * k * np.stack([-0.4 * ds, -0.4 * gs + 0.2 * ds, 0 * gs], axis=1)
        qb = 1e-12 * k * (0.3 * bs * bs + 0.05 * gs * bs)
        qb_grad = 1e-12 * k * np.stack([0.05 * bs, 0 * gs, 0.6 * bs + 0.05 * gs], axis=1)

        count = len(points)
        current = np.stack([drain, np.zeros(count), -(drain + body), body], axis=1)
        charge = np.stack([qd, qg, -(qg + qd + qb), qb], axis=1)
        di = np.zeros((count, 4, 4))
        di[:, 0], di[:, 3] = _terminal_grad(drain_grad), _terminal_grad(body_grad)
        di[:, 2] = -(di[:, 0] + di[:, 3])
        dq = np.zeros((count, 4, 4))
        dq[:, 0], dq[:, 1], dq[:, 3] = _terminal_grad(qd_grad), _terminal_grad(qg_grad), _terminal_grad(qb_grad)
        dq[:, 2] = -(dq[:, 0] + dq[:, 1] + dq[:, 3])
        return current, charge, di, dq


def fake_table(instance):
    forward = FakeSurface(1e-4)
    reverse = forward if instance.symmetric else FakeSurface(3e-4)
    return DeviceTable(instance, "tt", 25.0, forward, reverse)


def test_positive_vds_uses_the_forward_surface():
    table = fake_table(NFET)
    current, charge, _, _, outside = table.terminal(0.9, 1.2, 0.1, -0.3)
    assert np.allclose(table.forward.asked[-1], [[1.1, 0.8, -0.4]])
    assert table.reverse.asked == []
    expected = table.forward.terminal(np.array([[1.1, 0.8, -0.4]]))
    assert np.allclose(current, expected[0][0]) and np.allclose(charge, expected[1][0])
    assert not outside


def test_negative_vds_swaps_drain_and_source():
    table = fake_table(NFET)
    current, charge, _, _, _ = table.terminal(0.1, 1.2, 0.9, -0.3)
    assert table.forward.asked == []
    assert np.allclose(table.reverse.asked[-1], [[1.1, 0.8, -0.4]])
    expected_current, expected_charge, _, _ = table.reverse.terminal(np.array([[1.1, 0.8, -0.4]]))
    assert np.allclose(current, expected_current[0][[2, 1, 0, 3]])
    assert np.allclose(charge, expected_charge[0][[2, 1, 0, 3]])
    assert current[0] < 0 < current[2]


def test_symmetric_instance_shares_one_surface():
    table = fake_table(PFET)
    assert table.forward is table.reverse


def test_pfet_negates_biases_and_results():
    table = fake_table(PFET)
    current, charge, _, _, _ = table.terminal(0.3, 0.4, 1.8, 1.8)
    assert np.allclose(table.forward.asked[-1], [[1.4, 1.5, 0.0]])
    expected_current, expected_charge, _, _ = FakeSurface(1e-4).terminal(np.array([[1.4, 1.5, 0.0]]))
    assert np.allclose(current, -expected_current[0])
    assert np.allclose(charge, -expected_charge[0])
    assert current[0] < 0

    # drain above source in a pfet is its reversed frame
    current, _, _, _, _ = table.terminal(1.8, 0.4, 0.3, 1.8)
    assert np.allclose(table.forward.asked[-1], [[1.4, 1.5, 0.0]])
    assert current[0] > 0


@pytest.mark.parametrize("instance", [NFET, PFET])
@pytest.mark.parametrize("bias", [(0.9, 1.2, 0.1, -0.3), (0.1, 1.2, 0.9, -0.3), (0.3, 0.4, 1.8, 1.8),
                                  (1.7, 0.2, 0.4, 1.8)])
def test_table_derivatives_in_every_frame(instance, bias):
    table = fake_table(instance)
    _, _, di, dq, _ = table.terminal(*bias)
    step = 1e-6
    for terminal in range(4):
        up, down = list(bias), list(bias)
        up[terminal] += step
        down[terminal] -= step
        high, low = table.terminal(*up), table.terminal(*down)
        assert np.allclose((high[0] - low[0]) / (2 * step), di[:, terminal], rtol=1e-6, atol=1e-12)
        assert np.allclose((high[1] - low[1]) / (2 * step), dq[:, terminal], rtol=1e-6, atol=1e-20)


def test_table_keeps_the_shape_of_its_inputs():
    table = fake_table(NFET)
    vd = np.array([[0.9, 0.1, 1.0], [0.2, 0.3, 0.4]])
    current, charge, di, dq, outside = table.terminal(vd, 1.0, 0.5, 0.0)
    assert current.shape == (2, 3, 4) and di.shape == (2, 3, 4, 4) and outside.shape == (2, 3)


# Ranges

FF_VPWR = 1.95
OVERSHOOT = 2.26                 # ff inverter output above its rail
UNDERSHOOT = -(OVERSHOOT - FF_VPWR)

# Peaks of kit cells in ngspice at 1.98 V: the hvt pfet of nand2_1 at ss, 25 C, the floating node of
# dfxtp_1 at VPWR + 0.532 V (sf, 25 C) and the largest Vds of its hvt pfets, 2.585 V (ss, 25 C)
VDD_MAX = 1.98
NAND2_FORWARD_BODY = 0.4758
FLOATING_NODE = VDD_MAX + 0.532
FLOATING_DRAIN = 2.585
HVT_PFET = Instance("sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.15)


@pytest.mark.parametrize("instance, bias", [
    # pass gate of an unselected cell storing 1
    (NFET, (FF_VPWR, 0.0, FF_VPWR, 0.0)),
    (NFET, (FF_VPWR, 0.0, 0.0, 0.0)),
    # ff inverter output over and under its rails while the input moves
    *[(NFET, (OVERSHOOT, gate, 0.0, 0.0)) for gate in (0.0, 1.0, FF_VPWR)],
    *[(PFET, (OVERSHOOT, gate, FF_VPWR, FF_VPWR)) for gate in (0.0, 1.0, FF_VPWR)],
    *[(NFET, (UNDERSHOOT, gate, 0.0, 0.0)) for gate in (0.0, 1.0, FF_VPWR)],
    *[(PFET, (UNDERSHOOT, gate, FF_VPWR, FF_VPWR)) for gate in (0.0, 1.0, FF_VPWR)],
    # stacked hvt pfet of nand2_1, its drain above the rail
    (PFET, (VDD_MAX + NAND2_FORWARD_BODY, 0.0, VDD_MAX, VDD_MAX)),
    # dfxtp_1's floating node as the source of its hvt pfets, with the gate low and high
    *[(HVT_PFET, (FLOATING_NODE - FLOATING_DRAIN, gate, FLOATING_NODE, VDD_MAX)) for gate in (0.0, VDD_MAX)],
    *[(HVT_PFET, (VDD_MAX, gate, FLOATING_NODE, VDD_MAX)) for gate in (0.0, VDD_MAX)],
])
def test_read_and_overshoot_biases_lie_inside(instance, bias):
    table = fake_table(instance)
    table.check(*bias)
    assert not table.terminal(*bias, clamp=False)[4].any()


@pytest.mark.parametrize("bias", [(3.0, 1.0, 0.0, 0.0), (0.5, 3.0, 0.0, 0.0), (0.5, 1.0, 0.0, BODY_FORWARD + 0.05),
                                  (0.0, 1.0, 3.0, 0.0)])
def test_lookup_outside_names_instance_and_bias(bias):
    table = fake_table(NFET)
    text = re.escape(f"Vd = {bias[0]:.4f} V, Vg = {bias[1]:.4f} V, Vs = {bias[2]:.4f} V, Vb = {bias[3]:.4f} V")
    with pytest.raises(TableError, match=f"nfet_01v8 w=0.42 l=0.15.*tt 25 C.*{text}"):
        table.check(*bias)
    with pytest.raises(TableError, match=text):
        table.terminal(*bias, clamp=False)
    assert table.terminal(*bias)[4].all()


# n-frame biases (Vgs, Vds, Vbs) with the source at 0 V, at the table's edge in each axis, and the way out
EDGES = {
    "gate high": ((VDD_MAX + GATE_REACH, 1.0, 0.0), (1, 0, 0)),
    "gate low": ((-(VDD_MAX + GATE_REACH), 1.0, 0.0), (-1, 0, 0)),
    "drain": ((1.0, VDD_MAX + DRAIN_REACH, 0.0), (0, 1, 0)),
    "body forward": ((1.0, 1.0, BODY_FORWARD), (0, 0, 1)),
    "body reverse": ((1.0, 1.0, -(VDD_MAX + DRAIN_REACH)), (0, 0, -1)),
}
EDGE_OFFSET = 0.002


def edge_bias(instance, edge, offset):
    edge_point, outward = EDGES[edge]
    gs, ds, bs = (value + offset * direction for value, direction in zip(edge_point, outward))
    return tuple(instance.polarity * value for value in (ds, gs, 0.0, bs))


@pytest.mark.parametrize("instance", [NFET, PFET])
@pytest.mark.parametrize("edge", sorted(EDGES))
def test_bias_just_past_the_reach_fails_and_just_inside_passes(instance, edge):
    table = fake_table(instance)
    inside = edge_bias(instance, edge, -EDGE_OFFSET)
    table.check(*inside)
    assert not table.terminal(*inside, clamp=False)[4].any()

    past = edge_bias(instance, edge, EDGE_OFFSET)
    text = re.escape("Vd = {:.4f} V, Vg = {:.4f} V, Vs = {:.4f} V, Vb = {:.4f} V".format(*past))
    with pytest.raises(TableError, match=f"{instance.model} w=.* at tt 25 C: bias outside the table.*{text}"):
        table.check(*past)
    with pytest.raises(TableError, match=text):
        table.terminal(*past, clamp=False)
    assert table.terminal(*past)[4].all()


def test_range_error_states_the_reach_in_volts():
    table = fake_table(NFET)
    reach = (f"|Vgs| <= {VDD_MAX + GATE_REACH:.2f} V, |Vds| <= {VDD_MAX + DRAIN_REACH:.2f} V and Vbs from "
             f"{-(VDD_MAX + DRAIN_REACH):.2f} to {BODY_FORWARD:.2f} V")
    with pytest.raises(TableError, match=re.escape(reach)):
        table.check(*edge_bias(NFET, "body forward", EDGE_OFFSET))


def test_lookup_names_the_first_outside_point():
    table = fake_table(NFET)
    with pytest.raises(TableError, match=re.escape("Vd = 2.9000 V")):
        table.check(np.array([0.5, 2.9, 3.1]), 1.0, 0.0, 0.0)


# Cache

def cache_path(instance, cache):
    digest = model_digest(STUB_MODELS, "tt")
    return cache / f"{cache_key(instance, 'tt', 25.0, 1.98, SPACING, digest)}.npz"


def test_cache_key_follows_the_sweep_deck(tmp_path, monkeypatch):
    deck = tmp_path / "table_sweep.sp"
    deck.write_text(tables_module.DECK.read_text())
    monkeypatch.setattr(tables_module, "DECK", deck)
    before = cache_key(PFET, "tt", 25.0, 1.98, SPACING, "digest")
    deck.write_text(deck.read_text().replace(".option nopage", ".option gmin=1e-15 nopage"))
    assert cache_key(PFET, "tt", 25.0, 1.98, SPACING, "digest") != before
    deck.unlink()
    with pytest.raises(TableError, match="sweep deck"):
        cache_key(PFET, "tt", 25.0, 1.98, SPACING, "digest")


def small_surface():
    axes = grid_axes(1.98)
    coefficients = np.zeros(tuple(axis.count + 2 for axis in axes) + (len(COMPONENTS),))
    junction = Spline((Axis(-1.0, 0.5, 5),), np.zeros((7, 2)))
    return Surface(Spline(axes, coefficients), 0.0257, junction)


def test_corrupt_cached_table_names_its_file(tmp_path):
    path = cache_path(PFET, tmp_path)
    path.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(TableError, match=re.escape(str(path)) + ".*unreadable"):
        build_tables([PFET], "tt", 25, cache=tmp_path, models=STUB_MODELS)


def test_foreign_cached_table_names_its_file(tmp_path):
    path = cache_path(PFET, tmp_path)
    save_surface(path, small_surface(), {"instance": "someone else", "format": FORMAT})
    with pytest.raises(TableError, match=re.escape(str(path)) + ".*another sweep"):
        build_tables([PFET], "tt", 25, cache=tmp_path, models=STUB_MODELS)


def test_cached_file_of_another_program_names_its_file(tmp_path):
    path = tmp_path / "other.npz"
    np.savez(path, weights=np.ones(3), meta=np.array(json.dumps({})))
    with pytest.raises(TableError, match=re.escape(str(path))):
        load_surface(path, {})


def test_cached_table_round_trip(tmp_path):
    path = tmp_path / "round.npz"
    meta = {"instance": "x", "format": FORMAT}
    save_surface(path, small_surface(), meta)
    loaded = load_surface(path, meta)
    assert loaded.thermal_voltage == 0.0257
    assert loaded.spline.coefficients.shape == small_surface().spline.coefficients.shape


def test_cached_table_of_the_wrong_shape_fails(tmp_path):
    path = tmp_path / "shape.npz"
    surface = small_surface()
    surface.spline = Spline(surface.spline.axes, surface.spline.coefficients[..., :4])
    save_surface(path, surface, {})
    with pytest.raises(TableError, match=re.escape(str(path)) + ".*wrong shape"):
        load_surface(path, {})


# Raw files

def raw_plot(names, rows) -> bytes:
    rows = np.asarray(rows, dtype="<f8")
    header = ["Title: * test", "Date: now", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{number}\t{name}\tvoltage" for number, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + rows.tobytes()


def test_read_raw_of_two_plots(tmp_path):
    path = tmp_path / "two.raw"
    path.write_bytes(raw_plot(["v(v-sweep)", "i(@m.xm0.mx[ibd])"], [[0, 1], [1, 2], [2, 3]])
                     + raw_plot(["v(g)"], [[5], [6]]))
    plots = read_raw(path)
    assert len(plots) == 2
    assert list(plots[0]["@m.xm0.mx[ibd]"]) == [1, 2, 3]
    assert list(plots[1]["v(g)"]) == [5, 6]


def test_truncated_raw_file_fails(tmp_path):
    data = raw_plot(["v(g)", "v(d)"], [[0, 1], [1, 2], [2, 3]])
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:-5])
    with pytest.raises(TableError, match=re.escape(str(path)) + ".*cut short"):
        read_raw(path)


def test_raw_file_cut_in_its_header_fails(tmp_path):
    data = raw_plot(["v(g)"], [[0], [1]])
    path = tmp_path / "header.raw"
    path.write_bytes(data + data[:60])
    with pytest.raises(TableError, match=re.escape(str(path))):
        read_raw(path)


def test_missing_or_empty_raw_file_fails(tmp_path):
    with pytest.raises(TableError, match="missing.raw"):
        read_raw(tmp_path / "missing.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(TableError, match="no plot"):
        read_raw(tmp_path / "empty.raw")


# A real table against ngspice

SMALL_NFET = Instance("sky130_fd_pr__nfet_01v8", 0.42, 0.15, 1, 0.1134, 0.1134, 1.38, 1.38)

OP_DECK = """* direct operating points of one nfet
.lib "{models}" tt
.temp 25
.option nopage reltol=1e-6 abstol=1e-15 vntol=1e-9
vd d 0 0
vg g 0 0
vs s 0 0
vb b 0 0
xm d g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.control
set noaskquit
set num_threads=1
{points}
quit
.endc
.end
"""

# strong inversion in saturation, and near threshold with the source above the drain
OFF_GRID = [(1.237, 1.113, 0.0, -0.37), (0.043, 0.601, 0.562, -0.213)]


@pytest.mark.ngspice
def test_real_nfet_table_against_direct_operating_points(tmp_path, monkeypatch):
    models = kit.models_path()
    # keep the run folder, whose raw file is read back below
    monkeypatch.setattr(tables_module.shutil, "rmtree", lambda *args, **kwargs: None)
    tables = build_tables([SMALL_NFET], "tt", 25, cache=tmp_path / "tables", workers=1, models=models)
    table = tables[SMALL_NFET]

    lines = []
    for number, bias in enumerate(OFF_GRID):
        lines += [f"alter v{terminal} = {value!r}" for terminal, value in zip("dgsb", bias)]
        lines += ["op", "let value = i(vd)", f'echo "@@op {number} $&value"', "destroy all"]
    output = run_script(OP_DECK.format(models=models, points="\n".join(lines)), tmp_path / "op", "op")
    found = {int(number): -float(value) for number, value in re.findall(r"^@@op (\d+) (\S+)", output, re.M)}
    assert sorted(found) == [0, 1]

    for number, bias in enumerate(OFF_GRID):
        current = float(table.terminal(*bias, clamp=False)[0][0])
        reference = found[number]
        assert abs(current - reference) <= max(0.01 * abs(reference), 1e-9), (bias, current, reference)

    # the sweep's own raw file, cut short, must not read
    raw = next((tmp_path / "tables").glob("run-*-0")) / "body.raw"
    cut = tmp_path / "body_cut.raw"
    cut.write_bytes(raw.read_bytes()[:-100])
    with pytest.raises(TableError, match="cut short"):
        read_raw(cut)


# Drain axis map

def test_drain_map_round_trip_and_slope():
    u = np.linspace(0.0, 0.45, 91)
    assert np.allclose(drain_position(drain_volts(u)), u, rtol=0.0, atol=1e-12)
    vds = np.linspace(0.0, 2.5, 101)
    assert np.allclose(drain_volts(drain_position(vds)), vds, rtol=0.0, atol=1e-12)
    step = 1e-6
    difference = (drain_volts(u + step) - drain_volts(u - step)) / (2 * step)
    assert np.allclose(drain_slope(u), difference, rtol=1e-8, atol=0.0)
    assert drain_volts(0.0) == 0.0 and drain_slope(0.0) == 1.0


def test_drain_steps_start_near_3mv_and_end_under_60mv():
    _, drain_axis, _ = grid_axes(1.98)
    volts = drain_volts(drain_axis.points)
    steps = np.diff(volts)
    assert volts[0] == 0.0 and abs(volts[-1] - (1.98 + DRAIN_REACH)) < 1e-9
    assert 2.9e-3 < steps[0] < 3.1e-3, steps[0]
    assert 45e-3 < steps[-1] < 60e-3, steps[-1]
    assert np.all(np.diff(steps) > 0)


# Body axis map

def test_body_map_round_trip_and_slope():
    vbs = np.linspace(-(1.98 + DRAIN_REACH), BODY_FORWARD, 301)
    assert np.allclose(body_volts(body_position(vbs)), vbs, rtol=0.0, atol=1e-12)
    w = body_position(vbs)
    assert np.allclose(body_position(body_volts(w)), w, rtol=0.0, atol=1e-12)
    step = 1e-6
    difference = (body_position(vbs + step) - body_position(vbs - step)) / (2 * step)
    assert np.allclose(body_slope(vbs), difference, rtol=1e-8, atol=0.0)
    assert body_position(BODY_FORWARD) == 0.0 and body_slope(BODY_FORWARD) == 1.0
    assert np.all(np.diff(w) > 0)


def test_body_steps_near_25mv_at_the_forward_end_and_under_100mv_in_reverse():
    _, _, body_axis = grid_axes(1.98)
    volts = body_volts(body_axis.points)
    steps = np.diff(volts)
    assert abs(volts[0] + 1.98 + DRAIN_REACH) < 1e-9 and abs(volts[-1] - BODY_FORWARD) < 1e-9
    assert 24e-3 < steps[-1] < 26e-3, steps[-1]
    assert 90e-3 < steps[0] < 100e-3, steps[0]
    assert np.all(np.diff(steps) < 0)
    # from the former forward reach of +0.45 V on, every step is under 36 mV
    assert np.max(steps[volts[:-1] >= 0.45]) < 36e-3


def test_body_map_tells_points_past_the_forward_end():
    far = np.array([BODY_FORWARD + 0.001, BODY_FORWARD + 1.0, BODY_FORWARD + 100.0])
    assert np.all(body_position(far) > 0.0)
    assert np.all(np.isfinite(body_position(far))) and np.all(np.isfinite(body_slope(far)))


# Ties at Vds = 0

SKEWED_PFET = Instance("sky130_fd_pr__pfet_01v8", 1.0, 0.15, 1, 0.29, 0.15, 2.58, 1.3)


def test_nfet_tie_uses_the_forward_surface():
    table = fake_table(NFET)
    current, charge, _, _, _ = table.terminal(0.6, 1.2, 0.6, 0.0)
    assert table.reverse.asked == []
    assert np.allclose(table.forward.asked[-1], [[0.6, 0.0, -0.6]])
    expected_current, expected_charge, _, _ = table.forward.terminal(np.array([[0.6, 0.0, -0.6]]))
    assert np.allclose(current, expected_current[0]) and np.allclose(charge, expected_charge[0])

    # just below the tie the nfet turns round
    table.terminal(0.6 - 1e-4, 1.2, 0.6, 0.0)
    assert len(table.reverse.asked) == 1


def test_pfet_tie_uses_the_reverse_surface():
    table = fake_table(SKEWED_PFET)
    assert table.forward is not table.reverse
    current, charge, _, _, _ = table.terminal(1.2, 0.3, 1.2, 1.8)
    assert table.forward.asked == []
    assert np.allclose(table.reverse.asked[-1], [[0.9, 0.0, -0.6]])
    expected_current, expected_charge, _, _ = table.reverse.terminal(np.array([[0.9, 0.0, -0.6]]))
    assert np.allclose(current, -expected_current[0][SWAP])
    assert np.allclose(charge, -expected_charge[0][SWAP])

    # drain just below the source is the pfet's forward frame
    table.terminal(1.2 - 1e-4, 0.3, 1.2, 1.8)
    assert len(table.forward.asked) == 1


# Junction diodes at the internal bias, on a small synthetic surface

SURFACE_AXES = (Axis(-0.2, 0.2, 7), Axis(0.0, 0.04, 10), Axis(-0.8, 0.2, 7))
JUNCTION_AXIS = Axis.spanning(-2.5, 0.5, 0.01)
SURFACE_THERMAL = 0.0257

# (Vgs, Vds, Vbs) inside the surface, three of them with the body forward biased
SURFACE_POINTS = np.array([[0.5, 0.05, 0.35], [0.8, 0.6, 0.3], [0.1, 1.2, -0.5], [0.9, 0.003, 0.38]])


def surface_components(g, u, b):
    """Cubics in (Vgs, u, Vbs), which the spline holds exactly, with unequal drops of tens of mV."""
    return np.stack([9.0 + 3.0 * g + 2.0 * u - 0.5 * b,
                     1e-11 * (g - 0.5 * b),
                     0.5 * g * u + b,
                     1e-15 * (g * g + 0.3 * g * u - 0.2 * b),
                     1e-15 * (-0.4 * g * u + u * u * u),
                     1e-15 * (0.3 * b * b + 0.05 * g * b),
                     -0.005 - 0.01 * g - 0.02 * (b + 0.8) ** 2,
                     -0.012 - 0.015 * g + 0.03 * u * u - 0.01 * (b + 0.8)], axis=-1)


def diode(bias, saturation, ideality):
    return saturation * np.expm1(bias / (ideality * SURFACE_THERMAL))


@pytest.fixture(scope="module")
def junction_surface():
    grid = np.meshgrid(*(axis.points for axis in SURFACE_AXES), indexing="ij")
    bias = JUNCTION_AXIS.points
    junction = Spline.fit((JUNCTION_AXIS,), np.stack([np.arcsinh(diode(bias, 1e-15, 1.0) / I0),
                                                       np.arcsinh(diode(bias, 3e-15, 1.05) / I0)], axis=-1))
    return Surface(Spline.fit(SURFACE_AXES, surface_components(*grid)), SURFACE_THERMAL, junction)


def test_surface_reads_the_drain_axis_in_volts(junction_surface):
    top = float(drain_volts(SURFACE_AXES[1].stop))
    assert list(junction_surface.outside(np.array([[0.5, top - 0.01, 0.0], [0.5, top + 0.01, 0.0]]))) == [False, True]
    _, charge, _, _ = junction_surface.terminal(SURFACE_POINTS)
    g, vds, b = SURFACE_POINTS.T
    expected = surface_components(g, drain_position(vds), body_position(b))
    assert np.allclose(charge[:, 1], expected[:, 3], rtol=1e-9, atol=0.0)


def test_surface_looks_the_diodes_up_at_terminal_bias_plus_drop(junction_surface):
    current, _, _, _ = junction_surface.terminal(SURFACE_POINTS)
    g, vds, b = SURFACE_POINTS.T
    parts = surface_components(g, drain_position(vds), body_position(b))
    junction = junction_surface.junction
    ibs = I0 * np.sinh(junction.evaluate((b + parts[:, 6])[:, None])[:, 0, 0])
    ibd = I0 * np.sinh(junction.evaluate((b - vds + parts[:, 7])[:, None])[:, 0, 1])
    channel = parts[:, 1] - np.expm1(-vds / SURFACE_THERMAL) * I0 * np.sinh(parts[:, 0])
    assert np.allclose(current[:, 0], channel - ibd, rtol=1e-9, atol=0.0)
    assert np.allclose(current[:, 3], I0 * np.sinh(parts[:, 2]) + ibs + ibd, rtol=1e-9, atol=0.0)

    # the drops matter: at the terminal bias alone the forward diodes would be far off
    forward = b > 0.2
    at_terminal = I0 * np.sinh(junction.evaluate(b[forward, None])[:, 0, 0])
    assert np.all(at_terminal > 1.5 * ibs[forward])


def test_surface_derivatives_with_the_drops_against_finite_differences(junction_surface):
    _, _, di, dq = junction_surface.terminal(SURFACE_POINTS)
    step = 1e-6
    # moves of (Vgs, Vds, Vbs) for a step on the drain, gate, source and body
    for terminal, move in enumerate([(0, 1, 0), (1, 0, 0), (-1, -1, -1), (0, 0, 1)]):
        shift = step * np.array(move, dtype=float)
        high = junction_surface.terminal(SURFACE_POINTS + shift)
        low = junction_surface.terminal(SURFACE_POINTS - shift)
        assert np.allclose((high[0] - low[0]) / (2 * step), di[:, :, terminal], rtol=1e-6, atol=1e-15)
        assert np.allclose((high[1] - low[1]) / (2 * step), dq[:, :, terminal], rtol=1e-6, atol=1e-21)


# Junction currents from the body sweep

BODY_SWEEP = Axis.spanning(-1.0, 0.55, 0.005)
BODY_PREFIX = "@m.xm0.msky130_fd_pr__nfet_01v8"


def lag(bias, share, knee):
    """A drop that sets in above the knee, like the series resistance in forward bias."""
    return share * 0.03 * np.log1p(np.exp((bias - knee) / 0.03))


def body_sweep_plot(source_share=0.5, drain_share=0.4):
    bias = BODY_SWEEP.points
    source = bias - lag(bias, source_share, 0.40)
    drain = bias - lag(bias, drain_share, 0.38)
    return {"v(b)": bias, f"{BODY_PREFIX}[vbs]": source, f"{BODY_PREFIX}[vds]": source - drain,
            f"{BODY_PREFIX}[ibs]": diode(source, 2e-15, 1.0), f"{BODY_PREFIX}[ibd]": diode(drain, 5e-15, 1.02)}


def test_junction_currents_follow_the_internal_bias():
    plot = body_sweep_plot()
    junction = _junction_currents([plot], BODY_PREFIX, "test")
    assert junction.axes[0].count == BODY_SWEEP.count and abs(junction.axes[0].start - BODY_SWEEP.start) < 1e-12
    source = plot[f"{BODY_PREFIX}[vbs]"]
    drain = source - plot[f"{BODY_PREFIX}[vds]"]
    assert source[-1] < 0.5 and drain[-1] < 0.5
    for column, internal, saturation, ideality in ((0, source, 2e-15, 1.0), (1, drain, 5e-15, 1.02)):
        bias = np.linspace(-0.95, internal[-1], 997)
        fitted = junction.evaluate(bias[:, None])[:, 0, column]
        exact = np.arcsinh(diode(bias, saturation, ideality) / I0)
        assert np.max(np.abs(fitted - exact)) < 1e-3, (column, np.max(np.abs(fitted - exact)))


@pytest.mark.parametrize("name", ["ibs", "ibd"])
def test_junction_currents_need_a_rising_internal_bias(name):
    plot = body_sweep_plot(**{"source_share" if name == "ibs" else "drain_share": 1.2})
    with pytest.raises(TableError, match=f"internal bias of {name} does not rise"):
        _junction_currents([plot], BODY_PREFIX, "test")


def test_junction_currents_need_an_even_body_sweep():
    plot = body_sweep_plot()
    plot["v(b)"] = plot["v(b)"].copy()
    plot["v(b)"][100] += 1e-3
    with pytest.raises(TableError, match="not evenly spaced"):
        _junction_currents([plot], BODY_PREFIX, "test")


# Run folders

def test_sweeps_run_in_folders_of_their_own_process(tmp_path, monkeypatch):
    folders = []

    def fake_sweep(instances, process, temp, vdd_max, spacing, folder, models):
        folders.append(Path(folder))
        Path(folder).mkdir(parents=True)
        (Path(folder) / "body.raw").write_bytes(b"")
        return {instance: small_surface() for instance in instances}

    monkeypatch.setattr("kitrap.tables.sweep", fake_sweep)
    built = build_tables([NFET], "tt", 25, cache=tmp_path, workers=2, models=STUB_MODELS)
    assert list(built) == [NFET]
    assert sorted(folders) == [tmp_path / f"run-{os.getpid()}-{number}" for number in (0, 1)]
    assert not any(folder.exists() for folder in folders)
    assert len(list(tmp_path.glob("*.npz"))) == 2


# Table locks

def refuse_sweep(*arguments):
    raise AssertionError("swept a table that the cache already held")


def test_table_locks_sit_beside_their_tables_and_hold_out_another_holder(tmp_path):
    with table_locks([tmp_path / "b.npz", tmp_path / "a.npz"]):
        assert sorted(path.name for path in tmp_path.iterdir()) == ["a.lock", "b.lock"]
        handle = os.open(tmp_path / "a.lock", os.O_RDWR)
        try:
            with pytest.raises(BlockingIOError):
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        finally:
            os.close(handle)

    handle = os.open(tmp_path / "a.lock", os.O_RDWR)
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    finally:
        os.close(handle)


def test_table_locks_are_taken_in_sorted_order(tmp_path, monkeypatch):
    taken = []

    class Recorder:
        LOCK_EX = fcntl.LOCK_EX

        @staticmethod
        def flock(handle, operation):
            taken.append(Path(os.readlink(f"/proc/self/fd/{handle}")).name)

    monkeypatch.setattr(tables_module, "fcntl", Recorder)
    with table_locks(tmp_path / f"{name}.npz" for name in ("c", "a", "b", "a")):
        pass
    assert taken == ["a.lock", "b.lock", "c.lock"]


def test_table_lock_that_cannot_be_made_names_its_file(tmp_path):
    (tmp_path / "file").write_text("")
    with pytest.raises(TableError, match="table lock " + re.escape(str(tmp_path / "file" / "x.lock"))):
        with table_locks([tmp_path / "file" / "x.npz"]):
            pass


def sweep_under_lock(cache, held, proceed):
    """Builds the tables of NFET in a process of its own, with a stub sweep that holds the table locks
    until the other process is about to take them."""
    def hold_then_save(jobs, *arguments):
        held.set()
        if not proceed.wait(60):
            raise RuntimeError("the other process never reached the table locks")
        for job in jobs:
            save_surface(job.path, small_surface(), job.meta)

    tables_module._sweep_all = hold_then_save
    build_tables([NFET], "tt", 25, cache=cache, models=STUB_MODELS)


def test_second_process_waits_for_the_sweep_of_the_first_and_sweeps_nothing(tmp_path, monkeypatch):
    context = multiprocessing.get_context("spawn")
    held, proceed = context.Event(), context.Event()
    child = context.Process(target=sweep_under_lock, args=(tmp_path, held, proceed))
    child.start()
    try:
        assert held.wait(60), "the child process never took the table locks"
        assert list(tmp_path.glob("*.npz")) == []

        # the child saves its tables and lets go once this process has found them missing
        real_locks = tables_module.table_locks

        def locks(paths):
            proceed.set()
            return real_locks(paths)

        monkeypatch.setattr(tables_module, "table_locks", locks)
        monkeypatch.setattr(tables_module, "_sweep_all", refuse_sweep)
        built = build_tables([NFET], "tt", 25, cache=tmp_path, models=STUB_MODELS)
    finally:
        proceed.set()
        child.join(60)
    assert child.exitcode == 0
    assert list(built) == [NFET]
    assert len(list(tmp_path.glob("*.npz"))) == 2


# Table cache named by KITRAP_TABLES

def test_cache_folder_is_under_the_build_without_kitrap_tables(tmp_path, monkeypatch):
    monkeypatch.delenv("KITRAP_TABLES", raising=False)
    assert cache_folder(tmp_path / "build") == tmp_path / "build" / "tables"


def test_cache_folder_named_by_kitrap_tables(tmp_path, monkeypatch):
    monkeypatch.setenv("KITRAP_TABLES", str(tmp_path))
    assert cache_folder(Path("build")) == tmp_path
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("name, problem", [
    (lambda root: "build/tables", "is not an absolute path"),
    (lambda root: "", "is not an absolute path"),
    (lambda root: str(root / "missing"), "does not exist"),
    (lambda root: str(root / "file"), "is not a folder"),
    (lambda root: str(root / "file" / "tables"), "does not exist"),
])
def test_bad_kitrap_tables_fails(tmp_path, monkeypatch, name, problem):
    (tmp_path / "file").write_text("")
    value = name(tmp_path)
    monkeypatch.setenv("KITRAP_TABLES", value)
    with pytest.raises(TableError) as raised:
        cache_folder(tmp_path / "build")
    assert str(raised.value) == f"KITRAP_TABLES={value!r} {problem}"


def test_kitrap_tables_that_cannot_be_written_fails(tmp_path, monkeypatch):
    # The folder loses its write permission, which refuses the probe file to any user but root. Root
    # writes it all the same, so the probe is refused here as a read-only mount would refuse it.
    folder = tmp_path / "tables"
    folder.mkdir()
    folder.chmod(0o500)

    def refuse(folder):
        raise PermissionError(errno.EACCES, "Permission denied")

    monkeypatch.setattr(tables_module, "_write_probe", refuse)
    monkeypatch.setenv("KITRAP_TABLES", str(folder))
    try:
        with pytest.raises(TableError, match=re.escape(f"KITRAP_TABLES={str(folder)!r} is a folder that this "
                                                       f"process cannot write")):
            cache_folder(tmp_path / "build")
    finally:
        folder.chmod(0o700)


def test_build_on_a_warm_cache_named_by_kitrap_tables_sweeps_nothing(tmp_path, monkeypatch):
    shared = tmp_path / "shared"
    monkeypatch.setattr(tables_module, "sweep", lambda instances, *arguments: {instance: small_surface()
                                                                                for instance in instances})
    build_tables([NFET, PFET], "tt", 25, cache=shared, workers=1, models=STUB_MODELS)

    monkeypatch.setattr(tables_module, "_sweep_all", refuse_sweep)
    monkeypatch.setenv("KITRAP_TABLES", str(shared))
    copy = tmp_path / "copy" / "build"
    cache = cache_folder(copy)
    assert cache == shared
    built = build_tables([NFET, PFET], "tt", 25, cache=cache, models=STUB_MODELS)
    assert set(built) == {NFET, PFET}
    assert not copy.exists()


# Design review finding 8: a local cubic against our spline on a 50 mV gate grid

THRESHOLD = 0.45
SUBTHRESHOLD_VOLTS = 1.4 * 0.0257


def gate_current(vgs):
    """I_s exp((Vgs - Vt) / (n kT/q)) below threshold and a square law above, joined as in the EKV model."""
    return 1e-6 * np.log1p(np.exp(0.5 * (vgs - THRESHOLD) / SUBTHRESHOLD_VOLTS)) ** 2


def catmull_rom(axis, values, points):
    position = (points - axis.start) / axis.step
    cell = np.floor(position).astype(int)
    t = position - cell
    p0, p1, p2, p3 = values[cell - 1], values[cell], values[cell + 1], values[cell + 2]
    return 0.5 * (2 * p1 + (p2 - p0) * t + (2 * p0 - 5 * p1 + 4 * p2 - p3) * t * t
                  + (3 * p1 - p0 - 3 * p2 + p3) * t ** 3)


def gate_grid_errors(offset):
    """Worst error over the 1% or 1 nA bound of both interpolations, and where each lies."""
    axis = Axis(-0.5 + offset, 0.05, 50)
    values = np.arcsinh(gate_current(axis.points) / I0)
    spline = Spline.fit((axis,), values[:, None])
    fractions = (np.arange(1, 100) / 100.0)[None, :]
    everywhere = (axis.points[:-1, None] + fractions * axis.step).ravel()
    inner = (axis.points[1:-2, None] + fractions * axis.step).ravel()

    def worst(points, transformed):
        exact = gate_current(points)
        ratio = np.abs(I0 * np.sinh(transformed) - exact) / np.maximum(CURRENT_BOUND * exact, CURRENT_FLOOR)
        return float(np.max(ratio)), float(points[np.argmax(ratio)])

    return (worst(inner, catmull_rom(axis, values, inner)),
            worst(everywhere, spline.evaluate(everywhere[:, None])[:, 0, 0]))


GRID_OFFSETS = (0.0, 0.01, 0.02, 0.03, 0.04)


def test_spline_holds_the_current_bound_on_a_50mv_gate_grid():
    for offset in GRID_OFFSETS:
        _, (ratio, where) = gate_grid_errors(offset)
        assert ratio < 1.0, f"grid offset {offset} V: spline error {ratio:.3f} of the bound at Vgs {where:.4f} V"


@pytest.mark.xfail(strict=True, reason="with the EKV join of subthreshold and square law the local cubic stays "
                                       "within 0.08 of the bound, so one gate axis does not reproduce finding 8")
def test_local_cubic_misses_the_current_bound_on_a_50mv_gate_grid():
    found = {offset: gate_grid_errors(offset)[0] for offset in GRID_OFFSETS}
    ratio, where = max(found.values())
    assert ratio > 1.0, f"Catmull-Rom error at most {ratio:.3f} of the bound (at Vgs {where:.4f} V)"


# Design review finding 8 on ngspice sweeps at ff, -40 C

GATE_SWEEP_DECK = """* gate sweeps of one pfet at ff, -40 C, on the midpoints of a 50 mV grid as well
.lib "{models}" ff
.temp -40
.option nopage reltol=1e-6 abstol=1e-15 vntol=1e-9
vd d 0 0
vg g 0 0
vb b 0 0
xm d g 0 b sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 nf=1
.control
set filetype=binary
set appendwrite
set noaskquit
set num_threads=1
save v(g) i(vd)
foreach vbs {body}
  alter vb $vbs
  foreach vds {drain}
    alter vd $vds
    dc vg {gate}
    write gate.raw v(g) i(vd)
    destroy all
  end
end
quit
.endc
.end
"""

# n-frame biases, negated in the deck for the pfet
SWEEP_GATE = Axis(-0.6, 0.025, 127)
SWEEP_DRAIN = (0.01, 0.05, 0.3, 1.95)
SWEEP_BODY = (0.0, -0.9, -1.95)


@pytest.fixture(scope="module")
def gate_sweep_errors(tmp_path_factory):
    """Worst error over the 1% or 1 nA bound at the grid midpoints of Catmull-Rom, on asinh(I) and on the
    current itself, and of our spline on asinh(I)."""
    folder = tmp_path_factory.mktemp("gate_sweeps")
    stop = SWEEP_GATE.stop + 0.25 * SWEEP_GATE.step
    deck = GATE_SWEEP_DECK.format(models=kit.models_path(),
                                  body=" ".join(repr(-value) for value in SWEEP_BODY),
                                  drain=" ".join(repr(-value) for value in SWEEP_DRAIN),
                                  gate=f"{-SWEEP_GATE.start!r} {-stop!r} {-SWEEP_GATE.step!r}")
    run_script(deck, folder, "gate_sweeps")
    plots = read_raw(folder / "gate.raw")
    biases = [(vds, vbs) for vbs in SWEEP_BODY for vds in SWEEP_DRAIN]
    assert len(plots) == len(biases)

    grid = Axis(SWEEP_GATE.start, 2 * SWEEP_GATE.step, (SWEEP_GATE.count + 1) // 2)
    local, raw, spline = (0.0, None), (0.0, None), (0.0, None)
    for plot, (vds, vbs) in zip(plots, biases):
        gate = -plot["v(g)"]
        assert np.allclose(gate, SWEEP_GATE.points, rtol=0.0, atol=1e-9)
        current = plot["i(vd)"]
        values = np.arcsinh(current[::2] / I0)
        middles, exact = gate[1::2], current[1::2]
        bound = np.maximum(CURRENT_BOUND * np.abs(exact), CURRENT_FLOOR)

        # Catmull-Rom needs a neighbour on either side of its cell
        cubic_ratio = np.abs(I0 * np.sinh(catmull_rom(grid, values, middles[1:-1])) - exact[1:-1]) / bound[1:-1]
        raw_ratio = np.abs(catmull_rom(grid, current[::2], middles[1:-1]) - exact[1:-1]) / bound[1:-1]
        fitted = Spline.fit((grid,), values[:, None]).evaluate(middles[:, None])[:, 0, 0]
        spline_ratio = np.abs(I0 * np.sinh(fitted) - exact) / bound

        where = int(np.argmax(cubic_ratio))
        local = max(local, (float(cubic_ratio[where]), (vds, vbs, float(middles[1:-1][where]))))
        where = int(np.argmax(raw_ratio))
        raw = max(raw, (float(raw_ratio[where]), (vds, vbs, float(middles[1:-1][where]))))
        where = int(np.argmax(spline_ratio))
        spline = max(spline, (float(spline_ratio[where]), (vds, vbs, float(middles[where]))))
    return local, raw, spline


def describe(found):
    ratio, (vds, vbs, vgs) = found
    return f"{ratio:.3f} of the bound at Vds {vds} V, Vbs {vbs} V, Vgs {vgs:.3f} V (n frame)"


@pytest.mark.ngspice
def test_spline_holds_the_current_bound_on_ngspice_gate_sweeps(gate_sweep_errors):
    _, _, spline = gate_sweep_errors
    assert spline[0] < 1.0, f"spline error {describe(spline)}"


@pytest.mark.ngspice
@pytest.mark.xfail(strict=True, reason="on the ff, -40 C gate sweeps of the hvt pfet 1.0/0.15 Catmull-Rom on "
                                       "asinh(I / 1 pA) stays within 0.34 of the 1% or 1 nA bound (our spline "
                                       "within 0.085), so these sweeps do not reproduce finding 8")
def test_local_cubic_misses_the_current_bound_on_ngspice_gate_sweeps(gate_sweep_errors):
    local, _, spline = gate_sweep_errors
    assert spline[0] < 1.0, f"spline error {describe(spline)}"
    assert local[0] > 1.0, f"Catmull-Rom error at most {describe(local)}, spline error {describe(spline)}"


@pytest.mark.ngspice
def test_local_cubic_on_the_current_misses_where_our_spline_holds(gate_sweep_errors):
    # Finding 8 with the first plan's interpolation, a local cubic on the current itself
    _, raw, spline = gate_sweep_errors
    assert spline[0] < 1.0, f"spline error {describe(spline)}"
    assert raw[0] > 1.0, f"Catmull-Rom on the current at most {describe(raw)}"


# A table follows from its key alone

def test_every_device_is_swept_in_a_deck_of_its_own(tmp_path, monkeypatch):
    decks = []

    def record(instances, process, temp, vdd_max, spacing, folder, models):
        decks.append(list(instances))
        return {instance: small_surface() for instance in instances}

    monkeypatch.setattr(tables_module, "sweep", record)
    monkeypatch.setattr(tables_module, "save_surface", lambda *arguments: None)
    jobs = [tables_module._Job(instance, tmp_path / f"{number}.npz", {})
            for number, instance in enumerate([NFET, PFET, NFET.swapped()])]
    tables_module._sweep_all(jobs, STUB_MODELS, "tt", 25, 1.98, SPACING, tmp_path, workers=2)
    assert sorted(len(deck) for deck in decks) == [1, 1, 1]
    assert sorted(deck[0].describe() for deck in decks) == sorted(job.instance.describe() for job in jobs)


@pytest.mark.ngspice
def test_a_table_is_the_same_whatever_else_is_swept_with_it(tmp_path):
    # the kit nand3_1's devices at ff, -40 C, whose leakage in the all-but-C state moved 400 times when
    # both shared one sweep deck
    nfet = Instance("sky130_fd_pr__nfet_01v8", 0.65, 0.15)
    pfet = Instance("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)
    models = kit.models_path()
    build_tables([nfet], "ff", -40, cache=tmp_path / "alone", workers=1, models=models)
    build_tables([nfet, pfet], "ff", -40, cache=tmp_path / "together", workers=1, models=models)
    alone = sorted((tmp_path / "alone").glob("*.npz"))
    assert len(alone) == 1
    with np.load(alone[0]) as first, np.load(tmp_path / "together" / alone[0].name) as second:
        for name in ("coefficients", "junction_coefficients"):
            assert np.array_equal(first[name], second[name]), name
