sievetrimref plot: loop gain of the trimmed OTA loop against frequency, for the datasheet
* Plot deck (make datasheet, doc/plots.py); not a row's bench. The loop bench's break and Tian's
* two-run formula (bench/loop.sp says how); run mode, mid code. Writes loop_ac.txt (frequency, gain in
* dB, phase in degrees) and prints the phase margin.
.include spice/sievetrimref_analog.spice
.include bench/run_mode.inc
VDDA vdda 0 {vdd}
xdut vdda vref run_mode code=32
CLOAD vref 0 2p
IINJ 0 xdut.xana.ota_o DC 0 AC 0
.control
op
if i(v.xdut.xana.vprobe_core) lt 1u
  echo "error: the core is in its zero-current state at the operating point"
  quit 1
end
alter @v.xdut.xana.vprobe_out[acmag] = 1
ac dec 20 10 100meg
let a1 = v(xdut.xana.ota_o)
let c1 = i(v.xdut.xana.vprobe_out)
alter @v.xdut.xana.vprobe_out[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 100meg
let d2 = v(xdut.xana.ota_o)
let b2 = i(v.xdut.xana.vprobe_out)
let t = -1/(1 - 1/(2*(ac1.c1*d2 - ac1.a1*b2) + ac1.a1 + b2))
let tmag = mag(t)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac f_ugf when tmag=1 fall=1
meas ac ph_ugf find tph at=f_ugf
let pm_deg = 180 + ph_ugf
echo "pm_deg = $&pm_deg"
set wr_singlescale
set wr_vecnames
wrdata loop_ac.txt tdb tph
.endc
.end
