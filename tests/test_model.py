"""Known answers for the behavioural model's parameters and measurements (model/run.py)."""
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import run as M  # noqa: E402

CASES = ROOT / "tests/cases"


GRID = [15, 25, 35, 45, 50, 55, 65, 75, 85]


def blocks_case():
    """Block figures of a made-up corner with round numbers: VREG 1.0 V, a linear tank
    (3.5 GHz less 0.8 % a band, 100 MHz/V about half of VREG), an ideal detector line."""
    osc = {f"f_b{b}_p{p}": 3.5 * (1 - 0.008 * b) + 0.1 * (p / 100 - 0.5) for b in range(16) for p in GRID}
    return {
        "ldo": {"vreg_0ma_v": 1.01, "vreg_12ma_v": 0.99, "vreg_settle_us": 0.3, "psrr_10m_db": 20.0,
                "ripple_5mhz_gain": 0.18, "ripple_5mhz_draw_gain": 0.03},
        "bias": {"vref_settle_us": 0.8},
        "osc": osc,
        "osc_start": {"run_us": 0.25},
        "pfd": {"up_dc_5": 0.05, "up_dc_95": 0.95, "tset_ps": 500.0, "trst_ps": 480.0},
        "vwin": {"lo_thresh_pct": 27.0, "hi_thresh_pct": 73.0},
        "mmd": {"tpd_ck_to_out_ps": 100.0},
        "osc_point": {"cvctrl_ff": 250.0, "push_mhz_per_v": -20.0},
    }


# ---- parameters from the block figures

def test_params_from_the_case_figures():
    p = M.params_for(blocks_case(), "tt")
    assert p["vreg"] == pytest.approx(1.0)
    # UP dc 0.05 ... 0.95 V over 5-95 %: slope 1.0 V per unit duty, intercept 0
    assert p["kup"] == pytest.approx(1.0)
    assert p["trst_eff"] == pytest.approx(p["tset"])
    assert p["tset"] == pytest.approx(500e-12)
    assert p["lo_frac"] == pytest.approx(0.27) and p["hi_frac"] == pytest.approx(0.73)
    assert p["kpush"] == pytest.approx(-20e6)
    assert p["tosc"] == pytest.approx(0.25e-6)
    # the regulator's 5 MHz transfer at the loop's draw (its own bench's iq_draw here)
    assert p["rip_gain"] == pytest.approx(0.03)
    assert p["cvar"] == pytest.approx(250e-15 + M.VWIN_INPUT_F + M.WIRE_VCTRL_F)
    # the case's tank is linear: 3.5 GHz - 0.8 % a band, 100 MHz/V about 50 % of VREG
    assert M.f_of(p, 0, 0.5) == pytest.approx(3.5e9, rel=1e-9)
    assert M.kvco_of(p, 3, 0.3) == pytest.approx(100e6, rel=1e-6)
    assert p["fit_err_pct"] < 1e-6


def test_detector_offset_moves_the_reset_delay():
    b = blocks_case()
    # the line 0.1 V higher: 10 % of T more UP, so the reset comes 0.1 T later
    b["pfd"]["up_dc_5"] += 0.1
    b["pfd"]["up_dc_95"] += 0.1
    p = M.params_for(b, "tt")
    assert p["trst_eff"] - p["tset"] == pytest.approx(0.1 * M.T_REF)


def test_ripple_transfer_at_the_loops_draw():
    """The regulator's run at the loop's own draw is taken before its bench's own iq_draw figure,
    never the 12 mA one, which is kept beside; unequal values so that a swap shows."""
    b = blocks_case()
    p = M.params_for(b, "tt")
    assert p["rip_gain"] == pytest.approx(0.03)                  # the bench's own iq_draw
    assert p["rip_gain_12ma"] == pytest.approx(0.18)
    assert not math.isfinite(p["rip_draw_ma"])
    b["ldo_draw"] = {"ripple_5mhz_draw_gain": 0.021, "iq_draw_ma": 3.6}
    p = M.params_for(b, "tt")
    assert p["rip_gain"] == pytest.approx(0.021)
    assert p["rip_draw_ma"] == pytest.approx(3.6)
    assert p["rip_gain_12ma"] == pytest.approx(0.18)


def test_a_garbled_draw_transfer_fails():
    b = blocks_case()
    b["ldo_draw"] = {"ripple_5mhz_draw_gain": "n/a", "iq_draw_ma": 3.6}
    with pytest.raises(M.ModelError, match="ripple_5mhz_draw_gain"):
        M.params_for(b, "tt")


@pytest.mark.parametrize("bench,name", [("pfd", "tset_ps"), ("vwin", "lo_thresh_pct"),
                                        ("osc_point", "push_mhz_per_v"), ("osc", "f_b7_p45"),
                                        ("ldo", "vreg_12ma_v"), ("osc_start", "run_us")])
def test_a_missing_figure_is_named(bench, name):
    b = blocks_case()
    del b[bench][name]
    with pytest.raises(M.ModelError, match=name):
        M.params_for(b, "tt")


def test_a_garbled_figure_fails():
    b = blocks_case()
    b["pfd"]["tset_ps"] = "5oo"
    with pytest.raises(M.ModelError, match="tset_ps"):
        M.params_for(b, "tt")


def test_an_unknown_corner_fails():
    with pytest.raises(Exception, match="nokit|unknown corner"):
        M.params_for(blocks_case(), "nokit")


def test_a_garbled_block_file_fails(tmp_path):
    bad = tmp_path / "b.json"
    bad.write_text("{ldo: 1")
    with pytest.raises(M.ModelError):
        M.load_blocks(bad)


def test_a_garbled_data_file_fails():
    with pytest.raises(M.ModelError):
        M.read_dat(CASES / "model_garbled.dat")


# ---- the linearised loop: bandwidth and peaking against closed forms

def second_order(k, p):
    """T = K p / (s^2 + p s + K p): -3 dB bandwidth (Hz) and peaking (dB) in closed form."""
    wn = math.sqrt(k * p)
    z = p / (2 * wn)
    w3 = wn * math.sqrt(1 - 2 * z * z + math.sqrt(4 * z ** 4 - 4 * z * z + 2))
    pk = 20 * math.log10(1 / (2 * z * math.sqrt(1 - z * z))) if z < 1 / math.sqrt(2) else 0.0
    return w3 / (2 * math.pi), pk


@pytest.mark.parametrize("k,p", [(2 * math.pi * 0.7e6, 2 * math.pi * 5e6),
                                 (2 * math.pi * 1.0e6, 2 * math.pi * 1.5e6),
                                 (2 * math.pi * 0.5e6, 2 * math.pi * 0.8e6)])
def test_bandwidth_and_peaking_of_a_second_order_loop(k, p):
    # G = K / (s (1 + s/p)) with K = kvco vpd / n: kvco 1 Hz/V, vpd 1 V, n = 1
    n = 20.0
    filt = M.two_pole_filter(p / (2 * math.pi), 1e15)
    f = np.logspace(3, 8, 20000)
    h = M.closed_loop(k * n, 1.0, n, filt, f, zoh=False)
    bw, pk = M.bandwidth_peaking(h, f)
    bw0, pk0 = second_order(k, p)
    assert bw == pytest.approx(bw0, rel=2e-3)
    assert pk == pytest.approx(pk0, abs=0.01)


def test_bandwidth_of_a_first_order_loop_doubles_with_the_gain():
    f = np.logspace(3, 9, 20000)
    one = M.two_pole_filter(1e15, 1e16)
    bw1, pk1 = M.bandwidth_peaking(M.closed_loop(1e6 * 2 * math.pi, 1.0, 1.0, one, f, zoh=False), f)
    bw2, _ = M.bandwidth_peaking(M.closed_loop(2e6 * 2 * math.pi, 1.0, 1.0, one, f, zoh=False), f)
    assert bw1 == pytest.approx(1e6, rel=2e-3)
    assert bw2 / bw1 == pytest.approx(2.0, rel=2e-3)
    assert pk1 == 0.0


def test_a_loop_that_never_falls_3_db_fails():
    f = np.logspace(3, 5, 100)
    with pytest.raises(M.ModelError):
        M.bandwidth_peaking(np.ones(len(f)), f)


def test_filter_poles_from_a_known_two_pole_filter():
    p1, p2 = M.filter_poles(M.two_pole_filter(2.2e6, 4.4e6))
    assert p1 == pytest.approx(2.2e6, rel=1e-6)
    assert p2 == pytest.approx(4.4e6, rel=1e-6)


# ---- settling, frequency per cycle, worst of

def test_settle_time_of_a_known_exponential():
    t = np.arange(2000) * M.T_REF
    tau = 0.5e-6
    err = 1000.0 * np.exp(-t / tau)            # ppm
    got = M.settle_time(err, t, 10.0, 0.0)
    want = tau * math.log(1000.0 / 10.0)
    assert got == pytest.approx(want, abs=M.T_REF)
    # from a later start, less that start
    assert M.settle_time(err, t, 10.0, 1e-7) == pytest.approx(want - 1e-7, abs=M.T_REF)


def test_settle_time_counts_the_last_excursion():
    t = np.arange(100) * M.T_REF
    err = np.zeros(100)
    err[[5, 60]] = 20.0                        # out at 5 and again at 60
    assert M.settle_time(err, t, 10.0) == pytest.approx(t[61])
    err[99] = 20.0                             # still out at the end: no answer
    with pytest.raises(M.ModelError):
        M.settle_time(err, t, 10.0)


def test_cycle_frequency_from_phase():
    fref = 3.474e9
    tref = np.arange(50) * M.T_REF
    t = np.linspace(0, tref[-1], 5001)
    for df in (1e3, 2e3):                      # 1 kHz and twice it above fref
        fk = M.cycle_freqs(t, df * t, fref, tref)
        assert np.allclose(fk, fref + df, rtol=0, atol=1e-3)
    w = M.window_freqs(np.arange(20.0), 16)
    assert len(w) == 5 and w[0] == pytest.approx(7.5) and w[-1] == pytest.approx(11.5)


@pytest.mark.parametrize("vals", [[1.0, 3.0, 2.0], [3.0, 2.0, 1.0], [2.0, 1.0, 3.0]])
def test_worst_picks_in_any_order(vals):
    assert M.worst(vals, max) == 3.0
    assert M.worst(vals, min) == 1.0


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(M.ModelError):
        M.worst([], max)
    with pytest.raises(M.ModelError):
        M.worst([1.0, float("nan")], max)


# ---- spurs

def test_reference_spur_of_a_known_ripple():
    # 1 mV at 150 MHz on 100 MHz/V: beta = 6.67e-4, sideband -69.54 dBc
    assert M.narrowband_spur_dbc(100e6, 1e-3, 150e6) == pytest.approx(20 * math.log10(1e5 / 3e8), abs=1e-9)
    assert M.narrowband_spur_dbc(100e6, 2e-3, 150e6) - M.narrowband_spur_dbc(100e6, 1e-3, 150e6) == \
        pytest.approx(20 * math.log10(2), abs=1e-9)


def test_tone_amplitude_of_a_known_sine():
    t = np.linspace(0, 20 / 150e6, 20001)
    v = 0.3 + 2e-3 * np.sin(2 * np.pi * 150e6 * t + 0.4) + 1e-3 * np.sin(2 * np.pi * 300e6 * t)
    assert M.tone_amplitude(t, v, 150e6, t[0], t[-1]) == pytest.approx(2e-3, rel=1e-4)


def test_reference_spur_from_the_detector_pulse():
    # UP 1 V at 50 %: fundamental 2/pi V; a flat filter of 1e-3 passes 0.6366 mV
    p = {"kup": 1.0, "vreg": 1.0, "a0_0": 3.5e9, "a1_0": 100e6, "a2_0": 0.0, "a3_0": 0.0}
    r = M.ref_spur(p, lambda f: 1e-3, 0.58, 0, 0.5)
    assert r["vripple_v"] == pytest.approx(2 / math.pi * 1e-3)
    assert r["spur_dbc"] == pytest.approx(M.narrowband_spur_dbc(100e6, 2 / math.pi * 1e-3, 150e6))


@pytest.mark.parametrize("amp", [1e-3, 2e-3])
def test_a_spur_of_known_size_in_a_synthetic_spectrum(amp):
    n = 1 << 17
    k = np.arange(n)
    rng = np.random.default_rng(7)
    f0 = 4096 * 150e6 / n                      # on a bin, 4.69 MHz
    theta = amp * np.cos(2 * np.pi * f0 * k / 150e6) + 1e-7 * rng.standard_normal(n)
    r = M.spur_level(theta)
    assert r["found_dbc"] == pytest.approx(20 * math.log10(amp / 2), abs=0.3)


def test_a_spectrum_with_no_spur_reads_its_floor():
    rng = np.random.default_rng(3)
    r = M.spur_level(1e-6 * rng.standard_normal(1 << 15))
    assert r["found_dbc"] == -np.inf
    assert r["spur_dbc"] == r["floor_dbc"]


# ---- judging a run from reset: lock flag, its error, relock

def synthetic_run(err_ppm_of_t, t_lock, fcw0=0.58, t_stop=6e-6):
    f_t = M.tuning.target(fcw0)[0]
    t = np.linspace(0, t_stop, 60001)
    dt = t[1] - t[0]
    ph = np.concatenate([[0.0], np.cumsum(f_t * err_ppm_of_t(t[:-1]) * M.PPM * dt)])
    data = {"time": t, "ph": ph, "lock": (t >= t_lock).astype(float), "vctrl": 0.4 + 0 * t,
            "vreg": 1.0 + 0 * t, "b0": 1.0 + 0 * t, "b1": 0 * t, "b2": 1.0 + 0 * t, "b3": 0 * t}
    tref = M.ref_edges(int(t_stop / M.T_REF) - 1, 0.0)
    return data, tref, f_t


def test_judge_a_run_from_reset():
    tau = 0.4e-6
    data, tref, f_t = synthetic_run(lambda t: 1000 * np.exp(-(t - 1e-6).clip(0) / tau) * (t > 1e-6), 3e-6)
    recs = M.judge_logic_run({}, data, tref, 0.0, [(1e-6, 0.58)], 6e-6)
    r = recs[0]
    assert r["band"] == 5
    assert r["duty_pct"] == pytest.approx(40.0)
    assert r["lock_t"] == pytest.approx(3e-6, abs=1e-9)
    # the 16-cycle average before LOCK: 1000 exp(-t/tau) averaged over its last 16 periods
    k = np.arange(16)
    tm = 3e-6 - (k + 0.5) * M.T_REF - 1e-6
    assert r["lock_err_ppm"] == pytest.approx(np.mean(1000 * np.exp(-tm / tau)), rel=0.02)
    # within 10 ppm: the 16-cycle window (ending t) reads ~10 ppm at t = tau ln(100) + 8 T
    want = tau * math.log(1000 / 10) + 8 * M.T_REF
    assert r["settle_us"] * 1e-6 == pytest.approx(want, abs=2 * M.T_REF)


def test_no_lock_flag_reads_never():
    data, tref, f_t = synthetic_run(lambda t: 0 * t, 1.0)
    r = M.judge_logic_run({}, data, tref, 0.0, [(1e-6, 0.58)], 6e-6)[0]
    assert r["lock_t"] == float("inf")
    assert math.isnan(r["lock_err_ppm"])


# ---- stimulus

def test_stimulus_edges_and_files(tmp_path):
    edges = M.stimulus(tmp_path / "stim.txt", 100e-9, 0.4e-9, writes=[(5, 0, 38011)], step_at=10,
                       step_s=0.5e-9)
    assert edges[1] - edges[0] == pytest.approx(M.T_REF)
    assert edges[11] - edges[10] == pytest.approx(M.T_REF)
    assert edges[10] - edges[9] == pytest.approx(M.T_REF + 0.5e-9)
    ctrl = (tmp_path / "stim.txt").read_text().split("\n")
    data = (tmp_path / "data.txt").read_text().split("\n")
    assert all(len(l.split()) == 6 for l in ctrl if l)          # time + 5 columns
    assert all(len(l.split()) == 17 for l in data if l)         # time + 16 (a d_source takes 20)
    word = [l for l in data if l and not l.startswith("0 ")][0].split()[1:]
    assert int("".join(w[0] for w in word), 2) == 38011


def test_stimulus_refuses_an_event_too_early(tmp_path):
    with pytest.raises(M.ModelError):
        M.stimulus(tmp_path / "stim.txt", 50e-9, 0.1e-9)


# ---- the command: bad input stops before anything runs

@pytest.mark.parametrize("args,msg", [(["--fcw", "0.9"], "outside"), (["--fcw", "abc"], "not a number"),
                                      (["--fcw", "0.5", "--corner", "nokit"], "unknown corner")])
def test_relock_command_refuses_bad_input(tmp_path, args, msg):
    r = subprocess.run([sys.executable, str(ROOT / "model/run.py"), "relock", "--dir", str(tmp_path / "x"),
                        *args], capture_output=True, text=True, timeout=60)
    assert r.returncode != 0
    assert msg in r.stderr
    assert not (tmp_path / "x").exists()


# ---- the model itself: a short run on a preset band

@pytest.mark.skipif(not (shutil.which("ngspice") and shutil.which("openvaf") and shutil.which("verilator")),
                    reason="needs ngspice, openvaf and verilator")
def test_preset_run_holds_the_word(tmp_path):
    """Started at the lock point, the loop's output averages the word's frequency."""
    pytest.importorskip("scipy")
    p = M.params_for(blocks_case(), "tt")
    fcw = 0.58
    f_out, _ = M.tuning.target(fcw)
    band, v = M.nearest_band(p, f_out)
    data, tref, secs = M.preset_run(p, fcw, band, tmp_path / "run", "tt", 160)
    fk = M.cycle_freqs(data["time"], data["ph"], f_out, tref[:160])
    assert abs(np.mean(fk[40:]) / f_out - 1) < 20e-6
    # the divider's mean ratio: one threshold step per REF period, 2 (11 + FCW) VCO cycles
    tdiv = M.div_edges(data, p, fcw)
    assert len(tdiv) == pytest.approx(160, abs=2)


@pytest.mark.parametrize("value", [0.0, -0.1])
def test_a_start_time_that_is_not_one_fails(value):
    b = blocks_case()
    b["osc_start"]["run_us"] = value
    with pytest.raises(M.ModelError, match="run_us"):
        M.params_for(b, "tt")


@pytest.mark.skipif(not (shutil.which("ngspice") and shutil.which("openvaf") and shutil.which("verilator")),
                    reason="needs ngspice, openvaf and verilator")
def test_the_oscillator_starts_tosc_after_en_ldo(tmp_path):
    """From reset with the logic: the oscillator stands (f = 0, so no CK and no divider edge)
    until tosc after EN_LDO rises, and runs at the tank's rate from then on; two start times,
    so that a swapped or halved delay shows."""
    p = M.params_for(blocks_case(), "tt")
    fref = M.tuning.target(0.58)[0]
    for tosc in (0.25e-6, 0.5e-6):
        p["tosc"] = tosc
        data, tref, t_rel, writes, secs = M.logic_run(p, tmp_path / f"r{tosc:.2e}", "tt", 2.0e-6, [],
                                                      0.58)
        t, ph = data["time"], data["ph"]
        t_en = M.rising(t, data["en_ldo"])[0]
        t_on = M.rising(t, data["osc_on"])[0]
        assert t_on - t_en == pytest.approx(tosc, abs=1e-9)

        def f_at(a, b):
            return fref + (np.interp(b, t, ph) - np.interp(a, t, ph)) / (b - a)
        # ph = output cycles less fref t: it falls at fref while the oscillator stands
        assert f_at(t_en + 10e-9, t_on - 10e-9) == pytest.approx(0.0, abs=1e6)
        assert f_at(t_on + 20e-9, t_on + 120e-9) > 3.2e9
        assert np.ptp(data["phg"][t < t_on]) < 1e-6


def test_a_band_that_does_not_tune_in_order_fails():
    b = blocks_case()
    b["osc"]["f_b12_p55"] = b["osc"]["f_b12_p45"] - 0.01      # falls where it should rise
    with pytest.raises(M.ModelError, match="band 12"):
        M.params_for(b, "tt")


def test_the_lock_point_is_judged_before_the_tank_moves():
    # VCTRL 0.4 V until 4 us, then 0.6 V (the tank moved): the duty reads 40 %
    data, tref, f_t = synthetic_run(lambda t: 0 * t, 3e-6)
    data["vctrl"] = np.where(data["time"] < 4e-6, 0.4, 0.6)
    r = M.judge_logic_run({}, data, tref, 0.0, [(1e-6, 0.58)], 6e-6, cut=4e-6)[0]
    assert r["duty_pct"] == pytest.approx(40.0)
    r = M.judge_logic_run({}, data, tref, 0.0, [(1e-6, 0.58)], 6e-6)[0]
    assert r["duty_pct"] == pytest.approx(60.0)


def test_excursion_mean_of_a_known_sequence(monkeypatch):
    # y alternating 0, 1 from the first period at word 0.5: moduli 11, 12, ... about 11.5,
    # so x = 0, -0.5, 0, -0.5, ...: mean -0.25 CK cycles
    monkeypatch.setattr(M.mash_ref, "sequence", lambda code, n: (np.arange(n) - 63) % 2)
    assert M.excursion_mean(0.5, 64, n=4096) == pytest.approx(-0.25, abs=1e-3)


def test_phase_errors_and_a_missing_edge():
    tref = np.arange(5) * M.T_REF
    tdiv = np.delete(tref + 2e-9, 3)                     # edge 3 missing
    e = M.phase_errors(tref, tdiv)
    assert np.allclose(e[:3], 2e-9) and np.isnan(e[3]) and e[4] == pytest.approx(2e-9)


def test_div_edges_where_the_gated_phase_passes_the_threshold():
    # the detector's DIV edge: the next CKB edge, half a CK period after the MMD's count is
    # reached (the MMD is faster than half a period); the reset delay is not part of it
    p = {"mmd_tpd": 100e-12, "trst_eff": 500e-12, "vreg": 1.0}
    f_ck = M.tuning.target(0.58)[0] / 2
    t = np.linspace(0, 20e-9, 200001)
    for thr in (0.0, 11.0):
        data = {"time": t, "phg": f_ck * t, "thr": thr + 0 * t}
        edges = M.div_edges(data, p, 0.58)
        assert len(edges) == 1
        assert edges[0] == pytest.approx((thr + 0.5) / f_ck, abs=1e-14)


def test_a_garbled_ripple_transfer_fails():
    b = blocks_case()
    b["ldo"]["ripple_5mhz_gain"] = "n/a"
    with pytest.raises(M.ModelError, match="ripple_5mhz_gain"):
        M.params_for(b, "tt")


@pytest.mark.skipif(not (shutil.which("ngspice") and shutil.which("patch")), reason="needs ngspice and patch")
def test_planted_filter_fault_raises_the_peaking(tmp_path, monkeypatch):
    """tests/faults/model_lpf_r1_long.patch, applied to a copy of blocks/lpf.spice: the loop
    linearised at the made-up corner's lock point (Kvco 100 MHz/V) peaks more than 1 dB higher
    than with the design's filter (0.00 -> 1.65 dB); at the corners' own lock points (Kvco
    115-130 MHz/V) the fault's peaking passes 2 dB at tt and ss, which signoff's fault run checks."""
    (tmp_path / "blocks").mkdir()
    shutil.copy(ROOT / "blocks/lpf.spice", tmp_path / "blocks/lpf.spice")
    r = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/model_lpf_r1_long.patch")],
                       cwd=tmp_path, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    p = M.params_for(blocks_case(), "tt")
    f_out, _ = M.tuning.target(0.58)
    band, v = M.nearest_band(p, f_out)
    peak = {}
    for tag, path in (("design", ROOT / "blocks/lpf.spice"), ("fault", tmp_path / "blocks/lpf.spice")):
        text = path.read_text()
        monkeypatch.setattr(M, "lpf_subckt", lambda text=text: re.search(r"(?ims)^\.subckt\s+lpf\s.*?^\.ends[^\n]*", text)[0])
        filt = M.filter_ac(p, "tt", tmp_path / f"ac_{tag}")
        peak[tag] = M.loop_figures(p, filt, 0.58, band, v)["peaking_db"]
    assert peak["design"] < 2.0 and peak["fault"] > peak["design"] + 1.0


def _gate_data(windows, t0=1e-6):
    """A gate trace with the given windows (REF periods), 0.2 us apart."""
    t, g, x = [0.0], [0.0], t0
    for w in windows:
        for tt, gg in ((x, 0.0), (x + 1e-11, 1.0), (x + w * M.T_REF, 1.0), (x + w * M.T_REF + 1e-11, 0.0)):
            t.append(tt)
            g.append(gg)
        x += w * M.T_REF + 0.2e-6
    return {"time": np.array(t), "gate": np.array(g)}


def test_gate_windows_exact_pass():
    lens = M.gate_windows(_gate_data([24, 64, 64, 64, 128, 64, 64]))
    assert len(lens) == 7
    assert M.late_windows(lens) == []


@pytest.mark.parametrize("windows, late", [([24, 65, 64, 64, 128], [65]), ([24, 64, 64, 64, 129], [129]),
                                           ([24, 64, 32, 64, 128], [32])])
def test_gate_windows_late_found(windows, late):
    found = M.late_windows(M.gate_windows(_gate_data(windows)))
    assert [round(x) for x in found] == late


def _deck_s(x):
    """s[2:0] as model/deslo_loop.spice computes it in the search, at phg - thr = x."""
    text = (ROOT / "model/deslo_loop.spice").read_text()
    md = lambda a, m: a - m * math.floor(a / m)
    bits = []
    for k in range(3):
        m = re.search(rf"(?m)^Bs{k} s{k} 0 V = v\(search\)\*(.+)$", text)
        assert m, f"no Bs{k} line"
        expr = m[1].replace("v(phg) - v(thr)", "x")
        bits.append(int(eval(expr, {"md": md, "floor": math.floor, "x": x})))
    return bits[0] + 2 * bits[1] + 4 * bits[2]


def test_search_count_runs_down_as_the_cells_do():
    # the MMD's output edge comes as phg reaches thr: s steps 2 -> 1 there and down by one
    # a CK period, so the logic's v = 1 - s counts CK up
    assert _deck_s(-0.5) == 2 and _deck_s(0.5) == 1 and _deck_s(1.5) == 0 and _deck_s(2.5) == 7
    vs = [(1 - _deck_s(x + 0.5)) % 8 for x in range(-8, 0)]
    assert all((b - a) % 8 == 1 for a, b in zip(vs, vs[1:]))


def test_divider_stall_found_and_not():
    t = np.linspace(0, 1e-6, 1001)
    thr = np.floor(t / 2.3e-9) * 8.0
    phg = t * 3.47e9 / 2
    ok = {"time": t, "phg": thr - 3.0, "thr": thr}
    assert M.divider_stall(ok, 0.0) is None
    stuck = {"time": t, "phg": phg, "thr": np.where(t < 0.5e-6, phg + 2.0, phg[500] + 2.0)}
    at = M.divider_stall(stuck, 0.0)
    assert at is not None and 0.5e-6 < at < 0.52e-6


# ---- parameters for runs on a preset band, from the loop bench's own figures

def band_case():
    """The loop bench's figures of a made-up corner: VREG 1.0 V, band 6 at 3.43 GHz + 100 MHz/V,
    the ideal detector line of blocks_case."""
    return {"supply": {"vreg_v": 1.0},
            "lock_band": {"band": 6, "c0_hz": 3.43e9, "c1_hz_per_v": 100e6, "c2_hz_per_v2": 0.0,
                          "c3_hz_per_v3": 0.0},
            "pfd": {"up_dc_5": 0.05, "up_dc_95": 0.95, "tset_ps": 500.0, "trst_ps": 480.0},
            "osc_point": {"cvctrl_ff": 250.0, "push_mhz_per_v": -20.0}}


def test_band_params_from_the_loop_figures():
    p = M.params_for_band(band_case(), "tt")
    assert p["band"] == 6 and p["vreg"] == pytest.approx(1.0)
    assert p["kup"] == pytest.approx(1.0) and p["trst_eff"] == pytest.approx(500e-12)
    assert p["kpush"] == pytest.approx(-20e6)
    assert p["cvar"] == pytest.approx(250e-15 + M.VWIN_INPUT_F + M.WIRE_VCTRL_F)
    # every band runs the lock band's curve
    for b in (0, 6, 15):
        assert M.f_of(p, b, 0.44) == pytest.approx(3.474e9)
        assert M.kvco_of(p, b, 0.3) == pytest.approx(100e6)
    assert M.lock_vctrl(p, 6, 3.474e9) == pytest.approx(0.44)
    # the same detector figures give the model bench's detector parameters
    q = M.params_for(blocks_case(), "tt")
    for k in ("kup", "tset", "trst_eff", "trst_bench"):
        assert p[k] == pytest.approx(q[k])


def test_band_params_detector_offset_and_a_curve_in_both_orders():
    b = band_case()
    b["pfd"]["up_dc_5"] += 0.1
    b["pfd"]["up_dc_95"] += 0.1
    p = M.params_for_band(b, "tt")
    assert p["trst_eff"] - p["tset"] == pytest.approx(0.1 * M.T_REF)
    # c1 and c2 swapped is another curve
    b = band_case()
    b["lock_band"]["c2_hz_per_v2"], b["lock_band"]["c1_hz_per_v"] = 100e6, 0.0
    assert M.kvco_of(M.params_for_band(b, "tt"), 6, 0.3) == pytest.approx(60e6)


@pytest.mark.parametrize("group,name", [("supply", "vreg_v"), ("lock_band", "c1_hz_per_v"),
                                        ("lock_band", "band"), ("pfd", "tset_ps"), ("pfd", "up_dc_95"),
                                        ("osc_point", "cvctrl_ff"), ("osc_point", "push_mhz_per_v")])
def test_band_params_name_a_missing_figure(group, name):
    b = band_case()
    del b[group][name]
    with pytest.raises(M.ModelError, match=name):
        M.params_for_band(b, "tt")


@pytest.mark.parametrize("band", [16, -1, 6.5])
def test_band_params_refuse_a_band_out_of_range(band):
    b = band_case()
    b["lock_band"]["band"] = band
    with pytest.raises(M.ModelError, match="band"):
        M.params_for_band(b, "tt")


def test_band_params_refuse_a_garbled_figure_and_a_bad_corner():
    b = band_case()
    b["pfd"]["up_dc_95"] = "x"
    with pytest.raises(M.ModelError, match="up_dc_95"):
        M.params_for_band(b, "tt")
    b = band_case()
    b["pfd"]["up_dc_95"], b["pfd"]["up_dc_5"] = 0.05, 0.95        # the line falls
    with pytest.raises(M.ModelError, match="up_dc_95"):
        M.params_for_band(b, "tt")
    with pytest.raises(Exception, match="nokit"):
        M.params_for_band(band_case(), "nokit")


def test_band_params_refuse_a_run_with_the_logic(tmp_path):
    p = M.params_for_band(band_case(), "tt")
    with pytest.raises(M.ModelError, match="preset band"):
        M.run_deck(tmp_path / "x", p, 0.58, "tt", 1e-6, kind="ctrl")
    assert not (tmp_path / "x" / "loop.sp").exists()


def test_excursion_from_the_start_of_a_run():
    """thr steps by 11 + y at each DIV edge; the excursion is thr less j nbar/2, in seconds."""
    fcw = 0.5
    f_out, nbar = M.tuning.target(fcw)
    moduli = np.array([11, 12, 10, 11, 13, 9, 11, 12], float)
    tdiv = 1e-9 + 0.3 * M.T_REF + np.arange(len(moduli)) * M.T_REF
    t = np.sort(np.concatenate([tdiv - 1e-12, tdiv + 5e-12, [0.0, tdiv[-1] + M.T_REF]]))
    thr = np.concatenate([[0.0], np.cumsum(moduli)])
    data = {"time": t, "thr": thr[np.searchsorted(tdiv + 5e-12, t, side="right")]}
    tref = tdiv - 0.3 * M.T_REF
    x = M.excursion_from_start(data, fcw, tref, tdiv)
    want = (thr[:len(tdiv)] - np.arange(len(tdiv)) * nbar / 2) / (f_out / 2)
    assert x[0] == 0.0 and np.allclose(x, want)
    assert np.allclose(M.excursion(data, {}, fcw, tref, tdiv), want - want.mean())


def test_the_oscillator_decks_take_the_bias_benchs_vref(monkeypatch, tmp_path):
    """The grid and the point run read the tank at the corner's VREF from the bias bench (15 mV
    of VREF moved the tank 0.24 % at ff), so the bias runs before them."""
    import blocks as B
    order, seen = [], {}

    def fake_run(path, corner, wd, params, want=()):
        name = Path(path).stem
        order.append(name)
        seen[name] = dict(params)
        figs = {"ldo": {"vreg_0ma_v": 1.01, "vreg_12ma_v": 0.99}, "bias": {"vref_v": 0.915}}.get(name, {"x": 1.0})
        if name == "osc_point":
            figs = {"fosc_ghz": 3.47, "cvctrl_ff": 250.0, "push_mhz_per_v": -20.0}
        return figs
    monkeypatch.setattr(B, "run", fake_run)
    out = B.measure_blocks("ff", tmp_path, ["ldo", "osc", "bias", "pfd"])
    assert order[:2] == ["ldo", "bias"]
    assert float(seen["osc"]["vref"]) == pytest.approx(0.915)
    assert "vref" not in seen["pfd"]
    pt = B.osc_point("ff", tmp_path, 7, 0.43, 1.0, "p", B.bias_vref(out))
    assert float(seen["osc_point"]["vref"]) == pytest.approx(0.915)
    assert float(seen["osc_point"]["tset"]) >= 100e-9 and pt["push_mhz_per_v"] == -20.0
    with pytest.raises(B.BenchError, match="vref_v"):
        B.bias_vref({"bias": {"vref_settle_us": 0.8}})
