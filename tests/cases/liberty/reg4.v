// A 4-bit register with an enable mux, written for forge::liberty::yosys_map:
// its four flops map onto a one-cell Liberty's D flop (dfflibmap) and the
// enable mux onto the kit's combinational cells (abc).
module forge_reg4 (
    input  wire       clk,
    input  wire       en,
    input  wire [3:0] d,
    output reg  [3:0] q
);
    always @(posedge clk)
        if (en)
            q <= d;
endmodule
