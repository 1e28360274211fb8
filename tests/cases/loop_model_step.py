#!/usr/bin/env python3
"""Writes tests/cases/loop_model_step_tt.json: the behavioural loop's corrections after the
30 degree step at tt, with the fitted Kvco and with it scaled by 0.7 about the lock point.

    python3 tests/cases/loop_model_step.py [build/bench/loop/tt/model_inputs.json]

Reads the model's inputs that `benches/deslo.py loop --corner tt` leaves in its run folder
(the fit, band, lock point, VREG, the tank's capacitance at VCTRL, the detector's line, the
step) and runs the model twice in build/run/loop/model_case/."""
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import deslo  # noqa: E402
from tuning import target  # noqa: E402


def main(argv):
    src = Path(argv[1]) if len(argv) > 1 else ROOT / "build/bench/loop/tt/model_inputs.json"
    inp = json.loads(src.read_text())
    band, vlock = inp["band"], inp["vlock"]
    fit = np.array(inp["fit"])
    f_out, _ = target(inp["fcw"])
    out = {"generator": "tests/cases/loop_model_step.py", "inputs": str(src.relative_to(ROOT)),
           "corner": inp["corner"], "fcw": inp["fcw"], "corrections_hz": {}}
    for scale in (1.0, 0.7):
        f0 = np.polyval(fit, vlock)
        scaled = fit * scale
        scaled[-1] += (1 - scale) * f0                     # the same frequency at the lock point
        m = deslo.lock_model(inp["corner"], ROOT / f"build/run/loop/model_case/x{scale}", {band: scaled},
                             band, vlock, inp["vreg"], inp["fcw"], inp["cvctrl"], tuple(inp["pfd"]),
                             inp["dstep"])
        after = slice(deslo.tloop.K_STEP - 1, deslo.tloop.K_STEP - 1 + deslo.tloop.STEP_CYCLES)
        out["corrections_hz"][f"kvco_x{scale}"] = [float(v) for v in m["freqs"][after] - f_out]
    path = ROOT / "tests/cases/loop_model_step_tt.json"
    path.write_text(json.dumps(out, indent=1) + "\n")
    print(f"wrote {path}")


if __name__ == "__main__":
    main(sys.argv)
