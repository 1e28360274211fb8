"""Known answers for the lpf bench's measurements: the bench (benches/lpf.sp) run on ideal
stand-ins (tests/cases/pfd_lpf_fake.spice): a detector that sets and resets an ideal latch
and drives UP through a set resistance, a filter of plain R and C, a window comparator that
is a capacitor. Its poles, RC values, 5 MHz transfer and 150 MHz ripple follow from the
stand-ins' values, so each printed figure must come back as computed here."""
import cmath
import math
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

CASE = ROOT / "tests/cases/pfd_lpf_fake.spice"
WIRE = 10e-15          # the bench's wire load on VCTRL
TREF = 6.6667e-9


def fake_params(**params):
    line = re.search(r"(?m)^\.param tset=.*$", CASE.read_text())[0]
    values = dict(kv.split("=") for kv in line.split()[1:])
    for k, v in params.items():
        assert k in values, f"no stand-in parameter {k}"
        values[k] = v
    return line, values


def run_bench(tmp_path, deck, bench_params=None, case_text=None, **params):
    """A bench on the stand-ins, through the project's own runner; its figures."""
    line, values = fake_params(**params)
    text = case_text if case_text is not None else CASE.read_text()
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
        return spice.run(ROOT / "benches" / deck, "tt", tmp_path / "run", bench_params or {})
    finally:
        spice.inputs = orig


def value(text):
    mult = {"p": 1e-12, "f": 1e-15, "k": 1e3, "n": 1e-9, "u": 1e-6}
    return float(text[:-1]) * mult[text[-1]] if text[-1] in mult else float(text)


def filter_model(v, cv):
    """H(s) from UP's source (VREG) to VCTRL: rdrv + R1, C1, R2, and the last C with the
    varactor, the comparator's capacitor and the wire."""
    r1 = value(v["r1"]) + value(v["rdrv"])
    c1, r2 = value(v["c1"]), value(v["r2"])
    c2 = value(v["c2"]) + value(v["cvw"]) + WIRE + cv
    a = r1 * c1 + r1 * c2 + r2 * c2
    b = r1 * c1 * r2 * c2
    d = math.sqrt(a * a - 4 * b)
    p1 = (a - d) / (2 * b) / (2 * math.pi) / 1e6
    p2 = (a + d) / (2 * b) / (2 * math.pi) / 1e6

    def h(f):
        s = 2j * math.pi * f
        return 1 / (1 + a * s + b * s * s)
    return p1, p2, h


def cv_at(duty, cv15, cv50, cv85):
    if duty < 0.5:
        return cv15 + (duty - 0.15) / 0.35 * (cv50 - cv15)
    return cv50 + (duty - 0.5) / 0.35 * (cv85 - cv50)


def expected(v, cvs=(500e-15, 330e-15, 130e-15), vreg=1.0):
    poles = [filter_model(v, cv) for cv in cvs]
    out = {
        "p1_mhz": poles[1][0], "p2_mhz": poles[1][1],
        "p1_min_mhz": min(p[0] for p in poles), "p1_max_mhz": max(p[0] for p in poles),
        "p2_min_mhz": min(p[1] for p in poles), "p2_max_mhz": max(p[1] for p in poles),
        "h_5mhz": max(abs(p[2](5e6)) for p in poles),
        "r1_ohm": value(v["r1"]), "r2_ohm": value(v["r2"]), "c1_f": value(v["c1"]),
        "c2_f": value(v["c2"]) + value(v["cvw"]) + WIRE, "rdrv_ohm": value(v["rdrv"]),
        "dc_gain": 1.0,
    }
    rip = {}
    for d, key in ((0.27, "ripple_27_mv"), (0.50, "ripple_50_mv"), (0.73, "ripple_73_mv")):
        h = filter_model(v, cv_at(d, *cvs))[2]
        rip[key] = 2 / math.pi * vreg * math.sin(math.pi * d) * abs(h(1 / TREF)) * 1e3
    out.update(rip)
    out["ripple_150m_mv"] = max(rip.values())
    return out


def check(f, e, rel=0.01, ripple_rel=0.04):
    for k, want in e.items():
        tol = ripple_rel if k.startswith("ripple") else rel
        assert f[k] == pytest.approx(want, rel=tol), f"{k}: printed {f[k]}, expected {want}"


def test_nominal_figures(tmp_path):
    f = run_bench(tmp_path, "lpf.sp")
    check(f, expected(fake_params()[1]))


def test_c1_twice_as_large(tmp_path):
    f = run_bench(tmp_path, "lpf.sp", c1="52p")
    e = expected(fake_params(c1="52p")[1])
    assert f["c1_f"] == pytest.approx(52e-12, rel=0.01)
    check(f, e)


def test_r1_and_r2_not_swapped(tmp_path):
    f = run_bench(tmp_path, "lpf.sp", r1="19k", r2="2k", c1="3p", c2="20p")
    assert f["r1_ohm"] == pytest.approx(19e3, rel=1e-3)
    assert f["r2_ohm"] == pytest.approx(2e3, rel=1e-3)
    assert f["c1_f"] == pytest.approx(3e-12, rel=0.01)


@pytest.mark.parametrize("cv15, cv85", [("500f", "130f"), ("130f", "500f")])
def test_worst_of_the_varactor_in_both_orders(tmp_path, cv15, cv85):
    f = run_bench(tmp_path, "lpf.sp", {"cv15": cv15, "cv85": cv85})
    cvs = (value(cv15), 330e-15, value(cv85))
    check(f, expected(fake_params()[1], cvs))
    # the largest transfer is at the smallest capacitance, whichever end it is given at
    small = min(cvs)
    assert f["h_5mhz"] == pytest.approx(abs(filter_model(fake_params()[1], small)[2](5e6)), rel=0.01)


def test_driver_resistance_read(tmp_path):
    f = run_bench(tmp_path, "lpf.sp", rdrv="400")
    assert f["rdrv_ohm"] == pytest.approx(400, rel=0.01)
    check(f, expected(fake_params(rdrv="400")[1]))


def test_filter_without_its_inner_node_fails(tmp_path):
    text = CASE.read_text().replace("R1 UP N1 {r1}\nC1 N1 VSS {c1}\nR2A N1 N2",
                                    "R1 UP M1 {r1}\nC1 M1 VSS {c1}\nR2A M1 N2")
    assert "M1 VSS" in text
    with pytest.raises(spice.BenchError):
        run_bench(tmp_path, "lpf.sp", case_text=text)


def test_twice_the_swing_twice_the_transfer(tmp_path):
    """UP swinging to 2 VREG: the transfer from VREG and the dc gain read twice; the poles,
    taken from the transfer over its dc value, do not move."""
    f = run_bench(tmp_path, "lpf.sp", gup="2")
    e = expected(fake_params()[1])
    assert f["dc_gain"] == pytest.approx(2, rel=1e-3)
    assert f["h_5mhz"] == pytest.approx(2 * e["h_5mhz"], rel=0.01)
    for key in ("p1_mhz", "p2_mhz", "p1_min_mhz", "p2_max_mhz"):
        assert f[key] == pytest.approx(e[key], rel=0.01), key
