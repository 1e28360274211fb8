"""Known answers for the loop bench's measurements: the comparison with the model on the
step (model_match), the drift and the wrong moduli (lock, lock_count), the supply power,
and REF's placement."""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402
import tloop  # noqa: E402
from tuning import T_REF, target  # noqa: E402

CASES = ROOT / "tests/cases"
STEP = np.array([6.0, 9.5, 8.7, 6.9, 4.8, 3.1, 1.8, 0.9, 0.3, -0.1]) * 1e6   # a decaying correction, Hz


# model_match: the comparison

def test_equal_corrections_read_zero():
    assert tloop.step_error_pct(STEP, STEP) == 0.0


def test_wrong_sign_reads_200():
    assert tloop.step_error_pct(-STEP, STEP) == pytest.approx(200.0)


@pytest.mark.parametrize("factor, pct", [(2.0, 100.0), (0.5, 50.0), (0.7, 30.0), (1.3, 30.0)])
def test_a_factor_reads_its_share(factor, pct):
    assert tloop.step_error_pct(factor * STEP, STEP) == pytest.approx(pct)


def test_unequal_values_in_both_orders():
    a = np.array([1.0, 2.0, 4.0]) * 1e6
    b = np.array([1.0, 2.0, 3.0]) * 1e6
    # the model's largest correction is the share's base
    assert tloop.step_error_pct(a, b) == pytest.approx(100 / 3)
    assert tloop.step_error_pct(b, a) == pytest.approx(25.0)
    # the worst cycle wins wherever it lies
    c = np.array([1.5, 2.0, 3.0]) * 1e6
    assert tloop.step_error_pct(c, b) == pytest.approx(0.5 / 3 * 100)
    assert tloop.step_error_pct(c[::-1], b[::-1]) == pytest.approx(0.5 / 3 * 100)


@pytest.mark.parametrize("a, b", [(STEP[:9], STEP), (np.array([]), np.array([])),
                                  (np.where(np.arange(10) == 3, np.nan, STEP), STEP),
                                  (STEP, np.zeros(10))])
def test_garbled_corrections_fail(a, b):
    with pytest.raises(spice.BenchError):
        tloop.step_error_pct(a, b)


def test_planted_kvco_scaled_fails_model_match():
    """The fitted model's own step responses at tt (model/run.py's settle and phase_step as the
    loop bench runs them), with the lock band's Kvco and with it scaled by 0.7
    (tests/cases/loop_model_step_tt.json, written by tests/cases/loop_model_step.py): the
    scaled one reads above the row's 20 %, the fitted one against itself reads 0."""
    case = json.loads((CASES / "loop_model_step_tt.json").read_text())
    fitted = np.array(case["corrections_hz"]["kvco_x1.0"])
    scaled = np.array(case["corrections_hz"]["kvco_x0.7"])
    assert len(fitted) == 10 and len(scaled) == 10
    assert tloop.step_error_pct(fitted, fitted) == 0.0
    assert tloop.step_error_pct(scaled, fitted) > 20.0
    assert case["generator"] == "tests/cases/loop_model_step.py" and case["corner"] == "tt"


def test_planted_scaling_keeps_the_lock_point():
    import importlib.util
    spec = importlib.util.spec_from_file_location("loop_model_step", CASES / "loop_model_step.py")
    gen = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(gen)
    f_out = 3.474e9
    figs = {"lock_band": {"band": 6, "c0_hz": 3.43e9, "c1_hz_per_v": 80e6, "c2_hz_per_v2": 40e6,
                          "c3_hz_per_v3": -10e6}}
    f = lambda b, v: b["c0_hz"] + v * (b["c1_hz_per_v"] + v * (b["c2_hz_per_v2"] + v * b["c3_hz_per_v3"]))
    k = lambda b, v: b["c1_hz_per_v"] + v * (2 * b["c2_hz_per_v2"] + v * 3 * b["c3_hz_per_v3"])
    from scipy.optimize import brentq
    v0 = brentq(lambda v: f(figs["lock_band"], v) - f_out, 0.0, 1.0)
    s = gen.scaled(figs, 0.7, f_out)["lock_band"]
    assert f(s, v0) == pytest.approx(f_out, rel=1e-12)
    for v in (0.3, v0, 0.7):
        assert k(s, v) == pytest.approx(0.7 * k(figs["lock_band"], v))
    assert figs["lock_band"]["c1_hz_per_v"] == 80e6          # the input is left as it was


# the corrections from CK's edges

def test_cycle_frequency_from_ck_edges():
    f = 3.474e9
    tck = np.arange(0, 2000) * 2 / f
    tref = 1e-9 + np.arange(5) * T_REF
    assert np.allclose(tloop.cycle_freqs(tck, tref), f, rtol=1e-9)
    # 1 MHz higher: every cycle reads +1 MHz; half a CK cycle more in the third cycle alone
    # (a VCO cycle more: 150 MHz more over that cycle)
    assert np.allclose(tloop.cycle_freqs(np.arange(0, 2000) * 2 / (f + 1e6), tref) - f, 1e6, rtol=1e-6)
    late = tck.copy()
    late[tck > tref[3]] -= 1 / f
    inside = (tck > tref[2]) & (tck <= tref[3])
    late[inside] -= (tck[inside] - tref[2]) / (tref[3] - tref[2]) / f
    fr = tloop.cycle_freqs(late, tref)
    assert fr[2] - f == pytest.approx(f / (f * T_REF), rel=2e-2) and abs(fr[0] - f) < 1e3


def test_ck_edges_must_span_the_cycles():
    with pytest.raises(spice.BenchError):
        tloop.cycle_freqs(np.arange(10) * 1e-9, np.array([0.5e-9, 20e-9]))


# lock: drift of the detector's error less the modulator's excursion

def locked(n=11, e=0.35, fcw=0.58, slip=None):
    f_out, nbar = target(fcw)
    rng = np.random.default_rng(1)
    xc = np.cumsum(rng.integers(-2, 3, n)).astype(float)
    tref = 2e-9 + np.arange(n) * T_REF
    tdiv = tref + e * T_REF + xc / f_out
    return tref, tdiv, xc, f_out


def test_drift_of_a_lock_is_zero():
    tref, tdiv, xc, f_out = locked()
    assert np.max(np.abs(tloop.drift_deg(tref, tdiv, xc, f_out))) < 1e-9


def test_drift_of_a_ramp_and_its_sign():
    tref, tdiv, xc, f_out = locked()
    ramp = np.arange(len(tref)) * T_REF / 360.0        # one degree a cycle later
    assert tloop.drift_deg(tref, tdiv + ramp, xc, f_out)[-1] == pytest.approx(10.0)
    assert tloop.drift_deg(tref, tdiv - ramp, xc, f_out)[-1] == pytest.approx(-10.0)


def test_drift_without_the_excursion_is_not_a_lock():
    tref, tdiv, xc, f_out = locked()
    assert np.max(np.abs(tloop.drift_deg(tref, tdiv, 0 * xc, f_out))) > 5.0


def test_a_missing_divider_edge_is_a_slip():
    tref, tdiv, xc, f_out = locked()
    d = tloop.drift_deg(tref, np.delete(tdiv, 6), xc, f_out)
    assert d[6] == 360.0


def test_a_swapped_edge_reads_a_cycle():
    # the divider edge of cycle 4 comes just before its REF edge instead of just after
    tref, tdiv, xc, f_out = locked(e=0.02, n=11)
    xc = 0 * xc
    tdiv = tref + 0.02 * T_REF
    tdiv[4] = tref[4] - 0.02 * T_REF
    d = tloop.drift_deg(tref, tdiv, xc, f_out)
    assert abs(d[4]) > 300.0


# lock_count: divider periods against the moduli sent

def ck_and_div(moduli, fck=1.737e9):
    edges = np.concatenate([[0], np.cumsum(moduli)])
    tck = np.arange(edges[-1] + 3) / fck + 0.1e-9
    tdiv = tck[edges] + 0.2 / fck                    # DIV a fifth of a CK period after its CK edge
    return tck, tdiv


def test_right_moduli_count_none():
    m = np.array([11, 12, 10, 13, 11, 14, 9, 12, 11, 12])
    tck, tdiv = ck_and_div(m)
    assert tloop.wrong_count(tloop.period_counts(tck, tdiv), m) == 0


def test_a_missing_ck_cycle_counts_one():
    m = np.array([11, 12, 10, 13, 11, 14, 9, 12, 11, 12])
    tck, tdiv = ck_and_div(m)
    drop = np.searchsorted(tck, tdiv[3]) + 4          # one CK edge lost inside period 3
    counts = tloop.period_counts(np.delete(tck, drop), tdiv)
    assert tloop.wrong_count(counts, m) == 1


def test_swapped_moduli_count_two():
    m = np.array([11, 12, 10, 13, 11, 14, 9, 12, 11, 12])
    sw = m.copy()
    sw[[4, 5]] = sw[[5, 4]]
    tck, tdiv = ck_and_div(sw)
    assert tloop.wrong_count(tloop.period_counts(tck, tdiv), m) == 2


def test_a_missing_divider_edge_does_not_pass():
    m = np.array([11, 12, 10, 13, 11, 14, 9, 12, 11, 12])
    tck, tdiv = ck_and_div(m)
    with pytest.raises(spice.BenchError):
        tloop.wrong_count(tloop.period_counts(tck, np.delete(tdiv, 5)), m)


def test_moduli_sent_follow_the_modulators_model():
    sys.path.insert(0, str(ROOT / "model"))
    import mash_ref
    seq = mash_ref.sequence(38011, 300)
    assert list(tloop.moduli_sent(0.58, 200, 5)) == list(11 + seq[199:204])


# power

def test_power_of_a_known_current():
    t = np.linspace(0, 100e-9, 1001)
    i = -np.full_like(t, 10e-3)                     # ngspice: the source delivers 10 mA
    assert tloop.power_mw(t, i, 1.2, 10e-9, 80e-9) == pytest.approx(12.0)
    i2 = np.where(t < 50e-9, -5e-3, -15e-3)
    assert tloop.power_mw(t, i2, 1.2, 0, 100e-9) == pytest.approx(12.0, rel=1e-3)
    with pytest.raises(spice.BenchError):
        tloop.power_mw(t, i, 1.2, 200e-9, 300e-9)


# REF's placement and the step

def test_ref_placed_from_the_predicted_divider_edge():
    assert tloop.place_ref(5.5e-9, 2.3e-9) == pytest.approx(3.2e-9)
    tr = tloop.ref_times(3.2e-9, 22, 12, -T_REF / 12)
    assert tr[0] == pytest.approx(3.2e-9)
    assert np.allclose(np.diff(tr[:11]), T_REF)
    assert tr[11] - tr[10] == pytest.approx(T_REF * 11 / 12)
    assert np.allclose(np.diff(tr[11:]), T_REF)


@pytest.mark.parametrize("duty, sign", [(35.0, 1), (49.9, 1), (50.0, -1), (66.0, -1)])
def test_step_goes_toward_the_middle(duty, sign):
    assert tloop.step_sign(duty) == sign


def test_start_values_are_named_as_in_the_loop_deck():
    assert tloop.main_name("v(xdiv.xmmd.xd0.n1)", "div") == "xdut.xdiv.xmmd.xd0.n1"
    assert tloop.main_name("v(divr)", "div") == "xdut.divr"
    assert tloop.main_name("v(div)", "div") == "div"
    assert tloop.main_name("v(xtank.tp)", "div") is None
    assert tloop.main_name("v(xtank.tp)", "tank") == "xdut.xtank.tp"
    assert tloop.main_name("v(ck)", "tank") == "xdut.ck"
    assert tloop.main_name("i(vreg)", "tank") is None
    assert tloop.main_name("v(vreg)", "supply") == "xdut.vreg"
    assert tloop.main_name("v(vctrl)", "div") is None


def test_holds_spare_the_tank_and_the_modulators_outputs():
    vals = {"xdut.xtank.tp": 1.0, "xdut.ck": 0.1, "c0": 1.0, "xdut.xdiv.ckg": 0.3, "xdut.vreg": 0.99,
            "vctrl": 0.4, "xdut.xtank.xvco.vbp": 0.1}
    held = " ".join(tloop.hold_lines(vals, {"xdut.xtank.tp", "xdut.ck"}))
    assert "v(xdut.xdiv.ckg) - 0.300000" in held and "v(xdut.vreg)" in held and "v(vctrl)" in held
    assert "v(xdut.xtank.xvco.vbp)" in held
    assert "xtank.tp" not in held and "xdut.ck)" not in held and "v(c0)" not in held


@pytest.mark.parametrize("period", [0.5757e-9, 0.6e-9, 3e-9, 0.7e-9])
def test_hold_is_whole_ck_periods(period):
    th = tloop.hold_time(period)
    assert th >= tloop.HOLD and th < tloop.HOLD + period
    assert abs(th / period - round(th / period)) < 1e-9


# the model's side: its restart, its lead and the transistor run's modulator burst

@pytest.mark.parametrize("fcw", [0.368, 0.5, 0.58, 0.625, 0.75, 0.789])
@pytest.mark.parametrize("duty", [0.33, 0.5, 0.67])
def test_start_cycle_puts_the_first_divider_edge_inside(fcw, duty):
    import deslo
    """A lock whose mean DIV edge (less the excursion's long-run mean) lies at duty of T."""
    for pre in deslo.MODEL_PRE:
        e0 = duty * T_REF - deslo.model.excursion_mean(fcw, pre) / (target(fcw)[0] / 2)
        k = deslo.lead_cycles(fcw, e0, pre)
        x = deslo.excursion_s(fcw, pre, k + 1)
        assert 0.15 <= (e0 + x[k]) / T_REF <= 0.65 and k >= deslo.K_LEAD


def test_no_start_fails():
    import deslo
    with pytest.raises(spice.BenchError):
        deslo.lead_cycles(0.58, 5 * T_REF, 8)


@pytest.mark.parametrize("fcw", [0.368, 0.58, 0.789])
def test_excursion_sums_the_models_moduli(fcw):
    import deslo
    sys.path.insert(0, str(ROOT / "model"))
    import mash_ref
    from tuning import word_of
    f_out, nbar = target(fcw)
    y = mash_ref.sequence(word_of(fcw)[0], 80)
    x = deslo.excursion_s(fcw, 9, 40)
    assert x[0] == 0.0
    # the period after the model's DIV edge j holds 11 + y[pre + j - 1] CK cycles
    assert np.allclose(np.diff(x) * f_out / 2 + nbar / 2, 11 + y[8:47])


@pytest.mark.parametrize("pre", [5, 8, 9])
@pytest.mark.parametrize("lead", [40, 41, 57])
@pytest.mark.parametrize("fcw", [0.368, 0.58, 0.789])
def test_burst_gives_the_transistor_run_the_models_moduli(fcw, lead, pre):
    """The transistor run's period after REF edge r (its moduli as tloop.measure reads them)
    is the model's period after its edge lead + r - 1."""
    import deslo
    sys.path.insert(0, str(ROOT / "model"))
    import mash_ref
    from tuning import word_of
    P = deslo.burst_length(lead, pre)
    y = mash_ref.sequence(word_of(fcw)[0], P + 40)
    sent = tloop.moduli_sent(fcw, P + 1 - tloop.LATENCY, 21)
    j = lead + np.arange(21)                       # r = 1 ... 21
    assert list(sent) == list(11 + y[pre + j - 1])
    # one edge more or less in the burst is not the model's sequence
    assert list(tloop.moduli_sent(fcw, P + 2 - tloop.LATENCY, 21)) != list(sent)


def test_model_state_read_at_a_time():
    import deslo
    t = np.linspace(0, 10e-9, 11)
    m = {"raw": {"time": t, "vctrl": 0.5 + 0.01 * t / 1e-9, "xlpf.n1": 0.6 + 0 * t, "xlpf.n2": 0.55 - 0.02 * t / 1e-9}}
    st = deslo.state_at(m, 2.5e-9)
    assert st == pytest.approx({"vctrl": 0.525, "n1": 0.6, "n2": 0.5})


def test_a_stuck_start_stops_with_its_reason(tmp_path):
    with pytest.raises(spice.BenchError, match="stuck"):
        tloop.check_main_run({"loop_start_stuck": 1.0}, tmp_path, 1500, 1.5e-9)
    with pytest.raises(spice.BenchError, match="no loop_done"):
        tloop.check_main_run({}, tmp_path, 1500, 1.5e-9)
    tloop.check_main_run({"loop_done": 1.0}, tmp_path, 1500, 1.5e-9)


def test_the_tank_is_read_after_its_bias_has_settled():
    """The vco's bias settles from start-up in about 100 ns: the start's tank snapshot and the
    point runs that set the lock point come after it."""
    import inspect
    import deslo
    assert tloop.TANK_SNAP >= 100e-9 and deslo.OSC_SETTLE >= 100e-9
    assert inspect.signature(tloop.tank_run).parameters["tsnap"].default == tloop.TANK_SNAP
    src = inspect.getsource(deslo.cmd_loop)
    assert "settled_point(" in src and "osc_point(" not in src.replace("settled_point(", "")


@pytest.mark.parametrize("duty, slope, want", [(87.6, 40e6, 6), (12.0, 40e6, 8), (50.0, 100e6, 7),
                                               (60.0, 100e6, 7), (90.0, 100e6, 6), (10.0, 100e6, 8)])
def test_next_band_moves_toward_the_middle(duty, slope, want):
    """Band 7 at ss locked at 87.6 % of VREG where the flat slope rounded the move to none."""
    import deslo
    assert deslo.next_band(7, duty, slope, 3.474e9, 0.98) == want


def test_next_band_stays_inside_the_bank():
    import deslo
    assert deslo.next_band(0, 90.0, 40e6, 3.474e9, 1.0) == 0
    assert deslo.next_band(15, 10.0, 40e6, 3.474e9, 1.0) == 15


def test_the_tank_runs_take_the_supplys_vref(monkeypatch, tmp_path):
    """VREF sets the varactors' bias (15 mV moved the tank 0.24 % at ff): the lock band's grid,
    the point runs and the start's tank run all take the bias's VREF, not the decks' 0.9 V, and
    its reference currents, not the decks' 20 uA."""
    import deslo
    seen = []

    def fake_run(deck, corner, wd, params, want=()):
        seen.append((Path(deck).stem, dict(params)))
        raise spice.BenchError("stop here")
    monkeypatch.setattr(deslo, "run", fake_run)
    monkeypatch.setattr(tloop, "run", fake_run)
    iq = (23.58e-6, 25.40e-6)
    for call in (lambda: deslo.lock_band("ff", tmp_path, 3.474e9, 1.017, 0.915058, iq),
                 lambda: deslo.settled_point("ff", tmp_path, 7, 0.43, 1.017, 0.915058, iq, "p"),
                 lambda: tloop.tank_run("ff", tmp_path, 7, 0.43, 1.017, 0.915058, iq)):
        with pytest.raises(spice.BenchError, match="stop here"):
            call()
    assert [s[0] for s in seen] == ["loop_band", "osc_point", "loop_tank"]
    for _, params in seen:
        assert float(params["vref"]) == pytest.approx(0.915058)
        assert (float(params["iq1"]), float(params["iq2"])) == pytest.approx(iq)


def test_the_supply_point_needs_vref(monkeypatch, tmp_path):
    """A supply run that prints VREG but no VREF, or no reference current, stops the bench."""
    def fake_run(deck, corner, wd, params, want=()):
        figs = {"supply_vreg_v": 1.0}
        missing = [w for w in want if w not in figs]
        if missing:
            raise spice.BenchError(f"{Path(deck).name} printed no {missing[0]}")
        return figs
    monkeypatch.setattr(tloop, "run", fake_run)
    with pytest.raises(spice.BenchError, match="supply_vref_v"):
        tloop.supply_point("tt", tmp_path, 3.3e-3, "s")


def test_the_supply_point_reads_its_currents_in_amperes(monkeypatch, tmp_path):
    def fake_run(deck, corner, wd, params, want=()):
        return {"supply_vreg_v": 1.0, "supply_vref_v": 0.9, "supply_iq1_ua": 23.5, "supply_iq2_ua": 25.5}
    monkeypatch.setattr(tloop, "run", fake_run)
    monkeypatch.setattr(tloop, "read_raw", lambda path: {"v(vref)": [0.9], "v(xbias.p)": [0.5]})
    values, vreg, vref, iq = tloop.supply_point("ff", tmp_path, 3.3e-3, "s")
    assert (vreg, vref) == (1.0, 0.9) and iq == pytest.approx((23.5e-6, 25.5e-6))
    assert values == {"xdut.vref": 0.9, "xdut.xbias.p": 0.5}


@pytest.mark.parametrize("duty, f_mid, want", [(-56.4, 3.4652e9, 10), (282.3, 3.37e9, 7), (-20.0, 3.52e9, 12)])
def test_next_band_far_outside_moves_by_frequency(duty, f_mid, want):
    """0.45 at ss (3.435 GHz): band 9's cubic put the lock point at -56.4 %, whose slope moved
    the search nine bands; far outside the grid the move comes from the band's frequency at
    50 %: 0.85 % a band, toward f_out, whichever side it lies."""
    import deslo
    assert deslo.next_band(9, duty, 5e6, 3.435e9, 0.98, f_mid) == want


def test_no_band_near_the_middle_stops_with_the_bands_tried(monkeypatch, tmp_path):
    import deslo
    rows = {b: [3.9e9 + 1e6 * p for p in deslo.GRID_PCT] for b in range(16)}   # every band far above

    def fake_run(deck, corner, wd, params, want=()):
        return {f"f_p{p}": rows[int(params["band"])][i] / 1e9 for i, p in enumerate(deslo.GRID_PCT)}
    monkeypatch.setattr(deslo, "run", fake_run)
    with pytest.raises(spice.BenchError, match="no band locks"):
        deslo.lock_band("ss", tmp_path, 3.435e9, 0.98, 0.889, (17.5e-6, 18.3e-6))
