"""Known answers for the vwin benches' measurements: benches/vwin.sp and
benches/vwin_mismatch.sp run on ideal stand-ins (tests/cases/vwin_fake.spice): two
comparators sampled on REF's rise against taps at set fractions of VREG, with set hysteresis,
a set charge kicked in and out of VCTRL on each REF edge, and set supply currents."""
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import spice  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
CASE = ROOT / "tests/cases/vwin_fake.spice"


def run_fake(tmp_path, deck, **params):
    text = CASE.read_text()
    line = re.search(r"(?m)^\.param thl=.*$", text)[0]
    values = dict(kv.split("=") for kv in line.split()[1:])
    for k, v in params.items():
        assert k in values, f"no stand-in parameter {k}"
        values[k] = v
    text = text.replace(line, ".param " + " ".join(f"{k}={v}" for k, v in values.items()))
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    orig = spice.inputs

    def inputs(corner, workdir, partial=False):
        workdir.mkdir(parents=True, exist_ok=True)
        return header, netlist
    spice.inputs = inputs
    try:
        return spice.run(ROOT / "benches" / deck, "tt", tmp_path / "run")
    finally:
        spice.inputs = orig


def test_mismatch_bench_reads_the_thresholds(tmp_path):
    f = run_fake(tmp_path, "vwin_mismatch.sp", thl="0.2655", thh="0.7405")
    # within half of the 0.5 mV step
    assert f["lo_thresh_pct"] == pytest.approx(26.55, abs=0.03)
    assert f["hi_thresh_pct"] == pytest.approx(74.05, abs=0.03)
    assert f["tap27_pct"] == pytest.approx(26.55, abs=1e-3)
    assert f["tap73_pct"] == pytest.approx(74.05, abs=1e-3)
    assert f["vwin_thresh_err_pct"] == pytest.approx(1.05, abs=0.03)


@pytest.mark.parametrize("thl, thh, worst", [("0.2605", "0.7355", 0.95), ("0.2755", "0.7405", 1.05)])
def test_mismatch_bench_takes_the_worse_side(tmp_path, thl, thh, worst):
    f = run_fake(tmp_path, "vwin_mismatch.sp", thl=thl, thh=thh)
    assert f["vwin_thresh_err_pct"] == pytest.approx(worst, abs=0.03)


@pytest.mark.parametrize("thl, thh", [("0.25", "0.73"), ("0.27", "0.80")])
def test_mismatch_bench_fails_outside_its_ramps(tmp_path, thl, thh):
    with pytest.raises(spice.BenchError):
        run_fake(tmp_path, "vwin_mismatch.sp", thl=thl, thh=thh)


def test_vwin_bench_nominal(tmp_path):
    f = run_fake(tmp_path, "vwin.sp", qk="1e-15")
    # VCTRL moves 0.6 mV a ref cycle on the slow ramps: a trip reads within one step
    assert f["lo_thresh_pct"] == pytest.approx(27, abs=0.06)
    assert f["hi_thresh_pct"] == pytest.approx(73, abs=0.06)
    assert abs(f["hyst_mv"]) < 0.7
    assert f["kick_fc"] == pytest.approx(1.0, rel=0.05)
    assert f["kick_net_fc"] == pytest.approx(0, abs=0.05)
    assert f["i_ua"] == pytest.approx(40, rel=0.01)
    assert f["i_vreg_ua"] == pytest.approx(5, rel=0.01)
    assert f["vwin_extra_edges"] == 0
    for key in ("cin_27_ff", "cin_50_ff", "cin_73_ff"):
        assert f[key] == pytest.approx(50, rel=0.01), key


def test_vwin_bench_input_twice_as_large(tmp_path):
    f = run_fake(tmp_path, "vwin.sp", cin="100f")
    assert f["cin_50_ff"] == pytest.approx(100, rel=0.01)


@pytest.mark.parametrize("hysl, hysh, worst", [("6m", "3m", 6), ("3m", "6m", 6)])
def test_vwin_bench_hysteresis_worst_of_two(tmp_path, hysl, hysh, worst):
    f = run_fake(tmp_path, "vwin.sp", hysl=hysl, hysh=hysh)
    # each trip reads up to one 0.6 mV ramp step past its threshold
    assert worst - 0.1 <= f["hyst_mv"] <= worst + 1.3


def test_vwin_bench_reads_through_a_filter_three_times_slower(tmp_path):
    """The holds after each ramp let a slower filter ahead of vwin (its first resistor three
    times long, VCTRL lagging UP about three times as far) still bring VCTRL through both
    thresholds both ways: the same thresholds read."""
    f = run_fake(tmp_path, "vwin.sp", r1="6k")
    assert f["lo_thresh_pct"] == pytest.approx(27, abs=0.06)
    assert f["hi_thresh_pct"] == pytest.approx(73, abs=0.06)
    assert f["vwin_extra_edges"] == 0
