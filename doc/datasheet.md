# sievetrimref: self-calibrating 1.2 V bandgap reference, SKY130

Datasheet of the hard IP as of commit 1d188ac. Every figure below comes from the CI run of that
commit (`bash .ci/run` in a fresh clone with an empty HOME, 2026-12-26, 1348 s) unless it names another
run. The run's verdict was SIGNOFF PASS for each of the four configurations: signoff/sievetrimref.toml
(the whole circuit: 45 of 45 spec items passed, 3 of 3 planted faults caught, the lock) and
signoff/bgr_core.toml, ota.toml and trim_dac.toml (the drawn cells: DRC, LVS, extraction and their own
rows, with the planted layout fault caught by LVS).

## 1. Description

sievetrimref is a 1.2 V bandgap voltage reference for a 2.4 GHz low-power radio on SKY130, with no
production trim. An op-amp-clamped three-branch core makes VREF_CORE = VEB3 + (R2/R1)(VT ln 8 + VOFF),
where VOFF is the error amplifier's input offset. At every power-up a 6-bit successive-approximation
search, clocked at 1 MHz, finds VOFF with the amplifier turned into a comparator and trims it out
through a current DAC; then the reference is released through a 0.2-0.5 kHz RC filter and READY rises.

- Supply 1.62 to 1.98 V (one supply, VDDA; the logic runs on it too), -40 to 85 C.
- VREF about 1.227 V; calibrated mismatch spread 0.38% at 3 sigma on 200 samples at tt (95% interval
  0.35-0.42%; limit 1.0%, the 0.5% stretch met on the interval: doc/records/spread.md at 7d0691e, whose
  circuit is this one; 0.61%, interval 0.55-0.68%, before the fourfold mirror and the centred search:
  doc/records/spread_landed.md), tempco at most 23.0 ppm/C (box method, -40 to 85 C, limit 60).
- 15.4 uA from VDDA after calibration (tt, 1.8 V, 27 C).
- READY within 130.7 us of the supply reaching 1.62 V (from a 1 us supply ramp; 124.0 us from a 200 us
  ramp; limit 150 us).
- Output for a 2 pF gate load, no DC load.

Block diagram (the leaves are one file each: cells/NAME.sch; the upper levels spice/; the logic
rtl/sar_ctrl.sv):

```
            +---------------- bgr_core ----------------+       +------ out_filter ------+
 VDDA ------+ M1         M2          M3   (gates = PG) |       |                        |
            | VA         VB          VREF_CORE --------+------>+-- Rf 12-23 MOhm ---+---+--> VREF
            | Q1 1x      R1, Q2 8x   R2, Q3 1x         |       |-- bypass (BYP) ----+   |    2 pF
            +---+----------+---------------------^-----+       |             Cf 27 pF   |
                VA         VB                    PG            +------------------------+
                |          |                     |
            +---v----------v--- cal_switches ----+----+   startup: pulls PG down until a PG copy
            | INP = VB (run) or VA (CMP); INN = VA    |   carries about half the core current
            | OTA OUT --[HOLD opens]-- PG; Chold      |
            | sense inverter, on only in CMP; CMP_OUT |
            | clamped to VSSA outside CMP             |
            +---+------+----------^---------------+---+
               INP    INN        OUT           CMP_OUT
            +---v------v----------+---+           |      +-------- sar_ctrl (SystemVerilog) --------+
            | ota: two-stage Miller,  |<-TRIMP/N-+----> | CLK, RST_N, CMP_OUT                      |
            | lvt PMOS pair, own bias |  trim_dac  <-----| HOLD, CMP, EQ, BYP, TRIM[5:0], READY      |
            | Cc out in CMP; EQ ties  |  (6 bits)        +------------------------------------------+
            | stage 1 to OUT          |
            +-------------------------+
```

## 2. Pins

The IP's ports (spice/sievetrimref.spice) are these.

| Pin | Direction | Description |
|---|---|---|
| VDDA | supply | the only supply, 1.62 to 1.98 V; the analog blocks and the SAR |
| VSSA | supply | ground |
| VREF | output | the filtered reference; a 2 pF gate load, no DC load |
| CLK | input | 1 MHz calibration clock from the baseband; needed from RST_N's rise until READY |
| RST_N | input | low: the logic in reset and the core untrimmed at mid code (TRIM = 100000), every output at its reset value at once; rising: calibrate. From the SoC's power-on reset |
| READY | output | high once trimmed and VREF is within 0.5% of its final value |
| TRIM5..TRIM0 | output | the code found, for read-back; 0 or 63 tells that the offset lay at or beyond the trim range |

## 3. Electrical characteristics

The corners are the specification's: tt (typical devices, 1.8 V, 27 C), ss_cold (slow devices, high
resistors and capacitors, 1.62 V, -40 C) and ff_hot (fast devices, low resistors and capacitors, 1.98 V,
85 C). Every bench runs on the extracted netlists of the three drawn cells (bgr_core, ota, trim_dac;
capacitance only) and on the schematics of startup, cal_switches and out_filter, with the SAR's RTL in
the loop through d_cosim and Verilator; signoff's values.csv words every such row 'schematic', as one
leaf of the run is. A row with a condition ran at that temperature, supply, ramp or code instead of the
corner's own; a row under mismatch gives its statistic over the fixed seeds named.

The first table holds the specification's rows, the second the design reviews' own rows
(doc/design_review.rst gives the findings R1 to R25 and the second review's cases; the rows of R27, R28
and R32 state their finding in their own words). Both are generated from that run's values by
`python3 tools/datasheet_table.py build/signoff/sievetrimref/spec/values.csv`; a dash is a corner
where the row does not run. The two spread rows come from 30 samples: sigma/mean 0.001132, whose 95%
chi-square interval of 0.000902-0.001522 (3 sigma 0.27-0.46%) lies below both bounds.

| Specification's row | Condition | tt | ss_cold | ff_hot | Limit | Unit |
|---|---|---|---|---|---|---|
| Calibrated Vref mismatch spread at 27 C, typical (3 sigma at most 1.0% of the mean; schematic, logic in the loop) | sigma/mean of 30 samples | 0.001132 | - | - | at most 0.003333 | sigma/mean |
| Box-method tempco, -40 to 85 C, code found at 27 C held (extracted core) | - | 21.32 | 20.2 | 22.97 | at most 60 | ppm/C |
| Line regulation, 1.62 to 1.98 V, at -40 and 85 C (schematic) | temp=-40 | 0.1355 | 0.1507 | 0.1227 | at most 4 | mV/V |
| Line regulation, 1.62 to 1.98 V, at -40 and 85 C (schematic) | temp=85 | 0.1577 | 0.279 | 0.003474 | at most 4 | mV/V |
| PSRR at 1 MHz at the filtered output (extracted core) | - | 76.43 | 80.4 | 72.04 | at least 35 | dB |
| Phase margin of the trimmed OTA loop (extracted core) | - | 63.19 | 67.39 | 59.83 | at least 45 | deg |
| Supply at 1.62 V to ready high with Vref within 0.5% of final (whole circuit, schematic) | - | 122.6 | 121.6 | 124 | at most 150 | us |
| Analog supply current after calibration at 1.8 V, 27 C, typical (schematic) | - | 15.36 | - | - | at most 60 | uA |
| Model against transistors on calibrated Vref from -40 to 85 C (largest difference) | - | 0.03705 | 0.04402 | 0.03799 | at most 1.5 | mV |
| SAR logic: failures of its self-checking bench | - | 0 | - | - | at most 0 | failures |
| SAR logic: unknown outputs after reset in Icarus | - | 0 | - | - | at most 0 | outputs |
| SAR logic through the stock OpenROAD flow: violations after detailed routing | - | 0 | - | - | at most 0 | violations |
| SAR logic: worst setup slack at the slow and fast corners, 5% derate | - | 5.428 | - | - | at least 0 | ns |
| SAR logic: worst hold slack at the slow and fast corners, 5% derate | - | 0.105 | - | - | at least 0 | ns |
| Calibrated Vref mismatch spread at 27 C, typical: stretch, 3 sigma at most 0.5% of the mean | sigma/mean of 30 samples | 0.001132 | - | - | at most 0.001667 (stretch) | sigma/mean |
| Integrated output noise, 1 kHz to 1 MHz (.noise estimate): stretch | - | 13.37 | 8.908 | 19.43 | at most 30 (stretch) | uVrms |
| OTA offset before trim, mean and 3 sigma (reported) | 3sigma of 30 samples | -1.391 to 1.433 | - | - | reported (stretch) | mV |
| OTA offset after trim, from the same samples, mean and 3 sigma (reported) | 3sigma of 30 samples | -0.1716 to 0.1345 | - | - | reported (stretch) | mV |
| Calibrated Vref at each corner: process-corner spread (reported, not bound) | - | 1.227 | 1.225 | 1.223 | reported (stretch) | V |
| Mismatch yield that the model predicts against the 1.0% spread (reported) | - | 100 | 100 | 100 | reported (stretch) | % |

| Design review's row | Condition | tt | ss_cold | ff_hot | Limit | Unit |
|---|---|---|---|---|---|---|
| R5, R11: HOLD transmission gate on-resistance around PG's level (at most 5 kOhm) | - | 0.3897 | 0.2715 | 0.5597 | at most 5 | kOhm |
| R11: INP/INN switch on-resistance, largest over 0.3-1.3 V (pole with the lvt pair's gates at 10x the crossover) | - | 1.257 | 7.41 | 0.8204 | at most 20 | kOhm |
| Second review, case 2: CMP_OUT held at VSSA in run mode (largest level, OTA_OUT swept) | - | 9.81e-06 | 8.32e-06 | 1.42e-05 | at most 10 | mV |
| cal_switches' supply current outside CMP (the sense inverter powered only in CMP) | - | 0.02379 | 0.01974 | 0.1288 | at most 1 | nA |
| R4: the OTA's open-loop gain in run mode (at least 80 dB) | - | 91.71 | 92.76 | 87.17 | at least 80 | dB |
| R13, R18: trim DAC's largest DNL over its 63 steps under mismatch, 10 samples at every corner (below 1 LSB) | - | 0.0309 to 0.2208 (10 samples) | 0.03866 to 0.2766 (10 samples) | 0.0261 to 0.1845 (10 samples) | at most 1 | LSB |
| R13: trim DAC's mean step (reported) | - | 3.172 | 3.107 | 3.258 | reported (stretch) | nA |
| R1, R17: CMP_OUT of cal_switches right for good after half an LSB following a full-scale step of the other sign, the worse direction, within W = 3 cycles | - | 1.582 | 1.01 | 2.42 | at most 3 | us |
| R17: CMP_OUT of cal_switches right at the W-th clock edge, half an LSB up and down after full scale of the other sign (1 = both right) | - | 1 | 1 | 1 | at least 1 | flag |
| R27: the comparison's move at code 32 in CMP mode when trim_dac's centring unit is on (one unit into TRIMN, half a code step), in LSB: the search then keeps a bit while the offset is above -LSB/2 (0.5 wanted) | - | 0.4912 | 0.4932 | 0.4853 | 0.4 to 0.6 | LSB |
| R2: PG's move at the release edge (at most 5 mV) | - | 1.155 | 2.094 | 3.774 | at most 5 | mV |
| R2: PG's move at the release edge with TRIM forced to 0 and to 63 (at most 5 mV) | code=0 | 1.18 | 2.243 | 3.533 | at most 5 | mV |
| R2: PG's move at the release edge with TRIM forced to 0 and to 63 (at most 5 mV) | code=63 | 1.325 | 1.919 | 4.039 | at most 5 | mV |
| R2: VREF within 0.1 mV of VREF_CORE once the bypass has opened, every sample | - | 0 to 0.04 (30 samples) | - | - | at most 0.1 | mV |
| R1, R9: share of calmc samples whose abs(vos_post_mv) lies within one LSB (reported) | mean of 30 samples | 1 | - | - | reported (stretch) | share |
| R9: the codes that calmc's samples found (reported; the sign convention shows in them) | 3sigma of 30 samples | 23.53 to 41 | - | - | reported (stretch) | code |
| R7: core current when the start-up injector lets go, as a share of its final value (a third or more) | - | 0.6107 | 0.5284 | 0.5048 | at least 0.333 | ratio |
| R7: the start-up injector's current out of PG after READY (at most 1 nA) | - | 0.001639 | 0.001952 | 0.0704 | at most 1 | nA |
| Second review, case 1: time to READY with the supply up in 1 us (at most 150 us) | tramp=1e-06 | 130.6 | 130.5 | 130.7 | at most 150 | us |
| Second review, case 1: drift of VDDA - PG (the mirror's drive) over the 5 us before HOLD rises (at most 1 mV), 200 us ramp | - | 0.002 | 0.071 | 0.058 | at most 1 | mV |
| Second review, case 1: drift of VDDA - PG (the mirror's drive) over the 5 us before HOLD rises (at most 1 mV), 1 us ramp | tramp=1e-06 | 0.004 | 0.591 | 0 | at most 1 | mV |
| R3: line regulation with TRIM at 0 and at 63, at -40 and 85 C (at most 4 mV/V) | code=0 temp=-40 | 0.06763 | 0.007778 | 0.1878 | at most 4 | mV/V |
| R3: line regulation with TRIM at 0 and at 63, at -40 and 85 C (at most 4 mV/V) | code=0 temp=85 | 0.5107 | 0.1199 | 1.879 | at most 4 | mV/V |
| R3: line regulation with TRIM at 0 and at 63, at -40 and 85 C (at most 4 mV/V) | code=63 temp=-40 | 0.2645 | 0.2611 | 0.2786 | at most 4 | mV/V |
| R3: line regulation with TRIM at 0 and at 63, at -40 and 85 C (at most 4 mV/V) | code=63 temp=85 | 0.3114 | 0.3354 | 0.3051 | at most 4 | mV/V |
| R12: HOLD and CMP fall together when RST_N falls mid-search | - | 0 | 0 | 0 | at most 1 | ns |
| R12: TRIM back at its reset value 100000 (32) 1 us after RST_N falls mid-search | - | 32 | 32 | 32 | = 32 | code |
| R12, R2: PG's move at the release that a mid-search reset makes (reported: the reset releases at once, without the EQ cycle, and the new calibration's settle follows) | - | 13.15 | 3.395 | 13.29 | reported (stretch) | mV |
| R12: READY after RST_N rises again (at most 150 us) | - | 130.7 | 130.7 | 130.7 | at most 150 | us |
| R14: mismatch sigma of K = R2/R1 over 30 seeds, R1 and R2 units at the kit's width W 2.85 um (reported; the review's estimate 0.16%) | sigma/mean of 30 samples | 0.001194 | - | - | reported (stretch) | sigma/mean |
| R14: K = R2/R1 of the core, nominal (reported; 48/5 units) | - | 9.6 | 9.6 | 9.6 | reported (stretch) | ratio |
| R28: the trimmed loop's phase margin against the design's own 55-degree floor (target 60): C_PG, the OTA's load behind the HOLD switch, grew to 32-35 pF (Chold, then the 4x mirror's gates), where the 6 pF Cc left 31-46 deg; Cc 9 pF and RZ 100 kOhm hold 57-69 at every corner and crossing (the locked row asks 45) | - | 63.19 | 67.39 | 59.83 | at least 55 | deg |
| R5: loop crossover frequency (reported) | - | 148.2 | 115.6 | 174.2 | reported (stretch) | kHz |
| R5: loop gain margin (reported) | - | 15.02 | 17.12 | 14.3 | reported (stretch) | dB |
| R13: capacitance on PG behind the HOLD switch, at 100 kHz (reported) | - | 32.96 | 34.23 | 32.39 | reported (stretch) | pF |
| R8: share of the output noise power that is 1/f noise (reported) | - | 64.45 | 68.36 | 62.48 | reported (stretch) | % |
| R8: Rf's thermal noise at VREF, added by hand as ngspice gives res_xhigh_po none (reported) | - | 5.562 | 3.845 | 7.707 | reported (stretch) | uVrms |
| R3: change of I(M3)/I(M1) over the linereg sweep (reported; budget 0.12 %/V) | - | 0.004688 | 0.00889 | 0.02219 | reported (stretch) | %/V |
| R15: time to READY at ss, 1.98 V, -40 C, supply up in 1 us (at most 150 us) | tramp=1e-06 vdd=1.98 | - | 130.7 | - | at most 150 | us |
| R15: largest VREF error while READY is high, ss, 1.98 V, -40 C, 1 us ramp (at most 0.5%) | tramp=1e-06 vdd=1.98 | - | 0.000245 | - | at most 0.5 | % |
| R15: start-up injector's current out of PG after READY, ss, 1.98 V, -40 C, 1 us ramp (at most 1 nA) | tramp=1e-06 vdd=1.98 | - | 0.002856 | - | at most 1 | nA |
| R15, R2: the release kick with TRIM forced to 0 and 63 at ss, 1.98 V, -40 C, 1 us ramp (at most 5 mV) | code=0 vdd=1.98 | - | 1.701 | - | at most 5 | mV |
| R15, R2: the release kick with TRIM forced to 0 and 63 at ss, 1.98 V, -40 C, 1 us ramp (at most 5 mV) | code=63 vdd=1.98 | - | 2.015 | - | at most 5 | mV |
| Crossings: drift of VDDA - PG over the 5 us before HOLD rises at ss, 1.98 V, -40 and 85 C, 200 us ramp (at most 1 mV) | temp=-40 vdd=1.98 | - | 0.701 | - | at most 1 | mV |
| Crossings: drift of VDDA - PG over the 5 us before HOLD rises at ss, 1.98 V, -40 and 85 C, 200 us ramp (at most 1 mV) | temp=85 vdd=1.98 | - | 0.393 | - | at most 1 | mV |
| READY's promise: largest VREF error while READY is high, 200 us ramp (at most 0.5%) | - | 0.000978 | 0.00294 | 0.000245 | at most 0.5 | % |
| R19: change of the mirror's drive v(VDDA) - v(PG) over the hold (reported; pg_kick_mv counts it) | - | 0.007 | 0.023 | -0.059 | reported (stretch) | mV |
| R16, R32: largest VREF error while READY is high, 1 ms and 5 ms ramps at -40 and 85 C (at most 0.5%) | temp=-40 tramp=0.001 | 0.008827 | 0.002613 | 0.01096 | at most 0.5 | % |
| R16, R32: largest VREF error while READY is high, 1 ms and 5 ms ramps at -40 and 85 C (at most 0.5%) | temp=-40 tramp=0.005 | 0.000981 | 0.001143 | 0.000817 | at most 0.5 | % |
| R16, R32: largest VREF error while READY is high, 1 ms and 5 ms ramps at -40 and 85 C (at most 0.5%) | temp=85 tramp=0.001 | 0.00842 | 0.004166 | 0.01259 | at most 0.5 | % |
| R16, R32: largest VREF error while READY is high, 1 ms and 5 ms ramps at -40 and 85 C (at most 0.5%) | temp=85 tramp=0.005 | 0.001798 | 0.001471 | 0.005315 | at most 0.5 | % |
| R16, R32: post-trim offset v(INP) - v(INN) once the supply is flat, 1 ms and 5 ms ramps at -40 and 85 C (at most 1.5 LSB) | temp=-40 tramp=0.001 | 0.1819 | 0.1076 | 0.2513 | at most 1.5 | LSB |
| R16, R32: post-trim offset v(INP) - v(INN) once the supply is flat, 1 ms and 5 ms ramps at -40 and 85 C (at most 1.5 LSB) | temp=-40 tramp=0.005 | 0.1806 | 0.1112 | 0.7623 | at most 1.5 | LSB |
| R16, R32: post-trim offset v(INP) - v(INN) once the supply is flat, 1 ms and 5 ms ramps at -40 and 85 C (at most 1.5 LSB) | temp=85 tramp=0.001 | 0.4169 | 0.4373 | 0.2008 | at most 1.5 | LSB |
| R16, R32: post-trim offset v(INP) - v(INN) once the supply is flat, 1 ms and 5 ms ramps at -40 and 85 C (at most 1.5 LSB) | temp=85 tramp=0.005 | 0.4153 | 0.4405 | 0.2007 | at most 1.5 | LSB |
| R16, R32: time from VDDA at 1.62 V to READY with VREF within 0.5%, 1 ms and 5 ms ramps at -40 and 85 C, zero if ready before (at most 150 us) | temp=-40 tramp=0.001 | 92.09 | 88.15 | 95.86 | at most 150 | us |
| R16, R32: time from VDDA at 1.62 V to READY with VREF within 0.5%, 1 ms and 5 ms ramps at -40 and 85 C, zero if ready before (at most 150 us) | temp=-40 tramp=0.005 | 0 | 0 | 0 | at most 150 | us |
| R16, R32: time from VDDA at 1.62 V to READY with VREF within 0.5%, 1 ms and 5 ms ramps at -40 and 85 C, zero if ready before (at most 150 us) | temp=85 tramp=0.001 | 92.09 | 88.15 | 95.86 | at most 150 | us |
| R16, R32: time from VDDA at 1.62 V to READY with VREF within 0.5%, 1 ms and 5 ms ramps at -40 and 85 C, zero if ready before (at most 150 us) | temp=85 tramp=0.005 | 0 | 0 | 0 | at most 150 | us |
| R32: PG's move at the release edge, read on v(VDDA) - v(PG), with the supply up in 1 ms and 5 ms at -40 and 85 C (at most 5 mV) | temp=-40 tramp=0.001 | 1.715 | 2.09 | 3.38 | at most 5 | mV |
| R32: PG's move at the release edge, read on v(VDDA) - v(PG), with the supply up in 1 ms and 5 ms at -40 and 85 C (at most 5 mV) | temp=-40 tramp=0.005 | 2.087 | 2.36 | 1.857 | at most 5 | mV |
| R32: PG's move at the release edge, read on v(VDDA) - v(PG), with the supply up in 1 ms and 5 ms at -40 and 85 C (at most 5 mV) | temp=85 tramp=0.001 | 3.168 | 0.354 | 4.446 | at most 5 | mV |
| R32: PG's move at the release edge, read on v(VDDA) - v(PG), with the supply up in 1 ms and 5 ms at -40 and 85 C (at most 5 mV) | temp=85 tramp=0.005 | 0.574 | 0.49 | 0.665 | at most 5 | mV |
| R32: the largest move of v(VDDA) - v(PG) within 5 us of the release, the kick and the loop's recovery from the floating plates' stale charge, 1 ms and 5 ms ramps at -40 and 85 C (reported; READY's promise is held by slow_ramp_vref_error) | temp=-40 tramp=0.001 | 16.24 | 2.09 | 17.77 | reported (stretch) | mV |
| R32: the largest move of v(VDDA) - v(PG) within 5 us of the release, the kick and the loop's recovery from the floating plates' stale charge, 1 ms and 5 ms ramps at -40 and 85 C (reported; READY's promise is held by slow_ramp_vref_error) | temp=-40 tramp=0.005 | 4.375 | 3.916 | 5.061 | reported (stretch) | mV |
| R32: the largest move of v(VDDA) - v(PG) within 5 us of the release, the kick and the loop's recovery from the floating plates' stale charge, 1 ms and 5 ms ramps at -40 and 85 C (reported; READY's promise is held by slow_ramp_vref_error) | temp=85 tramp=0.001 | 16.55 | 0.508 | 17.9 | reported (stretch) | mV |
| R32: the largest move of v(VDDA) - v(PG) within 5 us of the release, the kick and the loop's recovery from the floating plates' stale charge, 1 ms and 5 ms ramps at -40 and 85 C (reported; READY's promise is held by slow_ramp_vref_error) | temp=85 tramp=0.005 | 4.138 | 3.653 | 4.611 | reported (stretch) | mV |
| R2, R32: the largest move of v(VDDA) - v(PG) within 5 us of the release, 200 us ramp (reported) | - | 1.155 | 2.094 | 3.774 | reported (stretch) | mV |
| R21: the model's calibrated Vref at 27 C from block simulations of each mismatch sample, the SAR's rule on the OTA and DAC (reported, beside calmc's cal_spread) | sigma/mean of 30 samples | 0.001043 | - | - | reported (stretch) | sigma/mean |
| R21: the model's 1-sigma mismatch spread of the calibrated Vref at 27 C, kit coefficients through the model's weights (reported) | - | 0.1339 | 0.1346 | 0.1328 | reported (stretch) | % |
| R8: integrated output noise 1 kHz to 1 MHz by the model, block .noise densities through its weights and the filter (reported, beside noise.vn_uvrms) | - | 13.51 | 8.974 | 19.62 | reported (stretch) | uVrms |
| The output filter's pole as the model's block run of out_filter in run mode gives it, the card's Rf coefficient applied (reported) | - | 344.2 | 226.9 | 517.3 | reported (stretch) | Hz |
| R6: the DAC's step at the OTA input at -40 C as a share of its 27 C value, code held (reported) | - | 92.41 | 90.84 | 94.29 | reported (stretch) | % |
| R6: the DAC's step at the OTA input at 85 C as a share of its 27 C value, code held (reported) | - | 110.4 | 111.3 | 109.4 | reported (stretch) | % |
| R8: the PNPs' 1/f noise as a share of the output noise power (reported) | - | 46.9 | 50.35 | 45.11 | reported (stretch) | % |

## 4. Calibration sequence and timing

RST_N's rise starts the sequence below (rtl/sar_ctrl.sv; cycles of the 1 MHz CLK). RST_N is released
through a two-flop synchroniser, so the first step begins on the second rising edge after it.

| Step | Cycles | HOLD CMP EQ BYP | What happens |
|---|---|---|---|
| reset | while RST_N is low | 0 0 0 1 | core untrimmed at TRIM = 100000; VREF_CORE drives Cf through the bypass |
| settle | 60 | 0 0 0 1 | the loop settles untrimmed (covers the rest of a 200 us supply ramp after a 1.55 V power-on reset) |
| hold | 1 | 1 0 0 1 | the OTA lets go of PG; the mirror's gates and Chold (0.2 pF), 32-34 pF in all, keep PG |
| compare | 2 | 1 1 0 1 | INP to VA, Cc out, the sense inverter on: the OTA is a comparator |
| search | 6 x (1 + 3) | 1 1 x 1 | each bit from TRIM5 down: trial bit with EQ for one cycle, three cycles of wait, CMP_OUT read; 1 keeps the bit |
| release | 1 + 1 edge | 1 1 1 1, then 0 0 0 1 | one cycle of EQ with the final code, then HOLD, CMP and EQ fall on one edge |
| settle | 40 | 0 0 0 1 | VREF_CORE settles trimmed through R2 into Cf |
| ready | - | 0 0 0 0 | the bypass opens; READY on the 131st rising edge after RST_N |

The time to READY counts from the supply reaching 1.62 V, so it depends on the supply ramp. At tt /
ss_cold / ff_hot it is 130.6 / 130.5 / 130.7 us from a 1 us ramp, the worst case, and 122.6 / 121.6 /
124.0 us from a 200 us ramp, on which part of the sequence runs before the supply reaches 1.62 V. From
a 1 ms ramp it is 92.1 / 88.2 / 95.9 us at -40 and at 85 C, and from a 5 ms ramp zero (READY rises
before the supply reaches 1.62 V).

## 5. Typical curves

Each picture is made by doc/plots.py (`make datasheet`) and names its source. The simulated curves come
from the plot decks under bench/plots/, run at the corners by `signoff sim` at commit ace2d46
(`python3 doc/plots.py --only curves`). That circuit predates bgr_core's fourfold mirror, Chold's cut
from 8.9 to 0.2 pF and the OTA's present Cc and RZ, so the loop and PSRR curves are not those of
section 3 (that circuit's phase margin was 53.7 / 56.5 / 51.0 degrees at tt / ss_cold / ff_hot). The
spread is drawn from the 200 calmc samples of doc/records/spread.md, made at 7d0691e on the present
circuit.

VREF against temperature at the three corners, each with the code that the start-up deck found at
the corner held (run mode); the box-method tempco of each curve is in its legend:

![VREF against temperature](plots/vref_temp.png)

Start-up at ss_cold from a 200 us supply ramp: the power-on reset at 1.55 V, the injector pulling PG
down, the first settle, the hold, the search's trial codes, the release and READY:

![Start-up at ss_cold](plots/startup.png)

The calibrated VREF of the 200 mismatch samples at tt, and the OTA's input offset of the same samples
before and after trim:

![Calibrated spread](plots/spread.png)

PSRR at VREF and the trimmed OTA loop's gain and phase (Tian's method at the OTA's output, so the HOLD
switch and C_PG are inside the loop), run mode, mid code:

![PSRR and loop gain](plots/psrr_loop.png)

Output noise density at VREF (ngspice's density with the filter pole moved to its true place, and Rf's
own thermal noise, which ngspice leaves out, added):

![Noise density](plots/noise.png)

## 6. Layout

bgr_core, ota and trim_dac are drawn in Magic (layout/NAME.tcl), each DRC clean in KLayout's and Magic's
rules and LVS matched in its own configuration (signoff/NAME.toml, SIGNOFF PASS in the CI run above),
and each free of antenna violations in Magic's antennacheck (`make antenna`, the same run). startup,
cal_switches, out_filter and the top level are not drawn yet. The pictures are made by layout/png.py
from the built GDS.

The table gives each drawn cell's size, the wiring capacitance that extraction adds and the LVS
match, from the report.json of the cell's configuration in the CI run above. The sides are the top
cell's bounding box in that run's build/layout/NAME.gds (KLayout's dbbox); their product is signoff's
area.

| Cell | Area (um^2) | Sides (um) | Wiring capacitance (fF) | LVS | What its layout holds for matching |
|---|---|---|---|---|---|
| bgr_core | 34,277 | 218.50 x 156.88 | 2,540 | 167 devices matched | the PNP array with a common centroid (Q1 in the centre of Q2's ring, Q3 beside it, a ring of dummies); R1 and R2 as equal W 2.85 um units in one row, R1's five spread through R2's 48; the mirror as 16 strings of two W4/L16 units a branch in four double columns, each branch's centroid at the array's centre, a dummy string at each column end |
| ota | 45,835 | 154.87 x 295.97 | 4,232 | 78 devices matched | the input pair and the NMOS load pair each in a common-centroid cross; Cc and its replica as two groups of six 27.3 um MIM units away from the pair; kit antenna diodes on CMP, CMPB and EQ |
| trim_dac | 10,284 | 212.25 x 48.45 | 1,484 | 95 devices matched | the 63 units and the centring unit (on in CMP only, half a code step) in an 8 x 8 array, each bit symmetric about the centre, a ring of dummies; a kit antenna diode on CMP |

| bgr_core | ota | trim_dac |
|---|---|---|
| ![bgr_core](../layout/bgr_core.png) | ![ota](../layout/ota.png) | ![trim_dac](../layout/trim_dac.png) |

The SAR goes through the stock OpenROAD flow on sky130_fd_sc_hd (flow/; bench flow): routed with 0
violations; worst setup slack 5.43 ns and worst hold slack 0.105 ns over the slow (ss, 1.60 V, -40 C)
and fast (ff, 1.95 V, -40 C) Liberty views of the kit with a 5% derate and a 1 MHz clock; 217 cells
(30 flip-flops) on a 66.0 x 66.0 um die. Only the SAR's own block is placed and routed; it is not yet
joined to the analog cells.

## 7. The model and its predicted yield

model/sievetrimref_model.py is the core's equations, I2 R1 = VEB1(I1, T) - VEB2(I2, T) + VOFF(T) and
Vref(T) = VEB3(I3, T) + I3 R2(T), with the PNPs' VEB, R1, R2, the mirror ratios and the OTA's post-trim
offset taken from block simulations of the drawn cells at each corner (bench/model.py; doc/model.md
says which deck gives which). Against the whole trimmed circuit from -40 to 85 C it agrees to within
0.037 / 0.044 / 0.038 mV at tt / ss_cold / ff_hot (limit 1.5 mV), and its box tempco to within 0.05
ppm/C. The table gives the model bench's figures at each corner in the CI run above.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VREF at 27 C, model / transistors (V) | 1.226765 / 1.226737 | 1.227704 / 1.227667 | 1.225998 / 1.225980 |
| largest difference over -40 to 85 C (mV) | 0.037 | 0.044 | 0.038 |
| 1 mV of offset at the OTA moves VREF by (mV) | 10.10 | 10.10 | 10.11 |
| mismatch sigma of the calibrated VREF, from the kit's coefficients (%) | 0.134 | 0.135 | 0.133 |
| predicted yield within +-1.0% of the mean (%) | 100 | 100 | 100 |
| output noise 1 kHz to 1 MHz, model / noise bench (uVrms) | 13.5 / 13.4 | 8.97 / 8.91 | 19.6 / 19.4 |
| the filter's pole (Hz) | 344 | 227 | 517 |

The yield is 100% to the ten digits that the bench prints, as the +-1.0% bound lies about 7.5 sigma from
the mean. The yield's terms at tt (doc/model.md) are the mirror's ratios at 53% of the variance, the
PNPs at 18% (IS 13%, beta 5%), R1 and R2 at 12%, and the trim's residual and the comparator's resolution
at 9% each. The 1-sigma of 0.134% is the Gaussian sum of the kit's coefficients. The 30 calmc samples of
the same run give sigma/mean 0.001132 (its interval is in section 3), and the model run on
each of the same 30 samples (bench model_samples: block simulations of that sample, the SAR's rule on
its OTA and DAC) gives 0.001043 (95% chi-square interval 0.000831-0.001402). The Gaussian sum lies
inside both intervals. The
200 samples of doc/records/spread.md, made at 7d0691e on this circuit, give 0.001275
(0.001162-0.001414), and the kit's sum lies 5% above it. There the rule's code equals the transistors'
search in 185 of the 200 samples, and where the two agree the model's calibrated VREF lies within 0.014
mV (sigma) of calmc's.

## 8. Integration notes

- CLK: 1 MHz (flow/sar_ctrl.sdc times a 1000 ns period; the logic uses the rising edge only); it is
  needed from RST_N's rise until READY (131 cycles) and may stop afterwards: once READY is high the
  state no longer moves. A slower clock stretches every step in proportion; a faster one would cut
  the search's three-cycle wait below the comparator's resolve time (at most 2.42 us at the corners,
  2.72 us at the crossings in doc/records/crossings.md; row comparator_resolve).
- RST_N and the power-on reset: drive RST_N from the SoC's power-on reset, low until VDDA has passed
  about 1.55 V. RST_N is asynchronous: its fall resets every output at once, at any step (the release
  of the loop is then the one-edge release, HOLD and CMP together), and a new rise recalibrates from mid
  code in 130.7 us (rows reset_mid_search_*). While RST_N is low from power-up, every output is at its
  reset value even before the first clock edge (review R20; row logic_reset).
- Supply ramps: tested from 1 us to 5 ms, the slow ramps at -40 and 85 C (rows t_ready_fast_ramp,
  slow_ramp_*). The first settle of 60 cycles covers the rest of a 200 us ramp after the power-on
  reset; on a slower ramp the OTA's ramp mirror keeps the loop trimmed to within 0.77 LSB once the
  supply is flat, and READY may rise before the supply enters its range (t_ready then counts as
  zero). At ss_cold with the supply at 1.98 V and up in 1 us, the mirror's drive VDDA - PG still moves
  1.47 mV over the 5 us before HOLD rises, against the design's own 1 mV; no row judges that case yet
  (signoff/pending), while its rows of time to READY, VREF's error with READY high and the release
  kick are met (second table, R15). A supply step during calibration mis-trims: recalibrate by
  pulsing RST_N.
- Load: VREF is the output of a 12-23 MOhm resistor into 27 pF; it drives gate loads only (2 pF
  assumed in every bench). A DC load of 1 nA moves VREF by about 16 mV: buffer VREF for any resistive
  load. The bypass closes during calibration, so VREF follows VREF_CORE then; READY says when VREF is
  final.
- TRIM read-back: a code of 0 or 63 says that the offset lay at or beyond the trim range (about
  +-5 mV at the OTA's input, 63 steps of 0.15-0.18 mV).

## 9. Status

Signed off: the CI run of 1d188ac ended SIGNOFF PASS on every configuration, and signoff/pending, which
lists what is not met or not built, was empty. It now lists one figure of that run that no row judges,
the drift before HOLD at ss_cold with the supply at 1.98 V and up in 1 us (section 8). Not yet built
(later work): the layout of startup, cal_switches, out_filter and the top level (their wire loads are
estimates in spice/sievetrimref_analog.spice), the SAR placed beside the analog cells, the sub-1 V
output variant. Recorded sweeps outside CI: doc/records/crossings.md (each block's short bench at the
crossings of the operating range, made at 7d0691e on this circuit; the closest figures there are the
phase margin at ss with low passives, 57.4 degrees against the design's own floor of 55, and the release
kick at ff, 85 C with high passives and code 63, 4.72 mV against 5) and
doc/records/r6_tempco_mismatch.md (30 trimmed samples swept over temperature, worst 33.9 ppm/C against
60; made at 488d161, on the earlier mirror of a quarter of today's gate area, before Chold, the OTA's Cc
and trim_dac's centring unit changed).
