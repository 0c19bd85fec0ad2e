"""Corner jobs: flat netlists, device tables, characterisation and the written views."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import corners as corner_files
from . import traps
from .arcs import cell_arcs, measure_max_capacitance
from .cells import CellSpec, Grid, cell_deck, cell_grid, footprint_area, load_cells
from .errors import CornerError, KitrapError
from .pins import input_pins, leakage
from .results import Cell, Library, Pin
from .sequential import characterise_flop
from .slice import (MAX_STEP, SLICE, Characterised, Functional, characterise_slice, check_netlist, functional_run,
                    functional_summary, slice_spec)


@dataclass
class Job:
    configuration: str
    corner: object
    cells: list[CellSpec]


CELLS = Path("cells/cells.toml")


def plan(corner_file: Path, cell_file: Path = CELLS) -> tuple[Grid, list[Job]]:
    """Read and check every input before anything is simulated."""
    configurations, corners = corner_files.load(corner_file)
    grid, specs = load_cells(cell_file)
    jobs = []
    for configuration in configurations:
        if SLICE in configuration.cells:
            continue
        unknown = [name for name in configuration.cells if name not in specs]
        if unknown:
            raise CornerError(f"{corner_file}: configuration {configuration.name} names unknown cells {unknown}")
        for name in configuration.corners:
            corner = corners[name]
            cells = [specs[cell] for cell in configuration.cells]
            corner_files.resolve_traps(corner, {spec.name: device_names(spec) for spec in cells})
            jobs.append(Job(configuration.name, corner, cells))
    return grid, jobs


def slice_plan(corner_file: Path, cell_file: Path = CELLS) -> list[Job]:
    """The slice's corner jobs, after its netlist has been checked."""
    configurations, corners = corner_files.load(corner_file)
    jobs = []
    for configuration in configurations:
        if SLICE not in configuration.cells:
            continue
        if configuration.cells != (SLICE,):
            raise CornerError(f"{corner_file}: configuration {configuration.name} holds the slice with other "
                              f"cells; the slice takes a configuration of its own")
        spec = slice_spec(cell_file)
        check_netlist(spec)
        devices = {spec.name: device_names(spec)}
        for name in configuration.corners:
            corner_files.resolve_traps(corners[name], devices)
            jobs.append(Job(configuration.name, corners[name], [spec]))
    return jobs


def slice_netlists(jobs: list[Job], build: Path, sweep: bool) -> list[Path]:
    """The flat netlist of each slice corner, and with sweep its device tables, made before any run starts so
    that parallel runs only read them."""
    netlists = [write_netlist(job.cells[0], job.corner, build) for job in jobs]
    if sweep:
        for job, netlist in zip(jobs, netlists):
            corner_tables([netlist], job.corner, build)
    return netlists


def run_functional(job: Job, engine: str, build: Path, netlist: Path, tables=None, folder: Path | None = None,
                   max_step: float = MAX_STEP) -> Functional:
    """The slice's functional run at one corner on its written flat netlist; without tables given, our solver
    reads them from the cache."""
    if engine == "kitrap" and tables is None:
        tables = corner_tables([netlist], job.corner, build)
    folder = folder or build / "decks" / job.corner.name
    return functional_run(job.cells[0], job.corner, netlist, engine, tables, folder, max_step=max_step)


def slice_corner(job: Job, engine: str, build: Path, netlist: Path, grid: Grid | None = None
                 ) -> tuple[Functional, Characterised | None]:
    """The functional run at a corner and, given the grid, the slice's characterisation once it has passed."""
    functional = run_functional(job, engine, build, netlist)
    if grid is None:
        return functional, None
    tables = corner_tables([netlist], job.corner, build) if engine == "kitrap" else None
    folder = build / "decks" / job.corner.name
    return functional, characterise_slice(job.cells[0], job.corner, netlist, engine, tables, folder,
                                          grid.max_transition, grid.load_limit)


def run_slice_jobs(jobs: list[Job], engine: str, build: Path, log, pool: bool = False, grid: Grid | None = None
                   ) -> list[tuple[Functional, Characterised | None]]:
    """Every slice corner, on a pool of worker processes with pool; the tables are swept first. A corner that
    fails stops the run with its own error once the others have ended."""
    from concurrent.futures import ProcessPoolExecutor
    from multiprocessing import get_context

    from .ngspice import default_workers

    workers = min(default_workers(), len(jobs))
    netlists = slice_netlists(jobs, build, sweep=engine == "kitrap")
    if not pool or workers <= 1:
        results = [slice_corner(job, engine, build, netlist, grid) for job, netlist in zip(jobs, netlists)]
    else:
        with ProcessPoolExecutor(max_workers=workers, mp_context=get_context("spawn")) as executor:
            futures = [executor.submit(slice_corner, job, engine, build, netlist, grid)
                       for job, netlist in zip(jobs, netlists)]
            results = [future.result() for future in futures]
    for functional, characterised in results:
        print(f"  {functional.corner} {SLICE}: {functional_summary(functional)}", file=log, flush=True)
        if characterised:
            print(f"  {functional.corner} {SLICE}: {slice_summary(characterised)}", file=log, flush=True)
    return results


def slice_summary(result: Characterised) -> str:
    arc = next(pin for pin in result.cell.pins if pin.name == "DOUT").arcs[0]
    rise, fall = result.worst[1], result.worst[0]
    return (f"slowest side states {rise.text} and {fall.text}, CLK to DOUT {arc.cell_rise.values[0][0]:.4f} to "
            f"{arc.cell_rise.values[-1][-1]:.4f} ns rising and {arc.cell_fall.values[0][0]:.4f} to "
            f"{arc.cell_fall.values[-1][-1]:.4f} ns falling, max_capacitance {result.max_capacitance:.4g} pF")


def device_names(spec: CellSpec) -> dict[str, str]:
    """Device name -> model of every transistor of the flattened cell, with hierarchical names
    (x_row5.x_cell.XPG) for devices inside instances."""
    from .spice import flatten
    deck = cell_deck(spec)
    circuit = flatten(deck, top=spec.name.lower())
    spelling = spelled_names(deck, spec.name.lower())
    return {spelling.get(mos.name, mos.name): mos.model for mos in circuit.mos}


def spelled_names(deck, top: str) -> dict[str, str]:
    """Flat name -> the name as the netlists spell it. The parser keeps names in lower case, and messages
    give them as written."""
    spelled = {}

    def walk(subckt, lower: str, written: str):
        for element in subckt.body.elements:
            name, spelling = lower + element.name, written + element.where.text.split()[0]
            spelled[name] = spelling
            if element.kind == "x" and element.target in deck.subckts:
                walk(deck.subckts[element.target], name + ".", spelling + ".")

    walk(deck.subckts[top], "", "")
    return spelled


def write_netlist(spec: CellSpec, corner, build: Path, zero_traps: bool = False) -> Path:
    """The flat per-corner netlist, each trap a DC source in series with its device's gate."""
    from .spice import flatten, insert_gate_source, write_flat

    circuit = flatten(cell_deck(spec), top=spec.name.lower())
    for trap in corner.traps:
        if trap.cell != spec.name:
            continue
        device = next(mos for mos in circuit.mos if mos.name == trap.device.lower())
        shift = traps.shift(device.model, corner.process, device.w, device.l, trap.count, trap.depth_nm,
                            trap.lambda_nm)
        value = 0.0 if zero_traps else traps.gate_source_value(device.model, shift)
        circuit = insert_gate_source(circuit, device.name, value, f"vtrap_{device.name}")
    path = netlist_path(corner.name, spec.name, build)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_flat(circuit, path, spec.name, [port.lower() for port in spec.ports])
    return path


def corner_tables(netlists: list[Path], corner, build: Path):
    from .solver import instances_of
    from .spice import flatten, parse_file
    from .tables import build_tables, cache_folder

    circuits = []
    for path in netlists:
        deck = parse_file(path, title=False)
        name = next(iter(deck.subckts))
        circuits.append(flatten(deck, top=name))
    return build_tables(instances_of(circuits), corner.process, corner.temp, cache=cache_folder(build))


def run_job(job: Job, grid: Grid, engine: str, build: Path, log=None) -> Library:
    log = log or sys.stdout
    netlists = {spec.name: write_netlist(spec, job.corner, build) for spec in job.cells}
    tables = corner_tables(list(netlists.values()), job.corner, build) if engine == "kitrap" else None
    cells = [run_cell(spec, job.corner, netlists[spec.name], grid, engine, build, tables, log) for spec in job.cells]
    return library_of(job, grid, cells)


def run_cell(spec: CellSpec, corner, netlist: Path, grid: Grid, engine: str, build: Path, tables=None,
             log=None) -> Cell:
    """One cell at one corner. Without tables given, our solver reads its devices' tables from the cache."""
    log = log or sys.stdout
    if engine == "kitrap" and tables is None:
        tables = corner_tables([netlist], corner, build)
    folder = build / "decks" / corner.name
    print(f"  {corner.name} {spec.name}", file=log, flush=True)
    limit = measure_max_capacitance(spec, corner, netlist, grid, engine, tables, folder)
    return characterise_cell(spec, corner, netlist, grid, engine, tables, folder, limit)


def characterise_cell(spec: CellSpec, corner, netlist: Path, grid: Grid, engine: str, tables,
                      folder: Path, max_capacitance: float | None = None) -> Cell:
    """Given a max_capacitance, the tables take the cell's own load index up to it and the output pin
    carries it; without one, they take the grid's loads. Pin capacitance keeps the grid's loads."""
    own = grid if max_capacitance is None else cell_grid(grid, max_capacitance)
    arcs = cell_arcs(spec, corner, netlist, own, engine, tables, folder)
    inputs = input_pins(spec, corner, netlist, grid, engine, tables, folder)
    output = Pin(spec.output, "output", function="IQ" if spec.clock else spec.function.text,
                 max_capacitance=max_capacitance, arcs=arcs)
    states = leakage(spec, corner, netlist, engine, tables, folder)

    cell = Cell(spec.name, footprint_area(spec.footprint), inputs + [output], states)
    if spec.clock:
        characterise_flop(cell, spec, corner, netlist, grid, engine, tables, folder)
    return cell


def library_of(job: Job, grid: Grid, cells: list) -> Library:
    return Library(f"kitrap_{job.configuration}_{job.corner.name}", job.corner.process, job.corner.vdd,
                   job.corner.temp, cells, default_max_transition=grid.max_transition)


def run_jobs(jobs: list[Job], grid: Grid, engine: str, build: Path, log, pool: bool = False) -> list[Library]:
    """Every corner job, one after the other. With pool and more than one worker (KITRAP_WORKERS), the
    netlists and device tables of every corner are made first, and then each cell at each corner runs on a
    pool of worker processes. A cell that fails stops the run with its own error once the others have
    ended."""
    from concurrent.futures import ProcessPoolExecutor
    from multiprocessing import get_context

    from .ngspice import default_workers

    workers = default_workers()
    if not pool or workers <= 1:
        return [run_job(job, grid, engine, build, log) for job in jobs]
    netlists = []
    for job in jobs:
        netlists.append({spec.name: write_netlist(spec, job.corner, build) for spec in job.cells})
        if engine == "kitrap":
            corner_tables(list(netlists[-1].values()), job.corner, build)
    # spawned, not forked, because the parent may hold threads and compiled state
    with ProcessPoolExecutor(max_workers=workers, mp_context=get_context("spawn")) as pool:
        futures = [[pool.submit(run_cell, spec, job.corner, made[spec.name], grid, engine, build)
                    for spec in job.cells] for job, made in zip(jobs, netlists)]
        return [library_of(job, grid, [future.result() for future in cells]) for job, cells in zip(jobs, futures)]


def library_path(configuration: str, corner: str, build: Path) -> Path:
    return build / "lib" / configuration / f"{corner}.lib"


def netlist_path(corner: str, cell: str, build: Path) -> Path:
    return build / corner / f"{cell}.sp"


def check_characterised(corner_file: Path, jobs: list[Job], build: Path, slices: list[Job] = ()):
    """Every library and flat netlist that `kitrap characterise` writes for these jobs, and the flat netlist
    of each slice corner, must be there."""
    expected = [library_path(job.configuration, job.corner.name, build) for job in list(jobs) + list(slices)]
    expected += [netlist_path(job.corner.name, spec.name, build) for job in list(jobs) + list(slices)
                 for spec in job.cells]
    for path in expected:
        if not path.is_file():
            raise KitrapError(f"{build} holds no characterisation of {corner_file} (no {path}): "
                              f"run kitrap characterise {corner_file} --build {build} first")


PENDING = Path("signoff/pending")


CORNER_NAME = re.compile(r"^(?P<process>tt|ss|ff|sf|fs)_(?P<sign>n?)(?P<temp>\d+)C_(?P<volts>\d)v(?P<hundredths>\d\d)"
                         r"(?:_\w+)?$")


def left_out_corners(configurations: list[str], built: set[tuple[str, str]], pending: Path = PENDING
                     ) -> list[tuple[str, str, str]]:
    """(configuration, corner, reason) of each corner that the pending list leaves a configuration's every
    cell out of and that this run does not build. Its library is written with no cell, with the conditions
    that its kit-style name gives, so that the corner's library is there to be read."""
    found = {}
    for (configuration, cell, corner), reason in present_rows(pending).items():
        if configuration in configurations and (configuration, corner) not in built:
            found.setdefault((configuration, corner), f"{cell} is left out, as signoff/pending lists: {reason}")
    return [(configuration, corner, reason) for (configuration, corner), reason in found.items()]


def empty_library(configuration: str, corner: str, reason: str, generator: str = "") -> Library:
    match = CORNER_NAME.match(corner)
    if not match:
        raise CornerError(f"signoff/pending leaves out corner {corner}, whose name gives no process, temperature "
                          f"and supply (as in tt_025C_1v80)")
    temp = int(match["temp"]) * (-1 if match["sign"] else 1)
    vdd = int(match["volts"]) + int(match["hundredths"]) / 100
    return Library(f"kitrap_{configuration}_{corner}", match["process"], vdd, temp, [], generator=generator,
                   left_out=reason)


def present_rows(pending: Path = PENDING) -> dict[tuple[str, str, str], str]:
    """(configuration, cell, corner) -> reason of every row CONFIG:liberty:CELL/CORNER/present."""
    if not pending.is_file():
        return {}
    found = {}
    for line in pending.read_text().splitlines():
        match = re.match(r"^([\w.-]+):liberty:([\w.-]+)/([\w.-]+)/present(?:\s+(.*))?$", line)
        if match:
            found[match.groups()[:3]] = (match[4] or "").strip()
    return found


def left_out(pending: Path = PENDING) -> set[tuple[str, str, str]]:
    """(configuration, cell, corner) of every cell that the pending list leaves out of a library.

    The rows are signoff's own, CONFIG:liberty:CELL/CORNER/present, and give the measured error
    for which the cell stays out until it passes.
    """
    return set(present_rows(pending))


def settings(engine: str, build: Path):
    """The worker count and the table cache from the environment, checked before anything is written."""
    from .ngspice import default_workers
    from .tables import cache_folder

    default_workers()
    if engine == "kitrap":
        cache_folder(build)


def characterise(corner_file: Path, build: Path, engine: str = "kitrap", generator: str = "",
                 log=None, pending: Path = PENDING, cell_file: Path = CELLS, pool: bool = False) -> list[Path]:
    """Every job runs before any view is written, so a failure leaves no partial library. pool runs the
    cells on worker processes, which print to the standard output."""
    from .liberty import write_library
    from .verilog import write_verilog

    log = log or sys.stdout

    grid, jobs = plan(corner_file, cell_file)
    slices = slice_plan(corner_file, cell_file)
    omitted = left_out(pending)
    settings(engine, build)
    libraries = []
    for job, library in zip(jobs, run_jobs(jobs, grid, engine, build, log, pool)):
        library.generator = generator
        kept = []
        for cell in library.cells:
            if (job.configuration, cell.name, job.corner.name) in omitted:
                print(f"  {job.corner.name} {cell.name} left out of the library, as signoff/pending lists",
                      file=log)
            else:
                kept.append(cell)
        library.cells = kept
        libraries.append((job, library))
    if slices:
        print(f"functional run and characterisation of {SLICE} ({engine})", file=log, flush=True)
        for job, (_, characterised) in zip(slices, run_slice_jobs(slices, engine, build, log, pool, grid)):
            if (job.configuration, SLICE, job.corner.name) in omitted:
                print(f"  {job.corner.name} {SLICE} left out of the library, as signoff/pending lists", file=log)
                continue
            library = library_of(job, grid, [characterised.cell])
            library.generator = generator
            libraries.append((job, library))

    written = []
    for job, library in libraries:
        path = library_path(job.configuration, job.corner.name, build)
        path.parent.mkdir(parents=True, exist_ok=True)
        write_library(library, path)
        written.append(path)
    built = {(job.configuration, job.corner.name) for job in list(jobs) + list(slices)}
    for configuration, corner, reason in left_out_corners(sorted({job.configuration for job in slices}), built,
                                                          pending):
        path = library_path(configuration, corner, build)
        path.parent.mkdir(parents=True, exist_ok=True)
        write_library(empty_library(configuration, corner, reason, generator), path)
        print(f"  {corner} library of {configuration} written with no cell, as signoff/pending leaves it out",
              file=log)
        written.append(path)
    first = {}
    for job, library in libraries:
        for cell in library.cells:
            if cell.name != SLICE:          # the slice's model is verilog/kitrap_sram16x1.v, written by hand
                first.setdefault(cell.name, cell)
    for cell in first.values():
        path = build / "verilog" / f"{cell.name}.v"
        path.parent.mkdir(parents=True, exist_ok=True)
        write_verilog(cell, path)
        written.append(path)
    return written
