#!/usr/bin/env python3
"""The project's antenna check of the drawn cells (review R26): Magic's antennacheck on each GDS.

    python3 tools/antenna.py build/layout/bgr_core.gds build/layout/ota.gds ...   (make antenna)

signoff's layout checks leave antennas out; this is the project's own check of what they do not check.
For each GDS, Magic (batch, the kit's magicrc) reads it, extracts the top cell with antenna data and
runs antennacheck against the kit's rules (sky130A.tech: metal1 to metal5 sidewall ratio 400, vias by
area). antennacheck prints its violations only in its debug mode (without it, the OTA as landed read
clean where debug shows five violations: doc/failures.md), so the script turns debug on. Work and
logs go to build/antenna/NAME/; nothing is written under PDK_ROOT (the script writes no cell).

Each violation is printed with its plane, ratio, limit and the gate's rectangle (Magic's internal
units). Exit status: 0 when every cell is clean; 1 on any violation, and on a check that could not
run: a missing GDS, Magic's non-zero exit, an error in its log, no "Running antenna checks." or
"antennacheck finished." line, or a line between them that this script cannot read.
"""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = os.path.join(PDK_ROOT, "sky130A/libs.tech/magic/sky130A.magicrc")
WORK = "build/antenna"

TCL = """gds read {gds}
load {name}
select top cell
extract do local
extract do antenna
extract all
antennacheck debug
antennacheck
quit -noprompt
"""

VIOLATION = [
    re.compile(r"^Cell: (\S+)$"),
    re.compile(r"^Antenna violation detected at plane (\S+)$"),
    re.compile(r"^Effective antenna ratio (\S+) > limit (\S+)$"),
    re.compile(r"^Gate rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$"),
    re.compile(r"^Antenna rect \((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)$"),
]


class CheckError(Exception):
    pass


def parse(log):
    """The violations in a Magic log, each (plane, ratio, limit, gate rect); CheckError when the log
    lacks the check's start or end, or holds a line between them that is not part of a violation."""
    lines = [ln.strip() for ln in log.splitlines()]
    for ln in lines:
        if re.match(r"^(Error|.*\berror\b.*:)", ln) or "invalid command" in ln:
            raise CheckError(f"Magic reported an error: {ln}")
    try:
        start = lines.index("Running antenna checks.")
    except ValueError:
        raise CheckError("no 'Running antenna checks.' line: the check did not run") from None
    try:
        end = lines.index("antennacheck finished.", start)
    except ValueError:
        raise CheckError("no 'antennacheck finished.' line: the check did not finish") from None
    body = [ln for ln in lines[start + 1:end] if ln]
    if len(body) % len(VIOLATION):
        raise CheckError(f"{len(body)} lines between the check's start and end: not whole violations")
    found = []
    for k in range(0, len(body), len(VIOLATION)):
        groups = []
        for pattern, ln in zip(VIOLATION, body[k:k + len(VIOLATION)]):
            m = pattern.match(ln)
            if not m:
                raise CheckError(f"unread line in the antenna check's output: {ln!r}")
            groups.append(m.groups())
        plane = groups[1][0]
        ratio, limit = float(groups[2][0]), float(groups[2][1])
        gate = tuple(int(v) for v in groups[3])
        found.append((plane, ratio, limit, gate))
    return found


def check(gds, work_root=WORK):
    """Run Magic on one GDS in work_root/NAME/; (name, violations) or CheckError."""
    name = os.path.splitext(os.path.basename(gds))[0]
    if not os.path.isfile(gds):
        raise CheckError(f"{gds} is missing (run make layouts)")
    work = os.path.join(work_root, name)
    os.makedirs(work, exist_ok=True)
    for f in os.listdir(work):
        os.remove(os.path.join(work, f))
    script = os.path.join(work, "antenna.tcl")
    with open(script, "w") as fh:
        fh.write(TCL.format(gds=os.path.abspath(gds), name=name))
    with open(os.path.join(work, "magic.log"), "w") as out:
        rc = subprocess.call(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "antenna.tcl"],
                             cwd=work, stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT,
                             timeout=600)
    log = open(os.path.join(work, "magic.log")).read()
    if rc != 0:
        raise CheckError(f"Magic exited {rc} (see {work}/magic.log)")
    return name, parse(log)


def main(paths):
    if not paths:
        sys.exit(__doc__)
    bad = 0

    def one(gds):
        try:
            return gds, check(gds), None
        except (CheckError, subprocess.TimeoutExpired, OSError) as e:
            return gds, None, e

    with ThreadPoolExecutor(max_workers=min(3, len(paths))) as pool:
        results = list(pool.map(one, paths))
    for gds, res, err in results:
        if err is not None:
            print(f"antenna {gds}: FAILED TO RUN: {err}")
            bad = 1
            continue
        name, found = res
        if not found:
            print(f"antenna {name}: clean (Magic antennacheck, 0 violations)")
            continue
        bad = 1
        print(f"antenna {name}: {len(found)} violation(s)")
        for plane, ratio, limit, gate in found:
            print(f"  {plane}: ratio {ratio:g} > {limit:g}, gate at ({gate[0]} {gate[1]}) to "
                  f"({gate[2]} {gate[3]})")
    sys.exit(bad)


if __name__ == "__main__":
    main(sys.argv[1:])
