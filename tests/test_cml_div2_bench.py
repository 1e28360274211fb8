"""Known answers for the cml_div2 bench's measurements: the bench (benches/cml_div2.sp) run on
ideal stand-ins (tests/cases/cml_fake.spice) whose duty, skew, delay, current and tank load
are set, so each printed figure must come back as set, and a clock that does not divide must
print no figure."""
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


def run_fake(tmp_path, **params):
    """The cml_div2 bench on the stand-ins with .param values replaced; (exit code, figures)."""
    case = (ROOT / "tests/cases/cml_fake.spice").read_text()
    line = re.search(r"(?m)^\.param dly=.*$", case)[0]
    values = dict(kv.split("=") for kv in line.split()[1:])
    for k, v in params.items():
        assert k in values, f"no stand-in parameter {k}"
        values[k] = v
    case = case.replace(line, ".param " + " ".join(f"{k}={v}" for k, v in values.items()))
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(case)
    deck = spice.compose(ROOT / "benches/cml_div2.sp", header, netlist)
    (tmp_path / "deck.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=600)
    figs = {}
    for text in r.stdout.splitlines():
        m = spice.FIGURE.match(text)
        if m:
            figs[m[1]] = float(m[2])
    return r.returncode, figs


def test_nominal_figures(tmp_path):
    rc, f = run_fake(tmp_path)
    assert rc == 0
    assert all(f[f"divides_ok_{lab}"] == 1 for lab in ("3p0", "3p2", "3p8", "4p0"))
    assert f["ck_duty_pct"] == pytest.approx(50, abs=0.3)
    assert f["ckb_duty_pct"] == pytest.approx(50, abs=0.3)
    assert f["ck_skew_ps"] == pytest.approx(10, abs=0.5)
    # 0.8 mA from the stand-in plus the 20 uA bias sink through the IB1 pin
    assert f["i_ma"] == pytest.approx(0.82, abs=0.005)
    assert f["cin_tp_ff"] == pytest.approx(12, abs=0.3)
    # slave 50 ps after the tank's falling zero, CK 100 ps after the slave; the stand-in
    # tank's own phase moves the tank's crossing by a few ps at most
    assert f["tpd_ps"] == pytest.approx(150, abs=8)


def test_duty_and_skew_sign(tmp_path):
    rc, f = run_fake(tmp_path, duty="0.45", skew="-20p")
    assert rc == 0
    assert f["ck_duty_pct"] == pytest.approx(45, abs=0.3)
    assert f["ckb_duty_pct"] == pytest.approx(55, abs=0.3)
    assert f["ck_skew_ps"] == pytest.approx(-20, abs=0.5)


def test_delay_twice_as_long_reads_twice(tmp_path):
    rc, f = run_fake(tmp_path, dly="200p")
    assert rc == 0
    assert f["tpd_ps"] == pytest.approx(250, abs=8)


def test_loads_on_both_sides(tmp_path):
    rc, f = run_fake(tmp_path, cload="24f", cloadn="6f")
    assert rc == 0
    assert f["cin_tp_ff"] == pytest.approx(24, abs=0.5)
    assert f["cin_tn_ff"] == pytest.approx(6, abs=0.5)


@pytest.mark.parametrize("ratio", ["1", "3"])
def test_no_division_by_two_prints_no_figure(tmp_path, ratio):
    rc, f = run_fake(tmp_path, ratio=ratio)
    assert all(f[f"divides_ok_{lab}"] == 0 for lab in ("3p0", "3p2", "3p8", "4p0"))
    for key in ("i_ma", "ck_duty_pct", "tpd_ps", "cin_tp_ff"):
        assert key not in f
