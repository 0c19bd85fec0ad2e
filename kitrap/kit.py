"""Reading the PDK's combined ngspice models: sections, parameters and model cards."""

import functools
import math
import os
import re
import threading
from dataclasses import dataclass, field
from pathlib import Path

from kitrap.errors import KitError
from kitrap.spice.values import EXPRESSION, LITERAL, Context, number

EPSILON_0 = 8.8541878128e-12     # F/m
PREFIX = "sky130_fd_pr__"
BIN_TOLERANCE = 1e-12            # m, as a lower bin edge is compared


def models_path(pdk_root=None, kit="sky130A") -> Path:
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set and no PDK root was given")
    root = Path(pdk_root)
    if not root.is_dir():
        raise KitError(f"PDK root {root} not found")
    if not (root / kit).is_dir():
        raise KitError(f"kit {kit} not found under {root}")
    path = root / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"combined model library {path} not found")
    return path


def spinit_path(pdk_root=None, kit="sky130A") -> Path:
    """The kit's ngspice start-up file, which sets the compatibility mode its models are written for."""
    path = models_path(pdk_root, kit).parents[1] / "ngspice" / "spinit"
    if not path.is_file():
        raise KitError(f"ngspice start-up file {path} not found")
    return path


# Netlist text

@dataclass
class Card:
    text: str            # logical line, continuations merged, comments removed
    source: Path
    line: int


@dataclass
class Model:
    name: str
    kind: str            # nmos or pmos
    params: dict         # name -> expression text
    source: Path
    line: int


@dataclass
class Subcircuit:
    name: str
    params: dict         # name -> expression text
    models: list = field(default_factory=list)
    source: Path = None
    line: int = 0


@dataclass
class ModelFile:
    params: dict         # top-level .param name -> (expression, source, line)
    includes: list       # (path, line) in order
    libraries: list      # (path, section, line) in order
    subcircuits: dict    # lower-case name -> Subcircuit


def _logical_lines(path: Path) -> list[Card]:
    try:
        raw = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise KitError(f"cannot read model file {path}: {error.strerror}") from None

    cards = []
    for number, line in enumerate(raw, start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = stripped.split(";", 1)[0].split(" $ ", 1)[0].rstrip()
        if stripped.startswith("+"):
            if cards:
                cards[-1].text += " " + stripped[1:].strip()
            continue
        cards.append(Card(stripped, path, number))
    return cards


_ASSIGNMENT = re.compile(r"(?<![=!<>])\b([A-Za-z_][\w.]*)\s*=(?!=)")


def assignments(text: str) -> dict:
    """Split 'a = 1 b = {x*2}' into {'a': '1', 'b': '{x*2}'} with lower-case names."""
    matches = list(_ASSIGNMENT.finditer(text))
    result = {}
    for index, match in enumerate(matches):
        end = matches[index + 1].start() if index + 1 < len(matches) else len(text)
        result[match.group(1).lower()] = text[match.end():end].strip()
    return result


def _strip_quotes(word: str) -> str:
    return word.strip().strip("'\"")


@functools.lru_cache(maxsize=None)
def _read_file(path: Path) -> ModelFile:
    parsed = ModelFile({}, [], [], {})
    current = None
    for card in _logical_lines(path):
        words = card.text.split()
        keyword = words[0].lower()

        if keyword == ".subckt":
            if len(words) < 2:
                raise KitError(f"{path}:{card.line}: .subckt without a name")
            params = assignments(card.text)
            current = Subcircuit(words[1].lower(), params, [], path, card.line)
            parsed.subcircuits.setdefault(current.name, current)
        elif keyword == ".ends":
            current = None
        elif keyword == ".param":
            params = assignments(card.text[len(words[0]):])
            if current is not None:
                current.params.update(params)
            else:
                for name, expression in params.items():
                    parsed.params[name] = (expression, path, card.line)
        elif keyword == ".model":
            if current is not None and len(words) >= 3:
                body = card.text.split(None, 3)[3] if len(words) > 3 else ""
                current.models.append(Model(words[1].lower(), words[2].lower(), assignments(body),
                                            path, card.line))
        elif keyword in (".include", ".inc") and current is None:
            if len(words) < 2:
                raise KitError(f"{path}:{card.line}: .include without a file")
            parsed.includes.append((path.parent / _strip_quotes(words[1]), card.line))
        elif keyword == ".lib" and current is None and len(words) >= 3:
            parsed.libraries.append((path.parent / _strip_quotes(words[1]), words[2].lower(), card.line))
    return parsed


@functools.lru_cache(maxsize=None)
def _section_lines(path: Path) -> dict:
    """Section name -> its logical lines, for a file of .lib ... .endl sections."""
    sections = {}
    current = None
    for card in _logical_lines(path):
        words = card.text.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            current = words[1].lower()
            sections[current] = []
        elif keyword == ".endl":
            current = None
        elif current is not None:
            sections[current].append(card)
    return sections


def sections(path) -> list[str]:
    return list(_section_lines(Path(path)))


def check_process(process: str, path=None) -> str:
    path = Path(path) if path is not None else models_path()
    names = sections(path)
    if not isinstance(process, str) or process.lower() not in names:
        raise KitError(f"process {process!r} is not a section of {path} (sections: {' '.join(names)})")
    return process.lower()


# Reference library of the FET models

# Includes of a process section, by their paths in the combined folder
KEPT = [re.compile(pattern) for pattern in (
    r"continuous/parameters_fet_\w+\.spice", r"continuous/parameters_res_\w+\.spice",
    r"continuous/parameters_cap_\w+\.spice", r"continuous/models_global\.spice", r"continuous/models_fet\.spice")]
CORNER_FILE = re.compile(r"corners/\w+\.spice")
DROPPED = re.compile(r"continuous/models_(?:bjt|diodes|resistors|capacitors)\.spice"
                     r"|corners/\w+/specialized_cells\.spice|rescap/[\w.]+\.spice")
SPECIAL_NFET = PREFIX + "special_nfet_01v8__"


def _included(card: Card) -> str:
    words = card.text.split()
    if len(words) != 2:
        raise KitError(f"{card.source}:{card.line}: expected one file on {card.text!r}")
    return os.path.normpath(_strip_quotes(words[1])).replace(os.sep, "/")


def _existing(folder: Path, name: str, card: Card) -> Path:
    path = Path(os.path.abspath(folder / name))
    if not path.is_file():
        raise KitError(f"{card.source}:{card.line}: included file {path} not found")
    return path


def _special_nfet_files(corner_file: Path, card: Card) -> list[Path]:
    """The special_nfet_01v8 model and its mismatch parameters, as the corner file includes them."""
    if not corner_file.is_file():
        raise KitError(f"{card.source}:{card.line}: included file {corner_file} not found")
    found = []
    for line in _logical_lines(corner_file):
        if line.text.split()[0].lower() in (".include", ".inc"):
            name = _included(line)
            if Path(name).name.startswith(SPECIAL_NFET):
                found.append(_existing(corner_file.parent, name, line))
    names = [path.name for path in found]
    if (len(found) != 2 or not names[0].endswith(".pm3.spice")
            or names[1] != f"{SPECIAL_NFET}mismatch.corner.spice"):
        raise KitError(f"{corner_file}: expected the special_nfet_01v8 model and then its mismatch corner "
                       f"file among the includes, found {names or 'neither'}")
    return found


def fet_library_text(process: str, pdk_root=None, kit="sky130A") -> str:
    """The kit's section of one process cut down to its FET models, every file by absolute path."""
    path = models_path(pdk_root, kit)
    process = check_process(process, path)
    where = f"{path} section {process}"

    params, files, counts, corners = [], [], [0] * len(KEPT), []
    for card in _section_lines(path)[process]:
        keyword = card.text.split()[0].lower()
        if keyword == ".param":
            params.append(card.text)
            continue
        if keyword not in (".include", ".inc"):
            raise KitError(f"{path}:{card.line}: unexpected {card.text.split()[0]} in section {process}")
        name = _included(card)
        kind = next((index for index, pattern in enumerate(KEPT) if pattern.fullmatch(name)), None)
        if kind is not None:
            files.append(_existing(path.parent, name, card))
            counts[kind] += 1
        elif CORNER_FILE.fullmatch(name):
            corners.append((Path(os.path.abspath(path.parent / name)), card))
        elif not DROPPED.fullmatch(name):
            raise KitError(f"{path}:{card.line}: unexpected include {name} in section {process}")

    if not params:
        raise KitError(f"{where} sets no .param")
    for pattern, count in zip(KEPT, counts):
        if count != 1:
            raise KitError(f"{where} includes {count} files matching {pattern.pattern}, expected one")
    if len(corners) != 1:
        raise KitError(f"{where} includes {len(corners)} files corners/*.spice, expected one")
    special = _special_nfet_files(*corners[0])

    # The special_nfet_01v8 cards read MC_MM_SWITCH from the section and their slopes from the
    # mismatch file, and take their scale from models_global.spice, so the order is the kit's.
    lines = [f"* FET models of {kit} process {process}, cut from {path}", f".lib {process}"]
    lines += params
    lines += [f'.include "{file}"' for file in files + special]
    lines.append(f".endl {process}")
    return "\n".join(lines) + "\n"


def write_fet_library(process: str, folder, pdk_root=None, kit="sky130A") -> Path:
    """Write the cut-down library into folder, a build folder, and return its path.

    ngspice takes about 6 s to load the kit's whole section, nearly all of it in the legacy discrete
    models that none of our cells uses, and 0.2 s to load this one. A file that already holds the
    same text is left alone.
    """
    text = fet_library_text(process, pdk_root, kit)
    folder = Path(folder).resolve()
    path = folder / f"{kit}_{process.lower()}.lib.spice"
    try:
        if path.is_file() and path.read_text() == text:
            return path
        folder.mkdir(parents=True, exist_ok=True)
        # other workers may be reading the file, so it is swapped in whole
        temporary = folder / f".{path.name}.{os.getpid()}.{threading.get_ident()}.tmp"
        temporary.write_text(text)
        os.replace(temporary, path)
    except OSError as error:
        raise KitError(f"cannot write model library {path}: {error.strerror}") from None
    return path


# Section contents

@dataclass
class Section:
    params: dict         # name -> (expression, source, line)
    subcircuits: dict    # name -> Subcircuit, first definition wins


def _include_file(section: Section, path: Path, origin: str, seen: set):
    if path in seen:
        return
    seen.add(path)
    if not path.is_file():
        raise KitError(f"{origin}: included file {path} not found")
    parsed = _read_file(path)
    for name, value in parsed.params.items():
        section.params[name] = value
    for name, subcircuit in parsed.subcircuits.items():
        section.subcircuits.setdefault(name, subcircuit)
    for child, line in parsed.includes:
        _include_file(section, child, f"{path}:{line}", seen)
    for child, name, line in parsed.libraries:
        _include_section(section, child, name, f"{path}:{line}", seen)


def _include_section(section: Section, path: Path, name: str, origin: str, seen: set):
    if not path.is_file():
        raise KitError(f"{origin}: library {path} not found")
    cards = _section_lines(path).get(name)
    if cards is None:
        raise KitError(f"{origin}: process {name!r} is not a section of {path}")
    for card in cards:
        words = card.text.split()
        keyword = words[0].lower()
        if keyword == ".param":
            for param, expression in assignments(card.text[len(words[0]):]).items():
                section.params[param] = (expression, card.source, card.line)
        elif keyword in (".include", ".inc") and len(words) >= 2:
            _include_file(section, path.parent / _strip_quotes(words[1]), f"{path}:{card.line}", seen)
        elif keyword == ".lib" and len(words) >= 3:
            _include_section(section, path.parent / _strip_quotes(words[1]), words[2].lower(),
                             f"{path}:{card.line}", seen)


@functools.lru_cache(maxsize=None)
def _section(path: Path, process: str) -> Section:
    check_process(process, path)
    section = Section({}, {})
    _include_section(section, path, process, str(path), set())
    return section


# Expressions

class _Statistical:
    """A draw of agauss, gauss, aunif or unif. It only vanishes when multiplied by zero."""


STATISTICAL = _Statistical()
_RANDOM = {"agauss", "gauss", "aunif", "unif", "limit"}

_FUNCTIONS = {
    "sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log, "log10": math.log10,
    "abs": abs, "min": min, "max": max, "pow": math.pow, "pwr": math.pow,
    "sin": math.sin, "cos": math.cos, "tan": math.tan, "atan": math.atan,
    "int": lambda value: float(math.trunc(value)), "floor": math.floor, "ceil": math.ceil,
}

_TOKEN = re.compile(r"""
    \s*(?:
      (?P<number>(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?[A-Za-z]*)
    | (?P<name>[A-Za-z_][\w.]*)
    | (?P<operator>\*\*|[-+*/^(),])
    )""", re.VERBOSE)


def _tokens(text: str, context: Context):
    text = text.replace("{", "(").replace("}", ")").replace("'", " ").replace('"', " ")
    position = 0
    tokens = []
    while position < len(text):
        if text[position:].strip() == "":
            break
        match = _TOKEN.match(text, position)
        if not match or match.end() == position:
            raise ValueError(f"cannot read {text[position:].strip()!r}")
        if match.group("number") is not None:
            tokens.append(("number", number(match.group("number"), context)))
        elif match.group("name") is not None:
            tokens.append(("name", match.group("name").lower()))
        else:
            tokens.append(("operator", match.group("operator")))
        position = match.end()
    return tokens


def _multiply(left, right):
    if left == 0.0 or right == 0.0:
        return 0.0
    if left is STATISTICAL or right is STATISTICAL:
        return STATISTICAL
    return left * right


def _combine(operator, left, right):
    if operator == "*":
        return _multiply(left, right)
    if operator == "/" and left == 0.0 and right is not STATISTICAL and right != 0.0:
        return 0.0
    if left is STATISTICAL or right is STATISTICAL:
        return STATISTICAL
    if operator == "+":
        return left + right
    if operator == "-":
        return left - right
    if operator == "/":
        return left / right
    return left ** right


class _Parser:
    def __init__(self, text, lookup, context):
        self.tokens = _tokens(text, context)
        self.position = 0
        self.lookup = lookup

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self, value=None):
        token = self.peek()
        if token[0] is None or (value is not None and token[1] != value):
            raise ValueError(f"expected {value or 'a term'}")
        self.position += 1
        return token

    def parse(self):
        value = self.sum()
        if self.position != len(self.tokens):
            raise ValueError(f"unexpected {self.peek()[1]!r}")
        return value

    def sum(self):
        value = self.product()
        while self.peek()[1] in ("+", "-"):
            operator = self.take()[1]
            value = _combine(operator, value, self.product())
        return value

    def product(self):
        value = self.unary()
        while self.peek()[1] in ("*", "/"):
            operator = self.take()[1]
            value = _combine(operator, value, self.unary())
        return value

    def unary(self):
        if self.peek()[1] in ("+", "-"):
            operator = self.take()[1]
            value = self.unary()
            if value is STATISTICAL:
                return value
            return -value if operator == "-" else value
        return self.power()

    def power(self):
        base = self.atom()
        if self.peek()[1] in ("**", "^"):
            self.take()
            return _combine("**", base, self.unary())
        return base

    def atom(self):
        kind, value = self.take()
        if kind == "number":
            return value
        if value == "(":
            inner = self.sum()
            self.take(")")
            return inner
        if kind == "name":
            if self.peek()[1] == "(":
                return self.call(value)
            return self.lookup(value)
        raise ValueError(f"unexpected {value!r}")

    def call(self, name):
        self.take("(")
        arguments = []
        if self.peek()[1] != ")":
            arguments.append(self.sum())
            while self.peek()[1] == ",":
                self.take()
                arguments.append(self.sum())
        self.take(")")
        if name in _RANDOM:
            return STATISTICAL
        if name not in _FUNCTIONS:
            raise ValueError(f"unknown function {name}()")
        if any(argument is STATISTICAL for argument in arguments):
            return STATISTICAL
        return float(_FUNCTIONS[name](*arguments))


def evaluate(text: str, lookup, context: Context) -> float:
    """Plain arithmetic on numbers, names (through lookup) and a few functions. The context is that of
    bare text; a value that opens with a brace or a quote is a numparam expression."""
    if text.strip()[:1] in ("{", "'", '"'):
        context = EXPRESSION
    return _Parser(text, lookup, context).parse()


class _Scope:
    def __init__(self, section: Section, local: dict, where: str):
        self.section = section
        self.local = local
        self.where = where
        self.values = {}
        self.active = []

    def value(self, name: str):
        if name in self.values:
            return self.values[name]
        if name in self.active:
            chain = " -> ".join(self.active[self.active.index(name):] + [name])
            raise KitError(f"{self.where}: parameter {name} depends on itself ({chain})")
        if name in self.local:
            expression, origin = self.local[name], self.where
        elif name in self.section.params:
            expression, source, line = self.section.params[name]
            origin = f"{source}:{line}"
        else:
            raise KitError(f"{self.where}: parameter {name} is not defined")

        self.active.append(name)
        try:
            result = evaluate(expression, self.value, EXPRESSION)
        except (ValueError, ZeroDivisionError, OverflowError, TypeError) as error:
            raise KitError(f"{origin}: cannot evaluate parameter {name} = {expression!r} ({error})") from None
        finally:
            self.active.pop()
        self.values[name] = result
        return result


# Model cards

def device_name(device: str) -> str:
    name = device.strip().lower()
    return name if name.startswith(PREFIX) else PREFIX + name


def _pick_model(subcircuit: Subcircuit, scope: _Scope, w, l) -> Model:
    if not subcircuit.models:
        raise KitError(f"{subcircuit.source}:{subcircuit.line}: {subcircuit.name} holds no .model card")
    if w is None and l is None:
        return subcircuit.models[0]

    def bound(model, name, default):
        expression = model.params.get(name)
        if expression is None:
            return default
        try:
            return evaluate(expression, scope.value, LITERAL)
        except (ValueError, ZeroDivisionError, OverflowError, TypeError) as error:
            raise KitError(f"{model.source}:{model.line} ({model.name}): cannot evaluate {name} = "
                           f"{expression!r} ({error})") from None

    width = None if w is None else w * 1e-6
    length = None if l is None else l * 1e-6
    for model in subcircuit.models:
        if length is not None and not (bound(model, "lmin", 0.0) - BIN_TOLERANCE <= length
                                       < bound(model, "lmax", math.inf) - BIN_TOLERANCE):
            continue
        if width is not None and not (bound(model, "wmin", 0.0) - BIN_TOLERANCE <= width
                                      < bound(model, "wmax", math.inf) - BIN_TOLERANCE):
            continue
        return model
    raise KitError(f"{subcircuit.name}: no model bin covers w={w} um l={l} um")


@functools.lru_cache(maxsize=None)
def _model_card(path: Path, process: str, device: str, w, l) -> tuple:
    section = _section(path, process)
    name = device_name(device)
    subcircuit = section.subcircuits.get(name)
    if subcircuit is None:
        raise KitError(f"device {device} (subcircuit {name}) not found in process {process} of {path}")

    # Card expressions may use the subcircuit's own parameters (rsh from nf and w), so the
    # instance size is applied over the subcircuit defaults.
    local = dict(subcircuit.params)
    if w is not None:
        local["w"] = repr(float(w))
    if l is not None:
        local["l"] = repr(float(l))
    scope = _Scope(section, local, f"{subcircuit.source}:{subcircuit.line} ({name})")
    model = _pick_model(subcircuit, scope, w, l)

    card = {}
    for parameter, expression in model.params.items():
        where = f"{model.source}:{model.line} ({model.name}, process {process})"
        try:
            value = evaluate(expression, scope.value, LITERAL)
        except (ValueError, ZeroDivisionError, OverflowError, TypeError) as error:
            raise KitError(f"{where}: cannot evaluate {parameter} = {expression!r} ({error})") from None
        if value is STATISTICAL:
            raise KitError(f"{where}: {parameter} = {expression!r} depends on a statistical draw")
        card[parameter] = float(value)
    card["polarity"] = 1.0 if model.kind == "nmos" else -1.0 if model.kind == "pmos" else 0.0
    return tuple(card.items())


def model_card(device: str, process: str, w=None, l=None, pdk_root=None, kit="sky130A") -> dict:
    """Model parameters as lower-case name -> float, for the bin of w and l (um) or the first card.

    The entry 'polarity' is +1 for nmos and -1 for pmos.
    """
    path = models_path(pdk_root, kit)
    return dict(_model_card(path, process.lower(), device, w, l))


def toxe_nm(device: str, process: str, pdk_root=None, kit="sky130A") -> float:
    card = model_card(device, process, pdk_root=pdk_root, kit=kit)
    if "toxe" not in card:
        raise KitError(f"device {device} at process {process} has no toxe in its model card")
    return card["toxe"] * 1e9


def cox(device: str, process: str, pdk_root=None, kit="sky130A") -> float:
    """Gate oxide capacitance in F/um^2."""
    card = model_card(device, process, pdk_root=pdk_root, kit=kit)
    for name in ("toxe", "epsrox"):
        if name not in card:
            raise KitError(f"device {device} at process {process} has no {name} in its model card")
    if card["toxe"] <= 0 or card["epsrox"] <= 0:
        raise KitError(f"device {device} at process {process} has toxe {card['toxe']} and "
                       f"epsrox {card['epsrox']}, both must be positive")
    return card["epsrox"] * EPSILON_0 / card["toxe"] * 1e-12
