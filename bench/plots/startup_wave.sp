sievetrimref plot: start-up and calibration waveforms, for the datasheet
* Plot deck (make datasheet, doc/plots.py); not a row's bench. The startup bench's stimulus: VDDA rises
* from 0 to {vdd} in tramp (200 us), RST_N rises when VDDA reaches 1.55 V (the power-on reset's
* threshold), the 1 MHz clock runs from 10 us before it. Writes startup_wave.txt (time, VDDA, VREF,
* VREF_CORE, PG, READY, HOLD, CMP, the code as a number) and prints the code read 5 us after READY.
.include spice/sievetrimref_analog.spice
.include spice/sievetrimref.spice
.model sar_ctrl_cosim d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=0.1n
.param tramp=200u
.param trst={tramp*1.55/vdd}
.param tstop={trst + 155u}
.param tclk={0.5u + max(0, floor(trst*1e6 - 10))*1u}
VDDA vdda 0 PWL(0 0 {tramp} {vdd})
VRST rst_n 0 PWL(0 0 {trst} 0 {trst + 10n} {vdd})
VCLK clk 0 PULSE(0 {vdd} {tclk} 2n 2n 498n 1u 200)
xdut vdda 0 vref clk rst_n ready t5 t4 t3 t2 t1 t0 sievetrimref
CLOAD vref 0 2p
.csparam c_vdd={vdd}
.csparam c_tstop={tstop}
.control
save v(vdda) v(vref) v(ready) v(xdut.hold) v(xdut.cmp) v(xdut.xana.pg) v(xdut.xana.vref_core)
+ v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
tran 20n $&c_tstop 0 50n
let vh = $&c_vdd/2
let code = 32*(v(t5) gt vh) + 16*(v(t4) gt vh) + 8*(v(t3) gt vh) + 4*(v(t2) gt vh) + 2*(v(t1) gt vh) + (v(t0) gt vh)
meas tran t_rdy when v(ready)=$&vh rise=1
let t_c = t_rdy + 5u
meas tran code_rdy find code at=$&t_c
echo "code = $&code_rdy"
set wr_singlescale
set wr_vecnames
wrdata startup_wave.txt v(vdda) v(vref) v(xdut.xana.vref_core) v(xdut.xana.pg) v(ready) v(xdut.hold) v(xdut.cmp) code
.endc
.end
