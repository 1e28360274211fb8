"""Known answers for the oscillator benches' arithmetic: benches/osc_point.sp (pushing,
capacitance at VCTRL) and benches/osc.sp (Kvco over the lock bands) run on a stand-in vco
(tests/cases/osc_standin.spice) whose frequency is set by formula, with the real tank
around it and the tt model header for the kit devices that the benches read currents from."""
import math
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
CASE = ROOT / "tests/cases/osc_standin.spice"


def run_standin(tmp_path, deck, want=(), bench_params=None, **params):
    text = CASE.read_text()
    line = re.search(r"(?m)^\.param f0=.*$", text)[0]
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
        return spice.run(ROOT / "benches" / deck, "tt", tmp_path / "run", params=bench_params,
                         want=want)
    finally:
        spice.inputs = orig


POINT = ("fosc_ghz", "push_mhz_per_v", "cvctrl_ff", "itank_ma")


# the tank adds 5 fF of wire at VCTRL to the stand-in's cv
WIRE_FF = 5


def test_point_known(tmp_path):
    f = run_standin(tmp_path, "osc_point.sp", POINT, kp="30e6", kv="0", kvh="0", cv="200f")
    assert f["fosc_ghz"] == pytest.approx(3.4 * (1 - 8 * 0.007), rel=1e-4)   # band 8
    assert f["push_mhz_per_v"] == pytest.approx(30, rel=0.02)
    assert f["cvctrl_ff"] == pytest.approx(200 + WIRE_FF, rel=0.02)
    assert f["itank_ma"] > 0


def test_point_factor_two(tmp_path):
    f = run_standin(tmp_path, "osc_point.sp", POINT, kp="60e6", kv="0", kvh="0", cv="400f")
    assert f["push_mhz_per_v"] == pytest.approx(60, rel=0.02)
    assert f["cvctrl_ff"] == pytest.approx(400 + WIRE_FF, rel=0.02)


def test_point_sign(tmp_path):
    f = run_standin(tmp_path, "osc_point.sp", POINT, kp="-30e6", kv="0", kvh="0")
    assert f["push_mhz_per_v"] == pytest.approx(-30, rel=0.02)


def test_point_control_relative_to_vreg(tmp_path):
    # a tuning curve set by VCTRL - VREG/2: the VREG step with VCTRL held adds -kv/2
    f = run_standin(tmp_path, "osc_point.sp", POINT, kp="30e6", kv="100e6", kvh="100e6")
    assert f["push_mhz_per_v"] == pytest.approx(30 - 50, rel=0.02)


def test_point_no_oscillation_fails(tmp_path):
    with pytest.raises(spice.BenchError, match="push_mhz_per_v|out of interval"):
        run_standin(tmp_path, "osc_point.sp", POINT, amp="0")


def test_point_tail_gate_held_at_its_leakage_offset(tmp_path):
    # SEARCH low (lock): the stand-in's 1 nA into ptf through its 1 Mohm sets ptf 1 mV above pt at
    # the operating point; the hold keeps it there, so the start offset (less the leakage's) is 0
    f = run_standin(tmp_path, "osc_point.sp", POINT + ("ptf_leak_mv", "ptf_start_mv"), ileak="1n")
    assert f["ptf_leak_mv"] == pytest.approx(1.0, rel=1e-3)
    assert f["ptf_start_mv"] == pytest.approx(0.0, abs=0.01)
    f2 = run_standin(tmp_path / "two", "osc_point.sp", ("ptf_leak_mv",), ileak="2n")
    assert f2["ptf_leak_mv"] == pytest.approx(2.0, rel=1e-3)
    # SEARCH high: the 1 kohm switch takes the offset down to 1 nA x 1 kohm
    f3 = run_standin(tmp_path / "search", "osc_point.sp", ("ptf_leak_mv",), bench_params={"search": "1"},
                     ileak="1n")
    assert f3["ptf_leak_mv"] == pytest.approx(1e-3, rel=0.01)


GATE = ("gate_leak_mv", "gate_vsg_per_vreg_5mhz", "gate_vsg_per_vreg_5mhz_search",
        "gate_f_before_fall_mhz", "gate_f_after_fall_mhz", "gate_f_after_step_mhz")


def first_order(r, c, f=5e6):
    return 1 / math.hypot(1, 2 * math.pi * f * r * c)


def test_gate_known(tmp_path):
    # the stand-in's gate: 1 Mohm to a fixed pt and cg to VREG, so VREG's 5 MHz reaches the
    # tail's vsg (VREG - ptf) as 1 / |1 + j w R C|; SEARCH high puts 1 kohm across the 1 Mohm
    f = run_standin(tmp_path, "osc_gate.sp", GATE, ileak="1n", cg="10p")
    assert f["gate_leak_mv"] == pytest.approx(1.0, rel=1e-3)
    assert f["gate_vsg_per_vreg_5mhz"] == pytest.approx(first_order(1e6, 10e-12), rel=1e-3)
    assert f["gate_vsg_per_vreg_5mhz_search"] == pytest.approx(first_order(1e6 * 1e3 / (1e6 + 1e3), 10e-12), rel=1e-3)
    # band 8 before the step, band 9 after (bit 0 flips); the gate does not move the stand-in
    assert f["gate_f_before_fall_mhz"] == pytest.approx(3400 * (1 - 8 * 0.007), rel=1e-4)
    assert f["gate_f_after_fall_mhz"] == pytest.approx(3400 * (1 - 8 * 0.007), rel=1e-4)
    assert f["gate_f_after_step_mhz"] == pytest.approx(3400 * (1 - 9 * 0.007), rel=1e-4)


def test_gate_factor_two(tmp_path):
    # twice the capacitance halves the 5 MHz share with SEARCH low (w R C >> 1); twice the leakage
    # twice the offset
    f1 = run_standin(tmp_path / "a", "osc_gate.sp", GATE, ileak="1n", cg="10p")
    f2 = run_standin(tmp_path / "b", "osc_gate.sp", GATE, ileak="2n", cg="20p")
    assert f2["gate_vsg_per_vreg_5mhz"] == pytest.approx(0.5 * f1["gate_vsg_per_vreg_5mhz"], rel=1e-3)
    assert f2["gate_leak_mv"] == pytest.approx(2 * f1["gate_leak_mv"], rel=1e-3)


def test_gate_no_oscillation_prints_no_frequency(tmp_path):
    with pytest.raises(spice.BenchError, match="gate_f_|out of interval"):
        run_standin(tmp_path, "osc_gate.sp", GATE, amp="0")


GRID = ("kvco_lock_min_mhz_per_v", "kvco_lock_max_mhz_per_v", "kvco_lock_maxmean",
        "band_step_min_pct", "window_cover_pct")


# The grid reads each point from 3 periods: on this exactly linear stand-in a 10 % slope reads
# within about 10 % of its value (0.5 MHz per point), so the grid cases allow 12 %.
KTOL = 0.12


def test_grid_kvco_known(tmp_path):
    f = run_standin(tmp_path, "osc.sp", GRID, kv="100e6", kvh="100e6", f0="3.63e9")
    assert f["kvco_lock_min_mhz_per_v"] == pytest.approx(100, rel=KTOL)
    assert f["kvco_lock_max_mhz_per_v"] == pytest.approx(100, rel=KTOL)
    assert f["kvco_lock_maxmean"] == pytest.approx(1.0, abs=KTOL)


def test_grid_kvco_unequal_halves(tmp_path):
    # the upper half of VCTRL twice as steep: the 45-55 % slope averages the two halves
    f = run_standin(tmp_path, "osc.sp", GRID, kv="100e6", kvh="200e6", f0="3.63e9")
    assert f["kvco_lock_min_mhz_per_v"] == pytest.approx(100, rel=KTOL)
    assert f["kvco_lock_max_mhz_per_v"] == pytest.approx(200, rel=KTOL)
    # slopes 100 100 150 200 200: max/mean 200/150
    assert f["kvco_lock_maxmean"] == pytest.approx(200 / 150, rel=KTOL)


def test_grid_kvco_swapped_halves(tmp_path):
    f = run_standin(tmp_path, "osc.sp", GRID, kv="200e6", kvh="100e6", f0="3.63e9")
    assert f["kvco_lock_min_mhz_per_v"] == pytest.approx(100, rel=KTOL)
    assert f["kvco_lock_max_mhz_per_v"] == pytest.approx(200, rel=KTOL)
    assert f["kvco_lock_maxmean"] == pytest.approx(200 / 150, rel=KTOL)


CASE_AC = ROOT / "tests/cases/osc_standin_ac.spice"


def run_ac(tmp_path, deck, want=(), bench_params=None, **params):
    text = CASE_AC.read_text()
    line = re.search(r"(?m)^\.param rp=.*$", text)[0]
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
        return spice.run(deck, "tt", tmp_path / "run", params=bench_params, want=want)
    finally:
        spice.inputs = orig


def expected_gain(tmp_path, rp, kp):
    gm = run_ac(tmp_path / "gm", ROOT / "tests/cases/osc_standin_gm.sp", ("gmn", "gmp"))
    gneg = (gm["gmn"] + kp * gm["gmp"]) / 2
    return gneg / (gneg + 1 / rp)


START = ("startgain_min", "startgain_b0", "startgain_b15")


def test_startgain_known(tmp_path):
    f = run_ac(tmp_path, ROOT / "benches/osc.sp", START, {"grid": 0}, rp="500", kp="0.5")
    want = expected_gain(tmp_path, 500, 0.5)
    assert 0.05 < want < 0.95
    assert f["startgain_min"] == pytest.approx(want, rel=0.01)
    assert f["startgain_b15"] == pytest.approx(want, rel=0.01)


def test_startgain_loss_doubled(tmp_path):
    # half the parallel resistance: twice the tank's loss
    f = run_ac(tmp_path, ROOT / "benches/osc.sp", START, {"grid": 0}, rp="250", kp="0.5")
    assert f["startgain_min"] == pytest.approx(expected_gain(tmp_path, 250, 0.5), rel=0.01)
    g500 = expected_gain(tmp_path / "b", 500, 0.5)
    assert f["startgain_min"] < g500


def test_startgain_pmos_share(tmp_path):
    # the pmos pair's share of the swing enters as kp: none of it, then all
    f0 = run_ac(tmp_path / "a", ROOT / "benches/osc.sp", START, {"grid": 0}, kp="0.01")
    f1 = run_ac(tmp_path / "b", ROOT / "benches/osc.sp", START, {"grid": 0}, kp="0.99")
    assert f0["startgain_min"] == pytest.approx(expected_gain(tmp_path / "c", 500, 0.01), rel=0.01)
    assert f1["startgain_min"] == pytest.approx(expected_gain(tmp_path / "d", 500, 0.99), rel=0.01)
    assert f1["startgain_min"] > f0["startgain_min"]


def test_startgain_no_resonance_fails(tmp_path):
    # 10 pF with 2 nH resonates at 1.1 GHz, outside the bench's 2.6-4.3 GHz sweep
    with pytest.raises(spice.BenchError, match="startgain_min|out of interval"):
        run_ac(tmp_path, ROOT / "benches/osc.sp", START, {"grid": 0}, ctank="10p")
