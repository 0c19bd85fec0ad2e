"""The own checks that gate CI, run on what `kitrap characterise` wrote into a build folder."""

import time
import traceback
from pathlib import Path

from ..errors import KitrapError
from ..flow import check_characterised, left_out, library_path, netlist_path, plan
from . import pinleak


def _stage(name, function, *args):
    started = time.time()
    try:
        passed, text = function(*args)
    except KitrapError as error:
        passed, text = False, f"could not run: {error}"
    except Exception as error:
        # one broken stage must not hide the verdicts of the others, so it fails with its trace
        passed, text = False, f"could not run: {type(error).__name__}: {error}\n{traceback.format_exc()}"
    print(text)
    print(f"{name}: {'PASS' if passed else 'FAIL'} ({time.time() - started:.0f} s)", flush=True)
    return passed


def _each_cell(corner_file: Path, build: Path, check, flops_only: bool = False):
    """check(spec, corner, library, netlist, grid, folder) on every written cell; its rows, and a line for each
    cell that the pending list leaves out."""
    grid, jobs = plan(corner_file)
    omitted = left_out()
    rows, lines = [], []
    for job in jobs:
        path = library_path(job.configuration, job.corner.name, build)
        folder = build / "checks" / "decks" / job.corner.name
        for spec in job.cells:
            if flops_only and not spec.clock:
                continue
            if (job.configuration, spec.name, job.corner.name) in omitted:
                lines.append(f"{job.corner.name} {spec.name}: left out of the library, as signoff/pending lists")
                continue
            netlist = netlist_path(job.corner.name, spec.name, build)
            rows += check(spec, job.corner, path, netlist, grid, folder)
    return grid, rows, lines


def _pinleak_stage(corner_file: Path, build: Path):
    _, rows, lines = _each_cell(corner_file, build, pinleak.check_cell)

    misses = pinleak.failures(rows)
    worst = pinleak.worst(rows)
    lines.append(f"{len(rows)} rows, worst {worst.cell} {worst.figure} at {worst.corner}: "
                 f"{100 * worst.error:+.2f}% (bound {100 * pinleak.BOUND:g}%)")
    lines += [f"miss: {row.corner} {row.cell} {row.figure}: ours {row.ours:.5g} {row.unit}, ngspice "
              f"{row.reference:.5g} {row.unit}, {100 * row.error:+.2f}%" for row in misses]
    return not misses, "\n".join(lines)


def _trap_stage(trap_file: Path, build: Path):
    from . import trapshift
    results = trapshift.run(trap_file, build=build)
    failed = [result for result in results if not result.passed]
    return not failed, trapshift.report(results)


def _mapping_stage(corner_file: Path, build: Path):
    from ..flow import slice_plan
    from .mapping import check_mapping, read_in_sta
    _, jobs = plan(corner_file)
    problems, lines = [], []
    for job in jobs:
        path = library_path(job.configuration, job.corner.name, build)
        found = check_mapping(path, build / "checks" / "mapping" / job.corner.name)
        lines.append(f"{path}: {'no problem' if not found else '; '.join(found)}")
        problems += found
    # a library of the slice holds one memory, onto which no design maps, so OpenSTA only reads it
    for job in slice_plan(corner_file):
        path = library_path(job.configuration, job.corner.name, build)
        workdir = (build / "checks" / "mapping" / job.configuration / job.corner.name).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        found = read_in_sta(path.resolve(), workdir, job.cells[0].name, None)
        lines.append(f"{path}: {'OpenSTA read it with no warning' if not found else '; '.join(found)}")
        problems += found
    return not problems, "\n".join(lines)


def _playback_stage(corner_file: Path, build: Path):
    from .playback import run_for_corners
    return run_for_corners(corner_file, build)


def _constraints_stage(corner_file: Path, build: Path):
    from . import constraints
    grid, rows, lines = _each_cell(corner_file, build, constraints.check_flop, flops_only=True)

    misses = constraints.failures(rows)
    columns = constraints.pulse_columns(grid.constraint)
    lines.append(f"{len(rows)} figures of the fixed sample (each setup and hold edge at data/clock slews "
                 f"{constraints.sample_text(grid.constraint)}, both pulse widths at clock slews "
                 f"{', '.join(f'{grid.constraint[column]:g}' for column in columns)} ns), {len(misses)} missed")
    lines += [("miss: " if not row.passed else "") + row.text() for row in rows]
    return not misses, "\n".join(lines)


def _paths_stage(corner_file: Path, build: Path):
    from . import paths
    _, jobs = plan(corner_file)
    omitted = left_out()
    path = paths.DEFAULT
    results, failures = [], []
    for job in jobs:
        try:
            held = {spec.name for spec in job.cells}
            missing = [cell for cell in path.cells if cell not in held]
            if missing:
                raise KitrapError(f"configuration {job.configuration} holds no {', '.join(missing)}, which the "
                                  f"timed path {path.text()} needs")
            dropped = [cell for cell in path.cells if (job.configuration, cell, job.corner.name) in omitted]
            if dropped:
                raise KitrapError(f"{', '.join(dropped)} left out of the library, as signoff/pending lists")
            liberty = library_path(job.configuration, job.corner.name, build)
            netlists = {cell: netlist_path(job.corner.name, cell, build) for cell in path.cells}
            folder = build / "checks" / "paths" / job.configuration / job.corner.name
            results.append(paths.check_corner(liberty, job.corner, netlists, folder, path))
        except KitrapError as error:
            failures.append(f"{job.configuration} {job.corner.name}: could not run: {error}")

    text = paths.report(results, path) + "".join(f"{line}\n" for line in failures)
    folder = build / "checks" / "paths"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.txt").write_text(text)
    return not failures and all(result.passed for result in results), text.rstrip()


# ngspice takes about three times our solver's time on the 112 cycles (233 s on one core of a two-core CI
# run), so CI runs one corner: the slowest, whose reads come closest to the end of the clock's high phase
FUNCTIONAL_SAMPLE = "ss_125C_1v60"


def _functional_stage(corner_file: Path, build: Path):
    from ..errors import FunctionalError
    from ..flow import run_functional, slice_plan
    from ..slice import SLICE, functional_summary

    jobs = [job for job in slice_plan(corner_file) if job.corner.name == FUNCTIONAL_SAMPLE]
    if not jobs:
        return False, f"could not run: {corner_file} has no slice corner {FUNCTIONAL_SAMPLE}"
    lines = []
    for job in jobs:
        netlist = netlist_path(job.corner.name, SLICE, build)
        folder = build / "checks" / "functional" / job.corner.name
        try:
            result = run_functional(job, "ngspice", build, netlist, folder=folder)
        except FunctionalError as error:
            return False, f"miss: {error}"
        lines.append(f"{job.corner.name} {SLICE} (ngspice): {functional_summary(result)}")
    lines.append(f"ngspice ran the functional deck of {FUNCTIONAL_SAMPLE} only; our solver ran every slice corner "
                 f"in kitrap characterise")
    return True, "\n".join(lines)


def run_all(corner_file: Path, trap_file: Path, build: Path) -> int:
    from ..flow import slice_plan

    _, jobs = plan(corner_file)
    check_characterised(corner_file, jobs, build, slice_plan(corner_file))
    results = [
        _stage("pin capacitance and leakage", _pinleak_stage, corner_file, build),
        _stage("table playback", _playback_stage, corner_file, build),
        _stage("trap shift", _trap_stage, trap_file, build),
        _stage("mapping", _mapping_stage, corner_file, build),
        _stage("constraints", _constraints_stage, corner_file, build),
        _stage("timed paths", _paths_stage, corner_file, build),
        _stage("functional run in ngspice", _functional_stage, corner_file, build),
    ]
    return 0 if all(results) else 1
