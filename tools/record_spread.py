#!/usr/bin/env python3
"""The calibrated spread record: calmc's samples at tt, and the model's terms against the samples' blocks.

    python3 tools/record_spread.py [--samples N] [-j J] [--design-of COMMIT] OUT.md
    (make record-spread N=200 OUT=doc/records/spread.md)

Runs, from the project's root, on the models configuration (drawn cells extracted), outside CI:
  1. `signoff sim signoff/sievetrimref.toml calmc --corner tt --samples N -j J` (seeds 1 to N): each
     sample calibrated with the SAR in the loop (bench/calmc.sp): vref, the offsets before and after
     trim, the code, post_in_lsb;
  2. `signoff sim signoff/sievetrimref.toml model_samples --corner tt --samples M -j J`, M = min(N, 200)
     (seeds 1 to M, the same chips): each sample's block results (bench/model.py --predict): the mirror
     ratios, R1 and R2, each PNP's VEB at a fixed current, the model rule's code and residual, and the
     model's own weights dVref/dx at that sample's blocks;
  3. `signoff sim signoff/sievetrimref.toml model --corner tt`: the model's kit-coefficient sigma of
     each mismatch term (sigma_vref_pct, share_*_pct; model.mismatch_terms), no samples.
Writes the record as Markdown (a generated file: it names this script, the commands, the date and the
commit): sigma/mean of vref with its 95% interval (chi-square on the sigma, n - 1 degrees of freedom),
whether the spread rows are met (met only where the interval's upper end lies below the bound), the
codes, the offsets, the residuals' distribution, the per-term table, and every sample's row.

--design-of COMMIT: the record says the design is that of COMMIT, after checking that the circuit's
sources (cells/, spice/, layout/, rtl/, signoff/ and bench/'s decks) are the same at HEAD; the script
fails when they differ.

A failed run, a missing sample or a missing figure fails the script (non-zero exit) and writes no
record: N is never shrunk. The record is written when every sample is there; the exit status is then 2
when signoff reported a binding row missed (listed in the record), else 0.
"""
import argparse
import datetime
import math
import os
import re
import statistics
import subprocess
import sys
import time

from record_head import head

CFG = "signoff/sievetrimref.toml"
LIMITS = "signoff/sievetrimref.limits.toml"
OUT_DIR = "build/records/spread"
DESIGN_PATHS = ["cells", "spice", "layout", "rtl", "signoff", "bench/*.sp", "bench/*.inc", "bench/cosim"]
RUN_PATHS = DESIGN_PATHS + ["bench", "model", "tools", "Makefile"]
CALMC = ("vref", "vref_core_diff_mv", "vos_pre_mv", "vos_post_mv", "code", "post_in_lsb")
SENS = ("dveb1", "dveb2", "dveb3", "dr1", "dr2", "di1", "di2", "di3", "dvoff")
PREDICT = ("vref_cal", "code_pred", "vos_pre_mv", "vos_post_mv", "lsb_mv", "a27", "b27", "k_r2r1",
           "veb1_fix_mv", "veb2_fix_mv", "veb3_fix_mv", "r1_ohm", "r2_ohm", "gm_id_mirror") + \
          tuple("sens_" + s for s in SENS)
# the model's mismatch terms (model.mismatch_terms) in the record's groups
GROUPS = [("mirror ratios (M1, M2, M3)", ("mirror_m1", "mirror_m2", "mirror_m3")),
          ("R1, R2", ("r1", "r2")),
          ("PNPs (IS and beta, Q1, Q2, Q3)", ("pnp_is_q1", "pnp_is_q2", "pnp_is_q3",
                                              "pnp_bf_q1", "pnp_bf_q2", "pnp_bf_q3")),
          ("residual trim", ("trim_residual",)),
          ("comparator", ("comparator",))]


def fail(msg):
    sys.exit(f"error: {msg}")


def git(*args):
    return subprocess.run(["git", *args], capture_output=True, text=True)


def snapshot():
    """The commit and the uncommitted changes of every file that the runs read."""
    return (git("rev-parse", "HEAD").stdout, git("diff", "HEAD", "--", *RUN_PATHS).stdout)


def sim(args, folder, log):
    """One signoff sim into its own folder; returns the command, its exit status, its last lines and
    its time. The run's faults are judged by the caller from the samples' own logs."""
    cmd = ["signoff", "sim", CFG] + args + ["--out", folder]
    t0 = time.time()
    with open(log, "w") as out:
        rc = subprocess.call(cmd, stdout=out, stderr=subprocess.STDOUT)
    text = open(log).read()
    if "runs failed" in text:
        fail(f"{' '.join(cmd)}: a run failed; see {log}")
    return " ".join(cmd[:-2]), rc, text, time.time() - t0


def figures(path, names, what, optional=()):
    """The `name = number` lines of a sample's log; a missing or non-finite figure fails (an optional
    one is taken when it is there)."""
    if not os.path.isfile(path):
        fail(f"{what}: {path} is missing")
    found = {}
    for k, v in re.findall(r"^(\w+) = (\S+)\s*$", open(path).read(), re.M):
        try:
            found[k] = float(v)
        except ValueError:
            pass
    out = {}
    for n in names:
        if n not in found or not math.isfinite(found[n]):
            fail(f"{what}: no finite '{n} = ' line in {path}")
        out[n] = found[n]
    for n in optional:
        if n in found and math.isfinite(found[n]):
            out[n] = found[n]
    return out


def samples(folder, bench, n, log, names, optional=()):
    rows = []
    for k in range(1, n + 1):
        d = os.path.join(folder, "spec", bench, f"tt_sample_{k}")
        if not os.path.isdir(d):
            fail(f"{bench}: sample {k} is missing ({d})")
        rows.append(figures(os.path.join(d, log), names, f"{bench} sample {k}", optional))
    extra = [e for e in os.listdir(os.path.join(folder, "spec", bench)) if e.startswith("tt_sample_")
             and int(e.rsplit("_", 1)[1]) > n]
    if extra:
        fail(f"{bench}: more samples than {n} in {folder} ({len(extra)} more)")
    return rows


def stretch_rows():
    """The names of the stretch rows (printed, gating nothing) of the configuration and its limits."""
    import tomllib
    names = set()
    for path in (CFG, LIMITS):
        with open(path, "rb") as fh:
            names |= {r["name"] for r in tomllib.load(fh).get("spec", []) if r.get("stretch")}
    return names


def missed_rows(text):
    """signoff's row lines that are neither met nor merely measured, stretch rows left out."""
    stretch = stretch_rows()
    out = []
    for line in text.splitlines():
        m = re.match(r"row (\S+), (\w+)", line)
        if m and m.group(2) not in ("met", "measured") and m.group(1) not in stretch:
            out.append(line)
    return out


def limits():
    import tomllib
    with open(LIMITS, "rb") as fh:
        rows = {r["name"]: r for r in tomllib.load(fh)["spec"]}
    return rows["cal_spread"]["max"], rows["cal_spread_stretch"]["max"]


def lsb_of_calmc():
    m = re.search(r"^\.param lsb_mv\s*=\s*(\S+)", open("bench/calmc.sp").read(), re.M)
    if not m:
        fail("bench/calmc.sp has no .param lsb_mv")
    return float(m.group(1))


def sigma_interval(sd, n, level=0.95):
    """The chi-square interval of a normal sigma from n samples (n - 1 degrees of freedom)."""
    from scipy.stats import chi2
    lo = math.sqrt((n - 1) * sd * sd / chi2.ppf(1 - (1 - level) / 2, n - 1))
    hi = math.sqrt((n - 1) * sd * sd / chi2.ppf((1 - level) / 2, n - 1))
    return lo, hi


def stats(xs):
    return statistics.mean(xs), statistics.stdev(xs), min(xs), max(xs)


def verdict(hi_rel, bound):
    if hi_rel < bound:
        return "met (the interval's upper end lies below the bound)"
    return "not met (the interval's upper end does not lie below the bound)"


def histogram(xs, lo, width, fmt):
    """Rows 'bin | count' over the bins that xs reach, bins [lo + k w, lo + (k + 1) w)."""
    k0 = math.floor((min(xs) - lo) / width)
    k1 = math.floor((max(xs) - lo) / width)
    rows = []
    for k in range(k0, k1 + 1):
        a, b = lo + k * width, lo + (k + 1) * width
        c = sum(1 for x in xs if a <= x < b)
        rows.append(f"| {a:{fmt}} to {b:{fmt}} | {c} | {'#' * c} |")
    return rows


def model_terms(text):
    """The model bench's kit-coefficient sigma at Vref (V) of each term, from sigma_vref_pct, its
    Vref and the shares."""
    f = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M)}
    for n in ("sigma_vref_pct", "vref27_model_v", "gm_id_mirror", "lsb27_mv", "sens_voff",
              "sigma_vt_branch_mv", "mirror_series", "mirror_m1_units"):
        if n not in f:
            fail(f"the model bench printed no {n}")
    total = f["sigma_vref_pct"] / 100 * f["vref27_model_v"]
    terms = {}
    for _, names in GROUPS:
        for n in names:
            if f"share_{n}_pct" not in f:
                fail(f"the model bench printed no share_{n}_pct")
            terms[n] = total * math.sqrt(f[f"share_{n}_pct"] / 100)
    return total, terms, f


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("out")
    ap.add_argument("--samples", type=int, default=200)
    ap.add_argument("-j", type=int, default=3)
    ap.add_argument("--design-of")
    ap.add_argument("--design-note", default="")
    args = ap.parse_args()
    n = args.samples
    if n < 100:
        print(f"note: {n} samples; the per-term comparison asks for at least 100", file=sys.stderr)
    if n < 3:
        fail("at least 3 samples")
    m_n = min(n, 200)
    commit = head()
    start = snapshot()
    design = ""
    if args.design_of:
        full = git("rev-parse", "--short", args.design_of).stdout.strip()
        if not full:
            fail(f"no commit {args.design_of}")
        diff = git("diff", "--stat", args.design_of, "--", *DESIGN_PATHS)
        if diff.returncode != 0 or diff.stdout.strip():
            fail(f"the circuit's sources differ from {args.design_of}:\n{diff.stdout}{diff.stderr}")
        if "uncommitted" in commit:
            dirty = git("diff", "--stat", "HEAD", "--", *DESIGN_PATHS).stdout.strip()
            if dirty:
                fail(f"the circuit's sources have uncommitted changes:\n{dirty}")
        design = (f"The design is that of commit {full}{args.design_note}: its sources "
                  f"({', '.join(DESIGN_PATHS)}) are the same at this commit (git diff {full} is empty "
                  "for them).")
    os.makedirs(OUT_DIR, exist_ok=True)
    f_calmc, f_pred, f_model = (os.path.join(OUT_DIR, x) for x in ("calmc", "model_samples", "model"))
    cmd1, rc1, log1, t1 = sim(["calmc", "--corner", "tt", "--samples", str(n), "-j", str(args.j)],
                              f_calmc, os.path.join(OUT_DIR, "calmc.log"))
    cal = samples(f_calmc, "calmc", n, "run.log", CALMC)
    cmd2, rc2, log2, t2 = sim(["model_samples", "--corner", "tt", "--samples", str(m_n), "-j",
                               str(args.j)], f_pred, os.path.join(OUT_DIR, "model_samples.log"))
    pred = samples(f_pred, "model_samples", m_n, "command.log", PREDICT, ("half_lsb", "half_mv"))
    cmd3, rc3, log3, t3 = sim(["model", "--corner", "tt"], f_model, os.path.join(OUT_DIR, "model.log"))
    mlog = os.path.join(f_model, "spec", "model", "tt", "command.log")
    if not os.path.isfile(mlog):
        cands = [os.path.join(r, "command.log") for r, _, fs in os.walk(os.path.join(f_model, "spec"))
                 if "command.log" in fs]
        if len(cands) != 1:
            fail(f"no single model run log under {f_model}/spec ({cands})")
        mlog = cands[0]
    k_total, k_terms, mfig = model_terms(open(mlog).read())
    missed = missed_rows(log1) + missed_rows(log2) + missed_rows(log3)
    if rc1 or rc2 or rc3:
        if not missed:
            fail(f"signoff exited {rc1}, {rc2}, {rc3} with no row missed; see {OUT_DIR}/*.log")
    if snapshot() != start:
        fail(f"the commit, or a file that the runs read, changed during the runs (from {commit})")

    bound, stretch = limits()
    lsb = lsb_of_calmc()
    vref = [r["vref"] for r in cal]
    v_mean, v_sd, v_lo, v_hi = stats(vref)
    rel = v_sd / v_mean
    i_lo, i_hi = sigma_interval(v_sd, n)
    pre = [r["vos_pre_mv"] for r in cal]
    post = [r["vos_post_mv"] for r in cal]
    codes = [int(round(r["code"])) for r in cal]
    inl = [int(round(r["post_in_lsb"])) for r in cal]
    out_lsb = [k + 1 for k, v in enumerate(inl) if v != 1]
    post_lsb = [p / lsb for p in post]
    lines = [
        "# The calibrated spread at tt: calmc's samples, and the model's terms against their blocks",
        "",
        f"Generated by tools/record_spread.py (`make record-spread N={n}`) on {datetime.date.today()} "
        f"at commit {commit}; do not edit by hand. {design}",
        "",
        "Commands (each run in its own folder under build/records/spread/, seeds 1 to the sample "
        "count, the drawn cells bgr_core, ota and trim_dac their extracted netlists):",
        "",
        f"    {cmd1}        ({t1 / 60:.1f} min)",
        f"    {cmd2}        ({t2 / 60:.1f} min)",
        f"    {cmd3}        ({t3 / 60:.1f} min)",
        "",
        "## Calibrated Vref (calmc, "
        f"{n} samples)",
        "",
        "Each sample is one fixed seed of the kit's mismatch at the typical corner (1.8 V, 27 C), "
        "calibrated with the SAR in the loop (bench/calmc.sp); vref is v(VREF) averaged over the "
        "last 2 us, 10 us after READY.",
        "",
        f"- mean {v_mean:.6f} V, sigma {v_sd * 1e3:.4f} mV (n - 1), least {v_lo:.5f} V, greatest "
        f"{v_hi:.5f} V",
        f"- sigma/mean {rel:.6f}; 95% interval of the sigma (chi-square, {n - 1} degrees of freedom) "
        f"{i_lo / v_mean:.6f} to {i_hi / v_mean:.6f}",
        f"- 3 sigma {300 * rel:.3f}% of the mean (interval {300 * i_lo / v_mean:.3f}% to "
        f"{300 * i_hi / v_mean:.3f}%)",
        f"- binding row cal_spread (sigma/mean at most {bound}, 1.0% at 3 sigma): "
        f"{verdict(i_hi / v_mean, bound)}",
        f"- stretch cal_spread_stretch (sigma/mean at most {stretch}, 0.5% at 3 sigma): "
        f"{verdict(i_hi / v_mean, stretch)}",
        "",
    ]
    if missed:
        lines += ["Binding rows that signoff reported missed in these runs:", ""] + \
                 [f"    {x}" for x in missed] + [""]
    lines += ["### Codes found", "", "| code | samples | |", "|---|---|---|"]
    for c in sorted(set(codes)):
        k = codes.count(c)
        lines.append(f"| {c} | {k} | {'#' * k} |")
    p_mean, p_sd, p_lo, p_hi = stats(pre)
    q_mean, q_sd, q_lo, q_hi = stats(post)
    lines += [
        "",
        "### Offsets before and after trim",
        "",
        "v(INP) - v(INN) of the closed loop, before trim (the 2 us before HOLD rises, mid code) and "
        f"after (the last 2 us), in mV; one LSB at the OTA input is taken as {lsb} mV (bench/calmc.sp's "
        "lsb_mv, the trim_dac bench's figure at tt).",
        "",
        "| | mean | sigma | least | greatest |",
        "|---|---|---|---|---|",
        f"| before trim (mV) | {p_mean:.4f} | {p_sd:.4f} | {p_lo:.4f} | {p_hi:.4f} |",
        f"| after trim (mV) | {q_mean:.4f} | {q_sd:.4f} | {q_lo:.4f} | {q_hi:.4f} |",
        f"| after trim (LSB) | {q_mean / lsb:.3f} | {q_sd / lsb:.3f} | {q_lo / lsb:.3f} | "
        f"{q_hi / lsb:.3f} |",
        "",
        f"Within one LSB after trim (post_in_lsb): {sum(inl)} of {n} samples "
        f"({100 * sum(inl) / n:.1f}%)" + (
            "; not within: " + ", ".join(f"sample {k} ({post[k - 1]:.4f} mV)" for k in out_lsb)
            if out_lsb else "; every sample is within.") ,
        "",
        f"After trim, {sum(1 for x in post if x < -lsb / 2)} of {n} samples lie below -0.5 LSB, "
        f"{sum(1 for x in post if -lsb / 2 <= x < 0)} from -0.5 LSB to zero, "
        f"{sum(1 for x in post if 0 <= x <= lsb / 2)} from zero to +0.5 LSB, "
        f"{sum(1 for x in post if lsb / 2 < x <= lsb)} from +0.5 to +1 LSB and "
        f"{sum(1 for x in post if x > lsb)} above +1 LSB. A search that keeps a bit while the offset "
        "at the trial code is positive ends on the last code with a positive offset: its residual "
        "lies in (0, +1] LSB, mean +0.5 LSB, sigma 0.289 LSB (uniform); one that keeps a bit while "
        "the offset is above -0.5 LSB (trim_dac's centring unit in CMP) gives (-0.5, +0.5] LSB, mean 0.",
        "",
        "Residuals after trim, in LSB (calmc, the transistors' search):",
        "",
        "| LSB | samples | |", "|---|---|---|",
    ]
    lines += histogram(post_lsb, 0.0, 0.1, "+.1f")

    # ------------------------------------------------------------------ the model's terms
    pc = cal[:m_n]
    mean = lambda key: statistics.mean(r[key] for r in pred)  # noqa: E731
    a_m, b_m, r1_m, r2_m = mean("a27"), mean("b27"), mean("r1_ohm"), mean("r2_ohm")
    veb_m = [mean(f"veb{k}_fix_mv") for k in (1, 2, 3)]
    post_pred_m = mean("vos_post_mv")
    post_cal_m = statistics.mean(r["vos_post_mv"] for r in pc)
    contrib = {"mirror": [], "r": [], "pnp": [], "rule": [], "loop": []}
    for r, c in zip(pred, pc):
        contrib["mirror"].append(r["sens_di2"] * (r["a27"] / a_m - 1) + r["sens_di3"] * (r["b27"] / b_m - 1))
        contrib["r"].append(r["sens_dr1"] * (r["r1_ohm"] / r1_m - 1) + r["sens_dr2"] * (r["r2_ohm"] / r2_m - 1))
        contrib["pnp"].append(sum(r[f"sens_dveb{k}"] * (r[f"veb{k}_fix_mv"] - veb_m[k - 1]) * 1e-3
                                  for k in (1, 2, 3)))
        contrib["rule"].append(r["sens_dvoff"] * (r["vos_post_mv"] - post_pred_m) * 1e-3)
        contrib["loop"].append(r["sens_dvoff"] * (c["vos_post_mv"] - post_cal_m) * 1e-3)
    sd = {k: statistics.stdev(v) for k, v in contrib.items()}
    sd["comparator"] = math.sqrt(max(0.0, sd["loop"] ** 2 - sd["rule"] ** 2))
    sens_sum = max(abs(r["sens_di1"] + r["sens_di2"] + r["sens_di3"]) for r in pred)
    kit = {label: math.sqrt(sum(k_terms[t] ** 2 for t in names)) for label, names in GROUPS}
    labels = [g[0] for g in GROUPS]
    meas = {labels[0]: sd["mirror"], labels[1]: sd["r"], labels[2]: sd["pnp"], labels[3]: sd["rule"],
            labels[4]: sd["comparator"]}
    how = {labels[0]: "dVref/d(I2) (a/mean - 1) + dVref/d(I3) (b/mean - 1) (a = I2/I1, b = I3/I1; "
                      "the three branch weights sum to zero)",
           labels[1]: "dVref/dR1 (R1/mean - 1) + dVref/dR2 (R2/mean - 1)",
           labels[2]: "sum over Q1, Q2, Q3 of dVref/dVEB (VEB - mean), VEB at 2.5 uA",
           labels[3]: "dVref/dVOFF (vos_post - mean): the model rule's residual at the code it finds "
                      "(ideal decision, model_samples)",
           labels[4]: "sqrt(sigma(in the loop)^2 - sigma(model rule)^2), the loop's residual being "
                      "calmc's vos_post taken to Vref the same way"}
    cal_sd_m = statistics.stdev(r["vref"] for r in pc)
    meas_sum = math.sqrt(sd["mirror"] ** 2 + sd["r"] ** 2 + sd["pnp"] ** 2 + sd["loop"] ** 2)
    lin = [sum(contrib[k][i] for k in ("mirror", "r", "pnp", "loop")) for i in range(m_n)]
    lin_sd = statistics.stdev(lin)
    dev = [c["vref"] - statistics.mean(x["vref"] for x in pc) for c in pc]
    resid_sd = statistics.stdev([d - l for d, l in zip(dev, lin)])
    corr = statistics.correlation(dev, lin)
    vcal = [r["vref_cal"] for r in pred]
    vcal_sd = statistics.stdev(vcal)
    dvc = [r["vref_cal"] - c["vref"] for r, c in zip(pred, pc)]
    same_code = sum(1 for r, c in zip(pred, pc) if int(round(r["code_pred"])) == int(round(c["code"])))
    code_diff = [int(round(r["code_pred"])) - int(round(c["code"])) for r, c in zip(pred, pc)]
    s_a = statistics.stdev(r["a27"] for r in pred) / a_m
    s_b = statistics.stdev(r["b27"] for r in pred) / b_m
    s_k = statistics.stdev(r["k_r2r1"] for r in pred) / mean("k_r2r1")
    s_vt_branch = mfig["sigma_vt_branch_mv"] * 1e-3
    s_i = mfig["gm_id_mirror"] * s_vt_branch
    agree = [(r, c) for r, c in zip(pred, pc) if int(round(r["code_pred"])) == int(round(c["code"]))]
    dva = [r["vref_cal"] - c["vref"] for r, c in agree]
    halves = [r["half_lsb"] for r in pred if "half_lsb" in r]
    ratio = meas_sum / cal_sd_m
    lines += [
        "",
        f"## The model's terms beside the samples' blocks ({m_n} samples)",
        "",
        "Kit: each term's sigma at Vref from the kit's mismatch coefficients and the drawn areas, taken "
        "to Vref by the nominal model's weights (model.mismatch_terms; the model bench at tt: "
        f"sigma_vref_pct {mfig['sigma_vref_pct']:.4g}, gm/Id {mfig['gm_id_mirror']:.4g} /V, the mirror "
        f"as drawn {int(mfig['mirror_m1_units'])} units a branch, {int(mfig['mirror_series'])} in series "
        f"a string, VT sigma {mfig['sigma_vt_branch_mv']:.4g} mV a branch, LSB "
        f"{mfig['lsb27_mv']:.4g} mV, dVref/dVOFF {mfig['sens_voff']:.4g}). Samples: the same term from "
        f"the block results of seeds 1 to {m_n} (bench/model.py --predict: the chips of calmc's seeds), "
        "each sample's deviation from the samples' mean taken to Vref by that sample's own model "
        "weights, then its sigma (n - 1) over the samples.",
        "",
        "| term | kit sigma (mV at Vref) | samples' sigma (mV at Vref) | samples / kit | samples' block figure |",
        "|---|---|---|---|---|",
    ]
    for label in labels:
        k, s = kit[label], meas[label]
        lines.append(f"| {label} | {k * 1e3:.4f} | {s * 1e3:.4f} | {s / k:.3f} | {how[label]} |")
    k_rc = math.hypot(kit[labels[3]], kit[labels[4]])
    lines += [
        f"| residual trim and comparator together | {k_rc * 1e3:.4f} | {sd['loop'] * 1e3:.4f} | "
        f"{sd['loop'] / k_rc:.3f} | calmc's vos_post, in the loop |",
        f"| sum in power | {k_total * 1e3:.4f} | {meas_sum * 1e3:.4f} | {meas_sum / k_total:.3f} | "
        "mirror, R1 and R2, PNPs, the loop's residual |",
        "",
        f"Against calmc's own sigma of the same {m_n} samples, {cal_sd_m * 1e3:.4f} mV (sigma/mean "
        f"{cal_sd_m / statistics.mean(r['vref'] for r in pc):.6f}): the samples' sum in power is "
        f"{100 * (ratio - 1):+.1f}% off ({'within' if abs(ratio - 1) <= 0.10 else 'not within'} 10%), "
        f"the kit's sum {100 * (k_total / cal_sd_m - 1):+.1f}% "
        f"({'within' if abs(k_total / cal_sd_m - 1) <= 0.10 else 'not within'} 10%).",
        "",
        "Checks on the same samples:",
        "",
        f"- the sum of each sample's terms (not in power: it keeps the samples' covariances) has sigma "
        f"{lin_sd * 1e3:.4f} mV; its correlation with calmc's vref is {corr:.4f}, and what it leaves "
        f"of calmc's vref has sigma {resid_sd * 1e3:.4f} mV",
        f"- the model's calibrated Vref (vref_cal: the solved model on the sample's blocks at the rule's "
        f"code) has sigma {vcal_sd * 1e3:.4f} mV; vref_cal - calmc's vref: mean "
        f"{statistics.mean(dvc) * 1e3:+.4f} mV, sigma {statistics.stdev(dvc) * 1e3:.4f} mV; over the "
        f"{len(agree)} samples where the rule's code is the transistors', mean "
        f"{statistics.mean(dva) * 1e3:+.4f} mV, sigma "
        f"{(statistics.stdev(dva) if len(dva) > 1 else math.nan) * 1e3:.4f} mV (a code apart moves "
        "Vref by one LSB times dVref/dVOFF)",
        f"- the model rule's code equals the transistors' in {same_code} of {m_n} samples; rule minus "
        "transistors: " + ", ".join(f"{d:+d} in {code_diff.count(d)}" for d in sorted(set(code_diff))),
        f"- mirror ratios: sigma of I2/I1 {100 * s_a:.4f}%, of I3/I1 {100 * s_b:.4f}%, against the "
        f"kit's {100 * math.sqrt(2) * s_i:.4f}% for each (sqrt(2) x gm/Id x the branch's VT sigma "
        f"{s_vt_branch * 1e3:.4f} mV); R2/R1 {100 * s_k:.4f}%",
        f"- the three branch weights dVref/dI sum to at most {sens_sum:.1e} in any sample (as printed, 8 digits; zero: a "
        "common change of the three currents moves nothing)",
        f"- the model rule's residual (model_samples' vos_post): mean {post_pred_m:.4f} mV, sigma "
        f"{statistics.stdev(r['vos_post_mv'] for r in pred):.4f} mV, least "
        f"{min(r['vos_post_mv'] for r in pred):.4f}, greatest {max(r['vos_post_mv'] for r in pred):.4f}"
        f"; the loop's (calmc, the same samples): mean {post_cal_m:.4f} mV, sigma "
        f"{statistics.stdev(r['vos_post_mv'] for r in pc):.4f} mV",
    ] + ([f"- the centring unit's shift of the comparison at the found code (model_samples' half_lsb): "
          f"mean {statistics.mean(halves):.4f} LSB, least {min(halves):.4f}, greatest {max(halves):.4f}"]
         if halves else []) + [
        "",
        "Residuals of the model's rule, in LSB (its own step a sample):",
        "",
        "| LSB | samples | |", "|---|---|---|",
    ]
    lines += histogram([r["vos_post_mv"] / r["lsb_mv"] for r in pred], 0.0, 0.1, "+.1f")
    lines += [
        "",
        "## Every sample",
        "",
        "calmc's figures, and bench/model.py --predict's on the same seed where it ran (code_pred, "
        "vref_cal, the rule's residual).",
        "",
        "| sample | code | vref (V) | vos_pre (mV) | vos_post (mV) | vos_post (LSB) | in one LSB | "
        "vref_core_diff (mV) | code_pred | vref_cal (V) | rule's vos_post (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for k, r in enumerate(cal):
        p = pred[k] if k < m_n else None
        tail = (f"{int(round(p['code_pred']))} | {p['vref_cal']:.6f} | {p['vos_post_mv']:.4f}"
                if p else "- | - | -")
        lines.append(f"| {k + 1} | {codes[k]} | {r['vref']:.5f} | {r['vos_pre_mv']:.4f} | "
                     f"{r['vos_post_mv']:.4f} | {r['vos_post_mv'] / lsb:+.3f} | {inl[k]} | "
                     f"{r['vref_core_diff_mv']:.3f} | {tail} |")
    lines.append("")
    with open(args.out, "w") as fh:
        fh.write("\n".join(lines))
    print(f"wrote {args.out}: sigma/mean {rel:.6f} (95% {i_lo / v_mean:.6f} to {i_hi / v_mean:.6f}) "
          f"over {n} samples; stretch {'met' if i_hi / v_mean < stretch else 'not met'}; per-term sum "
          f"{100 * (ratio - 1):+.1f}% of calmc")
    if missed:
        sys.exit(2)


if __name__ == "__main__":
    sys.path.insert(0, os.getcwd())
    main()
