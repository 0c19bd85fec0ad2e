"""Corner files: configurations, corners and their traps, checked before any simulation."""

import numbers
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from kitrap import kit, traps
from kitrap.errors import CornerError, KitError

TEMP_LIMITS = (-40.0, 125.0)       # C
VDD_LIMITS = (1.40, 1.98)          # V
SITES = ("pass_gate", "pull_down", "sense_input", "decoder")
SIDES = ("bl", "blb")
ROWS = (0, 15)

_NAME = re.compile(r"[A-Za-z0-9_]+")
_DEVICE = re.compile(r"[A-Za-z0-9_.]+")


@dataclass(frozen=True)
class Trap:
    cell: str | None = None
    device: str | None = None
    count: int = 1
    depth_nm: float = 0.0
    lambda_nm: float = traps.DEFAULT_LAMBDA_NM
    site: str | None = None
    row: int | None = None
    side: str | None = None


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    traps: tuple[Trap, ...] = ()


@dataclass(frozen=True)
class Configuration:
    name: str
    cells: tuple[str, ...]
    corners: tuple[str, ...]


# Value checks

def _keys(table, where, required, optional=()):
    if not isinstance(table, dict):
        raise CornerError(f"{where}: expected a table, found {type(table).__name__}")
    unknown = sorted(set(table) - set(required) - set(optional))
    if unknown:
        raise CornerError(f"{where}: unknown key {unknown[0]!r}")
    missing = [key for key in required if key not in table]
    if missing:
        raise CornerError(f"{where}: missing key {missing[0]!r}")


def _string(value, where, key):
    if not isinstance(value, str) or not value:
        raise CornerError(f"{where}: {key} must be a non-empty string, found {value!r}")
    return value


def _name(value, where, key, pattern=_NAME):
    _string(value, where, key)
    if not pattern.fullmatch(value):
        allowed = "letters, digits and underscores" + (" and dots" if pattern is _DEVICE else "")
        raise CornerError(f"{where}: {key} {value!r} may hold only {allowed}")
    return value


def _number(value, where, key):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise CornerError(f"{where}: {key} must be a number, found {value!r}")
    return float(value)


def _within(value, limits, where, key, unit):
    low, high = limits
    if not low <= value <= high:
        raise CornerError(f"{where}: {key} {value:g} {unit} is outside {low:g}..{high:g} {unit}")
    return value


def _names(value, where, key):
    if not isinstance(value, list) or not value:
        raise CornerError(f"{where}: {key} must be a non-empty list of names")
    names = tuple(_name(item, where, key) for item in value)
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CornerError(f"{where}: {key} lists {repeated[0]!r} twice")
    return names


# Tables

def _configuration(table, path, index) -> Configuration:
    where = f"{path}: configuration {index + 1}"
    _keys(table, where, ("name", "cells", "corners"))
    name = _name(table["name"], where, "name")
    where = f"{path}: configuration {name!r}"
    return Configuration(name, _names(table["cells"], where, "cells"), _names(table["corners"], where, "corners"))


def _trap(table, where) -> Trap:
    optional = ("count", "depth_nm", "lambda_nm")
    if isinstance(table, dict) and "site" in table:
        _keys(table, where, ("site", "row", "side"), optional)
    else:
        _keys(table, where, ("cell", "device"), optional)

    try:
        count = traps.check_count(table.get("count", 1))
        depth = traps.check_depth(table.get("depth_nm", 0.0))
        coupling = traps.check_lambda(table.get("lambda_nm", traps.DEFAULT_LAMBDA_NM))
    except CornerError as error:
        raise CornerError(f"{where}: {error}") from None

    if "site" not in table:
        return Trap(cell=_name(table["cell"], where, "cell"), device=_name(table["device"], where, "device", _DEVICE),
                    count=count, depth_nm=depth, lambda_nm=coupling)

    site, row, side = table["site"], table["row"], table["side"]
    if site not in SITES:
        raise CornerError(f"{where}: site {site!r} is not one of {', '.join(SITES)}")
    if isinstance(row, bool) or not isinstance(row, int) or not ROWS[0] <= row <= ROWS[1]:
        raise CornerError(f"{where}: row {row!r} is not an integer in {ROWS[0]}..{ROWS[1]}")
    if side not in SIDES:
        raise CornerError(f"{where}: side {side!r} is not one of {', '.join(SIDES)}")
    raise CornerError(f"{where}: site {site} names a device of the slice, and the slice's trap sites are "
                      f"not resolved to its devices yet")


def _corner(table, path, index, processes) -> Corner:
    where = f"{path}: corner {index + 1}"
    _keys(table, where, ("name", "process", "vdd", "temp"), ("trap",))
    name = _name(table["name"], where, "name")
    where = f"{path}: corner {name!r}"

    process = _string(table["process"], where, "process")
    if process not in processes:
        raise CornerError(f"{where}: process {process!r} is not a section of the kit "
                          f"({' '.join(processes)})")
    vdd = _within(_number(table["vdd"], where, "vdd"), VDD_LIMITS, where, "vdd", "V")
    temp = _within(_number(table["temp"], where, "temp"), TEMP_LIMITS, where, "temp", "C")

    entries = table.get("trap", [])
    if not isinstance(entries, list):
        raise CornerError(f"{where}: trap must be an array of tables ([[corner.trap]])")
    placed = tuple(_trap(entry, f"{where}, trap {index + 1}") for index, entry in enumerate(entries))

    seen = {}
    for index, trap in enumerate(placed):
        key = (trap.cell, trap.device.lower())
        if key in seen:
            raise CornerError(f"{where}: traps {seen[key] + 1} and {index + 1} both name device "
                              f"{trap.device} of {trap.cell}")
        seen[key] = index
    return Corner(name, process, vdd, temp, placed)


def load(path, pdk_root=None, kit_name="sky130A") -> tuple[list[Configuration], dict[str, Corner]]:
    """Configurations in file order and corners by name."""
    path = Path(path)
    try:
        document = tomllib.loads(path.read_text())
    except OSError as error:
        raise CornerError(f"{path}: cannot read corner file ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CornerError(f"{path}: not valid TOML ({error})") from None

    _keys(document, str(path), ("configuration", "corner"))
    for key in ("configuration", "corner"):
        if not isinstance(document[key], list) or not document[key]:
            raise CornerError(f"{path}: {key} must be a non-empty array of tables ([[{key}]])")

    try:
        processes = kit.sections(kit.models_path(pdk_root, kit_name))
    except KitError as error:
        raise CornerError(f"{path}: {error}") from None

    corners = {}
    for index, table in enumerate(document["corner"]):
        corner = _corner(table, path, index, processes)
        if corner.name in corners:
            raise CornerError(f"{path}: corner {corner.name!r} is defined twice")
        corners[corner.name] = corner

    configurations = []
    for index, table in enumerate(document["configuration"]):
        configuration = _configuration(table, path, index)
        if any(item.name == configuration.name for item in configurations):
            raise CornerError(f"{path}: configuration {configuration.name!r} is defined twice")
        unknown = [name for name in configuration.corners if name not in corners]
        if unknown:
            raise CornerError(f"{path}: configuration {configuration.name!r} names unknown corner {unknown[0]!r}")
        configurations.append(configuration)
    return configurations, corners


def resolve_traps(corner: Corner, netlist_devices: dict) -> list[Trap]:
    """Match each trap to a device of its cell, case-insensitively.

    netlist_devices maps a cell to its device names, or to a dict of device name -> model so
    that the depth is also held to that device's own oxide. The traps come back with the
    device spelled as in the netlist.
    """
    resolved = []
    for index, trap in enumerate(corner.traps):
        where = f"corner {corner.name!r}, trap {index + 1}"
        if trap.site is not None:
            raise CornerError(f"{where}: the slice's trap sites are not resolved to its devices yet")
        if trap.cell not in netlist_devices:
            raise CornerError(f"{where}: cell {trap.cell} is not among the characterised cells "
                              f"({', '.join(sorted(netlist_devices))})")
        devices = netlist_devices[trap.cell]
        spelling = {name.lower(): name for name in devices}
        name = spelling.get(trap.device.lower())
        if name is None:
            raise CornerError(f"{where}: cell {trap.cell} has no device {trap.device} "
                              f"(devices: {', '.join(sorted(devices))})")
        if isinstance(devices, dict):
            try:
                traps.check_depth(trap.depth_nm, kit.toxe_nm(devices[name], corner.process))
            except (CornerError, KitError) as error:
                raise CornerError(f"{where}: device {name} of {trap.cell}: {error}") from None
        resolved.append(Trap(trap.cell, name, trap.count, trap.depth_nm, trap.lambda_nm))
    return resolved
