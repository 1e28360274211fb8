"""The ldo bench's measurements on linear stand-ins with known answers
(tests/cases/ldo_stub.spice): supply rejection and the 5 MHz ripple transfer at
two supply fractions a factor of 2 apart, the output noise of a known resistor,
the phase margin of a known two-pole loop, and a stand-in without the feedback
node that must fail."""
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spice as deslo  # noqa: E402  (the deck runner)

STUB = (ROOT / "tests/cases/ldo_stub.spice").read_text()
K_BOLTZ = 1.380649e-23

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def bench(tmp_path, ksup, p2="1e6", stub=STUB):
    """Run benches/ldo.sp at tt with the stand-ins as the cells' netlist."""
    header = deslo.own_header("tt", tmp_path / "header.spice")
    cells = tmp_path / "cells.spice"
    cells.write_text(stub.replace("KSUP", repr(ksup)).replace("P2", p2))
    return _run(deslo.compose(ROOT / "benches/ldo.sp", header, cells), tmp_path)


def _run(deck, tmp_path):
    import os
    import subprocess
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(deslo.PDK_ROOT))
    wd = tmp_path / "run"
    wd.mkdir()
    (wd / "ldo.sp").write_text(deck)
    shutil.copy(deslo.SPICEINIT, wd / ".spiceinit")
    out = subprocess.run(["ngspice", "-b", "ldo.sp"], cwd=wd, env=env, capture_output=True, text=True, timeout=600)
    figs = {}
    for line in out.stdout.splitlines():
        m = deslo.FIGURE.match(line)
        if m:
            figs[m[1]] = float(m[2])
    return figs, out.stdout + out.stderr


def expected_pm(t0, p1, p2):
    f = np.logspace(3, 9, 200001)
    t = t0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))
    k = int(np.argmax(np.abs(t) < 1))
    return 180 + math.degrees(np.angle(t[k]))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return {k: bench(tmp_path_factory.mktemp(f"k{k}"), k) for k in (0.1, 0.2)}


@pytest.mark.parametrize("k", [0.1, 0.2])
def test_supply_rejection(runs, k):
    figs, log = runs[k]
    want = -20 * math.log10(k)
    for name in ("psrr_1m_db", "psrr_5m_db", "psrr_10m_db", "psrr_vmin_5m_db", "psrr_vmin_10m_db"):
        assert figs[name] == pytest.approx(want, abs=0.05), (name, log[-2000:])


def test_factor_two_is_six_db(runs):
    assert runs[0.1][0]["psrr_5m_db"] - runs[0.2][0]["psrr_5m_db"] == pytest.approx(6.02, abs=0.05)


@pytest.mark.parametrize("k", [0.1, 0.2])
def test_ripple_transfer(runs, k):
    figs, _ = runs[k]
    assert figs["ripple_5mhz_gain"] == pytest.approx(k, rel=0.01)
    # 20 mV amplitude on the pin (less the 0.5 ohm drop) is 40 mV peak-to-peak
    assert figs["ripple_5mhz_vdd_mvpp"] == pytest.approx(40.0, rel=0.01)
    assert figs["ripple_5mhz_vreg_mvpp"] == pytest.approx(40.0 * k, rel=0.01)


def test_noise_of_known_resistor(runs):
    figs, _ = runs[0.1]
    want = math.sqrt(4 * K_BOLTZ * 300.15 * 0.1) * 1e9
    for name in ("noise_10k_nv", "noise_100k_nv", "noise_1m_nv", "noise_2m_nv"):
        assert figs[name] == pytest.approx(want, rel=0.03), name


def test_phase_margin_of_known_loop(runs):
    figs, _ = runs[0.1]
    assert figs["pm_deg"] == pytest.approx(expected_pm(1000, 1e3, 1e6), abs=0.5)


def test_regulated_levels(runs):
    figs, _ = runs[0.1]
    assert figs["vreg_0ma_v"] == pytest.approx(1000 / 1001, abs=1e-3)
    assert figs["vreg_12ma_v"] == pytest.approx(1000 / 1001 - 12e-3 * 0.1, abs=1e-3)


def test_missing_feedback_node_fails(tmp_path):
    """A cell without the feedback node FB: the loop gain can not be read, the bench
    says so and prints no margin (deslo's runner fails on the error line)."""
    stub = STUB.replace("v(FB)", "v(FBX)").replace("EFB FB VSS", "EFB FBX VSS")
    figs, log = bench(tmp_path, 0.1, stub=stub)
    assert "pm_deg" not in figs
    assert any(deslo_bad(line) for line in log.splitlines()), log[-2000:]


def deslo_bad(line):
    import re
    return re.search(r"(?i)^\s*error|no such vector", line) is not None
