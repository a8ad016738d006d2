sievetrimref plot: VREF against temperature with the code held, for the datasheet
* Plot deck (make datasheet, doc/plots.py); not a row's bench. Run mode (bench/run_mode.inc) with the
* code that the start-up plot deck found at this corner at its own temperature (set by --at code=N),
* VREF from -40 to 85 C in 5 C steps. Writes vref_temp.txt (temperature, VREF). ngspice drops
* res_xhigh_po's temperature coefficient, which moves no DC figure here (no load on VREF).
.include spice/sievetrimref_analog.spice
.include bench/run_mode.inc
.param code=32
VDDA vdda 0 {vdd}
xdut vdda vref run_mode code={code}
CLOAD vref 0 2p
* a first guess for the output branch (as in the linereg bench): keeps gmin stepping off iterates that
* overflow Rf's body expression
.nodeset v(xdut.xana.vref_core)=1.225 v(xdut.xana.xflt.r12)=1.225 v(xdut.xana.xflt.r23)=1.225
+ v(xdut.xana.xflt.r34)=1.225 v(vref)=1.225
.control
save v(vref) i(v.xdut.xana.vprobe_core)
dc temp -40 85 5
if vecmin(i(v.xdut.xana.vprobe_core)) lt 0.5u
  echo "error: the core fell into its zero-current state in the sweep"
  quit 1
end
let vmax = vecmax(v(vref))
let vmin = vecmin(v(vref))
echo "vmax = $&vmax"
echo "vmin = $&vmin"
set wr_singlescale
set wr_vecnames
wrdata vref_temp.txt v(vref)
.endc
.end
