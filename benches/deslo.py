#!/usr/bin/env python3
"""deslo's command benches.

    python3 benches/deslo.py model --corner C --fcw F    every block bench and the oscillator rows
    python3 benches/deslo.py loop --corner C --fcw F     the loop bench: the model's lock and step, the transistor run
    python3 benches/deslo.py budget --corner C           the phase-noise and jitter budget (an estimate)
    python3 benches/deslo.py bench NAME --corner C       one block's deck at the corner's VREG
    python3 benches/deslo.py deck FILE --corner C ...    one deck (as benches/spice.py)
    python3 benches/deslo.py args --corner C --fcw F     check CORNER and FCW, run nothing
"""
import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

from blocks import LOOP_DECKS, measure_blocks, measure_draw, regulated, run_block
from spice import BenchError, check_corner, deck_arguments, deck_path, emit, note, run, run_deck, vdd_of, workroot
from tuning import (BANDS, GRID_PCT, T_REF, band_duty, band_move, check_fcw, first_band, model_figures,
                    target, word_of)  # noqa: F401
import tloop

sys.path.insert(0, str(ROOT / "model"))
import mash_ref  # noqa: E402
import run as model  # noqa: E402


def cmd_model(corner, fcw, plot=None):
    """Every block bench, the oscillator rows, then the behavioural model (model/run.py) with
    its parameters from these same block figures, and every model run."""
    base = workroot(corner, "model")
    blocks = measure_blocks(corner, base)
    volts, grid, fits, vreg = model_figures(corner, base, blocks)
    if plot:
        import plots
        plots.tuning_plot(volts, grid, vreg, corner, plot)
    from concurrent.futures import ThreadPoolExecutor
    import noise_budget
    # the noise budget's decks run beside the tank's point run and the model's runs; its
    # figures print once the point run and its own decks are done
    # the regulator again at the loop's own draw (the supply-ripple row's transfer), beside the
    # tank's point run
    with ThreadPoolExecutor(max_workers=1) as pool, ThreadPoolExecutor(max_workers=1) as side:
        meas = noise_budget.start(corner, base, blocks, pool)
        draw = side.submit(measure_draw, corner, base, blocks)
        try:
            blocks["osc_point"] = model.tank_point(corner, base, blocks)
            blocks["ldo_draw"] = draw.result()
            params = model.params_for(blocks, corner)
            model.print_figures({}, params, model=False)
            model.model_figures(params, corner, base / "loop_model", show=True)
        except model.ModelError as exc:
            raise BenchError(f"model: {exc}") from None
        noise_budget.finish(corner, base, blocks, meas.result())
    return blocks, volts, grid, fits, vreg


def cmd_budget(corner, plot=None):
    """The phase-noise and jitter budget at one corner (an estimate): the block benches it
    reads (regulator, bias, oscillator grid, detector), the loaded tank's lock point, then
    benches/noise_budget.py; prints the budget."""
    from concurrent.futures import ThreadPoolExecutor
    import noise_budget
    import plots
    run = f"make budget CORNER={corner}, {plots.commit()}"      # the tree as the run starts
    base = workroot(corner, "budget")
    blocks = measure_blocks(corner, base, ["ldo", "bias", "osc", "pfd"])
    with ThreadPoolExecutor(max_workers=1) as pool:
        meas = noise_budget.start(corner, base, blocks, pool)
        try:
            blocks["osc_point"] = model.tank_point(corner, base, blocks)
        except model.ModelError as exc:
            raise BenchError(f"budget: {exc}") from None
        return noise_budget.finish(corner, base, blocks, meas.result(), plot, run)


def model_params(corner, vreg, band, fit, pfd, point):
    """model/run.py's parameters for runs on the lock band, from this bench's own figures: VREG
    at the loop's load, the band's curve, the detector's bench, the loaded tank at the lock point."""
    figs = {"supply": {"vreg_v": vreg},
            "lock_band": {"band": band, "c3_hz_per_v3": fit[0], "c2_hz_per_v2": fit[1],
                          "c1_hz_per_v": fit[2], "c0_hz": fit[3]},
            "pfd": dict(pfd), "osc_point": dict(point)}
    try:
        return figs, model.params_for_band(figs, corner)
    except model.ModelError as exc:
        raise BenchError(f"model: {exc}") from None


def excursion_s(fcw, pre, count):
    """x_j, j = 0 ... count-1: the divider's excursion at its edge j (s) in a run whose
    modulator took `pre` edges before the first REF edge (the period after DIV edge j holds
    11 + y[pre + j - 1] CK cycles), from that run's first DIV edge."""
    f_out, nbar = target(fcw)
    y = mash_ref.sequence(word_of(fcw)[0], pre + count)
    m = 11 + y[pre - 1:pre - 1 + count - 1].astype(float)
    return np.concatenate([[0.0], np.cumsum(m - nbar / 2)]) / (f_out / 2)


def lead_cycles(fcw, e0, pre):
    """The model's REF periods from its restart in the settled lock to the transistor run's
    REF edge 1: the first from K_LEAD on whose DIV edge falls at 15-65 % of T (the modulator's
    excursion moves it), so that REF's first edge fits between the hold and that edge. e0:
    the restart's first DIV edge after REF (s); pre: its modulator edges before that REF edge."""
    x = excursion_s(fcw, pre, K_LEAD + 64)
    for k in range(K_LEAD, K_LEAD + 64):
        if 0.15 <= (e0 + x[k]) / T_REF <= 0.65:
            return k
    raise BenchError(f"no start within 64 cycles puts the divider edge at 15-65 % of T (lock error {e0 / T_REF:.1%})")


K_LEAD = 40         # the model's REF periods from its restart to the transistor run's REF edge 1
MODEL_PRE = (8, 5, 4, 3)   # the restarted model's modulator edges before its first REF edge, tried in turn
SETTLE_PRE = (64, 48, 32)  # the settle's, tried in turn as the restart's (doc/failures/model-cosim-modulator-ahead.md)
SETTLE_CYCLES = 240
START_DEG = 30.0


def burst_length(lead, pre):
    """The transistor run's modulator edges before REF's first edge: the model's edge `lead`
    is REF edge 1, and the period after REF edge r holds 11 + y[P + r - 1 - LATENCY] where the
    model's period after its edge j holds 11 + y[pre + j - 1]."""
    return pre + lead + tloop.LATENCY - 1


def lock_model(params, fcw, corner, base, step_s):
    """The fitted model from the preset band with a 30 degree error: its settle, then, restarted
    in the settled lock with `pre` modulator edges, `lead` cycles to the transistor run's REF
    edge 1, its lock cycles and the step on the transistor run's REF edge K_STEP, then
    STEP_CYCLES more (model/run.py's settle and phase_step). The restart takes the first of
    MODEL_PRE at which the co-simulated modulator stands where its clocks put it."""
    band = params["band"]
    f_out, _ = target(fcw)
    missed = []
    for pre in SETTLE_PRE:
        try:
            s = model.settle(params, fcw, band, base / f"model_settle{pre}", corner, start_deg=START_DEG,
                             cycles=SETTLE_CYCLES, mash_cycles=pre)
            break
        except model.ModelError as exc:
            if "modulator" not in str(exc):
                raise BenchError(f"model: settle: {exc}") from None
            missed.append(f"{pre}: {exc}")
            note(f"model settle with {pre} modulator edges: {exc}")
    else:
        raise BenchError("model: the settle's modulator stood at none of the counts tried: " + "; ".join(missed))
    missed = []
    for pre in MODEL_PRE:
        e0 = s["e_dc_s"] - model.excursion_mean(fcw, pre) / (f_out / 2)
        lead = lead_cycles(fcw, e0, pre)
        before = lead + tloop.K_STEP - 1
        try:
            r = model.phase_step(params, fcw, band, s["state"], base / f"model_step{pre}", corner, e_div_s=e0,
                                 mash_cycles=pre, cycles_before=before, cycles_after=tloop.STEP_CYCLES,
                                 step_s=step_s)
            break
        except model.ModelError as exc:
            if "modulator" not in str(exc):
                raise BenchError(f"model: {exc}") from None
            missed.append(f"{pre}: {exc}")
            note(f"model restart with {pre} modulator edges: {exc}")
    else:
        raise BenchError("model: the restart's modulator stood at none of the counts tried: " + "; ".join(missed))
    ep = r["e_s"] - r["x_s"]
    if np.isnan(ep[:before + 1]).any():
        raise BenchError(f"model: a REF edge before the step met no DIV edge (loop lost); see {base / 'model_step'}")
    e1 = float(r["e_s"][lead])
    if not 0.1 <= e1 / T_REF <= 0.9:
        raise BenchError(f"model: the DIV edge after the transistor run's REF edge 1 comes at {e1 / T_REF:.1%} "
                         f"of T, outside 10-90 % (predicted 15-65 %)")
    deg = 360.0 / T_REF
    tr = r["t_edges"]
    d = r["data"]
    tail = (d["time"] > tr[lead] - 16 * T_REF) & (d["time"] <= tr[lead])
    return {"settle": s, "lead": lead, "pre": pre, "before": before, "e1": e1, "tref_run": tr[lead:],
            "freqs": r["f_cycle_hz"][lead:], "raw": d, "seconds": s["seconds"] + r["seconds"],
            "vctrl_mean": float(np.mean(d["vctrl"][tail])),
            "lead_drift_deg": float(np.max(np.abs(ep[:lead + 1] - e0)) * deg),
            "model_drift_deg": float(np.max(np.abs(ep[lead:lead + tloop.LOCK_CYCLES + 1] - ep[lead])) * deg),
            "tref": np.arange(len(s["e_deg"])) * T_REF, "deg": s["e_deg"]}


def state_at(m, t0):
    """The filter's nets {vctrl, n1, n2} in the model's run at time t0."""
    d = m["raw"]
    out = {"vctrl": float(np.interp(t0, d["time"], d["vctrl"]))}
    for n in model.LPF_NODES:
        out[n] = float(np.interp(t0, d["time"], d[f"xlpf.{n}"]))
    return out


def next_band(b, duty, slope, f_out, vreg, f_mid=None):
    """The band to try after band b, whose lock point lies at duty % of VREG: the move the
    slope there gives, or one band toward 50 % when that rounds to none and the lock point
    lies outside 33-67 % (the slope flattens toward the rails and overstates a band's reach).
    A lock point outside 10-90 % is the cubic extrapolated past its grid, and its slope means
    nothing: there the move is the bands, at 0.85 % a band, between the band's frequency at
    50 % (f_mid) and f_out."""
    if f_mid is not None and not 10.0 <= duty <= 90.0:
        move = int(round(math.log(f_mid / f_out) / math.log(1 + 0.0085)))
    else:
        move = band_move(duty, slope, f_out, vreg)
    if move == 0 and not 33.0 <= duty <= 67.0:
        move = 1 if duty < 50.0 else -1
    return min(BANDS - 1, max(0, b + move))


NEAR_MIDDLE = 10.0        # % of VREG: a lock point farther from 50 % than this tries its neighbour toward it


def lock_band(corner, base, f_out, vreg, vref, iq):
    """The band whose lock point for f_out lies nearest the middle of VREG, found on the
    loaded tank one band at a time (benches/loop_band.sp); its row and cubic fit."""
    volts = [p / 100.0 * vreg for p in GRID_PCT]
    tried = {}
    b = first_band(f_out)
    for _ in range(5):
        figs = run(deck_path("loop_band"), corner, base / f"loop_band{b}", {"band": b, "vreg": f"{vreg:.6f}", "vref": f"{vref:.6f}",
                                                                        "iq1": f"{iq[0]:.6e}", "iq2": f"{iq[1]:.6e}"},
                   want=tuple(f"f_p{p}" for p in GRID_PCT))
        row = [figs[f"f_p{p}"] * 1e9 for p in GRID_PCT]
        if any(z <= a for a, z in zip(row, row[1:])):
            raise BenchError(f"band {b}: the loaded tank's frequency does not rise with VCTRL "
                             f"({', '.join(f'{f / 1e9:.4f}' for f in row)} GHz): no steady oscillation")
        duty, slope, coef = band_duty(volts, row, f_out, vreg)
        tried[b] = (duty, coef, row)
        note(f"band {b}: lock point at {duty:.1f} % of VREG")
        nxt = next_band(b, duty, slope, f_out, vreg, row[GRID_PCT.index(50)])
        if nxt in tried and 10.0 <= duty <= 90.0 and abs(duty - 50.0) > NEAR_MIDDLE:
            # the move rounds to none, but the lock point sits far enough from the middle that
            # the neighbour toward it may sit nearer: try it too (the settle starts 30 degree
            # late, 8.3 % of T, on top of the modulator's +-17.6 %)
            nxt = min(BANDS - 1, max(0, b + (1 if duty < 50.0 else -1)))
        if nxt in tried:
            break
        b = nxt
    best = min(tried, key=lambda k: abs(tried[k][0] - 50.0))
    if not 10.0 <= tried[best][0] <= 90.0:
        raise BenchError(f"no band locks {f_out / 1e9:.4f} GHz within 10-90 % of VREG: "
                         + ", ".join(f"band {k} at {tried[k][0]:.1f} %" for k in sorted(tried)))
    return best, tried[best][1], tried[best][0] / 100.0 * vreg


OSC_SETTLE = 100e-9      # the point runs read the tank once the vco's bias has settled from start-up


def settled_point(corner, base, band, vctrl, vreg, vref, iq, tag):
    """The loaded tank at one band and control voltage (benches/osc_point.sp), read OSC_SETTLE
    after its start."""
    return run(deck_path("osc_point"), corner, base / tag,
               {"band": band, "vctrl": f"{vctrl:.6f}", "vreg": f"{vreg:.6f}", "vref": f"{vref:.6f}",
                "iq1": f"{iq[0]:.6e}", "iq2": f"{iq[1]:.6e}", "tset": f"{OSC_SETTLE:.4e}"},
               want=("fosc_ghz",))


def cmd_loop(corner, fcw, plot=None):
    from scipy.optimize import brentq
    base = workroot(corner, "loop")
    # VREG, VREF and the bias's reference currents: the regulator's and bias's operating point at
    # about the running loop's load; the tank runs take them all (VREF sets the varactors' bias:
    # 15 mV moves the tank 0.24 %; a tank started at other currents than the bias gives settles
    # through the run)
    _, vreg, vref, iq = tloop.supply_point(corner, base, tloop.ILOAD_GUESS, "loop_supply0")
    blocks = {name: run_block(name, corner, base, vreg) for name in LOOP_DECKS}
    emit("vreg_v", vreg)
    emit("vref_v", vref)
    emit("iq1_ua", iq[0] * 1e6)
    emit("iq2_ua", iq[1] * 1e6)
    for deck, figs in blocks.items():
        for key, value in figs.items():
            emit(f"{deck}_{key}", value)
    f_out, nbar = target(fcw)
    band, coef, vlock = lock_band(corner, base, f_out, vreg, vref, iq)
    fits = {band: coef}
    # the fit against the loaded tank run at the lock point, corrected by that point and the
    # lock point found again, until a point run agrees within 0.01 % (at most four)
    errs = []
    for i in range(4):
        pt = settled_point(corner, base, band, vlock, vreg, vref, iq, f"osc_point{i + 1}")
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
    push = pt.get("push_mhz_per_v")          # VREG stepped 20 mV in the point run, VCTRL held
    if push is None:
        raise BenchError("the loaded tank's point run printed no push_mhz_per_v (its pushing)")
    duty = vlock / vreg * 100
    emit("lock_band", band)
    emit("vctrl_lock_v", vlock)
    emit("lock_duty_pct", duty)
    emit("kvco_lock_mhz_per_v", kvco / 1e6)
    emit("fit_err_lock_pct", err1)
    emit("fit_err_lock_corrected_pct", err2)
    emit("fit_err_lock_abs_pct", abs(err2))
    emit("cvctrl_lock_ff", cvctrl)
    emit("push_lock_mhz_per_v", push)
    if not 33.0 <= duty <= 67.0:
        raise BenchError(f"band {band} locks at {duty:.1f} % of VREG, outside 33-67 %: a 30 degree step "
                         f"could take the divider edge out of its hand-off window")
    nets = tloop.lpf_internal_nodes()
    if sorted(nets) != sorted(model.LPF_NODES):
        raise BenchError(f"the lpf cell's internal nets are {nets}, the model's start gives {list(model.LPF_NODES)}")
    sign = tloop.step_sign(duty)
    dstep = -sign * T_REF * tloop.STEP_DEG / 360.0
    figs, params = model_params(corner, vreg, band, fits[band], blocks["pfd"],
                                {"cvctrl_ff": cvctrl, "push_mhz_per_v": push})
    # the model's inputs, for tests/cases/loop_model_step.py (a record of this run, read by no bench)
    (base / "model_inputs.json").write_text(json.dumps(
        {"corner": corner, "fcw": fcw, "figures": figs, "dstep": dstep}, indent=1, default=float))
    m = lock_model(params, fcw, corner, base, dstep)
    s = m["settle"]
    emit("settle_start_deg", s["start_deg"])
    emit("settle_1deg_us", s["settle_1deg_us"])
    emit("settle_residual_deg", float(np.max(np.abs(s["e_deg"][-32:]))))
    emit("settle_phase_err_deg", s["e_dc_s"] / T_REF * 360)
    emit("settle_vctrl_v", s["state"]["vctrl"])
    emit("model_lead_cycles", m["lead"])
    emit("model_restart_edges", m["pre"])
    emit("model_lead_drift_deg", m["lead_drift_deg"])
    emit("model_lock_drift_deg", m["model_drift_deg"])
    emit("model_seconds", m["seconds"])
    P = burst_length(m["lead"], m["pre"])                 # the modulator's edges before REF's first
    values, tref0, thold, tank, log = tloop.start(corner, base, fcw, band, vreg, vref, iq, m["vctrl_mean"], P, m["e1"])
    iload = (log["i_tank_ma"] + log["i_div_ma"]) * 1e-3
    supply, vreg_dc, _, _ = tloop.supply_point(corner, base, iload, "loop_supply")
    values.update(supply)
    note(f"start: {log}; supply's VREG {vreg_dc:.4f} V at {iload * 1e3:.2f} mA")
    emit("start_f_tank_ghz", log["f_tank_ghz"])
    emit("start_tref0_ns", tref0 * 1e9)
    emit("start_vreg_v", vreg_dc)
    state = state_at(m, m["tref_run"][0] - (tref0 - thold))   # the filter as the hold ends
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
    for name in ("model", "loop", "budget"):
        m = sub.add_parser(name, help=f"bench {name}")
        m.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
        m.add_argument("--fcw", default="0.58")
        m.add_argument("--plot", default=None, help="PNG of the lock transient (loop), tuning curves (model) or phase noise by source (budget)")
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
        elif args.cmd in ("model", "loop", "budget"):
            check_corner(args.corner)
            fcw = check_fcw(args.fcw)
            if args.cmd == "model":
                cmd_model(args.corner, fcw, args.plot)
            elif args.cmd == "budget":
                cmd_budget(args.corner, args.plot)
            else:
                cmd_loop(args.corner, fcw, args.plot)
        elif args.cmd == "bench":
            check_corner(args.corner)
            base = workroot(args.corner, args.name)
            # the regulator's dc points alone give VREG (its supply rejection, loop and start-up
            # runs are the model bench's); then the block's deck at that VREG
            blocks = {"ldo": run_block("ldo", args.corner, base, params={"dconly": "1"})}
            blocks[args.name] = run_block(args.name, args.corner, base, regulated(blocks))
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
