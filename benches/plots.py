"""deslo's plots: the tuning curves and the lock transient."""
import subprocess
from pathlib import Path

import matplotlib
import numpy as np

from tuning import SPAN, T_REF

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def commit():
    """The tree the plot was made from: its commit, marked 'modified' if the tree differs."""
    root = Path(__file__).resolve().parents[1]
    try:
        h = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                           capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "commit unknown"
    return f"commit {h}" + (", modified" if dirty else "")


def tuning_plot(volts, grid, vreg, corner, path):
    fig, ax = plt.subplots(figsize=(6, 4), dpi=90)
    for b, row in grid.items():
        ax.plot([v / vreg * 100 for v in volts], [f / 1e9 for f in row], lw=1)
    ax.axhspan(SPAN[0] / 1e9, SPAN[1] / 1e9, color="0.9", zorder=0, label="3.41-3.54 GHz")
    ax.axvspan(25, 75, color="0.95", zorder=0)
    ax.set_xlabel("VCTRL, % of VREG")
    ax.set_ylabel("output, GHz")
    ax.set_title(f"deslo loaded tank, 16 bands, {corner} (make model, {commit()})", fontsize=9)
    ax.legend(loc="upper left", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def lock_plot(m, lk, corr, corr_m, corner, fcw, path):
    """The model's settle and the transistor run's lock cycles; the corrections after the step."""
    fig, (ax, bx) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90)
    ax.plot(m["tref"] * 1e6, m["deg"], lw=1, label="model, settle from the preset band")
    t0 = m["tref"][-1] + T_REF
    k = np.arange(len(lk["drift"]))
    ax.plot((t0 + k * T_REF) * 1e6, lk["drift"], "o-", ms=3, label="all transistors, lock cycles")
    ax.axhline(5, color="r", lw=0.8, ls="--")
    ax.axhline(-5, color="r", lw=0.8, ls="--")
    ax.set_xlabel("time, us")
    ax.set_ylabel("phase error less modulator excursion, deg")
    ax.legend(fontsize=7)
    c = np.arange(1, len(corr) + 1)
    bx.plot(c, np.asarray(corr) / 1e6, "o-", ms=3, label="all transistors")
    bx.plot(c, np.asarray(corr_m) / 1e6, "s--", ms=3, label="model")
    bx.set_xlabel("reference cycle after the 30 degree step")
    bx.set_ylabel("mean output frequency less lock, MHz")
    bx.legend(fontsize=7)
    fig.suptitle(f"deslo lock and step, {corner}, FCW {fcw} (make loop, {commit()})", fontsize=10)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
