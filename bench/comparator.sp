comparator: OTA and trim DAC in CMP mode decided through cal_switches' sense inverter, both directions
* OTA in CMP mode (CMP = VDDA, CMPB = 0: Cc out), INN = VA, INP = VA + vd. vd centres the trip point
* between codes 31 and 32: an ideal DC servo finds the input at which OUT = VDDA/2 at code 32 and at
* code 31 (Cc out, EQ low), and vd is their mean, so code 32 leaves +half an LSB and code 31 -half an
* LSB (vd itself is the OTA's systematic offset in CMP mode, with the DAC's half step).
* OUT drives cal_switches as in the circuit (HOLD = CMP = VDDA: the HOLD switch open, the sense inverter
* on); the decision is read where the SAR reads it, on CMP_OUT (review R17): CMP_OUT = 1 while OUT is
* below the inverter's threshold, and the SAR keeps a trial bit on 1.
* Transient, 1 MHz cycles, as the SAR's search runs them: code 0 (OUT low) for 3 us; code 32 set with
* EQ for one cycle (3-4 us), then W = 3 cycles of wait; CMP_OUT must be 0 at the W-th clock edge (7 us).
* Then code 63 (OUT high) for 3 us; code 31 with EQ (13-14 us); CMP_OUT must be 1 at 17 us.
*   resolve_up_us, resolve_dn_us  time after EQ falls until CMP_OUT is right for good (within the 6 us
*                  window; a direction never right reads as the whole window); resolve_us the worse
*   decided_ok     1 when CMP_OUT is right at the W-th edge in both directions, else 0
*   lsb_cmp_mv, vos_cmp_mv  the DAC's step and the OTA's systematic offset at the input, in CMP mode
*   half_cmp_mv, half_cmp_lsb  the trip point's move at code 32 when the DAC's centring unit is on (its
*                  CMP high, as in the search) against off: the decision's shift, +0.5 LSB wanted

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

* the DAC's own CMP (its centring unit): high as the search drives it, unless a DC step says
vdcmp dcmp 0 {vdd}
XD vdda 0 pg d0 d1 d2 d3 d4 d5 trimp trimn dcmp trim_dac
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

* cal_switches in compare mode: the OTA's own inputs come from the bench, so its emitter switches
* drive nodes of their own (swinp, swinn); HOLD open, PG on the stand-in; CMP_OUT into the SAR's input
* bridge (a few fF)
vhold hold 0 {vdd}
XSW vdda 0 va va out pg swinp swinn hold cmp cmp_out cal_switches
ccmpo cmp_out 0 5f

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
* the trip point at code 32 with the centring unit off (its CMP low), then on again
alter vdcmp dc = 0
alter vb5 dc = $vddv
op
let x = v(inp) - v(inn)
set vd32off = $&x
alter vb5 dc = 0
alter vdcmp dc = $vddv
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
let half_cmp_mv = ($vd32 - $vd32off)*1e3
let half_cmp_lsb = half_cmp_mv/lsb_cmp_mv
* upward case: EQ falls at 4.005 us; CMP_OUT must end low; last time it is high in the window
let wup = (time gt 4.005u) and (time lt 10u) and (v(cmp_out) gt half)
let tup = vecmax(wup*time) - 4.005u
if tup lt 0
  let tup = 0
end
* downward case: EQ falls at 14.005 us; CMP_OUT must end high
let wdn = (time gt 14.005u) and (time lt 20u) and (v(cmp_out) lt half)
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
* the decision at the W-th clock edge after EQ falls (W = 3), where the SAR reads CMP_OUT
meas tran co_up find v(cmp_out) at=7.005u
meas tran co_dn find v(cmp_out) at=17.005u
let decided_ok = (co_up lt half) and (co_dn gt half)
echo "resolve_us = $&resolve_us"
echo "resolve_up_us = $&resolve_up_us"
echo "resolve_dn_us = $&resolve_dn_us"
echo "decided_ok = $&decided_ok"
echo "lsb_cmp_mv = $&lsb_cmp_mv"
echo "vos_cmp_mv = $&vos_cmp_mv"
echo "half_cmp_mv = $&half_cmp_mv"
echo "half_cmp_lsb = $&half_cmp_lsb"
.endc
.end
