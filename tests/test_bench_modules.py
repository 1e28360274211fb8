"""Known answers for the bench modules: the deck runner, the block figures, the frequency
plan and the oscillator's fit, the loop bench's modulator and filter helpers."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import spice  # noqa: E402
import tuning  # noqa: E402
import tloop  # noqa: E402


# spice: corners, crossings, compose, figures, raw files

def test_unknown_corner_is_refused():
    with pytest.raises(spice.BenchError, match="unknown corner 'nokit'"):
        spice.check_corner("nokit")


def test_header_takes_the_crossing(tmp_path):
    args = argparse.Namespace(process="ss", temp="-40", vdd=None, res="bcs", cap=None, hbt=None)
    spice.set_crossing(args)
    try:
        text = spice.own_header("ss", tmp_path / "h.spice").read_text()
    finally:
        spice.CROSSING.clear()
    assert ".temp -40.0" in text and "res_bcs" in text and "mos_ss" in text
    assert "cap_wcs" in text and ".param vdd=1.14" in text


@pytest.mark.parametrize("key, value", [("temp", "150"), ("vdd", "1.3"), ("process", "nokit"),
                                        ("res", "typical"), ("temp", "cold")])
def test_bad_crossing_changes_nothing(key, value):
    spice.CROSSING.clear()
    spice.CROSSING["temp"] = 0.0
    args = argparse.Namespace(process=None, temp=None, vdd=None, res=None, cap=None, hbt=None)
    setattr(args, key, value)
    with pytest.raises(spice.BenchError):
        spice.set_crossing(args)
    assert spice.CROSSING == {"temp": 0.0}
    spice.CROSSING.clear()


def test_compose_sets_params_and_refuses_a_missing_one(tmp_path):
    deck = "t: title\n.param a=1\n.param b = 2\nR1 x 0 {a}\n.end\n"
    h, n = tmp_path / "h", tmp_path / "n"
    text = spice.compose(deck, h, n, {"b": "7"})
    assert text.split("\n")[0] == "t: title"
    assert ".param b=7" in text and ".param a=1" in text and f".include {h}" in text
    with pytest.raises(spice.BenchError, match="no '.param c='"):
        spice.compose(deck, h, n, {"c": "1"})


@pytest.mark.parametrize("line, figure", [
    ("lock_drift_deg = 0.79", ("lock_drift_deg", 0.79)),
    ("x_1 = -2.5e-3", ("x_1", -2.5e-3)),
    ("power_mw = nan", ("power_mw", float("nan"))),
    ("lock_drift_deg    =  0.79", None),        # ngspice's own meas printout
    ("lock drift = 1", None),
    ("a = 1.2 V", None),
])
def test_figure_lines(line, figure):
    m = spice.FIGURE.match(line)
    if figure is None:
        assert m is None
    else:
        assert m[1] == figure[0]
        v = float(m[2])
        assert (math.isnan(v) and math.isnan(figure[1])) or v == figure[1]


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    """ngspice's raw file of tests/cases/bench_rc.sp (no kit), written in a scratch folder."""
    import shutil
    import subprocess
    wd = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "bench_rc.sp", wd)
    r = subprocess.run(["ngspice", "-b", "bench_rc.sp"], cwd=wd, capture_output=True, text=True, timeout=60)
    assert r.returncode == 0 and (wd / "bench_rc.raw").exists(), r.stderr
    return wd / "bench_rc.raw"


def test_raw_reader_on_an_rc_step(rc_raw):
    d = spice.read_raw(rc_raw)
    t, v = d["time"], d["v(out)"]
    k = int(np.searchsorted(t, 1e-6))
    assert abs(v[k] - (1 - math.exp(-t[k] / 1e-6))) < 0.01     # RC = 1 us
    assert set(d) == {"time", "v(out)", "v(in)"}


def test_raw_reader_refuses_a_cut_file(rc_raw, tmp_path):
    blob = rc_raw.read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[:-80])
    with pytest.raises(spice.BenchError, match="cut short"):
        spice.read_raw(tmp_path / "cut.raw")
    (tmp_path / "none.raw").write_bytes(b"Title: x\n")
    with pytest.raises(spice.BenchError, match="no binary plot"):
        spice.read_raw(tmp_path / "none.raw")


def test_rising_edges_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 0.5, 1.0])
    assert np.allclose(spice.rising_edges(t, v, 0.5), [0.5, 3.0])
    assert np.allclose(spice.rising_edges(t, v, 0.25), [0.25, 2.5])


# blocks: the corner's VREG and the detector's line

def test_regulated_is_the_mid_point():
    assert blocks.regulated({"ldo": {"vreg_0ma_v": 1.01, "vreg_12ma_v": 0.99}}) == pytest.approx(1.0)


def test_pfd_line_known_answer():
    # UP dc = 0.02 + 0.98 e/T: 5 % gives 0.069, 95 % gives 0.951
    a, b = blocks.pfd_line({"pfd": {"up_dc_5": 0.02 + 0.98 * 0.05, "up_dc_95": 0.02 + 0.98 * 0.95}})
    assert a == pytest.approx(0.02) and b == pytest.approx(0.98)


# tuning: the word, the grid, the fit, the lock point

def test_word_and_target():
    word, frac = tuning.word_of(0.58)
    assert word == 38011
    f, n = tuning.target(0.5)
    assert f == pytest.approx(3.45e9) and n == pytest.approx(23.0)


@pytest.mark.parametrize("text, says", [("0.9", "outside"), ("0.3679", "outside"), ("abc", "not a number"),
                                        ("nan", "outside")])
def test_bad_word(text, says):
    with pytest.raises(spice.BenchError, match=says):
        tuning.check_fcw(text)


def synthetic_grid(vreg=1.0, step=0.0075, kvco=110e6):
    """16 straight bands, band 0 highest, each step below the last, kvco Hz/V."""
    volts = [p / 100 * vreg for p in tuning.GRID_PCT]
    grid = {}
    for b in range(16):
        f50 = 3.8e9 * (1 - step) ** b
        grid[b] = [f50 + kvco * (v - 0.5 * vreg) for v in volts]
    return volts, grid


def figs_of(grid):
    return {f"f_b{b}_p{p}": f / 1e9 for b, row in grid.items() for p, f in zip(tuning.GRID_PCT, row)}


def test_grid_refuses_a_band_out_of_order():
    volts, grid = synthetic_grid()
    figs = figs_of(grid)
    figs["f_b12_p55"], figs["f_b12_p45"] = figs["f_b12_p45"], figs["f_b12_p55"]
    with pytest.raises(spice.BenchError, match="band 12"):
        tuning.osc_grid(figs, 1.0)
    del figs["f_b3_p15"]
    with pytest.raises(spice.BenchError, match="f_b3_p15"):
        tuning.osc_grid(figs, 1.0)


def test_fit_of_straight_bands_is_exact_and_the_lock_point_is_central():
    volts, grid = synthetic_grid()
    v2, g2 = tuning.osc_grid(figs_of(grid), 1.0)
    fits = tuning.fit_bands(v2, g2)
    assert tuning.fit_error_pct(v2, g2, fits) < 1e-9
    f_out = grid[7][tuning.GRID_PCT.index(50)]            # band 7 at 50 %
    band, v, kvco = tuning.lock_point(fits, f_out, 1.0)
    assert band == 7 and v == pytest.approx(0.5, abs=1e-6) and kvco == pytest.approx(110e6, rel=1e-6)


def test_oscillator_rows_known_answer():
    volts, grid = synthetic_grid(step=0.0075, kvco=110e6)
    rows = tuning.osc_rows(volts, grid)
    lo = grid[15][0]
    assert rows["fosc_low_ghz"] == pytest.approx(lo / 1e9)
    # overlap of band b+1's top (85 %) over band b's bottom (15 %), in % of the latter
    ov = min((grid[b + 1][-1] - grid[b][0]) / grid[b][0] * 100 for b in range(15))
    assert rows["band_overlap_min_pct"] == pytest.approx(ov)


# the modulator's excursion and the filter's nets (benches/tloop.py)

def test_excursion_is_centred_and_sums_the_moduli():
    x, n = tloop.excursion(0.5, 64, 100)
    _, nbar = tuning.target(0.5)
    assert set(np.unique(n)) <= {2.0 * (11 + y) for y in range(-3, 5)}
    assert np.allclose(np.diff(x), n[:100] - nbar)


def test_filter_nets_are_read_from_its_cell():
    nets = tloop.lpf_internal_nodes()
    assert nets and not {"up", "vctrl", "vss", "0"} & set(nets)


def test_band_duty_and_move_known_answers():
    volts, grid = synthetic_grid(vreg=1.0, step=0.0075, kvco=110e6)
    f_out = grid[7][tuning.GRID_PCT.index(50)]
    duty, slope, _ = tuning.band_duty(volts, grid[7], f_out, 1.0)
    assert duty == pytest.approx(50.0, abs=1e-6) and slope == pytest.approx(110e6)
    assert tuning.band_move(duty, slope, f_out, 1.0, 0.0075) == 0
    # band 5 is 1.5 % higher: the duty there sits about 47 points lower, two bands short
    duty5, slope5, _ = tuning.band_duty(volts, grid[5], f_out, 1.0)
    assert duty5 < 10.0
    assert tuning.band_move(duty5, slope5, f_out, 1.0, 0.0075) == 2
    # and band 9 the other way
    duty9, slope9, _ = tuning.band_duty(volts, grid[9], f_out, 1.0)
    assert tuning.band_move(duty9, slope9, f_out, 1.0, 0.0075) == -2
    assert 0 <= tuning.first_band(3.474e9) <= 15 and tuning.first_band(3.0e9) == 15
