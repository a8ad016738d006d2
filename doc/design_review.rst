Design review: findings and the runs that show them
===================================================

The project's review table. Three rounds of review by reading found R1 to R13 (the first plan), two
cases (the second review, on the plan's benches) and R14 to R25 (the circuit as first built, measured
at the crossings of the operating range, and the plan for layout, model and logic). Each entry names
the test or run in the project that answers it and its status today. Rows named here are ``[[spec]]``
rows of signoff/sievetrimref.toml (the models configuration, every bench on the extracted bgr_core,
ota and trim_dac) or of the drawn cells' own configurations signoff/bgr_core.toml, ota.toml and
trim_dac.toml; "reported" rows are stretch rows, printed and bounding nothing. tt, ss_cold and ff_hot
are the specification's corners (tt: 1.8 V, 27 C; ss_cold: ss, 1.62 V, -40 C, res and cap high;
ff_hot: ff, 1.98 V, 85 C, res and cap low).

Figures are from ``CI_RUN``. Records of longer sweeps are in doc/records/ (generated, each names its
command and commit); design failures met on the way, with their causes and fixes, in
doc/failures.md. What is not met or not built is in signoff/pending.

First review: R1 to R13
-----------------------

R1. The comparator cannot resolve half an LSB in a 2-cycle wait
  Test: bench comparator, now decided through cal_switches' sense inverter (R17): CMP_OUT right for
  good after half an LSB following a full-scale step of the other sign, both directions (row
  ``comparator_resolve``, at most W = 3 us), and right at the W-th clock edge (row
  ``comparator_decision``); calmc's share of samples within one LSB (``trim_within_lsb``, reported).
  Status: met at the three corners, RESOLVE; 30 of 30 calmc samples within one LSB. At the
  crossings ss 85 C (1.62 and 1.98 V) and fs 27 C the up case needs 3.5-4.0 us and CMP_OUT is wrong at
  the third edge (doc/records/crossings.md): listed in signoff/pending (crossings_comparator).

R2. The release kicks PG, and the benches read VREF before it settles
  Test: startup's pg_kick_mv (row ``release_kick``), bench kick with TRIM forced to 0 and 63 (row
  ``release_kick_codes``), both at most 5 mV; calmc's vref_core_diff_mv (row ``vref_at_bypass``, at most
  0.1 mV in every sample).
  Status: KICK. VREF within VREF_AT_BYPASS mV of VREF_CORE in all 30 samples.

R3. Line regulation is lost in M3 and the OTA tail
  Test: linereg's change of I(M3)/I(M1) over the sweep (row ``mirror_line``, reported), now read from
  labelled nets of the core, not device names, so it holds on the extracted core; line regulation at
  codes 0 and 63 at -40 and 85 C (row ``line_reg_end_codes``, at most 4 mV/V).
  Status: met: MIRROR_LINE %/V (budget 0.12); end codes at most END_CODES mV/V.

R4. The OTA's second-stage load biased from PG is a diode in run mode
  Test: bench ota_ol (row ``ota_open_loop_gain``, at least 80 dB) and the drawn ota's own row
  (signoff/ota.toml, ``a0_db``, input centred by a bisection, no servo).
  Status: met: OTA_OL dB; ota.toml OTA_A0 dB.

R5. Phase margin meets the capacitance on PG behind the HOLD switch
  Test: bench loop, break at the OTA's OUT pin (locked row ``phase_margin``, on the extracted ota and
  core); switches bench (row ``hold_switch_ron``).
  Status: met on the extracted cells: PM degrees (schematic before layout 62.4 at ff_hot with the
  ramp mirror); crossover CROSSOVER kHz; C_PG CPG pF.

R6. A PTAT trim step leaves trimmed parts with a tempco slope
  Test: ``make record-r6`` (tools/record_r6.py), record doc/records/r6_tempco_mismatch.md: the 30 calmc
  seeds, each trimmed at 27 C and swept from -40 to 85 C with its code held; the DAC step at -40, 27
  and 85 C.
  Status: met in the record: R6_TC. The model's step(T) comes with the model (signoff/pending,
  model).

R7. An injector that senses VREF_CORE's voltage hands over at sub-nanoamp current
  Test: startup's hand-over ratio (row ``injector_handover``, at least a third) and the injector's
  current after READY (row ``injector_after``, at most 1 nA).
  Status: met: HANDOVER of the final core current; INJ nA afterwards.

R8. The noise budget misses PNP flicker and a noiseless filter resistor
  Test: bench noise with Rf's 4kTR added by hand (row ``noise_rf_by_hand``) and the 1/f shares
  (``noise_flicker_share``, ``noise_pnp_flicker_share``), all reported; the density now corrected for
  the filter pole's true place (R23).
  Status: met (stretch row ``noise``, 30 uVrms): NOISE uVrms.

R9. No sign convention ties OTA, DAC, inverter and RTL together
  Test: the convention in rtl/sar_ctrl.sv and README (TRIM up drives OUT up; CMP_OUT = 1 keeps the
  trial bit); calmc's codes and post-trim offsets (``codes_found``, ``trim_within_lsb``).
  Status: codes spread about mid code (CODES, 3 sigma) and every post-trim offset lies within one
  LSB. The logic bench against a model comparator is not built (signoff/pending, logic_bench).

R10. CI time was not budgeted
  Test: ``make test`` prints each bench's time (tools/bench_times.py); no fault aims at cal_spread or
  t_ready.
  Status: CI_TIME.

R11. The emitter switches sit in the transmission-gate dead band at ss, -40 C, 1.62 V
  Test: bench switches (row ``emitter_switch_ron``, at most 20 kOhm).
  Status: met: EMITTER kOhm at ss_cold.

R12. RST_N is asynchronous both ways
  Test: the two-flop synchroniser in rtl/sar_ctrl.sv; bench rst_mid at tt (rows
  ``reset_mid_search_*``).
  Status: met at tt (skew 0 ns, code 32, READY RECAL us after the new rise). ss_cold, ff_hot and the
  release at every phase of CLK come with the logic bench (signoff/pending, logic_bench).

R13. Second-stage and DAC currents mirrored from PG would need stacks of tiny devices
  Test: the DAC's own bias branch; the DAC alone into fixed loads (bench/trim_dac_alone.sp: row
  ``dac_dnl`` under mismatch, R18; ``dac_step`` reported); C_PG printed by the loop bench.
  Status: met: DNL at most DNL LSB over 10 samples a corner; step STEP nA.

Second review: cases 1 and 2
----------------------------

Case 1: start-up at the corners was tested only on a slow ramp
  The startup bench runs with the supply up in 1 us too, at every corner (rows ``t_ready_fast_ramp``,
  ``settled_at_hold_fast_ramp``), and prints the drift of the mirror's drive v(VDDA) - v(PG) over the
  5 us before HOLD rises (rows ``settled_at_hold``, ``settled_at_hold_fast_ramp``, at most 1 mV). The
  first settle is now 60 cycles (crossings, below).
  Status: SETTLE_STATUS

Case 2: CMP_OUT had no defined level while the sense inverter was off
  cal_switches clamps CMP_OUT to VSSA whenever CMP is 0; rows ``cmp_out_clamped`` (at most 10 mV) and
  ``sense_inverter_off`` (at most 1 nA); the planted fault tests/faults/sense_inverter_always_on.patch
  fails the latter.
  Status: met: CMPOUT mV, INVOFF nA; the fault is caught.

Third review: R14 to R25
------------------------

R14. R1 and R2 at a width the kit does not characterise
  Fix: the R1 and R2 units are res_high_po at the kit's width W 2.85 um, L 37 um (the W 1.7/L 21.6
  value), same counts; the drawn core extracts them as the kit's fixed-width device. Test: bench r2r1
  (K = R2/R1 from the drops to the labelled nets E2 and E3), row ``r2_r1_sigma`` with 30 samples
  (reported) beside ``r2_r1_ratio``; calmc's ``cal_spread`` and its stretch row.
  Status: R2/R1 sigma R2R1 (30 seeds, extracted core; the review's estimate 0.16%); cal_spread
  CALSPREAD sigma/mean (3 sigma CAL3S%), the 0.5% stretch missed (signoff/pending,
  stretch_cal_spread).

R15. Start-up can lock into a relaxation oscillation at high supply and cold
  Fix: the injector is two W0.42/L16 devices in series, about the core's own current, in place of one
  W1/L8 of 17-22 uA; the start-up guarantee is unchanged (it still pulls PG down until the sense
  lets go). doc/failures.md has the mechanism. Test: rows on ss_cold with vdd 1.98 and a 1 us ramp:
  ``t_ready_high_supply_fast_ramp``, ``vref_error_ready_high_supply`` (VREF error while READY is
  high, at most 0.5%), ``injector_after_high_supply`` (at most 1 nA), and the kick bench's
  ``release_kick_high_supply`` (codes 0 and 63).
  Status: R15_STATUS

R16. A slow supply ramp makes READY lie, and a slower one calibrates below the range
  Fix: a replica of the Miller capacitor in the OTA (CR_1..4, switched out in CMP by MSR) feeds
  C dVDDA/dt into a biased diode MX, whose mirror MY sinks it from TRIMP again, so the first stage
  supplies the ramp's current without an input error; MX2/MY2 balance the bias on TRIMN. Three
  attempts are in doc/failures.md. Test: rows at -40 C with 1 ms and 5 ms ramps at every corner:
  ``slow_ramp_vref_error`` (at most 0.5%), ``slow_ramp_offset`` (post-trim offset once the supply is
  flat, at most 1.5 LSB), ``slow_ramp_t_ready`` (clamped at zero where the part is ready before VDDA
  reaches 1.62 V). The bench raises its largest step to 1 us on slow ramps and stops the clock after
  READY.
  Status: R16_STATUS

R17. The comparator bench decided at the wrong level and its down case could not fail
  Fix: the bench reads CMP_OUT of cal_switches, the SAR's own input, both directions, at the W-th
  clock edge (row ``comparator_decision``) and for good (row ``comparator_resolve``).
  Status: see R1.

R18. The DAC DNL row could not fail
  Fix: row ``dac_dnl`` runs under fixed-seed mismatch, 10 samples at each corner, on the DAC alone.
  Status: met: DNL LSB at most (limit 1); signoff/trim_dac.toml holds the drawn DAC to 0.5 LSB
  (TDNL).

R19. The release kick was measured against a baseline that had drooped
  Fix: startup and kick read the kick against the mirror's drive 20 ns before HOLD rises, and print
  the droop over the hold (``hold_droop``, reported).
  Status: droop DROOP mV; the kick itself under R2.

R20. The reset test sees unknown outputs when RST_N is low from time zero without an edge
  Not built: the reset test comes with the logic bench (signoff/pending, logic_bench; row
  ``logic_reset``).

R21. The model's yield sigmas cannot come from block simulations in a run without samples
  Not built: the model (signoff/pending, model).

R22. The drawn cells' own configurations need benches that fit
  Built: signoff/bgr_core.toml (bench/bgr_core_alone.sp: I3/I1 and I2/I1 with the drains at
  VREF_CORE's level, each branch current the difference of a held node's current with the mirror on
  and off; row ``mirror_ratio``, at most 1%), signoff/ota.toml (bench/ota_alone.sp: open-loop gain
  with the input centred by a bisection of op runs; row ``a0_db``, at least 80 dB),
  signoff/trim_dac.toml (bench/trim_dac_alone.sp: step and DNL into fixed 0.46 V loads, 10 samples a
  corner; row ``dnl_lsb``, at most 0.5 LSB). DRC in KLayout's and Magic's rules and LVS in each.
  Status: ANALOG_STATUS

R23. The filter pole is wrong at 85 C in every bench
  Fix: ngspice drops the res_xhigh_po body's coefficient, and a deck cannot reach the kit's sheet
  resistance (doc/failures.md), so the noise and PSRR decks correct for the pole's true place: a side
  copy of out_filter gives ngspice's pole, the card's coefficients give the true one, and the part of
  the result that passes the filter is scaled by their ratio (bench/psrr.sp, bench/noise.sp say how).
  Status: PSRR at 1 MHz reads 1.1-1.3 dB below ngspice's own figure at ff_hot (psrr_ng_db beside
  psrr_1mhz_db); noise NOISE uVrms at ff_hot against ngspice's 16 (vn_ng_uvrms).

R24. The DAC's bit inverters leak at ff_hot
  Fix: the six bit inverters' PMOS at L 0.35 um. Test: iq at tt (locked row ``iq``).
  Status: iq IQ uA at tt.

R25. The kit's MIM generator stops at 30 um
  Fix: Cc as four 27.3 um units (CC_1..4; the replica CR_1..4 likewise), drawn by the generator at
  its own limits; LVS of the ota cell matches them. Extracted: about 6.0 pF of plates, and the top
  plate on CCF, the plate that floats in CMP (doc/failures.md).
  Status: met (signoff/ota.toml LVS).

Crossings of the operating range
--------------------------------

``make crossings`` (tools/record_crossings.py, bench/crossings.toml) runs each block's short bench at
ss and ff at the other supply and temperature ends, sf and fs at 1.8 V and 27 C (tempco included),
and each process extreme against passives of the other; the record is doc/records/crossings.md. What
it found, traced:

- First settle at ss, 1.98 V: the supply's ramp ends 7 us before a 50-cycle settle did, and the OTA's
  ramp mirror lets go with a tau of about 3 us: 2.4-3.4 mV of drift before the hold. Mended: 60
  cycles (t_ready up by 10 us); kept as row ``settled_at_hold_high_supply`` (ss_cold at 1.98 V, -40
  and 85 C).
- Comparator at ss 85 C and fs 27 C: see R1; listed (signoff/pending, crossings_comparator).
- Release kick at 85 C with res high (ff) and at ss, 1.98 V, 85 C: 5.6-7.2 mV; the same mechanism
  as the kick at ff_hot under R2 (OUT's node capacitance, doc/failures.md); listed with it.
- Within 10% of a bound: the OTA's open-loop gain at ff, 1.62 V, 85 C and at ff with res high (86.6
  and 87.5 dB against 80): the second stage's output resistance falls when hot and fast; the loop's
  gain and line regulation there are met with margin (the record's loop and linereg rows).
