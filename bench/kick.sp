sievetrimref kick: release kick on PG with the code forced to `code` (0 or 63)
* Review R2: the release kick stays under 5 mV at the ends of the range too. The bench's own top wires
* sievetrimref_analog to the bench-side wrapper bench/cosim/sar_cosim_force.v, which runs the SAR's
* sequence as usual but presents the forced code (the IP's top, spice/sievetrimref.spice, has no such
* input). Supply up within tramp (1 us; a row runs ss_cold at 1.98 V, the case of review R15), RST_N
* 1 us after the ramp's end. pg_kick_mv as in the startup bench: the largest move of the mirror's drive
* v(VDDA) - v(PG) within 100 ns of the release edge (HOLD falling) against its value 20 ns before HOLD
* rises (review R19); droop_mv its change over the hold.
.include spice/sievetrimref_analog.spice
.param code=63
.param tramp=1u
.param b0={code - 2*floor(code/2)}
.param b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)}
.param b5={floor(code/32) - 2*floor(code/64)}

VDDA vdda 0 PWL(0 0 {tramp} {vdd})
VRST rst_n 0 PWL(0 0 {tramp + 1u} 0 {tramp + 1.01u} {vdd})
VCLK clk 0 PULSE(0 {vdd} 0.5u 2n 2n 498n 1u)
VF5 f5 0 {b5*vdd}
VF4 f4 0 {b4*vdd}
VF3 f3 0 {b3*vdd}
VF2 f2 0 {b2*vdd}
VF1 f1 0 {b1*vdd}
VF0 f0 0 {b0*vdd}
VFEN fen 0 {vdd}
xana vdda 0 vref hold cmp cmpb eq byp t0 t1 t2 t3 t4 t5 cmp_out sievetrimref_analog
CLOAD vref 0 2p
abr_in [f5 f4 f3 f2 f1 f0 fen cmp_out rst_n clk] [df5 df4 df3 df2 df1 df0 dfen dcmp_out drst_n dclk] kin
.model kin adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
asar [df5 df4 df3 df2 df1 df0 dfen dcmp_out drst_n dclk] [dready dt5 dt4 dt3 dt2 dt1 dt0 dbyp deq dcmp dhold] ksar
.model ksar d_cosim simulation="$ROOT/build/cosim/sar_cosim_force.so" delay=0.1n
abr_out [dhold dcmp ~dcmp deq dbyp dt0 dt1 dt2 dt3 dt4 dt5 dready] [hold cmp cmpb eq byp t0 t1 t2 t3 t4 t5 ready] kout
.model kout dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.2n t_fall=0.2n

.csparam c_vdd={vdd}
.control
save v(hold) v(xana.pg) v(ready) v(vdda)
tran 20n 100u 0 50n
let vh = $&c_vdd/2
let vsg = v(vdda) - v(xana.pg)
meas tran t_hold when v(hold)=$&vh rise=1
meas tran t_rel when v(hold)=$&vh fall=1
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
let droop_mv = (vsg_hold - vsg_before)*1e3
echo "pg_kick_mv = $&pg_kick_mv"
echo "droop_mv = $&droop_mv"
.endc
.end
