"""The divider path's benches: the ckgate bench's judge on stand-ins with known answers, and
the parents' files (divpath needs mmd.spice and divpath.spice; one missing stops a deck)."""
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases"


def netlist_with(tmp_path, stand_in):
    """Every listed cell from blocks/, with ckgate replaced by a stand-in from tests/cases/."""
    text = []
    for cell in spice.cells():
        if cell == "ckgate":
            text.append((CASES / stand_in).read_text())
        else:
            text.append((ROOT / "blocks" / f"{cell}.spice").read_text())
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(text) + "\n")
    return path


def run_with(tmp_path, monkeypatch, deck, netlist):
    header = spice.own_header("tt", tmp_path / "header.spice")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return spice.run(deck, "tt", tmp_path / "run")


@pytest.mark.parametrize("stand_in, runts, strays, missed", [
    ("div_ckgate_ideal.spice", "zero", "zero", "zero"),   # GATE taken on CK falling: whole pulses only
    ("div_ckgate_and.spice", "some", "any", "any"),       # bare AND: GATE cuts pulses (runts) or starts them late
    ("div_ckgate_open.spice", "zero", "some", "zero"),    # no gating: every pulse passes
])
def test_ckgate_bench_judges_stand_ins(tmp_path, monkeypatch, stand_in, runts, strays, missed):
    figs = run_with(tmp_path, monkeypatch, ROOT / "benches/ckgate.sp", netlist_with(tmp_path, stand_in))
    for name, want in (("runt_pulses", runts), ("stray_pulses", strays), ("missed_pulses", missed)):
        assert name in figs, f"{stand_in}: no {name} printed"
        if want == "zero":
            assert figs[name] == 0, f"{stand_in}: {name} = {figs[name]}"
        elif want == "some":
            assert figs[name] >= 1, f"{stand_in}: {name} = {figs[name]}"


def test_divpath_without_its_file_stops_the_deck(tmp_path):
    deck = tmp_path / "probe.sp"
    deck.write_text("divpath missing probe\n.include $ROOT/blocks/mmd.spice\n"
                    "VREG vreg 0 1.0\nVDD vdd 0 1.2\nVref ref 0 0\nVck ck 0 0\nVckb ckb 0 1\n"
                    "X1 vreg 0 ref ck ckb vdd vdd vdd 0 div s0 s1 s2 divpath\n"
                    ".control\nset num_threads=1\nop\necho \"probe_done = 1\"\n.endc\n.end\n")
    with pytest.raises(spice.BenchError, match="unknown subckt"):
        spice.run(deck, "tt", tmp_path / "run", want=("probe_done",))


def test_decks_that_use_divpath_include_both_parents():
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        text = deck.read_text()
        if re.search(r"(?im)^\s*x\S*\s.*\sdivpath\s*$", text):
            assert re.search(r"(?im)^\.include\s+\$ROOT/blocks/mmd\.spice", text), f"{deck.name}: no mmd.spice"
            assert re.search(r"(?im)^\.include\s+\$ROOT/blocks/divpath\.spice", text), f"{deck.name}: no divpath.spice"


def test_parent_files_hold_one_subckt_each():
    for name in ("mmd", "divpath"):
        text = (ROOT / "blocks" / f"{name}.spice").read_text()
        assert re.findall(r"(?im)^\.subckt\s+(\S+)", text) == [name]
