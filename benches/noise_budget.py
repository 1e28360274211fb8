"""The noise budget's measurements at one corner, and model/budget.py on them (an estimate).

Run from the model bench (benches/deslo.py model) beside its model runs, and alone by
`make budget` (benches/deslo.py budget). What it measures, all at the corner, in the run's
own folders:
    the oscillator: benches/phase_noise.py (impulse sensitivity from charge kicks in one
        transient of the loaded tank, .noise at the cycle's bias points, FM gains of VREF,
        IB1, IB2) at the tank's lock point of word 0.58;
    the detector and the divider path: benches/edge_noise.py (each edge's timing noise);
    the regulator and bias: the noise spectra that benches/ldo.sp writes (VREG, VREF, IB1, IB2);
    the filter's resistors: model/budget.py filter_noise (.noise of the lpf cell);
and the loop's transfer from the same run's fitted figures (model/run.py: the band's cubic,
the detector's line, the loaded tank's capacitance at VCTRL and its pushing).
"""
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from spice import BenchError, emit, note  # noqa: E402
import tuning  # noqa: E402
import run as model  # noqa: E402
import budget as B  # noqa: E402

SPECTRA = ("vreg", "vref", "ib1", "ib2")


def loop_params(blocks):
    """The figures the loop's transfer takes, from the block benches of this run: VREG, the
    bands' cubics (oscillator grid), the detector's line, and the loaded tank's capacitance at
    VCTRL and pushing at its lock point (model/run.py's parameters, those alone)."""
    try:
        vreg = 0.5 * (model.figure(blocks, "vreg_0ma") + model.figure(blocks, "vreg_12ma"))
        p = {"vreg": vreg}
        _, _, fits = model.band_fits(blocks, vreg)
        for b in range(tuning.BANDS):
            c3, c2, c1, c0 = fits[b]
            p[f"a0_{b}"], p[f"a1_{b}"], p[f"a2_{b}"], p[f"a3_{b}"] = c0, c1, c2, c3
        model.detector_params(blocks, vreg, p)
        p["cvar"] = model.figure(blocks, "cvctrl") * 1e-15 + model.VWIN_INPUT_F + model.WIRE_VCTRL_F
        p["kpush"] = model.figure(blocks, "kpush") * 1e6
    except model.ModelError as exc:
        raise BenchError(f"budget: {exc}") from None
    return p


def measure(corner, base, blocks, band, vctrl):
    """The sources' measurements: the oscillator's and the edges' decks (side by side), the
    regulator's spectra from its bench's folder. Returns the inputs of model/budget.py."""
    from concurrent.futures import ThreadPoolExecutor
    import phase_noise
    import edge_noise
    base = Path(base)
    try:
        vreg = 0.5 * (model.figure(blocks, "vreg_0ma") + model.figure(blocks, "vreg_12ma"))
        vref = model.figure(blocks, ("bias", "vref_v"))
    except model.ModelError as exc:
        raise BenchError(f"budget: {exc}") from None
    t0 = time.time()
    with ThreadPoolExecutor(max_workers=2) as pool:
        fv = pool.submit(phase_noise.vco_noise, corner, base / "budget_vco", band, vctrl, vreg, vref)
        fe = pool.submit(edge_noise.edge_noise, corner, base / "budget_edges", vreg)
        vco, edges = fv.result(), fe.result()
    spectra = {k: base / "ldo" / f"noise_{k}.dat" for k in SPECTRA}
    return {"vco": vco, "edges": edges, "spectra_files": spectra, "seconds": time.time() - t0}


def evaluate(corner, base, params, meas, words=model.WORDS, f=B.F_GRID):
    """model/budget.py at each word's lock point (the band nearest mid-VREG, as the search
    aims); returns {word: result}."""
    try:
        spectra = {k: B.spectrum(p, f) for k, p in meas["spectra_files"].items()}
        spectra["vctrl"] = B.spectrum(B.filter_noise(params, corner, Path(base) / "budget_filter"), f)
        filt = model.filter_ac(params, corner, Path(base) / "budget_ac")
    except model.ModelError as exc:
        raise BenchError(f"budget: {exc}") from None
    vco = meas["vco"]
    inputs = {"vco": vco["groups"], "edges": meas["edges"]["edges"], "spectra": spectra}
    gains = {"vpd_v": params["kup"] * params["vreg"], "kpush_hz_per_v": params["kpush"], "filt": filt,
             "fm": vco["fm"]}
    out = {}
    for w in words:
        f_out, _ = tuning.target(w)
        try:
            band, vc = model.nearest_band(params, f_out)
            lock = {"kvco_hz_per_v": model.kvco_of(params, band, vc), "vctrl_v": vc, "vreg_v": params["vreg"]}
            out[w] = B.budget(w, lock, gains, inputs, f)
        except model.ModelError as exc:
            raise BenchError(f"budget at word {w}: {exc}") from None
        out[w]["band"], out[w]["vctrl_v"] = band, vc
    return out


def report(results, meas):
    """Prints the figures (every one an estimate); returns the worst word's result."""
    worst = max(results.values(), key=lambda r: r["jitter_ps"])
    vco = meas["vco"]
    note("noise budget (estimate): the oscillator's noise from the impulse sensitivity function and "
         ".noise at the cycle's bias points, the other sources from .noise; the reference's floor "
         f"assumed at {B.REF_FLOOR_DBC:.0f} dBc/Hz; the modulator's quantization from its own sequence")
    for w, r in results.items():
        parts = ", ".join(f"{k} {v:.3f}" for k, v in sorted(r["by_source_ps"].items(), key=lambda kv: -kv[1]))
        note(f"word {w}: band {r['band']}, VCTRL {r['vctrl_v']:.4f} V: jitter {r['jitter_ps']:.3f} ps rms "
             f"10 kHz-40 MHz (estimate; random sources {r['random_ps']:.3f} ps); by source, ps: {parts}")
    emit("jitter_ps", worst["jitter_ps"])
    emit("jitter_random_ps", worst["random_ps"])
    emit("jitter_word", worst["word"])
    for k, v in worst["by_source_ps"].items():
        emit(f"jitter_{k}_ps", v)
    f = worst["f"]
    for fo in (1e5, 1e6, 1e7):
        emit(f"pn_{int(fo / 1e3)}k_dbc", float(B.l_dbc(np.interp(fo, f, worst["total"]))))
    emit("vco_free_pn_1mhz_dbc", float(B.l_dbc(sum(B.vco_phase(g, np.array([1e6]))[0]
                                                    for g in vco["groups"].values()))))
    emit("budget_seconds", meas["seconds"])
    return worst


def start(corner, base, blocks, pool):
    """The measurements begun in `pool` as soon as the regulator's, bias's and oscillator
    grid's figures are in: at word 0.58's lock point on the grid's cubics, the point that
    model/run.py tank_point reads. Returns a future of measure()."""
    try:
        band, vc = model.grid_lock_point(blocks)
    except model.ModelError as exc:
        raise BenchError(f"budget: {exc}") from None
    return pool.submit(measure, corner, base, blocks, band, vc)


def finish(corner, base, blocks, meas, plot=None, run=None):
    """The budget at each word once the loaded tank's point run is in (its capacitance at VCTRL
    and pushing, blocks["osc_point"]); prints the figures; returns the worst word's result."""
    if "cvctrl_ff" not in (blocks.get("osc_point") or {}):
        raise BenchError("budget: no point run of the loaded tank (model/run.py tank_point) in this run")
    results = evaluate(corner, base, loop_params(blocks), meas)
    worst = report(results, meas)
    if plot:
        import plots
        plots.phase_noise_plot(worst, corner, plot, run)
    return worst
