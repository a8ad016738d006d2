sievetrimref loop: loop gain of the trimmed OTA loop by Tian's method at the OTA's OUT pin
* Bench "loop" (review R5). Run mode, mid code.
* The break is VPROBE_OUT in sievetrimref_analog, + side at the OTA's OUT pin (node ota_o), so the
* HOLD switch, Chold and the mirror gates (C_PG) are inside the loop. Two AC runs: a voltage injected
* in series (VPROBE_OUT), then a current injected into ota_o; T = -1/(1 - 1/(2(C1 D2 - A1 B2) + A1 + B2))
* with A, D the voltage at ota_o and C, B the current through the probe, in runs 1 and 2 (Tian et al.,
* "Striving for small-signal stability", 2001). T is positive at DC for negative feedback.
*   pm_deg   180 + phase(T) where abs(T) falls through 1;  ugf_khz that frequency
*   gm_db    -20 log10 abs(T) where phase(T) falls through -180 degrees; t_dc_db the loop gain at 10 Hz
*   c_pg_pf  the capacitance seen into OTA_OUT at 100 kHz (HOLD switch, Chold, mirror gates: review R13)
.include spice/sievetrimref_analog.spice
.include bench/run_mode.inc
VDDA vdda 0 {vdd}
xdut vdda vref run_mode code=32
CLOAD vref 0 2p
IINJ 0 xdut.xana.ota_o DC 0 AC 0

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
alter @v.xdut.xana.vprobe_out[acmag] = 1
ac dec 40 10 100meg
let a1 = v(xdut.xana.ota_o)
let c1 = i(v.xdut.xana.vprobe_out)
* the load side's admittance (HOLD switch, Chold, mirror gates) and its capacitance at 100 kHz
let cl = imag(c1/v(xdut.xana.ota_out))/(2*pi*frequency)
meas ac c_pg find cl at=100k
alter @v.xdut.xana.vprobe_out[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 10 100meg
let d2 = v(xdut.xana.ota_o)
let b2 = i(v.xdut.xana.vprobe_out)
let t = -1/(1 - 1/(2*(ac1.c1*d2 - ac1.a1*b2) + ac1.a1 + b2))
let tmag = mag(t)
let tph = 180/pi*cph(t)
let tdb = db(t)
meas ac f_ugf when tmag=1 fall=1
meas ac ph_ugf find tph at=f_ugf
meas ac t_dc find tdb at=10
* where the phase never reaches -180 degrees below 100 MHz, gm_db reads 100 (no crossing)
let f_180 = 100meg
let t_180 = -100
meas ac f_180 when tph=-180 fall=1
meas ac t_180 find tdb at=f_180
let pm_deg = 180 + ph_ugf
let ugf_khz = f_ugf/1e3
let gm_db = -t_180
let c_pg_pf = ac1.c_pg*1e12
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
echo "gm_db = $&gm_db"
echo "t_dc_db = $&t_dc"
echo "c_pg_pf = $&c_pg_pf"
.endc
.end
