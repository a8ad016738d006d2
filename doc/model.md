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
| a(T), b(T) with the drains at their levels (the drain replicas RS1, RS2 included) | `mirror`: PG from eight diode-connected W4/L16 units fed I1(T); VA, VB, VREF_CORE held at the levels of a first solve (a = b = 1, VOFF = 0); each branch is its held node's current with the mirror on less with it off |
| the mirror unit's gm/Id | the same deck at 27 C, the stand-in's current up 5% |
| VOFF(T) at the code held | `ota`: the OTA and trim_dac, PG from the same stand-in, INN at VA's level, OUT held at PG by a 0 V source; VOFF is the v(INP) - v(INN) where OUT's current is zero (the balance the loop finds), by secant steps of op runs at six temperatures (-40, -4, 27, 45, 65, 85 C), splined |
| the DAC's step at the OTA input | the same deck at the next code, at -40, 27 and 85 C (review R6: the model's step(T)) |
| the code (bench `model`) | the whole circuit's calibration at 27 C with the SAR in the loop, as bench/tempco.py |
| the code (bench `model_samples`) | rtl/sar_ctrl.sv's search on the `ota` block at 27 C: six trials, each keeping its bit while the OTA's offset at the trial code is positive (`sar_search`) |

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
| Mirror branches M1, M2, M3 | 0.732 mV of VT a W4/L16 unit, 0.259 mV a branch of eight; times gm/Id on the branch current | models_fet.spice, sky130_fd_pr__pfet_01v8: delvto, sw_mm_vth0_sky130_fd_pr__pfet_01v8 / sqrt(l w mult) (5.856e-03) |
| R1 (5 units), R2 (48 units) | body 0.201%, head 3.73% of its 115 Ohm (one head a unit), 0.219% a unit | models_resistors.spice, sky130_fd_pr__res_high_po: sw_mm_sky130_fd_pr__res_high_po / sqrt(w l) (2.060e-02), sw_mm_sky130_fd_pr__res_generic_po_head / sqrt(w) (6.300e-02) |
| Residual trim | uniform over +-LSB/2 at the OTA input: LSB / sqrt(12) | the `ota` deck's step |
| Comparator | uniform over +-LSB/2: the comparator bench proves decisions right at half an LSB (rows comparator_decision, comparator_resolve), below that the decision is taken as uncertain | the `ota` deck's step |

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

## The predicted calibration against calmc

`python3 bench/model.py --predict` with signoff's tt header for seeds 1 to 30 (calmc's samples), in
scratch runs of this bench (about 19 s a sample), against calmc's own logs of the same seeds on the
same extracted cells (a run of calmc in the work tree earlier on 2026-12-25; its sigma/mean there is
0.001794, 0.001652 in the CI run of 5883f4b): the model's calibrated Vref has sigma/mean 0.001662.
Where the predicted code equals calmc's (13 of 30 samples), the model's Vref lies within 0.033 mV of
calmc's, and its pre-trim offset within 8.4 uV in every sample. In the other 17 the transistors'
search kept one code more: calmc's post-trim offsets lie between -0.089 and +0.089 mV (mean +0.003 mV),
the DC rule's between +0.009 and +0.169 mV (mean +0.095 mV). The whole circuit's comparison decides
about half an LSB below the run-mode balance; the cause is not traced (the EQ release and each
decision's finite wait are candidates that a DC block run does not hold). The model's mean reads
0.93 mV high; both residuals are one LSB wide, so the spread agrees. `signoff sim signoff/sievetrimref.toml model_samples --corner tt
--samples 4 -j 1` took 64 s (16 s a sample).

Both 30-sample spreads lie below the model's Gaussian sum (0.221%). The block parameters of the same
samples agree with the kit's sigmas (I2/I1 0.344% against 0.342%, I3/I1 0.433% against 0.342%, R2/R1
0.096% against 0.103%), so the terms' sizes are not where they part; 30 samples give a sigma to about
13% (one standard error), and both sides share the same 30 draws.

## What the model leaves out

- The comparison's own decision point (above): the DC rule keeps a bit at a positive run-mode
  offset only, where the whole circuit keeps it down to about -0.09 mV.
- The OTA's PG in the blocks is a stand-in's (eight units fed I1), not the loop's own node; the
  emitter switches' on-resistance noise in series with the OTA's inputs (a hand estimate with 7 kOhm
  each, the switches bench's largest on-resistance: about 3% of the noise power at tt); the start-up
  injector's and the switches' leakage currents; VREF_CORE's output resistance in the filter's pole
  (about 1%).
- The loop's frequency response: the noise weights are static (the loop's crossover, 150 to 230 kHz,
  lies far above the filter's pole).
- Correlations between the kit's draws (each unit's draws are independent in the cards) and the
  process corners' spread (the yield is of mismatch at 27 C).
