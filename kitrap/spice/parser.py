"""Reader for the SPICE subset that our decks, cells and flat netlists use."""

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import NetlistError
from .values import EXPRESSION, LITERAL, Context, Expression, ExpressionError


@dataclass(frozen=True)
class Where:
    source: str
    line: int
    text: str

    def error(self, message: str) -> NetlistError:
        return NetlistError(f"{self.source}, line {self.line}: {message}: {self.text}")


@dataclass
class Element:
    kind: str                            # r, c, v, i or x
    name: str
    nodes: list[str]
    where: Where
    value: Expression | None = None      # r and c
    wave: tuple | None = None            # v and i: (shape, [Expression, ...])
    target: str | None = None            # x
    params: dict[str, Expression] = field(default_factory=dict)


@dataclass
class Body:
    elements: list[Element] = field(default_factory=list)
    params: list[tuple[str, Expression, Where]] = field(default_factory=list)


@dataclass
class Subckt:
    name: str
    ports: list[str]
    defaults: dict[str, Expression]
    body: Body
    where: Where


@dataclass
class Deck:
    title: str
    source: str
    top: Body = field(default_factory=Body)
    subckts: dict[str, Subckt] = field(default_factory=dict)
    tran: tuple[list[Expression], Where] | None = None
    ic: list[tuple[str, Expression, Where]] = field(default_factory=list)
    options: dict[str, str | bool] = field(default_factory=dict)
    temp: tuple[Expression, Where] | None = None
    lib: tuple[str, str] | None = None
    measures: list = field(default_factory=list)
    includes: list[Path] = field(default_factory=list)


ELEMENTS = "rcvix"
UNSUPPORTED_NOTE = "not in the supported SPICE subset"
COMMENT_DOLLAR = re.compile(r"(^|\s)\$(\s|$)")
EQUALS = re.compile(r"\s*=\s*")
PARAM_START = re.compile(r"([a-z_]\w*)\s*=(?!=)")
PLAIN_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?")
QUOTED_PATH = re.compile(r"""^\.(?:include|inc|lib)\s+(?:"([^"]*)"|'([^']*)'|(\S+))\s*(.*)$""", re.IGNORECASE)


def parse_file(path, title: bool = True) -> Deck:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read deck: {error.strerror}") from None
    return parse(text, str(path), title=title)


def parse(text: str, source: str, title: bool = True) -> Deck:
    lines = text.splitlines()
    deck = Deck(title=lines[0].strip() if (title and lines) else "", source=source)
    reader = _Reader(deck)
    reader.read(text, source, title, stack=(_identity(source),))
    if reader.subckt is not None:
        raise reader.subckt.where.error(f"subcircuit {reader.subckt.name} has no .ends")
    return deck


def instance_names(deck: Deck, subckt: str) -> set[str]:
    """Names of the devices and instances placed directly inside a subcircuit."""
    name = subckt.lower()
    if name not in deck.subckts:
        raise NetlistError(f"{deck.source}: no subcircuit named {name}")
    return {element.name for element in deck.subckts[name].body.elements}


def _identity(source: str):
    try:
        return Path(source).resolve()
    except (OSError, RuntimeError):
        return source


def logical_lines(text: str, source: str, title: bool):
    """Yield (first line number, joined text) with comments and continuations handled."""
    current, start = None, 0
    for number, raw in enumerate(text.splitlines(), start=1):
        if title and number == 1:
            continue
        line = raw.split(";", 1)[0]
        match = COMMENT_DOLLAR.search(line)
        if match:
            line = line[:match.start()]
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if current is None:
                raise NetlistError(f"{source}, line {number}: continuation without a line to continue: "
                                   f"{raw.strip()}")
            current += " " + stripped[1:].strip()
            continue
        if current is not None:
            yield start, current
        current, start = stripped, number
    if current is not None:
        yield start, current


def split_tokens(text: str, where: Where) -> list[str]:
    """Split on blanks and commas, keeping {...}, '...' and (...) groups whole."""
    text = EQUALS.sub("=", text)
    tokens, current, depth, closing = [], "", [], {"{": "}", "(": ")", "'": "'"}
    for character in text:
        if depth:
            current += character
            if character == depth[-1]:
                depth.pop()
            elif character in "{(" or (character == "'" and depth[-1] != "'"):
                depth.append(closing[character])
            continue
        if character.isspace() or character == ",":
            if current:
                tokens.append(current)
                current = ""
            continue
        if character in closing:
            depth.append(closing[character])
        elif character in "})":
            raise where.error(f"unbalanced '{character}'")
        current += character
    if depth:
        raise where.error(f"missing '{depth[-1]}'")
    if current:
        tokens.append(current)
    return tokens


def split_parameter(token: str):
    """'w=0.5' -> ('w', '0.5'); a token without a top-level '=' -> (None, token)."""
    depth = 0
    for position, character in enumerate(token):
        if character in "{(":
            depth += 1
        elif character in "})":
            depth -= 1
        elif character == "=" and depth == 0:
            return token[:position], token[position + 1:]
    return None, token


def expression(text: str, where: Where, what: str, context: Context) -> Expression:
    if not text:
        raise where.error(f"{what} has no value")
    try:
        return Expression(text, context)
    except ExpressionError as error:
        raise where.error(f"{what}: {error}") from None


class _Reader:
    def __init__(self, deck: Deck):
        self.deck = deck
        self.subckt: Subckt | None = None
        self.ended = False

    @property
    def body(self) -> Body:
        return self.subckt.body if self.subckt is not None else self.deck.top

    def read(self, text, source, title, stack):
        in_control = False
        for number, original in logical_lines(text, source, title):
            where = Where(source, number, original)
            line = original.lower()
            word = line.split()[0]
            if in_control:
                in_control = word != ".endc"
                continue
            if word == ".control":
                in_control = True
            elif word == ".end":
                return
            elif word.startswith("."):
                self.directive(word, line, original, where, stack)
            elif word[0] in ELEMENTS:
                self.body.elements.append(self.element(line, where))
            else:
                raise where.error(f"element type '{word[0]}' is {UNSUPPORTED_NOTE}")
        if in_control:
            raise NetlistError(f"{source}: .control block has no .endc")

    # directives
    def directive(self, word, line, original, where, stack):
        handlers = {
            ".subckt": self.subckt_start, ".ends": self.subckt_end, ".param": self.param,
            ".ic": self.ic, ".tran": self.tran, ".option": self.option, ".options": self.option,
            ".temp": self.temp, ".meas": self.measure, ".measure": self.measure,
        }
        if word in (".include", ".inc"):
            self.include(original, where, stack)
        elif word == ".lib":
            self.lib(original, where)
        elif word in handlers:
            handlers[word](line, where)
        else:
            raise where.error(f"directive {word} is {UNSUPPORTED_NOTE}")

    def top_only(self, where, what):
        if self.subckt is not None:
            raise where.error(f"{what} inside subcircuit {self.subckt.name} is {UNSUPPORTED_NOTE}")

    def subckt_start(self, line, where):
        if self.subckt is not None:
            raise where.error(f"nested .subckt inside {self.subckt.name} is {UNSUPPORTED_NOTE}")
        tokens = split_tokens(line, where)[1:]
        if not tokens:
            raise where.error(".subckt without a name")
        name = tokens[0]
        ports, defaults = nodes_and_parameters([token for token in tokens[1:] if token != "params:"], where,
                                               "port {token} after the parameters", "parameter {key}")
        if name in self.deck.subckts:
            raise where.error(f"subcircuit {name} is defined twice")
        if len(set(ports)) != len(ports):
            raise where.error(f"subcircuit {name} repeats a port")
        self.subckt = Subckt(name, ports, defaults, Body(), where)

    def subckt_end(self, line, where):
        if self.subckt is None:
            raise where.error(".ends without .subckt")
        tokens = line.split()
        if len(tokens) > 1 and tokens[1] != self.subckt.name:
            raise where.error(f".ends {tokens[1]} closes subcircuit {self.subckt.name}")
        self.deck.subckts[self.subckt.name] = self.subckt
        self.subckt = None

    def param(self, line, where):
        rest = line.split(None, 1)[1] if len(line.split(None, 1)) > 1 else ""
        starts = list(PARAM_START.finditer(rest))
        if not starts or rest[:starts[0].start()].strip():
            raise where.error(".param needs name=value")
        defined = {name for name, _, _ in self.body.params}
        for index, match in enumerate(starts):
            end = starts[index + 1].start() if index + 1 < len(starts) else len(rest)
            name = match.group(1)
            if name in defined:
                raise where.error(f"parameter {name} is defined twice")
            defined.add(name)
            text = rest[match.end():end].strip()
            self.body.params.append((name, expression(text, where, f"parameter {name}", EXPRESSION), where))

    def ic(self, line, where):
        self.top_only(where, ".ic")
        tokens = split_tokens(line, where)[1:]
        if not tokens:
            raise where.error(".ic without values")
        for token in tokens:
            key, value = split_parameter(token)
            match = re.fullmatch(r"v\(([^(),\s]+)\)", key or "")
            if not match:
                raise where.error(f"cannot read {token!r} as v(node)=value")
            node = "0" if match.group(1) == "gnd" else match.group(1)
            self.deck.ic.append((node, expression(value, where, f"initial value of {node}", LITERAL), where))

    def tran(self, line, where):
        self.top_only(where, ".tran")
        if self.deck.tran is not None:
            raise where.error("second .tran line")
        tokens = split_tokens(line, where)[1:]
        if not 2 <= len(tokens) <= 4:
            raise where.error(".tran takes tstep tstop [tstart [tmax]]")
        names = ["tstep", "tstop", "tstart", "tmax"]
        values = [expression(token, where, names[k], LITERAL) for k, token in enumerate(tokens)]
        self.deck.tran = (values, where)

    def option(self, line, where):
        for token in split_tokens(line, where)[1:]:
            key, value = split_parameter(token)
            if key is None:
                self.deck.options[token] = True
            else:
                self.deck.options[key] = value

    def temp(self, line, where):
        self.top_only(where, ".temp")
        tokens = split_tokens(line, where)[1:]
        if len(tokens) != 1:
            raise where.error(".temp takes one value")
        # ngspice warns and stays at 27 C on a bare value with a suffix or any arithmetic
        if tokens[0][0] not in "{'" and not PLAIN_NUMBER.fullmatch(tokens[0]):
            raise where.error(f".temp {tokens[0]}: ngspice reads only a plain number here, or an "
                              f"expression in braces or quotes")
        self.deck.temp = (expression(tokens[0], where, "temperature", LITERAL), where)

    def measure(self, line, where):
        from .measure import parse_measure
        self.top_only(where, ".meas")
        spec = parse_measure(line, where)
        if any(existing.name == spec.name for existing in self.deck.measures):
            raise where.error(f"measure {spec.name} is defined twice")
        self.deck.measures.append(spec)

    def lib(self, original, where):
        self.top_only(where, ".lib")
        match = QUOTED_PATH.match(original)
        section = match.group(4).strip().lower() if match else ""
        if not match or not section or len(section.split()) != 1:
            raise where.error(".lib needs a path and one section")
        path = next(group for group in match.groups()[:3] if group is not None)
        if self.deck.lib is not None and self.deck.lib != (path, section):
            raise where.error(f"second .lib line (first was {self.deck.lib[0]} {self.deck.lib[1]})")
        self.deck.lib = (path, section)

    def include(self, original, where, stack):
        match = QUOTED_PATH.match(original)
        if not match or match.group(4).strip():
            raise where.error(".include needs exactly one path")
        written = next(group for group in match.groups()[:3] if group is not None)
        path = Path(written)
        if not path.is_absolute():
            path = Path(where.source).parent / path
        identity = _identity(str(path))
        if identity in stack:
            raise where.error(f"{written} includes itself")
        try:
            text = path.read_text()
        except OSError as error:
            raise where.error(f"cannot read {path}: {error.strerror}") from None
        self.deck.includes.append(path)
        self.read(text, str(path), False, stack + (identity,))

    # elements
    def element(self, line, where) -> Element:
        tokens = split_tokens(line, where)
        kind, name = tokens[0][0], tokens[0]
        if kind in "rc":
            return self.two_terminal(kind, name, tokens, where)
        if kind in "vi":
            return self.source(kind, name, tokens, where)
        return self.instance(name, tokens, where)

    def two_terminal(self, kind, name, tokens, where):
        if len(tokens) != 4 or split_parameter(tokens[3])[0] is not None:
            raise where.error(f"{name} needs exactly two nodes and a value")
        value = expression(tokens[3], where, f"value of {name}", LITERAL)
        return Element(kind, name, tokens[1:3], where, value=value)

    def source(self, kind, name, tokens, where):
        if len(tokens) < 4:
            raise where.error(f"{name} needs two nodes and a value")
        spec = tokens[3:]
        if len(spec) >= 2 and spec[0] in ("pulse", "pwl") and spec[1].startswith("("):
            spec = [spec[0] + spec[1]] + spec[2:]
        level = None
        if spec[0] == "dc":
            if len(spec) < 2:
                raise where.error(f"{name}: DC without a value")
            level, spec = spec[1], spec[2:]
        elif not spec[0].startswith(("pulse", "pwl")):
            level, spec = spec[0], spec[1:]
        if len(spec) >= 2 and spec[0] in ("pulse", "pwl") and spec[1].startswith("("):
            spec = [spec[0] + spec[1]] + spec[2:]
        if level is not None and split_parameter(level)[0] is not None:
            raise where.error(f"{name}: {level} is {UNSUPPORTED_NOTE}")
        if not spec:
            wave = ("dc", [expression(level, where, f"value of {name}", LITERAL)])
        elif len(spec) == 1:
            wave = self.function(name, spec[0], where)
        else:
            raise where.error(f"{name}: {' '.join(spec)} is {UNSUPPORTED_NOTE}")
        return Element(kind, name, tokens[1:3], where, wave=wave)

    def function(self, name, token, where):
        match = re.fullmatch(r"(pulse|pwl)\((.*)\)", token, re.DOTALL)
        if not match:
            raise where.error(f"{name}: source function {token!r} is {UNSUPPORTED_NOTE}")
        shape = match.group(1)
        arguments = split_tokens(match.group(2), where)
        for argument in arguments:
            if split_parameter(argument)[0] is not None:
                raise where.error(f"{name}: {shape} option {argument} is {UNSUPPORTED_NOTE}")
        values = [expression(argument, where, f"{shape} argument of {name}", LITERAL)
                  for argument in arguments]
        if shape == "pulse" and not 2 <= len(values) <= 7:
            raise where.error(f"{name}: PULSE takes two to seven values (v1 v2 td tr tf pw per)")
        if shape == "pwl" and (len(values) < 2 or len(values) % 2):
            raise where.error(f"{name}: PWL takes pairs of time and value")
        return (shape, values)

    def instance(self, name, tokens, where):
        positional, params = nodes_and_parameters(tokens[1:], where, f"{name}: {{token!r}} after the parameters",
                                                  f"parameter {{key}} of {name}", f"{name}: ")
        if len(positional) < 2:
            raise where.error(f"{name} needs nodes and a subcircuit or device name")
        return Element("x", name, positional[:-1], where, target=positional[-1], params=params)


def nodes_and_parameters(tokens, where, late: str, label: str, prefix: str = ""):
    """Plain tokens up to the first key=value, then only key=value; late and label take {token} and {key}.
    Both .subckt defaults and X parameters go to numparam, so their values are expressions."""
    nodes, params = [], {}
    for token in tokens:
        key, value = split_parameter(token)
        if key is None:
            if params:
                raise where.error(late.format(token=token))
            nodes.append(token)
        else:
            if key in params:
                raise where.error(f"{prefix}parameter {key} given twice")
            params[key] = expression(value, where, label.format(key=key), EXPRESSION)
    return nodes, params
