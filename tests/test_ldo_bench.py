"""The ldo bench's measurements on linear stand-ins with known answers
(tests/cases/ldo_stub.spice): supply rejection and the 5 MHz ripple transfer at
two supply fractions a factor of 2 apart, and at the loop's draw (iq_draw, set by
the caller) where the stand-in's fraction follows its output current; the
transfer under a slow ramp on VREG (the fit's line); the output noise of a known
resistor; the phase margin of a known two-pole loop, and the least margin over the
loads when the loop depends on the load, worst at no load and worst at 12 mA; X's
margin over the amplifier's two output devices' saturation voltage at every load
and supply, the worse device picked in both orders and a negative margin read as
negative; the pass device's margin and gm/gds; the start's overshoot of a known
second-order loop and the cell's supply current; a stand-in without the feedback
node and one without an output device, which must fail."""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spice as deslo  # noqa: E402  (the deck runner)

STUB = (ROOT / "tests/cases/ldo_stub.spice").read_text()
STUB_LOOP = (ROOT / "tests/cases/ldo_stub_loop.spice").read_text()
K_BOLTZ = 1.380649e-23

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

# the stand-in's placeholders and their values unless a test sets them
DEFAULTS = {"KSUP": "0.1", "P2": "1e6", "KLOAD": "50", "KGAIN": "0", "KGREF": "0",
            "XBASE": "0.70", "XSLOPE": "-30", "RAMP": "0"}
RSUP = 0.5          # the bench's supply resistance
I_IB1 = 20e-6       # IB1 into its consumer's diode on VREG: part of the cell's output current
I_IB2 = 20e-6       # IB2's consumer's diode on the pin
IDD_ON = 1.5e-3     # the stand-in's own supply current with EN high (0.5 mA with EN low)
DRAW_DEFAULT = 5.0e-3
# the loop stand-in's divider (10 k from VREG, about 1 V) is part of its output current, less the
# 1 Mohm leak from VDD (about 0.2 uA into VREG)
I_DIV_LOOP = 0.999 / 10e3 - 0.2e-6
POINTS = {"0ma": (0.0, 1.2), "draw": (None, 1.2), "6ma": (6e-3, 1.2), "12ma": (12e-3, 1.2),
          "vmin_0ma": (0.0, 1.12), "vmin_draw": (None, 1.12), "vmin_6ma": (6e-3, 1.12),
          "vmin_12ma": (12e-3, 1.12)}


def bench(tmp_path, ksup, stub=STUB, params=None, **values):
    """Run benches/ldo.sp at tt with the stand-ins as the cells' netlist."""
    header = deslo.own_header("tt", tmp_path / "header.spice")
    cells = tmp_path / "cells.spice"
    v = dict(DEFAULTS, KSUP=repr(ksup), **values)
    for k, val in v.items():
        stub = stub.replace(k, val)
    cells.write_text(stub)
    return _run(deslo.compose(ROOT / "benches/ldo.sp", header, cells, params), tmp_path)


def _run(deck, tmp_path, name="ldo.sp"):
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(deslo.PDK_ROOT))
    wd = tmp_path / "run"
    wd.mkdir(exist_ok=True)
    (wd / name).write_text(deck)
    shutil.copy(deslo.SPICEINIT, wd / ".spiceinit")
    out = subprocess.run(["ngspice", "-b", name], cwd=wd, env=env, capture_output=True, text=True, timeout=600)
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


def load_gain(values, i_out):
    """The stand-in's second-stage conductance factor g at output current i_out."""
    return 1 + float(values["KGAIN"]) * (i_out - float(values["KGREF"]))


def supply_fraction(ksup, values, i_out):
    return ksup * (1 + float(values["KLOAD"]) * (i_out - 12.02e-3))


def overshoot_v(t0, p1, p2, final):
    """Peak over final value of the stand-in's closed loop (second order) for a step."""
    w1, w2 = 2 * math.pi * p1, 2 * math.pi * p2
    zeta = (w1 + w2) / (2 * math.sqrt(w1 * w2 * (1 + t0)))
    return final * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)) if zeta < 1 else 0.0


@pytest.fixture(scope="module")
def reference_devices(tmp_path_factory):
    """The kit model's own vdss (and the pass device's gm/gds) of the stand-in's three devices
    at their gate biases, from an operating point of those devices alone."""
    tmp = tmp_path_factory.mktemp("ref")
    header = deslo.own_header("tt", tmp / "header.spice")
    deck = f"""ref: the stand-in's devices alone
.include {header}
VPS ps 0 1.2
VGN gn 0 0.55
VGP gp 0 0.65
VX x 0 0.5
XMN6 x gn 0 0 sg13_lv_nmos w=1.4u l=1u ng=1
XMP3 x gp ps ps sg13_lv_pmos w=8u l=1u ng=1
VGT gate 0 0.6
VPD pd 0 1.1
XMP pd gate ps ps sg13_lv_pmos w=40u l=0.13u ng=4
.control
set num_threads=1
op
let a = @n.xmn6.nsg13_lv_nmos[vdss]
let b = @n.xmp3.nsg13_lv_pmos[vdss]
let c = @n.xmp.nsg13_lv_pmos[vdss]
let d = @n.xmp.nsg13_lv_pmos[gm]/@n.xmp.nsg13_lv_pmos[gds]
echo "vdss_n = $&a"
echo "vdss_p = $&b"
echo "vdss_pass = $&c"
echo "gm_gds_pass = $&d"
.endc
.end
"""
    figs, log = _run(deck, tmp, "ref.sp")
    assert {"vdss_n", "vdss_p", "vdss_pass", "gm_gds_pass"} <= set(figs), log[-2000:]
    return figs


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return {k: bench(tmp_path_factory.mktemp(f"k{k}"), k) for k in (0.1, 0.2)}


# Stand-in runs beside the two supply fractions: A1 with P2 halved (the start's overshoot);
# C with the draw at 3.7 mA and a 5 mV ramp on VREG
CASES = {
    "A1": ({}, dict(P2="0.5e6")),
    "C": ({"iq_draw": "3.7m"}, dict(RAMP="5m")),
}
# Loop stand-in runs: L0 as it is; LA with the second stage conducting more with load (worst
# margin at no load) and P2 halved; LB the opposite (worst at 12 mA), and X rising with load
LOOP_CASES = {
    "L0": ({}, {}),
    "LA": ({}, dict(KGAIN="100", KGREF="0", P2="0.5e6")),
    "LB": ({}, dict(KGAIN="-60", KGREF="12.02e-3", XBASE="0.30", XSLOPE="30")),
}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return {c: bench(tmp_path_factory.mktemp(f"case{c}"), 0.1, params=p, **v) for c, (p, v) in CASES.items()}


@pytest.fixture(scope="module")
def loops(tmp_path_factory):
    return {c: bench(tmp_path_factory.mktemp(f"loop{c}"), 0.1, stub=STUB_LOOP, params=p, **v)
            for c, (p, v) in LOOP_CASES.items()}


def case_values(case):
    return dict(DEFAULTS, **(CASES.get(case) or LOOP_CASES[case])[1])


def draw_of(params):
    return float(params["iq_draw"][:-1]) * 1e-3 if "iq_draw" in params else DRAW_DEFAULT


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


@pytest.mark.parametrize("k", [0.1, 0.2])
def test_rejection_and_ripple_at_the_draw(runs, k):
    """At the default draw (5 mA) the stand-in passes k (1 + 50 (5.02 mA - 12.02 mA)) = 0.65 k:
    the draw's figures are not the 12 mA ones."""
    figs, log = runs[k]
    frac = supply_fraction(k, DEFAULTS, DRAW_DEFAULT + I_IB1)
    for name in ("psrr_draw_dc_db", "psrr_draw_1m_db", "psrr_draw_5m_db", "psrr_draw_10m_db",
                 "psrr_vmin_draw_dc_db", "psrr_vmin_draw_5m_db", "psrr_vmin_draw_10m_db", "psrr_vmin_draw_min_db"):
        assert figs[name] == pytest.approx(-20 * math.log10(frac), abs=0.05), (name, log[-2000:])
    assert figs["ripple_5mhz_draw_gain"] == pytest.approx(frac, rel=0.01)
    assert figs["ripple_5mhz_draw_vdd_mvpp"] == pytest.approx(40.0, rel=0.01)
    assert figs["ripple_5mhz_draw_vreg_mvpp"] == pytest.approx(40.0 * frac, rel=0.01)
    assert figs["ripple_5mhz_gain"] == pytest.approx(k, rel=0.01)


def test_draw_set_by_the_caller(cases):
    """iq_draw = 3.7 mA: 0.1 (1 + 50 (3.72 mA - 12.02 mA)) = 0.0585 (0.065 at the default)."""
    figs, log = cases["C"]
    frac = supply_fraction(0.1, case_values("C"), 3.7e-3 + I_IB1)
    assert figs["psrr_vmin_draw_5m_db"] == pytest.approx(-20 * math.log10(frac), abs=0.05), log[-2000:]
    assert figs["ripple_5mhz_draw_gain"] == pytest.approx(frac, rel=0.01)


def test_ramp_does_not_leak_into_the_transfer(runs, cases):
    """A 5 mV ramp over 1.2 us on VREG (4.2 mV across the window) would move a plain DFT's
    5 MHz bin by about 13 % of 2 mV; the fitted line takes it off. The window's first-to-last
    period drift reads -RAMP / 2 more, its start offset -RAMP x 0.5 / 1.2 more."""
    figs, log = cases["C"]
    base = runs[0.1][0]
    assert figs["ripple_5mhz_gain"] == pytest.approx(0.1, rel=0.01), log[-2000:]
    for sx in ("5mhz", "5mhz_draw"):
        assert figs[f"ripple_{sx}_drift_mv"] - base[f"ripple_{sx}_drift_mv"] == pytest.approx(-2.5, abs=0.1)
        assert figs[f"ripple_{sx}_start_mv"] - base[f"ripple_{sx}_start_mv"] == pytest.approx(-5 * 0.5 / 1.2, abs=0.1)


def test_noise_of_known_resistor(runs):
    figs, _ = runs[0.1]
    want = math.sqrt(4 * K_BOLTZ * 300.15 * 0.1) * 1e9
    for name in ("noise_10k_nv", "noise_100k_nv", "noise_1m_nv", "noise_2m_nv"):
        assert figs[name] == pytest.approx(want, rel=0.03), name


def test_phase_margin_of_known_loop(loops):
    figs, log = loops["L0"]
    # the divider's 0.1 mS on the 1 S output node: T0 = 1000 / 1.0001
    want = expected_pm(1000 / 1.0001, 1e3, 1e6)
    assert figs["pm_deg"] == pytest.approx(want, abs=0.5), log[-2000:]
    for nm in POINTS:
        assert figs[f"pm_{nm}_deg"] == pytest.approx(want, abs=0.5), nm


@pytest.mark.parametrize("case, worst", [("LA", "0ma"), ("LB", "12ma")])
def test_least_phase_margin_over_the_loads(loops, case, worst):
    """Each load's margin from its own loop (T0 = 1000 / g, p2 = P2 g); pm_deg the least,
    found at no load in LA and at 12 mA in LB."""
    figs, log = loops[case]
    values = case_values(case)
    p2 = float(values["P2"])
    want = {}
    for nm, (il, _) in POINTS.items():
        g = load_gain(values, (DRAW_DEFAULT if il is None else il) + I_IB1 + I_DIV_LOOP)
        want[nm] = expected_pm(1000 / g / 1.0001, 1e3, p2 * g)
        assert figs[f"pm_{nm}_deg"] == pytest.approx(want[nm], abs=0.5), (nm, log[-2000:])
    assert min(want, key=want.get) in (worst, f"vmin_{worst}")
    assert figs["pm_deg"] == pytest.approx(min(want.values()), abs=0.5)
    assert max(want.values()) - min(want.values()) > 5


def test_loop_gain_ignores_the_reference_path(tmp_path):
    """The same loop with the reference entering through a 100 ns delay (28 degrees at the
    786 kHz crossover; an ac source in series with VREF would read it into the margin): the
    margin is the loop's own, as in L0."""
    stub = STUB_LOOP.replace("BREF r VSS v = v(VREF) * (v(EN) > 0.6 ? 1 : 0)",
                             "BREF r0 VSS v = v(VREF) * (v(EN) > 0.6 ? 1 : 0)\n"
                             "TREF r0 VSS rd VSS z0=50 td=100n\nRTD rd VSS 50\nBRD r VSS v = 2 * v(rd)")
    assert stub != STUB_LOOP
    figs, log = bench(tmp_path, 0.1, stub=stub)
    assert figs["pm_deg"] == pytest.approx(expected_pm(1000 / 1.0001, 1e3, 1e6), abs=0.5), log[-2000:]


def test_regulated_levels(runs):
    figs, _ = runs[0.1]
    assert figs["vreg_0ma_v"] == pytest.approx(1000 / 1001, abs=1e-3)
    assert figs["vreg_12ma_v"] == pytest.approx(1000 / 1001 - 12e-3 * 0.1, abs=1e-3)
    assert figs["vreg_draw_v"] == pytest.approx(1000 / 1001 - DRAW_DEFAULT * 0.1, abs=1e-3)
    # at 1.12 V the stand-in passes 0.1 of the pin's distance from 1.2 V
    pin = 1.12 + 12.3e-3 * RSUP - RSUP * (IDD_ON + I_IB2)
    assert figs["vreg_vmin_12ma_v"] == pytest.approx(1000 / 1001 - 12e-3 * 0.1 + 0.1 * (pin - 1.2), abs=3e-4)


def test_supply_currents(runs):
    """The stand-in draws 1.5 mA with EN high, 0.5 mA with EN low, and nothing of its load from
    VDD: its ground current reads 1.5 mA less the load."""
    figs, _ = runs[0.1]
    assert figs["iq_ma"] == pytest.approx(1.5, abs=1e-3)
    for nm, (il, _) in POINTS.items():
        il = DRAW_DEFAULT if il is None else il
        assert figs[f"iground_{nm}_ma"] == pytest.approx(1.5 - il * 1e3, abs=1e-3), nm
    assert figs["start_idd_peak_ma"] == pytest.approx(1.5, abs=1e-3)
    assert figs["en_low_idd_ma"] == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("run", ["k0.1", "A1"])
def test_start_overshoot_of_known_loop(runs, cases, run):
    """Second order: zeta = (w1 + w2) / (2 sqrt(w1 w2 (1 + T0))); 163 mV with P2 = 1 MHz
    (zeta 0.50), 304 mV with P2 = 0.5 MHz (zeta 0.35)."""
    figs, log = runs[0.1] if run == "k0.1" else cases["A1"]
    values = DEFAULTS if run == "k0.1" else case_values("A1")
    t0 = 1000 / 1.0001
    want = overshoot_v(t0, 1e3, float(values["P2"]), t0 / (1 + t0)) * 1e3
    assert want > 100
    assert figs["start_overshoot_mv"] == pytest.approx(want, abs=1.5), log[-2000:]


def expected_x_margins(values, draw, ref, i_extra=0.0):
    """X's margin at each point: X = XBASE + XSLOPE i_out + 2 (pin - 1.2), the NMOS's vds X,
    the PMOS's 1.2 - X, each less its vdss; the worse of the two."""
    out = {}
    for nm, (il, vs) in POINTS.items():
        il = draw if il is None else il
        pin = vs + (il + 0.3e-3) * RSUP - RSUP * (IDD_ON + I_IB2)
        x = float(values["XBASE"]) + float(values["XSLOPE"]) * (il + I_IB1 + i_extra) + 2 * (pin - 1.2)
        out[nm] = min(x - ref["vdss_n"], 1.2 - x - ref["vdss_p"]), x - ref["vdss_n"] < 1.2 - x - ref["vdss_p"]
    return out


@pytest.mark.parametrize("run", ["k0.1", "LB"])
def test_x_margin_at_every_point(runs, loops, reference_devices, run):
    """A: X falls with load; the PMOS is the worse at no load, the NMOS at 12 mA, and at 12 mA
    and 1.12 V the NMOS is out of saturation (negative). B: X rises with load; the least is
    at no load and 1.12 V."""
    if run == "k0.1":
        (figs, log), values, draw, extra = runs[0.1], DEFAULTS, DRAW_DEFAULT, 0.0
        worst, nmos_at = "vmin_12ma", {"0ma": False, "12ma": True}
    else:
        (figs, log), values, draw, extra = loops["LB"], case_values("LB"), DRAW_DEFAULT, I_DIV_LOOP
        worst, nmos_at = "vmin_0ma", {"0ma": True, "12ma": False}
    want = expected_x_margins(values, draw, reference_devices, extra)
    for nm, (m, _) in want.items():
        assert figs[f"x_margin_{nm}_v"] == pytest.approx(m, abs=2e-3), (nm, log[-3000:])
    for nm, is_n in nmos_at.items():
        assert want[nm][1] == is_n
    assert min(want, key=lambda n: want[n][0]) == worst
    assert figs["x_margin_min_v"] == pytest.approx(want[worst][0], abs=2e-3)
    assert figs["x_margin_min_v"] < 0 if run == "k0.1" else True


def test_pass_device_margin(runs, reference_devices):
    """The stand-in's pass device: source 1.2 V, gate 0.6 V, drain 1.1 V: vds 0.1 V less vdss."""
    figs, _ = runs[0.1]
    for nm in ("vmin_12ma", "vmin_draw"):
        assert figs[f"pass_margin_{nm}_v"] == pytest.approx(0.1 - reference_devices["vdss_pass"], abs=1e-3)
        assert figs[f"pass_gm_gds_{nm}"] == pytest.approx(reference_devices["gm_gds_pass"], rel=1e-3)


def test_missing_feedback_node_fails(tmp_path):
    """A cell without the feedback node FB: the loop gain can not be read, the bench
    says so and prints no margin (deslo's runner fails on the error line)."""
    stub = STUB.replace("v(FB)", "v(FBX)").replace("EFB FB VSS", "EFB FBX VSS")
    figs, log = bench(tmp_path, 0.1, stub=stub)
    assert "pm_deg" not in figs
    assert any(deslo_bad(line) for line in log.splitlines()), log[-2000:]


def test_missing_output_device_fails(tmp_path):
    """A cell without X's output NMOS: no margin is printed at any point, no least margin,
    and the run carries an error line (deslo's runner fails on it)."""
    stub = STUB.replace("XMN6 X gn", "XMN9 X gn")
    figs, log = bench(tmp_path, 0.1, stub=stub)
    assert not [k for k in figs if k.startswith("x_margin")], figs
    assert any(deslo_bad(line) for line in log.splitlines()), log[-2000:]


def deslo_bad(line):
    return re.search(r"(?i)^\s*error|no such vector", line) is not None
