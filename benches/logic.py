#!/usr/bin/env python3
"""logic - deslo_ctrl's command bench: its SystemVerilog bench in the loop's equations and
its reset test, both in Icarus.

    python3 benches/logic.py [--case NAME ...]

Builds in $SIGNOFF_DIR when set, else build/tests/logic/; each run's log is kept there.
Prints `failures = N` and `reset_unknown_outputs = N`; exits non-zero when a compile or a
run fails or a figure is missing or garbled.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ["tests/tb_deslo_ctrl.sv", "tests/loop_model.sv"]
RESET = ["tests/tb_reset.sv"]


class BenchError(Exception):
    pass


def figure(text, name):
    """The one integer of `name = N` in text; a missing, garbled or repeated line is an error."""
    found = []
    for line in text.splitlines():
        s = line.strip()
        if not re.match(rf"{re.escape(name)}\b", s):
            continue
        m = re.fullmatch(rf"{re.escape(name)} = (\d+)", s)
        if not m:
            raise BenchError(f"garbled line for {name}: {line!r}")
        found.append(int(m[1]))
    if not found:
        raise BenchError(f"no line '{name} = N'")
    if len(found) > 1:
        raise BenchError(f"{len(found)} lines for {name}")
    return found[0]


def rtl_sources(root):
    files = sorted((root / "rtl").glob("*.sv"))
    if not files:
        raise BenchError(f"no SystemVerilog under {root / 'rtl'}")
    return [str(f) for f in files]


def compile_tb(root, top, sources, out):
    cmd = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(out), "-s", top,
           *[str(root / s) for s in sources], *rtl_sources(root)]
    try:
        proc = subprocess.run(cmd, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as err:
        raise BenchError(f"{top}: iverilog did not run: {err}") from err
    if proc.returncode != 0 or not out.exists():
        raise BenchError(f"{top}: compile failed (exit {proc.returncode}):\n{proc.stdout}{proc.stderr}")


def run_vvp(vvp, args, log, timeout):
    try:
        proc = subprocess.run(["vvp", "-n", str(vvp), *args], capture_output=True, text=True,
                              timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as err:
        raise BenchError(f"{vvp.name}: run did not finish: {err}") from err
    log.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise BenchError(f"{vvp.name}: run failed (exit {proc.returncode}), log {log}")
    return proc.stdout


def bench(root, work, cases=None):
    """(failures, reset_unknown_outputs) of the tree at root, built in work."""
    work.mkdir(parents=True, exist_ok=True)
    tb = work / "tb_deslo_ctrl.vvp"
    rs = work / "tb_reset.vvp"
    for f in (tb, rs):
        f.unlink(missing_ok=True)
    compile_tb(root, "tb_deslo_ctrl", BENCH, tb)
    compile_tb(root, "tb_reset", RESET, rs)
    failures = 0
    for case in (cases or [None]):
        args = [f"+case={case}"] if case else []
        tag = case or "all"
        out = run_vvp(tb, args, work / f"tb_deslo_ctrl_{tag}.log", 900)
        sys.stderr.write(out)
        failures += figure(out, "failures")
    out = run_vvp(rs, [], work / "tb_reset.log", 300)
    sys.stderr.write(out)
    unknown = figure(out, "reset_unknown_outputs")
    return failures, unknown


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--case", action="append", help="one case of the bench (repeatable); default all")
    args = ap.parse_args(argv)
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build/tests/logic"
    try:
        failures, unknown = bench(ROOT, work, args.case)
    except BenchError as err:
        print(f"logic: {err}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
