sievetrimref rst_mid: RST_N pulsed low in the middle of the search
* Review R12: a reset mid-search must be the one-edge release (HOLD and CMP fall together), leave every
* output at its reset value (TRIM = 100000) and let a new rise calibrate from mid code.
* Supply up within 1 us, RST_N rises at 2 us, falls at t_low for 3 us, rises again; the run ends about
* 10 us after READY. t_low lies in the third bit's wait: with the clock's rising edges at 0.5 us + k us,
* the synchroniser lets go at the edge of 3.5 us, the 60-cycle settle ends with HOLD at 63.5 us, CMP
* rises at 64.5 us, and bits 5, 4, 3 are tried at 66.5, 70.5 and 74.5 us, each read three edges later;
* so at 76.8 us bit 3 is under trial (TRIM = D5 D4 1 0 0 0), 0.3 us after an edge.
* (Before, t_low = 66.3 us was set for the 50-cycle settle and fell in COMPARE, before any trial.)
*   hold_cmp_skew_ns  |t(HOLD falls) - t(CMP falls)| at the reset
*   reset_code        the code 1 us after RST_N falls (32 is the reset value)
*   reset_kick_mv     PG's largest move within 100 ns of that release against its value 20 ns before
*   recal_us          READY rising after the second RST_N rise
.include spice/sievetrimref_analog.spice
.include spice/sievetrimref.spice
.model sar_ctrl_cosim d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=0.1n
.param t_low=76.8u
.param tstop={t_low + 144u}
VDDA vdda 0 PWL(0 0 1u {vdd})
VRST rst_n 0 PWL(0 0 2u 0 2.01u {vdd} {t_low} {vdd} {t_low + 10n} 0 {t_low + 3u} 0 {t_low + 3.01u} {vdd})
VCLK clk 0 PULSE(0 {vdd} 0.5u 2n 2n 498n 1u)
xdut vdda 0 vref clk rst_n ready t5 t4 t3 t2 t1 t0 sievetrimref
CLOAD vref 0 2p

.csparam c_vdd={vdd}
.csparam c_t_low={t_low}
.csparam c_tstop={tstop}
.control
save v(ready) v(xdut.hold) v(xdut.cmp) v(xdut.xana.pg) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
tran 20n $&c_tstop 0 50n
let vh = $&c_vdd/2
let tl = $&c_t_low
let tc = tl + 1u
meas tran t_hf when v(xdut.hold)=$&vh fall=1
meas tran t_cf when v(xdut.cmp)=$&vh fall=1
let hold_cmp_skew_ns = abs(t_hf - t_cf)*1e9
meas tran b5 find v(t5) at=$&tc
meas tran b4 find v(t4) at=$&tc
meas tran b3 find v(t3) at=$&tc
meas tran b2 find v(t2) at=$&tc
meas tran b1 find v(t1) at=$&tc
meas tran b0 find v(t0) at=$&tc
let reset_code = 32*(b5 gt vh) + 16*(b4 gt vh) + 8*(b3 gt vh) + 4*(b2 gt vh) + 2*(b1 gt vh) + (b0 gt vh)
let k1 = t_hf - 20n
let k2 = t_hf + 100n
meas tran pg_before find v(xdut.xana.pg) at=$&k1
meas tran pg_max max v(xdut.xana.pg) from=$&k1 to=$&k2
meas tran pg_min min v(xdut.xana.pg) from=$&k1 to=$&k2
let up = pg_max - pg_before
let dn = pg_before - pg_min
let reset_kick_mv = (up*(up gt dn) + dn*(up le dn))*1e3
meas tran t_rdy when v(ready)=$&vh rise=1
let recal_us = (t_rdy - tl - 3u)*1e6
echo "hold_cmp_skew_ns = $&hold_cmp_skew_ns"
echo "reset_code = $&reset_code"
echo "reset_kick_mv = $&reset_kick_mv"
echo "recal_us = $&recal_us"
.endc
.end
