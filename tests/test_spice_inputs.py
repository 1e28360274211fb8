"""The netlist a bench simulates: under signoff, a configuration that lists fewer cells than
deslo (the drawn detector's, signoff/pfd.toml) gets the loop's other cells from their
schematics after signoff's netlist; outside signoff a drawn cell is read from its extraction,
and a missing extraction stops the run."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402


def signoff_env(monkeypatch, tmp_path, netlist_text):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(netlist_text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return header, netlist


def test_a_netlist_of_the_detector_alone_gets_the_other_cells(monkeypatch, tmp_path):
    _, netlist = signoff_env(monkeypatch, tmp_path, ".subckt pfd VREG VSS REF DIV SEARCH UP\n.ends\n")
    _, used = spice.inputs("tt", tmp_path / "run")
    text = used.read_text()
    assert f".include {netlist}" in text
    defined = [n.lower() for n in spice.SUBCKT.findall(text)]
    # every cell of deslo but pfd, once each, from blocks/
    assert "pfd" not in defined
    for cell in spice.cells():
        if cell != "pfd":
            assert defined.count(cell) == 1, cell


def test_a_whole_netlist_is_used_as_it_is(monkeypatch, tmp_path):
    text = "".join(f".SUBCKT {c} A B\n.ends\n" for c in spice.cells())
    _, netlist = signoff_env(monkeypatch, tmp_path, text)
    _, used = spice.inputs("tt", tmp_path / "run")
    assert used == netlist


def test_a_missing_signoff_netlist_fails(monkeypatch, tmp_path):
    _, netlist = signoff_env(monkeypatch, tmp_path, "")
    netlist.unlink()
    with pytest.raises(FileNotFoundError):
        spice.inputs("tt", tmp_path / "run")


def test_a_drawn_cell_without_its_extraction_stops(monkeypatch, tmp_path):
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff/deslo.toml", tmp_path / "signoff/deslo.toml")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    assert "pfd" in spice.drawn()
    with pytest.raises(spice.BenchError, match="make layout"):
        spice.cell_file("pfd")
    assert spice.cell_file("lpf") == tmp_path / "blocks/lpf.spice"


def test_a_drawn_cell_is_read_from_its_extraction(monkeypatch, tmp_path):
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff/deslo.toml", tmp_path / "signoff/deslo.toml")
    (tmp_path / "build/extracted").mkdir(parents=True)
    (tmp_path / "build/extracted/pfd.spice").write_text(".subckt pfd a\n.ends\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    assert spice.cell_file("pfd") == tmp_path / "build/extracted/pfd.spice"
