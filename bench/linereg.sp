sievetrimref linereg: line regulation over 1.62 to 1.98 V, loop closed, code held
* Bench "linereg" (architecture.md): the supply swept from 1.62 to 1.98 V by the bench itself (the
* locked row's reason), code at mid-scale unless the row sets `code` (review R3: codes 0 and 63 too).
*   line_mv_per_v  abs(VREF(1.98) - VREF(1.62)) / 0.36 V
*   i31_lo, i31_hi I(M3)/I(M1) at 1.62 and 1.98 V; i31_pct_per_v their change in %/V (review R3)
.include spice/sievetrimref_analog.spice
.include bench/run_mode.inc
.param code=32
VDDA vdda 0 {vdd}
xdut vdda vref run_mode code={code}
CLOAD vref 0 2p
.control
* M1 and M3 are eight unit instances each (bgr_core); their drain currents by device name, which holds
* on the schematic (a drawn core renumbers devices: the bench then needs another sense)
save v(vref) v(xdut.xana.vref_core) i(v.xdut.xana.vprobe_core)
save @m.xdut.xana.xcore.xm1_1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xana.xcore.xm1_2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xana.xcore.xm1_3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xana.xcore.xm1_4.msky130_fd_pr__pfet_01v8[id] @m.xdut.xana.xcore.xm1_5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xana.xcore.xm1_6.msky130_fd_pr__pfet_01v8[id] @m.xdut.xana.xcore.xm1_7.msky130_fd_pr__pfet_01v8[id] @m.xdut.xana.xcore.xm1_8.msky130_fd_pr__pfet_01v8[id]
save @m.xdut.xana.xcore.xm3_1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xana.xcore.xm3_2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xana.xcore.xm3_3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xana.xcore.xm3_4.msky130_fd_pr__pfet_01v8[id] @m.xdut.xana.xcore.xm3_5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xana.xcore.xm3_6.msky130_fd_pr__pfet_01v8[id] @m.xdut.xana.xcore.xm3_7.msky130_fd_pr__pfet_01v8[id] @m.xdut.xana.xcore.xm3_8.msky130_fd_pr__pfet_01v8[id]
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
let i1 = @m.xdut.xana.xcore.xm1_1.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xana.xcore.xm1_2.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xana.xcore.xm1_3.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xana.xcore.xm1_4.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xana.xcore.xm1_5.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xana.xcore.xm1_6.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xana.xcore.xm1_7.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xana.xcore.xm1_8.msky130_fd_pr__pfet_01v8[id]
let i3 = @m.xdut.xana.xcore.xm3_1.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xana.xcore.xm3_2.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xana.xcore.xm3_3.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xana.xcore.xm3_4.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xana.xcore.xm3_5.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xana.xcore.xm3_6.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xana.xcore.xm3_7.msky130_fd_pr__pfet_01v8[id]+@m.xdut.xana.xcore.xm3_8.msky130_fd_pr__pfet_01v8[id]
let i31 = i3/i1
let i31_lo = i31[n]
let i31_hi = i31[0]
let i31_pct_per_v = abs(i31_hi - i31_lo)/i31_lo/0.36*100
echo "line_mv_per_v = $&line_mv_per_v"
echo "i31_lo = $&i31_lo"
echo "i31_hi = $&i31_hi"
echo "i31_pct_per_v = $&i31_pct_per_v"
.endc
.end
