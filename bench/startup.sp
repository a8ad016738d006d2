sievetrimref startup: supply ramp, power-on reset at 1.55 V, calibration, READY
* Bench "startup": the whole circuit from a supply ramp. VDDA rises from 0 to {vdd} in tramp (200 us
* by default; rows run it at 1 us, and at 1 ms and 5 ms at -40 C, the slow ramps of review R16). RST_N
* rises when VDDA first reaches 1.55 V (the SoC's power-on reset, modelled here by its threshold only).
* The 1 MHz clock starts 10 us before RST_N rises and stops after 200 cycles, 59 cycles after READY
* (the 131st edge after RST_N): while RST_N is low the SAR is held in reset whatever the clock does, and
* once READY is high its state no longer moves, so a clock running through the rest of a slow ramp
* would only add simulation steps.
* The run ends 155 us after RST_N or 30 us after the ramp's end, whichever is later, so that a slow ramp
* ends flat. The largest step is 50 ns, raised to 1 us for the whole run when the ramp is slower than
* 500 us (the slow-ramp rows only: the supply moves by at most 4 mV a step, and the clock's edges and
* the SAR's events still set breakpoints where anything switches).
*   t0             VDDA first at 1.62 V less 1 mV; final = v(VREF_CORE) at the end of the run
*   t_ready_us     the later of READY rising and VREF entering final +-0.5% for good, less t0; zero
*                  when both happen before VDDA reaches 1.62 V (a slow ramp: the part is ready before
*                  the supply enters its range), as the specification's row counts time from 1.62 V
*   vref_err_pct   the largest abs(v(VREF) - final)/final while READY is high (review R15, R16), in %
*   vos_post_lsb   abs(v(INP) - v(INN)) over the last 2 us, the post-trim offset once the supply is flat,
*                  in LSB at the OTA input (lsb_mv below, the trim_dac bench's figure at tt; review R16)
*   iq_ua, inj_na  means over 10 us, 10 us after READY: supply current and the start-up injector's
*                  current out of PG (review R7)
*   pg_kick_mv     largest move of the mirror's drive v(VDDA) - v(PG) within 100 ns of the release edge
*                  (HOLD falling) against its value 20 ns before HOLD rises, before the hold's droop
*                  (review R2, R19); on a flat supply this is PG's own move
*   pg_move_mv     largest move of the same drive from 20 ns before to 5 us after the release edge,
*                  against the same reference: the kick and the loop's recovery from it (review R32:
*                  on a slow ramp the floating Miller plates return a stale charge after the edge)
*   droop_mv       the drive's change over the hold, 20 ns before HOLD rises to 20 ns before it falls
*   handover_ratio core current when the injector's current last falls through 10 nA before HOLD rises
*                  (switching edges later couple spikes through its PG pin), over the core current at
*                  the end (review R7)
*   settle_mv      drift of the mirror's gate drive v(VDDA) - v(PG) over the 5 us before HOLD rises,
*                  the first settle's end (second review, case 1)
.include spice/sievetrimref_analog.spice
.include spice/sievetrimref.spice
.model sar_ctrl_cosim d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=0.1n

.param tramp=200u
.param lsb_mv=0.166
.param trst={tramp*1.55/vdd}
.param tstart={tramp*1.619/vdd}
.param tstop={max(trst + 155u, tramp + 30u)}
.param tclk={0.5u + max(0, floor(trst*1e6 - 10))*1u}

VDDA vdda 0 PWL(0 0 {tramp} {vdd})
VRST rst_n 0 PWL(0 0 {trst} 0 {trst + 10n} {vdd})
VCLK clk 0 PULSE(0 {vdd} {tclk} 2n 2n 498n 1u 200)
xdut vdda 0 vref clk rst_n ready t5 t4 t3 t2 t1 t0 sievetrimref
CLOAD vref 0 2p

.csparam c_vdd={vdd}
.csparam c_tstop={tstop}
.csparam c_tstart={tstart}
.csparam c_tramp={tramp}
.csparam c_lsb_mv={lsb_mv}
.control
save v(vdda) v(vref) v(ready) v(xdut.hold) v(xdut.xana.pg) v(xdut.xana.vref_core) i(vdda)
+ i(v.xdut.xana.vprobe_core) i(v.xdut.xana.vprobe_inj) v(xdut.xana.inp) v(xdut.xana.inn)
+ v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
if $&c_tramp gt 500u
  tran 20n $&c_tstop 0 1u
else
  tran 20n $&c_tstop 0 50n
end
let vh = $&c_vdd/2
* the run's last time point but one (meas cannot find at the very end)
let tv = time
let t_end = tv[length(tv) - 2]
meas tran t_rdy when v(ready)=$&vh rise=1
meas tran vfinal find v(xdut.xana.vref_core) at=$&t_end
* the last sample out of final +-0.5%, scanning back from the end
let vr = v(vref)
let band = 0.005*vfinal
let k = length(tv) - 1
let t_in = tv[0]
while k gt 0
  if abs(vr[k] - vfinal) gt band
    let t_in = tv[k]
    break
  end
  let k = k - 1
end
meas tran vr_max max v(vref) from=$&t_rdy to=$&t_end
meas tran vr_min min v(vref) from=$&t_rdy to=$&t_end
let e_up = vr_max - vfinal
let e_dn = vfinal - vr_min
let vref_err_pct = 100*(e_up*(e_up gt e_dn) + e_dn*(e_up le e_dn))/vfinal
let t_ready_us = t_in*(t_in gt t_rdy) + t_rdy*(t_in le t_rdy) - $&c_tstart
let t_ready_us = t_ready_us*1e6*(t_ready_us gt 0) + 0
let w1 = t_rdy + 10u
let w2 = t_rdy + 20u
meas tran iq_avg avg i(vdda) from=$&w1 to=$&w2
meas tran inj_avg avg i(v.xdut.xana.vprobe_inj) from=$&w1 to=$&w2
let iq_ua = -iq_avg*1e6
let inj_na = abs(inj_avg)*1e9
* post-trim offset once the supply is flat
let t_a = t_end - 2u
let dvin = v(xdut.xana.inp) - v(xdut.xana.inn)
meas tran vos_post avg dvin from=$&t_a to=$&t_end
let vos_post_lsb = abs(vos_post)*1e3/$&c_lsb_mv
* release kick against the mirror's drive before the hold, and the hold's droop; the drive is
* v(VDDA) - v(PG), which equals PG's own move on a flat supply and leaves out a slow ramp's own rise
let vsg = v(vdda) - v(xdut.xana.pg)
meas tran t_hold when v(xdut.hold)=$&vh rise=1
meas tran t_rel when v(xdut.hold)=$&vh fall=1
let k0 = t_hold - 20n
let k1 = t_rel - 20n
let k2 = t_rel + 100n
meas tran vsg_hold find vsg at=$&k0
meas tran vsg_before find vsg at=$&k1
meas tran vsg_max max vsg from=$&k1 to=$&k2
meas tran vsg_min min vsg from=$&k1 to=$&k2
let up = vsg_max - vsg_hold
let dn = vsg_hold - vsg_min
let pg_kick_mv = (up*(up gt dn) + dn*(up le dn))*1e3
let k6 = t_rel + 5u
meas tran vsg_max5 max vsg from=$&k1 to=$&k6
meas tran vsg_min5 min vsg from=$&k1 to=$&k6
let up5 = vsg_max5 - vsg_hold
let dn5 = vsg_hold - vsg_min5
let pg_move_mv = (up5*(up5 gt dn5) + dn5*(up5 le dn5))*1e3
let droop_mv = (vsg_hold - vsg_before)*1e3
* settle before HOLD opens
let k3 = t_hold - 5u
let k4 = t_hold - 10n
meas tran vsg_a find vsg at=$&k3
meas tran vsg_b find vsg at=$&k4
let settle_mv = abs(vsg_b - vsg_a)*1e3
* hand-over
let k5 = t_hold - 100n
meas tran t_ho when i(v.xdut.xana.vprobe_inj)=10n fall=last from=10n to=$&k5
meas tran icore_ho find i(v.xdut.xana.vprobe_core) at=$&t_ho
meas tran icore_end find i(v.xdut.xana.vprobe_core) at=$&t_end
let handover_ratio = icore_ho/icore_end
* code read back
meas tran b5 find v(t5) at=$&t_end
meas tran b4 find v(t4) at=$&t_end
meas tran b3 find v(t3) at=$&t_end
meas tran b2 find v(t2) at=$&t_end
meas tran b1 find v(t1) at=$&t_end
meas tran b0 find v(t0) at=$&t_end
let code = 32*(b5 gt vh) + 16*(b4 gt vh) + 8*(b3 gt vh) + 4*(b2 gt vh) + 2*(b1 gt vh) + (b0 gt vh)
echo "t_ready_us = $&t_ready_us"
echo "vref = $&vfinal"
echo "vref_err_pct = $&vref_err_pct"
echo "vos_post_lsb = $&vos_post_lsb"
echo "iq_ua = $&iq_ua"
echo "inj_na = $&inj_na"
echo "pg_kick_mv = $&pg_kick_mv"
echo "pg_move_mv = $&pg_move_mv"
echo "droop_mv = $&droop_mv"
echo "settle_mv = $&settle_mv"
echo "handover_ratio = $&handover_ratio"
echo "code = $&code"
.endc
.end
