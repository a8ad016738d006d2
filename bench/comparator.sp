comparator: OTA and trim DAC in CMP mode, resolve time of half an LSB after full scale of the other sign
* OTA in CMP mode (CMP = VDDA, CMPB = 0: Cc out), INN = VA, INP = VA + vd. vd centres the trip point
* between codes 31 and 32: an ideal DC servo finds the input at which OUT = VDDA/2 at code 32 and at
* code 31 (Cc out, EQ low), and vd is their mean, so code 32 leaves +half an LSB and code 31 -half an
* LSB (vd itself is the OTA's systematic offset in CMP mode, with the DAC's half step).
* Transient, 1 MHz cycles: code 0 (OUT low) for 3 us; code 32 set with EQ for one cycle (3-4 us); OUT
* must cross VDDA/2 upward. Then code 63 (OUT high) for 3 us; code 31 with EQ (13-14 us); OUT must
* cross downward. resolve_us = time after EQ falls until OUT is on the right side of VDDA/2 for good,
* the worse of the two directions; an unresolved direction reads as the whole 6 us window. OUT drives
* a kit-device sense inverter only.

vdda vdda 0 {vdd}

* PG stand-in: eight PG-family units, diode-connected, sinking 2.5 uA (held by Chold in CMP)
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

* trial sequence (DC values are set per step in the control block)
vb0 d0 0 dc 0 pwl(0 0 10u 0 10.005u {vdd})
vb1 d1 0 dc 0 pwl(0 0 10u 0 10.005u {vdd})
vb2 d2 0 dc 0 pwl(0 0 10u 0 10.005u {vdd})
vb3 d3 0 dc 0 pwl(0 0 10u 0 10.005u {vdd})
vb4 d4 0 dc 0 pwl(0 0 10u 0 10.005u {vdd})
vb5 d5 0 dc 0 pwl(0 0 3u 0 3.005u {vdd} 13u {vdd} 13.005u 0)
veq eqin 0 dc 0 pwl(0 0 3u 0 3.005u {vdd} 4u {vdd} 4.005u 0 13u 0 13.005u {vdd} 14u {vdd} 14.005u 0)
vcmp cmp 0 {vdd}
vcmpb cmpb 0 0

XD vdda 0 pg d0 d1 d2 d3 d4 d5 trimp trimn trim_dac
XO vdda 0 pg inp inn out trimp trimn cmp cmpb eqin ota
vinn inn va 0
* INP = VA + vd + servo; the servo (gain -1 on OUT - VDDA/2) is on only for the DC steps
vfix inp1 va 0
eservo inp inp1 out tgt -1
vtgt tgt 0 {vdd/2}

* the floating plate of Cc starts with its run-mode charge: an ideal switch, open from 1 ns on, sets
* its starting value to TRIMP + (OUT - TRIMP in run mode), found in the control block
sccf xo.ccf ccfset sctl 0 swccf
vsctl sctl 0 dc 1 pwl(0 1 1n 0)
.model swccf sw vt=0.5 vh=0.1 ron=1k roff=1e16
vccf ccfset 0 0

* bench sense inverter (kit devices) and its load
XIP so out vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XIN so out 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
cso so 0 2f

.control
set num_threads=1
* supply value, kept as a variable (vectors belong to their plot)
op
let x = v(vdda)
set vddv = $&x
* run mode (Cc in), servo holding OUT at PG: charge of Cc as OUT - TRIMP
alter vcmp dc = 0
alter vcmpb dc = $vddv
let x = v(pg)
set vpg = $&x
alter vtgt dc = $vpg
op
let x = v(out) - v(trimp)
set dcc = $&x
alter vcmp dc = $vddv
alter vcmpb dc = 0
alter vtgt dc = $vddv/2
* trip point at code 32 and at code 31 (servo on, EQ low)
alter vb5 dc = $vddv
op
let x = v(inp) - v(inn)
set vd32 = $&x
alter vb5 dc = 0
alter vb0 dc = $vddv
alter vb1 dc = $vddv
alter vb2 dc = $vddv
alter vb3 dc = $vddv
alter vb4 dc = $vddv
op
let x = v(inp) - v(inn)
set vd31 = $&x
let vd = ($vd31 + $vd32)/2
set vds = $&vd
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
alter vfix dc = $vds
alter eservo gain = 0
* plate value for the transient start (code 0): TRIMP there plus the run-mode charge
op
let x = v(trimp) + $dcc
set vpl = $&x
alter vccf dc = $vpl
tran 5n 20u
let half = $vddv/2
let lsb_cmp_mv = ($vd31 - $vd32)*1e3
let vos_cmp_mv = $vds*1e3
* upward case: EQ falls at 4.005 us; last time OUT is below VDDA/2 in the window
let wup = (time gt 4.005u) and (time lt 10u) and (v(out) lt half)
let tup = vecmax(wup*time) - 4.005u
if tup lt 0
  let tup = 0
end
* downward case: EQ falls at 14.005 us
let wdn = (time gt 14.005u) and (time lt 20u) and (v(out) gt half)
let tdn = vecmax(wdn*time) - 14.005u
if tdn lt 0
  let tdn = 0
end
let resolve_up_us = tup*1e6
let resolve_dn_us = tdn*1e6
let resolve_us = resolve_up_us
if resolve_dn_us gt resolve_us
  let resolve_us = resolve_dn_us
end
echo "resolve_us = $&resolve_us"
echo "resolve_up_us = $&resolve_up_us"
echo "resolve_dn_us = $&resolve_dn_us"
echo "lsb_cmp_mv = $&lsb_cmp_mv"
echo "vos_cmp_mv = $&vos_cmp_mv"
.endc
.end
