#!/usr/bin/env python3
"""deslo's command benches.

    python3 benches/deslo.py model --corner C --fcw F    every block bench and the oscillator rows
    python3 benches/deslo.py loop --corner C --fcw F     the loop bench: the model's lock and step, the transistor run
    python3 benches/deslo.py bench NAME --corner C       one block's deck at the corner's VREG
    python3 benches/deslo.py deck FILE --corner C ...    one deck (as benches/spice.py)
    python3 benches/deslo.py args --corner C --fcw F     check CORNER and FCW, run nothing
"""
import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

from blocks import LOOP_DECKS, measure_blocks, osc_point, pfd_line, regulated, run_block
from spice import BenchError, check_corner, deck_arguments, deck_path, emit, note, run, run_deck, vdd_of, workroot
from tuning import (BANDS, GRID_PCT, T_REF, band_duty, band_move, check_fcw, first_band, model_figures,
                    target, word_of)  # noqa: F401
import settle as behavioural
import tloop


def cmd_model(corner, fcw, plot=None):
    """Every block bench, the oscillator rows, then the behavioural model (model/run.py) with
    its parameters from these same block figures, and every model run."""
    base = workroot(corner, "model")
    blocks = measure_blocks(corner, base)
    volts, grid, fits, vreg = model_figures(corner, base, blocks)
    if plot:
        import plots
        plots.tuning_plot(volts, grid, vreg, corner, plot)
    sys.path.insert(0, str(ROOT / "model"))
    import run as model
    try:
        blocks["osc_point"] = model.tank_point(corner, base, blocks)
        params = model.params_for(blocks, corner)
        model.print_figures({}, params, model=False)
        model.model_figures(params, corner, base / "loop_model", show=True)
    except model.ModelError as exc:
        raise BenchError(f"model: {exc}") from None
    return blocks, volts, grid, fits, vreg


def lock_model(corner, base, fits, band, vlock, vreg, fcw, cvctrl, pfd, dstep):
    """The model's settle from a 30 degree error, then its lock and step, started from the
    settled lock, as runs of the behavioural loop; model/run.py's settle and phase_step take
    their place once the loop bench can feed that model."""
    s = behavioural.settle(corner, base, fits, band, vlock, vreg, fcw, cvctrl, pfd)
    k_lead = lead_cycles(fcw, s["ep_final"])
    m = behavioural.lock_step(corner, base, fits, band, vreg, fcw, cvctrl, pfd, s, k_lead,
                              tloop.LOCK_CYCLES, tloop.K_STEP, tloop.STEP_CYCLES, dstep)
    m.update({k: s[k] for k in ("settle_1deg_us", "start_deg", "residual_deg", "e_lock", "deg", "tref",
                                "vctrl_mean", "ep_final")})
    m["k_lead"] = k_lead
    return m


def lead_cycles(fcw, ep_lock):
    """The model's cycles from its settled lock to the transistor run's start: the first from
    K_LEAD on whose divider edge after REF edge 1 falls at 15-65 % of T (the modulator's
    excursion moves it), so that REF's first edge fits between the hold and that edge."""
    f_out, _ = target(fcw)
    for k in range(K_LEAD, K_LEAD + 64):
        P = behavioural.SEQ_START + k + tloop.LATENCY
        xc, _ = behavioural.excursion(fcw, P - 2, 1)
        e1 = (ep_lock + xc[0] / f_out) / T_REF
        if 0.15 <= e1 <= 0.65:
            return k
    raise BenchError(f"no start within 64 cycles puts the divider edge at 15-65 % of T (lock error {ep_lock / T_REF:.1%})")


K_LEAD = 40        # the model's REF periods from its settled lock to the transistor run's start


def lock_band(corner, base, f_out, vreg):
    """The band whose lock point for f_out lies nearest the middle of VREG, found on the
    loaded tank one band at a time (benches/loop_band.sp); its row and cubic fit."""
    volts = [p / 100.0 * vreg for p in GRID_PCT]
    tried = {}
    b = first_band(f_out)
    for _ in range(5):
        figs = run(deck_path("loop_band"), corner, base / f"loop_band{b}", {"band": b, "vreg": f"{vreg:.6f}"},
                   want=tuple(f"f_p{p}" for p in GRID_PCT))
        row = [figs[f"f_p{p}"] * 1e9 for p in GRID_PCT]
        if any(z <= a for a, z in zip(row, row[1:])):
            raise BenchError(f"band {b}: the loaded tank's frequency does not rise with VCTRL "
                             f"({', '.join(f'{f / 1e9:.4f}' for f in row)} GHz): no steady oscillation")
        duty, slope, coef = band_duty(volts, row, f_out, vreg)
        tried[b] = (duty, coef, row)
        note(f"band {b}: lock point at {duty:.1f} % of VREG")
        nxt = min(BANDS - 1, max(0, b + band_move(duty, slope, f_out, vreg)))
        if nxt in tried:
            break
        b = nxt
    best = min(tried, key=lambda k: abs(tried[k][0] - 50.0))
    return best, tried[best][1], tried[best][0] / 100.0 * vreg


def cmd_loop(corner, fcw, plot=None):
    from scipy.optimize import brentq
    base = workroot(corner, "loop")
    # VREG: the regulator's operating point at about the running loop's load
    _, vreg = tloop.supply_point(corner, base, tloop.ILOAD_GUESS, "loop_supply0")
    blocks = {name: run_block(name, corner, base, vreg) for name in LOOP_DECKS}
    emit("vreg_v", vreg)
    for deck, figs in blocks.items():
        for key, value in figs.items():
            emit(f"{deck}_{key}", value)
    f_out, nbar = target(fcw)
    band, coef, vlock = lock_band(corner, base, f_out, vreg)
    fits = {band: coef}
    # the fit against the loaded tank run at the lock point, corrected by that point and the
    # lock point found again, until a point run agrees within 0.01 % (at most four)
    errs = []
    for i in range(4):
        pt = osc_point(corner, base, band, vlock, vreg, f"osc_point{i + 1}")
        errs.append((np.polyval(fits[band], vlock) / (pt["fosc_ghz"] * 1e9) - 1) * 100)
        if (i and abs(errs[-1]) <= 0.01) or i == 3:
            break
        fits[band] = fits[band] * (pt["fosc_ghz"] * 1e9 / np.polyval(fits[band], vlock))
        vlock = brentq(lambda v: np.polyval(fits[band], v) - f_out, 0.1 * vreg, 0.9 * vreg, xtol=1e-9)
    err1, err2 = errs[0], errs[-1]
    kvco = float(np.polyval(np.polyder(fits[band]), vlock))
    cvctrl = pt.get("cvctrl_ff")
    if cvctrl is None:
        raise BenchError("the loaded tank's point run printed no cvctrl_ff (its capacitance at VCTRL)")
    duty = vlock / vreg * 100
    emit("lock_band", band)
    emit("vctrl_lock_v", vlock)
    emit("lock_duty_pct", duty)
    emit("kvco_lock_mhz_per_v", kvco / 1e6)
    emit("fit_err_lock_pct", err1)
    emit("fit_err_lock_corrected_pct", err2)
    emit("fit_err_lock_abs_pct", abs(err2))
    emit("cvctrl_lock_ff", cvctrl)
    if not 33.0 <= duty <= 67.0:
        raise BenchError(f"band {band} locks at {duty:.1f} % of VREG, outside 33-67 %: a 30 degree step "
                         f"could take the divider edge out of its hand-off window")
    sign = tloop.step_sign(duty)
    dstep = -sign * T_REF * tloop.STEP_DEG / 360.0
    m = lock_model(corner, base, fits, band, vlock, vreg, fcw, cvctrl * 1e-15, pfd_line(blocks), dstep)
    # the model's inputs, for tests/cases/loop_model_step.py (a record of this run, read by no bench)
    (base / "model_inputs.json").write_text(json.dumps(
        {"corner": corner, "fcw": fcw, "band": int(band), "vlock": vlock, "vreg": vreg, "fit": list(fits[band]),
         "cvctrl": cvctrl * 1e-15, "pfd": list(pfd_line(blocks)), "dstep": dstep}, indent=1))
    emit("settle_start_deg", m["start_deg"])
    emit("settle_1deg_us", m["settle_1deg_us"])
    emit("settle_residual_deg", m["residual_deg"])
    emit("settle_phase_err_deg", m["e_lock"] / T_REF * 360)
    emit("settle_vctrl_v", m["vctrl_mean"])
    emit("model_lead_drift_deg", m["lead_drift_deg"])
    emit("model_lock_drift_deg", m["model_drift_deg"])
    P = m["seq_end"] + tloop.LATENCY           # the modulator's edges before REF's first
    values, tref0, thold, tank, log = tloop.start(corner, base, fcw, band, vreg, m["vctrl_mean"], P, m["e1"])
    iload = (log["i_tank_ma"] + log["i_div_ma"]) * 1e-3
    supply, vreg_dc = tloop.supply_point(corner, base, iload, "loop_supply")
    values.update(supply)
    note(f"start: {log}; supply's VREG {vreg_dc:.4f} V at {iload * 1e3:.2f} mA")
    emit("start_f_tank_ghz", log["f_tank_ghz"])
    emit("start_tref0_ns", tref0 * 1e9)
    emit("start_vreg_v", vreg_dc)
    state = behavioural.state_at(m, m["tref_run"][0] - (tref0 - thold))   # the filter as the hold ends
    vdd = vdd_of(corner)
    d, tr = tloop.main_run(corner, base, fcw, band, vdd, values, tref0, thold, dstep, P, state, tank["moving"])
    lk = tloop.measure(d, tr, fcw, P, vdd, vreg)
    after = slice(tloop.K_STEP - 1, tloop.K_STEP - 1 + tloop.STEP_CYCLES)
    corr, corr_m = lk["corrections"][after], m["freqs"][after] - f_out
    emit("lock_drift_deg", lk["lock_drift_deg"])
    emit("wrong_count", lk["wrong_count"])
    emit("step_error_pct", tloop.step_error_pct(corr, corr_m))
    emit("power_mw", lk["power_mw"])
    emit("step_dir", sign)
    emit("step_corr_max_mhz", float(np.max(np.abs(corr))) / 1e6)
    emit("step_corr_model_max_mhz", float(np.max(np.abs(corr_m))) / 1e6)
    emit("vreg_loop_v", lk["vreg_mean_v"])
    emit("f_target_ghz", f_out / 1e9)
    note("drift each lock cycle, deg: " + " ".join(f"{v:.2f}" for v in lk["drift"]))
    note("corrections after the step, MHz, transistors: " + " ".join(f"{v / 1e6:.2f}" for v in corr))
    note("corrections after the step, MHz, model:       " + " ".join(f"{v / 1e6:.2f}" for v in corr_m))
    if plot:
        import plots
        plots.lock_plot(m, lk, corr, corr_m, corner, fcw, plot)
    return lk


def main(argv=None):
    ap = argparse.ArgumentParser(description="deslo's benches")
    sub = ap.add_subparsers(dest="cmd", required=True)
    deck_arguments(sub.add_parser("deck", help="run one deck at one corner"))
    for name in ("model", "loop"):
        m = sub.add_parser(name, help=f"bench {name}")
        m.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
        m.add_argument("--fcw", default="0.58")
        m.add_argument("--plot", default=None, help="PNG of the lock transient (loop) or tuning curves (model)")
    b = sub.add_parser("bench", help="one block's deck at the corner's VREG (from the regulator's bench), as a signoff bench")
    b.add_argument("name")
    b.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    a = sub.add_parser("args", help="check CORNER and FCW, run nothing")
    a.add_argument("--corner", required=True)
    a.add_argument("--fcw", required=True)
    args = ap.parse_args(argv)
    try:
        if args.cmd == "args":
            check_corner(args.corner)
            check_fcw(args.fcw)
        elif args.cmd in ("model", "loop"):
            check_corner(args.corner)
            fcw = check_fcw(args.fcw)
            if args.cmd == "model":
                cmd_model(args.corner, fcw, args.plot)
            else:
                cmd_loop(args.corner, fcw, args.plot)
        elif args.cmd == "bench":
            check_corner(args.corner)
            base = workroot(args.corner, args.name)
            blocks = measure_blocks(args.corner, base, ["ldo", args.name])
            emit("vreg_v", regulated(blocks))
            for key, value in blocks[args.name].items():
                emit(key, value)
        elif args.cmd == "deck":
            run_deck(args)
    except BenchError as exc:
        print(f"deslo: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
