// reset_test: sar_ctrl's outputs while RST_N is low from time zero (review R20).
//
// RST_N is low by declaration (no edge at time zero), CLK and CMP_OUT stay unknown (x) throughout, so
// no flop of the SAR ever sees an edge: the outputs must still be at their reset values, known, from
// time zero. At 10 ns, 100 ns, 1 us and 10 us every output bit (HOLD, CMP, EQ, BYP, TRIM[5:0], READY:
// 11 bits) must be 0 or 1 and at its reset value (HOLD 0, CMP 0, EQ 0, BYP 1, TRIM 100000, READY 0).
// Prints a line for each unknown or wrong bit, then
//   reset_unknowns = N   the most output bits that are x or z at any of the sampled times
//   reset_wrong = N      the most known output bits that differ from their reset values
// Run: iverilog -g2012 -o reset_test.vvp bench/logic/reset_test.sv rtl/sar_ctrl.sv && vvp reset_test.vvp
`timescale 1ns / 1ps

module reset_test;
    logic       rst_n = 1'b0;   // low by declaration: no negedge ever reaches the SAR
    logic       clk;            // unknown throughout
    logic       cmp_out;        // unknown throughout
    logic       hold, cmp, eq, byp, ready;
    logic [5:0] trim;

    sar_ctrl dut (
        .CLK(clk), .RST_N(rst_n), .CMP_OUT(cmp_out),
        .HOLD(hold), .CMP(cmp), .EQ(eq), .BYP(byp), .TRIM(trim), .READY(ready)
    );

    // Outputs as one vector, most significant first, with their names and reset values.
    wire  [10:0] outs      = {hold, cmp, eq, byp, trim, ready};
    localparam logic [10:0] RESET_VAL = {1'b0, 1'b0, 1'b0, 1'b1, 6'b100000, 1'b0};
    function automatic string bit_name(input int i);   // i: the bit of outs, 10 down to 0
        if (i == 10) return "HOLD";
        if (i == 9) return "CMP";
        if (i == 8) return "EQ";
        if (i == 7) return "BYP";
        if (i == 0) return "READY";
        return $sformatf("TRIM[%0d]", i - 1);
    endfunction

    int worst_unknown = 0;
    int worst_wrong   = 0;

    task automatic sample(input string at);
        int unknown = 0;
        int wrong   = 0;
        for (int i = 10; i >= 0; i--) begin
            if (outs[i] !== 1'b0 && outs[i] !== 1'b1) begin
                unknown++;
                $display("reset_test: %s is %b at %s with RST_N low", bit_name(i), outs[i], at);
            end else if (outs[i] !== RESET_VAL[i]) begin
                wrong++;
                $display("reset_test: %s is %b at %s with RST_N low (reset value %b)", bit_name(i),
                         outs[i], at, RESET_VAL[i]);
            end
        end
        if (unknown > worst_unknown) worst_unknown = unknown;
        if (wrong > worst_wrong) worst_wrong = wrong;
    endtask

    initial begin
        #10    sample("10 ns");
        #90    sample("100 ns");
        #900   sample("1 us");
        #9000  sample("10 us");
        if (rst_n !== 1'b0) $display("reset_test: RST_N did not stay low");
        $display("reset_unknowns = %0d", worst_unknown);
        $display("reset_wrong = %0d", worst_wrong);
        $finish;
    end
endmodule
