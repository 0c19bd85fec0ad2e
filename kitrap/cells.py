"""The cell list and its grid, and the netlist of each cell."""

import re
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import kit
from .errors import KitrapError, MeasureError, NetlistError
from .logic import Function

SUPPLIES = {"vgnd": "vgnd", "vnb": "vgnd", "vpwr": "vpwr", "vpb": "vpwr"}
DEVICE_PREFIX = "sky130_fd_pr__"
PIN_LOAD = 2                 # grid position of the load of the pin capacitance runs and the flop probes


@dataclass
class CellSpec:
    name: str
    source: str                      # "kit" or a path under cells/
    footprint: str
    output: str
    function: Function               # of the output, or of the next state of a flip-flop
    ports: list[str] = field(default_factory=list)
    clock: str | None = None         # a flip-flop's clock, rising edge
    latches: dict[str, str] = field(default_factory=dict)   # node -> master, !master, slave or !slave
    library: tuple[str, ...] = ()    # files of the list's own cells, where its instances are looked up

    @property
    def inputs(self) -> list[str]:
        return [port for port in self.ports if port.lower() not in SUPPLIES and port != self.output]

    @property
    def data(self) -> list[str]:
        return [pin for pin in self.inputs if pin != self.clock]


@dataclass
class Grid:
    transition: list[float]          # ns
    load: list[float]                # pF
    max_transition: float            # ns
    load_limit: float                # pF, upper end of the max_capacitance search
    constraint: list[float] | None = None   # ns, data and clock transitions of setup, hold and pulse width
    load_points: int | None = None   # points of each cell's own load index, as many as load when not given


def load_cells(path: Path = Path("cells/cells.toml")) -> tuple[Grid, dict[str, CellSpec]]:
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitrapError(f"cell list {path}: {error}") from None
    grid = read_grid(data.get("grid"), path)
    library = tuple(dict.fromkeys(entry["source"] for entry in data["cell"]
                                  if isinstance(entry, dict) and entry.get("source", "kit") != "kit"))
    specs = {}
    for entry in data["cell"]:
        spec = read_cell(entry, path, library)
        if spec.clock and grid.constraint is None:
            raise KitrapError(f"cell list {path}: flip-flop {spec.name} needs a constraint index in [grid]")
        specs[spec.name] = spec
    return grid, specs


FLOP_KEYS = {"clock", "next_state", "latches"}
LATCH_ROLES = ("master", "!master", "slave", "!slave")


def read_cell(entry: dict, path, library: tuple[str, ...] = ()) -> CellSpec:
    name = entry.get("name", "?")
    where = f"cell list {path}: cell {name}"
    known = {"name", "source", "footprint", "output", "function"} | FLOP_KEYS
    unknown = sorted(set(entry) - known)
    if unknown:
        raise KitrapError(f"{where}: unknown keys {unknown}")
    flop = "clock" in entry
    needed = ["name", "source", "footprint", "output"] + (["next_state", "latches"] if flop else ["function"])
    missing = [key for key in needed if key not in entry]
    if missing:
        raise KitrapError(f"{where}: no {', '.join(missing)}")
    if flop and "function" in entry:
        raise KitrapError(f"{where}: a flip-flop's output follows its state, so it takes next_state, not function")
    if not flop and (FLOP_KEYS & set(entry)):
        raise KitrapError(f"{where}: next_state and latches belong to a flip-flop, which names its clock")

    spec = CellSpec(name, entry["source"], entry["footprint"], entry["output"],
                    Function(entry["next_state"] if flop else entry["function"]), library=library)
    spec.ports = subckt_ports(cell_text(spec), spec.name)
    named = spec.function.pins + [spec.output] + ([entry["clock"]] if flop else [])
    absent = [pin for pin in named if pin not in spec.ports]
    if absent:
        raise NetlistError(f"cell {spec.name}: pins {absent} are not ports of its netlist")
    if flop:
        spec.clock = entry["clock"]
        if spec.function.pins != spec.data or spec.function.text.strip() != spec.data[0]:
            raise KitrapError(f"{where}: next_state {spec.function.text!r} must name the one data input, "
                              f"which is {spec.data}")
        spec.latches = read_latches(entry["latches"], spec, where)
    return spec


def read_latches(latches, spec: CellSpec, where: str) -> dict[str, str]:
    """Latch nodes of a flip-flop, which every deck sets with .ic; each must be an inner node of its netlist."""
    from .spice import flatten
    if not isinstance(latches, dict) or not latches:
        raise KitrapError(f"{where}: latches must map inner nodes to {', '.join(LATCH_ROLES)}")
    odd = {node: role for node, role in latches.items() if role not in LATCH_ROLES}
    if odd:
        raise KitrapError(f"{where}: latch roles {odd} are not among {', '.join(LATCH_ROLES)}")
    roles = sorted(latches.values())
    if roles != sorted(LATCH_ROLES):
        raise KitrapError(f"{where}: latches name {roles}, not each of {', '.join(LATCH_ROLES)} once")
    nodes = set(flatten(cell_deck(spec), top=spec.name.lower()).nodes)
    absent = [node for node in latches if node.lower() not in nodes]
    if absent:
        raise NetlistError(f"{where}: latch nodes {absent} are not inner nodes of its netlist")
    return {node.lower(): role for node, role in latches.items()}


def read_grid(entry, path) -> Grid:
    where = f"cell list {path}: [grid]"
    if not isinstance(entry, dict):
        raise KitrapError(f"cell list {path}: no [grid] table")
    try:
        grid = Grid([float(v) for v in entry["transition"]], [float(v) for v in entry["load"]],
                    float(entry["max_transition"]), float(entry["load_limit"]),
                    [float(v) for v in entry["constraint"]] if "constraint" in entry else None,
                    entry.get("load_points"))
    except KeyError as missing:
        raise KitrapError(f"{where} has no {missing.args[0]}") from None
    except (TypeError, ValueError) as error:
        raise KitrapError(f"{where}: {error}") from None
    for name in ("transition", "load", "constraint"):
        index = getattr(grid, name)
        if index is None:
            continue
        if len(index) < 2 or index[0] <= 0 or any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise KitrapError(f"{where} {name} must be two or more positive values in increasing order")
    points = grid.load_points
    if points is not None and (isinstance(points, bool) or not isinstance(points, int) or points < 2):
        raise KitrapError(f"{where} load_points must be a whole number of two or more, not {points!r}")
    if not grid.max_transition > 0 or not grid.load_limit > grid.load[0]:
        raise KitrapError(f"{where} needs a positive max_transition and a load_limit above the first load")
    return grid


def cell_grid(grid: Grid, max_capacitance: float) -> Grid:
    """The cell's own load index, geometric from the grid's first load to its max_capacitance, in load_points
    points, or as many as the grid's loads."""
    first, count = grid.load[0], grid.load_points or len(grid.load)
    if not max_capacitance > first:
        raise MeasureError(f"max_capacitance {max_capacitance:g} pF is not above the first load {first:g} pF")
    ratio = (max_capacitance / first) ** (1 / (count - 1))
    return replace(grid, load=[first * ratio ** k for k in range(count - 1)] + [max_capacitance])



# netlists
def kit_spice() -> Path:
    return kit.models_path().parents[2] / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def cell_path(spec: CellSpec) -> Path:
    return kit_spice() if spec.source == "kit" else Path(spec.source)


def cell_text(spec: CellSpec, keep_lines: bool = False) -> str:
    """The cell's .subckt block, from the kit's SPICE or from cells/. With keep_lines, blank lines stand
    in for the file above the block, so that a parser's line numbers are the file's."""
    path = cell_path(spec)
    if not path.is_file():
        raise NetlistError(f"cell {spec.name}: netlist {path} not found")
    text = path.read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(spec.name)}\s.*?^\.ends\b.*?$", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if match is None:
        raise NetlistError(f"cell {spec.name}: no .subckt {spec.name} in {path}")
    above = "\n" * text.count("\n", 0, match.start()) if keep_lines else ""
    return above + match.group(0) + "\n"


def cell_deck(spec: CellSpec):
    """The cell's subcircuit and every subcircuit below it. A kit cell comes from the kit's SPICE alone. An
    own cell's instances are looked up in its own file first and then in the files of the list's other own
    cells."""
    from .spice import parse
    if spec.source == "kit":
        return parse(cell_text(spec, keep_lines=True), source=str(cell_path(spec)), title=False)

    own = own_deck(cell_path(spec), spec)
    top = spec.name.lower()
    if top not in own.subckts:
        raise NetlistError(f"cell {spec.name}: no .subckt {spec.name} in {own.source}")
    others = None
    found = {}
    waiting = [top]
    while waiting:
        name = waiting.pop()
        if name in found:
            continue
        if name in own.subckts:
            found[name] = own.subckts[name]
        else:
            # the other cells' files are read only when the own file lacks a subcircuit, so that a broken
            # file of one cell does not stop the others
            others = other_decks(spec) if others is None else others
            found[name] = subcircuit(name, others, spec)
        for element in found[name].body.elements:
            # a kit device that is not supported is left to the flattener, which names it
            if element.kind == "x" and not element.target.startswith(DEVICE_PREFIX):
                waiting.append(element.target)
                if element.target in own.subckts:
                    continue
                others = other_decks(spec) if others is None else others
                if not any(element.target in deck.subckts for deck in others):
                    files = ", ".join([own.source] + [deck.source for deck in others])
                    raise element.where.error(f"{element.name} uses {element.target}, which is neither a "
                                              f"subcircuit of {files} nor a supported sky130 MOS device")
    return replace(own, subckts=found)


def own_deck(path: Path, spec: CellSpec):
    from .spice import parse_file
    if not path.is_file():
        raise NetlistError(f"cell {spec.name}: netlist {path} not found")
    return parse_file(path, title=False)


def other_decks(spec: CellSpec) -> list:
    """The parsed files of the list's other own cells."""
    own = cell_path(spec).resolve()
    return [own_deck(Path(source), spec) for source in spec.library if Path(source).resolve() != own]


def subcircuit(name: str, decks: list, spec: CellSpec):
    """A subcircuit of exactly one of these files."""
    holders = [deck for deck in decks if name in deck.subckts]
    if len(holders) > 1:
        raise NetlistError(f"cell {spec.name}: subcircuit {name} is defined in both {holders[0].source} and "
                           f"{holders[1].source}")
    return holders[0].subckts[name]


def subckt_ports(text: str, name: str) -> list[str]:
    header = text.splitlines()[0].split()
    return [token for token in header[2:] if "=" not in token]


def footprint_area(macro: str) -> float:
    lef = kit_spice().parents[1] / "lef" / "sky130_fd_sc_hd.lef"
    text = lef.read_text()
    match = re.search(rf"^MACRO {re.escape(macro)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text,
                      re.MULTILINE | re.DOTALL)
    if match is None:
        raise KitrapError(f"footprint {macro} not found in {lef}")
    return round(float(match.group(1)) * float(match.group(2)), 6)

