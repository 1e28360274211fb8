#!/usr/bin/env python3
"""How well the drawn detector's REF and DIV paths mirror each other: the wiring
capacitance (Magic's C-only extraction, the Cw lines of build/extracted/pfd.spice) of each
REF-path net against its DIV-path twin.

    python3 layout/mirror.py [build/extracted/pfd.spice]

Prints mirror_NET_ff (REF side, DIV side) per pair and mirror_worst_ff, the largest
difference. REFI is left out: it also drives the toggle clock's NAND (blocks/pfd.spice),
which DIVI does not, so their loads differ by design."""
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# REF path net, its DIV path twin (blocks/pfd.spice)
PAIRS = [("refb", "divb"), ("rd1", "dd1"), ("rd2", "dd2"), ("rd3", "dd3"), ("rpx", "dpx"),
         ("sb", "rb"), ("s", "r")]
UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
CAP = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([a-zA-Z]?)\s*$")


class MirrorError(RuntimeError):
    pass


def wiring_caps(text):
    """Total wiring capacitance on each net, F, from a netlist's capacitor lines."""
    caps = defaultdict(float)
    seen = 0
    for line in text.splitlines():
        if not line[:1] in ("C", "c"):
            continue
        m = CAP.match(line.strip())
        if not m:
            raise MirrorError(f"unread capacitor line: {line.strip()}")
        a, b, value, unit = m.groups()
        if unit.lower() not in UNITS:
            raise MirrorError(f"unknown unit '{unit}' in: {line.strip()}")
        c = float(value) * UNITS[unit.lower()]
        caps[a.lower()] += c
        caps[b.lower()] += c
        seen += 1
    if not seen:
        raise MirrorError("no capacitor in the netlist: not a C extraction")
    return caps


def mirror(caps, pairs=PAIRS):
    """[(ref net, div net, ref F, div F)]; a net with no capacitance at all is missing."""
    out = []
    for a, b in pairs:
        for n in (a, b):
            if caps.get(n, 0.0) <= 0.0:
                raise MirrorError(f"net {n} has no wiring capacitance: not in the extraction")
        out.append((a, b, caps[a], caps[b]))
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0]) if argv else ROOT / "build/extracted/pfd.spice"
    try:
        rows = mirror(wiring_caps(path.read_text()))
    except (OSError, MirrorError) as exc:
        print(f"mirror: {exc}", file=sys.stderr)
        return 1
    for a, b, ca, cb in rows:
        print(f"mirror_{a}_{b}_ff = {ca * 1e15:.3f} {cb * 1e15:.3f}")
    worst = max(abs(ca - cb) for _, _, ca, cb in rows)
    print(f"mirror_worst_ff = {worst * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
