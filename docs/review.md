# Design review: findings and the runs that show them

The design review of the first plan (design-review.md of the shared specification, findings R1 to
R13) and the test or run in the project that answers each, with its status today. Rows named here are
[[spec]] rows of signoff/sievetrimref.toml; "reported" rows are stretch rows, printed and bounding
nothing. Figures are from spec/table.md and spec/values.csv of the CI run of commit 7602888 (`bash .ci/run` in a fresh
clone, 2026-12-25); tt, ss_cold and
ff_hot are the locked corners. The cases of the second review are in doc/design_review.rst.

| # | Finding | Test or run | Status today |
|---|---|---|---|
| R1 | The comparator cannot resolve half an LSB in a 2-cycle wait | Bench comparator: resolve time of half an LSB after a full-scale step of the other sign, OTA and trim_dac in CMP with EQ for one cycle (row comparator_resolve, at most W = 3 us, every corner). calmc: share of samples with abs(vos_post_mv) within one LSB (row trim_within_lsb, reported) | Met: 0.82-1.34 us; W = 3 cycles. EQ now ties the first stage's output to OUT (docs/failures.md). 30 of 30 calmc samples within one LSB (0.166 mV at tt) |
| R2 | The release kicks PG, and the benches read VREF before it settles | startup prints pg_kick_mv at every corner (row release_kick, at most 5 mV); bench kick with TRIM forced to 0 and 63 through the bench-side wrapper bench/cosim/sar_cosim_force.v (row release_kick_codes); calmc prints vref_core_diff_mv (row vref_at_bypass, at most 0.1 mV, every sample) | Met: 0.73-2.78 mV; 0.85-3.68 mV at codes 0 and 63; VREF within 0.029 mV of VREF_CORE in all 30 samples. Needed one cycle of EQ before the release and a 40-cycle second settle (docs/failures.md) |
| R3 | Line regulation is lost in M3 and the OTA tail | linereg prints I(M3)/I(M1) at both ends of the sweep (i31_lo, i31_hi; row mirror_line, reported); line regulation at codes 0 and 63 at -40 and 85 C, at every corner (row line_reg_end_codes, at most 4 mV/V, in place of a recorded run: a trimmed part may hold any code) | Met: I3/I1 moves 0.009-0.025 %/V (budget 0.12); end codes 0.009-2.35 mV/V, the largest at ff_hot, 85 C, code 0. Needed cascodes in the OTA's bias and tail and the pair's body on a follower (docs/failures.md) |
| R4 | The OTA's second-stage load biased from PG is a diode in run mode | Bench ota_ol: open-loop gain in run mode, the OTA biased from its own branch (row ota_open_loop_gain, at least 80 dB, every corner) | Met: 87.4-93.2 dB |
| R5 | Phase margin meets the capacitance on PG behind the HOLD switch | Bench loop: Tian's method with the break at the OTA's OUT pin (VPROBE_OUT in spice/sievetrimref_analog.spice), so the HOLD switch, Chold and the mirror gates are inside the loop (locked row phase_margin; crossover and gain margin reported); bench switches: HOLD switch on-resistance (row hold_switch_ron, at most 5 kOhm) | Met on the schematic: 63.5-70.1 degrees, crossover 185-285 kHz, gain margin 20.7-22.0 dB; HOLD switch 0.27-0.56 kOhm. The row names the extracted core, which is not drawn yet (signoff/pending, drawn_core) |
| R6 | A PTAT trim step leaves trimmed parts with a tempco slope | A recorded make target over the 30 calmc seeds, and the model's step(T) | Not built yet (signoff/pending, review_r6 and model). The trim_dac bench's LSB at tt is 0.155 / 0.166 / 0.183 mV at -40 / 27 / 85 C (scratch runs during the OTA's design, not a row) |
| R7 | An injector that senses VREF_CORE's voltage hands over at sub-nanoamp current | startup prints the core current at hand-over over its final value (row injector_handover, at least a third) and the injector's current after READY (row injector_after, at most 1 nA), at every corner, with the 200 us ramp that reaches -40 C at ss_cold and with a 1 us ramp | Met: hand-over at 0.44-0.58 of the final core current; 0.0006-0.077 nA afterwards |
| R8 | The noise budget misses PNP flicker and a noiseless filter resistor | Bench noise: .noise with the sparse solver; Rf's 4kTR added explicitly at the corner's temperature, as ngspice gives res_xhigh_po no noise (row noise_rf_by_hand, reported); bench/noise_post.py prints the 1/f share (row noise_flicker_share, reported) | Met (stretch row noise, 30 uVrms): 9.3-16.2 uVrms; Rf's share 3.9-7.7 uVrms; 1/f noise 59-64% of ngspice's own total, the PNPs' 1/f noise 54-61% of it (row noise_pnp_flicker_share) |
| R9 | No sign convention ties OTA, DAC, inverter and RTL together | The architecture's convention (TRIM up drives OUT up; CMP_OUT = 1 keeps the trial bit); calmc's codes and post-trim offsets (rows codes_found and trim_within_lsb, reported); the logic bench against a model comparator | The codes of the 30 samples spread about mid code (3 sigma 23.5 to 41.2) and every post-trim offset lies within one LSB, which a reversed sign would not give. The logic bench is not built yet (signoff/pending, logic_bench) |
| R10 | CI time was not budgeted | `make test` prints each bench's time (tools/bench_times.py); no fault aims at cal_spread or t_ready | Measured in the CI run of commit 7602888 (`bash .ci/run` in a fresh clone, 2026-12-25): calmc 349 s over 30 runs (15.6 s the longest), startup 104 s over 6 runs, tempco 84 s, linereg 95 s, the rest under 60 s each; 793 s of runs in all, 109 s for the spec check on this machine, 148 s for the whole of .ci/run |
| R11 | The emitter switches sit in the transmission-gate dead band at ss, -40 C, 1.62 V | Bench switches: INP/INN switch on-resistance over 0.3-1.3 V at every corner (row emitter_switch_ron, at most 20 kOhm: the pole with the lvt pair's 3.4 pF gate then sits at 2.3 MHz, 10x the crossover); loop and startup at ss_cold | Met: 7.4 kOhm at ss_cold, 0.82-1.26 kOhm elsewhere; loop and startup met at ss_cold |
| R12 | RST_N is asynchronous both ways | rtl/sar_ctrl.sv: a two-flop synchroniser, asserted at once, released on CLK; bench rst_mid: RST_N pulsed low mid-search at tt (rows reset_mid_search_skew, _code and _recal; the kick it makes, reported) | Met at tt: HOLD and CMP fall within 0 ns, TRIM is 100000 1 us later, READY 120 us after the new rise; the reset's own kick is 13.5 mV (a reset releases at once, without the EQ cycle; the new calibration settles it). ss_cold and ff_hot, and the release at every phase of CLK, come with the logic bench (signoff/pending, logic_bench) |
| R13 | Second-stage and DAC currents mirrored from PG would need stacks of tiny devices | trim_dac has its own bias branch from one PG unit; bench trim_dac: step and DNL at every corner (row dac_dnl, below 1 LSB; dac_step reported); bench loop prints C_PG (row c_pg, reported) | Met: DNL at most 0.004 LSB (no mismatch), step 3.1-3.3 nA; C_PG 12.2-13.4 pF |
