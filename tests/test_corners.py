import os
import re
from pathlib import Path

import pytest

from kitrap import corners
from kitrap.errors import CornerError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
FILES = CASES / "corners"
PDK = Path(os.environ["PDK_ROOT"])
SMALL_KIT = CASES / "kit"



def load(path, **options):
    options.setdefault("pdk_root", PDK)
    return corners.load(path, **options)


def variant(tmp_path, old, new, source="good.toml"):
    text = (FILES / source).read_text()
    assert old in text
    path = tmp_path / source
    path.write_text(text.replace(old, new, 1))
    return path


# Good files

def test_good_file():
    configurations, found = load(FILES / "good.toml")
    assert [item.name for item in configurations] == ["cells", "inverter"]
    assert configurations[0].corners == ("tt_025C_1v80", "ss_100C_1v60_traps")
    corner = found["ss_100C_1v60_traps"]
    assert (corner.process, corner.vdd, corner.temp) == ("ss", 1.6, 100.0)
    first, second = corner.traps
    assert (first.cell, first.device, first.count, first.depth_nm, first.lambda_nm) == \
        ("kitrap_nand2_1", "xnb", 20, 0.5, 1.2)
    assert (second.count, second.depth_nm, second.lambda_nm) == (1, 0.0, 1.5)
    assert found["tt_025C_1v80"].traps == ()


def test_ci_corners():
    configurations, found = load(ROOT / "corners" / "ci.toml")
    assert [item.name for item in configurations] == ["cells", "slice"]
    assert configurations[1].corners == ("tt_025C_1v80", "ss_125C_1v60", "ff_n40C_1v95")
    assert {name: (item.process, item.vdd, item.temp, item.traps) for name, item in found.items()} == {
        "tt_025C_1v80": ("tt", 1.80, 25.0, ()),
        "ss_100C_1v60": ("ss", 1.60, 100.0, ()),
        "ff_n40C_1v95": ("ff", 1.95, -40.0, ()),
        "ss_125C_1v60": ("ss", 1.60, 125.0, ()),
    }


def test_trap_shift_corner():
    configurations, found = load(CASES / "trap_shift.toml")
    assert configurations[0].name == "trapshift"
    placed = {(trap.cell, trap.device): trap.count for trap in found["tt_025C_1v80_traps"].traps}
    assert placed == {("kitrap_nand2_1", "XNA"): 300, ("kitrap_inv_1", "XP"): 300}


# Limits

@pytest.mark.parametrize("value", ["-40", "125", "-40.0", "125.0"])
def test_temperature_limits_are_inclusive(tmp_path, value):
    _, found = load(variant(tmp_path, "temp = 25", f"temp = {value}"))
    assert found["tt_025C_1v80"].temp == float(value)


@pytest.mark.parametrize("value", ["-40.1", "125.1"])
def test_temperature_out_of_range(tmp_path, value):
    with pytest.raises(CornerError, match=f"good.toml: corner 'tt_025C_1v80': temp {value} C is outside -40..125"):
        load(variant(tmp_path, "temp = 25", f"temp = {value}"))


@pytest.mark.parametrize("value", ["1.40", "1.98"])
def test_supply_limits_are_inclusive(tmp_path, value):
    _, found = load(variant(tmp_path, "vdd = 1.80", f"vdd = {value}"))
    assert found["tt_025C_1v80"].vdd == float(value)


@pytest.mark.parametrize("value", ["1.39", "1.99"])
def test_supply_out_of_range(tmp_path, value):
    with pytest.raises(CornerError, match=f"corner 'tt_025C_1v80': vdd {value} V is outside 1.4..1.98 V"):
        load(variant(tmp_path, "vdd = 1.80", f"vdd = {value}"))


@pytest.mark.parametrize("old, new, message", [
    ("count = 20", "count = 0", "count 0 is outside 1..1000"),
    ("count = 20", "count = 1001", "count 1001 is outside 1..1000"),
    ("count = 20", "count = 1.5", "count 1.5 is not an integer"),
    ("lambda_nm = 1.2", "lambda_nm = 0.99", "lambda_nm 0.99 is outside"),
    ("lambda_nm = 1.2", "lambda_nm = 2.01", "lambda_nm 2.01 is outside"),
    ("depth_nm = 0.5", "depth_nm = -0.01", "depth_nm -0.01 is below 0"),
    ("depth_nm = 0.5", 'depth_nm = "deep"', "depth_nm 'deep' is not a finite number"),
])
def test_trap_limits(tmp_path, old, new, message):
    with pytest.raises(CornerError, match=f"corner 'ss_100C_1v60_traps', trap 1: trap {message}"):
        load(variant(tmp_path, old, new))


@pytest.mark.parametrize("old, new", [
    ("count = 20", "count = 1000"),
    ("lambda_nm = 1.2", "lambda_nm = 1.0"),
    ("lambda_nm = 1.2", "lambda_nm = 2.0"),
])
def test_trap_limits_are_inclusive(tmp_path, old, new):
    load(variant(tmp_path, old, new))


# Malformed files

@pytest.mark.parametrize("name, message", [
    ("garbled.toml", "garbled.toml: not valid TOML"),
    ("unknown_key_top.toml", "unknown_key_top.toml: unknown key 'options'"),
    ("unknown_key_corner.toml", "corner 1: unknown key 'tmep'"),
    ("unknown_key_trap.toml", "corner 'tt_025C_1v80', trap 1: unknown key 'cout'"),
    ("missing_vdd.toml", "corner 1: missing key 'vdd'"),
    ("missing_corners.toml", "configuration 1: missing key 'corners'"),
    ("missing_device.toml", "trap 1: missing key 'device'"),
    ("wrong_type_vdd.toml", "corner 'tt_025C_1v80': vdd must be a number, found '1.80'"),
    ("wrong_type_cells.toml", "configuration 'cells': cells must be a non-empty list"),
    ("duplicate_corner.toml", "corner 'tt_025C_1v80' is defined twice"),
    ("unknown_corner.toml", "configuration 'cells' names unknown corner 'ss_100C_1v60'"),
    ("duplicate_trap.toml", "traps 1 and 2 both name device xn of kitrap_inv_1"),
    ("site.toml", "trap 1: site pass_gate .* the slice's trap sites are not resolved to its devices yet"),
    ("site_bad_row.toml", "trap 1: row 16 is not an integer in 0..15"),
    ("site_bad_side.toml", "trap 1: side 'left' is not one of bl, blb"),
])
def test_bad_file(name, message):
    with pytest.raises(CornerError, match=message):
        load(FILES / name)


@pytest.mark.parametrize("old, new, message", [
    ('name = "inverter"', 'name = "inverter"\nengine = "kitrap"', "configuration 2: unknown key 'engine'"),
    ("temp = 25", "temp = true", "corner 'tt_025C_1v80': temp must be a number, found True"),
    ('process = "tt"', "process = 1", "corner 'tt_025C_1v80': process must be a non-empty string"),
    ('name = "tt_025C_1v80"', 'name = "tt 25C"', "corner 1: name 'tt 25C' may hold only"),
    ('cells = ["kitrap_inv_1"]', 'cells = ["kitrap_inv_1", "kitrap_inv_1"]', "cells lists 'kitrap_inv_1' twice"),
    ('device = "XN"', 'device = ""', "trap 2: device must be a non-empty string"),
])
def test_bad_values(tmp_path, old, new, message):
    with pytest.raises(CornerError, match=message):
        load(variant(tmp_path, old, new))


def test_trap_must_be_array_of_tables(tmp_path):
    path = tmp_path / "flat.toml"
    path.write_text('[[configuration]]\nname = "cells"\ncells = ["kitrap_inv_1"]\ncorners = ["tt_025C_1v80"]\n'
                    '[[corner]]\nname = "tt_025C_1v80"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\ntrap = 3\n')
    with pytest.raises(CornerError, match="trap must be an array of tables"):
        load(path)


def test_missing_file(tmp_path):
    with pytest.raises(CornerError, match="absent.toml: cannot read"):
        load(tmp_path / "absent.toml")


def test_process_must_be_a_kit_section():
    with pytest.raises(CornerError, match="corner 'ff_n40C_1v95': process 'ff' is not a section of the kit"):
        load(FILES / "unknown_process.toml", pdk_root=SMALL_KIT)


def test_unknown_kit():
    with pytest.raises(CornerError, match=f"kit nokit not found under {re.escape(str(PDK))}"):
        load(FILES / "good.toml", kit_name="nokit")


def test_file_without_corner_tables(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('[[configuration]]\nname = "cells"\ncells = ["kitrap_inv_1"]\ncorners = ["tt_025C_1v80"]\n')
    with pytest.raises(CornerError, match="empty.toml: missing key 'corner'"):
        load(path)


def test_configuration_with_empty_corner_list(tmp_path):
    path = variant(tmp_path, 'corners = ["tt_025C_1v80"]', "corners = []")
    with pytest.raises(CornerError, match="configuration 'inverter': corners must be a non-empty list"):
        load(path)


# Trap resolution

DEVICES = {"kitrap_inv_1": {"XN", "XP"}, "kitrap_nand2_1": {"XNA", "XNB", "XPA", "XPB"}}


def test_resolve_matches_case_insensitively():
    _, found = load(FILES / "good.toml")
    resolved = corners.resolve_traps(found["ss_100C_1v60_traps"], DEVICES)
    assert [(trap.cell, trap.device) for trap in resolved] == [("kitrap_nand2_1", "XNB"), ("kitrap_inv_1", "XN")]


def test_resolve_unknown_device(tmp_path):
    _, found = load(variant(tmp_path, 'device = "xnb"', 'device = "XNC"'))
    with pytest.raises(CornerError, match="trap 1: cell kitrap_nand2_1 has no device XNC"):
        corners.resolve_traps(found["ss_100C_1v60_traps"], DEVICES)


def test_resolve_unknown_cell():
    _, found = load(FILES / "good.toml")
    with pytest.raises(CornerError, match="trap 1: cell kitrap_nand2_1 is not among"):
        corners.resolve_traps(found["ss_100C_1v60_traps"], {"kitrap_inv_1": {"XN", "XP"}})


def test_resolve_holds_depth_to_device_oxide(tmp_path):
    models = {"kitrap_inv_1": {"XN": "nfet_01v8", "XP": "pfet_01v8"},
              "kitrap_nand2_1": {"XNA": "nfet_01v8", "XNB": "nfet_01v8"}}
    _, found = load(variant(tmp_path, "depth_nm = 0.5", "depth_nm = 4.15"))
    with pytest.raises(CornerError, match="device XNB of kitrap_nand2_1: trap depth_nm 4.15 is beyond"):
        corners.resolve_traps(found["ss_100C_1v60_traps"], models)

    _, found = load(variant(tmp_path, "depth_nm = 0.5", "depth_nm = 4.14"))
    assert len(corners.resolve_traps(found["ss_100C_1v60_traps"], models)) == 2
