"""deslo's plots: the tuning curves and the lock transient."""
import matplotlib
import numpy as np

from tuning import SPAN, T_REF

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def tuning_plot(volts, grid, vreg, corner, path):
    fig, ax = plt.subplots(figsize=(6, 4), dpi=90)
    for b, row in grid.items():
        ax.plot([v / vreg * 100 for v in volts], [f / 1e9 for f in row], lw=1)
    ax.axhspan(SPAN[0] / 1e9, SPAN[1] / 1e9, color="0.9", zorder=0, label="3.41-3.54 GHz")
    ax.axvspan(25, 75, color="0.95", zorder=0)
    ax.set_xlabel("VCTRL, % of VREG")
    ax.set_ylabel("output, GHz")
    ax.set_title(f"deslo loaded tank, 16 bands, {corner} (benches/osc.sp via make model)")
    ax.legend(loc="upper left", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def lock_plot(s, lk, corner, fcw, path):
    fig, ax = plt.subplots(figsize=(6, 4), dpi=90)
    ax.plot(s["tref"] * 1e6, s["deg"], lw=1, label="behavioural oscillator and dividers")
    t0 = s["tref"][-1] + T_REF
    k = np.arange(len(lk["drift"]))
    ax.plot((t0 + k * T_REF) * 1e6, lk["drift"], "o-", ms=3, label="all transistors, 10 cycles")
    ax.axhline(5, color="r", lw=0.8, ls="--")
    ax.axhline(-5, color="r", lw=0.8, ls="--")
    ax.set_xlabel("time, us")
    ax.set_ylabel("phase error less modulator excursion, deg")
    ax.set_title(f"deslo lock, {corner}, FCW {fcw} (make loop)")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


