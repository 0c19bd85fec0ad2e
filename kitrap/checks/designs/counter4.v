// Four-bit counter with a synchronous reset and a count enable, for libraries that hold a flip-flop.
// The reset goes through the next-state logic, so a plain D flip-flop is enough to map it.
module counter4 (
    input  wire       clock,
    input  wire       reset,
    input  wire       enable,
    output reg  [3:0] count
);
    always @(posedge clock) begin
        if (reset)
            count <= 4'd0;
        else if (enable)
            count <= count + 4'd1;
    end
endmodule
