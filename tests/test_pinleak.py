import pytest

from kitrap.checks.pinleak import Row, failures, worst, written_value
from kitrap.errors import KitrapError
from kitrap.libread import Group


def row(ours, reference):
    return Row("tt", "inv", "A rise_capacitance", "pF", ours, reference)


def test_five_percent_just_inside_and_past_both_ways():
    assert row(0.001049, 0.001).passed
    assert row(0.000951, 0.001).passed
    assert not row(0.001051, 0.001).passed
    assert not row(0.000949, 0.001).passed


def test_missing_or_garbled_written_value_fails():
    group = Group("pin", "A", {"capacitance": "abc"})
    with pytest.raises(KitrapError):
        written_value(group, "capacitance", "x")
    with pytest.raises(KitrapError):
        written_value(group, "rise_capacitance", "x")


def test_worst_row_in_both_orders():
    small, large = row(0.00101, 0.001), row(0.00096, 0.001)
    assert worst([small, large]) is large
    assert worst([large, small]) is large


def test_failures_list_misses_and_nothing_compared_fails():
    assert failures([row(0.001, 0.001), row(0.002, 0.001)]) == [row(0.002, 0.001)]
    with pytest.raises(KitrapError, match="nothing was compared"):
        failures([])


def test_zero_reference_fails_unless_ours_is_zero():
    assert not row(0.001, 0.0).passed
    assert row(0.0, 0.0).passed
