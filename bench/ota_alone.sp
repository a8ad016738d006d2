ota_alone: OTA alone, open-loop gain in run mode with the input centred by bisection
* Run mode: CMP = 0, CMPB = VDDA, EQ = 0. Bench sources at the OTA's ports only.
* INN = VA: a PNP (pnp_05v5_W3p40L3p40) fed 2.5 uA stands in for the core's Q1 (about 0.65 V).
* PG: eight diode-connected pfet_01v8 W4/L16 units sinking 2.5 uA (the core mirror), so the corner
* sets it. OUT drives 10 pF. No trim DAC: its mid-code currents are ideal sinks, 32 units into TRIMP
* and 31 into TRIMN at about 1.38 nA a unit (the DAC's own unit current at tt).
* INP = VA + vid. A .control loop of op runs bisects vid until OUT sits at v(pg) (no servo element),
* then .ac at that point: a0_db = gain v(out)/vid at 10 mHz; vos_sys_mv = vid there; out_err_mv =
* v(out) - v(pg) at the final point (within a few mV).

* tolerances tight enough for sub-microvolt steps of vid
.options reltol=1e-6 vntol=1e-10 abstol=1e-15
vdda vdda 0 {vdd}
vstd vdds 0 {vdd}

* PG stand-in: eight PG-family units, diode-connected, sinking 2.5 uA (the core mirror)
XPG1 pg pg vdds vdds sky130_fd_pr__pfet_01v8 W=4 L=16
XPG2 pg pg vdds vdds sky130_fd_pr__pfet_01v8 W=4 L=16
XPG3 pg pg vdds vdds sky130_fd_pr__pfet_01v8 W=4 L=16
XPG4 pg pg vdds vdds sky130_fd_pr__pfet_01v8 W=4 L=16
XPG5 pg pg vdds vdds sky130_fd_pr__pfet_01v8 W=4 L=16
XPG6 pg pg vdds vdds sky130_fd_pr__pfet_01v8 W=4 L=16
XPG7 pg pg vdds vdds sky130_fd_pr__pfet_01v8 W=4 L=16
XPG8 pg pg vdds vdds sky130_fd_pr__pfet_01v8 W=4 L=16
ipg pg 0 2.5u

* VA stand-in: the core's Q1 at its branch current
XQA 0 0 va sky130_fd_pr__pnp_05v5_W3p40L3p40
iva vdds va 2.5u

* inputs: INN = VA; INP = VA + vid (dc set by the bisection, ac 1)
vinn inn va 0
vid inp va dc 0 ac 1

* trim DAC at mid code 100000 stood in by its unit currents (sinks, as its NMOS units are)
idp trimp 0 44.2n
idn trimn 0 42.8n

* run mode: CMP = 0, CMPB = VDDA, EQ = 0
vcmp cmp 0 0
vcmpb cmpb 0 {vdd}
veq eq 0 0
XO vdda 0 pg inp inn out trimp trimn cmp cmpb eq ota
cl out 0 10p

.control
set num_threads=1
* bisection on vid: OUT rises with INP (non-inverting), 48 halvings of +-50 mV
set lo = -0.05
set hi = 0.05
repeat 48
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  alter vid dc = $midv
  op
  if v(out) > v(pg)
    set hi = $midv
  else
    set lo = $midv
  end
end
let mid = ($lo + $hi)/2
set midv = "$&mid"
alter vid dc = $midv
op
let vos_sys_mv = $midv*1e3
let out_err_mv = (v(out) - v(pg))*1e3
let pg_v = v(pg)
let inn_v = v(inn)
echo "vos_sys_mv = $&vos_sys_mv"
echo "out_err_mv = $&out_err_mv"
echo "pg_v = $&pg_v"
echo "inn_v = $&inn_v"
* open-loop AC at that point
ac dec 10 1e-2 1e7
let a0_db = vdb(out)[0]
echo "a0_db = $&a0_db"
.endc
.end
