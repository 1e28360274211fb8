"""Known answers for benches/osc_start.sp (the cold start of bias, regulator and loaded tank):
the deck run on stand-ins (tests/cases/osc_start_standin.spice) whose swing starts a set time
after EN_LDO and grows linearly, and whose tail gate stands a set voltage off its dc point."""
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
CASE = ROOT / "tests/cases/osc_start_standin.spice"
# the deck's steps (at most 50 ps) sample the stand-in's peaks: its 0.3 V can read up to a
# couple of ns late on an envelope that grows over 100-200 ns
TOL_US = 2e-3


def run_standin(tmp_path, want=(), bench_params=None, **params):
    text = CASE.read_text()
    line = re.search(r"(?m)^\.param ts=.*$", text)[0]
    values = dict(kv.split("=") for kv in line.split()[1:])
    for k, v in params.items():
        assert k in values, f"no stand-in parameter {k}"
        values[k] = v
    text = text.replace(line, ".param " + " ".join(f"{k}={v}" for k, v in values.items()))
    tmp_path.mkdir(parents=True, exist_ok=True)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    orig = spice.inputs

    def inputs(corner, workdir, partial=False):
        header, _ = orig(corner, workdir, partial)
        return header, netlist
    spice.inputs = inputs
    try:
        return spice.run(ROOT / "benches/osc_start.sp", "tt", tmp_path / "run", params=bench_params,
                         want=want)
    finally:
        spice.inputs = orig


FIGS = ("run_us", "full_us", "vsg_window_err_mv", "vsg_settled_v", "swing_window_v")


def test_known_start_and_gate(tmp_path):
    # swing 0.8 V reached over 100 ns from 0.2 us after EN_LDO: 0.3 V at 0.2375 us, 90 % at 0.29
    f = run_standin(tmp_path, FIGS, ts="0.2u", tr="100n", amp="0.8", derr="2m")
    assert f["run_us"] == pytest.approx(0.2 + 0.1 * 0.3 / 0.8, abs=TOL_US)
    assert f["full_us"] == pytest.approx(0.2 + 0.1 * 0.9, abs=TOL_US)
    assert f["run_after_window"] == 0
    assert f["vsg_window_err_mv"] == pytest.approx(2.0, abs=0.01)
    assert f["vsg_settled_v"] == pytest.approx(0.5, abs=1e-4)
    assert f["swing_window_v"] == pytest.approx(0.8, rel=0.01)
    assert f["ptf_pt_window_mv"] == pytest.approx(0.0, abs=1e-3)


def test_twice_the_delay_and_the_other_sign(tmp_path):
    f = run_standin(tmp_path, FIGS, ts="0.4u", tr="200n", amp="0.8", derr="-4m", dptf="1.5m")
    assert f["run_us"] == pytest.approx(0.4 + 0.2 * 0.3 / 0.8, abs=TOL_US)
    assert f["full_us"] == pytest.approx(0.4 + 0.2 * 0.9, abs=TOL_US)
    assert f["vsg_window_err_mv"] == pytest.approx(-4.0, abs=0.01)
    assert f["ptf_pt_window_mv"] == pytest.approx(1.5, abs=0.01)


def test_a_start_after_the_window_is_found_by_the_second_run(tmp_path):
    # the window is 2.0 us after EN_LDO; the swing comes at 2.5 us: no full swing before the
    # window, and the start read from the run that goes on (stopped there)
    f = run_standin(tmp_path, ("run_us", "vsg_window_err_mv"), {"tlong": "3u"}, ts="2.5u", tr="100n",
                    amp="0.8", derr="0")
    assert "full_us" not in f
    assert f["run_after_window"] == 1
    assert f["run_us"] == pytest.approx(2.5 + 0.1 * 0.3 / 0.8, abs=TOL_US)


def test_no_start_prints_no_start_time(tmp_path):
    with pytest.raises(spice.BenchError, match="run_us"):
        run_standin(tmp_path, ("run_us",), {"tlong": "2.5u"}, amp="0")


def test_a_settled_point_without_vreg_gives_no_gate_figure(tmp_path):
    f = run_standin(tmp_path, ("run_us",), vdc="0")
    assert "vsg_settled_v" not in f and "vsg_window_err_mv" not in f
    assert f["run_us"] == pytest.approx(0.2375, abs=TOL_US)
