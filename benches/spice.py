#!/usr/bin/env python3
"""Run one of deslo's plain ngspice decks at a corner.

    python3 benches/spice.py DECK --corner tt|ss|ff [--set name=value ...] [--dir D]
        [--process P] [--temp T] [--vdd V] [--res R] [--cap C] [--hbt H]

A deck in benches/ is written as signoff reads one: a title line, the cells
instantiated by name, parents (mmd, deslo) pulled in with
`.include $ROOT/blocks/NAME.spice`, supplies from {vdd}, figures printed as
`name = number`. Here the deck gets the corner's model header and the cells'
netlist in front of it: under signoff run those are $SIGNOFF_HEADER and
$SIGNOFF_NETLIST; while designing they are written from the corner table of
signoff/deslo.limits.toml and the cells listed in signoff/deslo.toml.
"""
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
# A figure is an echoed `name = number` line, one space each side; ngspice's own meas
# printout pads the name with spaces and is not read as a figure.
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+|nan|inf|-inf)\s*$")


class BenchError(RuntimeError):
    """A simulation that failed or printed no figure: never a pass."""


def corner_table():
    """The corners of the locked limits file, by name."""
    limits = tomllib.loads((ROOT / "signoff/deslo.limits.toml").read_text())
    return {c["name"]: c for c in limits["corner"]}


def check_corner(name):
    table = corner_table()
    if name not in table:
        raise BenchError(f"unknown corner '{name}': the corners are {', '.join(table)}")
    return table[name]


def cells():
    """The leaf cells that signoff/deslo.toml lists."""
    conf = tomllib.loads((ROOT / "signoff/deslo.toml").read_text())
    return conf["library"]["cells"]


def drawn():
    """The cells that signoff/deslo.toml gives a layout: their extracted netlist is simulated."""
    conf = tomllib.loads((ROOT / "signoff/deslo.toml").read_text())
    return [c["name"] for c in conf.get("cell", []) if c.get("layout")]


def cell_file(cell):
    """A cell's netlist outside signoff: the extraction of a drawn cell (make layout writes
    it), else its schematic."""
    if cell in drawn():
        f = ROOT / "build/extracted" / f"{cell}.spice"
        if not f.exists():
            raise BenchError(f"{cell} is drawn, and build/extracted/{cell}.spice is missing: run make layout-extract")
        return f
    return ROOT / "blocks" / f"{cell}.spice"


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I | re.M)


# A crossing of the corners for a run outside signoff (the `deck` command's --process,
# --temp, --vdd, --res, --cap, --hbt): e.g. slow devices at -40 C, or the kit's R and C
# corner against the transistor corner opposite. Empty: the corner as the limits give it.
CROSSING = {}


def own_header(corner, path):
    """The model header for a corner, for runs outside signoff."""
    c = dict(check_corner(corner))
    c.update(CROSSING)
    p, res, cap, hbt = c["process"], c.get("res", "typ"), c.get("cap", "typ"), c.get("hbt", "typ")
    lines = [f"* {corner}",
             f".lib {MODELS}/cornerMOSlv.lib mos_{p}",
             f".lib {MODELS}/cornerMOShv.lib mos_{p}",
             f".lib {MODELS}/cornerRES.lib res_{res}",
             f".lib {MODELS}/cornerCAP.lib cap_{cap}",
             f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
             f".lib {MODELS}/cornerDIO.lib dio_{p}",
             f".temp {c['temp']}",
             f".param vdd={c['vdd']}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def own_netlist(path, partial=False):
    """Every listed leaf cell, in the order signoff/deslo.toml gives.

    partial=True (the `deck` command, while blocks are still being written)
    leaves out a cell whose file is not there yet and says so on stderr; the
    model and loop benches never do.
    """
    text = ["* The listed cells of deslo, read from blocks/ (a drawn cell from build/extracted/)"]
    for cell in cells():
        try:
            f = cell_file(cell)
        except BenchError as exc:
            if not partial:
                raise
            print(f"deslo: note: {exc}; left out", file=sys.stderr)
            continue
        if not f.exists() and not partial:
            raise BenchError(f"{f.relative_to(ROOT)} is missing")
        if partial and not f.exists():
            print(f"deslo: note: {f.relative_to(ROOT)} is not written yet; left out", file=sys.stderr)
            continue
        text.append(f.read_text())
    path.write_text("\n".join(text) + "\n")
    return path


def inputs(corner, workdir, partial=False):
    """Header and netlist: signoff's where this run is signoff's corner, else our own."""
    workdir.mkdir(parents=True, exist_ok=True)
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_CORNER") == corner:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        given = {n.lower() for n in SUBCKT.findall(netlist.read_text())}
        # A configuration that lists fewer cells than deslo (the drawn detector's) gets the
        # rest of the loop's cells from their schematics, after signoff's netlist.
        rest = [c for c in cells() if c.lower() not in given]
        if not rest:
            return header, netlist
        text = [f".include {netlist}", "* deslo's other cells, from their schematics"]
        text += [(ROOT / "blocks" / f"{c}.spice").read_text() for c in rest]
        full = workdir / "cells.spice"
        full.write_text("\n".join(text) + "\n")
        return header, full
    return own_header(corner, workdir / "header.spice"), own_netlist(workdir / "cells.spice", partial)


def vdd_of(corner):
    return float(CROSSING.get("vdd", check_corner(corner)["vdd"]))


def inline(text, seen=()):
    """$ROOT filled in, and the project's own .include files read in (so that a $ROOT inside
    them, e.g. the modulator's compiled model, is filled in too), as signoff does."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), text)
    out = []
    for line in text.split("\n"):
        m = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if m and Path(m[1]).is_absolute() and Path(m[1]).resolve().is_relative_to(ROOT):
            path = Path(m[1]).resolve()
            if path in seen:
                continue
            out.append(f"* --- {path.relative_to(ROOT)} ---")
            out.append(inline(path.read_text(), (*seen, path)))
            continue
        out.append(line)
    return "\n".join(out)


def compose(deck, header, netlist, params=None, extra=""):
    """The deck with header and netlist in front, $ROOT filled in and params set."""
    text = deck.read_text() if isinstance(deck, Path) else deck
    text = inline(text)
    lines = text.split("\n")
    title, body = lines[0], lines[1:]
    for name, value in (params or {}).items():
        pat = re.compile(rf"^\s*\.param\s+{name}\s*=", re.I)
        hits = [i for i, line in enumerate(body) if pat.match(line)]
        if not hits:
            raise BenchError(f"{deck}: no '.param {name}=' line to set")
        for i in hits:
            body[i] = f".param {name}={value}"
    return "\n".join([title, f".include {header}", f".include {netlist}", extra] + body)


def run(deck, corner, workdir, params=None, extra="", timeout=3600, want=(), partial=False):
    """Run one deck at one corner in its own folder; return the printed figures.

    Fails (BenchError) on an ngspice error, a time-out, or a figure in `want`
    that was not printed or is not a number.
    """
    workdir = Path(workdir).resolve()
    header, netlist = inputs(corner, workdir, partial)
    name = Path(deck).stem if isinstance(deck, Path) else "deck"
    text = compose(deck, header, netlist, params, extra)
    spfile = workdir / f"{name}.sp"
    spfile.write_text(text)
    if "mash_cosim.vvp" in text:
        # ngspice lowercases a .model's strings, so d_cosim's compiled modulator is given by a
        # path relative to the run folder, and copied here
        vvp = ROOT / "build/cosim/mash_cosim.vvp"
        if not vvp.exists():
            raise BenchError("build/cosim/mash_cosim.vvp is missing: run `make cosim` first")
        shutil.copy(vvp, workdir / "mash_cosim.vvp")
    shutil.copy(SPICEINIT, workdir / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    log = workdir / f"{name}.log"
    err = workdir / f"{name}.stderr"
    with open(log, "w") as out, open(err, "w") as errf:
        try:
            proc = subprocess.run(["ngspice", "-b", spfile.name], cwd=workdir, env=env,
                                  stdout=out, stderr=errf, text=True, timeout=timeout)
        except subprocess.TimeoutExpired as exc:
            raise BenchError(f"{spfile}: ngspice timed out after {timeout} s") from exc
    proc.stdout = log.read_text(errors="replace")
    proc.stderr = err.read_text(errors="replace")
    figures = {}
    for line in proc.stdout.splitlines():
        m = FIGURE.match(line)
        if m:
            figures[m[1]] = float(m[2])
    bad = [l for l in (proc.stdout + proc.stderr).splitlines()
           if re.search(r"(?i)^\s*error|fatal|aborted|timestep too small|no such vector|unable to open input file|mismatched xspice/co-simulator", l)]
    if proc.returncode != 0 or bad:
        raise BenchError(f"{spfile}: ngspice failed (exit {proc.returncode}): {'; '.join(bad[:3])}; see {log}")
    missing = [w for w in want if w not in figures or not math.isfinite(figures[w])]
    if missing:
        raise BenchError(f"{spfile}: no number printed for {', '.join(missing)}; see {log}")
    return figures



def workroot(corner, bench):
    """The run folder: signoff's $SIGNOFF_DIR under signoff, else build/bench/BENCH/CORNER."""
    if os.environ.get("SIGNOFF_DIR") and os.environ.get("SIGNOFF_CORNER") == corner:
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build/bench" / bench / corner


def deck_path(name):
    path = ROOT / "benches" / f"{name}.sp"
    if not path.exists():
        raise BenchError(f"benches/{name}.sp is missing")
    return path


def has_param(path, name):
    return re.search(rf"(?im)^\s*\.param\s+{name}\s*=", path.read_text()) is not None



def read_data(path):
    import numpy as np
    with open(path) as fh:
        names = fh.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {n: data[:, i] for i, n in enumerate(names)}


def read_raw(path):
    """{vector: array} from ngspice's binary raw file of one real analysis (the last plot)."""
    import numpy as np
    blob = Path(path).read_bytes()
    plots, pos = [], 0
    while pos < len(blob):
        end = blob.find(b"Binary:\n", pos)
        if end < 0:
            break
        head = blob[pos:end].decode(errors="replace").split("\n")
        nvar = int(next(l for l in head if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in head if l.startswith("No. Points:")).split(":")[1])
        flags = next((l for l in head if l.startswith("Flags:")), "")
        if "complex" in flags:
            raise BenchError(f"{path}: a complex plot; only real analyses are read")
        i = next(k for k, l in enumerate(head) if l.startswith("Variables:"))
        names = [head[i + 1 + k].split()[1] for k in range(nvar)]
        start = end + len(b"Binary:\n")
        size = nvar * npts * 8
        data = np.frombuffer(blob[start:start + size], dtype="<f8")
        if data.size != nvar * npts:
            raise BenchError(f"{path}: the raw file is cut short ({data.size} of {nvar * npts} values)")
        plots.append({n.lower(): data[k::nvar].copy() for k, n in enumerate(names)})
        pos = start + size
    if not plots:
        raise BenchError(f"{path}: no binary plot in the raw file")
    return plots[-1]


def rising_edges(t, v, level):
    """Times where v crosses level upward, by linear interpolation."""
    import numpy as np
    above = v >= level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)



def emit(name, value, fmt="{:.6g}"):
    """One figure, as signoff reads it: `name = number`."""
    print(f"{name} = {fmt.format(value)}", flush=True)


def note(text):
    print(f"deslo: {text}", file=sys.stderr, flush=True)



CHOICES = {"process": ("tt", "ss", "ff", "sf", "fs"), "res": ("typ", "bcs", "wcs"),
           "cap": ("typ", "bcs", "wcs"), "hbt": ("typ", "bcs", "wcs")}
RANGES = {"temp": (-40.0, 125.0), "vdd": (1.12, 1.26)}   # 1.12 V: the trough of 20 mV of ripple on 1.14 V


def set_crossing(args):
    """CROSSING from the command line's --process ... --hbt; a bad value changes nothing."""
    new = {}
    for key, allowed in CHOICES.items():
        val = getattr(args, key, None)
        if val is not None:
            if val not in allowed:
                raise BenchError(f"--{key} {val}: give one of {', '.join(allowed)}")
            new[key] = val
    for key, (lo, hi) in RANGES.items():
        val = getattr(args, key, None)
        if val is not None:
            try:
                v = float(val)
            except ValueError:
                raise BenchError(f"--{key} {val}: not a number") from None
            if not lo <= v <= hi:
                raise BenchError(f"--{key} {val}: the supply and temperature range is {lo} to {hi}")
            new[key] = v
    CROSSING.clear()
    CROSSING.update(new)


def deck_arguments(parser):
    """The deck command's arguments (here and in benches/deslo.py deck)."""
    parser.add_argument("deck")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--set", action="append", default=[], help="name=value for a .param line")
    parser.add_argument("--dir", default=None, help="run folder (default build/run/DECK/CORNER)")
    for key in ("process", "temp", "vdd", "res", "cap", "hbt"):
        parser.add_argument(f"--{key}", default=None, help=f"crossing: {key} other than the corner's")


def run_deck(args):
    """One deck at one corner: print its figures; a deck that prints none fails."""
    check_corner(args.corner)
    set_crossing(args)
    deck = Path(args.deck).resolve()
    if not deck.is_file():
        raise BenchError(f"no deck {args.deck} (give its path, e.g. benches/osc_point.sp)")
    params = {}
    for kv in args.set:
        if "=" not in kv:
            raise BenchError(f"--set {kv}: give name=value")
        k, v = kv.split("=", 1)
        params[k] = v
    workdir = Path(args.dir) if args.dir else ROOT / "build/run" / deck.stem / args.corner
    figures = run(deck, args.corner, workdir, params, partial=True)
    for k, v in figures.items():
        print(f"{k} = {v:.6g}")
    if not figures:
        raise BenchError(f"{deck} printed no figure; see {workdir}")


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="run one deck at one corner")
    deck_arguments(ap)
    args = ap.parse_args(argv)
    try:
        run_deck(args)
    except BenchError as exc:
        print(f"deslo: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
