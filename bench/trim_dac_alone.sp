trim_dac alone: step and DNL of the 6-bit trim DAC into fixed load voltages, every code
* The DAC alone, with bench sources at its ports only. OUTP and OUTN are held at 0.46 V (the OTA's
* first-stage load nodes, where the whole circuit ties them to TRIMP and TRIMN) by voltage sources,
* whose currents are the DAC's outputs. PG comes from a stand-in for the core's PMOS mirror: eight
* PG-family units (pfet_01v8 W4/L16), diode-connected, sinking 2.5 uA, so the corner sets PG as in the
* core. The code is swept 0..63 as a voltage; each bit is 0 or VDD.
* step_na: mean step of I(OUTP) - I(OUTN) per code (two units, as the differential current moves by
* one unit out of OUTN and one into OUTP), sign taken so that it is positive.
* dnl_lsb: largest abs(DNL) over the 63 steps, each step against that mean step.
* idac_ua: the DAC's supply current (MPG's branch and the inverters), reported.
* half_step: the centring unit's current into OUTN when CMP is high, at code 32, as a share of
* the mean step: the search then decides at -half_step LSB of the run-mode balance (0.5 wanted).

vdda vdda 0 {vdd}

* PG stand-in: eight PG-family units, diode-connected, sinking 2.5 uA (the core mirror)
XPG1 pg pg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=16
XPG2 pg pg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=16
XPG3 pg pg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=16
XPG4 pg pg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=16
XPG5 pg pg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=16
XPG6 pg pg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=16
XPG7 pg pg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=16
XPG8 pg pg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=16
ipg pg 0 2.5u

* the code is a swept voltage; each bit is 0 or VDD
vcode code 0 0
bb0 d0 0 v = {vdd}*(floor(v(code)/1+0.01) - 2*floor(v(code)/2+0.01))
bb1 d1 0 v = {vdd}*(floor(v(code)/2+0.01) - 2*floor(v(code)/4+0.01))
bb2 d2 0 v = {vdd}*(floor(v(code)/4+0.01) - 2*floor(v(code)/8+0.01))
bb3 d3 0 v = {vdd}*(floor(v(code)/8+0.01) - 2*floor(v(code)/16+0.01))
bb4 d4 0 v = {vdd}*(floor(v(code)/16+0.01) - 2*floor(v(code)/32+0.01))
bb5 d5 0 v = {vdd}*(floor(v(code)/32+0.01) - 2*floor(v(code)/64+0.01))

* the DAC into fixed nodes at the OTA's load-node voltage
* run mode (CMP low): the centring unit off
vcmp cmp 0 0
XD vdda 0 pg d0 d1 d2 d3 d4 d5 np nn cmp trim_dac
vnp np 0 0.46
vnn nn 0 0.46

.control
set num_threads=1
dc vcode 0 63 1
let idiff = i(vnp) - i(vnn)
let ist = idiff[1,63] - idiff[0,62]
let stepm = (idiff[63] - idiff[0])/63
let dnl = abs(ist/stepm - 1)
let step_na = abs(stepm)*1e9
let dnl_lsb = vecmax(dnl)
let idac_ua = -mean(i(vdda))*1e6 - 2.5
set stepv = "$&stepm"
echo "step_na = $&step_na"
echo "dnl_lsb = $&dnl_lsb"
echo "idac_ua = $&idac_ua"
* the centring unit at code 32: OUTN's current with CMP high less with it low
alter vcode dc = 32
op
let x = v(vdda)
set vddv = "$&x"
set inn0 = "$&i(vnn)"
set inp0 = "$&i(vnp)"
alter vcmp dc = $vddv
op
let half_step = abs(i(vnn) - ($inn0))/abs($stepv)
let half_leak_pct = abs(i(vnp) - ($inp0))/abs($stepv)*100
echo "half_step = $&half_step"
echo "half_outp_pct = $&half_leak_pct"
.endc
.end
