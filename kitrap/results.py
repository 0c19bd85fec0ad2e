"""Characterised figures in library units, as the Liberty and Verilog writers take them."""

from dataclasses import dataclass, field


@dataclass
class Table:
    index_1: list[float]          # input transition, ns
    index_2: list[float]          # output load, pF (or related pin transition for constraints)
    values: list[list[float]]     # ns, one row for each index_1 entry


@dataclass
class Arc:
    related_pin: str
    timing_type: str = "combinational"   # combinational, rising_edge, setup_rising, hold_rising
    timing_sense: str = "negative_unate"
    when: str | None = None
    cell_rise: Table | None = None
    cell_fall: Table | None = None
    rise_transition: Table | None = None
    fall_transition: Table | None = None
    rise_constraint: Table | None = None
    fall_constraint: Table | None = None
    rise_power: Table | None = None      # pJ (pF * V^2) for one output transition
    fall_power: Table | None = None


@dataclass
class PinPower:
    """Internal energy of an input pin's own edges, in a state: a memory's read and write on its clock."""
    when: str
    rise: "Table"                        # pJ for one rising edge, over the pin's own transition
    fall: "Table"                        # pJ for one falling edge


@dataclass
class Pin:
    name: str
    direction: str                       # input or output
    capacitance: float | None = None     # pF
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    function: str | None = None
    clock: bool = False
    max_capacitance: float | None = None
    arcs: list[Arc] = field(default_factory=list)
    power: list[PinPower] = field(default_factory=list)


@dataclass
class Leakage:
    when: str
    value: float                         # nW


@dataclass
class Cell:
    name: str
    area: float
    pins: list[Pin]
    leakage: list[Leakage] = field(default_factory=list)
    ff: dict | None = None               # {"iq": "IQ", "iqn": "IQN", "clocked_on": "CLK", "next_state": "D"}
    memory: dict | None = None           # {"type": "ram", "address_width": 4, "word_width": 1}

    @property
    def cell_leakage_power(self) -> float:
        return sum(item.value for item in self.leakage) / len(self.leakage) if self.leakage else 0.0


@dataclass
class Library:
    name: str
    process: str
    vdd: float
    temp: float
    cells: list[Cell]
    generator: str = ""                  # command line that wrote it
    default_max_transition: float | None = None   # ns
    left_out: str = ""                   # why a library of a corner holds no cell
