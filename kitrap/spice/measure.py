""".meas tran lines, their evaluation on waveforms, and the printed results of both engines."""

import math
import re
import struct
from dataclasses import dataclass, replace

import numpy as np

from ..errors import MeasureError
from .parser import Where, expression, split_parameter, split_tokens
from .values import LITERAL

NAME = re.compile(r"[a-z_][\w.]*")
PROBE = re.compile(r"([vi])\(([^(),\s]+)\)")
EDGES = ("rise", "fall", "cross")


@dataclass(frozen=True)
class Crossing:
    """The time at which probe passes level, counted as ngspice counts it."""
    probe: str
    level: float
    edge: str = ""                  # rise, fall, cross, or "" for the first passage of any kind
    count: int | None = 1           # None for LAST
    delay: float = 0.0


@dataclass(frozen=True)
class Measure:
    name: str
    kind: str                       # delay, when, find_at, find_when, integ, max or min
    trig: Crossing | None = None    # the TRIG clause, or the WHEN condition
    targ: Crossing | None = None
    find: str | None = None         # the probe of FIND, INTEG, MAX and MIN
    at: float | None = None
    start: float = 0.0              # FROM of INTEG, MAX and MIN
    stop: float = 0.0               # TO of INTEG, MAX and MIN, 0 for the end of the run


@dataclass(frozen=True)
class MeasureSpec:
    """A parsed .meas line whose values are still expressions."""
    measure: Measure
    expressions: tuple
    where: Where

    @property
    def name(self):
        return self.measure.name

    def probes(self) -> list[str]:
        measure = self.measure
        found = [measure.find] if measure.find else []
        for crossing in (measure.trig, measure.targ):
            if crossing is not None:
                found.append(crossing.probe)
        return found

    def resolve(self, evaluate) -> Measure:
        """Measure with numbers; evaluate(expression, what) -> float."""
        measure = self.measure
        values = {key: evaluate(value, key.replace("_", " ")) for key, value in self.expressions}
        for clause in ("trig", "targ"):
            crossing = getattr(measure, clause)
            if crossing is None:
                continue
            crossing = replace(crossing, level=values.get(f"{clause}_val", crossing.level),
                               delay=values.get(f"{clause}_td", crossing.delay))
            measure = replace(measure, **{clause: crossing})
        for key, field_name in (("at", "at"), ("from", "start"), ("to", "stop")):
            if key in values:
                measure = replace(measure, **{field_name: values[key]})
        return measure


# parsing
def parse_measure(line: str, where: Where) -> MeasureSpec:
    tokens = split_tokens(re.sub(r",\s+", ",", line.lower()), where)
    if len(tokens) < 4:
        raise where.error("incomplete .meas line")
    if tokens[1] != "tran":
        raise where.error(f".meas {tokens[1]} is not supported, only .meas tran")
    name, kind, rest = tokens[2], tokens[3], tokens[4:]
    if not NAME.fullmatch(name):
        raise where.error(f"measure name {name!r} is not a plain name")
    expressions = []
    if kind == "trig":
        if "targ" not in rest:
            raise where.error(f"measure {name}: TRIG without TARG")
        split = rest.index("targ")
        trig = _clause(rest[:split], "trig", name, where, expressions, trigger=True)
        targ = _clause(rest[split + 1:], "targ", name, where, expressions, trigger=True)
        measure = Measure(name, "delay", trig=trig, targ=targ)
    elif kind == "when":
        measure = Measure(name, "when", trig=_when(rest, name, where, expressions))
    elif kind == "find":
        if not rest:
            raise where.error(f"measure {name}: FIND without a probe")
        probe = _probe(rest[0], name, where)
        tail = rest[1:]
        if len(tail) == 1 and split_parameter(tail[0])[0] == "at":
            at = split_parameter(tail[0])[1]
            expressions.append(("at", expression(at, where, f"AT of {name}", LITERAL)))
            measure = Measure(name, "find_at", find=probe, at=math.nan)
        elif tail and tail[0] == "when":
            measure = Measure(name, "find_when", find=probe, trig=_when(tail[1:], name, where, expressions))
        else:
            raise where.error(f"measure {name}: FIND needs AT=time or WHEN v(node)=value")
    elif kind in ("integ", "max", "min"):
        if not rest:
            raise where.error(f"measure {name}: {kind.upper()} without a probe")
        probe = _probe(rest[0], name, where)
        options = _options(rest[1:], name, where, {"from", "to"})
        for key in ("from", "to"):
            if key in options:
                value = expression(options[key], where, f"{key.upper()} of {name}", LITERAL)
                expressions.append((key, value))
        measure = Measure(name, kind, find=probe)
    else:
        raise where.error(f"measure {name}: {kind.upper()} is not supported "
                          f"(TRIG/TARG, WHEN, FIND, INTEG, MAX, MIN)")
    return MeasureSpec(measure, tuple(expressions), where)


def _probe(text, name, where):
    if re.fullmatch(r"v\([^()]*,[^()]*\)", text):
        raise where.error(f"measure {name}: ngspice's .meas cannot read a differential probe {text}")
    if not PROBE.fullmatch(text):
        raise where.error(f"measure {name}: {text!r} is not v(node) or i(source)")
    kind, node = PROBE.fullmatch(text).groups()
    return f"{kind}({'0' if node == 'gnd' else node})"


def _clause(tokens, clause, name, where, expressions, trigger=False):
    if not tokens:
        raise where.error(f"measure {name}: {clause.upper()} without a probe")
    probe = _probe(tokens[0], name, where)
    options = _options(tokens[1:], name, where, {"val", "td", *EDGES})
    if "val" not in options:
        raise where.error(f"measure {name}: {clause.upper()} without VAL=")
    edge, count = _edge(options, name, where, required=trigger)
    expressions.append((f"{clause}_val", expression(options["val"], where, f"VAL of {name}", LITERAL)))
    if "td" in options:
        expressions.append((f"{clause}_td", expression(options["td"], where, f"TD of {name}", LITERAL)))
    return Crossing(probe, math.nan, edge, count, 0.0)


def _when(tokens, name, where, expressions):
    if not tokens:
        raise where.error(f"measure {name}: WHEN without a condition")
    probe_text, level = split_parameter(tokens[0])
    if probe_text is None:
        raise where.error(f"measure {name}: WHEN needs v(node)=value")
    probe = _probe(probe_text, name, where)
    if PROBE.fullmatch(level):
        raise where.error(f"measure {name}: WHEN against another probe is not supported")
    options = _options(tokens[1:], name, where, {"td", *EDGES})
    edge, count = _edge(options, name, where, required=False)
    expressions.append(("trig_val", expression(level, where, f"WHEN value of {name}", LITERAL)))
    if "td" in options:
        expressions.append(("trig_td", expression(options["td"], where, f"TD of {name}", LITERAL)))
    return Crossing(probe, math.nan, edge, count, 0.0)


def _options(tokens, name, where, allowed):
    options = {}
    for token in tokens:
        key, value = split_parameter(token)
        if key is None or key not in allowed:
            raise where.error(f"measure {name}: {token!r} is not supported here "
                              f"({', '.join(sorted(allowed)).upper()})")
        if key in options:
            raise where.error(f"measure {name}: {key.upper()} given twice")
        options[key] = value
    return options


def _edge(options, name, where, required):
    given = [edge for edge in EDGES if edge in options]
    if len(given) > 1:
        raise where.error(f"measure {name}: give only one of RISE, FALL and CROSS")
    if not given:
        if required:
            raise where.error(f"measure {name}: RISE, FALL or CROSS must be given")
        return "", 1
    edge, text = given[0], options[given[0]]
    if text == "last":
        return edge, None
    if not re.fullmatch(r"\d+", text) or int(text) < 1:
        raise where.error(f"measure {name}: {edge.upper()}={text} must be a whole number from 1 or LAST")
    return edge, int(text)


def require_measures(deck, points: list[dict], results: list[dict], why: str = ""):
    """Every measure of every run must be found; the first run that misses one names the deck, the
    measures and its parameters."""
    for point, result in zip(points, results, strict=True):
        missing = [name for name, value in result.items() if value is None]
        if missing:
            raise MeasureError(f"{deck}: measures {missing} not found at {point}{why}")


# evaluation
def evaluate(measures, time, probe) -> dict[str, np.ndarray]:
    """Each measure for every batch member, NaN where ngspice would report it failed."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2:
        raise MeasureError(f"measure evaluation needs a time axis of at least two points, got {time.shape}")
    waves = {}

    def wave(expr):
        if expr not in waves:
            values = np.asarray(probe(expr), dtype=float)
            if values.ndim == 1:
                values = values[:, None]
            if values.ndim != 2 or values.shape[0] != len(time):
                raise MeasureError(f"probe {expr} returned shape {values.shape} for {len(time)} time points")
            waves[expr] = values
        return waves[expr]

    results = {}
    for measure in measures:
        if measure.kind == "delay":
            start = _crossings(time, wave(measure.trig.probe), measure.trig)
            end = _crossings(time, wave(measure.targ.probe), measure.targ)
            value = end - start
        elif measure.kind == "when":
            value = _crossings(time, wave(measure.trig.probe), measure.trig)
        elif measure.kind == "find_at":
            found = wave(measure.find)
            value = _value_at(time, found, np.full(found.shape[1], measure.at))
        elif measure.kind == "find_when":
            moment = _crossings(time, wave(measure.trig.probe), measure.trig)
            value = _value_at(time, wave(measure.find), moment)
        elif measure.kind == "integ":
            found = wave(measure.find)
            value = np.array([_integral(time, found[:, member], measure.start, measure.stop)
                              for member in range(found.shape[1])])
        elif measure.kind in ("max", "min"):
            found = wave(measure.find)
            value = _extreme(time, found, measure.start, measure.stop, measure.kind)
        else:
            raise MeasureError(f"measure {measure.name}: unknown kind {measure.kind}")
        value = np.where(np.isfinite(value), value, np.nan)
        results[measure.name] = value
    return results


def _crossings(time, values, crossing: Crossing) -> np.ndarray:
    return np.array([_crossing(time, values[:, member], crossing) for member in range(values.shape[1])])


def _crossing(time, values, crossing: Crossing) -> float:
    # Follows ngspice's WHEN search: samples before TD are dropped, the first two samples
    # after it set the side (a passage between them already counts as a rise), and from the
    # third sample on each change of side counts and is interpolated linearly.
    first = int(np.searchsorted(time, crossing.delay, side="left"))
    t, v = time[first:], values[first:]
    if len(t) < 3:
        return math.nan
    offset = v - crossing.level
    above = offset[1] >= 0
    rises = crosses = 1 if (above and offset[0] <= 0) else 0
    falls = 0
    sign = np.sign(offset)
    changes = np.nonzero((sign[2:] != sign[1:-1]) | (offset[2:] == 0))[0] + 2
    if len(changes) == 0 or changes[0] != 2:
        changes = np.concatenate([[2], changes])
    last = math.nan
    for k in changes:
        event = ""
        if not above and offset[k] >= 0:
            above, event = True, "rise"
            rises += 1
            crosses += 1
        elif above and offset[k] <= 0:
            above, event = False, "fall"
            falls += 1
            crosses += 1
        counts = {"rise": rises, "fall": falls, "cross": crosses}
        if crossing.edge and crossing.count is not None and counts[crossing.edge] == crossing.count:
            return _interpolate(t, v, k, crossing.level)
        if event and not crossing.edge:
            return _interpolate(t, v, k, crossing.level)
        if event and crossing.count is None and crossing.edge in ("cross", event):
            last = _interpolate(t, v, k, crossing.level)
    return last


def _interpolate(t, v, k, level):
    with np.errstate(divide="ignore", invalid="ignore"):
        return float(t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / np.float64(v[k] - v[k - 1]))


def _value_at(time, values, moments) -> np.ndarray:
    result = np.full(values.shape[1], np.nan)
    for member, moment in enumerate(moments):
        if not np.isfinite(moment) or moment < time[0] or moment > time[-1]:
            continue
        k = max(int(np.searchsorted(time, moment, side="left")), 1)
        t0, t1 = time[k - 1], time[k]
        v0, v1 = values[k - 1, member], values[k, member]
        with np.errstate(divide="ignore", invalid="ignore"):
            result[member] = v0 + (moment - t0) * (v1 - v0) / np.float64(t1 - t0)
    return result


def _integral(time, values, start, stop) -> float:
    # ngspice moves the first sample at or after FROM onto FROM and the first sample after TO
    # onto TO, each by interpolation, and then applies Simpson's 3/8 or 1/3 rule where
    # neighbouring steps are equal (within 100 ulps) and the trapezoidal rule elsewhere.
    xs, ys = [], []
    for k in range(len(time)):
        x, y = float(time[k]), float(values[k])
        if x < start:
            continue
        if stop != 0.0 and x > stop:
            if not _almost_equal(x, stop):
                y = _line(time, values, k, stop)
                x = stop
            xs.append(x)
            ys.append(y)
            break
        if not xs and start != 0.0 and k > 0 and not _almost_equal(x, start):
            y = _line(time, values, k, start)
            x = start
        xs.append(x)
        ys.append(y)
    # an empty window is not found, where ngspice would print 0
    if len(xs) < 2:
        return math.nan
    widths = [xs[k + 1] - xs[k] for k in range(len(xs) - 1)] + [0.0, 0.0]
    total, k, size = 0.0, 0, len(xs)
    # a zero-width step at the end may reach past the samples, where its weight is zero
    ys = ys + [0.0, 0.0, 0.0]
    while k < size - 1:
        if _almost_equal(widths[k], widths[k + 1]) and _almost_equal(widths[k], widths[k + 2]):
            total += 3 * widths[k] * (ys[k] + 3 * (ys[k + 1] + ys[k + 2]) + ys[k + 3]) / 8.0
            k += 3
        elif _almost_equal(widths[k], widths[k + 1]):
            total += widths[k] * (ys[k] + 4 * ys[k + 1] + ys[k + 2]) / 3.0
            k += 2
        else:
            total += widths[k] * (ys[k] + ys[k + 1]) / 2.0
            k += 1
    return total


def _extreme(time, values, start, stop, kind) -> np.ndarray:
    # ngspice takes the samples inside FROM..TO as they are, without interpolating the ends
    inside = time >= start
    if stop != 0.0:
        inside &= time <= stop
    # an empty window is not found, where ngspice would print 0
    if not np.any(inside):
        return np.full(values.shape[1], np.nan)
    picked = values[inside]
    return picked.max(axis=0) if kind == "max" else picked.min(axis=0)


def _line(time, values, k, x):
    slope = (values[k] - values[k - 1]) / (time[k] - time[k - 1])
    return float(values[k - 1] + slope * (x - time[k - 1]))


def _almost_equal(a, b, ulps=100):
    if a == b:
        return True
    first, second = (struct.unpack("<q", struct.pack("<d", value))[0] for value in (a, b))
    first = first if first >= 0 else -(1 << 63) - first
    second = second if second >= 0 else -(1 << 63) - second
    return abs(first - second) <= ulps


# printed results
NUMBER = r"[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?|inf(?:inity)?|nan)"
RESULT = re.compile(
    rf"^\s*(?P<name>[a-z_][\w.#:$\[\]-]*)\s*=\s*(?P<value>{NUMBER}|failed)"
    rf"(?:\s+targ=\s*{NUMBER}\s+trig=\s*{NUMBER}|\s+from=\s*{NUMBER}\s+to=\s*{NUMBER}|\s+at=\s*{NUMBER})?\s*$",
    re.IGNORECASE)
ASSIGNMENT = re.compile(r"^\s*(?P<name>[a-z_][\w.#:$\[\]-]*)\s*=", re.IGNORECASE)
FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(?P<name>[^\s]+)\s.*\bfailed!\s*$", re.IGNORECASE)
ERROR_NAMED = re.compile(r"^\s*Error: measure\s+(?P<name>\S+)\s+\S+\s*:\s*(?P<reason>.*?)\s*$", re.IGNORECASE)
ERROR_PLAIN = re.compile(r"^\s*Error:\s*(?P<reason>no such vector.*?)\s*$", re.IGNORECASE)
NOT_FOUND = "out of interval"
# ngspice's closing memory report has one single-word line of the same shape
REPORT_WORDS = {"stack"}


def parse_output(text: str, names=None) -> dict[str, float | None]:
    """Measure results printed by ngspice or by our solver; None for a measure that was not found.

    ngspice prints the failure of a .meas line on stderr, so text should hold both streams.
    Because stderr carries no run marks, a failure line never overrides a value printed for
    the same name. With names given, each of them must appear as a value or as a failure.
    """
    values: dict[str, float] = {}
    failed: set[str] = set()
    reasons: dict[str, str] = {}
    pending_reason = None

    for line in text.splitlines():
        match = ERROR_NAMED.match(line)
        if match:
            reasons[match.group("name").lower()] = match.group("reason")
            continue
        match = ERROR_PLAIN.match(line)
        if match:
            pending_reason = match.group("reason")
            continue
        match = FAILED.match(line)
        if match:
            name = match.group("name").lower()
            reason = reasons.pop(name, None) or pending_reason
            pending_reason = None
            if reason is not None and NOT_FOUND not in reason:
                raise MeasureError(f"measure {name} could not run: {reason}")
            failed.add(name)
            continue
        match = RESULT.match(line)
        if match:
            name = match.group("name").lower()
            text_value = match.group("value").lower()
            value = math.nan if text_value == "failed" else float(text_value)
            if not math.isfinite(value):
                failed.add(name)
            elif name in values and values[name] != value:
                raise MeasureError(f"measure {name} is printed twice with different values "
                                   f"({values[name]!r} and {value!r}); split the output per run first")
            else:
                values[name] = value
            continue
        match = ASSIGNMENT.match(line)
        if match and match.group("name").lower() not in REPORT_WORDS:
            raise MeasureError(f"cannot read measure result: {line.strip()}")
    # ngspice 45 prints 0 for a measure on a missing vector and the error only on stderr
    if pending_reason is not None:
        raise MeasureError(f"a measure could not run: {pending_reason}")

    results: dict[str, float | None] = {name: None for name in failed}
    results.update(values)
    for name in names or ():
        if name.lower() not in results:
            raise MeasureError(f"no result printed for measure {name.lower()}")
    return results


def format_results(results: dict) -> str:
    lines = []
    for name, value in results.items():
        if value is None or not math.isfinite(float(value)):
            lines.append(f"{name} = failed")
        else:
            lines.append(f"{name} = {float(value):.9e}")
    return "\n".join(lines) + "\n"
