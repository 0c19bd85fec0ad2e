"""The SRAM slice: its netlist, and the functional run that every corner must pass before it is characterised."""

import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import kit
from .cells import SUPPLIES, CellSpec, cell_deck, cell_text, load_cells, subckt_ports
from .decks import fill, latch_params, run_deck, write_deck
from .errors import FunctionalError, NetlistError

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
