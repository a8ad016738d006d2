// sar_ctrl: calibration sequencer and 6-bit successive-approximation search of sievetrimref.
//
// Sequence, one state a step, cycle counts as parameters:
//   SETTLE   SETTLE_CYCLES      HOLD 0 CMP 0 BYP 1   loop settles untrimmed at TRIM = 100000
//   HOLDS    HOLD_CYCLES        HOLD 1               OTA output lets go of PG, Chold keeps it
//   COMPARE  COMPARE_CYCLES     HOLD 1 CMP 1         INP to VA, Cc out, sense inverter on
//   SEARCH   6 x (1 + W)        HOLD 1 CMP 1         per bit: trial bit set with EQ = 1 for one cycle,
//                                                    EQ = 0 for W cycles, CMP_OUT read at the W-th edge:
//                                                    1 keeps the bit, 0 clears it
//   EQREL    1                  HOLD 1 CMP 1 EQ 1    after D0 is decided, EQ ties the OTA's output to
//                                                    its own trip point, near PG, with the final code;
//                                                    then HOLD, CMP and EQ fall on one edge (the
//                                                    release), so OUT meets PG from near its level
//                                                    and Cc's floating plate from its run-mode level
//   SETTLE2  SETTLE2_CYCLES     BYP 1                VREF_CORE settles trimmed
//   OPEN     1                  BYP 0                bypass opens
//   READY    until reset        BYP 0 READY 1
// Sign convention (the whole IP's): a higher TRIM drives OUT higher in CMP mode; CMP_OUT = 1 while OUT
// is below the sense threshold, so CMP_OUT = 1 keeps the trial bit.
//
// READY rises on rising CLK edge 2 + SETTLE_CYCLES + HOLD_CYCLES + COMPARE_CYCLES + 6 x (1 + W) + 1 +
// SETTLE2_CYCLES + 1 after RST_N rises (the 131st with the parameters below): 2 edges of the
// synchroniser, then the steps above.
//
// Reset: RST_N clears a two-flop synchroniser at once and is released through it on CLK, so the
// sequence starts from SETTLE two edges after RST_N rises. Every output is gated by the RST_N level
// and by the synchronised reset, as well as registered with the latter, so all outputs take their reset
// values (HOLD 0, CMP 0, EQ 0, BYP 1, TRIM 100000, READY 0) at once when RST_N falls, at any step (HOLD
// and CMP fall together: the one-edge release), and hold them whenever RST_N is low, from time zero,
// even before any CLK or RST_N edge has reached a flop (review R20). The gating by RST_N is
// combinational on the asynchronous input, a gate level from the pin to each output; it does not
// depend on CLK.
// CMP_OUT is read only into the TRIM bit under trial, which drives nothing inside the sequencer, so a
// late comparator decision cannot disturb the state.

module sar_ctrl #(
    parameter int SETTLE_CYCLES  = 60,  // covers the supply's rise from the 1.55 V power-on reset to 1.98 V at
                                       // the startup bench's ramp (43 us) and 17 us of settling after it: a
                                       // hold or search during the ramp mis-trims, and the OTA's ramp mirror
                                       // lets go with a tau of about 3 us at ss (50 cycles left 2.4-3.4 mV of
                                       // drift before the hold and a 5.7-7.2 mV kick at ss, 1.98 V)
    parameter int HOLD_CYCLES    = 1,
    parameter int COMPARE_CYCLES = 2,
    parameter int W              = 3,   // wait cycles per bit after EQ, from the comparator's resolve time
    parameter int SETTLE2_CYCLES = 40   // VREF_CORE settles through R2 into Cf (tau about 6.4 us): 40 cycles leave
                                        // 0.2% of the trim's step, so VREF is within 0.1 mV when the bypass opens
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CMP_OUT,
    output logic       HOLD,
    output logic       CMP,
    output logic       EQ,
    output logic       BYP,
    output logic [5:0] TRIM,
    output logic       READY
);

    localparam logic [5:0] TRIM_RESET = 6'b100000;   // mid code, D5 = 1
    localparam int CW = $clog2(SETTLE_CYCLES + SETTLE2_CYCLES + HOLD_CYCLES + COMPARE_CYCLES + W + 2);

    typedef enum logic [2:0] {
        SETTLE  = 3'd0,
        HOLDS   = 3'd1,
        COMPARE = 3'd2,
        SEARCH  = 3'd3,
        EQREL   = 3'd4,
        SETTLE2 = 3'd5,
        OPEN    = 3'd6,
        DONE    = 3'd7
    } state_t;

    // Reset synchroniser: asserted at once, released on the second CLK edge.
    logic sync1, rst_int_n;
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            sync1     <= 1'b0;
            rst_int_n <= 1'b0;
        end else begin
            sync1     <= 1'b1;
            rst_int_n <= sync1;
        end
    end

    state_t        state;
    logic [CW-1:0] cnt;      // cycles spent in the current step, or in the current bit's wait
    logic [2:0]    bitn;     // bit under trial, 5 down to 0
    logic          hold_q, cmp_q, eq_q, byp_q, ready_q;
    logic [5:0]    trim_q;

    always_ff @(posedge CLK or negedge rst_int_n) begin
        if (!rst_int_n) begin
            state   <= SETTLE;
            cnt     <= '0;
            bitn    <= 3'd5;
            hold_q  <= 1'b0;
            cmp_q   <= 1'b0;
            eq_q    <= 1'b0;
            byp_q   <= 1'b1;
            ready_q <= 1'b0;
            trim_q  <= TRIM_RESET;
        end else begin
            cnt <= cnt + 1'b1;
            case (state)
                SETTLE: if (cnt == CW'(SETTLE_CYCLES - 1)) begin
                    state  <= HOLDS;
                    cnt    <= '0;
                    hold_q <= 1'b1;
                end
                HOLDS: if (cnt == CW'(HOLD_CYCLES - 1)) begin
                    state <= COMPARE;
                    cnt   <= '0;
                    cmp_q <= 1'b1;
                end
                COMPARE: if (cnt == CW'(COMPARE_CYCLES - 1)) begin
                    state  <= SEARCH;       // first trial: D5 = 1, the rest 0
                    cnt    <= '0;
                    bitn   <= 3'd5;
                    trim_q <= TRIM_RESET;
                    eq_q   <= 1'b1;
                end
                SEARCH: begin
                    eq_q <= 1'b0;
                    if (cnt == CW'(W)) begin
                        trim_q[bitn] <= CMP_OUT;        // keep on 1, clear on 0
                        cnt          <= '0;
                        if (bitn == 3'd0) begin
                            state <= EQREL;             // one cycle of EQ before the release
                            eq_q  <= 1'b1;
                        end else begin
                            bitn             <= bitn - 1'b1;
                            trim_q[bitn - 1] <= 1'b1;    // next trial bit, with EQ for one cycle
                            eq_q             <= 1'b1;
                        end
                    end
                end
                EQREL: begin                            // the release: one edge
                    state  <= SETTLE2;
                    cnt    <= '0;
                    hold_q <= 1'b0;
                    cmp_q  <= 1'b0;
                    eq_q   <= 1'b0;
                end
                SETTLE2: if (cnt == CW'(SETTLE2_CYCLES - 1)) begin
                    state <= OPEN;
                    cnt   <= '0;
                    byp_q <= 1'b0;
                end
                OPEN: begin
                    state   <= DONE;
                    cnt     <= '0;
                    ready_q <= 1'b1;
                end
                DONE: cnt <= '0;
                default: ;
            endcase
        end
    end

    // Outputs: registered, and forced to their reset values while RST_N or the synchronised reset is
    // low. run_n is combinational on the asynchronous RST_N (review R20): with RST_N low it is 0 even
    // while rst_int_n is still unknown (no edge yet), so every output is known from time zero.
    logic run_n;
    assign run_n = RST_N & rst_int_n;
    assign HOLD  = hold_q & run_n;
    assign CMP   = cmp_q & run_n;
    assign EQ    = eq_q & run_n;
    assign BYP   = byp_q | ~run_n;
    assign READY = ready_q & run_n;
    assign TRIM  = run_n ? trim_q : TRIM_RESET;

endmodule
