#!/usr/bin/env python3
"""Writes tests/cases/loop_model_step_tt.json: the fitted model's corrections after the
30 degree step at tt (model/run.py's settle and phase_step, as the loop bench runs them),
with the lock band's fitted Kvco and with it scaled by 0.7 about the lock point.

    python3 tests/cases/loop_model_step.py [build/bench/loop/tt/model_inputs.json]

Reads the figures that `benches/deslo.py loop --corner tt` leaves in its run folder (VREG at
the loop's load, the lock band's curve, the detector's bench, the tank at the lock point,
the step) and runs the model twice in build/run/loopmodel/model_case/."""
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import deslo  # noqa: E402
from tuning import target  # noqa: E402

KEYS = ("c0_hz", "c1_hz_per_v", "c2_hz_per_v2", "c3_hz_per_v3")


def scaled(figs, scale, f_out):
    """The figures with f(v) = f_out + scale (f(v) - f_out): Kvco times scale at every VCTRL,
    the same lock point."""
    out = json.loads(json.dumps(figs))
    band = out["lock_band"]
    for k in KEYS:
        band[k] = scale * band[k]
    band["c0_hz"] += (1 - scale) * f_out
    return out


def main(argv):
    src = Path(argv[1]) if len(argv) > 1 else ROOT / "build/bench/loop/tt/model_inputs.json"
    inp = json.loads(src.read_text())
    corner, fcw = inp["corner"], inp["fcw"]
    f_out, _ = target(fcw)
    try:
        where = str(src.resolve().relative_to(ROOT))
    except ValueError:
        where = str(src)
    out = {"generator": "tests/cases/loop_model_step.py", "inputs": where, "corner": corner, "fcw": fcw,
           "dstep_s": inp["dstep"], "corrections_hz": {}, "lead_cycles": {}}
    after = slice(deslo.tloop.K_STEP - 1, deslo.tloop.K_STEP - 1 + deslo.tloop.STEP_CYCLES)
    for scale in (1.0, 0.7):
        figs = scaled(inp["figures"], scale, f_out)
        try:
            params = deslo.model.params_for_band(figs, corner)
        except deslo.model.ModelError as exc:
            raise SystemExit(f"loop_model_step: {exc}")
        m = deslo.lock_model(params, fcw, corner, ROOT / f"build/run/loopmodel/model_case/x{scale}", inp["dstep"])
        out["corrections_hz"][f"kvco_x{scale}"] = [float(v) for v in m["freqs"][after] - f_out]
        out["lead_cycles"][f"kvco_x{scale}"] = int(m["lead"])
    path = ROOT / "tests/cases/loop_model_step_tt.json"
    path.write_text(json.dumps(out, indent=1) + "\n")
    print(f"wrote {path}")


if __name__ == "__main__":
    main(sys.argv)
