#!/usr/bin/env python3
"""After bench/noise.sp: the 1/f share of the output noise, from the per-device integrals it wrote.

Reads noise2.raw (ngspice's ascii raw file of the noise2 plot) in $SIGNOFF_DIR and prints
  flicker_pct      100 x (sum of the '1overf' integrals squared) / onoise_total squared
  pnp_flicker_pct  the PNPs' '1overf' terms as a share of the same total, in percent (review R8)
Rf's hand-added thermal noise is not in onoise_total, so these shares are of ngspice's own total.
Exits non-zero when the file or a vector is missing.
"""
import os
import sys


def read_raw(path):
    names, values, mode = [], [], None
    for line in open(path):
        s = line.strip()
        if s.startswith("Variables:"):
            mode = "vars"
            continue
        if s.startswith("Values:"):
            mode = "vals"
            continue
        if mode == "vars" and s:
            parts = s.split()
            if parts[0].isdigit():
                name = parts[1]
                if name.startswith("v(") and name.endswith(")"):
                    name = name[2:-1]
                names.append(name)
        elif mode == "vals" and s:
            parts = s.split()
            values.append(float(parts[-1]))
    if not names or len(values) != len(names):
        sys.exit(f"error: {path}: {len(names)} vectors, {len(values)} values")
    return dict(zip(names, values))


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise2.raw")
    if not os.path.exists(path):
        sys.exit(f"error: {path} is missing")
    v = read_raw(path)
    total = v.get("onoise_total")
    if not total:
        sys.exit("error: no onoise_total in noise2.raw")
    flick = [x for k, x in v.items() if k.startswith("onoise_total") and k.endswith("1overf")]
    pnp = [x for k, x in v.items()
           if k.startswith("onoise_total") and k.endswith("1overf") and "pnp_05v5" in k]
    if not flick:
        sys.exit("error: no 1/f terms in noise2.raw")
    print(f"flicker_pct = {100 * sum(x * x for x in flick) / total ** 2:.4g}")
    print(f"pnp_flicker_pct = {100 * sum(x * x for x in pnp) / total ** 2:.4g}")


if __name__ == "__main__":
    main()
