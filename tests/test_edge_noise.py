"""Known answers for the edge-noise bench's arithmetic and reading (benches/edge_noise.py),
with no simulation: the timing variance from a noise current, the held state, stages added
in power, the flicker fit, the netlist's pins and stages, the edge tracing on made-up
waveforms, and the failures (missing or garbled files, an unknown corner, a bad VREG)."""
import math
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import edge_noise as en  # noqa: E402
from spice import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ---- timing variance

def window(n=7, span=50e-12):
    return np.linspace(0, span, n)


def test_white_window_integral():
    """g = 0: sigma_q^2 = S/2 x window; sigma_t = sigma_q / (C dV/dt)."""
    t = window()
    s = np.full(len(t), 4e-24)
    g = np.zeros(len(t))
    c = np.full(len(t), 10e-15)
    var = en.charge_variance(t, s, g, c)
    assert var == pytest.approx(0.5 * 4e-24 * 50e-12, rel=1e-9)
    sig = en.timing_sigma(var, 10e-15, 1e10)
    assert sig == pytest.approx(math.sqrt(0.5 * 4e-24 * 50e-12) / (10e-15 * 1e10), rel=1e-9)


def test_twice_the_current_noise_gives_root_two():
    t = window()
    g = np.linspace(1e-3, 0.1e-3, len(t))
    c = np.full(len(t), 8e-15)
    s = np.linspace(3e-24, 6e-24, len(t))
    a = en.timing_sigma(en.charge_variance(t, s, g, c), 8e-15, 1.5e10)
    b = en.timing_sigma(en.charge_variance(t, 2 * s, g, c), 8e-15, 1.5e10)
    assert b / a == pytest.approx(math.sqrt(2), rel=1e-9)


def test_twice_the_slope_halves_sigma():
    var = 1e-34
    assert en.timing_sigma(var, 5e-15, 2e10) == pytest.approx(0.5 * en.timing_sigma(var, 5e-15, 1e10))
    # a falling edge counts as its magnitude
    assert en.timing_sigma(var, 5e-15, -1e10) == pytest.approx(en.timing_sigma(var, 5e-15, 1e10))


def test_held_state_stays_at_its_steady_value():
    """Constant g: the variance starts and stays at S C / (4 g), however long the window."""
    for span in (20e-12, 200e-12):
        t = window(span=span)
        s = np.full(len(t), 2e-24)
        g = np.full(len(t), 0.5e-3)
        c = np.full(len(t), 5e-15)
        assert en.charge_variance(t, s, g, c) == pytest.approx(2e-24 * 5e-15 / (4 * 0.5e-3), rel=1e-6)


def test_noise_before_a_strong_hold_is_forgotten():
    """A large g late in the window forgets the early noise: a short late burst of noise
    counts, an early one does not."""
    t = np.linspace(0, 100e-12, 11)
    g = np.where(t < 50e-12, 5e-3, 0.0)
    c = np.full(len(t), 5e-15)
    early = np.where(t < 30e-12, 1e-23, 0.0)
    late = np.where(t > 60e-12, 1e-23, 0.0)
    assert en.charge_variance(t, early, g, c) < 1e-3 * en.charge_variance(t, late, g, c)


def test_flicker_amplitude_adds_coherently():
    """g = 0: A = integral of a(t) dt; doubling the window doubles A, so c grows 4x."""
    t1, t2 = window(span=40e-12), window(span=80e-12)
    a = np.full(7, 1e-12)
    g = np.zeros(7)
    c = np.full(7, 5e-15)
    A1 = en.charge_amplitude(t1, a, g, c)
    A2 = en.charge_amplitude(t2, a, g, c)
    assert A1 == pytest.approx(1e-12 * 40e-12, rel=1e-9)
    assert A2 / A1 == pytest.approx(2.0, rel=1e-9)
    # the held state: A = a C / g
    gh = np.full(7, 1e-3)
    assert en.charge_amplitude(t1, a, gh, c) == pytest.approx(1e-12 * 5e-15 / 1e-3, rel=1e-6)


def test_no_charge_slope_fails():
    with pytest.raises(BenchError):
        en.timing_sigma(1e-34, 5e-15, 0.0)
    with pytest.raises(BenchError):
        en.charge_variance(window(), np.ones(7), np.zeros(7), np.zeros(7))


# ---- summing

def test_stages_add_in_power():
    assert en.sum_power([3.0, 4.0]) == pytest.approx(5.0)
    assert en.sum_power([4.0, 3.0]) == pytest.approx(5.0)
    assert en.sum_power([1e-13] * 4) == pytest.approx(2e-13)
    with pytest.raises(BenchError):
        en.sum_power([1.0, -1.0])
    with pytest.raises(BenchError):
        en.sum_power([1.0, float("nan")])


# ---- the flicker fit

def listing():
    rows = [l.split() for l in (CASES / "edge_noise_listing.txt").read_text().splitlines()
            if l.strip() and not l.startswith("*")]
    f, s = (np.array([float(r[i]) for r in rows]) for i in (0, 1))
    return f, s


def test_flicker_fit_on_a_made_up_listing():
    f, s = listing()
    w, k = en.flicker_fit(f, s)
    assert k == pytest.approx(3e-19, rel=1e-3)
    assert w == pytest.approx(2e-24, rel=2e-2)
    assert en.white_part(f, s, k) == pytest.approx(2e-24, rel=1e-3)
    # twice the flicker, twice k; the white part unchanged
    w2, k2 = en.flicker_fit(f, s + 3e-19 / f)
    assert k2 == pytest.approx(6e-19, rel=1e-3)
    assert en.white_part(f, s + 3e-19 / f, k2) == pytest.approx(2e-24, rel=1e-3)


def test_flicker_fit_refuses_short_or_bad_listings():
    f, s = listing()
    with pytest.raises(BenchError):
        en.flicker_fit(f[5:], s[5:])          # nothing within 10 kHz - 1 MHz
    bad = s.copy()
    bad[1] = float("nan")
    with pytest.raises(BenchError):
        en.flicker_fit(f, bad)
    with pytest.raises(BenchError):
        en.white_part(f[:-1], s[:-1], 0.0)    # no 1 GHz point


# ---- raw files

def write_raw(path, names, data):
    """A small binary ngspice raw file (real), the format the bench reads."""
    head = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(data[0])}", "Variables:"]
    head += [f"\t{i}\t{n}\tvoltage^2-density" for i, n in enumerate(names)]
    blob = ("\n".join(head) + "\nBinary:\n").encode()
    for k in range(len(data[0])):
        blob += struct.pack(f"<{len(names)}d", *[d[k] for d in data])
    path.write_bytes(blob)


def test_raw_names_and_device_totals(tmp_path):
    names = ["frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise_n.xp.x3.nsg13_lv_nmos", "onoise_n.xp.x3.nsg13_lv_nmos_flicker",
             "onoise_n.xp.x3.nsg13_lv_nmos_idid", "onoise_n.x1.xrs1.nr1", "onoise_n.x1.xrs1.nr1_body",
             "onoise_r.x1.xcon.r1"]
    p = tmp_path / "n.raw"
    write_raw(p, names, [[1e9]] * len(names))
    got = en.raw_names(p)
    assert got == names
    dev = en.device_noise_names(got)
    assert dev == {"xp.x3": ["onoise_n.xp.x3.nsg13_lv_nmos"], "x1.xrs1": ["onoise_n.x1.xrs1.nr1"],
                   "x1.xcon": ["onoise_r.x1.xcon.r1"]}


def test_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(BenchError):
        en.raw_names(tmp_path / "none.raw")
    with pytest.raises(BenchError):
        en.raw_names(CASES / "edge_noise_garbled_header.txt")
    (tmp_path / "empty.raw").write_text("Title: nothing\n")
    with pytest.raises(BenchError):
        en.raw_names(tmp_path / "empty.raw")
    with pytest.raises(BenchError):
        en.device_noise_names(["frequency", "onoise_spectrum"])


def plan_one(n=3):
    t = np.linspace(0, 40e-12, n)
    return [("pfd_ref", "xp.qb", 0.0, 40e-12, 1e10, t)]


def test_analyse_reads_its_points(tmp_path):
    """Two devices of known white noise on a node of 10 fF, g = 0: the known sigma."""
    freq = [1e4 * 10 ** (k / 2) for k in range(11)]
    for k in range(3):
        d1 = [1e-24] * 11
        d2 = [3e-24] * 11
        tot = [4e-24] * 11
        write_raw(tmp_path / f"pt{k}.raw", ["frequency", "onoise_spectrum", "onoise_a", "onoise_b"],
                  [freq, tot, d1, d2])
    figs = {f"acg_{k}": 0.0 for k in range(3)} | {f"acc_{k}": 10e-15 for k in range(3)}
    res = en.analyse(plan_one(), [["xp.a", "xp.b"]], figs, tmp_path, {"xp.a": ["onoise_a"], "xp.b": ["onoise_b"]})
    st = res["pfd_ref"]["stages"][0]
    want = math.sqrt(0.5 * 4e-24 * 40e-12) / (10e-15 * 1e10)
    assert st["sigma_fs"] * 1e-15 == pytest.approx(want, rel=1e-6)
    assert res["pfd_ref"]["dev_white"]["xp.b"] == pytest.approx(3 * res["pfd_ref"]["dev_white"]["xp.a"], rel=1e-6)
    # a missing admittance, a missing point file, a missing device vector: each fails
    with pytest.raises(BenchError):
        en.analyse(plan_one(), [["xp.a"]], {k: v for k, v in figs.items() if k != "acc_1"}, tmp_path,
                   {"xp.a": ["onoise_a"]})
    (tmp_path / "pt2.raw").unlink()
    with pytest.raises(BenchError):
        en.analyse(plan_one(), [["xp.a"]], figs, tmp_path, {"xp.a": ["onoise_a"]})
    write_raw(tmp_path / "pt2.raw", ["frequency", "onoise_spectrum"], [freq, [4e-24] * 11])
    with pytest.raises(BenchError):
        en.analyse(plan_one(), [["xp.a"]], figs, tmp_path, {"xp.a": ["onoise_a"]})


# ---- the netlist

def circuit():
    text = (CASES / "edge_noise_circuit.sp").read_text()
    subs = en.read_subckts(CASES / "edge_noise_circuit.sp")
    return en.Circuit(text, subs)


def test_netlist_pins_and_stages():
    c = circuit()
    assert {"xb.xn3", "xb.xp1", "xd1", "xb.cw1"} <= set(c.devices)
    assert c.devices["xb.xn3"][1] == ["xb.sx", "b", "0", "0"]    # continuation line joined
    assert c.sources == {"vreg", "a", "b"}
    pins = c.pinned(["y"])
    # gates and the path node are pinned; the stack node, the resistor's far end and the
    # source-held nodes are not
    assert "xb.ab" in pins and "y" in pins
    assert "xb.sx" not in pins and "xb.yr" not in pins and "a" not in pins and "vreg" not in pins
    devs = c.stage_devices(["y"], pins)
    # the nand's devices, the stack's lower device through the free node, the load's gate,
    # the resistor and the capacitor on its far end; not the bench's device xd1 (not a block
    # of the edges) nor the inverter that drives the nand's gate
    assert "xb.xn3" not in devs    # the blocks of the edges are xp, xrt, x1: xb is none of them
    own = en.OWN
    try:
        en.OWN = ("xb.",)
        devs = c.stage_devices(["y"], pins)
    finally:
        en.OWN = own
    assert {"xb.xn2", "xb.xn3", "xb.xp2", "xb.xp3", "xb.xl1", "xb.xr1", "xb.xc1"} <= set(devs)
    assert "xb.xn1" not in devs and "xb.xp1" not in devs and "xd1" not in devs


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError):
        en.read_subckts(tmp_path / "none.spice")


# ---- edges on made-up waveforms

def ramp(t, t0, rise, lo, hi):
    return lo + (hi - lo) * np.clip((t - t0) / rise, 0, 1)


def fake_tran():
    t = np.arange(0, 2e-9, 1e-12)
    return {"time": t,
            "v(a)": ramp(t, 0.50e-9, 40e-12, 0, 1.0),     # a rises, crosses 0.5 at 520 ps
            "v(b)": ramp(t, 0.55e-9, 50e-12, 1.0, 0),     # b falls, crosses 0.5 at 575 ps
            "v(c)": ramp(t, 0.60e-9, 20e-12, 0, 1.0)}     # c rises, crosses 0.5 at 610 ps


def test_trace_edge_known_times():
    tr = en.trace_edge(fake_tran(), ["a", "b", "c"], +1, 1.0, 1.2)
    assert [n for n, *_ in tr] == ["a", "b", "c"]
    assert [round(tc * 1e12, 3) for _, tc, _, _ in tr] == [520.0, 575.0, 610.0]
    assert tr[1][2] == pytest.approx(-1.0 / 50e-12, rel=1e-6)
    assert tr[2][2] == pytest.approx(1.0 / 20e-12, rel=1e-6)


def test_trace_edge_swapped_edge_fails():
    with pytest.raises(BenchError):
        en.trace_edge(fake_tran(), ["a", "b", "c"], -1, 1.0, 1.2)   # c never falls
    tran = fake_tran()
    tran["v(b)"] = ramp(tran["time"], 0.65e-9, 50e-12, 1.0, 0)      # b after c: no cause
    with pytest.raises(BenchError):
        en.trace_edge(tran, ["a", "b", "c"], +1, 1.0, 1.2)
    del tran["v(a)"]
    with pytest.raises(BenchError):
        en.trace_edge(tran, ["a", "b", "c"], +1, 1.0, 1.2)


def test_instants_span_the_transition():
    tt = en.instants(500e-12, 560e-12, 7)
    assert tt[0] == pytest.approx(440e-12) and tt[-1] == pytest.approx(560e-12) and len(tt) == 7
    # an ac-coupled copy crossing before its source: a 10 ps stage delay at least
    tt = en.instants(500e-12, 498e-12, 7)
    assert tt[0] == pytest.approx(488e-12) and tt[-1] == pytest.approx(498e-12)


# ---- bad input changes nothing

def test_unknown_corner_fails_before_running(tmp_path):
    with pytest.raises(BenchError):
        en.edge_noise("zz", tmp_path / "run", 1.0)
    assert not (tmp_path / "run").exists()
    assert en.main(["--corner", "zz", "--vreg", "1.0", "--dir", str(tmp_path / "cli")]) == 1
    assert not (tmp_path / "cli").exists()


def test_vreg_out_of_range_fails_before_running(tmp_path):
    for v in (0.5, 1.5, float("nan")):
        with pytest.raises(BenchError):
            en.edge_noise("tt", tmp_path / "run", v)
    with pytest.raises(BenchError):
        en.edge_noise("tt", tmp_path / "run", 1.0, vdd=2.0)
    assert not (tmp_path / "run").exists()


def test_pass2_deck_needs_a_control_block():
    with pytest.raises(BenchError):
        en.pass2_deck("title\nR1 a 0 1k\n.end\n", [], [], [], {}, {"time": np.zeros(2)})
