from pathlib import Path

import numpy as np
import pytest

from kitrap import bench, solver
from kitrap.solver import Batch, Transient, instances_of, simulate
from kitrap.spice import flatten, parse_file
from kitrap.tables import build_tables

ROOT = Path(__file__).resolve().parent.parent
# the CI corners hold these tables too, so the characterisation after the tests finds them in the cache
CACHE = ROOT / "build" / "tables"
VDD = 1.8

pytestmark = pytest.mark.ngspice


def circuits_of(deck, points=({},)):
    parsed = parse_file(deck)
    return [flatten(parsed, params=point) for point in points]


def tables_of(circuits):
    corner = bench.bench_corner()
    return build_tables(instances_of(circuits), corner.process, corner.temp, cache=CACHE)


class Terminals:
    """A device table seen only through terminal(), which sends the solver down its NumPy path."""

    def __init__(self, table):
        self.table = table

    def terminal(self, vd, vg, vs, vb, clamp=True):
        return self.table.terminal(vd, vg, vs, vb, clamp=clamp)


@pytest.fixture(scope="module")
def chain(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain")
    deck = bench.chain_deck(16, bench.bench_corner(), folder)
    members = circuits_of(deck, [{"slew": 20e-12}, {"slew": 400e-12}])
    return deck, members, tables_of(members)


def test_compiled_path_matches_the_numpy_lookup(chain):
    deck, members, tables = chain
    _, compiled = simulate(members, tables, name=str(deck))
    _, plain = simulate(members, {key: Terminals(table) for key, table in tables.items()}, name=str(deck))
    for ours, reference in zip(compiled, plain):
        for name, value in reference.items():
            assert ours[name] == pytest.approx(value, rel=1e-6), name
    assert compiled[0]["delay"] != pytest.approx(compiled[1]["delay"], rel=0.05)


def test_bypass_moves_no_delay(chain, monkeypatch):
    deck, members, tables = chain
    waves, bypassed = simulate(members, tables, name=str(deck))
    monkeypatch.setattr(solver, "BYPASS_VOLTS", 0.0)
    every, looked_up = simulate(members, tables, name=str(deck))
    assert waves.lookups < every.lookups / 2
    for ours, reference in zip(bypassed, looked_up):
        for name, value in reference.items():
            assert ours[name] == pytest.approx(value, rel=1e-5), name


def test_no_device_is_looked_up_twice_in_one_iteration(chain):
    deck, members, tables = chain
    waves, _ = simulate(members, tables, name=str(deck))
    assert waves.evaluations == waves.newton_iterations
    assert waves.lookups <= waves.evaluations * len(members) * len(members[0].mos)


def test_chain_of_1000_stages_finds_its_operating_point(tmp_path):
    deck = bench.chain_deck(1000, bench.bench_corner(), tmp_path)
    members = circuits_of(deck)
    assert not members[0].ic
    transient = Transient(Batch(members, tables_of(members), str(deck)))
    state = transient.operating_point()
    outputs = [state.volts[0, transient.batch.node_index[f"s{k}"]] for k in range(1, 1001)]
    expected = [VDD if k % 2 else 0.0 for k in range(1, 1001)]
    assert np.max(np.abs(np.array(outputs) - expected)) < 1e-3


def test_column_finds_its_written_operating_point(tmp_path):
    deck = bench.column_deck(bench.bench_corner(), tmp_path)
    members = circuits_of(deck)
    assert not members[0].ic
    transient = Transient(Batch(members, tables_of(members), str(deck)))
    state = transient.operating_point()
    nodes = transient.batch.node_index
    stored = [state.volts[0, nodes[f"xrow{row}.q"]] - state.volts[0, nodes[f"xrow{row}.qb"]]
              for row in range(16) if f"xrow{row}.q" in nodes]
    assert len(stored) == 16
    assert min(stored) > 0.9 * VDD


IDLE = ROOT / "tests" / "cases" / "engine" / "idle_column.sp"
IDLE_SET = ROOT / "tests" / "cases" / "engine" / "idle_column_set.sp"


def test_idle_latches_without_ic_stop_at_their_metastable_start():
    members = circuits_of(IDLE)
    with pytest.raises(solver.SolverError, match=r"idle_column.sp: the operating point is unstable, a "
                                                 r"disturbance on xrow\d\.qb? and xrow\d\.qb? \(member 0\) grows "
                                                 r"\S+ times a second; set those nodes with .ic"):
        simulate(members, tables_of(members), name=str(IDLE))


def test_idle_latches_set_by_ic_keep_their_data():
    members = circuits_of(IDLE_SET)
    _, (result,) = simulate(members, tables_of(members), name=str(IDLE_SET))
    assert result["q1"] < 0.01 and result["qb1"] > VDD - 0.01


IDLE_PARAMS = ROOT / "tests" / "cases" / "engine" / "idle_column_params.sp"


def test_each_member_keeps_the_data_of_its_own_ic():
    members = circuits_of(IDLE_PARAMS, [{"stored": 1}, {"stored": 0}, {"stored": 1}])
    _, results = simulate(members, tables_of(members), name=str(IDLE_PARAMS))
    assert [result["q1"] > VDD - 0.01 for result in results] == [True, False, True]
    assert [result["qb1"] < 0.01 for result in results] == [True, False, True]


def test_a_member_whose_ic_leaves_a_latch_idle_stops_the_batch():
    members = circuits_of(IDLE_PARAMS, [{"stored": 1}, {"stored": 1}, {"stored": 0.5}])
    with pytest.raises(solver.SolverError, match=r"the operating point is unstable, a disturbance on xrow1\.qb? and "
                                                 r"xrow1\.qb? \(member 2\)"):
        simulate(members, tables_of(members), name=str(IDLE_PARAMS))


def test_members_that_set_other_nodes_stop_the_batch():
    members = circuits_of(IDLE_PARAMS, [{"stored": 1}]) + circuits_of(IDLE_SET)
    members[1].ic.pop("xrow3.qb")
    with pytest.raises(solver.SolverError, match=r"member 1 sets .ic on .*; the members of a batch set the same "
                                                 r"nodes"):
        simulate(members, tables_of(members), name=str(IDLE_PARAMS))


ALL_HELD = ROOT / "tests" / "cases" / "engine" / "all_held.sp"


def test_circuit_without_unknowns_looks_its_devices_up(tmp_path):
    from kitrap import kit, ngspice

    text = ALL_HELD.read_text().replace(
        ".tran", f'.lib "{kit.write_fet_library("tt", tmp_path / "models")}" tt\n.temp 25\n.tran', 1)
    deck = tmp_path / ALL_HELD.name
    deck.write_text(text)
    members = circuits_of(deck)
    _, (ours,) = simulate(members, tables_of(members), name=str(deck))
    (reference,) = ngspice.run_points(deck, [{}], workers=1, folder=tmp_path / "ngspice")
    assert reference["drain"] < -1e-5
    assert ours["drain"] == pytest.approx(reference["drain"], rel=0.01)


def test_pivoting_solve_of_every_point_gives_the_same_chain(chain, monkeypatch):
    # a pivot ratio above 1 fails every pivot of the compiled loop, which sends each time point to the
    # Python loop and SciPy's pivoting LU
    deck, members, tables = chain
    _, direct = simulate(members, tables, name=str(deck))
    monkeypatch.setattr(solver, "PIVOT_RATIO", 2.0)
    _, pivoting = simulate(members, tables, name=str(deck))
    for ours, reference in zip(direct, pivoting):
        for name, value in reference.items():
            assert ours[name] == pytest.approx(value, rel=1e-6), name
