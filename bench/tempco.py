#!/usr/bin/env python3
"""sievetrimref tempco: box-method temperature coefficient with the code found at 27 C held.

Bench "tempco", a command bench run once a corner (and once a sample, for the R6 record):
  1. calibration at 27 C on the transistors with the SAR in the loop (the calmc stimulus: supply up
     within 1 us, RST_N at 2 us), at the corner's process and supply; the code is read back;
  2. the code held in run mode (bench/run_mode.inc), VREF from -40 to 85 C in 5 C steps, and at 27 C;
     tc_ppm = (max - min) / VREF(27 C) / 125 C * 1e6; vos27_mv = v(INP) - v(INN) at 27 C with the
     code held (with mismatch samples, both decks draw the same mismatch: the kit's devices come in the
     same order in both, inside sievetrimref_analog).
It includes $SIGNOFF_HEADER (models, corner, supply) and $SIGNOFF_NETLIST (the leaves) in its own decks,
works in $SIGNOFF_DIR, prints `name = value` lines only for its figures, and exits non-zero when a
simulation fails or a figure can't be read.
"""
import os
import re
import subprocess
import sys

from trimmed import RunError, calibration_deck, check_log

ROOT = os.getcwd()
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
RUN = os.environ["SIGNOFF_DIR"]
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"


def header_at(temp_line):
    """The corner's header with its .temp replaced."""
    lines = [l for l in open(HEADER).read().splitlines() if not l.lower().startswith(".temp")]
    return "\n".join(lines + [temp_line])


def run(name, text):
    deck = os.path.join(RUN, name + ".sp")
    with open(deck, "w") as f:
        f.write(text)
    log = os.path.join(RUN, name + ".log")
    with open(log, "w") as out:
        rc = subprocess.call(["ngspice", "-b", deck], cwd=RUN, stdout=out, stderr=subprocess.STDOUT)
    text = open(log).read()
    try:
        check_log(text, rc, sweep_points=26 if name == "sweep" else None)
    except RunError as e:
        sys.stderr.write(f"error: ngspice failed on {deck} ({e}); see {log}\n")
        sys.exit(1)
    return text


def figure(log, name):
    m = re.findall(rf"^{name} = (\S+)", log, re.M)
    if not m:
        sys.stderr.write(f"error: no '{name} = ' line in the log\n")
        sys.exit(1)
    return float(m[-1])


def main():
    with open(os.path.join(RUN, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    cal = calibration_deck("sievetrimref tempco, step 1: calibration at 27 C", header_at(".temp 27"),
                           NETLIST, ROOT)
    code = int(round(figure(run("calibrate", cal), "code")))
    sweep = f"""sievetrimref tempco, step 2: code {code} held, -40 to 85 C
{header_at('.temp 27')}
.include {NETLIST}
.include {ROOT}/spice/sievetrimref_analog.spice
.include {ROOT}/bench/run_mode.inc
VDDA vdda 0 {{vdd}}
xdut vdda vref run_mode code={code}
CLOAD vref 0 2p
.control
op
let icore = i(v.xdut.xana.vprobe_core)
echo "icore27 = $&icore"
let dvref = abs(v(vref) - v(xdut.xana.vref_core))
echo "dvref27 = $&dvref"
let v27 = v(vref)
echo "v27 = $&v27"
let vos27 = (v(xdut.xana.inp) - v(xdut.xana.inn))*1e3
echo "vos27 = $&vos27"
dc temp -40 85 5
let vr = v(vref)
let vmax = vecmax(vr)
let vmin = vecmin(vr)
echo "vmax = $&vmax"
echo "vmin = $&vmin"
let dv = abs(v(vref) - v(xdut.xana.vref_core))
let dvmax = vecmax(dv)
echo "dvmax = $&dvmax"
let ic = i(v.xdut.xana.vprobe_core)
let icmin = vecmin(ic)
echo "icmin = $&icmin"
.endc
.end
"""
    log = run("sweep", sweep)
    if figure(log, "icore27") < 1e-6 or figure(log, "icmin") < 0.5e-6:
        sys.stderr.write("error: the core fell into its zero-current state in the sweep\n")
        sys.exit(1)
    if figure(log, "dvref27") > 1e-3 or figure(log, "dvmax") > 1e-3:
        sys.stderr.write("error: VREF and VREF_CORE differ by more than 1 mV at DC: a false operating point\n")
        sys.exit(1)
    v27, vmax, vmin = figure(log, "v27"), figure(log, "vmax"), figure(log, "vmin")
    print(f"tc_ppm = {(vmax - vmin) / v27 / 125 * 1e6:.4g}")
    print(f"code = {code}")
    print(f"vref27 = {v27:.6g}")
    # the post-trim offset with the code held at 27 C: within an LSB or so when the sweep's deck draws
    # the same mismatch as the calibration's (a sample's check, printed for the R6 record)
    print(f"vos27_mv = {figure(log, 'vos27'):.4g}")


if __name__ == "__main__":
    main()
