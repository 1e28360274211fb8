"""The MASH 1-1-1: its SystemVerilog bench, the Python reference model against
the RTL, and the RTL in ngspice through model/mash_cosim.spice.

    python3 -m pytest -q tests/test_mash111.py

Builds go to build/tests/ and build/cosim/; the co-simulation deck runs at tt
through benches/deslo.py in build/run/logic/cosim/.
"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build/tests"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import mash_ref  # noqa: E402

RTL = ROOT / "rtl/mash111.sv"
TB = ROOT / "tests/tb_mash111.sv"


def build_tb():
    BUILD.mkdir(parents=True, exist_ok=True)
    vvp = BUILD / "tb_mash111.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(vvp),
                    "-s", "tb_mash111", str(TB), str(RTL)], check=True)
    return vvp


@pytest.fixture(scope="module")
def bench():
    """One run of the SV bench, with its seeded random run dumped."""
    vvp = build_tb()
    dump = BUILD / "mash_random.txt"
    proc = subprocess.run(["vvp", "-n", str(vvp), f"+dump={dump}"],
                          capture_output=True, text=True)
    return proc, dump


def test_sv_bench_passes(bench):
    proc, _ = bench
    print(proc.stdout)
    assert "failures = 0" in proc.stdout
    assert proc.returncode == 0


def test_python_model_equals_rtl_random_run(bench):
    """20000 edges: random word on the pins every edge, ld and reset at random edges."""
    _, dump = bench
    rst_n, ld, fcw, y = np.loadtxt(dump, dtype=np.int64).T
    assert len(y) >= 20000
    model = mash_ref.run(fcw, ld, rst_n)
    bad = np.flatnonzero(model != y)
    assert len(bad) == 0, f"first mismatch at edge {bad[0]}: model {model[bad[0]]}, RTL {y[bad[0]]}"


@pytest.mark.parametrize("frac", [0.368, 0.5, 0.789])
def test_python_model_equals_rtl_sequence(frac):
    """A word from reset (the spectrum script's run), 5000 edges."""
    vvp = build_tb() if not (BUILD / "tb_mash111.vvp").exists() else BUILD / "tb_mash111.vvp"
    code = mash_ref.word_code(frac)
    out = BUILD / f"seq_{code}.txt"
    subprocess.run(["vvp", "-n", str(vvp), f"+seq={out}", f"+word={code}", "+cycles=5000"],
                   check=True, capture_output=True)
    y = np.loadtxt(out, dtype=np.int64)
    assert np.array_equal(y, mash_ref.sequence(code, 5000))


def test_vectorised_model_equals_loop():
    rng = np.random.default_rng(7)
    n = 4000
    fcw = rng.integers(0, 1 << 16, n)
    ld = rng.random(n) < 0.005
    rst_n = rng.random(n) > 0.001
    assert np.array_equal(mash_ref.run(fcw, ld, rst_n), mash_ref.run_loop(fcw, ld, rst_n))


def test_model_range_and_mean():
    for frac in (0.368, 0.58, 0.789):
        code = mash_ref.word_code(frac)
        y = mash_ref.sequence(code, (1 << 16) + 4)
        assert y.min() >= -3 and y.max() <= 4
        assert abs(int(y[4:].sum()) - code) <= 1  # mean equals the word to one LSB


COSIM_DECK = """mash_cosim check: REF 150 MHz, 200 cycles, mean of C against word + 3
.include $ROOT/model/mash_cosim.spice
.param fcw=38011
.csparam fcw={fcw}
* REF 0..VDD, 50 % duty, 30 ps edges; first rising edge at 1 ns
VREF ref 0 pulse(0 {vdd} 1n 30p 30p 3.30333n 6.66667n)
* reset held over the first three REF edges, released mid-cycle
VRST rstn 0 pwl(0 0 18n 0 18.03n {vdd})
Xmash ref rstn c0 c1 c2 mash_cosim fcw={fcw}
.control
set num_threads=1
option method=trap
tran 6.66667n 1334n 0 5p
let code = (v(c0) + 2*v(c1) + 4*v(c2))/1.2
* mean over cycles 10..200, sampled as a time average (C is still but for 30 ps edges)
meas tran cmean avg code from=67.7n to=1334.3n
meas tran cmin min code from=67.7n to=1334.3n
meas tran cmax max code from=67.7n to=1334.3n
* REF (0.6 V, at 1.015 ns + k T) to the first C edge after the modulator starts
meas tran tc0 when v(c0)=0.6 cross=1 from=48n > /dev/null
let spread = cmax - cmin
if spread < 1
  echo "mash_cosim: C does not move: is build/cosim/mash_cosim.vvp built?"
  quit 1
end
let expect = fcw/65536 + 3
let tcq = (tc0 - 1.015e-9 - 6.66667e-9*floor((tc0 - 1.015e-9)/6.66667e-9))*1e12
echo "mash_c_mean = $&cmean"
echo "mash_c_expect = $&expect"
echo "mash_c_min = $&cmin"
echo "mash_c_max = $&cmax"
echo "mash_tcq_ps = $&tcq"
* C once a cycle, at k T (1 ns before REF edge k), for the edge-by-edge comparison
linearize v(c0) v(c1) v(c2)
let ck = (v(c0) + 2*v(c1) + 4*v(c2))/1.2
wrdata mash_c_samples.txt ck
.endc
.end
"""


def test_cosim_mean_of_c():
    """The RTL in ngspice (d_cosim, Icarus): mean of C = word + 3 over 190 REF cycles."""
    import deslo
    (ROOT / "build/cosim").mkdir(parents=True, exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-s", "mash_cosim", "-o",
                    str(ROOT / "build/cosim/mash_cosim.vvp"),
                    str(ROOT / "model/mash_cosim.sv"), str(RTL)], check=True)
    deck = ROOT / "build/run/logic/cosim/mash_cosim_check.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(COSIM_DECK)
    fig = deslo.run(deck, "tt", ROOT / "build/run/logic/cosim/tt", partial=True,
                    want=("mash_c_mean", "mash_c_expect", "mash_c_min", "mash_c_max", "mash_tcq_ps"))
    print(fig)
    # 190 cycles against a +-2 count phase excursion: the mean is within 4/190
    assert abs(fig["mash_c_mean"] - fig["mash_c_expect"]) < 0.025
    assert 0 <= fig["mash_c_min"] and fig["mash_c_max"] <= 7
    assert 100 <= fig["mash_tcq_ps"] <= 140
    # Edge by edge: the sample at k T holds C after REF edge k - 1; edges 0-2 are
    # reset edges, edge 3 the ld edge (the model's edge 1).
    t, ck = np.loadtxt(ROOT / "build/run/logic/cosim/tt/mash_c_samples.txt").T
    k = np.rint(t / 6.66667e-9).astype(int)
    assert np.allclose(t, k * 6.66667e-9, atol=1e-12) and np.allclose(ck, np.rint(ck), atol=1e-6)
    c = np.rint(ck).astype(int)
    y = mash_ref.sequence(38011, 200)
    sel = k >= 4
    assert np.array_equal(c[(k >= 2) & (k <= 3)], [3, 3])          # reset: modulus 11
    assert np.array_equal(c[sel], 3 + y[k[sel] - 4])
