"""The SRAM slice: its netlist, and the functional run that every corner must pass before it is characterised."""

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import kit
from .cells import SUPPLIES, CellSpec, cell_deck, cell_text, load_cells, subckt_ports
from .decks import START, fill, latch_params, run_deck, write_deck
from .errors import FunctionalError, MeasureError, NetlistError
from .results import Arc, Cell, Leakage, Pin, PinPower, Table
from .search import search_load

SLICE = "kitrap_sram16x1"
SOURCE = "cells/kitrap_sram16x1.sp"
WORDS = 16
ADDRESS = "ADDR"
FLOP = "kitrap_dff_1"

# block subcircuit -> what it is, in the words of the pending list
BLOCKS = {
    "kitrap_sram_column": "16-row 6T column with its bitline wiring",
    "kitrap_sram_precharge": "precharge and equaliser",
    "kitrap_sram_detector": "bitline detector",
    "kitrap_sram_sense": "latch sense amplifier",
    "kitrap_sram_write": "write driver",
    "kitrap_sram_decoder": "decoder",
    "kitrap_sram_register": "input register",
    "kitrap_sram_control": "WLEN gate and delay",
    "kitrap_sram_output": "SR latch and DOUT buffer",
}

# inner nodes, as the slice's instance Xslice names them in a deck on the flat netlist
BITLINES = ("xslice.bl", "xslice.blb")
SAE = "xslice.sae"
WORD_LINE = "xslice.wl{word}"
STORED = ("xslice.x_column_x_row{word}_q", "xslice.x_column_x_row{word}_qb")
REGISTER = {"xslice.x_register_x_addr{bit}": "ADDR[{bit}]", "xslice.x_register_x_din": "DIN",
            "xslice.x_register_x_we": "WE"}
HELD = ("xslice.x_output_held", "xslice.x_output_held_b")     # DOUT equals held
PRECHARGE = "xslice.x_precharge_pch_b"                          # the precharge pfets' gate

# relaxed timing of the functional run
PERIOD = 6e-9
RAMP = 0.1e-9                 # 0 to 100 % of an input edge
LOAD = 5e-15                  # on DOUT
# At a 0.2 ns step limit ngspice's own step control gave word-line rise times of 117 to 218 ps where a
# 20 ps limit gives 40 ps, and its CLK to DOUT moved by up to 10%. At 20 ps it is still 1.2% and 8%
# from its values at 2 ps (ff, -40 C), which a 5 ps limit meets within 0.6%, at three times the time.
MAX_STEP = 20e-12
FINE_STEP = 5e-12
PRINT_STEP = 50e-12
LEAST_SPLIT = 0.1             # V, between the bitlines when SAE crosses half the supply
LEVEL = 0.1                   # share of the supply within which DOUT must lie at a rail


@dataclass(frozen=True)
class Cycle:
    index: int
    write: bool
    word: int
    value: int                # written, or expected from a read

    @property
    def text(self) -> str:
        return f"cycle {self.index}, {'write' if self.write else 'read'} of word {self.word}"


@dataclass
class Read:
    cycle: Cycle
    dout: int
    split: float              # V, in the direction of the expected value
    sae: float                # s after the rising clock edge
    access: float | None      # s, CLK to DOUT where DOUT switches
    word_line: float          # s, CLK to the word line
    word_line_rise: float     # s, 20 to 80 %


@dataclass
class Write:
    cycle: Cycle
    flip: float               # s, CLK to the written word's BL-side node crossing half the supply


@dataclass
class Functional:
    corner: str
    engine: str
    reads: list[Read] = field(default_factory=list)
    writes: list[Write] = field(default_factory=list)       # those that change their word
    seconds: float = 0.0
    max_step: float = MAX_STEP

    @property
    def least_split(self) -> Read:
        return min(self.reads, key=lambda read: read.split)

    @property
    def slowest(self) -> Read:
        return max((read for read in self.reads if read.access is not None), key=lambda read: read.access)

    @property
    def slowest_write(self) -> Write:
        return max(self.writes, key=lambda write: write.flip)


# netlist
def slice_spec(cell_file: Path = Path("cells/cells.toml"), source: str = SOURCE) -> CellSpec:
    """The slice as a cell whose instances are looked up in the leaf cells' own files."""
    _, specs = load_cells(cell_file)
    library = tuple(dict.fromkeys([source] + [spec.source for spec in specs.values() if spec.source != "kit"]))
    spec = CellSpec(SLICE, source, "", "DOUT", None, library=library)
    spec.ports = subckt_ports(cell_text(spec), SLICE)
    return spec


def flop_spec(cell_file: Path = Path("cells/cells.toml")) -> CellSpec:
    return load_cells(cell_file)[1][FLOP]


def check_netlist(spec: CellSpec):
    """Every block instanced and every net driven, before anything is simulated. m= on an own subcircuit
    and a subcircuit found nowhere stop in cell_deck and flatten."""
    from .spice import flatten

    # cell_deck keeps only the subcircuits that the slice reaches
    deck = cell_deck(spec)
    for block, what in BLOCKS.items():
        if block not in deck.subckts:
            raise NetlistError(f"slice {spec.name} in {spec.source}: block {block} ({what}) is not instanced")

    circuit = flatten(deck, top=spec.name.lower())
    driven = {port.lower() for port in spec.ports} | {"0"}
    driven.update(node for mos in circuit.mos for node in (mos.d, mos.s))
    driven.update(node for resistor in circuit.resistors for node in (resistor.a, resistor.b))
    driven.update(node for source in circuit.vsources + circuit.isources for node in (source.plus, source.minus))
    for mos in circuit.mos:
        for node in (mos.g, mos.b):
            if node not in driven:
                raise NetlistError(f"slice {spec.name} in {spec.source}: net {node} is "
                                   f"undriven (gate or body of {mos.name}, and no drain, source or port)")
    for capacitor in circuit.capacitors:
        for node in (capacitor.a, capacitor.b):
            if node not in driven:
                raise NetlistError(f"slice {spec.name} in {spec.source}: net {node} is "
                                   f"undriven (only capacitor {capacitor.name} is on it)")
    return circuit


# sequence
def parity(word: int) -> int:
    return bin(word).count("1") % 2


def neighbours(word: int, bits: int = 4) -> list[int]:
    """The words that differ from word in one address bit, lowest bit first."""
    return [word ^ (1 << bit) for bit in range(bits)]


def sequence(rows=(5,), words: int = WORDS) -> tuple[list[int], list[Cycle]]:
    """The starting contents and the cycles: every word written with a pattern and read, the same with the
    inverse, each row alternated with its neighbours (row, neighbour, row, neighbour: two writes of opposite
    values and two reads, for each value), and every word read at the end."""
    pattern = [parity(word) for word in range(words)]
    start = [1 - value for value in pattern]
    steps = []
    for values in (pattern, start):
        steps += [(True, word, values[word]) for word in range(words)]
        steps += [(False, word, None) for word in range(words)]
    for row in rows:
        for neighbour in neighbours(row, max(1, (words - 1).bit_length())):
            for value in (0, 1):
                steps += [(True, row, value), (True, neighbour, 1 - value), (False, row, None),
                          (False, neighbour, None)]
    steps += [(False, word, None) for word in range(words)]

    contents = list(start)
    cycles = []
    for index, (write, word, value) in enumerate(steps):
        if write:
            contents[word] = value
        cycles.append(Cycle(index, write, word, value if write else contents[word]))
    return start, cycles


# deck
def edge(index: int) -> float:
    """Time of the rising clock edge of a cycle; the first comes one period in."""
    return (index + 1) * PERIOD


def _pwl(name: str, node: str, levels: list[tuple[float, int]]) -> str:
    """A source that starts at its first level and ramps to each next level centred on its time."""
    points = [(0.0, levels[0][1])]
    for moment, level in levels[1:]:
        if level != points[-1][1]:
            points += [(moment - RAMP / 2, points[-1][1]), (moment + RAMP / 2, level)]
    text = " ".join(f"{moment:.6g} {{{level}*vdd}}" for moment, level in points)
    return f"V{name} {node} 0 PWL({text})"


def stimulus(cycles: list[Cycle], ports: dict[str, str], bits: int) -> str:
    clock = [(0.0, 0)]
    for cycle in cycles:
        clock += [(edge(cycle.index), 1), (edge(cycle.index) + PERIOD / 2, 0)]
    lines = [_pwl("clk", ports["CLK"], clock)]
    inputs = {f"{ADDRESS}[{bit}]": [(0.0, cycles[0].word >> bit & 1)] for bit in range(bits)}
    inputs["DIN"] = [(0.0, cycles[0].value if cycles[0].write else 0)]
    inputs["WE"] = [(0.0, int(cycles[0].write))]
    for cycle in cycles[1:]:
        change = edge(cycle.index) - PERIOD / 4
        for bit in range(bits):
            inputs[f"{ADDRESS}[{bit}]"].append((change, cycle.word >> bit & 1))
        inputs["DIN"].append((change, cycle.value if cycle.write else inputs["DIN"][-1][1]))
        inputs["WE"].append((change, int(cycle.write)))
    lines += [_pwl(_node(pin), ports[pin], levels) for pin, levels in inputs.items()]
    return "\n".join(lines)


def _node(port: str) -> str:
    return re.sub(r"[\[\]]", "", port.lower())


def initial_conditions(start: list[int], cycles: list[Cycle], flop: CellSpec, bits: int) -> str:
    """Each word at its start value, each flop holding 0 with its master on its input's first level, and DOUT
    at the opposite of the first read, so that the first read switches it."""
    levels = {}
    for word, value in enumerate(start):
        levels[STORED[0].format(word=word)] = value
        levels[STORED[1].format(word=word)] = 1 - value
    first = cycles[0]
    inputs = {f"{ADDRESS}[{bit}]": first.word >> bit & 1 for bit in range(bits)}
    inputs |= {"DIN": first.value if first.write else 0, "WE": int(first.write)}
    roles = {"master": "master", "!master": "master", "slave": "slave", "!slave": "slave"}
    for instance, pin in REGISTER.items():
        for bit in range(bits) if "{bit}" in instance else [None]:
            name = instance.format(bit=bit)
            params = latch_params(clock=False, data=inputs[pin.format(bit=bit)], state=False)
            for node, role in flop.latches.items():
                level = params[roles[role]]
                levels[f"{name}_{node}"] = 1 - level if role.startswith("!") else level
    first_read = next(cycle for cycle in cycles if not cycle.write)
    levels[HELD[0]] = 1 - first_read.value
    levels[HELD[1]] = first_read.value
    return ".ic " + " ".join(f"v({node})={{{level}*vdd}}" for node, level in levels.items())


def measures(initial: list[int], cycles: list[Cycle]) -> tuple[str, list[str]]:
    """.meas lines of every cycle, and the names that may be missing: a read whose SAE or DOUT never moves
    leaves its measure out, and the run then stops with the cycle."""
    lines, may_fail = [], []
    half = "{vdd/2}"
    previous = None
    contents = dict(enumerate(initial))
    for cycle in cycles:
        k, start = cycle.index, edge(cycle.index)
        end = start + PERIOD * 0.95
        word_line = WORD_LINE.format(word=cycle.word)
        lines.append(f".meas tran dout_{k} FIND v(dout) AT={end:.6g}")
        lines.append(f".meas tran released_{k} FIND v({word_line}) WHEN v({PRECHARGE})={{0.8*vdd}} FALL=1 "
                     f"TD={start + PERIOD / 2:.6g}")
        may_fail.append(f"released_{k}")
        if cycle.write:
            lines.append(f".meas tran saemax_{k} MAX v({SAE}) FROM={start:.6g} TO={end:.6g}")
            if contents[cycle.word] != cycle.value:
                lines.append(f".meas tran flip_{k} TRIG v(clk) VAL={half} RISE=1 TD={start - PERIOD / 4:.6g} "
                             f"TARG v({STORED[0].format(word=cycle.word)}) VAL={half} CROSS=1 TD={start:.6g}")
                may_fail.append(f"flip_{k}")
            contents[cycle.word] = cycle.value
            continue
        lines += [
            f".meas tran sae_{k} WHEN v({SAE})={half} RISE=1 TD={start:.6g}",
            f".meas tran bl_{k} FIND v({BITLINES[0]}) WHEN v({SAE})={half} RISE=1 TD={start:.6g}",
            f".meas tran blb_{k} FIND v({BITLINES[1]}) WHEN v({SAE})={half} RISE=1 TD={start:.6g}",
            f".meas tran wl_{k} TRIG v(clk) VAL={half} RISE=1 TD={start - PERIOD / 4:.6g} "
            f"TARG v({word_line}) VAL={half} RISE=1 TD={start:.6g}",
            f".meas tran wlrise_{k} TRIG v({word_line}) VAL={{0.2*vdd}} RISE=1 TD={start:.6g} "
            f"TARG v({word_line}) VAL={{0.8*vdd}} RISE=1 TD={start:.6g}",
        ]
        may_fail += [f"sae_{k}", f"bl_{k}", f"blb_{k}", f"wl_{k}", f"wlrise_{k}"]
        if previous is None or cycle.value != previous:
            lines.append(f".meas tran access_{k} TRIG v(clk) VAL={half} RISE=1 TD={start - PERIOD / 4:.6g} "
                         f"TARG v(dout) VAL={half} CROSS=1 TD={start:.6g}")
            may_fail.append(f"access_{k}")
        previous = cycle.value
    stop = edge(cycles[-1].index) + PERIOD
    for word in range(len(initial)):
        lines.append(f".meas tran stored_{word} FIND v({STORED[0].format(word=word)}) AT={stop - PERIOD / 10:.6g}")
    return "\n".join(lines), may_fail


def functional_deck(spec: CellSpec, corner, netlist: Path, folder: Path, rows=(5,), max_step: float = MAX_STEP):
    """The functional deck of a corner, with the starting contents, the cycles and the measures that may be
    missing."""
    bits = sum(1 for port in spec.ports if port.upper().startswith(f"{ADDRESS}["))
    words = 1 << bits
    start, cycles = sequence(rows, words)
    ports = {port: SUPPLIES.get(port.lower(), _node(port)) for port in spec.ports}
    lines, may_fail = measures(start, cycles)
    stop = edge(cycles[-1].index) + PERIOD + PRINT_STEP / 2
    models = kit.write_fet_library(corner.process, Path(folder) / "models")
    text = fill("functional.sp", title=f"{spec.name} functional run at {corner.name}", models=models,
                process=corner.process, netlist=Path(netlist).resolve(), temp=f"{corner.temp:g}",
                vdd=f"{corner.vdd:g}", stimulus=stimulus(cycles, ports, bits),
                ports=" ".join(ports[port] for port in spec.ports), cell=spec.name, load=f"{LOAD:g}",
                ic=initial_conditions(start, cycles, flop_spec(), bits), step=f"{PRINT_STEP:g}",
                stop=f"{stop:.6g}", max_step=f"{max_step:g}", measures=lines)
    deck = write_deck(Path(folder) / f"functional_{corner.name}.sp", text)
    return deck, start, cycles, may_fail


# run
def functional_run(spec: CellSpec, corner, netlist: Path, engine: str, tables, folder: Path,
                   rows=(5,), max_step: float = MAX_STEP) -> Functional:
    """Run the functional deck in one engine and hold every cycle to the rule; the first cycle that breaks
    it stops the corner."""
    deck, start, cycles, may_fail = functional_deck(spec, corner, netlist, folder, rows, max_step)
    started = time.perf_counter()
    found = run_deck(deck, [{}], engine, tables, may_fail=may_fail)[0]
    seconds = time.perf_counter() - started
    result = judge(start, cycles, found, corner.vdd, f"functional run at {corner.name} ({engine})")
    result.corner, result.engine, result.seconds, result.max_step = corner.name, engine, seconds, max_step
    return result


def judge(initial: list[int], cycles: list[Cycle], found: dict, vdd: float, where: str) -> Functional:
    result = Functional("", "")
    held = None
    contents = dict(enumerate(initial))
    for cycle in cycles:
        k, start = cycle.index, edge(cycle.index)
        what = f"{where}: {cycle.text}"
        dout = _level(found.get(f"dout_{k}"), vdd, f"{what}: DOUT")
        word_line = WORD_LINE.format(word=cycle.word)
        released = found.get(f"released_{k}")
        if released is None:
            raise FunctionalError(f"{what}: precharge (node {PRECHARGE}) never turns on after CLK falls")
        if released > LEVEL * vdd:
            raise FunctionalError(f"{what}: precharge (node {PRECHARGE}) turns on while the word line (node "
                                  f"{word_line}) is at {released:.3f} V")
        if cycle.write:
            highest = _measured(found, f"saemax_{k}", what)
            if highest > vdd / 2:
                raise FunctionalError(f"{what}: SAE (node {SAE}) fired on a write, reaching {highest:.3f} V")
            if held is not None and dout != held:
                raise FunctionalError(f"{what}: DOUT changed from {held} to {dout} on a write")
            if contents[cycle.word] != cycle.value:
                flip = found.get(f"flip_{k}")
                if flip is None or flip > PERIOD / 2:
                    raise FunctionalError(f"{what}: the word (node {STORED[0].format(word=cycle.word)}) does not "
                                          f"flip to {cycle.value} while CLK is high")
                result.writes.append(Write(cycle, flip))
            contents[cycle.word] = cycle.value
            continue

        fired = found.get(f"sae_{k}")
        if fired is None or not start < fired < start + PERIOD / 2:
            raise FunctionalError(f"{what}: SAE (node {SAE}) never fires while CLK is high")
        split = (_measured(found, f"bl_{k}", what) - _measured(found, f"blb_{k}", what)) * (1 if cycle.value else -1)
        if dout != cycle.value:
            raise FunctionalError(f"{what}: expected {cycle.value}, read {dout}, split at SAE {split * 1e3:.0f} mV")
        if split < LEAST_SPLIT:
            raise FunctionalError(f"{what}: split at SAE {split * 1e3:.0f} mV is below {LEAST_SPLIT * 1e3:.0f} mV "
                                  f"(read {dout}, expected {cycle.value})")
        switches = held is None or cycle.value != held
        access = found.get(f"access_{k}")
        if switches and (access is None or access > PERIOD):
            raise FunctionalError(f"{what}: DOUT (node dout) never switches to {cycle.value}")
        if found.get(f"wl_{k}") is None or found.get(f"wlrise_{k}") is None:
            raise FunctionalError(f"{what}: the word line (node {word_line}) never rises")
        result.reads.append(Read(cycle, dout, split, fired - start, access if switches else None,
                                 found[f"wl_{k}"], found[f"wlrise_{k}"]))
        held = dout

    contents = {}
    for cycle in cycles:
        if cycle.write:
            contents[cycle.word] = cycle.value
    for word, value in sorted(contents.items()):
        stored = _level(found.get(f"stored_{word}"), vdd, f"{where}: at the end, word {word}")
        if stored != value:
            raise FunctionalError(f"{where}: at the end, word {word} holds {stored}, expected {value}")
    return result


def _measured(found: dict, name: str, what: str) -> float:
    if found.get(name) is None:
        raise FunctionalError(f"{what}: measure {name} was not found")
    return found[name]


def _level(volts: float | None, vdd: float, what: str) -> int:
    if volts is None:
        raise FunctionalError(f"{what} was not measured")
    if volts > (1 - LEVEL) * vdd:
        return 1
    if volts < LEVEL * vdd:
        return 0
    raise FunctionalError(f"{what} is {volts:.3f} V, within neither {LEVEL:.0%} of a rail")


def functional_summary(result: Functional) -> str:
    least, slowest, write = result.least_split, result.slowest, result.slowest_write
    return (f"{len(result.reads)} reads correct, least split {least.split * 1e3:.0f} mV ({least.cycle.text}), "
            f"slowest CLK to DOUT {slowest.access * 1e12:.1f} ps ({slowest.cycle.text}: word line at "
            f"{slowest.word_line * 1e12:.1f} ps, SAE at {slowest.sae * 1e12:.1f} ps), slowest write "
            f"{write.flip * 1e12:.1f} ps to the flip ({write.cycle.text}), {result.seconds:.0f} s")


# read access, pin capacitance, leakage and energy
# CLK transition (ns) of the access table. DOUT's loads run geometrically from FIRST_LOAD to its
# max_capacitance in LOAD_POINTS points.
TRANSITION = (0.01, 0.5, 1.5)
FIRST_LOAD = 0.0005           # pF
LOAD_POINTS = 3
SIDE_POINT = (1, 1)           # table position at which the side states are compared
HIGH = 4e-9                   # CLK high past its ramp in a first window
LOW = 3e-9                    # CLK low past its ramp, in which the bitlines are precharged
RETRIES = 3                   # doublings of the high phase before an unsettled point stops the corner
CYCLE_STEP = 5e-12            # print step and step limit of the cycle decks
PINCAP_TRANSITION = 0.1       # ns, the input slew of the pin capacitance runs
HOLD = 2e-9                   # an input's level between its two edges in the pin capacitance runs
LEAKAGE_TIME = 2e-9
# Held with CLK low, the state that a memory spends most of its time in. With CLK high at ss, 125 C, our
# solver's operating point took the sense amplifier's tail outside its table.
LEAKAGE_STATES = ("!CLK&!WE&!DOUT", "!CLK&!WE&DOUT", "!CLK&WE&DOUT")


@dataclass(frozen=True)
class Access:
    """One cycle from a known state: a read of value from word, with every other word holding the opposite
    and DOUT starting at the opposite, or a write of value into word, which then holds the opposite. The
    address registers already hold the word. With every address bit switching, the stack nodes of the row
    just deselected fall to -0.61 V at ff, -40 C in ngspice, past our tables' reach of 0.6 V forward,
    while CLK to DOUT moves by less than 0.2 ps at tt and ff."""
    word: int
    value: int
    write: bool = False

    @property
    def text(self) -> str:
        return f"{'write of' if self.write else 'read of'} {self.value} {'into' if self.write else 'from'} " \
               f"word {self.word}"


@dataclass
class CycleResult:
    access: Access
    transition_ns: float      # CLK
    load_pf: float
    delay: float | None       # ns, CLK to DOUT
    slew: float | None        # ns, DOUT 20 to 80 %
    split: float | None       # V, at SAE on a read
    rise_energy: float        # pJ, CLK rise to CLK fall
    fall_energy: float        # pJ, CLK fall to the end of the precharge
    clk_rise: float           # pF, CLK's charge over its rising swing
    clk_fall: float           # pF


def side_states(words: int = WORDS) -> list[Access]:
    """Every word read with each value."""
    return [Access(word, value) for word in range(words) for value in (0, 1)]


def slowest(results: list[CycleResult], where: str) -> CycleResult:
    """The read with the largest CLK to DOUT."""
    reads = [result for result in results if result.delay is not None]
    if not reads:
        raise MeasureError(f"{where}: no read to choose the slowest side state from")
    return max(reads, key=lambda result: result.delay)


def address_bits(spec: CellSpec) -> int:
    return sum(1 for port in spec.ports if port.upper().startswith(f"{ADDRESS}["))


def register_ic(flop: CellSpec, bits: int, clock_high: bool = False) -> list[str]:
    """.ic of every register latch from parameters: the master at the input's level (n_PIN) while CLK is
    low, and the slave at the level before the edge (p_PIN); with CLK high both hold n_PIN."""
    levels = []
    for instance, pin in REGISTER.items():
        for bit in range(bits) if "{bit}" in instance else [None]:
            name = _node(pin.format(bit=bit))
            for node, role in flop.latches.items():
                param = f"n_{name}" if role.endswith("master") or clock_high else f"p_{name}"
                level = f"(1-{param})" if role.startswith("!") else param
                levels.append(f"v({instance.format(bit=bit)}_{node})={{{level}*vdd}}")
    return levels


def word_ic(words: int) -> list[str]:
    """Every word from its parameter, and both bitlines precharged, as they are while CLK is low."""
    levels = [f"v({node})={{vdd}}" for node in BITLINES]
    for word in range(words):
        levels.append(f"v({STORED[0].format(word=word)})={{q{word}*vdd}}")
        levels.append(f"v({STORED[1].format(word=word)})={{(1-q{word})*vdd}}")
    return levels


def ic_lines(levels: list[str], per_line: int = 4) -> str:
    return "\n".join(".ic " + " ".join(levels[start:start + per_line]) for start in range(0, len(levels), per_line))


def param_line(names: list[str]) -> str:
    return ".param " + " ".join(f"{name}=0" for name in names)


def input_names(bits: int) -> list[str]:
    return [_node(f"{ADDRESS}[{bit}]") for bit in range(bits)] + ["din", "we"]


def cycle_deck(spec: CellSpec, corner, netlist: Path, folder: Path) -> Path:
    bits = address_bits(spec)
    words = 1 << bits
    ports = {port: SUPPLIES.get(port.lower(), _node(port)) for port in spec.ports}
    names = input_names(bits)
    levels = [f"n_{name}" for name in names] + [f"p_{name}" for name in names] + \
        [f"q{word}" for word in range(words)] + ["held"]
    inputs = "\n".join(f"V{name} {name} 0 {{n_{name}*vdd}}" for name in names)
    ic = ic_lines(word_ic(words) + register_ic(flop_spec(), bits) +
                  [f"v({HELD[0]})={{held*vdd}}", f"v({HELD[1]})={{(1-held)*vdd}}"])
    stored = "\n".join(f".meas tran stored_{word} FIND v({STORED[0].format(word=word)}) AT={{window}}"
                       for word in range(words))
    stored += "\n.meas tran clk_rise INTEG i(vclk) FROM=0 TO={fall}\n.meas tran clk_fall INTEG i(vclk) " \
              "FROM={fall} TO={window}"
    models = kit.write_fet_library(corner.process, Path(folder) / "models")
    text = fill("slice_cycle.sp", title=f"{spec.name} cycle at {corner.name}", models=models,
                process=corner.process, netlist=Path(netlist).resolve(), temp=f"{corner.temp:g}",
                vdd=f"{corner.vdd:g}", slew=f"{TRANSITION[0] * 1e-9:g}", load=f"{FIRST_LOAD * 1e-12:g}",
                high=f"{HIGH:g}", low=f"{LOW:g}", start=f"{START:g}", levels=param_line(levels), inputs=inputs,
                ports=" ".join(ports[port] for port in spec.ports), cell=spec.name, ic=ic,
                step=f"{CYCLE_STEP:g}", max_step=f"{CYCLE_STEP:g}", sae=SAE, bl=BITLINES[0], blb=BITLINES[1],
                stored=stored)
    return write_deck(Path(folder) / f"{spec.name}.cycle.sp", text)


def cycle_params(access: Access, bits: int, transition_ns: float, load_pf: float, high: float = HIGH) -> dict:
    words = 1 << bits
    params = {"slew": transition_ns * 1e-9, "load": load_pf * 1e-12, "high": high}
    previous = access.word
    for bit in range(bits):
        name = _node(f"{ADDRESS}[{bit}]")
        params[f"n_{name}"], params[f"p_{name}"] = access.word >> bit & 1, previous >> bit & 1
    params |= {"n_din": access.value if access.write else 0, "p_din": 0, "n_we": int(access.write), "p_we": 0}
    for word in range(words):
        params[f"q{word}"] = 1 - access.value
    if not access.write:
        params[f"q{access.word}"] = access.value
    params["held"] = 1 - access.value
    return params


def point_text(access: Access, params: dict) -> str:
    return f"{access.text}, CLK transition {params['slew'] * 1e9:g} ns, DOUT load {params['load'] * 1e12:g} pF"


def settled(result: dict, access: Access, vdd: float) -> bool:
    """DOUT at its rail by the time CLK falls: the read's value, or on a write the level it held."""
    rail = vdd * (1 - access.value if access.write else access.value)
    return result["settled"] is not None and abs(result["settled"] - rail) <= LEVEL * vdd


def cycle_runs(deck: Path, accesses: list[Access], params: list[dict], vdd: float, engine: str, tables,
               where: str) -> tuple[list[dict], list[dict]]:
    """Each cycle in the window of its parameters; one whose DOUT has not reached its rail when CLK falls runs
    again with twice the high phase, up to RETRIES times, and then the corner stops."""
    params = [dict(entry) for entry in params]
    results: list[dict] = [{}] * len(accesses)
    waiting = list(range(len(accesses)))
    for attempt in range(RETRIES + 1):
        found = run_deck(deck, [params[member] for member in waiting], engine, tables, may_fail=CYCLE_MAY_FAIL)
        longer = []
        for member, result in zip(waiting, found):
            results[member] = result
            if not accesses[member].write and not settled(result, accesses[member], vdd):
                longer.append(member)
        if not longer:
            return results, params
        if attempt == RETRIES:
            break
        waiting = longer
        for member in longer:
            params[member] = {**params[member], "high": 2 * params[member]["high"]}
    member = longer[0]
    level = results[member]["settled"]
    raise MeasureError(f"{where}: DOUT never switches in the window for {point_text(accesses[member], params[member])}"
                       f": it is at {'no level' if level is None else f'{level:.3f} V'} when CLK falls, "
                       f"{params[member]['high'] * 1e9:g} ns past its ramp, after {RETRIES} lengthenings")


CYCLE_MAY_FAIL = ("delay", "transition", "bl", "blb")


def judge_cycle(result: dict, access: Access, params: dict, vdd: float, where: str) -> CycleResult:
    """A read must switch DOUT the right way with a split of LEAST_SPLIT at SAE; a write must flip its word
    without firing SAE or moving DOUT. Every other word keeps its value, and the bitlines are precharged
    again by the end of the cycle."""
    what = f"{where}: {point_text(access, params)}"
    words = sum(1 for name in params if re.fullmatch(r"q\d+", name))
    for word in range(words):
        expected = access.value if word == access.word else 1 - access.value
        if _level(result.get(f"stored_{word}"), vdd, f"{what}: word {word} at the end") != expected:
            raise MeasureError(f"{what}: word {word} does not hold {expected} at the end of the cycle")
    for name in ("bl_end", "blb_end"):
        if result[name] < (1 - LEVEL) * vdd:
            raise MeasureError(f"{what}: the bitlines are not precharged at the end of the cycle "
                               f"({name[:-4].upper()} at {result[name]:.3f} V)")
    rail = vdd * (1 - access.value if access.write else access.value)
    for name, moment in (("settled", "when CLK falls"), ("ended", "at the end of the cycle")):
        if result[name] is None or abs(result[name] - rail) > LEVEL * vdd:
            level = "not measured" if result[name] is None else f"{result[name]:.3f} V"
            raise MeasureError(f"{what}: DOUT is {level} {moment}, not at {rail:g} V")
    split = delay = slew = None
    if access.write:
        if result["sae"] > vdd / 2:
            raise MeasureError(f"{what}: SAE fired on a write")
    else:
        if result["delay"] is None or result["transition"] is None:
            raise MeasureError(f"{what}: DOUT never switches")
        if (result["transition"] > 0) != bool(access.value):
            raise MeasureError(f"{what}: DOUT moved the wrong way")
        if result["bl"] is None or result["blb"] is None:
            raise MeasureError(f"{what}: SAE never fires")
        split = (result["bl"] - result["blb"]) * (1 if access.value else -1)
        if split < LEAST_SPLIT:
            raise MeasureError(f"{what}: split at SAE {split * 1e3:.0f} mV is below {LEAST_SPLIT * 1e3:.0f} mV")
        delay, slew = result["delay"] * 1e9, abs(result["transition"]) * 1e9
    fall = START + params["slew"] / 0.6 + params["high"]
    window = fall + params["slew"] / 0.6 + LOW
    leak = -result["idle"] * vdd
    load = params["load"] * result["settled"] * vdd if (not access.write and access.value) else 0.0
    rise_energy = (-result["high_charge"] * vdd - leak * fall - load) * 1e12
    fall_energy = (-result["low_charge"] * vdd - leak * (window - fall)) * 1e12
    return CycleResult(access, params["slew"] * 1e9, params["load"] * 1e12, delay, slew, split, rise_energy,
                       fall_energy, capacitance(result["clk_rise"], True, vdd, what),
                       capacitance(result["clk_fall"], False, vdd, what))


def capacitance(charge: float | None, rises: bool, vdd: float, where: str) -> float:
    """pF, the charge that a pin's source gives over its swing."""
    if charge is None:
        raise MeasureError(f"{where}: a pin's charge was not measured")
    value = charge / (-vdd if rises else vdd) * 1e12
    if not value > 0:
        raise MeasureError(f"{where}: charge {charge:.4g} C over a {'rising' if rises else 'falling'} swing gives "
                           f"no positive capacitance")
    return value


@dataclass
class Runs:
    """Cycles as run: each access with the parameters of the window it settled in, and its figures."""
    accesses: list[Access]
    params: list[dict]
    results: list[CycleResult]


def run_cycles(deck: Path, accesses: list[Access], params: list[dict], vdd: float, engine: str, tables,
               where: str, runs: list | None = None) -> list[CycleResult]:
    """Judged cycles; with runs given, the accesses, their settled parameters and results are added to it."""
    found, params = cycle_runs(deck, accesses, params, vdd, engine, tables, where)
    results = [judge_cycle(result, access, entry, vdd, where) for result, access, entry in zip(found, accesses, params)]
    if runs is not None:
        runs.append(Runs(list(accesses), params, results))
    return results


def load_index(max_capacitance: float, first: float = FIRST_LOAD, points: int = LOAD_POINTS) -> list[float]:
    if not max_capacitance > first:
        raise MeasureError(f"max_capacitance {max_capacitance:g} pF lies below the first load {first:g} pF")
    ratio = (max_capacitance / first) ** (1 / (points - 1))
    return [float(f"{first * ratio ** step:.4g}") for step in range(points - 1)] + [float(f"{max_capacitance:.4g}")]


@dataclass
class Characterised:
    """A corner's figures, as the flow and the report take them."""
    cell: Cell
    sides: list[CycleResult]
    table: list[CycleResult]          # the rising edge's points, then the falling edge's, row by row
    worst: dict[int, Access]          # DOUT's new value -> the slowest side state of that edge
    max_capacitance: float
    deck: Path | None = None          # the cycle deck
    runs: dict[str, Runs] = field(default_factory=dict)   # sides, table and writes, as run


def characterise_slice(spec: CellSpec, corner, netlist: Path, engine: str, tables, folder: Path,
                       max_transition: float, load_limit: float) -> Characterised:
    """The slice's cell at a corner: for each edge of DOUT the side state with the slowest CLK to DOUT,
    DOUT's max_capacitance, the access tables at those side states, pin capacitance, leakage, and the
    energy of a read and of a write."""
    where = f"{spec.name} at {corner.name}"
    bits = address_bits(spec)
    deck = cycle_deck(spec, corner, netlist, folder)

    sides = side_states(1 << bits)
    side_transition, side_load = TRANSITION[SIDE_POINT[0]], load_index(load_limit)[SIDE_POINT[1]]
    runs: list[Runs] = []
    side_results = run_cycles(deck, sides, [cycle_params(access, bits, side_transition, side_load)
                                            for access in sides], corner.vdd, engine, tables, where, runs)
    worst = {value: slowest([result for result in side_results if result.access.value == value], where).access
             for value in (1, 0)}

    def transition_at(load: float) -> float:
        found = run_cycles(deck, list(worst.values()), [cycle_params(access, bits, TRANSITION[-1], load)
                                                        for access in worst.values()], corner.vdd, engine, tables,
                           where)
        return max(result.slew for result in found)

    limit = search_load(transition_at, (FIRST_LOAD, load_limit), max_transition, where)
    loads = load_index(limit)
    points = [(access, row, column) for access in worst.values() for row in range(len(TRANSITION))
              for column in range(len(loads))]
    table = run_cycles(deck, [access for access, _, _ in points],
                       [cycle_params(access, bits, TRANSITION[row], loads[column]) for access, row, column in points],
                       corner.vdd, engine, tables, where, runs)
    writes = [(Access(worst[1].word, value, write=True), row) for row in range(len(TRANSITION)) for value in (0, 1)]
    written = run_cycles(deck, [access for access, _ in writes],
                         [cycle_params(access, bits, TRANSITION[row], loads[SIDE_POINT[1]]) for access, row in writes],
                         corner.vdd, engine, tables, where, runs)
    middle = [[result for (access, row, column), result in zip(points, table) if (row, column) == (line, SIDE_POINT[1])]
              for line in range(len(TRANSITION))]
    reads = [most_energy(results, where) for results in middle]
    writes = [most_energy([result for (_, row), result in zip(writes, written) if row == line], where)
              for line in range(len(TRANSITION))]
    clock = Pin("CLK", "input", clock=True, rise_capacitance=max(result.clk_rise for result in side_results),
                fall_capacitance=max(result.clk_fall for result in side_results),
                power=[energy_tables("!WE", reads), energy_tables("WE", writes)])
    clock.capacitance = max(clock.rise_capacitance, clock.fall_capacitance)
    pins = [clock] + input_pins(spec, corner, netlist, engine, tables, folder)
    pins.append(Pin("DOUT", "output", max_capacitance=limit, arcs=[access_arc(table, loads)]))
    cell = Cell(spec.name, 0.0, pins, leakage(spec, corner, netlist, engine, tables, folder),
                memory={"type": "ram", "address_width": bits, "word_width": 1})
    return Characterised(cell, side_results, table, worst, limit, deck, dict(zip(("sides", "table", "writes"), runs)))


def energy_tables(when: str, results: list[CycleResult]) -> PinPower:
    """CLK's rise and fall energy over its transition, one cycle for each entry of the index."""
    index = [result.transition_ns for result in results]
    return PinPower(when, Table(index, [], [[result.rise_energy] for result in results]),
                    Table(index, [], [[result.fall_energy] for result in results]))


def most_energy(results: list[CycleResult], where: str) -> CycleResult:
    """The cycle whose CLK rise and fall together take the most energy."""
    if not results:
        raise MeasureError(f"{where}: no cycle to take the energy from")
    return max(results, key=lambda result: result.rise_energy + result.fall_energy)


def access_arc(table: list[CycleResult], loads: list[float]) -> Arc:
    """The rising_edge arc from CLK to DOUT: cell_rise and rise_transition from the reads of a 1 at the
    rising edge's slowest side state, cell_fall and fall_transition from the reads of a 0 at the falling
    edge's."""
    arc = Arc(related_pin="CLK", timing_type="rising_edge", timing_sense="non_unate")
    size = len(TRANSITION) * len(loads)
    for value in (1, 0):
        results = [result for result in table if result.access.value == value]
        if len(results) != size:
            raise MeasureError(f"the access table of DOUT {'rising' if value else 'falling'} holds {len(results)} "
                               f"points, not {size}")
        delays = [[results[row * len(loads) + column].delay for column in range(len(loads))]
                  for row in range(len(TRANSITION))]
        slews = [[results[row * len(loads) + column].slew for column in range(len(loads))]
                 for row in range(len(TRANSITION))]
        tables = (Table(list(TRANSITION), list(loads), delays), Table(list(TRANSITION), list(loads), slews))
        if value:
            arc.cell_rise, arc.rise_transition = tables
        else:
            arc.cell_fall, arc.fall_transition = tables
    return arc


def _fields(spec: CellSpec, corner, netlist: Path, folder: Path, title: str) -> dict:
    ports = {port: SUPPLIES.get(port.lower(), _node(port)) for port in spec.ports}
    models = kit.write_fet_library(corner.process, Path(folder) / "models")
    return dict(title=f"{spec.name} {title} at {corner.name}", models=models, process=corner.process,
                netlist=Path(netlist).resolve(), temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
                ports=" ".join(ports[port] for port in spec.ports), cell=spec.name)


def state_ic(bits: int, clock_high: bool = False) -> str:
    words = 1 << bits
    return ic_lines(word_ic(words) + register_ic(flop_spec(), bits, clock_high) +
                    [f"v({HELD[0]})={{held*vdd}}", f"v({HELD[1]})={{(1-held)*vdd}}"])


def state_names(bits: int) -> list[str]:
    names = input_names(bits)
    return [f"n_{name}" for name in names] + [f"p_{name}" for name in names] + \
        [f"q{word}" for word in range(1 << bits)] + ["held"]


def pincap_deck(spec: CellSpec, corner, netlist: Path, folder: Path) -> Path:
    bits = address_bits(spec)
    names = input_names(bits)
    inputs = "\n".join(f"V{name} {name} 0 PWL(0 {{n_{name}*vdd}} {{start}} {{n_{name}*vdd}} {{start+ramp}} "
                       f"{{s_{name}*vdd}} {{back}} {{s_{name}*vdd}} {{back+ramp}} {{n_{name}*vdd}})" for name in names)
    measures = "\n".join(f".meas tran {name}_rise INTEG i(v{name}) FROM=0 TO={{back}}\n"
                         f".meas tran {name}_fall INTEG i(v{name}) FROM={{back}} TO={{window}}" for name in names)
    text = fill("slice_pincap.sp", **_fields(spec, corner, netlist, folder, "pin capacitance"),
                slew=f"{PINCAP_TRANSITION * 1e-9:g}", hold=f"{HOLD:g}", start=f"{START:g}",
                levels=param_line(state_names(bits) + [f"s_{name}" for name in names]), inputs=inputs,
                load=f"{LOAD:g}", ic=state_ic(bits), step=f"{CYCLE_STEP:g}", max_step=f"{CYCLE_STEP * 4:g}",
                measures=measures)
    return write_deck(Path(folder) / f"{spec.name}.pincap.sp", text)


def pincap_params(bits: int, pin: str) -> dict:
    """pin rises from 0 and falls back with every other input low, the parity pattern stored, the registers
    holding 0 and DOUT at 0."""
    names = input_names(bits)
    params = {name: 0 for name in state_names(bits)} | {f"s_{name}": 0 for name in names}
    for word in range(1 << bits):
        params[f"q{word}"] = parity(word)
    params[f"s_{pin}"] = 1
    return params


def input_pins(spec: CellSpec, corner, netlist: Path, engine: str, tables, folder: Path) -> list[Pin]:
    """Each address bit, DIN and WE: the charge that its source gives over a rising and a falling swing while
    CLK is low."""
    where = f"{spec.name} at {corner.name}"
    bits = address_bits(spec)
    deck = pincap_deck(spec, corner, netlist, folder)
    names = input_names(bits)
    results = run_deck(deck, [pincap_params(bits, name) for name in names], engine, tables)
    pins = []
    for port, name, result in zip([f"{ADDRESS}[{bit}]" for bit in range(bits)] + ["DIN", "WE"], names, results):
        rise = capacitance(result[f"{name}_rise"], True, corner.vdd, f"{where}: {port}")
        fall = capacitance(result[f"{name}_fall"], False, corner.vdd, f"{where}: {port}")
        pins.append(Pin(port, "input", capacitance=max(rise, fall), rise_capacitance=rise, fall_capacitance=fall))
    return pins


def leakage_deck(spec: CellSpec, corner, netlist: Path, folder: Path, gmin: float) -> Path:
    bits = address_bits(spec)
    names = input_names(bits)
    inputs = "\n".join(f"V{name} {name} 0 {{n_{name}*vdd}}" for name in names)
    text = fill("slice_leakage.sp", **_fields(spec, corner, netlist, folder, "leakage"),
                levels=param_line(["clk"] + state_names(bits)), inputs=inputs, ic=state_ic(bits),
                gmin=f"{gmin!r}", step=f"{CYCLE_STEP:g}", tstop=f"{LEAKAGE_TIME:g}")
    return write_deck(Path(folder) / f"{spec.name}.leakage.sp", text)


def leakage_params(bits: int, state: str) -> dict:
    """CLK low, the address at 0, DIN low and the parity pattern stored, with WE and DOUT as the state gives
    them. The registers' slaves hold 0."""
    match = re.fullmatch(r"!CLK&(!?)WE&(!?)DOUT", state)
    if not match:
        raise MeasureError(f"no leakage state {state!r}")
    params = {"clk": 0} | {name: 0 for name in state_names(bits)}
    for word in range(1 << bits):
        params[f"q{word}"] = parity(word)
    params["n_we"] = int(not match[1])
    params["held"] = int(not match[2])
    return params


def leakage(spec: CellSpec, corner, netlist: Path, engine: str, tables, folder: Path,
            states=LEAKAGE_STATES) -> list[Leakage]:
    from .tables import GMIN

    where = f"{spec.name} at {corner.name}"
    bits = address_bits(spec)
    deck = leakage_deck(spec, corner, netlist, folder, GMIN)
    results = run_deck(deck, [leakage_params(bits, state) for state in states], engine, tables)
    found = []
    for state, result in zip(states, results):
        value = -result["supply"] * corner.vdd * 1e9
        if value < 0:
            raise MeasureError(f"{where}: leakage current {result['supply']:.4g} A in state {state} flows the wrong "
                               f"way through the supplies")
        found.append(Leakage(state, value))
    return found
