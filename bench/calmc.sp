sievetrimref calmc: calibration under mismatch, one sample a run
* Bench "calmc": 30 samples at tt, the seed and
* mismatch from signoff. Supply up within 1 us, RST_N at 2 us, run to READY + 10 us.
*   vref              mean v(VREF) over the last 2 us
*   vref_core_diff_mv abs of the mean v(VREF) - v(VREF_CORE) over the same 2 us (review R2: at most 0.1 mV)
*   vos_pre_mv        v(INP) - v(INN) of the closed loop before trim (mean over the 2 us before HOLD
*                     rises), vos_post_mv the same over the last 2 us; one run, one sample
*   code              the code found (review R9: the codes show the sign convention)
*   post_in_lsb       1 when abs(vos_post_mv) is at most one LSB at the OTA input (review R1), else 0
* The LSB at the OTA input is taken as lsb_mv below, the trim_dac bench's figure at tt.
.include spice/sievetrimref_analog.spice
.include spice/sievetrimref.spice
.model sar_ctrl_cosim d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=0.1n
.param lsb_mv=0.166

VDDA vdda 0 PWL(0 0 1u {vdd})
VRST rst_n 0 PWL(0 0 2u 0 2.01u {vdd})
VCLK clk 0 PULSE(0 {vdd} 0.5u 2n 2n 498n 1u)
xdut vdda 0 vref clk rst_n ready t5 t4 t3 t2 t1 t0 sievetrimref
CLOAD vref 0 2p

.csparam c_vdd={vdd}
.csparam c_lsb_mv={lsb_mv}
.control
save v(vref) v(ready) v(xdut.hold) v(xdut.xana.vref_core) v(xdut.xana.inp) v(xdut.xana.inn)
+ v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
tran 20n 145u 0 50n
let vh = $&c_vdd/2
meas tran t_rdy when v(ready)=$&vh rise=1
let t_end = t_rdy + 10u
let t_a = t_end - 2u
meas tran vref_avg avg v(vref) from=$&t_a to=$&t_end
meas tran core_avg avg v(xdut.xana.vref_core) from=$&t_a to=$&t_end
let dvin = v(xdut.xana.inp) - v(xdut.xana.inn)
meas tran post avg dvin from=$&t_a to=$&t_end
meas tran t_hold when v(xdut.hold)=$&vh rise=1
let t_b = t_hold - 2u
let t_c = t_hold - 10n
meas tran pre avg dvin from=$&t_b to=$&t_c
meas tran b5 find v(t5) at=$&t_end
meas tran b4 find v(t4) at=$&t_end
meas tran b3 find v(t3) at=$&t_end
meas tran b2 find v(t2) at=$&t_end
meas tran b1 find v(t1) at=$&t_end
meas tran b0 find v(t0) at=$&t_end
let code = 32*(b5 gt vh) + 16*(b4 gt vh) + 8*(b3 gt vh) + 4*(b2 gt vh) + 2*(b1 gt vh) + (b0 gt vh)
let vref_core_diff_mv = abs(vref_avg - core_avg)*1e3
let vos_pre_mv = pre*1e3
let vos_post_mv = post*1e3
let post_in_lsb = abs(vos_post_mv) le $&c_lsb_mv
echo "vref = $&vref_avg"
echo "vref_core_diff_mv = $&vref_core_diff_mv"
echo "vos_pre_mv = $&vos_pre_mv"
echo "vos_post_mv = $&vos_post_mv"
echo "code = $&code"
echo "post_in_lsb = $&post_in_lsb"
.endc
.end
