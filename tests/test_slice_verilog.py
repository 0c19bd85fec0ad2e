import re
import shutil
import subprocess
from pathlib import Path

import pytest

MODEL = Path(__file__).parent.parent / "verilog" / "kitrap_sram16x1.v"
OPTIONS = [(), ("-DUSE_POWER_PINS",)]
PARITY = "".join(str(bin(address).count("1") % 2) for address in range(16))

BENCH = """
`timescale 1ns / 1ps
module bench;
    reg CLK = 0, DIN = 0, WE = 0, VPWR = 1;
    reg [3:0] ADDR = 0;
    wire DOUT;
    integer address;

    kitrap_sram16x1 dut (
        .CLK(CLK), .ADDR(ADDR), .DIN(DIN), .WE(WE),
`ifdef USE_POWER_PINS
        .VGND(1'b0), .VNB(1'b0), .VPB(1'b1), .VPWR(VPWR),
`endif
        .DOUT(DOUT));

    task cycle(input [3:0] word, input data, input enable);
        begin
            ADDR = word; DIN = data; WE = enable;
            #1 CLK = 1;
            #1 CLK = 0;
        end
    endtask

    task read_all;
        begin
            for (address = 0; address < 16; address = address + 1) begin
                cycle(address, 0, 0);
                $write("%b", DOUT);
            end
            $write("\\n");
        end
    endtask

    initial begin
BODY
    end
endmodule
"""


def _tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def simulate(tmp_path, body, options=()):
    bench = tmp_path / "bench.v"
    bench.write_text(BENCH.replace("BODY", body))
    compiled = tmp_path / "bench.vvp"
    build = subprocess.run([_tool("iverilog"), *options, "-o", str(compiled), str(bench), str(MODEL)],
                           capture_output=True, text=True, timeout=60)
    assert build.returncode == 0, build.stdout + build.stderr
    assert not build.stdout + build.stderr, build.stdout + build.stderr
    run = subprocess.run([_tool("vvp"), "-n", str(compiled)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout.split()


@pytest.mark.parametrize("options", OPTIONS)
def test_power_up_is_unknown(tmp_path, options):
    body = """
        #1 $display("%b", DOUT);
        cycle(5, 0, 0);
        $display("%b", DOUT);
    """
    assert simulate(tmp_path, body, options) == ["x", "x"]


@pytest.mark.parametrize("options", OPTIONS)
def test_write_and_read_back(tmp_path, options):
    body = """
        for (address = 0; address < 16; address = address + 1)
            cycle(address, ^address[3:0], 1);
        read_all;
        for (address = 0; address < 16; address = address + 1)
            cycle(address, ~^address[3:0], 1);
        read_all;
    """
    inverse = PARITY.translate(str.maketrans("01", "10"))
    assert simulate(tmp_path, body, options) == [PARITY, inverse]


@pytest.mark.parametrize("options", OPTIONS)
def test_dout_held_through_writes(tmp_path, options):
    body = """
        cycle(3, 1, 1);
        cycle(7, 0, 1);
        cycle(3, 0, 0);
        $display("%b", DOUT);
        cycle(3, 0, 1);
        $display("%b", DOUT);
        cycle(7, 1, 1);
        $display("%b", DOUT);
        cycle(3, 0, 0);
        $display("%b", DOUT);
    """
    assert simulate(tmp_path, body, options) == ["1", "1", "1", "0"]


@pytest.mark.parametrize("options", OPTIONS)
@pytest.mark.parametrize("enable", ["1'bx", "1'bz"])
def test_unknown_write_enable(tmp_path, options, enable):
    body = f"""
        for (address = 0; address < 16; address = address + 1)
            cycle(address, ^address[3:0], 1);
        cycle(6, 0, 0);
        $display("%b", DOUT);
        cycle(6, 0, {enable});
        $display("%b", DOUT);
        read_all;
    """
    assert simulate(tmp_path, body, options) == ["0", "x", PARITY[:6] + "x" + PARITY[7:]]


@pytest.mark.parametrize("options", OPTIONS)
def test_unknown_address_in_write(tmp_path, options):
    body = """
        for (address = 0; address < 16; address = address + 1)
            cycle(address, 1, 1);
        cycle(1, 0, 0);
        cycle(4'b01x0, 0, 1);
        $display("%b", DOUT);
        read_all;
    """
    assert simulate(tmp_path, body, options) == ["1", "x" * 16]


@pytest.mark.parametrize("options", OPTIONS)
def test_unknown_address_in_read(tmp_path, options):
    body = """
        for (address = 0; address < 16; address = address + 1)
            cycle(address, 1, 1);
        cycle(4'bx000, 0, 0);
        $display("%b", DOUT);
        cycle(4'b000z, 0, 0);
        $display("%b", DOUT);
        read_all;
    """
    assert simulate(tmp_path, body, options) == ["x", "x", "1" * 16]


def test_unpowered_output_is_unknown(tmp_path):
    body = """
        cycle(9, 1, 1);
        cycle(9, 0, 0);
        $display("%b", DOUT);
        VPWR = 0;
        #1 $display("%b", DOUT);
        cycle(9, 0, 0);
        $display("%b", DOUT);
    """
    assert simulate(tmp_path, body, ("-DUSE_POWER_PINS",)) == ["1", "x", "x"]


SAMPLE = Path(__file__).parent.parent / "lib" / "slice" / "tt_025C_1v80.lib"
SPECIFY = re.compile(r"// cell_rise and cell_fall at index_1 (\S+), index_2 (\S+) of (\S+)\n\s*"
                     r"\(posedge CLK => \(DOUT : DIN\)\) = \(([\d.]+), ([\d.]+)\);")


def table_entry(text: str, table: str, index_1: float, index_2: float) -> float:
    """One entry of a table of DOUT's CLK arc in the sample."""
    block = re.search(table + r' \("delay_\w+"\) \{(.*?)\}', text, re.S)
    assert block, f"no {table} in {SAMPLE}"
    first = [float(value) for value in re.search(r'index_1 \("([^"]*)"\)', block[1])[1].split(",")]
    second = [float(value) for value in re.search(r'index_2 \("([^"]*)"\)', block[1])[1].split(",")]
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', block[1].split("values")[1])]
    return rows[first.index(index_1)][second.index(index_2)]


def test_specify_delays_are_the_named_entries_of_the_sample():
    found = SPECIFY.search(MODEL.read_text())
    assert found, "no specify delay from CLK to DOUT with the entry it names"
    index_1, index_2, library, rise, fall = found.groups()
    assert library == "lib/slice/tt_025C_1v80.lib"
    text = SAMPLE.read_text()
    assert float(rise) == table_entry(text, "cell_rise", float(index_1), float(index_2))
    assert float(fall) == table_entry(text, "cell_fall", float(index_1), float(index_2))


def test_the_entry_lookup_fails_on_a_missing_table():
    with pytest.raises(AssertionError, match="no cell_rise"):
        table_entry("cell_fall (\"delay_3x3\") { }", "cell_rise", 0.5, 0.01)


def test_specify_delays_hold_dout_back(tmp_path):
    body = """
        cycle(3, 1, 1);
        ADDR = 3; WE = 0;
        #1 CLK = 1;
        #0.5 $write("%b ", DOUT);
        #2 $write("%b\\n", DOUT);
"""
    assert simulate(tmp_path, body, ("-gspecify",)) == ["x", "1"]
