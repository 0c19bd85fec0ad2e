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
