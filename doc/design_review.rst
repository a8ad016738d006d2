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

Figures are from the CI run of commit 10329db (`bash .ci/run` in a fresh clone with an empty HOME,
2026-12-25; spec/values.csv of signoff/sievetrimref.toml and the report.json of each drawn cell),
unless an entry names another run. Records of longer sweeps are in doc/records/ (generated, each names its
command and commit); design failures met on the way, with their causes and fixes, in
doc/failures.md. What is not met or not built is in signoff/pending.

First review: R1 to R13
-----------------------

R1. The comparator cannot resolve half an LSB in a 2-cycle wait
  Test: bench comparator, now decided through cal_switches' sense inverter (R17): CMP_OUT right for
  good after half an LSB following a full-scale step of the other sign, both directions (row
  ``comparator_resolve``, at most W = 3 us), and right at the W-th clock edge (row
  ``comparator_decision``); calmc's share of samples within one LSB (``trim_within_lsb``, reported).
  Status: met at the three corners, resolve 1.56 / 0.99 / 2.44 us at tt / ss_cold / ff_hot; 30 of 30
  calmc samples within one LSB. At the crossings (doc/records/crossings.md, made at d53cf07) the worst
  is 2.69 us at ss, 1.62 V, 85 C, 10% under W, and CMP_OUT is right at the third edge everywhere; the
  record committed in 8f81dbf, before OUT's column moved away from TRIMP in the drawn OTA, had 3.5-4.0
  us there and at ss, 1.98 V, 85 C and fs, 27 C.

R2. The release kicks PG, and the benches read VREF before it settles
  Test: startup's pg_kick_mv (row ``release_kick``), bench kick with TRIM forced to 0 and 63 (row
  ``release_kick_codes``), both at most 5 mV; calmc's vref_core_diff_mv (row ``vref_at_bypass``, at most
  0.1 mV in every sample).
  Status: met: release_kick 1.09 / 1.83 / 4.10 mV at tt / ss_cold / ff_hot, release_kick_codes at
  most 1.90 mV at tt and ss_cold, 4.50 (code 0) and 3.93 mV (code 63) at ff_hot; VREF within 0.032
  mV of VREF_CORE in all 30 samples. On the drawn OTA, OUT's node (its output devices and wires, about
  0.2 pF) comes from the EQ level, 0.37 V below PG at ff_hot, and shares its charge with C_PG at the
  release: 6.39 mV at ff_hot, code 0, in the CI run of 5883f4b. Two attempts in the layout moved it
  little; the third, Chold from 3.0 to 8.9 pF (C_PG 12.7 to 18.1 pF at ff_hot), brought it under 5 mV
  at a cost of 7 degrees of phase margin (R5; doc/failures.md, Layout). At the crossings the kick is
  4.55 mV at most (ff, 1.98 V, 85 C with high passives, code 0).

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
  Status: met on the extracted cells: 53.7 / 56.5 / 51.0 degrees at tt / ss_cold / ff_hot; crossover
  138-214 kHz; C_PG 18.1-20.7 pF. Chold grew from 3.0 to 8.9 pF for the release kick (R2), which took
  7 to 8 degrees (61.4 / 64.5 / 57.8 in the CI run of 5883f4b); the design target of 60 degrees is
  missed, the row's 45 met, and the crossings' least is 48.0 degrees (ss with low passives).

R6. A PTAT trim step leaves trimmed parts with a tempco slope
  Test: ``make record-r6`` (tools/record_r6.py), record doc/records/r6_tempco_mismatch.md: the 30 calmc
  seeds, each trimmed at 27 C and swept from -40 to 85 C with its code held; the DAC step at -40, 27
  and 85 C.
  Status: met in the record: the worst of the 30 trimmed samples is 33.9 ppm/C, mean 22.0, sigma 4.4 (limit 60); the DAC's LSB at the OTA input is 93.3% at -40 C and 110.2% at 85 C of its 27 C value (see the record for its commit). The model's step(T) (rows ``model_dac_step_cold`` and
  ``model_dac_step_hot``): 92.3 / 90.8 / 94.2% at -40 C and 110.4 / 111.4 / 109.5% at 85 C of the 27 C
  step at tt / ss_cold / ff_hot.

R7. An injector that senses VREF_CORE's voltage hands over at sub-nanoamp current
  Test: startup's hand-over ratio (row ``injector_handover``, at least a third) and the injector's
  current after READY (row ``injector_after``, at most 1 nA).
  Status: met: 0.70 / 0.58 / 1.18 of the final core current; 0.0015-0.077 nA afterwards.

R8. The noise budget misses PNP flicker and a noiseless filter resistor
  Test: bench noise with Rf's 4kTR added by hand (row ``noise_rf_by_hand``) and the 1/f shares
  (``noise_flicker_share``, ``noise_pnp_flicker_share``), all reported; the density now corrected for
  the filter pole's true place (R23).
  Status: met (stretch row ``noise``, 30 uVrms): 13.6 / 9.0 / 19.7 uVrms at tt / ss_cold / ff_hot;
  the model's own estimate (``model_noise``) 13.7 / 9.1 / 19.9.

R9. No sign convention ties OTA, DAC, inverter and RTL together
  Test: the convention in rtl/sar_ctrl.sv and README (TRIM up drives OUT up; CMP_OUT = 1 keeps the
  trial bit); calmc's codes and post-trim offsets (``codes_found``, ``trim_within_lsb``).
  Status: codes spread about mid code (22.6 to 41.8, 3 sigma) and every post-trim offset lies within one
  LSB. The logic bench (bench/logic/tb_sar_ctrl.sv, row ``logic_bench``) holds the RTL to the
  same convention against a behavioural comparator at every code: 0 failures of 20405 checks.

R10. CI time was not budgeted
  Test: ``make test`` prints each bench's time (tools/bench_times.py); no fault aims at cal_spread or
  t_ready.
  Status: the CI run took 1225 s (20.4 minutes) on this 8-core machine, 997 s of it the models
  configuration's spec check; each bench's time is printed by `make test`, the longest calmc (30 runs,
  2257 s of run time, 97 s the longest), startup (15 runs, 1401 s), linereg (21 runs, 1132 s), model
  (3 runs, 801 s, 286 s the longest), tempco (3 runs, 635 s); the flow 139 s, the logic 3 s. The
  extracted netlists slow each run four to eight times against the first landing's 148 s in all.

R11. The emitter switches sit in the transmission-gate dead band at ss, -40 C, 1.62 V
  Test: bench switches (row ``emitter_switch_ron``, at most 20 kOhm).
  Status: met: 7.4 kOhm at ss_cold.

R12. RST_N is asynchronous both ways
  Test: the two-flop synchroniser in rtl/sar_ctrl.sv; bench rst_mid at every corner (rows
  ``reset_mid_search_*``), its reset now in the third bit's wait (76.8 us: the deck's 66.3 us had been
  set for the 50-cycle settle and fell in COMPARE, before any trial); the logic bench asserts RST_N
  after each of the sequence's edges and releases it at 27 phases of CLK (row ``logic_bench``).
  Status: met at every corner: skew 0 ns, code 32, READY 130.7 us after the new rise; the reset's own
  kick 13.5 / 3.7 / 15.0 mV (reported); the logic bench 0 failures.

R13. Second-stage and DAC currents mirrored from PG would need stacks of tiny devices
  Test: the DAC's own bias branch; the DAC alone into fixed loads (bench/trim_dac_alone.sp: row
  ``dac_dnl`` under mismatch, R18; ``dac_step`` reported); C_PG printed by the loop bench.
  Status: met: DNL at most 0.17 LSB over 10 samples a corner; step 3.11-3.26 nA; C_PG 18.1-20.7 pF
  with Chold at 8.9 pF (R2).

Second review: cases 1 and 2
----------------------------

Case 1: start-up at the corners was tested only on a slow ramp
  The startup bench runs with the supply up in 1 us too, at every corner (rows ``t_ready_fast_ramp``,
  ``settled_at_hold_fast_ramp``), and prints the drift of the mirror's drive v(VDDA) - v(PG) over the
  5 us before HOLD rises (rows ``settled_at_hold``, ``settled_at_hold_fast_ramp``, at most 1 mV). The
  first settle is now 60 cycles (crossings, below).
  Status: met: at most 0.005 mV with the 200 us ramp, 0 / 0.82 / 0 mV with the 1 us ramp (1.44 mV at
  ss_cold in the CI run of 5883f4b; the larger Chold of R2 slows PG's last creep too; doc/failures.md).
  t_ready 121.6-124.0 us, 130.5-130.7 us with the 1 us ramp.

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
  Status: met: t_ready 130.7 us, VREF error while READY is high 0.00016%, 0.0026 nA out of PG after
  READY, kick 1.64-1.67 mV at codes 0 and 63 (before the fix: VREF 4.9% low, t_ready 155 us, kick 41.6
  mV, 1197 nA).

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
  Status: droop -0.12 to 0.03 mV; the kick itself under R2.

R20. The reset test sees unknown outputs when RST_N is low from time zero without an edge
  Fix: every output of rtl/sar_ctrl.sv is gated by RST_N's level as well as by the synchronised reset
  (run_n = RST_N & rst_int_n, combinational on the asynchronous pin). Test: bench/logic/reset_test.sv
  in Icarus, RST_N low by declaration, CLK and CMP_OUT unknown, outputs read at 10 ns, 100 ns, 1 us
  and 10 us (row ``logic_reset``).
  Status: met: 0 unknown output bits (11 on the RTL before the fix, the helper's scratch run).

R21. The model's yield sigmas cannot come from block simulations in a run without samples
  Fix: the model's sigmas come from the kit cards' mismatch coefficients and the drawn areas
  (doc/model.md names each file and parameter), taken through its own sensitivities; the bench
  model_samples runs the model's block simulations on each of calmc's 30 seeds and predicts the
  calibrated VREF (row ``model_cal_spread``).
  Status: sigma of the calibrated VREF 0.221 / 0.226 / 0.212% at tt / ss_cold / ff_hot from the
  coefficients (``model_sigma``), yield within +-1.0% 99.9994 / 99.9990 / 99.9998% (``model_yield``);
  the 30 samples: the model 0.001657 sigma/mean against calmc's 0.001652. The Gaussian sum lies above
  both 30-sample figures (30 samples resolve a sigma to about 13%).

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
  psrr_1mhz_db); noise 19.7 uVrms at ff_hot against ngspice's own 16 (vn_ng_uvrms); PSRR at 1 MHz
  70.9 / 76.7 / 65.0 dB at tt / ss_cold / ff_hot (3 dB up from the run of 5883f4b: the larger Chold
  ties PG to VDDA at high frequency).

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
- Comparator at ss 85 C and fs 27 C: 3.5-4.0 us against W = 3 in the record committed in 8f81dbf;
  after the drawn OTA's two changes made for the kick (the floating plates on top, OUT's column away
  from TRIMP) the worst is 2.69 us at ss, 1.62 V, 85 C (record of d53cf07), and every decision at the
  third edge is right.
- Release kick at 85 C with res high (ff) and at ss, 1.98 V, 85 C: 5.4-6.6 mV in the record of
  488d161, the mechanism of R2; with Chold at 8.9 pF (record of d53cf07) 4.55 mV at most (ff, 85 C,
  high passives, code 0), within 10% of the 5 mV bound.
- Within 10% of a bound (record of d53cf07): the OTA's open-loop gain at ff, 1.62 V, 85 C and at ff
  with res high (86.6 and 87.5 dB against 80): the second stage's output resistance falls when hot and
  fast; the loop's gain and line regulation there are met with margin (the record's loop and linereg
  rows). The phase margin at ss with low passives, 48.0 degrees against 45: the larger C_PG of R2
  costs 6.5 degrees there (54.5 in the record of 488d161).

Documents
---------

Datasheet figures of an earlier circuit
  The datasheet and README quoted 10329db's circuit after the mirror, Chold, OTA and trim_dac had
  changed. Both now quote the CI run of 1d188ac, while this table's figures remain 10329db's.

Planted faults
--------------

Each is a patch in tests/faults/ that signoff applies to a copy of the project; its first lines say
that it is a deliberate test bug. In the CI run of 10329db every one was caught:

- tests/faults/sense_inverter_always_on.patch (cal_switches' sense inverter powered outside CMP):
  caught by ``sense_inverter_off`` (15,183 to 45,485 nA against at most 1).
- tests/faults/filter_bypass_gates_swapped.patch (out_filter's bypass gates on the wrong phase, so the
  bypass conducts in run mode): caught by ``psrr_1mhz`` (26.6 dB at ff_hot against at least 35; 4 of
  its 6 values outside). It moves the model's
  figures: at tt the model's filter pole (``model.f_pole_hz``) read 669,870 Hz against 344 Hz, and its
  noise 1002 against 13.7 uVrms (`signoff sim signoff/sievetrimref.toml model --corner tt` in a scratch
  work tree of ace2d46 with the patch applied, against the same run without it).
- tests/faults/sar_keep_sense_reversed.patch (the SAR keeps a bit on CMP_OUT = 0): caught by
  ``logic_bench`` (771 failures).
- tests/faults/bgr_core_dropped_r1_unit.patch (a strap across one R1 unit in layout/bgr_core.tcl):
  caught by LVS in signoff/bgr_core.toml (XR1_1's length 148 um in the layout against 185 um).
