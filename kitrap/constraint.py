"""Constraint layer: the probe stimulus, the relaxed separation, the pass rule and the lockstep search of
setup, hold and clock pulse widths.

A probe passes when the output, read at a fixed time after the capturing edge, holds the right value, switches
after the clock's 50% point, and its delay from the clock is pushed out by no more than 10% of the delay at a
relaxed separation, which lies beyond both full input ramps plus 2 ns. A pulse probe must also not come in more
than 10% early.
"""

import math
from dataclasses import dataclass
from pathlib import Path

from .cells import PIN_LOAD, CellSpec, Grid
from .decks import DECKS, START, STEP, deck_fields, fill_path, latch_params, run_deck, write_deck
from .errors import MeasureError
from .search import BRACKET, search

RELAXED = 2e-9               # s past both full ramps
CHECK_AFTER = 2e-9           # s from the end of the capturing clock ramp to the reading of Q
DELAY_SHARE = 0.1
LEVEL_SHARE = 0.1            # Q must read within this share of the supply from its rail
PULSE_BRACKET = (0.0, 2e-9)
FAR = 1e-6                   # s, the time of an edge that a bench does not use
TIME_STEP = 1e-15            # s between PWL corners that fall together
WINDOW_QUANTUM = 1e-9        # s, the run length of a probe is rounded up to whole ones
MAY_FAIL = ("clock_to_q",)
PROBE = DECKS / "flop_probe.sp"


@dataclass(frozen=True)
class Probe:
    kind: str                # setup, hold, or the high or low clock pulse
    rises: bool              # the constrained data edge, or for a pulse the value captured
    data_slew: float         # ns
    clock_slew: float        # ns
    row: int | None          # position in the constraint index of the data slew, None between entries
    column: int | None       # and of the clock slew

    @property
    def captured(self) -> bool:
        return not self.rises if self.kind == "hold" else self.rises

    def describe(self, spec: CellSpec) -> str:
        if self.kind in ("setup", "hold"):
            edge = "rising" if self.rises else "falling"
            return (f"{self.kind} of {spec.data[0]} {edge}, {spec.data[0]} slew {self.data_slew:g} ns, "
                    f"{spec.clock} slew {self.clock_slew:g} ns")
        return f"{spec.clock} {self.kind} pulse capturing {int(self.rises)}, {spec.clock} slew {self.clock_slew:g} ns"


def probes(grid: Grid) -> list[Probe]:
    """Every point of the setup and hold tables for both data edges, and both pulse widths for each value
    at each clock slew."""
    index = grid.constraint
    found = [Probe(kind, rises, index[row], index[column], row, column)
             for kind in ("setup", "hold") for rises in (True, False)
             for row in range(len(index)) for column in range(len(index))]
    found += [Probe(kind, rises, index[0], index[column], 0, column)
              for kind in ("high", "low") for rises in (True, False) for column in range(len(index))]
    return found


def ramps(probe: Probe) -> tuple[float, float]:
    return probe.data_slew * 1e-9 / 0.6, probe.clock_slew * 1e-9 / 0.6


def relaxed(probe: Probe) -> float:
    data_ramp, clock_ramp = ramps(probe)
    if probe.kind in ("high", "low"):
        return clock_ramp + RELAXED
    return data_ramp + clock_ramp + RELAXED


def probe_params(probe: Probe, value: float) -> dict:
    """Sources and reading time of one probe at a separation or pulse width (s). Setup puts the data edge
    value before the clock edge and hold puts the data's return value after it, 50% to 50%. A pulse is
    value long between the 50% points of its two edges."""
    data_ramp, clock_ramp = ramps(probe)
    base = START + max(data_ramp, clock_ramp) / 2
    captured = int(probe.captured)
    params = {"d0": 1 - captured, "d1": captured, "d2": captured, "dramp": data_ramp, "dsecond": FAR,
              "c0": 0, "c1": 1, "c2": 1, "csecond": FAR}
    if probe.kind == "setup":
        params["dfirst"] = base + max(0.0, -value)
        params["cfirst"] = params["dfirst"] + value
        edge = params["cfirst"]
    elif probe.kind == "hold":
        params["dfirst"] = base
        params["cfirst"] = base + relaxed(probe) + max(0.0, -value)
        params["dsecond"] = params["cfirst"] + value
        params["d2"] = 1 - captured
        edge = params["cfirst"]
    else:
        params["dfirst"] = base
        params["cfirst"] = base + relaxed(probe)
        params["csecond"] = params["cfirst"] + value
        if probe.kind == "high":
            params["c2"] = 0
        else:
            params.update(c0=1, c1=0, c2=1)
        edge = params["csecond"]
    params["check"] = edge + clock_ramp / 2 + CHECK_AFTER
    params.update(latch_params(bool(params["c0"]), not probe.captured, not probe.captured))
    params.update(clock_corners(params.pop("c0"), params.pop("c1"), params.pop("c2"), params.pop("cfirst"),
                                params.pop("csecond"), clock_ramp))
    return params


def clock_corners(first: int, middle: int, last: int, first_time: float, second_time: float, ramp: float) -> dict:
    """The clock's PWL corners: level first, then middle after the edge centred on first_time, then last
    after the one on second_time. Where the ramps overlap, the levels add, as two sources in series would."""
    starts = (first_time - ramp / 2, second_time - ramp / 2)

    def level(t):
        share = [min(1.0, max(0.0, (t - start) / ramp)) for start in starts]
        return round(first + (middle - first) * share[0] + (last - middle) * share[1], 9)

    times = sorted([starts[0], starts[0] + ramp, starts[1], starts[1] + ramp])
    for k in range(1, len(times)):
        times[k] = max(times[k], times[k - 1] + TIME_STEP)
    corners = {"cv0": first}
    for k, t in enumerate(times, start=1):
        corners[f"ct{k}"] = t
        corners[f"cv{k}"] = level(t)
    return corners


def verdict(result: dict, probe: Probe, reference: float, vdd: float) -> bool:
    """Setup and hold take a push-out, so a Q that comes in early passes: a data edge near a slow clock
    ramp can speed CLK to Q by over 10%, and failing that made the pass region pass, fail, pass. A pulse keeps
    the early limit, because a clock that dips only part way lets D flow through both latches to Q before
    the clock's edge."""
    right = abs(result["captured"] - probe.captured * vdd) <= LEVEL_SHARE * vdd
    delay = result["clock_to_q"]
    if not right or delay is None or not delay > 0 or delay - reference > DELAY_SHARE * reference:
        return False
    return probe.kind in ("setup", "hold") or reference - delay <= DELAY_SHARE * reference


def probe_deck(spec: CellSpec, corner, netlist: Path, grid: Grid, folder: Path, template: Path = PROBE) -> Path:
    fields = deck_fields(spec, corner, netlist, f"kitrap {spec.name} setup, hold and pulse width probe at "
                                                 f"{corner.name}", folder)
    text = fill_path(template, **fields, load=f"{grid.load[PIN_LOAD] * 1e-12:g}", data=spec.data[0].lower(),
                     clock=spec.clock.lower())
    return write_deck(folder / f"{spec.name}.probe.sp", text)


def run_probes(deck: Path, cases: list[tuple[Probe, float]], engine: str, tables) -> list[dict]:
    """Each member runs to its own reading time rounded up to whole nanoseconds, so that a probe's run does
    not depend on the batch it is in. Our solver runs the members of one window as one batch."""
    params = [probe_params(probe, value) for probe, value in cases]
    steps = round(WINDOW_QUANTUM / STEP)
    for entry in params:
        entry["window"] = (math.ceil(entry["check"] / WINDOW_QUANTUM) * steps + 0.5) * STEP
    return run_deck(deck, params, engine, tables, MAY_FAIL)


def references(spec: CellSpec, corner, deck: Path, chosen: list[Probe], engine: str, tables) -> list[float]:
    """CLK to Q of each probe at its relaxed separation, which must capture."""
    results = run_probes(deck, [(probe, relaxed(probe)) for probe in chosen], engine, tables)
    delays = []
    for probe, result in zip(chosen, results):
        delay = result["clock_to_q"]
        right = abs(result["captured"] - probe.captured * corner.vdd) <= LEVEL_SHARE * corner.vdd
        if delay is None or not right or not delay > 0:
            raise MeasureError(f"{spec.name} at {corner.name}: {probe.describe(spec)}: at the relaxed separation "
                               f"of {relaxed(probe) * 1e9:g} ns Q reads {result['captured']:.3f} V, not "
                               f"{int(probe.captured)}, and CLK to Q is {delay!r}, so the clock does not reach "
                               f"the flop's output or the bench is wrong")
        delays.append(delay)
    return delays


def find(spec: CellSpec, corner, netlist: Path, grid: Grid, engine: str, tables, folder: Path,
         chosen: list[Probe] | None = None, template: Path = PROBE) -> dict[Probe, float]:
    """The passing end (s) of the search of each probe, all probes in lockstep."""
    chosen = probes(grid) if chosen is None else chosen
    deck = probe_deck(spec, corner, netlist, grid, folder, template)
    delays = references(spec, corner, deck, chosen, engine, tables)
    names = [f"{spec.name} at {corner.name}: {probe.describe(spec)}" for probe in chosen]

    def judge(members: list[int], values: list[float]) -> list[bool]:
        results = run_probes(deck, [(chosen[member], value) for member, value in zip(members, values)], engine,
                             tables)
        return [verdict(result, chosen[member], delays[member], corner.vdd)
                for member, result in zip(members, results)]

    brackets = [PULSE_BRACKET if probe.kind in ("high", "low") else BRACKET for probe in chosen]
    found = search(judge, len(chosen), names, bracket=brackets, passes_high=True)
    return dict(zip(chosen, found))
