#!/usr/bin/env python3
"""Print every row of a signoff run at every corner as the datasheet's tables (Markdown).

    python3 tools/datasheet_table.py build/signoff/sievetrimref/spec/values.csv

Reads the run's values.csv (row, where, value, unit, netlist) and the rows' words and limits from
signoff/sievetrimref.limits.toml (the specification's rows) and signoff/sievetrimref.toml (the
project's own). One line a row and condition, one column a corner; a row run under mismatch samples
gives its statistic, or the least and greatest sample where each sample is judged. Prints two tables:
the specification's rows, then the design review's. Exits non-zero when the file is missing, a line
can't be read, or a row of the configuration has no value in the run (such a row is printed as
'not measured' with --allow-missing, for a run of an unfinished configuration).
"""
import csv
import re
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ff_hot"]


def rows_of(path):
    with open(path, "rb") as fh:
        return tomllib.load(fh).get("spec", [])


def fmt(x):
    a = abs(x)
    if a != 0 and (a < 1e-3 or a >= 1e5):
        return f"{x:.3g}"
    if 99.9 < a < 100:        # a yield in %: its digits are in the nines
        return f"{x:.7g}"
    return f"{x:.4g}"


def limit(r):
    lo, hi = r.get("min"), r.get("max")
    if lo is not None and hi is not None:
        return f"{fmt(lo)} to {fmt(hi)}" if lo != hi else f"= {fmt(lo)}"
    if lo is not None:
        return f"at least {fmt(lo)}"
    if hi is not None:
        return f"at most {fmt(hi)}"
    return "reported"


def read_values(path):
    vals = {}
    with open(path, newline="") as fh:
        rd = csv.DictReader(fh)
        if rd.fieldnames is None or not {"row", "where", "value", "unit"} <= set(rd.fieldnames):
            sys.exit(f"error: {path} has no row,where,value,unit header")
        for n, rec in enumerate(rd, 2):
            try:
                v = float(rec["value"])
            except ValueError:
                sys.exit(f"error: {path} line {n}: value '{rec['value']}' is not a number")
            where = rec["where"].strip()
            m = re.match(r"^(tt|ss_cold|ff_hot)\b[ ,]*(.*)$", where)
            if not m:
                sys.exit(f"error: {path} line {n}: no corner in '{where}'")
            corner, cond = m.group(1), m.group(2)
            stat = None
            s = re.match(r"^sample (\d+)$", cond)
            if s:
                cond, stat = "", "sample"
            vals.setdefault(rec["row"], {}).setdefault(cond, {}).setdefault(corner, []).append((v, stat))
    return vals


def cell(entries, cond):
    if not entries:
        return "-"
    vs = [v for v, _ in entries]
    if entries[0][1] == "sample":
        return f"{fmt(min(vs))} to {fmt(max(vs))} ({len(vs)} samples)"
    if "3sigma" in cond:      # a mean-and-3-sigma row gives two values: mean - 3 sigma and mean + 3 sigma
        return f"{fmt(min(vs))} to {fmt(max(vs))}"
    # signoff may list a figure twice (as judged, and as printed); the two agree to its rounding
    if max(vs) - min(vs) > 1e-4 * max(abs(v) for v in vs):
        sys.exit(f"error: two different values {vs} for one row, condition and corner")
    return fmt(vs[0])


def table(title, rows, vals, allow_missing):
    print(f"| {title} | Condition | tt | ss_cold | ff_hot | Limit | Unit |")
    print("|---|---|---|---|---|---|---|")
    for r in rows:
        name = r["name"]
        about = r.get("about", name).replace("|", "/")
        unit = r.get("unit", "")
        lim = limit(r) + (" (stretch)" if r.get("stretch") else "")
        if name not in vals:
            if not allow_missing:
                sys.exit(f"error: row {name} has no value in the run")
            print(f"| {about} | | not measured | | | {lim} | {unit} |")
            continue
        for cond, per in vals[name].items():
            cond_words = cond.replace(",", "").strip() or "-"
            cols = [cell(per.get(c, []), cond) for c in CORNERS]
            print(f"| {about} | {cond_words} | " + " | ".join(cols) + f" | {lim} | {unit} |")


def main(argv):
    allow = "--allow-missing" in argv
    args = [a for a in argv if a != "--allow-missing"]
    if len(args) != 1 or args[0].startswith("-"):
        sys.exit(__doc__)
    vals = read_values(args[0])
    locked = rows_of("signoff/sievetrimref.limits.toml")
    own = rows_of("signoff/sievetrimref.toml")
    table("Specification's row", locked, vals, allow)
    print()
    table("Design review's row", own, vals, allow)


if __name__ == "__main__":
    main(sys.argv[1:])
