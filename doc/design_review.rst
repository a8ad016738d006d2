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

Figures are from the CI run of commit 5883f4b (`bash .ci/run` in a fresh clone with an empty HOME, 2026-12-25; spec/values.csv of signoff/sievetrimref.toml and the report.json of each drawn cell). Records of longer sweeps are in doc/records/ (generated, each names its
command and commit); design failures met on the way, with their causes and fixes, in
doc/failures.md. What is not met or not built is in signoff/pending.

First review: R1 to R13
-----------------------

R1. The comparator cannot resolve half an LSB in a 2-cycle wait
  Test: bench comparator, now decided through cal_switches' sense inverter (R17): CMP_OUT right for
  good after half an LSB following a full-scale step of the other sign, both directions (row
  ``comparator_resolve``, at most W = 3 us), and right at the W-th clock edge (row
  ``comparator_decision``); calmc's share of samples within one LSB (``trim_within_lsb``, reported).
  Status: met at the three corners, resolve 1.56 / 0.99 / 2.48 us at tt / ss_cold / ff_hot; 30 of 30 calmc samples within one LSB. At the
  crossings (doc/records/crossings.md) the worst is 2.70 us at ss, 1.62 V, 85 C, 10% under W, and
  CMP_OUT is right at the third edge everywhere; the record committed in 8f81dbf, before OUT's column moved
  away from TRIMP in the drawn OTA, had 3.5-4.0 us there and at ss, 1.98 V, 85 C and fs, 27 C.

R2. The release kicks PG, and the benches read VREF before it settles
  Test: startup's pg_kick_mv (row ``release_kick``), bench kick with TRIM forced to 0 and 63 (row
  ``release_kick_codes``), both at most 5 mV; calmc's vref_core_diff_mv (row ``vref_at_bypass``, at most
  0.1 mV in every sample).
  Status: Missed on the extracted ota at ff_hot: release_kick 1.52 / 2.69 / 5.58 mV at tt / ss_cold / ff_hot, release_kick_codes at most 2.87 mV at tt and ss_cold but 6.39 (code 0) and 5.58 mV (code 63) at ff_hot; on the schematic the kick bench gave 3.68 mV at ff_hot, code 0. The drawn OTA's OUT node (about 80 fF) shares charge with C_PG at the release; two recorded attempts, open (signoff/pending; doc/failures.md, Layout). VREF within 0.032 mV of VREF_CORE in all 30 samples.

R3. Line regulation is lost in M3 and the OTA tail
  Test: linereg's change of I(M3)/I(M1) over the sweep (row ``mirror_line``, reported), now read from
  labelled nets of the core, not device names, so it holds on the extracted core; line regulation at
  codes 0 and 63 at -40 and 85 C (row ``line_reg_end_codes``, at most 4 mV/V).
  Status: met: 0.008 / 0.016 / 0.038 %/V (budget 0.12); end codes at most 2.64 (ff_hot, 85 C, code 0) mV/V.

R4. The OTA's second-stage load biased from PG is a diode in run mode
  Test: bench ota_ol (row ``ota_open_loop_gain``, at least 80 dB) and the drawn ota's own row
  (signoff/ota.toml, ``a0_db``, input centred by a bisection, no servo).
  Status: met: 87.2-92.8 dB; ota.toml 87.2-92.9 dB.

R5. Phase margin meets the capacitance on PG behind the HOLD switch
  Test: bench loop, break at the OTA's OUT pin (locked row ``phase_margin``, on the extracted ota and
  core); switches bench (row ``hold_switch_ron``).
  Status: met on the extracted cells: 61.4 / 64.5 / 57.8 degrees at tt / ss_cold / ff_hot (66.0 / 68.9 / 62.4 on the schematic,
  ``signoff sim ... loop --schematic`` of the same design); crossover 148-230 kHz; C_PG 12.8-13.9 pF.

R6. A PTAT trim step leaves trimmed parts with a tempco slope
  Test: ``make record-r6`` (tools/record_r6.py), record doc/records/r6_tempco_mismatch.md: the 30 calmc
  seeds, each trimmed at 27 C and swept from -40 to 85 C with its code held; the DAC step at -40, 27
  and 85 C.
  Status: met in the record: the worst of the 30 trimmed samples is 33.9 ppm/C, mean 22.0, sigma 4.4 (limit 60); the DAC's LSB at the OTA input is 93.3% at -40 C and 110.2% at 85 C of its 27 C value (see the record for its commit). The model's step(T) comes with the model (signoff/pending,
  model).

R7. An injector that senses VREF_CORE's voltage hands over at sub-nanoamp current
  Test: startup's hand-over ratio (row ``injector_handover``, at least a third) and the injector's
  current after READY (row ``injector_after``, at most 1 nA).
  Status: met: 0.69-0.93 of the final core current; 0.0014-0.077 nA afterwards.

R8. The noise budget misses PNP flicker and a noiseless filter resistor
  Test: bench noise with Rf's 4kTR added by hand (row ``noise_rf_by_hand``) and the 1/f shares
  (``noise_flicker_share``, ``noise_pnp_flicker_share``), all reported; the density now corrected for
  the filter pole's true place (R23).
  Status: met (stretch row ``noise``, 30 uVrms): 9.0 / 13.6 / 19.7 uVrms.

R9. No sign convention ties OTA, DAC, inverter and RTL together
  Test: the convention in rtl/sar_ctrl.sv and README (TRIM up drives OUT up; CMP_OUT = 1 keeps the
  trial bit); calmc's codes and post-trim offsets (``codes_found``, ``trim_within_lsb``).
  Status: codes spread about mid code (22.6 to 41.8, 3 sigma) and every post-trim offset lies within one
  LSB. The logic bench against a model comparator is not built (signoff/pending, logic_bench).

R10. CI time was not budgeted
  Test: ``make test`` prints each bench's time (tools/bench_times.py); no fault aims at cal_spread or
  t_ready.
  Status: the CI run took 1359 s (22.7 minutes) on this 8-core machine, 1116 s of it the models configuration's spec check; each bench's time is printed by `make test`, the longest calmc (30 runs, 2740 s of run time, 118 s the longest), startup (15 runs, 1810 s), linereg (21 runs, 1624 s), tempco (3 runs, 928 s); the extracted netlists slowed each run four to eight times against the first landing's 148 s in all.

R11. The emitter switches sit in the transmission-gate dead band at ss, -40 C, 1.62 V
  Test: bench switches (row ``emitter_switch_ron``, at most 20 kOhm).
  Status: met: 7.4 kOhm at ss_cold.

R12. RST_N is asynchronous both ways
  Test: the two-flop synchroniser in rtl/sar_ctrl.sv; bench rst_mid at tt (rows
  ``reset_mid_search_*``).
  Status: met at tt (skew 0 ns, code 32, READY 130.2 us after the new rise). ss_cold, ff_hot and the
  release at every phase of CLK come with the logic bench (signoff/pending, logic_bench).

R13. Second-stage and DAC currents mirrored from PG would need stacks of tiny devices
  Test: the DAC's own bias branch; the DAC alone into fixed loads (bench/trim_dac_alone.sp: row
  ``dac_dnl`` under mismatch, R18; ``dac_step`` reported); C_PG printed by the loop bench.
  Status: met: DNL at most 0.17 LSB over 10 samples a corner; step 3.11-3.26 nA.

Second review: cases 1 and 2
----------------------------

Case 1: start-up at the corners was tested only on a slow ramp
  The startup bench runs with the supply up in 1 us too, at every corner (rows ``t_ready_fast_ramp``,
  ``settled_at_hold_fast_ramp``), and prints the drift of the mirror's drive v(VDDA) - v(PG) over the
  5 us before HOLD rises (rows ``settled_at_hold``, ``settled_at_hold_fast_ramp``, at most 1 mV). The
  first settle is now 60 cycles (crossings, below).
  Status: met with the 200 us ramp (at most 0.005 mV) and at tt and ff_hot with the 1 us ramp (0 mV); missed at ss_cold with the 1 us ramp on the extracted cells, 1.44 mV (signoff/pending; doc/failures.md). t_ready 121.6-124.0 us, 130.5-130.7 us with the 1 us ramp.

Case 2: CMP_OUT had no defined level while the sense inverter was off
  cal_switches clamps CMP_OUT to VSSA whenever CMP is 0; rows ``cmp_out_clamped`` (at most 10 mV) and
  ``sense_inverter_off`` (at most 1 nA); the planted fault tests/faults/sense_inverter_always_on.patch
  fails the latter.
  Status: met: at most 1.4e-5 mV and 0.13 nA; the fault is caught.

Third review: R14 to R25
------------------------

R14. R1 and R2 at a width the kit does not characterise
  Fix: the R1 and R2 units are res_high_po at the kit's width W 2.85 um, L 37 um (the W 1.7/L 21.6
  value), same counts; the drawn core extracts them as the kit's fixed-width device. Test: bench r2r1
  (K = R2/R1 from the drops to the labelled nets E2 and E3), row ``r2_r1_sigma`` with 30 samples
  (reported) beside ``r2_r1_ratio``; calmc's ``cal_spread`` and its stretch row.
  Status: R2/R1 sigma 0.096% (30 seeds, extracted core; the review's estimate 0.16%); cal_spread
  0.00165 sigma/mean (3 sigma 0.50%), which meets the 0.5% stretch row just (0.00165 against 0.00167); 0.65% at 3 sigma before this issue.

R15. Start-up can lock into a relaxation oscillation at high supply and cold
  Fix: the injector is two W0.42/L16 devices in series, about the core's own current, in place of one
  W1/L8 of 17-22 uA; the start-up guarantee is unchanged (it still pulls PG down until the sense
  lets go). doc/failures.md has the mechanism. Test: rows on ss_cold with vdd 1.98 and a 1 us ramp:
  ``t_ready_high_supply_fast_ramp``, ``vref_error_ready_high_supply`` (VREF error while READY is
  high, at most 0.5%), ``injector_after_high_supply`` (at most 1 nA), and the kick bench's
  ``release_kick_high_supply`` (codes 0 and 63).
  Status: met: t_ready 130.7 us, VREF error while READY is high 0.0006%, 0.0025 nA out of PG after READY, kick 2.53-2.75 mV at codes 0 and 63 (before the fix: VREF 4.9% low, t_ready 155 us, kick 41.6 mV, 1197 nA).

R16. A slow supply ramp makes READY lie, and a slower one calibrates below the range
  Fix: a replica of the Miller capacitor in the OTA (CR_1..4, switched out in CMP by MSR) feeds
  C dVDDA/dt into a biased diode MX, whose mirror MY sinks it from TRIMP again, so the first stage
  supplies the ramp's current without an input error; MX2/MY2 balance the bias on TRIMN. Three
  attempts are in doc/failures.md. Test: rows at -40 C with 1 ms and 5 ms ramps at every corner:
  ``slow_ramp_vref_error`` (at most 0.5%), ``slow_ramp_offset`` (post-trim offset once the supply is
  flat, at most 1.5 LSB), ``slow_ramp_t_ready`` (clamped at zero where the part is ready before VDDA
  reaches 1.62 V). The bench raises its largest step to 1 us on slow ramps and stops the clock after
  READY.
  Status: met at every corner: VREF error while READY is high at most 0.0074% (0.51% before, tt), post-trim offset 0.72-0.74 LSB once flat, t_ready 88.2-95.9 us with the 1 ms ramp and 0 with the 5 ms ramp (the part is ready before VDDA reaches 1.62 V; at 1.62 V the whole calibration runs below the range and finds a right code).

R17. The comparator bench decided at the wrong level and its down case could not fail
  Fix: the bench reads CMP_OUT of cal_switches, the SAR's own input, both directions, at the W-th
  clock edge (row ``comparator_decision``) and for good (row ``comparator_resolve``).
  Status: see R1.

R18. The DAC DNL row could not fail
  Fix: row ``dac_dnl`` runs under fixed-seed mismatch, 10 samples at each corner, on the DAC alone.
  Status: met: 0.17 LSB at most (limit 1); signoff/trim_dac.toml holds the drawn DAC to 0.5 LSB
  (0.17 LSB at most, its own run).

R19. The release kick was measured against a baseline that had drooped
  Fix: startup and kick read the kick against the mirror's drive 20 ns before HOLD rises, and print
  the droop over the hold (``hold_droop``, reported).
  Status: droop -0.17 to 0.04 mV; the kick itself under R2.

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
  Status: each PASS in CI: bgr_core 95 devices matched, mirror ratio error at most 0.025%, 23,789 um^2, 983 fF of wiring, the planted layout fault (tests/faults/bgr_core_dropped_r1_unit.patch, a strap across one R1 unit) caught by LVS; ota 71 devices matched, a0 87.2-92.9 dB, 38,460 um^2, 3,893 fF; trim_dac 92 devices matched, DNL at most 0.17 LSB, 10,138 um^2, 1,482 fF. Zero DRC errors in KLayout's and Magic's rules for each (density and antenna rules are not run).

R23. The filter pole is wrong at 85 C in every bench
  Fix: ngspice drops the res_xhigh_po body's coefficient, and a deck cannot reach the kit's sheet
  resistance (doc/failures.md), so the noise and PSRR decks correct for the pole's true place: a side
  copy of out_filter gives ngspice's pole, the card's coefficients give the true one, and the part of
  the result that passes the filter is scaled by their ratio (bench/psrr.sp, bench/noise.sp say how).
  Status: PSRR at 1 MHz reads 1.1-1.3 dB below ngspice's own figure at ff_hot (psrr_ng_db beside
  psrr_1mhz_db); noise 19.7 uVrms at ff_hot against ngspice's own 16 (vn_ng_uvrms); PSRR at 1 MHz 67.5 / 73.7 / 61.8 dB at tt / ss_cold / ff_hot.

R24. The DAC's bit inverters leak at ff_hot
  Fix: the six bit inverters' PMOS at L 0.35 um. Test: iq at tt (locked row ``iq``).
  Status: iq 15.1 uA at tt.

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

- First settle at ss, 1.98 V (the record of 8f81dbf): the supply's ramp ends 7 us before a 50-cycle settle did, and the OTA's
  ramp mirror lets go with a tau of about 3 us: 2.4-3.4 mV of drift before the hold. Mended: 60
  cycles (t_ready up by 10 us); kept as row ``settled_at_hold_high_supply`` (ss_cold at 1.98 V, -40
  and 85 C).
- Comparator at ss 85 C and fs 27 C: 3.5-4.0 us against W = 3 in the record committed in 8f81dbf; after the drawn OTA's
  two changes made for the kick (the floating plates on top, OUT's column away from TRIMP) the worst is 2.70 us at ss,
  1.62 V, 85 C, and every decision at the third edge is right.
- Release kick at 85 C with res high (ff) and at ss, 1.98 V, 85 C: 5.4-6.6 mV; the same mechanism as
  the kick at ff_hot under R2 (OUT's node capacitance, doc/failures.md); listed with it
  (signoff/pending, crossings_kick).
- Within 10% of a bound: the OTA's open-loop gain at ff, 1.62 V, 85 C and at ff with res high (86.6
  and 87.5 dB against 80): the second stage's output resistance falls when hot and fast; the loop's
  gain and line regulation there are met with margin (the record's loop and linereg rows).
