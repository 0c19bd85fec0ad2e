import importlib.util
import re
import shutil
from pathlib import Path

import pytest

from kitrap import decks, flow, ngspice
from kitrap.errors import CornerError, KitrapError, MeasureError, NetlistError, NgspiceError
from kitrap.results import Library

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
BAD = CASES / "bad_input"

_spec = importlib.util.spec_from_file_location("liberty_sample", CASES / "liberty_sample.py")
sample = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sample)


def no_tables(*args, **kwargs):
    raise AssertionError("the flow went on to sweep device tables")


def files_under(folder: Path) -> list[Path]:
    return sorted(path.relative_to(folder) for path in folder.rglob("*") if path.is_file())


def template_folder(tmp_path, old, new):
    folder = tmp_path / "decks"
    shutil.copytree(decks.DECKS, folder)
    path = folder / "arc.sp"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return folder


# Corner files

@pytest.mark.parametrize("path, message", [
    (CASES / "corners" / "garbled.toml", "garbled.toml: not valid TOML"),
    (BAD / "absent.toml", "absent.toml: cannot read corner file"),
])
def test_bad_corner_file_stops_the_flow(tmp_path, monkeypatch, path, message):
    monkeypatch.chdir(ROOT)
    build = tmp_path / "build"
    with pytest.raises(CornerError, match=message):
        flow.characterise(path, build=build)
    assert not build.exists()


def test_missing_cell_list_stops_the_command_line(tmp_path, monkeypatch, capsys):
    from kitrap import cli
    monkeypatch.chdir(ROOT)
    build = tmp_path / "build"
    assert cli.main(["characterise", "corners/ci.toml", "--cells", str(BAD / "no_cells.toml"),
                     "--build", str(build)]) == 2
    assert "no_cells.toml" in capsys.readouterr().err
    assert not build.exists()


@pytest.mark.parametrize("value", ["abc", "0", "-1"])
def test_bad_worker_count_stops_the_command_line(tmp_path, monkeypatch, capsys, value):
    from kitrap import cli
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("KITRAP_WORKERS", value)
    build = tmp_path / "build"
    assert cli.main(["characterise", "corners/ci.toml", "--build", str(build)]) == 2
    assert capsys.readouterr().err == f"kitrap: KITRAP_WORKERS={value!r} is not a positive whole number\n"
    assert not build.exists()


@pytest.mark.parametrize("make, message", [
    (lambda tmp_path: tmp_path / "absent", "does not exist"),
    (lambda tmp_path: Path("relative/tables"), "is not an absolute path"),
])
def test_bad_table_cache_stops_the_command_line(tmp_path, monkeypatch, capsys, make, message):
    from kitrap import cli
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("KITRAP_TABLES", str(make(tmp_path)))
    build = tmp_path / "build"
    assert cli.main(["characterise", "corners/ci.toml", "--build", str(build)]) == 2
    error = capsys.readouterr().err
    assert f"KITRAP_TABLES={str(make(tmp_path))!r} {message}" in error
    assert not build.exists()


def test_trap_beyond_the_oxide_stops_the_flow(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(flow, "corner_tables", no_tables)
    build = tmp_path / "build"
    with pytest.raises(CornerError, match="trap depth_nm 4.15 is beyond the oxide thickness 4.148 nm"):
        flow.characterise(BAD / "deep_trap.toml", build=build)
    assert not (build / "lib").exists()


def test_plan_holds_trap_depth_to_the_oxide(monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(CornerError, match="corner 'tt_025C_1v80_deep', trap 1: device XN of kitrap_inv_1: "
                                          "trap depth_nm 4.15 is beyond"):
        flow.plan(BAD / "deep_trap.toml")


# Cell netlists

def test_garbled_cell_netlist_stops_the_flow(tmp_path, monkeypatch):
    monkeypatch.chdir(BAD)
    build = tmp_path / "build"
    with pytest.raises(NetlistError) as caught:
        flow.characterise(BAD / "garbled_cell.toml", build=build)
    text = str(caught.value)
    assert text.startswith("cells/kitrap_garbled_1.sp, line 5: ")
    assert text.endswith("missing ')': XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=(1.0 l=0.15 ad=0.29 as=0.29 "
                         "pd=2.58 ps=2.58")
    assert not build.exists()


def test_garbled_cell_netlist_names_file_and_line(tmp_path, monkeypatch):
    monkeypatch.chdir(BAD)
    with pytest.raises(NetlistError, match=r"kitrap_garbled_1\.sp, line 5: missing '\)'"):
        flow.characterise(BAD / "garbled_cell.toml", build=tmp_path / "build")


def test_unknown_device_model_stops_the_flow(tmp_path, monkeypatch):
    monkeypatch.chdir(BAD)
    monkeypatch.setattr(flow, "corner_tables", no_tables)
    build = tmp_path / "build"
    with pytest.raises(NetlistError, match=r"^cells/kitrap_badmodel_1\.sp, line 4: xn uses sky130_fd_pr__nfet_g5v0d10v5, "
                                           r"which is neither a subcircuit"):
        flow.characterise(BAD / "badmodel_cell.toml", build=build)
    assert not (build / "lib").exists()


def test_unknown_device_model_names_file_and_line(tmp_path, monkeypatch):
    monkeypatch.chdir(BAD)
    monkeypatch.setattr(flow, "corner_tables", no_tables)
    with pytest.raises(NetlistError, match=r"kitrap_badmodel_1\.sp, line 4: xn uses sky130_fd_pr__nfet_g5v0d10v5"):
        flow.characterise(BAD / "badmodel_cell.toml", build=tmp_path / "build")


# Deck templates

def test_garbled_deck_template_stops_the_flow(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(decks, "DECKS", template_folder(tmp_path, "Xdut ${ports} ${cell}",
                                                               "Xdut ${ports} {${cell}"))
    # the garbled deck fails in the parser, before any table is looked up
    monkeypatch.setattr(flow, "corner_tables", lambda *args, **kwargs: {})
    build = tmp_path / "build"
    with pytest.raises(NetlistError) as caught:
        flow.characterise(BAD / "inverter_tt.toml", build=build)
    deck = build / "decks" / "tt_025C_1v80" / "kitrap_inv_1.arc.sp"
    number = next(index for index, line in enumerate(deck.read_text().splitlines(), start=1)
                  if line.startswith("Xdut"))
    assert str(caught.value).startswith(f"{deck}, line {number}: missing '}}'")
    assert not (build / "lib").exists()


def test_garbled_placeholder_names_the_template(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    folder = template_folder(tmp_path, "Xdut ${ports} ${cell}", "Xdut ${ports} ${cell")
    monkeypatch.setattr(decks, "DECKS", folder)
    monkeypatch.setattr(flow, "corner_tables", lambda *args, **kwargs: {})
    build = tmp_path / "build"
    try:
        with pytest.raises(KitrapError, match=f"deck template {re.escape(str(folder / 'arc.sp'))}"):
            flow.characterise(BAD / "inverter_tt.toml", build=build)
    finally:
        assert not (build / "lib").exists()


# ngspice runs and measures

@pytest.mark.ngspice
@pytest.mark.parametrize("name, message", [
    ("unknown_subckt.sp", "unknown subckt: x1 out 0 nosuch"),
    ("missing_include.sp", "Could not find include file"),
])
def test_deck_that_ngspice_rejects(tmp_path, name, message):
    deck = BAD / name
    with pytest.raises(NgspiceError) as caught:
        ngspice.run_points(deck, [{}], workers=1, folder=tmp_path)
    assert str(caught.value).startswith(f"{deck}: ngspice failed on ")
    assert message in str(caught.value)


@pytest.mark.ngspice
def test_measure_that_never_triggers_in_ngspice(tmp_path):
    deck = BAD / "never_triggers.sp"
    with pytest.raises(MeasureError, match=f"^{re.escape(str(deck))}: measure overshoot failed at"):
        ngspice.run_points(deck, [{}], workers=1, folder=tmp_path)

    # a bench may list the measure as one that can be missing
    (result,) = ngspice.run_points(deck, [{}], may_fail=["overshoot"], workers=1, folder=tmp_path)
    assert result["overshoot"] is None
    assert result["rise"] is not None


def test_measure_that_never_triggers_in_our_solver():
    deck = BAD / "never_triggers.sp"
    with pytest.raises(MeasureError, match=rf"^{re.escape(str(deck))}: measures \['overshoot'\] not found at"):
        decks.run_deck(deck, [{}], "kitrap", tables={})


# Jobs of one corner file

def library_of(job):
    return Library(f"kitrap_{job.configuration}_{job.corner.name}", job.corner.process, job.corner.vdd,
                   job.corner.temp, [sample.inverter()])


def test_every_job_is_written(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(flow, "run_job", lambda job, grid, engine, build, log: library_of(job))
    build = tmp_path / "build"
    flow.characterise(BAD / "two_corners.toml", build=build)
    assert files_under(build) == [Path("lib/inverter/ss_100C_1v60.lib"), Path("lib/inverter/tt_025C_1v80.lib"),
                                  Path("verilog/kitrap_inv_1.v")]


def test_failed_second_job_leaves_no_library(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    started = []

    def run_job(job, grid, engine, build, log):
        started.append(job.corner.name)
        if len(started) == 2:
            raise KitrapError(f"{job.corner.name}: kitrap_inv_1 failed")
        return library_of(job)

    monkeypatch.setattr(flow, "run_job", run_job)
    build = tmp_path / "build"
    with pytest.raises(KitrapError, match="ss_100C_1v60: kitrap_inv_1 failed"):
        flow.characterise(BAD / "two_corners.toml", build=build)
    assert started == ["tt_025C_1v80", "ss_100C_1v60"]
    assert not build.exists() or files_under(build) == []
