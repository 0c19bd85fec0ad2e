"""Table playback: device tables at biases off their grid against direct ngspice runs."""

import argparse
import re
import string
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import KitrapError, MeasureError, TableError
from ..spice.flatten import GROUND
from ..tables import (GMIN, SPACING, Instance, body_position, body_volts, build_tables, cache_folder, drain_position,
                      drain_volts, grid_axes)

DECK = Path(__file__).resolve().parent.parent.parent / "decks" / "table_playback.sp"

CURRENT_BOUND = 0.01             # relative
CURRENT_FLOOR = 1e-9             # A
CAPACITANCE_BOUND = 0.02         # relative
FREQUENCY = 1e6                  # Hz, where the gate current is all reactive

SEED = 7103
RANDOM_CURRENTS = 40             # a device
RANDOM_CAPACITANCES = 16         # a device
MARK = "@@point"

CURRENTS = ("id", "ib")
QUANTITIES = CURRENTS + ("cgg", "cgd")

# Small Vds points, n frame (V)
SMALL_DRAINS = (0.002, 0.005, 0.01, 0.02, 0.04)
SMALL_BODIES = (-1.0, -0.5, 0.0, 0.2, 0.33)
SMALL_GATES = (0.35, 0.5, 0.65, 0.8, 1.2)

# Forward body points, n frame (V): every body interval from here to the forward end
FORWARD_BODY_FROM = 0.3

RECORDED_CELL = "kitrap_nand2_1"
RECORDED_TIMES = 12
EDGE_SHARE = 0.01                # of the largest node voltage, for where an edge starts and ends


@dataclass(frozen=True)
class Point:
    instance: Instance
    kind: str                    # current or capacitance
    label: str
    bias: tuple                  # (Vd, Vg, Vs, Vb) in volts


@dataclass
class Row:
    point: Point
    quantity: str                # id, ib, cgg or cgd
    table: float
    reference: float

    @property
    def bound(self) -> float:
        if self.quantity in CURRENTS:
            return max(CURRENT_BOUND * abs(self.reference), CURRENT_FLOOR)
        return CAPACITANCE_BOUND * abs(self.reference)

    @property
    def ratio(self) -> float:
        """Error over its bound: 1 is exactly at the bound."""
        error = abs(self.table - self.reference)
        if self.bound == 0.0:
            return 0.0 if error == 0.0 else float("inf")
        return error / self.bound

    @property
    def passed(self) -> bool:
        return self.ratio <= 1.0

    @property
    def percent(self) -> float:
        if self.reference == 0.0:
            return 0.0 if self.table == 0.0 else float("inf")
        return 100.0 * (self.table - self.reference) / abs(self.reference)


@dataclass
class Report:
    process: str
    temp: float
    rows: list

    @property
    def passed(self) -> bool:
        return bool(self.rows) and all(row.passed for row in self.rows)

    def worst(self, quantity: str | None = None) -> Row:
        rows = [row for row in self.rows if quantity is None or row.quantity == quantity]
        if not rows:
            raise MeasureError(f"playback at {self.process} {self.temp:g} C: no {quantity or ''} rows")
        return max(rows, key=lambda row: row.ratio)

    def text(self) -> str:
        header = (f"{'device':<48} {'quantity':<4} {'point':<26} {'Vd':>7} {'Vg':>7} {'Vs':>7} {'Vb':>7} "
                  f"{'table':>12} {'ngspice':>12} {'error':>9} {'of bound':>8}")
        lines = [f"table playback at {self.process} {self.temp:g} C, {len(self.rows)} comparisons", header]
        shown = []
        instances = sorted({row.point.instance for row in self.rows}, key=lambda item: item.describe())
        for instance in instances:
            for quantity in QUANTITIES:
                rows = [row for row in self.rows if row.point.instance == instance and row.quantity == quantity]
                if rows:
                    shown.append(max(rows, key=lambda row: row.ratio))
        shown += [row for row in self.rows if not row.passed and row not in shown]
        for row in shown:
            lines.append(_format(row))
        if not self.rows:
            lines.append("nothing was compared")
        else:
            for quantity in QUANTITIES:
                if any(row.quantity == quantity for row in self.rows):
                    worst = self.worst(quantity)
                    lines.append(f"worst {quantity}: {worst.percent:+.3f}% ({worst.ratio:.2f} of its bound) "
                                 f"on {worst.point.instance.describe()} at {worst.point.label}")
        misses = sum(not row.passed for row in self.rows)
        lines.append(f"{misses} of {len(self.rows)} comparisons miss their bound" if misses
                     else "every comparison is within its bound" if self.rows else "FAIL: nothing compared")
        return "\n".join(lines)


def _format(row: Row) -> str:
    device = row.point.instance.describe()[:48]
    bias = " ".join(f"{value:7.3f}" for value in row.point.bias)
    unit = "A" if row.quantity in CURRENTS else "F"
    verdict = "" if row.passed else "  MISS"
    return (f"{device:<48} {row.quantity:<4} {row.point.label[:26]:<26} {bias} {row.table:11.4e}{unit} "
            f"{row.reference:11.4e}{unit} {row.percent:+8.3f}% {row.ratio:8.2f}{verdict}")


# Points

def _terminals(instance: Instance, gs: float, du: float, bw: float, flipped: bool = False) -> tuple:
    """n-frame table coordinates (Vgs, u of the drain axis, w of the body axis) to (Vd, Vg, Vs, Vb), the
    low side of the channel at 0 V."""
    ds, bs = float(drain_volts(du)), float(body_volts(bw))
    drain, source = (0.0, ds) if flipped else (ds, 0.0)
    return tuple(float(instance.polarity * value) for value in (drain, gs, source, bs))


def _middle(axis, cell: int) -> float:
    return axis.start + (cell + 0.5) * axis.step


def _middle_near(axis, value: float) -> float:
    cell = int(np.clip(np.floor((value - axis.start) / axis.step), 0, axis.count - 2))
    return _middle(axis, cell)


def _last(axis) -> float:
    return axis.stop - 0.25 * axis.step


def _first(axis) -> float:
    return axis.start + 0.25 * axis.step


def _body_near(axis, vbs: float) -> float:
    return _middle_near(axis, float(body_position(vbs)))


def current_points(instance: Instance, vdd_max: float, spacing=SPACING, random=None) -> list[Point]:
    gate, drain, body = grid_axes(vdd_max, spacing)
    gates = [_middle(gate, cell) for cell in range(0, gate.count - 1, 8)]
    drains = [_middle(drain, cell) for cell in (0, 1, drain.count // 2, drain.count - 2)]
    bodies = [_middle(body, cell) for cell in (0, body.count - 2)] + [_body_near(body, -0.01)]
    points = []

    def add(label, gs, ds, bs, flipped=False):
        points.append(Point(instance, "current", label, _terminals(instance, gs, ds, bs, flipped)))

    for gs in gates:
        for ds in drains:
            for bs in bodies:
                add("midway", gs, ds, bs)
    for gs in (_first(gate), _last(gate)):
        for ds in drains:
            for bs in bodies:
                add("last interval Vgs", gs, ds, bs)
    for gs in gates:
        for bs in bodies:
            add("last interval Vds", gs, _last(drain), bs)
            add("first interval Vds", gs, _first(drain), bs)
        for ds in drains:
            add("last interval Vbs", gs, ds, _last(body))
    first_forward = int(np.floor((float(body_position(FORWARD_BODY_FROM)) - body.start) / body.step))
    for gs in gates[::2]:
        for ds in drains:
            for cell in range(first_forward, body.count - 1):
                add("forward body", gs, ds, _middle(body, cell))
    for gs in SMALL_GATES:
        for ds in SMALL_DRAINS:
            for bs in SMALL_BODIES:
                for flipped in (False, True):
                    add("small Vds", _middle_near(gate, gs), _middle_near(drain, float(drain_position(ds))),
                        _body_near(body, bs), flipped)
    generator = random if random is not None else np.random.default_rng(SEED)
    for _ in range(RANDOM_CURRENTS):
        gs, ds, bs = _random_coordinates(generator, gate, drain, body)
        add("random", gs, ds, bs, bool(generator.integers(2)))
    return points


def capacitance_points(instance: Instance, vdd_max: float, spacing=SPACING, random=None) -> list[Point]:
    gate, drain, body = grid_axes(vdd_max, spacing)
    near = _middle_near

    def volts(value):
        return near(drain, float(drain_position(value)))

    def near_bodies(*values):
        return [_body_near(body, value) for value in values]

    regions = {
        "strong inversion": ([near(gate, vdd_max), _last(gate)], [_middle(drain, 0), volts(0.2)],
                             near_bodies(-0.01, -1.0)),
        "saturation": ([near(gate, 0.9), near(gate, 1.3)], [volts(1.2), volts(vdd_max), _last(drain)],
                       near_bodies(-0.01, -1.0) + [_last(body)]),
        "off": ([_first(gate), near(gate, -vdd_max), near(gate, 0.1)], [volts(0.9), volts(vdd_max)],
                near_bodies(-0.01, -1.0)),
        "forward body": ([near(gate, -vdd_max), near(gate, 0.5), near(gate, vdd_max), _last(gate)],
                         [_middle(drain, 0), volts(0.2), volts(vdd_max), _last(drain)],
                         near_bodies(0.5) + [_last(body)]),
    }
    points = []
    for label, (gates, drains, bodies) in regions.items():
        for gs in gates:
            for ds in drains:
                for bs in bodies:
                    points.append(Point(instance, "capacitance", label, _terminals(instance, gs, ds, bs)))
    generator = random if random is not None else np.random.default_rng(SEED + 1)
    for _ in range(RANDOM_CAPACITANCES):
        gs, ds, bs = _random_coordinates(generator, gate, drain, body)
        flipped = bool(generator.integers(2))
        points.append(Point(instance, "capacitance", "random", _terminals(instance, gs, ds, bs, flipped)))
    return points


def _random_coordinates(generator, gate, drain, body) -> tuple:
    return (float(generator.uniform(gate.start, gate.stop)), float(generator.uniform(drain.start, drain.stop)),
            float(generator.uniform(body.start, body.stop)))


def caller_points(instance: Instance, biases) -> list[Point]:
    """Each entry is (Vd, Vg, Vs, Vb) or a pair of a label and (Vd, Vg, Vs, Vb)."""
    points = []
    for number, entry in enumerate(biases):
        label, bias = f"recorded {number}", entry
        if len(entry) == 2 and isinstance(entry[0], str):
            label, bias = entry
        try:
            bias = tuple(float(value) for value in bias)
        except (TypeError, ValueError):
            bias = ()
        if len(bias) != 4 or not all(np.isfinite(bias)):
            raise MeasureError(f"playback point {number} of {instance.describe()}: expected (Vd, Vg, Vs, Vb), "
                               f"got {entry!r}")
        points.append(Point(instance, "current", label, bias))
        points.append(Point(instance, "capacitance", label, bias))
    return points


# Reference runs

def reference_deck(instances, points, process, temp, models) -> str:
    number = {instance: index for index, instance in enumerate(instances)}
    devices = []
    for instance, index in number.items():
        devices += [f"v{terminal}{index} {terminal}{index} 0 0" for terminal in "dgsb"]
        devices.append(f"xm{index} d{index} g{index} s{index} b{index} {instance.model} w={instance.w!r} "
                       f"l={instance.l!r} nf={instance.nf} ad={instance.ad!r} as={instance.as_!r} "
                       f"pd={instance.pd!r} ps={instance.ps!r}")
    lines = ["set num_threads=1"]
    omega = f"(2*pi*{FREQUENCY!r})"
    for position, point in enumerate(points):
        index = number[point.instance]
        for terminal, value in zip("dgsb", point.bias):
            lines.append(f"alter v{terminal}{index} = {value!r}")
        if point.kind == "current":
            lines += ["op", f"let value = -i(vd{index})", f'echo "{MARK} {position} id $&value"',
                      f"let value = -i(vb{index})", f'echo "{MARK} {position} ib $&value"']
        else:
            lines += [f"alter vg{index} acmag = 1", f"ac lin 1 {FREQUENCY!r} {FREQUENCY!r}",
                      f"let value = imag(-i(vg{index}))/{omega}", f'echo "{MARK} {position} cgg $&value"',
                      f"alter vg{index} acmag = 0", f"alter vd{index} acmag = 1",
                      f"ac lin 1 {FREQUENCY!r} {FREQUENCY!r}",
                      f"let value = imag(i(vg{index}))/{omega}", f'echo "{MARK} {position} cgd $&value"',
                      f"alter vd{index} acmag = 0"]
        lines.append("destroy all")
    template = string.Template(DECK.read_text())
    return template.substitute(models=str(models), process=process.lower(), temp=f"{float(temp):g}",
                               gmin=f"{GMIN!r}", devices="\n".join(devices), points="\n".join(lines))


def quantities(point: Point) -> tuple:
    return CURRENTS if point.kind == "current" else ("cgg", "cgd")


def parse_reference(output: str, points: list[Point], name: str) -> list[dict]:
    """Values that ngspice printed for each point; anything missing or garbled is an error."""
    found: dict[tuple, str] = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == MARK:
            if len(words) != 4:
                raise MeasureError(f"{name}: garbled playback line {line.strip()!r}")
            found[(words[1], words[2])] = words[3]
    values = []
    for position, point in enumerate(points):
        entry = {}
        for quantity in quantities(point):
            text = found.get((str(position), quantity))
            where = f"{name}: {quantity} of {point.instance.describe()} at {point.label} {point.bias}"
            if text is None:
                raise MeasureError(f"{where} was not printed")
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{where} is not a number: {text!r}") from None
            if not np.isfinite(value):
                raise MeasureError(f"{where} is not finite: {text!r}")
            entry[quantity] = value
        values.append(entry)
    return values


def run_reference(instances, points, process, temp, workdir: Path, models, workers=None) -> list[dict]:
    from ..ngspice import default_workers, run_script

    workers = max(1, min(workers or default_workers(), len(instances)))
    groups = [instances[k::workers] for k in range(workers)]

    def work(item):
        number, group = item
        chosen = [point for point in points if point.instance in group]
        deck = reference_deck(group, chosen, process, temp, models)
        output = run_script(deck, Path(workdir) / f"run-{number}", "table_playback")
        return dict(zip(chosen, parse_reference(output, chosen, f"playback deck run-{number}")))

    merged = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for result in pool.map(work, enumerate(groups)):
            merged.update(result)
    return [merged[point] for point in points]


# Comparison

def table_values(tables: dict, points: list[Point]) -> list[dict]:
    values = [None] * len(points)
    for instance in {point.instance for point in points}:
        if instance not in tables:
            raise TableError(f"playback: no table for {instance.describe()}")
        chosen = [position for position, point in enumerate(points) if point.instance == instance]
        bias = np.array([points[position].bias for position in chosen])
        current, _, _, dq, outside = tables[instance].terminal(*bias.T, clamp=True)
        for row, position in enumerate(chosen):
            if outside[row]:
                tables[instance].check(*bias[row])
            values[position] = {"id": float(current[row, 0]), "ib": float(current[row, 3]),
                                "cgg": float(dq[row, 1, 1]), "cgd": float(-dq[row, 1, 0])}
    return values


def compare(points: list[Point], ours: list[dict], reference: list[dict]) -> list[Row]:
    rows = []
    for point, table, measured in zip(points, ours, reference):
        for quantity in quantities(point):
            rows.append(Row(point, quantity, table[quantity], measured[quantity]))
    return rows


def run_playback(instances, process, temp, points=None, workdir=Path("build/playback"), tables=None,
                 vdd_max=1.98, spacing=SPACING, models=None, workers=None, cache=Path("build/tables")) -> Report:
    """points: recorded biases for caller_points, one list for every device or a dict by instance."""
    from .. import kit

    instances = sorted(set(instances), key=lambda item: item.describe())
    if not instances:
        raise MeasureError("playback: no device to check")
    models = Path(models) if models is not None else kit.write_fet_library(process, Path(workdir) / "models")
    if tables is None:
        tables = build_tables(instances, process, temp, vdd_max=vdd_max, cache=cache, workers=workers,
                              spacing=spacing, models=models)
    planned = []
    for instance in instances:
        planned += current_points(instance, vdd_max, spacing)
        planned += capacitance_points(instance, vdd_max, spacing)
        recorded = points.get(instance, []) if isinstance(points, dict) else (points or [])
        planned += caller_points(instance, recorded)
    ours = table_values(tables, planned)
    reference = run_reference(instances, planned, process, temp, workdir, models, workers)
    return Report(process.lower(), float(temp), compare(planned, ours, reference))


# Points recorded from a transient

def recorded_biases(deck: Path, tables: dict, params: list[dict], times: int = RECORDED_TIMES) -> dict:
    """Instance -> (label, (Vd, Vg, Vs, Vb)) of each of its devices at evenly spaced times over the edge.

    The deck runs once in our solver with one batch member for each parameter set. The edge
    runs from the first to the last moment at which any node is away from both its initial and
    its final voltage.
    """
    from ..decks import solve_points
    from ..solver import _instance

    solved = solve_points(deck, params, tables, why=", so the edge is not known")
    circuits = solved.circuits
    batch_of = {member: (waves, position) for members, waves in solved.batches
                for position, member in enumerate(members)}

    found: dict[Instance, list] = {}
    for member, point in enumerate(params):
        waves, position = batch_of[member]
        voltages = waves.voltages[:, position, :]
        start, stop = _edge(waves.time, voltages, f"{deck} at {point}")
        moments = np.linspace(start, stop, times)
        sampled = {node: np.interp(moments, waves.time, voltages[:, column])
                   for column, node in enumerate(waves.nodes)}
        sampled.update({node: np.zeros(times) for node in GROUND})
        for mos in circuits[member].mos:
            terminals = [sampled[node] for node in (mos.d, mos.g, mos.s, mos.b)]
            name = mos.name.split(".")[-1]
            found.setdefault(_instance(mos), []).extend(
                (f"{name} {member} {1e12 * moments[step]:.1f} ps", tuple(float(wave[step]) for wave in terminals))
                for step in range(times))
    return found


def _edge(time: np.ndarray, voltages: np.ndarray, where: str) -> tuple[float, float]:
    swing = np.max(np.abs(voltages))
    margin = EDGE_SHARE * swing
    moving = (np.abs(voltages - voltages[0]) > margin) & (np.abs(voltages - voltages[-1]) > margin)
    active = np.flatnonzero(np.any(moving, axis=1))
    if swing == 0.0 or active.size == 0:
        raise MeasureError(f"{where}: no node moved by more than {100 * EDGE_SHARE:g}% of {swing:.3g} V")
    return float(time[max(active[0] - 1, 0)]), float(time[min(active[-1] + 1, len(time) - 1)])


def recorded_params(spec, grid) -> list[dict]:
    """Both edges of the first arc of a cell, at its smallest slew and load."""
    from ..arcs import arc_params, arc_points

    points = [point for point in arc_points(spec, grid) if point.row == 0 and point.column == 0]
    if not points:
        raise MeasureError(f"{spec.name}: no arc to record biases from")
    first = points[0]
    chosen = [point for point in points if point.pin == first.pin and point.side == first.side]
    return [arc_params(spec, grid, point) for point in chosen]


# Corner files and the command line

@dataclass
class CornerSet:
    """What the check needs at one process and temperature."""
    instances: set
    records: list                # (arc deck, parameter sets)


def corner_sets(corner_file: Path, build: Path, record: str = RECORDED_CELL) -> dict:
    """(process, temp) -> instances of the netlists and the arc decks that `kitrap characterise` wrote."""
    from ..flow import plan
    from ..solver import instances_of
    from ..spice import flatten, parse_file

    grid, jobs = plan(corner_file)
    found: dict[tuple, CornerSet] = {}
    for job in jobs:
        key = (job.corner.process, float(job.corner.temp))
        entry = found.setdefault(key, CornerSet(set(), []))
        for spec in job.cells:
            path = build / job.corner.name / f"{spec.name}.sp"
            if not path.is_file():
                raise KitrapError(f"{path} not found: run kitrap characterise first")
            deck = parse_file(path, title=False)
            circuit = flatten(deck, top=next(iter(deck.subckts)))
            entry.instances.update(instances_of([circuit]))
            if spec.name == record:
                arc = build / "decks" / job.corner.name / f"{spec.name}.arc.sp"
                if not arc.is_file():
                    raise KitrapError(f"{arc} not found: run kitrap characterise first")
                entry.records.append((arc, recorded_params(spec, grid)))
    for (process, temp), entry in found.items():
        if not entry.records:
            raise KitrapError(f"{corner_file}: no {record} at {process} {temp:g} C to record biases from")
    return found


PENDING = Path("signoff/pending")
LISTED = "miss/playback/"
# a listed miss holds its measured error as "R times the bound", and must still miss by that much
LISTED_RATIO = re.compile(r"(\d+(?:\.\d+)?) times the (?:\d+% )?bound")
LISTED_SPREAD = 0.1


def miss_key(report: Report, row: Row, biased: bool = False) -> str:
    """The row's key on the pending list. Where misses of one device and quantity share a label, each key
    also carries the gate and body bias (V) of its point."""
    instance = row.point.instance
    device = f"{instance.model}_w{instance.w:g}_l{instance.l:g}_ad{instance.ad:g}_as{instance.as_:g}"
    label = row.point.label.replace(" ", "_")
    if biased:
        _, gate, _, body = row.point.bias
        label += f"_vg{gate:.3f}_vb{body:.3f}"
    return f"{LISTED}{report.process}_{report.temp:g}/{row.quantity}/{device}/{label}"


def listed_misses(pending: Path = PENDING) -> dict[str, float | None]:
    """Playback misses that stand on the pending list, with the ratio to the bound that each states."""
    if not pending.is_file():
        return {}
    listed = {}
    for line in pending.read_text().splitlines():
        words = line.split(maxsplit=1)
        if not words or line.startswith("#") or not words[0].startswith(LISTED):
            continue
        found = LISTED_RATIO.search(words[1] if len(words) > 1 else "")
        listed[words[0]] = float(found.group(1)) if found else None
    return listed


def judge(report: Report, listed: dict) -> tuple[bool, list[str]]:
    """A miss passes only when its own row is listed with the error it still has, within a tenth."""
    lines, passed = [], True
    shared: dict[str, int] = {}
    for row in report.rows:
        if not row.passed:
            shared[miss_key(report, row)] = shared.get(miss_key(report, row), 0) + 1
    missed: dict[str, list[Row]] = {}
    for row in report.rows:
        if not row.passed:
            key = miss_key(report, row, biased=shared[miss_key(report, row)] > 1)
            missed.setdefault(key, []).append(row)
    for key, rows in sorted(missed.items()):
        if key not in listed:
            passed = False
            continue
        stated = listed[key]
        if len(rows) != 1:
            lines.append(f"listed miss matches {len(rows)} rows, so it cannot stand: {key}")
            passed = False
        elif stated is None:
            lines.append(f"listed miss states no 'R times the bound': {key}")
            passed = False
        elif abs(rows[0].ratio - stated) > LISTED_SPREAD * stated:
            lines.append(f"listed miss now at {rows[0].ratio:.2f} times its bound, listed at {stated:g}: {key}")
            passed = False
        else:
            lines.append(f"listed miss at {rows[0].ratio:.2f} times its bound: {key}")
    prefix = f"{LISTED}{report.process}_{report.temp:g}/"
    for key in sorted(listed):
        if key.startswith(prefix) and key not in missed:
            lines.append(f"listed miss that no longer misses, remove its row: {key}")
            passed = False
    return passed and bool(report.rows), lines


def run_for_corners(corner_file: Path, build: Path, record: str = RECORDED_CELL,
                    pending: Path = PENDING) -> tuple[bool, str]:
    texts, passed = [], True
    listed = listed_misses(pending)
    for (process, temp), entry in sorted(corner_sets(corner_file, build, record).items()):
        started = time.time()
        instances = sorted(entry.instances, key=lambda item: item.describe())
        tables = build_tables(instances, process, temp, cache=cache_folder(build))
        recorded: dict[Instance, list] = {}
        for deck, params in entry.records:
            for instance, biases in recorded_biases(deck, tables, params).items():
                recorded.setdefault(instance, []).extend(biases)
        report = run_playback(instances, process, temp, points=recorded, tables=tables,
                              workdir=build / "checks" / "playback" / f"{process}_{temp:g}")
        verdict, notes = judge(report, listed)
        passed = passed and verdict
        count = sum(len(biases) for biases in recorded.values())
        texts.append("\n".join([report.text()] + notes) +
                     f"\n({count} biases recorded from {record}, {time.time() - started:.0f} s)")
    if not texts:
        return False, "table playback: no corner to check"
    return passed, "\n\n".join(texts)


def parse_instance(text: str) -> Instance:
    """MODEL,W,L[,NF,AD,AS,PD,PS] with W and L in um, areas in um^2 and perimeters in um."""
    fields = [field.strip() for field in text.split(",")]
    if len(fields) not in (3, 8):
        raise KitrapError(f"--instance {text!r}: expected MODEL,W,L or MODEL,W,L,NF,AD,AS,PD,PS")
    try:
        numbers = [float(field) for field in fields[1:]]
    except ValueError:
        raise KitrapError(f"--instance {text!r}: W, L and the rest must be numbers") from None
    if len(numbers) == 2:
        return Instance(fields[0].lower(), numbers[0], numbers[1])
    w, l, nf, ad, as_, pd, ps = numbers
    return Instance(fields[0].lower(), w, l, int(nf), ad, as_, pd, ps)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m kitrap.checks.playback",
                                     description="Device tables against direct ngspice runs.")
    parser.add_argument("--process")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--instance", action="append", default=[], help="MODEL,W,L[,NF,AD,AS,PD,PS]")
    parser.add_argument("--corners", type=Path, help="corner file whose characterised netlists to check")
    parser.add_argument("--build", type=Path, default=Path("build"))
    arguments = parser.parse_args(argv)
    try:
        if arguments.corners:
            passed, text = run_for_corners(arguments.corners, arguments.build)
        else:
            if not arguments.instance or arguments.process is None or arguments.temp is None:
                parser.error("give --corners, or --process, --temp and at least one --instance")
            started = time.time()
            report = run_playback([parse_instance(text) for text in arguments.instance], arguments.process,
                                  arguments.temp, workdir=arguments.build / "checks" / "playback",
                                  cache=cache_folder(arguments.build))
            passed, text = report.passed, report.text() + f"\n({time.time() - started:.0f} s)"
    except KitrapError as error:
        print(f"table playback could not run: {error}", file=sys.stderr)
        return 2
    print(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
