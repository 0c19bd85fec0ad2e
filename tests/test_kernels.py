import re

import numpy as np
import pytest

from kitrap.errors import TableError
from kitrap.kernels import CompiledTables
from kitrap.tables import (BODY_FORWARD, I0, Axis, DeviceTable, Instance, Spline, Surface, body_volts,
                           drain_volts)

NFET = Instance("sky130_fd_pr__nfet_01v8", 0.42, 0.15, 1, 0.1134, 0.0441, 1.38, 0.63)
PFET = Instance("sky130_fd_pr__pfet_01v8", 1.0, 0.15, 1, 0.29, 0.35, 2.58, 2.7)
SYMMETRIC_PFET = Instance("sky130_fd_pr__pfet_01v8_hvt", 0.79, 0.15, 1, 0.2, 0.2, 1.9, 1.9)


# Synthetic surfaces in (Vgs, u, w), with unequal corners in every component

AXES = (Axis(-1.2, 0.3, 9), Axis(0.0, 0.06, 8), Axis(-0.5, 0.1, 6))
JUNCTION_AXIS = Axis.spanning(-2.0, 0.5, 0.05)
THERMAL = 0.0257


def components(g, u, w, scale):
    return np.stack([scale * (14.0 + 5.0 * np.tanh(2.0 * g - 0.3) + 3.0 * u - 2.0 * w * g),
                     scale * 1e-11 * (1.0 + g - 0.5 * w + u * g),
                     2.0 * np.sin(g + 3.0 * u) + w * w,
                     scale * 1e-15 * (g * g + 0.3 * g * u - 0.2 * w + np.exp(0.5 * g)),
                     1e-15 * (-0.4 * g * u + 0.2 * g + np.cos(u + w) * scale),
                     1e-15 * (0.3 * w * w + 0.05 * g * w + 0.07 * g - 0.1 * u),
                     -0.005 - 0.01 * g + 0.04 * u - 0.02 * (w + 0.6) ** 2 * scale,
                     -0.012 - 0.015 * g + 0.03 * u * u - 0.01 * (w + 0.7)], axis=-1)


def diode(bias, saturation, ideality):
    return saturation * np.expm1(bias / (ideality * THERMAL))


def surface(scale):
    grid = np.meshgrid(*(axis.points for axis in AXES), indexing="ij")
    bias = JUNCTION_AXIS.points
    junction = np.stack([np.arcsinh(diode(bias, 1e-15 * scale, 1.0) / I0),
                         np.arcsinh(diode(bias, 3e-15, 1.05 * scale) / I0)], axis=-1)
    return Surface(Spline.fit(AXES, components(*grid, scale)), THERMAL * scale, Spline.fit((JUNCTION_AXIS,), junction))


def device_table(instance, scale):
    forward = surface(scale)
    reverse = forward if instance.symmetric else surface(1.1 * scale)
    return DeviceTable(instance, "tt", 25.0, forward, reverse)


@pytest.fixture(scope="module")
def tables():
    return [device_table(NFET, 1.0), device_table(PFET, 0.9), device_table(SYMMETRIC_PFET, 0.95)]


@pytest.fixture(scope="module")
def compiled(tables):
    return CompiledTables(tables)


def test_corners_differ_in_every_component():
    corners = [components(g, u, w, 1.0) for g in (AXES[0].start, AXES[0].stop) for u in (AXES[1].start, AXES[1].stop)
               for w in (AXES[2].start, AXES[2].stop)]
    for component in range(8):
        assert len({float(corner[component]) for corner in corners}) == 8


# Biases in the n frame (Vgs, Vds, Vbs)

def n_frame(gate, drain, body):
    return np.array([gate, float(drain_volts(drain)), float(body_volts(body))])


def last_interval(dimension, fraction=0.6):
    position = [AXES[0].start + 3.3 * AXES[0].step, AXES[1].start + 2.4 * AXES[1].step,
                AXES[2].start + 1.7 * AXES[2].step]
    position[dimension] = AXES[dimension].stop - fraction * AXES[dimension].step
    return n_frame(*position)


def off_grid():
    rng = np.random.default_rng(11)
    low = [axis.start + 0.01 for axis in AXES]
    high = [axis.stop - 0.01 for axis in AXES]
    return [n_frame(*rng.uniform(low, high)) for _ in range(12)]


GATE_TOP = AXES[0].stop
DRAIN_TOP = float(drain_volts(AXES[1].stop))
BODY_LOW = float(body_volts(AXES[2].start))

# (Vgs, Vds, Vbs) just inside and past each edge that a bias can leave by
GATE_EDGE = np.array([GATE_TOP, 0.4, -0.1])
GATE_PAST = GATE_EDGE + [0.05, 0.0, 0.0]
DRAIN_PAST = np.array([0.5, DRAIN_TOP + 0.05, -0.1])
PAST = [GATE_PAST, GATE_EDGE + [3e-9, 0.0, 0.0], DRAIN_PAST] + [
    np.array(point) for point in ([AXES[0].start - 0.05, 0.4, -0.1], [0.5, 0.4, BODY_FORWARD + 0.01],
                                  [0.5, 0.4, BODY_LOW - 0.05], [GATE_TOP + 0.05, DRAIN_TOP + 0.05, BODY_LOW - 0.05])]
EDGE = [GATE_EDGE, GATE_EDGE + [5e-10, 0.0, 0.0]] + [
    np.array(point) for point in ([0.5, DRAIN_TOP, -0.1], [0.5, 0.4, BODY_FORWARD], [0.5, 0.4, BODY_LOW])]

POINTS = (off_grid() + [last_interval(dimension) for dimension in range(3)]
          + [n_frame(0.35, 0.0, -0.2), n_frame(-0.4, 0.0, -0.45)] + PAST + EDGE)


def terminals(point, polarity, swapped, source):
    """Terminal volts (vd, vg, vs, vb) of an n-frame bias, drain and source exchanged when swapped."""
    gate, drain, body = point
    high, low = source + drain, source
    vd, vs = (low, high) if swapped else (high, low)
    return polarity * np.array([vd, source + gate, vs, source + body])


def volts_for(tables, table_of_device, source=0.3):
    batch = []
    for swapped in (False, True):
        for point in POINTS:
            batch.append([terminals(point, tables[k].polarity, swapped, source) for k in table_of_device])
    return np.array(batch)


def numpy_path(tables, table_of_device, volts):
    results = [tables[k].terminal(*volts[:, device].T) for device, k in enumerate(table_of_device)]
    return [np.stack([result[part] for result in results], axis=1) for part in range(5)]


def assert_agree(found, expected):
    for name, mine, theirs in zip(("current", "charge", "di", "dq"), found[:4], expected[:4]):
        points = theirs.shape[:2]
        largest = np.max(np.abs(theirs).reshape(points + (-1,)), axis=-1)
        error = np.max(np.abs(mine - theirs).reshape(points + (-1,)), axis=-1)
        assert np.all(error <= 1e-12 * largest), (name, np.max(error / largest))
    assert np.array_equal(found[4], expected[4])


# Agreement with DeviceTable.terminal

TABLE_OF_DEVICE = np.array([0, 1, 2, 1, 0])


def test_agrees_with_the_numpy_path(tables, compiled):
    volts = volts_for(tables, TABLE_OF_DEVICE)
    found = compiled.evaluate(TABLE_OF_DEVICE, volts)
    expected = numpy_path(tables, TABLE_OF_DEVICE, volts)
    assert_agree(found, expected)
    assert np.all(np.isfinite(found[0])) and np.all(np.isfinite(found[2]))


def test_points_past_the_edge_continue_linearly_and_are_flagged(tables, compiled):
    volts = volts_for(tables, TABLE_OF_DEVICE)
    outside = compiled.evaluate(TABLE_OF_DEVICE, volts)[4]
    first_past = len(POINTS) - len(PAST) - len(EDGE)
    flagged = np.zeros(len(POINTS), dtype=bool)
    flagged[first_past:first_past + len(PAST)] = True
    assert np.array_equal(outside, np.tile(flagged, 2)[:, None].repeat(len(TABLE_OF_DEVICE), axis=1))

    # one step past the gate edge in the n frame moves the outputs by the edge's slope
    nfet = tables[0]
    inside = compiled.evaluate([0], terminals(GATE_EDGE, 1, False, 0.0)[None, None, :])
    beyond = compiled.evaluate([0], terminals(GATE_PAST, 1, False, 0.0)[None, None, :])
    expected = nfet.terminal(*terminals(GATE_PAST, 1, False, 0.0))
    assert np.allclose(beyond[0][0, 0], expected[0], rtol=1e-12, atol=0.0)
    assert np.allclose(beyond[1][0, 0], inside[1][0, 0] + 0.05 * inside[3][0, 0, :, 1], rtol=1e-9, atol=0.0)


@pytest.mark.parametrize("number", [0, 1])
def test_vds_tie_takes_the_frame_of_each_polarity(tables, compiled, number):
    table = tables[number]
    volts = terminals(n_frame(0.35, 0.0, -0.2), table.polarity, False, 0.3)
    found = compiled.evaluate([number], volts[None, None, :])
    expected = table.terminal(*volts)
    assert_agree(found, [part[None, None] for part in expected])

    # an nfet reads its forward surface at the tie and a pfet its reverse one, with drain and source swapped
    point = n_frame(0.35, 0.0, -0.2)[None, :]
    order = [0, 1, 2, 3] if table.polarity > 0 else [2, 1, 0, 3]
    surface = table.forward if table.polarity > 0 else table.reverse
    other = table.reverse if table.polarity > 0 else table.forward
    assert np.allclose(found[0][0, 0], table.polarity * surface.terminal(point)[0][0][order], rtol=1e-12, atol=0.0)
    assert not np.allclose(found[0][0, 0], table.polarity * other.terminal(point)[0][0][order], rtol=1e-6, atol=0.0)


def test_negative_vds_swaps_drain_and_source(tables, compiled):
    point = n_frame(0.7, 0.3, -0.25)
    forward = compiled.evaluate([0], terminals(point, 1, False, 0.0)[None, None, :])
    swapped = compiled.evaluate([0], terminals(point, 1, True, 0.0)[None, None, :])
    assert forward[0][0, 0, 0] > 0 and swapped[0][0, 0, 2] > 0
    assert not np.allclose(forward[0][0, 0, [2, 1, 0, 3]], swapped[0][0, 0], rtol=1e-3)
    expected = tables[0].reverse.terminal(point[None, :])
    assert np.allclose(swapped[0][0, 0], expected[0][0][[2, 1, 0, 3]], rtol=1e-12, atol=0.0)
    assert np.allclose(swapped[2][0, 0], expected[2][0][[2, 1, 0, 3]][:, [2, 1, 0, 3]], rtol=1e-12, atol=1e-30)


def test_out_form_fills_the_given_arrays(tables, compiled):
    volts = volts_for(tables, TABLE_OF_DEVICE)
    out = compiled.allocate(*volts.shape[:2])
    returned = compiled.evaluate(TABLE_OF_DEVICE, volts, out=out)
    assert all(mine is given for mine, given in zip(returned, out))
    assert_agree(out, numpy_path(tables, TABLE_OF_DEVICE, volts))


def test_reads_the_coefficients_in_place_and_shares_the_surface_of_a_symmetric_device(tables, compiled):
    assert len(compiled.addresses) == 5
    assert list(compiled.surface_of_table[2]) == [4, 4]
    for number, table in enumerate(tables):
        for side, surface in enumerate((table.forward, table.reverse)):
            position = compiled.surface_of_table[number, side]
            assert compiled.addresses[position, 0] == surface.spline.flat.ctypes.data
            assert compiled.addresses[position, 1] == surface.junction.flat.ctypes.data
            assert compiled.arrays[2 * position] is surface.spline.flat


def test_nan_bias_gives_nan_and_no_flag(tables, compiled):
    volts = terminals(n_frame(0.35, 0.2, -0.2), 1, False, 0.0)
    volts[1] = np.nan
    current, _, _, _, outside = compiled.evaluate([0], volts[None, None, :])
    assert np.all(np.isnan(current[0, 0, [0, 2]])) and not outside[0, 0]


# Range errors

def range_message(table, volts):
    with pytest.raises(TableError) as raised:
        table.check(*volts)
    return str(raised.value)


@pytest.mark.parametrize("number", [0, 1])
def test_bias_just_past_the_table_raises_the_device_error(tables, compiled, number):
    table = tables[number]
    inside = terminals(GATE_EDGE + [-0.001, 0.0, 0.0], table.polarity, True, 0.2)
    past = terminals(GATE_EDGE + [0.001, 0.0, 0.0], table.polarity, True, 0.2)
    compiled.evaluate([number], inside[None, None, :], clamp=False)
    with pytest.raises(TableError, match=re.escape(range_message(table, past))):
        compiled.evaluate([number], past[None, None, :], clamp=False)
    assert compiled.evaluate([number], past[None, None, :])[4].all()


def test_range_error_names_the_first_outside_point_in_either_order(tables, compiled):
    nfet_past = terminals(GATE_PAST, 1, False, 0.0)
    pfet_past = terminals(DRAIN_PAST, -1, False, 0.0)
    for order, volts, table, first in (([0, 1], [nfet_past, pfet_past], tables[0], nfet_past),
                                       ([1, 0], [pfet_past, nfet_past], tables[1], pfet_past)):
        volts = np.array([volts])
        outside = compiled.evaluate(order, volts)[4]
        assert outside.all()
        message = range_message(table, first)
        assert str(compiled.range_error(order, volts, outside)) == message
        with pytest.raises(TableError, match=re.escape(message)):
            compiled.check(order, volts, outside)
    assert "nfet_01v8 w=0.42" in range_message(tables[0], nfet_past)
    assert "pfet_01v8 w=1" in range_message(tables[1], pfet_past)


# Garbled input

@pytest.mark.parametrize("index", [3, -1])
def test_table_index_out_of_range(compiled, index):
    volts = np.zeros((2, 3, 4))
    with pytest.raises(TableError, match=f"device 1 asks for table {index}, but there are 3 tables"):
        compiled.evaluate([0, index, 1], volts)


@pytest.mark.parametrize("shape", [(2, 3, 3), (3, 4), (2, 2, 4), (1, 2, 3, 4)])
def test_volts_of_the_wrong_shape(compiled, shape):
    with pytest.raises(TableError, match=re.escape(f"volts must be shaped (batch, 3, 4) for 3 devices, got {shape}")):
        compiled.evaluate([0, 1, 2], np.zeros(shape))


def test_table_of_device_must_be_integers(compiled):
    with pytest.raises(TableError, match="1-D integer array, got float64"):
        compiled.evaluate(np.array([0.0, 1.0]), np.zeros((1, 2, 4)))


def test_out_of_the_wrong_shape_or_type(compiled):
    volts = np.zeros((2, 3, 4))
    out = list(compiled.allocate(2, 3))
    out[2] = np.empty((2, 3, 4))
    with pytest.raises(TableError, match=re.escape("out di must be a writable C-ordered float64 array of shape "
                                                   "(2, 3, 4, 4), got float64 (2, 3, 4)")):
        compiled.evaluate([0, 1, 2], volts, out=tuple(out))
    out = list(compiled.allocate(2, 3))
    out[4] = np.empty((2, 3))
    with pytest.raises(TableError, match="out outside must be a writable C-ordered bool array"):
        compiled.evaluate([0, 1, 2], volts, out=tuple(out))
    with pytest.raises(TableError, match="out must be the five arrays"):
        compiled.evaluate([0, 1, 2], volts, out=out[:4])


def test_tables_that_are_not_device_tables(tables):
    with pytest.raises(TableError, match="no device table given"):
        CompiledTables([])
    with pytest.raises(TableError, match="entry 1 is a Surface, not a DeviceTable"):
        CompiledTables([tables[0], tables[0].forward])


def test_other_input_types_are_converted(tables, compiled):
    volts = volts_for(tables, TABLE_OF_DEVICE)
    expected = compiled.evaluate(TABLE_OF_DEVICE, volts)
    readonly = volts.copy()
    readonly.flags.writeable = False
    for indices, given in ((TABLE_OF_DEVICE.astype(np.int32), volts), (list(TABLE_OF_DEVICE), volts.tolist()),
                           (TABLE_OF_DEVICE, np.asfortranarray(volts)), (TABLE_OF_DEVICE, readonly)):
        found = compiled.evaluate(indices, given)
        assert all(np.array_equal(mine, theirs) for mine, theirs in zip(found, expected))


def test_surfaces_the_kernel_cannot_read(tables):
    broken = surface(1.0)
    broken.thermal_voltage = 0.0
    with pytest.raises(TableError, match="thermal voltage of 0.0 V"):
        CompiledTables([DeviceTable(NFET, "tt", 25.0, broken, broken)])
    grid = np.meshgrid(*(axis.points for axis in AXES), indexing="ij")
    short = Surface(Spline.fit(AXES, components(*grid, 1.0)[..., :6]), THERMAL, tables[0].forward.junction)
    with pytest.raises(TableError, match="3 axes and 6 components, expected 3 and 8"):
        CompiledTables([DeviceTable(NFET, "tt", 25.0, short, short)])
