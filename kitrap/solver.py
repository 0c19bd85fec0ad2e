"""Batched MNA transient solver over device tables."""

from dataclasses import dataclass, field

import numpy as np

from .characterise import GMIN
from .errors import SolverError, TableError
from .spice.measure import evaluate as evaluate_measures
from .tables import Instance

VNTOL = 1e-6
ABSTOL = 1e-12
RELTOL = 1e-3
NEWTON_LIMIT = 60
STEP_FLOOR = 1e-15
VOLTAGE_LIMIT = 0.4
LTE_VOLTS = 1.5e-3
SOURCE_STEPS = 12
FIRST_STEP_SHARE = 1e-3


@dataclass
class Options:
    lte_volts: float = LTE_VOLTS
    newton_limit: int = NEWTON_LIMIT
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


@dataclass
class _Group:
    table: object
    names: list[str]
    terminals: np.ndarray                # (D, 4) node indices, ground = N
    flat_index: np.ndarray = field(default=None)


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
        self.unknowns = self.node_count + len(self.sources)
        self._build_linear()
        self._build_devices(tables)

    # index of a node, ground last
    def _index(self, node: str) -> int:
        if node in ("0", "gnd"):
            return self.node_count
        return self.node_index[node]

    def _build_linear(self):
        size, unknowns = self.size, self.unknowns
        ground = unknowns

        # linear stamps use one spare row and column for ground, dropped at the end
        def row(node):
            return ground if node in ("0", "gnd") else self.node_index[node]

        conductance = np.zeros((size, unknowns + 1, unknowns + 1))
        capacitance = np.zeros((size, unknowns + 1, unknowns + 1))
        first = self.circuits[0]

        for k, resistor in enumerate(first.resistors):
            values = np.array([c.resistors[k].value for c in self.circuits])
            if np.any(values <= 0):
                raise SolverError(f"{self.name}: resistor {resistor.name} is not positive")
            _stamp_pair(conductance, row(resistor.a), row(resistor.b), 1.0 / values)

        for k, capacitor in enumerate(first.capacitors):
            values = np.array([c.capacitors[k].value for c in self.circuits])
            _stamp_pair(capacitance, row(capacitor.a), row(capacitor.b), values)

        for k, source in enumerate(first.vsources):
            branch = self.node_count + k
            plus, minus = row(source.plus), row(source.minus)
            conductance[:, plus, branch] += 1.0
            conductance[:, minus, branch] -= 1.0
            conductance[:, branch, plus] += 1.0
            conductance[:, branch, minus] -= 1.0

        for node in range(self.node_count):
            conductance[:, node, node] += GMIN

        self.conductance = conductance[:, :unknowns, :unknowns]
        self.capacitance = capacitance[:, :unknowns, :unknowns]
        self.isource_nodes = [(row(s.plus), row(s.minus)) for s in first.isources]

    def _build_devices(self, tables):
        groups: dict[Instance, _Group] = {}
        first = self.circuits[0]
        for k, mos in enumerate(first.mos):
            for circuit in self.circuits[1:]:
                other = circuit.mos[k]
                if _instance(other) != _instance(mos):
                    raise SolverError(f"{self.name}: device {mos.name} differs inside the batch")
            instance = _instance(mos)
            if instance not in tables:
                raise SolverError(f"{self.name}: no device table for {mos.name} ({instance})")
            group = groups.setdefault(instance, _Group(tables[instance], [], []))
            group.names.append(mos.name)
            group.terminals.append([self._index(n) for n in (mos.d, mos.g, mos.s, mos.b)])
        self.groups = list(groups.values())
        width = self.unknowns + 1
        for group in self.groups:
            group.terminals = np.array(group.terminals, dtype=int).reshape(-1, 4)
            rows = group.terminals[:, :, None]
            cols = group.terminals[:, None, :]
            group.flat_index = (rows * width + cols).reshape(-1)

    # sources
    def source_values(self, t: float, scale: float = 1.0) -> np.ndarray:
        """Right-hand side of the linear part at time t, (B, U)."""
        rhs = np.zeros((self.size, self.unknowns + 1))
        for b, circuit in enumerate(self.circuits):
            for k, source in enumerate(circuit.vsources):
                rhs[b, self.node_count + k] = scale * float(source.wave.value(np.array([t]))[0])
            for k, source in enumerate(circuit.isources):
                value = scale * float(source.wave.value(np.array([t]))[0])
                plus, minus = self.isource_nodes[k]
                rhs[b, plus] -= value
                rhs[b, minus] += value
        return rhs[:, :self.unknowns]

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

    # device currents, charges and their derivatives
    def evaluate(self, x: np.ndarray, clamp: bool = True):
        size, width = self.size, self.unknowns + 1
        padded = np.concatenate([x[:, :self.node_count], np.zeros((size, 1))], axis=1)
        current = np.zeros((size, width))
        charge = np.zeros((size, width))
        jac_i = np.zeros((size, width * width))
        jac_q = np.zeros((size, width * width))
        outside = []
        for group in self.groups:
            volts = padded[:, group.terminals]            # (B, D, 4)
            result = group.table.terminal(volts[..., 0], volts[..., 1], volts[..., 2], volts[..., 3],
                                          clamp=clamp)
            i, q, di, dq = result[:4]
            if clamp and np.any(result[4]):
                outside.append((group, result[4], volts))
            terminals = group.terminals.reshape(-1)
            np.add.at(current, (slice(None), terminals), i.reshape(size, -1))
            np.add.at(charge, (slice(None), terminals), q.reshape(size, -1))
            np.add.at(jac_i, (slice(None), group.flat_index), di.reshape(size, -1))
            np.add.at(jac_q, (slice(None), group.flat_index), dq.reshape(size, -1))
        n = self.node_count
        jac_i = jac_i.reshape(size, width, width)[:, :n, :n]
        jac_q = jac_q.reshape(size, width, width)[:, :n, :n]
        return current[:, :n], charge[:, :n], jac_i, jac_q, outside

    def range_error(self, outside, t):
        group, mask, volts = outside[0]
        member, device = [int(k[0]) for k in np.nonzero(mask)]
        vd, vg, vs, vb = volts[member, device]
        return SolverError(
            f"{self.name}: device {group.names[device]} (member {member}) outside its table at "
            f"t = {t:.6g} s: Vgs = {vg - vs:.4f} V, Vds = {vd - vs:.4f} V, Vbs = {vb - vs:.4f} V")


def _stamp_pair(matrix, a, b, values):
    matrix[:, a, a] += values
    matrix[:, b, b] += values
    matrix[:, a, b] -= values
    matrix[:, b, a] -= values


def _instance(mos) -> Instance:
    return Instance(mos.model.lower(), float(mos.w), float(mos.l), int(mos.nf),
                    float(mos.ad), float(mos.as_), float(mos.pd), float(mos.ps))


def instances_of(circuits) -> set[Instance]:
    return {_instance(mos) for circuit in circuits for mos in circuit.mos}


class Transient:
    def __init__(self, batch: Batch):
        self.batch = batch
        self.iterations = 0

    # residual and Jacobian of the static part
    def _static(self, x, rhs, clamp=True):
        batch = self.batch
        current, charge, jac_i, jac_q, outside = batch.evaluate(x, clamp)
        residual = np.einsum("bij,bj->bi", batch.conductance, x) - rhs
        residual[:, :batch.node_count] += current
        jacobian = batch.conductance.copy()
        jacobian[:, :batch.node_count, :batch.node_count] += jac_i
        return residual, jacobian, charge, jac_q, outside

    def _nodal_charge(self, x, device_charge):
        linear = np.einsum("bij,bj->bi", self.batch.capacitance, x)
        linear[:, :self.batch.node_count] += device_charge
        return linear

    def _newton(self, x, rhs, dynamic=None, hold=None):
        """Solve at one time point. dynamic = (alpha, q_prev, flow_prev) for i_C = alpha*(q - q_prev) - flow_prev."""
        batch = self.batch
        n = batch.node_count
        for iteration in range(self.options.newton_limit):
            self.iterations += 1
            self.attempt = (x, rhs)
            residual, jacobian, device_q, jac_q, outside = self._static(x, rhs)
            if dynamic is not None:
                alpha, q_prev, flow_prev = dynamic
                q = self._nodal_charge(x, device_q)
                residual = residual + alpha * (q - q_prev) - flow_prev
                jacobian = jacobian + alpha * batch.capacitance
                jacobian[:, :n, :n] += alpha * jac_q
            if hold is not None:
                nodes, values, weight = hold
                residual[:, nodes] += weight * (x[:, nodes] - values)
                jacobian[:, nodes, nodes] += weight
            # NaN never converges, so stop at the iterate that produced it and keep it for the report
            if not np.all(np.isfinite(residual)):
                return None, None
            try:
                delta = -np.linalg.solve(jacobian, residual[..., None])[..., 0]
            except np.linalg.LinAlgError:
                return None, None
            step = delta[:, :n]
            np.clip(step, -VOLTAGE_LIMIT, VOLTAGE_LIMIT, out=step)
            x = x + delta
            tolerance = VNTOL + RELTOL * np.abs(x[:, :n])
            if np.all(np.abs(step) <= tolerance) and iteration > 0:
                residual, _, device_q, _, outside = self._static(x, rhs)
                return x, (device_q, outside)
        return None, None

    @property
    def options(self):
        return self.batch.options

    def operating_point(self, ic=None):
        batch = self.batch
        x = np.zeros((batch.size, batch.unknowns))
        hold = self._hold(ic)
        for scale in np.linspace(1.0 / SOURCE_STEPS, 1.0, SOURCE_STEPS):
            rhs = batch.source_values(0.0, scale)
            solved, extra = self._newton(x, rhs, hold=hold)
            if solved is None:
                node = self._worst_node(*self.attempt)
                raise SolverError(f"{batch.name}: operating point did not converge at t = 0 s, node {node}, "
                                  f"source scale {scale:.3f}")
            x = solved
        if extra[1]:
            raise batch.range_error(extra[1], 0.0)
        return x, extra[0]

    def _hold(self, ic):
        if not ic:
            return None
        nodes, values = [], []
        for node, value in ic.items():
            nodes.append(self.batch.node_index[node])
            values.append(value)
        return np.array(nodes), np.array(values), 1e3

    def run(self, tstop: float, tmax: float | None = None, ic=None) -> Waveforms:
        batch = self.batch
        n = batch.node_count
        x, device_q = self.operating_point(ic)
        q = self._nodal_charge(x, device_q)
        flow = np.zeros_like(q)
        breakpoints = batch.breakpoints(tstop)
        tmax = tmax or tstop / 50.0
        h = _first_step(breakpoints, 0.0, tmax)
        t = 0.0
        times, states = [0.0], [x]
        backward_euler = True
        history: list[tuple[float, np.ndarray]] = [(0.0, x)]
        steps = 0
        while t < tstop * (1 - 1e-12):
            steps += 1
            if steps > self.options.max_steps:
                raise SolverError(f"{batch.name}: more than {self.options.max_steps} time steps")
            next_break = breakpoints[np.searchsorted(breakpoints, t * (1 + 1e-12) + 1e-21, side="right")] \
                if t < breakpoints[-1] else tstop
            h = min(h, tmax, next_break - t)
            t_new = t + h
            hit_break = abs(t_new - next_break) <= 1e-21 + 1e-12 * next_break
            if hit_break:
                t_new = next_break
            rhs = batch.source_values(t_new)
            alpha = 1.0 / h if backward_euler else 2.0 / h
            prior_flow = np.zeros_like(flow) if backward_euler else flow
            guess = _predict(history, t_new) if len(history) >= 2 else x
            solved, extra = self._newton(guess, rhs, dynamic=(alpha, q, prior_flow))
            if solved is None:
                h /= 2.0
                if h < STEP_FLOOR:
                    node = self._worst_node(x, batch.source_values(t))
                    raise SolverError(f"{batch.name}: no convergence at t = {t:.6g} s, node {node}, "
                                      f"step below 1 fs")
                continue
            error = self._lte(history, t_new, solved) if len(history) >= 3 else 0.0
            if error > self.options.lte_volts and h > 2 * STEP_FLOOR:
                h = max(h * max(0.2, 0.9 * (self.options.lte_volts / error) ** (1 / 3)), STEP_FLOOR)
                continue
            device_q, outside = extra
            if outside:
                raise batch.range_error(outside, t_new)
            q_new = self._nodal_charge(solved, device_q)
            flow = alpha * (q_new - q) - prior_flow
            q, x, t = q_new, solved, t_new
            times.append(t)
            states.append(x)
            history.append((t, x))
            history = history[-3:]
            grow = 2.0 if error == 0.0 else min(2.0, 0.9 * (self.options.lte_volts / error) ** (1 / 3))
            h = h * max(grow, 0.5)
            backward_euler = False
            if hit_break:
                backward_euler = True
                history = history[-1:]
                h = min(h, _first_step(breakpoints, t, tmax))
        states = np.array(states)
        return Waveforms(np.array(times), states[:, :, :n], states[:, :, n:], batch.nodes,
                         batch.sources, self.iterations, steps)

    def _lte(self, history, t_new, solved):
        predicted = _predict(history, t_new)
        n = self.batch.node_count
        return float(np.max(np.abs(solved[:, :n] - predicted[:, :n]))) / 3.0

    def _worst_node(self, x, rhs):
        try:
            residual = np.abs(self._static(x, rhs)[0][:, :self.batch.node_count])
        except TableError:
            return "?"
        residual = np.where(np.isnan(residual), np.inf, residual)
        return self.batch.nodes[int(np.argmax(np.max(residual, axis=0)))]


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
    ic = first.ic if first.ic else None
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
