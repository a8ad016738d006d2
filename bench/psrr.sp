sievetrimref psrr: supply rejection at the filtered output, run mode, mid code
* Bench "psrr": AC on VDDA; psrr_1mhz_db = -20 log10 abs(VREF/VDDA) at 1 MHz.
* psrr_dc_db is the same at 10 Hz, for the datasheet's curve.
* Rf's temperature coefficient (review R23): ngspice drops the res_xhigh_po body's coefficient (the body
* is a voltage-dependent resistor, and its .model tc is ignored; redefining the sheet resistance from a
* deck does not reach the kit's subcircuit either), so the filter pole sits at its 25 C place at every
* temperature. The deck corrects the part of the ripple that passes the filter: a side copy of
* out_filter (bypass off, 2 pF as at VREF, ideal source) gives ngspice's pole fp_ng; the card's body
* coefficients (models_resistors.spice, .model resbody: tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, tnom
* 25 C, rs the corner's sheet resistance) give kt = Rf(T)/Rf(25 C) and the true pole fp = fp_ng/kt. With
* H_ng = v(fp_out)/v(fp_in) the side copy's response, the ripple at VREF is split into what passes the
* filter, v(VREF_CORE) H_ng, and the rest; the first is scaled by (1 + j f/fp_ng)/(1 + j f/fp):
*   psrr_1mhz_db  -20 log10 abs(VREF/VDDA) at 1 MHz with the pole corrected (the row's figure)
*   psrr_ng_db    the same as ngspice gives it;  fp_hz  the corrected pole;  rf_kt  kt
.include spice/sievetrimref_analog.spice
.include bench/run_mode.inc
VDDA vdda 0 DC {vdd} AC 1
xdut vdda vref run_mode code=32
CLOAD vref 0 2p
* side copy of the output filter (bypass off), its input from an ideal source, 2 pF as at VREF, on a
* supply of its own without ripple
xfp vfpd 0 fp_in fp_out 0 out_filter
VFPD vfpd 0 DC {vdd}
VFP_IN fp_in 0 DC 1.2 AC 1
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
let dt = v(tnode) - 25
let kt = 1 + (-1.47e-3 - 5e-7*$&c_rs)*dt + 2.7e-6*dt*dt
ac dec 10 10 10meg
let hng = v(fp_out)/v(fp_in)
let hmag = mag(hng)
meas ac fp_ng when hmag=0.70710678 fall=1
let fp = fp_ng/op1.kt
let f = frequency
let j1 = sqrt(-1)
let corr = (1 + j1*f/fp_ng)/(1 + j1*f/fp)
let vout = v(xdut.xana.vref_core)*hng*corr + (v(vref) - v(xdut.xana.vref_core)*hng)
let rej = -db(vout)
let rej_ng = -db(v(vref))
meas ac psrr_1mhz_db find rej at=1meg
meas ac psrr_ng_db find rej_ng at=1meg
meas ac psrr_dc_db find rej at=10
let fp_hz = fp
let rf_kt = op1.kt
echo "psrr_1mhz_db = $&psrr_1mhz_db"
echo "psrr_ng_db = $&psrr_ng_db"
echo "psrr_dc_db = $&psrr_dc_db"
echo "fp_hz = $&fp_hz"
echo "rf_kt = $&rf_kt"
.endc
.end
