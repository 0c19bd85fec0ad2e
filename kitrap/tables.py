"""Device tables: terminal currents and charges swept in ngspice, read back through tensor splines."""

import fcntl
import hashlib
import json
import math
import os
import re
import shutil
import string
import tempfile
from concurrent.futures import ThreadPoolExecutor
from contextlib import ExitStack, contextmanager
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from .errors import KitrapError, TableError

DECK = Path(__file__).resolve().parent.parent / "decks" / "table_sweep.sp"
FORMAT = 10


def sweep_gmin(deck: Path = DECK) -> float:
    """The gmin on the option line of the table sweep."""
    try:
        text = deck.read_text()
    except OSError as error:
        raise KitrapError(f"sweep deck {deck}: {error.strerror}") from None
    lines = [line for line in text.splitlines() if re.match(r"\s*\.options?\s", line, re.IGNORECASE)]
    values = [match.group(1) for line in lines
              for match in re.finditer(r"\bgmin\s*=\s*(\S+)", line, re.IGNORECASE)]
    if len(values) != 1:
        raise KitrapError(f"sweep deck {deck}: its option lines set gmin {len(values)} times, not once")
    try:
        value = float(values[0])
    except ValueError:
        raise KitrapError(f"sweep deck {deck}: gmin={values[0]} is not a plain number") from None
    if not value > 0:
        raise KitrapError(f"sweep deck {deck}: gmin={values[0]} is not positive")
    return value


# The tables carry the sweep's gmin in their junction currents, so the leakage and playback decks and our
# solver take their gmin from the sweep deck, whose hash is part of the table cache key.
GMIN = sweep_gmin()

# Grid spacing in Vgs (V), in u of the drain map and in w of the body map below. The playback check
# sets these.
SPACING = (0.05, 0.003, 0.025)

# Currents go through asinh(i / I0). Below I0 the map is linear, so the reverse junction and
# gmin currents of an off device cross zero smoothly, and above it the map is logarithmic, so a
# subthreshold current keeps its relative accuracy. 1 pA is three decades under the 1 nA floor
# of the playback bound.
I0 = 1e-12

# Drain biases just above zero (V) that fix the slope of the drain current at Vds = 0
NEAR = 1e-3

# Fine steps of the one-dimensional overlap and junction sweeps (V), and their reach past the grid
EDGE_STEP = 0.005
EDGE_MARGIN = 0.1

GATE_CURRENT_LIMIT = 1e-12
BOLTZMANN = 8.617333262e-5       # V/K

COMPONENTS = ("channel", "channel_at_zero", "body_rest", "qg", "qd", "qb", "source_drop", "drain_drop")
JUNCTIONS = ("ibs", "ibd")


@dataclass(frozen=True)
class Instance:
    model: str
    w: float
    l: float
    nf: int = 1
    ad: float = 0.0
    as_: float = 0.0
    pd: float = 0.0
    ps: float = 0.0

    @property
    def polarity(self) -> int:
        name = self.model.lower()
        if "pfet" in name:
            return -1
        if "nfet" in name:
            return 1
        raise TableError(f"device model {self.model}: polarity unknown (no nfet or pfet in the name)")

    @property
    def symmetric(self) -> bool:
        return self.ad == self.as_ and self.pd == self.ps

    def swapped(self) -> "Instance":
        return replace(self, ad=self.as_, as_=self.ad, pd=self.ps, ps=self.pd)

    def describe(self) -> str:
        return (f"{self.model} w={self.w:g} l={self.l:g} nf={self.nf} ad={self.ad:g} as={self.as_:g} "
                f"pd={self.pd:g} ps={self.ps:g}")


@dataclass(frozen=True)
class Axis:
    start: float
    step: float
    count: int

    @classmethod
    def spanning(cls, low: float, high: float, spacing: float) -> "Axis":
        count = math.ceil((high - low) / spacing - 1e-9) + 1
        return cls(low, (high - low) / (count - 1), count)

    @property
    def stop(self) -> float:
        return self.start + self.step * (self.count - 1)

    @property
    def points(self) -> np.ndarray:
        return self.start + self.step * np.arange(self.count)

    def sweep(self) -> str:
        """ngspice dc arguments that give exactly these points despite its running sum."""
        return f"{self.start!r} {self.stop + 0.25 * self.step!r} {self.step!r}"


# Reach of the sweeps past the supply (V). An output that overshoots its rail, or a floating node
# that its gates couple above VPWR, puts a pfet's body above its reversed source, so the body axis
# runs forward. A deck that goes further stops with the range error.
GATE_REACH = 0.6
DRAIN_REACH = 0.7
BODY_FORWARD = 0.6


# The drain axis is uniform in u, with Vds = SCALE * (exp(u / SCALE) - 1), so a step of u is a step
# of Vds near 0 and (1 + Vds / SCALE) times that further out. The charges of a weakly inverted device
# move on the scale of kT/q near Vds = 0, which a uniform 50 mV grid cannot follow.
SCALE = 0.15


def drain_volts(u):
    return SCALE * np.expm1(np.asarray(u, dtype=float) / SCALE)


def drain_slope(u):
    return np.exp(np.asarray(u, dtype=float) / SCALE)


def drain_position(vds):
    vds = np.maximum(np.asarray(vds, dtype=float), -0.5 * SCALE)
    return SCALE * np.log1p(vds / SCALE)


# The body axis is uniform in w, which is 0 at BODY_FORWARD and negative below it. A step of w is a
# step of Vbs at the forward end and BODY_RATIO times that from about BODY_LENGTH below it. Near the
# forward end at ff, -40 C, the junctions of a device without junction area draw tens of uA, and the
# drop that the grid keeps bends within tens of mV.
BODY_RATIO = 4.0
BODY_LENGTH = 0.25


def _below_forward(vbs):
    # beyond the forward end the map is only needed to tell that a point lies outside
    return np.maximum(BODY_FORWARD - np.asarray(vbs, dtype=float), -BODY_LENGTH)


def body_position(vbs):
    below = _below_forward(vbs)
    return -(below / BODY_RATIO - (1.0 - 1.0 / BODY_RATIO) * BODY_LENGTH * np.expm1(-below / BODY_LENGTH))


def body_slope(vbs):
    """dw/dVbs at a body bias in volts."""
    return 1.0 / BODY_RATIO + (1.0 - 1.0 / BODY_RATIO) * np.exp(-_below_forward(vbs) / BODY_LENGTH)


def body_volts(w):
    """Inverse of body_position, by Newton steps from the coarse end's straight line."""
    w = np.asarray(w, dtype=float)
    vbs = BODY_FORWARD + BODY_RATIO * (w + (1.0 - 1.0 / BODY_RATIO) * BODY_LENGTH)
    vbs = np.minimum(vbs, BODY_FORWARD + BODY_LENGTH)
    for _ in range(60):
        change = (body_position(vbs) - w) / body_slope(vbs)
        vbs = vbs - change
        if np.all(np.abs(change) < 1e-15):
            break
    return vbs


def grid_axes(vdd_max: float, spacing=SPACING) -> tuple[Axis, Axis, Axis]:
    """The gate axis in volts, the drain axis in u (see drain_volts) and the body axis in w (see
    body_volts)."""
    return (Axis.spanning(-(vdd_max + GATE_REACH), vdd_max + GATE_REACH, spacing[0]),
            Axis.spanning(0.0, float(drain_position(vdd_max + DRAIN_REACH)), spacing[1]),
            Axis.spanning(float(body_position(-(vdd_max + DRAIN_REACH))), 0.0, spacing[2]))


# Not-a-knot cubic splines on a uniform grid

def _collocation(count: int) -> np.ndarray:
    """Rows that map the count + 2 B-spline coefficients to the samples and the two end conditions.

    Not-a-knot asks for a continuous third derivative at the second and the last but one
    sample, which on uniform knots is a zero fourth difference of the coefficients.
    """
    if count < 4:
        raise TableError(f"a spline axis needs at least 4 points, got {count}")
    matrix = np.zeros((count + 2, count + 2))
    matrix[0, 0:5] = [1.0, -4.0, 6.0, -4.0, 1.0]
    for row in range(count):
        matrix[row + 1, row:row + 3] = [1.0 / 6.0, 4.0 / 6.0, 1.0 / 6.0]
    matrix[count + 1, count - 3:count + 2] = [1.0, -4.0, 6.0, -4.0, 1.0]
    return matrix


def spline_coefficients(values: np.ndarray) -> np.ndarray:
    """Tensor coefficients, solved axis by axis, for samples shaped (n0, ..., nk, components)."""
    coefficients = np.asarray(values, dtype=float)
    for axis in range(coefficients.ndim - 1):
        moved = np.moveaxis(coefficients, axis, 0)
        count = moved.shape[0]
        right = np.zeros((count + 2,) + moved.shape[1:])
        right[1:count + 1] = moved
        solved = np.linalg.solve(_collocation(count), right.reshape(count + 2, -1))
        coefficients = np.moveaxis(solved.reshape((count + 2,) + moved.shape[1:]), 0, axis)
    return np.ascontiguousarray(coefficients)


def _basis(t: np.ndarray, step: float) -> tuple[np.ndarray, np.ndarray]:
    """Uniform cubic B-spline weights and their derivatives for a position t in [0, 1] of a cell."""
    s = 1.0 - t
    t2 = t * t
    weights = np.stack([s * s * s, 3.0 * t2 * t - 6.0 * t2 + 4.0, -3.0 * t2 * t + 3.0 * t2 + 3.0 * t + 1.0,
                        t2 * t], axis=1) / 6.0
    slopes = np.stack([-s * s, 3.0 * t2 - 4.0 * t, -3.0 * t2 + 2.0 * t + 1.0, t2], axis=1) / (2.0 * step)
    return weights, slopes


class Spline:
    """A tensor cubic spline over uniform axes with several components, continued linearly past its edges."""

    def __init__(self, axes, coefficients: np.ndarray):
        self.axes = tuple(axes)
        self.coefficients = np.ascontiguousarray(coefficients, dtype=float)
        shape = self.coefficients.shape
        expected = tuple(axis.count + 2 for axis in self.axes)
        if shape[:-1] != expected:
            raise TableError(f"spline coefficients of shape {shape} do not fit axes of {expected[:3]} points")
        self.components = shape[-1]
        self.flat = self.coefficients.reshape(-1, self.components)
        strides = np.cumprod((1,) + shape[-2:0:-1])[::-1]
        self.strides = strides
        offsets = np.zeros((4,) * len(self.axes), dtype=np.intp)
        for dimension, stride in enumerate(strides):
            shape_one = [1] * len(self.axes)
            shape_one[dimension] = 4
            offsets = offsets + (np.arange(4) * stride).reshape(shape_one)
        self.offsets = offsets.reshape(-1)
        self.low = np.array([axis.start for axis in self.axes])
        self.high = np.array([axis.stop for axis in self.axes])

    @classmethod
    def fit(cls, axes, values: np.ndarray) -> "Spline":
        return cls(axes, spline_coefficients(values))

    def outside(self, points: np.ndarray) -> np.ndarray:
        tolerance = 1e-9
        return np.any((points < self.low - tolerance) | (points > self.high + tolerance), axis=1)

    def evaluate(self, points: np.ndarray) -> np.ndarray:
        """Values and first derivatives, shaped (P, 1 + dimensions, components)."""
        points = np.asarray(points, dtype=float)
        count, dimensions = points.shape
        inside = np.clip(points, self.low, self.high)
        base = np.zeros(count, dtype=np.intp)
        weights, slopes = [], []
        for dimension, axis in enumerate(self.axes):
            position = (inside[:, dimension] - axis.start) / axis.step
            cell = np.clip(np.floor(position).astype(np.intp), 0, axis.count - 2)
            value, slope = _basis(position - cell, axis.step)
            weights.append(value)
            slopes.append(slope)
            base += cell * self.strides[dimension]
        block = self.flat[base[:, None] + self.offsets]                  # (P, 4^d, C)

        rows = []
        for derivative in range(dimensions + 1):
            product = np.ones((count, 1))
            for dimension in range(dimensions):
                factor = slopes[dimension] if derivative == dimension + 1 else weights[dimension]
                product = (product[:, :, None] * factor[:, None, :]).reshape(count, -1)
            rows.append(product)
        result = np.matmul(np.stack(rows, axis=1), block)              # (P, 1 + d, C)

        excess = points - inside
        if np.any(excess):
            result[:, 0, :] += np.einsum("pd,pdc->pc", excess, result[:, 1:, :])
        return result


# One sweep of one instance: the spline of its n-frame quantities over (Vgs, Vds, Vbs)

class Surface:
    """Channel and remaining body current and the charges over the grid, with the junction diodes apart.

    The junction currents grow by a decade every 60 mV of forward bias and cross zero where the
    channel current does not, so they are kept as splines of their own in Vbs and Vbd.
    """

    def __init__(self, spline: Spline, thermal_voltage: float, junction: Spline):
        self.spline = spline
        self.thermal_voltage = thermal_voltage
        self.junction = junction

    def mapped(self, points: np.ndarray) -> np.ndarray:
        """(Vgs, Vds, Vbs) to the spline's (Vgs, u, w)."""
        mapped = np.array(points, dtype=float)
        mapped[:, 1] = drain_position(mapped[:, 1])
        mapped[:, 2] = body_position(mapped[:, 2])
        return mapped

    def outside(self, points: np.ndarray) -> np.ndarray:
        return self.spline.outside(self.mapped(points))

    def terminal(self, points: np.ndarray):
        """Currents into and charges of (drain, gate, source, body) with derivatives, in the n frame."""
        mapped = self.mapped(points)
        parts = self.spline.evaluate(mapped)
        parts[:, 2, :] /= drain_slope(mapped[:, 1])[:, None]
        parts[:, 3, :] *= body_slope(points[:, 2])[:, None]
        count = len(points)
        vds = points[:, 1]
        decay = np.exp(-vds / self.thermal_voltage)
        shape = 1.0 - decay
        shape_slope = decay / self.thermal_voltage

        transformed = parts[:, 0, 0]
        sinh, cosh = np.sinh(transformed), np.cosh(transformed)
        drain = parts[:, 0, 1] + shape * I0 * sinh
        drain_grad = parts[:, 1:, 1] + (shape * I0 * cosh)[:, None] * parts[:, 1:, 0]
        drain_grad[:, 1] += shape_slope * I0 * sinh
        body = I0 * np.sinh(parts[:, 0, 2])
        body_grad = (I0 * np.cosh(parts[:, 0, 2]))[:, None] * parts[:, 1:, 2]

        # junction diodes, body to source and body to drain, at the internal biases
        vbs = points[:, 2] + parts[:, 0, 6]
        vbd = points[:, 2] - vds + parts[:, 0, 7]
        vbs_grad = parts[:, 1:, 6].copy()
        vbs_grad[:, 2] += 1.0
        vbd_grad = parts[:, 1:, 7].copy()
        vbd_grad[:, 1] -= 1.0
        vbd_grad[:, 2] += 1.0
        source_part = self.junction.evaluate(vbs[:, None])
        drain_part = self.junction.evaluate(vbd[:, None])
        ibs = I0 * np.sinh(source_part[:, 0, 0])
        ibs_grad = (I0 * np.cosh(source_part[:, 0, 0]) * source_part[:, 1, 0])[:, None] * vbs_grad
        ibd = I0 * np.sinh(drain_part[:, 0, 1])
        ibd_grad = (I0 * np.cosh(drain_part[:, 0, 1]) * drain_part[:, 1, 1])[:, None] * vbd_grad
        drain = drain - ibd
        drain_grad = drain_grad - ibd_grad
        body = body + ibs + ibd
        body_grad = body_grad + ibs_grad + ibd_grad
        qg, qd, qb = parts[:, 0, 3], parts[:, 0, 4], parts[:, 0, 5]
        qg_grad, qd_grad, qb_grad = parts[:, 1:, 3], parts[:, 1:, 4], parts[:, 1:, 5]

        current = np.zeros((count, 4))
        current[:, 0] = drain
        current[:, 2] = -(drain + body)
        current[:, 3] = body
        charge = np.stack([qd, qg, -(qg + qd + qb), qb], axis=1)
        di = np.zeros((count, 4, 4))
        di[:, 0] = _terminal_grad(drain_grad)
        di[:, 3] = _terminal_grad(body_grad)
        di[:, 2] = -(di[:, 0] + di[:, 3])
        dq = np.empty((count, 4, 4))
        dq[:, 0] = _terminal_grad(qd_grad)
        dq[:, 1] = _terminal_grad(qg_grad)
        dq[:, 3] = _terminal_grad(qb_grad)
        dq[:, 2] = -(dq[:, 0] + dq[:, 1] + dq[:, 3])
        return current, charge, di, dq


def _terminal_grad(grad: np.ndarray) -> np.ndarray:
    """(d/dVgs, d/dVds, d/dVbs) -> d/d(Vd, Vg, Vs, Vb)."""
    return np.stack([grad[:, 1], grad[:, 0], -grad.sum(axis=1), grad[:, 2]], axis=1)


SWAP = np.array([2, 1, 0, 3])


class DeviceTable:
    """Lookup of one instance at one process and temperature. Negative Vds swaps drain and source."""

    def __init__(self, instance: Instance, process: str, temp: float, forward: Surface, reverse: Surface):
        self.instance = instance
        self.process = process
        self.temp = temp
        self.forward = forward
        self.reverse = reverse
        self.polarity = instance.polarity

    def _frame(self, vd, vg, vs, vb):
        arrays = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (vd, vg, vs, vb)))
        shape = arrays[0].shape
        d, g, s, b = (self.polarity * x.reshape(-1) for x in arrays)
        # BSIM4's charges jump at Vds = 0, and at an exact tie ngspice goes either way by the rounding
        # of its internal nodes. No rule follows it there. We take an nfet as forward and a pfet as
        # reversed in the n frame.
        reverse = d < s if self.polarity > 0 else d <= s
        high = np.where(reverse, s, d)
        low = np.where(reverse, d, s)
        points = np.stack([g - low, high - low, b - low], axis=1)
        return shape, reverse, points

    def _outside(self, reverse, points):
        outside = np.zeros(len(points), dtype=bool)
        for surface, mask in ((self.forward, ~reverse), (self.reverse, reverse)):
            outside[mask] = surface.outside(points[mask])
        return outside

    def terminal(self, vd, vg, vs, vb, clamp=True):
        shape, reverse, points = self._frame(vd, vg, vs, vb)
        outside = self._outside(reverse, points)
        if not clamp and np.any(outside):
            raise self._range_error(vd, vg, vs, vb, outside)
        count = len(points)
        current, charge = np.empty((count, 4)), np.empty((count, 4))
        di, dq = np.empty((count, 4, 4)), np.empty((count, 4, 4))
        if self.forward is self.reverse:
            groups = [(self.forward, np.arange(count))]
        else:
            groups = [(self.forward, np.nonzero(~reverse)[0]), (self.reverse, np.nonzero(reverse)[0])]
        for surface, rows in groups:
            if rows.size:
                current[rows], charge[rows], di[rows], dq[rows] = surface.terminal(points[rows])
        flip = np.nonzero(reverse)[0]
        if flip.size:
            current[flip] = current[flip][:, SWAP]
            charge[flip] = charge[flip][:, SWAP]
            di[flip] = di[flip][:, SWAP][:, :, SWAP]
            dq[flip] = dq[flip][:, SWAP][:, :, SWAP]
        current *= self.polarity
        charge *= self.polarity
        return (current.reshape(shape + (4,)), charge.reshape(shape + (4,)), di.reshape(shape + (4, 4)),
                dq.reshape(shape + (4, 4)), outside.reshape(shape))

    def check(self, vd, vg, vs, vb):
        shape, reverse, points = self._frame(vd, vg, vs, vb)
        outside = self._outside(reverse, points)
        if np.any(outside):
            raise self._range_error(vd, vg, vs, vb, outside)

    def _range_error(self, vd, vg, vs, vb, outside) -> TableError:
        arrays = np.broadcast_arrays(*(np.asarray(x, dtype=float) for x in (vd, vg, vs, vb)))
        first = int(np.flatnonzero(outside)[0])
        d, g, s, b = (float(x.reshape(-1)[first]) for x in arrays)
        spline = self.forward.spline
        return TableError(
            f"{self.instance.describe()} at {self.process} {self.temp:g} C: bias outside the table "
            f"(Vd = {d:.4f} V, Vg = {g:.4f} V, Vs = {s:.4f} V, Vb = {b:.4f} V; the table covers "
            f"|Vgs| <= {spline.high[0]:.2f} V, |Vds| <= {float(drain_volts(spline.high[1])):.2f} V and "
            f"Vbs from {float(body_volts(spline.low[2])):.2f} to {float(body_volts(spline.high[2])):.2f} V "
            f"in the n frame)")


# Cache

def cache_folder(build: Path) -> Path:
    """The table cache: the folder that KITRAP_TABLES names, else build/tables."""
    named = os.environ.get("KITRAP_TABLES")
    if named is None:
        return Path(build) / "tables"
    folder = Path(named)
    where = f"KITRAP_TABLES={named!r}"
    if not folder.is_absolute():
        raise TableError(f"{where} is not an absolute path")
    if not folder.exists():
        raise TableError(f"{where} does not exist")
    if not folder.is_dir():
        raise TableError(f"{where} is not a folder")
    try:
        _write_probe(folder)
    except OSError as error:
        raise TableError(f"{where} is a folder that this process cannot write ({error.strerror})") from None
    return folder


def _write_probe(folder: Path):
    # a small file made and removed, since os.access answers yes to root whatever the folder's mode
    handle, name = tempfile.mkstemp(prefix=".probe-", dir=folder)
    os.close(handle)
    os.unlink(name)


@contextmanager
def table_locks(paths):
    """Hold an exclusive lock on KEY.lock beside each table KEY.npz, taken in sorted order.

    Every process takes its locks in the same order, so two that want overlapping sets cannot
    deadlock. A lock dies with its process, so a sweep that crashed leaves nothing to clear.
    """
    with ExitStack() as stack:
        for path in sorted({Path(path) for path in paths}):
            lock = path.with_suffix(".lock")
            try:
                lock.parent.mkdir(parents=True, exist_ok=True)
                handle = os.open(lock, os.O_RDWR | os.O_CREAT, 0o666)
            except OSError as error:
                raise TableError(f"cannot open the table lock {lock}: {error.strerror}") from None
            stack.callback(os.close, handle)
            fcntl.flock(handle, fcntl.LOCK_EX)
        yield


def model_digest(models: Path, process: str) -> str:
    """Hash of every model file that the process section reads, contents included, and of the kit's
    start-up file that the runs get."""
    from . import kit

    digest = hashlib.sha256()
    seen = set()

    def add_file(path: Path, section: str | None):
        key = (path, section)
        if key in seen:
            return
        seen.add(key)
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise TableError(f"model file {path} for process {process}: {error.strerror}") from None
        digest.update(f"{path.name}:{section}\n".encode())
        digest.update(text.encode())
        lines = _section_text(text, section, path) if section else text.splitlines()
        for line in lines:
            words = line.split()
            if len(words) < 2:
                continue
            keyword = words[0].lower()
            target = path.parent / words[1].strip("\"'")
            if keyword in (".include", ".inc"):
                add_file(target, None)
            elif keyword == ".lib" and len(words) >= 3:
                add_file(target, words[2].lower())

    add_file(Path(models), process.lower())

    # the start-up file sets the compatibility mode that the models are read in
    digest.update(b"spinit\n" + kit.spinit_path().read_bytes())
    return digest.hexdigest()


def _section_text(text: str, section: str, path: Path) -> list[str]:
    lines, inside, found = [], False, False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            inside = words[1].lower() == section
            found = found or inside
        elif keyword == ".endl":
            inside = False
        elif inside:
            lines.append(line)
    if not found:
        raise TableError(f"process {section!r} is not a section of {path}")
    return lines


def sweep_digest() -> str:
    """Hash of the sweep deck, whose options (gmin among them) change every table."""
    try:
        return hashlib.sha256(DECK.read_bytes()).hexdigest()
    except OSError as error:
        raise TableError(f"sweep deck {DECK}: {error.strerror}") from None


def cache_key(instance: Instance, process: str, temp: float, vdd_max: float, spacing, digest: str) -> str:
    fields = {"instance": asdict(instance), "process": process.lower(), "temp": float(temp),
              "vdd_max": float(vdd_max), "spacing": [float(x) for x in spacing], "models": digest,
              "format": FORMAT, "i0": I0, "near": NEAR,
              "reach": [GATE_REACH, DRAIN_REACH, BODY_FORWARD], "body_map": [BODY_RATIO, BODY_LENGTH],
              "sweep": sweep_digest()}
    return hashlib.sha256(json.dumps(fields, sort_keys=True).encode()).hexdigest()[:24]


def save_surface(path: Path, surface: Surface, meta: dict):
    path.parent.mkdir(parents=True, exist_ok=True)
    spline = surface.spline
    axes = np.array([[axis.start, axis.step, axis.count] for axis in spline.axes])
    temporary = path.with_name(f".{path.stem}.{os.getpid()}.tmp.npz")
    junction = surface.junction
    junction_axis = np.array([[axis.start, axis.step, axis.count] for axis in junction.axes])
    np.savez(temporary, coefficients=spline.coefficients, axes=axes,
             junction_coefficients=junction.coefficients, junction_axis=junction_axis,
             thermal_voltage=np.array(surface.thermal_voltage), meta=np.array(json.dumps(meta)))
    os.replace(temporary, path)


def load_surface(path: Path, meta: dict) -> Surface:
    try:
        with np.load(path, allow_pickle=False) as data:
            stored = json.loads(str(data["meta"]))
            axes = [Axis(float(start), float(step), int(count)) for start, step, count in data["axes"]]
            coefficients = np.array(data["coefficients"], dtype=float)
            thermal_voltage = float(data["thermal_voltage"])
            junction_axes = [Axis(float(start), float(step), int(count))
                             for start, step, count in data["junction_axis"]]
            junction = np.array(data["junction_coefficients"], dtype=float)
    except Exception as error:
        raise TableError(f"cached table {path} is unreadable ({type(error).__name__}: {error}); "
                         f"delete it to sweep again") from None
    if stored != meta:
        raise TableError(f"cached table {path} belongs to another sweep; delete it to sweep again")
    if len(axes) != 3 or coefficients.ndim != 4 or coefficients.shape[-1] != len(COMPONENTS):
        raise TableError(f"cached table {path} has the wrong shape {coefficients.shape}")
    if len(junction_axes) != 1 or junction.shape != (junction_axes[0].count + 2, len(JUNCTIONS)):
        raise TableError(f"cached table {path} has junction coefficients of the wrong shape {junction.shape}")
    if not (np.all(np.isfinite(coefficients)) and np.all(np.isfinite(junction))):
        raise TableError(f"cached table {path} holds values that are not finite")
    return Surface(Spline(axes, coefficients), thermal_voltage, Spline(junction_axes, junction))


# Sweep

@dataclass
class _Job:
    instance: Instance
    path: Path
    meta: dict


def build_tables(instances, process, temp, vdd_max=1.98, cache=Path("build/tables"), workers=None,
                 spacing=SPACING, models=None) -> dict:
    """Tables of every instance at one process and temperature, swept where the cache has none."""
    from . import kit

    instances = sorted(set(instances), key=lambda item: astuple_key(item))
    for instance in instances:
        instance.polarity
    cache = Path(cache)
    models = Path(models) if models is not None else kit.write_fet_library(process, cache / "models")
    digest = model_digest(models, process)

    needed = {}
    for instance in instances:
        for member in {instance, instance.swapped()}:
            meta = {"instance": asdict(member), "process": process.lower(), "temp": float(temp),
                    "vdd_max": float(vdd_max), "spacing": [float(x) for x in spacing], "models": digest,
                    "format": FORMAT}
            key = cache_key(member, process, temp, vdd_max, spacing, digest)
            needed[member] = _Job(member, cache / f"{key}.npz", meta)

    # Another process may be sweeping some of the same tables. We wait for its locks and then
    # sweep only what is still missing.
    missing = [job for job in needed.values() if not job.path.is_file()]
    if missing:
        with table_locks(job.path for job in missing):
            missing = [job for job in missing if not job.path.is_file()]
            if missing:
                _sweep_all(missing, models, process, temp, vdd_max, spacing, cache, workers)

    surfaces = {member: load_surface(job.path, job.meta) for member, job in needed.items()}
    tables = {}
    for instance in instances:
        forward = surfaces[instance]
        reverse = forward if instance.symmetric else surfaces[instance.swapped()]
        tables[instance] = DeviceTable(instance, process.lower(), float(temp), forward, reverse)
    return tables


def astuple_key(instance: Instance) -> tuple:
    return (instance.model, instance.w, instance.l, instance.nf, instance.ad, instance.as_, instance.pd,
            instance.ps)


def _sweep_all(jobs, models, process, temp, vdd_max, spacing, cache, workers):
    from .ngspice import default_workers

    # One device a deck. ngspice converges each DC point on the whole circuit, so currents far below its
    # abstol came out of a grouped sweep as they pleased the other devices of the deck: kit nand3_1's
    # A&B&!C leakage at ff, -40 C was 1.0e-4 nW or 0.042 nW depending on the worker count. A table must
    # follow from its key alone, since the cache is shared by name.
    workers = max(1, min(workers or default_workers(), len(jobs)))

    def work(item):
        number, job = item
        # a folder of this process alone, as two jobs may sweep into one cache at once
        folder = cache / f"run-{os.getpid()}-{number}"
        surfaces = sweep([job.instance], process, temp, vdd_max, spacing, folder, models)
        save_surface(job.path, surfaces[job.instance], job.meta)
        shutil.rmtree(folder, ignore_errors=True)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        for _ in pool.map(work, enumerate(jobs)):
            pass


def sweep_deck(instances, process, temp, vdd_max, spacing, models) -> str:
    gate_axis, drain_axis, body_axis = grid_axes(vdd_max, spacing)
    devices, saved = [], ["v(d)", "v(g)", "v(b)"]
    grid_vectors, gate_vectors, body_vectors = ["v(d)", "v(g)", "v(b)"], ["v(g)"], ["v(b)"]
    for number, instance in enumerate(instances):
        nodes = ("d", "g", "b") if instance.polarity > 0 else ("dneg", "gneg", "bneg")
        devices += [f"vd{number} {nodes[0]} d{number} 0",
                    f"vg{number} {nodes[1]} g{number} 0",
                    f"vb{number} {nodes[2]} b{number} 0",
                    f"xm{number} d{number} g{number} 0 b{number} {instance.model} w={instance.w!r} "
                    f"l={instance.l!r} nf={instance.nf} ad={instance.ad!r} as={instance.as_!r} "
                    f"pd={instance.pd!r} ps={instance.ps!r}"]
        prefix = _prefix(number, instance)
        currents = [f"i(vd{number})", f"i(vg{number})", f"i(vb{number})"]
        asked = [f"{prefix}[{name}]" for name in ("qg", "qd", "qs", "qb", "vgs", "vds", "vbs")]
        gate = [f"{prefix}[{name}]" for name in ("cgso", "cgdo", "cgbo")]
        body = [f"{prefix}[{name}]" for name in ("capbs", "capbd", "ibs", "ibd", "vbs", "vds")]
        saved += currents + asked + gate + body
        grid_vectors += currents + asked
        gate_vectors += gate
        body_vectors += body

    drain_stop = float(drain_volts(drain_axis.stop))
    body_biases = body_volts(body_axis.points)
    gate_low = gate_axis.start - drain_stop - EDGE_MARGIN
    gate_sweep = Axis.spanning(gate_low, gate_axis.stop + EDGE_MARGIN, EDGE_STEP)
    body_low = float(body_biases[0]) - drain_stop - EDGE_MARGIN
    body_sweep = Axis.spanning(body_low, float(body_biases[-1]) + EDGE_MARGIN, EDGE_STEP)
    near_start = float(drain_position(NEAR))
    near = Axis(near_start, float(drain_position(2 * NEAR)) - near_start, 2)
    template = string.Template(DECK.read_text())
    return template.substitute(
        models=str(models), process=process.lower(), temp=f"{float(temp):g}",
        devices="\n".join(devices), saved=" ".join(saved),
        gate_sweep=gate_sweep.sweep(), gate_vectors=" ".join(gate_vectors),
        body_sweep=body_sweep.sweep(), body_vectors=" ".join(body_vectors),
        body_values=" ".join(f"{value!r}" for value in body_biases.tolist()),
        grid_gate=gate_axis.sweep(), grid_drain=drain_axis.sweep(), near_drain=near.sweep(),
        grid_vectors=" ".join(grid_vectors), drain_map=f"{SCALE!r}*(exp(v(u)/{SCALE!r})-1)")


def _prefix(number: int, instance: Instance) -> str:
    return f"@m.xm{number}.m{instance.model.lower()}"


def sweep(instances, process, temp, vdd_max, spacing, folder: Path, models: Path) -> dict:
    """Run one deck for a group of instances and turn its output into one surface each."""
    from .ngspice import run_script

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("gate.raw", "body.raw", "grid.raw", "near.raw"):
        (folder / name).unlink(missing_ok=True)
    where = f"{process} {float(temp):g} C"
    deck = sweep_deck(instances, process, temp, vdd_max, spacing, models)
    try:
        run_script(deck, folder, "table_sweep")
    except KitrapError as error:
        names = ", ".join(instance.describe() for instance in instances)
        raise TableError(f"sweep of {names} at {where} failed: {error}") from None
    plots = {name: read_raw(folder / f"{name}.raw") for name in ("gate", "body", "grid", "near")}
    return {instance: assemble(instance, number, plots, process, temp, vdd_max, spacing)
            for number, instance in enumerate(instances)}


# Raw files

def read_raw(path: Path) -> list[dict]:
    """Plots of an ngspice binary raw file, appended one after another, as name -> values."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise TableError(f"ngspice output {path}: {error.strerror}") from None
    plots, position = [], 0
    while position < len(data):
        marker = data.find(b"Binary:\n", position)
        if marker < 0:
            if data[position:].strip():
                raise TableError(f"ngspice output {path}: text after the last plot")
            break
        header = data[position:marker].decode(errors="replace").splitlines()
        variables, points, names, complex_values = None, None, [], False
        reading = False
        for line in header:
            if line.startswith("No. Variables:"):
                variables = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                points = int(line.split(":")[1])
            elif line.startswith("Flags:"):
                complex_values = "complex" in line
            elif line.startswith("Variables:"):
                reading = True
            elif reading and line.strip():
                names.append(_vector_name(line.split()[1]))
        if variables is None or points is None or len(names) != variables or complex_values:
            raise TableError(f"ngspice output {path}: plot header does not parse")
        start = marker + len(b"Binary:\n")
        size = variables * points * 8
        if start + size > len(data):
            raise TableError(f"ngspice output {path}: plot is cut short")
        values = np.frombuffer(data[start:start + size], dtype="<f8").reshape(points, variables)
        plots.append({name: values[:, column].copy() for column, name in enumerate(names)})
        position = start + size
    if not plots:
        raise TableError(f"ngspice output {path} holds no plot")
    return plots


def _vector_name(name: str) -> str:
    name = name.lower()
    if (name.startswith("v(@") or name.startswith("i(@")) and name.endswith(")"):
        return name[2:-1]
    return name


def _vector(plot: dict, name: str, where: str) -> np.ndarray:
    if name not in plot:
        raise TableError(f"{where}: vector {name} missing from the sweep output")
    values = plot[name]
    if not np.all(np.isfinite(values)):
        raise TableError(f"{where}: vector {name} holds values that are not finite")
    return values


# Assembly

def assemble(instance: Instance, number: int, plots: dict, process, temp, vdd_max, spacing) -> Surface:
    where = f"{instance.describe()} at {process} {float(temp):g} C"
    gate_axis, drain_axis, body_axis = axes = grid_axes(vdd_max, spacing)
    polarity = instance.polarity
    prefix = _prefix(number, instance)
    thermal_voltage = BOLTZMANN * (float(temp) + 273.15)

    def stacked(kind, name):
        found = plots[kind]
        if len(found) != body_axis.count:
            raise TableError(f"{where}: {len(found)} {kind} sweeps in the output, expected {body_axis.count}")
        return np.stack([_vector(plot, name, where) for plot in found])

    def grid_vector(name, kind="grid", drains=drain_axis.count):
        values = stacked(kind, name)
        if values.shape[1] != drains * gate_axis.count:
            raise TableError(f"{where}: {kind} sweep has {values.shape[1]} points, "
                             f"expected {drains * gate_axis.count}")
        return values.reshape(body_axis.count, drains, gate_axis.count).transpose(2, 1, 0)

    _check_bias(grid_vector("v(g)"), gate_axis.points[:, None, None], "Vg", where)
    drain_biases = drain_volts(drain_axis.points)
    _check_bias(grid_vector("v(d)"), drain_biases[None, :, None], "Vd", where)
    body_biases = body_volts(body_axis.points)[None, None, :]
    _check_bias(grid_vector("v(b)"), body_biases, "Vb", where)

    drain = polarity * grid_vector(f"i(vd{number})")
    gate = polarity * grid_vector(f"i(vg{number})")
    body = polarity * grid_vector(f"i(vb{number})")

    if np.max(np.abs(gate)) > GATE_CURRENT_LIMIT:
        raise TableError(f"{where}: gate current of {np.max(np.abs(gate)):.3g} A, but the table holds none")
    charges = {name: grid_vector(f"{prefix}[{name}]") for name in ("qg", "qd", "qs", "qb")}
    total = sum(charges.values())
    scale = max(np.max(np.abs(charges["qg"])), 1e-18)
    if np.max(np.abs(total)) > 1e-6 * scale:
        raise TableError(f"{where}: intrinsic charges do not sum to zero (worst {np.max(np.abs(total)):.3g} C)")
    internal = {name: grid_vector(f"{prefix}[{name}]") for name in ("vgs", "vds", "vbs")}
    _check_internal(internal, axes, where)

    # The diodes leave the drain and enter the body, and what stays is the channel and the substrate
    # current. BSIM4 biases the diodes at the internal source and drain, behind the series resistance,
    # so the grid keeps that drop, which is smooth, and the diodes are looked up at the terminal bias
    # plus the drop.
    junction = _junction_currents(plots["body"], prefix, where)
    source_drop = internal["vbs"] - body_biases
    drain_drop = (internal["vbs"] - internal["vds"]) - (body_biases - drain_biases[None, :, None])
    ibs = _diode(junction, internal["vbs"], 0)
    ibd = _diode(junction, internal["vbs"] - internal["vds"], 1)
    drain = drain + ibd
    body = body - ibs - ibd

    # drain current, divided by its subthreshold dependence on Vds
    near_internal = {name: grid_vector(f"{prefix}[{name}]", "near", 2) for name in ("vds", "vbs")}
    near_drain = (polarity * grid_vector(f"i(vd{number})", "near", 2)
                  + _diode(junction, near_internal["vbs"] - near_internal["vds"], 1))
    _check_bias(grid_vector("v(d)", "near", 2), np.array([NEAR, 2 * NEAR])[None, :, None], "Vd", where)
    at_zero = drain[:, :1, :]
    vds = drain_biases[None, :, None]
    shaped = np.empty_like(drain)
    shaped[:, 1:, :] = (drain[:, 1:, :] - at_zero) / (1.0 - np.exp(-vds[:, 1:, :] / thermal_voltage))
    near_shape = 1.0 - np.exp(-np.array([NEAR, 2 * NEAR]) / thermal_voltage)
    near_shaped = (near_drain - at_zero) / near_shape[None, :, None]
    shaped[:, 0, :] = 2.0 * near_shaped[:, 0, :] - near_shaped[:, 1, :]

    # overlap and junction charges, integrated along their one-dimensional sweeps
    overlap_source, overlap_drain, gate_body = _overlap(plots["gate"], prefix, where)
    junction_source, junction_drain = _junction(plots["body"], prefix, where)
    vgs, vds_internal, vbs = internal["vgs"], internal["vds"], internal["vbs"]
    vgd, vbd, vgb = vgs - vds_internal, vbs - vds_internal, vgs - vbs
    qgs_overlap, qgd_overlap = overlap_source(vgs), overlap_drain(vgd)
    qbs_junction, qbd_junction = junction_source(vbs), junction_drain(vbd)
    qg = charges["qg"] + qgs_overlap + qgd_overlap + gate_body * vgb
    qd = charges["qd"] - qgd_overlap - qbd_junction
    qb = charges["qb"] - gate_body * vgb + qbs_junction + qbd_junction

    values = np.stack([np.arcsinh(shaped / I0), np.broadcast_to(at_zero, drain.shape),
                       np.arcsinh(body / I0), qg, qd, qb, source_drop, drain_drop], axis=-1)
    if not np.all(np.isfinite(values)):
        raise TableError(f"{where}: the swept table holds values that are not finite")
    return Surface(Spline.fit(axes, values), thermal_voltage, junction)


def _check_bias(measured, expected, label, where):
    error = np.max(np.abs(measured - expected))
    if error > 1e-6:
        raise TableError(f"{where}: swept {label} is off the grid by {error:.3g} V")


def _check_internal(internal, axes, where):
    """The device's own biases must follow the sweep in the n frame, within the drop on its resistors."""
    gate_axis, drain_axis, body_axis = axes
    expected = {"vgs": gate_axis.points[:, None, None], "vds": drain_volts(drain_axis.points)[None, :, None],
                "vbs": body_volts(body_axis.points)[None, None, :]}
    for name, values in internal.items():
        error = np.max(np.abs(values - expected[name]))
        if error > 0.5:
            raise TableError(f"{where}: the device reports {name} {error:.3g} V away from the sweep")


def _integral(bias: np.ndarray, capacitance: np.ndarray, label: str, where: str):
    from scipy.interpolate import CubicSpline

    order = np.argsort(bias)
    bias, capacitance = bias[order], capacitance[order]
    if len(bias) < 4 or np.any(np.diff(bias) <= 0):
        raise TableError(f"{where}: {label} sweep has too few or repeated points")
    antiderivative = CubicSpline(bias, capacitance).antiderivative()
    origin = float(antiderivative(0.0))
    low, high = bias[0], bias[-1]

    def charge(values):
        if np.min(values) < low or np.max(values) > high:
            raise TableError(f"{where}: {label} bias {np.min(values):.3f} .. {np.max(values):.3f} V "
                             f"leaves its sweep ({low:.3f} .. {high:.3f} V)")
        return antiderivative(values) - origin

    return charge


def _one_plot(plots, what, where) -> dict:
    if len(plots) != 1:
        raise TableError(f"{where}: expected one {what} sweep, found {len(plots)}")
    return plots[0]


def _overlap(plots, prefix, where):
    plot = _one_plot(plots, "overlap", where)
    bias = _vector(plot, "v(g)", where)
    source = _integral(bias, _vector(plot, f"{prefix}[cgso]", where), "gate-source overlap", where)
    drain = _integral(bias, _vector(plot, f"{prefix}[cgdo]", where), "gate-drain overlap", where)
    gate_body = _vector(plot, f"{prefix}[cgbo]", where)
    if np.ptp(gate_body) > 1e-9 * max(np.max(np.abs(gate_body)), 1e-30):
        raise TableError(f"{where}: gate-body overlap capacitance varies with bias")
    return source, drain, float(gate_body[0])


def _junction(plots, prefix, where):
    plot = _one_plot(plots, "junction", where)
    bias = _vector(plot, "v(b)", where)
    source = _integral(bias, _vector(plot, f"{prefix}[capbs]", where), "source junction", where)
    drain = _integral(bias, _vector(plot, f"{prefix}[capbd]", where), "drain junction", where)
    return source, drain


def _diode(junction: Spline, bias: np.ndarray, column: int) -> np.ndarray:
    values = junction.evaluate(np.asarray(bias, dtype=float).reshape(-1, 1))[:, 0, column]
    return (I0 * np.sinh(values)).reshape(np.shape(bias))


def _junction_currents(plots, prefix, where) -> Spline:
    """Diode currents against their internal bias, from the body sweep at Vds = Vgs = 0.

    In forward bias the diode current drops a little over the series resistance, so each diode is
    taken against the internal bias that BSIM4 reports and set back on the sweep's even steps.
    """
    from scipy.interpolate import CubicSpline

    plot = _one_plot(plots, "junction", where)
    bias = _vector(plot, "v(b)", where)
    steps = np.diff(bias)
    axis = Axis(float(bias[0]), float(np.mean(steps)), len(bias))
    if np.max(np.abs(bias - axis.points)) > 1e-6:
        raise TableError(f"{where}: body sweep is not evenly spaced")
    source_bias = _vector(plot, f"{prefix}[vbs]", where)
    internal = {"ibs": source_bias, "ibd": source_bias - _vector(plot, f"{prefix}[vds]", where)}
    columns = []
    for name in JUNCTIONS:
        if np.any(np.diff(internal[name]) <= 0):
            raise TableError(f"{where}: internal bias of {name} does not rise along the body sweep")
        transformed = np.arcsinh(_vector(plot, f"{prefix}[{name}]", where) / I0)
        columns.append(CubicSpline(internal[name], transformed)(axis.points))
    return Spline.fit((axis,), np.stack(columns, axis=-1))
