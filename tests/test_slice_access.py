import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from kitrap import slice as memory
from kitrap.corners import Corner
from kitrap.decks import START
from kitrap.errors import KitrapError, MeasureError
from kitrap.slice import Access, CycleResult

NETLIST = Path("cells/kitrap_sram16x1.sp")
VDD = 1.8
BITS = 4
EDGE = memory.LEVEL * VDD      # 0.18 V


def params(access, transition=0.5, load=0.005, high=memory.HIGH):
    return memory.cycle_params(access, BITS, transition, load, high)


def measured(access, **changes):
    """Measures of a clean cycle, as the cycle deck names them."""
    value = access.value
    result = {f"stored_{word}": VDD * (value if word == access.word else 1 - value) for word in range(1 << BITS)}
    result |= {"bl_end": VDD, "blb_end": VDD, "idle": 0.0, "high_charge": -3e-13, "low_charge": -2e-13,
               "clk_rise": -3.6e-15, "clk_fall": 3.4e-15}
    if access.write:
        result |= {"delay": None, "transition": None, "bl": None, "blb": None, "sae": 0.0,
                   "settled": VDD * (1 - value), "ended": VDD * (1 - value)}
    else:
        high, low = VDD - 0.05, VDD - 0.35
        result |= {"delay": 0.4e-9, "transition": 0.1e-9 if value else -0.1e-9,
                   "bl": high if value else low, "blb": low if value else high, "sae": VDD,
                   "settled": VDD * value, "ended": VDD * value}
    return result | changes


def judged(access, **changes):
    return memory.judge_cycle(measured(access, **changes), access, params(access), VDD, "tt")


def figures(access, delay=None, rise=0.0, fall=0.0, transition=0.5, load=0.005):
    return CycleResult(access, transition, load, delay, None if delay is None else 0.1, None, rise, fall,
                       0.002, 0.002)


# side states and picks
def test_side_states_read_every_word_with_each_value():
    states = memory.side_states(4)
    assert states == [Access(0, 0), Access(0, 1), Access(1, 0), Access(1, 1), Access(2, 0), Access(2, 1),
                      Access(3, 0), Access(3, 1)]
    assert len(memory.side_states()) == 2 * memory.WORDS
    assert not any(state.write for state in memory.side_states())


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_takes_the_largest_delay_in_either_order(order):
    results = [figures(Access(3, 1), delay=0.41), figures(Access(9, 1), delay=0.42)][::order]
    assert memory.slowest(results, "tt").access == Access(9, 1)


def test_slowest_passes_over_writes():
    results = [figures(Access(2, 1, write=True)), figures(Access(4, 1), delay=0.3)]
    assert memory.slowest(results, "tt").access == Access(4, 1)


def test_slowest_without_a_read_stops():
    with pytest.raises(MeasureError, match="tt: no read to choose the slowest side state from"):
        memory.slowest([figures(Access(2, 1, write=True))], "tt")
    with pytest.raises(MeasureError):
        memory.slowest([], "tt")


@pytest.mark.parametrize("order", [1, -1])
def test_most_energy_takes_the_largest_sum_in_either_order(order):
    # the first has the larger rise, the second the larger sum
    results = [figures(Access(5, 0), rise=0.6, fall=0.1), figures(Access(5, 1), rise=0.4, fall=0.4)][::order]
    assert memory.most_energy(results, "tt").access == Access(5, 1)


def test_most_energy_of_nothing_stops():
    with pytest.raises(MeasureError, match="tt: no cycle to take the energy from"):
        memory.most_energy([], "tt")


def test_energy_tables_run_over_the_transition():
    results = [figures(Access(5, 1), rise=0.1 * row + 0.01, fall=0.1 * row + 0.02, transition=transition)
               for row, transition in enumerate(memory.TRANSITION)]
    power = memory.energy_tables("!WE", results)
    assert power.when == "!WE"
    assert power.rise.index_1 == power.fall.index_1 == list(memory.TRANSITION)
    assert power.rise.index_2 == power.fall.index_2 == []
    assert [values[0] for values in power.rise.values] == pytest.approx([0.01, 0.11, 0.21])
    assert [values[0] for values in power.fall.values] == pytest.approx([0.02, 0.12, 0.22])


# loads
def test_load_index_runs_geometrically_to_the_limit():
    assert memory.load_index(0.1) == [0.0005, 0.007071, 0.1]
    assert memory.load_index(0.08, points=4) == [0.0005, 0.002714, 0.01474, 0.08]


@pytest.mark.parametrize("limit", [0.0004999, memory.FIRST_LOAD])
def test_load_index_with_the_limit_at_or_below_the_first_load_stops(limit):
    with pytest.raises(MeasureError, match="lies below the first load"):
        memory.load_index(limit)


# cycle parameters
@pytest.mark.parametrize("value", [0, 1])
def test_a_read_starts_every_other_word_and_dout_at_the_opposite(value):
    found = params(Access(5, value), transition=1.5, load=0.02)
    assert found["slew"] == pytest.approx(1.5e-9)
    assert found["load"] == pytest.approx(0.02e-12)
    assert found["high"] == memory.HIGH
    assert found["q5"] == value
    assert all(found[f"q{word}"] == 1 - value for word in range(16) if word != 5)
    assert found["held"] == 1 - value
    assert (found["n_we"], found["n_din"], found["p_we"], found["p_din"]) == (0, 0, 0, 0)


@pytest.mark.parametrize("word", [0, 5, 12, 15])
def test_the_registers_already_hold_the_address(word):
    found = params(Access(word, 1))
    address = sum(found[f"n_addr{bit}"] << bit for bit in range(BITS))
    previous = sum(found[f"p_addr{bit}"] << bit for bit in range(BITS))
    assert address == word
    assert previous == word


@pytest.mark.parametrize("value", [0, 1])
def test_a_write_flips_its_word(value):
    found = params(Access(9, value, write=True))
    assert (found["n_we"], found["n_din"]) == (1, value)
    assert all(found[f"q{word}"] == 1 - value for word in range(16))
    assert found["held"] == 1 - value


def test_cycle_params_take_the_high_phase():
    assert params(Access(1, 0), high=8e-9)["high"] == 8e-9


# settled
@pytest.mark.parametrize("access, rail", [(Access(3, 1), VDD), (Access(3, 0), 0.0),
                                          (Access(3, 1, write=True), 0.0), (Access(3, 0, write=True), VDD)])
def test_dout_settles_within_level_of_its_rail(access, rail):
    inward = -1 if rail else 1
    assert memory.settled({"settled": rail + inward * (EDGE - 0.001)}, access, VDD)
    assert not memory.settled({"settled": rail + inward * (EDGE + 0.001)}, access, VDD)
    assert not memory.settled({"settled": VDD - rail}, access, VDD)
    assert not memory.settled({"settled": None}, access, VDD)


# judging a cycle
@pytest.mark.parametrize("value", [0, 1])
def test_a_clean_read_gives_its_figures(value):
    found = judged(Access(5, value))
    assert found.access == Access(5, value)
    assert (found.transition_ns, found.load_pf) == pytest.approx((0.5, 0.005))
    assert found.delay == pytest.approx(0.4)
    assert found.slew == pytest.approx(0.1)
    assert found.split == pytest.approx(0.3)
    assert found.clk_rise == pytest.approx(0.002)
    assert found.clk_fall == pytest.approx(0.0018889, rel=1e-4)


@pytest.mark.parametrize("value", [0, 1])
def test_a_clean_write_has_no_delay_or_split(value):
    found = judged(Access(5, value, write=True))
    assert (found.delay, found.slew, found.split) == (None, None, None)


def test_energy_leaves_out_the_leakage_and_the_load():
    # the window at 0.5 ns CLK: fall at 0.1 + 0.8333 + 4 ns, the end 0.8333 + 3 ns later; 1 uA leaks.
    # CLK rise: 0.54 pJ from the supply, less 0.00888 pJ of leakage and 0.0162 pJ into the 5 fF at 1.8 V
    found = judged(Access(5, 1), idle=-1e-6)
    assert found.rise_energy == pytest.approx(0.54 - 0.00888 - 0.0162, rel=1e-4)
    assert found.fall_energy == pytest.approx(0.36 - 0.0069, rel=1e-4)
    # DOUT falling draws nothing from the supply into its load
    assert judged(Access(5, 0), idle=-1e-6).rise_energy == pytest.approx(0.54 - 0.00888, rel=1e-4)
    assert judged(Access(5, 1, write=True)).rise_energy == pytest.approx(0.54, rel=1e-6)


@pytest.mark.parametrize("value", [0, 1])
def test_a_split_just_under_least_split_stops_and_just_over_passes(value):
    access = Access(5, value)
    sign = 1 if value else -1
    under = {"bl": 1.7, "blb": 1.7 - sign * (memory.LEAST_SPLIT - 0.001)}
    with pytest.raises(MeasureError, match=r"tt: read of .* from word 5, CLK transition 0.5 ns, DOUT load 0.005 "
                                           r"pF: split at SAE 99 mV is below 100 mV"):
        judged(access, **under)
    over = {"bl": 1.7, "blb": 1.7 - sign * (memory.LEAST_SPLIT + 0.001)}
    assert judged(access, **over).split == pytest.approx(0.101)


def test_a_split_of_the_wrong_sign_stops():
    with pytest.raises(MeasureError, match="split at SAE -300 mV"):
        judged(Access(5, 1), bl=1.45, blb=1.75)


@pytest.mark.parametrize("name", ["bl_end", "blb_end"])
@pytest.mark.parametrize("access", [Access(5, 1), Access(5, 0, write=True)])
def test_bitlines_just_under_the_precharge_level_stop(name, access):
    limit = (1 - memory.LEVEL) * VDD
    with pytest.raises(MeasureError, match=f"not precharged .*{name[:-4].upper()} at 1.619 V"):
        judged(access, **{name: limit - 0.001})
    judged(access, **{name: limit + 0.001})


def test_sae_just_over_half_the_supply_on_a_write_stops():
    access = Access(5, 1, write=True)
    with pytest.raises(MeasureError, match="write of 1 into word 5.*: SAE fired on a write"):
        judged(access, sae=VDD / 2 + 0.001)
    judged(access, sae=VDD / 2 - 0.001)


@pytest.mark.parametrize("access", [Access(5, 1), Access(5, 0), Access(5, 1, write=True)])
@pytest.mark.parametrize("word", [5, 6])
def test_a_word_at_the_wrong_value_stops(access, word):
    wrong = measured(access)[f"stored_{word}"]
    with pytest.raises(MeasureError, match=f"word {word} does not hold"):
        judged(access, **{f"stored_{word}": VDD - wrong})


def test_a_write_that_does_not_flip_its_word_stops():
    with pytest.raises(MeasureError, match="word 9 does not hold 1"):
        judged(Access(9, 1, write=True), stored_9=0.0)


def test_a_word_between_the_rails_stops():
    with pytest.raises(KitrapError, match="word 3 at the end is 0.900 V"):
        judged(Access(5, 1), stored_3=0.9)


def test_a_missing_stored_word_stops():
    access = Access(5, 1)
    result = measured(access)
    del result["stored_15"]
    with pytest.raises(KitrapError, match="word 15 at the end was not measured"):
        memory.judge_cycle(result, access, params(access), VDD, "tt")
    with pytest.raises(KitrapError, match="word 4 at the end was not measured"):
        judged(access, stored_4=None)


@pytest.mark.parametrize("name", ["delay", "transition"])
def test_a_read_whose_dout_never_switches_stops(name):
    with pytest.raises(MeasureError, match="read of 1 from word 5.*: DOUT never switches"):
        judged(Access(5, 1), **{name: None})


@pytest.mark.parametrize("value", [0, 1])
def test_dout_moving_the_wrong_way_stops(value):
    with pytest.raises(MeasureError, match="DOUT moved the wrong way"):
        judged(Access(5, value), transition=-0.1e-9 if value else 0.1e-9)


@pytest.mark.parametrize("name", ["bl", "blb"])
def test_sae_that_never_fires_on_a_read_stops(name):
    with pytest.raises(MeasureError, match="SAE never fires"):
        judged(Access(5, 0), **{name: None})


def test_a_write_that_moves_dout_by_the_end_stops():
    access = Access(5, 1, write=True)
    with pytest.raises(MeasureError, match="DOUT is 1.800 V at the end of the cycle, not at 0 V"):
        judged(access, ended=VDD)


def test_a_read_whose_dout_turns_back_during_precharge_stops():
    with pytest.raises(MeasureError, match="DOUT is 0.000 V at the end of the cycle, not at 1.8 V"):
        judged(Access(5, 1), ended=0.0)


# pin charge
def test_capacitance_from_the_charge_of_each_swing():
    assert memory.capacitance(-3.6e-15, True, VDD, "tt") == pytest.approx(0.002)
    assert memory.capacitance(3.6e-15, False, VDD, "tt") == pytest.approx(0.002)


@pytest.mark.parametrize("charge, rises", [(3.6e-15, True), (-3.6e-15, False), (0.0, True), (0.0, False)])
def test_charge_of_the_wrong_sign_stops(charge, rises):
    with pytest.raises(MeasureError, match="tt: charge .* gives no positive capacitance"):
        memory.capacitance(charge, rises, VDD, "tt")


def test_charge_not_measured_stops():
    with pytest.raises(MeasureError, match="tt: a pin's charge was not measured"):
        memory.capacitance(None, True, VDD, "tt")


def test_a_clk_charge_of_the_wrong_sign_stops_the_cycle():
    with pytest.raises(MeasureError, match="read of 1 from word 5.*no positive capacitance"):
        judged(Access(5, 1), clk_fall=-3.4e-15)


# repeated windows
def fake_runs(monkeypatch, settles):
    """run_deck standing in for the engine: a point settles once settles(params) holds."""
    calls = []

    def run(deck, points, engine, tables, may_fail=()):
        calls.append([dict(point) for point in points])
        assert may_fail == memory.CYCLE_MAY_FAIL
        found = []
        for point in points:
            access = point["access"]
            result = measured(access)
            if not settles(point):
                result["settled"] = None if access.word == 0 else VDD / 2
            found.append(result)
        return found

    monkeypatch.setattr(memory, "run_deck", run)
    return calls


def test_a_point_that_never_settles_stops_after_the_retries(monkeypatch):
    accesses = [Access(2, 1), Access(5, 1)]
    entries = [params(access) | {"access": access} for access in accesses]
    calls = fake_runs(monkeypatch, lambda point: point["access"] == Access(2, 1))
    with pytest.raises(MeasureError, match=r"^tt: DOUT never switches in the window for read of 1 from word 5, "
                                           r"CLK transition 0.5 ns, DOUT load 0.005 pF: it is at 0.900 V when CLK "
                                           r"falls, 32 ns past its ramp, after 3 lengthenings$"):
        memory.cycle_runs(Path("deck.sp"), accesses, entries, VDD, "kitrap", None, "tt")
    assert len(calls) == memory.RETRIES + 1
    assert [len(points) for points in calls] == [2, 1, 1, 1]
    assert [points[-1]["high"] for points in calls] == [memory.HIGH * 2 ** attempt for attempt in range(4)]


def test_a_point_with_no_level_says_so(monkeypatch):
    accesses = [Access(0, 1)]
    fake_runs(monkeypatch, lambda point: False)
    with pytest.raises(MeasureError, match="it is at no level when CLK falls"):
        memory.cycle_runs(Path("deck.sp"), accesses, [params(accesses[0]) | {"access": accesses[0]}], VDD, "kitrap",
                          None, "tt")


def test_a_point_settling_at_the_second_try_has_its_high_phase_doubled_once(monkeypatch):
    accesses = [Access(2, 1), Access(5, 0), Access(7, 1, write=True)]
    entries = [params(access) | {"access": access} for access in accesses]
    calls = fake_runs(monkeypatch, lambda point: point["access"] != Access(5, 0) or point["high"] > memory.HIGH)
    results, settled = memory.cycle_runs(Path("deck.sp"), accesses, entries, VDD, "kitrap", None, "tt")
    assert [entry["high"] for entry in settled] == [memory.HIGH, 2 * memory.HIGH, memory.HIGH]
    assert [entry["high"] for entry in entries] == [memory.HIGH] * 3
    assert [[point["access"] for point in points] for points in calls] == [accesses, [Access(5, 0)]]
    assert [memory.settled(result, access, VDD) for result, access in zip(results, accesses)] == [True] * 3


# the access arc
def access_table(rising=9, falling=9):
    """Reads of a 1 then of a 0, row by row of the transition; every delay and slew differs."""
    table = []
    for value, count in ((1, rising), (0, falling)):
        for point in range(count):
            row, column = divmod(point, 3)
            result = figures(Access(3 if value else 12, value), delay=value + 0.1 * row + 0.01 * column,
                             transition=memory.TRANSITION[row % 3])
            result.slew = 2 + value + 0.1 * row + 0.01 * column
            table.append(result)
    return table


def test_the_access_arc_takes_each_edge_into_its_rows_and_columns():
    loads = [0.0005, 0.007071, 0.1]
    arc = memory.access_arc(access_table(), loads)
    assert (arc.related_pin, arc.timing_type, arc.timing_sense) == ("CLK", "rising_edge", "non_unate")
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        table = getattr(arc, name)
        assert table.index_1 == list(memory.TRANSITION)
        assert table.index_2 == loads
    for row in range(3):
        for column in range(3):
            assert arc.cell_rise.values[row][column] == pytest.approx(1 + 0.1 * row + 0.01 * column)
            assert arc.cell_fall.values[row][column] == pytest.approx(0.1 * row + 0.01 * column)
            assert arc.rise_transition.values[row][column] == pytest.approx(3 + 0.1 * row + 0.01 * column)
            assert arc.fall_transition.values[row][column] == pytest.approx(2 + 0.1 * row + 0.01 * column)


def test_the_access_arc_takes_the_edges_in_either_order():
    loads = [0.0005, 0.007071, 0.1]
    table = access_table()
    swapped = memory.access_arc(table[9:] + table[:9], loads)
    assert swapped == memory.access_arc(table, loads)


@pytest.mark.parametrize("rising, falling", [(8, 9), (9, 8), (9, 10)])
def test_a_short_or_long_access_table_stops(rising, falling):
    edge = "rising" if rising != 9 else "falling"
    count = rising if rising != 9 else falling
    with pytest.raises(MeasureError, match=f"the access table of DOUT {edge} holds {count} points, not 9"):
        memory.access_arc(access_table(rising, falling), [0.0005, 0.007071, 0.1])


# initial conditions and other decks' parameters
def test_register_ic_starts_master_on_the_input_and_slave_on_the_level_before():
    flop = SimpleNamespace(latches={"m": "master", "m_b": "!master", "s": "slave", "s_b": "!slave"})
    levels = memory.register_ic(flop, 2)
    assert len(levels) == 4 * 4
    assert "v(xslice.x_register_x_addr1_m)={n_addr1*vdd}" in levels
    assert "v(xslice.x_register_x_addr1_m_b)={(1-n_addr1)*vdd}" in levels
    assert "v(xslice.x_register_x_addr0_s)={p_addr0*vdd}" in levels
    assert "v(xslice.x_register_x_din_s_b)={(1-p_din)*vdd}" in levels
    assert "v(xslice.x_register_x_we_m)={n_we*vdd}" in levels
    assert not [level for level in levels if "addr2" in level]


def test_register_ic_with_clk_high_holds_the_input_in_both_latches():
    levels = memory.register_ic(memory.flop_spec(), BITS, clock_high=True)
    assert len(levels) == (BITS + 2) * 4
    assert "v(xslice.x_register_x_addr3_s)={n_addr3*vdd}" in levels
    assert "v(xslice.x_register_x_din_s_b)={(1-n_din)*vdd}" in levels
    assert not [level for level in levels if "p_" in level]


@pytest.mark.parametrize("pin", ["addr0", "addr3", "din", "we"])
def test_pincap_params_swing_one_input(pin):
    found = memory.pincap_params(BITS, pin)
    names = memory.input_names(BITS)
    assert set(found) == set(memory.state_names(BITS)) | {f"s_{name}" for name in names}
    assert [name for name in names if found[f"s_{name}"]] == [pin]
    assert [found[f"q{word}"] for word in range(16)] == [memory.parity(word) for word in range(16)]
    assert not any(found[f"{side}_{name}"] for side in "np" for name in names)
    assert found["held"] == 0


@pytest.mark.parametrize("state", memory.LEAKAGE_STATES)
def test_leakage_params_hold_the_state_with_clk_low(state):
    found = memory.leakage_params(BITS, state)
    assert set(found) == {"clk"} | set(memory.state_names(BITS))
    assert found["clk"] == 0
    assert found["n_we"] == int("!WE" not in state)
    assert found["held"] == int("!DOUT" not in state)
    assert [found[f"q{word}"] for word in range(16)] == [memory.parity(word) for word in range(16)]
    assert not any(found[name] for name in found if re.fullmatch(r"p_\w+|n_(addr\d|din)", name))


def test_leakage_states_differ():
    assert len({tuple(memory.leakage_params(BITS, state).items()) for state in memory.LEAKAGE_STATES}) == \
        len(memory.LEAKAGE_STATES)


@pytest.mark.parametrize("state", ["CLK&!WE&DOUT", "!CLK&DOUT", "!CLK&!WE&!DOUT&DIN", "!clk&!we&!dout", ""])
def test_an_unknown_leakage_state_stops(state):
    with pytest.raises(MeasureError, match="no leakage state"):
        memory.leakage_params(BITS, state)


# the cycle deck
@pytest.fixture(scope="module")
def cycle_text(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cycle")
    corner = Corner("tt_025C_1v80", "tt", VDD, 25)
    return memory.cycle_deck(memory.slice_spec(), corner, NETLIST, folder).read_text()


def test_the_cycle_deck_sets_its_window_and_state(cycle_text):
    lines = cycle_text.splitlines()
    assert lines[0] == "* kitrap_sram16x1 cycle at tt_025C_1v80"
    assert ".param slew=1e-11 load=5e-16 high=4e-09 low=3e-09" in lines
    levels = next(line for line in lines if line.startswith(".param n_"))
    assert set(levels.split()[1:]) == {f"{name}=0" for name in params(Access(0, 0))
                                       if name not in ("slew", "load", "high")}
    assert "Vaddr2 addr2 0 {n_addr2*vdd}" in lines and "Vwe we 0 {n_we*vdd}" in lines
    assert "Xslice clk addr3 addr2 addr1 addr0 din we vgnd vgnd vpwr vpwr dout kitrap_sram16x1" in lines
    ic = " ".join(line for line in lines if line.startswith(".ic "))
    for level in ("v(xslice.x_column_x_row15_q)={q15*vdd}", "v(xslice.x_column_x_row0_qb)={(1-q0)*vdd}",
                  "v(xslice.x_output_held)={held*vdd}", "v(xslice.x_output_held_b)={(1-held)*vdd}",
                  "v(xslice.x_register_x_addr0_s)={p_addr0*vdd}", "v(xslice.x_register_x_we_m)={n_we*vdd}"):
        assert level in ic
    assert ".tran 5e-12 {window+5e-12} 0 5e-12" in lines


def test_the_cycle_deck_measures_all_that_judging_reads(cycle_text):
    names = {line.split()[2] for line in cycle_text.splitlines() if line.startswith(".meas")}
    assert names == set(measured(Access(0, 1)))
    assert set(memory.CYCLE_MAY_FAIL) <= names
    assert ".meas tran stored_15 FIND v(xslice.x_column_x_row15_q) AT={window}" in cycle_text
    assert ".meas tran bl FIND v(xslice.bl) WHEN v(xslice.sae)={0.5*vdd} RISE=1" in cycle_text
    assert ".meas tran clk_rise INTEG i(vclk) FROM=0 TO={fall}" in cycle_text
    assert ".meas tran clk_fall INTEG i(vclk) FROM={fall} TO={window}" in cycle_text


def test_the_cycle_window_matches_judging():
    # fall and the end of the window as the deck sets them
    found = judged(Access(5, 0), idle=-1e-6, high_charge=0.0, low_charge=0.0)
    ramp = 0.5e-9 / 0.6
    fall = START + ramp + memory.HIGH
    assert found.rise_energy == pytest.approx(-1.8e-6 * fall * 1e12)
    assert found.fall_energy == pytest.approx(-1.8e-6 * (ramp + memory.LOW) * 1e12)
