"""Timed path: arrival and setup slack of a flop-to-flop path in OpenSTA against ngspice on the same cells."""

import argparse
import math
import re
import shutil
import string
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit
from ..errors import KitrapError, MeasureError
from ..ngspice import run_points

FOLDER = Path(__file__).resolve().parent / "paths"
TIMING_SCRIPT = FOLDER / "timing.tcl"
DECK = FOLDER / "path.sp"

BOUND = 0.10                     # OpenSTA against ngspice, relative
PERIOD = 1.0                     # ns, near twice the least period at ss, so that 10% of the slack stays tight
CLOCK_SLEW = 0.5                 # ns, 20-80%, a grid slew
DATA_SLEW = 0.5                  # ns, at the launching flop's D
RESOLUTION = 0.001               # ns, where the search for the least period stops
PUSH_OUT = 0.10                  # clock to Q may grow this share over its relaxed value
LEVEL_SHARE = 0.1                # a level is right within this share of VPWR from its rail

# ngspice timeline (ns), 50% points of the edges
FIRST = 1.0
HIGH = 3.0
CHANGE = 5.5
PRIME = 7.0
LAUNCH = 13.0
SAMPLE = 2.0                     # after the capturing edge, where its Q is read
STEP = 5e-12                     # s

SUPPLIES = {"vgnd": "vgnd", "vnb": "vgnd", "vpwr": "vpwr", "vpb": "vpwr"}
EDGES = ("rise", "fall")         # of the data at the capturing flop's D


# the path
@dataclass(frozen=True)
class Gate:
    cell: str
    inputs: tuple[str, ...]      # the first takes the path, the others are held at 1
    output: str


@dataclass(frozen=True)
class PathCells:
    flop: str
    gates: tuple[Gate, ...]

    @property
    def cells(self) -> list[str]:
        names = [self.flop] + [gate.cell for gate in self.gates]
        return list(dict.fromkeys(names))

    def text(self) -> str:
        return " -> ".join([self.flop] + [gate.cell for gate in self.gates] + [self.flop])


FLOP_CLOCK, FLOP_DATA, FLOP_OUTPUT = "CLK", "D", "Q"

# kitrap_nand3_1 stands out of the ff library on the pending list, so our path takes a second inverter
OWN = PathCells("kitrap_dff_1", (Gate("kitrap_inv_1", ("A",), "Y"),
                                 Gate("kitrap_nand2_1", ("A", "B"), "Y"),
                                 Gate("kitrap_inv_1", ("A",), "Y")))
KIT = PathCells("sky130_fd_sc_hd__dfxtp_1", (Gate("sky130_fd_sc_hd__inv_1", ("A",), "Y"),
                                             Gate("sky130_fd_sc_hd__nand2_1", ("A", "B"), "Y"),
                                             Gate("sky130_fd_sc_hd__nand3_1", ("A", "B", "C"), "Y")))
DEFAULT = OWN
PATHS = {"own": OWN, "kit": KIT}

TOP = "timed_path"
CLOCK, DATA, SIDE, CAPTURED = "clock", "data", "side", "captured"
LAUNCHED = "launched"
LAUNCH_INSTANCE, CAPTURE_INSTANCE = "launch", "capture"


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple[tuple[str, str], ...]        # (pin, net)


def instances(path: PathCells) -> list[Instance]:
    placed = [Instance(LAUNCH_INSTANCE, path.flop, ((FLOP_CLOCK, CLOCK), (FLOP_DATA, DATA), (FLOP_OUTPUT, LAUNCHED)))]
    net = LAUNCHED
    for index, gate in enumerate(path.gates, start=1):
        pins = [(gate.inputs[0], net)] + [(pin, SIDE) for pin in gate.inputs[1:]]
        net = f"net_{index}"
        placed.append(Instance(f"gate_{index}", gate.cell, tuple(pins + [(gate.output, net)])))
    placed.append(Instance(CAPTURE_INSTANCE, path.flop,
                           ((FLOP_CLOCK, CLOCK), (FLOP_DATA, net), (FLOP_OUTPUT, CAPTURED))))
    return placed


def endpoint_net(path: PathCells) -> str:
    return f"net_{len(path.gates)}" if path.gates else LAUNCHED


def inverting(path: PathCells) -> bool:
    """Every gate of a path inverts with its side inputs at 1."""
    return len(path.gates) % 2 == 1


def verilog(path: PathCells) -> str:
    nets = [LAUNCHED] + [f"net_{index}" for index in range(1, len(path.gates) + 1)]
    lines = [f"module {TOP} ({CLOCK}, {DATA}, {SIDE}, {CAPTURED});",
             f"    input {CLOCK};", f"    input {DATA};", f"    input {SIDE};", f"    output {CAPTURED};",
             f"    wire {', '.join(nets)};", ""]
    for instance in instances(path):
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins)
        lines.append(f"    {instance.cell} {instance.name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# figures
@dataclass(frozen=True)
class Figures:
    arrival: float               # ns
    slack: float                 # ns


@dataclass(frozen=True)
class Row:
    corner: str
    edge: str
    figure: str                  # arrival or slack
    sta: float
    reference: float

    @property
    def error(self) -> float:
        if self.reference == 0:
            return 0.0 if self.sta == 0 else math.copysign(math.inf, self.sta)
        return (self.sta - self.reference) / abs(self.reference)

    @property
    def passed(self) -> bool:
        return abs(self.error) <= BOUND


def compare(corner: str, sta: dict, reference: dict) -> list[Row]:
    rows = []
    for edge in EDGES:
        for name in ("arrival", "slack"):
            rows.append(Row(corner, edge, name, getattr(sta[edge], name), getattr(reference[edge], name)))
    return rows


# OpenSTA
LINE = re.compile(r"^kitrap_path (\S+) from (\S+) clock (\S+) arrival (\S+) slack (\S+)$")
DONE = "kitrap_path done"
PROBLEM = re.compile(r"\b(warning|error)s?\b", re.IGNORECASE)


def sta_executable() -> str:
    found = shutil.which("sta")
    if found is None:
        raise KitrapError("timed path: executable sta not found on PATH")
    return found


def parse_sta(log: str, where: str, startpoint: str = f"{LAUNCH_INSTANCE}/{FLOP_OUTPUT}") -> dict[str, Figures]:
    """The figures of both data edges, each printed exactly once; anything else that the script prints
    under its mark is garbled."""
    found = {}
    for line in log.splitlines():
        line = line.strip()
        if not line.startswith("kitrap_path") or line == DONE:
            continue
        match = LINE.match(line)
        if match is None or match.group(1) not in EDGES:
            raise KitrapError(f"{where}: garbled line {line!r}")
        edge, start, launched_by = match.group(1), match.group(2), match.group(3)
        if edge in found:
            raise KitrapError(f"{where}: the {edge} edge is printed twice")
        if start != startpoint:
            raise KitrapError(f"{where}: the {edge} path starts at {start}, not at {startpoint}")
        if launched_by != CLOCK:
            raise KitrapError(f"{where}: the {edge} path is launched by {launched_by}, not by {CLOCK}")
        try:
            arrival, slack = float(match.group(4)), float(match.group(5))
        except ValueError:
            raise KitrapError(f"{where}: garbled line {line!r}") from None
        if not (math.isfinite(arrival) and math.isfinite(slack)):
            raise KitrapError(f"{where}: garbled line {line!r}")
        found[edge] = Figures(arrival, slack)
    missing = [edge for edge in EDGES if edge not in found]
    if missing:
        raise KitrapError(f"{where}: no line for the {' and '.join(missing)} edge")
    if DONE not in (line.strip() for line in log.splitlines()):
        raise KitrapError(f"{where}: the script did not finish")
    return found


def log_problems(tool: str, log: str) -> list[str]:
    return [f"{tool}: {line.strip()}" for line in log.splitlines() if PROBLEM.search(line)]


def _tcl_word(value) -> str:
    """The value in braces, which Tcl takes as one word as it stands."""
    text = str(value)
    if re.search(r"[{}\\]", text):
        raise KitrapError(f"timed path: {text!r} cannot be passed to Tcl as one word")
    return "{" + text + "}"


def run_sta(liberty: Path, netlist: Path, path: PathCells, workdir: Path, name: str, period: float,
            sdf_in: Path | None = None, sdf_out: Path | None = None) -> tuple[dict[str, Figures], list[str]]:
    settings = {"liberty": liberty, "netlist": netlist, "top": TOP, "period": f"{period:g}",
                "clock_slew": f"{CLOCK_SLEW:g}", "data_slew": f"{DATA_SLEW:g}", "data_port": DATA,
                "clock_port": CLOCK, "endpoint": f"{CAPTURE_INSTANCE}/{FLOP_DATA}",
                "sdf_in": sdf_in or "", "sdf_out": sdf_out or ""}
    lines = [f"set {key} {_tcl_word(value)}" for key, value in settings.items()]
    lines.append(f"set side_ports {_tcl_word(SIDE)}")
    lines.append(f"source {_tcl_word(TIMING_SCRIPT)}")
    script = workdir / f"{name}.tcl"
    script.write_text("\n".join(lines) + "\n")

    run = subprocess.run([sta_executable(), "-no_init", "-exit", str(script)], cwd=workdir,
                         capture_output=True, text=True, errors="replace")
    log = run.stdout + run.stderr
    (workdir / f"{name}.log").write_text(log)
    where = f"OpenSTA {name} (log in {workdir / (name + '.log')})"
    problems = log_problems(f"OpenSTA {name}", log)
    if run.returncode != 0:
        problems.append(f"{where}: exit status {run.returncode}")
    return parse_sta(log, where), problems


# ngspice
def subckt_ports(netlist: Path, cell: str) -> list[str]:
    try:
        text = netlist.read_text()
    except OSError as error:
        raise KitrapError(f"timed path: cannot read netlist {netlist} ({error.strerror})") from None
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}((?:\s+[^\s=]+)*)\s*$", text, re.IGNORECASE | re.MULTILINE)
    if match is None:
        raise KitrapError(f"timed path: {netlist} holds no .subckt {cell}")
    return match.group(1).split()


def instance_line(instance: Instance, ports: list[str], nets: dict[str, str]) -> str:
    pins = {pin.lower(): nets.get(net, net) for pin, net in instance.pins}
    unknown = [pin for pin, _ in instance.pins if pin.lower() not in [port.lower() for port in ports]]
    if unknown:
        raise KitrapError(f"timed path: {instance.cell} has no port {', '.join(unknown)}")
    connected = []
    for port in ports:
        key = port.lower()
        if key in pins:
            connected.append(pins[key])
        elif key in SUPPLIES:
            connected.append(SUPPLIES[key])
        else:
            raise KitrapError(f"timed path: port {port} of {instance.cell} is neither a pin of the path nor a supply")
    return f"X{instance.name} {' '.join(connected)} {instance.cell.lower()}"


def path_deck(path: PathCells, corner, netlists: dict, folder: Path, period: float) -> Path:
    missing = [cell for cell in path.cells if cell not in netlists]
    if missing:
        raise KitrapError(f"timed path: no netlist given for {', '.join(missing)}")
    for cell in path.cells:
        if not Path(netlists[cell]).is_file():
            raise KitrapError(f"timed path: netlist {netlists[cell]} of {cell} not found")

    # The capturing flop's clock comes from its own source, as the deck explains.
    lines = []
    for instance in instances(path):
        nets = {CLOCK: "clock_capture"} if instance.name == CAPTURE_INSTANCE else {}
        lines.append(instance_line(instance, subckt_ports(Path(netlists[instance.cell]), instance.cell), nets))

    folder.mkdir(parents=True, exist_ok=True)
    models = kit.write_fet_library(corner.process, folder / "models")
    fields = dict(
        title=f"kitrap timed path {path.text()} at {corner.name}", models=models, process=corner.process,
        includes="\n".join(f'.include "{Path(netlists[cell]).resolve()}"' for cell in path.cells),
        temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}", period=f"{period * 1e-9:g}",
        clock_slew=f"{CLOCK_SLEW * 1e-9:g}", data_slew=f"{DATA_SLEW * 1e-9:g}",
        first=f"{FIRST * 1e-9:g}", high=f"{HIGH * 1e-9:g}", change=f"{CHANGE * 1e-9:g}",
        prime=f"{PRIME * 1e-9:g}", launch=f"{LAUNCH * 1e-9:g}", sample=f"{SAMPLE * 1e-9:g}",
        step=f"{STEP:g}", instances="\n".join(lines), endpoint=endpoint_net(path), captured=CAPTURED,
        launched=LAUNCHED)
    try:
        text = string.Template(DECK.read_text()).substitute(fields)
    except (OSError, KeyError, ValueError) as error:
        raise KitrapError(f"deck template {DECK}: {error}") from None
    deck = folder / "path.sp"
    deck.write_text(text)
    return deck


def edge_levels(path: PathCells, edge: str) -> dict:
    """Launching D levels that make the given edge at the capturing D."""
    rises_at_launch = (edge == "rise") != inverting(path)
    return {"data_from": 0 if rises_at_launch else 1, "data_to": 1 if rises_at_launch else 0}


def image(path: PathCells, level: int) -> int:
    return 1 - level if inverting(path) else level


@dataclass
class Search:
    relaxed_clock_to_q: float    # ns
    arrival: float               # ns
    low: float                   # ns, a period that fails
    high: float                  # ns, a period that passes
    probes: int = 0


def _near(value: float, level: int, vdd: float) -> bool:
    return abs(value - level * vdd) <= LEVEL_SHARE * vdd


def probe_passes(result: dict, path: PathCells, edge: str, vdd: float, relaxed: float | None, where: str) -> bool:
    """Captured right, and with clock to Q within PUSH_OUT of relaxed (ns) where that is given."""
    levels = edge_levels(path, edge)
    before, after = levels["data_from"], levels["data_to"]
    if not _near(result["launched_before"], before, vdd):
        raise MeasureError(f"{where}: the launching flop held {result['launched_before']:.3f} V before its edge, "
                           f"not its first state")
    if not _near(result["held"], image(path, before), vdd):
        raise MeasureError(f"{where}: the capturing flop held {result['held']:.3f} V before the launching edge, "
                           f"not the image of the first state")
    if not _near(result["data_after"], image(path, after), vdd):
        raise MeasureError(f"{where}: the capturing D ended at {result['data_after']:.3f} V, not at the "
                           f"image of the launched state")
    if not _near(result["captured"], image(path, after), vdd) or result["clock_to_q"] is None:
        return False
    return relaxed is None or abs(result["clock_to_q"] * 1e9 - relaxed) <= PUSH_OUT * relaxed


def ngspice_figures(path: PathCells, corner, netlists: dict, folder: Path, period: float = PERIOD,
                    workers: int | None = None) -> tuple[dict[str, Figures], dict[str, Search]]:
    """Arrival at the relaxed period, and slack as the period less the least period at which the capturing
    flop still captures, searched by bisection of its clock edge."""
    deck = path_deck(path, corner, netlists, folder, period)
    where = f"timed path at {corner.name} (ngspice, {deck})"

    def runs(periods: dict, may_fail) -> dict:
        points = [{"period": periods[edge] * 1e-9, **edge_levels(path, edge)} for edge in periods]
        return dict(zip(periods, run_points(deck, points, may_fail=may_fail, workers=workers)))

    relaxed = runs({edge: period for edge in EDGES}, ())
    shortest = runs({edge: 0.0 for edge in EDGES}, ("clock_to_q", "arrival"))
    searches = {}
    for edge in EDGES:
        result = relaxed[edge]
        if not probe_passes(result, path, edge, corner.vdd, None, f"{where}, {edge} edge at {period:g} ns"):
            raise MeasureError(f"{where}: the {edge} edge is not captured at the relaxed period of {period:g} ns, "
                               f"so the search has no upper end")
        clock_to_q = result["clock_to_q"] * 1e9
        if probe_passes(shortest[edge], path, edge, corner.vdd, clock_to_q, f"{where}, {edge} edge at 0 ns"):
            raise MeasureError(f"{where}: the {edge} edge is captured at a period of 0 ns, so the search has "
                               f"no lower end")
        searches[edge] = Search(clock_to_q, result["arrival"] * 1e9, 0.0, period, 2)

    while any(search.high - search.low > RESOLUTION for search in searches.values()):
        open_edges = [edge for edge, search in searches.items() if search.high - search.low > RESOLUTION]
        middles = {edge: (searches[edge].low + searches[edge].high) / 2 for edge in open_edges}
        found = runs(middles, ("clock_to_q", "arrival"))
        for edge, result in found.items():
            search = searches[edge]
            search.probes += 1
            if probe_passes(result, path, edge, corner.vdd, search.relaxed_clock_to_q,
                            f"{where}, {edge} edge at {middles[edge]:g} ns"):
                search.high = middles[edge]
            else:
                search.low = middles[edge]

    figures = {edge: Figures(search.arrival, period - search.high) for edge, search in searches.items()}
    return figures, searches


# the check of one corner
@dataclass
class CornerResult:
    corner: str
    liberty: Path
    rows: list[Row] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)
    sta: dict = field(default_factory=dict)
    readback: dict = field(default_factory=dict)
    searches: dict = field(default_factory=dict)

    @property
    def passed(self) -> bool:
        return bool(self.rows) and not self.problems and all(row.passed for row in self.rows)


def check_corner(liberty, corner, netlists: dict, workdir, path: PathCells = DEFAULT, period: float = PERIOD,
                 workers: int | None = None) -> CornerResult:
    liberty = Path(liberty).resolve()
    workdir = Path(workdir).resolve()
    if not liberty.is_file():
        raise KitrapError(f"timed path: Liberty {liberty} not found")
    sta_executable()
    workdir.mkdir(parents=True, exist_ok=True)
    result = CornerResult(corner.name, liberty)

    netlist = workdir / f"{TOP}.v"
    netlist.write_text(verilog(path))
    sdf = workdir / f"{TOP}.sdf"
    sdf.unlink(missing_ok=True)
    result.sta, problems = run_sta(liberty, netlist, path, workdir, "timing", period, sdf_out=sdf)
    result.problems += problems
    if not sdf.is_file():
        raise KitrapError(f"timed path: OpenSTA wrote no SDF at {sdf}")
    result.readback, problems = run_sta(liberty, netlist, path, workdir, "sdf_readback", period, sdf_in=sdf)
    result.problems += problems

    reference, result.searches = ngspice_figures(path, corner, netlists, workdir / "ngspice", period, workers)
    result.rows = compare(corner.name, result.sta, reference)
    return result


def report(results: list[CornerResult], path: PathCells, period: float = PERIOD) -> str:
    lines = [f"Timed path {path.text()}, side inputs at 1, clock period {period:g} ns, clock slew "
             f"{CLOCK_SLEW:g} ns, launching D slew {DATA_SLEW:g} ns, bound {100 * BOUND:g}%.",
             f"ngspice finds the least period by bisection to {RESOLUTION * 1000:g} ps, with clock to Q "
             f"within {100 * PUSH_OUT:g}% of its relaxed value.", ""]
    header = f"{'corner':<14} {'D edge':<6} {'figure':<8} {'OpenSTA':>9} {'ngspice':>9} {'error':>8}  verdict"
    for result in results:
        lines.append(f"{result.corner}: {result.liberty}")
        lines.append(header)
        for row in result.rows:
            lines.append(f"{row.corner:<14} {row.edge:<6} {row.figure:<8} {row.sta:>9.4f} {row.reference:>9.4f} "
                         f"{100 * row.error:>+7.2f}%  {'pass' if row.passed else 'MISS'}")
        for edge in EDGES:
            sta = result.sta.get(edge)
            back = result.readback.get(edge)
            search = result.searches.get(edge)
            parts = []
            if sta is not None:
                parts.append(f"OpenSTA setup {period - sta.slack - sta.arrival:.4f} ns")
            if back is not None:
                parts.append(f"SDF read-back arrival {back.arrival:.4f} ns, slack {back.slack:.4f} ns")
            if search is not None:
                parts.append(f"ngspice least period {search.high:.4f} ns after {search.probes} runs, relaxed clock "
                             f"to Q {search.relaxed_clock_to_q:.4f} ns")
            if parts:
                lines.append(f"  D {edge}: " + "; ".join(parts))
        lines += [f"  problem: {problem}" for problem in result.problems]
        lines.append("")
    return "\n".join(lines).rstrip() + "\n"


# kit cells for development
def write_kit_netlists(path: PathCells, corner, build: Path) -> dict[str, Path]:
    """Flat netlists of a path of kit cells, written as `kitrap characterise` writes them."""
    from ..cells import CellSpec, cell_text, subckt_ports as spec_ports
    from ..flow import write_netlist
    from ..logic import Function

    written = {}
    for cell in path.cells:
        if cell == path.flop:
            output, function = FLOP_OUTPUT, FLOP_DATA
        else:
            gate = next(gate for gate in path.gates if gate.cell == cell)
            output, function = gate.output, "!(" + "&".join(gate.inputs) + ")"
        spec = CellSpec(cell, "kit", cell, output, Function(function))
        spec.ports = spec_ports(cell_text(spec), cell)
        written[cell] = write_netlist(spec, corner, Path(build))
    return written


def main(arguments=None) -> int:
    from ..corners import load
    from ..flow import netlist_path

    parser = argparse.ArgumentParser(prog="python3 -m kitrap.checks.paths")
    parser.add_argument("liberty", type=Path)
    parser.add_argument("corner", help="a corner of the corner file")
    parser.add_argument("--corners", type=Path, default=Path("corners/ci.toml"))
    parser.add_argument("--cells", choices=sorted(PATHS), default=next(name for name, path in PATHS.items()
                                                                       if path is DEFAULT))
    parser.add_argument("--netlists", type=Path, help="folder of CELL.sp; without it the kit's cells are "
                                                       "flattened into the build folder, and our own are "
                                                       "read from where kitrap characterise wrote them")
    parser.add_argument("--build", type=Path, default=Path("build"))
    arguments = parser.parse_args(arguments)

    path = PATHS[arguments.cells]
    try:
        _, corners = load(arguments.corners)
        if arguments.corner not in corners:
            raise KitrapError(f"{arguments.corners} has no corner {arguments.corner}")
        corner = corners[arguments.corner]
        if arguments.netlists is not None:
            netlists = {cell: arguments.netlists / f"{cell}.sp" for cell in path.cells}
        elif path is KIT:
            netlists = write_kit_netlists(path, corner, arguments.build)
        else:
            netlists = {cell: netlist_path(corner.name, cell, arguments.build) for cell in path.cells}
        result = check_corner(arguments.liberty, corner, netlists,
                              arguments.build / "checks" / "paths" / corner.name, path)
    except KitrapError as error:
        print(f"FAIL could not run: {error}")
        return 1
    print(report([result], path), end="")
    print("PASS" if result.passed else "FAIL")
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
