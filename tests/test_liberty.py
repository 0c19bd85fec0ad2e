import importlib.util
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kitrap import files, liberty
from kitrap.errors import TableError
from kitrap.results import Table

_spec = importlib.util.spec_from_file_location("liberty_sample", Path(__file__).parent / "cases" / "liberty_sample.py")
sample = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sample)


# A tiny Liberty reader: groups hold attributes and child groups

_TOKEN = re.compile(r'"((?:[^"\\]|\\.)*)"|([{}();:,])|([^\s{}();:,"\\]+)')


def parse(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL).replace("\\\n", " ")
    tokens = [m.group(1) if m.group(1) is not None else m.group(2) or m.group(3) for m in _TOKEN.finditer(text)]
    position = 0

    def group(kind):
        nonlocal position
        assert tokens[position] == "("
        position += 1
        arguments = []
        while tokens[position] != ")":
            if tokens[position] != ",":
                arguments.append(tokens[position])
            position += 1
        position += 1
        node = {"kind": kind, "name": arguments[0] if arguments else "", "arguments": arguments,
                "attributes": {}, "groups": []}
        if tokens[position] == ";":
            position += 1
            return node
        assert tokens[position] == "{", tokens[position]
        position += 1
        while tokens[position] != "}":
            word = tokens[position]
            position += 1
            if tokens[position] == ":":
                node["attributes"][word] = tokens[position + 1]
                assert tokens[position + 2] == ";"
                position += 3
            else:
                node["groups"].append(group(word))
        position += 1
        return node

    assert tokens[0] == "library"
    position = 1
    top = group("library")
    assert position == len(tokens)
    return top


def child(node, kind, name=None):
    found = [item for item in node["groups"] if item["kind"] == kind and (name is None or item["name"] == name)]
    assert len(found) == 1, (kind, name, len(found))
    return found[0]


def numbers(text):
    return [float(item) for item in text.split(",")]


def written(library, corner=None):
    return parse(liberty.format_library(library, corner))


# Header and cells

def test_generator_named_in_first_line():
    text = liberty.format_library(sample.library())
    first = text.splitlines()[0]
    assert first.startswith("/*") and "kitrap characterise corners/ci.toml" in first and "Generated" in first


def test_header():
    top = written(sample.library(), "tt_025C_1v80")
    attributes = top["attributes"]
    assert top["name"] == "kitrap_cells_tt_025C_1v80"
    assert attributes["delay_model"] == "table_lookup"
    assert (attributes["time_unit"], attributes["voltage_unit"], attributes["current_unit"]) == ("1ns", "1V", "1mA")
    assert (attributes["leakage_power_unit"], attributes["pulling_resistance_unit"]) == ("1nW", "1kohm")
    assert child(top, "capacitive_load_unit")["arguments"] == ["1", "pf"]
    for edge in ("rise", "fall"):
        assert attributes[f"input_threshold_pct_{edge}"] == attributes[f"output_threshold_pct_{edge}"] == "50"
        assert attributes[f"slew_lower_threshold_pct_{edge}"] == "20"
        assert attributes[f"slew_upper_threshold_pct_{edge}"] == "80"
    assert attributes["slew_derate_from_library"] == "1"
    assert (attributes["nom_voltage"], attributes["nom_temperature"]) == ("1.8", "25")
    conditions = child(top, "operating_conditions", "tt_025C_1v80")
    assert conditions["attributes"]["voltage"] == "1.8"
    assert attributes["default_operating_conditions"] == "tt_025C_1v80"
    maps = {item["arguments"][0]: item["arguments"][1] for item in top["groups"] if item["kind"] == "voltage_map"}
    assert maps == {"VPWR": "1.8", "VGND": "0", "VPB": "1.8", "VNB": "0"}


def test_default_max_transition_written_only_if_given():
    library = sample.library()
    assert written(library)["attributes"]["default_max_transition"] == "1.5"
    library.default_max_transition = None
    assert "default_max_transition" not in written(library)["attributes"]


@pytest.mark.parametrize("value", [0.0, -1.5, math.nan])
def test_bad_default_max_transition_is_named(value):
    library = sample.library()
    library.default_max_transition = value
    with pytest.raises(TableError, match="library kitrap_cells_tt_025C_1v80 default_max_transition"):
        liberty.format_library(library)


@pytest.mark.parametrize("value", [0.0, -0.1813, math.inf])
def test_bad_max_capacitance_is_named(value):
    library = sample.library()
    library.cells[1].pins[2].max_capacitance = value
    with pytest.raises(TableError, match="cell kitrap_nand2_1 pin Y max_capacitance"):
        liberty.format_library(library)


def own_loads(cell, loads):
    for arc in cell.pins[-1].arcs:
        for name in liberty.DELAY_TABLES:
            getattr(arc, name).index_2 = list(loads)
    cell.pins[-1].max_capacitance = loads[-1]
    return cell


def test_each_cell_keeps_its_own_load_index(tmp_path):
    inverter = own_loads(sample.inverter(), [0.0005, 0.0061, 0.0742])
    nand = own_loads(sample.nand2(), [0.0005, 0.0049, 0.0481])
    top = written(sample.library([inverter, nand]))
    for cell, loads in ((inverter, "0.0742"), (nand, "0.0481")):
        output = child(child(top, "cell", cell.name), "pin", "Y")
        assert output["attributes"]["max_capacitance"] == loads
        for timing in (item for item in output["groups"] if item["kind"] == "timing"):
            for name in liberty.DELAY_TABLES:
                group = child(timing, name)
                assert group["name"] == "delay_4x3"
                assert numbers(child(group, "index_2")["name"]) == cell.pins[-1].arcs[0].cell_rise.index_2
    assert [item["name"] for item in top["groups"] if item["kind"] == "lu_table_template"] == ["delay_4x3"]
    _opensta_reads_three_cells([inverter, nand, sample.flop()], tmp_path)


def test_default_corner_name_from_operating_point():
    library = sample.library()
    assert liberty.corner_name(library) == "tt_025C_1v80"
    library.process, library.temp, library.vdd = "ff", -40.0, 1.95
    assert liberty.corner_name(library) == "ff_n40C_1v95"
    library.process, library.temp, library.vdd = "ss", 100, 1.6
    assert liberty.corner_name(library) == "ss_100C_1v60"


def test_templates_per_shape():
    top = written(sample.library([sample.inverter(), sample.flop()]))
    templates = {item["name"]: item for item in top["groups"] if item["kind"] == "lu_table_template"}
    assert set(templates) == {"delay_4x3", "constraint_3x3", "constraint_1x1", "pulse_3"}
    assert templates["delay_4x3"]["attributes"]["variable_1"] == "input_net_transition"
    assert templates["delay_4x3"]["attributes"]["variable_2"] == "total_output_net_capacitance"
    assert templates["constraint_3x3"]["attributes"]["variable_1"] == "constrained_pin_transition"
    assert templates["constraint_3x3"]["attributes"]["variable_2"] == "related_pin_transition"
    assert templates["pulse_3"]["attributes"] == {"variable_1": "related_pin_transition"}
    assert child(templates["pulse_3"], "index_1")["name"] == "1, 2, 3"


def test_cell_power_pins_and_leakage():
    cell = child(written(sample.library()), "cell", "kitrap_nand2_1")
    assert cell["attributes"]["area"] == "3.7536"
    assert float(cell["attributes"]["cell_leakage_power"]) == pytest.approx((0.0021 + 0.0033 + 0.0041 + 0.0173) / 4)
    leakages = {item["attributes"]["when"]: item["attributes"]["value"] for item in cell["groups"]
                if item["kind"] == "leakage_power"}
    assert leakages == {"!A&!B": "0.0021", "!A&B": "0.0033", "A&!B": "0.0041", "A&B": "0.0173"}
    power = {item["name"]: item["attributes"] for item in cell["groups"] if item["kind"] == "pg_pin"}
    assert {name: item["pg_type"] for name, item in power.items()} == {
        "VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}


def test_pins():
    cell = child(written(sample.library()), "cell", "kitrap_nand2_1")
    pin = child(cell, "pin", "B")["attributes"]
    assert (pin["direction"], pin["capacitance"], pin["rise_capacitance"], pin["fall_capacitance"]) == \
        ("input", "0.00232", "0.00236", "0.00228")
    assert (pin["related_power_pin"], pin["related_ground_pin"]) == ("VPWR", "VGND")
    output = child(cell, "pin", "Y")
    assert output["attributes"]["function"] == "!(A&B)"
    assert output["attributes"]["max_capacitance"] == "0.1813"
    timings = [item for item in output["groups"] if item["kind"] == "timing"]
    assert [item["attributes"]["related_pin"] for item in timings] == ["A", "B"]
    assert timings[0]["attributes"]["timing_sense"] == "negative_unate"
    assert timings[0]["attributes"]["timing_type"] == "combinational"
    assert "when" not in timings[0]["attributes"]


def test_when_written_only_if_given():
    library = sample.library()
    library.cells[1].pins[2].arcs[0].when = "B"
    timings = [item for item in child(child(written(library), "cell", "kitrap_nand2_1"), "pin", "Y")["groups"]
               if item["kind"] == "timing"]
    assert timings[0]["attributes"]["when"] == "B"
    assert "when" not in timings[1]["attributes"]


def test_table_round_trip():
    library = sample.library()
    table = library.cells[1].pins[2].arcs[1].fall_transition
    output = child(child(written(library), "cell", "kitrap_nand2_1"), "pin", "Y")
    timing = [item for item in output["groups"] if item["kind"] == "timing"][1]
    group = child(timing, "fall_transition")
    assert group["name"] == "delay_4x3"
    assert numbers(child(group, "index_1")["name"]) == table.index_1
    assert numbers(child(group, "index_2")["name"]) == table.index_2
    rows = [numbers(row) for row in child(group, "values")["arguments"]]
    assert len(rows) == len(table.index_1)
    for row, expected in zip(rows, table.values):
        assert row == pytest.approx(expected, rel=1e-6)


def test_flop_groups_and_constraints():
    cell = child(written(sample.library([sample.flop()])), "cell", "kitrap_dff_1")
    ff = child(cell, "ff")
    assert ff["arguments"] == ["IQ", "IQ_N"]
    assert ff["attributes"] == {"clocked_on": "CLK", "next_state": "D"}
    assert child(cell, "pin", "CLK")["attributes"]["clock"] == "true"

    timings = [item for item in child(cell, "pin", "D")["groups"] if item["kind"] == "timing"]
    assert [item["attributes"]["timing_type"] for item in timings] == ["setup_rising", "hold_rising"]
    assert "timing_sense" not in timings[0]["attributes"]
    hold = child(timings[1], "rise_constraint")
    assert [numbers(row) for row in child(hold, "values")["arguments"]][2] == [-0.12, -0.09, -0.06]
    scalar = child(timings[1], "fall_constraint")
    assert scalar["name"] == "scalar" and child(scalar, "values")["arguments"] == ["-0.05"]

    pulse = [item for item in child(cell, "pin", "CLK")["groups"] if item["kind"] == "timing"][0]
    assert pulse["attributes"]["timing_type"] == "min_pulse_width"
    values = child(child(pulse, "rise_constraint"), "values")["arguments"]
    assert values == ["0.21, 0.26, 0.33"]

    clock_to_q = [item for item in child(cell, "pin", "Q")["groups"] if item["kind"] == "timing"][0]
    assert clock_to_q["attributes"]["timing_type"] == "rising_edge"
    assert clock_to_q["attributes"]["timing_sense"] == "non_unate"


def test_number_format():
    assert liberty.number(0.1234567891, "x") == "0.123457"
    assert liberty.number(1.5e-5, "x") == "1.5e-05"
    assert liberty.number(-0.0, "x") == "0"
    assert liberty.number(25, "x") == "25"


# Internal power

def power_table(base):
    # every entry differs and some are negative, as the kit's fall_power often is
    values = [[round(base + 0.002 * row - 0.0007 * column + 1.5 * load, 6)
               for column, load in enumerate(sample.LOAD)]
              for row in range(len(sample.TRANSITION))]
    return Table(list(sample.TRANSITION), list(sample.LOAD), values)


def with_power(cells):
    for number, cell in enumerate(cells):
        for pin in cell.pins:
            if pin.direction == "output":
                for index, arc in enumerate(pin.arcs):
                    arc.rise_power = power_table(0.004 + 0.001 * number + 0.0003 * index)
                    arc.fall_power = power_table(-0.003 - 0.001 * number - 0.0003 * index)
    return cells


def test_internal_power_round_trip():
    library = sample.library(with_power([sample.inverter(), sample.nand2()]))
    output = child(child(written(library), "cell", "kitrap_nand2_1"), "pin", "Y")
    groups = [item for item in output["groups"] if item["kind"] == "internal_power"]
    assert [item["attributes"]["related_pin"] for item in groups] == ["A", "B"]
    assert groups[1]["attributes"]["related_pg_pin"] == "VPWR"
    assert "when" not in groups[1]["attributes"]
    for name in ("rise_power", "fall_power"):
        expected = getattr(library.cells[1].pins[2].arcs[1], name)
        group = child(groups[1], name)
        assert group["name"] == "power_4x3"
        assert numbers(child(group, "index_1")["name"]) == expected.index_1
        assert numbers(child(group, "index_2")["name"]) == expected.index_2
        rows = [numbers(row) for row in child(group, "values")["arguments"]]
        assert len(rows) == len(expected.index_1)
        for row, values in zip(rows, expected.values):
            assert row == pytest.approx(values, rel=1e-6)


def test_power_template():
    top = written(sample.library(with_power([sample.inverter()])))
    template = child(top, "power_lut_template", "power_4x3")
    assert template["attributes"] == {"variable_1": "input_transition_time",
                                      "variable_2": "total_output_net_capacitance"}
    assert child(template, "index_1")["name"] == "1, 2, 3, 4"
    assert child(template, "index_2")["name"] == "1, 2, 3"
    assert [item["name"] for item in top["groups"] if item["kind"] == "lu_table_template"] == ["delay_4x3"]


def test_missing_power_table_is_not_written():
    cells = with_power([sample.inverter(), sample.nand2()])
    cells[0].pins[1].arcs[0].fall_power = None
    cells[1].pins[2].arcs[0].rise_power = cells[1].pins[2].arcs[0].fall_power = None
    top = written(sample.library(cells))
    inverter = child(child(top, "cell", "kitrap_inv_1"), "pin", "Y")
    group = child(inverter, "internal_power")
    assert [item["kind"] for item in group["groups"]] == ["rise_power"]
    nand = child(child(top, "cell", "kitrap_nand2_1"), "pin", "Y")
    assert [item["attributes"]["related_pin"] for item in nand["groups"] if item["kind"] == "internal_power"] == ["B"]
    assert len([item for item in nand["groups"] if item["kind"] == "timing"]) == 2


def test_no_power_template_without_power():
    top = written(sample.library())
    assert not [item for item in top["groups"] if item["kind"] == "power_lut_template"]
    assert "internal_power" not in liberty.format_library(sample.library())


def test_power_carries_the_arc_condition():
    cells = with_power([sample.nand2()])
    cells[0].pins[2].arcs[0].when = "B"
    output = child(child(written(sample.library(cells)), "cell", "kitrap_nand2_1"), "pin", "Y")
    groups = [item for item in output["groups"] if item["kind"] == "internal_power"]
    assert groups[0]["attributes"]["when"] == "B"
    assert "when" not in groups[1]["attributes"]


def test_arc_with_power_only():
    cells = with_power([sample.inverter()])
    arc = cells[0].pins[1].arcs[0]
    arc.cell_rise = arc.cell_fall = arc.rise_transition = arc.fall_transition = None
    output = child(child(written(sample.library(cells)), "cell", "kitrap_inv_1"), "pin", "Y")
    assert [item["kind"] for item in output["groups"]] == ["internal_power"]


@pytest.mark.parametrize("name", ["rise_power", "fall_power"])
@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_bad_power_value_is_named(name, value):
    cells = with_power([sample.inverter(), sample.nand2()])
    getattr(cells[1].pins[2].arcs[1], name).values[3][2] = value
    with pytest.raises(TableError, match=f"cell kitrap_nand2_1 pin Y arc 2 \\(B combinational\\) {name} values"):
        liberty.format_library(sample.library(cells))


def test_power_shape_must_match_indices():
    cells = with_power([sample.inverter()])
    cells[0].pins[1].arcs[0].rise_power.values[1].pop()
    with pytest.raises(TableError, match="cell kitrap_inv_1 pin Y arc 1 .* rise_power: values must be 4 rows of 3"):
        liberty.format_library(sample.library(cells))


def test_power_on_input_pin_fails():
    cells = [sample.flop()]
    cells[0].pins[1].arcs[0].rise_power = power_table(0.001)
    with pytest.raises(TableError, match="cell kitrap_dff_1 pin D arc 1 .* rise_power: internal power belongs to "
                                         "an output pin"):
        liberty.format_library(sample.library(cells))


# Bad input

@pytest.mark.parametrize("value", [math.nan, math.inf, None, "0.1"])
def test_bad_table_value_is_named(value):
    library = sample.library()
    library.cells[0].pins[1].arcs[0].cell_fall.values[2][1] = value
    with pytest.raises(TableError, match="cell kitrap_inv_1 pin Y arc 1 \\(A combinational\\) cell_fall"):
        liberty.format_library(library)


def test_table_shape_must_match_indices():
    library = sample.library()
    library.cells[0].pins[1].arcs[0].rise_transition.values.pop()
    with pytest.raises(TableError, match="rise_transition: values must be 4 rows of 3"):
        liberty.format_library(library)


@pytest.mark.parametrize("index", [[0.01, 0.05, 0.05, 1.5], [0.05, 0.01, 0.2, 1.5]])
def test_index_must_increase(index):
    library = sample.library()
    library.cells[0].pins[1].arcs[0].cell_rise.index_1 = index
    with pytest.raises(TableError, match="cell_rise: index_1 .* is not strictly increasing"):
        liberty.format_library(library)


def test_pulse_table_has_one_axis():
    library = sample.library([sample.flop()])
    library.cells[0].pins[0].arcs[0].rise_constraint = Table([0.1], [0.1], [[0.2]])
    with pytest.raises(TableError, match="min_pulse_width table has one axis"):
        liberty.format_library(library)


def test_input_pin_needs_capacitance():
    library = sample.library()
    library.cells[1].pins[0].capacitance = None
    with pytest.raises(TableError, match="cell kitrap_nand2_1 pin A: input pin has no capacitance"):
        liberty.format_library(library)


def test_arc_without_table():
    library = sample.library()
    arc = library.cells[0].pins[1].arcs[0]
    arc.cell_rise = arc.cell_fall = arc.rise_transition = arc.fall_transition = None
    with pytest.raises(TableError, match="pin Y arc 1 .* holds no table"):
        liberty.format_library(library)


def test_empty_library():
    with pytest.raises(TableError, match="kitrap_cells_tt_025C_1v80 holds no cell"):
        liberty.format_library(sample.library([]))


def test_ff_group_needs_both_states():
    library = sample.library([sample.flop()])
    del library.cells[0].ff["iqn"]
    with pytest.raises(TableError, match="kitrap_dff_1: ff group has no iqn"):
        liberty.format_library(library)


# Atomic write

def test_write_uses_corner_from_file_name(tmp_path):
    path = liberty.write_library(sample.library(), tmp_path / "ss_100C_1v60_traps.lib")
    top = parse(path.read_text())
    assert top["attributes"]["default_operating_conditions"] == "ss_100C_1v60_traps"


def test_failed_format_leaves_old_file(tmp_path):
    path = tmp_path / "tt_025C_1v80.lib"
    path.write_text("old library\n")
    library = sample.library()
    library.cells[0].area = math.nan
    with pytest.raises(TableError, match="cell kitrap_inv_1 area"):
        liberty.write_library(library, path)
    assert path.read_text() == "old library\n"
    assert [item.name for item in tmp_path.iterdir()] == [path.name]


def test_failed_rename_leaves_old_file(tmp_path, monkeypatch):
    path = tmp_path / "tt_025C_1v80.lib"
    path.write_text("old library\n")

    def refuse(source, target):
        raise OSError("disk full")

    monkeypatch.setattr(files.os, "replace", refuse)
    with pytest.raises(OSError, match="disk full"):
        liberty.write_library(sample.library(), path)
    assert path.read_text() == "old library\n"
    assert [item.name for item in tmp_path.iterdir()] == [path.name]


# Readers of the written file

def _tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def _opensta_reads_three_cells(cells, tmp_path):
    path = liberty.write_library(sample.library(cells), tmp_path / "tt_025C_1v80.lib")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
    run = subprocess.run([_tool("sta"), "-no_init", "-exit", str(script)], capture_output=True, text=True,
                         timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert not [line for line in log.splitlines() if "Warning" in line or "Error" in line], log
    assert "cells 3" in log


def test_opensta_reads_without_warning(tmp_path):
    _opensta_reads_three_cells([sample.inverter(), sample.nand2(), sample.flop()], tmp_path)


def test_opensta_reads_power_without_warning(tmp_path):
    _opensta_reads_three_cells(with_power([sample.inverter(), sample.nand2(), sample.flop()]), tmp_path)


def test_opensta_takes_power_in_picojoules(tmp_path):
    # 1 pJ rising and 3 pJ falling, one output transition each 10 ns, gives 0.2 mW
    cells = [sample.inverter()]
    arc = cells[0].pins[1].arcs[0]
    arc.rise_power = Table(list(sample.TRANSITION), list(sample.LOAD), [[1.0] * 3 for _ in sample.TRANSITION])
    arc.fall_power = Table(list(sample.TRANSITION), list(sample.LOAD), [[3.0] * 3 for _ in sample.TRANSITION])
    path = liberty.write_library(sample.library(cells), tmp_path / "tt_025C_1v80.lib")
    netlist = tmp_path / "top.v"
    netlist.write_text("module top (a, y);\n  input a;\n  output y;\n  kitrap_inv_1 u1 (.A(a), .Y(y));\nendmodule\n")
    script = tmp_path / "power.tcl"
    script.write_text(f"read_liberty {path}\nread_verilog {netlist}\nlink_design top\n"
                      "create_clock -name clk -period 10\nset_input_transition 0.05 [get_ports a]\n"
                      "set_load 0.005 [get_ports y]\nset_power_activity -input -activity 1.0 -duty 0.5\n"
                      "report_power -digits 6\n")
    run = subprocess.run([_tool("sta"), "-no_init", "-exit", str(script)], capture_output=True, text=True,
                         timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    rows = [line.split() for line in log.splitlines() if line.startswith("Total")]
    assert rows, log
    assert float(rows[0][1]) == pytest.approx(2.0e-4, rel=1e-4)


def test_opensta_check_has_teeth(tmp_path):
    path = tmp_path / "tt_025C_1v80.lib"
    text = liberty.format_library(sample.library()).replace("input_net_transition", "input_net_slope", 1)
    path.write_text(text)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n")
    run = subprocess.run([_tool("sta"), "-no_init", "-exit", str(script)], capture_output=True, text=True,
                         timeout=120)
    assert "Warning" in run.stdout + run.stderr


@pytest.mark.parametrize("power", [False, True])
def test_yosys_reads(tmp_path, power):
    cells = [sample.inverter(), sample.nand2(), sample.flop()]
    path = liberty.write_library(sample.library(with_power(cells) if power else cells),
                                 tmp_path / "tt_025C_1v80.lib")
    run = subprocess.run([_tool("yosys"), "-p", f"read_liberty -lib {path}"], capture_output=True, text=True,
                         timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert not [line for line in log.splitlines() if re.search(r"\b(warning|error)\b", line, re.IGNORECASE)], log
