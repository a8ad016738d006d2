* run_mode: sievetrimref_analog as it stands after READY (HOLD 0, CMP 0, EQ 0, BYP 0) with the code
* `code` held, for the benches that judge the trimmed loop (linereg, psrr, loop, noise, tempco). The
* logic runs on VDDA, so each high level follows v(VDDA), ripple included.
.subckt run_mode VDDA VREF params: code=32
.param b0={code - 2*floor(code/2)}
.param b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)}
.param b5={floor(code/32) - 2*floor(code/64)}
xana VDDA 0 VREF hold cmp cmpb eq byp d0 d1 d2 d3 d4 d5 cmp_out sievetrimref_analog
VHOLD hold 0 0
VCMP  cmp  0 0
VEQ   eq   0 0
VBYP  byp  0 0
VCMPB cmpb VDDA 0
BD0 d0 0 V={b0}*v(VDDA)
BD1 d1 0 V={b1}*v(VDDA)
BD2 d2 0 V={b2}*v(VDDA)
BD3 d3 0 V={b3}*v(VDDA)
BD4 d4 0 V={b4}*v(VDDA)
BD5 d5 0 V={b5}*v(VDDA)
.ends run_mode
