#!/usr/bin/env python3
"""deslo's behavioural loop: its parameters from the block benches, its runs and their figures.

    python3 model/run.py bench  --corner tt        every block bench the model reads, then
                                                   every model run; prints `name = number`
    python3 model/run.py relock --corner tt --fcw 0.789
                                                   the relock time of a full-range word step
    python3 model/run.py build                     compiles deslo_osc.va and the logic

The loop is model/deslo_loop.spice: a Verilog-A oscillator (model/deslo_osc.va,
OpenVAF) that integrates f(VCTRL, B) into phase, the divider as the logic's count
of moduli that the gated CK phase reaches, XSPICE detector and comparators, the
lpf cell on the kit's resistors and capacitors, and the control logic
(rtl/deslo_ctrl.sv) through d_cosim and Verilator (model/deslo_ctrl_cosim.sv).
Runs that start in a given lock on a preset band use model/mash_preset_cosim.sv
(the modulator alone) in the logic's place.
"""
import math
import os
import re
import shutil
import subprocess
import sys
import time as _time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import spice  # noqa: E402
import tuning  # noqa: E402
import mash_ref  # noqa: E402

F_REF = tuning.F_REF
T_REF = tuning.T_REF
WORDS = (0.368, 0.58, 0.789)
SPUR_WORDS = (0.368, 0.5, 0.58, 0.625, 0.75, 0.789)
GRID_PCT = tuning.GRID_PCT
BANDS = tuning.BANDS
PPM = 1e-6


class ModelError(RuntimeError):
    """A model run that failed, or a figure it needs that is not there: never a pass."""


# ---------------------------------------------------------------------------
# Parameters from the block benches

# the block figures the model reads: (bench, figure)
FIGURES = {
    "vreg_0ma": ("ldo", "vreg_0ma_v"),
    "vreg_12ma": ("ldo", "vreg_12ma_v"),
    "vreg_settle": ("ldo", "vreg_settle_us"),
    "vref_settle": ("bias", "vref_settle_us"),
    "osc_start": ("osc_start", "run_us"),
    "up_dc_5": ("pfd", "up_dc_5"),
    "up_dc_95": ("pfd", "up_dc_95"),
    "tset": ("pfd", "tset_ps"),
    "trst": ("pfd", "trst_ps"),
    "lo": ("vwin", "lo_thresh_pct"),
    "hi": ("vwin", "hi_thresh_pct"),
    "mmd_tpd": ("mmd", "tpd_ck_to_out_ps"),
    "cvctrl": ("osc_point", "cvctrl_ff"),
    "kpush": ("osc_point", "push_mhz_per_v"),
    "ripple": ("ldo", "psrr_10m_db"),
}
# the regulator's 5 MHz transfer (VREG over VDD, from a transient of 20 mV at 5 MHz on VDD) at
# the loop's own draw, from its bench run again at the draw that the same run's block benches
# measured (ldo_draw, benches/blocks.py measure_draw); where that run is missing, the regulator
# bench's own draw figure (its iq_draw, 5 mA) is taken and said so; the 12 mA figure is kept beside
RIPPLE_5M_DRAW = ("ldo_draw", "ripple_5mhz_draw_gain")
RIPPLE_5M_DRAW_DEFAULT = ("ldo", "ripple_5mhz_draw_gain")
RIPPLE_5M = ("ldo", "ripple_5mhz_gain")
# output buffer: delay per volt of its own supply (VDD), where its bench prints it
OUTBUF_DPV = ("outbuf", "delay_ps_per_v")
VWIN_INPUT_F = 25e-15       # vwin's two preamp gates on VCTRL (the lpf bench's stand-in)
WIRE_VCTRL_F = 10e-15       # the top netlist's wire load on VCTRL
RIPPLE_VDD_V = 0.020        # 20 mV at 5 MHz on VDD
RIPPLE_F = 5e6


def figure(blocks, key):
    bench, name = FIGURES[key] if isinstance(key, str) else key
    try:
        value = float(blocks[bench][name])
    except KeyError:
        raise ModelError(f"the model needs {bench}.{name} (figure '{name}' of the {bench} bench), "
                         f"which was not printed") from None
    except (TypeError, ValueError):
        raise ModelError(f"{bench}.{name} is not a number: {blocks[bench][name]!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{bench}.{name} is not a finite number: {value}")
    return value


def band_fits(blocks, vreg):
    """Each band's cubic f(VCTRL) through the loaded tank's grid (least squares)."""
    if "osc" not in blocks:
        raise ModelError("the model needs the oscillator bench's grid (osc.f_bB_pP), which was not printed")
    try:
        volts, grid = tuning.osc_grid(blocks["osc"], vreg)
    except spice.BenchError as exc:
        raise ModelError(str(exc)) from None
    fits = tuning.fit_bands(volts, grid)
    return volts, grid, fits


def params_for(blocks, corner):
    """The model's .param values from the block benches' figures at one corner.

    blocks: {bench: {figure: value}} as the benches printed them. Raises ModelError
    naming the first figure that is missing or not a number. Values in SI units.
    """
    spice.check_corner(corner)
    p = {}
    v0, v12 = figure(blocks, "vreg_0ma"), figure(blocks, "vreg_12ma")
    vreg = 0.5 * (v0 + v12)
    p["vreg"] = vreg
    # settling to 1 % of a first-order rise: 4.6 time constants
    p["tau_ldo"] = figure(blocks, "vreg_settle") * 1e-6 / math.log(100)
    p["tau_bias"] = figure(blocks, "vref_settle") * 1e-6 / math.log(100)
    # the oscillator runs this long after EN_LDO: the loaded tank's start with its bias and
    # regulator from the supply's ramp (a 0.3 V swing)
    p["tosc"] = figure(blocks, "osc_start") * 1e-6
    if not p["tosc"] > 0:
        raise ModelError(f"osc_start.run_us = {p['tosc'] * 1e6}: not a start time")
    volts, grid, fits = band_fits(blocks, vreg)
    for b in range(BANDS):
        c3, c2, c1, c0 = fits[b]
        p[f"a0_{b}"], p[f"a1_{b}"], p[f"a2_{b}"], p[f"a3_{b}"] = c0, c1, c2, c3
    p["fit_err_pct"] = tuning.fit_error_pct(volts, grid, fits)
    p["kpush"] = figure(blocks, "kpush") * 1e6
    detector_params(blocks, vreg, p)
    p["lo_frac"] = figure(blocks, "lo") / 100.0
    p["hi_frac"] = figure(blocks, "hi") / 100.0
    # the retime samples the MMD's output on the next CKB edge: half a CK period
    # after the CK edge, or one and a half if the MMD is slower than that
    p["mmd_tpd"] = figure(blocks, "mmd_tpd") * 1e-12
    p["cvar"] = figure(blocks, "cvctrl") * 1e-15 + VWIN_INPUT_F + WIRE_VCTRL_F
    p["rip_gain_12ma"] = abs(figure(blocks, RIPPLE_5M))
    if RIPPLE_5M_DRAW[1] in blocks.get(RIPPLE_5M_DRAW[0], {}):
        p["rip_gain"] = abs(figure(blocks, RIPPLE_5M_DRAW))
        p["rip_draw_ma"] = figure(blocks, ("ldo_draw", "iq_draw_ma"))
    else:
        p["rip_gain"] = abs(figure(blocks, RIPPLE_5M_DRAW_DEFAULT))
        p["rip_draw_ma"] = float("nan")           # the regulator bench's own iq_draw
    try:
        p["outbuf_dpv"] = figure(blocks, OUTBUF_DPV) * 1e-12
    except ModelError:
        p["outbuf_dpv"] = float("nan")
    return p


def detector_params(blocks, vreg, p):
    """The detector's line: UP dc = a + b e/T (its bench's 5 % and 95 % points); UP's level is
    b/VREG of VREG, set tset after REF, reset tset + (a/b) T after the DIV edge."""
    y5, y95 = figure(blocks, "up_dc_5"), figure(blocks, "up_dc_95")
    slope = (y95 - y5) / 0.90
    if slope <= 0:
        raise ModelError(f"pfd.up_dc_95 ({y95}) is not above pfd.up_dc_5 ({y5})")
    icpt = y5 - slope * 0.05
    p["kup"] = slope / vreg
    p["tset"] = figure(blocks, "tset") * 1e-12
    p["trst_eff"] = p["tset"] + icpt / slope * T_REF
    p["trst_bench"] = figure(blocks, "trst") * 1e-12


# the loop bench's figures for runs on its preset band: (group, figure)
BAND_FIGURES = {
    "vreg": ("supply", "vreg_v"),
    "band": ("lock_band", "band"),
    "c0": ("lock_band", "c0_hz"),
    "c1": ("lock_band", "c1_hz_per_v"),
    "c2": ("lock_band", "c2_hz_per_v2"),
    "c3": ("lock_band", "c3_hz_per_v3"),
}


def params_for_band(blocks, corner):
    """The model's .param values for runs on one preset band (settle, phase_step), from the
    loop bench's own figures at one corner:

        supply.vreg_v               VREG at the loop's load (the regulator's operating point)
        lock_band.band, c0_hz ... c3_hz_per_v3
                                    f(VCTRL) = c0 + c1 v + c2 v^2 + c3 v^3 of the lock band: the
                                    loaded tank's row, corrected at its point runs
        pfd.up_dc_5, up_dc_95, tset_ps, trst_ps
                                    the detector's bench
        osc_point.cvctrl_ff, push_mhz_per_v
                                    the loaded tank at the lock point

    Every band gets the lock band's curve (the run writes its band before the oscillator
    counts). Set but read by no preset run: the supply and bias start settled (tau), the
    modulator alone reads no window (lo, hi), the divider's retime cancels in the start
    (phg0 places the first DIV edge; mmd_tpd). Raises ModelError naming a missing figure."""
    spice.check_corner(corner)
    p = {"vreg": figure(blocks, BAND_FIGURES["vreg"])}
    band = figure(blocks, BAND_FIGURES["band"])
    if band != int(band) or not 0 <= band < BANDS:
        raise ModelError(f"lock_band.band is {band}, not a band 0-{BANDS - 1}")
    p["band"] = int(band)
    c = [figure(blocks, BAND_FIGURES[f"c{i}"]) for i in range(4)]
    for b in range(BANDS):
        for i in range(4):
            p[f"a{i}_{b}"] = c[i]
    p["kpush"] = figure(blocks, "kpush") * 1e6
    detector_params(blocks, p["vreg"], p)
    p["cvar"] = figure(blocks, "cvctrl") * 1e-15 + VWIN_INPUT_F + WIRE_VCTRL_F
    p["tau_ldo"] = p["tau_bias"] = T_REF
    p["tosc"] = 1e-12                   # the enables stand high: the oscillator runs from the start
    p["lo_frac"], p["hi_frac"] = 0.0, 1.0
    p["mmd_tpd"] = 0.0
    p["preset_only"] = 1.0
    return p


# ---------------------------------------------------------------------------
# The oscillator's curve and the loop's small-signal figures

def f_of(params, band, vctrl, vreg=None):
    a = [params[f"a{i}_{band}"] for i in range(4)]
    f = a[0] + vctrl * (a[1] + vctrl * (a[2] + vctrl * a[3]))
    if vreg is not None:
        f = f + params["kpush"] * (vreg - params["vreg"])
    return f


def kvco_of(params, band, vctrl):
    a = [params[f"a{i}_{band}"] for i in range(4)]
    return a[1] + vctrl * (2 * a[2] + vctrl * 3 * a[3])


def lock_vctrl(params, band, f_out):
    """VCTRL where `band` runs at f_out (within 0-VREG), or None."""
    from scipy.optimize import brentq
    vreg = params["vreg"]
    g = lambda v: f_of(params, band, v) - f_out
    if g(0.02 * vreg) * g(0.98 * vreg) > 0:
        return None
    return brentq(g, 0.02 * vreg, 0.98 * vreg, xtol=1e-10)


def nearest_band(params, f_out):
    """The band whose lock point lies nearest the middle of VREG."""
    best = None
    for b in range(BANDS):
        v = lock_vctrl(params, b, f_out)
        if v is None:
            continue
        score = abs(v / params["vreg"] - 0.5)
        if best is None or score < best[2]:
            best = (b, v, score)
    if best is None:
        raise ModelError(f"no band reaches {f_out / 1e9:.5f} GHz")
    return best[0], best[1]


def closed_loop(kvco, vpd, n, filt, f, zoh=True):
    """Reference-to-output phase transfer of the type-I loop at frequencies f (Hz).

    kvco Hz/V; vpd the detector's volts per unit duty (UP level); n the mean total
    ratio; filt(f) the filter's complex transfer. The detector is a pulse train: its
    average follows the phase error through a zero-order hold of one period (zoh).
    Open loop G = kvco vpd H(f) / (s n): output phase / reference phase = n G / (1 + G).
    """
    s = 2j * np.pi * np.asarray(f, float)
    zoh = np.where(np.abs(s) > 0, (1 - np.exp(-s * T_REF)) / (s * T_REF + (s == 0)), 1.0) if zoh else 1.0
    g = kvco * vpd * filt(f) * zoh / (s * n)
    return n * g / (1 + g)


def bandwidth_peaking(h, f):
    """-3 dB bandwidth (Hz) and peaking (dB) of |h(f)| / |h(0)|; f ascending from near 0."""
    mag = np.abs(np.asarray(h)) / abs(h[0])
    db = 20 * np.log10(mag)
    peak = float(max(0.0, db.max()))
    below = np.nonzero(db < -3.0103)[0]
    if not len(below):
        raise ModelError("the closed loop does not fall 3 dB within the frequencies given")
    i = int(below[0])
    if i == 0:
        raise ModelError("the closed loop is 3 dB down at the first frequency")
    # interpolate in log f between the last point above and the first below
    x0, x1 = math.log(f[i - 1]), math.log(f[i])
    y0, y1 = db[i - 1], db[i]
    fx = math.exp(x0 + (-3.0103 - y0) * (x1 - x0) / (y1 - y0))
    return fx, peak


def two_pole_filter(p1, p2):
    return lambda f: 1.0 / ((1 + 1j * np.asarray(f) / p1) * (1 + 1j * np.asarray(f) / p2))


# ---------------------------------------------------------------------------
# Output measurements from a run's phase

def cycle_freqs(t, ph, fref, tref):
    """Mean output frequency over each REF period [tref[k], tref[k+1]] from the phase
    ph (cycles less fref t), interpolated at the REF edges."""
    p = np.interp(tref, t, ph)
    return fref + np.diff(p) / np.diff(tref)


def window_freqs(fk, n=16):
    """n-cycle running means of per-cycle frequencies: element i covers cycles i ... i+n-1."""
    c = np.concatenate([[0.0], np.cumsum(fk)])
    return (c[n:] - c[:-n]) / n


def settle_time(err, t_end, tol, t0=0.0):
    """Time from t0 until |err| stays within tol for good: err[i] belongs to the window
    ending at t_end[i]; returns t_end of the first window after which every later one
    is within tol (minus t0). Raises if the last window is outside."""
    err = np.abs(np.asarray(err))
    t_end = np.asarray(t_end)
    out = np.nonzero(err > tol)[0]
    if len(err) == 0:
        raise ModelError("no window to judge settling in")
    if len(out) and out[-1] == len(err) - 1:
        raise ModelError(f"the error is still {err[-1]:.3g} at the run's end (tolerance {tol:.3g})")
    if not len(out):
        return float(t_end[0] - t0)
    return float(t_end[out[-1] + 1] - t0)


def worst(values, pick=max):
    vals = [float(v) for v in values]
    if not vals or any(not math.isfinite(v) for v in vals):
        raise ModelError(f"no finite values to pick from: {vals}")
    return pick(vals)


def narrowband_spur_dbc(kvco, vripple, fm):
    """Sideband of a sine ripple vripple (amplitude, V) at fm on a VCO of gain kvco (Hz/V):
    beta = kvco vripple / fm, sideband beta/2."""
    return 20 * math.log10(abs(kvco * vripple) / (2 * fm))


def tone_amplitude(t, v, f, t0, t1):
    """Amplitude of the component at f of v(t) over [t0, t1] (a whole number of periods),
    from the trapezoid integral on the run's own time points."""
    m = (t >= t0) & (t <= t1)
    tt, vv = t[m], v[m]
    w = 2 * np.pi * f
    span = tt[-1] - tt[0]
    a = 2 / span * np.trapezoid(vv * np.cos(w * tt), tt)
    b = 2 / span * np.trapezoid(vv * np.sin(w * tt), tt)
    return float(math.hypot(a, b))


# ---------------------------------------------------------------------------
# Building the model: the oscillator's OSDI and the logic's shared library

def logic_sources(stub=None):
    """The control logic's sources: rtl/*.sv (deslo_ctrl and its modules), or a stand-in
    (a file, with rtl/mash111.sv, or a folder of .sv files)."""
    if stub:
        stub = Path(stub)
        if stub.is_dir():
            return sorted(str(p) for p in stub.glob("*.sv"))
        return [str(stub)] + [str(ROOT / "rtl/mash111.sv")]
    top = ROOT / "rtl/deslo_ctrl.sv"
    if not top.exists():
        raise ModelError("rtl/deslo_ctrl.sv is not there: the model's cold start and relock "
                         "need the control logic")
    return sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))


def build(out, kind="ctrl", stub=None):
    """Compile deslo_osc.va (OpenVAF) and the logic (vlnggen/Verilator) into folder out.

    kind: 'ctrl' (deslo_ctrl) or 'preset' (the modulator alone, a preset band).
    Returns (osdi path, shared library path).
    """
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    osdi = out / "deslo_osc.osdi"
    if not osdi.exists() or osdi.stat().st_mtime < (ROOT / "model/deslo_osc.va").stat().st_mtime:
        r = subprocess.run(["openvaf", str(ROOT / "model/deslo_osc.va"), "-o", str(osdi)],
                           capture_output=True, text=True)
        if r.returncode != 0 or not osdi.exists():
            raise ModelError(f"openvaf failed on model/deslo_osc.va: {r.stdout[-500:]}{r.stderr[-500:]}")
    if kind == "ctrl":
        srcs = [str(ROOT / "model/deslo_ctrl_cosim.sv")] + logic_sources(stub)
        top = "deslo_ctrl_cosim"
    else:
        srcs = [str(ROOT / "model/mash_preset_cosim.sv"), str(ROOT / "rtl/mash111.sv")]
        top = "mash_preset_cosim"
    lib = out / f"{top}.so"
    newest = max(Path(s).stat().st_mtime for s in srcs)
    if not lib.exists() or lib.stat().st_mtime < newest:
        work = out / f"vl_{top}"
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir()
        env = dict(os.environ, TMPDIR="/tmp")
        r = subprocess.run(["ngspice", "vlnggen", "--", "--top-module", top, "-Wno-fatal", *srcs],
                           cwd=work, capture_output=True, text=True, env=env)
        made = work / ".so"
        if r.returncode != 0 or not made.exists():
            raise ModelError(f"vlnggen failed for {top}: {(r.stdout + r.stderr)[-1500:]}")
        shutil.move(str(made), str(lib))
    return osdi, lib


# ---------------------------------------------------------------------------
# Stimulus: REF, reset and the register bus, as the d_source file

STIM_COLS = ["ref", "rst_n", "we", "a1", "a0"] + [f"w{i}" for i in range(15, -1, -1)]
T0 = 1e-9       # first REF edge


def ref_edges(n, t0=T0, step_at=None, step_s=0.0):
    """n REF rising edges from t0; from edge index step_at on, step_s later."""
    k = np.arange(n)
    e = t0 + k * T_REF
    if step_at is not None:
        e = e + np.where(k >= step_at, step_s, 0.0)
    return e


def stimulus(path, t_stop, t_release, writes=(), pre=0, step_at=None, step_s=0.0, t_first=T0):
    """Write the d_source file (REF, rst_n, register bus) and return the REF edge times.

    writes: [(when, addr, data)]: when an int k is a one-cycle write taken on REF edge k;
    a float is the time of a 20 ps write pulse (the preset wrapper takes it on we's edge).
    pre: extra modulator clocks (address 3 writes, 4 ps apart) from t_release + 10 ps,
    before the first REF edge at t_first. step_at/step_s: REF edges from index step_at on
    come step_s later."""
    n = int((t_stop - t_first) / T_REF) + 2
    edges = ref_edges(n, t_first, step_at, step_s)
    ev = []   # (time, order, {col: value})
    for e in edges:
        ev.append((e, 1, {"ref": 1}))
        ev.append((e + T_REF / 2, 1, {"ref": 0}))
    ev.append((t_release, 0, {"rst_n": 1}))
    for when, addr, data in writes:
        bus = {"a1": (addr >> 1) & 1, "a0": addr & 1}
        bus.update({f"w{i}": (int(data) >> i) & 1 for i in range(16)})
        if isinstance(when, (int, np.integer)):
            ta, tb = edges[when] - T_REF / 2 + 10e-12, edges[when] + T_REF / 2 - 10e-12
        else:
            ta, tb = float(when), float(when) + 20e-12
        # address and data 5 ps before we rises, held until 5 ps after it falls
        ev.append((ta - 5e-12, 0, bus))
        ev.append((ta, 0, {"we": 1}))
        ev.append((tb, 0, {"we": 0}))
    # the extra clocks: two while rst_n is low (the modulator's reset is synchronous: without
    # them it starts from whatever state the simulator gives it), then `pre` after release
    clocks = [t_release - 50e-12, t_release - 40e-12] if pre else []
    clocks += [t_release + 10e-12 + i * 4e-12 for i in range(pre)]
    for tp in clocks:
        ev.append((tp, 0, {"we": 1, "a1": 1, "a0": 1}))
        ev.append((tp + 2e-12, 0, {"we": 0, "a1": 0, "a0": 0}))
    if min(e[0] for e in ev) < 0.25e-9:
        raise ModelError("a stimulus event before 0.25 ns (a d_source misses events before its first steps)")
    if pre and t_release + 10e-12 + pre * 4e-12 > edges[0] - 20e-12:
        raise ModelError(f"{pre} modulator clocks do not fit before the first REF edge")
    ev.sort(key=lambda x: (x[0], x[1]))
    # a d_source reads at most 20 columns: REF and the bus's control in one file
    # (path), the data word in another (data.txt beside it)
    for cols, fname in ((STIM_COLS[:5], Path(path)), (STIM_COLS[5:], Path(path).parent / "data.txt")):
        state = {c: 0 for c in STIM_COLS}
        lines = ["0 " + " ".join(f"{state[c]}s" for c in cols)]
        last = 0.0
        for tm, _, upd in ev:
            if tm > t_stop:
                break
            before = [state[c] for c in cols]
            state.update(upd)
            if [state[c] for c in cols] == before:
                continue
            row = f"{tm:.15e} " + " ".join(f"{state[c]}s" for c in cols)
            if tm <= last:          # the same instant: one line with both changes
                lines[-1] = row
            else:
                lines.append(row)
            last = max(last, tm)
        fname.write_text("\n".join(lines) + "\n")
    return edges


# ---------------------------------------------------------------------------
# The deck

# the detector's UP pulse is integrated by the filter's C1: a relative tolerance r lets each
# period's charge err by about r x (VCTRL) x C1, an edge error of r x tau1, and 1 ps of white
# edge error a period reads ~10 ppm in a 16-cycle average: 1e-6 holds it to ~0.06 ps
RELTOL = 1e-6

SAVE = ["ph", "phg", "thr", "vctrl", "vreg", "up", "lock", "search", "gate", "b0", "b1", "b2", "b3",
        "xlpf.n1", "xlpf.n2", "en_ldo", "osc_on"]


def corner_header(corner):
    c = spice.check_corner(corner)
    res, cap = c.get("res", "typ"), c.get("cap", "typ")
    return "\n".join([f".lib {spice.MODELS}/cornerRES.lib res_{res}",
                      f".lib {spice.MODELS}/cornerCAP.lib cap_{cap}",
                      f".temp {c['temp']}"])


def lpf_subckt():
    """The lpf cell as the corner's netlist gives it: signoff's under signoff, else blocks/."""
    src = None
    if os.environ.get("SIGNOFF_NETLIST"):
        src = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if src is None or not re.search(r"(?im)^\.subckt\s+lpf\s", src):
        src = (ROOT / "blocks/lpf.spice").read_text()
    m = re.search(r"(?ims)^\.subckt\s+lpf\s.*?^\.ends[^\n]*", src)
    if not m:
        raise ModelError("no .subckt lpf in the netlist")
    return m[0]


def deck_params(params, fcw, extra=None):
    """The .param values of one run: the corner's, the word's phase reference and offsets."""
    f_out, _ = tuning.target(fcw)
    q = {k: v for k, v in params.items() if re.fullmatch(r"a\d_\d+|vreg|tau_ldo|tau_bias|tosc|kpush|kup|tset|cvar|lo_frac|hi_frac", k)}
    q["fref"] = f_out
    f_ck = f_out / 2
    # the retimed edge: the next CKB edge after the MMD's output (half a CK period on, or
    # one and a half if the MMD is slower than that), then the detector's reset delay
    half = 0.5 if params["mmd_tpd"] < 0.5 / f_ck else 1.5
    q["off_r"] = half + f_ck * params["trst_eff"]
    q["wph"] = 0.03
    q["tthr"] = 200e-12
    q["rip_v"] = 0.0
    q["rip_osc"] = 1.0                 # the ripple on the oscillator's supply (pushing)
    q["rip_up"] = 1.0                  # the ripple on UP's level and vwin's taps
    q["rip_f"] = RIPPLE_F
    q["rip_deg"] = 0.0
    q["tank"] = 0.0
    q["tank_t"] = 1.0
    q["phg0"] = 0.0
    q["ph0"] = 0.0
    q.update(extra or {})
    return q


def write_deck(workdir, params, fcw, corner, t_stop, kind, ic=None, extra=None, tmax=0.5e-9):
    q = deck_params(params, fcw, extra)
    if kind == "preset":
        # a run on a preset band starts in lock with its enables high: the oscillator runs
        # from its first step, whatever start the corner's tank has from reset
        q["tosc"] = 1e-12
    lines = [f"deslo behavioural loop ({kind}, FCW {fcw}, {corner})", corner_header(corner),
             lpf_subckt()]
    lines += [f".param {k}={v:.12g}" for k, v in q.items()]
    loop = (ROOT / "model/deslo_loop.spice").read_text()
    if kind == "preset":
        loop = loop.replace('simulation="./deslo_ctrl_cosim.so"', 'simulation="./mash_preset_cosim.so"')
    lines.append(loop)
    if ic:
        lines.append(".ic " + " ".join(f"v({n})={v:.9g}" for n, v in ic.items()))
    lines += [f".option method=trap reltol={RELTOL:g}",
              ".control", "set num_threads=1", "pre_osdi deslo_osc.osdi",
              f"tran 1p {t_stop:.9e} 0 {tmax:.4e}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "wrdata loop.dat " + " ".join(f"v({n})" for n in SAVE),
              'echo "model_done = 1"', ".endc", ".end"]
    (workdir / "loop.sp").write_text("\n".join(lines) + "\n")


def run_deck(workdir, params, fcw, corner, t_stop, kind="ctrl", ic=None, extra=None,
             stub=None, timeout=1800, tmax=0.5e-9):
    """Write and run one model deck in workdir; returns (data dict of arrays, seconds)."""
    if kind != "preset" and params.get("preset_only"):
        raise ModelError("these parameters are for runs on a preset band (no window, no settling "
                         "supply): a run with the control logic needs params_for's")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    osdi, lib = build(workdir.parent / "lib", kind, stub)
    shutil.copy(osdi, workdir / "deslo_osc.osdi")
    shutil.copy(lib, workdir / lib.name)
    shutil.copy(spice.SPICEINIT, workdir / ".spiceinit")
    write_deck(workdir, params, fcw, corner, t_stop, kind, ic, extra, tmax)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(spice.PDK_ROOT))
    t0 = _time.time()
    with open(workdir / "loop.log", "w") as out:
        try:
            r = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=workdir, env=env, stdout=out,
                               stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise ModelError(f"{workdir}/loop.sp: ngspice timed out after {timeout} s") from None
    secs = _time.time() - t0
    log = (workdir / "loop.log").read_text(errors="replace")
    bad = [l for l in log.splitlines() if re.search(
        r"(?i)^\s*error|fatal|aborted|timestep too small|no such vector|unable to open|cannot open|mismatched", l)]
    if r.returncode != 0 or bad or "model_done = 1" not in log:
        raise ModelError(f"{workdir}/loop.sp failed (exit {r.returncode}): {'; '.join(bad[:3])}; see loop.log")
    data = read_dat(workdir / "loop.dat")
    if data["time"][-1] < 0.999 * t_stop:
        raise ModelError(f"{workdir}/loop.sp stopped at {data['time'][-1]:.4g} s of {t_stop:.4g} s")
    return data, secs


def read_dat(path):
    with open(path) as fh:
        names = fh.readline().split()
    try:
        arr = np.loadtxt(path, skiprows=1)
    except ValueError as exc:
        raise ModelError(f"{path}: unreadable data ({exc})") from None
    if arr.ndim != 2 or arr.shape[1] != len(names) or arr.shape[0] < 2:
        raise ModelError(f"{path}: {arr.shape} values for {len(names)} names")
    if not np.isfinite(arr).all():
        raise ModelError(f"{path}: values that are not numbers")
    out = {}
    for i, n in enumerate(names):
        key = n[2:-1] if n.startswith("v(") else n
        out[key] = arr[:, i]
    return out


# ---------------------------------------------------------------------------
# Runs on a preset band (the modulator alone in the logic's place)

LPF_NODES = ("n1", "n2")       # the lpf cell's internal nets (blocks/lpf.spice)
PRE_RELEASE = 0.4e-9           # rst_n rises; the word and band are written before it


def lock_state(params, fcw, band, corner, workdir, cycles=300):
    """The filter's nets at a REF edge in the lock of `band`: the lpf cell alone driven by
    the lock's UP pulses (level kup VREG, from tset after REF, duty VCTRL / level) for
    `cycles` periods from its dc."""
    f_out, _ = tuning.target(fcw)
    v = lock_vctrl(params, band, f_out)
    if v is None:
        raise ModelError(f"band {band} does not reach {f_out / 1e9:.5f} GHz within 2-98 % of VREG")
    vu = params["kup"] * params["vreg"]
    width = v / vu * T_REF
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    t_end = cycles * T_REF
    nodes = ("vctrl",) + LPF_NODES
    ic = " ".join(f"v({'' if n == 'vctrl' else 'xlpf.'}{n})={v:.9g}" for n in nodes)
    text = "\n".join([f"deslo model filter in lock ({corner})", corner_header(corner), lpf_subckt(),
                      f"Vup up 0 pulse(0 {vu:.9g} {params['tset']:.6e} 10p 10p {width - 10e-12:.6e} {T_REF:.9e})",
                      "Xlpf up vctrl 0 lpf", f"Cvar vctrl 0 {params['cvar']:.6e}", f".ic {ic}",
                      ".option method=trap reltol=1e-6", ".control", "set num_threads=1",
                      f"tran 1p {t_end:.9e} 0 20p", "let k = length(time) - 1"] +
                     [f"let x{j} = v({'' if n == 'vctrl' else 'xlpf.'}{n})[k]" for j, n in enumerate(nodes)] +
                     [f'echo "x{j} = $&x{j}"' for j in range(len(nodes))] + [".endc", ".end"])
    vals = run_small(wd, "lock.sp", text, len(nodes))
    return dict(zip(nodes, vals))


def run_small(wd, name, text, count):
    """A small ngspice deck in wd that echoes x0 ... x(count-1); returns them."""
    (wd / name).write_text(text + "\n")
    shutil.copy(spice.SPICEINIT, wd / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(spice.PDK_ROOT))
    r = subprocess.run(["ngspice", "-b", name], cwd=wd, env=env, capture_output=True, text=True, timeout=300)
    vals = dict(re.findall(r"^x(\d+) = ([-+0-9.eE]+)\s*$", r.stdout, re.M))
    if r.returncode != 0 or len(vals) != count:
        raise ModelError(f"{wd}/{name} failed: {(r.stdout + r.stderr)[-600:]}")
    return [float(vals[str(j)]) for j in range(count)]


def moduli(data):
    """The divider's moduli period by period, from the steps of its count thr."""
    th = data["thr"]
    ok = np.abs(th - np.round(th)) < 1e-6
    thr = np.round(th[ok])
    thr = thr[np.concatenate([[True], np.diff(thr) != 0])]
    return np.diff(thr)


def modulator_lag(data, fcw, pre, count=48):
    """How many modulator edges the run's moduli lead mash_ref's sequence by: the period
    after DIV edge j held 11 + y[pre - 1 + lag + j]. The first period is left out of the
    match: the run's start places its edge (the state and phase the run starts from), not a
    modulus the divider took (seen at ss: 13 CK cycles where the sequence gave 9, every later
    period matching). Raises if no lag fits the rest."""
    m = moduli(data)[1:count + 1] - 11
    if len(m) < 16:
        raise ModelError(f"only {len(m)} divider periods to align the modulator on")
    y = mash_ref.sequence(tuning.word_of(fcw)[0], pre + 64 + len(m) + 1)
    for lag in range(-pre + 1, 64):
        if np.array_equal(y[pre + lag:pre + lag + len(m)], m):
            return lag
    raise ModelError("the divider's moduli follow no stretch of the modulator's sequence")


def excursion_mean(fcw, pre, n=4096):
    """The long-run mean of the divider's excursion x_j (CK cycles) from its first edge, in
    a run whose modulator had `pre` edges before the first REF edge: the period after DIV
    edge j holds 11 + y[pre + j - 1] CK cycles (rank 1 took C on REF edge j)."""
    code, frac = tuning.word_of(fcw)
    y = mash_ref.sequence(code, pre + n)
    m = 11 + y[pre - 1:pre - 1 + n].astype(float)
    x = np.concatenate([[0.0], np.cumsum(m - (11 + frac))])
    return float(np.mean(x))


def e_div_at_lock(params, vctrl):
    """The detector's DIV edge after REF that holds VCTRL in lock: UP is high from tset
    after REF to trst_eff after DIV, at a level kup VREG."""
    duty = vctrl / (params["kup"] * params["vreg"])
    return params["tset"] + duty * T_REF - params["trst_eff"]


def preset_run(params, fcw, band, workdir, corner, cycles, state=None, e_div_s=None, mash_cycles=64,
               step_at=None, step_s=0.0, extra=None, tmax=0.5e-9):
    """The loop on a preset band, started in a given state, for `cycles` REF periods.

    state: the filter's nets {vctrl, n1, n2} (volts; lpf node names); default the lock
    point's dc. e_div_s: the time from the first REF edge to the detector's DIV edge that
    follows it; default the lock's. mash_cycles: modulator edges before the first REF edge
    (the first of them takes the word). REF edges are at T0 + k T (step_s later from edge
    step_at on). Returns (data, REF edge times, seconds)."""
    f_out, _ = tuning.target(fcw)
    code, _ = tuning.word_of(fcw)
    wd = Path(workdir).resolve()
    st = dict(lock_state(params, fcw, band, corner, wd / "lock") if state is None else state)
    st = {k.split(".")[-1].lower(): float(v) for k, v in st.items()}
    missing = [n for n in ("vctrl",) + LPF_NODES if n not in st]
    if missing:
        raise ModelError(f"the start state has no {', '.join(missing)}")
    if e_div_s is None:
        e_div_s = e_div_at_lock(params, lock_vctrl(params, band, f_out)) - \
            excursion_mean(fcw, mash_cycles) / (f_out / 2)
    if not 0.0 < e_div_s < T_REF:
        raise ModelError(f"the DIV edge {e_div_s * 1e9:.3f} ns after REF is outside the period")
    t_first = max(T0, PRE_RELEASE + 10e-12 + mash_cycles * 4e-12 + 50e-12)
    q = deck_params(params, fcw)
    f_ck = f_out / 2
    # the gated CK phase starts so that the first retimed edge (thr = 0) comes e_div_s
    # + trst_eff after the first REF edge
    phg0 = q["off_r"] - f_ck * (t_first + e_div_s + params["trst_eff"])
    t_stop = t_first + (cycles + 0.02) * T_REF
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    edges = stimulus(wd / "stim.txt", t_stop, PRE_RELEASE,
                     writes=[(0.26e-9, 0, code), (0.30e-9, 1, band)], pre=mash_cycles,
                     step_at=step_at, step_s=step_s, t_first=t_first)
    # the filter is given at the first REF edge: start it where, with UP low until then,
    # it reaches that state
    st0 = hold_back(params, corner, wd / "hold", st, t_first)
    ic = {"vctrl": st0["vctrl"], **{f"xlpf.{n}": st0[n] for n in LPF_NODES}, "xb": 1.0, "xl": 1.0}
    ex = {"phg0": phg0}
    ex.update(extra or {})
    data, secs = run_deck(wd, params, fcw, corner, t_stop, kind="preset", ic=ic, extra=ex, tmax=tmax)
    lag = modulator_lag(data, fcw, mash_cycles)
    if lag:
        # the co-simulated modulator ran `lag` edges ahead of its clocks (seen with some
        # words): clock it that many fewer times, so that it stands at mash_cycles
        pre = mash_cycles - lag
        if pre < 1:
            raise ModelError(f"the modulator runs {lag} edges ahead: start with more than {lag} cycles")
        stimulus(wd / "stim.txt", t_stop, PRE_RELEASE, writes=[(0.26e-9, 0, code), (0.30e-9, 1, band)],
                 pre=pre, step_at=step_at, step_s=step_s, t_first=t_first)
        data, s2 = run_deck(wd, params, fcw, corner, t_stop, kind="preset", ic=ic, extra=ex, tmax=tmax)
        secs += s2
        lag2 = modulator_lag(data, fcw, pre)
        if pre + lag2 != mash_cycles:
            raise ModelError(f"the modulator stands at {pre + lag2} edges, not {mash_cycles}")
        lag = lag2
    data["modulator_lag"] = lag
    return data, edges[edges <= t_stop], secs


def hold_back(params, corner, workdir, state, t_lead):
    """The filter's nets t_lead before a state that they reach with UP low all along:
    x(t_lead) = M x(0) is linear; M from three runs of the lpf cell alone."""
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    nodes = ("vctrl",) + LPF_NODES
    cols = []
    for i, n in enumerate(nodes):
        ic = " ".join(f"v({'' if m == 'vctrl' else 'xlpf.'}{m})={1.0 if j == i else 0.0}" for j, m in enumerate(nodes))
        text = "\n".join([f"deslo model filter hold ({corner})", corner_header(corner), lpf_subckt(),
                          "Vup up 0 0", "Xlpf up vctrl 0 lpf", f"Cvar vctrl 0 {params['cvar']:.6e}",
                          f".ic {ic}", ".option method=trap reltol=1e-6", ".control", "set num_threads=1",
                          f"tran 1p {t_lead:.6e} 0 2p", "let k = length(time) - 1"] +
                         [f"let x{j} = v({'' if m == 'vctrl' else 'xlpf.'}{m})[k]" for j, m in enumerate(nodes)] +
                         [f'echo "x{j} = $&x{j}"' for j in range(len(nodes))] + [".endc", ".end"])
        vals = run_small(wd, f"h{i}.sp", text, len(nodes))
        cols.append(vals)
    # the two capacitors' nets (VCTRL, N1) are the states; N2 lies on R2 between them
    m = np.array(cols).T
    x0 = np.linalg.solve(m[:2, :2], np.array([state[n] for n in nodes[:2]]))
    out = dict(zip(nodes[:2], (float(v) for v in x0)))
    out[nodes[2]] = 0.5 * (out["vctrl"] + out[nodes[1]])
    return out


def div_edges(data, params, fcw):
    """Times of the detector's DIV edges: where the gated CK phase passes thr + off_r less
    the reset delay's share (interpolated between the run's points)."""
    q = deck_params(params, fcw)
    f_ck = tuning.target(fcw)[0] / 2
    u = data["phg"] - data["thr"] - (q["off_r"] - f_ck * params["trst_eff"])
    t = data["time"]
    i = np.nonzero((u[:-1] < 0) & (u[1:] >= 0))[0]
    return t[i] + (0 - u[i]) * (t[i + 1] - t[i]) / (u[i + 1] - u[i])


def phase_errors(tref, tdiv):
    """Per REF edge: the time to the next DIV edge within one period (nan if none)."""
    out = np.full(len(tref), np.nan)
    for k, tr in enumerate(tref):
        j = np.searchsorted(tdiv, tr)
        if j < len(tdiv) and tdiv[j] - tr < T_REF:
            out[k] = tdiv[j] - tr
    return out


def excursion_from_start(data, fcw, tref, tdiv):
    """The divider's excursion at the DIV edge each REF edge meets (s): the count the edge
    fired at less that edge's share of the mean ratio, from the run's first DIV edge (0 there)."""
    f_out, nbar = tuning.target(fcw)
    thr = np.interp(tdiv - 2e-12, data["time"], data["thr"])     # the count the edge fired at
    j = np.arange(len(tdiv))
    x = thr - j * nbar / 2
    idx = np.searchsorted(tdiv, tref)
    idx = np.minimum(idx, len(tdiv) - 1)
    return x[idx] / (f_out / 2)


def excursion(data, params, fcw, tref, tdiv):
    """The modulator's own share of each REF edge's phase error (s), centred on the run."""
    x = excursion_from_start(data, fcw, tref, tdiv)
    return x - np.mean(x)


def at_edges(data, tref, nodes):
    return {n: float(np.interp(tref, data["time"], data[n])) for n in nodes}


def settle(params, fcw, band, workdir, corner="tt", start_deg=30.0, cycles=240, mash_cycles=64):
    """Settle the loop on a preset band from a phase error of start_deg (the DIV edge that
    much later than the lock's), for `cycles` REF periods.

    Returns dict: state = {vctrl, n1, n2} (volts at the last REF edge; n1, n2 the lpf
    cell's internal nets, xlpf.n1 and xlpf.n2 in a deck that instantiates it as Xlpf),
    e_div_s = the detector's DIV edge after that REF edge (s), mash_cycles = the
    modulator's edges before that REF edge, counting the one that took the word (a run
    started with that many gives the same moduli from there on), band, fcw, e_deg (the
    phase error each REF edge, degrees of T, less its final mean), settle_1deg_us (time
    until it stays within 1 degree), start_deg, seconds, and e_dc_s: the lock's DIV edge less
    the modulator's excursion from its long-run mean (a run with M modulator cycles before its
    first REF edge starts in this lock with e_div_s = e_dc_s - excursion_mean(fcw, M) / f_ck)."""
    f_out = tuning.target(fcw)[0]
    st = lock_state(params, fcw, band, corner, Path(workdir) / "lock")
    e0 = e_div_at_lock(params, lock_vctrl(params, band, f_out)) - \
        excursion_mean(fcw, mash_cycles) / (f_out / 2) + start_deg / 360.0 * T_REF
    data, tref, secs = preset_run(params, fcw, band, workdir, corner, cycles, st, e0, mash_cycles)
    tref = tref[:cycles]
    tdiv = div_edges(data, params, fcw)
    e = phase_errors(tref, tdiv)
    if np.isnan(e).any():
        raise ModelError(f"settle: a REF edge met no DIV edge within its period (loop lost); see {workdir}")
    ep = e - excursion(data, params, fcw, tref, tdiv)
    final = float(np.mean(ep[-32:]))
    deg = (ep - final) / T_REF * 360
    out = np.nonzero(np.abs(deg) > 1.0)[0]
    run8 = deg
    if len(out) and out[-1] + 1 >= len(tref):
        raise ModelError(f"settle: the phase error is still {deg[-1]:.2f} deg at the run's end")
    t_ok = float((tref[out[-1] + 1] - tref[0]) / 1e-6) if len(out) else 0.0
    k = cycles - 1
    state = at_edges(data, tref[k], ("vctrl",) + tuple(f"xlpf.{n}" for n in LPF_NODES))
    state = {kk.split(".")[-1]: v for kk, v in state.items()}
    xs = excursion_from_start(data, fcw, tref, tdiv)
    e_dc = float(np.mean((e - xs)[-32:])) + excursion_mean(fcw, mash_cycles) / (f_out / 2)
    return {"state": state, "e_div_s": float(e[k]), "mash_cycles": mash_cycles + k, "band": band,
            "e_dc_s": e_dc,
            "fcw": fcw, "e_deg": deg, "settle_1deg_us": t_ok, "start_deg": float(deg[0]),
            "seconds": secs}


def phase_step(params, fcw, band, state, workdir, corner="tt", e_div_s=None, mash_cycles=64,
               step_deg=30.0, cycles_before=10, cycles_after=10, toward_middle=True, step_s=None):
    """Start in the lock `state` (as settle returns it: {vctrl, n1, n2}, e_div_s, mash_cycles),
    run cycles_before REF periods, step REF's phase by step_deg, run cycles_after more.

    The step goes toward the middle of the lock window (toward_middle): with the lock
    point below 50 % of VREG the REF edges come step_deg earlier (UP widens), above it
    later. Returns dict: f_cycle_hz = each REF period's mean output frequency (array of
    cycles_before + cycles_after; the step falls at index cycles_before, the REF edge
    that opens that period), t_edges (the REF edges bounding them), step_s (signed; given,
    it is taken as it is), f_target_hz, seconds, e_s (each REF edge's DIV edge after it, s,
    nan where none), x_s (the modulator's excursion there from the run's first DIV edge, s)
    and data (the run's vectors)."""
    f_out, _ = tuning.target(fcw)
    if e_div_s is None:
        e_div_s = e_div_at_lock(params, float(state["vctrl"]))
    if step_s is None:
        duty = float(state["vctrl"]) / params["vreg"]
        sign = -1.0 if (duty < 0.5 or not toward_middle) else 1.0
        step_s = sign * step_deg / 360.0 * T_REF
    n = cycles_before + cycles_after
    data, tref, secs = preset_run(params, fcw, band, workdir, corner, n + 1, state, e_div_s,
                                  mash_cycles, step_at=cycles_before, step_s=step_s, tmax=0.2e-9)
    tref = tref[:n + 1]
    fk = cycle_freqs(data["time"], data["ph"], f_out, tref)
    tdiv = div_edges(data, params, fcw)
    return {"f_cycle_hz": fk, "t_edges": tref, "step_s": step_s, "f_target_hz": f_out,
            "seconds": secs, "e_s": phase_errors(tref, tdiv),
            "x_s": excursion_from_start(data, fcw, tref, tdiv), "data": data}


def lock_wander(params, fcw, band, workdir, corner="tt", cycles=450, skip=100):
    """The locked loop's 16-cycle average output error (ppm): rms and largest, after skip
    REF periods from the lock point."""
    f_out, _ = tuning.target(fcw)
    data, tref, secs = preset_run(params, fcw, band, workdir, corner, cycles)
    fk = cycle_freqs(data["time"], data["ph"], f_out, tref[:cycles])
    w = window_freqs(fk[skip:], 16) / f_out - 1
    return {"rms_ppm": float(np.sqrt(np.mean(w ** 2)) / PPM), "max_ppm": float(np.max(np.abs(w)) / PPM),
            "mean_ppm": float(np.mean(w) / PPM), "seconds": secs,
            "duty_pct": float(np.mean(data["vctrl"][data["time"] > tref[skip]]) / params["vreg"] * 100)}


def ripple_jitter(params, fcw, band, workdir, corner="tt", cycles=300, skip=120):
    """Peak-to-peak output jitter (ps) from 20 mV at 5 MHz on VDD, by the three paths that
    the architecture names (section Loop and its budgets, supply ripple):

    push    VREG's ripple (the regulator's transfer rip_gain at the loop's draw) on the
            oscillator's supply alone, through its pushing
    level   the same ripple on UP's level (and vwin's taps) alone, through the filter and Kvco
    osc     both at once, as the loop sees them (they add as complex numbers, not as peaks)
    outbuf  the output buffer's delay per volt of VDD (its only supply) times VDD's ripple pp,
            where its bench prints that figure

    Each model run's output phase less that of the same run without ripple (same modulator
    sequence), over the last cycles. pp_ps = osc + outbuf (the buffer's delay adds to the
    oscillator's phase at a phase this bench does not track: the sum bounds it)."""
    f_out, _ = tuning.target(fcw)
    amp = RIPPLE_VDD_V * params["rip_gain"]
    cases = (("quiet", 0.0, 1.0, 1.0), ("ripple", amp, 1.0, 1.0), ("push", amp, 1.0, 0.0),
             ("level", amp, 0.0, 1.0))
    runs = {}
    for tag, v, w_osc, w_up in cases:
        data, tref, secs = preset_run(params, fcw, band, Path(workdir) / tag, corner, cycles,
                                      extra={"rip_v": v, "rip_osc": w_osc, "rip_up": w_up})
        runs[tag] = (data, tref)
    t0 = runs["quiet"][1][skip]
    grid = np.linspace(t0, runs["quiet"][1][cycles - 1], 4000)
    ph = {k: np.interp(grid, runs[k][0]["time"], runs[k][0]["ph"]) for k, *_ in cases}
    pp = {k: float(np.ptp((ph[k] - ph["quiet"]) / f_out) * 1e12) for k in ("ripple", "push", "level")}
    out = outbuf_ripple_pp(params)
    out.update({"osc_pp_ps": pp["ripple"], "push_pp_ps": pp["push"], "level_pp_ps": pp["level"],
                "pp_ps": pp["ripple"] + out["outbuf_pp_ps"], "vreg_ripple_mvpp": 2 * amp * 1e3})
    return out


def outbuf_ripple_pp(params):
    """The output buffer's share (ps pp): its delay per volt of VDD x VDD's ripple pp (40 mV);
    left out, and said so (outbuf_figure), where its bench printed no figure."""
    dv = params.get("outbuf_dpv", float("nan"))
    ok = math.isfinite(dv)
    return {"outbuf_pp_ps": abs(dv) * 2 * RIPPLE_VDD_V * 1e12 if ok else 0.0, "outbuf_figure": ok}


# ---------------------------------------------------------------------------
# The filter's small-signal transfer and the linearised loop

def filter_ac(params, corner, workdir, fmax=400e6):
    """The lpf cell (with the tank's and vwin's capacitance at VCTRL) from an ngspice .ac at
    the corner: returns a function f -> H(f) (complex, interpolated on a log grid)."""
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    text = "\n".join([f"deslo model filter ac ({corner})", corner_header(corner), lpf_subckt(),
                      "Vup up 0 dc 0.5 ac 1", "Xlpf up vctrl 0 lpf", f"Cvar vctrl 0 {params['cvar']:.6e}",
                      ".control", "set num_threads=1", f"ac dec 100 1k {fmax:.6e}",
                      "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                      "wrdata ac.dat vr(vctrl) vi(vctrl)", 'echo "ac_done = 1"', ".endc", ".end"])
    (wd / "ac.sp").write_text(text + "\n")
    shutil.copy(spice.SPICEINIT, wd / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(spice.PDK_ROOT))
    r = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=wd, env=env, capture_output=True, text=True, timeout=600)
    if r.returncode != 0 or "ac_done = 1" not in r.stdout:
        raise ModelError(f"{wd}/ac.sp failed: {(r.stdout + r.stderr)[-800:]}")
    d = read_dat(wd / "ac.dat")
    f = d["frequency"]
    h = d["vr(vctrl)"] + 1j * d["vi(vctrl)"]
    lf = np.log(f)

    def filt(x):
        lx = np.log(np.maximum(np.asarray(x, float), f[0]))
        return np.interp(lx, lf, h.real) + 1j * np.interp(lx, lf, h.imag)
    return filt


def filter_poles(filt):
    """Two real poles of 1/H = 1 + a s + b s^2 fitted at 1 MHz, as the lpf bench does (Hz)."""
    w = 2 * np.pi * 1e6
    inv = 1.0 / filt(1e6)
    b = (1 - inv.real) / w ** 2
    a = inv.imag / w
    disc = a * a - 4 * b
    if disc <= 0:
        raise ModelError("the filter's fit at 1 MHz gives complex poles")
    return (a - math.sqrt(disc)) / (2 * b) / (2 * np.pi), (a + math.sqrt(disc)) / (2 * b) / (2 * np.pi)


def loop_figures(params, filt, fcw, band, vctrl):
    """-3 dB bandwidth (Hz) and peaking (dB) of reference-to-output phase, linearised at the
    lock point (band, VCTRL) of a word."""
    _, nbar = tuning.target(fcw)
    kvco = kvco_of(params, band, vctrl)
    f = np.logspace(3, np.log10(60e6), 3000)
    h = closed_loop(kvco, params["kup"] * params["vreg"], nbar, filt, f)
    bw, pk = bandwidth_peaking(h, f)
    return {"bw_hz": bw, "peaking_db": pk, "kvco_hz_per_v": kvco}


def ref_spur(params, filt, fcw, band, vctrl):
    """Reference spur (dBc): the 150 MHz component of UP (level kup VREG, duty VCTRL/UP
    level) through the filter, as narrowband FM on the oscillator's gain at the lock point."""
    vu = params["kup"] * params["vreg"]
    duty = min(max(vctrl / vu, 0.0), 1.0)
    a1 = 2 * vu / math.pi * math.sin(math.pi * duty)
    vr = a1 * abs(filt(F_REF))
    kvco = kvco_of(params, band, vctrl)
    return {"spur_dbc": narrowband_spur_dbc(kvco, vr, F_REF), "vripple_v": vr}


def frac_spur(params, filt, fcw, band, vctrl, cycles=1 << 17):
    """Largest fractional spur (dBc) of the modulator's own sequence (model/mash_ref.py,
    equal to the RTL edge by edge) through the loop linearised at the lock point; the
    detection floor of model/mash_spectrum.py's analysis bounds it from below."""
    import mash_spectrum as MS
    code = mash_ref.word_code(fcw)
    _, nbar = tuning.target(fcw)
    y = mash_ref.sequence(code, cycles + MS.SETTLE)[MS.SETTLE:]
    theta_d = 2 * np.pi * 2 * mash_ref.divider_phase(y, code)
    theta_d = theta_d - theta_d.mean()
    f = np.fft.rfftfreq(len(theta_d), T_REF)
    kvco = kvco_of(params, band, vctrl)
    h = np.ones(len(f), complex)
    h[1:] = closed_loop(kvco, params["kup"] * params["vreg"], nbar, filt, f[1:]) / nbar
    theta_o = np.fft.irfft(np.fft.rfft(theta_d) * h, n=len(theta_d))
    return spur_level(theta_o)


def spur_level(theta_o):
    """The strongest spur of an output phase record (rad, one sample a REF period) by
    model/mash_spectrum.py's analysis (dBc, the sideband of a tone), or its detection
    floor where that is higher: the figure never claims less than the analysis can see."""
    import mash_spectrum as MS
    r = MS.analyse(np.asarray(theta_o) - np.mean(theta_o))
    s = np.flatnonzero(r["spur"])
    top = float(r["level"][s].max()) if len(s) else -np.inf
    return {"spur_dbc": max(top, r["floor"]), "found_dbc": top, "floor_dbc": r["floor"]}


# ---------------------------------------------------------------------------
# Runs from reset with the control logic: cold start, relock, the tank moved

T_RELEASE_EDGE = 3      # rst_n rises half a period after this REF edge


def logic_run(params, workdir, corner, t_stop, words, fcw0, stub=None, tank=None, tmax=0.5e-9):
    """The loop from reset with deslo_ctrl. words: [(t_s, fcw)], each word written on the
    first REF edge after t_s (fcw0, the first, just after reset is released). tank:
    (share, t_s): the tank's frequency moves by that share, ramped over 1 us from t_s.
    Returns (data, REF edges, release time, [(write edge time, fcw)], seconds)."""
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    edges = ref_edges(int((t_stop - T0) / T_REF) + 2)
    t_rel = float(edges[T_RELEASE_EDGE] + T_REF / 2)
    writes, done = [], []
    k0 = T_RELEASE_EDGE + 4
    writes.append((k0, 0, tuning.word_of(fcw0)[0]))
    done.append((float(edges[k0]), fcw0))
    for t_s, fcw in words:
        k = int(np.searchsorted(edges, t_s))
        writes.append((k, 0, tuning.word_of(fcw)[0]))
        done.append((float(edges[k]), fcw))
    stimulus(wd / "stim.txt", t_stop, t_rel, writes=writes)
    ic = {"vctrl": 0.0, "xlpf.n1": 0.0, "xlpf.n2": 0.0, "xb": 0.0, "xl": 0.0}
    ex = {"phg0": -0.25}
    if tank:
        ex.update({"tank": tank[0], "tank_t": tank[1]})
    data, secs = run_deck(wd, params, fcw0, corner, t_stop, kind="ctrl", ic=ic, extra=ex, stub=stub,
                          tmax=tmax)
    return data, edges[edges < t_stop - T_REF], t_rel, done, secs


# the logic's gated windows: the preset's 24 REF cycles, the search's 64 and 128
GATE_WINDOWS = (24, 64, 128)


def gate_windows(data):
    """Each closed GATE window of a run from reset, in REF periods."""
    t, g = data["time"], data["gate"]
    up, dn = rising(t, g), rising(t, 1.0 - g)
    out = []
    for a in up:
        later = dn[dn > a]
        if len(later):
            out.append(float((later[0] - a) / T_REF))
    return out


def late_windows(lengths, allowed=GATE_WINDOWS, tol=0.01):
    """The windows whose length is none of the logic's (d_cosim can issue an output a REF
    cycle late when the analog step has passed it): each such length."""
    return [x for x in lengths if min(abs(x - w) for w in allowed) > tol]


def divider_stall(data, t0, limit=16.0):
    """Where the model's divider has stopped after t0: the gated CK phase more than a whole
    modulus past the logic's threshold (a threshold the co-simulation issued too late to meet).
    Returns the first such time, or None."""
    t = data["time"]
    m = t > t0
    ahead = np.nonzero(data["phg"][m] - data["thr"][m] > limit)[0]
    return float(t[m][ahead[0]]) if len(ahead) else None


def rising(t, v, level=0.5):
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def band_at(data, t):
    bits = [float(np.interp(t, data["time"], data[f"b{i}"])) > 0.5 for i in range(4)]
    return sum(int(b) << i for i, b in enumerate(bits))


def judge_logic_run(params, data, tref, t_rel, writes, t_stop, ppm=10.0, cut=None):
    """Per word write: the lock flag's rise, the output's 16-cycle error then, the time until
    the output stays within ppm (from the write), the band and mean duty at the segment's end.

    The output frequency of each REF period comes from the oscillator's phase (cycles less
    fref t, fref the first word's target)."""
    fref = tuning.target(writes[0][1])[0]
    fk = cycle_freqs(data["time"], data["ph"], fref, tref)
    t_end16 = tref[16:]
    f16 = window_freqs(fk, 16)
    rises = rising(data["time"], data["lock"])
    out = []
    bounds = [w[0] for w in writes[1:]] + [t_stop]
    for (t_w, fcw), t_next in zip(writes, bounds):
        f_t = tuning.target(fcw)[0]
        seg = (t_end16 > t_w) & (t_end16 <= t_next - 1e-12)
        err = (f16[seg] / f_t - 1) / PPM
        r = {"fcw": fcw, "t_write": t_w}
        try:
            r["settle_us"] = settle_time(err, t_end16[seg], ppm, t_w) / 1e-6
        except ModelError as exc:
            r["settle_us"] = float("inf")
            r["settle_note"] = str(exc)
        lk = rises[(rises > t_w) & (rises < t_next)]
        if len(lk):
            r["lock_t"] = float(lk[0])
            j = int(np.searchsorted(t_end16, lk[0])) - 1
            r["lock_err_ppm"] = float((f16[j] / f_t - 1) / PPM) if j >= 0 else float("nan")
        else:
            r["lock_t"] = float("inf")
            r["lock_err_ppm"] = float("nan")
        # the lock point: the last 64 periods before the next write (or before the cut,
        # where something else moves the loop)
        t_j = min(t_next, cut) if cut and cut > t_w else t_next
        tail = (data["time"] > t_j - 64 * T_REF) & (data["time"] < t_j - 1e-12)
        r["duty_pct"] = float(np.mean(data["vctrl"][tail] / data["vreg"][tail]) * 100)
        r["band"] = band_at(data, t_j - T_REF)
        r["locked_at_end"] = bool(np.interp(t_j - T_REF, data["time"], data["lock"]) > 0.5)
        out.append(r)
    return out


SCHEDULE = {
    # a cold start at the first word, then the words after it (s from the run's start); C
    # moves the tank 1 % down (over 1 us) once the table is filled, then steps the word
    "A": {"fcw0": 0.368, "words": [(16e-6, 0.789), (22e-6, 0.368)], "t_stop": 28e-6},
    "B": {"fcw0": 0.789, "words": [(16e-6, 0.58)], "t_stop": 22e-6},
    "C": {"fcw0": 0.58, "words": [(19e-6, 0.789)], "t_stop": 25e-6, "tank": (-0.01, 16e-6)},
}


def model_jobs():
    """Model runs side by side inside one bench: DESLO_JOBS if set, else 3 (each ngspice
    single-threaded; alone, as under a planted fault, the bench has the cores to itself)."""
    return max(1, int(os.environ.get("DESLO_JOBS", "3")))


def logic_record(params, workdir, corner, stub, name, sc, log=None):
    """One logic run of the schedule, run again with shorter steps if the co-simulation's
    outputs came late; its judged segments."""
    for tmax in (0.5e-9, 0.4e-9):
        data, tref, t_rel, writes, secs = logic_run(params, Path(workdir) / f"logic_{name}", corner,
                                                    sc["t_stop"], sc["words"], sc["fcw0"], stub,
                                                    sc.get("tank"), tmax)
        late = late_windows(gate_windows(data))
        stall = divider_stall(data, T0)
        if not late and stall is None:
            break
        what = (f"gate windows of {', '.join(f'{x:.3f}' for x in late)} REF periods" if late else
                f"the divider stopped at {stall * 1e6:.3f} us")
        if log:
            log(f"logic run {name}: {what} (an output of the co-simulation issued late): run "
                f"again with steps of at most {0.4e-9 * 1e9:.1f} ns")
    if late or stall is not None:
        raise ModelError(f"logic run {name}: {what}, in two runs: the co-simulated logic's outputs "
                         f"came late, the run is not the logic's")
    segs = judge_logic_run(params, data, tref, t_rel, writes, sc["t_stop"],
                           cut=sc["tank"][1] if sc.get("tank") else None)
    segs[0]["cold_start_us"] = (segs[0]["lock_t"] - t_rel) / 1e-6
    return {"segments": segs, "seconds": secs, "t_release": t_rel}


def logic_figures(params, workdir, corner, stub=None, schedule=SCHEDULE, log=None):
    """Cold start, relock both ways and the relock after the tank moved, on deslo_ctrl (the
    schedule's runs side by side). Returns the figures and each segment's record."""
    from concurrent.futures import ThreadPoolExecutor
    build(Path(workdir).resolve() / "lib", "ctrl", stub)      # once, before the runs that share it
    with ThreadPoolExecutor(max_workers=model_jobs()) as pool:
        futures = {name: pool.submit(logic_record, params, workdir, corner, stub, name, sc, log)
                   for name, sc in schedule.items()}
        recs = {name: futures[name].result() for name in schedule}
    for name, rec in recs.items():
        if log:
            log(f"logic run {name} ({rec['seconds']:.0f} s): " + "; ".join(
                f"{r['fcw']}: band {r['band']}, duty {r['duty_pct']:.1f} %, lock at "
                f"{r['lock_t'] * 1e6:.2f} us, error then {r['lock_err_ppm']:.2f} ppm, "
                f"within 10 ppm {r['settle_us']:.2f} us after the write" for r in rec["segments"]))
    cold = [recs[n]["segments"][0] for n in recs]
    steps = [r for n in recs for r in recs[n]["segments"][1:] if not schedule[n].get("tank")]
    moved = [r for n in recs for r in recs[n]["segments"][1:] if schedule[n].get("tank")]
    every = cold + steps + moved
    duties = [r["duty_pct"] for r in cold + steps]
    fig = {
        "lock_duty_min_pct": worst(duties, min),
        "lock_duty_max_pct": worst(duties, max),
        "cold_start_us": max(r["cold_start_us"] for r in cold),
        "relock_us": max(r["settle_us"] for r in steps),
        "relock_tank_moved_us": max(r["settle_us"] for r in moved) if moved else float("nan"),
        "lock_flag_error_ppm": max((abs(r["lock_err_ppm"]) if math.isfinite(r["lock_err_ppm"]) else float("inf"))
                                   for r in every),
    }
    return fig, recs


# ---------------------------------------------------------------------------
# The bench: block figures, parameters, every model run

MODEL_DECKS = ["ldo", "bias", "osc", "osc_start", "cml_div2", "pfd", "lpf", "vwin", "mmd", "outbuf"]


def note(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def emit(name, value, fmt="{:.6g}"):
    print(f"{name} = {fmt.format(value)}", flush=True)


def measure_blocks(corner, base, names=MODEL_DECKS):
    """The block benches the model reads, one at a time at the corner (the regulator's VREG
    first), then tank_point."""
    import blocks as B
    base = Path(base)
    out = {}
    try:
        out["ldo"] = B.run_block("ldo", corner, base)
        vreg = B.regulated(out)
        out["bias"] = B.run_block("bias", corner, base, vreg)
        vref = B.bias_vref(out)
        for n in names:
            if n not in ("ldo", "bias"):
                out[n] = B.run_block(n, corner, base, vreg, None, vref)
    except spice.BenchError as exc:
        raise ModelError(str(exc)) from None
    out["osc_point"] = tank_point(corner, base, out)
    return out


def regulator_at_draw(corner, base, blocks):
    """The regulator's bench at the loop's own draw (benches/blocks.py measure_draw)."""
    import blocks as B
    try:
        return B.measure_draw(corner, Path(base), blocks)
    except spice.BenchError as exc:
        raise ModelError(str(exc)) from None


def grid_lock_point(blocks, fcw=0.58):
    """The band and VCTRL where the oscillator grid's cubics put fcw (tuning.lock_point)."""
    vreg = 0.5 * (figure(blocks, "vreg_0ma") + figure(blocks, "vreg_12ma"))
    volts, grid, fits = band_fits(blocks, vreg)
    f_out, _ = tuning.target(fcw)
    band, v = tuning.lock_point(fits, f_out, vreg)[:2]
    return band, v


def tank_point(corner, base, blocks, fcw=0.58):
    """The loaded tank at the lock point of fcw (benches/osc_point.sp), at the bias bench's VREF,
    read once its bias has settled: its capacitance at VCTRL (cvctrl_ff) and its pushing with
    VCTRL held (push_mhz_per_v, the deck's own 20 mV step of VREG)."""
    import blocks as B
    vreg = 0.5 * (figure(blocks, "vreg_0ma") + figure(blocks, "vreg_12ma"))
    band, v = grid_lock_point(blocks, fcw)
    try:
        pt = B.osc_point(corner, Path(base), band, v, vreg, "osc_point", B.bias_vref(blocks))
    except spice.BenchError as exc:
        raise ModelError(str(exc)) from None
    return {"cvctrl_ff": pt["cvctrl_ff"], "push_mhz_per_v": pt["push_mhz_per_v"], "band": band,
            "vctrl_v": v, "fosc_ghz": pt["fosc_ghz"]}


class Figures(dict):
    """The figures of a bench, printed as each is set (a later failure keeps them)."""

    def __init__(self, show=False):
        super().__init__()
        self.show = show

    def __setitem__(self, key, value):
        super().__setitem__(key, value)
        if self.show:
            emit(key, value)


def model_figures(params, corner, base, stub=None, log=note, show=False):
    """Every model run at one corner; returns {figure: value} (what `bench` prints, each as
    soon as it is known when show is set)."""
    base = Path(base)
    fig = Figures(show)
    timing = {}
    t0 = _time.time()
    lf, recs = logic_figures(params, base, corner, stub, log=log)
    timing["logic"] = _time.time() - t0
    for k, v in lf.items():
        fig[k] = v
    # the band and lock point the logic picked at each word (cold start)
    picked = {}
    for first in (True, False):
        for name in recs:
            for r in (recs[name]["segments"][:1] if first else recs[name]["segments"][1:]):
                picked.setdefault(r["fcw"], (r["band"], r["duty_pct"] / 100 * params["vreg"]))
    filt = filter_ac(params, corner, base / "ac")
    p1, p2 = filter_poles(filt)
    fig["filter_p1_mhz"], fig["filter_p2_mhz"] = p1 / 1e6, p2 / 1e6
    bws, pks, rspur, kv = [], [], [], []
    for fcw in WORDS:
        if fcw not in picked:
            raise ModelError(f"no logic run locked at {fcw}")
        band, vc = picked[fcw]
        lp = loop_figures(params, filt, fcw, band, vc)
        bws.append(lp["bw_hz"] / 1e6)
        pks.append(lp["peaking_db"])
        kv.append(lp["kvco_hz_per_v"] / 1e6)
        rspur.append(ref_spur(params, filt, fcw, band, vc)["spur_dbc"])
        log(f"{fcw}: band {band}, VCTRL {vc:.4f} V, Kvco {kv[-1]:.1f} MHz/V, bandwidth "
            f"{bws[-1]:.3f} MHz, peaking {pks[-1]:.3f} dB, reference spur {rspur[-1]:.1f} dBc")
    fig["bw_min_mhz"], fig["bw_max_mhz"] = worst(bws, min), worst(bws, max)
    fig["peaking_db"] = worst(pks, max)
    fig["ref_spur_dbc"] = worst(rspur, max)
    fig["kvco_lock_min_mhz_per_v"], fig["kvco_lock_max_mhz_per_v"] = min(kv), max(kv)
    fr = []
    for fcw in SPUR_WORDS:
        band, vc = picked.get(fcw) or nearest_band(params, tuning.target(fcw)[0])
        fr.append(frac_spur(params, filt, fcw, band, vc)["spur_dbc"])
    fig["frac_spur_dbc"] = worst(fr, max)
    t1 = _time.time()
    wand, rip = [], []
    from concurrent.futures import ThreadPoolExecutor
    build(base.resolve() / "lib", "preset")                  # once, before the wander runs share it
    with ThreadPoolExecutor(max_workers=model_jobs()) as pool:
        runs = {fcw: (pool.submit(lock_wander, params, fcw, picked[fcw][0], base / f"wander_{fcw}", corner),
                      pool.submit(ripple_jitter, params, fcw, picked[fcw][0], base / f"ripple_{fcw}", corner))
                for fcw in WORDS}
        done = {fcw: (a.result(), b.result()) for fcw, (a, b) in runs.items()}
    for fcw in WORDS:
        w, rj = done[fcw]
        wand.append(w)
        rip.append(rj)
        log(f"{fcw}: 16-cycle wander {w['rms_ppm']:.2f} ppm rms, {w['max_ppm']:.2f} ppm largest; "
            f"ripple jitter {rj['pp_ps']:.2f} ps pp: {rj['osc_pp_ps']:.2f} through VREG "
            f"({rj['vreg_ripple_mvpp']:.2f} mV pp; pushing alone {rj['push_pp_ps']:.2f}, UP's level alone "
            f"{rj['level_pp_ps']:.2f}), output buffer {rj['outbuf_pp_ps']:.2f} "
            f"({'its bench figure' if rj['outbuf_figure'] else 'no figure: left out'})")
    fig["lock_wander_ppm"] = worst([w["rms_ppm"] for w in wand], max)
    fig["lock_wander_max_ppm"] = worst([w["max_ppm"] for w in wand], max)
    fig["ripple_jitter_pp_ps"] = worst([r["pp_ps"] for r in rip], max)
    # the three paths' shares at the word whose total is worst, so that they read against it
    rw = max(rip, key=lambda r: r["pp_ps"])
    fig["ripple_push_pp_ps"] = rw["push_pp_ps"]
    fig["ripple_level_pp_ps"] = rw["level_pp_ps"]
    fig["ripple_outbuf_pp_ps"] = rw["outbuf_pp_ps"]
    timing["preset"] = _time.time() - t1
    fig["model_seconds"] = _time.time() - t0
    log(f"run times: logic runs {timing['logic']:.0f} s, preset runs {timing['preset']:.0f} s, "
        f"all {fig['model_seconds']:.0f} s")
    return fig


ORDER = ["lock_duty_min_pct", "lock_duty_max_pct", "bw_min_mhz", "bw_max_mhz", "peaking_db",
         "relock_us", "relock_tank_moved_us", "cold_start_us", "lock_flag_error_ppm",
         "lock_wander_ppm", "lock_wander_max_ppm", "ref_spur_dbc", "frac_spur_dbc",
         "ripple_jitter_pp_ps", "ripple_push_pp_ps", "ripple_level_pp_ps", "ripple_outbuf_pp_ps", "filter_p1_mhz", "filter_p2_mhz", "kvco_lock_min_mhz_per_v",
         "kvco_lock_max_mhz_per_v", "model_seconds"]


def print_figures(fig, params, model=True):
    if model:
        for k in ORDER:
            if k in fig:
                emit(k, fig[k])
    emit("model_fit_err_max_pct", params["fit_err_pct"])
    emit("model_kpush_mhz_per_v", params["kpush"] / 1e6)
    emit("model_ripple_gain_db", 20 * math.log10(params["rip_gain"]))
    emit("model_ripple_gain_12ma_db", 20 * math.log10(params["rip_gain_12ma"]))
    if math.isfinite(params.get("rip_draw_ma", float("nan"))):
        emit("model_ripple_draw_ma", params["rip_draw_ma"])
    else:
        note("the regulator's 5 MHz transfer is its bench's at its own iq_draw (5 mA), not at the "
             "loop's draw measured in this run")
    emit("model_cvar_ff", params["cvar"] * 1e15)
    emit("model_trst_eff_ps", params["trst_eff"] * 1e12)


def load_blocks(path):
    import json
    try:
        blocks = json.loads(Path(path).read_text())
    except (OSError, ValueError) as exc:
        raise ModelError(f"{path}: not a block-figure file ({exc})") from None
    if not isinstance(blocks, dict) or not all(isinstance(v, dict) for v in blocks.values()):
        raise ModelError(f"{path}: not a {{bench: {{figure: value}}}} table")
    return blocks


def relock_time(params, fcw, corner, base, stub=None, log=note):
    """The word stepped across the range to fcw (from 0.368 if fcw lies in the upper half,
    else from 0.789), after a cold start there: time until the output stays within 10 ppm."""
    start = 0.368 if fcw >= 0.5785 else 0.789
    sc = {"relock": {"fcw0": start, "words": [(16e-6, fcw)], "t_stop": 22e-6}}
    fig, recs = logic_figures(params, base, corner, stub, schedule=sc, log=log)
    seg = recs["relock"]["segments"][1]
    return seg["settle_us"], seg


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="deslo's behavioural loop")
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("bench", help="block benches, then every model run; prints name = number")
    r = sub.add_parser("relock", help="the relock time of a word step across the range")
    for q in (b, r):
        q.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
        q.add_argument("--dir", default=None, help="run folder (default build/run/model/CORNER)")
        q.add_argument("--blocks", default=None, help="block figures from a file (JSON) instead of running the benches")
        q.add_argument("--blocks-out", default=None, help="write the block figures measured here to this file")
    r.add_argument("--fcw", required=True)
    sub.add_parser("build", help="compile deslo_osc.va and the logic")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "build":
            for kind in ("ctrl", "preset"):
                osdi, lib = build(ROOT / "build/run/model/lib", kind)
                print(f"built {osdi} and {lib}")
            return 0
        spice.check_corner(args.corner)
        fcw = None
        if args.cmd == "relock":
            try:
                fcw = tuning.check_fcw(args.fcw)
            except spice.BenchError as exc:
                raise ModelError(str(exc)) from None
        base = Path(args.dir) if args.dir else ROOT / "build/run/model" / args.corner
        if args.blocks:
            blocks = load_blocks(args.blocks)
        else:
            t0 = _time.time()
            blocks = measure_blocks(args.corner, base / "blocks")
            if args.cmd == "bench":
                blocks["ldo_draw"] = regulator_at_draw(args.corner, base / "blocks", blocks)
            note(f"block benches {_time.time() - t0:.0f} s")
        if args.blocks_out:
            import json
            Path(args.blocks_out).write_text(json.dumps(blocks, indent=1))
        params = params_for(blocks, args.corner)
        if args.cmd == "relock":
            t, seg = relock_time(params, fcw, args.corner, base)
            emit("relock_us", t)
            return 0
        print_figures({}, params, model=False)
        model_figures(params, args.corner, base, show=True)
    except (ModelError, spice.BenchError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
