// tb_sar_ctrl: self-checking bench of rtl/sar_ctrl.sv with a behavioural comparator.
//
// The comparator (the analog circuit's sign convention, rtl/sar_ctrl.sv header): the OTA's input
// offset is the bench's input, `offset`, in trim codes; with trial code t the OTA's output is below the
// sense threshold, CMP_OUT = 1, when t <= offset, so the ideal code is floor(offset) clipped to 0..63.
// CMP_OUT is clamped to 0 outside CMP (the analog clamp), unknown (x) while EQ ties the OTA's output to
// its trip point, and stays unknown for W - 1/2 CLK periods after EQ falls (the slowest comparator
// that W allows), so a decision read an edge early is an unknown TRIM bit.
//
// CLK is 1 MHz (the analog benches' period). Edges are counted from RST_N's rise: edge k is the k-th
// rising CLK edge after it. The expected edges come from the SAR's parameters as built (read from the
// instance), by the header's table:
//   HOLD rises      e_hold    = 2 + SETTLE_CYCLES              (2 synchroniser edges, SETTLE)
//   CMP rises       e_cmp     = e_hold + HOLD_CYCLES           (HOLDS)
//   first trial     e_search  = e_cmp + COMPARE_CYCLES         (COMPARE; EQ 1, TRIM 100000)
//   bit 5-j decided e_search + (j + 1) x (1 + W), j = 0..5     (SEARCH: EQ 1 cycle, W wait cycles)
//   EQREL           e_eqrel   = e_search + 6 x (1 + W)         (EQ 1 with the final code)
//   the release     e_release = e_eqrel + 1                    (HOLD, CMP, EQ fall on one edge)
//   BYP falls       e_open    = e_release + SETTLE2_CYCLES     (SETTLE2)
//   READY rises     e_ready   = e_open + 1                     (OPEN; the header's 131st edge)
//
// Checks, each counted once:
//   1. the table's step lengths, measured on the first calibration, and e_ready against the header's
//      figure (131 with the parameters as built);
//   2. codes: a calibration at the centre of every code 0..63, and just below and just above every
//      boundary between codes (offset k -/+ 1e-6 code, k = 1..63, and -0.25, 64.25 beyond the ends):
//      the code found is the ideal one; in each calibration every output matches the expected sequence
//      (HOLD, CMP, EQ, BYP, TRIM with its trial codes, READY) at every edge up to e_ready + 3, and
//      READY rises on edge e_ready;
//   3. review R12: RST_N falls after every edge 0..e_ready + 2 (every step: SETTLE, HOLDS, COMPARE,
//      each bit's trial and wait cycles, EQREL, SETTLE2, OPEN, DONE), mid-cycle, 1 ps after the edge
//      or 1 ps before the next one in turn: every output is at its reset value (HOLD 0, CMP 0, EQ 0,
//      BYP 1, TRIM 100000, READY 0) in the same time step, with no CLK edge; they stay there while
//      RST_N is low; then a full calibration with another offset follows the release;
//   4. RST_N released at 27 phases of CLK across the 1 us period, down to 1 ps either side of the
//      rising edge and on it: the sequence starts on the first edge after the release (on the edge
//      itself it may start one edge later), cleanly, by the expected sequence above;
//   5. at every output change: CMP is never 1 with HOLD 0 (the first HOLD comes before CMP), and no
//      output changes except on a rising CLK edge or on RST_N's fall.
// Prints a line for each failed check, then `checks = N` and `failures = N`.
// Run: iverilog -g2012 -o tb_sar_ctrl.vvp bench/logic/tb_sar_ctrl.sv rtl/sar_ctrl.sv && vvp tb_sar_ctrl.vvp
`timescale 1ns / 1ps

module tb_sar_ctrl;
    localparam realtime T    = 1000.0;   // CLK period, ns
    localparam int      MAXK = 1024;     // room for the recorded edges of one calibration
    localparam int      HEADER_READY_EDGE = 131;   // rtl/sar_ctrl.sv header: READY on the 131st edge

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp_out;
    logic       hold, cmp, eq, byp, ready;
    logic [5:0] trim;

    sar_ctrl dut (
        .CLK(clk), .RST_N(rst_n), .CMP_OUT(cmp_out),
        .HOLD(hold), .CMP(cmp), .EQ(eq), .BYP(byp), .TRIM(trim), .READY(ready)
    );

    // ---- bookkeeping -------------------------------------------------------------------------------
    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    // Let every update of this time step land (non-blocking assignments and what they trigger)
    // without advancing time.
    logic tick = 1'b0;
    task automatic settle();
        repeat (4) begin
            tick <= ~tick;
            @(tick);
            #0;
        end
    endtask

    // ---- clock: rising edges at n x T; the time of the last rising edge is kept for the monitor ----
    realtime t_pos = -1.0;
    realtime t_rst_fall = -1.0;
    always begin
        #(T / 2) clk = 1'b0;
        #(T / 2);
        t_pos = $realtime;
        clk   = 1'b1;
    end

    // ---- behavioural comparator ---------------------------------------------------------------------
    real     offset = 0.0;          // the OTA's input offset in trim codes (bench input)
    realtime t_res;                 // resolve time after EQ falls: (W - 1/2) periods
    realtime t_eq_fell = 1.0e18;    // when EQ last fell; far future while unresolved
    always @(posedge cmp or posedge eq) t_eq_fell = 1.0e18;
    always @(negedge eq) t_eq_fell = $realtime;
    always @(negedge clk or cmp or eq or trim) begin
        if (cmp !== 1'b1)
            cmp_out = 1'b0;                                   // the analog clamp outside CMP
        else if (eq !== 1'b0 || $realtime - t_eq_fell < t_res - 0.001 || $isunknown(trim))
            cmp_out = 1'bx;                                   // not resolved yet
        else
            cmp_out = (real'(trim) <= offset) ? 1'b1 : 1'b0;
    end

    // ---- monitor: CMP only with HOLD, and outputs change only on a rising edge or RST_N's fall ------
    always @(hold or cmp or eq or byp or trim or ready) begin
        if ($realtime > 0.0) begin
            check(!(cmp === 1'b1 && hold !== 1'b1),
                  $sformatf("CMP is 1 with HOLD %b", hold));
            check($realtime == t_pos || $realtime == t_rst_fall,
                  $sformatf("an output changed between CLK edges (HOLD %b CMP %b EQ %b BYP %b TRIM %b READY %b)",
                            hold, cmp, eq, byp, trim, ready));
        end
    end

    // ---- expected sequence --------------------------------------------------------------------------
    int S, H, C, WW, S2;                       // the parameters as built
    int e_hold, e_cmp, e_search, e_eqrel, e_release, e_open, e_ready, klast;
    int ref_code [0:6];                        // code after j decisions, j = 0..6

    function automatic int ideal_code(input real v);
        int c;
        if (v < 0.0) return 0;
        if (v >= 63.0) return 63;
        c = $rtoi(v);                          // v >= 0: truncation is floor
        return c;
    endfunction

    task automatic reference(input real v);
        ref_code[0] = 0;
        for (int j = 0; j < 6; j++) begin
            int t;
            t = ref_code[j] | (1 << (5 - j));
            ref_code[j + 1] = (real'(t) <= v) ? t : ref_code[j];
        end
    endtask

    // Expected outputs after edge k (k = 0: before the first edge after the release).
    function automatic logic exp_hold(input int k);  return k >= e_hold && k < e_release; endfunction
    function automatic logic exp_cmp(input int k);   return k >= e_cmp && k < e_release;  endfunction
    function automatic logic exp_eq(input int k);
        return k >= e_search && k <= e_eqrel && ((k - e_search) % (1 + WW)) == 0;
    endfunction
    function automatic logic exp_byp(input int k);   return k < e_open;   endfunction
    function automatic logic exp_ready(input int k); return k >= e_ready; endfunction
    function automatic logic [5:0] exp_trim(input int k);
        int j;
        if (k < e_search) return 6'b100000;
        if (k >= e_eqrel) return 6'(ref_code[6]);
        j = (k - e_search) / (1 + WW);
        return 6'(ref_code[j] | (1 << (5 - j)));
    endfunction

    // ---- one calibration ----------------------------------------------------------------------------
    logic       o_hold [0:MAXK];
    logic       o_cmp  [0:MAXK];
    logic       o_eq   [0:MAXK];
    logic       o_byp  [0:MAXK];
    logic       o_ready[0:MAXK];
    logic [5:0] o_trim [0:MAXK];

    function automatic bit at_reset_values();
        return hold === 1'b0 && cmp === 1'b0 && eq === 1'b0 && byp === 1'b1 && trim === 6'b100000
               && ready === 1'b0;
    endfunction

    function automatic string outs_str();
        return $sformatf("HOLD %b CMP %b EQ %b BYP %b TRIM %b READY %b", hold, cmp, eq, byp, trim, ready);
    endfunction

    // Mismatches of the recorded edges 1..kn against the expected sequence shifted by s edges.
    function automatic int mismatches(input int kn, input int s);
        int n = 0;
        for (int k = 1; k <= kn; k++)
            if (o_hold[k] !== exp_hold(k - s) || o_cmp[k] !== exp_cmp(k - s) || o_eq[k] !== exp_eq(k - s)
                || o_byp[k] !== exp_byp(k - s) || o_ready[k] !== exp_ready(k - s)
                || o_trim[k] !== exp_trim(k - s))
                n++;
        return n;
    endfunction

    function automatic string signal_name(input int i);
        case (i)
            0: return "HOLD";
            1: return "CMP";
            2: return "EQ";
            3: return "BYP";
            4: return "TRIM";
            default: return "READY";
        endcase
    endfunction

    // One check a signal: the first edge where it departs from the expected sequence.
    task automatic check_sequence(input int kn, input int s, input string tag);
        int bad [0:5];
        int first [0:5];
        for (int i = 0; i < 6; i++) begin bad[i] = 0; first[i] = -1; end
        for (int k = 1; k <= kn; k++) begin
            logic [5:0] m;
            m = {o_hold[k] !== exp_hold(k - s), o_cmp[k] !== exp_cmp(k - s), o_eq[k] !== exp_eq(k - s),
                 o_byp[k] !== exp_byp(k - s), o_trim[k] !== exp_trim(k - s),
                 o_ready[k] !== exp_ready(k - s)};
            for (int i = 0; i < 6; i++)
                if (m[5 - i]) begin
                    bad[i]++;
                    if (first[i] < 0) first[i] = k;
                end
        end
        for (int i = 0; i < 6; i++) begin
            string got, want;
            got = ""; want = "";
            if (first[i] >= 0) begin
                int k;
                k = first[i];
                case (i)
                    0: begin got = $sformatf("%b", o_hold[k]);  want = $sformatf("%b", exp_hold(k - s));  end
                    1: begin got = $sformatf("%b", o_cmp[k]);   want = $sformatf("%b", exp_cmp(k - s));   end
                    2: begin got = $sformatf("%b", o_eq[k]);    want = $sformatf("%b", exp_eq(k - s));    end
                    3: begin got = $sformatf("%b", o_byp[k]);   want = $sformatf("%b", exp_byp(k - s));   end
                    4: begin got = $sformatf("%b", o_trim[k]);  want = $sformatf("%b", exp_trim(k - s));  end
                    default: begin got = $sformatf("%b", o_ready[k]); want = $sformatf("%b", exp_ready(k - s)); end
                endcase
            end
            check(bad[i] == 0, $sformatf("%s: %s departs from the sequence at edge %0d (%s, expected %s), %0d edges wrong",
                                         tag, signal_name(i), first[i], got, want, bad[i]));
        end
    endtask

    // calibrate: RST_N low for 3 edges, released at d ns from a rising edge (-T/2 <= d <= T/2), with
    // the comparator's offset v. stop_at < 0: run to edge e_ready + 3 and check it all. stop_at >= 0:
    // RST_N falls `phase` ns after edge stop_at (after the release when stop_at = 0) and the outputs
    // are checked at once; the edges before are checked against the sequence.
    task automatic calibrate(input real v, input realtime d, input int stop_at, input realtime phase,
                             input string tag);
        int        kn, s, s_ok;
        bit        low_ok;
        string     low_bad;
        offset = v;
        reference(v);
        if (rst_n !== 1'b0) begin
            t_rst_fall = $realtime;
            rst_n = 1'b0;
        end
        low_ok = 1'b1;
        low_bad = "";
        repeat (3) begin
            @(posedge clk);
            settle();
            if (low_ok && !at_reset_values()) begin
                low_ok  = 1'b0;
                low_bad = outs_str();
            end
        end
        check(low_ok, $sformatf("%s: an output left its reset value while RST_N was low (%s)", tag, low_bad));
        #(T + d);
        rst_n = 1'b1;
        kn = (stop_at >= 0) ? stop_at : klast;
        if (stop_at == 0) begin
            #(T / 4);
        end else begin
            for (int k = 1; k <= kn; k++) begin
                @(posedge clk);
                settle();
                o_hold[k] = hold; o_cmp[k] = cmp; o_eq[k] = eq; o_byp[k] = byp; o_ready[k] = ready;
                o_trim[k] = trim;
            end
        end
        if (stop_at >= 0) begin
            if (stop_at > 0) #(phase);
            check_sequence(kn, 0, $sformatf("%s, before the reset", tag));
            t_rst_fall = $realtime;
            rst_n = 1'b0;
            settle();
            check(at_reset_values(),
                  $sformatf("%s: outputs not at their reset values in the time step RST_N fell (%s)", tag, outs_str()));
        end else begin
            // On the edge itself the synchroniser may take RST_N at this edge or the next.
            s_ok = -1;
            for (s = 0; s <= ((d == 0.0) ? 1 : 0); s++)
                if (s_ok < 0 && mismatches(kn, s) == 0) s_ok = s;
            s = (s_ok < 0) ? 0 : s_ok;
            check_sequence(kn, s, tag);
            check(o_trim[kn] === 6'(ideal_code(v)),
                  $sformatf("%s: code %0d found, ideal %0d", tag, o_trim[kn], ideal_code(v)));
            begin
                int kr = -1;
                for (int k = kn; k >= 1; k--) if (o_ready[k] === 1'b1) kr = k;
                check(kr == e_ready + s, $sformatf("%s: READY rose on edge %0d, expected %0d", tag, kr, e_ready + s));
            end
        end
    endtask

    // Step lengths of the header's table, measured on the recorded first calibration.
    task automatic check_table();
        int k_hold = -1, k_cmp = -1, k_eq1 = -1, k_eqlast = -1, k_rel = -1, k_byp = -1, k_rdy = -1;
        int n_eq = 0, eq_w = 0, gaps_ok = 1, k_prev = -1;
        for (int k = 1; k <= klast; k++) begin
            if (k_hold < 0 && o_hold[k] === 1'b1) k_hold = k;
            if (k_cmp < 0 && o_cmp[k] === 1'b1) k_cmp = k;
            if (o_eq[k] === 1'b1 && (k == 1 || o_eq[k - 1] !== 1'b1)) begin
                n_eq++;
                if (k_eq1 < 0) k_eq1 = k;
                if (k_prev >= 0 && k - k_prev != 1 + WW) gaps_ok = 0;   // EQ rises every 1 + W edges
                k_prev = k;
                k_eqlast = k;
            end
            if (o_eq[k] === 1'b1) eq_w++;
            if (k_hold >= 0 && k_rel < 0 && o_hold[k] !== 1'b1) k_rel = k;
            if (k_byp < 0 && o_byp[k] === 1'b0) k_byp = k;
            if (k_rdy < 0 && o_ready[k] === 1'b1) k_rdy = k;
        end
        check(k_hold == 2 + S, $sformatf("table: HOLD rose on edge %0d, expected 2 + SETTLE_CYCLES, %0d", k_hold, 2 + S));
        check(k_cmp - k_hold == H, $sformatf("table: HOLDS lasted %0d edges, HOLD_CYCLES is %0d", k_cmp - k_hold, H));
        check(k_eq1 - k_cmp == C, $sformatf("table: COMPARE lasted %0d edges, COMPARE_CYCLES is %0d", k_eq1 - k_cmp, C));
        check(k_eqlast - k_eq1 == 6 * (1 + WW) && n_eq == 7 && eq_w == 7 && gaps_ok == 1,
              $sformatf("table: SEARCH lasted %0d edges (6 x (1 + W) is %0d) with %0d EQ pulses of %0d cycles in all (7, 7)",
                        k_eqlast - k_eq1, 6 * (1 + WW), n_eq, eq_w));
        check(k_rel - k_eqlast == 1, $sformatf("table: EQREL lasted %0d edges, expected 1", k_rel - k_eqlast));
        check(k_byp - k_rel == S2, $sformatf("table: SETTLE2 lasted %0d edges, SETTLE2_CYCLES is %0d", k_byp - k_rel, S2));
        check(k_rdy - k_byp == 1, $sformatf("table: OPEN lasted %0d edges, expected 1", k_rdy - k_byp));
        check(e_ready == HEADER_READY_EDGE,
              $sformatf("table: READY is due on edge %0d by the parameters, the header says %0d", e_ready, HEADER_READY_EDGE));
    endtask

    // ---- the run ------------------------------------------------------------------------------------
    // RST_N's release, ns from a rising CLK edge (i = 0..26): across the period, down to 1 ps either side
    // of the edge, and on it.
    function automatic realtime release_phase(input int i);
        case (i)
            0: return -500.0;    1: return -499.999;  2: return -400.0;    3: return -300.0;
            4: return -200.0;    5: return -100.0;    6: return -50.0;     7: return -10.0;
            8: return -1.0;      9: return -0.1;     10: return -0.01;    11: return -0.005;
           12: return -0.002;   13: return -0.001;   14: return 0.0;      15: return 0.001;
           16: return 0.002;    17: return 0.005;    18: return 0.01;     19: return 0.1;
           20: return 1.0;      21: return 10.0;     22: return 100.0;    23: return 250.0;
           24: return 400.0;    25: return 499.0;    default: return 499.999;
        endcase
    endfunction

    initial begin
        S  = dut.SETTLE_CYCLES;
        H  = dut.HOLD_CYCLES;
        C  = dut.COMPARE_CYCLES;
        WW = dut.W;
        S2 = dut.SETTLE2_CYCLES;
        e_hold    = 2 + S;
        e_cmp     = e_hold + H;
        e_search  = e_cmp + C;
        e_eqrel   = e_search + 6 * (1 + WW);
        e_release = e_eqrel + 1;
        e_open    = e_release + S2;
        e_ready   = e_open + 1;
        klast     = e_ready + 3;
        t_res     = (WW - 0.5) * T;
        $display("tb_sar_ctrl: SETTLE_CYCLES %0d HOLD_CYCLES %0d COMPARE_CYCLES %0d W %0d SETTLE2_CYCLES %0d: READY due on edge %0d",
                 S, H, C, WW, S2, e_ready);
        if (klast + 1 > MAXK) begin
            $display("FAIL: the sequence (%0d edges) is longer than the bench's record (%0d)", klast, MAXK);
            $fatal(1);
        end

        // 1 and 2: every code, both sides of every boundary
        calibrate(0.5, -T / 2, -1, 0.0, "code 0 centre");
        check_table();
        for (int c = 1; c < 64; c++)
            calibrate(c + 0.5, -T / 2, -1, 0.0, $sformatf("code %0d centre", c));
        for (int k = 1; k < 64; k++) begin
            calibrate(k - 1.0e-6, -T / 2, -1, 0.0, $sformatf("offset %0d - 1e-6", k));
            calibrate(k + 1.0e-6, -T / 2, -1, 0.0, $sformatf("offset %0d + 1e-6", k));
        end
        calibrate(-0.25, -T / 2, -1, 0.0, "offset -0.25");
        calibrate(64.25, -T / 2, -1, 0.0, "offset 64.25");

        // 3: RST_N falls after every edge of the sequence, then a full calibration
        for (int r = 0; r <= e_ready + 2; r++) begin
            realtime p;
            p = (r % 3 == 0) ? T / 2 : (r % 3 == 1) ? 0.001 : T - 0.001;
            calibrate((r * 37) % 64 + 0.5, -T / 2, r, p, $sformatf("reset after edge %0d", r));
            calibrate((r * 23 + 11) % 64 + 0.25, -T / 2, -1, 0.0, $sformatf("calibration after the reset at edge %0d", r));
        end

        // 4: RST_N released at every phase of CLK, d ns from the rising edge
        for (int i = 0; i < 27; i++)
            calibrate((i * 29 + 5) % 64 + 0.75, release_phase(i), -1, 0.0,
                      $sformatf("release %0.3f ns from the edge", release_phase(i)));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
