import os
import re
import shutil
import string
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from kitrap import corners, kit, ngspice, tables
from kitrap.arcs import arc_deck, arc_params, arc_points
from kitrap.cells import load_cells
from kitrap.checks import playback
from kitrap.errors import KitError, NgspiceError, TableError
from kitrap.flow import write_netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
STUB = CASES / "kit_fet"
STUB_COMBINED = STUB / "sky130A" / "libs.tech" / "combined"
STUB_MODELS = STUB / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"
PDK = Path(os.environ["PDK_ROOT"])
COMBINED = PDK / "sky130A" / "libs.tech" / "combined"
CI_CORNERS = list(corners.load(ROOT / "corners" / "ci.toml")[1].values())
FULL_LIBRARY = re.compile(r'^\.lib "[^"]*" (\S+)$', re.MULTILINE)


def includes(text: str) -> list[str]:
    return re.findall(r'^\.include "([^"]*)"$', text, re.MULTILINE)


# Library text of the installed kit

@pytest.mark.parametrize("process", sorted({corner.process for corner in CI_CORNERS}))
def test_fet_library_of_each_ci_process(process):
    text = kit.fet_library_text(process)
    assert text.splitlines()[1] == f".lib {process}"
    assert text.splitlines()[-1] == f".endl {process}"
    params = [line for line in text.splitlines() if line.startswith(".param")]
    assert params == [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                      ".param process_mc_factor=1", ".param mismatch_factor=1"]
    special = PDK / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"
    assert includes(text) == [str(COMBINED / "continuous" / name) for name in (
        f"parameters_fet_{process}.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
        "models_global.spice", "models_fet.spice")] + [
        str(special / f"sky130_fd_pr__special_nfet_01v8__{process}.pm3.spice"),
        str(special / "sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice")]


def test_fet_library_of_unknown_kit():
    with pytest.raises(KitError, match="kit nokit not found"):
        kit.fet_library_text("tt", kit="nokit")


def test_fet_library_of_made_up_process(tmp_path):
    with pytest.raises(KitError, match=f"'made_up' is not a section of {re.escape(str(COMBINED))}"):
        kit.write_fet_library("made_up", tmp_path)
    assert not any(tmp_path.iterdir())


# Library text of a small kit

def test_fet_library_keeps_the_fet_files_in_order():
    text = kit.fet_library_text("TT", pdk_root=STUB)
    assert ".param MC_MM_SWITCH=0\n.param mismatch_factor=1\n" in text
    assert includes(text) == [str(STUB_COMBINED / "continuous" / name) for name in (
        "parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
        "models_global.spice", "models_fet.spice")] + [
        str(STUB_MODELS / "sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"),
        str(STUB_MODELS / "sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice")]


# section, what the message must hold
SHAPES = [
    ("ss", r"sky130\.lib\.spice:\d+: included file .*parameters_fet_ss\.spice not found"),
    ("ff", r"section ff includes 0 files matching continuous/models_fet"),
    ("hl", r"section hl includes 2 files matching continuous/models_fet"),
    ("sf", r"unexpected include continuous/models_sram\.spice in section sf"),
    ("hh", r"unexpected \.lib in section hh"),
    ("lh", r"section lh sets no \.param"),
    ("tt_mm", r"section tt_mm includes 0 files corners/\*\.spice"),
    ("fs", r"corners/fs\.spice: expected the special_nfet_01v8 model .*found neither"),
    ("ll", r"corners/ll\.spice:2: included file .*special_nfet_01v8__ll\.pm3\.spice not found"),
]


@pytest.mark.parametrize("process, message", SHAPES)
def test_fet_library_of_an_odd_section_fails(process, message, tmp_path):
    with pytest.raises(KitError, match=message):
        kit.write_fet_library(process, tmp_path, pdk_root=STUB)
    assert not any(tmp_path.iterdir())


def test_fet_library_is_written_once(tmp_path):
    path = kit.write_fet_library("tt", tmp_path / "models", pdk_root=STUB)
    assert path == tmp_path / "models" / "sky130A_tt.lib.spice"
    assert path.read_text() == kit.fet_library_text("tt", pdk_root=STUB)
    written = path.stat().st_mtime_ns
    os.utime(path, ns=(written - 10**9, written - 10**9))
    kit.write_fet_library("tt", tmp_path / "models", pdk_root=STUB)
    assert path.stat().st_mtime_ns == written - 10**9

    path.write_text("* stale\n")
    kit.write_fet_library("tt", tmp_path / "models", pdk_root=STUB)
    assert path.read_text() == kit.fet_library_text("tt", pdk_root=STUB)
    assert sorted(item.name for item in path.parent.iterdir()) == ["sky130A_tt.lib.spice"]


# Table cache

def test_digest_follows_the_included_files_alone(tmp_path):
    root = tmp_path / "kit"
    shutil.copytree(STUB, root)
    combined = root / "sky130A" / "libs.tech" / "combined"
    models = kit.write_fet_library("tt", tmp_path / "models", pdk_root=root)
    before = tables.model_digest(models, "tt")

    (combined / "continuous" / "models_bjt.spice").write_text("* changed\n")
    assert tables.model_digest(models, "tt") == before

    special = root / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"
    for path in (combined / "continuous" / "models_fet.spice",
                 special / "sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice"):
        path.write_text(path.read_text() + "* changed\n")
        after = tables.model_digest(models, "tt")
        assert after != before
        before = after


def test_digest_of_a_missing_included_file_fails(tmp_path):
    root = tmp_path / "kit"
    shutil.copytree(STUB, root)
    models = kit.write_fet_library("tt", tmp_path / "models", pdk_root=root)
    (root / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_global.spice").unlink()
    with pytest.raises(TableError, match="models_global.spice"):
        tables.model_digest(models, "tt")


# Decks that take the library

def test_table_sweep_takes_the_fet_library(tmp_path, monkeypatch):
    taken = []

    def fake_sweep(jobs, models, process, temp, vdd_max, spacing, cache, workers):
        taken.append(models)
        raise KitError("stopped before the sweep")

    monkeypatch.setattr(tables, "_sweep_all", fake_sweep)
    nfet = tables.Instance("sky130_fd_pr__nfet_01v8", 0.65, 0.15, 1, 0.1885, 0.1885, 1.88, 1.88)
    with pytest.raises(KitError, match="stopped"):
        tables.build_tables([nfet], "ss", 100, cache=tmp_path)
    assert taken == [tmp_path / "models" / "sky130A_ss.lib.spice"]
    assert taken[0].read_text() == kit.fet_library_text("ss")


def test_playback_takes_the_fet_library(tmp_path, monkeypatch):
    taken = []

    def fake_reference(instances, points, process, temp, workdir, models, workers=None):
        taken.append(models)
        raise KitError("stopped before ngspice")

    monkeypatch.setattr(playback, "run_reference", fake_reference)
    monkeypatch.setattr(playback, "table_values", lambda found, points: [])
    nfet = tables.Instance("sky130_fd_pr__nfet_01v8", 0.65, 0.15, 1, 0.1885, 0.1885, 1.88, 1.88)
    with pytest.raises(KitError, match="stopped"):
        playback.run_playback([nfet], "ff", -40, workdir=tmp_path, tables={})
    assert taken == [tmp_path / "models" / "sky130A_ff.lib.spice"]


def test_cell_decks_take_the_fet_library(tmp_path):
    grid, specs = load_cells(ROOT / "cells" / "cells.toml")
    corner = CI_CORNERS[0]
    spec = specs["kitrap_inv_1"]
    deck = arc_deck(spec, corner, write_netlist(spec, corner, tmp_path), grid, tmp_path / "decks")
    (process,) = FULL_LIBRARY.findall(deck.read_text())
    library = tmp_path / "decks" / "models" / f"sky130A_{corner.process}.lib.spice"
    assert f'.lib "{library}" {process}\n' in deck.read_text()
    assert library.read_text() == kit.fet_library_text(corner.process)


# Analysis time

def test_timed_control_block_asks_after_each_run():
    lines = ngspice.control_block([{"a": 1}, {"a": 2}], timed=True).splitlines()
    runs = [number for number, line in enumerate(lines) if line == "run"]
    assert len(runs) == 2
    assert all(lines[number + 1] == "rusage time" for number in runs)
    assert "rusage" not in ngspice.control_block([{"a": 1}])


def test_analysis_time_is_read_and_taken_out():
    text = "delay = 1e-11\nTotal analysis time (seconds) = 0.0485498\nsettled = 1.8\n"
    seconds, rest = ngspice.analysis_time(text, "run 0")
    assert seconds == 0.0485498
    assert "analysis" not in rest and "delay = 1e-11" in rest and "settled = 1.8" in rest


@pytest.mark.parametrize("text, message", [
    ("delay = 1e-11\n", "expected one analysis time, ngspice printed 0"),
    ("Total analysis time (seconds) = 0.1\nTotal analysis time (seconds) = 0.2\n", "printed 2"),
    ("Total analysis time (seconds) = fast\n", "'fast' is not a number"),
    ("Total analysis time (seconds) = -0.1\n", "'-0.1' is not a time"),
    ("Total analysis time (seconds) = nan\n", "'nan' is not a time"),
])
def test_bad_analysis_time_fails(text, message):
    with pytest.raises(NgspiceError, match=re.escape(message)):
        ngspice.analysis_time(text, "run 0")


# Against the kit's full library in ngspice

def full_twin(deck: Path) -> Path:
    """The same deck on the kit's whole section."""
    full = deck.with_name(deck.stem + ".full.sp")
    text = FULL_LIBRARY.sub(lambda match: f'.lib "{kit.models_path()}" {match.group(1)}', deck.read_text())
    assert str(kit.models_path()) in text
    full.write_text(text)
    return full


def printed_measures(deck: Path, points: list[dict], folder: Path) -> list[str]:
    names = ngspice.measure_names(deck.read_text())
    text = ngspice.with_control(deck.read_text(), points)
    output = ngspice.run_script(text, folder, deck.stem)
    pattern = re.compile(rf"^\s*(?:{'|'.join(names)})\s*=.*$", re.MULTILINE)
    found = [line.strip() for line in pattern.findall(output)]
    assert len(found) == len(names) * len(points), output
    return found


def both_libraries(deck: Path, points: list[dict], folder: Path) -> tuple[list[str], list[str]]:
    jobs = [(deck, folder / "fet"), (full_twin(deck), folder / "full")]
    with ThreadPoolExecutor(max_workers=2) as pool:
        ours, full = pool.map(lambda job: printed_measures(job[0], points, job[1]), jobs)
    return ours, full


@pytest.mark.ngspice
@pytest.mark.parametrize("cell", ["kitrap_inv_1", "sky130_fd_sc_hd__inv_1"])
@pytest.mark.parametrize("corner", CI_CORNERS, ids=lambda corner: corner.name)
def test_cell_measures_equal_the_full_library(cell, corner, tmp_path):
    grid, specs = load_cells(ROOT / "cells" / "cells.toml")
    spec = specs[cell]
    deck = arc_deck(spec, corner, write_netlist(spec, corner, tmp_path), grid, tmp_path / "decks")
    chosen = [point for point in arc_points(spec, grid) if (point.row, point.column) in ((0, 0), (4, 3))]
    points = [arc_params(spec, grid, point) for point in chosen]
    assert len(points) == 4
    ours, full = both_libraries(deck, points, tmp_path)
    assert ours == full


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", CI_CORNERS, ids=lambda corner: corner.name)
def test_special_nfet_measures_equal_the_full_library(corner, tmp_path):
    models = kit.write_fet_library(corner.process, tmp_path / "models")
    text = string.Template((CASES / "models" / "special_nfet.sp").read_text()).substitute(
        models=models, process=corner.process, temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}")
    deck = tmp_path / "special_nfet.sp"
    deck.write_text(text)
    ours, full = both_libraries(deck, [{}], tmp_path)
    assert ours == full


@pytest.mark.ngspice
def test_timed_runs_return_the_same_measures(tmp_path):
    grid, specs = load_cells(ROOT / "cells" / "cells.toml")
    corner = CI_CORNERS[0]
    spec = specs["kitrap_inv_1"]
    deck = arc_deck(spec, corner, write_netlist(spec, corner, tmp_path), grid, tmp_path / "decks")
    points = [arc_params(spec, grid, point) for point in arc_points(spec, grid)[:3]]
    plain = ngspice.run_points(deck, points, workers=1, folder=tmp_path / "plain")
    timed, seconds = ngspice.run_points(deck, points, workers=1, folder=tmp_path / "timed", timed=True)
    assert timed == plain
    assert len(seconds) == 3 and all(value > 0 for value in seconds)
