sievetrimref noise: integrated output noise at VREF from 1 kHz to 1 MHz, run mode, mid code
* Bench "noise" (review R8). KLU breaks .noise, so the deck uses the sparse solver.
* ngspice gives res_xhigh_po no noise (its body is a voltage-dependent behavioural resistor) and drops
* its body's temperature coefficient (review R8, R23). A side copy of out_filter gives Rf (1 mV across
* it) and ngspice's pole fp_ng (2 pF load, as at VREF); the card's body coefficients
* (models_resistors.spice, .model resbody: tc1 = -1.47e-3 - 5e-7 rs with rs the corner's sheet
* resistance, tc2 = 2.7e-6, tnom = 25) give kt = Rf(T)/Rf(25 C), so Rf = kt Rf_ng and the true pole is
* fp = fp_ng/kt. Every noise source that ngspice counts lies before the filter but the few at VREF
* itself, so its density is corrected by the pole's move, abs((1 + j f/fp_ng)/(1 + j f/fp))^2, before it
* is integrated from 1 kHz to 1 MHz (trapezoids on the analysis' points); Rf's own 4kTR is added:
*   vn_rf^2 = 4 k T Rf fp (atan(1 MHz/fp) - atan(1 kHz/fp))
*   vn_ng_uvrms   what ngspice integrates (every device but Rf, ngspice's pole)
*   vn_sim_uvrms  the same density with the pole corrected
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
* the circuit's temperature, as a voltage, and the corner's sheet resistance of res_xhigh_po
BTEMP tnode 0 V=temper
.csparam c_rs={sw_sky130_fd_pr__res_xhigh_po_rs}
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
let kt = 1 + (-1.47e-3 - 5e-7*$&c_rs)*dt + 2.7e-6*dt*dt
let rf = rf0*kt
ac dec 40 10 100k
let hmag = mag(v(fp_out))
meas ac fp0 when hmag=0.70710678 fall=1
noise v(vref) VDDA dec 20 1k 1meg 1
* the density with the pole corrected, integrated by trapezoids
setplot noise1
let fp_ng = ac1.fp0
let fp_hz = fp_ng/op1.kt
let f = frequency
let g2 = (1 + (f/fp_ng)^2)/(1 + (f/fp_hz)^2)
let s2 = onoise_spectrum^2*g2
let nf = length(f)
let acc = 0
let k = 1
while k lt nf
  let acc = acc + 0.5*(s2[k] + s2[k-1])*(f[k] - f[k-1])
  let k = k + 1
end
let vn_sim_uvrms = sqrt(acc)*1e6
setplot noise2
let rf = op1.rf
let vn_rf2 = 4*1.380649e-23*(op1.tc + 273.15)*rf*noise1.fp_hz*(atan(1e6/noise1.fp_hz) - atan(1e3/noise1.fp_hz))
let vn_ng_uvrms = onoise_total*1e6
let vn_sim_uvrms = noise1.vn_sim_uvrms
let vn_rf_uvrms = sqrt(vn_rf2)*1e6
let vn_uvrms = sqrt(vn_sim_uvrms^2 + vn_rf_uvrms^2)
let rf_mohm = rf/1e6
let fp_hz = noise1.fp_hz
set filetype=ascii
write noise2.raw
echo "vn_ng_uvrms = $&vn_ng_uvrms"
echo "vn_sim_uvrms = $&vn_sim_uvrms"
echo "vn_rf_uvrms = $&vn_rf_uvrms"
echo "vn_uvrms = $&vn_uvrms"
echo "rf_mohm = $&rf_mohm"
echo "fp_hz = $&fp_hz"
.endc
.end
