#!/usr/bin/env python3
"""sievetrimref datasheet curves: runs the plot decks under bench/plots/ through `signoff sim` and draws
the datasheet's PNGs into doc/plots/ (run by `make datasheet`; the PNGs are committed beside this file,
each naming the commit it was made at in its title line).

  vref_temp.png    VREF against temperature at tt, ss_cold and ff_hot, each with the code that the
                   start-up deck found at that corner held (bench/plots/startup_wave.sp, vref_temp.sp)
  startup.png      start-up and calibration at ss_cold (bench/plots/startup_wave.sp)
  spread.png       the calibrated VREF of the calmc bench's mismatch samples (30 or more: a signoff
                   run's 30, or the spread record's 200), with the sigma's 95% chi-square interval,
                   and their OTA offsets before and after trim, read from a run folder (--run, default
                   build/signoff/sievetrimref: the calmc bench's per-sample logs spec/calmc/tt_sample_N)
  psrr_loop.png    PSRR at VREF and the OTA loop's gain and phase against frequency, three corners
  noise.png        output noise density at VREF, three corners (pole corrected, Rf's 4kTR apart)

Every run that fails, every file or figure that is missing, stops the script with an error.
"""
import argparse
import glob
import os
import re
import shutil
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy.stats import chi2  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
from record_head import head  # noqa: E402

CONFIG = "signoff/sievetrimref.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
OUT = "doc/plots"
WORK = "build/plots"


def die(msg):
    sys.stderr.write(f"error: {msg}\n")
    sys.exit(1)


def sim(bench, corner, at=None):
    """Run one plot deck at one corner; copy its folder to build/plots/BENCH/CORNER; return its log."""
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    if at:
        cmd += ["--at", at]
    print("run:", " ".join(cmd), flush=True)
    r = subprocess.run(cmd, capture_output=True, text=True)
    # the run's folder: CORNER, or CORNER_KEY_VALUE with --at (a value as signoff writes it, 32.0)
    found = glob.glob(f"build/signoff/sievetrimref.sim.{bench}/spec/{bench}/{corner}") + \
        glob.glob(f"build/signoff/sievetrimref.sim.{bench}/spec/{bench}/{corner}_*")
    src = found[0] if len(found) == 1 else ""
    if r.returncode != 0 or not os.path.isdir(src):
        die(f"{' '.join(cmd)} failed (exit {r.returncode}, run folders {found}):\n{r.stdout[-2000:]}{r.stderr[-2000:]}")
    dst = os.path.join(WORK, bench, corner)
    shutil.rmtree(dst, ignore_errors=True)
    shutil.copytree(src, dst)
    log = open(os.path.join(dst, "run.log")).read()
    if re.search(r"^(Error|.*fatal)", log, re.M | re.I):
        die(f"{bench} at {corner}: an ngspice error in {dst}/run.log")
    return dst, log


def figure(log, name, where):
    m = re.findall(rf"^{name} = (\S+)", log, re.M)
    if not m:
        die(f"no '{name} = ' line in {where}")
    return float(m[-1])


def table(path, ncols):
    """wrdata with one scale and vector names: a header line, then columns."""
    if not os.path.isfile(path):
        die(f"{path} is missing")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] < ncols or len(data) < 3:
        die(f"{path}: expected at least {ncols} columns and 3 rows, got {data.shape}")
    return data


def commit():
    """The commit the pictures are made at (tools/record_head.py, as the generated records name it)."""
    c = head()
    if c.startswith("unknown"):
        die("not in a git work tree")
    return c


def startup_and_vref(tag):
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    codes = {}
    for c in CORNERS:
        d, log = sim("plot_startup", c)
        codes[c] = int(round(figure(log, "code", d)))
        if c == "ss_cold":
            draw_startup(table(os.path.join(d, "startup_wave.txt"), 9), codes[c], tag)
        d, log = sim("plot_vref_temp", c, at=f"code={codes[c]}")
        t = table(os.path.join(d, "vref_temp.txt"), 2)
        v = t[:, 1]
        box = (v.max() - v.min()) / np.interp(27, t[:, 0], v) / 125 * 1e6
        ax.plot(t[:, 0], v * 1e3, color=COLOURS[c], marker=".",
                label=f"{c}, code {codes[c]}: {box:.1f} ppm/C")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("VREF (mV)")
    ax.set_title(f"VREF against temperature, the code found at the corner held\n{tag}", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "vref_temp.png"), dpi=100)
    plt.close(fig)
    return codes


def draw_startup(t, code, tag):
    s = t[:, 0] * 1e6
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True,
                                 gridspec_kw={"height_ratios": [2, 1]})
    a1.plot(s, t[:, 1], label="VDDA", color="grey")
    a1.plot(s, t[:, 2], label="VREF", color="tab:blue")
    a1.plot(s, t[:, 4], label="PG", color="tab:orange")
    a1.plot(s, t[:, 5], label="READY", color="tab:red", lw=0.8)
    a1.plot(s, t[:, 6] * 0.9, label="HOLD (x0.9)", color="tab:purple", lw=0.8)
    a1.set_ylabel("V")
    a1.legend(fontsize=7, ncol=3)
    a1.grid(alpha=0.3)
    a1.set_title(f"Start-up and calibration at ss_cold, 200 us ramp: code {code}\n{tag}", fontsize=9)
    a2.step(s, t[:, 8], where="post", color="k")
    a2.set_ylabel("TRIM code")
    a2.set_xlabel("time (us)")
    a2.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "startup.png"), dpi=100)
    plt.close(fig)


def spread(run, tag):
    logs = sorted(glob.glob(os.path.join(run, "spec", "calmc", "tt_sample_*", "run.log")))
    n = len(logs)
    if n < 30:
        die(f"{run}/spec/calmc: expected 30 or more samples' logs, found {n}")
    dirs = {os.path.basename(os.path.dirname(p)) for p in logs}
    if dirs != {f"tt_sample_{k}" for k in range(1, n + 1)}:
        die(f"{run}/spec/calmc: the samples are not seeds 1 to {n}")
    vref, pre, post = [], [], []
    for p in logs:
        log = open(p).read()
        vref.append(figure(log, "vref", p))
        pre.append(figure(log, "vos_pre_mv", p))
        post.append(figure(log, "vos_post_mv", p))
    vref, pre, post = map(np.array, (vref, pre, post))
    m, s = vref.mean(), vref.std(ddof=1)
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8.0, 3.4))
    a1.hist((vref - m) / m * 100, bins=10, color="tab:blue")
    a1.set_xlabel("calibrated VREF - mean (%)")
    a1.set_ylabel("samples")
    # the sigma's 95% interval from the chi-square law with n - 1 degrees of freedom
    lo = s * np.sqrt((n - 1) / chi2.ppf(0.975, n - 1))
    hi = s * np.sqrt((n - 1) / chi2.ppf(0.025, n - 1))
    a1.set_title(f"{n} samples, tt: 3 sigma = {300 * s / m:.2f}% (95%: {300 * lo / m:.2f}-"
                 f"{300 * hi / m:.2f}%; limit 1.0%)", fontsize=8)
    bins = np.linspace(min(pre.min(), post.min()), max(pre.max(), post.max()), 16)
    a2.hist(pre, bins=bins, alpha=0.6, label=f"before trim, sigma {pre.std(ddof=1):.2f} mV")
    a2.hist(post, bins=bins, alpha=0.6, label=f"after trim, sigma {post.std(ddof=1):.3f} mV")
    a2.set_xlabel("OTA input offset (mV)")
    a2.legend(fontsize=7)
    fig.suptitle(f"Calibrated spread and offsets, calmc samples of {tag}", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "spread.png"), dpi=100)
    plt.close(fig)
    return m, s


def psrr_loop(tag):
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(9.0, 3.6))
    a3 = a2.twinx()
    for c in CORNERS:
        d, _ = sim("plot_psrr", c)
        p = table(os.path.join(d, "psrr_ac.txt"), 2)
        a1.semilogx(p[:, 0], p[:, 1], color=COLOURS[c], label=c)
        d, log = sim("plot_loop", c)
        g = table(os.path.join(d, "loop_ac.txt"), 3)
        pm = figure(log, "pm_deg", d)
        a2.semilogx(g[:, 0], g[:, 1], color=COLOURS[c], label=f"{c}: PM {pm:.1f} deg")
        a3.semilogx(g[:, 0], g[:, 2], color=COLOURS[c], ls="--", lw=0.8)
    a1.axhline(35, color="k", lw=0.6, ls=":")
    a1.set_xlabel("frequency (Hz)")
    a1.set_ylabel("PSRR at VREF (dB)")
    a1.set_title("PSRR, run mode, mid code (limit 35 dB at 1 MHz)", fontsize=9)
    a1.grid(alpha=0.3, which="both")
    a1.legend(fontsize=7)
    a2.set_xlabel("frequency (Hz)")
    a2.set_ylabel("loop gain (dB), solid")
    a3.set_ylabel("phase (deg), dashed")
    a2.axhline(0, color="k", lw=0.6, ls=":")
    a2.set_title("OTA loop gain (Tian's method at OUT)", fontsize=9)
    a2.grid(alpha=0.3, which="both")
    a2.legend(fontsize=7, loc="lower left")
    fig.suptitle(tag, fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "psrr_loop.png"), dpi=100)
    plt.close(fig)


def noise(tag):
    fig, ax = plt.subplots(figsize=(6.4, 3.8))
    for c in CORNERS:
        d, _ = sim("plot_noise", c)
        n = table(os.path.join(d, "noise_density.txt"), 3)
        ax.loglog(n[:, 0], np.hypot(n[:, 1], n[:, 2]) * 1e9, color=COLOURS[c], label=c)
    ax.axvspan(1e3, 1e6, color="grey", alpha=0.08, label="1 kHz - 1 MHz (the noise row)")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("noise density at VREF (nV/sqrt(Hz))")
    ax.set_title(f"Output noise density, run mode, mid code\n{tag}", fontsize=9)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "noise.png"), dpi=100)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default="build/signoff/sievetrimref",
                    help="a signoff run's folder holding spec/calmc/tt_sample_N (default: %(default)s)")
    ap.add_argument("--run-name", default=None,
                    help="how the datasheet names that run (e.g. 'the CI run of commit abc1234')")
    ap.add_argument("--only", choices=["curves", "spread"], default=None,
                    help="draw only the simulated curves, or only the spread")
    a = ap.parse_args()
    os.makedirs(OUT, exist_ok=True)
    os.makedirs(WORK, exist_ok=True)
    tag = f"commit {commit()}"
    if a.only != "spread":
        codes = startup_and_vref(tag)
        print("codes:", codes)
        psrr_loop(tag)
        noise(tag)
    if a.only != "curves":
        m, s = spread(a.run, a.run_name or f"{a.run}")
        print(f"spread: mean {m:.6f} V, sigma/mean {s / m:.6f}")


if __name__ == "__main__":
    main()
