#!/usr/bin/env python3
"""Each bench's time in a signoff run (review R10), from the run folders signoff leaves.

A run's time is its log's last write less its deck's write (signoff writes run.sp, or header.spice for
a command bench, then starts ngspice or the command, which writes the log as it goes). Runs go in
parallel, so a bench's total is the sum of its runs' times, not wall-clock time.
Usage: bench_times.py build/signoff/sievetrimref
"""
import os
import sys


def main(top):
    spec = os.path.join(top, "spec")
    if not os.path.isdir(spec):
        sys.exit(f"error: {spec} is missing: run signoff first")
    rows = []
    for bench in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        times = []
        for run in sorted(os.listdir(bdir)):
            rdir = os.path.join(bdir, run)
            deck = next((os.path.join(rdir, f) for f in ("run.sp", "header.spice")
                         if os.path.exists(os.path.join(rdir, f))), None)
            log = next((os.path.join(rdir, f) for f in ("run.log", "command.log")
                        if os.path.exists(os.path.join(rdir, f))), None)
            if deck is None or log is None:
                sys.exit(f"error: {rdir} has no deck or no log")
            times.append(os.path.getmtime(log) - os.path.getmtime(deck))
        if times:
            rows.append((bench, len(times), sum(times), max(times)))
    if not rows:
        sys.exit(f"error: no runs under {spec}")
    print(f"{'bench':<12} {'runs':>5} {'total s':>9} {'longest s':>10}")
    for bench, n, total, longest in rows:
        print(f"{bench:<12} {n:>5} {total:>9.1f} {longest:>10.1f}")
    print(f"{'all':<12} {sum(r[1] for r in rows):>5} {sum(r[2] for r in rows):>9.1f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sievetrimref")
