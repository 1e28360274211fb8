"""deslo_ctrl's command bench (benches/logic.py): its reading of figures, the register's
word range at both edges, the search's nearer band in both orders, the band choice against
its Python reference, the whole bench, and the two planted faults (a one-sided search, a
widened lock tolerance), each on a copy.

    python3 -m pytest -q tests/test_logic.py
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build/tests/logic"
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402


def test_figure_reads_its_line():
    text = "case range\n  word 24116 refused\nfailures_total = 9\nfailures = 3\n"
    assert logic.figure(text, "failures") == 3


def test_figure_missing_fails():
    with pytest.raises(logic.BenchError, match="no line"):
        logic.figure("case range\nfailure = 0\n", "failures")


@pytest.mark.parametrize("line", ["failures = 3x", "failures = ", "failures = -1",
                                  "failures: 3", "failures = 3.0", "failures = nan"])
def test_figure_garbled_fails(line):
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.figure(f"case x\n{line}\n", "failures")


def test_figure_repeated_fails():
    with pytest.raises(logic.BenchError):
        logic.figure("failures = 0\nfailures = 0\n", "failures")


def copy_tree(dst):
    """rtl/, tests/ and benches/ of the working tree, for a patch or a break."""
    for d in ("rtl", "tests", "benches"):
        shutil.copytree(ROOT / d, dst / d, ignore=shutil.ignore_patterns("__pycache__", "*.vvp"))
    return dst


def run_bench(root, work, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(work))
    return subprocess.run([sys.executable, str(root / "benches/logic.py"), *args],
                          capture_output=True, text=True, env=env, timeout=900)


def test_failed_compile_fails(tmp_path):
    root = copy_tree(tmp_path / "tree")
    with open(root / "rtl/regs.sv", "a") as f:
        f.write("\nmodule broken (input logic a; endmodule\n")
    proc = run_bench(root, tmp_path / "work", "--case", "range")
    assert proc.returncode != 0
    assert "compile failed" in proc.stderr
    assert "failures =" not in proc.stdout


def test_missing_figure_fails(tmp_path):
    root = copy_tree(tmp_path / "tree")
    tb = root / "tests/tb_reset.sv"
    tb.write_text(tb.read_text().replace('$display("reset_unknown_outputs = %0d", n);', ""))
    proc = run_bench(root, tmp_path / "work", "--case", "range")
    assert proc.returncode != 0
    assert "no line 'reset_unknown_outputs = N'" in proc.stderr


@pytest.fixture(scope="module")
def tb():
    BUILD.mkdir(parents=True, exist_ok=True)
    vvp = BUILD / "tb_deslo_ctrl_test.vvp"
    logic.compile_tb(ROOT, "tb_deslo_ctrl", logic.BENCH, vvp)
    return vvp


def run_case(vvp, case):
    proc = subprocess.run(["vvp", "-n", str(vvp), f"+case={case}"], capture_output=True,
                          text=True, timeout=300)
    assert proc.returncode == 0
    return proc.stdout


def test_word_range_edges(tb):
    out = run_case(tb, "range")
    seen = dict((int(w), v) for w, v in re.findall(r"word (\d+) +(refused|taken)", out))
    assert seen == {24116: "refused", 24117: "taken", 51708: "taken", 51709: "refused"}
    assert "case range: 0 failed checks" in out


@pytest.mark.parametrize("case, word, band", [("nearer_5", 38543, 5), ("nearer_6", 35745, 6)])
def test_search_ends_on_nearer_band(tb, case, word, band):
    """word 38543 is 6.4 MHz from band 5 and 19.2 MHz from band 6 at VCTRL 50 % on the
    bench's curves; word 35745 the other way round."""
    out = run_case(tb, case)
    assert f"word {word}: search band {band}" in out
    assert logic.figure(out, "failures") == 0


def test_whole_bench_passes(tmp_path):
    proc = run_bench(ROOT, tmp_path)
    assert proc.returncode == 0, proc.stderr[-2000:]
    assert logic.figure(proc.stdout, "failures") == 0
    assert logic.figure(proc.stdout, "reset_unknown_outputs") == 0


@pytest.mark.parametrize("patch", ["r1_one_sided_search.patch", "r3_wide_lock_tolerance.patch"])
def test_planted_fault_fails_the_bench(tmp_path, patch):
    path = ROOT / "tests/faults" / patch
    assert path.read_text().startswith("DELIBERATE TEST BUG")
    root = copy_tree(tmp_path / "tree")
    subprocess.run(["patch", "-p1", "--forward", "-s", "-i", str(path)], cwd=root, check=True)
    proc = run_bench(root, tmp_path / "work")
    assert proc.returncode == 0, proc.stderr[-2000:]
    assert logic.figure(proc.stdout, "failures") > 0


sys.path.insert(0, str(ROOT / "tests/cases"))
import logic_bandref as ref  # noqa: E402

# 0.58: 256 x (11 + 38011 / 2^16) = 2964.48 counts in 256 REF cycles


@pytest.mark.parametrize("n7, n8, band", [(2968, 2950, 7), (2980, 2961, 8)])
def test_reference_nearer_band_both_orders(n7, n8, band):
    """band 7 passes (count above the target), band 8 fails; 3.5 against 14.5 counts, then
    15.5 against 3.5."""
    windows = [(8, n8), (4, 3056), (6, 3002), (7, n7)]
    assert ref.search(windows, 38011) == (band, 0)


def test_reference_target_beyond_every_band():
    # every test fails, band 0 last: 2900 against a step of 25 to band 1; target 2964.48
    assert ref.search([(8, 2700), (4, 2800), (2, 2850), (1, 2875), (0, 2900)], 38011) == (0, 1)
    # band 0 within a step of the target: it stands
    assert ref.search([(8, 2800), (4, 2900), (2, 2930), (1, 2945), (0, 2955)], 38011) == (0, 0)
    # every test passes: band 15 at 3100 against a step of 20 from band 14
    assert ref.search([(8, 3300), (12, 3200), (14, 3120), (15, 3100)], 38011) == (15, 2)


def test_reference_pick_known_answers():
    windows = [(8, 2952), (4, 3056), (6, 3002), (7, 2976)]
    # a word on a measured band's count lands on that band; steps shift it; the ends clamp
    word7 = (2976 - 2816) * 256             # 256 x (11 + fcw / 2^16) = 2976
    assert ref.pick(windows, word7) == 7
    assert ref.pick(windows, word7, shift=-2) == 5
    assert ref.pick(windows, word7, shift=+9) == 15
    assert ref.pick([(7, 2976)], 24117) == 7            # one entry: its band


@pytest.mark.parametrize("windows, fcw, ends", [
    # 0.368 (target 2910.2 counts): band 8 fails, 4, 6 and 7 pass: the top end 5.2 bands up
    ([(8, 2908), (4, 3000), (6, 2950), (7, 2930)], 24117, (2, 8)),
    # 0.789 (3020.0): 8 and 4 fail, 2 and 3 pass: the bottom end 5.2 bands down
    ([(8, 2900), (4, 2990), (2, 3040), (3, 3020)], 51708, (3, 9)),
    # 0.58: 2.6 bands either way from the bracket 5/6 (faster 5, slower 6)
    ([(8, 2900), (4, 2990), (6, 2950), (5, 2970)], 38011, (2, 9)),
])
def test_reference_end_bands(windows, fcw, ends):
    assert ref.ends(windows, fcw) == ends


def test_table_picks_equal_reference(tb):
    """The RTL's search and table against the reference, from the RTL's own window counts."""
    proc = subprocess.run(["vvp", "-n", str(tb), "+case=table", "+windows"], capture_output=True,
                          text=True, timeout=300)
    assert proc.returncode == 0
    out = proc.stdout
    windows = [(int(c), int(n)) for c, n in re.findall(r"window band (\d+) count \d+ in 256 (\d+)", out)]
    assert 4 <= len(windows) <= 6
    cold = re.search(r"table: cold 0.58: band (\d+)", out)
    assert cold and ref.search(windows[:4], 38011) == (int(cold[1]), 0)
    assert [c for c, _ in windows[4:]] == [c for c in ref.ends(windows[:4], 38011) if c not in
                                          [w[0] for w in windows[:4]]]
    picks = [(int(w), int(b)) for w, b in re.findall(r"table: word (\d+): band (\d+)", out)]
    assert len(picks) == 6
    for word, band in picks:
        assert ref.pick(windows, word) == band, f"word {word}"
