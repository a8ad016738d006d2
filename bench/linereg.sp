sievetrimref linereg: line regulation over 1.62 to 1.98 V, loop closed, code held
* Bench "linereg": the supply swept from 1.62 to 1.98 V by the bench itself (the
* locked row's reason), code at mid-scale unless the row sets `code` (review R3: codes 0 and 63 too).
*   line_mv_per_v  abs(VREF(1.98) - VREF(1.62)) / 0.36 V
*   i31_pct_per_v  change of I(M3)/I(M1) over the sweep in %/V (review R3). The branch currents are read
*                  from nets, not devices, so the figure holds on the extracted core too (whose devices
*                  are renumbered): I1 = (v(D1) - v(VA))/RS1 and I3 = (v(VREF_CORE) - v(E3))/R2, D1 and
*                  E3 being labelled inner nets of bgr_core. RS1/R2 is a constant of the sweep (the
*                  resistors' ends move by millivolts), so the ratio of the two drops changes as I3/I1
*                  does, and its relative change is the figure.
.include spice/sievetrimref_analog.spice
.include bench/run_mode.inc
.param code=32
VDDA vdda 0 {vdd}
xdut vdda vref run_mode code={code}
CLOAD vref 0 2p
* a first guess for the output branch at its own level, and for PG near its level at the sweep's first
* point (released once the operating point is found): without them, gmin and source stepping can try
* iterates that put volts across Rf, whose res_xhigh_po body expression then overflows (an ngspice
* error, which voids the run: ff_hot at -40 C, codes 32 and then 0, doc/failures.md)
.nodeset v(xdut.xana.vref_core)=1.225 v(xdut.xana.xflt.r12)=1.225 v(xdut.xana.xflt.r23)=1.225
+ v(xdut.xana.xflt.r34)=1.225 v(vref)=1.225 v(xdut.xana.pg)=0.7
.control
save v(vref) v(xdut.xana.vref_core) i(v.xdut.xana.vprobe_core) v(xdut.xana.va) v(xdut.xana.xcore.d1)
+ v(xdut.xana.xcore.e3)
* swept down from 1.98 V in 40 mV steps: each point starts from the last, as a cold start at 1.62 V
* can land on res_xhigh_po's false operating point (tool notes, SKY130)
dc VDDA 1.98 1.62 -0.04
let icore = i(v.xdut.xana.vprobe_core)
let n = length(icore) - 1
if vecmin(icore) lt 1u
  echo "error: the core is in its zero-current state in the sweep"
  quit 1
end
let dv = abs(v(vref) - v(xdut.xana.vref_core))
if vecmax(dv) gt 1m
  echo "error: VREF and VREF_CORE differ by more than 1 mV at DC: a false operating point"
  quit 1
end
let vr = v(vref)
let line_mv_per_v = abs(vr[0] - vr[n])/0.36*1e3
let d31 = (v(xdut.xana.vref_core) - v(xdut.xana.xcore.e3))/(v(xdut.xana.xcore.d1) - v(xdut.xana.va))
let i31_pct_per_v = abs(d31[0] - d31[n])/d31[n]/0.36*100
echo "line_mv_per_v = $&line_mv_per_v"
echo "i31_pct_per_v = $&i31_pct_per_v"
.endc
.end
