"""Lockstep bisection: many searches at once, each with its own bracket, every round run as one batch.

A member's probe passes on one side of its bracket and fails on the other. A bracket whose ends agree is
doubled about zero, and one that no doubling opens stops the search. The search ends for a member once
its bracket is narrower than the resolution, and gives the passing end.
"""

import math
from dataclasses import dataclass

from .errors import MeasureError

BRACKET = (-2e-9, 2e-9)          # s
DOUBLINGS = 4
RESOLUTION = 1e-12               # s
SEARCH_STEPS = 12
SEARCH_SHARE = 0.002             # a load search stops within 0.2% of its target transition


@dataclass
class Bracket:
    passing: float
    failing: float

    @property
    def width(self) -> float:
        return abs(self.passing - self.failing)


def search(probe, count: int, names: list[str], bracket=BRACKET, doublings: int = DOUBLINGS,
           resolution: float = RESOLUTION, passes_high: bool | None = None) -> list[float]:
    """The passing end of each member's search. The bracket is one (low, high) for every member, or a list
    of one for each.

    probe(members, values) runs the listed members at the given values as one batch and returns whether
    each passed. With passes_high set, a member whose passing end lies on the other side stops the search,
    since its bench is then judging the wrong value.
    """
    if len(names) != count:
        raise MeasureError(f"search of {count} members given {len(names)} names")
    starts = list(bracket) if isinstance(bracket, list) else [bracket] * count
    if len(starts) != count:
        raise MeasureError(f"search of {count} members given {len(starts)} brackets")
    if not resolution > 0 or doublings < 0:
        raise MeasureError(f"search resolution {resolution} or doublings {doublings} out of range")
    ends = []
    for name, given in zip(names, starts):
        low, high = sorted(given)
        if not low < high:
            raise MeasureError(f"{name}: search bracket {given} has no width")
        ends.append([low, high])

    verdicts = [[None, None] for _ in range(count)]
    waiting = list(range(count))
    for doubling in range(doublings + 1):
        members = [member for member in waiting for _ in (0, 1)]
        values = [ends[member][side] for member in waiting for side in (0, 1)]
        passed = _run(probe, members, values, names)
        for position, member in enumerate(members):
            verdicts[member][position % 2] = passed[position]
        waiting = [member for member in waiting if verdicts[member][0] == verdicts[member][1]]
        if not waiting:
            break
        if doubling == doublings:
            member = waiting[0]
            state = "passes" if verdicts[member][0] else "fails"
            raise MeasureError(f"{names[member]}: the search bracket does not open, the probe {state} at both "
                               f"{ends[member][0] * 1e9:g} and {ends[member][1] * 1e9:g} ns after {doublings} "
                               f"doublings")
        for member in waiting:
            ends[member] = [2 * ends[member][0], 2 * ends[member][1]]

    brackets = []
    for member in range(count):
        side = 1 if verdicts[member][1] else 0
        if passes_high is not None and bool(side) != passes_high:
            raise MeasureError(f"{names[member]}: the probe passes at {ends[member][side] * 1e9:g} ns and fails "
                               f"at {ends[member][1 - side] * 1e9:g} ns, the wrong way round for this bench")
        brackets.append(Bracket(ends[member][side], ends[member][1 - side]))

    active = [member for member in range(count) if brackets[member].width >= resolution]
    while active:
        values = [(brackets[member].passing + brackets[member].failing) / 2 for member in active]
        passed = _run(probe, active, values, names)
        for member, value, verdict in zip(active, values, passed):
            if verdict:
                brackets[member].passing = value
            else:
                brackets[member].failing = value
        active = [member for member in active if brackets[member].width >= resolution]
    return [bracket.passing for bracket in brackets]


def _run(probe, members: list[int], values: list[float], names: list[str]) -> list[bool]:
    passed = list(probe(members, values))
    if len(passed) != len(members):
        raise MeasureError(f"search probe gave {len(passed)} verdicts for {len(members)} runs "
                           f"({names[members[0]]} first)")
    for member, verdict in zip(members, passed):
        if not isinstance(verdict, bool):
            raise MeasureError(f"{names[member]}: search probe gave {verdict!r}, not a verdict")
    return passed


# the load at which an output reaches a transition, for max_capacitance
def positive(value) -> bool:
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def excess(transition_at, load: float, target: float, where: str) -> float:
    value = transition_at(load)
    if not positive(value):
        raise MeasureError(f"{where}: output transition {value!r} ns at {load:g} pF is not a positive number")
    return value - target


def search_load(transition_at, ends: tuple[float, float], target: float, where: str) -> float:
    """The load between the two ends at which transition_at(load), in ns, comes within SEARCH_SHARE of
    target: regula falsi with the Illinois step, at most SEARCH_STEPS runs past the ends."""
    for value in (*ends, target):
        if not positive(value):
            raise MeasureError(f"{where}: max_capacitance search given {value!r}, not a positive number")
    (low, high), tolerance = ends, SEARCH_SHARE * target
    low_excess, high_excess = (excess(transition_at, load, target, where) for load in ends)
    for load, gap in ((low, low_excess), (high, high_excess)):
        if abs(gap) <= tolerance:
            return load
    if low_excess * high_excess > 0:
        raise MeasureError(f"{where}: output transitions of {low_excess + target:.4g} ns at {low:g} pF and "
                           f"{high_excess + target:.4g} ns at {high:g} pF do not bracket max_transition "
                           f"{target:g} ns")

    for _ in range(SEARCH_STEPS):
        load = high - high_excess * (high - low) / (high_excess - low_excess)
        gap = excess(transition_at, load, target, where)
        if abs(gap) <= tolerance:
            return load
        if gap * high_excess < 0:
            low, low_excess = high, high_excess
        else:
            low_excess /= 2
        high, high_excess = load, gap
    raise MeasureError(f"{where}: max_capacitance search came no closer than {high_excess + target:.4g} ns "
                       f"to {target:g} ns in {SEARCH_STEPS} steps")
