"""Every make target that the README names, on a clean tree (the tracked files alone, as a
fresh clone has them): its argument check stops bad input before anything is built, and its
dependencies (the modulator's co-simulation and the drawn detector's extraction) are built
before its bench runs. The benches themselves are not run here (they take minutes to an
hour); the dependencies are built for real once."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# the targets that take CORNER (and FCW) and check them first
CORNER_TARGETS = ("loop", "relock", "model", "layout", "budget")
FCW_TARGETS = ("loop", "relock")
# the targets whose benches read the detector's extraction or the modulator's co-simulation
NEEDS_EXTRACTION = ("loop", "relock", "model", "layout", "budget", "test")
EXTRACT = "signoff extract signoff/pfd.toml pfd"


def readme_targets(text):
    return sorted(set(re.findall(r"`make\s+([a-z][a-z-]*)", text)) | set(re.findall(r"^\s+make ([a-z][a-z-]*)", text, re.M)))


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    """A copy of the tracked files, as a fresh clone has them (no build/)."""
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    dest = tmp_path_factory.mktemp("clone")
    for name in files.decode().split("\0"):
        if not name or not (ROOT / name).is_file():
            continue
        (dest / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, dest / name)
    assert not (dest / "build").exists()
    return dest


def make(tree, *args):
    return subprocess.run(["make", "--no-print-directory", *args], cwd=tree, capture_output=True, text=True, timeout=300)


def test_readme_names_these_targets():
    names = readme_targets((ROOT / "README.md").read_text())
    for t in ("loop", "test", "relock", "model", "budget", "layout", "datasheet"):
        assert t in names, f"the README does not name make {t}"


def test_readme_targets_exist(clean):
    mk = (clean / "Makefile").read_text()
    for t in readme_targets((clean / "README.md").read_text()):
        assert re.search(rf"^{re.escape(t)}:", mk, re.M), f"make {t} is named in the README but not in the Makefile"


def test_readme_parser_known_answer():
    text = "Run `make loop CORNER=tt`, then\n\n    make test    # the tests\n`make layout-png` redraws"
    assert readme_targets(text) == ["layout-png", "loop", "test"]


@pytest.mark.parametrize("target", CORNER_TARGETS)
def test_unknown_corner_stops_first(clean, target):
    r = make(clean, target, "CORNER=nokit", "FCW=0.58")
    assert r.returncode != 0
    assert "unknown corner 'nokit'" in r.stdout + r.stderr
    assert not (clean / "build").exists(), f"make {target} with a bad corner built something"


@pytest.mark.parametrize("target", FCW_TARGETS)
@pytest.mark.parametrize("word", ["0.9", "0.3", "abc"])
def test_word_out_of_range_stops_first(clean, target, word):
    r = make(clean, target, "CORNER=tt", f"FCW={word}")
    assert r.returncode != 0
    assert "FCW" in r.stdout + r.stderr or "word" in (r.stdout + r.stderr).lower()
    assert not (clean / "build").exists(), f"make {target} with FCW={word} built something"


@pytest.mark.parametrize("target", NEEDS_EXTRACTION)
def test_dependencies_before_the_bench(clean, target):
    """make -n: the extraction and the co-simulation come before the target's bench."""
    r = make(clean, "-n", target, "CORNER=tt", "FCW=0.789")
    assert r.returncode == 0, r.stdout + r.stderr
    lines = r.stdout.splitlines()
    ext = [i for i, s in enumerate(lines) if EXTRACT in s]
    cos = [i for i, s in enumerate(lines) if s.startswith("iverilog")]
    bench = [i for i, s in enumerate(lines) if re.match(r"^(python3|signoff run|\()", s.strip())]
    assert ext, f"make {target} does not build the detector's extraction on a clean tree"
    assert cos, f"make {target} does not build the co-simulation on a clean tree"
    assert bench and min(ext) < max(bench) and min(cos) < max(bench), f"make {target}: dependencies after the bench"
    assert not (clean / "build").exists()


def test_dependencies_build_on_a_clean_tree(clean):
    """The dependencies themselves, run for real: Magic's drawing, signoff's extraction, Icarus."""
    r = make(clean, "cosim", "layout-extract")
    try:
        assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
        assert (clean / "build/extracted/pfd.spice").stat().st_size > 0
        assert (clean / "build/cosim/mash_cosim.vvp").stat().st_size > 0
    finally:
        shutil.rmtree(clean / "build", ignore_errors=True)


def test_datasheet_without_a_run_says_so(clean):
    before = (clean / "doc/datasheet.md").read_bytes()
    r = make(clean, "datasheet")
    assert r.returncode != 0
    assert "missing" in r.stdout + r.stderr
    assert (clean / "doc/datasheet.md").read_bytes() == before


@pytest.mark.parametrize("target,command", [("logic", "benches/logic.py"), ("flow", "flow/run.py"),
                                            ("layout-png", "layout/png.py")])
def test_other_targets_run_their_command(clean, target, command):
    r = make(clean, "-n", target)
    assert r.returncode == 0, r.stdout + r.stderr
    assert command in r.stdout
    assert not (clean / "build").exists()
