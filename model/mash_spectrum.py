#!/usr/bin/env python3
"""Spurs of deslo's MASH 1-1-1 at the output, through the nominal loop.

    python3 model/mash_spectrum.py [--model rtl|python] [--cycles 262144] [--plot FILE.png]

For each word (0.5, 0.625, 0.75, 0.368, 0.58, 0.789) the modulator runs from
reset with the word written on the first edge. By default that is the RTL
(rtl/mash111.sv in tests/tb_mash111.sv's sequence mode, Icarus), so a change to
the RTL shows here; --model python runs model/mash_ref.py instead (equal to the
RTL edge by edge, tests/test_mash111.py).

    divider phase    theta_d[n] = 2 pi x 2 x sum_{m <= n} (y[m] - word)   rad at the VCO
                     (one MMD count is one CK period, two VCO periods)
    loop             G(s) = w_c / s / ((1 + s/w_p1)(1 + s/w_p2)),  H = G / (1 + G)
                     f_c 0.7 MHz, poles 5 and 10 MHz (type I); discrete by the
                     bilinear transform at f_ref = 150 MHz
    output phase     theta_o = H theta_d, after 4096 edges of settling

Spectrum: N = --cycles edges of theta_o, Blackman-Harris window, bin power
scaled so that a tone A cos(...) reads (A/2)^2, i.e. its sideband in dBc.
A resolution bandwidth of 16 bins (9.2 kHz at N = 2^18) is a running sum of bin
powers, so a tone counts its whole main lobe and the modulator's dense line
spectrum (period 2^17 edges with the one-LSB seed: lines 1.1 kHz apart) reads
as the noise it is. A SPUR is a local maximum of that sum, 10 kHz to 31 MHz
from the carrier, more than 10 dB above the median of its neighbourhood (+-1024
bins, +-0.59 MHz). Shaped noise, 8 or more lines an RBW, never stands 10 dB
above its median; a tone above -60 dBc stands far above the floor (about -74
dBc per RBW at its peak).

Figures: mash_spur_max_dbc = the larger of the strongest spur over the words and
the detection floor (the highest neighbourhood median + 10 dB in the band), so
it never claims less than the analysis can see; mash_spur_floor_dbc = that
floor; mash_jitter_fs = the largest rms jitter from the modulator alone, 10 kHz
to 40 MHz, over the words 0.368, 0.58, 0.789 (an estimate on the nominal loop).
The bar: a spur inside 31 MHz above -60 dBc fails.
"""
import argparse
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import signal
from scipy.ndimage import maximum_filter1d, median_filter, uniform_filter1d

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import mash_ref  # noqa: E402

F_REF = 150e6
F_C, F_P1, F_P2 = 0.7e6, 5e6, 10e6          # the nominal loop
WORDS = (0.5, 0.625, 0.75, 0.368, 0.58, 0.789)
IN_RANGE = (0.368, 0.58, 0.789)              # the words of the lock rows
SETTLE = 4096                                # edges dropped while the loop settles
RBW_BINS = 16                                # resolution bandwidth, bins
HOOD_BINS = 1024                             # neighbourhood half-width, bins
EXCESS_DB = 10.0                             # a spur stands this far above the median
F_LO, F_HI = 10e3, 31e6                      # band searched for spurs
BAR_DBC = -60.0                              # the reference-spur goal


def rtl_sequence(code, n, build):
    """y for edges 1 ... n from the RTL: the ld edge first."""
    build.mkdir(parents=True, exist_ok=True)
    vvp = build / "tb_mash111.vvp"
    if not vvp.exists():
        subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "tb_mash111",
                        str(ROOT / "tests/tb_mash111.sv"), str(ROOT / "rtl/mash111.sv")],
                       check=True)
    out = build / f"seq_{code}.txt"
    proc = subprocess.run(["vvp", "-n", str(vvp), f"+seq={out}", f"+word={code}",
                           f"+cycles={n}"], capture_output=True, text=True)
    if proc.returncode != 0:
        raise RuntimeError(f"RTL run failed for word {code}: {proc.stdout}{proc.stderr}")
    y = np.loadtxt(out, dtype=np.int64)
    if len(y) != n:
        raise RuntimeError(f"RTL run for word {code} gave {len(y)} edges, not {n}")
    return y


def loop_filter():
    """H(z) of the nominal type-I loop, bilinear at f_ref."""
    wc, w1, w2 = (2 * np.pi * f for f in (F_C, F_P1, F_P2))
    num = [wc * w1 * w2]
    den = np.polyadd(np.polymul([1, 0], np.polymul([1, w1], [1, w2])), num)
    return signal.bilinear(num, den, fs=F_REF)


def output_phase(y, code, n):
    """theta_o over n edges after settling, rad at the VCO, mean removed."""
    theta_d = 2 * np.pi * 2 * mash_ref.divider_phase(y, code)
    b, a = loop_filter()
    theta_o = signal.lfilter(b, a, theta_d)[SETTLE:SETTLE + n]
    return theta_o - theta_o.mean()


def analyse(theta_o):
    """Per-bin sideband power, RBW power (dBc), neighbourhood median, spurs, floor."""
    n = len(theta_o)
    win = signal.windows.blackmanharris(n)
    p = np.abs(np.fft.rfft(theta_o * win)) ** 2 / (n * np.sum(win ** 2))
    f = np.fft.rfftfreq(n, 1 / F_REF)
    rbw = np.maximum(uniform_filter1d(p, RBW_BINS, mode="nearest") * RBW_BINS, 1e-30)
    level = 10 * np.log10(rbw)
    median = median_filter(level, size=2 * HOOD_BINS + 1, mode="nearest")
    band = (f >= F_LO) & (f <= F_HI)
    peak = level == maximum_filter1d(level, RBW_BINS + 1, mode="nearest")
    spur = band & peak & (level > median + EXCESS_DB)
    floor = float(np.max(median[band] + EXCESS_DB))
    return dict(f=f, p=p, level=level, median=median, spur=spur, floor=floor)


def jitter_fs(p, f, frac):
    """rms jitter, 10 kHz to 40 MHz: a tone of (A/2)^2 carries A^2/2 of phase power."""
    band = (f >= 10e3) & (f <= 40e6)
    f_out = 300e6 * (11 + frac)
    return np.sqrt(2 * p[band].sum()) / (2 * np.pi * f_out) * 1e15


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--model", choices=("rtl", "python"), default="rtl")
    ap.add_argument("--cycles", type=int, default=1 << 18)
    ap.add_argument("--plot", default=None, help="PNG of the output phase spectra (under build/)")
    args = ap.parse_args(argv)
    n = args.cycles
    build = ROOT / "build/spectrum"
    if args.model == "rtl":
        shutil.rmtree(build, ignore_errors=True)  # always the RTL as it is now
    print(f"mash_spectrum: {args.model} model, {n} edges a word after {SETTLE} of settling, "
          f"RBW {RBW_BINS * F_REF / n / 1e3:.2f} kHz, spur = {EXCESS_DB:g} dB over the "
          f"median of +-{HOOD_BINS} bins, {F_LO / 1e3:g} kHz to {F_HI / 1e6:g} MHz")
    worst, floor, jit, curves = -np.inf, -np.inf, 0.0, {}
    for frac in WORDS:
        code = mash_ref.word_code(frac)
        total = n + SETTLE
        y = rtl_sequence(code, total, build) if args.model == "rtl" else mash_ref.sequence(code, total)
        if y.min() < -3 or y.max() > 4:
            raise SystemExit(f"mash_spectrum: y left -3 ... +4 at word {frac}")
        r = analyse(output_phase(y, code, n))
        s = np.flatnonzero(r["spur"])
        top = float(r["level"][s].max()) if len(s) else -np.inf
        where = r["f"][s][np.argmax(r["level"][s])] / 1e6 if len(s) else float("nan")
        worst, floor = max(worst, top), max(floor, r["floor"])
        j = jitter_fs(r["p"], r["f"], frac)
        if frac in IN_RANGE:
            jit = max(jit, j)
        curves[frac] = r
        found = f"strongest {top:.1f} dBc at {where:.3f} MHz" if len(s) else "none"
        print(f"word {frac:<6} code {code:5d}: spurs found {len(s)} ({found}); "
              f"floor {r['floor']:.1f} dBc; jitter {j:.0f} fs")
    figure = max(worst, floor)
    verdict = "PASS" if figure <= BAR_DBC else "FAIL"
    print(f"bar {BAR_DBC:g} dBc inside 31 MHz: {verdict}")
    print(f"mash_spur_max_dbc = {figure:.2f}")
    print(f"mash_spur_floor_dbc = {floor:.2f}")
    print(f"mash_jitter_fs = {jit:.1f}")
    if args.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, ax = plt.subplots(figsize=(7, 4), dpi=100)
        for frac, r in curves.items():
            ax.semilogx(r["f"][1:] / 1e6, r["level"][1:], lw=0.6, label=f"{frac}")
        ax.axhline(BAR_DBC, color="k", ls="--", lw=0.8)
        ax.axvline(F_HI / 1e6, color="k", ls=":", lw=0.8)
        ax.set_xlim(F_LO / 1e6, 75)
        ax.set_ylim(-140, -40)
        ax.set_xlabel("offset from carrier (MHz)")
        ax.set_ylabel(f"dBc in {RBW_BINS * F_REF / n / 1e3:.1f} kHz")
        ax.set_title(f"MASH 1-1-1 through the nominal loop ({args.model})")
        ax.legend(fontsize=7, ncol=3)
        fig.tight_layout()
        fig.savefig(args.plot)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
