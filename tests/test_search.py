import pytest

from kitrap.errors import MeasureError
from kitrap.search import RESOLUTION, search


def boundary_probe(boundaries, calls=None, passes_high=True):
    """A probe that passes at or above each member's boundary (or at or below it), recording each batch."""
    def probe(members, values):
        if calls is not None:
            calls.append(list(members))
        if passes_high:
            return [value >= boundaries[member] for member, value in zip(members, values)]
        return [value <= boundaries[member] for member, value in zip(members, values)]
    return probe


def names(count):
    return [f"member {k}" for k in range(count)]


def test_each_member_ends_within_a_picosecond_on_its_passing_side():
    boundaries = [0.15e-9, -0.3e-9, 1.234e-9]
    found = search(boundary_probe(boundaries), 3, names(3))
    for value, boundary in zip(found, boundaries):
        assert boundary <= value < boundary + RESOLUTION


def test_a_negative_result_keeps_its_sign():
    found = search(boundary_probe([-0.518e-9]), 1, names(1))
    assert -0.518e-9 <= found[0] < -0.517e-9


def test_members_run_in_lockstep_and_drop_out_once_narrow():
    calls = []
    search(boundary_probe([0.1e-9, 0.7e-9], calls), 2, names(2))
    assert calls[0] == [0, 0, 1, 1]
    assert all(call == [0, 1] for call in calls[1:])
    # -2..2 ns is 4000 ps wide, so twelve halvings take it below 1 ps
    assert len(calls) == 1 + 12


def test_a_bracket_that_only_a_doubling_opens():
    calls = []
    found = search(boundary_probe([-0.2e-9, 5e-9], calls), 2, names(2))
    assert 5e-9 <= found[1] < 5e-9 + RESOLUTION
    # both ends of member 1 again at -4 and +4 ns, then at -8 and +8 ns
    assert calls[1] == [1, 1] and calls[2] == [1, 1]


def test_the_fourth_doubling_is_the_last():
    opened = search(boundary_probe([31.9e-9]), 1, names(1))
    assert 31.9e-9 <= opened[0] < 31.9e-9 + RESOLUTION
    with pytest.raises(MeasureError, match=r"member 0: the search bracket does not open, the probe fails at both "
                                           r"-32 and 32 ns after 4 doublings"):
        search(boundary_probe([32.5e-9]), 1, names(1))


def test_a_bracket_that_no_doubling_opens_names_its_member():
    with pytest.raises(MeasureError, match=r"^member 1: the search bracket does not open, the probe passes at both"):
        search(boundary_probe([0.0, -40e-9]), 2, names(2))


def test_a_bracket_given_high_end_first():
    found = search(boundary_probe([0.4e-9]), 1, names(1), bracket=(2e-9, -2e-9))
    assert 0.4e-9 <= found[0] < 0.4e-9 + RESOLUTION


def test_swapped_ends_find_the_boundary_or_stop_when_a_side_is_required():
    found = search(boundary_probe([0.25e-9], passes_high=False), 1, names(1))
    assert 0.25e-9 - RESOLUTION < found[0] <= 0.25e-9
    with pytest.raises(MeasureError, match=r"member 0: the probe passes at -2 ns and fails at 2 ns, the wrong way"):
        search(boundary_probe([0.25e-9], passes_high=False), 1, names(1), passes_high=True)


def test_each_member_has_its_own_bracket():
    found = search(boundary_probe([0.3e-9, 1.5e-9]), 2, names(2), bracket=[(-2e-9, 2e-9), (0.0, 2e-9)])
    assert 1.5e-9 <= found[1] < 1.5e-9 + RESOLUTION


@pytest.mark.parametrize("answer, message", [
    (lambda members, values: [True] * (len(members) - 1), r"search probe gave 1 verdicts for 2 runs"),
    (lambda members, values: [None] * len(members), r"member 0: search probe gave None, not a verdict"),
])
def test_a_garbled_probe_stops_the_search(answer, message):
    with pytest.raises(MeasureError, match=message):
        search(answer, 1, names(1))


def test_bad_arguments_stop_before_any_run():
    def never(members, values):
        raise AssertionError("the probe ran")
    with pytest.raises(MeasureError, match="no width"):
        search(never, 1, names(1), bracket=(1e-9, 1e-9))
    with pytest.raises(MeasureError, match="given 1 names"):
        search(never, 2, names(1))
    with pytest.raises(MeasureError, match="given 1 brackets"):
        search(never, 2, names(2), bracket=[(-2e-9, 2e-9)])
