trim_dac: step and DNL of the 6-bit trim DAC, and its LSB at the OTA input, every code
* Two copies of the DAC share the bits. XDA steers into fixed nodes near the OTA's load-node voltage
* (0.46 V) and gives the currents: step_na is the mean step of the differential current
* I(OUTP) - I(OUTN) per code (two units), dnl_lsb the largest abs DNL over the 63 steps. XDB trims an
* OTA in run mode whose INN is servoed (ideal, DC) so that OUT = PG: vos(code) = v(INP) - v(INN), and
* lsb_mv = (vos(0) - vos(63))/63. range_mv = min(vos(0), -vos(63)) is the offset that the trim can
* cancel either way, the OTA's systematic part included. VA comes from a PNP at 2.5 uA (a stand-in
* for the core's emitter, about 0.8 V at -40 C and 0.6 V at 85 C). Both DACs in run mode (CMP low);
* half_mv is the offset's move at code 32 when XDB's CMP is raised (its centring unit into TRIMN, the
* OTA still in run mode), half_lsb that move in LSB: +0.5 wanted (the search's decision moves to -LSB/2).

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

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

* VA stand-in: the core's Q1 at its branch current
XQA 0 0 va sky130_fd_pr__pnp_05v5_W3p40L3p40
iva vdda va 2.5u

* the code is a swept voltage; each bit is 0 or VDDA
vcode code 0 0
bb0 d0 0 v = {vdd}*(floor(v(code)/1+0.01) - 2*floor(v(code)/2+0.01))
bb1 d1 0 v = {vdd}*(floor(v(code)/2+0.01) - 2*floor(v(code)/4+0.01))
bb2 d2 0 v = {vdd}*(floor(v(code)/4+0.01) - 2*floor(v(code)/8+0.01))
bb3 d3 0 v = {vdd}*(floor(v(code)/8+0.01) - 2*floor(v(code)/16+0.01))
bb4 d4 0 v = {vdd}*(floor(v(code)/16+0.01) - 2*floor(v(code)/32+0.01))
bb5 d5 0 v = {vdd}*(floor(v(code)/32+0.01) - 2*floor(v(code)/64+0.01))

* DAC into fixed nodes
XDA vddd 0 pg d0 d1 d2 d3 d4 d5 np nn 0 trim_dac
vnp np 0 0.46
vnn nn 0 0.46

* DAC trimming an OTA in run mode, INN servoed so that OUT = PG
vdcmp dcmp 0 0
XDB vdda 0 pg d0 d1 d2 d3 d4 d5 trimp trimn dcmp trim_dac
XO vdda 0 pg inp inn out trimp trimn cmp cmpb eq ota
vinp inp va 0
einn inn 0 vol='v(va) + v(out) - v(pg)'
vcmp cmp 0 0
vcmpb cmpb 0 {vdd}
veq eq 0 0
rh out pgl 5k
cpg pgl vdda 10p

.control
set num_threads=1
dc vcode 0 63 1
let idiff = i(vnp) - i(vnn)
let vos = v(inp) - v(inn)
let ist = idiff[1,63] - idiff[0,62]
let stepm = (idiff[63] - idiff[0])/63
let dnl = abs(ist/stepm - 1)
let step_na = -stepm*1e9
let dnl_lsb = vecmax(dnl)
let lsb_mv = (vos[0] - vos[63])/63*1e3
let vos0 = vos[0]*1e3
let vos63 = vos[63]*1e3
let vos32 = vos[32]*1e3
let range_mv = vos0
if -vos63 < range_mv
  let range_mv = -vos63
end
let idac_ua = -mean(i(vddd))*1e6
echo "step_na = $&step_na"
echo "dnl_lsb = $&dnl_lsb"
echo "lsb_mv = $&lsb_mv"
echo "vos_code0_mv = $&vos0"
echo "vos_code32_mv = $&vos32"
echo "vos_code63_mv = $&vos63"
echo "range_mv = $&range_mv"
echo "idac_ua = $&idac_ua"
set lsbv = "$&lsb_mv"
* XDB's centring unit at code 32: the offset with it on less with it off
alter vcode dc = 32
op
let x = v(vdda)
set vddv = "$&x"
let vos_off = v(inp) - v(inn)
set vos_off = "$&vos_off"
alter vdcmp dc = $vddv
op
let half_mv = (v(inp) - v(inn) - ($vos_off))*1e3
let half_lsb = half_mv/($lsbv)
echo "half_mv = $&half_mv"
echo "half_lsb = $&half_lsb"
.endc
.end
