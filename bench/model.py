#!/usr/bin/env python3
"""sievetrimref model: the error-and-noise model (model/sievetrimref_model.py) against the transistors.

Bench "model" (`python3 bench/model.py`, once a corner), in this order:
  core     bgr_core with its mirror off (PG at VDDA) and bench currents I into VA, VB and VREF_CORE,
           swept 1 to 4 uA and -40 to 85 C in 5 C steps: VEB1 = v(VA), VEB2 = v(E2), VEB3 = v(E3),
           R1 = (v(VB) - v(E2))/I, R2 = (v(VREF_CORE) - v(E3))/I (as bench/r2r1.sp reads them);
           a first solve of the model (a = b = 1, VOFF = 0) gives the operating levels the next
           decks hold: I1(T), VA(T), VB(T), Vref(T)
  calibrate  the whole circuit at 27 C with the SAR in the loop, as bench/tempco.py step 1: the code
  mirror   bgr_core with PG from a stand-in of M1 as drawn fed I1(T) and the drains held at VA,
           VB and VREF_CORE's levels: a = I2/I1, b = I3/I1, each branch the held node's current with
           the mirror on less its current with the mirror off (as bench/bgr_core_alone.sp), -40 to
           85 C; the mirror unit's gm/Id at 27 C from a 5% step of the stand-in's current
  ota      the OTA and trim_dac at the code, PG from the same stand-in, INN at VA's level, OUT held at
           PG by a 0 V source: VOFF = the v(INP) - v(INN) where OUT's current is zero (the balance
           the loop finds), by secant steps of op runs at six temperatures; the DAC's step at the OTA
           input at -40, 27 and 85 C from the code next to it (review R6: the model's step(T))
  sweep    the whole trimmed circuit in run mode at the code (bench/run_mode.inc), -40 to 85 C in
           5 C steps, as bench/tempco.py step 2
  noise_core, noise_ota   at the corner's temperature (.noise, sparse solver): the PNPs' VEB noise
           and R1, R2's noise voltage at bench currents (mirror off), each branch's current noise with
           its drain held near 0 V (mirror on, PG noiseless), out_filter's pole (ac) and Rf (1 mV
           across it, DC); the OTA's input-referred noise (OUT held at PG)
and prints err_mv, the largest |Vref_model(T) - Vref_transistors(T)| over the sweep's 26 points, each
block parameter, the model's own figures, the yield and the noise.

`python3 bench/model.py --predict` (bench "model_samples", one mismatch sample a run): block decks only,
at 27 C: core (1 to 4 uA), mirror, and the OTA and DAC at the codes the SAR tries: six op runs at zero
input with the DAC's centring unit on (its CMP pins high, as in the search), each keeping its bit while
the offset at the trial code is positive (OUT's current negative), the trials checked against the SAR's
rule (model.sar_search); then, the unit off (run mode), the offset at mid code (vos_pre), at the code
found (vos_post) and at the next code (the step), and at the code found with the unit on (half_mv: the
shift the unit gives the comparison, half a step). Prints code_pred, vos_pre_mv,
vos_post_mv, half_mv and vref_cal, the model's calibrated Vref at 27 C; and, for the spread record's term-by-term
comparison (tools/record_spread.py), the sample's block results: VEB1..3 at one fixed current (2.5 uA),
R1, R2, the mirror unit's gm/Id, a27, b27, and the model's weights dVref/dx at its blocks (sens_*). A sweep of all 64 codes would cost 64
cold op runs of the extracted OTA (about 30 s at tt), against the 30 s this mode aims at.

The mirror as drawn (its branches' strings of units: model.mirror_geometry) is read from bgr_core's
netlist, build/bgr_core.spice (xschem's, which LVS holds the layout to): the yield's mirror terms and
the PG stand-in (a copy of M1, diode-connected) follow it, and a drain other than D1, D2, VREF_CORE
fails the run.

One chip a run: every deck instantiates the six leaves in spice/sievetrimref_analog.spice's order
(xcore, xsu, xota, xdac, xsw, xflt), unused ones with every pin on ground, and puts its own kit devices
(the PG stand-in) after them, so each leaf device draws the same mismatch in every deck. The mirror
deck's mirror-off currents at the held levels are checked against the core deck's tables (chip_check_ppm:
the largest misfit of Q1's, R1 + Q2's and R2 + Q3's currents, at most 200 ppm, or the run fails).

Includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST in its decks, works in $SIGNOFF_DIR, prints `name =
number` lines only, and exits non-zero with a message when a simulation fails or a result is missing.
"""
import math
import os
import subprocess
import sys

ROOT = os.getcwd()
# this file is bench/model.py: the project's root, not bench/, must come first for the package model/
sys.path[0] = ROOT
import numpy as np                                          # noqa: E402
from scipy.interpolate import CubicSpline                   # noqa: E402
from scipy.optimize import brentq                           # noqa: E402

from model import sievetrimref_model as m                   # noqa: E402
from bench.trimmed import RunError, calibration_deck, check_log  # noqa: E402

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"
TEMPS = list(range(-40, 86, 5))                             # 26 points, as tempco
OTA_TEMPS = [-40.0, -4.0, 27.0, 45.0, 65.0, 85.0]           # closer where VOFF bends, hot
LSB_TEMPS = [-40.0, 27.0, 85.0]
CURRENTS = (1.0e-6, 4.0e-6, 0.75e-6)                        # start, stop, step: 5 levels
CHIP_TOL = 2e-4
CORE_NETLIST = os.path.join(ROOT, "build", "bgr_core.spice")
MIRROR_DRAINS = ("D1", "D2", "VREF_CORE")                   # M1, M2, M3
VEB_FIX = 2.5e-6                                            # the core grid's middle current (--predict)


def fail(msg):
    sys.stderr.write(f"error: {msg}\n")
    sys.exit(1)


class Env:
    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.run = os.environ["SIGNOFF_DIR"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as e:
            fail(f"{e.args[0]} is not set: run the bench through signoff")
        for p in (self.header, self.netlist):
            if not os.path.isfile(p):
                fail(f"{p} is missing")
        if not os.path.isdir(self.run):
            fail(f"{self.run} is not a folder")

    def header_at(self, temp_c):
        """The corner's header with its .temp replaced."""
        lines = [l for l in open(self.header).read().splitlines() if not l.lower().startswith(".temp")]
        return "\n".join(lines + [f".temp {temp_c:g}"])


def ngspice(env, name, text, sweep_points=None):
    """Run one deck in the run folder; any error line or a non-zero exit fails the bench. In the whole
    circuit's sweep only, Rf's range error while gmin stepping searches a point is let pass when the
    sweep then completes (bench/trimmed.py says why)."""
    deck = os.path.join(env.run, name + ".sp")
    with open(deck, "w") as f:
        f.write(text)
    log = os.path.join(env.run, name + ".log")
    with open(log, "w") as out:
        try:
            rc = subprocess.call(["ngspice", "-b", deck], cwd=env.run, stdout=out, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            fail("ngspice is not installed (the README lists the tools)")
    text = open(log).read()
    try:
        check_log(text, rc, sweep_points)
    except RunError as e:
        fail(f"ngspice failed on {deck} ({e}); see {log}")
    return text


def table(env, fname, columns, rows):
    path = os.path.join(env.run, fname)
    if not os.path.isfile(path):
        raise m.ModelError(f"{path} was not written")
    return m.read_table(open(path).read(), columns, rows)


def pwl(xs, ys):
    return "pwl(temper, " + ", ".join(f"{x:g}, {y:.10g}" for x, y in zip(xs, ys)) + ")"


def leaves(core="0 0 0 0 0 0", ota="0 0 0 0 0 0 0 0 0 0 0", dac="0 0 0 0 0 0 0 0 0 0 0 0",
           flt="0 0 0 0 0"):
    """The six leaves in sievetrimref_analog's order; start-up and the switches stay unpowered."""
    return (f"xcore {core} bgr_core\n"
            "xsu 0 0 0 startup\n"
            f"xota {ota} ota\n"
            f"xdac {dac} trim_dac\n"
            "xsw 0 0 0 0 0 0 0 0 0 0 0 cal_switches\n"
            f"xflt {flt} out_filter\n")


def mirror_branches():
    """M1, M2, M3 as bgr_core's netlist draws them (model.mirror_geometry)."""
    if not os.path.isfile(CORE_NETLIST):
        raise m.ModelError(f"{CORE_NETLIST} is missing (make builds it)")
    g = m.mirror_geometry(open(CORE_NETLIST).read())
    if set(g) != set(MIRROR_DRAINS):
        raise m.ModelError(f"the mirror's branches end on {', '.join(sorted(g))}, not on "
                           f"{', '.join(MIRROR_DRAINS)} (M1, M2, M3)")
    return [g[d] for d in MIRROR_DRAINS]


def stand_in(br):
    """The PG stand-in: a copy of M1 as drawn (br), diode-connected on pgs and fed the core's branch
    current; placed after the leaves so that the leaves' mismatch draws stay those of the chip."""
    out = []
    for k in range(1, br.strings + 1):
        nodes = ["vdda"] + [f"pgs_{k}_{j}" for j in range(1, br.series)] + ["pgs"]
        for j in range(br.series):
            out.append(f"XPS{k}_{j + 1} {nodes[j + 1]} pgs {nodes[j]} vdda sky130_fd_pr__pfet_01v8 "
                       f"W={br.w:g} L={br.l:g} ad={0.29 * br.w:.4g} as={0.29 * br.w:.4g} "
                       f"pd={2 * (br.w + 0.29):.4g} ps={2 * (br.w + 0.29):.4g}\n")
    return "".join(out)


STAND_IN = None                                             # stand_in(M1), set by main()
MIRROR = None                                               # mirror_branches(), set by main()

# the DAC's centring unit (trim_dac's CMP): on while v(nsel) = 1 (the search's trials), else off
CENTRING = "VSEL nsel 0 DC 0\nBDCMP dcmp 0 V = {vdd}*v(nsel)\n"

BITS = "".join(
    f"BD{k} d{k} 0 V = {{vdd}}*(floor(floor(v(ncode)+0.5)/{2 ** k}) - 2*floor(floor(v(ncode)+0.5)/{2 ** (k + 1)}))\n"
    for k in range(6))


# ---------------------------------------------------------------------------------- core deck

def core_deck(env, temps):
    i0, i1, di = CURRENTS
    tsweep = f" temp {temps[0]:g} {temps[-1]:g} {temps[1] - temps[0] if len(temps) > 1 else 1:g}"
    hdr = env.header_at(temps[0] if len(temps) == 1 else 27)
    return f"""sievetrimref model: bgr_core with its mirror off, bench currents into VA, VB and VREF_CORE
{hdr}
.include {env.netlist}
VDDA vdda 0 {{vdd}}
{leaves(core="vdda 0 vdda va vb vref_core")}
* one current I for the three branches: v(nref) = I
IREF 0 nref DC {i0:g}
RREF nref 0 1
BIA vdda va I = v(nref)
BIB vdda vb I = v(nref)
BIR vdda vref_core I = v(nref)
BTEMP tnode 0 V = temper
.control
dc iref {i0:g} {i1:g} {di:g}{tsweep}
let tc = v(tnode)
let ie = v(nref)
let veb1 = v(va)
let veb2 = v(xcore.e2)
let veb3 = v(xcore.e3)
let r1 = (v(vb) - v(xcore.e2))/v(nref)
let r2 = (v(vref_core) - v(xcore.e3))/v(nref)
set wr_singlescale
set wr_vecnames
wrdata core.dat tc ie veb1 veb2 veb3 r1 r2
.endc
.end
"""


def read_core(env, temps):
    i0, i1, di = CURRENTS
    ni = int(round((i1 - i0) / di)) + 1
    t = table(env, "core.dat", ["tc", "ie", "veb1", "veb2", "veb3", "r1", "r2"], ni * len(temps))
    # ngspice's nested sweep: the current inside, the temperature outside
    tc = t["tc"].reshape(len(temps), ni)
    ie = t["ie"].reshape(len(temps), ni)
    if np.max(np.abs(tc - np.array(temps, dtype=float)[:, None])) > 1e-6:
        raise m.ModelError("core.dat: the temperatures are not the sweep's")
    currents = tuple(ie[0])
    if np.max(np.abs(ie - ie[0])) > 1e-15:
        raise m.ModelError("core.dat: the currents differ between temperatures")
    shape = lambda k: tuple(map(tuple, t[k].reshape(len(temps), ni)))  # noqa: E731
    q1 = m.VebTable("VEB1", tuple(temps), currents, shape("veb1"))
    q2 = m.VebTable("VEB2", tuple(temps), currents, shape("veb2"))
    q3 = m.VebTable("VEB3", tuple(temps), currents, shape("veb3"))
    # R1, R2 at the middle current (the units are linear to a few ppm over the range)
    mid = ni // 2
    r1 = m.Curve("R1", tuple(temps), tuple(t["r1"].reshape(len(temps), ni)[:, mid]))
    r2 = m.Curve("R2", tuple(temps), tuple(t["r2"].reshape(len(temps), ni)[:, mid]))
    return q1, q2, q3, r1, r2


# ---------------------------------------------------------------------------------- mirror deck

def held_currents(fname):
    """Control lines that write the held nodes' currents (VA, VB, VREF_CORE) against temperature."""
    return ("let tc = v(tnode)\nlet ia = i(vsa)\nlet ib = i(vsb)\nlet ir = i(vsr)\n"
            f"wrdata {fname} tc ia ib ir\n")


def mirror_deck(env, temps, lv):
    one = len(temps) == 1
    src = (lambda ys: f"{ys[0]:.10g}") if one else (lambda ys: pwl(temps, ys))
    hdr = env.header_at(temps[0] if one else 27)
    sweep = f"dc temp {temps[0]:g} {temps[-1]:g} {temps[1] - temps[0] if not one else 1:g}"
    return f"""sievetrimref model: the core's mirror ratios with the drains held at their levels
{hdr}
.include {env.netlist}
VDDA vdda 0 {{vdd}}
{leaves(core="vdda 0 pg va vb vref_core")}
{STAND_IN}VKS nks 0 DC 1
BIS pgs 0 I = v(nks)*{src(lv['i1'])}
* PG follows the stand-in (gain 1), or sits at VDDA with the mirror off (gain 0)
EPG pg vdda pgs vdda 1
BVA vah 0 V = {src(lv['va'])}
BVB vbh 0 V = {src(lv['vb'])}
BVR vrh 0 V = {src(lv['vref'])}
VSA va vah 0
VSB vb vbh 0
VSR vref_core vrh 0
BTEMP tnode 0 V = temper
.control
set wr_singlescale
set wr_vecnames
{sweep}
{held_currents("mirror_on.dat")}alter epg gain=0
{sweep}
{held_currents("mirror_off.dat")}* gm/Id of the mirror unit at 27 C: the stand-in's current up 5%
option temp=27
op
set ioff = "$&i(vsa)"
alter epg gain=1
op
set i_a = "$&i(vsa)"
set pg_a = "$&v(pg)"
alter vks dc = 1.05
op
let gm_id = ln((i(vsa) - ($ioff))/(($i_a) - ($ioff)))/(($pg_a) - v(pg))
echo "gm_id = $&gm_id"
.endc
.end
"""


def read_mirror(env, temps):
    on = table(env, "mirror_on.dat", ["tc", "ia", "ib", "ir"], len(temps))
    off = table(env, "mirror_off.dat", ["tc", "ia", "ib", "ir"], len(temps))
    # i(V) flows from the held node into its source: the mirror's current less the emitter path's.
    # The emitter paths draw the same at the same held levels, so each branch is on less off.
    i1 = on["ia"] - off["ia"]
    i2 = on["ib"] - off["ib"]
    i3 = on["ir"] - off["ir"]
    if np.any(i1 < 0.5e-6):
        raise m.ModelError("mirror deck: I1 below 0.5 uA, the mirror is not on")
    a = m.Curve("a", tuple(temps), tuple(i2 / i1))
    b = m.Curve("b", tuple(temps), tuple(i3 / i1))
    # the mirror-off currents that the emitter paths draw at the held levels (the chip check)
    return a, b, {"ia": -off["ia"], "ib": -off["ib"], "ir": -off["ir"]}


def chip_check(q1, q2, q3, r1, r2, temps, lv, off):
    """The mirror deck's emitter-path currents at the held levels against the core deck's tables: the
    same chip gives the same current (the largest relative misfit)."""
    worst = 0.0
    for k, t in enumerate(temps):
        lo, hi = q1.current_range()
        for v, meas, f in ((lv["va"][k], off["ia"][k], lambda i, t=t: q1(i, t)),
                           (lv["vb"][k], off["ib"][k], lambda i, t=t: i * r1(t) + q2(i, t)),
                           (lv["vref"][k], off["ir"][k], lambda i, t=t: i * r2(t) + q3(i, t))):
            g = lambda i, v=v, f=f: f(i) - v  # noqa: E731
            if g(lo) > 0 or g(hi) < 0:
                raise m.ModelError(f"chip check: the held level {v:.4f} V at {t} C lies outside the core tables")
            i = brentq(g, lo, hi, xtol=1e-20, rtol=1e-13)
            worst = max(worst, abs(meas / i - 1))
    return worst


# ---------------------------------------------------------------------------------- OTA deck

SECANT_STEPS = 6
# the search ends when the last point lies within 0.2 uV of the root by the local slope, |g1| < 0.2 uV
# times |dg/dvid| (nutmeg passes values between op runs as text of six digits: 1e-10 V at 0.1 mV)
SECANT_OPEN = "abs($g1) - 0.2e-6*abs((($g1) - ($g0))/(($v1) - ($v0)))"


def secant(tag, start="$vroot", first_step="20e-6"):
    """nutmeg: secant steps on vid towards OUT's current zero at the present code and temperature,
    from `start`; echoes '{tag} = root', or '{tag} = nan' when six steps do not settle. Values cross
    op runs as nutmeg variables (set), since each op opens a new plot."""
    out = [f'set v0 = "{start}"', "alter vid dc = $v0", "op", 'set g0 = "$&i(vout)"',
           f"let vn = ($v0) + {first_step}", 'set v1 = "$&vn"', "alter vid dc = $v1", "op",
           'set g1 = "$&i(vout)"']
    for _ in range(SECANT_STEPS):
        out += [f"let mv = {SECANT_OPEN}", "if mv gt 0",
                "  let st = -($g1)*(($v1) - ($v0))/(($g1) - ($g0))",
                "  let vn = ($v1) + st", '  set v0 = "$v1"', '  set g0 = "$g1"', '  set v1 = "$&vn"',
                "  alter vid dc = $v1", "  op", '  set g1 = "$&i(vout)"', "end"]
    out += [f"let mv = {SECANT_OPEN}", "if mv gt 0", f'  echo "{tag} = nan"', "else",
            f'  echo "{tag} = $v1"', "end", 'set vroot = "$v1"']
    return "\n".join(out) + "\n"


def sar_trials():
    """nutmeg: rtl/sar_ctrl.sv's search on the block, at vid = 0: each trial sets its bit on the code
    kept so far; the OTA's offset still positive (OUT's current negative at zero input, so OUT would
    sit below PG: CMP_OUT = 1) keeps it. Echoes each trial's code and current."""
    out = ['set code = "0"', "alter vid dc = 0", "alter vsel dc = 1"]
    for k in reversed(range(6)):
        out += [f"let tr = ($code) + {1 << k}", 'set trs = "$&tr"', "alter vcode dc = $trs", "op",
                "let gg = i(vout)", f'echo "trial{k}_code = $trs"', f'echo "trial{k}_g = $&gg"',
                "if gg lt 0", '  set code = "$trs"', "end"]
    out += ['echo "code_nutmeg = $code"', "alter vsel dc = 0"]
    return "\n".join(out) + "\n"


def ota_deck(env, temps, lv, code, predict):
    one = len(temps) == 1
    src = (lambda ys: f"{ys[0]:.10g}") if one else (lambda ys: pwl(temps, ys))
    body = ['set vroot = "0"']
    if predict:
        body.append(sar_trials())
        body.append("alter vcode dc = 32\n" + secant("vos_pre"))
        # the found code and its neighbours: the post-trim offset and the step
        # starts one nominal step (0.166 mV, the trim_dac bench's LSB at tt) a code from the last root
        body.append('let vs = ($vroot) - (($code) - 32)*0.166e-3\nalter vcode dc = $code\n'
                    + secant("vos_post", start="$&vs") + 'set vpost = "$vroot"\n')
        body.append('let cn = ($code) + 1\nif cn gt 63\n  let cn = ($code) - 1\nend\nset cns = "$&cn"\n'
                    'let vs = ($vroot) - (($cns) - ($code))*0.166e-3\n'
                    'alter vcode dc = $cns\necho "code_next = $cns"\n'
                    + secant("vos_next", start="$&vs"))
        # the found code with the centring unit on: the shift it gives the comparison (half a step)
        body.append('alter vcode dc = $code\nalter vsel dc = 1\nlet vs = ($vpost) + 0.083e-3\n'
                    + secant("vos_cmp", start="$&vs", first_step="10e-6") + "alter vsel dc = 0\n")
    else:
        for k, t in enumerate(OTA_TEMPS):
            body.append(f"option temp={t:g}\nalter vcode dc = {code}")
            body.append(secant(f"vos_t{k}"))
            if t in LSB_TEMPS:
                nxt = code + 1 if code < 63 else code - 1
                body.append(f'set vsave = "$vroot"\nalter vcode dc = {nxt}\n'
                            f'let vsn = ($vroot) {"-" if nxt > code else "+"} 0.166e-3\n'
                            + secant(f"vosn_t{k}", start=f"$&vsn", first_step="10e-6")
                            + 'set vroot = "$vsave"')
    ctl = "\n".join(body)
    hdr = env.header_at(temps[0] if one else 27)
    return f"""sievetrimref model: the OTA and trim_dac at a held code, OUT held at PG; the offset where OUT's current is zero
{hdr}
.include {env.netlist}
* each op starts cold (the DC sweeps of this block gmin-step at every point): Newton gets 300 steps
.options itl1=300
VDDA vdda 0 {{vdd}}
{leaves(ota="vdda 0 pgo inp inn out trimp trimn cmp cmpb eq",
        dac="vdda 0 pgo d0 d1 d2 d3 d4 d5 trimp trimn dcmp")}
{STAND_IN}{CENTRING}BIS pgs 0 I = {src(lv['i1'])}
EPGO pgo vdda pgs vdda 1
* run mode: CMP 0, CMPB at VDDA, EQ 0; INN at VA's level, INP = INN + vid; OUT held at PG
BINN inn 0 V = {src(lv['va'])}
VID inp inn DC 0
VOUT out pgo 0
VCMP cmp 0 0
VCMPB cmpb 0 {{vdd}}
VEQ eq 0 0
VCODE ncode 0 DC {code}
{BITS}.control
{ctl}
.endc
.end
"""


# ---------------------------------------------------------------------------------- whole circuit

def calibrate_deck(env):
    return calibration_deck("sievetrimref model: calibration at 27 C with the SAR in the loop",
                            env.header_at(27), env.netlist, ROOT)


def sweep_deck(env, code):
    return f"""sievetrimref model: the whole circuit in run mode, code {code} held, -40 to 85 C
{env.header_at(27)}
.include {env.netlist}
.include {ROOT}/spice/sievetrimref_analog.spice
.include {ROOT}/bench/run_mode.inc
VDDA vdda 0 {{vdd}}
xdut vdda vref run_mode code={code}
CLOAD vref 0 2p
BTEMP tnode 0 V = temper
.control
save v(vref) v(xdut.xana.vref_core) v(xdut.xana.va) v(xdut.xana.vb) v(xdut.xana.inp) v(xdut.xana.inn) v(xdut.xana.pg) i(v.xdut.xana.vprobe_core) v(tnode)
dc temp {TEMPS[0]} {TEMPS[-1]} {TEMPS[1] - TEMPS[0]}
let tc = v(tnode)
let vref = v(vref)
let vcore = v(xdut.xana.vref_core)
let va = v(xdut.xana.va)
let vb = v(xdut.xana.vb)
let vos = v(xdut.xana.inp) - v(xdut.xana.inn)
let icore = i(v.xdut.xana.vprobe_core)
set wr_singlescale
set wr_vecnames
wrdata sweep.dat tc vref vcore va vb vos icore
.endc
.end
"""


def read_sweep(env):
    t = table(env, "sweep.dat", ["tc", "vref", "vcore", "va", "vb", "vos", "icore"], len(TEMPS))
    if np.max(np.abs(t["tc"] - np.array(TEMPS, dtype=float))) > 1e-6:
        raise m.ModelError("sweep.dat: the temperatures are not the sweep's")
    if np.min(t["icore"]) < 0.5e-6:
        raise m.ModelError("the core fell into its zero-current state in the sweep")
    if np.max(np.abs(t["vref"] - t["vcore"])) > 1e-3:
        raise m.ModelError("VREF and VREF_CORE differ by more than 1 mV at DC: a false operating point")
    return t


# ---------------------------------------------------------------------------------- noise deck

NOISE_F = "dec 20 1k 1meg"
NOISE_CORE_RUNS = ("q1", "q2", "q3", "r1", "r2", "m1", "m2", "m3")


def noise_run(k, name, out, src, vec="onoise_spectrum"):
    """nutmeg: the k-th .noise of a deck (k from 1), its density written to n_<name>.dat."""
    return (f"noise {out} {src} {NOISE_F}\nsetplot noise{2 * k - 1}\nlet sd = {vec}\n"
            f"wrdata n_{name}.dat sd\n")


def noise_head(env, op, what, options, leaves_text):
    """The noise decks' common start: title, the corner's header at its temperature, the leaves, and
    the PG stand-in fed I1 with its level through a 1e9 s low-pass at pgf, so that PG is noiseless at
    1 kHz and above (each deck then drives its PG node from pgf)."""
    return f"""sievetrimref model: {what.format(t=f"{env.temp:g}")}
{env.header_at(env.temp)}
.include {env.netlist}
.options {options}
VDDA vdda 0 {{vdd}}
{leaves_text}
{STAND_IN}BIS pgs 0 I = {op.i1:.10g}
RPGF pgs pgf 1e9 noisy=0
CPGF pgf 0 1
"""


def noise_core_deck(env, op):
    """The core's noise sources and out_filter at the corner's temperature; the OTA and DAC unpowered."""
    runs = [noise_run(1, "q1", "v(va)", "vfin"), noise_run(2, "q2", "v(xcore.e2)", "vfin"),
            noise_run(3, "q3", "v(xcore.e3)", "vfin"), noise_run(4, "r1", "v(vb,xcore.e2)", "vfin"),
            noise_run(5, "r2", "v(vref_core,xcore.e3)", "vfin")]
    # phase 2: the mirror on, its drains held near 0 V by 1 Ohm (noiseless): v = a branch's current noise
    mirror = ("alter ia dc=0\nalter ib dc=0\nalter ir dc=0\nalter rsa = 1\nalter rsb = 1\nalter rsr = 1\n"
              "alter epg gain=1\n")
    runs += [mirror, noise_run(6, "m1", "v(va)", "vfin"), noise_run(7, "m2", "v(vb)", "vfin"),
             noise_run(8, "m3", "v(vref_core)", "vfin")]
    head = noise_head(env, op, "the core's noise densities at {t} C, and out_filter's pole", "sparse",
                      leaves(core="vdda 0 pg va vb vref_core", flt="vdda 0 fin fout 0"))
    return f"""{head}* PG off (at VDDA) while the PNPs and resistors are read
EPG pg vdda pgf vdda 0
* phase 1: the operating point's branch currents from noiseless sources, the drains' shunts open
IA vdda va DC {op.i1:.10g}
IB vdda vb DC {op.i2:.10g}
IR vdda vref_core DC {op.i3:.10g}
RSA va 0 1e15 noisy=0
RSB vb 0 1e15 noisy=0
RSR vref_core 0 1e15 noisy=0
* out_filter, bypass off: IN at the reference's level (AC 1: also the noise runs' nominal input); OUT
* into 2 pF, and held 1 mV lower at DC through 1e12 H (open at 10 Hz and above) for Rf
VFIN fin 0 DC {op.vref:.10g} AC 1
CFL fout 0 2p
LFB fout foutdc 1e12
VFOUT foutdc 0 DC {op.vref - 1e-3:.10g}
BTEMP tnode 0 V = temper
.csparam c_rs={{sw_sky130_fd_pr__res_xhigh_po_rs}}
.control
op
let rf_ng = 1e-3/abs(i(vfout))
echo "rf_ng = $&rf_ng"
echo "rs_xhigh = $&c_rs"
echo "tc_deck = $&v(tnode)"
ac dec 40 10 100meg
let hmag = mag(v(fout))
meas ac fp_ng when hmag=0.70710678 fall=1
echo "fp_ng = $&fp_ng"
set wr_singlescale
set wr_vecnames
{"".join(runs)}.endc
.end
"""


def noise_ota_deck(env, op, vos, code):
    """The OTA's input-referred noise at the corner's temperature, code held, OUT held at PG."""
    head = noise_head(env, op, "the OTA's input-referred noise at {t} C", "sparse itl1=300",
                      leaves(ota="vdda 0 pgo inp inn out trimp trimn cmp cmpb eq",
                             dac="vdda 0 pgo d0 d1 d2 d3 d4 d5 trimp trimn 0"))
    return f"""{head}EPGO pgo vdda pgf vdda 1
* run mode at the code; INP = INN + the offset (AC 1: the noise's input); OUT's current as 1 V/A
VINN inn 0 DC {op.va:.10g}
VID inp inn DC {vos:.10g} AC 1
VOUT out pgo 0
HOUT hout 0 VOUT 1
VCMP cmp 0 0
VCMPB cmpb 0 {{vdd}}
VEQ eq 0 0
VCODE ncode 0 DC {code}
{BITS}.control
set wr_singlescale
set wr_vecnames
{noise_run(1, "ota", "v(hout)", "vid", "inoise_spectrum")}.endc
.end
"""


def read_noise(env, runs):
    spectra, freqs = {}, None
    n = 20 * 3 + 1
    for name in runs:
        path = os.path.join(env.run, f"n_{name}.dat")
        if not os.path.isfile(path):
            raise m.ModelError(f"{path} was not written")
        text = open(path).read()
        head = text.splitlines()[0].split() if text.strip() else []
        if len(head) != 2:
            raise m.ModelError(f"{path}: two columns wanted (frequency, density), got {head}")
        t = m.read_table(text, head, n)
        f, s = t[head[0]], t[head[1]]
        if freqs is None:
            freqs = f
        elif np.max(np.abs(f / freqs - 1)) > 1e-9:
            raise m.ModelError(f"{path}: another frequency grid")
        spectra[name] = s * s
    return freqs, spectra


# ---------------------------------------------------------------------------------- the runs

def levels(p0, temps):
    ops = [m.solve(p0, t) for t in temps]
    return {"i1": [o.i1 for o in ops], "va": [o.va for o in ops], "vb": [o.vb for o in ops],
            "vref": [o.vref for o in ops]}


def say(name, value, fmt=".6g"):
    if not math.isfinite(value):
        fail(f"{name} is not a finite number")
    print(f"{name} = {value:{fmt}}")


def predict(env):
    temps = [27.0]
    ngspice(env, "core", core_deck(env, temps))
    q1, q2, q3, r1, r2 = read_core(env, temps)
    one = m.Curve("1", (27.0,), (1.0,))
    zero = m.Curve("0", (27.0,), (0.0,))
    lv = levels(m.CoreParams(q1, q2, q3, r1, r2, one, one, zero), temps)
    gm_id = m.read_figure(ngspice(env, "mirror", mirror_deck(env, temps, lv)), "gm_id")
    a, b, off = read_mirror(env, temps)
    chip = chip_check(q1, q2, q3, r1, r2, temps, lv, off)
    if chip > CHIP_TOL:
        raise m.ModelError(f"the mirror deck drew another chip than the core deck ({chip * 1e6:.0f} ppm)")
    p_lv = m.CoreParams(q1, q2, q3, r1, r2, a, b, zero)
    lv = levels(p_lv, temps)
    log = ngspice(env, "ota", ota_deck(env, temps, lv, 32, predict=True))
    # the trials the search made, as the SAR's rule (model.sar_search) must make them again; -g, minus
    # OUT's current at zero input, has the sign of the offset that the comparison sees at the trial
    # code: the centring unit was on in the trials, so the rule's shift (LSB/2) is in them already
    trials = {int(m.read_figure(log, f"trial{k}_code")): -m.read_figure(log, f"trial{k}_g")
              for k in range(6)}
    code = m.sar_search(lambda c: trials[c] if c in trials else math.nan, shift=0.0)
    if code != int(m.read_figure(log, "code_nutmeg")):
        raise m.ModelError("the deck's search and the SAR's rule found different codes")
    vos_pre = m.read_figure(log, "vos_pre")
    vos_post = m.read_figure(log, "vos_post")
    lsb = abs(m.read_figure(log, "vos_next") - vos_post)
    half = m.read_figure(log, "vos_cmp") - vos_post
    p = m.CoreParams(q1, q2, q3, r1, r2, a, b, m.Curve("VOFF", (27.0,), (vos_post,)))
    op = m.solve(p, 27.0)
    say("vref_cal", op.vref, ".8g")
    say("code_pred", code, "d")
    say("vos_pre_mv", vos_pre * 1e3, ".5g")
    say("vos_post_mv", vos_post * 1e3, ".5g")
    say("lsb_mv", lsb * 1e3, ".5g")
    say("half_mv", half * 1e3, ".5g")
    say("half_lsb", half / lsb, ".4g")
    say("a27", a(27.0), ".8g")
    say("b27", b(27.0), ".8g")
    say("k_r2r1", r2(27.0) / r1(27.0), ".8g")
    say("chip_check_ppm", chip * 1e6, ".3g")
    # this sample's block results term by term, for the spread record (tools/record_spread.py): each
    # PNP's VEB at one fixed emitter current (the core grid's middle point, where the table's fit misses
    # by a fraction of a uV), R1 and R2, the mirror unit's gm/Id, and the model's own weights dVref/dx
    # at this sample's blocks
    say("veb1_fix_mv", q1(VEB_FIX, 27.0) * 1e3, ".10g")
    say("veb2_fix_mv", q2(VEB_FIX, 27.0) * 1e3, ".10g")
    say("veb3_fix_mv", q3(VEB_FIX, 27.0) * 1e3, ".10g")
    say("r1_ohm", r1(27.0), ".10g")
    say("r2_ohm", r2(27.0), ".10g")
    say("gm_id_mirror", gm_id, ".5g")
    for name, w in m.sensitivities(p, 27.0).items():
        say(f"sens_{name}", w, ".8g")


def full(env):
    # core deck and the first solve (a = b = 1, VOFF = 0) for the levels the other decks hold
    ngspice(env, "core", core_deck(env, TEMPS))
    q1, q2, q3, r1, r2 = read_core(env, TEMPS)
    ones = m.Curve("1", tuple(TEMPS), tuple([1.0] * len(TEMPS)))
    zeros = m.Curve("0", tuple(TEMPS), tuple([0.0] * len(TEMPS)))
    lv = levels(m.CoreParams(q1, q2, q3, r1, r2, ones, ones, zeros), TEMPS)
    # the transistors' own calibration at 27 C
    code = int(round(m.read_figure(ngspice(env, "calibrate", calibrate_deck(env)), "code")))
    if not 0 <= code <= 63:
        raise m.ModelError(f"the calibration read code {code}")
    # mirror ratios at the levels
    log = ngspice(env, "mirror", mirror_deck(env, TEMPS, lv))
    a, b, off = read_mirror(env, TEMPS)
    gm_id = m.read_figure(log, "gm_id")
    chip = chip_check(q1, q2, q3, r1, r2, TEMPS, lv, off)
    if chip > CHIP_TOL:
        raise m.ModelError(f"the mirror deck drew another chip than the core deck ({chip * 1e6:.0f} ppm)")
    lv = levels(m.CoreParams(q1, q2, q3, r1, r2, a, b, zeros), TEMPS)
    # the OTA's offset with the code held
    log = ngspice(env, "ota", ota_deck(env, TEMPS, lv, code, predict=False))
    vos = [m.read_figure(log, f"vos_t{k}") for k in range(len(OTA_TEMPS))]
    voff = m.Curve("VOFF", tuple(OTA_TEMPS), tuple(vos))
    lsb = {}
    for k, t in enumerate(OTA_TEMPS):
        if t in LSB_TEMPS:
            lsb[t] = abs(m.read_figure(log, f"vosn_t{k}") - vos[k])
    p = m.CoreParams(q1, q2, q3, r1, r2, a, b, voff)
    # the whole circuit
    ngspice(env, "sweep", sweep_deck(env, code), sweep_points=len(TEMPS))
    tr = read_sweep(env)
    ops = [m.solve(p, t) for t in TEMPS]
    vm = np.array([o.vref for o in ops])
    err = m.worst_difference(vm, tr["vref"])
    op27 = m.solve(p, 27.0)
    say("err_mv", err * 1e3, ".4g")
    say("code", code, "d")
    say("vref27_model_v", op27.vref, ".8g")
    # the transistors at 27 C: between the 25 and 30 C points (cubic through the sweep)
    say("vref27_tr_v", float(CubicSpline(TEMPS, tr["vref"])(27.0)), ".8g")
    say("tc_ppm_model", m.box_tc_ppm(TEMPS, vm, op27.vref), ".4g")
    say("tc_ppm_tr", m.box_tc_ppm(TEMPS, tr["vref"], float(CubicSpline(TEMPS, tr["vref"])(27.0))), ".4g")
    # each term against the transistors, for finding which one differs
    say("va_err_mv", float(np.max(np.abs(np.array([o.va for o in ops]) - tr["va"]))) * 1e3, ".4g")
    say("vos_err_mv", float(np.max(np.abs(np.array([p.voff(t) for t in TEMPS]) - tr["vos"]))) * 1e3, ".4g")
    icore_m = np.array([o.i1 + o.i2 + o.i3 for o in ops])
    say("icore_err_pct", float(np.max(np.abs(icore_m / tr["icore"] - 1))) * 100, ".4g")
    say("vos27_mv", p.voff(27.0) * 1e3, ".4g")
    say("k_r2r1", r2(27.0) / r1(27.0), ".8g")
    say("r1_kohm", r1(27.0) / 1e3, ".6g")
    say("r2_kohm", r2(27.0) / 1e3, ".6g")
    say("a27", a(27.0), ".8g")
    say("b27", b(27.0), ".8g")
    say("dvbe27_mv", (op27.veb1 - op27.veb2) * 1e3, ".6g")
    say("veb1_27_mv", op27.veb1 * 1e3, ".6g")
    say("veb3_27_mv", op27.veb3 * 1e3, ".6g")
    say("i1_27_ua", op27.i1 * 1e6, ".6g")
    say("veb_fit_uv", max(q.fit_residual for q in (q1, q2, q3)) * 1e6, ".3g")
    say("gm_id_mirror", gm_id, ".4g")
    say("chip_check_ppm", chip * 1e6, ".3g")
    # the DAC's step at the OTA input, and its temperature dependence (review R6)
    say("lsb27_mv", lsb[27.0] * 1e3, ".4g")
    say("lsb_m40_pct", lsb[-40.0] / lsb[27.0] * 100, ".4g")
    say("lsb_85_pct", lsb[85.0] / lsb[27.0] * 100, ".4g")
    # yield at 27 C (review R21)
    terms = m.mismatch_terms(p, 27.0, gm_id, lsb[27.0], r1(27.0), r2(27.0), MIRROR)
    for k, br in enumerate(MIRROR, 1):
        say(f"mirror_m{k}_units", br.units, "d")
    say("mirror_series", MIRROR[0].series, "d")
    say("sigma_vt_branch_mv", MIRROR[0].sigma_vth * 1e3, ".5g")
    sig = m.sigma_total(terms)
    sig_rel = sig / op27.vref
    say("sigma_vref_pct", sig_rel * 100, ".4g")
    for t in terms:
        say(f"share_{t.name}_pct", t.sigma_vref ** 2 / sig ** 2 * 100, ".3g")
    say("sens_voff", m.sensitivities(p, 27.0)["dvoff"], ".5g")
    say("yield_pct", m.yield_within(sig_rel, 0.01) * 100, ".10g")
    # noise at the corner's temperature
    opn = m.solve(p, env.temp)
    log = ngspice(env, "noise_core", noise_core_deck(env, opn))
    ngspice(env, "noise_ota", noise_ota_deck(env, opn, p.voff(env.temp), code))
    freqs, spectra = read_noise(env, NOISE_CORE_RUNS + ("ota",))
    rf_ng = m.read_figure(log, "rf_ng")
    fp_ng = m.read_figure(log, "fp_ng")
    rs = m.read_figure(log, "rs_xhigh")
    kt = m.rf_temperature_factor(env.temp, rs)
    fp, rf = fp_ng / kt, rf_ng * kt
    w = m.noise_weights(p, env.temp)
    dens = m.vref_noise_density(w, spectra)
    v_core = m.filtered_rms(freqs, dens, fp)
    v_rf2 = m.rf_thermal_v2(env.temp, rf, fp)
    say("f_pole_hz", fp, ".5g")
    say("rf_mohm", rf / 1e6, ".5g")
    say("vn_core_uvrms", v_core * 1e6, ".4g")
    say("vn_rf_uvrms", math.sqrt(v_rf2) * 1e6, ".4g")
    say("vn_uvrms", math.sqrt(v_core ** 2 + v_rf2) * 1e6, ".4g")
    say("noise_rf_pct", v_rf2 / (v_core ** 2 + v_rf2) * 100, ".3g")
    for k in ("q1", "q2", "q3", "r1", "r2", "m1", "m2", "m3", "ota"):
        share = m.filtered_rms(freqs, spectra[k] * w[k] ** 2, fp) ** 2 / (v_core ** 2 + v_rf2)
        say(f"noise_{k}_pct", share * 100, ".3g")


def main():
    args = sys.argv[1:]
    if args not in ([], ["--predict"]):
        fail(f"unknown arguments {' '.join(args)}: none, or --predict")
    env = Env()
    with open(os.path.join(env.run, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    global MIRROR, STAND_IN
    try:
        MIRROR = mirror_branches()
        STAND_IN = stand_in(MIRROR[0])
        predict(env) if args == ["--predict"] else full(env)
    except m.ModelError as e:
        fail(str(e))


if __name__ == "__main__":
    main()
