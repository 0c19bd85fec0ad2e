import io
import math
from pathlib import Path

import pytest

from kitrap import bench
from kitrap.bench import (Case, Difference, Job, Row, chain_deck, chain_tstop, column_deck, complete, format_table,
                          parse_cases, parse_stages, worst_difference)
from kitrap.corners import Corner
from kitrap.errors import KitrapError, MeasureError
from kitrap.spice import flatten, parse_file

TT = Corner("tt_025C_1v80", "tt", 1.8, 25)


# chain decks

def test_chain_of_three_stages(tmp_path):
    deck = chain_deck(3, TT, tmp_path)
    parsed = parse_file(deck)
    circuit = flatten(parsed)
    assert parsed.ic == [] and circuit.ic == {}

    gates = {mos.name: mos.g for mos in circuit.mos}
    drains = {mos.name: mos.d for mos in circuit.mos}
    assert len(circuit.mos) == 6
    assert [gates[f"x{k}.xn"] for k in (1, 2, 3)] == ["in", "s1", "s2"]
    assert [drains[f"x{k}.xp"] for k in (1, 2, 3)] == ["s1", "s2", "s3"]

    # every output has its own 2 fF, the last one no gate after it
    assert [(capacitor.a, capacitor.b) for capacitor in circuit.capacitors] == [("s1", "0"), ("s2", "0"), ("s3", "0")]
    assert [capacitor.value for capacitor in circuit.capacitors] == pytest.approx([2e-15] * 3)
    assert not any(mos.g == "s3" for mos in circuit.mos)
    assert [measure.targ.probe for measure in circuit.measures] == ["v(s3)", "v(s3)"]
    assert {source.name for source in circuit.vsources} == {"vvpwr", "vvgnd", "vin"}
    assert circuit.tran.tstop == pytest.approx(chain_tstop(3, 50e-12), rel=1e-5)


def test_batch_deck_runs_long_enough_for_its_slowest_slew(tmp_path):
    slow = flatten(parse_file(chain_deck(16, TT, tmp_path, 1.5e-9, "slow.sp")))
    fast = flatten(parse_file(chain_deck(16, TT, tmp_path)))
    assert slow.tran.tstop - fast.tran.tstop == pytest.approx((1.5e-9 - 50e-12) / 0.6, rel=1e-4)


def test_single_stage_chain_is_the_least(tmp_path):
    assert len(flatten(parse_file(chain_deck(1, TT, tmp_path))).mos) == 2


@pytest.mark.parametrize("stages", [0, -1, 2.5, True, "4", None])
def test_garbled_stage_count_fails(tmp_path, stages):
    with pytest.raises(KitrapError, match="stage count"):
        chain_deck(stages, TT, tmp_path)
    assert not list(tmp_path.iterdir())


def test_garbled_slowest_slew_fails(tmp_path):
    for slowest in (0.0, -1e-12, "1n"):
        with pytest.raises(KitrapError, match="slowest slew"):
            chain_deck(4, TT, tmp_path, slowest)


# column deck

def test_column_parses_and_flattens(tmp_path):
    parsed = parse_file(column_deck(TT, tmp_path))
    circuit = flatten(parsed)
    assert parsed.ic == []

    # 16 cells of 6, three for precharge and equaliser, four for the write driver
    assert len(circuit.mos) == 16 * 6 + 3 + 4
    cells = [mos for mos in circuit.mos if mos.name.startswith("xrow")]
    assert len(cells) == 96
    assert {(mos.model, mos.w) for mos in cells} == {("sky130_fd_pr__nfet_01v8", 0.64), ("sky130_fd_pr__nfet_01v8", 0.42),
                                                     ("sky130_fd_pr__pfet_01v8", 0.42)}
    assert all(mos.l == 0.15 and min(mos.ad, mos.as_, mos.pd, mos.ps) > 0 for mos in circuit.mos)
    precharge = [mos for mos in circuit.mos if mos.g == "pcb"]
    assert [(mos.model, mos.w) for mos in precharge] == [("sky130_fd_pr__pfet_01v8", 1.0)] * 3

    assert sorted({capacitor.a for capacitor in circuit.capacitors}) == ["bl", "blb"]
    assert len(circuit.capacitors) == 32
    assert all(capacitor.value == pytest.approx(0.2e-15) for capacitor in circuit.capacitors)
    assert [measure.name for measure in circuit.measures] == ["split_time", "bl_read", "blb_read"]


# options

def test_stage_and_case_lists():
    assert parse_stages("4,16, 64") == (4, 16, 64)
    assert parse_stages("1") == (1,)
    assert parse_cases("column,chains") == ("column", "chains")


@pytest.mark.parametrize("text", ["0", "-1", "4,x", "", "4,,16", "2.5", "4,4"])
def test_garbled_stage_list_fails(text):
    with pytest.raises(KitrapError, match="--stages"):
        parse_stages(text)


@pytest.mark.parametrize("text", ["", "chain", "cells,cells", "chains,"])
def test_garbled_case_list_fails(text):
    with pytest.raises(KitrapError, match="--cases"):
        parse_cases(text)


# ngspice's output

def test_every_measure_must_be_a_number():
    deck = Path("chain_4.sp")
    assert complete({"delay": 1e-10, "transition": 2e-11}, ["delay", "transition"], deck, {}, "ngspice") == {
        "delay": 1e-10, "transition": 2e-11}
    with pytest.raises(MeasureError, match="transition from ngspice failed"):
        complete({"delay": 1e-10, "transition": None}, ["delay", "transition"], deck, {}, "ngspice")
    with pytest.raises(MeasureError, match="transition from our solver was not printed"):
        complete({"delay": 1e-10}, ["delay", "transition"], deck, {"slew": 1e-11}, "our solver")
    with pytest.raises(MeasureError, match="delay from ngspice failed"):
        complete({"delay": math.nan, "transition": 2e-11}, ["transition", "delay"], deck, {}, "ngspice")


# comparison and table

def test_worst_difference_in_both_orders():
    # 1.5 ps low beats 1.0 ps high
    low = Difference("delay", "chain_4 run 0", 98.5e-12, 100e-12)
    high = Difference("transition", "chain_4 run 0", 31e-12, 30e-12)
    assert worst_difference([low, high]) is low
    assert worst_difference([high, low]) is low
    assert low.percent == pytest.approx(-1.5)
    assert high.percent == pytest.approx(100 / 30)


def test_worst_difference_of_nothing_fails():
    with pytest.raises(KitrapError, match="no delay measure"):
        worst_difference([])


def test_table_rows():
    rows = [Row("chain 4", 1, 1.96, 0.0107, 6.09, Difference("delay", "chain_4 run 0", 150.2e-12, 150.5e-12)),
            Row("batch 16 x 20", 20, 1234.5, 2.0, 40.0, Difference("transition", "batch_16 run 3", -29e-12, -30e-12))]
    lines = format_table(rows).splitlines()
    assert lines[0] == ("| Case | Runs | Ours (s) | ngspice analysis (s) | ngspice whole (s) | Ours / analysis | "
                        "Ours / whole | Worst delay difference |")
    assert lines[1] == "| --- | ---: | ---: | ---: | ---: | ---: | ---: | --- |"
    assert lines[2] == "| chain 4 | 1 | 1.96 | 0.0107 | 6.09 | 183 | 0.322 | -0.30 ps (-0.199%), delay |"
    assert lines[3] == "| batch 16 x 20 | 20 | 1234 | 2.00 | 40.0 | 617 | 30.9 | +1.00 ps (+3.333%), transition |"
    assert len(lines) == 4


def test_table_of_nothing_fails():
    with pytest.raises(KitrapError, match="no case"):
        format_table([])


# both engines

@pytest.mark.ngspice
def test_four_stage_chain_in_both_engines(tmp_path):
    from kitrap.solver import instances_of
    from kitrap.tables import build_tables

    deck = chain_deck(4, TT, tmp_path)
    case = Case("chain 4", [Job(deck, [{}])])
    # the project's own cache, which characterise fills with the same two devices at tt
    tables = build_tables(instances_of([flatten(parse_file(deck))]), "tt", 25, cache=Path("build/tables"))
    row = bench.run_case(case, tables, tmp_path / "ngspice", log=io.StringIO())

    assert row.runs == 1
    assert row.ours > 0 and 0 < row.analysis < row.whole
    assert row.worst.measure in ("delay", "transition")
    assert abs(row.worst.percent) < 5
