from pathlib import Path

from kitrap import flow
from kitrap.results import Cell, Library

ROOT = Path(__file__).resolve().parent.parent


def test_rows_that_leave_a_cell_out(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("cells:liberty:kitrap_nand2_1/ff_n40C_1v95/present  cell_rise +6.2% against ngspice\n"
                       "cells:arcs:kitrap_nand2_1/ff_n40C_1v95  another check\n"
                       "slice/read_access   not built\n"
                       "cells:liberty:kitrap_inv_1/tt_025C_1v80/presentx  not this one\n")
    assert flow.left_out(pending) == {("cells", "kitrap_nand2_1", "ff_n40C_1v95")}
    assert flow.left_out(tmp_path / "absent") == set()


def test_listed_cell_stays_out_of_its_corner_only(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    pending = tmp_path / "pending"
    pending.write_text("cells:liberty:kitrap_nand2_1/tt_025C_1v80/present  measured miss\n")
    grid, jobs = flow.plan(ROOT / "corners" / "ci.toml")

    def fake_job(job, grid, engine, build, log):
        cells = [Cell(name=spec.name, area=1.0, pins=[]) for spec in job.cells]
        return Library(f"kitrap_{job.configuration}_{job.corner.name}", job.corner.process, job.corner.vdd,
                       job.corner.temp, cells)

    written = {}
    monkeypatch.setattr(flow, "run_job", fake_job)
    monkeypatch.setattr(flow, "run_slice_jobs", lambda jobs, engine, build, log, pool, grid: [])
    monkeypatch.setattr("kitrap.liberty.write_library",
                        lambda library, path: written.setdefault(Path(path).stem, [c.name for c in library.cells]))
    monkeypatch.setattr("kitrap.verilog.write_verilog", lambda cell, path: None)
    flow.characterise(ROOT / "corners" / "ci.toml", build=tmp_path / "build", pending=pending)
    assert "kitrap_nand2_1" not in written["tt_025C_1v80"]
    assert "kitrap_nand2_1" in written["ss_100C_1v60"] and "kitrap_inv_1" in written["tt_025C_1v80"]
