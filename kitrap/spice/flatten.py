"""Flat circuits from parsed decks, with parameters evaluated as ngspice's alterparam does."""

import copy
import math
import re
from dataclasses import dataclass, field

from ..errors import NetlistError
from .parser import Deck, Element, Where
from .sources import Dc, Pulse, Pwl
from .values import EXPRESSION, Expression, ExpressionError

MOS_MODEL = re.compile(r"sky130_fd_pr__((nfet|pfet)_01v8(_hvt|_lvt)?|special_nfet_01v8)")
MOS_PARAMETERS = ("w", "l", "nf", "ad", "as", "pd", "ps", "m")
GROUND = ("0", "gnd")


@dataclass(frozen=True)
class Mos:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    nf: int
    ad: float
    as_: float
    pd: float
    ps: float


@dataclass(frozen=True)
class Two:
    name: str
    a: str
    b: str
    value: float


@dataclass(frozen=True)
class Source:
    name: str
    plus: str
    minus: str
    wave: object


@dataclass(frozen=True)
class Tran:
    tstep: float
    tstop: float
    tstart: float = 0.0
    tmax: float | None = None


@dataclass
class Circuit:
    title: str = ""
    nodes: list[str] = field(default_factory=list)
    mos: list[Mos] = field(default_factory=list)
    resistors: list[Two] = field(default_factory=list)
    capacitors: list[Two] = field(default_factory=list)
    vsources: list[Source] = field(default_factory=list)
    isources: list[Source] = field(default_factory=list)
    tran: Tran | None = None
    ic: dict[str, float] = field(default_factory=dict)
    measures: list = field(default_factory=list)
    temp: float | None = None
    lib: tuple[str, str] | None = None
    options: dict = field(default_factory=dict)

    def topology_key(self):
        return (
            tuple(self.nodes),
            tuple((m.name, m.model, m.d, m.g, m.s, m.b, m.w, m.l, m.nf, m.ad, m.as_, m.pd, m.ps)
                  for m in self.mos),
            tuple(("r", r.name, r.a, r.b) for r in self.resistors),
            tuple(("c", c.name, c.a, c.b) for c in self.capacitors),
            tuple(("v", v.name, v.plus, v.minus) for v in self.vsources),
            tuple(("i", i.name, i.plus, i.minus) for i in self.isources),
        )

    def element_names(self) -> set[str]:
        groups = (self.mos, self.resistors, self.capacitors, self.vsources, self.isources)
        return {element.name for group in groups for element in group}


class _Unknown(Exception):
    pass


class Scope:
    """Parameters of one level of the hierarchy, evaluated on first use."""

    def __init__(self, parent=None, label="top level"):
        self.parent = parent
        self.label = label
        self.expressions: dict[str, tuple[Expression, Where]] = {}
        self.values: dict[str, float] = {}
        self.busy: set[str] = set()

    def define(self, name, expression, where):
        self.expressions[name] = (expression, where)
        self.values.pop(name, None)

    def set(self, name, value):
        self.values[name] = float(value)
        self.expressions.pop(name, None)

    def lookup(self, name) -> float:
        scope = self
        while scope is not None:
            if name in scope.values:
                return scope.values[name]
            if name in scope.expressions:
                return scope._resolve(name)
            scope = scope.parent
        raise _Unknown(name)

    def _resolve(self, name):
        expression, where = self.expressions[name]
        if name in self.busy:
            raise where.error(f"parameter {name} depends on itself")
        self.busy.add(name)
        try:
            value = evaluate(expression, self, where, f"parameter {name}")
        finally:
            self.busy.discard(name)
        self.values[name] = value
        return value


def evaluate(expression: Expression, scope: Scope, where: Where, what: str) -> float:
    try:
        value = expression.evaluate(scope.lookup)
    except _Unknown as unknown:
        raise where.error(f"{what} uses unknown parameter {unknown.args[0]}") from None
    except ExpressionError as error:
        raise where.error(f"{what}: {error}") from None
    if not math.isfinite(value):
        raise where.error(f"{what} is not finite")
    return value


def flatten(deck: Deck, params=None, top=None) -> Circuit:
    """Flatten the deck's top level, or the subcircuit named top, into one Circuit."""
    scope = Scope()
    for name, expression, where in deck.top.params:
        scope.define(name, expression, where)

    circuit = Circuit(title=deck.title, lib=deck.lib, options=dict(deck.options))
    builder = _Builder(deck, circuit)
    builder.top_scope = scope

    if top is None:
        _override(scope, params, deck.source)
        builder.walk(deck.top.elements, scope, "", {}, ())
    else:
        name = top.lower()
        if name not in deck.subckts:
            raise NetlistError(f"{deck.source}: no subcircuit named {name} to flatten")
        subckt = deck.subckts[name]
        inner = Scope(scope, f"subcircuit {name}")
        for key, expression in subckt.defaults.items():
            inner.define(key, expression, subckt.where)
        for key, expression, where in subckt.body.params:
            inner.define(key, expression, where)
        _override(inner, params, deck.source)
        ports = {port: ("0" if port in GROUND else port) for port in subckt.ports}
        for port in ports.values():
            builder.node(port)
        builder.walk(subckt.body.elements, inner, "", ports, (name,))
        scope = inner

    if deck.tran is not None:
        circuit.tran = _tran(deck.tran, scope)
    if deck.temp is not None:
        circuit.temp = evaluate(deck.temp[0], scope, deck.temp[1], "temperature")
    if top is None:
        circuit.ic = _initial_conditions(deck, scope, circuit)
        circuit.measures = _measures(deck, scope, circuit)
    return circuit


def _override(scope: Scope, params, source):
    for name, value in (params or {}).items():
        key = name.lower()
        known = scope.expressions.keys() | scope.values.keys()
        if key not in known:
            raise NetlistError(f"{source}: override of unknown parameter {key} "
                               f"(the {scope.label} defines {', '.join(sorted(known)) or 'none'})")
        if isinstance(value, str):
            # an override is an alterparam, which numparam reads as a .param value
            where = Where(source, 0, f"{key}={value}")
            try:
                expression = Expression(value, EXPRESSION)
            except ExpressionError as error:
                raise NetlistError(f"{source}: override {key}={value}: {error}") from None
            scope.define(key, expression, where)
        else:
            if not math.isfinite(float(value)):
                raise NetlistError(f"{source}: override {key}={value} is not finite")
            scope.set(key, value)


def _tran(tran, scope):
    expressions, where = tran
    names = ("tstep", "tstop", "tstart", "tmax")
    values = [evaluate(expression, scope, where, names[k]) for k, expression in enumerate(expressions)]
    tstep, tstop = values[0], values[1]
    tstart = values[2] if len(values) > 2 else 0.0
    tmax = values[3] if len(values) > 3 else None
    if tstep <= 0 or tstop <= 0:
        raise where.error("tstep and tstop must be positive")
    if not 0 <= tstart < tstop:
        raise where.error("tstart must lie in [0, tstop)")
    if tmax is not None and tmax <= 0:
        raise where.error("tmax must be positive")
    return Tran(tstep, tstop, tstart, tmax)


def _initial_conditions(deck, scope, circuit):
    result = {}
    for node, expression, where in deck.ic:
        if node == "0":
            raise where.error("an initial condition on ground")
        if node not in circuit.nodes:
            raise where.error(f"initial condition on unknown node {node}")
        result[node] = evaluate(expression, scope, where, f"initial value of {node}")
    return result


def _measures(deck, scope, circuit):
    nodes = set(circuit.nodes) | {"0"}
    sources = {source.name for source in circuit.vsources}
    measures = []
    for spec in deck.measures:
        for probe in spec.probes():
            kind, name = probe[0], probe[2:-1]
            if kind == "v" and (name if name != "gnd" else "0") not in nodes:
                raise spec.where.error(f"measure {spec.name} probes unknown node {name}")
            if kind == "i" and name not in sources:
                raise spec.where.error(f"measure {spec.name} probes unknown voltage source {name}")
        measures.append(spec.resolve(lambda expression, what: evaluate(expression, scope, spec.where,
                                                                       f"{what} of measure {spec.name}")))
    return measures


class _Builder:
    def __init__(self, deck: Deck, circuit: Circuit):
        self.deck = deck
        self.circuit = circuit
        self.seen_nodes: set[str] = set()
        self.names: set[str] = set()
        self.top_scope: Scope | None = None

    def node(self, name):
        if name not in self.seen_nodes and name != "0":
            self.seen_nodes.add(name)
            self.circuit.nodes.append(name)
        return name

    def map_node(self, node, ports, prefix):
        if node in GROUND:
            return "0"
        if node in ports:
            return ports[node]
        return self.node(prefix + node)

    def walk(self, elements: list[Element], scope: Scope, prefix: str, ports: dict, path: tuple):
        for element in elements:
            name = prefix + element.name
            if name in self.names:
                raise element.where.error(f"element {name} appears twice")
            self.names.add(name)
            nodes = [self.map_node(node, ports, prefix) for node in element.nodes]
            if element.kind in "rc":
                self.two_terminal(element, name, nodes, scope)
            elif element.kind in "vi":
                self.source(element, name, nodes, scope)
            elif element.target in self.deck.subckts:
                self.instance(element, name, nodes, scope, path)
            elif MOS_MODEL.fullmatch(element.target):
                self.mos(element, name, nodes, scope)
            else:
                raise element.where.error(f"{element.name} uses {element.target}, which is neither a "
                                          f"subcircuit of the deck nor a supported sky130 MOS device")

    def two_terminal(self, element, name, nodes, scope):
        value = evaluate(element.value, scope, element.where, f"value of {element.name}")
        if element.kind == "r" and value <= 0:
            raise element.where.error(f"resistor {element.name} must be positive, got {value:g}")
        if element.kind == "c" and value < 0:
            raise element.where.error(f"capacitor {element.name} must not be negative, got {value:g}")
        target = self.circuit.resistors if element.kind == "r" else self.circuit.capacitors
        target.append(Two(name, nodes[0], nodes[1], value))

    def source(self, element, name, nodes, scope):
        shape, expressions = element.wave
        values = [evaluate(expression, scope, element.where, f"{shape} value of {element.name}")
                  for expression in expressions]
        if shape == "dc":
            wave = Dc(values[0])
        elif shape == "pwl":
            times, levels = tuple(values[0::2]), tuple(values[1::2])
            if any(later <= earlier for earlier, later in zip(times, times[1:])):
                raise element.where.error(f"PWL times of {element.name} must increase")
            if times[0] < 0:
                raise element.where.error(f"PWL of {element.name} starts before zero")
            wave = Pwl(times, levels)
        else:
            wave = self.pulse(element, values)
        target = self.circuit.vsources if element.kind == "v" else self.circuit.isources
        target.append(Source(name, nodes[0], nodes[1], wave))

    def pulse(self, element, values):
        # ngspice replaces a missing or zero tr, tf by tstep and pw, per by tstop
        tran = self.deck.tran
        values = values + [0.0] * (7 - len(values))
        v1, v2, delay, rise, fall, width, period = values
        if 0.0 in (rise, fall, width, period):
            if tran is None:
                raise element.where.error(f"PULSE of {element.name} leaves out or zeroes a time, "
                                          f"which needs a .tran line")
            steps = _tran(tran, self.top_scope)
            rise = rise or steps.tstep
            fall = fall or steps.tstep
            width = width or steps.tstop
            period = period or steps.tstop
        if min(rise, fall, width, period) < 0 or delay < 0:
            raise element.where.error(f"PULSE of {element.name} has a negative time")
        return Pulse(v1, v2, delay, rise, fall, width, period)

    def instance(self, element, name, nodes, scope, path):
        subckt = self.deck.subckts[element.target]
        if element.target in path:
            raise element.where.error(f"subcircuit {element.target} instances itself")
        if "m" in element.params:
            raise element.where.error(f"m= on own subcircuit {element.target}; place repeated instances "
                                      f"instead, because ngspice can drop m on a subcircuit")
        if len(nodes) != len(subckt.ports):
            raise element.where.error(f"{element.name} connects {len(nodes)} nodes to {element.target}, "
                                      f"which has {len(subckt.ports)} ports")
        unknown = sorted(set(element.params) - set(subckt.defaults))
        if unknown:
            raise element.where.error(f"{element.target} has no parameter {', '.join(unknown)}")
        inner = Scope(scope, f"instance {name}")
        for key, expression in subckt.defaults.items():
            if key in element.params:
                inner.set(key, evaluate(element.params[key], scope, element.where,
                                        f"parameter {key} of {element.name}"))
            else:
                inner.define(key, expression, subckt.where)
        for key, expression, where in subckt.body.params:
            inner.define(key, expression, where)
        ports = dict(zip(subckt.ports, nodes))
        self.walk(subckt.body.elements, inner, name + ".", ports, path + (element.target,))

    def mos(self, element, name, nodes, scope):
        if len(nodes) != 4:
            raise element.where.error(f"MOS device {element.name} needs four nodes (d g s b), "
                                      f"got {len(nodes)}")
        unknown = sorted(set(element.params) - set(MOS_PARAMETERS))
        if unknown:
            raise element.where.error(f"MOS parameter {', '.join(unknown)} is not in the supported subset")
        for required in ("w", "l"):
            if required not in element.params:
                raise element.where.error(f"MOS device {element.name} has no {required}=")
        values = {key: evaluate(expression, scope, element.where, f"{key} of {element.name}")
                  for key, expression in element.params.items()}
        if values.get("m", 1.0) != 1.0:
            raise element.where.error(f"m={values['m']:g} on {element.name}; only m=1 is supported")
        nf = values.get("nf", 1.0)
        if nf != int(nf) or nf < 1:
            raise element.where.error(f"nf of {element.name} must be a whole number of fingers")
        if values["w"] <= 0 or values["l"] <= 0:
            raise element.where.error(f"w and l of {element.name} must be positive")
        if min(values.get(key, 0.0) for key in ("ad", "as", "pd", "ps")) < 0:
            raise element.where.error(f"junction areas and perimeters of {element.name} must not be negative")
        self.circuit.mos.append(Mos(name, element.target, *nodes, values["w"], values["l"], int(nf),
                                    values.get("ad", 0.0), values.get("as", 0.0),
                                    values.get("pd", 0.0), values.get("ps", 0.0)))


def copy_circuit(circuit: Circuit) -> Circuit:
    return copy.deepcopy(circuit)
