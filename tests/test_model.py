"""Tests of the error-and-noise model's own arithmetic (model/sievetrimref_model.py); no simulation.

The known answer: ideal exponential PNPs (VEB = VT ln(I/IS), the eight-unit bank VT ln(I/(8 IS))) and
linear resistors, where equation (1) has the closed form I2 R1 = VT ln(8/a) + VOFF (a = I2/I1), and
Vref = VT ln(I3/IS) + I3 R2 follows. Block results that are missing or garbled must raise.
"""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import sievetrimref_model as m  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
TEMPS = tuple(float(t) for t in range(-40, 86, 5))
CURRENTS = (1.0e-6, 1.75e-6, 2.5e-6, 3.25e-6, 4.0e-6)
IS = 2.0e-17
A, B, VOFF = 1.013, 0.987, 0.4e-3


def r1_of(t):
    return 21.0e3 * (1 + 1.2e-3 * (t - 27))


def r2_of(t):
    return 203.0e3 * (1 + 1.2e-3 * (t - 27))


def ideal(voff=VOFF, a=A, b=B):
    """The core with ideal PNPs and linear resistors, as block tables on the bench's grids."""
    def table(name, units):
        rows = tuple(tuple(m.vt(t) * math.log(i / (units * IS)) for i in CURRENTS) for t in TEMPS)
        return m.VebTable(name, TEMPS, CURRENTS, rows)
    const = lambda name, v: m.Curve(name, TEMPS, tuple([v] * len(TEMPS)))  # noqa: E731
    return m.CoreParams(
        q1=table("VEB1", 1), q2=table("VEB2", 8), q3=table("VEB3", 1),
        r1=m.Curve("R1", TEMPS, tuple(r1_of(t) for t in TEMPS)),
        r2=m.Curve("R2", TEMPS, tuple(r2_of(t) for t in TEMPS)),
        a=const("a", a), b=const("b", b), voff=const("VOFF", voff))


def closed_form(t, voff=VOFF, a=A, b=B):
    i1 = (m.vt(t) * math.log(8 / a) + voff) / (a * r1_of(t))
    i3 = b * i1
    return i1, m.vt(t) * math.log(i3 / IS) + i3 * r2_of(t)


@pytest.mark.parametrize("t", [-40.0, -12.5, 27.0, 61.3, 85.0])
def test_solve_matches_the_closed_form(t):
    op = m.solve(ideal(), t)
    i1, vref = closed_form(t)
    assert op.i1 == pytest.approx(i1, rel=1e-6)
    assert op.i2 == pytest.approx(A * i1, rel=1e-6)
    assert op.vref == pytest.approx(vref, rel=1e-6)
    # VB - VA is the offset: v(INP) - v(INN) with INP = VB, INN = VA
    assert op.vb - op.va == pytest.approx(VOFF, rel=1e-9)


def test_offset_moves_vref_by_the_equations_gain():
    """+1 mV of VOFF moves Vref by (R2/R1)(b/a) mV plus VEB3's log term, upward."""
    t = 27.0
    up = m.solve(ideal(voff=VOFF + 1e-3), t).vref - m.solve(ideal(), t).vref
    base = m.vt(t) * math.log(8 / A) + VOFF
    want = (r2_of(t) / r1_of(t)) * (B / A) * 1e-3 + m.vt(t) * math.log((base + 1e-3) / base)
    assert up > 0
    assert up == pytest.approx(want, rel=1e-6)
    # the model's own sensitivity: dVref/dVOFF = (R2/R1)(b/a) + VT/(I2 R1)
    s = m.sensitivities(ideal(), t)
    assert s["dvoff"] == pytest.approx(r2_of(t) / r1_of(t) * B / A + m.vt(t) / base, rel=1e-6)


def test_sensitivities_have_the_equations_signs_and_sizes():
    t = 27.0
    p = ideal()
    s = m.sensitivities(p, t)
    i1, _ = closed_form(t)
    dv_di = m.vt(t) / (B * i1) + r2_of(t)            # dVref/dI3
    assert s["dveb1"] == pytest.approx(dv_di * B / (A * r1_of(t)), rel=1e-6)
    assert s["dveb2"] == pytest.approx(-s["dveb1"], rel=1e-9)
    assert s["dveb3"] == pytest.approx(1.0, rel=1e-9)
    assert s["dr2"] == pytest.approx(B * i1 * r2_of(t), rel=1e-6)
    w = m.noise_weights(p, t)
    assert w["q3"] == pytest.approx(1.0, rel=1e-9)
    assert w["r2"] == pytest.approx(1.0, rel=1e-6)          # a voltage in series with R2 adds to Vref
    assert w["r1"] == pytest.approx(-w["ota"], rel=1e-6)    # in series with R1: the offset's opposite
    assert w["m3"] == pytest.approx(dv_di, rel=1e-6)


def test_worst_difference_takes_the_largest_magnitude_in_both_orders():
    model = [1.20, 1.21, 1.22]
    transistors = [1.2003, 1.2093, 1.2201]           # differences -0.3, +0.7, -0.1 mV
    assert m.worst_difference(model, transistors) == pytest.approx(0.7e-3, rel=1e-9)
    assert m.worst_difference(transistors, model) == pytest.approx(0.7e-3, rel=1e-9)
    # the largest magnitude is a negative difference in this order
    assert m.worst_difference([0.0, 0.0], [0.3, -0.7]) == pytest.approx(0.7)
    assert m.worst_difference([0.3, -0.7], [0.0, 0.0]) == pytest.approx(0.7)
    with pytest.raises(m.ModelError):
        m.worst_difference([1.0, 2.0], [1.0])
    with pytest.raises(m.ModelError):
        m.worst_difference([1.0, math.nan], [1.0, 2.0])


def test_sar_search_keeps_a_bit_while_the_offset_is_positive():
    lsb = 0.166e-3
    vos = [(40.5 - c) * lsb for c in range(64)]      # offset falls with the code, crosses at 40.5
    assert m.sar_search(vos) == 40
    assert m.sar_search(lambda c: vos[c]) == 40
    assert m.sar_search([-1.0] * 64) == 0
    assert m.sar_search([1.0] * 64) == 63
    with pytest.raises(m.ModelError):
        m.sar_search(vos[:63])
    with pytest.raises(m.ModelError):
        m.sar_search(lambda c: math.nan if c == 48 else vos[c])


def test_sar_search_with_the_half_lsb_shift_centres_the_residual():
    """The centring unit adds LSB/2 to what the comparison sees: the search keeps a bit while the
    run-mode offset is above -LSB/2, so the residual lies in (-LSB/2, +LSB/2], not in (0, +LSB]."""
    lsb = 0.166e-3
    for cross in (40.05, 40.3, 40.5, 40.7, 40.95):
        vos = [(cross - c) * lsb for c in range(64)]
        plain = m.sar_search(vos)
        centred = m.sar_search(vos, shift=lsb / 2)
        assert 0 < vos[plain] <= lsb
        assert -lsb / 2 < vos[centred] <= lsb / 2
        assert centred == plain + (1 if cross - plain > 0.5 else 0)


def test_yield_is_the_gaussian_share_in_the_window():
    assert m.yield_within(0.01 / 3) == pytest.approx(0.9973002039, rel=1e-9)
    assert m.yield_within(0.01) == pytest.approx(0.6826894921, rel=1e-9)
    with pytest.raises(m.ModelError):
        m.yield_within(0.0)


def test_mismatch_terms_sum_in_power():
    terms = [m.Term("x", 3e-3, 1.0), m.Term("y", 2e-3, -2.0)]
    assert m.sigma_total(terms) == pytest.approx(5e-3, rel=1e-12)
    # a very long unit is all body: the card's coefficient over the root of the area
    assert m.res_unit_sigma(1e12) == pytest.approx(2.06e-2 / math.sqrt(2.85 * 37), rel=1e-6)
    br = m.MirrorBranch("D", 8, 1, 4.0, 16.0)
    t = m.mismatch_terms(ideal(), 27.0, 9.0, 0.166e-3, r1_of(27.0), r2_of(27.0), [br, br, br])
    names = [x.name for x in t]
    assert len(set(names)) == len(names)
    trim = t[names.index("trim_residual")]
    assert trim.sigma == pytest.approx(0.166e-3 / math.sqrt(12), rel=1e-12)
    # a branch's current: gm/Id times its VT sigma, the card's coefficient over its whole gate area
    mir = t[names.index("mirror_m2")]
    assert mir.sigma == pytest.approx(9.0 * 5.856e-3 / math.sqrt(8 * 4 * 16), rel=1e-12)
    with pytest.raises(m.ModelError):
        m.mismatch_terms(ideal(), 27.0, 9.0, 0.166e-3, r1_of(27.0), r2_of(27.0), [br, br])


def mirror_netlist(strings, series, extra=""):
    """bgr_core's mirror as xschem netlists it: `strings` strings of `series` W4/L16 units a branch."""
    out = [".subckt bgr_core VDDA VSSA PG VA VB VREF_CORE"]
    for branch, drain in (("1", "D1"), ("2", "D2"), ("3", "VREF_CORE")):
        for k in range(1, strings + 1):
            nodes = ["VDDA"] + [f"m{branch}_{k}_{j}" for j in range(1, series)] + [drain]
            for j in range(series):
                out.append(f"XM{branch}_{k}_{j} {nodes[j + 1]} PG {nodes[j]} VDDA sky130_fd_pr__pfet_01v8 "
                           "L=16 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'")
                out.append("+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' sa=0 sb=0 sd=0 mult=1 m=1")
    out += ["XR1_1 r1_1 VB VSSA sky130_fd_pr__res_high_po W=2.85 L=37 mult=1", extra, ".ends"]
    return "\n".join(out)


def test_mirror_geometry_follows_the_drawn_strings():
    """Eight parallel units a branch (as landed), and sixteen strings of two in series (four times the
    gate area, the same W/L): the second's VT sigma is half the first's (Pelgrom: the whole area)."""
    g8 = m.mirror_geometry(mirror_netlist(8, 1))
    assert set(g8) == {"D1", "D2", "VREF_CORE"}
    assert (g8["D2"].strings, g8["D2"].series, g8["D2"].units) == (8, 1, 8)
    assert g8["D2"].sigma_vth == pytest.approx(5.856e-3 / math.sqrt(8 * 64), rel=1e-12)
    g32 = m.mirror_geometry(mirror_netlist(16, 2))
    assert (g32["VREF_CORE"].strings, g32["VREF_CORE"].series) == (16, 2)
    assert g32["D1"].sigma_vth == pytest.approx(g8["D1"].sigma_vth / 2, rel=1e-12)


def test_mirror_geometry_refuses_what_it_cannot_model():
    # a unit with m > 1 shares one draw
    with pytest.raises(m.ModelError):
        m.mirror_geometry(mirror_netlist(8, 1).replace("mult=1 m=1", "mult=1 m=2", 1))
    # a string of another length into one branch
    with pytest.raises(m.ModelError):
        m.mirror_geometry(mirror_netlist(8, 1, "XMX1 mx PG VDDA VDDA sky130_fd_pr__pfet_01v8 L=16 W=4\n"
                                               "XMX2 D1 PG mx VDDA sky130_fd_pr__pfet_01v8 L=16 W=4"))
    # a node inside a string that forks to two units
    with pytest.raises(m.ModelError):
        m.mirror_geometry(mirror_netlist(16, 2, "XMX1 D2 PG m2_1_1 VDDA sky130_fd_pr__pfet_01v8 L=16 W=4"))
    # a unit of another size
    with pytest.raises(m.ModelError):
        m.mirror_geometry(mirror_netlist(8, 1, "XMX1 D2 PG VDDA VDDA sky130_fd_pr__pfet_01v8 L=8 W=4"))
    with pytest.raises(m.ModelError):
        m.mirror_geometry(".subckt ota A B\n.ends")


def test_noise_integrals():
    f = np.logspace(3, 6, 61)
    flat = np.full(f.size, 1e-16)
    # a pole far above the band passes everything: the flat density over 1 kHz to 1 MHz
    assert m.filtered_rms(f, flat, 1e12) == pytest.approx(math.sqrt(1e-16 * (1e6 - 1e3)), rel=1e-9)
    # Rf's 4kTR through the pole, against the same trapezoids on a fine grid
    ff = np.logspace(3, 6, 20001)
    rf, fp, t = 16e6, 500.0, 27.0
    num = m.filtered_rms(ff, np.full(ff.size, 4 * m.K_B * (t + m.T_ZERO) * rf), fp) ** 2
    assert m.rf_thermal_v2(t, rf, fp) == pytest.approx(num, rel=1e-5)
    assert m.rf_temperature_factor(25.0, 2000.0) == 1.0
    with pytest.raises(m.ModelError):
        m.filtered_rms(f[:30], flat[:30], 500.0)            # stops at 31.6 kHz


def test_out_of_range_inputs_raise():
    p = ideal()
    with pytest.raises(m.ModelError):
        p.r1(90.0)
    with pytest.raises(m.ModelError):
        p.q1(5e-6, 27.0)
    with pytest.raises(m.ModelError):
        m.solve(ideal(voff=0.2), 27.0)                      # a current far beyond the swept 4 uA
    with pytest.raises(m.ModelError):
        m.Curve("x", (1.0, 2.0, 3.0, 4.0), (1.0, math.nan, 1.0, 1.0))
    with pytest.raises(m.ModelError):
        m.Curve("x", (1.0, 3.0, 2.0, 4.0), (1.0, 1.0, 1.0, 1.0))


def read(name):
    return open(os.path.join(CASES, name)).read()


def test_block_figures_are_read_or_raise():
    good = read("model_block_good.log")
    assert m.read_figure(good, "gm_id") == pytest.approx(9.41235)
    assert m.read_figure(good, "vos_t0") == pytest.approx(-3.11111e-05)      # the last line counts
    with pytest.raises(m.ModelError):
        m.read_figure(good, "vos_t1")                                         # no such line
    with pytest.raises(m.ModelError):
        m.read_figure(read("model_block_missing.log"), "gm_id")               # 'gm_id =' and nothing
    nan = read("model_block_nan.log")
    with pytest.raises(m.ModelError):
        m.read_figure(nan, "vos_t0")
    with pytest.raises(m.ModelError):
        m.read_figure(nan, "gm_id")                                           # '1.2.3'


def test_block_tables_are_read_or_raise():
    cols = ["tc", "ia", "ib", "ir"]
    t = m.read_table(read("model_table_good.dat"), cols, 3)
    assert t["ia"][1] == pytest.approx(8.1206042679e-07)
    assert list(t["tc"]) == [-40.0, -35.0, -30.0]
    with pytest.raises(m.ModelError):
        m.read_table(read("model_table_truncated.dat"), cols, 3)              # a sweep cut short
    with pytest.raises(m.ModelError):
        m.read_table(read("model_table_cut.dat"), cols, 3)                    # a row cut mid-line
    with pytest.raises(m.ModelError):
        m.read_table(read("model_table_nan.dat"), cols, 3)
    with pytest.raises(m.ModelError):
        m.read_table(read("model_table_good.dat"), cols + ["vos"], 3)         # a missing column
    with pytest.raises(m.ModelError):
        m.read_table("", cols, 3)
