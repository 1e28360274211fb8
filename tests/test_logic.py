"""deslo_ctrl's command bench (benches/logic.py): its reading of figures, the register's
word range at both edges, the search's nearer band in both orders, the whole bench, and
the planted faults of design review R1 and R3, each on a copy.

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


@pytest.mark.parametrize("case, word, band", [("nearer_7", 39524, 7), ("nearer_8", 36346, 8)])
def test_search_ends_on_nearer_band(tb, case, word, band):
    """word 39524 is 7.3 MHz from band 7 and 21.8 MHz from band 8 at VCTRL 50 % on the
    bench's curves; word 36346 the other way round."""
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
