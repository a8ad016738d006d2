sievetrimref noise: integrated output noise at VREF from 1 kHz to 1 MHz, run mode, mid code
* Bench "noise" (architecture.md; review R8). KLU breaks .noise, so the deck uses the sparse solver.
* ngspice gives res_xhigh_po no noise (its body is a voltage-dependent behavioural resistor) and no
* temperature coefficient, so Rf's 4kTR is added here explicitly: a side copy of out_filter gives Rf (1 mV
* across it) and the pole (2 pF load, as at VREF); the card's body coefficients (models_resistors.spice,
* res_xhigh_po: tc1 = -1.47e-3 - 5e-7 rs with rs = 2000 ohm/sq, tc2 = 2.7e-6, tnom = 25) put both at
* the run's temperature; Rf's noise at VREF is 4kTR low-passed by that pole:
*   vn_rf^2 = 4 k T Rf fp (atan(1 MHz/fp) - atan(1 kHz/fp))
*   vn_sim_uvrms  what ngspice integrates (every device but Rf)
*   vn_rf_uvrms   Rf's share, computed here;  vn_uvrms = sqrt(vn_sim^2 + vn_rf^2), the row's figure
*   rf_mohm, fp_hz Rf and the filter pole at this corner and temperature (card coefficients applied)
* bench/noise_post.py reads the per-device integrals the deck writes and prints flicker_pct (the share
* of the output noise power that is 1/f noise) and pnp_flicker_pct (the PNPs' share of it).
.options sparse
.include spice/sievetrimref_analog.spice
.include bench/run_mode.inc
VDDA vdda 0 DC {vdd} AC 0
xdut vdda vref run_mode code=32
CLOAD vref 0 2p
* side copy of the output filter (bypass off): Rf from 1 mV across it, the pole into 2 pF
xfr vdda 0 fr_in fr_out 0 out_filter
VFR_IN  fr_in  0 DC 1.2
VFR_OUT fr_out 0 DC 1.199
xfp vdda 0 fp_in fp_out 0 out_filter
VFP_IN  fp_in  0 DC 1.2 AC 1
CFP fp_out 0 2p
* the circuit's temperature, as a voltage
BTEMP tnode 0 V=temper
.control
op
let icore = i(v.xdut.xana.vprobe_core)
if icore lt 1u
  echo "error: the core is in its zero-current state at the operating point (i = $&icore A)"
  quit 1
end
let dvref = abs(v(vref) - v(xdut.xana.vref_core))
if dvref gt 1m
  echo "error: VREF and VREF_CORE differ by more than 1 mV at DC: a false operating point (res_xhigh_po)"
  quit 1
end
let tc = v(tnode)
let rf0 = 1m/abs(i(vfr_out))
let dt = tc - 25
let kt = 1 + (-1.47e-3 - 5e-7*2000)*dt + 2.7e-6*dt*dt
let rf = rf0*kt
ac dec 40 10 100k
let hmag = mag(v(fp_out))
meas ac fp0 when hmag=0.70710678 fall=1
noise v(vref) VDDA dec 20 1k 1meg 1
setplot noise2
let fp_hz = ac1.fp0/op1.kt
let rf = op1.rf
let vn_rf2 = 4*1.380649e-23*(op1.tc + 273.15)*rf*fp_hz*(atan(1e6/fp_hz) - atan(1e3/fp_hz))
let vn_sim_uvrms = onoise_total*1e6
let vn_rf_uvrms = sqrt(vn_rf2)*1e6
let vn_uvrms = sqrt(vn_sim_uvrms^2 + vn_rf_uvrms^2)
let rf_mohm = rf/1e6
set filetype=ascii
write noise2.raw
echo "vn_sim_uvrms = $&vn_sim_uvrms"
echo "vn_rf_uvrms = $&vn_rf_uvrms"
echo "vn_uvrms = $&vn_uvrms"
echo "rf_mohm = $&rf_mohm"
echo "fp_hz = $&fp_hz"
.endc
.end
