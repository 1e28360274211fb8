"""What signoff's kind models does not check, the project checks here: every
block is the kit's transistors in a subcircuit with the architecture's ports,
every device carries the reason for its size, the whole loop instantiates
every block and the modulator, the benches are single-threaded plain decks,
and bad input to make stops before anything runs."""
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import tuning  # noqa: E402

# Ports in the order of the architecture's block table (deslo architecture,
# "Blocks"), the project's own copy.
PORTS = {
    "bias": "VDD VSS EN VREF IB1 IB2",
    "ldo": "VDD VSS EN VREF VREG",
    "coil": "TP TN VSS",
    "vco": "VREG VSS VCTRL B0 B1 B2 B3 TP TN VREF SEARCH",
    "cml_div2": "VREG VSS IB1 INP INN CK CKB",
    "ckgate": "VREG VSS CK GATE CKG",
    "tspc_div23": "VREG VSS CKIN P MODIN CKOUT MODOUT",
    "mod_reg": "VREG VSS REF DIVCK D0 D1 D2 Q0 Q1 Q2",
    "retime": "VREG VSS D CK CKB Q QD",
    "pfd": "VREG VSS REF DIV SEARCH UP",
    "lpf": "UP VCTRL VSS",
    "vwin": "VDD VSS REF VREG VCTRL LO HI",
    "outbuf": "VDD VSS IB2 TP TN OUT",
    "spine": "OUT FAR VSS",
    "lshift": "VDD VREG VSS A Y",
}
MODELS = {"coil", "spine"}            # the only cells that are models, not kit devices
KIT = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "rsil", "cap_cmim", "cparasitic",
       "npn13g2", "pnpmpa"}
PARENTS = {"mmd.spice": ["mmd"], "divpath.spice": ["divpath"], "tank.spice": ["tank"], "deslo.spice": ["deslo"]}


def listed():
    conf = tomllib.loads((ROOT / "signoff/deslo.toml").read_text())
    return conf["library"]["cells"]


def subckts(text):
    """{name: (ports, body lines)} with continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    out = {}
    for m in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s*([^\n]*)\n(.*?)^\.ends", text):
        ports = [p for p in m[2].split() if "=" not in p and p.lower() != "params:"]
        out[m[1].lower()] = (ports, m[3].split("\n"))
    return out


def devices(lines):
    """(line, previous line) for each element line of a subcircuit body."""
    prev = ""
    for line in lines:
        s = line.strip()
        if s and s[0] not in "*.":
            yield s, prev
        prev = s


def test_every_architecture_block_is_listed():
    assert sorted(listed()) == sorted(PORTS), "signoff/deslo.toml lists other cells than the architecture"


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_block_file_ports(cell):
    path = ROOT / "blocks" / f"{cell}.spice"
    assert path.exists(), f"blocks/{cell}.spice is missing"
    subs = subckts(path.read_text())
    assert list(subs) == [cell], f"blocks/{cell}.spice must hold exactly .subckt {cell}, has {list(subs)}"
    assert " ".join(subs[cell][0]).upper() == PORTS[cell]


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_block_devices_are_kit_and_commented(cell):
    ports, body = subckts((ROOT / "blocks" / f"{cell}.spice").read_text())[cell]
    for line, prev in devices(body):
        kind = line[0].lower()
        words = [w for w in re.sub(r"\s(\$|;).*", "", line).split() if "=" not in w]
        if cell in MODELS:
            assert kind in "rlc", f"{cell}: a model holds plain R, L, C only: {line}"
        else:
            assert kind == "x", f"{cell}: '{line}' is not a kit device instance"
            assert words[-1].lower() in KIT, f"{cell}: '{words[-1]}' is not a kit device: {line}"
        commented = re.search(r"\s(\$|;)\s*\S", line) or prev.startswith("*")
        assert commented, f"{cell}: no reason beside the device: {line}"


def instantiated(name, subs, seen=None):
    """Every subcircuit name reached from `name`."""
    seen = set() if seen is None else seen
    for line, _ in devices(subs[name][1]):
        if line[0].lower() == "x":
            words = [w for w in re.sub(r"\s(\$|;).*", "", line).split() if "=" not in w]
            child = words[-1].lower()
            if child not in seen:
                seen.add(child)
                if child in subs:
                    instantiated(child, subs, seen)
    return seen


def test_whole_loop_instantiates_every_block_and_the_modulator():
    subs = {}
    for f in ["deslo.spice", "tank.spice", "mmd.spice", "divpath.spice"] + [f"{c}.spice" for c in PORTS]:
        subs.update(subckts((ROOT / "blocks" / f).read_text()))
    reached = instantiated("deslo", subs)
    missing = set(PORTS) - reached
    assert not missing, f"the whole loop does not instantiate {sorted(missing)}"
    deck = (ROOT / "benches/loop.sp").read_text()
    assert re.search(r"(?m)^Xmash .* mash_cosim ", deck), "the loop deck has no modulator"
    assert re.search(r"(?m)^Xdut .* deslo$", deck), "the loop deck does not instantiate deslo"
    cosim = (ROOT / "model/mash_cosim.spice").read_text()
    assert "d_cosim" in cosim and "ivlng" in cosim


def test_parents_are_not_listed():
    for file, names in PARENTS.items():
        assert (ROOT / "blocks" / file).exists(), f"blocks/{file} is missing"
        for n in names:
            assert n not in listed(), f"parent {n} must not be a listed cell"


@pytest.mark.parametrize("deck", sorted(p.name for p in (ROOT / "benches").glob("*.sp")))
def test_decks_are_plain_and_single_threaded(deck):
    text = (ROOT / "benches" / deck).read_text()
    assert re.search(r"(?m)^\s*set\s+num_threads\s*=\s*1", text), f"{deck}: no 'set num_threads=1'"
    assert not re.search(r"(?im)^\s*\.lib\s", text), f"{deck}: a deck loads no models of its own"
    assert not re.search(r"(?im)^\s*\.inc\w*\s+\S*(ihp-sg13g2|/opt/pdk)", text), f"{deck}: kit models included"


def make(*args):
    return subprocess.run(["make", "--no-print-directory", *args], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("args, says", [
    (["loop", "CORNER=nokit"], "unknown corner 'nokit'"),
    (["loop", "CORNER=xx"], "unknown corner"),
    (["loop", "FCW=0.9"], "outside 0.368-0.789"),
    (["loop", "FCW=0.3679"], "outside 0.368-0.789"),
    (["loop", "FCW=abc"], "not a number"),
    (["model", "CORNER=ss1"], "unknown corner"),
    (["relock", "FCW=0.9"], "outside 0.368-0.789"),
    (["relock", "CORNER=nokit"], "unknown corner 'nokit'"),
    (["layout", "CORNER=nokit"], "unknown corner 'nokit'"),
    (["budget", "CORNER=nokit"], "unknown corner 'nokit'"),
])
def test_bad_input_runs_nothing(args, says, tmp_path):
    before = set((ROOT / "build").glob("bench/*/*")) if (ROOT / "build").exists() else set()
    r = make(*args)
    assert r.returncode != 0
    assert says in r.stderr
    assert "ngspice" not in r.stdout
    after = set((ROOT / "build").glob("bench/*/*")) if (ROOT / "build").exists() else set()
    assert after == before, "a bad input made a run folder"


def test_word_quantisation():
    word, frac = tuning.word_of(0.58)
    assert word == 38011 and abs(frac - 0.58) < 2 ** -16
    f, n = tuning.target(0.58)
    assert abs(f - 300e6 * (11 + frac)) < 1 and abs(n - 2 * (11 + frac)) < 1e-12
