"""Known answers for the noise budget's arithmetic (model/budget.py, benches/noise_budget.py)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "model")]
import budget as B  # noqa: E402
import run as model  # noqa: E402
import tuning  # noqa: E402
import noise_budget  # noqa: E402

CASES = ROOT / "tests/cases"
FILT = model.two_pole_filter(2.2e6, 4.5e6)
F = B.F_GRID


def test_reference_floor():
    s = B.ref_phase(F, -150.0)
    assert s[0] == pytest.approx(2e-15)
    assert B.ref_phase(F, -147.0)[0] / s[0] == pytest.approx(10 ** 0.3)


def test_edge_white_and_flicker():
    w = 2 * math.pi * tuning.F_REF
    one = B.edge_phase(100e-15, 0.0, F)
    assert one[0] == pytest.approx(w * w * 2 * 1e-26 / tuning.F_REF)
    assert np.allclose(B.edge_phase(200e-15, 0.0, F), 4 * one)          # twice the sigma: four times the power
    fl = B.edge_phase(0.0, 1e-30, np.array([1e4, 1e5]))
    assert fl[0] / fl[1] == pytest.approx(10.0)                        # 1/f
    with pytest.raises(B.BudgetError):
        B.edge_phase(-1e-15, 0.0, F)
    with pytest.raises(B.BudgetError):
        B.edge_phase(float("nan"), 0.0, F)


LF = np.logspace(4, 8, 9)           # the offsets benches/phase_noise.py reads b(f) at


def group(a, b):
    """One oscillator group: white a, b(f) at the offsets (a number: flat)."""
    return {"white": a, "lf_f": LF, "lf_b": np.broadcast_to(np.asarray(b, float), LF.shape).copy()}


def test_vco_phase_slopes():
    s = B.vco_phase(group(1.0, 0.0), np.array([1e5, 1e6]))
    assert s[0] / s[1] == pytest.approx(100.0)                         # 1/f^2
    s = B.vco_phase(group(0.0, 1.0), np.array([1e5, 1e6]))
    assert s[0] / s[1] == pytest.approx(1000.0)                        # 1/f^3
    # L(1 MHz) of S = a/f^2 with a = 2e-11 x 1e12: -110 dBc/Hz
    assert float(B.l_dbc(B.vco_phase(group(2e-11 * 1e12, 0.0), np.array([1e6])))[0]) == pytest.approx(-110.0)


def test_vco_phase_behind_a_one_pole_filter():
    # flicker behind a one-pole filter at 20 kHz: b(f) = b0 / (1 + (f/fc)^2), so S_phi falls
    # 20 dB a decade faster than 1/f^3 above the corner (50 dB from 1 to 10 MHz), and at 1 MHz
    # lies 10 log10(1 + (1e6/fc)^2) = 34.0 dB under the same source unfiltered
    fc = 20e3
    flat = B.vco_phase(group(0.0, 1e7), np.array([1e6, 1e7]))
    filt = B.vco_phase(group(0.0, 1e7 / (1 + (LF / fc) ** 2)), np.array([1e6, 1e7]))
    assert 10 * math.log10(filt[0] / filt[1]) == pytest.approx(50.0, abs=0.05)
    assert 10 * math.log10(flat[0] / filt[0]) == pytest.approx(10 * math.log10(1 + (1e6 / fc) ** 2), abs=1e-9)
    # between the offsets b is read linearly in log f
    mid = math.sqrt(LF[4] * LF[5])
    b = 1e7 / (1 + (LF / fc) ** 2)
    s = B.vco_phase(group(0.0, b), np.array([mid]))[0]
    assert s * mid ** 3 == pytest.approx(0.5 * (b[4] + b[5]), rel=1e-9)


def test_vco_phase_twice_the_noise():
    f = np.array([1e4, 3e5, 4e7])
    assert np.allclose(B.vco_phase(group(2e3, 2e7), f), 2 * B.vco_phase(group(1e3, 1e7), f), rtol=1e-12)


def test_vco_phase_refuses_a_group_without_its_offsets():
    with pytest.raises(B.BudgetError):                   # the earlier form: a and b alone
        B.vco_phase({"white": 1e3, "flicker": 1e7}, F)
    g = group(1e3, 1e7)
    del g["lf_b"]
    with pytest.raises(B.BudgetError):
        B.vco_phase(g, F)
    with pytest.raises(B.BudgetError):                   # one value short
        B.vco_phase(dict(group(1e3, 1e7), lf_b=np.full(8, 1e7)), F)
    with pytest.raises(B.BudgetError):                   # f outside the offsets: no extrapolation
        B.vco_phase(group(1e3, 1e7), np.array([1e3, 1e6]))
    with pytest.raises(B.BudgetError):
        B.vco_phase(group(1e3, -1e7), F)
    with pytest.raises(B.BudgetError):
        B.vco_phase(group(float("nan"), 1e7), F)
    with pytest.raises(B.BudgetError):                   # offsets out of order
        B.vco_phase(dict(group(1e3, 1e7), lf_f=LF[::-1]), F)


def test_spectrum_reads_density_as_power():
    s = B.spectrum(CASES / "budget_noise_flat.dat", F)
    assert np.allclose(s, 1e-16)                                       # (10 nV)^2 per Hz


@pytest.mark.parametrize("name", ["budget_noise_garbled.dat", "budget_noise_short.dat", "budget_noise_none.dat"])
def test_spectrum_refuses(name):
    with pytest.raises(B.BudgetError):
        B.spectrum(CASES / name, F)


def test_jitter_of_a_flat_density():
    f = np.linspace(B.F_LO, B.F_HI, 1001)
    s = np.full(len(f), 1e-14)
    f_out = 3.474e9
    want = math.sqrt(1e-14 * (B.F_HI - B.F_LO)) / (2 * math.pi * f_out) * 1e12
    assert B.jitter_ps(s, f, f_out) == pytest.approx(want)
    assert B.jitter_ps(4 * s, f, f_out) == pytest.approx(2 * want)


def test_transfers_limits():
    n = 23.16
    t = B.transfers(110e6, 0.6, n, FILT, np.array([1e2, 1e9]))
    assert abs(t["ref"][0]) == pytest.approx(n, rel=1e-3)               # in band: N times the reference
    assert abs(t["vco"][0]) < 1e-3 and abs(t["vco"][1]) == pytest.approx(1.0, rel=1e-3)
    assert abs(t["div"][0]) == pytest.approx(1.0, rel=1e-3)
    # the loop's own closed loop equals model/run.py's
    f = np.array([1e5, 1e6, 3e6])
    assert np.allclose(t["ref"][:1] / n, model.closed_loop(110e6, 0.6, n, FILT, np.array([1e2]))[:1] / n)
    assert np.allclose(B.transfers(110e6, 0.6, n, FILT, f)["ref"], model.closed_loop(110e6, 0.6, n, FILT, f))


def inputs(vreg_scale=1.0):
    flat = np.full(len(F), 1e-16)
    return {"vco": {"core": group(1e3, 1e7), "coil": group(5e2, 0.0)},
            "edges": {"pfd_ref": {"sigma_s": 100e-15, "flicker_s2": 0.0},
                      "pfd_div": {"sigma_s": 100e-15, "flicker_s2": 0.0},
                      "retime": {"sigma_s": 50e-15, "flicker_s2": 0.0}},
            "spectra": {"vreg": vreg_scale * flat, "vref": flat, "ib1": flat * 1e-6, "ib2": flat * 1e-6,
                        "vctrl": flat}}


def gains(kpush):
    return {"vpd_v": 0.6, "kpush_hz_per_v": kpush, "filt": FILT,
            "fm": {"vref_hz_per_v": 5e8, "ib1_hz_per_a": 1e9, "ib2_hz_per_a": 1e9}}


LOCK = {"kvco_hz_per_v": 110e6, "vctrl_v": 0.5, "vreg_v": 1.0}


def test_budget_regulator_power_and_sign():
    a = B.budget(0.58, LOCK, gains(-100e6), inputs())
    b = B.budget(0.58, LOCK, gains(-100e6), inputs(vreg_scale=2.0))
    assert b["by_source_ps"]["regulator"] == pytest.approx(math.sqrt(2) * a["by_source_ps"]["regulator"], rel=1e-9)
    assert b["by_source_ps"]["reference"] == pytest.approx(a["by_source_ps"]["reference"])
    # pushing against the UP level's share (Kvco VCTRL/VREG = 55 MHz/V): -55 MHz/V cancels it at dc,
    # +55 MHz/V doubles it; the regulator's part must follow the sign
    cancel = B.budget(0.58, LOCK, gains(-55e6), inputs())
    add = B.budget(0.58, LOCK, gains(+55e6), inputs())
    assert cancel["by_source_ps"]["regulator"] < 0.5 * add["by_source_ps"]["regulator"]
    total = math.sqrt(sum(v * v for v in a["by_source_ps"].values()))
    assert a["jitter_ps"] == pytest.approx(total)


def test_budget_refuses_a_missing_edge_group_and_a_bad_lock():
    x = inputs()
    x["edges"] = {"retime": {"sigma_s": 5e-14, "flicker_s2": 0.0}}
    with pytest.raises(B.BudgetError):
        B.budget(0.58, LOCK, gains(-1e8), x)
    with pytest.raises(B.BudgetError):
        B.budget(0.58, dict(LOCK, vctrl_v=1.2), gains(-1e8), inputs())


def test_budget_takes_the_oscillator_shape():
    # the core's flicker (its white made small) behind a filter at 2 kHz, b(10 kHz) 1/26 of
    # b0: its jitter falls about five times; a core group without its offsets stops the budget
    x = inputs()
    x["vco"]["core"] = group(1.0, 1e7)
    a = B.budget(0.58, LOCK, gains(-1e8), x)
    x["vco"]["core"] = group(1.0, 1e7 / (1 + (LF / 2e3) ** 2))
    b = B.budget(0.58, LOCK, gains(-1e8), x)
    assert 0.1 * a["by_source_ps"]["vco_core"] < b["by_source_ps"]["vco_core"] < 0.3 * a["by_source_ps"]["vco_core"]
    assert b["by_source_ps"]["vco_coil"] == pytest.approx(a["by_source_ps"]["vco_coil"])
    x["vco"]["core"] = {"white": 1e3, "flicker": 1e7}
    with pytest.raises(B.BudgetError):
        B.budget(0.58, LOCK, gains(-1e8), x)


def test_modulator_part_is_its_sequence():
    a = B.budget(0.58, LOCK, gains(-1e8), inputs())
    # a shaped quantization: its band-limited jitter is positive and below a picosecond
    assert 0 < a["by_source_ps"]["modulator"] < 1.0


def test_report_picks_the_worst_word_in_both_orders(capsys):
    r1 = B.budget(0.58, LOCK, gains(-1e8), inputs())
    r2 = B.budget(0.58, LOCK, gains(-1e8), inputs(vreg_scale=100.0))
    meas = {"vco": {"groups": inputs()["vco"]}, "seconds": 1.0}
    for order in ((r1, r2), (r2, r1)):
        r1["band"] = r2["band"] = 8
        r1["vctrl_v"] = r2["vctrl_v"] = 0.5
        worst = noise_budget.report({0.368: order[0], 0.789: order[1]}, meas)
        assert worst is r2
    out = capsys.readouterr().out
    assert f"jitter_ps = {r2['jitter_ps']:.6g}" in out


def test_budget_command_runs_the_budget(monkeypatch):
    """`deslo.py budget` reaches cmd_budget with the corner and the plot (a run that does nothing
    and exits 0 would print no budget)."""
    import deslo
    seen = []
    monkeypatch.setattr(deslo, "cmd_budget", lambda corner, plot=None: seen.append((corner, plot)))
    assert deslo.main(["budget", "--corner", "ss", "--plot", "x.png"]) == 0
    assert seen == [("ss", "x.png")]
    assert deslo.main(["budget", "--corner", "nokit"]) == 1 and len(seen) == 1
