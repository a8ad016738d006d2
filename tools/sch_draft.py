#!/usr/bin/env python3
"""Drafting aid for the leaf schematics: turns a device list into an xschem page.

Not part of the build. Each cells/NAME.sch was first drafted with it and is edited as a schematic
since (devices are joined by net labels at their pins, not by wires). Input, one device a line:

    PORTS VDDA VSSA PG                      # the cell's ports, in the symbol's order
    M1 pfet_01v8 D=VA G=PG S=VDDA B=VDDA W=20 L=20 ; reason for the size
    Q1 pnp_05v5 C=VSSA B=VSSA E=VA model=pnp_05v5_W3p40L3p40 m=1 ; one unit
    R1 res_high_po P=VB M=n1 B=VSSA W=1 L=20 ; unit resistor
    C1 cap_mim_m3_1 c0=PG c1=VDDA W=30 L=30 MF=1 ; reason

Usage: sch_draft.py LIST > cells/NAME.sch
"""
import os
import re
import sys

SYMDIR = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/xschem/sky130_fd_pr")
ALIAS = {"collector": "C", "base": "B", "emitter": "E"}


def pins_of(sym):
    pins = {}
    for line in open(os.path.join(SYMDIR, sym + ".sym")):
        m = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", line)
        if m:
            x = (float(m.group(1)) + float(m.group(3))) / 2
            y = (float(m.group(2)) + float(m.group(4))) / 2
            pins[ALIAS.get(m.group(5), m.group(5))] = (x, y)
    return pins


def main(path):
    out = ["v {xschem version=3.4.4 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    ports, devices = [], []
    for raw in open(path):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        if line.startswith("PORTS"):
            ports = line.split()[1:]
            continue
        body, _, why = line.partition(";")
        words = body.split()
        devices.append((words[0], words[1], words[2:], why.strip()))
    for i, p in enumerate(ports):
        out.append(f"C {{devices/iopin.sym}} -200 {i * 20} 0 0 {{name=p{i} lab={p}}}")
    col, row = 0, 0
    for n, (name, sym, words, why) in enumerate(devices):
        x, y = col * 360, row * 120
        pins = pins_of(sym)
        conn = {k: v for k, v in (w.split("=", 1) for w in words) if k in pins}
        attrs = " ".join(w for w in words if w.split("=", 1)[0] not in pins)
        if "model=" not in attrs:
            attrs = f"model={sym} {attrs}"
        out.append(f"C {{sky130_fd_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} spiceprefix=X {attrs}}}")
        for pin, (px, py) in pins.items():
            if pin not in conn:
                sys.exit(f"{name}: pin {pin} of {sym} is not connected")
            out.append(f"C {{devices/lab_pin.sym}} {x + px:g} {y + py:g} 0 {0 if px >= 0 else 1} "
                       f"{{name=l{n}_{pin} lab={conn[pin]}}}")
        if why:
            out.append(f"T {{{name}: {why}}} {x + 40} {y - 20} 0 0 0.2 0.2 {{}}")
        row += 1
        if row == 8:
            row, col = 0, col + 1
    print("\n".join(out))


if __name__ == "__main__":
    main(sys.argv[1])
