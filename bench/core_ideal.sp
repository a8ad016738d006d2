core_ideal: bgr_core and startup with an ideal clamp in place of the OTA
* Block bench of the core and its start-up (review findings R3 and R7, doc/design_review.rst).
* The clamp stands in for the OTA: a transconductor whose bias is a PG-family copy, as the OTA's own bias
* branch is, so the loop keeps the real circuit's zero-current state (no PG copy current, no clamp output,
* PG held up at VDDA by leakage). PG rises when VB > VA: when PG falls, VB rises more than VA, so PG must
* rise (negative feedback through R1). Its offset is below 10 uV, so VREF_CORE is the core's own.

* Supply: DC {vdd} for op and sweeps; the transients ramp it from 0 V (1 us here, 200 us by alter).
Vdd vdda 0 DC {vdd} PWL(0 0 1u {vdd})
Vcore vdda vdda_core 0
Vsu vdda vdda_su 0
Xcore vdda_core 0 pg va vb vref_core bgr_core
Vinj pg pg_su 0
Xsu vdda_su 0 pg_su startup

* Ideal clamp: output current 4 x (PG-copy current) x tanh((VB - VA)/50 mV) into PG; 100 GOhm leakage to
* VDDA holds PG up while the copy carries no current; 0.2 pF from PG to VDDA stands in for Chold.
XMob ob pg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vob ob 0 0
Bota pg 0 I = -4*i(Vob)*tanh((v(vb)-v(va))/0.05)
Rleak pg vdda 100G
Chold pg vdda 0.2p

* A copy of the two cells with PG forced, for C_PG (AC current into PG) and the DC hand-over sweep.
Vpgf pgf 0 DC 0.6 AC 1
Vfc pgf pgf_core 0
Vfs pgf pgf_su 0
Xcoref vdda 0 pgf_core vaf vbf vreff bgr_core
Xsuf vdda 0 pgf_su startup

.control
set num_threads=1
save all @m.xcoref.xm1_1.msky130_fd_pr__pfet_01v8[id]
* each branch is 16 strings of two units: odd units from VDDA, even units to the branch's drain
set odd = ( 1 3 5 7 9 11 13 15 17 19 21 23 25 27 29 31 )
foreach k $odd
  save @m.xcore.xm1_{$k}.msky130_fd_pr__pfet_01v8[id] @m.xcore.xm2_{$k}.msky130_fd_pr__pfet_01v8[id]
  save @m.xcore.xm3_{$k}.msky130_fd_pr__pfet_01v8[id]
end
save @m.xcore.xm3_2.msky130_fd_pr__pfet_01v8[vdsat] @m.xcore.xm1_2.msky130_fd_pr__pfet_01v8[vdsat]

* ---------------------------------------------------------------- operating point
op
let vddv = v(vdda)
* branch currents: I1 and I3 from the mirror devices, I2 as the current in R1 and Q2 (VB side)
let i1 = 0
foreach k $odd
  let i1 = i1 + @m.xcore.xm1_{$k}.msky130_fd_pr__pfet_01v8[id]
end
let i2 = 0
foreach k $odd
  let i2 = i2 + @m.xcore.xm2_{$k}.msky130_fd_pr__pfet_01v8[id]
end
let i3 = 0
foreach k $odd
  let i3 = i3 + @m.xcore.xm3_{$k}.msky130_fd_pr__pfet_01v8[id]
end
let inom = i1
let vref_core = v(vref_core)
let va = v(va)
let vb = v(vb)
let pg = v(pg)
let d1 = v(xcore.d1)
let i1_ua = i1*1e6
let i2_ua = i2*1e6
let i3_ua = i3*1e6
let idd_core_ua = i(Vcore)*1e6
let idd_startup_ua = i(Vsu)*1e6
let inj_op_na = i(Vinj)*1e9
let vb_minus_va_uv = (v(vb)-v(va))*1e6
let drain_m1_minus_vref_mv = (v(xcore.d1)-v(vref_core))*1e3
let m3_vds = vddv - v(vref_core)
* a string's saturation voltage: the drop across its upper unit (triode) plus the lower unit's Vdsat
let m3_vdsat = vddv - v(xcore.m3_1) + @m.xcore.xm3_2.msky130_fd_pr__pfet_01v8[vdsat]
let m3_vds_minus_vdsat_mv = (m3_vds - m3_vdsat)*1e3
let m3_margin_mv = (m3_vds - m3_vdsat - 0.25)*1e3
let m1_vds = vddv - v(xcore.d1)
let m1_vdsat = vddv - v(xcore.m1_1) + @m.xcore.xm1_2.msky130_fd_pr__pfet_01v8[vdsat]
let m1_margin_mv = (m1_vds - m1_vdsat - 0.25)*1e3
echo "vref_core = $&vref_core"
echo "va = $&va"
echo "vb = $&vb"
echo "pg = $&pg"
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
echo "i3_ua = $&i3_ua"
echo "idd_core_ua = $&idd_core_ua"
echo "idd_startup_ua = $&idd_startup_ua"
echo "inj_op_na = $&inj_op_na"
echo "vb_minus_va_uv = $&vb_minus_va_uv"
echo "drain_m1_minus_vref_mv = $&drain_m1_minus_vref_mv"
echo "m3_vdsat = $&m3_vdsat"
echo "m3_vds_minus_vdsat_mv = $&m3_vds_minus_vdsat_mv"
echo "m3_margin_mv = $&m3_margin_mv"
echo "m1_margin_mv = $&m1_margin_mv"
* keep the figures needed later as variables (each analysis makes a new current plot)
set vddval = "$&vddv"
set inomval = "$&inom"
set vrefval = "$&vref_core"
set pgval = "$&pg"
let half = vddv/2
set halfval = "$&half"
if i1 < 1e-7
  echo "error: the core is in its zero-current state at the operating point"
  quit 1
end

* ---------------------------------------------------------------- C_PG at the operating point
alter Vpgf dc = $pgval
ac lin 1 1k 1k
let c_pg_core_pf = imag(i(Vfc))/(2*pi*1e3)*1e12
let c_pg_startup_pf = imag(i(Vfs))/(2*pi*1e3)*1e12
let c_pg_pf = c_pg_core_pf + c_pg_startup_pf
echo "c_pg_core_pf = $&c_pg_core_pf"
echo "c_pg_startup_pf = $&c_pg_startup_pf"
echo "c_pg_pf = $&c_pg_pf"

* ---------------------------------------------------------------- DC hand-over: PG forced, from VDDA down
dc Vpgf $vddval 0 -0.002
let icf = 16*@m.xcoref.xm1_1.msky130_fd_pr__pfet_01v8[id]
let injf = i(Vfs)
let inj_zero_state_ua = injf[0]*1e6
echo "inj_zero_state_ua = $&inj_zero_state_ua"
let handover_dc_ua = 0
let k = 0
let n = length(icf)
while k < n
  if injf[k] < 1e-9
    let handover_dc_ua = icf[k]*1e6
    break
  end
  let k = k + 1
end
let handover_dc_ratio = handover_dc_ua/($inomval*1e6)
echo "handover_dc_ua = $&handover_dc_ua"
echo "handover_dc_ratio = $&handover_dc_ratio"

* ---------------------------------------------------------------- VREF_CORE over -40..85 C
dc temp -40 85 5
let vmax = vecmax(v(vref_core))
let vmin = vecmin(v(vref_core))
let vref_m40 = v(vref_core)[0]
let vref_p85 = v(vref_core)[25]
let tc_ppm = (vmax-vmin)/$vrefval/125*1e6
echo "vref_m40 = $&vref_m40"
echo "vref_p85 = $&vref_p85"
echo "vref_tmin = $&vmin"
echo "vref_tmax = $&vmax"
echo "tc_ppm = $&tc_ppm"

* ---------------------------------------------------------------- I3/I1 at 1.62 and 1.98 V
dc Vdd 1.62 1.98 0.36
let i1l = 0
foreach k $odd
  let i1l = i1l + @m.xcore.xm1_{$k}.msky130_fd_pr__pfet_01v8[id]
end
let i3l = 0
foreach k $odd
  let i3l = i3l + @m.xcore.xm3_{$k}.msky130_fd_pr__pfet_01v8[id]
end
let r31 = i3l/i1l
let i31_162 = r31[0]
let i31_198 = r31[1]
let line_i31_pct_per_v = abs(r31[1]-r31[0])/r31[0]/0.36*100
let line_vref_core_mv_per_v = abs(v(vref_core)[1]-v(vref_core)[0])/0.36*1e3
echo "i31_162 = $&i31_162"
echo "i31_198 = $&i31_198"
echo "line_i31_pct_per_v = $&line_i31_pct_per_v"
echo "line_vref_core_mv_per_v = $&line_vref_core_mv_per_v"

* ---------------------------------------------------------------- start-up, supply 0 -> {vdd} in 1 us
tran 20n 100u
let i1t = 0
foreach k $odd
  let i1t = i1t + @m.xcore.xm1_{$k}.msky130_fd_pr__pfet_01v8[id]
end
meas tran t_ho_1us when v(xsu.g)=$halfval fall=last
meas tran i_ho_1us find i1t at=t_ho_1us
meas tran inj_end_1us avg i(Vinj) from=90u to=100u
meas tran vref_end_1us find v(vref_core) at=100u
let handover_1us_ua = i_ho_1us*1e6
let handover_1us_ratio = i_ho_1us/$inomval
let t_handover_1us_us = t_ho_1us*1e6
let inj_after_1us_na = inj_end_1us*1e9
let vref_end_1us_err_mv = (vref_end_1us - $vrefval)*1e3
echo "t_handover_1us_us = $&t_handover_1us_us"
echo "handover_1us_ua = $&handover_1us_ua"
echo "handover_1us_ratio = $&handover_1us_ratio"
echo "inj_after_1us_na = $&inj_after_1us_na"
echo "vref_end_1us_err_mv = $&vref_end_1us_err_mv"

* ---------------------------------------------------------------- start-up, supply 0 -> {vdd} in 200 us
alter @Vdd[pwl] = [ 0 0 200e-6 $vddval ]
tran 100n 400u
let i1t = 0
foreach k $odd
  let i1t = i1t + @m.xcore.xm1_{$k}.msky130_fd_pr__pfet_01v8[id]
end
meas tran t_ho_200us when v(xsu.g)=$halfval fall=last
meas tran i_ho_200us find i1t at=t_ho_200us
meas tran inj_end_200us avg i(Vinj) from=380u to=400u
meas tran vref_end_200us find v(vref_core) at=400u
let handover_200us_ua = i_ho_200us*1e6
let handover_200us_ratio = i_ho_200us/$inomval
let t_handover_200us_us = t_ho_200us*1e6
let inj_after_200us_na = inj_end_200us*1e9
let vref_end_200us_err_mv = (vref_end_200us - $vrefval)*1e3
echo "t_handover_200us_us = $&t_handover_200us_us"
echo "handover_200us_ua = $&handover_200us_ua"
echo "handover_200us_ratio = $&handover_200us_ratio"
echo "inj_after_200us_na = $&inj_after_200us_na"
echo "vref_end_200us_err_mv = $&vref_end_200us_err_mv"
.endc
.end
