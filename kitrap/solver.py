"""Batched nodal transient solver over device tables, with sparse solves and compiled stamping."""

from dataclasses import dataclass

import numpy as np

from .tables import GMIN
from .compiled import numba
from .errors import SolverError
from .sparse import GROWTH_LIMIT, PIVOT_RATIO, Pattern, _factor_solve
from .spice.measure import evaluate as evaluate_measures
from .spice.sources import Dc, Pwl
from .kernels import _evaluate_into
from .tables import Instance

VNTOL = 1e-6
RELTOL = 1e-3
NEWTON_LIMIT = 60
OPERATING_LIMIT = 100
STEP_FLOOR = 1e-15
VOLTAGE_LIMIT = 0.4
LTE_VOLTS = 1.5e-3
FIRST_STEP_SHARE = 1e-3
HOLD_WEIGHT = 1e3
POLISH = 1e-6
POLISH_LIMIT = 4

# A mode of the linearised circuit at the start that grows faster than this (an e-fold in 100 ns, longer
# than any run of ours) marks the start as unstable. An idle 6T cell at its metastable point grows at
# about 1e10 a second, and rounding leaves the modes of gmin-only nodes near zero.
STABLE_RATE = 1e7

# gmin stepping as SPICE does it: a shunt on every unknown from 1 mS down to GMIN, divided by a factor
# that grows while steps converge quickly and shrinks on a failure
GMIN_START = 1e-3
GMIN_FACTOR = 10.0
GMIN_STEPS = 200

# source stepping: the sources raised from zero by a step that grows after easy solves
SOURCE_FIRST_STEP = 1e-3
SOURCE_LEAST_STEP = 1e-7
SOURCE_STEPS = 1000


@dataclass
class Options:
    lte_volts: float = LTE_VOLTS
    newton_limit: int = NEWTON_LIMIT
    operating_limit: int = OPERATING_LIMIT
    max_steps: int = 200000


@dataclass
class Waveforms:
    time: np.ndarray                     # (T,)
    voltages: np.ndarray                 # (T, B, N)
    currents: np.ndarray                 # (T, B, M) voltage-source branch currents
    nodes: list[str]
    sources: list[str]
    newton_iterations: int = 0
    steps: int = 0
    evaluations: int = 0
    lookups: int = 0

    def probe(self, expr: str) -> np.ndarray:
        text = expr.strip().lower().replace(" ", "")
        if text.startswith("v(") and text.endswith(")"):
            names = text[2:-1].split(",")
            wave = self._node(names[0])
            if len(names) == 2:
                wave = wave - self._node(names[1])
            return wave
        if text.startswith("i(") and text.endswith(")"):
            name = text[2:-1]
            if name not in self.sources:
                raise SolverError(f"probe {expr}: no voltage source named {name}")
            return self.currents[:, :, self.sources.index(name)]
        raise SolverError(f"probe {expr}: only v(node), v(a,b) and i(vsource) are supported")

    def _node(self, name: str) -> np.ndarray:
        if name in ("0", "gnd"):
            return np.zeros(self.voltages.shape[:2])
        if name not in self.nodes:
            raise SolverError(f"probe v({name}): no such node")
        return self.voltages[:, :, self.nodes.index(name)]


def _instance(mos) -> Instance:
    return Instance(mos.model.lower(), float(mos.w), float(mos.l), int(mos.nf),
                    float(mos.ad), float(mos.as_), float(mos.pd), float(mos.ps))


def instances_of(circuits) -> set[Instance]:
    return {_instance(mos) for circuit in circuits for mos in circuit.mos}


def _is_ground(node: str) -> bool:
    return node in ("0", "gnd")


# Nodes that voltage sources hold

class Held:
    """Voltage sources as constraints. Every node is a free unknown (its root) plus a sum of source
    values; a node that a source ties to ground or to another node drops out of the unknowns, and the
    source's current comes from the currents of the nodes behind it."""

    def __init__(self, nodes: list[str], sources, name: str):
        count = len(nodes)
        index = {node: k for k, node in enumerate(nodes)}
        ground = count

        def slot(node):
            return ground if _is_ground(node) else index[node]

        links = [[] for _ in range(count + 1)]
        for k, source in enumerate(sources):
            plus, minus = slot(source.plus), slot(source.minus)
            if plus == minus:
                raise SolverError(f"{name}: voltage source {source.name} has both ends on one node")
            links[plus].append((k, minus, +1))
            links[minus].append((k, plus, -1))

        # spanning trees of the source graph, ground's first, so that held nodes hang from ground
        parent = np.full(count + 1, -1)
        edge = np.full(count + 1, -1)
        sign = np.zeros(count + 1)
        seen = np.zeros(count + 1, dtype=bool)
        used = np.zeros(len(sources), dtype=bool)
        order = []
        starts = [ground] + [slot(s.plus) for s in sources] + [slot(s.minus) for s in sources]
        for start in starts:
            if seen[start]:
                continue
            seen[start] = True
            stack = [start]
            while stack:
                node = stack.pop()
                order.append(node)
                for k, other, direction in links[node]:
                    if used[k]:
                        continue
                    used[k] = True
                    if seen[other]:
                        raise SolverError(f"{name}: voltage source {sources[k].name} closes a loop of "
                                          f"voltage sources")
                    seen[other] = True
                    parent[other], edge[other] = node, k
                    # the other end is this node's voltage plus or minus the source's value
                    sign[other] = -direction
                    stack.append(other)

        # root and offset of every node, walking down from the roots
        self.root_node = np.arange(count + 1)
        offsets = np.zeros((count + 1, len(sources)))
        for node in order:
            if parent[node] >= 0:
                self.root_node[node] = self.root_node[parent[node]]
                offsets[node] = offsets[parent[node]]
                offsets[node, edge[node]] += sign[node]
        self.offsets = offsets[:count]                                   # (N, S): v = root + offsets @ E

        free = [node for node in range(count) if self.root_node[node] == node]
        self.free_nodes = free
        self.unknown_of = np.full(count + 1, -1, dtype=np.int64)          # full node -> unknown, -1 on ground
        for unknown, node in enumerate(free):
            self.unknown_of[node] = unknown
        for node in range(count):
            self.unknown_of[node] = self.unknown_of[self.root_node[node]] if self.root_node[node] != ground \
                else -1
        self.unknown_of[ground] = -1

        # a source's current is the current that the nodes below it send into the rest of the circuit
        below = np.zeros((len(sources), count))
        for node in reversed(order):
            if node == ground:
                continue
            walk = node
            while parent[walk] >= 0:
                k = edge[walk]
                # current into the plus terminal: minus the current that leaves the lower side, when the
                # lower side is the plus end, and the current itself when it is the minus end
                lower_is_plus = slot(sources[k].plus) == walk
                below[k, node] += -1.0 if lower_is_plus else 1.0
                walk = parent[walk]
        self.current_map = below                                          # (S, N)


# Independent sources, evaluated for every member at once

class SourceValues:
    def __init__(self, circuits, kind: str):
        members = len(circuits)
        count = len(getattr(circuits[0], kind))
        self.count = count
        self.waves = [[getattr(c, kind)[k].wave for k in range(count)] for c in circuits]
        self.special = []
        width = 1
        for row in self.waves:
            for wave in row:
                if isinstance(wave, Pwl):
                    width = max(width, len(wave.times))
        self.times = np.zeros((members, count, width))
        self.levels = np.zeros((members, count, width))
        self.lengths = np.ones((members, count), dtype=np.int64)
        for member, row in enumerate(self.waves):
            for k, wave in enumerate(row):
                if isinstance(wave, Pwl):
                    size = len(wave.times)
                    self.times[member, k, :size] = wave.times
                    self.levels[member, k, :size] = wave.levels
                    self.lengths[member, k] = size
                elif isinstance(wave, Dc):
                    self.levels[member, k, 0] = wave.level
                else:
                    self.special.append((member, k, wave))

    def at(self, t: float) -> np.ndarray:
        values = np.empty(self.lengths.shape)
        _piecewise(self.times, self.levels, self.lengths, t, values)
        for member, k, wave in self.special:
            values[member, k] = float(wave.value(np.array([t]))[0])
        return values


@numba.njit(cache=True, nogil=True)
def _piecewise(times, levels, lengths, t, out):
    members, count = lengths.shape
    for member in range(members):
        for k in range(count):
            size = lengths[member, k]
            if size == 1 or t <= times[member, k, 0]:
                out[member, k] = levels[member, k, 0]
                continue
            if t >= times[member, k, size - 1]:
                out[member, k] = levels[member, k, size - 1]
                continue
            j = 1
            while times[member, k, j] < t:
                j += 1
            t0, t1 = times[member, k, j - 1], times[member, k, j]
            v0, v1 = levels[member, k, j - 1], levels[member, k, j]
            if t1 == t0:
                out[member, k] = v1
            else:
                out[member, k] = v0 + (v1 - v0) * (t - t0) / (t1 - t0)


# Device lookups

class _TableDevices:
    """Tables that only offer terminal(): the NumPy path, one call per table."""

    def __init__(self, tables):
        self.tables = tables

    def points(self, table_of_point, volts):
        count = len(table_of_point)
        current, charge = np.zeros((count, 4)), np.zeros((count, 4))
        di, dq = np.zeros((count, 4, 4)), np.zeros((count, 4, 4))
        outside = np.zeros(count, dtype=bool)
        for number, table in enumerate(self.tables):
            rows = np.nonzero(table_of_point == number)[0]
            if rows.size:
                part = volts[rows]
                found = table.terminal(part[:, 0], part[:, 1], part[:, 2], part[:, 3], clamp=True)
                current[rows], charge[rows], di[rows], dq[rows], outside[rows] = found
        return current, charge, di, dq, outside


# A device whose terminals moved less than this since its last lookup is not looked up again. Its
# currents and charges are carried from that lookup along their derivatives, which puts the error
# at the second order of the move (below 1e-5 of the current of a device in weak inversion). Most
# devices of a long chain or of a column's unselected rows sit still for most of a run.
BYPASS_VOLTS = 1e-4


class Devices:
    """The last lookup of every device of a batch, and the lookup itself, compiled where the tables allow."""

    def __init__(self, tables, table_of_device, terminals, members):
        from .tables import DeviceTable

        devices = len(table_of_device)
        self.table_of_device = table_of_device
        self.terminals = terminals
        self.compiled = bool(tables) and all(isinstance(table, DeviceTable) for table in tables)
        self.looked_at = np.full((members, devices, 4), np.nan)
        self.stored = (np.zeros((members, devices, 4)), np.zeros((members, devices, 4)),
                       np.zeros((members, devices, 4, 4)), np.zeros((members, devices, 4, 4)),
                       np.zeros((members, devices), dtype=bool))
        self.lookups = 0
        if self.compiled:
            from .kernels import CompiledTables
            self.tables = CompiledTables(tables)
            self.arguments = (table_of_device, self.tables.addresses, self.tables.surface_of_table,
                              self.tables.polarity, self.tables.axes, self.tables.thermal, self.tables.sizes,
                              self.tables.constants, self.looked_at) + self.stored
        else:
            self.tables = _TableDevices(tables)
            self.arguments = _no_lookup(members)[:8] + (self.looked_at,) + self.stored

    def update(self, volts):
        """Look up the devices that moved, outside the compiled Newton loop."""
        if self.compiled:
            found = _look_up(volts, self.terminals, self.arguments, BYPASS_VOLTS)
            if found < 0:
                raise SolverError("the compiled lookup refused the device voltages")
            self.lookups += found
            return
        stale = _stale(volts, self.terminals, self.looked_at, BYPASS_VOLTS)
        if stale.size:
            devices = self.table_of_device.size
            members, rows = stale // devices, stale % devices
            points = volts[members[:, None], self.terminals[rows]]
            found = self.tables.points(self.table_of_device[rows], points)
            self.lookups += stale.size
            _store(stale, points, found[0], found[1], found[2], found[3], found[4], self.looked_at, *self.stored)

    @property
    def outside(self):
        return self.stored[4]


def _no_lookup(members):
    """Arguments of the compiled lookup where there is nothing to look up."""
    return (np.zeros(0, dtype=np.int64), np.zeros((0, 2), dtype=np.int64), np.zeros((0, 2), dtype=np.int64),
            np.zeros(0), np.zeros((0, 4, 4)), np.zeros(0), np.zeros((0, 8), dtype=np.int64), np.zeros(5),
            np.zeros((members, 0, 4)), np.zeros((members, 0, 4)), np.zeros((members, 0, 4)),
            np.zeros((members, 0, 4, 4)), np.zeros((members, 0, 4, 4)), np.zeros((members, 0), dtype=bool))


@numba.njit(cache=True, nogil=True)
def _stale(volts, terminals, looked_at, limit):
    """Flat indices (member * devices + device) of the devices that moved past the limit."""
    members, devices = volts.shape[0], terminals.shape[0]
    picked = np.empty(members * devices, dtype=np.int64)
    count = 0
    for member in range(members):
        for d in range(devices):
            moved = False
            for i in range(4):
                # a NaN from a device never looked up also fails this test
                if not abs(volts[member, terminals[d, i]] - looked_at[member, d, i]) <= limit:
                    moved = True
            if moved:
                picked[count] = member * devices + d
                count += 1
    return picked[:count]


@numba.njit(cache=True, nogil=True)
def _store(stale, points, current, charge, di, dq, outside, looked_at, stored_current, stored_charge, stored_di,
           stored_dq, stored_outside):
    devices = looked_at.shape[1]
    for k in range(stale.size):
        member, d = stale[k] // devices, stale[k] % devices
        for i in range(4):
            looked_at[member, d, i] = points[k, i]
            stored_current[member, d, i] = current[k, i]
            stored_charge[member, d, i] = charge[k, i]
            for j in range(4):
                stored_di[member, d, i, j] = di[k, i, j]
                stored_dq[member, d, i, j] = dq[k, i, j]
        stored_outside[member, d] = outside[k]


@numba.njit(cache=True, nogil=True)
def _look_up(volts, terminals, lookup, limit):
    """Compiled lookup of the devices that moved; returns their count, or -1 when the lookup refused its
    input."""
    (table_of_device, addresses, surface_of_table, polarity, axes, thermal, sizes, constants, looked_at,
     stored_current, stored_charge, stored_di, stored_dq, stored_outside) = lookup
    devices = terminals.shape[0]
    stale = _stale(volts, terminals, looked_at, limit)
    count = stale.size
    if count == 0:
        return 0
    points = np.empty((1, count, 4))
    tables = np.empty(count, dtype=np.intp)
    for k in range(count):
        member, d = stale[k] // devices, stale[k] % devices
        tables[k] = table_of_device[d]
        for i in range(4):
            points[0, k, i] = volts[member, terminals[d, i]]
    current = np.empty((1, count, 4))
    charge = np.empty((1, count, 4))
    di = np.empty((1, count, 4, 4))
    dq = np.empty((1, count, 4, 4))
    outside = np.empty((1, count), dtype=np.bool_)
    status = _evaluate_into(tables, points, addresses, surface_of_table, polarity, axes, thermal, sizes, constants,
                            current, charge, di, dq, outside)
    if status != -1:
        return -1
    _store(stale, points[0], current[0], charge[0], di[0], dq[0], outside[0], looked_at, stored_current,
           stored_charge, stored_di, stored_dq, stored_outside)
    return count


class Batch:
    """Circuits of one topology that advance together on one time grid."""

    def __init__(self, circuits, tables, name="<deck>", options=None):
        if not circuits:
            raise SolverError(f"{name}: empty batch")
        self.name = name
        self.options = options or Options()
        self.circuits = circuits
        first = circuits[0]
        key = first.topology_key()
        for circuit in circuits[1:]:
            if circuit.topology_key() != key:
                raise SolverError(f"{name}: batch members differ in topology")
        self.nodes = list(first.nodes)
        self.node_index = {node: k for k, node in enumerate(self.nodes)}
        self.sources = [source.name.lower() for source in first.vsources]
        self.size = len(circuits)
        self.node_count = len(self.nodes)
        self.held = Held(self.nodes, first.vsources, name)
        self.unknowns = len(self.held.free_nodes)
        self.unknown_names = [self.nodes[node] for node in self.held.free_nodes]
        self.voltage_sources = SourceValues(circuits, "vsources")
        self.current_sources = SourceValues(circuits, "isources")
        self.isource_ends = np.array([[self._slot(s.plus), self._slot(s.minus)] for s in first.isources],
                                     dtype=np.int64).reshape(-1, 2)
        self._build_devices(tables)
        self._build_linear()

    def _slot(self, node: str) -> int:
        return self.node_count if _is_ground(node) else self.node_index[node]

    def _build_devices(self, tables):
        first = self.circuits[0]
        used: dict[Instance, int] = {}
        table_list, table_of_device, terminals, names = [], [], [], []
        for k, mos in enumerate(first.mos):
            instance = _instance(mos)
            for circuit in self.circuits[1:]:
                if _instance(circuit.mos[k]) != instance:
                    raise SolverError(f"{self.name}: device {mos.name} differs inside the batch")
            if instance not in used:
                if instance not in tables:
                    raise SolverError(f"{self.name}: no device table for {mos.name} ({instance})")
                used[instance] = len(table_list)
                table_list.append(tables[instance])
            table_of_device.append(used[instance])
            terminals.append([self._slot(node) for node in (mos.d, mos.g, mos.s, mos.b)])
            names.append(mos.name)
        self.device_names = names
        self.device_tables = table_list
        self.table_of_device = np.array(table_of_device, dtype=np.int64)
        self.terminals = np.array(terminals, dtype=np.int64).reshape(-1, 4)
        self.devices = Devices(table_list, self.table_of_device, self.terminals, self.size) if names else None

    def _build_linear(self):
        first = self.circuits[0]
        unknown_of = self.held.unknown_of

        def pairs(elements):
            ends = np.array([[self._slot(e.a), self._slot(e.b)] for e in elements], dtype=np.int64)
            return ends.reshape(-1, 2)

        self.resistor_ends = pairs(first.resistors)
        self.capacitor_ends = pairs(first.capacitors)
        resistances = np.array([[r.value for r in c.resistors] for c in self.circuits]).reshape(self.size, -1)
        if np.any(resistances <= 0):
            bad = first.resistors[int(np.nonzero(np.any(resistances <= 0, axis=0))[0][0])]
            raise SolverError(f"{self.name}: resistor {bad.name} is not positive")
        self.conductances = 1.0 / resistances
        self.capacitances = np.array([[c.value for c in circuit.capacitors]
                                      for circuit in self.circuits]).reshape(self.size, -1)

        # pattern of the unknowns: device terminals, both ends of every element, every diagonal
        rows, cols = list(range(self.unknowns)), list(range(self.unknowns))
        groups = [self.terminals, self.resistor_ends, self.capacitor_ends]
        for ends in groups:
            for row in ends:
                mapped = [unknown_of[node] for node in row]
                for a in mapped:
                    for b in mapped:
                        if a >= 0 and b >= 0:
                            rows.append(a)
                            cols.append(b)
        self.pattern = Pattern(max(self.unknowns, 1), rows, cols) if self.unknowns else None

        def slots(ends):
            table = np.full((len(ends), ends.shape[1], ends.shape[1]), -1, dtype=np.int64)
            for k, row in enumerate(ends):
                mapped = [unknown_of[node] for node in row]
                for i, a in enumerate(mapped):
                    for j, b in enumerate(mapped):
                        if a >= 0 and b >= 0:
                            table[k, i, j] = self.pattern.slot(a, b)
            return table

        if self.pattern is not None:
            self.device_slots = slots(self.terminals)
            self.resistor_slots = slots(self.resistor_ends)
            self.capacitor_slots = slots(self.capacitor_ends)
            self.diagonal_slots = np.array([self.pattern.slot(k, k) for k in range(self.unknowns)],
                                           dtype=np.int64)
            self.value_count = self.pattern.count
        else:
            self.device_slots = np.full((len(self.terminals), 4, 4), -1, dtype=np.int64)
            self.resistor_slots = np.full((len(self.resistor_ends), 2, 2), -1, dtype=np.int64)
            self.capacitor_slots = np.full((len(self.capacitor_ends), 2, 2), -1, dtype=np.int64)
            self.diagonal_slots = np.zeros(0, dtype=np.int64)
            self.value_count = 0

        # GMIN from every node to ground, also on held nodes, where it flows through the source
        self.gmin_slots = np.array([self.diagonal_slots[unknown_of[node]] if unknown_of[node] >= 0 else -1
                                    for node in range(self.node_count)], dtype=np.int64)

    # node voltages of every member from the unknowns and the sources
    def voltages(self, unknowns: np.ndarray, held: np.ndarray) -> np.ndarray:
        volts = np.zeros((self.size, self.node_count + 1))
        volts[:, :self.node_count] = held @ self.held.offsets.T
        mapped = self.held.unknown_of[:self.node_count]
        inside = mapped >= 0
        volts[:, :self.node_count][:, inside] += unknowns[:, mapped[inside]]
        return volts

    def breakpoints(self, tstop: float) -> np.ndarray:
        points = {0.0, tstop}
        # measure windows and FIND times, so that a sampled measure reads a solved point there
        for circuit in self.circuits:
            for measure in circuit.measures:
                for name in ("at", "start", "stop"):
                    value = getattr(measure, name, None)
                    if value:
                        points.add(float(value))
        for circuit in self.circuits:
            for source in list(circuit.vsources) + list(circuit.isources):
                points.update(float(t) for t in source.wave.breakpoints(tstop))
        return np.array(sorted(p for p in points if 0.0 <= p <= tstop))

    def range_error(self, outside, volts, t):
        member, device = [int(k[0]) for k in np.nonzero(outside)]
        vd, vg, vs, vb = volts[member, self.terminals[device]]
        return SolverError(
            f"{self.name}: device {self.device_names[device]} (member {member}) outside its table at "
            f"t = {t:.6g} s: Vgs = {vg - vs:.4f} V, Vds = {vd - vs:.4f} V, Vbs = {vb - vs:.4f} V")


@numba.njit(cache=True, nogil=True)
def _node_volts(base, unknowns, unknown_of, volts):
    members, nodes = base.shape
    for member in range(members):
        for node in range(nodes):
            unknown = unknown_of[node]
            volts[member, node] = base[member, node] + (unknowns[member, unknown] if unknown >= 0 else 0.0)
        volts[member, nodes] = 0.0


@numba.njit(cache=True, nogil=True)
def _stamp_pair(values, slots, k, value):
    """A two-terminal element of the given conductance between its two ends."""
    for i in range(2):
        for j in range(2):
            slot = slots[k, i, j]
            if slot >= 0:
                values[slot] += value if i == j else -value


@numba.njit(cache=True, nogil=True)
def _assemble(volts, terminals, looked_at, stored_current, stored_charge, stored_di, stored_dq, device_slots,
              resistor_ends, resistor_slots, conductances, capacitor_ends, capacitor_slots, capacitances, gmin_slots,
              gmin, alpha, isource_ends, isource_values, flows, charges, values, with_matrix):
    """Node currents and charges of every member, and the matrix values when asked. Each device's currents
    and charges are its last lookup carried along its derivatives to the present voltages."""
    members = volts.shape[0]
    nodes = volts.shape[1] - 1
    moved = np.empty(4)
    for member in range(members):
        flow = flows[member]
        q = charges[member]
        v = volts[member]
        flow[:] = 0.0
        q[:] = 0.0
        if with_matrix:
            values[member, :] = 0.0
        a = values[member]

        for d in range(terminals.shape[0]):
            for j in range(4):
                moved[j] = v[terminals[d, j]] - looked_at[member, d, j]
            for i in range(4):
                node = terminals[d, i]
                total_i = stored_current[member, d, i]
                total_q = stored_charge[member, d, i]
                for j in range(4):
                    total_i += stored_di[member, d, i, j] * moved[j]
                    total_q += stored_dq[member, d, i, j] * moved[j]
                flow[node] += total_i
                q[node] += total_q
                if with_matrix:
                    for j in range(4):
                        slot = device_slots[d, i, j]
                        if slot >= 0:
                            a[slot] += stored_di[member, d, i, j] + alpha * stored_dq[member, d, i, j]

        for k in range(resistor_ends.shape[0]):
            g = conductances[member, k]
            p, n = resistor_ends[k, 0], resistor_ends[k, 1]
            through = g * (v[p] - v[n])
            flow[p] += through
            flow[n] -= through
            if with_matrix:
                _stamp_pair(a, resistor_slots, k, g)

        for k in range(capacitor_ends.shape[0]):
            c = capacitances[member, k]
            p, n = capacitor_ends[k, 0], capacitor_ends[k, 1]
            stored = c * (v[p] - v[n])
            q[p] += stored
            q[n] -= stored
            if with_matrix:
                _stamp_pair(a, capacitor_slots, k, alpha * c)

        for node in range(nodes):
            flow[node] += gmin * v[node]
            if with_matrix and gmin_slots[node] >= 0:
                a[gmin_slots[node]] += gmin

        for k in range(isource_ends.shape[0]):
            flow[isource_ends[k, 0]] += isource_values[member, k]
            flow[isource_ends[k, 1]] -= isource_values[member, k]

        flow[nodes] = 0.0
        q[nodes] = 0.0


@numba.njit(cache=True, nogil=True)
def _residual(flows, charges, alpha, dynamic, prior_charges, prior_flows, unknown_of, residual):
    """Node currents summed onto the unknowns, the capacitive part included in a transient step."""
    members = flows.shape[0]
    residual[:, :] = 0.0
    for member in range(members):
        for node in range(unknown_of.size - 1):
            unknown = unknown_of[node]
            if unknown < 0:
                continue
            total = flows[member, node]
            if dynamic:
                total += alpha * (charges[member, node] - prior_charges[member, node]) - prior_flows[member, node]
            residual[member, unknown] += total


@numba.njit(cache=True, nogil=True)
def _add_shunt_and_hold(unknowns, residual, values, diagonal_slots, shunt, hold_rows, hold_targets, hold_weight):
    members, count = unknowns.shape
    for member in range(members):
        if shunt != 0.0:
            for unknown in range(count):
                residual[member, unknown] += shunt * unknowns[member, unknown]
                values[member, diagonal_slots[unknown]] += shunt
        for k in range(hold_rows.size):
            row = hold_rows[k]
            residual[member, row] += hold_weight * (unknowns[member, row] - hold_targets[member, k])
            values[member, diagonal_slots[row]] += hold_weight


@numba.njit(cache=True, nogil=True)
def _advance(unknowns, step, limit, vntol, reltol):
    """Take a Newton step, each change held to the limit; True when no change was held and every change is
    within tolerance."""
    converged = True
    members, count = unknowns.shape
    for member in range(members):
        for unknown in range(count):
            change = -step[member, unknown]
            if change > limit:
                change = limit
                converged = False
            elif change < -limit:
                change = -limit
                converged = False
            step[member, unknown] = change
            value = unknowns[member, unknown] + change
            unknowns[member, unknown] = value
            if abs(change) > vntol + reltol * abs(value):
                converged = False
    return converged


@numba.njit(cache=True, nogil=True)
def _blame(array, counters):
    """Member and unknown of the first value that is not finite."""
    for member in range(array.shape[0]):
        for unknown in range(array.shape[1]):
            if not np.isfinite(array[member, unknown]):
                counters[3] = member
                counters[4] = unknown
                return True
    return False


@numba.njit(cache=True, nogil=True)
def _worst(step, unknowns, vntol, reltol, counters):
    worst = -1.0
    for member in range(step.shape[0]):
        for unknown in range(step.shape[1]):
            share = abs(step[member, unknown]) / (vntol + reltol * abs(unknowns[member, unknown]))
            if share > worst:
                worst = share
                counters[3] = member
                counters[4] = unknown


@numba.njit(cache=True, nogil=True)
def _newton_loop(limit, vntol, reltol, voltage_limit, bypass, base, unknowns, unknown_of, terminals, volts, lookup,
                 device_slots, resistor_ends, resistor_slots, conductances, capacitor_ends, capacitor_slots,
                 capacitances, gmin_slots, gmin, alpha, dynamic, prior_charges, prior_flows, isource_ends,
                 isource_values, shunt, diagonal_slots, hold_rows, hold_targets, hold_weight, flows, charges, values,
                 residual, step, pattern, ratio, growth, counters):
    """Newton at one time point with every device looked up in compiled code.

    Returns 1 when converged, 0 at the iteration limit, 2 for a residual that is not finite, 3 for a solve
    that is not finite, 4 when a pivot needs row exchanges and 5 when the lookup refused its input. The
    member and unknown to blame go in counters[3] and counters[4].
    """
    looked_at, stored_current, stored_charge, stored_di, stored_dq = lookup[8], lookup[9], lookup[10], lookup[11], \
        lookup[12]
    order, row_start, columns, diagonal, pivot_of, multiplier, op_start, target, source = pattern
    devices = terminals.shape[0]
    for iteration in range(limit):
        counters[0] += 1
        _node_volts(base, unknowns, unknown_of, volts)
        if devices:
            counters[1] += 1
            found = _look_up(volts, terminals, lookup, bypass)
            if found < 0:
                return 5
            counters[2] += found
        _assemble(volts, terminals, looked_at, stored_current, stored_charge, stored_di, stored_dq, device_slots,
                  resistor_ends, resistor_slots, conductances, capacitor_ends, capacitor_slots, capacitances,
                  gmin_slots, gmin, alpha, isource_ends, isource_values, flows, charges, values, True)
        _residual(flows, charges, alpha, dynamic, prior_charges, prior_flows, unknown_of, residual)
        _add_shunt_and_hold(unknowns, residual, values, diagonal_slots, shunt, hold_rows, hold_targets, hold_weight)
        # NaN never converges, so stop at the iterate that produced it and keep it for the report
        if _blame(residual, counters):
            return 2
        failed = _factor_solve(values, residual, step, order, row_start, columns, diagonal, pivot_of, multiplier,
                               op_start, target, source, ratio, growth)
        for member in range(failed.size):
            if failed[member]:
                counters[3] = member
                return 4
        if _blame(step, counters):
            return 3
        if _advance(unknowns, step, voltage_limit, vntol, reltol) and iteration > 0:
            # the point is taken at the new unknowns, with the devices moved to first order
            _node_volts(base, unknowns, unknown_of, volts)
            _assemble(volts, terminals, looked_at, stored_current, stored_charge, stored_di, stored_dq,
                      device_slots, resistor_ends, resistor_slots, conductances, capacitor_ends, capacitor_slots,
                      capacitances, gmin_slots, gmin, alpha, isource_ends, isource_values, flows, charges, values,
                      False)
            return 1
    _worst(step, unknowns, vntol, reltol, counters)
    return 0


class _State:
    """A solved point: unknowns, node voltages, node charges and node currents without the capacitive part."""

    def __init__(self, unknowns, volts, charges, flows, outside):
        self.unknowns = unknowns
        self.volts = volts
        self.charges = charges
        self.flows = flows
        self.outside = outside


class _Failure:
    def __init__(self, member, unknown, why):
        self.member = member
        self.unknown = unknown
        self.why = why


STATUS = {0: "iterations", 2: "not finite", 3: "singular"}


class Transient:
    def __init__(self, batch: Batch):
        self.batch = batch
        self.iterations = 0
        self.evaluations = 0
        size, nodes = batch.size, batch.node_count + 1
        devices = len(batch.terminals)
        self.flows = np.zeros((size, nodes))
        self.charges = np.zeros((size, nodes))
        self.values = np.zeros((size, max(batch.value_count, 1)))
        self.volts = np.zeros((size, nodes))
        self.residual = np.zeros((size, batch.unknowns))
        self.step = np.zeros((size, batch.unknowns))
        self.no_rows = np.zeros(0, dtype=np.int64)
        self.no_targets = np.zeros((batch.size, 0))
        self.no_outside = np.zeros((size, devices), dtype=bool)
        self.lookup = batch.devices.arguments if batch.devices is not None else _no_lookup(size)
        self.counters = np.zeros(5, dtype=np.int64)

    @property
    def options(self):
        return self.batch.options

    @property
    def lookups(self):
        return self.batch.devices.lookups if self.batch.devices is not None else 0

    def _solved(self, unknowns):
        outside = self.batch.devices.outside.copy() if self.batch.devices is not None else self.no_outside
        return _State(unknowns, self.volts.copy(), self.charges.copy(), self.flows.copy(), outside)

    def _newton(self, unknowns, held, isources, limit, dynamic=None, shunt=0.0, hold=None, tightness=1.0):
        """Solve at one time point; dynamic = (alpha, charges before, capacitive currents before)."""
        batch = self.batch
        if batch.devices is not None and not batch.devices.compiled:
            return self._newton_tables(unknowns, held, isources, limit, dynamic, shunt, hold, tightness)
        alpha, prior_charges, prior_flows = dynamic if dynamic is not None else (0.0, self.flows, self.flows)
        start = unknowns
        unknowns = unknowns.copy()
        rows, targets, weight = hold if hold is not None else (self.no_rows, self.no_targets, 0.0)
        counters = self.counters
        counters[:] = 0
        status = _newton_loop(limit, VNTOL * tightness, RELTOL * tightness, VOLTAGE_LIMIT, BYPASS_VOLTS,
                              held @ batch.held.offsets.T, unknowns, batch.held.unknown_of, batch.terminals,
                              self.volts, self.lookup, batch.device_slots, batch.resistor_ends, batch.resistor_slots,
                              batch.conductances, batch.capacitor_ends, batch.capacitor_slots, batch.capacitances,
                              batch.gmin_slots, GMIN, alpha, dynamic is not None, prior_charges, prior_flows,
                              batch.isource_ends, isources, float(shunt), batch.diagonal_slots, rows, targets,
                              weight, self.flows, self.charges, self.values, self.residual, self.step,
                              batch.pattern.arrays, PIVOT_RATIO, GROWTH_LIMIT, counters)
        self.iterations += int(counters[0])
        self.evaluations += int(counters[1])
        if batch.devices is not None:
            batch.devices.lookups += int(counters[2])
        if status == 1:
            return self._solved(unknowns), None
        if status == 4:
            # a pivot that needs row exchanges: this point again, with the pivoting solve
            return self._newton_tables(start, held, isources, limit, dynamic, shunt, hold, tightness)
        if status == 5:
            raise SolverError(f"{batch.name}: the compiled lookup refused the device voltages")
        why = f"{limit} iterations" if status == 0 else STATUS[status]
        return None, _Failure(int(counters[3]), int(counters[4]), why)

    def _newton_tables(self, unknowns, held, isources, limit, dynamic, shunt, hold, tightness):
        """Newton through Python, for tables that only offer terminal() and for pivots that the fixed order
        cannot take."""
        batch = self.batch
        devices = batch.devices
        alpha, prior_charges, prior_flows = dynamic if dynamic is not None else (0.0, self.flows, self.flows)
        base = held @ batch.held.offsets.T
        unknowns = unknowns.copy()
        rows, targets, weight = hold if hold is not None else (self.no_rows, self.no_targets, 0.0)
        mapped = batch.held.unknown_of
        looked_at, stored = self.lookup[8], self.lookup[9:13]
        counters = np.zeros(5, dtype=np.int64)
        for iteration in range(limit):
            self.iterations += 1
            _node_volts(base, unknowns, mapped, self.volts)
            if devices is not None:
                self.evaluations += 1
                devices.update(self.volts)
            _assemble(self.volts, batch.terminals, looked_at, *stored, batch.device_slots, batch.resistor_ends,
                      batch.resistor_slots, batch.conductances, batch.capacitor_ends, batch.capacitor_slots,
                      batch.capacitances, batch.gmin_slots, GMIN, alpha, batch.isource_ends, isources, self.flows,
                      self.charges, self.values, True)
            _residual(self.flows, self.charges, alpha, dynamic is not None, prior_charges, prior_flows, mapped,
                      self.residual)
            _add_shunt_and_hold(unknowns, self.residual, self.values, batch.diagonal_slots, float(shunt), rows,
                                targets, weight)
            if _blame(self.residual, counters):
                return None, _Failure(int(counters[3]), int(counters[4]), "not finite")
            step = batch.pattern.solve(self.values, self.residual)
            if _blame(step, counters):
                return None, _Failure(int(counters[3]), int(counters[4]), "singular")
            if _advance(unknowns, step, VOLTAGE_LIMIT, VNTOL * tightness, RELTOL * tightness) and iteration > 0:
                _node_volts(base, unknowns, mapped, self.volts)
                _assemble(self.volts, batch.terminals, looked_at, *stored, batch.device_slots, batch.resistor_ends,
                          batch.resistor_slots, batch.conductances, batch.capacitor_ends, batch.capacitor_slots,
                          batch.capacitances, batch.gmin_slots, GMIN, alpha, batch.isource_ends, isources,
                          self.flows, self.charges, self.values, False)
                return self._solved(unknowns), None
        _worst(step, unknowns, VNTOL * tightness, RELTOL * tightness, counters)
        return None, _Failure(int(counters[3]), int(counters[4]), f"{limit} iterations")

    # operating point: Newton, then gmin stepping, then source stepping
    def operating_point(self, ic=None):
        batch = self.batch
        limit = self.options.operating_limit
        held = batch.voltage_sources.at(0.0)
        isources = batch.current_sources.at(0.0)
        hold = self._hold(ic)
        start = np.zeros((batch.size, batch.unknowns))
        if batch.unknowns == 0:
            state = self._no_unknowns(held, isources)
        else:
            # a point that puts a device outside its table stands on the tables' straight continuation,
            # which has roots that the devices do not, so the next method takes over from there
            state, failure = self._newton(start, held, isources, limit, hold=hold)
            state, failure = self._inside(state, failure)
            if state is None:
                state, failure, where = self._gmin_stepping(start, held, isources, limit, hold)
                state, failure = self._inside(state, failure)
                where = where or "a point outside the tables"
            if state is None:
                state, source_failure, source_where = self._source_stepping(start, held, isources, limit, hold)
                if state is not None and np.any(state.outside):
                    raise batch.range_error(state.outside, state.volts, 0.0)
                if state is None:
                    name = batch.unknown_names[source_failure.unknown]
                    raise SolverError(
                        f"{batch.name}: operating point not found at t = 0 s: unknown {name} "
                        f"(member {source_failure.member}) did not converge ({source_failure.why}) in source "
                        f"stepping at {source_where}, after gmin stepping stopped at {where} "
                        f"(unknown {batch.unknown_names[failure.unknown]})")

            # What is left of the residual at the operating point becomes a capacitive current in the first
            # step, which the trapezoidal rule then carries from step to step with alternating sign. A few
            # more Newton steps take it from tens of pA (an inv_1's leakage read as 20 pA of the wrong sign)
            # to the rounding of the node sums.
            polished, _ = self._newton(state.unknowns, held, isources, POLISH_LIMIT, hold=hold, tightness=POLISH)
            state = polished or state
        if np.any(state.outside):
            raise batch.range_error(state.outside, state.volts, 0.0)
        for member in self._patterns(ic):
            self._check_stable(state, isources, member)
        return state

    def _patterns(self, ic) -> list[int]:
        """The first member of each distinct set of .ic values; members that share their .ic share their
        latches' start, so one of them stands for the rest."""
        if not ic:
            return [0]
        seen, members = set(), []
        for member, values in enumerate(ic):
            key = tuple(values.values())
            if key not in seen:
                seen.add(key)
                members.append(member)
        return members

    def _check_stable(self, state, isources, member=0):
        """Stop at a start that any disturbance leaves, such as an idle latch at its metastable point. From
        there each engine would fall to a side of its own rounding's choosing.

        The members of a batch share their topology, and those that share their .ic values share the state of
        their latches, so one member stands for each set of values: a dense solve of the modes costs about
        0.3 s at 300 unknowns.
        """
        from scipy.linalg import eig, eigvals

        batch = self.batch
        if batch.unknowns == 0:
            return
        one = slice(member, member + 1)
        looked_at, stored = self.lookup[8][one], [array[one] for array in self.lookup[9:13]]
        flows, charges = np.zeros_like(self.flows[one]), np.zeros_like(self.charges[one])
        matrices = []
        for alpha in (0.0, 1.0):
            values = np.zeros_like(self.values[one])
            _assemble(state.volts[one], batch.terminals, looked_at, *stored, batch.device_slots,
                      batch.resistor_ends, batch.resistor_slots, batch.conductances, batch.capacitor_ends,
                      batch.capacitor_slots, batch.capacitances, batch.gmin_slots, GMIN, alpha, batch.isource_ends,
                      isources[one], flows, charges, values, True)
            matrices.append(values)
        conductance = batch.pattern.dense(matrices[0][0])
        capacitance = batch.pattern.dense(matrices[1][0]) - conductance
        rates = eigvals(-conductance, capacitance)
        if np.any(np.isfinite(rates) & (rates.real > STABLE_RATE)):
            rates, shapes = eig(-conductance, capacitance)
            growing = np.isfinite(rates) & (rates.real > STABLE_RATE)
            if np.any(growing):
                mode = int(np.argmax(np.where(growing, rates.real, -np.inf)))
                weights = np.abs(shapes[:, mode])
                first, second = (batch.unknown_names[k] for k in np.argsort(weights)[::-1][:2])
                raise SolverError(f"{batch.name}: the operating point is unstable, a disturbance on {first} and "
                                  f"{second} (member {member}) grows {rates[mode].real:.3g} times a second; set "
                                  f"those nodes with .ic")

    def _inside(self, state, failure):
        if state is None or not np.any(state.outside):
            return state, failure
        member, device = [int(k[0]) for k in np.nonzero(state.outside)]
        unknown = max(self.batch.held.unknown_of[self.batch.terminals[device]])
        return None, _Failure(member, int(max(unknown, 0)), "outside the tables")

    def _no_unknowns(self, held, isources):
        batch = self.batch
        _node_volts(held @ batch.held.offsets.T, np.zeros((batch.size, 0)), batch.held.unknown_of, self.volts)
        if batch.devices is not None:
            self.evaluations += 1
            batch.devices.update(self.volts)
        looked_at, stored = self.lookup[8], self.lookup[9:13]
        _assemble(self.volts, batch.terminals, looked_at, *stored, batch.device_slots, batch.resistor_ends,
                  batch.resistor_slots, batch.conductances, batch.capacitor_ends, batch.capacitor_slots,
                  batch.capacitances, batch.gmin_slots, GMIN, 0.0, batch.isource_ends, isources, self.flows,
                  self.charges, self.values, False)
        return self._solved(np.zeros((batch.size, 0)))

    def _gmin_stepping(self, start, held, isources, limit, hold):
        shunt, factor = GMIN_START, GMIN_FACTOR
        good, good_shunt = start, None
        failure = None
        for _ in range(GMIN_STEPS):
            before = self.iterations
            state, failed = self._newton(good, held, isources, limit, shunt=shunt, hold=hold)
            failure = failed or failure
            used = self.iterations - before
            if state is not None:
                good, good_shunt = state.unknowns, shunt
                if shunt <= GMIN:
                    break
                if used <= limit // 4:
                    factor = min(factor * np.sqrt(factor), GMIN_FACTOR)
                elif used > 3 * limit // 4:
                    factor = np.sqrt(factor)
                shunt = max(shunt / factor, GMIN)
                continue
            if good_shunt is None:
                return None, failure, f"gmin {shunt:.3g} S, the first step"
            factor = np.sqrt(np.sqrt(factor))
            if factor < 1.00005:
                return None, failure, f"gmin {shunt:.3g} S"
            shunt = good_shunt / factor
        else:
            return None, failure, f"gmin {shunt:.3g} S after {GMIN_STEPS} steps"
        state, failure = self._newton(good, held, isources, limit, hold=hold)
        if state is None:
            return None, failure, "the last step, without a shunt"
        return state, None, None

    def _source_stepping(self, start, held, isources, limit, hold):
        scale, raise_by = 0.0, SOURCE_FIRST_STEP
        state, failure = self._newton(start, 0.0 * held, 0.0 * isources, limit, hold=self._scaled(hold, 0.0))
        if state is None:
            return None, failure, "source scale 0"
        good = state.unknowns
        for _ in range(SOURCE_STEPS):
            trial = min(1.0, scale + raise_by)
            before = self.iterations
            state, failed = self._newton(good, trial * held, trial * isources, limit,
                                         hold=self._scaled(hold, trial))
            failure = failed or failure
            used = self.iterations - before
            if state is not None:
                good, scale = state.unknowns, trial
                if scale >= 1.0:
                    return state, None, None
                if used <= limit // 4:
                    raise_by *= 1.5
                elif used > 3 * limit // 4:
                    raise_by *= 0.5
                continue
            raise_by /= 10.0
            if raise_by < SOURCE_LEAST_STEP:
                return None, failure, f"source scale {trial:.6g}"
        return None, failure, f"source scale {scale:.6g} after {SOURCE_STEPS} steps"

    @staticmethod
    def _scaled(hold, scale):
        if hold is None:
            return None
        rows, targets, weight = hold
        return rows, scale * targets, weight

    def _hold(self, ic):
        """.ic values as a strong conductance to each value while the operating point is found; ic holds one
        {node: volts} a member, all on the same nodes."""
        if not ic or not ic[0]:
            return None
        batch = self.batch
        rows = []
        for node in ic[0]:
            if node not in batch.node_index:
                raise SolverError(f"{batch.name}: .ic names node {node}, which the circuit lacks")
            full = batch.node_index[node]
            unknown = batch.held.unknown_of[full]
            if unknown < 0 or batch.held.root_node[full] != full:
                raise SolverError(f"{batch.name}: .ic sets node {node}, which a voltage source holds")
            rows.append(unknown)
        targets = np.array([[values[node] for node in ic[0]] for values in ic], dtype=float)
        return np.array(rows, dtype=np.int64), targets, HOLD_WEIGHT

    def run(self, tstop: float, tmax: float | None = None, ic=None) -> Waveforms:
        batch = self.batch
        state = self.operating_point(ic)
        flow = np.zeros_like(state.charges)
        breakpoints = batch.breakpoints(tstop)
        tmax = tmax or tstop / 50.0
        h = _first_step(breakpoints, 0.0, tmax)
        t = 0.0
        times, volts, currents = [0.0], [state.volts[:, :batch.node_count]], [self._source_currents(state.flows)]
        backward_euler = True
        history: list[tuple[float, np.ndarray]] = [(0.0, state.unknowns)]
        # a long run at a small step limit takes its steps from the limit and the run's length, and the count
        # of steps at that limit alone is added to the allowance
        allowed = self.options.max_steps + int(np.ceil(tstop / tmax))
        steps = 0
        while t < tstop * (1 - 1e-12):
            steps += 1
            if steps > allowed:
                raise SolverError(f"{batch.name}: more than {allowed} time steps")
            next_break = breakpoints[np.searchsorted(breakpoints, t * (1 + 1e-12) + 1e-21, side="right")] \
                if t < breakpoints[-1] else tstop
            h = min(h, tmax, next_break - t)
            t_new = t + h
            hit_break = abs(t_new - next_break) <= 1e-21 + 1e-12 * next_break
            if hit_break:
                t_new = next_break
            held = batch.voltage_sources.at(t_new)
            isources = batch.current_sources.at(t_new)
            alpha = 1.0 / h if backward_euler else 2.0 / h
            prior_flow = np.zeros_like(flow) if backward_euler else flow
            guess = _predict(history, t_new) if len(history) >= 2 else state.unknowns
            if batch.unknowns:
                solved, failure = self._newton(guess, held, isources, self.options.newton_limit,
                                               dynamic=(alpha, state.charges, prior_flow))
            else:
                solved, failure = self._no_unknowns(held, isources), None
            if solved is None:
                h /= 2.0
                if h < STEP_FLOOR:
                    name = batch.unknown_names[failure.unknown]
                    raise SolverError(f"{batch.name}: no convergence at t = {t:.6g} s, unknown {name} "
                                      f"(member {failure.member}), step below 1 fs")
                continue
            error = self._lte(history, t_new, solved.unknowns) if len(history) >= 3 else 0.0
            if error > self.options.lte_volts and h > 2 * STEP_FLOOR:
                h = max(h * max(0.2, 0.9 * (self.options.lte_volts / error) ** (1 / 3)), STEP_FLOOR)
                continue
            if np.any(solved.outside):
                raise batch.range_error(solved.outside, solved.volts, t_new)
            flow = alpha * (solved.charges - state.charges) - prior_flow
            state, t = solved, t_new
            times.append(t)
            volts.append(state.volts[:, :batch.node_count])
            currents.append(self._source_currents(state.flows + flow))
            history.append((t, state.unknowns))
            history = history[-3:]
            grow = 2.0 if error == 0.0 else min(2.0, 0.9 * (self.options.lte_volts / error) ** (1 / 3))
            h = h * max(grow, 0.5)
            backward_euler = False
            if hit_break:
                backward_euler = True
                history = history[-1:]
                h = min(h, _first_step(breakpoints, t, tmax))
        return Waveforms(np.array(times), np.array(volts), np.array(currents), batch.nodes, batch.sources,
                         self.iterations, steps, self.evaluations, self.lookups)

    def _source_currents(self, flows):
        return flows[:, :self.batch.node_count] @ self.batch.held.current_map.T

    def _lte(self, history, t_new, solved):
        if solved.shape[1] == 0:
            return 0.0
        predicted = _predict(history, t_new)
        return float(np.max(np.abs(solved - predicted))) / 3.0


def _first_step(breakpoints, t, tmax):
    # The current of a source can jump at a breakpoint, but the sample there holds its value from the
    # left, so an INTEG over the samples misses half the jump times the first step. We keep that step to
    # a thousandth of the segments on either side. At a tenth of the next segment, the pin capacitance
    # of every cell came out 2.4 to 4.1% low.
    before = breakpoints[breakpoints < t * (1 - 1e-12)]
    after = breakpoints[breakpoints > t * (1 + 1e-12)]
    gaps = [t - before[-1]] if len(before) else []
    gaps += [after[0] - t] if len(after) else []
    return FIRST_STEP_SHARE * min(gaps) if gaps else tmax


def _predict(history, t_new):
    """Polynomial extrapolation through the last accepted points."""
    if len(history) == 1:
        return history[-1][1]
    if len(history) == 2:
        (t0, x0), (t1, x1) = history
        return x1 + (x1 - x0) * (t_new - t1) / (t1 - t0)
    (t0, x0), (t1, x1), (t2, x2) = history[-3:]
    l0 = (t_new - t1) * (t_new - t2) / ((t0 - t1) * (t0 - t2))
    l1 = (t_new - t0) * (t_new - t2) / ((t1 - t0) * (t1 - t2))
    l2 = (t_new - t0) * (t_new - t1) / ((t2 - t0) * (t2 - t1))
    return l0 * x0 + l1 * x1 + l2 * x2


def simulate(circuits, tables, name="<deck>", options=None) -> tuple[Waveforms, list[dict]]:
    """Run a batch of flat circuits and evaluate their .meas lines, one dict a member."""
    batch = Batch(circuits, tables, name, options)
    first = circuits[0]
    if first.tran is None:
        raise SolverError(f"{name}: no .tran line")
    nodes = list(first.ic)
    for member, circuit in enumerate(circuits):
        if list(circuit.ic) != nodes:
            raise SolverError(f"{name}: member {member} sets .ic on {sorted(circuit.ic)}, member 0 on "
                              f"{sorted(nodes)}; the members of a batch set the same nodes")
    ic = [circuit.ic for circuit in circuits] if nodes else None
    waves = Transient(batch).run(first.tran.tstop, first.tran.tmax, ic)

    # members whose measures differ (a VAL or AT from a member's own params) are evaluated alone
    per_member = [{} for _ in circuits]
    groups: dict[str, list[int]] = {}
    for member, circuit in enumerate(circuits):
        groups.setdefault(repr(circuit.measures), []).append(member)
    for members in groups.values():
        picked = np.array(members)
        results = evaluate_measures(circuits[members[0]].measures, waves.time,
                                    lambda expr: waves.probe(expr)[:, picked])
        for measure_name, values in results.items():
            values = np.asarray(values, dtype=float).reshape(-1)
            for position, member in enumerate(members):
                value = values[position]
                per_member[member][measure_name] = None if np.isnan(value) else float(value)
    return waves, per_member
