# The error-and-noise model

model/sievetrimref_model.py is the bandgap core's equations as a Python library (numpy, scipy), fed by
block simulations of the leaves; bench/model.py runs those blocks at a corner, solves the model, and
compares it with the whole trimmed circuit on the transistors (bench `model`, locked row
`model_vs_transistors`). With `--predict` (bench `model_samples`) it runs the blocks alone for one
mismatch sample and predicts the calibrated reference at 27 C. tests/test_model.py tests the library's
arithmetic without a simulation (`python3 -m pytest -q tests/test_model.py`).

## Equations

With I1, I2, I3 the branch currents of M1, M2, M3 (into Q1, into R1 and Q2, into R2 and Q3), a = I2/I1
and b = I3/I1 the mirror ratios, and VOFF = v(INP) - v(INN) the OTA's offset at balance with the
code held (run mode: INP = VB, INN = VA, so VOFF = VB - VA):

    I2 R1(T) = VEB1(I1, T) - VEB2(I2, T) + VOFF(T)      (1)  from VA = VEB1, VB = I2 R1 + VEB2
    Vref(T)  = VEB3(I3, T) + I3 R2(T)                   (2)

VEB1 and VEB3 are one pnp_05v5_W3p40L3p40 unit's VEB against its emitter current, VEB2 the eight Q2
units' against their total. scipy's brentq solves (1) for the mirror's common current at each
temperature; (2) gives Vref. With ideal PNPs, (1) is I2 R1 = VT ln(8/a) + VOFF, and 1 mV of VOFF moves
Vref by (R2/R1)(b/a) plus VT/(I2 R1) mV, about 10.1 mV at tt (the bench prints it as sens_voff); the
tests hold the library to that closed form.

The errors of one part (mismatch draws, noise sources) enter the same equations as small terms
(`Perturbation`: volts on VEB1..3 and VOFF, relative errors of R1, R2 and of each branch current), and
their weights are the solved model's own central differences (`sensitivities`).

## Where each parameter comes from

Every block deck instantiates the six leaves in spice/sievetrimref_analog.spice's order, the unused
ones with every pin on ground, and the bench's own kit devices after them: each leaf device then draws
the same mismatch in every deck of a run (one chip a sample). The mirror deck's mirror-off currents at
the held levels are checked against the core deck's tables (`chip_check_ppm`, at most 200 ppm; about 4
ppm on one chip, 1423 ppm between the chips of seeds 1 and 2 in a scratch run).

| Parameter | Block deck (bench/model.py) |
|---|---|
| VEB1, VEB2, VEB3 against current and temperature; R1, R2 against temperature | `core`: bgr_core with PG at VDDA (mirror off), one bench current I (1 to 4 uA) into VA, VB and VREF_CORE, -40 to 85 C in 5 C steps; VEB1 = v(VA), VEB2 = v(E2), VEB3 = v(E3), R1 = (v(VB) - v(E2))/I, R2 = (v(VREF_CORE) - v(E3))/I. Each temperature's VEB row is fitted by a cubic in ln I (misfit 0.15 uV at tt), its coefficients splined in temperature |
| a(T), b(T) with the drains at their levels (the drain replicas RS1, RS2 included) | `mirror`: PG from a diode-connected copy of M1 as drawn (its strings of units, read from build/bgr_core.spice) fed I1(T); VA, VB, VREF_CORE held at the levels of a first solve (a = b = 1, VOFF = 0); each branch is its held node's current with the mirror on less with it off |
| the mirror unit's gm/Id | the same deck at 27 C, the stand-in's current up 5% |
| VOFF(T) at the code held | `ota`: the OTA and trim_dac, PG from the same stand-in, INN at VA's level, OUT held at PG by a 0 V source; VOFF is the v(INP) - v(INN) where OUT's current is zero (the balance the loop finds), by secant steps of op runs at six temperatures (-40, -4, 27, 45, 65, 85 C), splined |
| the DAC's step at the OTA input | the same deck at the next code, at -40, 27 and 85 C (review R6: the model's step(T)) |
| the code (bench `model`) | the whole circuit's calibration at 27 C with the SAR in the loop, as bench/tempco.py |
| the code (bench `model_samples`) | rtl/sar_ctrl.sv's search on the `ota` block at 27 C: six trials with trim_dac's centring unit on (its CMP pins high, as in the search), each keeping its bit while the offset at the trial code is positive (`sar_search`); the unit's shift of the comparison at the code found is printed as half_mv, half_lsb |

Why op runs and not DC sweeps for the OTA: every point of a DC sweep of this block (temperature, code
or input) fell back to gmin stepping, about 1 s a point on the extracted OTA, and a servo closing the
OTA's output on its input made it worse (about 800 Newton steps a point). With OUT held at PG no
high-gain loop is left; a cold op at 27 C then converges in 100 to 300 Newton steps (`.options
itl1=300`), and gmin-steps about once at each new temperature.

## Yield (review R21)

A run without samples draws no mismatch, so each term's sigma comes from the kit's cards (the combined
models that signoff's header includes, $PDK_ROOT/sky130A/libs.tech/combined/continuous/) and the drawn
areas, and is taken to Vref by the model's own weights at 27 C; the terms are summed in power.

| Term | One unit's sigma | Source (file, parameter) |
|---|---|---|
| PNP IS (Q1 one unit, Q2 eight, Q3 one) | 0.216% of IS: VT x 0.216% on VEB, over sqrt(8) for Q2 | models_bjt.spice, sky130_fd_pr__pnp_05v5_W3p40L3p40: mm_is = 0.13 x sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is (models_global.spice, 1.662e-02) |
| PNP BF | 2.49% of beta: VT x 2.49% / (beta + 1) on VEB at a forced emitter current | the same subckt: mm_bf = 0.45 x sw_mm_..._bf (5.537e-02); beta = 16.603 x dkbfpp5x |
| Mirror branches M1, M2, M3 | 0.732 mV of VT a W4/L16 unit; a branch of P parallel strings of S units in series, as bgr_core's netlist draws it (`mirror_geometry`), 0.732 mV / sqrt(S P): 0.259 mV for the landed eight units in parallel, 0.129 mV for sixteen strings of two; times gm/Id on the branch current | models_fet.spice, sky130_fd_pr__pfet_01v8: delvto, sw_mm_vth0_sky130_fd_pr__pfet_01v8 / sqrt(l w mult) (5.856e-03) |
| R1 (5 units), R2 (48 units) | body 0.201%, head 3.73% of its 115 Ohm (one head a unit), 0.219% a unit | models_resistors.spice, sky130_fd_pr__res_high_po: sw_mm_sky130_fd_pr__res_high_po / sqrt(w l) (2.060e-02), sw_mm_sky130_fd_pr__res_generic_po_head / sqrt(w) (6.300e-02) |
| Residual trim | uniform over +-LSB/2 at the OTA input: LSB / sqrt(12) | the `ota` deck's step |
| Comparator | uniform over +-LSB/2: the comparator bench proves decisions right at half an LSB (rows comparator_decision, comparator_resolve), below that the decision is taken as uncertain | the `ota` deck's step |

The mirror's geometry is read, not written down: bench/model.py parses build/bgr_core.spice (xschem's
netlist, which LVS holds the drawn cell to) for every pfet_01v8 with its gate on PG, follows each from
VDDA through nodes that join one unit's drain to the next one's source only, and groups the strings by
the drain they end on (D1, D2, VREF_CORE: M1, M2, M3; any other drain, a unit with m or mult, units of
two sizes, a fork inside a string or strings of two lengths in one branch fail the run). A string of S
units with one gate is one long channel in S parts: each part carries the string's current and takes
1/S of its gate drive, so the string's current follows the mean of the S independent VT draws (sigma /
sqrt(S)), in weak and strong inversion alike; P strings in parallel share the branch's current, so
their mean again (sigma / sqrt(P)). The branch's VT sigma is the coefficient over the root of its whole
gate area, and gm/Id (measured on the branch, against the stand-in that copies M1) takes it to the
current. The bench prints mirror_m1_units, mirror_series and sigma_vt_branch_mv;
tests/test_model.py holds the parser to eight parallel units and to sixteen strings of two (half the
sigma) and to what it refuses.

Checked against the mirror as built by the core's redraw (86a33f4: sixteen strings of two W4/L16 units
a branch, merged here at 9a5fdc3): the bench reads mirror_m1_units = 32, mirror_series = 2,
sigma_vt_branch_mv = 0.1294 (0.2588 before), gm/Id 9.07 /V; sigma_vref_pct 0.134% (3 sigma 0.40%),
the mirror 52.9% of the variance (82.7% before); err_mv 0.037 against the transistors, the PG
stand-in then two units in series a string as well (`signoff sim signoff/sievetrimref.toml model
--corner tt`, 9a5fdc3's tree). model_samples on seeds 1 to 30 gives sigma/mean 0.001167 (`signoff sim
signoff/sievetrimref.toml model_samples --corner tt --samples 30 -j 2`), against calmc's 0.0011955 on
the same seeds in the core helper's run at d213257.

The binding row reads "calibrated Vref mismatch spread at most 1.0% at 3 sigma"; the model takes the
window as +-1.0% of the mean and prints `yield_pct`, the Gaussian share inside it:
erf(0.01 / (sqrt(2) sigma_vref_pct/100)).

At tt (`signoff sim signoff/sievetrimref.toml model --corner tt`): sigma_vref_pct 0.221% (3 sigma
0.66%), yield_pct 99.9994%; the shares of the variance are the mirror 82.7% (M2 53%, M3 24%, M1 5.6%), the PNPs 6.6%,
R1 and R2 4.3%, the trim's residual and the comparator 3.2% each. The block parameters of 30 mismatch
samples (`--predict`, seeds 1 to 30 at tt, scratch) agree with these sigmas: I2/I1 0.344% (model
0.342%), I3/I1 0.433%, R2/R1 0.096% (model 0.103%).

## Noise

At the corner's temperature, two .noise decks (sparse solver) give the sources' densities from 1 kHz
to 1 MHz, 20 points a decade:

- `noise_core`: the PNPs' VEB noise (v(VA), v(E2), v(E3)) and R1's and R2's noise voltages (v(VB, E2),
  v(VREF_CORE, E3)) at the operating point's currents from noiseless sources, mirror off; then each
  branch's current noise, mirror on with PG noiseless (the stand-in's level through a 1e9 s low-pass)
  and the drains held near 0 V by 1 Ohm; and out_filter's pole from an ac run into 2 pF, and Rf from
  1 mV across it at DC.
- `noise_ota`: the OTA's input-referred noise at the code, OUT held at PG (its current as 1 V/A).

Each density is weighted by the model's sensitivity (V/V, or V/A for a branch current), summed in
power, taken through the filter's one pole and integrated by trapezoids; Rf's own 4kTR (silent in
ngspice) is added as 4kT Rf fp (atan(1 MHz/fp) - atan(1 kHz/fp)). ngspice drops res_xhigh_po's body
coefficient, so Rf and the pole are corrected as bench/noise.sp does: kt = Rf(T)/Rf(25 C) from the card
(tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6), Rf = kt Rf_ng, fp = fp_ng/kt.

At tt: vn_uvrms 13.7 uVrms (the noise bench: 13.55 in the CI run of 5883f4b), f_pole_hz 344, the OTA
37%, Q1 and Q2 39%, Rf 16.5%, the mirror 5.0%, R1 2.3%.

## Against the transistors

The whole circuit is calibrated at 27 C with the SAR in the loop and swept in run mode from -40 to 85 C
at that code (bench/run_mode.inc, 26 points); err_mv is the largest |Vref_model - Vref_transistors|.
Beside it the bench prints each term against the sweep (va_err_mv for VEB1, vos_err_mv for VOFF,
icore_err_pct for I1 + I2 + I3) for finding the one that differs.

| Corner | err_mv | code | vref27_model_v | vref27_tr_v | tc_ppm model / transistors | vn_uvrms (noise bench) | f_pole_hz | sigma_vref_pct | yield_pct |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.0332 | 32 | 1.2267253 | 1.2267006 | 21.30 / 21.32 | 13.70 (13.55) | 344 | 0.221 | 99.99942 |
| ss_cold | 0.0371 | 32 | 1.2276331 | 1.2276081 | 20.05 / 20.12 | 9.09 (9.01) | 227 | 0.226 | 99.99902 |
| ff_hot | 0.0360 | 32 | 1.2259602 | 1.2259442 | 22.93 / 22.94 | 19.91 (19.72) | 517 | 0.212 | 99.99975 |

Each row: `signoff sim signoff/sievetrimref.toml model --corner C` in the work tree (2026-12-25), on the
extracted bgr_core, ota and trim_dac; the noise bench's figures in brackets are from the CI run of
5883f4b. The terms against the sweep: VEB1 within 0.65 uV, VOFF within 0.93 uV, the core's current
within 0.004%, at every corner. The DAC's step at the OTA input (review R6's step(T)): 0.166 / 0.155 /
0.179 mV at 27 C, and 92.3 / 90.8 / 94.2% of it at -40 C, 110.4 / 111.4 / 109.5% at 85 C (tt / ss_cold
/ ff_hot; the R6 record: 93.3% and 110.2% at tt).

The bench's run time was 225 s at tt and 245 s at ss_cold on an idle 8-core machine (at ss_cold: the
sweep 128 s, the calibration 56 s, the OTA's offsets 24 s, the core's tables 24 s, the rest 13 s), and
258 s at ff_hot with the machine partly loaded; with eight OTA temperatures in place of six and ten
other simulations running, tt and ss_cold had taken 341 and 398 s.

## The model's terms against 200 samples (review R27)

`make record-spread` (tools/record_spread.py) runs calmc on N seeds at tt, bench/model.py --predict on
the same seeds (min(N, 200)) and the model bench at tt, and puts each term's kit-coefficient sigma
beside the same term measured from the samples' own block results, each sample's deviation taken to
Vref by that sample's model weights. On the landed design (doc/records/spread_landed.md, 200 samples,
commit c3b495e with e636de3's circuit), in mV at Vref, kit against samples:

| Term | kit | samples | samples / kit |
|---|---|---|---|
| mirror ratios (I2/I1, I3/I1) | 2.462 | 2.396 | 0.97 |
| R1, R2 | 0.564 | 0.529 | 0.94 |
| PNPs (IS and beta) | 0.696 | 0.774 | 1.11 |
| residual trim (the rule's residual) | 0.484 | 0.495 | 1.02 |
| comparator | 0.484 | 0.106 | 0.22 |
| sum in power | 2.707 | 2.622 | 0.97 |

calmc's own sigma of the same 200 samples is 2.491 mV (sigma/mean 0.002030): the samples' sum is 5.2%
above it, the kit's 8.7%. The sum of each sample's terms (covariances kept) correlates with calmc's
vref at 1.0000 and leaves 0.019 mV of it unexplained, so the terms are the whole of the spread; the
mirror's ratios measure 0.329% and 0.350% against the kit's 0.342%. The one term the kit overstates
is the comparator: the model takes the decision as uniformly uncertain over +-LSB/2 (0.48 mV at Vref),
while the loop's residual (calmc's vos_post) has a variance only 0.106 mV above the rule's ideal
decision at Vref: the transistors' comparison sits within about 0.15 LSB of the run-mode balance. The
term is kept as an upper bound. The rule's code equals the transistors' in 192 of 200 samples (6 where
the transistors kept one code more, 2 one less, all at the window's edges); where they agree, the
model's calibrated Vref lies within 0.02 mV of calmc's; a code apart moves Vref by 1.68 mV.

The rule and the transistors both truncate there: the rule's residuals lie in 0.0 to 1.0 LSB, evenly;
calmc's from -0.16 to +1.06 LSB, mean +0.46 LSB, 4 of 200 just over one LSB. trim_dac's centring unit
(one unit into TRIMN in CMP only, half a code step) moves the comparison by half an LSB: `sar_search`'s
shift = LSB/2 keeps a bit while the run-mode offset is above -LSB/2, and --predict runs the trials with
the unit on (half_lsb 0.455 to 0.512 in seeds 1 to 16 at tt, `signoff sim signoff/sievetrimref.toml model_samples --corner tt --samples 16 -j 3`, 44 s). The centring moves the mean of the residual,
and of Vref by about -0.84 mV; the residual's sigma (LSB/sqrt(12)) and so the spread stay.

With the mirror of four times the gate area, the centred search and the OTA of the phase margin's
repair (doc/records/spread.md, 200 samples at 7d0691e), kit against samples in mV at Vref: the mirror
1.195 / 1.268, R1 and R2 0.565 / 0.554, the PNPs 0.696 / 0.736, the residual 0.485 / 0.495, the
comparator 0.485 / 0.139; the sums 1.643 (kit) and 1.650 (samples) against calmc's 1.564 (sigma/mean
0.001275, 95% 0.001162-0.001414): +5.0% and +5.4%. The ratios measure 0.174% and 0.188% against the
kit's 0.166%. calmc's residuals lie from -0.69 to +0.57 LSB, mean -0.04 LSB, 200 of 200 within one
LSB; the rule's code is the transistors' in 185 samples, one code lower in 13 and one higher in 2,
and where they agree the model's Vref lies within 0.014 mV (sigma) of calmc's. (An earlier record of
the same mirror and search with the landed OTA, at 9a5fdc3, gave sigma/mean 0.001292 on the same
seeds; it is not kept.)

The landed record's model_samples run took 6.9 minutes for 200 samples at -j 3 (about 6 s a sample a core
at that load), calmc 33 minutes.

## What the model leaves out

- The comparison's own decision scatter (above): the DC rule decides at the run-mode balance (less
  the centring unit's half step), where the whole circuit's comparison scatters by about 0.15 LSB
  round it; the yield's comparator term bounds it at +-LSB/2.
- The OTA's PG in the blocks is a stand-in's (a copy of M1 as drawn, fed I1), not the loop's own node; the
  emitter switches' on-resistance noise in series with the OTA's inputs (a hand estimate with 7 kOhm
  each, the switches bench's largest on-resistance: about 3% of the noise power at tt); the start-up
  injector's and the switches' leakage currents; VREF_CORE's output resistance in the filter's pole
  (about 1%).
- The loop's frequency response: the noise weights are static (the loop's crossover, 150 to 230 kHz,
  lies far above the filter's pole).
- Correlations between the kit's draws (each unit's draws are independent in the cards) and the
  process corners' spread (the yield is of mismatch at 27 C).
