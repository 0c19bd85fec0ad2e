import csv
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from kitrap import cli
from kitrap.errors import KitrapError
from kitrap.report import Entry, compare_cells, report_text, worst, write_csv
from kitrap.results import Arc, Cell, Leakage, Pin, Table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "compare"
SLEW = [0.01, 0.1]
LOAD = [0.001, 0.01]
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def inverter(scale=1.0, name="inv", **changed) -> Cell:
    """A made-up inverter whose every value differs, scaled for the engine that 'ran' it."""
    tables = {}
    for number, table in enumerate(TABLES):
        values = [[scale * (0.02 + 0.01 * number + 0.1 * slew + 3.0 * load) for load in LOAD] for slew in SLEW]
        tables[table] = Table(list(SLEW), list(LOAD), values)
    tables.update({key: value for key, value in changed.items() if key in TABLES})
    arc = Arc(related_pin="A", **tables)
    pins = [Pin("A", "input", capacitance=0.0021, rise_capacitance=changed.get("rise", 0.0021 * scale),
                fall_capacitance=0.0020 * scale),
            Pin("Y", "output", function="!A", arcs=[arc])]
    leakage = changed.get("leakage", [Leakage("!A", 0.004 * scale), Leakage("A", 0.013 * scale)])
    return Cell(name, 3.75, pins, leakage)


def entry(ours, reference, figure="cell_rise", cell="inv", corner="tt"):
    return Entry(corner, cell, "A", figure, 0.1, 0.01, ours, reference, "ns")


# bounds and worst entries

def test_five_percent_just_inside_and_past_both_ways():
    assert entry(0.1049, 0.1).share < 1 and entry(0.0951, 0.1).share < 1
    assert entry(0.1051, 0.1).share > 1 and entry(0.0949, 0.1).share > 1


def test_two_picoseconds_for_short_delays():
    # 5% of 20 ps is 1 ps, so the 2 ps floor applies
    assert entry(0.0219, 0.020).share < 1 and entry(0.0181, 0.020).share < 1
    assert entry(0.0221, 0.020).share > 1 and entry(0.0179, 0.020).share > 1
    assert entry(0.0221, 0.020).difference == pytest.approx(0.0021)
    assert entry(0.0179, 0.020).percent == pytest.approx(-10.5)


def test_capacitance_and_leakage_take_five_percent_alone():
    small = Entry("tt", "inv", "A", "rise_capacitance", None, None, 0.00105, 0.001, "pF")
    assert small.share == pytest.approx(1.0)
    leakage = Entry("tt", "inv", "!A", "leakage", None, None, 0.0, 0.0, "nW")
    assert leakage.share == 0.0 and leakage.percent == 0.0
    assert replace(leakage, ours=0.001).share == float("inf")


def test_worst_entry_in_both_orders():
    small, large = entry(0.101, 0.1), entry(0.104, 0.1)
    assert worst([small, large]) is large
    assert worst([large, small]) is large
    # 0.9 of the 2 ps floor against 0.8 of 5%
    short, long = entry(0.0218, 0.020), entry(1.04, 1.0)
    assert worst([short, long]) is short
    assert worst([long, short]) is short


def test_worst_energy_is_the_largest_difference_in_both_orders():
    small, large = entry(0.101, 0.1, "rise_power"), entry(-0.003, -0.001, "rise_power")
    assert small.share is None
    assert worst([small, large]) is large
    assert worst([large, small]) is large


def test_worst_of_nothing_fails():
    with pytest.raises(KitrapError):
        worst([])


# comparison of two cells

def test_every_entry_is_compared():
    entries = compare_cells("tt", inverter(1.02), inverter())
    assert len(entries) == len(TABLES) * len(SLEW) * len(LOAD) + 2 + 2
    tables = [item for item in entries if item.figure == "fall_transition"]
    assert [(item.slew, item.load) for item in tables] == [(s, l) for s in SLEW for l in LOAD]
    assert all(item.percent == pytest.approx(2.0) for item in entries)
    assert {item.pin for item in entries if item.figure == "leakage"} == {"!A", "A"}


@pytest.mark.parametrize("table", ["cell_fall", "rise_transition", "fall_power"])
def test_missing_table_fails_from_either_engine(table):
    with pytest.raises(KitrapError, match=f"{table} from A: no table from kitrap"):
        compare_cells("tt", inverter(**{table: None}), inverter())
    with pytest.raises(KitrapError, match=f"{table} from A: no table from ngspice"):
        compare_cells("tt", inverter(), inverter(**{table: None}))


def test_table_of_another_shape_fails():
    wider = Table(list(SLEW), LOAD + [0.1], [[0.01, 0.02, 0.03], [0.04, 0.05, 0.06]])
    with pytest.raises(KitrapError, match="cell_rise from A: ours is 2 by 3"):
        compare_cells("tt", inverter(cell_rise=wider), inverter())
    moved = Table([0.01, 0.2], list(LOAD), [[0.01, 0.02], [0.03, 0.04]])
    with pytest.raises(KitrapError, match="cell_rise from A: ours is 2 by 2"):
        compare_cells("tt", inverter(), inverter(cell_rise=moved))
    short_row = Table(list(SLEW), list(LOAD), [[0.01, 0.02], [0.03]])
    with pytest.raises(KitrapError, match="the table from kitrap does not match its own indices"):
        compare_cells("tt", inverter(cell_rise=short_row), inverter())


def test_missing_capacitance_leakage_or_pin_fails():
    with pytest.raises(KitrapError, match="pin A has no rise_capacitance from ngspice"):
        compare_cells("tt", inverter(), inverter(rise=None))
    with pytest.raises(KitrapError, match="leakage states differ"):
        compare_cells("tt", inverter(leakage=[Leakage("!A", 0.004)]), inverter())
    with pytest.raises(KitrapError, match="no leakage state"):
        compare_cells("tt", inverter(leakage=[]), inverter(leakage=[]))
    bare = inverter()
    bare.pins = bare.pins[1:]
    with pytest.raises(KitrapError, match="pins differ"):
        compare_cells("tt", bare, inverter())
    with pytest.raises(KitrapError, match="cell inv against ngspice's nand"):
        compare_cells("tt", inverter(), inverter(name="nand"))


# report and grid points

def made_up_entries():
    entries = compare_cells("tt", inverter(1.01), inverter())
    worse = inverter()
    worse.pins[1].arcs[0].cell_fall.values[1][0] *= 1.04
    entries += compare_cells("ss", worse, inverter())
    entries += compare_cells("tt", inverter(0.99, name="buf"), inverter(name="buf"))
    return entries


def test_report_heads_with_the_command_and_the_worst_per_cell(tmp_path):
    entries = made_up_entries()
    text = report_text(entries, "kitrap compare x.toml", "abc1234", tmp_path / "cells.csv")
    lines = text.splitlines()
    assert lines[0].startswith("# ")
    assert lines[2] == "Made by `kitrap compare x.toml` at commit abc1234."
    assert lines[4] == "## Worst per cell"
    assert "PASS" not in text and "FAIL" not in text

    rows = [line for line in lines if line.startswith("| inv |") or line.startswith("| buf |")]
    assert len(rows) == 2
    # 43 ps made 4% slower is 1.72 ps over, against a bound of 2.15 ps
    assert rows[0] == "| inv | ss | A | cell_fall | 0.1 | 0.001 | 0.04472 | 0.04300 | +4.00% | +1.720 | 0.80 |"
    assert rows[1].startswith("| buf | tt | A |")

    # one row a table and one a capacitance or leakage figure, never one a grid point
    table_rows = [line for line in lines if line.startswith("| tt |") or line.startswith("| ss |")]
    assert len(table_rows) == 3 * (len(TABLES) + 2 + 2)
    assert "| tt | inv | A | cell_rise | 4 |" in text
    assert sum(1 for line in lines if "| leakage !A |" in line) == 3


def test_report_without_delay_entries_fails(tmp_path):
    leakage = [item for item in made_up_entries() if item.figure == "leakage"]
    with pytest.raises(KitrapError, match="no delay or transition entry"):
        report_text(leakage, "kitrap compare", "abc1234", tmp_path / "cells.csv")


def test_every_grid_point_goes_to_the_csv(tmp_path):
    entries = made_up_entries()
    path = write_csv(tmp_path / "reports" / "cells.csv", entries)
    with path.open() as stream:
        rows = list(csv.DictReader(stream))
    assert len(rows) == len(entries)
    assert all(row["figure"] == item.figure and float(row["ngspice"]) == item.reference
               for row, item in zip(rows, entries))
    tables = [row for row in rows if row["figure"] == "cell_fall"]
    assert float(tables[0]["slew_ns"]) == SLEW[0] and float(tables[0]["load_pf"]) == LOAD[0]
    assert rows[-1]["figure"] == "leakage" and rows[-1]["slew_ns"] == "" and rows[-1]["share"] != ""


# build folders

@pytest.mark.parametrize("command", ["compare", "check"])
def test_build_without_characterisation_fails(tmp_path, monkeypatch, capsys, command):
    monkeypatch.chdir(ROOT)
    build = tmp_path / "x"
    output = tmp_path / "cells.md"
    arguments = [command, "corners/ci.toml", "--build", str(build)]
    if command == "compare":
        arguments += ["--output", str(output)]
    assert cli.main(arguments) != 0
    message = capsys.readouterr().err.strip()
    assert message == (f"kitrap: {build} holds no characterisation of corners/ci.toml "
                       f"(no {build}/lib/cells/tt_025C_1v80.lib): run kitrap characterise corners/ci.toml "
                       f"--build {build} first")
    assert not output.exists()


def test_build_without_a_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    build = tmp_path / "x"
    for corner in ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"):
        (build / "lib" / "cells").mkdir(parents=True, exist_ok=True)
        (build / "lib" / "cells" / f"{corner}.lib").write_text("library (x) { }\n")
    assert cli.main(["compare", "corners/ci.toml", "--build", str(build), "--output", str(tmp_path / "a.md")]) == 2
    assert f"(no {build}/tt_025C_1v80/sky130_fd_sc_hd__inv_1.sp)" in capsys.readouterr().err


@pytest.mark.ngspice
def test_compare_on_a_small_characterisation(tmp_path, monkeypatch):
    shutil.copytree(CASES / "cells", tmp_path / "cells")
    monkeypatch.chdir(tmp_path)
    corners = CASES / "corner.toml"
    assert cli.main(["characterise", str(corners), "--build", "b"]) == 0
    decks = sorted(path.name for path in Path("b/decks/tt_025C_1v80").iterdir())
    assert cli.main(["compare", str(corners), "--build", "b", "--output", "cells.md"]) == 0

    assert sorted(path.name for path in Path("b/decks/tt_025C_1v80").iterdir()) == decks
    for engine in ("kitrap", "ngspice"):
        assert Path(f"b/compare/{engine}/tt_025C_1v80/sky130_fd_sc_hd__inv_1.arc.sp").is_file()
    with open("b/reports/cells.csv") as stream:
        rows = list(csv.DictReader(stream))
    # 6 tables of 4 by 3, two capacitances and two leakage states
    assert len(rows) == 6 * 12 + 2 + 2
    timing = [row for row in rows if row["figure"] in ("cell_rise", "cell_fall", "rise_transition",
                                                         "fall_transition")]
    assert len(timing) == 48 and all(float(row["share"]) < 1 for row in timing)
    text = Path("cells.md").read_text()
    assert text.splitlines()[2].startswith(f"Made by `kitrap compare {corners} --build b --output cells.md`")
    assert "| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | A |" in text


# the written load grid
LIBRARY = """library (demo) {
  cell (inv) {
    pin (Y) {
      direction : output;
      max_capacitance : MAXCAP;
    }
  }
}
"""


@pytest.mark.parametrize("text, message", [
    ("0.1403", None),
    ("", "no readable max_capacitance"),
    ("0", "max_capacitance of inv is 0.0"),
    ("0.1x", "no readable max_capacitance"),
])
def test_written_max_capacitance(tmp_path, text, message):
    from kitrap.report import written_max_capacitance
    from types import SimpleNamespace
    path = tmp_path / "demo.lib"
    body = LIBRARY.replace("MAXCAP", text) if text else LIBRARY.replace("      max_capacitance : MAXCAP;\n", "")
    path.write_text(body)
    spec = SimpleNamespace(name="inv", output="Y")
    if message is None:
        assert written_max_capacitance(path, spec) == pytest.approx(0.1403)
    else:
        with pytest.raises(KitrapError, match=message):
            written_max_capacitance(path, spec)


# flip-flop constraints

def flop(shift=0.0) -> Cell:
    """A made-up flop whose setup, hold and pulse entries all differ, shifted by the engine that 'ran' it."""
    index = [0.01, 0.5, 1.5]
    square = [[0.1 + 0.01 * row + 0.001 * column + shift for column in range(3)] for row in range(3)]
    hold = [[-value for value in row] for row in square]
    data = Pin("D", "input", capacitance=0.001, rise_capacitance=0.001, fall_capacitance=0.001, arcs=[
        Arc("CLK", "setup_rising", rise_constraint=Table(index, index, square),
            fall_constraint=Table(index, index, square)),
        Arc("CLK", "hold_rising", rise_constraint=Table(index, index, hold), fall_constraint=Table(index, index, hold))])
    clock = Pin("CLK", "input", capacitance=0.001, rise_capacitance=0.001, fall_capacitance=0.001, clock=True, arcs=[
        Arc("CLK", "min_pulse_width", rise_constraint=Table(index, [], [[0.2 + shift], [0.3], [0.4]]),
            fall_constraint=Table(index, [], [[0.25], [0.35], [0.45]]))])
    output = inverter().pins[1]
    output = Pin("Q", "output", function="IQ", arcs=[replace(output.arcs[0], related_pin="CLK",
                                                                timing_type="rising_edge")])
    return Cell("flop", 20.0, [clock, data, output], [Leakage("!CLK&!D&!Q", 0.01)])


def test_setup_and_hold_take_five_picoseconds_and_pulses_five_percent():
    entries = compare_cells("tt", flop(0.004), flop())
    setup = [entry for entry in entries if entry.figure == "setup rise"]
    hold = [entry for entry in entries if entry.figure == "hold fall"]
    pulses = [entry for entry in entries if entry.figure == "pulse high"]
    assert len(setup) == len(hold) == 9 and len(pulses) == 3
    assert all(entry.share == pytest.approx(0.8) for entry in setup)
    assert pulses[0].share == pytest.approx(0.004 / 0.01) and pulses[0].load is None
    assert max(entry.share for entry in compare_cells("tt", flop(0.006), flop()) if entry.constraint) > 1


def test_report_lists_the_worst_of_each_constraint(tmp_path):
    entries = compare_cells("tt", flop(0.003), flop()) + compare_cells("tt", inverter(1.01), inverter())
    text = report_text(entries, "kitrap compare", "abc1234", tmp_path / "cells.csv")
    assert "## Setup, hold and pulse width" in text
    assert "| tt | flop | hold rise | 9 |" in text and "| tt | flop | pulse low | 3 |" in text


def test_report_names_the_cells_left_out(tmp_path):
    entries = compare_cells("tt", inverter(1.01), inverter())
    text = report_text(entries, "kitrap compare", "abc1234", tmp_path / "cells.csv", ["nand3 at ff"])
    assert "and not compared: nand3 at ff." in text
    assert "not compared" not in report_text(entries, "kitrap compare", "abc1234", tmp_path / "cells.csv")
