sievetrimref plot: output noise density at VREF, for the datasheet
* Plot deck (make datasheet, doc/plots.py); not a row's bench. The noise bench's circuit and
* corrections (run mode, mid code; bench/noise.sp says how): ngspice's density with the filter pole
* moved to its true place, and Rf's own 4kTR through the filter, which ngspice leaves out. Writes
* noise_density.txt (frequency, the corrected density, Rf's density, in V/sqrt(Hz)).
.options sparse
.include spice/sievetrimref_analog.spice
.include bench/run_mode.inc
VDDA vdda 0 DC {vdd} AC 0
xdut vdda vref run_mode code=32
CLOAD vref 0 2p
xfr vdda 0 fr_in fr_out 0 out_filter
VFR_IN  fr_in  0 DC 1.2
VFR_OUT fr_out 0 DC 1.199
xfp vdda 0 fp_in fp_out 0 out_filter
VFP_IN  fp_in  0 DC 1.2 AC 1
CFP fp_out 0 2p
BTEMP tnode 0 V=temper
.csparam c_rs={sw_sky130_fd_pr__res_xhigh_po_rs}
.control
op
if i(v.xdut.xana.vprobe_core) lt 1u
  echo "error: the core is in its zero-current state at the operating point"
  quit 1
end
let tc = v(tnode)
let dt = tc - 25
let kt = 1 + (-1.47e-3 - 5e-7*$&c_rs)*dt + 2.7e-6*dt*dt
let rf = 1m/abs(i(vfr_out))*kt
ac dec 40 10 100k
let hmag = mag(v(fp_out))
meas ac fp0 when hmag=0.70710678 fall=1
noise v(vref) VDDA dec 20 100 1meg 1
setplot noise1
let fp_ng = ac1.fp0
let fp_hz = fp_ng/op1.kt
let f = frequency
let g2 = (1 + (f/fp_ng)^2)/(1 + (f/fp_hz)^2)
let vn = onoise_spectrum*sqrt(g2)
let vn_rf = sqrt(4*1.380649e-23*(op1.tc + 273.15)*op1.rf/(1 + (f/fp_hz)^2))
echo "fp_hz = $&fp_hz"
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt vn vn_rf
.endc
.end
