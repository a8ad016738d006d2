// sar_cosim_force: bench-side wrapper of rtl/sar_ctrl.sv for d_cosim, with TRIM forced by the bench
// (the design review's R2 release-kick runs at TRIM 0 and 63). Not part of the IP: the SAR runs its
// sequence as usual and only the TRIM it presents is replaced while FORCE = 1 (reset included).
// d_cosim maps a vector's most significant bit to the first node in its list:
//   din  = {FCODE[5:0], FORCE, CMP_OUT, RST_N, CLK}      inputs  [f5 f4 f3 f2 f1 f0 force cmp_out rst_n clk]
//   dout = {READY, TRIM[5:0], BYP, EQ, CMP, HOLD}        outputs [ready d5 d4 d3 d2 d1 d0 byp eq cmp hold]
module sar_cosim_force (
    input  wire [9:0]  din,
    output wire [10:0] dout
);
    wire       hold, cmp, eq, byp, ready;
    wire [5:0] trim;
    wire       force_en = din[3];
    wire [5:0] fcode    = din[9:4];

    sar_ctrl u_sar (
        .CLK(din[0]), .RST_N(din[1]), .CMP_OUT(din[2]),
        .HOLD(hold), .CMP(cmp), .EQ(eq), .BYP(byp), .TRIM(trim), .READY(ready)
    );

    assign dout = {ready, force_en ? fcode : trim, byp, eq, cmp, hold};
endmodule
