#!/usr/bin/env python3
"""Print the specification's rows of a signoff run as the README's results table (Markdown).

    python3 tools/readme_table.py build/signoff/sievetrimref/spec/table.md

Keeps the rows of the locked configuration (their names are read from
signoff/sievetrimref.limits.toml) in the order of that file, and copies their lines from the run's
table as signoff wrote them. Exits non-zero when the table or a row is missing.
"""
import re
import sys
import tomllib


def main(table):
    with open("signoff/sievetrimref.limits.toml", "rb") as fh:
        abouts = [r["about"] for r in tomllib.load(fh)["spec"]]
    lines = open(table).read().splitlines()
    head = [l for l in lines[:4] if l.startswith("|")][:2]
    if len(head) != 2:
        sys.exit(f"error: {table} has no table header")
    print("\n".join(head))
    for about in abouts:
        hit = [l for l in lines if l.startswith("| " + about + " |")]
        if not hit:
            sys.exit(f"error: no row '{about}' in {table}")
        print(hit[0])


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
