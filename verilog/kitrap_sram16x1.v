// kitrap_sram16x1: behavioural model of the 16-word, 1-bit SRAM slice.

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module kitrap_sram16x1 (
    CLK,
    ADDR,
    DIN,
    WE,
`ifdef USE_POWER_PINS
    VGND,
    VNB,
    VPB,
    VPWR,
`endif
    DOUT
);
    input CLK;
    input [3:0] ADDR;
    input DIN;
    input WE;
    output DOUT;

`ifdef USE_POWER_PINS
    input VGND;
    input VNB;
    input VPB;
    input VPWR;
    wire powered = VPWR === 1'b1 && VGND === 1'b0 && VPB === 1'b1 && VNB === 1'b0;
`else
    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
    wire powered = 1'b1;
`endif

    reg mem [0:15];
    reg data;
    integer word;

    // An unknown WE is taken as both a write of X and a read of X.
    always @(posedge CLK) begin
        if (WE !== 1'b0)
            if (^ADDR === 1'bx)
                for (word = 0; word < 16; word = word + 1)
                    mem[word] <= 1'bx;
            else
                mem[ADDR] <= WE === 1'b1 ? DIN : 1'bx;

        if (WE !== 1'b1)
            data <= WE === 1'b0 ? mem[ADDR] : 1'bx;
    end

    assign DOUT = powered ? data : 1'bx;

    specify
        // cell_rise and cell_fall at index_1 0.5, index_2 0.009553 of lib/slice/tt_025C_1v80.lib
        (posedge CLK => (DOUT : DIN)) = (1.35944, 1.28135);
    endspecify
endmodule
`endcelldefine

`default_nettype wire
