"""Made-up libraries for the Liberty, Verilog and mapping tests. No number here is characterised."""

from kitrap.results import Arc, Cell, Leakage, Library, Pin, Table

TRANSITION = [0.01, 0.05, 0.2, 1.5]
LOAD = [0.0005, 0.005, 0.05]


def delay_table(base, slope, load_slope):
    # every entry differs, so a swapped axis or row shows up
    values = [[round(base + slope * transition + load_slope * load + 0.0001 * (row * 3 + column), 6)
               for column, load in enumerate(LOAD)]
              for row, transition in enumerate(TRANSITION)]
    return Table(list(TRANSITION), list(LOAD), values)


def combinational_arc(pin, base):
    return Arc(pin, timing_sense="negative_unate",
               cell_rise=delay_table(base, 0.3, 4.0), cell_fall=delay_table(base * 0.8, 0.25, 3.0),
               rise_transition=delay_table(base * 1.5, 0.5, 6.0),
               fall_transition=delay_table(base * 1.2, 0.4, 5.0))


def inverter(name="kitrap_inv_1"):
    return Cell(name, 3.7536, [
        Pin("A", "input", capacitance=0.00231, rise_capacitance=0.00239, fall_capacitance=0.00222),
        Pin("Y", "output", function="!A", max_capacitance=0.1813, arcs=[combinational_arc("A", 0.021)]),
    ], [Leakage("A", 0.0105), Leakage("!A", 0.000196)])


def buffer(name="kitrap_buf_1"):
    arc = combinational_arc("A", 0.052)
    arc.timing_sense = "positive_unate"
    return Cell(name, 3.7536, [
        Pin("A", "input", capacitance=0.00175, rise_capacitance=0.00178, fall_capacitance=0.00171),
        Pin("X", "output", function="A", max_capacitance=0.2, arcs=[arc]),
    ], [Leakage("A", 0.0152), Leakage("!A", 0.0113)])


def nand2(name="kitrap_nand2_1"):
    return Cell(name, 3.7536, [
        Pin("A", "input", capacitance=0.00237, rise_capacitance=0.00241, fall_capacitance=0.00232),
        Pin("B", "input", capacitance=0.00232, rise_capacitance=0.00236, fall_capacitance=0.00228),
        Pin("Y", "output", function="!(A&B)", max_capacitance=0.1813,
            arcs=[combinational_arc("A", 0.027), combinational_arc("B", 0.031)]),
    ], [Leakage("!A&!B", 0.0021), Leakage("!A&B", 0.0033), Leakage("A&!B", 0.0041), Leakage("A&B", 0.0173)])


def nand3(name="kitrap_nand3_1"):
    return Cell(name, 5.0048, [
        Pin("A", "input", capacitance=0.00233, rise_capacitance=0.00238, fall_capacitance=0.00229),
        Pin("B", "input", capacitance=0.00236, rise_capacitance=0.00240, fall_capacitance=0.00231),
        Pin("C", "input", capacitance=0.00239, rise_capacitance=0.00243, fall_capacitance=0.00234),
        Pin("Y", "output", function="!(A&B&C)", max_capacitance=0.1813,
            arcs=[combinational_arc("A", 0.034), combinational_arc("B", 0.038), combinational_arc("C", 0.041)]),
    ], [Leakage("!A&!B&!C", 0.0011), Leakage("A&B&C", 0.0214)])


def flop(name="kitrap_dff_1"):
    slews = [0.01, 0.5, 1.5]
    setup = Table(list(slews), list(slews), [[0.11, 0.09, 0.08], [0.16, 0.13, 0.12], [0.27, 0.23, 0.21]])
    hold = Table(list(slews), list(slews), [[-0.04, -0.02, -0.01], [-0.07, -0.05, -0.03], [-0.12, -0.09, -0.06]])
    pulse = Table(list(slews), [], [[0.21], [0.26], [0.33]])
    clock_to_q = Arc("CLK", timing_type="rising_edge", timing_sense="non_unate",
                     cell_rise=delay_table(0.29, 0.1, 3.5), cell_fall=delay_table(0.31, 0.12, 3.1),
                     rise_transition=delay_table(0.03, 0.02, 6.0), fall_transition=delay_table(0.025, 0.02, 5.0))
    return Cell(name, 20.0192, [
        Pin("CLK", "input", capacitance=0.00179, clock=True,
            arcs=[Arc("CLK", timing_type="min_pulse_width", rise_constraint=pulse,
                      fall_constraint=Table(list(slews), [], [[0.24], [0.29], [0.35]]))]),
        Pin("D", "input", capacitance=0.00168,
            arcs=[Arc("CLK", timing_type="setup_rising", rise_constraint=setup,
                      fall_constraint=Table([0.5], [0.5], [[0.14]])),
                  Arc("CLK", timing_type="hold_rising", rise_constraint=hold,
                      fall_constraint=Table([], [], [[-0.05]]))]),
        Pin("Q", "output", function="IQ", max_capacitance=0.162, arcs=[clock_to_q]),
    ], [Leakage("CLK&D", 0.0091), Leakage("!CLK&!D", 0.0081)],
        ff={"iq": "IQ", "iqn": "IQ_N", "clocked_on": "CLK", "next_state": "D"})


def library(cells=None, name="kitrap_cells_tt_025C_1v80"):
    cells = cells if cells is not None else [inverter(), nand2()]
    return Library(name, "tt", 1.8, 25.0, cells, "kitrap characterise corners/ci.toml", default_max_transition=1.5)
