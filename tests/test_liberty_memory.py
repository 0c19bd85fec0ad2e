import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from kitrap import liberty
from kitrap.errors import TableError
from kitrap.results import Arc, Cell, Leakage, Library, Pin, PinPower, Table


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, Path(__file__).parent / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


reader = _load("liberty_reader", "test_liberty.py")
parse, child = reader.parse, reader.child

TRANSITION = [0.01, 0.5, 1.5]
LOAD = [0.0005, 0.007071, 0.1]


def grid(base):
    # every entry differs
    return Table(list(TRANSITION), list(LOAD), [[round(base + 0.1 * row + 0.01 * column, 6) for column in range(3)]
                                                for row in range(3)])


def energy(base):
    return Table(list(TRANSITION), [], [[base + 0.01 * row] for row in range(3)])


def address(bit, direction="input"):
    return Pin(f"ADDR[{bit}]", direction, capacitance=0.002 + 0.0001 * bit)


def memory_cell(name="kitrap_sram16x1", bits=(3, 2, 1, 0)):
    access = Arc("CLK", timing_type="rising_edge", timing_sense="non_unate", cell_rise=grid(1.1),
                 cell_fall=grid(1.2), rise_transition=grid(0.1), fall_transition=grid(0.2))
    clock = Pin("CLK", "input", capacitance=0.0041, rise_capacitance=0.0041, fall_capacitance=0.0039, clock=True,
                power=[PinPower("!WE", energy(0.5), energy(0.3)), PinPower("WE", energy(0.7), energy(0.4))])
    pins = [clock] + [address(bit) for bit in bits] + [
        Pin("DIN", "input", capacitance=0.0021), Pin("WE", "input", capacitance=0.0023),
        Pin("DOUT", "output", max_capacitance=0.1, arcs=[access])]
    return Cell(name, 0.0, pins, [Leakage("!CLK&!WE&!DOUT", 1.2), Leakage("!CLK&!WE&DOUT", 1.3)],
                memory={"type": "ram", "address_width": len(bits), "word_width": 1})


def library(cells=None):
    cells = cells if cells is not None else [memory_cell()]
    return Library("kitrap_slice_tt_025C_1v80", "tt", 1.8, 25.0, cells, "kitrap characterise corners/ci.toml")


def written(cells=None):
    return parse(liberty.format_library(library(cells)))


def groups(node, kind):
    return [item for item in node["groups"] if item["kind"] == kind]


def numbers(text):
    return [float(item) for item in text.split(",")]


# buses
def test_address_bits_are_written_as_one_bus():
    cell = child(written(), "cell", "kitrap_sram16x1")
    assert [item["name"] for item in groups(cell, "pin")] == ["CLK", "DIN", "WE", "DOUT"]
    bus = child(cell, "bus", "ADDR")
    assert bus["attributes"]["bus_type"] == "bus_3_0"
    assert bus["attributes"]["direction"] == "input"
    assert [item["name"] for item in groups(bus, "pin")] == ["ADDR[3]", "ADDR[2]", "ADDR[1]", "ADDR[0]"]
    assert child(bus, "pin", "ADDR[2]")["attributes"]["capacitance"] == "0.0022"


def test_bits_in_any_order_are_written_from_the_top_bit():
    cell = child(written([memory_cell(bits=(1, 3, 0, 2))]), "cell", "kitrap_sram16x1")
    assert [item["name"] for item in groups(child(cell, "bus", "ADDR"), "pin")] == \
        ["ADDR[3]", "ADDR[2]", "ADDR[1]", "ADDR[0]"]


def test_the_bus_type_is_defined_once_in_the_library():
    top = written([memory_cell(), memory_cell("kitrap_sram16x1_b"), memory_cell("kitrap_sram4x1", bits=(1, 0))])
    types = groups(top, "type")
    assert [item["name"] for item in types] == ["bus_1_0", "bus_3_0"]
    assert types[1]["attributes"] == {"base_type": "array", "data_type": "bit", "bit_width": "4", "bit_from": "3",
                                      "bit_to": "0", "downto": "true"}
    assert types[0]["attributes"]["bit_width"] == "2"
    assert child(child(top, "cell", "kitrap_sram4x1"), "bus", "ADDR")["attributes"]["bus_type"] == "bus_1_0"


def test_no_type_without_a_bus():
    cell = memory_cell()
    cell.pins = [pin for pin in cell.pins if not pin.name.startswith("ADDR")]
    top = written([cell])
    assert not groups(top, "type")
    assert not groups(child(top, "cell", "kitrap_sram16x1"), "bus")


@pytest.mark.parametrize("bits", [(0, 2), (1, 2), (3, 2, 1)])
def test_bits_with_a_gap_stop(bits):
    with pytest.raises(TableError, match=r"cell kitrap_sram16x1 bus ADDR: bits .* do not run from 0 without a gap"):
        liberty.format_library(library([memory_cell(bits=bits)]))


@pytest.mark.parametrize("outward", [0, 3])
def test_bits_of_mixed_direction_stop(outward):
    cell = memory_cell()
    cell.pins = [address(int(pin.name[5]), "output" if pin.name == f"ADDR[{outward}]" else "input")
                 if pin.name.startswith("ADDR[") else pin for pin in cell.pins]
    with pytest.raises(TableError, match="cell kitrap_sram16x1 bus ADDR: its bits differ in direction"):
        liberty.format_library(library([cell]))


def test_a_pin_with_the_bus_name_stops():
    cell = memory_cell()
    cell.pins.append(Pin("ADDR", "input", capacitance=0.002))
    with pytest.raises(TableError, match="bus ADDR: a pin has the bus's own name"):
        liberty.format_library(library([cell]))


# memory
def test_memory_group():
    memory = child(child(written(), "cell", "kitrap_sram16x1"), "memory")
    assert memory["name"] == ""
    assert memory["attributes"] == {"type": "ram", "address_width": "4", "word_width": "1"}


def test_no_memory_group_without_memory():
    cell = memory_cell()
    cell.memory = None
    assert not groups(child(written([cell]), "cell", "kitrap_sram16x1"), "memory")


@pytest.mark.parametrize("key", ["type", "address_width", "word_width"])
def test_memory_without_a_key_stops(key):
    cell = memory_cell()
    del cell.memory[key]
    with pytest.raises(TableError, match=f"cell kitrap_sram16x1: memory group has no {key}"):
        liberty.format_library(library([cell]))


# a pin's own energy
def test_pin_power_is_written_on_the_input_pin():
    clock = child(child(written(), "cell", "kitrap_sram16x1"), "pin", "CLK")
    powers = groups(clock, "internal_power")
    assert [item["attributes"] for item in powers] == [{"related_pg_pin": "VPWR", "when": "!WE"},
                                                       {"related_pg_pin": "VPWR", "when": "WE"}]
    for power, rise, fall in zip(powers, (0.5, 0.7), (0.3, 0.4)):
        for name, base in (("rise_power", rise), ("fall_power", fall)):
            table = child(power, name)
            assert table["name"] == "power_3"
            assert numbers(child(table, "index_1")["name"]) == TRANSITION
            assert not groups(table, "index_2")
            assert numbers(child(table, "values")["name"]) == pytest.approx([base, base + 0.01, base + 0.02])


def test_pin_power_template_has_the_transition_alone():
    top = written()
    template = child(top, "power_lut_template", "power_3")
    assert template["attributes"] == {"variable_1": "input_transition_time"}
    assert child(template, "index_1")["name"] == "1, 2, 3"
    assert not groups(template, "index_2")
    assert [item["name"] for item in groups(top, "lu_table_template")] == ["delay_3x3"]


def test_pin_power_on_an_output_pin_stops():
    cell = memory_cell()
    cell.pins[-1].power = [PinPower("!WE", energy(0.5), energy(0.3))]
    with pytest.raises(TableError, match="cell kitrap_sram16x1 pin DOUT: a pin's own internal power belongs to "
                                         "an input pin"):
        liberty.format_library(library([cell]))


@pytest.mark.parametrize("name", ["rise", "fall"])
def test_pin_power_over_two_axes_stops(name):
    cell = memory_cell()
    setattr(cell.pins[0].power[1], name, grid(0.5))
    with pytest.raises(TableError, match=f"cell kitrap_sram16x1 pin CLK {name}_power: a pin's own energy has one "
                                         f"axis"):
        liberty.format_library(library([cell]))


def test_pin_power_of_the_wrong_shape_stops():
    cell = memory_cell()
    cell.pins[0].power[0].fall.values.pop()
    with pytest.raises(TableError, match="cell kitrap_sram16x1 pin CLK fall_power when !WE: values must be 3 rows"):
        liberty.format_library(library([cell]))


# the access arc
def test_the_access_arc_keeps_its_rows_and_columns():
    output = child(child(written(), "cell", "kitrap_sram16x1"), "pin", "DOUT")
    timing = child(output, "timing")
    assert timing["attributes"] == {"related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate"}
    for name, base in (("cell_rise", 1.1), ("cell_fall", 1.2), ("rise_transition", 0.1), ("fall_transition", 0.2)):
        table = child(timing, name)
        assert numbers(child(table, "index_1")["name"]) == TRANSITION
        assert numbers(child(table, "index_2")["name"]) == LOAD
        rows = [numbers(row) for row in child(table, "values")["arguments"]]
        assert len(rows) == 3
        for row, values in enumerate(rows):
            assert values == pytest.approx([base + 0.1 * row + 0.01 * column for column in range(3)])


# a reader of the written file
def test_opensta_reads_the_memory_cell_without_warning(tmp_path):
    path = liberty.write_library(library(), tmp_path / "tt_025C_1v80.lib")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell kitrap_slice_tt_025C_1v80/kitrap_sram16x1\n")
    sta = shutil.which("sta")
    assert sta, "sta is not installed"
    run = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert not [line for line in log.splitlines() if "Warning" in line or "Error" in line], log
    assert " ADDR[3:0] input" in log and " ADDR[0] input" in log
    assert "CLK -> DOUT" in log
