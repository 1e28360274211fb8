"""benches/phase_noise.py on known answers (no simulation)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import phase_noise as pn  # noqa: E402
from spice import BenchError  # noqa: E402

CASES = ROOT / "tests/cases"
T = 1 / 3.47e9
H = 2.0e12          # rad/C: about 1.6 / qmax for a 0.8 pC swing charge


def isf_true(x):
    return H * (0.1 + np.cos(x - 0.4) + 0.15 * np.sin(2 * x))


def synthetic_crossings(q, n_kick=24, drift=2e-6):
    """Rising crossings of a tank kicked by charge q every 11.618 cycles, with a slow quadratic
    frequency drift; each kick moves the phase by isf_true(x) q (rad)."""
    per = 11.618034 * T
    kicks = 2e-9 + per * np.arange(n_kick)
    n = np.arange(int((kicks[-1] + per) / T) + 2)
    t = n * T + drift * T * (n / 1000.0) ** 2
    for tk in kicks:
        # the phase of the kick: from the last crossing before it
        last = t[t <= tk].max()
        x = 2 * math.pi * (tk - last) / T
        dphi = isf_true(x) * q
        t = np.where(t > tk, t - dphi / (2 * math.pi) * T, t)
    return t, kicks


def test_phase_step_recovered_with_its_sign():
    q = 8e-15
    tc, kicks = synthetic_crossings(q)
    x, dphi, period, rms = pn.kick_shifts(tc, kicks, spacing=kicks[1] - kicks[0])
    assert period == pytest.approx(T, rel=1e-4)
    assert np.allclose(dphi, isf_true(x) * q, rtol=0, atol=2e-4 * H * q)
    # a positive kick where the ISF is positive advances the phase: crossings come earlier
    assert np.all(np.sign(dphi[np.abs(isf_true(x)) > 0.3 * H]) == np.sign(isf_true(x)[np.abs(isf_true(x)) > 0.3 * H]))


def test_twice_the_charge_gives_twice_the_shift_and_the_same_isf():
    tc1, kicks = synthetic_crossings(4e-15)
    tc2, _ = synthetic_crossings(8e-15)
    x1, d1, _, _ = pn.kick_shifts(tc1, kicks)
    x2, d2, _, _ = pn.kick_shifts(tc2, kicks)
    # (each kick moves the later kicks' phases a little, so compare at each run's phases)
    assert np.allclose(d2, 2 * 4e-15 * isf_true(x2), atol=4e-4 * H * 4e-15)
    assert np.allclose(d1, 4e-15 * isf_true(x1), atol=2e-4 * H * 4e-15)
    c1, _ = pn.fourier_fit(x1, d1 / 4e-15)
    c2, _ = pn.fourier_fit(x2, d2 / 8e-15)
    assert np.allclose(c1, c2, atol=1e-3 * H)


def test_sign_reversed_kick_reverses_the_shift():
    tc, kicks = synthetic_crossings(-8e-15)
    x, dphi, _, _ = pn.kick_shifts(tc, kicks)
    assert np.allclose(dphi / -8e-15, isf_true(x), atol=2e-4 * H)


def test_too_few_crossings_raise():
    tc, kicks = synthetic_crossings(8e-15)
    with pytest.raises(BenchError):
        pn.kick_shifts(tc[:5], kicks)


def test_sinusoidal_isf_recovered_by_the_fit():
    rng = np.random.default_rng(7)
    x = rng.uniform(0, 2 * math.pi, 30)
    coef, resid = pn.fourier_fit(x, isf_true(x))
    assert resid < 1e-6
    assert coef[0] == pytest.approx(0.1 * H, rel=1e-6)
    assert math.hypot(coef[1], coef[2]) == pytest.approx(H, rel=1e-6)
    assert coef[4] == pytest.approx(0.15 * H, rel=1e-6)
    xs = np.linspace(0, 2 * math.pi, 50)
    assert np.allclose(pn.fourier_eval(coef, xs), isf_true(xs), atol=1e-6 * H)
    # noise on the points shows in the residual
    _, resid2 = pn.fourier_fit(x, isf_true(x) * (1 + 0.05 * rng.standard_normal(30)))
    assert 1 < resid2 < 10


def test_fit_needs_more_points_than_coefficients():
    with pytest.raises(BenchError):
        pn.fourier_fit(np.linspace(0, 6, 5), np.ones(5))


def test_kick_phases_gap():
    assert pn.max_gap(np.linspace(0, 2 * math.pi, 8, endpoint=False)) == pytest.approx(2 * math.pi / 8)
    assert pn.max_gap([0.1, 0.2, 0.3]) == pytest.approx(2 * math.pi - 0.2)


def test_every_device_lands_in_its_group_and_the_sum_holds():
    cols = pn.read_ascii_raw(CASES / "phase_noise_noise1.txt")
    groups, devices = pn.group_noise(cols)
    want = {"core": (5e-22, 3e-22), "coil": (4e-22, 4e-22), "varactors": (11e-22, 10e-22),
            "bank": (15e-22, 15e-22), "tank_loads": (30e-22, 30e-22)}
    for g, (lo, f0) in want.items():
        assert groups[g]["total"][0] == pytest.approx(lo, rel=1e-9), g
        assert groups[g]["total"][1] == pytest.approx(f0, rel=1e-9), g
    # flicker: the nmos's two flicker parts, the rppd's body 1/f, the spine resistor's 1/f
    assert groups["core"]["flicker"][0] == pytest.approx(2.5e-22)
    assert groups["varactors"]["flicker"][0] == pytest.approx(1e-22)
    assert groups["coil"]["flicker"][0] == 0
    assert len(devices) == 10
    assert pn.group_of("onoise_n.xt.xvco.xmp2.nsg13_lv_pmos") == "core"
    assert pn.group_of("onoise_n.xt.xvco.xu2n.nsg13_lv_pmos") == "bank"
    assert pn.group_of("onoise_r.xt.xvco.xclp.r1") == "varactors"
    assert pn.group_of("onoise_r.xt.xcw3.r1") == "tank_loads"


def test_unknown_device_raises():
    with pytest.raises(BenchError):
        pn.group_of("onoise_n.xt.xvco.xnew.nsg13_lv_nmos")
    with pytest.raises(BenchError):
        pn.group_of("onoise_r.rload")
    cols = pn.read_ascii_raw(CASES / "phase_noise_noise1.txt")
    cols = [("onoise_r.xt.xmystery.r1" if n == "onoise_r.xt.xspine.r1" else n, v) for n, v in cols]
    with pytest.raises(BenchError):
        pn.group_noise(cols)


def test_groups_that_miss_the_total_raise():
    cols = pn.read_ascii_raw(CASES / "phase_noise_noise1.txt")
    # one device left out of the listing: the groups no longer sum to onoise_spectrum
    cols = [(n, v) for n, v in cols if not n.startswith("onoise_n.xt.xbuf")]
    with pytest.raises(BenchError):
        pn.group_noise(cols)


def test_garbled_raw_raises(tmp_path):
    bad = tmp_path / "bad.raw"
    bad.write_text((CASES / "phase_noise_noise1.txt").read_text().replace("\t9.0e-22", "\tnine"))
    with pytest.raises(BenchError):
        pn.read_ascii_raw(bad)
    with pytest.raises(BenchError):
        pn.read_ascii_raw(tmp_path / "none.raw")


X = 2 * math.pi * np.arange(16) / 16


def test_white_single_pin_constant():
    # a current S into TP alone: a = <h_p^2> S / (2 pi)^2 = H^2 S / 2 / (2 pi)^2
    hp, hn = H * np.cos(X), -H * np.cos(X)
    S = 1e-22 * np.ones(16)
    a = pn.white_coefficient(hp, hn, S, 0 * S, S)
    assert a == pytest.approx(H * H * 1e-22 / 2 / (2 * math.pi) ** 2, rel=1e-12)


def test_white_between_the_pins_counts_both():
    # a current from TN into TP (T_p = 1, T_n = -1) with h_n = -h_p: four times the one-pin case
    hp, hn = H * np.cos(X), -H * np.cos(X)
    S = 1e-22 * np.ones(16)
    a2 = pn.white_coefficient(hp, hn, S, S, 0 * S)
    a1 = pn.white_coefficient(hp, hn, S, 0 * S, S)
    assert a2 == pytest.approx(4 * a1, rel=1e-12)
    # the same current into both pins at once (common mode) moves no phase
    assert pn.white_coefficient(hp, hn, S, S, 4 * S) == pytest.approx(0, abs=1e-12 * a1)


def test_flicker_through_the_dc_of_the_effective_isf():
    hp, hn = H * np.cos(X), -H * np.cos(X)
    S = 1e-20
    # unmodulated: the cosine averages out, nothing up-converts; the bound does not vanish
    b, bb = pn.flicker_coefficient(hp, hn, S * np.ones(16), 0 * X, S * np.ones(16), flow=1e4)
    assert b == pytest.approx(0, abs=1e-12 * bb)
    assert bb == pytest.approx((np.mean(np.abs(np.cos(X))) * H) ** 2 * S * 1e4 / (2 * math.pi) ** 2, rel=1e-9)
    # modulated by (1 + cos x): dc of g = H sqrt(S) / 2
    m2 = S * (1 + np.cos(X)) ** 2
    b, _ = pn.flicker_coefficient(hp, hn, m2, 0 * X, m2, flow=1e4)
    assert b == pytest.approx((H / 2) ** 2 * S * 1e4 / (2 * math.pi) ** 2, rel=1e-9)
    # the sign of TN's transfer from the summed output: equal and opposite at the two pins
    # (h_n = -h_p) adds, equal and alike cancels
    b_opp, _ = pn.flicker_coefficient(hp, hn, m2, m2, 0 * X, flow=1e4)
    b_same, _ = pn.flicker_coefficient(hp, hn, m2, m2, 4 * m2, flow=1e4)
    assert b_opp == pytest.approx(4 * b, rel=1e-9)
    assert b_same == pytest.approx(0, abs=1e-9 * b)


def test_pn_dbc_is_half_of_s_phi():
    # S_phi = 100 / (1e6)^2 = 1e-10 rad^2/Hz at 1 MHz: L = 10 log10(5e-11)
    assert pn.pn_dbc(100.0, 0.0, 1e6) == pytest.approx(10 * math.log10(5e-11))
    # flicker equal to white at 1 MHz doubles it: +3.01 dB
    assert pn.pn_dbc(100.0, 1e8, 1e6) - pn.pn_dbc(100.0, 0.0, 1e6) == pytest.approx(10 * math.log10(2))
    with pytest.raises(BenchError):
        pn.pn_dbc(0.0, 0.0, 1e6)


def test_fm_gains_from_windows():
    q = dict(pn.FM_PARAMS)
    w = pn.fm_windows(q)
    assert len(w) == 1 + 2 * len(pn.FM_STEPS)
    f0, drift = 3.45e9, 1e6 / 100e-9   # 1 MHz per 100 ns of slow drift
    gains = {"vref_hz_per_v": -50e6, "ib1_hz_per_a": 3e12, "ib2_hz_per_a": -7e12,
             "tp_hz_per_a": -2.6e10, "tail_hz_per_a": -4.9e10, "th_hz_per_a": 1e12, "tl_hz_per_a": -2e12}
    step = {}
    for i, (name, size, _) in enumerate(pn.FM_STEPS):
        key = f"{name}_hz_per_{'v' if name == 'vref' else 'a'}"
        step[2 * i + 1] = gains[key] * q[size]
    tc = []
    for i, (lo, hi) in enumerate(w):
        f = f0 + drift * (0.5 * (lo + hi) - w[0][0]) + step.get(i, 0.0)
        tc.extend(lo + 1e-12 + np.arange(int((hi - lo) * f) - 1) / f)
    g = pn.fm_gains(np.array(tc), q)
    for key, val in gains.items():
        assert g[key] == pytest.approx(val, rel=1e-3), key
    assert g["f0_hz"] == pytest.approx(f0 + drift * 0.5 * (w[0][1] - w[0][0]), rel=1e-9)
    # a step read in the wrong window (windows swapped) gives another answer
    q2 = dict(q, dit=2 * q["dit"])
    assert pn.fm_gains(np.array(tc), q2)["tp_hz_per_a"] == pytest.approx(gains["tp_hz_per_a"] / 2, rel=1e-3)
    with pytest.raises(BenchError):
        pn.fm_gains(np.array(tc[:50]), q)


def test_tap_gain_per_volt_of_its_measured_move():
    q = dict(pn.FM_PARAMS)
    w = pn.fm_windows(q)
    f0, k_v = 3.45e9, 60e6            # Hz/V at the th tap
    i_th = [i for i, (n, _, _) in enumerate(pn.FM_STEPS) if n == "th"][0]
    dv = 0.0097                        # the tap moved 9.7 mV, not the 10 mV that I R says
    t = np.linspace(w[0][0], w[-1][1], 200001)
    in_step = (t > w[2 * i_th][1]) & (t <= w[2 * i_th + 1][1])
    th = 0.9 + dv * in_step + 0.002 * np.sin(2 * math.pi * f0 * t)
    tl = 0.34 + 0 * t
    tc = []
    for i, (lo, hi) in enumerate(w):
        f = f0 + (k_v * dv if i == 2 * i_th + 1 else 0.0)
        tc.extend(lo + 1e-12 + np.arange(int((hi - lo) * f) - 1) / f)
    g = pn.fm_gains(np.array(tc), q, (t, {pn.TH: th, pn.TL: tl + 1e-3 * (t > w[-2][0]) * (t < w[-2][1])}))
    assert g["th_hz_per_v"] == pytest.approx(k_v, rel=1e-2)
    assert g["th_step_v"] == pytest.approx(dv, rel=1e-2)
    # a tap that did not move is an error, not a gain
    with pytest.raises(BenchError):
        pn.fm_gains(np.array(tc), q, (t, {pn.TH: 0 * t + 0.9, pn.TL: tl}))


LF = pn.LF_FREQS


def empty_groups():
    return {g: pn.new_group(LF) for g in pn.GROUPS}


def test_gate_noise_through_the_taps():
    # white 1e-16 V^2/Hz on section h's gates from one resistor, flicker 1e-14 x F_LOW / f on
    # section l's from another, and one device on both (equal and alike)
    one = np.ones(len(LF))
    fl = 1e-14 * pn.F_LOW / LF
    def dev(tot, flk):
        return (np.asarray(tot, float) * one, np.asarray(flk, float) * one)
    gate = {"h": {"onoise_n.xt.xvco.xrth.nr1": dev(1e-16, 0), "onoise_n.xt.xvco.xrtl.nr1": dev(0, 0),
                  "onoise_n.xt.xvco.xf.nsg13_lv_nmos": dev(1e-16, 0)},
            "l": {"onoise_n.xt.xvco.xrth.nr1": dev(0, 0), "onoise_n.xt.xvco.xrtl.nr1": dev(fl, fl),
                  "onoise_n.xt.xvco.xf.nsg13_lv_nmos": dev(1e-16, 0)},
            "c": {"onoise_n.xt.xvco.xrth.nr1": dev(1e-16, 0), "onoise_n.xt.xvco.xrtl.nr1": dev(fl, fl),
                  "onoise_n.xt.xvco.xf.nsg13_lv_nmos": dev(4e-16, 0)}, "freq": LF}
    groups = empty_groups()
    share, corner = pn.gate_fm(gate, 60e6, -20e6, groups)
    # the earlier estimate: white at F_LOW, flicker at F_LOW times F_LOW
    assert share["varactors"][0] == pytest.approx(60e6 ** 2 * 1e-16)
    assert share["varactors"][1] == pytest.approx(20e6 ** 2 * 1e-14 * pn.F_LOW)
    # alike on both sections: |k_h + k_l|^2 S
    assert share["core"][0] == pytest.approx((60e6 - 20e6) ** 2 * 1e-16)
    assert groups["varactors"]["f3_white"] == share["varactors"][0]
    # b(f) = S_f(f) f: the white resistor's share grows with f (S_phi = S_f / f^2), the
    # flicker's is flat (S_phi ~ 1/f^3); the white coefficient a takes none of it
    want = 60e6 ** 2 * 1e-16 * LF + 20e6 ** 2 * 1e-14 * pn.F_LOW
    assert np.allclose(groups["varactors"]["lf_b"], want, rtol=1e-9)
    assert groups["varactors"]["white"] == 0.0
    assert np.allclose(groups["core"]["lf_b"], (60e6 - 20e6) ** 2 * 1e-16 * LF, rtol=1e-9)


def test_gate_runs_off_the_offsets_raise():
    def dev(v):
        return (v, np.zeros_like(v))
    f = np.logspace(4, 8, 5)
    gate = {o: {"onoise_n.xt.xvco.xrth.nr1": dev(1e-16 * np.ones(5))} for o in "hlc"}
    gate["freq"] = f
    with pytest.raises(BenchError):
        pn.gate_fm(gate, 60e6, 0.0, empty_groups())
    gate = {o: {"onoise_n.xt.xvco.xrth.nr1": dev(1e-16 * np.ones(len(LF)))} for o in "hlc"}
    with pytest.raises(BenchError):        # no frequencies at all
        pn.gate_fm(gate, 60e6, 0.0, empty_groups())


def test_gate_corner_where_the_white_halves():
    f = LF
    rc = 1 / (1 + (f / 2e6) ** 2)          # a first-order tap at 2 MHz
    def dev(v):
        return (v, np.zeros_like(v))
    gate = {"h": {"onoise_n.xt.xvco.xrth.nr1": dev(1e-16 * rc)}, "l": {"onoise_n.xt.xvco.xrth.nr1": dev(0 * rc)},
            "c": {"onoise_n.xt.xvco.xrth.nr1": dev(1e-16 * rc)}, "freq": f}
    groups = empty_groups()
    _, corner = pn.gate_fm(gate, 60e6, 0.0, groups)
    assert corner == pytest.approx(2e6, rel=0.25)
    # b(f) follows the tap: above its corner S_phi falls 20 dB a decade faster than 1/f^2
    b = groups["varactors"]["lf_b"]
    assert np.allclose(b, 60e6 ** 2 * 1e-16 * rc * f, rtol=1e-9)


# ---------------------------------------------------------------- the offsets (low-frequency transfers)

def point_data(devs, k=16):
    """per_point of combine() from {device: (sp, sn, ss) functions of (x, f) -> density, and
    whether the density is flicker}: the f0 run at [F_LOW, f0] and the offsets run at LF."""
    x = 2 * math.pi * np.arange(k) / k
    f2 = np.array([pn.F_LOW, 3.47e9])
    out = {o: [] for o in "pns"}
    out["lf"] = {o: [] for o in "pns"}
    out["lf"]["freq"] = LF
    for j in range(k):
        for i, o in enumerate("pns"):
            pt, ptl = {}, {}
            for dev, (fns, flick) in devs.items():
                v2 = np.array([fns[i](x[j], f) for f in f2])
                vl = np.array([fns[i](x[j], f) for f in LF])
                pt[dev] = (v2, v2 if flick else 0 * v2)
                ptl[dev] = (vl, vl if flick else 0 * vl)
            out[o].append(pt)
            out["lf"][o].append(ptl)
    return x, out


HP_FIT = np.array([0.0, H, 0.0, 0.0, 0.0, 0.0, 0.0])       # h_p = H cos x, h_n = -H cos x
S0 = 1e-20


def tp_only(shape):
    """A device into TP alone, modulated by (1 + cos x) over the cycle: dc of g = H sqrt(S) / 2."""
    return (lambda x, f: S0 * (1 + math.cos(x)) ** 2 * shape(f), lambda x, f: 0.0,
            lambda x, f: S0 * (1 + math.cos(x)) ** 2 * shape(f))


def test_flicker_behind_a_one_pole_filter_falls_with_it():
    fc = 20e3
    # flicker alone (nothing at f0, so that a is zero and L is the low-frequency part alone)
    flat = tp_only(lambda f: pn.F_LOW / f if f < 1e9 else 0.0)
    filt = tp_only(lambda f: pn.F_LOW / f / (1 + (f / fc) ** 2) if f < 1e9 else 0.0)
    x, per = point_data({"onoise_n.xt.xvco.xmt.nsg13_lv_pmos": (flat, True),
                         "onoise_n.xt.xvco.xb7.nsg13_lv_pmos": (filt, True)})
    parts = {}
    groups = pn.combine(x, HP_FIT, per, parts)
    b0 = (H / 2) ** 2 * S0 * pn.F_LOW / (2 * math.pi) ** 2
    # the unfiltered tail: b flat over the offsets (1/f^3), equal to the one-frequency estimate
    assert np.allclose(parts["core_tail"]["lf_b"], b0, rtol=1e-9)
    assert parts["core_tail"]["f3_flicker"] == pytest.approx(b0, rel=1e-9)
    # the filtered mirror: b(f) = b0 / (1 + (f/fc)^2), 20 dB a decade faster above the corner
    assert np.allclose(parts["core_mirror"]["lf_b"], b0 / (1 + (LF / fc) ** 2), rtol=1e-9)
    l1 = pn.group_pn_dbc(parts, 1e6, ["core_mirror"])
    l2 = pn.group_pn_dbc(parts, 1e7, ["core_mirror"])
    assert l1 - l2 == pytest.approx(50.0, abs=0.1)            # 30 dB of 1/f^3 and 20 of the pole
    assert pn.group_pn_dbc(parts, 1e6, ["core_tail"]) - l1 == pytest.approx(
        10 * math.log10(1 + (1e6 / fc) ** 2), abs=1e-6)
    # the earlier estimate counts the filtered source as if it were not filtered
    assert parts["core_mirror"]["f3_flicker"] == pytest.approx(b0 / (1 + (pn.F_LOW / fc) ** 2), rel=1e-9)
    # the core is the sum of its parts
    assert np.allclose(groups["core"]["lf_b"], parts["core_tail"]["lf_b"] + parts["core_mirror"]["lf_b"])
    assert groups["core"]["flicker"] == pytest.approx(groups["core"]["lf_b"][0])


def test_twice_the_density_twice_the_coefficients():
    a1 = tp_only(lambda f: pn.F_LOW / f + 1.0)
    a2 = tuple((lambda fn: (lambda x, f: 2 * fn(x, f)))(fn) for fn in a1)
    x, p1 = point_data({"onoise_n.xt.xvco.xmn1.nsg13_lv_nmos": (a1, False)})
    _, p2 = point_data({"onoise_n.xt.xvco.xmn1.nsg13_lv_nmos": (a2, False)})
    g1, g2 = pn.combine(x, HP_FIT, p1), pn.combine(x, HP_FIT, p2)
    assert g2["core"]["white"] == pytest.approx(2 * g1["core"]["white"], rel=1e-9)
    assert np.allclose(g2["core"]["lf_b"], 2 * g1["core"]["lf_b"], rtol=1e-9, atol=0)
    assert pn.group_pn_dbc(g2, 1e5) - pn.group_pn_dbc(g1, 1e5) == pytest.approx(10 * math.log10(2))


def test_baseband_white_counted_where_it_exceeds_f0():
    # a resistor behind a capacitance: its white noise reaches TP at the offsets, not at f0
    res = tp_only(lambda f: 1.0 if f < 1e9 else 0.0)
    # a device white at every frequency: a counts it, the offsets add nothing
    flat = tp_only(lambda f: 1.0)
    # a device weaker at the offsets than at f0: nothing taken off
    weak = tp_only(lambda f: 0.25 if f < 1e9 else 1.0)
    x, per = point_data({"onoise_n.xt.xvco.xrg.nr1": (res, False),
                         "onoise_n.xt.xvco.xmn1.nsg13_lv_nmos": (flat, False),
                         "onoise_n.xt.xvco.xmt.nsg13_lv_pmos": (weak, False)})
    parts = {}
    pn.combine(x, HP_FIT, per, parts)
    c02 = (H / 2) ** 2 * S0
    assert np.allclose(parts["core_mirror"]["lf_b"], c02 * LF / (2 * math.pi) ** 2, rtol=1e-9)
    assert parts["core_mirror"]["white"] == pytest.approx(0.0, abs=1e-30)
    assert np.allclose(parts["core_rest"]["lf_b"], 0.0, atol=1e-12 * c02)
    assert np.allclose(parts["core_tail"]["lf_b"], 0.0)
    # the resistor at the offsets: S_phi = c0^2 S / (2 pi f)^2, as a white source through the dc
    s_phi = c02 / (2 * math.pi * 1e6) ** 2
    assert pn.group_pn_dbc(parts, 1e6, ["core_mirror"]) == pytest.approx(10 * math.log10(s_phi / 2), abs=1e-9)


def test_missing_offsets_or_devices_raise():
    dev = {"onoise_n.xt.xvco.xmt.nsg13_lv_pmos": (tp_only(lambda f: 1.0), True)}
    x, per = point_data(dev)
    no_lf = {o: per[o] for o in "pns"}
    with pytest.raises(BenchError):
        pn.combine(x, HP_FIT, no_lf)
    # one point of the offsets run lacks the device
    per2 = dict(per, lf=dict(per["lf"], p=[{}] + per["lf"]["p"][1:]))
    with pytest.raises(BenchError):
        pn.combine(x, HP_FIT, per2)
    # the offsets run one frequency short
    short = {o: [{d: (v[0][:-1], v[1][:-1]) for d, v in pt.items()} for pt in per["lf"][o]] for o in "pns"}
    short["freq"] = LF
    with pytest.raises(BenchError):
        pn.combine(x, HP_FIT, dict(per, lf=short))
    # an offsets run read at other frequencies is refused when read
    with pytest.raises(BenchError):
        pn.check_offsets(np.logspace(4, 8, 5), "noise_0_p_lf.raw")
    with pytest.raises(BenchError):
        pn.check_offsets(None, "noise_0_p_lf.raw")
    assert np.allclose(pn.check_offsets(LF * (1 + 1e-9), "ok"), LF)


def test_b_between_and_outside_the_offsets():
    b = np.linspace(1.0, 9.0, len(LF))
    # half-way in log f between two offsets: half-way between their b
    assert float(pn.lf_at(LF, b, math.sqrt(LF[2] * LF[3]))) == pytest.approx(0.5 * (b[2] + b[3]))
    with pytest.raises(BenchError):
        pn.lf_at(LF, b, 1e3)
    with pytest.raises(BenchError):
        pn.lf_at(LF, b[:-1], 1e6)
    with pytest.raises(BenchError):
        pn.lf_at(LF, -b, 1e6)


def test_corner_of_the_low_frequency_part():
    a = 100.0
    # flat b: the corner at b / a
    assert pn.lf_corner(a, LF, np.full(len(LF), a * 1e6)) == pytest.approx(1e6, rel=1e-3)
    # nothing at low frequency: no crossing inside the offsets
    assert math.isnan(pn.lf_corner(a, LF, np.zeros(len(LF))))


def test_core_parts():
    assert pn.core_part("onoise_n.xt.xvco.xb7.nsg13_lv_pmos") == "core_mirror"
    assert pn.core_part("onoise_n.xt.xvco.xrg.nr1") == "core_mirror"
    assert pn.core_part("onoise_n.xt.xvco.xsg.nsg13_lv_nmos") == "core_mirror"
    assert pn.core_part("onoise_n.xt.xvco.xmt.nsg13_lv_pmos") == "core_tail"
    assert pn.core_part("onoise_n.xt.xvco.xmp2.nsg13_lv_pmos") == "core_rest"
    assert pn.core_part("onoise_n.xt.xvco.xrth.nr1") is None


def deck_params(name):
    """The .param values of a deck (plain arithmetic of numbers and earlier params; a line
    that uses anything else is left out)."""
    import re
    vals = {}
    scale = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3", "k": "e3"}
    for line in (ROOT / "benches" / name).read_text().splitlines():
        m = re.match(r"^\.param\s+(\w+)=\{?([^}]*)\}?\s*$", line)
        if not m:
            continue
        expr = re.sub(r"(?<![\w.])([0-9.]+(?:e[-+]?[0-9]+)?)([fpnumk])\b", lambda g: g[1] + scale[g[2]], m[2])
        try:
            vals[m[1]] = float(eval(expr, {"__builtins__": {}}, dict(vals)))
        except (NameError, SyntaxError):
            continue
    return vals


def test_fm_windows_follow_the_deck():
    d = deck_params("osc_fm.sp")
    for k in pn.FM_PARAMS:
        assert d[k] == pytest.approx(pn.FM_PARAMS[k]), k
    w = pn.fm_windows()
    ends = [d["t1"]] + [d[f"t{i}"] for i in range(2, 15)] + [d["tstop"]]
    assert [hi for _, hi in w] == pytest.approx(ends)


def test_probe_prediction_of_the_tail_fm():
    # a current into s that splits (1 + cos x) / 2 to TP and (1 - cos x) / 2 to TN, with
    # h_p = H cos x and h_n = -H cos x: mean(h_p T_p + h_n T_n) = H / 2
    hp_fit = np.array([0.0, H, 0.0, 0.0, 0.0, 0.0, 0.0])
    tp, tn = (1 + np.cos(X)) / 2, (1 - np.cos(X)) / 2
    s0 = 1e-29
    per = {o: [{pn.PROBE: (np.array([v * s0, v * s0]), np.zeros(2))} for v in vals]
           for o, vals in (("p", tp ** 2), ("n", tn ** 2), ("s", (tp + tn) ** 2))}
    pred, share = pn.probe_fm(X, hp_fit, per, s0)
    assert pred == pytest.approx(H / 2 / (2 * math.pi), rel=1e-9)
    assert share == pytest.approx(1.0)
    # a probe density twice the true one reads the transfers 1/sqrt(2) short
    pred2, _ = pn.probe_fm(X, hp_fit, per, 2 * s0)
    assert pred2 == pytest.approx(pred / math.sqrt(2), rel=1e-9)


def test_missing_or_garbled_wave_raises(tmp_path):
    with pytest.raises(BenchError):
        pn.read_wave(tmp_path / "isf_wave.dat")
    with pytest.raises(BenchError):
        pn.read_wave(CASES / "phase_noise_garbled.dat")
    with pytest.raises(BenchError):
        pn.read_wave(CASES / "phase_noise_nocol.dat")
    short = tmp_path / "short.dat"
    short.write_text("time v(xt.tp) v(xt.tn)\n")
    with pytest.raises(BenchError):
        pn.read_wave(short)


def test_bad_corner_and_band_change_nothing(tmp_path):
    assert pn.main(["--corner", "nokit", "--dir", str(tmp_path / "r")]) == 1
    assert pn.main(["--corner", "ss", "--band", "16", "--vctrl", "0.5", "--vreg", "1.0",
                    "--vref", "0.9", "--dir", str(tmp_path / "r")]) == 1
    assert not (tmp_path / "r").exists()


def test_coil_inductance_read_from_the_block():
    assert pn.coil_inductance() == pytest.approx(2e-9)


def test_noise_deck_holds_every_point_and_feed():
    nodes = {"xt.tp": np.array([0.7, 0.2]), "xt.tn": np.array([0.2, 0.7]),
             "xt.xvco.s": np.array([0.8, 0.81]), "xt.xvco.gp1": np.array([0.3, 0.1])}
    text = pn.noise_deck(nodes, 2, 3.47e9)
    assert pn.MARKER not in text
    assert "alter vpp dc = 0.7" in text and "alter vpn dc = 0.7" in text
    # each point: f0's run and the offsets' run of each output
    assert text.count("noise v(nzp)") == 4 and text.count("noise v(nzh)") == 1
    assert text.count("noise v(nzs) vpp dec 4 10000 1e+08 1") == 2
    assert "write noise_1_n_lf.raw" in text
    assert text.index("set num_threads=1") < text.index("alter vpp")
    feeds, lines = pn.noise_feeds(nodes)
    assert feeds == ["xt.xvco.s", "xt.xvco.gp1"]
    assert "Lfd1 xt.xvco.gp1 fd1" in lines
    assert "alter vfd1 dc = 0.1" in text


def test_decks_take_every_param_the_script_sets():
    import spice
    common = pn.common(6, 0.42, 0.98, 0.89, (20e-6, 20e-6))
    sets = {"isf": list(common) + ["fest", "nkick", "mkick", "qk"],
            "osc_snap": list(common) + ["fest"],
            "osc_fm": list(common) + ["fest"] + list(pn.FM_PARAMS),
            "osc_noise": list(common)}
    for deck, names in sets.items():
        path = spice.deck_path(deck)
        for n in names:
            assert spice.has_param(path, n), f"{deck}.sp lacks .param {n}"
    assert pn.MARKER in spice.deck_path("osc_noise").read_text()


def test_fed_nodes_leave_out_the_pins_the_coil_and_internal_nodes():
    snap = {"time": np.zeros(3), "v(xt.tp)": 0, "v(xt.tn)": 0, "v(xt.xcoil.m1)": 0, "v(xt.xvco.s)": 0,
            "v(n.xt.xvco.xmn1.nsg13_lv_nmos#gp)": 0, "v(xt.xvco.xrf.dt)": 0, "v(ck)": 0, "v(vreg)": 0,
            "i(l.xt.xcoil.l1)": 0}
    assert pn.fed_nodes(snap) == ["xt.xvco.s", "ck"]
