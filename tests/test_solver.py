import math
import re
from pathlib import Path

import numpy as np
import pytest

from kitrap import ngspice
from kitrap.errors import SolverError
from kitrap.solver import Options, instances_of, simulate
from kitrap.spice import flatten, parse_file

CASES = Path(__file__).parent / "cases" / "spice"
STEP = CASES / "rc_step.sp"
DEVICE = CASES / "rc_device.sp"
LADDER = CASES / "rc_measures.sp"

VDD = 1.8
RAMP = 10e-12
EDGE = 1e-9


def ramp_response(tau, t):
    """Output of one RC section at time t (s) for the 0 to VDD ramp of rc_step.sp."""
    local = t - EDGE
    if local <= 0:
        return 0.0
    slope = VDD / RAMP
    if local <= RAMP:
        return slope * (local - tau * (1 - math.exp(-local / tau)))
    at_end = slope * (RAMP - tau * (1 - math.exp(-RAMP / tau)))
    return VDD + (at_end - VDD) * math.exp(-(local - RAMP) / tau)


def ramp_delay(tau):
    """50% delay from the input ramp to the output, closed form once the ramp has ended."""
    at_end = ramp_response(tau, EDGE + RAMP)
    return RAMP + tau * math.log(2 * (VDD - at_end) / VDD) - RAMP / 2


def circuits(path, points):
    deck = parse_file(path)
    return [flatten(deck, params=point) for point in points]


class TableStandIn:
    """Same interface as DeviceTable.terminal: a small drain-source conductance, with a
    drain voltage above limit either flagged outside the table or returned as NaN."""

    def __init__(self, limit=10.0, garbage=False, conductance=1e-9):
        self.limit = limit
        self.garbage = garbage
        self.conductance = conductance

    def terminal(self, vd, vg, vs, vb, clamp=True):
        vd, vg, vs, vb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vd, vg, vs, vb)))
        shape = vd.shape
        drain = self.conductance * (vd - vs)
        current = np.zeros(shape + (4,))
        current[..., 0], current[..., 2] = drain, -drain
        slope = np.zeros(shape + (4, 4))
        slope[..., 0, 0] = slope[..., 2, 2] = self.conductance
        slope[..., 0, 2] = slope[..., 2, 0] = -self.conductance
        high = vd > self.limit
        if self.garbage:
            current[..., 0] = np.where(high, np.nan, current[..., 0])
            high = np.zeros(shape, dtype=bool)
        return current, np.zeros(shape + (4,)), slope, np.zeros(shape + (4, 4)), high


def stand_in_tables(members, table):
    return {instance: table for instance in instances_of(members)}


# Against the exponential

def test_rc_delay_and_level_match_the_exponential():
    _, (result,) = simulate(circuits(STEP, [{}]), {}, name=str(STEP))
    assert result["delay"] == pytest.approx(ramp_delay(1e-9), rel=0.01)
    assert result["level"] == pytest.approx(ramp_response(1e-9, 3e-9), rel=0.01)


@pytest.mark.parametrize("resistances", [(1e3, 2e3), (2e3, 1e3)])
def test_batch_members_keep_their_own_delay(resistances):
    members = circuits(STEP, [{"rval": value} for value in resistances])
    _, results = simulate(members, {}, name=str(STEP))
    delays = [result["delay"] for result in results]
    expected = [ramp_delay(value * 1e-12) for value in resistances]
    assert delays == [pytest.approx(value, rel=0.01) for value in expected]
    assert expected[0] != pytest.approx(expected[1], rel=0.1)


def test_batch_of_two_topologies_fails():
    members = circuits(STEP, [{}]) + circuits(LADDER, [{}])
    with pytest.raises(SolverError, match="mixed.sp: batch members differ in topology"):
        simulate(members, {}, name="mixed.sp")


def test_missing_device_table_fails():
    with pytest.raises(SolverError, match=f"{re.escape(str(DEVICE))}: no device table for xn"):
        simulate(circuits(DEVICE, [{}]), {}, name=str(DEVICE))


# Non-convergence and table range

def test_operating_point_without_convergence_names_unknown_stepping_and_deck():
    # vin holds node in, so out is the only unknown
    with pytest.raises(SolverError, match=rf"{re.escape(str(STEP))}: operating point not found at t = 0 s: "
                                          rf"unknown out \(member 0\) did not converge \(1 iterations\) in "
                                          rf"source stepping at source scale 0, after gmin stepping stopped at "
                                          rf"gmin 0.001 S, the first step"):
        simulate(circuits(STEP, [{}]), {}, name=str(STEP), options=Options(operating_limit=1))


def test_transient_without_convergence_names_time_and_unknown():
    with pytest.raises(SolverError, match=rf"{re.escape(str(STEP))}: no convergence at t = 0 s, unknown out "
                                          rf"\(member 0\), step below 1 fs"):
        simulate(circuits(STEP, [{}]), {}, name=str(STEP), options=Options(newton_limit=1))


def test_garbage_table_at_the_operating_point_names_its_node():
    members = circuits(DEVICE, [{}])
    tables = stand_in_tables(members, TableStandIn(limit=-1.0, garbage=True))
    with pytest.raises(SolverError, match=r"operating point not found at t = 0 s: unknown out \(member 0\) did "
                                          r"not converge \(not finite\) in source stepping at source scale 0"):
        simulate(members, tables, name=str(DEVICE))


def test_garbage_table_stops_the_transient_where_it_starts():
    # the stand-in returns NaN once the drain passes 1.0 V, which the output reaches at about 1.816 ns
    members = circuits(DEVICE, [{}])
    tables = stand_in_tables(members, TableStandIn(limit=1.0, garbage=True))
    with pytest.raises(SolverError) as caught:
        simulate(members, tables, name=str(DEVICE))
    match = re.fullmatch(rf"{re.escape(str(DEVICE))}: no convergence at t = (\S+) s, unknown out \(member 0\), "
                         rf"step below 1 fs",
                         str(caught.value))
    assert match, str(caught.value)
    reaches = EDGE + RAMP + 1e-9 * math.log((VDD - ramp_response(1e-9, EDGE + RAMP)) / (VDD - 1.0))
    assert float(match.group(1)) == pytest.approx(reaches, rel=0.01)


def test_device_outside_its_table_names_device_bias_and_time():
    members = circuits(DEVICE, [{}])
    tables = stand_in_tables(members, TableStandIn(limit=1.0))
    with pytest.raises(SolverError) as caught:
        simulate(members, tables, name=str(DEVICE))
    match = re.fullmatch(rf"{re.escape(str(DEVICE))}: device xn \(member 0\) outside its table at t = (\S+) s: "
                         rf"Vgs = 1.8000 V, Vds = (\S+) V, Vbs = 0.0000 V", str(caught.value))
    assert match, str(caught.value)
    reaches = EDGE + RAMP + 1e-9 * math.log((VDD - ramp_response(1e-9, EDGE + RAMP)) / (VDD - 1.0))
    # the first accepted step past 1.0 V is reported, so within one step (tstop/50) after it
    assert reaches < float(match.group(1)) < reaches + 8e-9 / 50
    assert float(match.group(2)) > 1.0


def test_device_inside_its_table_runs():
    members = circuits(DEVICE, [{}])
    _, (result,) = simulate(members, stand_in_tables(members, TableStandIn()), name=str(DEVICE))
    # 1 nS across 1 pF hardly moves the RC delay of 1 ns * ln 2 after the edge
    assert result["rise"] == pytest.approx(EDGE + RAMP + 1e-9 * math.log(2 * (VDD - ramp_response(1e-9, EDGE + RAMP))
                                                                          / VDD), rel=0.01)


def test_step_limit_is_a_count():
    # the run takes 86 steps, and the allowance adds the 50 steps of its step limit (8 ns / 50) to max_steps
    waves, _ = simulate(circuits(STEP, [{}]), {}, name=str(STEP), options=Options(max_steps=36))
    assert len(waves.time) - 1 == 86
    with pytest.raises(SolverError, match="more than 85 time steps"):
        simulate(circuits(STEP, [{}]), {}, name=str(STEP), options=Options(max_steps=35))


# Against ngspice

@pytest.mark.ngspice
def test_ladder_measures_match_ngspice(tmp_path):
    missing = ["never", "never_when", "too_late"]
    (reference,) = ngspice.run_points(LADDER, [{}], may_fail=missing, workers=1, folder=tmp_path)
    _, (ours,) = simulate(circuits(LADDER, [{}]), {}, name=str(LADDER))
    assert [name for name, value in reference.items() if value is None] == missing
    assert [name for name, value in ours.items() if value is None] == missing

    # voltages within 1% of the 1.8 V swing, every other figure within 1% of itself
    voltages = {"level", "level_when"}
    for name, value in reference.items():
        if value is None:
            continue
        if name in voltages:
            assert ours[name] == pytest.approx(value, abs=0.018), name
        else:
            assert ours[name] == pytest.approx(value, rel=0.01), name



EXTREMES = CASES / "rc_extremes.sp"


@pytest.fixture(scope="module")
def extremes(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngspice")
    (reference,) = ngspice.run_points(EXTREMES, [{}], workers=1, folder=folder)
    _, (ours,) = simulate(circuits(EXTREMES, [{}]), {}, name=str(EXTREMES))
    return reference, ours


@pytest.mark.ngspice
@pytest.mark.parametrize("name", [
    "peak", "peak_first", "drawn", "returned",
    "low_second",
])
def test_extremes_match_ngspice(extremes, name):
    reference, ours = extremes
    assert ours[name] == pytest.approx(reference[name], rel=0.01)


@pytest.mark.ngspice
def test_extreme_of_an_empty_window(extremes):
    # ngspice prints 0 for a window without samples, which we take as not found
    reference, ours = extremes
    assert reference["nothing"] == 0.0
    assert ours["nothing"] is None


# Charge across breakpoints

CHARGE = CASES / "cap_charge.sp"


@pytest.mark.parametrize("ramp", [20e-12, 200e-12, 1e-9])
def test_integ_of_a_jumping_current_gives_the_charge(ramp):
    # with a tenth of the next segment as the first step after a breakpoint these came out 1 to 12% off
    _, (result,) = simulate(circuits(CHARGE, [{"ramp": ramp}]), {}, name=str(CHARGE))
    # approx's default absolute tolerance of 1e-12 would pass any charge of a few fC
    assert result["charge"] == pytest.approx(-2e-15 * VDD, rel=1e-3, abs=0)
    assert result["half"] == pytest.approx(-2e-15 * VDD / 2, rel=1e-3, abs=0)


# Voltage sources as constraints

HELD = Path(__file__).parent / "cases" / "engine" / "held_sources.sp"
LOOP = Path(__file__).parent / "cases" / "engine" / "source_loop.sp"


def test_held_nodes_and_source_currents_match_the_hand_calculation():
    # 1.3 V across 3 kOhm, the current entering V1's plus terminal from the circuit being negative
    _, (result,) = simulate(circuits(HELD, [{}]), {}, name=str(HELD))
    through = (1.8 - 0.5) / 3e3
    assert result["through"] == pytest.approx(through, rel=1e-6)
    assert result["supply"] == pytest.approx(-through, rel=1e-6)
    assert result["floating"] == pytest.approx(through, rel=1e-6)
    assert result["lower"] == pytest.approx(2e3 * through, rel=1e-6)
    assert result["upper"] == pytest.approx(2e3 * through + 0.5, rel=1e-6)


@pytest.mark.ngspice
def test_held_source_currents_match_ngspice(tmp_path):
    (reference,) = ngspice.run_points(HELD, [{}], workers=1, folder=tmp_path)
    _, (ours,) = simulate(circuits(HELD, [{}]), {}, name=str(HELD))
    for name, value in reference.items():
        assert ours[name] == pytest.approx(value, rel=1e-6), name


def test_a_loop_of_voltage_sources_fails():
    with pytest.raises(SolverError, match=rf"{re.escape(str(LOOP))}: voltage source v2 closes a loop"):
        simulate(circuits(LOOP, [{}]), {}, name=str(LOOP))


NO_OPERATING_POINT = Path(__file__).parent / "cases" / "engine" / "no_operating_point.sp"


def test_a_deck_without_operating_point_names_the_unknown_and_both_steppings():
    # a step that the voltage limit cut short never counts as converged, or this would stop at 418 V
    with pytest.raises(SolverError, match=rf"{re.escape(str(NO_OPERATING_POINT))}: operating point not found at "
                                          rf"t = 0 s: unknown float \(member 0\) did not converge \(100 iterations\) "
                                          rf"in source stepping at source scale 1e-07, after gmin stepping stopped "
                                          rf"at gmin \S+ S after 200 steps \(unknown float\)"):
        simulate(circuits(NO_OPERATING_POINT, [{}]), {}, name=str(NO_OPERATING_POINT))


OUTSIDE_AT_START = Path(__file__).parent / "cases" / "engine" / "outside_at_start.sp"


def test_operating_point_outside_the_tables_by_every_method_is_the_range_error():
    members = circuits(OUTSIDE_AT_START, [{}])
    tables = stand_in_tables(members, TableStandIn(limit=1.0))
    with pytest.raises(SolverError, match=rf"{re.escape(str(OUTSIDE_AT_START))}: device xn \(member 0\) outside "
                                          rf"its table at t = 0 s: Vgs = 1.8000 V, Vds = 1.8000 V"):
        simulate(members, tables, name=str(OUTSIDE_AT_START))


# Compiled stamping against NumPy

STAMPS = Path(__file__).parent / "cases" / "engine" / "stamps.sp"


def test_compiled_stamps_match_a_dense_numpy_build():
    from kitrap.solver import GMIN, Batch, _assemble

    members = circuits(STAMPS, [{}, {}])
    batch = Batch(members, stand_in_tables(members, TableStandIn()), name=str(STAMPS))
    rng = np.random.default_rng(7)
    size, nodes, devices = batch.size, batch.node_count + 1, len(batch.terminals)
    volts = rng.normal(size=(size, nodes))
    volts[:, -1] = 0.0
    looked_at = volts[:, batch.terminals] + rng.normal(scale=1e-3, size=(size, devices, 4))
    current, charge = rng.normal(size=(size, devices, 4)), rng.normal(size=(size, devices, 4))
    di, dq = rng.normal(size=(size, devices, 4, 4)), rng.normal(size=(size, devices, 4, 4))
    isources = np.array([[1e-6], [2e-6]])
    alpha = 2.0 / 1e-12
    flows, charges = np.zeros((size, nodes)), np.zeros((size, nodes))
    values = np.zeros((size, batch.value_count))
    _assemble(volts, batch.terminals, looked_at, current, charge, di, dq, batch.device_slots, batch.resistor_ends,
              batch.resistor_slots, batch.conductances, batch.capacitor_ends, batch.capacitor_slots,
              batch.capacitances, batch.gmin_slots, GMIN, alpha, batch.isource_ends, isources, flows, charges,
              values, True)

    # the same with NumPy on full node matrices, reduced onto the unknowns at the end
    unknown_of = batch.held.unknown_of
    reduce = np.zeros((batch.unknowns, nodes))
    for node in range(nodes - 1):
        if unknown_of[node] >= 0:
            reduce[unknown_of[node], node] = 1.0
    for member in range(size):
        matrix, flow, stored = np.zeros((nodes, nodes)), np.zeros(nodes), np.zeros(nodes)
        moved = volts[member, batch.terminals] - looked_at[member]
        for d, ends in enumerate(batch.terminals):
            np.add.at(matrix, (ends[:, None], ends[None, :]), di[member, d] + alpha * dq[member, d])
            np.add.at(flow, ends, current[member, d] + di[member, d] @ moved[d])
            np.add.at(stored, ends, charge[member, d] + dq[member, d] @ moved[d])
        for (a, b), g in zip(batch.resistor_ends, batch.conductances[member]):
            np.add.at(matrix, ([a, b, a, b], [a, b, b, a]), [g, g, -g, -g])
            flow[[a, b]] += [g * (volts[member, a] - volts[member, b]), -g * (volts[member, a] - volts[member, b])]
        for (a, b), c in zip(batch.capacitor_ends, batch.capacitances[member]):
            np.add.at(matrix, ([a, b, a, b], [a, b, b, a]), alpha * np.array([c, c, -c, -c]))
            stored[[a, b]] += [c * (volts[member, a] - volts[member, b]), -c * (volts[member, a] - volts[member, b])]
        matrix[np.arange(nodes - 1), np.arange(nodes - 1)] += GMIN
        flow[:-1] += GMIN * volts[member, :-1]
        (plus, minus), = batch.isource_ends
        flow[plus] += isources[member, 0]
        flow[minus] -= isources[member, 0]
        flow[-1] = stored[-1] = 0.0
        expected = reduce @ matrix @ reduce.T
        assert np.allclose(batch.pattern.dense(values[member]), expected, rtol=1e-12, atol=0)
        assert np.allclose(flows[member], flow, rtol=1e-12, atol=1e-300)
        assert np.allclose(charges[member], stored, rtol=1e-12, atol=1e-300)
