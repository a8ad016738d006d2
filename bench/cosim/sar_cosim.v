// sar_cosim: bench-side wrapper of rtl/sar_ctrl.sv for ngspice's d_cosim (built by `ngspice vlnggen`).
// vlnggen reorders named ports, so the SAR is seen through one input and one output vector.
// d_cosim maps a vector's most significant bit to the first node in its list, so the node lists
// in a deck follow the concatenations below, left to right:
//   din  = {CMP_OUT, RST_N, CLK}                          d_cosim inputs  [cmp_out rst_n clk]
//   dout = {READY, TRIM[5:0], BYP, EQ, CMP, HOLD}        d_cosim outputs [ready d5 d4 d3 d2 d1 d0 byp eq cmp hold]
module sar_cosim (
    input  wire [2:0]  din,
    output wire [10:0] dout
);
    wire       hold, cmp, eq, byp, ready;
    wire [5:0] trim;

    sar_ctrl u_sar (
        .CLK(din[0]), .RST_N(din[1]), .CMP_OUT(din[2]),
        .HOLD(hold), .CMP(cmp), .EQ(eq), .BYP(byp), .TRIM(trim), .READY(ready)
    );

    assign dout = {ready, trim, byp, eq, cmp, hold};
endmodule
