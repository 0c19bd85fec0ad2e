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
    one, each run on a process and a deck folder of its own, so that their times are taken side by side."""
    from concurrent.futures import ProcessPoolExecutor
    from multiprocessing import get_context

    from .flow import run_functional, slice_netlists, slice_plan
    from .ngspice import default_workers
    from .report import functional_text
    from .slice import FINE_STEP, MAX_STEP

    jobs = slice_plan(args.corners)
    if not jobs:
        raise KitrapError(f"{args.corners} has no configuration of the slice")
    netlists = dict(zip((job.corner.name for job in jobs), slice_netlists(jobs, args.build, sweep=True)))
    runs = [(job, engine, step) for job in jobs for engine in ("kitrap", "ngspice") for step in (MAX_STEP, FINE_STEP)]
    with ProcessPoolExecutor(max_workers=min(default_workers(), len(runs)), mp_context=get_context("spawn")) as pool:
        futures = [pool.submit(run_functional, job, engine, args.build, netlists[job.corner.name], None,
                               args.build / "decks" / job.corner.name / f"{engine}_{step * 1e12:g}ps", step)
                   for job, engine, step in runs]
        done = [future.result() for future in futures]
    by_corner = [done[4 * index:4 * index + 4] for index in range(len(jobs))]
    args.slice.parent.mkdir(parents=True, exist_ok=True)
    args.slice.write_text(functional_text(by_corner, command_line(argv), commit()))
    print(f"wrote {args.slice}")
    print(f"compare: {time.time() - started:.0f} s")
    return 0


def check(args, argv) -> int:
    from .checks.suite import run_all
    return run_all(args.corners, args.traps, args.build)


def bench(args, argv) -> int:
    from .bench import parse_cases, parse_stages, run_bench
    cases, stages = parse_cases(args.cases), parse_stages(args.stages)
    started = time.time()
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
    report.add_argument("--slice", type=Path, help="instead, run the slice's functional deck in both engines and "
                                                    "write this report (doc/reports/slice.md)")
    report.set_defaults(run=compare)

    checks = commands.add_parser("check", help="the own checks on the written libraries")
    checks.add_argument("corners", type=Path, nargs="?", default=Path("corners/ci.toml"))
    checks.add_argument("--traps", type=Path, default=Path("tests/cases/trap_shift.toml"))
    checks.set_defaults(run=check)

    timing = commands.add_parser("bench", help="our solver and ngspice side by side, one worker each, on "
                                               "chains, a batch, the cells and a column")
    timing.add_argument("--cases", default="chains,batch,cells,column", help="cases, separated by commas")
    timing.add_argument("--stages", default="4,16,64,256", help="stage counts of the chains case")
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
