# sar_ctrl: timing constraints for the stock OpenROAD flow on sky130_fd_sc_hd (flow/config.mk) and for
# the slack check of flow/slack.tcl. Units are Liberty's: ns and pF.
#
# Read from the start of the flow with an ideal clock, and again after the clock tree is built
# (flow/post_cts.tcl sets ::clock_tree_built first), when the clock is propagated.

current_design sar_ctrl

# CLK: 1 MHz from the baseband. The uncertainty is a margin for its jitter and for the analysis,
# tighter than any need of a 1 us cycle.
set clk_period 1000.0
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# The specification's "no negative slack at slow and fast corners with a 5% derate": every cell and
# net delay 5% longer on late paths and 5% shorter on early ones.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

# Drivers. CLK and RST_N come from the SoC's side through a buffer at the IP's edge: buf_2.
# CMP_OUT comes from the sense inverter in cal_switches (stacked pfets W1/L0.35, stacked nfets
# W0.5/L0.15); the library's smallest inverter, inv_1, stands in for it, though it is about two to
# four times as strong, so CMP_OUT's edge here is faster than the real one.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {CLK RST_N}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports CMP_OUT]

# Loads. Each output drives analog switch gates inside the IP: the heaviest, CMP, about 45 fF of
# gates in cal_switches and ota (pfets W8/L0.35 and W2/L0.35, nfets W4, W1, W0.5, W0.42 at L0.15),
# HOLD about 40 fF, BYP and TRIM[5:0] a few fF each (out_filter, trim_dac). 0.1 pF on every output
# covers the heaviest gate load and about 300 um of route to the analog blocks.
set_load 0.1 [all_outputs]

# Outputs: the analog side samples no clock, but each step must reach the switches at once, and at
# the release HOLD, CMP and EQ fall on one edge. Every output must settle within 10 ns (1% of the
# period) of CLK's edge at the port, clock tree included; 10 ns of skew between them is far below
# the OTA's time constants (loop crossover 138-214 kHz). -min 0: no output may move before the edge.
set out_settle 10.0
set out_max [expr {$clk_period - $out_settle}]
set_output_delay -clock CLK -max $out_max [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]

# Asynchronous inputs. They have no timing relation to CLK; the input delay of 0 only gives their
# paths a start, and each keeps a bound by set_max_delay rather than a full false path.
set_input_delay -clock CLK 0.0 [get_ports {RST_N CMP_OUT}]

# Exception: RST_N is asynchronous (the SoC's power-on reset). It reaches only the asynchronous
# clears of the two-flop synchroniser, sync1 and rst_int_n. Its fall clears them at once, and
# rst_int_n's clear then reaches every other register's clear and, through the output gates,
# every output (all outputs take their reset values at once). Its rise is released on CLK by the
# synchroniser: sync1 may go metastable and has a cycle to settle before rst_int_n takes it, so no
# recovery or removal check against CLK applies at sync1 or rst_int_n. Bound: RST_N reaches every
# clear and every output within 10 ns (the assertion's "at once"); no hold or removal check.
# A max delay to an output counts that output's delay against it, so the bound there is written
# as 10 ns plus the output delay.
# The release of the other registers from rst_int_n is synchronous and stays fully timed.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports RST_N]
set_max_delay [expr {10.0 + $out_max}] -ignore_clock_latency -from [get_ports RST_N] -to [all_outputs]
set_false_path -hold -from [get_ports RST_N]

# Exception: CMP_OUT is the analog comparator's output, asynchronous to CLK. It is read only into
# the TRIM flop of the bit under trial (trim_q[bitn], one of the six), at the W-th edge after EQ
# falls: the sequence sets the trial code with EQ 1 + W cycles before that read and leaves the
# comparator's inputs alone for the W cycles after EQ, so the comparator's decision is retimed by
# the sequence, not by CLK. A late decision can only leave that one bit metastable, and that bit
# drives nothing inside the sequencer.
# Bound: the port reaches the flop's D within 10 ns (1% of the period, against the W cycles the
# comparator has); no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports CMP_OUT]
set_false_path -hold -from [get_ports CMP_OUT]
