ota_ol: OTA open loop in run mode, trim DAC at mid code; A0, unity gain, loop stand-in, supply sensitivity
* Run mode: CMP = 0, CMPB = VDDA, EQ = 0. INN = VA (a PNP at 2.5 uA stands in for the core's Q1),
* INP = VB = VA + ac - servo: an ideal DC servo (1 GOhm, 1 F) holds OUT at PG, as the closed loop
* does, and is open above 1e-9 Hz. OUT drives C_PG = 10 pF through 5 kOhm (HOLD switch); PG itself
* comes from the ideal stand-in. a0_db = gain at 10 mHz; ugf_khz = OTA unity-gain frequency;
* fc_khz and pm_deg = crossover and phase margin of 0.4 x A x (RC load), the stand-in for the loop;
* vos_sys_mv = v(INP) - v(INN) at OUT = PG (systematic offset, DAC at 100000 included);
* psens_mv_per_v = input-referred supply sensitivity, d(v(INP) - v(INN))/d(VDDA) at OUT = PG over
* 0.2 V of VDDA about the corner's supply, inside 1.62-1.98 V (tight tolerances for these op points); iq_ua = OTA supply current (the DAC has its own source);
* tail_vds_mv = VDDA - v(TAIL), pair_vsd_mv = v(TAIL) - v(TRIMP), both in run mode; ph_lf_deg = phase of
* OUT/INP at 10 mHz (0 for a non-inverting INP); cin_pf = capacitance seen at INP at 1 MHz.

* tolerances tight enough for microvolt differences between op points
.options reltol=1e-6 vntol=1e-10 abstol=1e-15
vdda vdda 0 {vdd}
vdac vddd 0 {vdd}
vstd vdds 0 {vdd}

* PG stand-in: eight PG-family units, diode-connected, sinking 2.5 uA (the core mirror)
XPG1 pg pg vdds vdds sky130_fd_pr__pfet_01v8 W=4 L=16
XPG2 pg pg vdds vdds sky130_fd_pr__pfet_01v8 W=4 L=16
XPG3 pg pg vdds vdds sky130_fd_pr__pfet_01v8 W=4 L=16
XPG4 pg pg vdds vdds sky130_fd_pr__pfet_01v8 W=4 L=16
XPG5 pg pg vdds vdds sky130_fd_pr__pfet_01v8 W=4 L=16
XPG6 pg pg vdds vdds sky130_fd_pr__pfet_01v8 W=4 L=16
XPG7 pg pg vdds vdds sky130_fd_pr__pfet_01v8 W=4 L=16
XPG8 pg pg vdds vdds sky130_fd_pr__pfet_01v8 W=4 L=16
ipg pg 0 2.5u

* VA stand-in: the core's Q1 at its branch current
XQA 0 0 va sky130_fd_pr__pnp_05v5_W3p40L3p40
iva vdds va 2.5u

* inputs: INN = VA; INP = VA + ac - servo
vinn inn va 0
vac inpa va dc 0 ac 1
einp inp inpa n2 0 -1
efb n1 0 out pg 1
rfb n1 n2 1e9
cfb n2 0 1

* trim DAC at mid code 100000
XD vddd 0 pg 0 0 0 0 0 vddd trimp trimn 0 trim_dac
XO vdda 0 pg inp inn out trimp trimn 0 vdda 0 ota
rh out pgl 5k
cpg pgl vdds 10p

.control
set num_threads=1
op
let x = v(vdda)
set vddv = $&x
let vos_sys_mv = (v(inp) - v(inn))*1e3
let iq_ua = -i(vdda)*1e6
let tail_vds_mv = (v(vdda) - v(xo.tail))*1e3
let pair_vsd_mv = (v(xo.tail) - v(trimp))*1e3
echo "vos_sys_mv = $&vos_sys_mv"
echo "iq_ua = $&iq_ua"
echo "tail_vds_mv = $&tail_vds_mv"
echo "pair_vsd_mv = $&pair_vsd_mv"
* supply sensitivity: 0.2 V of supply about the corner's value, kept inside 1.62-1.98 V
let x = $vddv - 0.1
if x lt 1.62
  let x = 1.62
end
if x gt 1.78
  let x = 1.78
end
set vlo = $&x
let x = $vlo + 0.2
set vhi = $&x
alter vdda dc = $vhi
alter vdac dc = $vhi
alter vstd dc = $vhi
op
let x = v(inp) - v(inn)
set voshi = $&x
alter vdda dc = $vlo
alter vdac dc = $vlo
alter vstd dc = $vlo
op
let x = v(inp) - v(inn)
set voslo = $&x
let psens_mv_per_v = abs($voshi - $voslo)/($vhi - $vlo)*1e3
echo "psens_mv_per_v = $&psens_mv_per_v"
alter vdda dc = $vddv
alter vdac dc = $vddv
alter vstd dc = $vddv
* open-loop AC
ac dec 20 1e-2 1e8
let a0_db = vdb(out)[0]
meas ac ugf when vdb(out)=0
let tl = 0.4*v(pgl)
let tldb = db(tl)
let tlph = 180/pi*cph(tl)
meas ac fc when tldb=0
meas ac phfc find tlph at=fc
let ph_lf_deg = 180/pi*cph(v(out))[0]
let cinv = abs(i(einp))/(2*pi*frequency)*1e12
meas ac cin_pf find cinv at=1e6
let ugf_khz = ugf/1e3
let fc_khz = fc/1e3
let pm_deg = 180 + phfc
echo "a0_db = $&a0_db"
echo "ugf_khz = $&ugf_khz"
echo "fc_khz = $&fc_khz"
echo "pm_deg = $&pm_deg"
echo "ph_lf_deg = $&ph_lf_deg"
.endc
.end
