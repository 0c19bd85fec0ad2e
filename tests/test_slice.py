from pathlib import Path

import pytest

from kitrap import slice as memory
from kitrap.corners import Corner
from kitrap.errors import FunctionalError, NetlistError

NETLIST = Path("cells/kitrap_sram16x1.sp")
VDD = 1.8


# sequence
def test_neighbours_differ_in_one_address_bit():
    assert memory.neighbours(5) == [4, 7, 1, 13]
    assert memory.neighbours(0) == [1, 2, 4, 8]


def test_sequence_fills_inverts_alternates_and_reads_all():
    start, cycles = memory.sequence()
    assert len(cycles) == 112
    pattern = [memory.parity(word) for word in range(16)]
    assert start == [1 - value for value in pattern]
    assert [(c.write, c.word, c.value) for c in cycles[:16]] == [(True, w, pattern[w]) for w in range(16)]
    assert [(c.write, c.word, c.value) for c in cycles[16:32]] == [(False, w, pattern[w]) for w in range(16)]
    assert [c.value for c in cycles[48:64]] == start
    assert [(c.write, c.word, c.value) for c in cycles[64:68]] == [(True, 5, 0), (True, 4, 1), (False, 5, 0),
                                                                     (False, 4, 1)]
    assert [c.word for c in cycles[64:96:4]] == [5] * 8
    assert [c.word for c in cycles[65:96:8]] == [4, 7, 1, 13]
    assert [(c.write, c.word) for c in cycles[96:]] == [(False, w) for w in range(16)]


def test_every_read_expects_the_last_value_written():
    _, cycles = memory.sequence(rows=(5, 12))
    contents = {}
    for cycle in cycles:
        if cycle.write:
            contents[cycle.word] = cycle.value
        else:
            assert cycle.value == contents[cycle.word], cycle.text


def test_every_first_write_flips_its_word():
    start, cycles = memory.sequence()
    assert all(cycle.value != start[cycle.word] for cycle in cycles[:16])


# deck
def test_deck_holds_the_cycles_and_starts_every_latch(tmp_path):
    spec = memory.slice_spec()
    corner = Corner("tt_025C_1v80", "tt", 1.8, 25)
    deck, start, cycles, may_fail = memory.functional_deck(spec, corner, NETLIST, tmp_path)
    assert start == START
    text = deck.read_text()
    assert text.startswith("* kitrap_sram16x1 functional run at tt_025C_1v80\n")
    assert text.count(".meas tran dout_") == len(cycles)
    assert "v(xslice.x_column_x_row15_qb)" in text and "v(xslice.x_register_x_we_s_b)" in text
    assert "v(xslice.x_output_held)" in text
    # the clock rises once a cycle, a quarter period after the inputs change
    clock = next(line for line in text.splitlines() if line.startswith("Vclk "))
    first = memory.edge(0)
    assert f"{first - memory.RAMP / 2:.6g} {{0*vdd}} {first + memory.RAMP / 2:.6g} {{1*vdd}}" in clock
    address = next(line for line in text.splitlines() if line.startswith("Vaddr0 "))
    change = memory.edge(1) - memory.PERIOD / 4
    assert f"{change - memory.RAMP / 2:.6g} {{0*vdd}} {change + memory.RAMP / 2:.6g} {{1*vdd}}" in address
    assert "Xslice clk addr3 addr2 addr1 addr0 din we vgnd vgnd vpwr vpwr dout kitrap_sram16x1" in text
    assert set(may_fail) <= {name.split()[2] for name in text.splitlines() if name.startswith(".meas")}


def test_first_read_switches_dout(tmp_path):
    start, cycles = memory.sequence()
    text = memory.initial_conditions(start, cycles, memory.flop_spec(), 4)
    first_read = next(cycle for cycle in cycles if not cycle.write)
    assert f"v(xslice.x_output_held)={{{1 - first_read.value}*vdd}}" in text


# judging a run
START = memory.sequence()[0]


def passing(cycles):
    """Measures of a run in which every cycle does what it must."""
    found, held = {}, None
    contents = dict(enumerate(START))
    for cycle in cycles:
        k, start = cycle.index, memory.edge(cycle.index)
        found[f"released_{k}"] = 0.001
        if cycle.write:
            found[f"saemax_{k}"] = 0.01
            found[f"dout_{k}"] = VDD * (held or 0)
            if contents[cycle.word] != cycle.value:
                found[f"flip_{k}"] = 0.9e-9 + 1e-12 * k
            contents[cycle.word] = cycle.value
            continue
        high, low = (1.8, 0.9) if cycle.value else (0.9, 1.8)
        found |= {f"sae_{k}": start + 1e-9, f"bl_{k}": high, f"blb_{k}": low, f"wl_{k}": 0.75e-9,
                  f"wlrise_{k}": 40e-12, f"dout_{k}": VDD * cycle.value}
        if held is None or cycle.value != held:
            found[f"access_{k}"] = 1.2e-9
        held = cycle.value
    contents = {}
    for cycle in cycles:
        if cycle.write:
            contents[cycle.word] = cycle.value
    found |= {f"stored_{word}": VDD * contents.get(word, 0) for word in range(16)}
    return found


@pytest.fixture(scope="module")
def cycles():
    return memory.sequence()[1]


def first_read(cycles, value=None):
    return next(c for c in cycles if not c.write and (value is None or c.value == value))


def test_a_good_run_passes_with_its_figures(cycles):
    result = memory.judge(START, cycles, passing(cycles), VDD, "run")
    assert len(result.reads) == 64
    assert result.least_split.split == pytest.approx(0.9)
    assert result.slowest.access == pytest.approx(1.2e-9)


@pytest.mark.parametrize("value", [0, 1])
def test_a_wrong_read_stops_with_cycle_word_values_and_split(cycles, value):
    read = first_read(cycles, value)
    found = passing(cycles)
    found[f"dout_{read.index}"] = VDD * (1 - value)
    with pytest.raises(FunctionalError, match=rf"cycle {read.index}, read of word {read.word}: expected {value}, "
                                              rf"read {1 - value}, split at SAE 900 mV"):
        memory.judge(START, cycles, found, VDD, "run")


@pytest.mark.parametrize("value", [0, 1])
def test_a_split_just_under_100_mv_stops_and_just_over_passes(cycles, value):
    read = first_read(cycles, value)
    high, low = (f"bl_{read.index}", f"blb_{read.index}") if value else (f"blb_{read.index}", f"bl_{read.index}")
    found = passing(cycles)
    found[high], found[low] = 1.0, 0.901
    with pytest.raises(FunctionalError, match=rf"cycle {read.index}, .*split at SAE 99 mV is below 100 mV"):
        memory.judge(START, cycles, found, VDD, "run")
    found[high], found[low] = 1.0, 0.899
    result = memory.judge(START, cycles, found, VDD, "run")
    assert result.least_split.cycle == read
    assert result.least_split.split == pytest.approx(0.101)


def test_a_split_of_the_wrong_sign_stops(cycles):
    read = first_read(cycles, 1)
    found = passing(cycles)
    found[f"bl_{read.index}"], found[f"blb_{read.index}"] = 0.9, 1.8
    with pytest.raises(FunctionalError, match=r"split at SAE -900 mV is below"):
        memory.judge(START, cycles, found, VDD, "run")


def test_sae_that_never_fires_stops_with_cycle_and_node(cycles):
    read = first_read(cycles)
    found = passing(cycles)
    found[f"sae_{read.index}"] = None
    with pytest.raises(FunctionalError, match=rf"cycle {read.index}, read of word {read.word}: SAE \(node "
                                              rf"xslice.sae\) never fires"):
        memory.judge(START, cycles, found, VDD, "run")


def test_sae_of_a_later_cycle_is_not_taken(cycles):
    read = first_read(cycles)
    found = passing(cycles)
    found[f"sae_{read.index}"] = memory.edge(read.index) + memory.PERIOD / 2 + 1e-12
    with pytest.raises(FunctionalError, match="never fires while CLK is high"):
        memory.judge(START, cycles, found, VDD, "run")


def test_dout_that_never_switches_stops_with_cycle_and_node(cycles):
    read = first_read(cycles)
    found = passing(cycles)
    found[f"access_{read.index}"] = None
    with pytest.raises(FunctionalError, match=rf"cycle {read.index}, .*DOUT \(node dout\) never switches"):
        memory.judge(START, cycles, found, VDD, "run")


def test_a_write_that_does_not_flip_its_word_stops(cycles):
    write = cycles[5]
    found = passing(cycles)
    found[f"flip_{write.index}"] = None
    with pytest.raises(FunctionalError, match=r"cycle 5, write of word 5: the word \(node "
                                              r"xslice.x_column_x_row5_q\) does not flip to 0 while CLK is high"):
        memory.judge(START, cycles, found, VDD, "run")
    found[f"flip_{write.index}"] = memory.PERIOD / 2 + 1e-12
    with pytest.raises(FunctionalError, match="does not flip"):
        memory.judge(START, cycles, found, VDD, "run")


def test_the_slowest_write_is_the_latest_flip(cycles):
    found = passing(cycles)
    result = memory.judge(START, cycles, found, VDD, "run")
    # every fill and inverse write flips its word, and half of the neighbour writes do
    assert len(result.writes) == 16 + 16 + 16
    assert result.slowest_write.cycle.index == max(write.cycle.index for write in result.writes)
    found[f"flip_{result.writes[0].cycle.index}"] = 2e-9
    assert memory.judge(START, cycles, found, VDD, "run").slowest_write.cycle.index == 0


def test_sae_on_a_write_stops(cycles):
    write = cycles[3]
    found = passing(cycles)
    found[f"saemax_{write.index}"] = VDD / 2 + 0.01
    with pytest.raises(FunctionalError, match=rf"cycle 3, write of word 3: SAE \(node xslice.sae\) fired on a write"):
        memory.judge(START, cycles, found, VDD, "run")


def test_dout_that_changes_on_a_write_stops(cycles):
    write = cycles[32]
    found = passing(cycles)
    found[f"dout_{write.index}"] = VDD - found[f"dout_{write.index}"]
    with pytest.raises(FunctionalError, match=r"cycle 32, write of word 0: DOUT changed"):
        memory.judge(START, cycles, found, VDD, "run")


def test_dout_between_the_rails_stops(cycles):
    read = first_read(cycles)
    found = passing(cycles)
    found[f"dout_{read.index}"] = VDD * 0.5
    with pytest.raises(FunctionalError, match=r"DOUT is 0.900 V, within neither 10% of a rail"):
        memory.judge(START, cycles, found, VDD, "run")
    found[f"dout_{read.index}"] = VDD * 0.099
    memory.judge(START, cycles, found, VDD, "run")


@pytest.mark.parametrize("index", [3, 16])
def test_precharge_on_a_word_line_still_high_stops(cycles, index):
    cycle = cycles[index]
    found = passing(cycles)
    found[f"released_{index}"] = 0.1 * VDD + 0.001
    with pytest.raises(FunctionalError, match=rf"{cycle.text}: precharge \(node xslice.x_precharge_pch_b\) turns "
                                              rf"on while the word line \(node xslice.wl{cycle.word}\) is at 0.181 V"):
        memory.judge(START, cycles, found, VDD, "run")
    found[f"released_{index}"] = 0.1 * VDD - 0.001
    memory.judge(START, cycles, found, VDD, "run")
    found[f"released_{index}"] = None
    with pytest.raises(FunctionalError, match=r"precharge .* never turns on after CLK falls"):
        memory.judge(START, cycles, found, VDD, "run")


def test_a_word_that_lost_its_value_stops(cycles):
    found = passing(cycles)
    found["stored_7"] = VDD - found["stored_7"]
    with pytest.raises(FunctionalError, match=r"at the end, word 7 holds"):
        memory.judge(START, cycles, found, VDD, "run")


def test_a_missing_measure_stops(cycles):
    found = passing(cycles)
    del found["stored_7"]
    with pytest.raises(FunctionalError, match=r"at the end, word 7 was not measured"):
        memory.judge(START, cycles, found, VDD, "run")
    found = passing(cycles)
    found["dout_0"] = None
    with pytest.raises(FunctionalError, match=r"cycle 0, write of word 0: DOUT was not measured"):
        memory.judge(START, cycles, found, VDD, "run")


# netlist checks
def edited(tmp_path, old, new):
    text = NETLIST.read_text()
    assert old in text
    path = tmp_path / "kitrap_sram16x1.sp"
    path.write_text(text.replace(old, new, 1))
    return memory.slice_spec(source=str(path))


def test_the_slice_netlist_passes_its_checks():
    circuit = memory.check_netlist(memory.slice_spec())
    assert len(circuit.mos) == 560
    assert len([c for c in circuit.capacitors if c.value == pytest.approx(0.2e-15)]) == 32


def test_a_missing_block_stops(tmp_path):
    spec = edited(tmp_path, "x_detector bl blb ren VGND VNB VPB VPWR sae kitrap_sram_detector\n", "")
    with pytest.raises(NetlistError, match=r"block kitrap_sram_detector \(bitline detector\) is not instanced"):
        memory.check_netlist(spec)


def test_an_undriven_net_stops(tmp_path):
    spec = edited(tmp_path, "x_sense bl blb sae ", "x_sense bl blb sae_typo ")
    with pytest.raises(NetlistError, match=r"net sae_typo is undriven \(gate or body of x_sense.xtail"):
        memory.check_netlist(spec)


def test_m_on_an_own_subcircuit_stops(tmp_path):
    spec = edited(tmp_path, "x_buffer held_b VGND VNB VPB VPWR DOUT kitrap_inv_1",
                  "x_buffer held_b VGND VNB VPB VPWR DOUT kitrap_inv_1 m=2")
    with pytest.raises(NetlistError, match="m="):
        memory.check_netlist(spec)


# report of both engines
def run_of(cycles, engine, step, access, rise, seconds):
    found = passing(cycles)
    for key in found:
        if key.startswith("access_"):
            found[key] = access
        elif key.startswith("wlrise_"):
            found[key] = rise
    result = memory.judge(START, cycles, found, VDD, "run")
    result.corner, result.engine, result.max_step, result.seconds = "tt_025C_1v80", engine, step, seconds
    return result


def test_the_report_takes_differences_against_ngspice_at_the_finer_step(cycles):
    from kitrap.report import functional_text
    runs = [run_of(cycles, "kitrap", 20e-12, 1.20e-9, 40e-12, 50.0),
            run_of(cycles, "kitrap", 5e-12, 1.21e-9, 41e-12, 90.0),
            run_of(cycles, "ngspice", 20e-12, 1.26e-9, 44e-12, 380.0),
            run_of(cycles, "ngspice", 5e-12, 1.25e-9, 42e-12, 1100.0)]
    text = functional_text([runs], "kitrap compare --slice doc/reports/slice.md", "abc1234")
    rows = {line.split(" | ")[1]: line for line in text.splitlines() if line.startswith("| tt_025C_1v80 | ")}
    assert "| 1200.0 | 1210.0 | 1260.0 | 1250.0 | -50.0 (-4.00%) | -50.0 (-4.00%) |" in rows["CLK to DOUT (ps)"]
    assert "| 40.0 | 41.0 | 44.0 | 42.0 | -2.0 (-4.76%) |" in rows["word-line rise (ps)"]
    times = [line for line in text.splitlines() if line.startswith("| tt_025C_1v80 | 50.0 ")]
    assert times == ["| tt_025C_1v80 | 50.0 | 90.0 | 380.0 | 1100.0 | 0.13 | 0.08 |"]
    assert "at commit abc1234" in text


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_split_and_slowest_read_in_both_orders(cycles, order):
    found = passing(cycles)
    reads = [c for c in cycles if not c.write and c.value == 1 and f"access_{c.index}" in found][:2]
    for read, rank in zip(reads, order):
        found[f"bl_{read.index}"] = 1.0 + 0.1 * rank
        found[f"blb_{read.index}"] = 0.8
        found[f"access_{read.index}"] = 1.3e-9 - 0.05e-9 * rank
    result = memory.judge(START, cycles, found, VDD, "run")
    lower = reads[order.index(0)]
    assert result.least_split.cycle == lower and result.least_split.split == pytest.approx(0.2)
    assert result.slowest.cycle == lower and result.slowest.access == pytest.approx(1.3e-9)


def test_the_ngspice_check_without_its_corner_fails(tmp_path):
    from kitrap.checks.suite import _functional_stage
    corners = tmp_path / "corners.toml"
    corners.write_text(Path("corners/ci.toml").read_text().replace('"ss_125C_1v60", ', ""))
    passed, text = _functional_stage(corners, tmp_path / "build")
    assert not passed and "has no slice corner ss_125C_1v60" in text


def test_a_failing_ngspice_run_is_a_miss_not_a_crash(tmp_path, monkeypatch):
    from kitrap import flow
    from kitrap.checks.suite import _functional_stage

    def failing(*args, **kwargs):
        raise FunctionalError("functional run at ss_125C_1v60 (ngspice): cycle 16, read of word 0: expected 0, "
                              "read 1, split at SAE -5 mV")
    monkeypatch.setattr(flow, "run_functional", failing)
    passed, text = _functional_stage(Path("corners/ci.toml"), tmp_path / "build")
    assert not passed and text.startswith("miss: functional run at ss_125C_1v60 (ngspice): cycle 16")


def test_checks_stop_without_the_slice_libraries_and_netlists(tmp_path):
    from kitrap.errors import KitrapError
    from kitrap.flow import check_characterised, slice_plan
    jobs = slice_plan(Path("corners/ci.toml"))
    with pytest.raises(KitrapError, match=r"no .*lib/slice/tt_025C_1v80.lib\): run kitrap characterise"):
        check_characterised(Path("corners/ci.toml"), [], tmp_path, jobs)
    for job in jobs:
        library = tmp_path / "lib" / "slice" / f"{job.corner.name}.lib"
        library.parent.mkdir(parents=True, exist_ok=True)
        library.write_text("")
    with pytest.raises(KitrapError, match=r"no .*tt_025C_1v80/kitrap_sram16x1.sp\): run kitrap characterise"):
        check_characterised(Path("corners/ci.toml"), [], tmp_path, jobs)


# corners left out of the slice's libraries
def test_a_left_out_corner_gets_a_library_with_no_cell(tmp_path):
    from kitrap.flow import empty_library, left_out_corners
    from kitrap.liberty import format_library
    pending = tmp_path / "pending"
    pending.write_text("slice:liberty:kitrap_sram16x1/ff_n40C_1v95_sadec/present   traps not resolved\n"
                       "slice:liberty:kitrap_sram16x1/tt_025C_1v80/present   built here\n"
                       "cells:liberty:kitrap_inv_1/ss_100C_1v60/present   another configuration\n")
    found = left_out_corners(["slice"], {("slice", "tt_025C_1v80")}, pending)
    assert found == [("slice", "ff_n40C_1v95_sadec", "kitrap_sram16x1 is left out, as signoff/pending lists: "
                      "traps not resolved")]
    library = empty_library(*found[0])
    assert (library.process, library.vdd, library.temp, library.cells) == ("ff", 1.95, -40, [])
    text = format_library(library, "ff_n40C_1v95_sadec")
    assert "It holds no cell: kitrap_sram16x1 is left out" in text and "cell (" not in text
    assert 'operating_conditions ("ff_n40C_1v95_sadec")' in text and "voltage : 1.95;" in text


def test_a_left_out_corner_whose_name_gives_no_conditions_stops():
    from kitrap.errors import CornerError
    from kitrap.flow import empty_library
    with pytest.raises(CornerError, match="corner nokit_hot, whose name gives no process"):
        empty_library("slice", "nokit_hot", "reason")


def test_a_library_with_no_cell_needs_a_reason_and_cells_refuse_one():
    from kitrap.errors import TableError
    from kitrap.flow import empty_library
    from kitrap.liberty import format_library
    library = empty_library("slice", "ss_125C_1v60_pgpd", "")
    with pytest.raises(TableError, match="holds no cell"):
        format_library(library)
    library.left_out = "reason"
    library.cells = [object()]
    with pytest.raises(TableError, match="gives a reason for holding none"):
        format_library(library)
