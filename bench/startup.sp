sievetrimref startup: supply ramp, power-on reset at 1.55 V, calibration, READY
* Bench "startup" (architecture.md, "Benches and the rows they feed"). VDDA rises from 0 to {vdd} in
* tramp (200 us; the rows t_ready_fast and friends run it at 1 us too, case 1 of the second review).
* RST_N rises when VDDA first reaches 1.55 V (the SoC's power-on reset). t0 = VDDA first at 1.62 V
* less 1 mV. final = v(VREF_CORE) at the end of the run, after the bypass has opened.
* t_ready_us = the later of READY rising and VREF entering final +-0.5% for good, less t0.
* iq_ua and inj_na: means over 10 us, 10 us after READY. pg_kick_mv: PG's largest move within 100 ns
* of the release edge (HOLD falling), against its value 20 ns before it (review R2).
* handover_ratio: core current when the injector's current last falls through 10 nA before HOLD
* rises (switching edges later couple spikes through its PG pin), over the core current at the end
* (review R7). settle_mv: the drift of the mirror's gate drive v(VDDA) - v(PG),
* which sets the core current, over the 5 us before HOLD rises, the first settle's end (second review,
* case 1: PG has settled before it is held).
.include spice/sievetrimref_analog.spice
.include spice/sievetrimref.spice
.model sar_ctrl_cosim d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=0.1n

.param tramp=200u
.param trst={tramp*1.55/vdd}
.param tstart={tramp*1.619/vdd}
.param tstop={trst + 155u}

VDDA vdda 0 PWL(0 0 {tramp} {vdd})
VRST rst_n 0 PWL(0 0 {trst} 0 {trst + 10n} {vdd})
VCLK clk 0 PULSE(0 {vdd} 0.5u 2n 2n 498n 1u)
xdut vdda 0 vref clk rst_n ready t5 t4 t3 t2 t1 t0 sievetrimref
CLOAD vref 0 2p

.csparam c_vdd={vdd}
.csparam c_tstop={tstop}
.csparam c_tstart={tstart}
.control
save v(vdda) v(vref) v(ready) v(xdut.hold) v(xdut.xana.pg) v(xdut.xana.vref_core) i(vdda)
+ i(v.xdut.xana.vprobe_core) i(v.xdut.xana.vprobe_inj) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
tran 20n $&c_tstop 0 50n
let vh = $&c_vdd/2
meas tran t_rdy when v(ready)=$&vh rise=1
meas tran vfinal find v(xdut.xana.vref_core) at=$&c_tstop
* the last sample out of final +-0.5%, scanning back from the end
let vr = v(vref)
let tv = time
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
let t_ready_us = t_in*(t_in gt t_rdy) + t_rdy*(t_in le t_rdy) - $&c_tstart
let t_ready_us = t_ready_us*1e6
let w1 = t_rdy + 10u
let w2 = t_rdy + 20u
meas tran iq_avg avg i(vdda) from=$&w1 to=$&w2
meas tran inj_avg avg i(v.xdut.xana.vprobe_inj) from=$&w1 to=$&w2
let iq_ua = -iq_avg*1e6
let inj_na = abs(inj_avg)*1e9
* release kick
meas tran t_rel when v(xdut.hold)=$&vh fall=1
let k1 = t_rel - 20n
let k2 = t_rel + 100n
meas tran pg_before find v(xdut.xana.pg) at=$&k1
meas tran pg_max max v(xdut.xana.pg) from=$&k1 to=$&k2
meas tran pg_min min v(xdut.xana.pg) from=$&k1 to=$&k2
let up = pg_max - pg_before
let dn = pg_before - pg_min
let pg_kick_mv = (up*(up gt dn) + dn*(up le dn))*1e3
* settle before HOLD opens
meas tran t_hold when v(xdut.hold)=$&vh rise=1
let k3 = t_hold - 5u
let k4 = t_hold - 10n
let vsg = v(vdda) - v(xdut.xana.pg)
meas tran vsg_a find vsg at=$&k3
meas tran vsg_b find vsg at=$&k4
let settle_mv = abs(vsg_b - vsg_a)*1e3
* hand-over
let k5 = t_hold - 100n
meas tran t_ho when i(v.xdut.xana.vprobe_inj)=10n fall=last from=10n to=$&k5
meas tran icore_ho find i(v.xdut.xana.vprobe_core) at=$&t_ho
meas tran icore_end find i(v.xdut.xana.vprobe_core) at=$&c_tstop
let handover_ratio = icore_ho/icore_end
* code read back
meas tran b5 find v(t5) at=$&c_tstop
meas tran b4 find v(t4) at=$&c_tstop
meas tran b3 find v(t3) at=$&c_tstop
meas tran b2 find v(t2) at=$&c_tstop
meas tran b1 find v(t1) at=$&c_tstop
meas tran b0 find v(t0) at=$&c_tstop
let code = 32*(b5 gt vh) + 16*(b4 gt vh) + 8*(b3 gt vh) + 4*(b2 gt vh) + 2*(b1 gt vh) + (b0 gt vh)
echo "t_ready_us = $&t_ready_us"
echo "vref = $&vfinal"
echo "iq_ua = $&iq_ua"
echo "inj_na = $&inj_na"
echo "pg_kick_mv = $&pg_kick_mv"
echo "settle_mv = $&settle_mv"
echo "handover_ratio = $&handover_ratio"
echo "code = $&code"
.endc
.end
