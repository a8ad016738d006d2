#!/usr/bin/env python3
"""sar_ctrl through the stock OpenROAD flow on sky130_fd_sc_hd, and its figures.

The command bench `flow` (signoff/sievetrimref.toml). Runs OpenROAD-flow-scripts (make in
$FLOW_HOME, flow/config.mk) from synthesis of rtl/sar_ctrl.sv through floorplan, placement, clock
tree, global and detailed routing to the finished layout, in a fresh folder: <work>/orfs, where
<work> is --work or else $SIGNOFF_DIR. Then it reads:

  route_violations   the detailed router's last count (DRT-0199 in 5_2_route.log), checked against
                     the entries of its report 5_route_drc.rpt
  setup_slack_ns     worst setup (and recovery) slack over the slow and fast Liberty views, with the
  hold_slack_ns      worst hold (and removal) slack; both with the 5% derate of flow/sar_ctrl.sdc,
                     from flow/slack.tcl on 6_final.odb and the flow's extraction 6_final.spef, one
                     view an OpenROAD session

and prints them as `name = number`, with each view's slack, the violations of Liberty's slew and
capacitance limits, check_setup's warnings, the die's size and the cell count. A missing tool, file
or line, or a failed step, ends the run with a message and exit status 1; no figure is ever taken by
default. So does a warning of check_setup (a path left unconstrained), after the figures.

Slacks come from a session of our own rather than from the flow's logs: the flow's final report
times both views in one session and gives one worst number for both, in a format meant for reading;
flow/slack.tcl loads one view a session (with several, a generated clock's latency would mix them;
sar_ctrl has none today) and prints plain lines. Both views see the flow's one extraction (the
platform's rules hold a single RC corner).
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "sar_ctrl.sdc")
SLACK_TCL = os.path.join(ROOT, "flow", "slack.tcl")
PLATFORM = "sky130hd"
DESIGN = "sar_ctrl"
VARIANT = "base"
THREADS = 2  # NUM_CORES of the flow: CI runs it beside many ngspice runs


class FlowError(Exception):
    pass


def need_env(name):
    value = os.environ.get(name, "")
    if not value:
        raise FlowError(f"{name} is not set (the flow needs it)")
    return value


def need_file(path, what):
    if not os.path.isfile(path):
        raise FlowError(f"{what} is missing: {path}")
    return path


def make_args(flow_home, work):
    return ["make", "-C", os.path.join(flow_home), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={THREADS}"]


def flow_variable(flow_home, work, name):
    """A variable as the flow sees it after reading flow/config.mk."""
    out = subprocess.run(make_args(flow_home, work) + ["--no-print-directory", f"print-{name}"],
                         capture_output=True, text=True)
    if out.returncode != 0:
        raise FlowError(f"make print-{name} failed:\n{out.stderr.strip()}")
    for line in out.stdout.splitlines():
        if line.startswith(f"{name}: "):
            value = line[len(name) + 2:].strip()
            if not value:
                raise FlowError(f"{name} is empty in {CONFIG}")
            return value
    raise FlowError(f"make print-{name} gave no line '{name}: ...'")


def run_flow(flow_home, work, log_path):
    """The stock flow to its end (target finish), fresh: the design's old folders are removed."""
    for kind in ("objects", "logs", "reports", "results"):
        old = os.path.join(work, kind, PLATFORM, DESIGN, VARIANT)
        if os.path.isdir(old):
            shutil.rmtree(old)
    env = dict(os.environ)
    for name in ("SDC_FILE", "DESIGN_CONFIG", "WORK_HOME", "FLOW_VARIANT"):
        env.pop(name, None)
    env["TMPDIR"] = "/tmp"  # Yosys's abc hangs with a long TMPDIR where TERM is unset, as in CI
    with open(log_path, "w") as log:
        done = subprocess.run(make_args(flow_home, work) + ["finish"], stdout=log,
                              stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        with open(log_path) as log:
            tail = "".join(log.readlines()[-30:])
        raise FlowError(f"the flow failed (make exit {done.returncode}); {log_path} ends:\n{tail}")


def route_violations(logs, reports):
    log_path = need_file(os.path.join(logs, "5_2_route.log"), "the detailed router's log")
    text = open(log_path).read()
    if "DRT-0198] Complete detail routing" not in text:
        raise FlowError(f"{log_path}: detailed routing did not complete (no DRT-0198)")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError(f"{log_path}: no line 'DRT-0199 Number of violations = N'")
    count = int(counts[-1])
    rpt_path = need_file(os.path.join(reports, "5_route_drc.rpt"), "the detailed router's report")
    listed = sum(1 for line in open(rpt_path) if line.startswith("violation type:"))
    if listed != count:
        raise FlowError(f"{rpt_path} lists {listed} violations, {log_path} counts {count}")
    return count


SLACK_LINE = re.compile(r"^(slack|count|size) (\w+) = (-?\d+(?:\.\d+)?)$")
SLACK_NAMES = {("slack", "setup"), ("slack", "hold"), ("count", "setup_violations"),
               ("count", "hold_violations"), ("count", "slew_violations"),
               ("count", "cap_violations"), ("count", "timing_warnings"),
               ("size", "die_width_um"), ("size", "die_height_um"), ("size", "cells")}


def corner_slack(results, lib, corner, work):
    """flow/slack.tcl at one Liberty view: {(kind, name): value}."""
    env = dict(os.environ,
               SAR_ODB=need_file(os.path.join(results, "6_final.odb"), "the finished layout"),
               SAR_SPEF=need_file(os.path.join(results, "6_final.spef"), "the flow's extraction"),
               SAR_LIB=need_file(lib, f"the {corner} Liberty view"),
               SAR_SDC=need_file(SDC, "the SDC"),
               SAR_REPORT=os.path.join(work, f"slack_{corner}.rpt"),
               SAR_CHECKS=os.path.join(work, f"checks_{corner}.rpt"))
    log_path = os.path.join(work, f"slack_{corner}.log")
    with open(log_path, "w") as log:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                               SLACK_TCL], stdout=log, stderr=subprocess.STDOUT, env=env, cwd=work)
    text = open(log_path).read()
    if done.returncode != 0:
        raise FlowError(f"flow/slack.tcl failed at {corner} (exit {done.returncode}); "
                        f"{log_path} ends:\n{text[-2000:]}")
    found = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if match and (match.group(1), match.group(2)) in SLACK_NAMES:
            found[(match.group(1), match.group(2))] = float(match.group(3))
    missing = sorted(f"{kind} {name}" for kind, name in SLACK_NAMES - set(found))
    if missing:
        raise FlowError(f"{log_path}: no line for {', '.join(missing)}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", help="folder for the flow's files (default: $SIGNOFF_DIR)")
    args = parser.parse_args()

    start = time.monotonic()
    try:
        work = args.work or os.environ.get("SIGNOFF_DIR", "")
        if not work:
            raise FlowError("no folder to work in: give --work DIR or set SIGNOFF_DIR")
        work = os.path.join(os.path.abspath(work), "orfs")
        os.makedirs(work, exist_ok=True)
        flow_home = need_env("FLOW_HOME")
        need_env("PDK_ROOT")
        need_file(os.path.join(flow_home, "Makefile"), "the flow's Makefile ($FLOW_HOME)")
        for tool in ("make", "yosys", "openroad", "klayout"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not on PATH (the flow needs it)")

        corners = flow_variable(flow_home, work, "CORNERS").split()
        if corners != ["slow", "fast"]:
            raise FlowError(f"CORNERS is '{' '.join(corners)}' in {CONFIG}, not 'slow fast'")
        libs = {}
        for corner in corners:
            files = flow_variable(flow_home, work, f"{corner.upper()}_LIB_FILES").split()
            if len(files) != 1:
                raise FlowError(f"{corner.upper()}_LIB_FILES names {len(files)} files, not one")
            libs[corner] = files[0]

        run_flow(flow_home, work, os.path.join(work, "flow.log"))
        sub = os.path.join(PLATFORM, DESIGN, VARIANT)
        logs = os.path.join(work, "logs", sub)
        reports = os.path.join(work, "reports", sub)
        results = os.path.join(work, "results", sub)
        need_file(os.path.join(logs, "6_report.log"), "the flow's final report")

        violations = route_violations(logs, reports)
        per_corner = {c: corner_slack(results, libs[c], c, work) for c in corners}
    except FlowError as err:
        print(f"flow: {err}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner in corners:
        found = per_corner[corner]
        print(f"setup_slack_{corner}_ns = {found[('slack', 'setup')]:.4f}")
        print(f"hold_slack_{corner}_ns = {found[('slack', 'hold')]:.4f}")
    print(f"setup_slack_ns = {min(per_corner[c][('slack', 'setup')] for c in corners):.4f}")
    print(f"hold_slack_ns = {min(per_corner[c][('slack', 'hold')] for c in corners):.4f}")
    for name in ("slew_violations", "cap_violations", "timing_warnings"):
        print(f"{name} = {sum(int(per_corner[c][('count', name)]) for c in corners)}")
    size = per_corner[corners[0]]
    print(f"die_width_um = {size[('size', 'die_width_um')]:.2f}")
    print(f"die_height_um = {size[('size', 'die_height_um')]:.2f}")
    print(f"cells = {int(size[('size', 'cells')])}")
    print(f"flow: done in {time.monotonic() - start:.0f} s, files in {work}", file=sys.stderr)

    warnings = sum(int(per_corner[c][("count", "timing_warnings")]) for c in corners)
    if warnings:
        print(f"flow: the timing setup is incomplete ({warnings} warnings of check_setup in "
              f"{os.path.join(work, 'checks_*.rpt')}): its slacks do not cover every path",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
