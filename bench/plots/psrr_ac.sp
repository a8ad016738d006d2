sievetrimref plot: supply rejection at VREF against frequency, for the datasheet
* Plot deck (make datasheet, doc/plots.py); not a row's bench. The psrr bench's circuit and pole
* correction (run mode, mid code; Rf's true pole from the card's body coefficients, review R23: see
* bench/psrr.sp for the derivation). Writes psrr_ac.txt (frequency, rejection in dB).
.include spice/sievetrimref_analog.spice
.include bench/run_mode.inc
VDDA vdda 0 DC {vdd} AC 1
xdut vdda vref run_mode code=32
CLOAD vref 0 2p
xfp vfpd 0 fp_in fp_out 0 out_filter
VFPD vfpd 0 DC {vdd}
VFP_IN fp_in 0 DC 1.2 AC 1
CFP fp_out 0 2p
BTEMP tnode 0 V=temper
.csparam c_rs={sw_sky130_fd_pr__res_xhigh_po_rs}
.control
op
if i(v.xdut.xana.vprobe_core) lt 1u
  echo "error: the core is in its zero-current state at the operating point"
  quit 1
end
let dt = v(tnode) - 25
let kt = 1 + (-1.47e-3 - 5e-7*$&c_rs)*dt + 2.7e-6*dt*dt
ac dec 20 10 10meg
let hng = v(fp_out)/v(fp_in)
let hmag = mag(hng)
meas ac fp_ng when hmag=0.70710678 fall=1
let fp = fp_ng/op1.kt
let j1 = sqrt(-1)
let corr = (1 + j1*frequency/fp_ng)/(1 + j1*frequency/fp)
let vout = v(xdut.xana.vref_core)*hng*corr + (v(vref) - v(xdut.xana.vref_core)*hng)
let rej = -db(vout)
meas ac psrr_1mhz_db find rej at=1meg
echo "psrr_1mhz_db = $&psrr_1mhz_db"
set wr_singlescale
set wr_vecnames
wrdata psrr_ac.txt rej
.endc
.end
