#!/usr/bin/env python3
"""deslo's command benches, model and loop, in one script.

    python3 benches/deslo.py model          (signoff bench model; also make loop)
    python3 benches/deslo.py loop           (signoff bench loop)
    python3 benches/deslo.py deck FILE [--corner tt] [--set name=value ...]
                                            one block deck at one corner, while designing

Running deslo's plain ngspice decks at a corner.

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
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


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


def own_header(corner, path):
    """The model header for a corner, for runs outside signoff."""
    c = check_corner(corner)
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


def own_netlist(path):
    """Every listed leaf cell, in the order signoff/deslo.toml gives."""
    text = ["* The listed cells of deslo, read from blocks/"]
    for cell in cells():
        text.append((ROOT / "blocks" / f"{cell}.spice").read_text())
    path.write_text("\n".join(text) + "\n")
    return path


def inputs(corner, workdir):
    """Header and netlist: signoff's where this run is signoff's corner, else our own."""
    workdir.mkdir(parents=True, exist_ok=True)
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_CORNER") == corner:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        netlist.read_text()  # the netlist is what is simulated: it must be there
        return header, netlist
    return own_header(corner, workdir / "header.spice"), own_netlist(workdir / "cells.spice")


def vdd_of(corner):
    return float(check_corner(corner)["vdd"])


def compose(deck, header, netlist, params=None, extra=""):
    """The deck with header and netlist in front, $ROOT filled in and params set."""
    text = deck.read_text() if isinstance(deck, Path) else deck
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), text)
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


def run(deck, corner, workdir, params=None, extra="", timeout=3600, want=()):
    """Run one deck at one corner in its own folder; return the printed figures.

    Fails (BenchError) on an ngspice error, a time-out, or a figure in `want`
    that was not printed or is not a number.
    """
    workdir = Path(workdir)
    header, netlist = inputs(corner, workdir)
    name = Path(deck).stem if isinstance(deck, Path) else "deck"
    text = compose(deck, header, netlist, params, extra)
    spfile = workdir / f"{name}.sp"
    spfile.write_text(text)
    shutil.copy(SPICEINIT, workdir / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    log = workdir / f"{name}.log"
    try:
        proc = subprocess.run(["ngspice", "-b", spfile.name], cwd=workdir, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"{spfile}: ngspice timed out after {timeout} s") from exc
    log.write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    figures = {}
    for line in proc.stdout.splitlines():
        m = FIGURE.match(line)
        if m:
            figures[m[1]] = float(m[2])
    bad = [l for l in (proc.stdout + proc.stderr).splitlines()
           if re.search(r"(?i)^\s*error|fatal|aborted|timestep too small|no such vector|singular matrix", l)]
    if proc.returncode != 0 or bad:
        raise BenchError(f"{spfile}: ngspice failed (exit {proc.returncode}): {'; '.join(bad[:3])}; see {log}")
    missing = [w for w in want if w not in figures or not math.isfinite(figures[w])]
    if missing:
        raise BenchError(f"{spfile}: no number printed for {', '.join(missing)}; see {log}")
    return figures


def main(argv=None):
    import argparse
    import sys
    ap = argparse.ArgumentParser(description="deslo's benches")
    sub = ap.add_subparsers(dest="cmd", required=True)
    d = sub.add_parser("deck", help="run one deck at one corner")
    d.add_argument("deck")
    d.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    d.add_argument("--set", action="append", default=[], help="name=value for a .param line")
    d.add_argument("--dir", default=None, help="run folder (default build/run/DECK/CORNER)")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "deck":
            deck = Path(args.deck).resolve()
            params = dict(kv.split("=", 1) for kv in args.set)
            workdir = Path(args.dir) if args.dir else ROOT / "build/run" / deck.stem / args.corner
            figures = run(deck, args.corner, workdir, params)
            for k, v in figures.items():
                print(f"{k} = {v:.6g}")
            if not figures:
                raise BenchError(f"{deck} printed no figure; see {workdir}")
    except BenchError as exc:
        print(f"deslo: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
