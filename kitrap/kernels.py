"""Compiled lookup of device tables, for the solver's Newton iterations."""

import math

import numpy as np
from llvmlite import ir

from .compiled import cgutils, intrinsic, numba, types
from .errors import TableError
from .tables import BODY_FORWARD, BODY_LENGTH, BODY_RATIO, COMPONENTS, I0, SCALE, DeviceTable

# The kernel reads the components by position
LAYOUT = ("channel", "channel_at_zero", "body_rest", "qg", "qd", "qb", "source_drop", "drain_drop")
COMPONENT_COUNT = 8
TOLERANCE = 1e-9
SIXTH = 1.0 / 6.0

# Points between a prefetch of a coefficient block and its use
AHEAD = 2


# Axis maps and basis

@numba.njit(cache=True, nogil=True)
def _drain_position(vds, scale):
    if vds < -0.5 * scale:
        vds = -0.5 * scale
    return scale * math.log1p(vds / scale)


@numba.njit(cache=True, nogil=True)
def _below_forward(vbs, forward, length):
    below = forward - vbs
    if below < -length:
        below = -length
    return below


@numba.njit(cache=True, nogil=True)
def _body_position(vbs, forward, ratio, length):
    below = _below_forward(vbs, forward, length)
    return -(below / ratio - (1.0 - 1.0 / ratio) * length * math.expm1(-below / length))


@numba.njit(cache=True, nogil=True)
def _body_slope(vbs, forward, ratio, length):
    return 1.0 / ratio + (1.0 - 1.0 / ratio) * math.exp(-_below_forward(vbs, forward, length) / length)


@numba.njit(cache=True, nogil=True)
def _cell(x, start, step, low, high, count):
    """Cell, position in the cell and distance past the edge."""
    inside = x
    if x < low:
        inside = low
    elif x > high:
        inside = high
    position = (inside - start) / step

    # a NaN bias falls in cell 0 and comes out as NaN
    cell = 0
    if position >= 1.0:
        cell = min(int(position), count - 2)
    return cell, position - cell, x - inside


@numba.njit(cache=True, nogil=True)
def _basis(weights, row, t, step):
    """Cubic B-spline weights into weights[row] and their slopes into weights[row + 3].

    Multiplying by 1/6 and by 1 / (2 step) instead of dividing saves about 40 divisions a point, at the
    cost of a last-bit difference from the NumPy path.
    """
    s = 1.0 - t
    t2 = t * t
    inverse = 1.0 / (2.0 * step)
    weights[row, 0] = (s * s * s) * SIXTH
    weights[row, 1] = (3.0 * t2 * t - 6.0 * t2 + 4.0) * SIXTH
    weights[row, 2] = (-3.0 * t2 * t + 3.0 * t2 + 3.0 * t + 1.0) * SIXTH
    weights[row, 3] = (t2 * t) * SIXTH
    weights[row + 3, 0] = (-s * s) * inverse
    weights[row + 3, 1] = (3.0 * t2 - 4.0 * t) * inverse
    weights[row + 3, 2] = (-3.0 * t2 + 2.0 * t + 1.0) * inverse
    weights[row + 3, 3] = t2 * inverse


@numba.njit(cache=True, nogil=True)
def _sinh_cosh(x):
    # libm's sinh and cosh take several times as long as one exp, which serves for both away from 0
    magnitude = abs(x)
    if magnitude < 0.5:
        grown = math.expm1(magnitude)
        scale = grown + 1.0
        sinh = 0.5 * (grown + grown / scale)
        cosh = 0.5 * (scale + 1.0 / scale)
    elif magnitude < 700.0:
        scale = math.exp(magnitude)
        inverse = 1.0 / scale
        sinh = 0.5 * (scale - inverse)
        cosh = 0.5 * (scale + inverse)
    else:
        return math.sinh(x), math.cosh(x)
    if x < 0.0:
        sinh = -sinh
    return sinh, cosh


@numba.njit(cache=True, nogil=True)
def _junction(coefficients, column, bias, start, step, low, high, count):
    """Value and slope of one junction column, continued linearly past the sweep."""
    cell, t, excess = _cell(bias, start, step, low, high, count)
    s = 1.0 - t
    t2 = t * t
    inverse = 1.0 / (2.0 * step)
    c0 = coefficients[cell, column]
    c1 = coefficients[cell + 1, column]
    c2 = coefficients[cell + 2, column]
    c3 = coefficients[cell + 3, column]
    value = ((s * s * s) * SIXTH * c0 + (3.0 * t2 * t - 6.0 * t2 + 4.0) * SIXTH * c1
             + (-3.0 * t2 * t + 3.0 * t2 + 3.0 * t + 1.0) * SIXTH * c2 + (t2 * t) * SIXTH * c3)
    slope = ((-s * s) * inverse * c0 + (3.0 * t2 - 4.0 * t) * inverse * c1
             + (-3.0 * t2 + 2.0 * t + 1.0) * inverse * c2 + t2 * inverse * c3)
    return value + excess * slope, slope


# Coefficient blocks

@intrinsic
def _prefetch(typingctx, array, row, column):
    """Ask for the cache line of array[row, column] ahead of its use."""
    if not (isinstance(array, types.Array) and isinstance(row, types.Integer) and isinstance(column, types.Integer)):
        return None

    def codegen(context, builder, signature, args):
        array_type = signature.args[0]
        data = context.make_array(array_type)(context, builder, args[0])
        index = [context.cast(builder, value, kind, types.intp)
                 for value, kind in zip(args[1:], signature.args[1:])]
        pointer = cgutils.get_item_pointer(context, builder, array_type, data, index, wraparound=False)
        byte = ir.IntType(8).as_pointer()
        word = ir.IntType(32)
        function = builder.module.declare_intrinsic("llvm.prefetch", [byte],
                                                    ir.FunctionType(ir.VoidType(), [byte, word, word, word]))
        # read, keep in every cache level, data cache
        builder.call(function, [builder.bitcast(pointer, byte), word(0), word(3), word(1)])
        return context.get_dummy_value()

    return types.void(array, row, column), codegen


@intrinsic
def _pointer(typingctx, address):
    """A float64 pointer at an address that CompiledTables keeps alive."""
    if not isinstance(address, types.Integer):
        return None

    def codegen(context, builder, signature, args):
        return builder.inttoptr(args[0], context.get_value_type(types.CPointer(types.float64)))

    return types.CPointer(types.float64)(address), codegen


@numba.njit(cache=True, nogil=True)
def _coefficients(addresses, sizes, surface, junction):
    if junction:
        return numba.carray(_pointer(addresses[surface, 1]), (sizes[surface, 7], 2))
    return numba.carray(_pointer(addresses[surface, 0]), (sizes[surface, 6], COMPONENT_COUNT))


@numba.njit(cache=True, nogil=True)
def _prefetch_block(flat, base, stride0, stride1):
    for i in range(4):
        for j in range(4):
            row = base + i * stride0 + j * stride1
            for k in range(4):
                _prefetch(flat, row + k, 0)
            _prefetch(flat, row + 3, COMPONENT_COUNT - 1)


@numba.njit(cache=True, nogil=True, inline="always")
def _slab(flat, row, stride1, component, w0, w1, w2, w3, s0, s1, s2, s3):
    """Sums over the body axis, with its weights and with its slopes, of the four drain rows at row."""
    f0 = flat[row, component]
    f1 = flat[row + 1, component]
    f2 = flat[row + 2, component]
    f3 = flat[row + 3, component]
    value0 = w0 * f0 + w1 * f1 + w2 * f2 + w3 * f3
    slope0 = s0 * f0 + s1 * f1 + s2 * f2 + s3 * f3
    row += stride1
    f0 = flat[row, component]
    f1 = flat[row + 1, component]
    f2 = flat[row + 2, component]
    f3 = flat[row + 3, component]
    value1 = w0 * f0 + w1 * f1 + w2 * f2 + w3 * f3
    slope1 = s0 * f0 + s1 * f1 + s2 * f2 + s3 * f3
    row += stride1
    f0 = flat[row, component]
    f1 = flat[row + 1, component]
    f2 = flat[row + 2, component]
    f3 = flat[row + 3, component]
    value2 = w0 * f0 + w1 * f1 + w2 * f2 + w3 * f3
    slope2 = s0 * f0 + s1 * f1 + s2 * f2 + s3 * f3
    row += stride1
    f0 = flat[row, component]
    f1 = flat[row + 1, component]
    f2 = flat[row + 2, component]
    f3 = flat[row + 3, component]
    value3 = w0 * f0 + w1 * f1 + w2 * f2 + w3 * f3
    slope3 = s0 * f0 + s1 * f1 + s2 * f2 + s3 * f3
    return value0, value1, value2, value3, slope0, slope1, slope2, slope3


@numba.njit(cache=True, nogil=True)
def _block(flat, base, stride0, stride1, weights, parts, components):
    """Value and the three derivatives of every component over the 4x4x4 block at base.

    The weights are held in scalars and the sums written out, which runs about a quarter faster
    than loops over arrays on the generic target.
    """
    g0, g1, g2, g3 = weights[0, 0], weights[0, 1], weights[0, 2], weights[0, 3]
    d0, d1, d2, d3 = weights[1, 0], weights[1, 1], weights[1, 2], weights[1, 3]
    b0, b1, b2, b3 = weights[2, 0], weights[2, 1], weights[2, 2], weights[2, 3]
    gs0, gs1, gs2, gs3 = weights[3, 0], weights[3, 1], weights[3, 2], weights[3, 3]
    ds0, ds1, ds2, ds3 = weights[4, 0], weights[4, 1], weights[4, 2], weights[4, 3]
    bs0, bs1, bs2, bs3 = weights[5, 0], weights[5, 1], weights[5, 2], weights[5, 3]
    for component in range(components):
        a = _slab(flat, base, stride1, component, b0, b1, b2, b3, bs0, bs1, bs2, bs3)
        b = _slab(flat, base + stride0, stride1, component, b0, b1, b2, b3, bs0, bs1, bs2, bs3)
        c = _slab(flat, base + 2 * stride0, stride1, component, b0, b1, b2, b3, bs0, bs1, bs2, bs3)
        d = _slab(flat, base + 3 * stride0, stride1, component, b0, b1, b2, b3, bs0, bs1, bs2, bs3)

        # over the drain axis
        plain0 = d0 * a[0] + d1 * a[1] + d2 * a[2] + d3 * a[3]
        plain1 = d0 * b[0] + d1 * b[1] + d2 * b[2] + d3 * b[3]
        plain2 = d0 * c[0] + d1 * c[1] + d2 * c[2] + d3 * c[3]
        plain3 = d0 * d[0] + d1 * d[1] + d2 * d[2] + d3 * d[3]
        along0 = ds0 * a[0] + ds1 * a[1] + ds2 * a[2] + ds3 * a[3]
        along1 = ds0 * b[0] + ds1 * b[1] + ds2 * b[2] + ds3 * b[3]
        along2 = ds0 * c[0] + ds1 * c[1] + ds2 * c[2] + ds3 * c[3]
        along3 = ds0 * d[0] + ds1 * d[1] + ds2 * d[2] + ds3 * d[3]
        across0 = d0 * a[4] + d1 * a[5] + d2 * a[6] + d3 * a[7]
        across1 = d0 * b[4] + d1 * b[5] + d2 * b[6] + d3 * b[7]
        across2 = d0 * c[4] + d1 * c[5] + d2 * c[6] + d3 * c[7]
        across3 = d0 * d[4] + d1 * d[5] + d2 * d[6] + d3 * d[7]

        # over the gate axis
        parts[0, component] = g0 * plain0 + g1 * plain1 + g2 * plain2 + g3 * plain3
        parts[1, component] = gs0 * plain0 + gs1 * plain1 + gs2 * plain2 + gs3 * plain3
        parts[2, component] = g0 * along0 + g1 * along1 + g2 * along2 + g3 * along3
        parts[3, component] = g0 * across0 + g1 * across1 + g2 * across2 + g3 * across3


@numba.njit(cache=True, nogil=True)
def _terminal_row(matrix, member, device, row, drain, source, grad0, grad1, grad2):
    """(d/dVgs, d/dVds, d/dVbs) into one row of d/d(Vd, Vg, Vs, Vb)."""
    matrix[member, device, row, drain] = grad1
    matrix[member, device, row, 1] = grad0
    matrix[member, device, row, source] = -(grad0 + grad1 + grad2)
    matrix[member, device, row, 3] = grad2


# Kernel

@numba.njit(cache=True, nogil=True)
def _evaluate_into(table_of_device, volts, addresses, surface_of_table, polarity, axes, thermal, sizes, constants,
                   current, charge, di, dq, outside):
    """Fill the outputs for volts (B, D, 4) of (vd, vg, vs, vb).

    Returns -1, -2 for outputs of the wrong shape, or the first device whose table index is out of range.
    """
    batch, devices = volts.shape[0], volts.shape[1]
    if (table_of_device.shape[0] != devices or volts.shape[2] != 4 or current.shape != (batch, devices, 4)
            or charge.shape != (batch, devices, 4) or di.shape != (batch, devices, 4, 4)
            or dq.shape != (batch, devices, 4, 4) or outside.shape != (batch, devices)):
        return -2
    tables = surface_of_table.shape[0]
    for device in range(devices):
        if table_of_device[device] < 0 or table_of_device[device] >= tables:
            return device
    scale, forward_end, ratio, length, unit = constants[0], constants[1], constants[2], constants[3], constants[4]

    # n-frame biases, cells and positions of every point, device by device
    points = batch * devices
    located = np.empty((points, 10))
    cells = np.empty((points, 3), dtype=np.intp)
    for device in range(devices):
        table = table_of_device[device]
        sign = polarity[table]
        for member in range(batch):
            d = sign * volts[member, device, 0]
            g = sign * volts[member, device, 1]
            s = sign * volts[member, device, 2]
            b = sign * volts[member, device, 3]

            # an nfet is forward and a pfet reversed at Vds = 0
            if sign > 0.0:
                flip = d < s
            else:
                flip = d <= s
            if flip:
                surface = surface_of_table[table, 1]
                high, low = s, d
            else:
                surface = surface_of_table[table, 0]
                high, low = d, s
            vgs = g - low
            vds = high - low
            vbs = b - low
            u = _drain_position(vds, scale)
            w = _body_position(vbs, forward_end, ratio, length)

            away = False
            for axis, mapped in ((0, vgs), (1, u), (2, w)):
                if mapped < axes[surface, axis, 2] - TOLERANCE or mapped > axes[surface, axis, 3] + TOLERANCE:
                    away = True
            outside[member, device] = away

            point = device * batch + member
            cell0, t0, excess0 = _cell(vgs, axes[surface, 0, 0], axes[surface, 0, 1], axes[surface, 0, 2],
                                       axes[surface, 0, 3], sizes[surface, 0])
            cell1, t1, excess1 = _cell(u, axes[surface, 1, 0], axes[surface, 1, 1], axes[surface, 1, 2],
                                       axes[surface, 1, 3], sizes[surface, 1])
            cell2, t2, excess2 = _cell(w, axes[surface, 2, 0], axes[surface, 2, 1], axes[surface, 2, 2],
                                       axes[surface, 2, 3], sizes[surface, 2])
            located[point, 0] = vgs
            located[point, 1] = vds
            located[point, 2] = vbs
            located[point, 3] = u
            located[point, 4] = t0
            located[point, 5] = t1
            located[point, 6] = t2
            located[point, 7] = excess0
            located[point, 8] = excess1
            located[point, 9] = excess2
            cells[point, 0] = surface
            cells[point, 1] = cell0 * sizes[surface, 4] + cell1 * sizes[surface, 5] + cell2
            cells[point, 2] = flip

    # every point's block, asked for AHEAD points before it is read
    weights = np.empty((6, 4))
    parts = np.empty((4, COMPONENT_COUNT))
    grad = np.empty((COMPONENT_COUNT, 3))
    for device in range(devices):
        sign = polarity[table_of_device[device]]
        for member in range(batch):
            point = device * batch + member
            if point + AHEAD < points:
                ahead = cells[point + AHEAD, 0]
                _prefetch_block(_coefficients(addresses, sizes, ahead, False), cells[point + AHEAD, 1],
                                sizes[ahead, 4], sizes[ahead, 5])
            surface = cells[point, 0]
            flat = _coefficients(addresses, sizes, surface, False)
            vgs, vds, vbs, u = located[point, 0], located[point, 1], located[point, 2], located[point, 3]

            # spline in (Vgs, u, w), continued linearly past its edges, then derivatives in volts
            for axis in range(3):
                _basis(weights, axis, located[point, 4 + axis], axes[surface, axis, 1])
            _block(flat, cells[point, 1], sizes[surface, 4], sizes[surface, 5], weights, parts, COMPONENT_COUNT)
            per_volt = 1.0 / math.exp(u / scale)
            body_slope = _body_slope(vbs, forward_end, ratio, length)
            excess0, excess1, excess2 = located[point, 7], located[point, 8], located[point, 9]
            for component in range(COMPONENT_COUNT):
                parts[0, component] += (excess0 * parts[1, component] + excess1 * parts[2, component]
                                        + excess2 * parts[3, component])
                grad[component, 0] = parts[1, component]
                grad[component, 1] = parts[2, component] * per_volt
                grad[component, 2] = parts[3, component] * body_slope

            # channel current over its subthreshold shape in Vds, and the rest of the body current
            decay = math.exp(-vds / thermal[surface])
            shape = 1.0 - decay
            shape_slope = decay / thermal[surface]
            sinh, cosh = _sinh_cosh(parts[0, 0])
            drain = parts[0, 1] + shape * unit * sinh
            factor = shape * unit * cosh
            drain0 = grad[1, 0] + factor * grad[0, 0]
            drain1 = grad[1, 1] + factor * grad[0, 1] + shape_slope * unit * sinh
            drain2 = grad[1, 2] + factor * grad[0, 2]
            sinh, cosh = _sinh_cosh(parts[0, 2])
            body = unit * sinh
            factor = unit * cosh
            body0 = factor * grad[2, 0]
            body1 = factor * grad[2, 1]
            body2 = factor * grad[2, 2]

            # junction diodes at the terminal bias plus the drop on the series resistance
            junction = _coefficients(addresses, sizes, surface, True)
            start, step, low, high, count = (axes[surface, 3, 0], axes[surface, 3, 1], axes[surface, 3, 2],
                                             axes[surface, 3, 3], sizes[surface, 3])
            value, slope = _junction(junction, 0, vbs + parts[0, 6], start, step, low, high, count)
            sinh, cosh = _sinh_cosh(value)
            ibs = unit * sinh
            factor = unit * cosh * slope
            body += ibs
            body0 += factor * grad[6, 0]
            body1 += factor * grad[6, 1]
            body2 += factor * (grad[6, 2] + 1.0)
            value, slope = _junction(junction, 1, vbs - vds + parts[0, 7], start, step, low, high, count)
            sinh, cosh = _sinh_cosh(value)
            ibd = unit * sinh
            factor = unit * cosh * slope
            drain -= ibd
            body += ibd
            drain0 -= factor * grad[7, 0]
            drain1 -= factor * (grad[7, 1] - 1.0)
            drain2 -= factor * (grad[7, 2] + 1.0)
            body0 += factor * grad[7, 0]
            body1 += factor * (grad[7, 1] - 1.0)
            body2 += factor * (grad[7, 2] + 1.0)

            # terminals, with drain and source swapped back
            if cells[point, 2]:
                drain_slot, source_slot = 2, 0
            else:
                drain_slot, source_slot = 0, 2
            qg, qd, qb = parts[0, 3], parts[0, 4], parts[0, 5]
            current[member, device, drain_slot] = sign * drain
            current[member, device, 1] = sign * 0.0
            current[member, device, source_slot] = sign * -(drain + body)
            current[member, device, 3] = sign * body
            charge[member, device, drain_slot] = sign * qd
            charge[member, device, 1] = sign * qg
            charge[member, device, source_slot] = sign * -(qg + qd + qb)
            charge[member, device, 3] = sign * qb

            _terminal_row(di, member, device, drain_slot, drain_slot, source_slot, drain0, drain1, drain2)
            _terminal_row(di, member, device, 3, drain_slot, source_slot, body0, body1, body2)
            _terminal_row(dq, member, device, drain_slot, drain_slot, source_slot, grad[4, 0], grad[4, 1], grad[4, 2])
            _terminal_row(dq, member, device, 1, drain_slot, source_slot, grad[3, 0], grad[3, 1], grad[3, 2])
            _terminal_row(dq, member, device, 3, drain_slot, source_slot, grad[5, 0], grad[5, 1], grad[5, 2])
            for column in range(4):
                di[member, device, 1, column] = 0.0
                di[member, device, source_slot, column] = -(di[member, device, drain_slot, column]
                                                            + di[member, device, 3, column])
                dq[member, device, source_slot, column] = -(dq[member, device, drain_slot, column]
                                                            + dq[member, device, 1, column]
                                                            + dq[member, device, 3, column])
    return -1


# One signature, so that the dispatcher turns away other types at once instead of compiling for them
FLOATS = types.float64
INTEGERS = types.intp
SIGNATURE = INTEGERS(INTEGERS[::1], FLOATS[:, :, ::1], INTEGERS[:, ::1], INTEGERS[:, ::1], FLOATS[::1],
                     FLOATS[:, :, ::1], FLOATS[::1], INTEGERS[:, ::1], FLOATS[::1], FLOATS[:, :, ::1],
                     FLOATS[:, :, ::1], FLOATS[:, :, :, ::1], FLOATS[:, :, :, ::1], types.boolean[:, ::1])


_compiled = []


def _kernel():
    if not _compiled:
        _evaluate_into.compile(SIGNATURE)
        _evaluate_into.disable_compile()
        _compiled.append(_evaluate_into)
    return _evaluate_into


# Tables

class CompiledTables:
    """The device tables of one circuit, packed for the compiled lookup."""

    def __init__(self, tables):
        self.tables = list(tables)
        if not self.tables:
            raise TableError("compiled tables: no device table given")
        if COMPONENTS != LAYOUT:
            raise TableError(f"compiled tables: the kernel reads components {LAYOUT}, the tables hold {COMPONENTS}")

        # Forward and reverse of a symmetric device are one surface, and so one entry here
        surfaces, position = [], {}
        for number, table in enumerate(self.tables):
            if not isinstance(table, DeviceTable):
                raise TableError(f"compiled tables: entry {number} is a {type(table).__name__}, not a DeviceTable")
            for surface in (table.forward, table.reverse):
                if id(surface) not in position:
                    position[id(surface)] = len(surfaces)
                    surfaces.append(surface)
        self.surfaces = surfaces
        self.surface_of_table = np.array([[position[id(table.forward)], position[id(table.reverse)]]
                                          for table in self.tables], dtype=np.intp)
        self.polarity = np.array([float(table.polarity) for table in self.tables])

        # The kernel reads each spline's own flat array (45 MB a surface) in place, through its address.
        # A single packed array would need one copy per circuit, a tuple would compile the kernel again
        # for every count of surfaces, and a numba typed List costs about 50 ns a point to index and a few
        # microseconds a call to pass. The arrays are kept here, so the addresses stay valid while self
        # lives.
        self.arrays = []
        self.axes = np.zeros((len(surfaces), 4, 4))
        self.thermal = np.zeros(len(surfaces))
        self.sizes = np.zeros((len(surfaces), 8), dtype=np.intp)
        for number, surface in enumerate(surfaces):
            spline, junction = surface.spline, surface.junction
            where = f"compiled tables: surface {number} of {self.tables[0].process} {self.tables[0].temp:g} C"
            if len(spline.axes) != 3 or spline.components != COMPONENT_COUNT:
                raise TableError(f"{where} has {len(spline.axes)} axes and {spline.components} components, "
                                 f"expected 3 and {COMPONENT_COUNT}")
            if len(junction.axes) != 1 or junction.components != 2:
                raise TableError(f"{where} has a junction spline of {len(junction.axes)} axes and "
                                 f"{junction.components} components, expected 1 and 2")
            for axis in spline.axes + junction.axes:
                if axis.count < 4 or not axis.step > 0.0:
                    raise TableError(f"{where} has an axis of {axis.count} points at a step of {axis.step!r}")
            if not surface.thermal_voltage > 0.0:
                raise TableError(f"{where} has a thermal voltage of {surface.thermal_voltage!r} V")
            self.arrays += [_checked_flat(spline.flat, where), _checked_flat(junction.flat, where)]
            for row, (axis, low, high) in enumerate(zip(spline.axes, spline.low, spline.high)):
                self.axes[number, row] = (axis.start, axis.step, low, high)
            self.axes[number, 3] = (junction.axes[0].start, junction.axes[0].step, junction.low[0], junction.high[0])
            self.thermal[number] = surface.thermal_voltage
            counts = [axis.count for axis in spline.axes] + [junction.axes[0].count]
            self.sizes[number] = counts + [int(spline.strides[0]), int(spline.strides[1]), len(spline.flat),
                                           len(junction.flat)]

        self.addresses = np.array([array.ctypes.data for array in self.arrays], dtype=np.intp).reshape(-1, 2)

        # Numba freezes globals into its cache, which would not see a change in kitrap.tables, so the
        # map constants go in as an argument.
        self.constants = np.array([SCALE, BODY_FORWARD, BODY_RATIO, BODY_LENGTH, I0])

    def allocate(self, batch: int, devices: int):
        """Output arrays for evaluate(..., out=)."""
        return (np.empty((batch, devices, 4)), np.empty((batch, devices, 4)), np.empty((batch, devices, 4, 4)),
                np.empty((batch, devices, 4, 4)), np.empty((batch, devices), dtype=bool))

    def evaluate(self, table_of_device, volts, out=None, clamp=True):
        """Currents, charges, their derivatives and the outside flags for volts (B, D, 4) of (vd, vg, vs, vb).

        The same as DeviceTable.terminal of each device's table. With out=, the results go into the five
        arrays from allocate, which are returned. Inputs of the kernel's own types go straight through,
        and anything else is checked and converted first.
        """
        kernel = _kernel()
        given = out
        try:
            if out is None:
                out = self.allocate(volts.shape[0], volts.shape[1])
            status = kernel(table_of_device, volts, self.addresses, self.surface_of_table, self.polarity,
                            self.axes, self.thermal, self.sizes, self.constants, *out)
        except (TypeError, AttributeError, IndexError):
            table_of_device, volts = _converted(table_of_device, volts)
            out = self.allocate(volts.shape[0], volts.shape[1]) if given is None else given
            if not _plain(out):
                raise TableError(_describe_out(out, volts.shape[0], volts.shape[1])) from None
            status = kernel(table_of_device, volts, self.addresses, self.surface_of_table, self.polarity,
                            self.axes, self.thermal, self.sizes, self.constants, *out)
        if status == -2:
            raise TableError(_describe_out(out, volts.shape[0], volts.shape[1]))
        if status >= 0:
            raise TableError(f"compiled tables: device {status} asks for table {int(table_of_device[status])}, "
                             f"but there are {len(self.tables)} tables")
        if not clamp:
            self.check(table_of_device, volts, out[4])
        return out

    def range_error(self, table_of_device, volts, outside) -> TableError:
        """The range error of the first outside point, in its device's own words."""
        member, device = (int(k[0]) for k in np.nonzero(np.asarray(outside)))
        table = self.tables[int(table_of_device[device])]
        vd, vg, vs, vb = (float(x) for x in np.asarray(volts)[member, device])
        return table._range_error(vd, vg, vs, vb, np.array([True]))

    def check(self, table_of_device, volts, outside):
        """Raise the range error if any point is outside its table."""
        if np.any(outside):
            raise self.range_error(table_of_device, volts, outside)


def _converted(table_of_device, volts):
    indices = np.asarray(table_of_device)
    if indices.ndim != 1 or indices.dtype.kind not in "iu":
        raise TableError(f"compiled tables: table_of_device must be a 1-D integer array, got {indices.dtype} of "
                         f"shape {indices.shape}")
    volts = np.asarray(volts)
    devices = len(indices)
    if volts.ndim != 3 or volts.shape[1:] != (devices, 4):
        raise TableError(f"compiled tables: volts must be shaped (batch, {devices}, 4) for {devices} devices, "
                         f"got {volts.shape}")
    if volts.dtype.kind not in "fiu":
        raise TableError(f"compiled tables: volts must be real numbers, got {volts.dtype}")
    return np.array(indices, dtype=np.intp), np.array(volts, dtype=np.float64, order="C")


def _checked_flat(flat, where):
    if flat.dtype != np.float64 or not flat.flags.c_contiguous or flat.ndim != 2:
        raise TableError(f"{where}: coefficients must be a C-ordered 2-D float64 array, got {flat.dtype} "
                         f"{flat.shape}")
    return flat


OUT_NAMES = ("current", "charge", "di", "dq", "outside")
OUT_TYPES = (np.dtype(np.float64),) * 4 + (np.dtype(np.bool_),)
OUT_DIMENSIONS = (3, 3, 4, 4, 2)


def _plain(out):
    """Five writable C-ordered arrays of the output types; the kernel checks their shapes."""
    if type(out) not in (tuple, list) or len(out) != 5:
        return False
    for array, kind, dimensions in zip(out, OUT_TYPES, OUT_DIMENSIONS):
        if type(array) is not np.ndarray or array.dtype != kind or array.ndim != dimensions:
            return False
        flags = array.flags
        if not (flags.c_contiguous and flags.writeable):
            return False
    return True


def _describe_out(out, batch, devices):
    if not isinstance(out, (tuple, list)) or len(out) != 5:
        return "compiled tables: out must be the five arrays from allocate"
    shapes = ((batch, devices, 4), (batch, devices, 4), (batch, devices, 4, 4), (batch, devices, 4, 4),
              (batch, devices))
    for name, array, shape, kind in zip(OUT_NAMES, out, shapes, OUT_TYPES):
        if (not isinstance(array, np.ndarray) or array.shape != shape or array.dtype != kind
                or not array.flags.c_contiguous or not array.flags.writeable):
            found = f"{array.dtype} {array.shape}" if isinstance(array, np.ndarray) else type(array).__name__
            return (f"compiled tables: out {name} must be a writable C-ordered {kind} array of shape {shape}, "
                    f"got {found}")
    return "compiled tables: out does not fit volts"
