"""Known answers for the pfd bench's measurements: the bench (benches/pfd.sp) run on ideal
stand-ins (tests/cases/pfd_lpf_fake.spice): a detector whose UP rises a set time after REF
and falls a set time after DIV, at a set multiple of VREG, into a filter of plain R and C.
Its transfer is then known: UP dc = gup VREG (e + (trst - tset) / T)."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
from test_lpf_bench import run_bench  # noqa: E402

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
TREF_PS = 6666.7


def test_nominal_transfer(tmp_path):
    f = run_bench(tmp_path, "pfd.sp")
    # UP is high from REF + tset to DIV + trst, equal here: UP dc = VREG e
    assert f["up_dc_5"] == pytest.approx(0.05, abs=0.001)
    assert f["up_dc_95"] == pytest.approx(0.95, abs=0.001)
    assert f["offset_pct"] == pytest.approx(0, abs=0.1)
    # at 50 % REF's fall and DIV's rise coincide, and the stand-in's set path, stepped at
    # 40 ps, reads ~25 ps late there: that point sits 0.3 % of T under the line
    assert f["up_dc_50"] == pytest.approx(0.50, abs=0.004)
    assert f["lin_err_pct"] < 0.4
    assert f["gain_err_pct"] == pytest.approx(0, abs=0.5)
    assert f["pulses_missed"] == 0
    assert f["tset_ps"] == pytest.approx(100, abs=30)
    assert f["trst_ps"] == pytest.approx(100, abs=15)
    # the stand-in's 10k from VREG
    assert f["pfd_i_ua"] == pytest.approx(100, rel=0.02)


@pytest.mark.parametrize("tset, trst", [("100p", "200p"), ("200p", "100p")])
def test_offset_sign_follows_the_delays(tmp_path, tset, trst):
    f = run_bench(tmp_path, "pfd.sp", tset=tset, trst=trst)
    ts, tr = float(tset[:-1]), float(trst[:-1])
    assert f["trst_ps"] - f["tset_ps"] == pytest.approx(tr - ts, abs=40)
    # UP is high from REF + tset to DIV + trst: its intercept is (trst - tset) / T
    assert f["offset_pct"] == pytest.approx((tr - ts) / TREF_PS * 100, abs=0.3)
    assert f["gain_err_pct"] == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("tset, trst, point", [("100p", "300p", "0.95"), ("300p", "100p", "0.05")])
def test_delays_that_overlap_the_edge_pulses_print_nothing(tmp_path, tset, trst, point):
    # 200 ps apart, the stand-in's 150 ps set and reset pulses overlap at the range's end
    # (UP's gap or pulse is 133 ps there) and UP toggles twice a cycle: the bench refuses
    from spice import BenchError
    with pytest.raises(BenchError):
        run_bench(tmp_path, "pfd.sp", tset=tset, trst=trst)
    log = (tmp_path / "run" / "pfd.log").read_text()
    assert f"pfd: ph {point} UP rises 10 falls 10 in 5 cycles" in log
    assert "lin_err_pct" not in log


def test_twice_the_gain_reads_twice(tmp_path):
    # the filter starts at e VREG, not 2 e VREG: the driver's 100 ohm against r1's 2k sags UP
    # by up to 5 % of the step while it settles, so the slope reads a little under 2
    f = run_bench(tmp_path, "pfd.sp", gup="2")
    assert f["gain_err_pct"] == pytest.approx(97, abs=3)
    assert f["up_dc_50"] == pytest.approx(1.0, abs=0.03)


def test_a_detector_that_never_resets_prints_nothing(tmp_path):
    from spice import BenchError
    with pytest.raises(BenchError):
        run_bench(tmp_path, "pfd.sp", stuck="1")


def test_a_detector_that_swallows_narrow_pulses_prints_nothing(tmp_path):
    # a 600 ps rc after the latch: UP's 333 ps pulse at 5 % and its 333 ps gap at 95 % never
    # show, while 667 ps at 10 % and 90 % do; the other points' transfer is no figure then
    from spice import BenchError
    with pytest.raises(BenchError):
        run_bench(tmp_path, "pfd.sp", tswallow="600p")
    log = (tmp_path / "run" / "pfd.log").read_text()
    assert "pfd: ph 0.05 UP rises 0 falls 0 in 5 cycles" in log
    assert "pfd: ph 0.95 UP rises 0 falls 0 in 5 cycles" in log
    assert "pfd: ph 0.10 UP rises 5 falls 5 in 5 cycles" in log
    assert "pfd: 20 UP edges missing or extra" in log
    assert "lin_err_pct" not in log
