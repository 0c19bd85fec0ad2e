import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from kitrap import liberty
from kitrap.checks import mapping
from kitrap.errors import KitrapError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "mapping"
_spec = importlib.util.spec_from_file_location("liberty_sample", Path(__file__).parent / "cases" / "liberty_sample.py")
sample = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sample)


def written(tmp_path, cells, name="tt_025C_1v80.lib"):
    return liberty.write_library(sample.library(cells), tmp_path / name)


def test_inverter_and_nand_alone_cannot_be_mapped(tmp_path):
    path = written(tmp_path, [sample.inverter(), sample.nand2()])
    findings = mapping.check_mapping(path, tmp_path / "work")
    assert findings
    assert any("Library with only 2 cell classes cannot be used" in line for line in findings)
    assert any("holds no buffer cell" in line for line in findings)
    assert any("dfflibmap" in note and "skipped" in note for note in findings.notes)


def test_combinational_library_maps(tmp_path):
    path = written(tmp_path, [sample.inverter(), sample.nand2(), sample.buffer()])
    findings = mapping.check_mapping(path, tmp_path / "work")
    assert list(findings) == []
    assert any("dfflibmap" in note and "skipped" in note for note in findings.notes)
    mapped = [note for note in findings.notes if note.startswith("adder4:")]
    assert mapped and "kitrap_nand2_1" in mapped[0]
    assert (tmp_path / "work" / "adder4.mapped.v").is_file()


def test_library_with_flop_maps_registers(tmp_path):
    path = written(tmp_path, [sample.inverter(), sample.nand2(), sample.buffer(), sample.flop()])
    findings = mapping.check_mapping(path, tmp_path / "work")
    assert list(findings) == []
    registered = [note for note in findings.notes if note.startswith("adder4_registered:")]
    assert registered and "14 kitrap_dff_1" in registered[0]
    counter = [note for note in findings.notes if note.startswith("counter4:")]
    assert counter and "4 kitrap_dff_1" in counter[0]
    assert "dfflibmap -liberty" in (tmp_path / "work" / "adder4_registered.ys").read_text()
    assert "dfflibmap -liberty" in (tmp_path / "work" / "counter4.ys").read_text()
    assert "dfflibmap" not in (tmp_path / "work" / "adder4.ys").read_text()


def test_counter_maps_on_hand_written_flop_library(tmp_path):
    findings = mapping.check_mapping(CASES / "flop_cells.lib", tmp_path / "work")
    assert list(findings) == []
    counter = [note for note in findings.notes if note.startswith("counter4:")]
    assert counter and "4 case_dff_1" in counter[0]
    mapped = (tmp_path / "work" / "counter4.mapped.v").read_text()
    assert mapped.count("case_dff_1 ") == 4
    assert "$_" not in mapped
    assert "sta finished" in (tmp_path / "work" / "counter4.sta.log").read_text()


def test_counter_on_flop_without_output_function_fails(tmp_path):
    text = (CASES / "flop_cells.lib").read_text().replace('function : "IQ";', "")
    path = tmp_path / "flop_without_q.lib"
    path.write_text(text)
    findings = mapping.check_mapping(path, tmp_path / "work")
    assert any(line.startswith("yosys: ERROR: FF counter4.") and "cannot be legalized" in line for line in findings)
    assert any(line.startswith("yosys: exit status 1") and "counter4.yosys.log" in line for line in findings)


def test_counter_skipped_without_flop(tmp_path):
    path = written(tmp_path, [sample.inverter(), sample.nand2(), sample.buffer()])
    findings = mapping.check_mapping(path, tmp_path / "work")
    assert list(findings) == []
    assert any("counter4" in note and "skipped" in note for note in findings.notes)
    assert not (tmp_path / "work" / "counter4.ys").exists()


def test_garbled_library_fails(tmp_path):
    path = written(tmp_path, [sample.inverter(), sample.nand2(), sample.buffer()])
    text = path.read_text()
    path.write_text(text[: len(text) * 2 // 3])
    findings = mapping.check_mapping(path, tmp_path / "work")
    assert any(line.startswith("yosys:") for line in findings)
    assert any(line.startswith("sta:") for line in findings)


def test_cell_outside_library_fails(tmp_path, monkeypatch):
    path = written(tmp_path, [sample.inverter(), sample.nand2(), sample.buffer()])
    monkeypatch.setattr(mapping, "mapped_cells", lambda mapped, top: {"$_NOT_": 2, "kitrap_inv_1": 1})
    findings = mapping.check_mapping(path, tmp_path / "work")
    assert findings == ["adder4: cells not in the library: $_NOT_"]


def test_missing_liberty(tmp_path):
    with pytest.raises(KitrapError, match="absent.lib not found"):
        mapping.check_mapping(tmp_path / "absent.lib", tmp_path / "work")


def test_liberty_without_cells(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text('library ("empty") {\n}\n')
    with pytest.raises(KitrapError, match="empty.lib holds no cell"):
        mapping.check_mapping(path, tmp_path / "work")


@pytest.mark.parametrize("missing", ["yosys", "sta"])
def test_missing_executable(tmp_path, monkeypatch, missing):
    path = written(tmp_path, [sample.inverter(), sample.nand2(), sample.buffer()])
    real = mapping.shutil.which
    monkeypatch.setattr(mapping.shutil, "which", lambda name: None if name == missing else real(name))
    with pytest.raises(KitrapError, match=f"executable {missing} not found"):
        mapping.check_mapping(path, tmp_path / "work")


def test_log_lines_held_against_the_library():
    log = "\n".join([
        "ABC: + scorr",
        'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").',
        'ABC: Warning: Detected 9 multi-output cells (for example, "sky130_fd_sc_hd__fa_1").',
        "Warning 1297: x.lib line 60, axis type bogus not supported.",
        "ERROR: ABC failed with status B",
        "Library with only 2 cell classes cannot be used.",
        "Removed 0 unused cells and 1 unused wires.",
    ])
    assert mapping.log_problems("yosys", log) == [
        'yosys: ABC: Warning: Detected 9 multi-output cells (for example, "sky130_fd_sc_hd__fa_1").',
        "yosys: Warning 1297: x.lib line 60, axis type bogus not supported.",
        "yosys: ERROR: ABC failed with status B",
        "yosys: Library with only 2 cell classes cannot be used.",
    ]


def test_buffer_detection():
    assert mapping.has_buffer({"b": (["A"], ["(A)"], False), "i": (["A"], ["!A"], False)})
    assert not mapping.has_buffer({"i": (["A"], ["!A"], False), "n": (["A", "B"], ["A"], False)})


def test_command_line(tmp_path):
    passing = written(tmp_path, [sample.inverter(), sample.nand2(), sample.buffer()], "ss_100C_1v60.lib")
    failing = written(tmp_path, [sample.inverter(), sample.nand2()], "ff_n40C_1v95.lib")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    run = subprocess.run([sys.executable, "-m", "kitrap.checks.mapping", str(passing)], cwd=tmp_path,
                         env=environment, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert f"PASS {passing}" in run.stdout

    run = subprocess.run([sys.executable, "-m", "kitrap.checks.mapping", str(passing), str(failing),
                          str(tmp_path / "absent.lib")], cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert run.returncode == 1
    assert f"PASS {passing}" in run.stdout
    assert f"FAIL {failing}" in run.stdout
    assert f"FAIL {tmp_path / 'absent.lib'}" in run.stdout and "absent.lib not found" in run.stdout


def test_a_garbled_slice_library_fails_the_mapping_stage(tmp_path, monkeypatch):
    import shutil

    from kitrap.checks import mapping, suite
    monkeypatch.setattr(mapping, "check_mapping", lambda path, workdir: [])
    slice_libraries = tmp_path / "lib" / "slice"
    slice_libraries.mkdir(parents=True)
    for corner in ("tt_025C_1v80", "ss_125C_1v60", "ff_n40C_1v95"):
        shutil.copy(Path("lib/slice") / f"{corner}.lib", slice_libraries / f"{corner}.lib")
    passed, text = suite._mapping_stage(Path("corners/ci.toml"), tmp_path)
    assert passed and text.count("OpenSTA read it with no warning") == 3
    garbled = slice_libraries / "ss_125C_1v60.lib"
    garbled.write_text(garbled.read_text().replace("bus_type", "bus_typo", 1))
    passed, text = suite._mapping_stage(Path("corners/ci.toml"), tmp_path)
    assert not passed and "ss_125C_1v60.lib: sta:" in text
