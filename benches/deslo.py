#!/usr/bin/env python3
"""deslo's command benches.

    python3 benches/deslo.py model --corner C --fcw F    every block bench and the oscillator rows
    python3 benches/deslo.py loop --corner C --fcw F     the loop bench: settle, then the transistor run
    python3 benches/deslo.py bench NAME --corner C       one block's deck at the corner's VREG
    python3 benches/deslo.py deck FILE --corner C ...    one deck (as benches/spice.py)
    python3 benches/deslo.py args --corner C --fcw F     check CORNER and FCW, run nothing
"""
import argparse
import os
import sys

import numpy as np

from blocks import LOOP_DECKS, measure_blocks, osc_point, pfd_line, regulated
from spice import BenchError, check_corner, deck_arguments, emit, note, run_deck, workroot
from tuning import T_REF, check_fcw, lock_point, model_figures, target, word_of  # noqa: F401
import settle as behavioural
import tloop
from tloop import tr_deck  # noqa: F401


def cmd_model(corner, fcw, plot=None):
    base = workroot(corner, "model")
    blocks = measure_blocks(corner, base)
    volts, grid, fits, vreg = model_figures(corner, base, blocks)
    if plot:
        import plots
        plots.tuning_plot(volts, grid, vreg, corner, plot)
    return blocks, volts, grid, fits, vreg


def cmd_loop(corner, fcw, plot=None, tuning=None):
    base = workroot(corner, "loop")
    blocks = measure_blocks(corner, base, LOOP_DECKS)
    volts, grid, fits, vreg = model_figures(corner, base, blocks)
    if tuning:
        import plots
        plots.tuning_plot(volts, grid, vreg, corner, tuning)
    from scipy.optimize import brentq
    f_out, nbar = target(fcw)
    band, vlock, kvco = lock_point(fits, f_out, vreg)
    # the fit at the lock point, against the loaded tank run there
    pt = osc_point(corner, base, band, vlock, vreg, "osc_point1")
    err1 = (np.polyval(fits[band], vlock) / (pt["fosc_ghz"] * 1e9) - 1) * 100
    # the band's curve corrected by that point, the lock point found again and checked there
    fits[band] = fits[band] * (pt["fosc_ghz"] * 1e9 / np.polyval(fits[band], vlock))
    vlock = brentq(lambda v: np.polyval(fits[band], v) - f_out, 0.1 * vreg, 0.9 * vreg, xtol=1e-9)
    pt2 = osc_point(corner, base, band, vlock, vreg, "osc_point2")
    err2 = (np.polyval(fits[band], vlock) / (pt2["fosc_ghz"] * 1e9) - 1) * 100
    kvco = float(np.polyval(np.polyder(fits[band]), vlock))
    cvctrl = pt2.get("cvctrl_ff")
    if cvctrl is None:
        raise BenchError("the loaded tank's point run printed no cvctrl_ff (its capacitance at VCTRL)")
    emit("lock_band", band)
    emit("vctrl_lock_v", vlock)
    emit("lock_duty_pct", vlock / vreg * 100)
    emit("kvco_lock_mhz_per_v", kvco / 1e6)
    emit("fit_err_lock_pct", err1)
    emit("fit_err_lock_corrected_pct", err2)
    emit("fit_err_lock_abs_pct", abs(err2))
    emit("cvctrl_lock_ff", cvctrl)
    s = behavioural.settle(corner, base, fits, band, vlock, vreg, fcw, cvctrl * 1e-15, pfd_line(blocks))
    emit("settle_start_deg", s["start_deg"])
    emit("settle_1deg_us", s["settle_1deg_us"])
    emit("settle_residual_deg", s["residual_deg"])
    emit("settle_phase_err_deg", s["e_lock"] / T_REF * 360)
    emit("settle_vctrl_v", s["vctrl_mean"])
    lk = tloop.transistor_lock(corner, base, fcw, band, s, vreg)
    emit("lock_drift_deg", lk["lock_drift_deg"])
    emit("handover_err_deg", lk["handover_err_deg"])
    emit("loop_wrong_moduli", lk["loop_wrong_moduli"])
    emit("handover_repeat_ps", lk["repeat_ps"])
    emit("f_vco_hold_ghz", lk["f_vco_hold_ghz"])
    emit("f_target_ghz", f_out / 1e9)
    emit("idd_ma", lk["idd_ma"])
    emit("vreg_loop_v", lk["vreg_loop_v"])
    emit("vreg_loop_span_mv", lk["vreg_span_mv"])
    emit("vreg_preload_ma", lk["preload_ma"])
    note("drift each cycle, deg: " + " ".join(f"{v:.2f}" for v in lk["drift"]))
    if plot:
        import plots
        plots.lock_plot(s, lk, corner, fcw, plot)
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
        m.add_argument("--tuning", default=None, help="loop: also a PNG of the tuning curves")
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
                cmd_loop(args.corner, fcw, args.plot, args.tuning)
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
