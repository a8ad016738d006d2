sievetrimref psrr: supply rejection at the filtered output, run mode, mid code
* Bench "psrr" (architecture.md): AC on VDDA; psrr_1mhz_db = -20 log10 abs(VREF/VDDA) at 1 MHz.
* psrr_dc_db is the same at 10 Hz, for the datasheet's curve.
.include spice/sievetrimref_analog.spice
.include bench/run_mode.inc
VDDA vdda 0 DC {vdd} AC 1
xdut vdda vref run_mode code=32
CLOAD vref 0 2p
.control
op
let icore = i(v.xdut.xana.vprobe_core)
if icore lt 1u
  echo "error: the core is in its zero-current state at the operating point (i = $&icore A)"
  quit 1
end
let dvref = abs(v(vref) - v(xdut.xana.vref_core))
if dvref gt 1m
  echo "error: VREF and VREF_CORE differ by more than 1 mV at DC: a false operating point (res_xhigh_po)"
  quit 1
end
ac dec 10 10 10meg
let rej = -db(v(vref))
meas ac psrr_1mhz_db find rej at=1meg
meas ac psrr_dc_db find rej at=10
echo "psrr_1mhz_db = $&psrr_1mhz_db"
echo "psrr_dc_db = $&psrr_dc_db"
.endc
.end
