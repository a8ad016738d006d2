# sievetrimref: build and test.
#   make        netlists of the six leaves, the SAR's cosim library, the drawn cells' GDS, and the
#               whole circuit at tt
#   make test   the model's tests (pytest), the drawn cells' antenna check, signoff on every configuration
#               in signoff/, then the pending list
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bgr_core ota trim_dac startup cal_switches out_filter
NETLISTS := $(CELLS:%=build/%.spice)
COSIM := build/cosim/sar_cosim.so build/cosim/sar_cosim_force.so
DRAWN := bgr_core ota trim_dac
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists cosim layouts layout-png antenna tt test model-test logic flow datasheet record-r6 record-spread crossings clean
all: netlists cosim layouts tt

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem, and cuts hierarchical netlists when many
# start in one second unless undo is kept in memory (tool notes); each leaf is flat, one at a time.
build/%.spice: cells/%.sch cells/%.sym | build
	@mkdir -p $${HOME:-/tmp}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*"; rm -f $@; exit 1; }

build:
	mkdir -p build

cosim: $(COSIM)

layouts: $(LAYOUTS)

# The drawn cells: each layout/NAME.tcl runs in Magic's batch mode inside build/layout/ and writes
# NAME.gds there (GDS only: nothing is written under PDK_ROOT). A Tcl error ends Magic's batch quietly,
# so the log is searched for errors and the GDS must exist (tool notes).
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f build/layout/$*.gds build/layout/$*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.magic.log 2>&1 || { tail -30 $*.magic.log; exit 1; }
	@if grep -n -i '^error\|Error while\|invalid command\|can.t read' build/layout/$*.magic.log; then echo "error: layout/$*.tcl failed (build/layout/$*.magic.log)"; rm -f $@; exit 1; fi
	@test -s $@ || { echo "error: layout/$*.tcl wrote no $@"; exit 1; }

# Verilator through ngspice's vlnggen, which names the library after the first .v file it is given
# (the wrapper); the library's path stays lower-case (tool notes).
build/cosim/%.so: bench/cosim/%.v rtl/sar_ctrl.sv
	rm -rf build/cosim/$*_obj_dir && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../$< ../../rtl/sar_ctrl.sv > $*.vlnggen.log 2>&1 || { tail -30 $*.vlnggen.log; exit 1; }
	test -f $@

# The project's antenna check of every drawn cell (review R26; signoff's layout checks leave antennas
# out): Magic's antennacheck on each built GDS, failing on a violation or a check that cannot run.
antenna: $(LAYOUTS)
	python3 tools/antenna.py $(LAYOUTS)

# Pictures of the drawn cells for the datasheet (generated, committed beside layout/png.py).
layout-png: $(LAYOUTS)
	for c in $(DRAWN); do python3 layout/png.py build/layout/$$c.gds layout/$$c.png || exit 1; done

# The whole circuit at the typical corner, the startup bench alone.
tt: netlists cosim
	signoff sim signoff/sievetrimref.toml startup --corner tt

# Every configuration in signoff/ (the included *.limits.toml are parts of one), whole; then the
# pending list. Only SIGNOFF PASS is signed off; OPEN passes CI with its items listed in
# signoff/pending; FAIL or ERROR fails.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: netlists cosim layouts model-test
	@status=0; echo "== antenna check of the drawn cells (tools/antenna.py)"; \
	python3 tools/antenna.py $(LAYOUTS) || { echo "error: the antenna check failed"; status=1; }; \
	for cfg in $(CONFIGS); do \
	  name=$$(basename $$cfg .toml); echo "== signoff run $$cfg"; \
	  signoff run $$cfg 2>&1 | tee build/signoff-$$name.log; \
	  last=$$(tail -n 1 build/signoff-$$name.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "error: $$cfg ended with: $$last"; status=1;; esac; \
	  echo "== each bench's time in this run (review R10)"; python3 tools/bench_times.py build/signoff/$$name || status=1; \
	done; \
	echo "== signoff/pending (every figure not yet met, every part not yet built)"; cat signoff/pending; \
	exit $$status

# Recorded sweeps, outside CI (their records are committed under doc/records/, failures too).
# Review R6: the 30 calmc seeds trimmed at 27 C and swept -40 to 85 C with the code held; the DAC step
# at -40, 27 and 85 C.
record-r6: netlists cosim layouts
	python3 tools/record_r6.py doc/records/r6_tempco_mismatch.md

# Review R27: calmc's calibrated spread at tt on N samples (seeds 1 to N; sigma/mean, its 95% interval,
# the codes, the offsets), and the model's per-term sigmas beside the same terms from the samples' block
# results (model_samples, min(N, 200) samples). DESIGN_OF=COMMIT checks that the circuit is that commit's.
N ?= 200
J ?= 3
OUT ?= doc/records/spread.md
record-spread: netlists cosim layouts
	python3 tools/record_spread.py --samples $(N) -j $(J) $(if $(DESIGN_OF),--design-of $(DESIGN_OF)) $(if $(DESIGN_NOTE),--design-note "$(DESIGN_NOTE)") $(OUT)

# The crossings of the operating range that the locked corners leave out, each block's short bench
# (bench/crossings.toml, not run by CI).
crossings: netlists cosim layouts
	python3 tools/record_crossings.py doc/records/crossings.md

# The model's own arithmetic, no simulation (tests/test_model.py, pytest).
model-test:
	python3 -m pytest -q -p no:cacheprovider tests/

# The SAR's self-checking bench and reset test in Icarus (signoff runs the same as bench "logic").
logic:
	python3 bench/logic.py

# sar_ctrl through the stock OpenROAD flow (flow/; signoff runs the same as bench "flow"), in build/flow.
flow:
	python3 flow/run.py --work build/flow

# The datasheet's curves (doc/plots/*.png, generated, committed beside doc/plots.py): the plot decks
# under bench/plots/ at the three corners, and the calibrated spread from a signoff run's calmc samples
# (RUN, default this tree's last `signoff run`; RUN_NAME says in the plot which run that was).
RUN ?= build/signoff/sievetrimref
RUN_NAME ?= $(RUN)
datasheet: netlists cosim layouts
	python3 doc/plots.py --run $(RUN) --run-name "$(RUN_NAME)"

clean:
	rm -rf build spec
