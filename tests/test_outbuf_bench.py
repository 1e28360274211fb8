"""Known answers for the outbuf bench's measurements: the bench (benches/outbuf.sp) run on
ideal stand-ins (tests/cases/outbuf_fake.spice) whose duty, edges, delay, slope on VDD,
current from VDD and tank load are set, so each printed figure must come back as set."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run_fake(tmp_path, bench=None, **params):
    """The outbuf bench on the stand-ins with .param values replaced (the stand-in's in
    params, the bench's own in bench); (exit code, figures, output)."""
    case = (ROOT / "tests/cases/outbuf_fake.spice").read_text()
    line = re.search(r"(?m)^\.param tdly=.*$", case)[0]
    values = dict(kv.split("=") for kv in line.split()[1:])
    for k, v in params.items():
        assert k in values, f"no stand-in parameter {k}"
        values[k] = v
    case = case.replace(line, ".param " + " ".join(f"{k}={v}" for k, v in values.items()))
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(case)
    deck = spice.compose(ROOT / "benches/outbuf.sp", header, netlist, {"nset": "40", **(bench or {})})
    (tmp_path / "deck.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=600)
    figs = {}
    for text in r.stdout.splitlines():
        m = spice.FIGURE.match(text)
        if m:
            figs[m[1]] = float(m[2])
    return r.returncode, figs, r.stdout


def test_nominal_figures(tmp_path):
    rc, f, _ = run_fake(tmp_path)
    assert rc == 0
    assert f["toggles_ok_3p41"] == 1 and f["toggles_ok_3p54"] == 1
    assert f["duty_pct"] == pytest.approx(50, abs=0.3)
    # a linear 40 ps ramp is 32 ps from 10 % to 90 %
    assert f["trise_ps"] == pytest.approx(32, abs=1)
    assert f["tfall_ps"] == pytest.approx(32, abs=1)
    # 2 mA from the stand-in plus the 20 uA bias sink through the IB2 pin, both from VDD
    assert f["i_ma"] == pytest.approx(2.02, abs=0.01)
    assert f["cin_tp_ff"] == pytest.approx(12, abs=0.3)
    # the pulse's 50 % point is 100 ps + 20 ps after the drive's zero; the stand-in
    # tank's own phase at the tuned frequency moves it by a few ps at most
    assert f["delay_rise_ps_3p41"] == pytest.approx(120, abs=8)
    assert f["delay_ps_per_v"] == pytest.approx(0, abs=1)
    assert f["far_vpp_v_3p41"] == pytest.approx(1.2, abs=0.01)
    assert f["toggles_ok_lo"] == 1 and f["toggles_ok_hi"] == 1
    # each frequency's own figures; the tank's peak a side is the bench's amp (0.35 V)
    for lab in ("3p41", "3p54"):
        assert f[f"tank_pk_v_{lab}"] == pytest.approx(0.35, abs=0.01)
        assert f[f"delay_rise_ps_{lab}"] == pytest.approx(120, abs=8)
        assert f[f"delay_fall_ps_{lab}"] == pytest.approx(120, abs=8)
        assert f[f"i_ma_{lab}"] == pytest.approx(2.02, abs=0.01)
        assert f[f"cin_tp_ff_{lab}"] == pytest.approx(12, abs=0.3)
        assert f[f"cin_tn_ff_{lab}"] == pytest.approx(12, abs=0.3)
        assert f[f"far_vpp_v_{lab}"] == pytest.approx(1.2, abs=0.01)
        assert f[f"trise_ps_{lab}"] == pytest.approx(32, abs=1)
        assert f[f"tfall_ps_{lab}"] == pytest.approx(32, abs=1)
        assert f[f"duty_pct_{lab}"] == pytest.approx(50, abs=0.3)


def test_current_twice_as_large_reads_twice(tmp_path):
    # 4 mA from the stand-in plus the 20 uA bias sink, all from VDD
    rc, f, _ = run_fake(tmp_path, idc="4m")
    assert rc == 0
    assert f["i_ma"] == pytest.approx(4.02, abs=0.01)
    assert f["i_ma_3p41"] == pytest.approx(4.02, abs=0.01)


def test_tank_swing_half_reads_half(tmp_path):
    rc, f, _ = run_fake(tmp_path, bench={"amp": "0.175"})
    assert rc == 0
    assert f["tank_pk_v_3p41"] == pytest.approx(0.175, abs=0.005)
    assert f["tank_pk_v_3p54"] == pytest.approx(0.175, abs=0.005)


def test_duty_and_unequal_edges_not_swapped(tmp_path):
    rc, f, _ = run_fake(tmp_path, duty="0.4", trr="30p", trr54="30p", tff="60p")
    assert rc == 0
    assert f["duty_pct"] == pytest.approx(40, abs=0.3)
    assert f["trise_ps"] == pytest.approx(24, abs=1)
    assert f["tfall_ps"] == pytest.approx(48, abs=1)


def test_load_twice_as_large_reads_twice(tmp_path):
    rc, f, _ = run_fake(tmp_path, cload="24f", cloadn="6f")
    assert rc == 0
    assert f["cin_tp_ff"] == pytest.approx(24, abs=0.5)
    assert f["cin_tn_ff"] == pytest.approx(6, abs=0.5)


@pytest.mark.parametrize("dk, dw, rise, fall", [
    ("-100p", "-50p", -100, -150),
    ("-150p", "50p", -150, -100),
])
def test_supply_slope_worst_of_rise_and_fall(tmp_path, dk, dw, rise, fall):
    rc, f, _ = run_fake(tmp_path, dk=dk, dw=dw)
    assert rc == 0
    assert f["delay_rise_ps_per_v"] == pytest.approx(rise, abs=2)
    assert f["delay_fall_ps_per_v"] == pytest.approx(fall, abs=2)
    assert f["delay_ps_per_v"] == pytest.approx(150, abs=2)


@pytest.mark.parametrize("t41, t54", [("30p", "50p"), ("50p", "30p")])
def test_edge_is_the_worse_frequency_either_way(tmp_path, t41, t54):
    rc, f, _ = run_fake(tmp_path, trr=t41, trr54=t54)
    assert rc == 0
    assert f["trise_ps"] == pytest.approx(40, abs=1)


@pytest.mark.parametrize("amp", ["0", "0.5"])
def test_no_full_swing_prints_no_figure(tmp_path, amp):
    rc, f, _ = run_fake(tmp_path, amp_out=amp)
    assert f["toggles_ok_3p41"] == 0 and f["toggles_ok_3p54"] == 0
    for key in ("duty_pct", "trise_ps", "tfall_ps", "i_ma", "cin_tp_ff", "delay_ps_per_v"):
        assert key not in f


def test_supply_crossing_below_the_corner(tmp_path):
    """vsup=1.12 (ss's ripple trough) runs the whole bench at 1.12 V: the stand-in's output
    swings to 1.12 V and the duty is read at 0.56 V."""
    rc, f, _ = run_fake(tmp_path, bench={"vsup": "1.12"}, duty="0.45")
    assert rc == 0
    assert f["far_vpp_v_3p41"] == pytest.approx(1.12, abs=0.01)
    assert f["duty_pct"] == pytest.approx(45, abs=0.3)
    assert f["delay_ps_per_v"] == pytest.approx(0, abs=1)


@pytest.mark.parametrize("vsup", ["0.5", "1.6", "-1"])
def test_supply_crossing_out_of_range_runs_nothing(tmp_path, vsup):
    rc, f, out = run_fake(tmp_path, bench={"vsup": vsup})
    assert re.search(r"(?m)^error: vsup", out), "no error line for a supply out of range"
    assert not any(k.startswith(("toggles_ok", "duty", "delay", "i_")) for k in f)
