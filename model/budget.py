"""deslo's phase-noise and jitter budget: an estimate.

The loop is linearised at a word's lock point (model/run.py closed_loop), with the gains
that the block benches of the same run measured:

    G(f) = Kvco Vpd H(f) ZOH(f) / (j 2 pi f N)          open loop; N the mean total ratio

Each source x reaches the output's phase through its own transfer T_x, and the output's
single-sided phase noise is the sum of the sources' powers (they are independent):

    S_out(f) = sum_x |T_x(f)|^2 S_x(f)                  rad^2/Hz at the output
    reference phase, detector and divider edges:   T = N G / (1 + G)     (S_x: rad^2/Hz at REF)
    the modulator's quantization (divider phase):  T = G / (1 + G)       (its own sequence)
    the oscillator's own noise:                    T = 1 / (1 + G)       (S_x: free-running,
                                                   a / f^2 + b(f) / f^3, b read at offsets)
    a voltage at the oscillator's input, FM gain K_x(f) Hz/V:
                                                   T = K_x(f) / (j f (1 + G))

An edge with random timing noise sigma (s rms each reference cycle) and flicker c/f (s^2/Hz)
is, as phase at REF, S = (2 pi f_ref)^2 (2 sigma^2 / f_ref + c / f). The regulator's noise
reaches the oscillator twice: by pushing and, through the detector's UP level (UP swings to
VREG), as VCTRL/VREG of it through the filter: K_vreg(f) = K_push + Kvco (VCTRL/VREG) H(f).

Integrated jitter, 10 kHz to 40 MHz: sigma_t = sqrt(integral S_out df) / (2 pi f_out).
L(f) = 10 log10(S_out / 2) dBc/Hz. Every figure here is an estimate.
"""
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

import run as model
import mash_ref
import tuning

F_LO, F_HI = 10e3, 40e6          # the specification's integration band
REF_FLOOR_DBC = -135.0           # assumed: the chip's 150 MHz reference, white floor (dBc/Hz): the plan's
                                 # figure (the architecture, section Loop and its budgets: jitter; design review R26)
F_GRID = np.logspace(np.log10(F_LO), np.log10(F_HI), 400)
MASH_CYCLES = 1 << 17            # the modulator's own sequence, as model/run.py frac_spur


class BudgetError(model.ModelError):
    """A source whose noise is missing or not a number: never a zero."""


# ---------------------------------------------------------------------------
# Transfers

def loop_gain(kvco, vpd, n, filt, f):
    """Open loop G(f), as model/run.py closed_loop writes it."""
    s = 2j * np.pi * np.asarray(f, float)
    zoh = (1 - np.exp(-s * tuning.T_REF)) / (s * tuning.T_REF)
    return kvco * vpd * filt(f) * zoh / (s * n)


def transfers(kvco, vpd, n, filt, f):
    g = loop_gain(kvco, vpd, n, filt, f)
    return {"ref": n * g / (1 + g), "div": g / (1 + g), "vco": 1 / (1 + g),
            "fm": 1 / (1j * np.asarray(f, float) * (1 + g))}


def edge_phase(sigma_s, flicker_s2, f):
    """An edge's timing noise as phase at REF (rad^2/Hz, single-sided)."""
    if not (np.isfinite(sigma_s) and sigma_s >= 0 and np.isfinite(flicker_s2) and flicker_s2 >= 0):
        raise BudgetError(f"edge noise sigma {sigma_s}, flicker {flicker_s2}: not a noise")
    w = 2 * np.pi * tuning.F_REF
    return w * w * (2 * sigma_s ** 2 / tuning.F_REF + flicker_s2 / np.asarray(f, float))


def ref_phase(f, floor_dbc=REF_FLOOR_DBC):
    """The reference's assumed floor: S = 2 x 10^(L/10), flat."""
    return np.full(len(f), 2 * 10 ** (floor_dbc / 10))


def vco_phase(group, f):
    """Free-running S_phi(f) = a / f^2 + b(f) / f^3 of one group of the oscillator's devices
    (benches/phase_noise.py): a its white coefficient, b(f) its low-frequency coefficient read
    at the offsets lf_f (the flicker and the baseband noise of each device through its transfer
    at that offset, so that a source behind a filter falls with it), linear in log f between
    them. group: {"white": a, "lf_f": offsets (Hz, ascending), "lf_b": b at each}. A group
    without its offsets, or f outside them, is an error: b is never extrapolated from one
    frequency."""
    try:
        a = float(group["white"])
        lf_f = np.asarray(group["lf_f"], float)
        lf_b = np.asarray(group["lf_b"], float)
    except (KeyError, TypeError, ValueError) as exc:
        raise BudgetError(f"oscillator noise {sorted(group) if isinstance(group, dict) else group!r}: "
                          f"no white coefficient or no b(f) at its offsets ({exc})") from None
    if not (np.isfinite(a) and a >= 0):
        raise BudgetError(f"oscillator noise a {a}: not a noise")
    if lf_f.ndim != 1 or len(lf_f) < 2 or lf_b.shape != lf_f.shape:
        raise BudgetError(f"oscillator noise b(f): {lf_b.shape} values at {lf_f.shape} offsets")
    if np.any(np.diff(lf_f) <= 0) or not np.all(np.isfinite(lf_b)) or np.any(lf_b < 0):
        raise BudgetError("oscillator noise b(f): offsets not ascending or a value that is not a noise")
    f = np.asarray(f, float)
    if np.min(f) < lf_f[0] * (1 - 1e-9) or np.max(f) > lf_f[-1] * (1 + 1e-9):
        raise BudgetError(f"oscillator noise b(f) read at {lf_f[0]:.3g}-{lf_f[-1]:.3g} Hz, "
                          f"asked at {np.min(f):.3g}-{np.max(f):.3g} Hz")
    b = np.interp(np.log(f), np.log(lf_f), lf_b)
    return a / f ** 2 + b / f ** 3


def spectrum(path, f):
    """A noise density (per root Hz) written by ngspice's wrdata (frequency, value), as a power
    density on the grid f (log-log interpolation; f outside the file's range is an error)."""
    path = Path(path)
    if not path.exists():
        raise BudgetError(f"{path} is missing")
    try:
        arr = np.loadtxt(path, skiprows=1)
    except ValueError as exc:
        raise BudgetError(f"{path}: unreadable ({exc})") from None
    if arr.ndim != 2 or arr.shape[1] != 2 or arr.shape[0] < 2 or not np.isfinite(arr).all():
        raise BudgetError(f"{path}: not two columns of numbers")
    fs, v = arr[:, 0], arr[:, 1]
    if np.any(np.diff(fs) <= 0) or np.any(v <= 0):
        raise BudgetError(f"{path}: frequencies not ascending or a density not above zero")
    f = np.asarray(f, float)
    if f.min() < fs[0] * (1 - 1e-9) or f.max() > fs[-1] * (1 + 1e-9):
        raise BudgetError(f"{path}: covers {fs[0]:.3g}-{fs[-1]:.3g} Hz, not {f.min():.3g}-{f.max():.3g}")
    return np.exp(np.interp(np.log(f), np.log(fs), 2 * np.log(v)))


def integrate(s, f):
    """The integral of S over f (trapezoids in f on the grid)."""
    return float(np.trapezoid(s, f))


def jitter_ps(s_out, f, f_out):
    return math.sqrt(integrate(s_out, f)) / (2 * math.pi * f_out) * 1e12


def mash_jitter(fcw, tf_div, f_grid, f_out, cycles=MASH_CYCLES):
    """The modulator's quantization, its own sequence (model/mash_ref.py, equal to the RTL):
    the divider's phase in output radians through G/(1+G); returns (rms jitter in ps over
    10 kHz-40 MHz from the filtered sequence itself, its power density on f_grid)."""
    code = mash_ref.word_code(fcw)
    y = mash_ref.sequence(code, cycles + 4096)[4096:]
    theta = 2 * np.pi * 2 * mash_ref.divider_phase(y, code)
    theta = theta - theta.mean()
    n = len(theta)
    f = np.fft.rfftfreq(n, tuning.T_REF)
    x = np.fft.rfft(theta * np.hanning(n))
    # one-sided density: |X|^2 2 / (f_ref sum w^2)
    p = np.abs(x) ** 2 * 2 / (tuning.F_REF * np.sum(np.hanning(n) ** 2))
    h = np.zeros(len(f), complex)
    h[1:] = tf_div(f[1:])
    band = (f >= F_LO) & (f <= F_HI)
    df = f[1] - f[0]
    var = float(np.sum(p[band] * np.abs(h[band]) ** 2) * df)
    # its density on the grid, smoothed over 64 bins for the plot
    k = 64
    ps = np.convolve(p * np.abs(h) ** 2, np.ones(k) / k, mode="same")
    dens = np.interp(f_grid, f, ps)
    return math.sqrt(var) / (2 * math.pi * f_out) * 1e12, dens


# ---------------------------------------------------------------------------
# The filter's own noise at VCTRL

def filter_noise(params, corner, workdir, f_lo=1e3, f_hi=100e6):
    """The lpf cell's resistors' noise at VCTRL (V/rtHz, wrdata file), UP held by an ideal
    source (the detector's 0.13 kohm driver left out), the tank's and vwin's capacitance on
    VCTRL; returns the file's path."""
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    text = "\n".join([f"deslo budget: filter noise ({corner})", model.corner_header(corner), model.lpf_subckt(),
                      "Vup up 0 dc 0.5 ac 1", "Xlpf up vctrl 0 lpf", f"Cvar vctrl 0 {params['cvar']:.6e}",
                      ".control", "set num_threads=1", f"noise v(vctrl) Vup dec 10 {f_lo:.6e} {f_hi:.6e}",
                      "setplot noise1", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
                      "wrdata noise_vctrl.dat onoise_spectrum", 'echo "noise_done = 1"', ".endc", ".end"])
    (wd / "noise.sp").write_text(text + "\n")
    shutil.copy(model.spice.SPICEINIT, wd / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(model.spice.PDK_ROOT))
    r = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=wd, env=env, capture_output=True, text=True, timeout=600)
    if r.returncode != 0 or "noise_done = 1" not in r.stdout:
        raise BudgetError(f"{wd}/noise.sp failed: {(r.stdout + r.stderr)[-800:]}")
    return wd / "noise_vctrl.dat"


# ---------------------------------------------------------------------------
# The budget

GROUPS = {   # the budget's sources as the plot and the figures name them
    "reference": "reference (assumed floor)",
    "detector": "detector",
    "dividers": "divider path (retime, CML /2)",
    "modulator": "modulator quantization",
    "filter": "filter resistors",
    "regulator": "regulator (VREG)",
    "bias": "bias (VREF, IB1, IB2)",
}


def budget(word, lock, gains, inputs, f=F_GRID):
    """The output's phase noise by source and the jitter at one word's lock point.

    word      FCW
    lock      {"kvco_hz_per_v", "vctrl_v", "vreg_v"}: the lock point's gain and VCTRL
    gains     {"vpd_v", "kpush_hz_per_v", "filt" (f -> H), "fm": {"vref_hz_per_v", "ib1_hz_per_a",
               "ib2_hz_per_a"}}
    inputs    {"vco": {group: {"white", "lf_f", "lf_b"}}, "edges": {name: {"sigma_s", "flicker_s2"}},
               "spectra": {"vreg", "vref", "ib1", "ib2", "vctrl": power densities on f},
               "ref_floor_dbc"}
    Returns {"f", "sources": {name: S_out}, "total", "jitter_ps", "by_source_ps", "f_out", "word",
    "ref_floor_dbc"}.
    """
    f_out, n = tuning.target(word)
    kvco, vctrl, vreg = lock["kvco_hz_per_v"], lock["vctrl_v"], lock["vreg_v"]
    if not (kvco > 0 and 0 < vctrl < vreg):
        raise BudgetError(f"lock point Kvco {kvco} Hz/V, VCTRL {vctrl} V of {vreg} V: not a lock point")
    filt = gains["filt"]
    t = transfers(kvco, gains["vpd_v"], n, filt, f)
    src = {}
    ref2 = np.abs(t["ref"]) ** 2
    floor = inputs.get("ref_floor_dbc", REF_FLOOR_DBC)
    src["reference"] = ref2 * ref_phase(f, floor)
    edges = inputs["edges"]
    det = [e for e in edges if e.startswith("pfd")]
    div = [e for e in edges if not e.startswith("pfd")]
    if not det or not div:
        raise BudgetError(f"edge noise names {sorted(edges)}: the detector's or the divider path's is missing")
    src["detector"] = ref2 * sum(edge_phase(edges[e]["sigma_s"], edges[e]["flicker_s2"], f) for e in det)
    src["dividers"] = ref2 * sum(edge_phase(edges[e]["sigma_s"], edges[e]["flicker_s2"], f) for e in div)
    vco2 = np.abs(t["vco"]) ** 2
    for g, ab in inputs["vco"].items():
        src[f"vco_{g}"] = vco2 * vco_phase(ab, f)
    fm2 = np.abs(t["fm"]) ** 2
    sp = inputs["spectra"]
    src["filter"] = fm2 * kvco ** 2 * sp["vctrl"]
    k_vreg = gains["kpush_hz_per_v"] + kvco * (vctrl / vreg) * filt(f)
    src["regulator"] = fm2 * np.abs(k_vreg) ** 2 * sp["vreg"]
    fm = gains["fm"]
    src["bias"] = fm2 * (fm["vref_hz_per_v"] ** 2 * sp["vref"] + fm["ib1_hz_per_a"] ** 2 * sp["ib1"]
                         + fm["ib2_hz_per_a"] ** 2 * sp["ib2"])
    mj, mdens = mash_jitter(word, lambda x: transfers(kvco, gains["vpd_v"], n, filt, x)["div"], f, f_out)
    src["modulator"] = mdens
    for k, v in src.items():
        if not np.all(np.isfinite(v)) or np.any(v < 0):
            raise BudgetError(f"source {k}: a density that is not a number")
    by = {k: jitter_ps(v, f, f_out) for k, v in src.items() if k != "modulator"}
    by["modulator"] = mj
    random = sum(v for k, v in src.items() if k != "modulator")
    total_ps = math.sqrt(sum(x * x for x in by.values()))
    return {"f": f, "sources": src, "total": random + mdens, "jitter_ps": total_ps,
            "random_ps": jitter_ps(random, f, f_out), "by_source_ps": by, "f_out": f_out, "word": word,
            "ref_floor_dbc": floor}


def l_dbc(s):
    return 10 * np.log10(np.maximum(np.asarray(s, float), 1e-300) / 2)
