"""deslo's plots: the tuning curves, the lock transient, the phase noise by source."""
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


PN_LABELS = {"detector": "detector edges",
             "dividers": "divider path edges (retime, CML /2)", "modulator": "modulator quantization",
             "filter": "filter resistors", "regulator": "regulator (VREG)", "bias": "bias (VREF, IB1, IB2)"}


def phase_noise_plot(r, corner, path, title_run=None):
    """The output's phase noise by source at one word (model/budget.py's result), an estimate."""
    import budget as B
    fig, ax = plt.subplots(figsize=(9, 4.4), dpi=80)
    f = r["f"]
    order = sorted(r["sources"], key=lambda k: -r["by_source_ps"][k])
    colours = plt.get_cmap("tab20").colors
    for i, k in enumerate(order):
        if k == "reference":
            label = f"reference (assumed {r.get('ref_floor_dbc', B.REF_FLOOR_DBC):.0f} dBc/Hz floor)"
        else:
            label = PN_LABELS.get(k, k.replace("vco_", "oscillator: ").replace("_", " "))
        ax.semilogx(f, B.l_dbc(r["sources"][k]), lw=1, color=colours[(2 * i) % 20 + (2 * i) // 20],
                    label=f"{label} ({r['by_source_ps'][k]:.3f} ps)")
    ax.semilogx(f, B.l_dbc(r["total"]), "k", lw=2, label=f"total ({r['jitter_ps']:.3f} ps rms)")
    top = float(np.max(B.l_dbc(r["total"])))
    ax.set_ylim(top - 90, top + 10)
    ax.set_xlim(f[0], f[-1])
    ax.set_xlabel("offset from the carrier, Hz")
    ax.set_ylabel("L(f), dBc/Hz")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0), borderaxespad=0)
    run = title_run or f"make budget CORNER={corner}, {commit()}"
    ax.set_title(f"deslo phase noise by source, estimate: {corner}, FCW {r['word']}, "
                 f"{r['f_out'] / 1e9:.4f} GHz\n({run}); jitter over 10 kHz-40 MHz; reference floor "
                 f"assumed at {r.get('ref_floor_dbc', B.REF_FLOOR_DBC):.0f} dBc/Hz", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
