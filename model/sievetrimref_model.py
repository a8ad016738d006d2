"""sievetrimref error-and-noise model: the bandgap core's equations, fed by block simulations.

The core (README's diagram): the mirror M1, M2, M3 (pfet_01v8 units on PG, each branch parallel strings
of units in series, as bgr_core's netlist draws them: mirror_geometry) drives the branch currents I1 into Q1 (one pnp_05v5_W3p40L3p40 unit, emitter VA), I2 through R1
into Q2 (eight units, emitter E2; R1's top is VB) and I3 through R2 into Q3 (one unit, emitter E3;
R2's top is VREF_CORE). In run mode the OTA's inputs are INP = VB and INN = VA, and it drives PG until
its output sits at balance, so VB - VA is the OTA's input offset with the code held. With

    a(T) = I2/I1,  b(T) = I3/I1                       the mirror ratios (drains at their levels)
    VOFF(T) = v(INP) - v(INN) = VB - VA               the OTA's offset at balance, code held

the model is

    I2 R1(T) = VEB1(I1, T) - VEB2(I2, T) + VOFF(T)    (1)  the clamp, from VA = VEB1, VB = I2 R1 + VEB2
    Vref(T)  = VEB3(I3, T) + I3 R2(T)                 (2)

VEB1, VEB3 are the VEB of one PNP unit against its emitter current, VEB2 that of the eight units in
parallel against their total; all come from block simulations as tables against current and
temperature (VebTable), the other parameters as curves against temperature (Curve). Equation (1) is
solved for I1 by scipy's brentq at each temperature (solve); no simulation runs in this module.

The same solved equations carry the small errors of a part (Perturbation): the mismatch draws of the
yield and the noise sources. Their weights are the model's own sensitivities, central differences of
the solved model (sensitivities). The yield (review R21) takes each mismatch term's sigma from the
kit's cards and the drawn areas (the constants below name their files and parameters); the noise takes
the block noise densities through the same weights and the output filter's pole.
"""
from dataclasses import dataclass, field, fields, replace
import math
import re

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq
from scipy.special import erf

K_B = 1.380649e-23        # J/K
Q_E = 1.602176634e-19     # C
T_ZERO = 273.15           # K at 0 C


class ModelError(Exception):
    """A block result is missing or unusable, or the equations have no solution in range."""


def vt(temp_c):
    """Thermal voltage kT/q at temp_c degrees C."""
    return K_B * (temp_c + T_ZERO) / Q_E


# ---------------------------------------------------------------------------------- block parameters

def _checked_axis(values, name):
    """A strictly increasing axis of finite numbers."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or v.size == 0 or not np.all(np.isfinite(v)):
        raise ModelError(f"{name}: not a finite list of numbers")
    if v.size > 1 and not np.all(np.diff(v) > 0):
        raise ModelError(f"{name}: not strictly increasing")
    return v


def _temp_interpolant(temps, values, name):
    """A cubic spline through values against temps; a single point holds at that temperature only."""
    if temps.size == 1:
        t0, v0 = float(temps[0]), float(values[0])

        def at(t):
            if abs(t - t0) > 1e-9:
                raise ModelError(f"{name}: known at {t0} C only, asked at {t} C")
            return v0
        return at
    if temps.size < 4:
        raise ModelError(f"{name}: {temps.size} temperatures; a curve needs 1 or at least 4")
    spline = CubicSpline(temps, values)
    lo, hi = float(temps[0]), float(temps[-1])

    def at(t):
        if t < lo - 1e-9 or t > hi + 1e-9:
            raise ModelError(f"{name}: {t} C lies outside the swept {lo} to {hi} C")
        return float(spline(t))
    return at


@dataclass(frozen=True)
class Curve:
    """One parameter against temperature (C), from a block sweep; cubic spline between the points."""
    name: str
    temps: tuple
    values: tuple
    _at: object = field(default=None, repr=False, compare=False)

    def __post_init__(self):
        t = _checked_axis(self.temps, self.name + " temperatures")
        v = np.asarray(self.values, dtype=float)
        if v.shape != t.shape or not np.all(np.isfinite(v)):
            raise ModelError(f"{self.name}: {v.size} finite values wanted, one a temperature ({t.size})")
        object.__setattr__(self, "_at", _temp_interpolant(t, v, self.name))

    def __call__(self, temp_c):
        return self._at(temp_c)


@dataclass(frozen=True)
class VebTable:
    """VEB of a PNP (one unit, or a bank) against emitter current (A) and temperature (C).

    Each temperature's row is fitted by a cubic in x = ln(I/Ic), Ic the grid's geometric centre (VEB
    is nearly n VT x there); the four coefficients are splined against temperature. fit_residual is
    the largest misfit at the grid's own points (V)."""
    name: str
    temps: tuple
    currents: tuple
    veb: tuple              # veb[k][j]: temps[k], currents[j]
    fit_residual: float = field(default=0.0, compare=False)
    _coef: object = field(default=None, repr=False, compare=False)
    _ic: float = field(default=1.0, repr=False, compare=False)

    def __post_init__(self):
        t = _checked_axis(self.temps, self.name + " temperatures")
        i = _checked_axis(self.currents, self.name + " currents")
        if i.size < 4 or i[0] <= 0:
            raise ModelError(f"{self.name}: at least four positive currents wanted, got {i.size}")
        v = np.asarray(self.veb, dtype=float)
        if v.shape != (t.size, i.size) or not np.all(np.isfinite(v)):
            raise ModelError(f"{self.name}: a finite table of {t.size} x {i.size} wanted, got {v.shape}")
        ic = math.exp(float(np.mean(np.log(i))))
        x = np.log(i / ic)
        coef = np.array([np.polyfit(x, row, 3) for row in v])          # [k][3..0]
        resid = max(float(np.max(np.abs(np.polyval(c, x) - row))) for c, row in zip(coef, v))
        splines = [_temp_interpolant(t, coef[:, m], f"{self.name} coefficient {m}") for m in range(4)]
        object.__setattr__(self, "_coef", splines)
        object.__setattr__(self, "_ic", ic)
        object.__setattr__(self, "fit_residual", resid)

    def current_range(self):
        return float(self.currents[0]), float(self.currents[-1])

    def __call__(self, current, temp_c):
        lo, hi = self.current_range()
        if not (lo * (1 - 1e-9) <= current <= hi * (1 + 1e-9)):
            raise ModelError(f"{self.name}: {current:.4g} A lies outside the swept {lo:.4g} to {hi:.4g} A")
        x = math.log(current / self._ic)
        c = [s(temp_c) for s in self._coef]
        return ((c[0] * x + c[1]) * x + c[2]) * x + c[3]


@dataclass(frozen=True)
class CoreParams:
    """Everything equations (1) and (2) need, each from a block simulation (bench/model.py says which)."""
    q1: VebTable            # VEB1 = v(VA), one unit
    q2: VebTable            # VEB2 = v(E2), eight units, against their total current
    q3: VebTable            # VEB3 = v(E3), one unit
    r1: Curve               # R1 = (v(VB) - v(E2))/I
    r2: Curve               # R2 = (v(VREF_CORE) - v(E3))/I
    a: Curve                # I2/I1
    b: Curve                # I3/I1
    voff: Curve             # v(INP) - v(INN) at the OTA's balance, code held (V)


# ---------------------------------------------------------------------------------- the equations

@dataclass(frozen=True)
class Perturbation:
    """Small errors of one part, added where they enter the equations (all zero: the nominal part).

    dveb1..3 V added to VEB1..3;  dr1, dr2 relative errors of R1, R2;  di1..3 relative errors of the
    three branch currents against the mirror's common current I (I1 = I(1 + di1), I2 = a I(1 + di2),
    I3 = b I(1 + di3));  dvoff V added to VOFF."""
    dveb1: float = 0.0
    dveb2: float = 0.0
    dveb3: float = 0.0
    dr1: float = 0.0
    dr2: float = 0.0
    di1: float = 0.0
    di2: float = 0.0
    di3: float = 0.0
    dvoff: float = 0.0


NOMINAL = Perturbation()


@dataclass(frozen=True)
class OperatingPoint:
    temp: float
    i1: float
    i2: float
    i3: float
    veb1: float
    veb2: float
    veb3: float
    va: float
    vb: float
    vref: float


def solve(p, temp_c, d=NOMINAL):
    """Equations (1) and (2) at temp_c: brentq on the mirror's common current I, then Vref."""
    a, b = p.a(temp_c), p.b(temp_c)
    r1 = p.r1(temp_c) * (1 + d.dr1)
    r2 = p.r2(temp_c) * (1 + d.dr2)
    voff = p.voff(temp_c) + d.dvoff
    k1, k2, k3 = 1 + d.di1, a * (1 + d.di2), b * (1 + d.di3)

    def clamp(i):                                  # (1) as LHS - RHS, rising with I
        i1, i2 = k1 * i, k2 * i
        return i2 * r1 - (p.q1(i1, temp_c) + d.dveb1 - p.q2(i2, temp_c) - d.dveb2 + voff)

    lo = max(p.q1.current_range()[0] / k1, p.q2.current_range()[0] / k2)
    hi = min(p.q1.current_range()[1] / k1, p.q2.current_range()[1] / k2)
    if not lo < hi:
        raise ModelError("the Q1 and Q2 tables share no current range at these mirror ratios")
    f_lo, f_hi = clamp(lo), clamp(hi)
    if f_lo > 0 or f_hi < 0:
        raise ModelError(f"the clamp has no solution within the swept currents at {temp_c} C "
                         f"({f_lo:.3g} V at {lo:.3g} A, {f_hi:.3g} V at {hi:.3g} A)")
    i = brentq(clamp, lo, hi, xtol=1e-20, rtol=1e-14, maxiter=200)
    i1, i2, i3 = k1 * i, k2 * i, k3 * i
    veb1 = p.q1(i1, temp_c) + d.dveb1
    veb2 = p.q2(i2, temp_c) + d.dveb2
    veb3 = p.q3(i3, temp_c) + d.dveb3
    vref = veb3 + i3 * r2                          # (2)
    return OperatingPoint(temp_c, i1, i2, i3, veb1, veb2, veb3, veb1, veb1 + voff, vref)


def vref_curve(p, temps, d=NOMINAL):
    return np.array([solve(p, t, d).vref for t in temps])


SENS_STEP = {"dveb1": 1e-5, "dveb2": 1e-5, "dveb3": 1e-5, "dr1": 1e-5, "dr2": 1e-5,
             "di1": 1e-5, "di2": 1e-5, "di3": 1e-5, "dvoff": 1e-5}


def sensitivities(p, temp_c):
    """dVref/dx for each field x of Perturbation: central differences of the solved model."""
    out = {}
    for f in fields(Perturbation):
        h = SENS_STEP[f.name]
        up = solve(p, temp_c, replace(NOMINAL, **{f.name: h})).vref
        dn = solve(p, temp_c, replace(NOMINAL, **{f.name: -h})).vref
        out[f.name] = (up - dn) / (2 * h)
    return out


def worst_difference(model, transistors):
    """The largest |model - transistors| over paired points (both lists the same length)."""
    m = np.asarray(model, dtype=float)
    t = np.asarray(transistors, dtype=float)
    if m.shape != t.shape or m.size == 0:
        raise ModelError(f"{m.size} model points against {t.size} transistor points")
    if not (np.all(np.isfinite(m)) and np.all(np.isfinite(t))):
        raise ModelError("a point of the comparison is not a finite number")
    return float(np.max(np.abs(m - t)))


def box_tc_ppm(temps, vref, v27):
    """Box-method tempco: (max - min) / Vref(27 C) / span * 1e6, in ppm/C."""
    v = np.asarray(vref, dtype=float)
    return float((v.max() - v.min()) / v27 / (max(temps) - min(temps)) * 1e6)


# ---------------------------------------------------------------------------------- the SAR's rule

def sar_search(vos_of_code, bits=6, shift=0.0):
    """The code that rtl/sar_ctrl.sv's search finds, from the OTA's offset against code.

    vos_of_code: the 2**bits offsets v(INP) - v(INN) at balance (V), a sequence indexed by code or a
    function of the code. Trial and keep, MSB first: each trial sets the bit under trial on the code
    kept so far; a higher code drives OUT higher in CMP mode, and CMP_OUT = 1 (OUT below the sense
    threshold: the offset the comparison sees at that code still positive, so OUT at zero input sits
    below its balance) keeps the bit. Six trials, whatever the offsets at codes never tried.

    shift: what the comparison adds to the run-mode offset (V). trim_dac's centring unit sinks one unit
    from TRIMN in CMP only, raising the offset by half a code step: shift = LSB/2, so the search keeps
    a bit while the run-mode offset is above -LSB/2 and ends with it in (-LSB/2, +LSB/2]. With
    shift = 0 (offsets measured with the unit already on, or no unit) the search truncates: the
    residual lies in (0, +LSB]."""
    if callable(vos_of_code):
        at = vos_of_code
    else:
        if len(vos_of_code) != 1 << bits:
            raise ModelError(f"{len(vos_of_code)} offsets given, {1 << bits} codes wanted")
        at = lambda c: vos_of_code[c]  # noqa: E731
    code = 0
    for k in reversed(range(bits)):
        trial = code | (1 << k)
        v = float(at(trial))
        if not math.isfinite(v):
            raise ModelError(f"no finite offset at trial code {trial}")
        if v + shift > 0:                           # CMP_OUT = 1: keep
            code = trial
    return code


# ---------------------------------------------------------------------------------- mismatch yield
# Each sigma below is of one drawn unit, from the kit's combined models that signoff's header includes
# ($PDK_ROOT/sky130A/libs.tech/combined/continuous/), where every draw is AGAUSS(0, 1, 1) (one sigma
# = 1) times the coefficient, over sqrt of the area for MOS and resistors (w, l in um).

# models_bjt.spice, subckt sky130_fd_pr__pnp_05v5_W3p40L3p40: is = ... * (1 + mm_is) with
# mm_is = 0.13 * sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is / sqrt(mult); models_global.spice:
# sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is = 1.662e-02. Relative sigma of one unit's IS:
SIGMA_PNP_IS = 0.13 * 1.662e-02
# the same subckt: bf = 16.603 * dkbfpp5x * ... * (1 + mm_bf), mm_bf = 0.45 *
# sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf (models_global.spice: 5.537e-02); dkbfpp5x = 1.1288.
SIGMA_PNP_BF = 0.45 * 5.537e-02
PNP_BF = 16.603 * 1.1288            # the card's beta at its tnom (30 C), sw_nw_rs_mult = 1 (typical)
# models_fet.spice, subckt sky130_fd_pr__pfet_01v8: delvto = ... + sw_mm_vth0_sky130_fd_pr__pfet_01v8
# / sqrt(l * w * mult); models_global.spice: sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 (V um).
MM_VTH_PFET = 5.856e-03


@dataclass(frozen=True)
class MirrorBranch:
    """One branch of the core's PMOS mirror as drawn: `strings` parallel strings of `series` equal
    pfet_01v8 units (w, l in um) in series, gates on PG, from VDDA to the drain net `drain`."""
    drain: str
    strings: int
    series: int
    w: float
    l: float

    @property
    def units(self):
        return self.strings * self.series

    @property
    def sigma_vth(self):
        """The branch's VT sigma (V) for its current. Each unit draws its own delvto, coefficient over
        sqrt(w l) (models_fet.spice). A string of S units with one gate is one long channel in S parts:
        its current follows the mean of its S draws (each part carries the same current and takes 1/S of
        the string's gate drive in weak and in strong inversion alike), so sigma / sqrt(S); the P strings
        in parallel share the branch's current equally, so their mean again, sigma / sqrt(P). The
        branch is then MM_VTH_PFET / sqrt(w l S P): its whole gate area, as Pelgrom has it."""
        return MM_VTH_PFET / math.sqrt(self.w * self.l * self.units)


def _spice_lines(text):
    """The netlist's lines with '+' continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def mirror_geometry(netlist, subckt="bgr_core", gate="PG", supply="VDDA", model="sky130_fd_pr__pfet_01v8"):
    """The mirror's branches as drawn, read from the subckt's netlist (xschem's, which LVS holds the
    layout to): every `model` device whose gate is `gate`, chained from `supply` through nodes that
    join one device's drain to the next one's source only, to the branch's drain. Returns
    {drain net (upper case): MirrorBranch}. A unit with m or mult other than 1 (one shared draw), units
    of different sizes, a node with a tap or a fork inside a string, or strings of different lengths in
    one branch raise."""
    lines = _spice_lines(netlist)
    start = [k for k, l in enumerate(lines) if l.lower().startswith(f".subckt {subckt.lower()} ")]
    if len(start) != 1:
        raise ModelError(f"{len(start)} '.subckt {subckt}' lines in the netlist, one wanted")
    body = []
    for l in lines[start[0] + 1:]:
        if l.lower().startswith(".ends"):
            break
        body.append(l)
    else:
        raise ModelError(f"the subckt {subckt} has no .ends")
    g, sup = gate.upper(), supply.upper()
    devs = []
    for l in body:
        f = l.split()
        if not f[0].upper().startswith(("X", "M")) or model.lower() not in (x.lower() for x in f):
            continue
        names = [x for x in f[1:] if "=" not in x]
        if len(names) < 5:
            raise ModelError(f"cannot read the device line '{l[:60]}'")
        d, gg, s_ = (x.upper() for x in names[:3])
        if gg != g:
            continue
        par = {}
        for k, v in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", " ".join(f[1:])):
            par[k.lower()] = v
        try:
            w, ll = float(par["w"]), float(par["l"])
            mult = float(par.get("mult", 1)) * float(par.get("m", 1))
        except (KeyError, ValueError):
            raise ModelError(f"{f[0]}: no plain W, L (and m, mult) on its line") from None
        if mult != 1:
            raise ModelError(f"{f[0]}: m or mult {mult:g} shares one mismatch draw; draw units apart")
        devs.append((f[0], d, s_, w, ll))
    if not devs:
        raise ModelError(f"no {model} with its gate on {gate} in {subckt}")
    sizes = {(w, ll) for _, _, _, w, ll in devs}
    if len(sizes) != 1:
        raise ModelError(f"the mirror's units differ in size: {sorted(sizes)}")
    w, ll = sizes.pop()
    by_source = {}
    drains = {}
    for name, d, s_, _, _ in devs:
        by_source.setdefault(s_, []).append((name, d))
        drains[d] = drains.get(d, 0) + 1
    strings = {}
    for name, d in by_source.get(sup, []):
        n, node = 1, d
        while node in by_source:
            nxt = by_source[node]
            if len(nxt) != 1 or drains.get(node, 0) != 1:
                raise ModelError(f"node {node} inside a string of the mirror forks or joins")
            n, node = n + 1, nxt[0][1]
            if n > len(devs):
                raise ModelError("the mirror's strings loop")
        strings.setdefault(node, []).append(n)
    used = sum(sum(v) for v in strings.values())
    if used != len(devs):
        raise ModelError(f"{len(devs) - used} of the mirror's units lie on no string from {supply}")
    out = {}
    for drain, lens in strings.items():
        if len(set(lens)) != 1:
            raise ModelError(f"the strings into {drain} have different lengths {sorted(lens)}")
        out[drain] = MirrorBranch(drain, len(lens), lens[0], w, ll)
    return out

# models_resistors.spice, subckt sky130_fd_pr__res_high_po: rbody_model rsh * (1 +
# sw_mm_sky130_fd_pr__res_high_po / sqrt(w * l * mult)), sw_mm_... = 2.060e-02 (models_global.spice);
# rhead_model rsh = rhead_ps (345.8312) * sw_poly_head_res * (1 + sw_mm_sky130_fd_pr__res_generic_po_head
# / sqrt(w * mult)), sw_mm_..._head = 6.300e-02; the head is one square of width weff + 0.1558 um.
MM_RES_BODY = 2.060e-02
MM_RES_HEAD = 6.300e-02
RES_W, RES_L = 2.85, 37.0                                # cells/bgr_core.sch: R1 and R2 units
R1_UNITS, R2_UNITS = 5, 48
RES_HEAD_OHM = 345.8312 / (RES_W - 0.001 + 0.1558)       # typical (sw_polycd = 0, sw_poly_head_res = 1)


def res_unit_sigma(r_unit):
    """Relative sigma of one res_high_po W2.85/L37 unit of total r_unit: body and head drawn apart."""
    head = RES_HEAD_OHM / r_unit
    s_body = MM_RES_BODY / math.sqrt(RES_W * RES_L)
    s_head = MM_RES_HEAD / math.sqrt(RES_W)
    return math.hypot((1 - head) * s_body, head * s_head)


@dataclass(frozen=True)
class Term:
    """One mismatch term: its sigma in its own unit, its weight dVref/dx, and sigma at Vref (V)."""
    name: str
    sigma: float
    weight: float

    @property
    def sigma_vref(self):
        return abs(self.sigma * self.weight)


def mismatch_terms(p, temp_c, gm_over_id, lsb_v, r1_ohm, r2_ohm, mirror):
    """The yield's terms at temp_c. gm_over_id: the mirror branch's gm/Id (1/V, block run); lsb_v: the
    trim DAC's step at the OTA input (V, block run); r1_ohm, r2_ohm: R1 and R2 (block run); mirror: the
    branches M1, M2, M3 as drawn (three MirrorBranch, in that order; mirror_geometry)."""
    if len(mirror) != 3:
        raise ModelError(f"{len(mirror)} mirror branches given, three wanted (M1, M2, M3)")
    s = sensitivities(p, temp_c)
    v_t = vt(temp_c)
    # relative sigma of each branch's current: gm/Id times the branch's VT sigma
    s_i = [gm_over_id * br.sigma_vth for br in mirror]
    s_bf = v_t * SIGMA_PNP_BF / (PNP_BF + 1)            # VEB at a forced emitter current: VT dln(IC)
    return [
        # IS: VEB = VT ln(I/IS): one unit VT sigma, the eight-unit bank VT sigma / sqrt(8)
        Term("pnp_is_q1", v_t * SIGMA_PNP_IS, s["dveb1"]),
        Term("pnp_is_q2", v_t * SIGMA_PNP_IS / math.sqrt(8), s["dveb2"]),
        Term("pnp_is_q3", v_t * SIGMA_PNP_IS, s["dveb3"]),
        Term("pnp_bf_q1", s_bf, s["dveb1"]),
        Term("pnp_bf_q2", s_bf / math.sqrt(8), s["dveb2"]),
        Term("pnp_bf_q3", s_bf, s["dveb3"]),
        Term("mirror_m1", s_i[0], s["di1"]),
        Term("mirror_m2", s_i[1], s["di2"]),
        Term("mirror_m3", s_i[2], s["di3"]),
        Term("r1", res_unit_sigma(r1_ohm / R1_UNITS) / math.sqrt(R1_UNITS), s["dr1"]),
        Term("r2", res_unit_sigma(r2_ohm / R2_UNITS) / math.sqrt(R2_UNITS), s["dr2"]),
        # the residual trim: a uniform error over +-LSB/2 at the OTA's input
        Term("trim_residual", lsb_v / math.sqrt(12), s["dvoff"]),
        # the comparator's resolution: the comparator bench proves decisions right at half an LSB
        # (rows comparator_decision, comparator_resolve); below that the decision is taken as
        # uniformly uncertain over +-LSB/2, independent of the quantisation
        Term("comparator", (lsb_v / 2) / math.sqrt(3), s["dvoff"]),
    ]


def sigma_total(terms):
    return math.sqrt(sum(t.sigma_vref ** 2 for t in terms))


def yield_within(sigma_rel, window_rel=0.01):
    """Gaussian share of parts with |Vref - mean| <= window_rel * mean, sigma_rel = sigma / mean."""
    if not sigma_rel > 0:
        raise ModelError(f"sigma {sigma_rel} is not positive")
    return float(erf(window_rel / (sigma_rel * math.sqrt(2))))


# ---------------------------------------------------------------------------------- noise

def noise_weights(p, temp_c):
    """dVref per unit of each noise source at temp_c: VEB noise (V/V), R1 and R2's noise voltage
    (V/V), each branch's current noise (V/A), the OTA's input noise (V/V)."""
    s = sensitivities(p, temp_c)
    op = solve(p, temp_c)
    return {
        "q1": s["dveb1"], "q2": s["dveb2"], "q3": s["dveb3"],
        "r1": s["dr1"] / (op.i2 * p.r1(temp_c)),          # vn in series with R1: dr1 = vn/(I2 R1)
        "r2": s["dr2"] / (op.i3 * p.r2(temp_c)),
        "m1": s["di1"] / op.i1, "m2": s["di2"] / op.i2, "m3": s["di3"] / op.i3,
        "ota": s["dvoff"],
    }


def rf_temperature_factor(temp_c, rs):
    """Rf(T)/Rf(25 C) from the res_xhigh_po body's card coefficients (tc1 = -1.47e-3 - 5e-7 rs,
    tc2 = 2.7e-6, tnom = 25 C; rs the corner's sheet resistance), which ngspice drops (review R23)."""
    dt = temp_c - 25.0
    return 1 + (-1.47e-3 - 5e-7 * rs) * dt + 2.7e-6 * dt * dt


def filtered_rms(freqs, density_v2, f_pole, f_lo=1e3, f_hi=1e6):
    """RMS of a density (V^2/Hz) through the one-pole filter, trapezoids on the given points."""
    f = np.asarray(freqs, dtype=float)
    s = np.asarray(density_v2, dtype=float)
    if f.shape != s.shape or f.size < 2 or not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise ModelError("the noise density and its frequencies do not match or are not finite")
    if f[0] > f_lo * (1 + 1e-6) or f[-1] < f_hi * (1 - 1e-6):
        raise ModelError(f"the density covers {f[0]:.4g} to {f[-1]:.4g} Hz, not {f_lo:.4g} to {f_hi:.4g} Hz")
    keep = (f >= f_lo * (1 - 1e-6)) & (f <= f_hi * (1 + 1e-6))
    f, s = f[keep], s[keep]
    g = s / (1 + (f / f_pole) ** 2)
    return math.sqrt(float(np.sum(0.5 * (g[1:] + g[:-1]) * np.diff(f))))


def rf_thermal_v2(temp_c, rf, f_pole, f_lo=1e3, f_hi=1e6):
    """Rf's 4kTR at the filter's output from f_lo to f_hi (V^2): 4kT Rf fp (atan(f_hi/fp) - atan(f_lo/fp))."""
    return 4 * K_B * (temp_c + T_ZERO) * rf * f_pole * (math.atan(f_hi / f_pole) - math.atan(f_lo / f_pole))


def vref_noise_density(weights, spectra):
    """The density at VREF_CORE (V^2/Hz): each source's density times its weight squared, summed in
    power (the sources are independent). spectra: name -> density array on one frequency grid."""
    missing = [k for k in weights if k not in spectra]
    if missing:
        raise ModelError("no noise density for " + ", ".join(missing))
    total = None
    for k, w in weights.items():
        s = np.asarray(spectra[k], dtype=float)
        if not np.all(np.isfinite(s)) or np.any(s < 0):
            raise ModelError(f"the noise density of {k} is not finite and non-negative")
        total = s * w * w if total is None else total + s * w * w
    return total


# ---------------------------------------------------------------------------------- block results

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"


def read_figure(text, name):
    """The last `name = number` line of a block log; missing, garbled or not finite raises."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if not found:
        raise ModelError(f"no '{name} = ' line in the block log")
    if not re.fullmatch(_NUMBER, found[-1], re.I):
        raise ModelError(f"'{name} = {found[-1]}' is not a number")
    v = float(found[-1])
    if not math.isfinite(v):
        raise ModelError(f"'{name} = {found[-1]}' is not a finite number")
    return v


def read_table(text, columns, rows):
    """A block sweep written by ngspice's wrdata (wr_singlescale, wr_vecnames): a header line naming
    the columns, then one row of numbers a point. Returns {column: array}; a missing column, a row of
    the wrong width, a value that is not a finite number or a row count other than `rows` raises."""
    lines = [l for l in text.splitlines() if l.strip()]
    if not lines:
        raise ModelError("the block table is empty")
    head = lines[0].split()
    idx = []
    for c in columns:
        if c not in head:
            raise ModelError(f"the block table has no column '{c}' (it has {' '.join(head)})")
        idx.append(head.index(c))
    data = []
    for n, l in enumerate(lines[1:], 2):
        parts = l.split()
        if len(parts) != len(head):
            raise ModelError(f"line {n} of the block table has {len(parts)} fields, {len(head)} wanted")
        try:
            row = [float(x) for x in parts]
        except ValueError:
            raise ModelError(f"line {n} of the block table is not all numbers") from None
        if not all(math.isfinite(x) for x in row):
            raise ModelError(f"line {n} of the block table holds a value that is not finite")
        data.append(row)
    if len(data) != rows:
        raise ModelError(f"the block table has {len(data)} rows, {rows} wanted (a truncated sweep?)")
    arr = np.array(data)
    return {c: arr[:, i] for c, i in zip(columns, idx)}
