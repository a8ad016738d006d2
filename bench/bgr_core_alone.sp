bgr_core_alone: mirror ratios I2/I1 and I3/I1 of the bandgap core, the block alone
* bgr_core (cells/bgr_core.sch) with bench sources at its ports only.
* PG: a diode-connected stand-in of two of the mirror's own strings (two W4/L16 pfet_01v8 units in series)
* fed 2.5 uA / 8, as a branch of 16 strings carries the core's nominal 2.5 uA, so that the corner sets PG
* as the core's bias does.
* Drains: VA and VB held at 0.65 V, VREF_CORE at 1.2 V, so M3's drain sits at VREF_CORE's level and D1, D2
* (not ports) one replica drop (RS1, RS2: 4 x 50.8 kOhm at 2.5 uA, about 0.5 V) above VA and VB.
* The emitter paths (Q1 at VA, R1 + Q2 at VB, R2 + Q3 at VREF_CORE) draw current from the same sources, so
* each branch current is its source's current with the mirror on less its current with PG pulled to VDDA
* (mirror off) at the same held voltages; both operating points are of this one instance.
*   i21, i31        I2/I1 and I3/I1
*   ratio_err_pct   the larger of |I2/I1 - 1| and |I3/I1 - 1|, in %
*   i1_ua           I1 in uA, for reference
VDDA vdda 0 {vdd}
Xdut vdda 0 pg va vb vref_core bgr_core
VSA va 0 0.65
VSB vb 0 0.65
VSR vref_core 0 1.2
* PG stand-in (separate units, as the core's strings are drawn)
XMB1 sb1 pg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 pg pg sb1 vdda sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3 sb2 pg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB4 pg pg sb2 vdda sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
IB pg 0 0.3125u
* mirror off: PG to VDDA through ROFF, 1 TOhm while on, 1 Ohm when off (IB then drops 0.3 uV across it)
ROFF pg vdda 1e12
.control
op
let vpg = v(pg)
let vd = v(vdda) - v(pg)
if vd lt 0.3
  echo "error: PG is not below VDDA by a threshold: the stand-in carries no current"
  quit 1
end
set ia_on = "$&i(vsa)"
set ib_on = "$&i(vsb)"
set ir_on = "$&i(vsr)"
alter roff = 1
op
let i1 = $ia_on - i(vsa)
let i2 = $ib_on - i(vsb)
let i3 = $ir_on - i(vsr)
if i1 lt 1u
  echo "error: I1 below 1 uA: the mirror is not on"
  quit 1
end
let i21 = i2/i1
let i31 = i3/i1
let e21 = abs(i21 - 1)*100
let e31 = abs(i31 - 1)*100
let ratio_err_pct = e21
if e31 gt e21
  let ratio_err_pct = e31
end
let i1_ua = i1*1e6
echo "i21 = $&i21"
echo "i31 = $&i31"
echo "ratio_err_pct = $&ratio_err_pct"
echo "i1_ua = $&i1_ua"
.endc
.end
