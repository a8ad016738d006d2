#!/usr/bin/env python3
"""sievetrimref logic: the SAR's self-checking bench and its reset test, in Icarus Verilog.

Bench "logic", a command bench run once (no_corners: the logic is digital). From the project's root it
compiles rtl/sar_ctrl.sv with
  bench/logic/tb_sar_ctrl.sv  codes, boundaries, the steps' cycle counts, reset in every step and its
                              release at every phase of CLK (review R12); prints checks and failures
  bench/logic/reset_test.sv   RST_N low from time zero with no edge, CLK and CMP_OUT unknown (review
                              R20); prints reset_unknowns and reset_wrong
by `iverilog -g2012` and runs each with `vvp -n`, in $SIGNOFF_DIR (when that is unset, in a new
folder under the system's temporary folder, named on stderr and kept). It prints two figures:
  failures = N         the bench's failed checks plus the reset test's known outputs at a wrong value
  reset_unknowns = N   the reset test's output bits that are x or z (the most at any sampled time)
and the failure lines and the count of checks made as plain text. It exits non-zero, with a message,
when a tool is missing, a compile fails or warns of an unsupported construct, a simulation crashes or
does not reach $finish, or a summary line is missing, repeated or unparsed. The benches end by the
count of CLK edges they run, so no time limit is set.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

RTL = "rtl/sar_ctrl.sv"
BENCHES = {
    "tb_sar_ctrl": ("bench/logic/tb_sar_ctrl.sv", ["checks", "failures"]),
    "reset_test": ("bench/logic/reset_test.sv", ["reset_unknowns", "reset_wrong"]),
}


def fail(msg):
    sys.stderr.write(f"error: logic: {msg}\n")
    sys.exit(1)


def run_logged(cmd, log, cwd):
    with open(log, "w") as out:
        rc = subprocess.call(cmd, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    return rc, open(log).read()


def simulate(name, root, run):
    """Compiles and runs one bench; returns its summary figures and its FAIL lines."""
    src, names = BENCHES[name]
    image = os.path.join(run, name + ".vvp")
    rc, text = run_logged(["iverilog", "-g2012", "-o", image, os.path.join(root, src),
                           os.path.join(root, RTL)], os.path.join(run, name + ".compile.log"), run)
    if rc != 0 or re.search(r"\b(error|sorry)\b", text, re.I) or not os.path.isfile(image):
        sys.stderr.write(text)
        fail(f"iverilog could not compile {src} with {RTL} (exit {rc}); see {run}/{name}.compile.log")
    log = os.path.join(run, name + ".log")
    rc, text = run_logged(["vvp", "-n", image], log, run)
    if rc != 0 or re.search(r"\b(fatal|error)\b", text, re.I) or "$finish called" not in text:
        sys.stderr.write(text[-4000:])
        fail(f"the simulation of {src} failed or did not reach $finish (exit {rc}); see {log}")
    figures = {}
    for n in names:
        found = re.findall(rf"^{n} = (.*)$", text, re.M)
        if len(found) != 1 or not re.fullmatch(r"\d+", found[0].strip()):
            fail(f"{src} printed {len(found)} '{n} = ' lines ({found}), one integer expected; see {log}")
        figures[n] = int(found[0])
    return figures, [l for l in text.splitlines() if l.startswith("FAIL") or l.startswith("reset_test:")]


def main():
    parser = argparse.ArgumentParser(description="the SAR's logic bench and reset test in Icarus")
    parser.parse_args()          # no options: an unknown one is an error (exit 2)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed (Icarus Verilog 12 or newer is needed)")
    root = os.getcwd()
    for f in [RTL] + [b[0] for b in BENCHES.values()]:
        if not os.path.isfile(os.path.join(root, f)):
            fail(f"{f} is missing (run from the project's root)")
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        run = tempfile.mkdtemp(prefix="sievetrimref_logic_")
        sys.stderr.write(f"logic: SIGNOFF_DIR is unset; working in {run}\n")
    os.makedirs(run, exist_ok=True)

    tb, tb_lines = simulate("tb_sar_ctrl", root, run)
    rt, rt_lines = simulate("reset_test", root, run)
    if tb["checks"] == 0:
        fail("the bench made no checks")
    for line in tb_lines + rt_lines:
        print(line)
    print(f"logic: {tb['checks']} checks made by tb_sar_ctrl, {tb['failures']} failed; reset test: "
          f"{rt['reset_unknowns']} unknown and {rt['reset_wrong']} wrong output bits")
    print(f"failures = {tb['failures'] + rt['reset_wrong']}")
    print(f"reset_unknowns = {rt['reset_unknowns']}")


if __name__ == "__main__":
    main()
