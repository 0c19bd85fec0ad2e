"""kitrap characterise, compare, check and bench."""

import argparse
import shlex
import subprocess
import sys
import time
from pathlib import Path

from .errors import KitrapError


def commit() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + ("-dirty" if dirty else "")


def command_line(argv) -> str:
    return "kitrap " + " ".join(shlex.quote(arg) for arg in argv)


def characterise(args, argv) -> int:
    from .flow import characterise as run
    started = time.time()
    written = run(args.corners, engine=args.engine, build=args.build, generator=command_line(argv),
                  log=sys.stdout, cell_file=args.cells, pool=True)
    for path in written:
        print(f"wrote {path}")
    print(f"characterise: {time.time() - started:.0f} s")
    return 0


def compare(args, argv) -> int:
    started = time.time()
    if args.slice:
        return compare_slice(args, argv, started)
    from .flow import left_out, plan
    from .report import compare_corners, write_cells_report, write_csv
    entries = compare_corners(args.corners, args.build)
    _, jobs = plan(args.corners)
    omitted = [f"{spec.name} at {job.corner.name}" for job in jobs for spec in job.cells
               if (job.configuration, spec.name, job.corner.name) in left_out()]
    grid_points = write_csv(args.build / "reports" / "cells.csv", entries)
    path = write_cells_report(args.output, entries, command_line(argv), commit(), grid_points, omitted)
    for written in (path, grid_points):
        print(f"wrote {written}")
    print(f"compare: {time.time() - started:.0f} s")
    return 0


def compare_slice(args, argv, started) -> int:
    """Both engines on the slice's functional deck of each corner, at the deck's step limit and at a finer
    one, each run on a process and a deck folder of its own, so that their times are taken side by side.
    Then, one corner after the other, our characterisation of the slice and ngspice on the same cycles."""
    from concurrent.futures import ProcessPoolExecutor
    from multiprocessing import get_context

    from .cells import load_cells
    from .flow import run_functional, slice_netlists, slice_plan
    from .ngspice import default_workers
    from .report import slice_text
    from .slice import FINE_STEP, MAX_STEP

    # the tree as the runs start
    made_at = commit()
    jobs = slice_plan(args.corners)
    if not jobs:
        raise KitrapError(f"{args.corners} has no configuration of the slice")
    grid, _ = load_cells()
    netlists = dict(zip((job.corner.name for job in jobs), slice_netlists(jobs, args.build, sweep=True)))
    runs = [(job, engine, step) for job in jobs for engine in ("kitrap", "ngspice") for step in (MAX_STEP, FINE_STEP)]
    with ProcessPoolExecutor(max_workers=min(default_workers(), len(runs)), mp_context=get_context("spawn")) as pool:
        futures = [pool.submit(run_functional, job, engine, args.build, netlists[job.corner.name], None,
                               args.build / "decks" / job.corner.name / f"{engine}_{step * 1e12:g}ps", step)
                   for job, engine, step in runs]
        done = [future.result() for future in futures]
    by_corner = [done[4 * index:4 * index + 4] for index in range(len(jobs))]
    print(f"functional runs: {time.time() - started:.0f} s", flush=True)
    comparisons = [compare_slice_corner(job, netlists[job.corner.name], grid, args.build) for job in jobs]
    args.slice.parent.mkdir(parents=True, exist_ok=True)
    args.slice.write_text(slice_text(by_corner, comparisons, command_line(argv), made_at))
    print(f"wrote {args.slice}")
    print(f"compare: {time.time() - started:.0f} s")
    return 0


def characterised_slice(job, netlist: Path, grid, build: Path, folder: Path):
    """Our characterisation of the slice at a corner, its wall time and its device tables."""
    from .flow import corner_tables
    from .slice import characterise_slice

    tables = corner_tables([netlist], job.corner, build)
    begun = time.perf_counter()
    result = characterise_slice(job.cells[0], job.corner, netlist, "kitrap", tables, folder, grid.max_transition,
                                grid.load_limit)
    return result, time.perf_counter() - begun, tables


def rerun(runs, deck: Path, vdd: float, engine: str, tables, where: str):
    """The cycles of a Runs again in one engine with their settled parameters, and the wall time."""
    from .slice import run_cycles

    found = []
    begun = time.perf_counter()
    run_cycles(deck, runs.accesses, runs.params, vdd, engine, tables, where, found)
    return found[0], time.perf_counter() - begun


def compare_slice_corner(job, netlist: Path, grid, build: Path):
    from .ngspice import default_workers
    from .report import GROUPS, SliceComparison, slice_pairs

    corner = job.corner
    where = f"{job.cells[0].name} at {corner.name}"
    ours, seconds, _ = characterised_slice(job, netlist, grid, build, build / "compare" / "slice" / corner.name)
    print(f"  {corner.name}: our characterisation {seconds:.0f} s", flush=True)
    reference, times = {}, {}
    for group in GROUPS:
        reference[group], times[group] = rerun(ours.runs[group], ours.deck, corner.vdd, "ngspice", None,
                                               f"{where} (ngspice)")
        print(f"  {corner.name}: ngspice on the {len(ours.runs[group].accesses)} cycles of {group} "
              f"{times[group]:.0f} s", flush=True)
    comparison = SliceComparison(corner.name, ours.runs, reference, ours.max_capacitance, seconds, times,
                                 default_workers())
    # a cycle that ngspice ran otherwise stops here, not after the last corner
    slice_pairs(comparison)
    return comparison


def bench_slice(args, argv, started) -> int:
    """The slice's side states and access table at the bench corner, in our solver and then in ngspice, with
    the parameters that our characterisation settled."""
    import os

    from .bench import CORNER
    from .cells import load_cells
    from .files import write_atomic
    from .flow import slice_netlists, slice_plan
    from .ngspice import default_workers
    from .report import TimedCycles, bench_table, bench_text

    if default_workers() != 1:
        raise KitrapError("the slice's benchmark runs each engine on one worker: set KITRAP_WORKERS=1")
    made_at = commit()
    jobs = [job for job in slice_plan(args.slice) if job.corner.name == CORNER]
    if not jobs:
        raise KitrapError(f"{args.slice} has no slice corner {CORNER}")
    job = jobs[0]
    grid, _ = load_cells()
    netlist = slice_netlists(jobs, args.build, sweep=True)[0]
    folder = args.build / "bench" / "slice" / CORNER
    ours, seconds, tables = characterised_slice(job, netlist, grid, args.build, folder)
    print(f"  {CORNER}: our characterisation {seconds:.0f} s, not timed", flush=True)
    where = f"{job.cells[0].name} at {CORNER}"
    before = os.getloadavg()[0]
    groups = []
    for group, name in (("sides", "side states"), ("table", "access table")):
        mine, my_seconds = rerun(ours.runs[group], ours.deck, job.corner.vdd, "kitrap", tables, where)
        theirs, their_seconds = rerun(ours.runs[group], ours.deck, job.corner.vdd, "ngspice", None,
                                      f"{where} (ngspice)")
        print(f"  {name}: ours {my_seconds:.1f} s, ngspice {their_seconds:.1f} s", flush=True)
        groups.append(TimedCycles(name, mine, theirs, my_seconds, their_seconds))
    after = os.getloadavg()[0]
    table = bench_table(groups, where)
    path = args.build / "reports" / "slice_bench.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(path, bench_text(table, CORNER, command_line(argv), made_at, (before, after)))
    print(table, end="")
    print(f"wrote {path}")
    print(f"bench: {time.time() - started:.0f} s")
    return 0


def check(args, argv) -> int:
    from .checks.suite import run_all
    return run_all(args.corners, args.traps, args.build)


def bench(args, argv) -> int:
    from .bench import parse_cases, parse_stages, run_bench
    started = time.time()
    if args.slice:
        return bench_slice(args, argv, started)
    cases, stages = parse_cases(args.cases), parse_stages(args.stages)
    table, path = run_bench(args.build, cases, stages, generator=command_line(argv), commit=commit(), log=sys.stdout)
    print(table, end="")
    print(f"wrote {path}")
    print(f"bench: {time.time() - started:.0f} s")
    return 0


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="kitrap")
    commands = parser.add_subparsers(dest="command", required=True)

    job = commands.add_parser("characterise", help="characterise every corner of a corner file")
    job.add_argument("corners", type=Path)
    job.add_argument("--engine", choices=["kitrap", "ngspice"], default="kitrap")
    job.add_argument("--cells", type=Path, default=Path("cells/cells.toml"), help="cell list with its grid")
    job.set_defaults(run=characterise)

    report = commands.add_parser("compare", help="our solver against ngspice at every grid point, a report "
                                                 "that gates nothing")
    report.add_argument("corners", type=Path, nargs="?", default=Path("corners/ci.toml"))
    report.add_argument("--output", type=Path, default=Path("doc/reports/cells.md"))
    report.add_argument("--slice", type=Path, help="instead, run the slice's functional deck and its "
                                                    "characterisation's cycles in both engines and write this "
                                                    "report (doc/reports/slice.md)")
    report.set_defaults(run=compare)

    checks = commands.add_parser("check", help="the own checks on the written libraries")
    checks.add_argument("corners", type=Path, nargs="?", default=Path("corners/ci.toml"))
    checks.add_argument("--traps", type=Path, default=Path("tests/cases/trap_shift.toml"))
    checks.set_defaults(run=check)

    timing = commands.add_parser("bench", help="our solver and ngspice side by side, one worker each, on "
                                               "chains, a batch, the cells and a column")
    timing.add_argument("--cases", default="chains,batch,cells,column", help="cases, separated by commas")
    timing.add_argument("--stages", default="4,16,64,256", help="stage counts of the chains case")
    timing.add_argument("--slice", type=Path, help="instead, time the slice's side states and access table at "
                                                    "tt_025C_1v80 of this corner file (corners/ci.toml)")
    timing.set_defaults(run=bench)

    for command in (job, report, checks, timing):
        command.add_argument("--build", type=Path, default=Path("build"),
                             help="folder that characterise writes into and the other commands read")

    args = parser.parse_args(argv)
    try:
        return args.run(args, argv)
    except KitrapError as error:
        print(f"kitrap: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
