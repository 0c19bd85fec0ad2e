"""Liberty writer for characterised libraries."""

import math
import re
from pathlib import Path

from kitrap.errors import TableError
from kitrap.files import write_atomic
from kitrap.results import Arc, Cell, Library, Pin, PinPower, Table

NUMBER = "%.6g"
INDENT = "  "

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power")
TIMING_TABLES = DELAY_TABLES + CONSTRAINT_TABLES
PULSE_TYPES = ("min_pulse_width", "minimum_period")
CONSTRAINT_TYPES = PULSE_TYPES + (
    "setup_rising", "setup_falling", "hold_rising", "hold_falling", "recovery_rising", "recovery_falling",
    "removal_rising", "removal_falling", "skew_rising", "skew_falling", "non_seq_setup_rising",
    "non_seq_setup_falling", "non_seq_hold_rising", "non_seq_hold_falling", "nochange_high_high",
    "nochange_high_low", "nochange_low_high", "nochange_low_low")

# Template variables by table kind, for index_1 and index_2. Constraint tables keep the
# order of results.Table, where index_1 is the constrained pin's transition. Power templates
# call the input slew input_transition_time, the name Liberty gives it for power tables.
VARIABLES = {
    "delay": ("input_net_transition", "total_output_net_capacitance"),
    "constraint": ("constrained_pin_transition", "related_pin_transition"),
    "pulse": ("related_pin_transition", None),
    "power": ("input_transition_time", "total_output_net_capacitance"),
}
TEMPLATE_GROUPS = {"power": "power_lut_template"}

POWER_PINS = (
    ("VGND", "primary_ground", "related_bias_pin", "VNB"),
    ("VNB", "pwell", "physical_connection", "device_layer"),
    ("VPB", "nwell", "physical_connection", "device_layer"),
    ("VPWR", "primary_power", "related_bias_pin", "VPB"),
)


def number(value, where: str) -> str:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"{where}: value {value!r} is not a finite number")
    text = NUMBER % value
    return "0" if text == "-0" else text


def positive_number(value, where: str) -> str:
    text = number(value, where)
    if not value > 0:
        raise TableError(f"{where}: value {text} is not positive")
    return text


def quoted(text: str) -> str:
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def corner_name(library: Library) -> str:
    """Kit-style corner name (tt_025C_1v80) from the library's process, temperature and supply."""
    temp = round(library.temp)
    degrees = f"n{abs(temp):02d}" if temp < 0 else f"{temp:03d}"
    volts = f"{library.vdd:.2f}".replace(".", "v")
    return f"{library.process}_{degrees}C_{volts}"


class _Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text=""):
        self.lines.append(INDENT * self.depth + text if text else "")

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def open(self, kind, name=""):
        self.line(f"{kind} ({name}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")


# Table shapes and templates

def _table_kind(name: str, arc: Arc) -> str:
    if name in DELAY_TABLES:
        return "delay"
    if name in POWER_TABLES:
        return "power"
    return "pulse" if arc.timing_type in PULSE_TYPES else "constraint"


def _shape(table: Table, where: str) -> tuple[int, int]:
    if not isinstance(table, Table):
        raise TableError(f"{where}: expected a Table, found {type(table).__name__}")
    rows = len(table.index_1)
    columns = len(table.index_2)
    if columns and not rows:
        raise TableError(f"{where}: index_2 is given without index_1")
    for label, index in (("index_1", table.index_1), ("index_2", table.index_2)):
        values = [number(value, f"{where} {label}") for value in index]
        if any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise TableError(f"{where}: {label} ({', '.join(values)}) is not strictly increasing")

    expected_rows = max(rows, 1)
    expected_columns = max(columns, 1)
    if len(table.values) != expected_rows or any(len(row) != expected_columns for row in table.values):
        found = "x".join(str(len(row)) for row in table.values) or "none"
        raise TableError(f"{where}: values must be {expected_rows} rows of {expected_columns}, "
                         f"found rows of {found}")
    for row in table.values:
        for value in row:
            number(value, f"{where} values")
    return rows, columns


def _template_name(kind: str, rows: int, columns: int) -> str:
    if rows == 0:
        return "scalar"
    return f"{kind}_{rows}" if columns == 0 else f"{kind}_{rows}x{columns}"


def _tables(cell: Cell):
    for pin in cell.pins:
        for index, arc in enumerate(pin.arcs, start=1):
            for name in TIMING_TABLES + POWER_TABLES:
                table = getattr(arc, name)
                if table is not None:
                    yield pin, arc, name, table, f"cell {cell.name} pin {pin.name} arc {index} " \
                                                  f"({arc.related_pin} {arc.timing_type}) {name}"


def _templates(library: Library) -> dict:
    templates = {}
    for cell in library.cells:
        for pin in cell.pins:
            for power in pin.power:
                for name, table in (("rise_power", power.rise), ("fall_power", power.fall)):
                    rows, columns = _shape(table, f"cell {cell.name} pin {pin.name} {name} when {power.when}")
                    if columns:
                        raise TableError(f"cell {cell.name} pin {pin.name} {name}: a pin's own energy has one "
                                         f"axis, its transition, and found index_2")
                    if rows:
                        templates.setdefault(_template_name("power", rows, 0), ("power", rows, 0))
        for pin, arc, name, table, where in _tables(cell):
            kind = _table_kind(name, arc)
            rows, columns = _shape(table, where)
            if kind == "pulse" and columns:
                raise TableError(f"{where}: a {arc.timing_type} table has one axis, found index_2")
            if kind == "power" and pin.direction != "output":
                raise TableError(f"{where}: internal power belongs to an output pin, not the {pin.direction} "
                                 f"pin {pin.name}")
            if rows:
                templates.setdefault(_template_name(kind, rows, columns), (kind, rows, columns))
    return dict(sorted(templates.items()))


def _index_text(index, where):
    return quoted(", ".join(number(value, where) for value in index))


# Buses

BIT = re.compile(r"^(?P<bus>[A-Za-z_]\w*)\[(?P<bit>\d+)\]$")


def bus_of(pin: Pin) -> tuple[str, int] | None:
    """(bus, bit) of a pin named as one bit of a bus, ADDR[3]."""
    match = BIT.match(pin.name)
    return (match["bus"], int(match["bit"])) if match else None


def _buses(cell: Cell) -> dict[str, list[Pin]]:
    """Each bus of the cell with its bits, in the order of the cell's pins. A bus's bits must run without a gap
    from 0 and share a direction."""
    buses: dict[str, list[Pin]] = {}
    for pin in cell.pins:
        found = bus_of(pin)
        if found:
            buses.setdefault(found[0], []).append(pin)
    for name, pins in buses.items():
        where = f"cell {cell.name} bus {name}"
        bits = sorted(bus_of(pin)[1] for pin in pins)
        if bits != list(range(len(bits))):
            raise TableError(f"{where}: bits {bits} do not run from 0 without a gap")
        if len({pin.direction for pin in pins}) != 1:
            raise TableError(f"{where}: its bits differ in direction")
        if any(pin.name == name for pin in cell.pins):
            raise TableError(f"{where}: a pin has the bus's own name")
    return buses


def _bus_type(width: int) -> str:
    return f"bus_{width - 1}_0"


def _write_types(out: "_Writer", library: Library):
    widths = sorted({len(pins) for cell in library.cells for pins in _buses(cell).values()})
    for width in widths:
        out.line()
        out.open("type", quoted(_bus_type(width)))
        out.attribute("base_type", "array")
        out.attribute("data_type", "bit")
        out.attribute("bit_width", str(width))
        out.attribute("bit_from", str(width - 1))
        out.attribute("bit_to", "0")
        out.attribute("downto", "true")
        out.close()


# Groups

def _write_header(out: _Writer, library: Library, corner: str):
    where = f"library {library.name}"
    vdd = number(library.vdd, f"{where} vdd")
    temp = number(library.temp, f"{where} temp")

    out.line('technology ("cmos");')
    out.attribute("delay_model", '"table_lookup"')
    out.attribute("bus_naming_style", '"%s[%d]"')
    out.attribute("time_unit", '"1ns"')
    out.attribute("voltage_unit", '"1V"')
    out.attribute("current_unit", '"1mA"')
    out.attribute("leakage_power_unit", '"1nW"')
    out.attribute("pulling_resistance_unit", '"1kohm"')
    out.line('capacitive_load_unit (1, "pf");')
    out.line()

    for edge in ("rise", "fall"):
        out.attribute(f"input_threshold_pct_{edge}", "50")
        out.attribute(f"output_threshold_pct_{edge}", "50")
        out.attribute(f"slew_lower_threshold_pct_{edge}", "20")
        out.attribute(f"slew_upper_threshold_pct_{edge}", "80")
    out.attribute("slew_derate_from_library", "1")
    if library.default_max_transition is not None:
        out.attribute("default_max_transition", positive_number(library.default_max_transition,
                                                                f"{where} default_max_transition"))
    out.line()

    out.attribute("nom_process", "1")
    out.attribute("nom_voltage", vdd)
    out.attribute("nom_temperature", temp)
    out.open("operating_conditions", quoted(corner))
    out.attribute("process", "1")
    out.attribute("voltage", vdd)
    out.attribute("temperature", temp)
    out.attribute("tree_type", '"balanced_tree"')
    out.close()
    out.attribute("default_operating_conditions", quoted(corner))
    out.line()

    for pin, supply in (("VPWR", vdd), ("VGND", "0"), ("VPB", vdd), ("VNB", "0")):
        out.line(f"voltage_map ({quoted(pin)}, {supply});")


def _write_templates(out: _Writer, templates: dict):
    for name, (kind, rows, columns) in templates.items():
        out.line()
        out.open(TEMPLATE_GROUPS.get(kind, "lu_table_template"), quoted(name))
        first, second = VARIABLES[kind]
        out.attribute("variable_1", first)
        if columns:
            out.attribute("variable_2", second)
        out.line(f"index_1 ({quoted(', '.join(str(i + 1) for i in range(rows)))});")
        if columns:
            out.line(f"index_2 ({quoted(', '.join(str(i + 1) for i in range(columns)))});")
        out.close()


def _write_table(out: _Writer, name: str, kind: str, table: Table, where: str):
    rows, columns = len(table.index_1), len(table.index_2)
    out.open(name, quoted(_template_name(kind, rows, columns)))
    if rows:
        out.line(f"index_1 ({_index_text(table.index_1, where)});")
    if columns:
        out.line(f"index_2 ({_index_text(table.index_2, where)});")
    if rows and not columns:
        texts = [quoted(", ".join(number(row[0], where) for row in table.values))]
    else:
        texts = [quoted(", ".join(number(value, where) for value in row)) for row in table.values]
    if len(texts) == 1:
        out.line(f"values ({texts[0]});")
    else:
        out.line(f"values ({texts[0]}, \\")
        for text in texts[1:-1]:
            out.line(f"{INDENT * 4}{text}, \\")
        out.line(f"{INDENT * 4}{texts[-1]});")
    out.close()


def _present(arc: Arc, names) -> list[str]:
    return [name for name in names if getattr(arc, name) is not None]


def _write_arc(out: _Writer, arc: Arc, where: str):
    names = _present(arc, TIMING_TABLES)
    if not names:
        return
    out.open("timing")
    out.attribute("related_pin", quoted(arc.related_pin))
    out.attribute("timing_type", arc.timing_type)
    if arc.timing_type not in CONSTRAINT_TYPES:
        out.attribute("timing_sense", arc.timing_sense)
    if arc.when:
        out.attribute("when", quoted(arc.when))
    for name in names:
        _write_table(out, name, _table_kind(name, arc), getattr(arc, name), f"{where} {name}")
    out.close()


def _write_internal_power(out: _Writer, arc: Arc, where: str):
    names = _present(arc, POWER_TABLES)
    if not names:
        return
    out.open("internal_power")
    out.attribute("related_pin", quoted(arc.related_pin))
    out.attribute("related_pg_pin", '"VPWR"')
    if arc.when:
        out.attribute("when", quoted(arc.when))
    for name in names:
        _write_table(out, name, "power", getattr(arc, name), f"{where} {name}")
    out.close()


def _write_pin_power(out: _Writer, power: PinPower, where: str):
    out.open("internal_power")
    out.attribute("related_pg_pin", '"VPWR"')
    if power.when:
        out.attribute("when", quoted(power.when))
    for name, table in (("rise_power", power.rise), ("fall_power", power.fall)):
        _write_table(out, name, "power", table, f"{where} {name}")
    out.close()


def _write_pin(out: _Writer, cell: Cell, pin: Pin):
    where = f"cell {cell.name} pin {pin.name}"
    if pin.direction not in ("input", "output"):
        raise TableError(f"{where}: direction {pin.direction!r} is neither input nor output")
    if pin.direction == "input" and pin.capacitance is None:
        raise TableError(f"{where}: input pin has no capacitance")

    out.line()
    out.open("pin", quoted(pin.name))
    out.attribute("direction", pin.direction)
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        value = getattr(pin, name)
        if value is not None:
            out.attribute(name, number(value, f"{where} {name}"))
    if pin.clock:
        out.attribute("clock", "true")
    if pin.function:
        out.attribute("function", quoted(pin.function))
    if pin.max_capacitance is not None:
        out.attribute("max_capacitance", positive_number(pin.max_capacitance, f"{where} max_capacitance"))
    out.attribute("related_power_pin", '"VPWR"')
    out.attribute("related_ground_pin", '"VGND"')
    arcs = [(arc, f"{where} arc {index} ({arc.related_pin} {arc.timing_type})")
            for index, arc in enumerate(pin.arcs, start=1)]
    for arc, arc_where in arcs:
        if not _present(arc, TIMING_TABLES + POWER_TABLES):
            raise TableError(f"{arc_where}: the arc holds no table")
    if pin.power and pin.direction != "input":
        raise TableError(f"{where}: a pin's own internal power belongs to an input pin")
    for power in pin.power:
        _write_pin_power(out, power, where)
    for arc, arc_where in arcs:
        _write_internal_power(out, arc, arc_where)
    for arc, arc_where in arcs:
        _write_arc(out, arc, arc_where)
    out.close()


def _write_cell(out: _Writer, cell: Cell):
    where = f"cell {cell.name}"
    out.line()
    out.open("cell", quoted(cell.name))
    out.attribute("area", number(cell.area, f"{where} area"))
    if cell.leakage:
        out.attribute("cell_leakage_power", number(cell.cell_leakage_power, f"{where} cell_leakage_power"))
    for item in cell.leakage:
        out.open("leakage_power")
        if item.when:
            out.attribute("when", quoted(item.when))
        out.attribute("value", number(item.value, f"{where} leakage {item.when}"))
        out.close()

    if cell.ff:
        state = dict(cell.ff)
        try:
            names = f"{quoted(state.pop('iq'))}, {quoted(state.pop('iqn'))}"
        except KeyError as missing:
            raise TableError(f"{where}: ff group has no {missing.args[0]}") from None
        out.open("ff", names)
        for key, value in state.items():
            out.attribute(key, quoted(value))
        out.close()

    for name, kind, key, value in POWER_PINS:
        out.open("pg_pin", quoted(name))
        out.attribute("pg_type", kind)
        out.attribute(key, quoted(value) if key == "related_bias_pin" else value)
        out.attribute("voltage_name", quoted(name))
        out.close()

    if cell.memory:
        out.open("memory")
        for key in ("type", "address_width", "word_width"):
            if key not in cell.memory:
                raise TableError(f"{where}: memory group has no {key}")
            out.attribute(key, cell.memory[key])
        out.close()

    names = [pin.name for pin in cell.pins]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise TableError(f"{where}: pin {repeated[0]} appears twice")
    buses = _buses(cell)
    for pin in cell.pins:
        found = bus_of(pin)
        if found is None:
            _write_pin(out, cell, pin)
        elif buses[found[0]][0] is pin:
            _write_bus(out, cell, found[0], buses[found[0]])
    out.close()


def _write_bus(out: _Writer, cell: Cell, name: str, pins: list[Pin]):
    out.line()
    out.open("bus", quoted(name))
    out.attribute("bus_type", quoted(_bus_type(len(pins))))
    out.attribute("direction", pins[0].direction)
    for pin in sorted(pins, key=lambda pin: -bus_of(pin)[1]):
        _write_pin(out, cell, pin)
    out.close()


def format_library(library: Library, corner: str | None = None) -> str:
    if not library.cells and not library.left_out:
        raise TableError(f"library {library.name} holds no cell")
    if library.cells and library.left_out:
        raise TableError(f"library {library.name} holds cells, yet gives a reason for holding none")
    corner = corner or corner_name(library)
    templates = _templates(library)

    out = _Writer()
    out.line(f"/* Generated by {library.generator or 'kitrap'}. Do not edit, rebuild it instead. */")
    if library.left_out:
        out.line(f"/* It holds no cell: {library.left_out.replace('*/', '* /')} */")
    out.open("library", quoted(library.name))
    _write_header(out, library, corner)
    _write_types(out, library)
    _write_templates(out, templates)
    for cell in library.cells:
        _write_cell(out, cell)
    out.close()
    return "\n".join(out.lines) + "\n"


def write_library(library: Library, path, corner: str | None = None) -> Path:
    """Write through a temporary file in the same folder, so a failure leaves the old file.

    The corner defaults to the file's stem (build/lib/CONFIG/CORNER.lib).
    """
    path = Path(path)
    text = format_library(library, corner or path.stem)
    return write_atomic(path, text)
