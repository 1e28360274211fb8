"""The loaded tank's grid bench (benches/osc.sp) reads each point in a window at the end of
its hold. These tests check, from the deck's own text, that every window sits where the
control voltage and the band bits hold the point it names, and that a deck whose schedule
and slots disagree, or whose first window comes before the tank's bias has settled from
start-up, is refused."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/osc.sp"
PCT = [15, 25, 35, 45, 50, 55, 65, 75, 85]
SETTLE = 0.5e-9          # at least this long between a step and its window
# no window before this: vbp (46 kohm) and the varactor taps (50 kohm) settle from start-up;
# at ss a tank read 0.27 % low 16 ns after start, within 0.04 % from 110 ns on
WARMUP = 108e-9


class ScheduleError(ValueError):
    pass


def _joined(text):
    return re.sub(r"\n\+", " ", text)


def _pwl(text, name):
    m = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+pwl\(([^)]*)\)", _joined(text))
    if not m:
        raise ScheduleError(f"no pwl source {name}")
    toks = m[1].split()
    if len(toks) % 2:
        raise ScheduleError(f"{name}: odd number of pwl values")
    pts = []
    for t, v in zip(toks[::2], toks[1::2]):
        t = float(t[:-1]) * 1e-9 if t.endswith("n") else float(t)
        pts.append((t, v))
    return pts


def _level(pts, t0, t1):
    """The one value a pwl holds over [t0, t1], or None where it moves."""
    before = [v for t, v in pts if t <= t0]
    inside = [v for t, v in pts if t0 < t < t1]
    if not before:
        return None
    vals = {before[-1], *inside}
    return vals.pop() if len(vals) == 1 else None


def _values(text, name):
    m = re.search(rf"(?m)^compose {name} values (.*)$", text)
    if not m:
        raise ScheduleError(f"no slot list {name}")
    return [float(x) for x in m[1].split()]


def check(text):
    """Raise ScheduleError unless every slot's window sits on the point it names."""
    se, sg, sk = _values(text, "se"), _values(text, "sg"), _values(text, "sk")
    if not len(se) == len(sg) == len(sk) == 72:
        raise ScheduleError(f"slots: {len(se)} ends, {len(sg)} codes, {len(sk)} points; 72 wanted")
    m = re.search(r"(?m)^let twin = (\S+)", text)
    if not m:
        raise ScheduleError("no window length")
    twin = float(m[1])
    if any(b <= a for a, b in zip(se, se[1:])):
        raise ScheduleError("slot ends are not increasing")
    if se[0] - twin < WARMUP:
        raise ScheduleError(f"first window at {(se[0] - twin) * 1e9:.1f} ns, before the bias settles")
    m = re.search(r"(?m)^tran \S+ (\S+)", text)
    if not m or float(m[1].rstrip("n")) * 1e-9 < se[-1]:
        raise ScheduleError("the run stops before the last slot")
    codes = [int(c) for c in sg[::9]]
    if sorted(codes) != list(range(8)):
        raise ScheduleError(f"band codes {codes}: each of 0-7 once wanted")
    for a, b in zip(codes, codes[1:]):
        if bin(a ^ b).count("1") != 1:
            raise ScheduleError(f"band code {a} -> {b} switches more than one bit")
    vc = _pwl(text, "Vc")
    bits = [_pwl(text, f"Vb{i}") for i in range(3)]
    for i, (end, code, k) in enumerate(zip(se, sg, sk)):
        t0 = end - twin - SETTLE
        want = f"{{{PCT[int(k)] / 100:.2f}*vreg}}"
        if _level(vc, t0, end) != want:
            raise ScheduleError(f"slot {i}: VCTRL is not {want} over its window")
        for j, pts in enumerate(bits):
            lv = _level(pts, t0, end)
            on = (int(code) >> j) & 1
            if lv != ("{vdd}" if on else "0"):
                raise ScheduleError(f"slot {i}: bit B{j} is not {on} over its window")
    return True


def test_bench_schedule_holds():
    assert check(DECK.read_text())


def test_shifted_slot_is_refused():
    text = DECK.read_text()
    se = re.search(r"(?m)^compose se values (.*)$", text)[1].split()
    se[10] = f"{float(se[10]) + 1.0e-9:.4e}"
    bad = re.sub(r"(?m)^compose se values .*$", "compose se values " + " ".join(se), text)
    with pytest.raises(ScheduleError):
        check(bad)


def test_swapped_band_codes_are_refused():
    text = DECK.read_text()
    sg = re.search(r"(?m)^compose sg values (.*)$", text)[1].split()
    sg[9:18], sg[18:27] = sg[18:27], sg[9:18]
    bad = re.sub(r"(?m)^compose sg values .*$", "compose sg values " + " ".join(sg), text)
    with pytest.raises(ScheduleError):
        check(bad)


def test_missing_slot_list_is_refused():
    bad = re.sub(r"(?m)^compose sk values .*$", "", DECK.read_text())
    with pytest.raises(ScheduleError):
        check(bad)


def test_short_run_is_refused():
    bad = re.sub(r"(?m)^tran (\S+) (\S+)", r"tran \1 100n", DECK.read_text())
    with pytest.raises(ScheduleError):
        check(bad)


def test_first_window_before_warmup_is_refused():
    # the earlier schedule: the first band's 15 % point read 10 ns after start
    text = DECK.read_text()
    se = re.search(r"(?m)^compose se values (.*)$", text)[1].split()
    se[0] = "1.0000e-08"
    bad = re.sub(r"(?m)^compose se values .*$", "compose se values " + " ".join(se), text)
    with pytest.raises(ScheduleError, match="before the bias settles"):
        check(bad)


def test_warmup_held_at_the_first_point():
    # a first hold of the right length, but VCTRL at 25 % instead of 15 % over the first window
    text = DECK.read_text()
    bad = text.replace("Vc vctrl 0 pwl(0 {0.15*vreg} 110.000n {0.15*vreg}",
                       "Vc vctrl 0 pwl(0 {0.25*vreg} 110.000n {0.25*vreg}")
    assert bad != text
    with pytest.raises(ScheduleError, match="slot 0"):
        check(bad)
