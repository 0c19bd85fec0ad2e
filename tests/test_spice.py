import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from kitrap.errors import MeasureError, NetlistError
from kitrap.ngspice import run_script
from kitrap.spice import (Mos, Source, Tran, Two, flatten, format_results, insert_gate_source, instance_names,
                          measure, parse, parse_file, parse_output, write_flat)
from kitrap.spice.sources import Dc, Pulse, Pwl
from kitrap.spice.values import EXPRESSION, LITERAL, ExpressionError, constant, number
from kitrap.spice.writer import written_name

CASES = Path(__file__).parent / "cases" / "spice"
HIER = CASES / "hier.sp"
MIL_OP = CASES / "mil_op.sp"
MIL_TRAN = CASES / "mil_tran.sp"


# Parsing

def test_hierarchy_deck_reads():
    # the .control block and the line after .end would both be errors if they were read
    deck = parse_file(HIER)
    assert deck.title == "Two-level hierarchy with parameters and includes"
    assert sorted(deck.subckts) == ["buf", "inv", "rcload"]
    assert deck.subckts["inv"].ports == ["a", "y", "vdd", "vss"]
    assert sorted(deck.subckts["buf"].defaults) == ["wn", "wp"]
    assert [element.name for element in deck.top.elements] == ["vdd", "vin", "xbuf", "xload"]
    assert [name for name, _, _ in deck.top.params] == ["vdd", "wn", "wp", "load"]
    assert [path.name for path in deck.includes] == ["cells.inc", "leaf.inc"]
    assert deck.options == {"scale": "1.0u", "method": "gear"}
    assert deck.lib == ("models/sky130.lib.spice", "tt")
    assert [spec.name for spec in deck.measures] == ["tpd"]

    buffer = deck.top.elements[2]
    assert (buffer.target, buffer.nodes, sorted(buffer.params)) == ("buf", ["a", "y", "vpwr", "0"], ["wn", "wp"])
    assert buffer.where.line == 13


def test_source_forms():
    deck = parse("sources\n"
                 "v1 a 0 1.8\n"
                 "v2 b 0 dc 0.9\n"
                 "V3 c 0 PULSE(0 1.8 1n 10p 20p 2n 5n)\n"
                 "v4 d 0 pwl(0 0 1n 1.8)\n"
                 "v5 e 0 pulse(0 1.8)\n"
                 "i1 f 0 dc 1u\n"
                 "r1 a b 1k\nr2 c d 2k\nc1 e 0 1f\nc2 f 0 1f\n"
                 ".tran 1p 10n\n.end\n", "sources.sp")
    circuit = flatten(deck)
    assert [(source.name, source.wave) for source in circuit.vsources] == [
        ("v1", Dc(1.8)), ("v2", Dc(0.9)), ("v3", Pulse(0.0, 1.8, 1e-9, 1e-11, 2e-11, 2e-9, 5e-9)),
        ("v4", Pwl((0.0, 1e-9), (0.0, 1.8))),
        # ngspice fills a missing tr and tf with tstep, pw and per with tstop
        ("v5", Pulse(0.0, 1.8, 0.0, 1e-12, 1e-12, 1e-8, 1e-8)),
    ]
    assert circuit.isources == [Source("i1", "f", "0", Dc(1e-6))]
    assert circuit.resistors == [Two("r1", "a", "b", 1000.0), Two("r2", "c", "d", 2000.0)]
    assert circuit.tran == Tran(1e-12, 1e-8)


# Numbers and their contexts

@pytest.mark.parametrize("context", [LITERAL, EXPRESSION])
@pytest.mark.parametrize("text, value", [
    ("1.5ns", 1.5e-9), ("10meg", 1e7), ("10MEGA", 1e7), ("650000u", 0.65), ("3n", 3e-9), ("2f", 2e-15),
    ("1e3", 1000.0), ("1mi", 1e-3), ("2ms", 2e-3), ("5ohm", 5.0),
])
def test_numbers_alike_in_both_contexts(text, value, context):
    assert number(text, context) == value


@pytest.mark.parametrize("text, literal, expression", [
    ("1mil", 25.4e-6, 1e-3), ("1MIL", 25.4e-6, 1e-3), ("1milli", 25.4e-6, 1e-3), ("1e-3mil", 25.4e-9, 1e-6),
])
def test_mil_follows_context(text, literal, expression):
    assert number(text, LITERAL) == pytest.approx(literal, rel=1e-12)
    assert number(text, EXPRESSION) == pytest.approx(expression, rel=1e-12)


@pytest.mark.parametrize("context", [LITERAL, EXPRESSION])
@pytest.mark.parametrize("text", ["1.2.3", "1mi l", "", "mil", "--1", "1,5"])
def test_garbled_number_fails(text, context):
    with pytest.raises(ValueError, match="not a number"):
        number(text, context)


def test_number_needs_a_context():
    with pytest.raises(TypeError, match="context must be LITERAL or EXPRESSION"):
        number("1mil", "literal")


def test_braces_and_quotes_make_an_expression():
    assert constant("1000mil", LITERAL) == pytest.approx(0.0254)
    assert constant("{1000mil}", LITERAL) == pytest.approx(1.0)
    assert constant("'1000mil'", LITERAL) == pytest.approx(1.0)
    assert constant("1000mil", EXPRESSION) == pytest.approx(1.0)
    with pytest.raises(ExpressionError, match="unexpected '.3'"):
        constant("{1.2.3}", LITERAL)


@pytest.mark.parametrize("text, value", [
    ("2*3+4", 10.0), ("2**3**2", 64.0), ("-2**2", -4.0), ("max(1, 2, 3)/2", 1.5), ("{1.8/2}", 0.9),
])
def test_expressions(text, value):
    assert constant(text, EXPRESSION) == pytest.approx(value)


# element of the flat circuit, ngspice vector, value; 1000mil is 0.0254 as a literal and 1 in numparam
MIL_OP_VALUES = [
    ("r1", "@r1[resistance]", 0.0254),              # bare R value
    ("r2", "@r2[resistance]", 1.0),                 # braces
    ("r3", "@r3[resistance]", 1.0),                 # quotes
    ("r4", "@r4[resistance]", 1.0),                 # bare .param
    ("x1.r1", "@r.x1.r1[resistance]", 1.0),         # .subckt default
    ("x2.r1", "@r.x2.r1[resistance]", 2.0),         # X instance parameter
    ("c1", "@c1[capacitance]", 0.0254),
    ("c2", "@c2[capacitance]", 1.0),
    ("vd", "v(d)", 0.0254),                         # bare source value
    ("ve", "v(e)", 0.0254),                         # DC value
    ("vf", "v(f)", 0.0254),                         # PWL argument
    ("vg", "v(g)", 0.0254),                         # PULSE argument
    ("vh", "v(h)", 1.0),
]


def operating_value(circuit, name):
    for element in circuit.resistors + circuit.capacitors:
        if element.name == name:
            return element.value
    source = next(source for source in circuit.vsources if source.name == name)
    return float(source.wave.value(np.zeros(1))[0])


def ngspice_values(deck: Path, analysis: str, vectors: dict, folder: Path):
    """ngspice's printed text and the value of each vector after the analysis, with the kit's start-up file."""
    lines = [".control", analysis]
    for key, vector in vectors.items():
        lines += [f"let value = {vector}", f'echo "@@value {key} $&value"']
    text = deck.read_text()
    assert text.endswith("\n.end\n")
    output = run_script(text[:-len(".end\n")] + "\n".join(lines + [".endc", ".end"]) + "\n", folder, deck.stem)
    found = {key: float(value) for key, value in re.findall(r"^@@value (\S+) (\S+)$", output, re.MULTILINE)}
    assert sorted(found) == sorted(vectors)
    return output, found


@pytest.fixture(scope="module")
def mil_op_reference(tmp_path_factory):
    vectors = {name: vector for name, vector, _ in MIL_OP_VALUES}
    return ngspice_values(MIL_OP, "op", vectors, tmp_path_factory.mktemp("mil_op"))


@pytest.mark.parametrize("name, vector, value", MIL_OP_VALUES)
def test_mil_on_an_operating_point(name, vector, value):
    assert operating_value(flatten(parse_file(MIL_OP)), name) == pytest.approx(value, rel=1e-12)


@pytest.mark.ngspice
@pytest.mark.parametrize("name, vector, value", MIL_OP_VALUES)
def test_mil_on_an_operating_point_against_ngspice(mil_op_reference, name, vector, value):
    _, found = mil_op_reference
    assert found[name] == pytest.approx(operating_value(flatten(parse_file(MIL_OP)), name), rel=1e-6)


@pytest.mark.ngspice
def test_braced_temperature_against_ngspice(mil_op_reference):
    output, _ = mil_op_reference
    assert "Doing analysis at TEMP = 10.000000" in output
    assert flatten(parse_file(MIL_OP)).temp == pytest.approx(10.0)


@pytest.mark.ngspice
def test_temperature_with_a_suffix_is_refused_as_ngspice_ignores_it(tmp_path):
    deck = tmp_path / "bare_temp.sp"
    deck.write_text(MIL_OP.read_text().replace(".temp {10000mil}", ".temp 10000mil"))
    output, _ = ngspice_values(deck, "op", {}, tmp_path / "run")
    assert "Could not set temperature to 10000mil" in output
    assert "Doing analysis at TEMP = 27.000000" in output
    with pytest.raises(NetlistError, match=r"line 4: .temp 10000mil: ngspice reads only a plain number"):
        parse_file(deck)


@pytest.mark.parametrize("line, value", [(".temp -40", -40.0), (".temp 1e2", 100.0), (".temp '10000mil'", 10.0)])
def test_temperature_forms(line, value):
    assert flatten(parse(f"temperature\nr1 a 0 1k\n{line}\n.end\n", "temp.sp")).temp == pytest.approx(value)


@pytest.mark.parametrize("line", [".temp 25c", ".temp 20+5", ".temp 0.1k"])
def test_temperature_that_ngspice_cannot_read_fails(line):
    with pytest.raises(NetlistError, match="ngspice reads only a plain number"):
        parse(f"temperature\nr1 a 0 1k\n{line}\n.end\n", "temp.sp")


def test_mil_in_transient_lines():
    circuit = flatten(parse_file(MIL_TRAN))
    assert circuit.vsources[0].wave.times == pytest.approx((0.0, 0.0254))
    assert circuit.tran.tstop == pytest.approx(0.0508)
    assert circuit.ic == {"n": pytest.approx(0.0254)}
    at_bare, when_bare, when_braced = circuit.measures
    assert (at_bare.at, when_bare.trig.level, when_braced.trig.level) == pytest.approx((0.0127, 0.0127, 0.5))


@pytest.mark.ngspice
def test_mil_in_transient_lines_against_ngspice(tmp_path):
    circuit = flatten(parse_file(MIL_TRAN))
    vectors = {"tstop": "time[length(time)-1]", "ic": "v(n)[0]"}
    output, found = ngspice_values(MIL_TRAN, "run", vectors, tmp_path)
    assert found["tstop"] == pytest.approx(circuit.tran.tstop, rel=1e-6)
    assert found["ic"] == pytest.approx(circuit.ic["n"], rel=1e-6)

    # on the ramp of va, the results show which time and level ngspice read
    measured = parse_output(output, names=["at_bare", "when_bare", "when_braced"])
    wave = circuit.vsources[0].wave
    at_bare, when_bare, when_braced = circuit.measures
    assert measured["at_bare"] == pytest.approx(np.interp(at_bare.at, wave.times, wave.levels), rel=1e-4)
    for spec in (when_bare, when_braced):
        assert measured[spec.name] == pytest.approx(np.interp(spec.trig.level, wave.levels, wave.times), rel=1e-4)


def test_garbled_value_on_a_device_line_names_the_line():
    with pytest.raises(NetlistError, match=r"deck.sp, line 2: value of r1: unexpected '.3'"):
        parse("garbled\nr1 a 0 1.2.3\n.end\n", "deck.sp")


@pytest.mark.parametrize("line, message", [
    ("l1 a 0 1n", "element type 'l' is not in the supported SPICE subset"),
    ("m1 a b 0 0 nmos w=1u l=1u", "element type 'm' is not in the supported SPICE subset"),
    ("e1 a 0 b 0 2", "element type 'e' is not in the supported SPICE subset"),
    (".ac dec 10 1 1g", "directive .ac is not in the supported SPICE subset"),
    (".model nch nmos level=1", "directive .model is not in the supported SPICE subset"),
    ("v9 a 0 dc 1 ac 1", "v9: ac 1 is not in the supported SPICE subset"),
    ("v9 a 0 sin(0 1 1meg)", "unknown function 'sin'"),
    ("v9 a 0 pulse(0 1 td=1n)", "pulse option td=1n is not in the supported SPICE subset"),
    (".meas tran peak AVG v(a)", "measure peak: AVG is not supported"),
    (".meas ac gain FIND v(a) AT=1k", ".meas ac is not supported"),
])
def test_unsupported_line_names_file_and_line(tmp_path, line, message):
    path = tmp_path / "deck.sp"
    path.write_text(f"unsupported line\nr1 a 0 1k\n* a comment\n{line}\n.end\n")
    with pytest.raises(NetlistError) as caught:
        parse_file(path)
    text = str(caught.value)
    assert text.startswith(f"{path}, line 4: ")
    assert message in text
    assert text.endswith(line)


def test_error_in_include_names_included_file(tmp_path):
    (tmp_path / "part.inc").write_text("* part\nr2 a b 1k\nq1 a b 0 npn\n")
    path = tmp_path / "deck.sp"
    path.write_text('include with a bad line\n.include "part.inc"\nr1 a 0 1k\n.end\n')
    with pytest.raises(NetlistError, match=f"^{tmp_path / 'part.inc'}, line 3: element type 'q'"):
        parse_file(path)


def test_continuation_error_names_first_line(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("continued line\nr1 a 0 1k\nxn y a 0 0 sky130_fd_pr__nfet_01v8 w=1\n+ l=0.15 bad\n.end\n")
    with pytest.raises(NetlistError, match=f"^{path}, line 3: xn: 'bad' after the parameters"):
        parse_file(path)


def test_unknown_device_model_names_file_and_line(tmp_path):
    path = tmp_path / "deck.sp"
    path.write_text("unknown model\nvdd vdd 0 1.8\nxn y a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5\n.end\n")
    deck = parse_file(path)
    with pytest.raises(NetlistError, match=f"^{path}, line 3: xn uses sky130_fd_pr__nfet_g5v0d10v5, which is "
                                           f"neither a subcircuit"):
        flatten(deck)


def test_missing_ends_is_an_error():
    with pytest.raises(NetlistError, match="deck.sp, line 2: subcircuit half has no .ends"):
        parse("no ends\n.subckt half a b\nr1 a b 1k\n", "deck.sp")


# Flattening

def test_flatten_hierarchy_with_parameters():
    circuit = flatten(parse_file(HIER))
    assert circuit.nodes == ["vpwr", "a", "y", "xbuf.mid", "xload.inner"]

    # wn = 0.42 at the top, wp = 2*wn, the second inverter doubles both, half_w = wn/2
    nfet, pfet = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
    expected = [
        ("xbuf.xi1.x0", nfet, "xbuf.mid", "a", "0", "0", 0.42, 0.105, 1.42),
        ("xbuf.xi1.x1", pfet, "xbuf.mid", "a", "vpwr", "vpwr", 0.84, 0.0, 0.0),
        ("xbuf.xi2.x0", nfet, "y", "xbuf.mid", "0", "0", 0.84, 0.21, 1.84),
        ("xbuf.xi2.x1", pfet, "y", "xbuf.mid", "vpwr", "vpwr", 1.68, 0.0, 0.0),
    ]
    assert len(circuit.mos) == len(expected)
    for mos, (name, model, d, g, s, b, w, area, perimeter) in zip(circuit.mos, expected):
        assert (mos.name, mos.model, mos.d, mos.g, mos.s, mos.b, mos.nf) == (name, model, d, g, s, b, 1)
        assert (mos.w, mos.l) == pytest.approx((w, 0.15))
        assert (mos.ad, mos.as_, mos.pd, mos.ps) == pytest.approx((area, area, perimeter, perimeter))

    assert circuit.resistors == [Two("xload.r1", "y", "xload.inner", 100.0)]
    assert circuit.capacitors == [Two("xload.c1", "xload.inner", "0", 2e-15)]
    assert circuit.vsources == [Source("vdd", "vpwr", "0", Dc(1.8)),
                                Source("vin", "a", "0", Pwl((0.0, 1e-9, 1.1e-9), (0.0, 0.0, 1.8)))]
    assert circuit.tran == Tran(1e-12, 3e-9, 0.0, 1e-11)
    assert circuit.ic == {"xbuf.mid": 1.8, "y": 0.0}
    assert circuit.temp == 25.0
    (delay,) = circuit.measures
    assert (delay.trig.probe, delay.trig.level, delay.targ.probe, delay.targ.level) == ("v(a)", 0.9, "v(y)", 0.9)


def test_override_reaches_dependent_parameters():
    deck = parse_file(HIER)
    assert [mos.w for mos in flatten(deck, params={"wn": 0.5}).mos] == pytest.approx([0.5, 1.0, 1.0, 2.0])

    lower = flatten(deck, params={"vdd": 1.6})
    assert lower.vsources[0].wave == Dc(1.6)
    assert lower.vsources[1].wave.levels[-1] == 1.6
    assert lower.measures[0].trig.level == pytest.approx(0.8)


def test_override_of_unknown_parameter_fails():
    with pytest.raises(NetlistError, match="override of unknown parameter nosuch"):
        flatten(parse_file(HIER), params={"nosuch": 1.0})


def test_flatten_subcircuit_with_its_defaults():
    circuit = flatten(parse_file(HIER), top="buf")
    assert circuit.nodes == ["in", "out", "vdd", "vss", "mid"]
    assert [(mos.name, mos.w) for mos in circuit.mos] == [
        ("xi1.x0", 0.5), ("xi1.x1", 1.0), ("xi2.x0", 1.0), ("xi2.x1", 2.0)]


def test_instance_names():
    deck = parse_file(HIER)
    assert instance_names(deck, "INV") == {"x0", "x1"}
    assert instance_names(deck, "buf") == {"xi1", "xi2"}
    with pytest.raises(NetlistError, match="no subcircuit named nosuch"):
        instance_names(deck, "nosuch")


# Flat netlists

def renamed(letter, elements):
    """Elements as the flat netlist writes them: names and inner nodes with underscores for dots."""
    written = []
    for element in elements:
        nodes = {field: getattr(element, field).replace(".", "_") for field in ("d", "g", "s", "b", "a", "plus",
                                                                                 "minus") if hasattr(element, field)}
        written.append(replace(element, name=written_name(letter, element.name), **nodes))
    return written


def test_two_inner_nodes_written_alike_stop(tmp_path):
    circuit = flatten(parse_file(HIER))
    circuit.nodes.append(circuit.nodes[-1].replace(".", "_"))
    assert "." in circuit.nodes[-2]
    with pytest.raises(NetlistError, match="would both be written as"):
        write_flat(circuit, tmp_path / "flat.sp", "flat", ["a", "y", "vpwr"])


def test_write_flat_round_trip(tmp_path):
    circuit = flatten(parse_file(HIER))
    path = write_flat(circuit, tmp_path / "flat.sp", "flat", ["a", "y", "vpwr"])
    again = flatten(parse_file(path, title=False), top="flat")

    assert again.mos == renamed("x", circuit.mos)
    assert again.resistors == renamed("r", circuit.resistors)
    assert again.capacitors == renamed("c", circuit.capacitors)
    assert again.vsources == renamed("v", circuit.vsources)
    assert sorted(again.nodes) == sorted(node.replace(".", "_") for node in circuit.nodes)


def test_write_flat_port_must_be_a_node(tmp_path):
    with pytest.raises(NetlistError, match="port nosuch is not a node"):
        write_flat(flatten(parse_file(HIER)), tmp_path / "flat.sp", "flat", ["a", "nosuch"])
    assert not (tmp_path / "flat.sp").exists()


def test_gate_source_in_series(tmp_path):
    circuit = flatten(parse_file(HIER))
    trapped = insert_gate_source(circuit, "XBUF.XI2.X0", 0.05, "Vtrap_x")

    # the source runs from the old gate net to a new node that only this gate sees,
    # so the device's gate sits 0.05 V below the net
    gate = "xbuf.xi2.x0_gtrap"
    device = next(mos for mos in trapped.mos if mos.name == "xbuf.xi2.x0")
    assert device == replace(circuit.mos[2], g=gate)
    assert trapped.vsources[-1] == Source("vtrap_x", "xbuf.mid", gate, Dc(0.05))
    assert gate in trapped.nodes
    assert [mos.g for mos in trapped.mos].count(gate) == 1
    assert trapped.mos[3] == circuit.mos[3]

    # the input circuit is left as it was
    assert circuit.mos[2].g == "xbuf.mid"
    assert len(circuit.vsources) == 2 and gate not in circuit.nodes

    path = write_flat(trapped, tmp_path / "trapped.sp", "trapped", ["a", "y", "vpwr"])
    assert "vtrap_x xbuf_mid xbuf_xi2_x0_gtrap DC 0.05" in path.read_text().splitlines()
    again = flatten(parse_file(path, title=False), top="trapped")
    assert again.vsources[-1] == Source("vtrap_x", "xbuf_mid", "xbuf_xi2_x0_gtrap", Dc(0.05))
    assert next(mos for mos in again.mos if mos.name == "xbuf_xi2_x0").g == "xbuf_xi2_x0_gtrap"


@pytest.mark.parametrize("device, name, message", [
    ("xbuf.xi9.x0", "vtrap", "gate source vtrap: no MOS device named xbuf.xi9.x0"),
    ("xload.r1", "vtrap", "gate source vtrap: no MOS device named xload.r1"),
    ("xbuf.xi1.x0", "trap", "a voltage source name must start with v"),
    ("xbuf.xi1.x0", "vin", "the circuit already has an element of that name"),
])
def test_gate_source_refuses(device, name, message):
    with pytest.raises(NetlistError, match=message):
        insert_gate_source(flatten(parse_file(HIER)), device, 0.05, name)


# Measures on hand-made waves

MEASURES = """measures on hand-made waves
va a 0 0
vb b 0 0
.tran 10p 10n
.meas tran delay TRIG v(a) VAL=0.9 RISE=1 TARG v(b) VAL=0.9 FALL=1
.meas tran swapped TRIG v(a) VAL=0.9 RISE=1 TARG v(b) VAL=0.9 RISE=1
.meas tran b_rises WHEN v(b)=0.9 RISE=1
.meas tran fall WHEN v(a)=0.9 FALL=1
.meas tran first WHEN v(a)=0.1
.meas tran second_cross WHEN v(a)=0.1 CROSS=2
.meas tran last_cross WHEN v(a)=0.1 CROSS=LAST
.meas tran second_rise WHEN v(a)=0.1 RISE=2
.meas tran late_rise WHEN v(a)=0.1 RISE=1 TD=3n
.meas tran late_high WHEN v(a)=0.9 RISE=1 TD=3n
.meas tran level FIND v(a) AT=1.25n
.meas tran level_b FIND v(b) AT=3.25n
.meas tran too_late FIND v(a) AT=12n
.meas tran a_at_b FIND v(a) WHEN v(b)=0.9
.meas tran plateau INTEG v(a) FROM=2n TO=5n
.meas tran ramp INTEG v(a) FROM=1.234n TO=1.789n
.meas tran total INTEG v(a)
.meas tran peak MAX v(a)
.meas tran trough MIN v(a)
.meas tran peak_window MAX v(a) FROM=1.253n TO=1.497n
.meas tran trough_window MIN v(a) FROM=5.203n TO=5.497n
.meas tran empty MAX v(a) FROM=20n TO=30n
.end
"""

TIME = np.linspace(0.0, 10e-9, 1001)
# a: 0 until 1 ns, up to 1.8 V at 2 ns, held to 5 ns, down to -0.3 V at 6 ns, up to 0.2 V at 7 ns
WAVE_A = np.interp(TIME, [0, 1e-9, 2e-9, 5e-9, 6e-9, 7e-9, 10e-9], [0, 0, 1.8, 1.8, -0.3, 0.2, 0.2])
# b: 1.8 V until 3 ns, down to 0 at 4 ns
WAVE_B = np.interp(TIME, [0, 3e-9, 4e-9, 10e-9], [1.8, 1.8, 0, 0])


def evaluated(waves):
    circuit = flatten(parse(MEASURES, "measures.sp"))
    results = measure.evaluate(circuit.measures, TIME, lambda probe: waves[probe])
    return {name: [None if np.isnan(value) else float(value) for value in values]
            for name, values in results.items()}


def test_measures_on_hand_made_waves():
    found = {name: values[0] for name, values in evaluated({"v(a)": WAVE_A, "v(b)": WAVE_B}).items()}
    slope = 1.8e9
    expected = {
        "delay": 3.5e-9 - 1.5e-9,
        "swapped": None,
        "b_rises": None,
        "fall": 5e-9 + 0.9 / 2.1 * 1e-9,
        "first": 1e-9 + 0.1 / 1.8 * 1e-9,
        "second_cross": 5e-9 + 1.7 / 2.1 * 1e-9,
        "last_cross": 6.8e-9,
        "second_rise": 6.8e-9,
        "late_rise": 6.8e-9,
        "late_high": None,
        "level": 0.45,
        "level_b": 1.35,
        "too_late": None,
        "a_at_b": 1.8,
        "plateau": 1.8 * 3e-9,
        "ramp": slope / 2 * (0.789e-9 ** 2 - 0.234e-9 ** 2),
        "peak": 1.8,
        "trough": -0.3,
        # the ends of a MAX or MIN window take the last sample inside, 1.49 ns and 5.49 ns
        "peak_window": 1.8 * 0.49,
        "trough_window": 1.8 - 2.1 * 0.49,
        "empty": None,
    }
    for name, value in expected.items():
        if value is None:
            assert found[name] is None, name
        else:
            assert found[name] == pytest.approx(value, rel=1e-9, abs=1e-12 * abs(value)), name

    # Simpson panels across the kinks of a, so this one is close rather than exact
    area = 0.9e-9 + 5.4e-9 + 0.75e-9 - 0.05e-9 + 0.6e-9
    assert found["total"] == pytest.approx(area, rel=1e-4)


@pytest.mark.parametrize("order", [(1.0, 0.4), (0.4, 1.0)])
def test_measures_per_member_in_both_orders(order):
    waves = {"v(a)": np.stack([scale * WAVE_A for scale in order], axis=1),
             "v(b)": np.stack([WAVE_B, WAVE_B], axis=1)}
    found = evaluated(waves)
    assert found["peak"] == pytest.approx([1.8 * scale for scale in order])
    assert found["trough"] == pytest.approx([-0.3 * scale for scale in order])
    assert found["plateau"] == pytest.approx([5.4e-9 * scale for scale in order])
    assert found["level"] == pytest.approx([0.45 * scale for scale in order])
    # a at 0.4 of its size peaks at 0.72 V and never reaches the trigger
    delays = [2e-9 if scale == 1.0 else None for scale in order]
    assert [value if value is None else pytest.approx(value) for value in found["delay"]] == delays


def test_max_without_probe_is_an_error():
    with pytest.raises(NetlistError, match="measures.sp, line 2: measure peak: MAX without a probe"):
        parse("max\n.meas tran peak MAX\n", "measures.sp")


# Printed results

def test_parse_output_values():
    text = ("delay               =  1.934154e-09 targ=  2.984154e-09 trig=  1.050000e-09\n"
            "late_fall           =   1.56381e-08\n"
            "charge              =   -2.16431e-12 from=  0.00000e+00 to=  2.40000e-08\n"
            "top                 =  1.800000e+00 at=  5.000000e-09\n"
            "Total analysis time (seconds) = 0.00645991\n"
            "Stack = 0 bytes.\n")
    assert parse_output(text) == {"delay": 1.934154e-09, "late_fall": 1.56381e-08, "charge": -2.16431e-12,
                                  "top": 1.8}


def test_parse_output_failed_measures():
    # ngspice prints the failure on stderr, our solver prints "failed"
    text = ("rise = 5.0e-10\n"
            "ours = failed\n"
            "Error: measure  never  trig(TARG) : out of interval\n"
            " .meas tran never trig v(in) val=0.9 rise=1 targ v(out) val=2.5 rise=1 failed!\n")
    assert parse_output(text) == {"rise": 5.0e-10, "ours": None, "never": None}


@pytest.mark.parametrize("text, message", [
    ("delay = 1.9e-09x\n", "cannot read measure result: delay = 1.9e-09x"),
    ("delay =\n", "cannot read measure result: delay ="),
    ("delay = 1e-9\ndelay = 2e-9\n", "measure delay is printed twice with different values"),
    ("Error: measure  bad  when(WHEN) : no such vector\n .meas tran bad when v(x)=1 failed!\n",
     "measure bad could not run: no such vector"),
    # ngspice 45 prints 0 for a measure of a missing vector, with the error on stderr
    ("bad = 0.00000e+00\ngood = 5.00000e-10\nError: no such vector as v(nope).\n",
     "a measure could not run: no such vector as v\\(nope\\)"),
])
def test_parse_output_garbled(text, message):
    with pytest.raises(MeasureError, match=message):
        parse_output(text)


def test_missing_measure_names_the_deck_the_measure_and_the_point():
    points = [{"load": 1e-15}, {"load": 2e-15}]
    results = [{"delay": 1e-10, "settled": 1.8}, {"delay": None, "settled": 1.8}]
    measure.require_measures("arc.sp", points[:1], results[:1])
    with pytest.raises(MeasureError, match=r"^arc.sp: measures \['delay'\] not found at \{'load': 2e-15\}$"):
        measure.require_measures("arc.sp", points, results)


def test_parse_output_requires_named_measures():
    with pytest.raises(MeasureError, match="no result printed for measure absent"):
        parse_output("delay = 1e-9\n", names=["delay", "absent"])


def test_format_results_round_trip():
    results = {"delay": 1.234567891e-10, "never": None}
    assert parse_output(format_results(results), names=["delay", "never"]) == pytest.approx(results)
