* sievetrimref: the IP's top level, written as SPICE, not netlisted; its ports:
*   VDDA VSSA   the only supply, 1.62-1.98 V; the SAR runs on VDDA too
*   VREF        filtered reference, 2 pF gate load, no DC load
*   CLK         1 MHz calibration clock;  RST_N  low: reset, core untrimmed at mid code; rising: calibrate
*   READY       high once trimmed and VREF is within 0.5% of final;  TRIM5..TRIM0  the code found
* The analog part is sievetrimref_analog (spice/sievetrimref_analog.spice). The SAR (rtl/sar_ctrl.sv)
* runs inside ngspice through d_cosim with Verilator, wrapped by bench/cosim/sar_cosim.v into one input
* vector and one output vector. The calling deck supplies the model line `.model sar_ctrl_cosim d_cosim
* simulation="$ROOT/build/cosim/sar_cosim.so" delay=0.1n`, as ngspice's own d_cosim examples do.
* Bridges: the logic's high level is {vdd}, as it runs on VDDA; every delay and edge is set, not left
* at XSPICE's 1 ns default: 0.1 ns input delay, 0.1 ns in d_cosim (the model line) and 0.2 ns output
* edges stand for a sky130_fd_sc_hd gate's delay and slew into these few-fF loads.
.subckt sievetrimref VDDA VSSA VREF CLK RST_N READY TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

xana VDDA VSSA VREF HOLD CMP CMPB EQ BYP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CMP_OUT sievetrimref_analog

* analog to digital: CMP_OUT, RST_N and CLK, at half the supply
abr_in [CMP_OUT RST_N CLK] [d_cmp_out d_rst_n d_clk] sar_in_bridge
.model sar_in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n

* the SAR: d_cosim maps a vector's most significant bit to the first node of its list, so the lists
* follow bench/cosim/sar_cosim.v: din = {CMP_OUT, RST_N, CLK}, dout = {READY, TRIM[5:0], BYP, EQ, CMP, HOLD}
asar [d_cmp_out d_rst_n d_clk] [d_ready d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_byp d_eq d_cmp d_hold] sar_ctrl_cosim

* digital to analog, at {vdd}; CMPB is CMP's complement for the OTA's Miller switch
abr_out [d_hold d_cmp ~d_cmp d_eq d_byp d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_ready]
+       [HOLD CMP CMPB EQ BYP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 READY] sar_out_bridge
.model sar_out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=0.2n t_fall=0.2n
.ends sievetrimref
