"""Known answers for layout/mirror.py, the REF/DIV mirror of the drawn detector's wiring
capacitance, on a made-up extraction (tests/cases/pfd_mirror_case.spice): a cap between two
mirrored nets counts on both, units f and p and plain floats agree, the worst pair is found
whichever side is larger, and a missing net or an unread line fails."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import mirror  # noqa: E402

CASE = (ROOT / "tests/cases/pfd_mirror_case.spice").read_text()


def test_case_values():
    rows = {a: (ca, cb) for a, _, ca, cb in mirror.mirror(mirror.wiring_caps(CASE))}
    assert rows["refb"] == pytest.approx((1e-15, 1e-15))
    assert rows["rd2"] == pytest.approx((2e-15, 2e-15))       # two caps on rd2 add up
    assert rows["rd3"] == pytest.approx((2e-15, 2e-15))       # the shared 0.5f counts on both
    assert rows["sb"] == pytest.approx((6e-15, 3e-15))        # 3e-3p is 3 fF


def test_worst_pair_either_way(capsys):
    assert mirror.main([str(ROOT / "tests/cases/pfd_mirror_case.spice")]) == 0
    out = capsys.readouterr().out
    assert "mirror_worst_ff = 3.000" in out
    swapped = CASE.replace("Cw12 sb VSS 6f", "Cw12 sb VSS 3f").replace("Cw13 rb VSS 3e-3p", "Cw13 rb VSS 6f")
    caps = mirror.wiring_caps(swapped)
    worst = max(abs(ca - cb) for _, _, ca, cb in mirror.mirror(caps))
    assert worst == pytest.approx(3e-15)


def test_a_missing_net_fails():
    with pytest.raises(mirror.MirrorError, match="dpx"):
        mirror.mirror(mirror.wiring_caps(CASE.replace("Cw11 dpx VSS 0.4f\n", "")))


def test_an_unread_line_or_no_caps_fails(tmp_path):
    with pytest.raises(mirror.MirrorError, match="unread"):
        mirror.wiring_caps(CASE.replace("Cw0 refb VSS 1.0f", "Cw0 refb VSS one"))
    with pytest.raises(mirror.MirrorError, match="no capacitor"):
        mirror.wiring_caps(".subckt pfd a\n.ends\n")
    assert mirror.main([str(tmp_path / "none.spice")]) == 1


def test_the_drawn_detector_mirrors():
    # the extraction make layout-extract writes (make test makes it first): the mirrored
    # nets' wiring within 1 fF of each other (0.56 fF on SB/RB when this was written)
    path = ROOT / "build/extracted/pfd.spice"
    assert path.exists(), "build/extracted/pfd.spice is missing: run make layout-extract"
    rows = mirror.mirror(mirror.wiring_caps(path.read_text()))
    for a, b, ca, cb in rows:
        assert abs(ca - cb) < 1e-15, f"{a} {ca * 1e15:.2f} fF against {b} {cb * 1e15:.2f} fF"
