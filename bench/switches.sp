switches: cal_switches on-resistances, sense-inverter clamp and idle current
* One DC sweep of vs from 0 to vdd drives every instance; each figure is read over its own window.
*  X1  run mode (HOLD 0, CMP 0): HOLD TG, OTA_OUT = vs, PG = vs + 1 mV     -> hold_ron_kohm, the largest over
*      PG = pg_bias -+ 0.2 V, where pg_bias is the core's PG made here from 8 PG units (pfet_01v8 W=4 L=16,
*      separate instances) diode-connected on an ideal 2.5 uA sink; hold_ron_stated_kohm over
*      PG = vdd-0.75..vdd-0.6 (the window the first plan assumed, kept for comparison)
*  X2  run mode (CMP 0): VA = VB = vs, INP and INN at vs + 1 mV           -> INP-VB and INN-VA switches
*  X3  CMP mode (HOLD 1, CMP 1): VA = VB = vs, INP at vs + 1 mV            -> INP-VA switch
*      emitter_ron_kohm = the largest of the three over 0.3-1.3 V
*  X4  run mode, own supply: OTA_OUT = vs over 0..vdd                    -> cmp_out_run_mv (largest CMP_OUT),
*      inv_off_na (largest VDDA current of the whole cell, an upper bound on the sense inverter's)
*  X5  CMP mode: OTA_OUT = vs                                             -> cmp_thr_v, the sense threshold

Vdd vdd 0 {vdd}
Vs vs 0 0
Ep vp 0 vs 0 1
Vhi hi 0 {vdd}

* PG bias as the core makes it: 8 units diode-connected on 2.5 uA
XU1 pgb pgb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=16
XU2 pgb pgb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=16
XU3 pgb pgb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=16
XU4 pgb pgb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=16
XU5 pgb pgb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=16
XU6 pgb pgb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=16
XU7 pgb pgb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=16
XU8 pgb pgb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=16
Ipgb pgb 0 2.5u
Vlo lo 0 0

* X1: HOLD TG
Vh1 pg1 vp 1m
X1 vdd 0 vs vs vs pg1 inp1 inn1 lo lo co1 cal_switches

* X2: INP-VB (run mode) and INN-VA
Vp2 inp2 vp 1m
Vn2 inn2 vp 1m
X2 vdd 0 vs vs vs pg2 inp2 inn2 lo lo co2 cal_switches

* X3: INP-VA (CMP mode)
Vp3 inp3 vp 1m
X3 vdd 0 vs vs vs pg3 inp3 inn3 hi hi co3 cal_switches

* X4: run mode, the cell's own supply
Vdd4 vdd4 0 {vdd}
X4 vdd4 0 va4 va4 vs pg4 inp4 inn4 lo lo co4 cal_switches
Va4 va4 0 0.8

* X5: CMP mode transfer of the sense inverter
X5 vdd 0 va5 va5 vs pg5 inp5 inn5 hi hi co5 cal_switches
Va5 va5 0 0.8

.control
set num_threads=1
op
let pgbias = v(pgb)
let vsgpg = v(vdd) - v(pgb)
echo "pg_bias_v = $&pgbias"
echo "pg_vsg_v = $&vsgpg"
set vddv = $&v(vdd)
set pgv = $&pgbias
dc Vs 0 $vddv 5m
let vv = v(vs)
let rh = -1m/i(Vh1)/1k
let rpb = -1m/i(Vp2)/1k
let rna = -1m/i(Vn2)/1k
let rpa = -1m/i(Vp3)/1k
* windows as 0/1 masks on the sweep; the resistances are positive, so the largest is vecmax(r * mask)
let w_pg = (vv ge ($pgv - 0.2)) * (vv le ($pgv + 0.2))
let w_st = (vv ge ($vddv - 0.75)) * (vv le ($vddv - 0.6))
let w_em = (vv ge 0.3) * (vv le 1.3)
let hold_ron_kohm = vecmax(rh * w_pg)
let hold_ron_stated_kohm = vecmax(rh * w_st)
let inp_vb_ron_kohm = vecmax(rpb * w_em)
let inn_va_ron_kohm = vecmax(rna * w_em)
let inp_va_ron_kohm = vecmax(rpa * w_em)
let emitter_ron_kohm = vecmax(rpb * w_em)
if inn_va_ron_kohm > emitter_ron_kohm
  let emitter_ron_kohm = inn_va_ron_kohm
end
if inp_va_ron_kohm > emitter_ron_kohm
  let emitter_ron_kohm = inp_va_ron_kohm
end
let cmp_out_run_mv = vecmax(v(co4)) * 1000
let inv_off_na = vecmax(abs(i(Vdd4))) * 1e9
echo "hold_ron_kohm = $&hold_ron_kohm"
echo "hold_ron_stated_kohm = $&hold_ron_stated_kohm"
echo "emitter_ron_kohm = $&emitter_ron_kohm"
echo "inp_vb_ron_kohm = $&inp_vb_ron_kohm"
echo "inn_va_ron_kohm = $&inn_va_ron_kohm"
echo "inp_va_ron_kohm = $&inp_va_ron_kohm"
echo "cmp_out_run_mv = $&cmp_out_run_mv"
echo "inv_off_na = $&inv_off_na"
let half = v(vdd)[0] / 2
meas dc cmp_thr_v find v(vs) when v(co5)=$&half
.endc
.end
