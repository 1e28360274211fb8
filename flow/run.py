#!/usr/bin/env python3
"""flow - deslo_ctrl from RTL to a routed block, as a command bench.

    python3 flow/run.py

Takes rtl/*.sv (top deslo_ctrl) through OpenROAD-flow-scripts in $FLOW_HOME on the kit's
ihp-sg13g2 platform (flow/config.mk, flow/constraint.sdc), times the routed block at the slow
corner for setup and at the fast corner for hold, one corner a session (flow/sta.tcl), and runs
the kit's KLayout DRC and LVS on its GDS. Works in $SIGNOFF_DIR when set, else in build/flow/;
every run empties its folder's flow outputs first. Two threads throughout.

Prints `setup_slack_ns = X`, `hold_slack_ns = X`, `drc_violations = N`, `lvs_errors = N`, the
block's `core_area_um2`, `cell_area_um2` and `cell_count`, and note lines. Exits non-zero when a
step fails, a report is missing or a line does not parse; a figure whose step did not run is
never printed.
"""
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
SDC = FLOW / "constraint.sdc"
THREADS = 2
DESIGN = "deslo_ctrl"
# the corner each figure is read at: Liberty of the platform, extraction rules of the kit
CORNERS = {
    "slow": ("lib/sg13g2_stdcell_slow_1p08V_125C.lib", "ihp-sg13g2.max.magic.rules"),
    "fast": ("lib/sg13g2_stdcell_fast_1p32V_m40C.lib", "ihp-sg13g2.min.magic.rules"),
}


class FlowError(Exception):
    pass


# ---- Parsers (tests/test_flow.py has a known-answer case for each)

SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack\s+\((MET|VIOLATED)\)\s*$")


def worst_slack(text, what="report"):
    """The least slack of an OpenSTA report_checks report, in its time unit (ns here).

    Every 'X slack (MET)' or 'X slack (VIOLATED)' line is read; a line that names slack in
    another form, a sign that disagrees with MET/VIOLATED, or a report with no path is an error.
    """
    found = []
    for line in text.splitlines():
        if "slack" not in line or "slack_" in line:
            continue
        m = SLACK_LINE.match(line)
        if not m:
            raise FlowError(f"{what}: unparsed slack line: {line.strip()!r}")
        value = float(m[1])
        if (value < 0) != (m[2] == "VIOLATED"):
            raise FlowError(f"{what}: slack {value} marked {m[2]}")
        found.append(value)
    if not found:
        raise FlowError(f"{what}: no path with a slack")
    return min(found)


def drc_violations(paths):
    """Violations in KLayout report databases (.lyrdb): the items of every file, summed.

    No file, a file that is not a report database, or one without its items section is an error.
    """
    paths = list(paths)
    if not paths:
        raise FlowError("DRC: no report database (.lyrdb)")
    total = 0
    for path in paths:
        try:
            root = ET.parse(path).getroot()
        except (OSError, ET.ParseError) as err:
            raise FlowError(f"DRC: {path}: not a report database: {err}") from err
        if root.tag != "report-database":
            raise FlowError(f"DRC: {path}: root <{root.tag}>, not <report-database>")
        items = root.find("items")
        if items is None:
            raise FlowError(f"DRC: {path}: no <items> section")
        total += len(items.findall("item"))
    return total


LVS_KEYS = {"circuit": "X", "net": "N", "pin": "P", "device": "D", "xref": "Z", "log": "L",
            "entry": "M", "description": "B"}
LVS_STATUS = {"mismatch": "0", "match": "1", "nomatch": "X", "warning": "W", "skipped": "S"}
LVS_TOKEN = re.compile(r"""\s*(?:([^\s(),'"]+)\(|(\()|(\))|'((?:[^'\\]|\\.)*)'|"((?:[^"\\]|\\.)*)"|([^\s(),'"]+)|(,))""")


def lvs_tree(text):
    """The nested lists of an LVS database's text (KLayout's lvsdb format): each 'KEY(...)' is a
    list [KEY, ...], each bare '(...)' a list [None, ...], names and numbers are strings."""
    top = [None]
    stack = [top]
    pos = 0
    while pos < len(text):
        m = LVS_TOKEN.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip() == "":
                break
            raise FlowError(f"LVS: unreadable database text at {text[pos:pos + 40]!r}")
        pos = m.end()
        keyed, bare, close, q1, q2, word = m[1], m[2], m[3], m[4], m[5], m[6]
        if keyed is not None or bare:
            node = [keyed]
            stack[-1].append(node)
            stack.append(node)
        elif close:
            if len(stack) < 2:
                raise FlowError("LVS: unbalanced ')' in the database")
            stack.pop()
        elif word is not None or q1 is not None or q2 is not None:
            stack[-1].append(word if word is not None else (q1 if q1 is not None else q2))
    if len(stack) != 1:
        raise FlowError("LVS: the database ends inside a section (truncated)")
    return top[1:]


def lvs_errors(lvsdb_text, verdict_text):
    """Mismatches of an LVS run: from the cross-reference section of its database (.lvsdb), every
    circuit pair, net, pin, device and subcircuit that the comparison calls a mismatch, left
    without a partner or skipped, and every device matched with different parameters.

    verdict_text is the comparison's log: its 'Netlists match' or 'Netlists don't match' must
    agree with the count. A database without its cross-reference, an entry without a status or
    a log without a verdict is an error.
    """
    if not lvsdb_text.startswith("#%lvsdb-klayout"):
        raise FlowError("LVS: not a KLayout LVS database (no '#%lvsdb-klayout' header)")
    # the top-level cross-reference section: 'Z(' (short form) or 'xref(' at the line's start
    m = re.search(r"(?m)^(Z|xref)\(", lvsdb_text)
    if not m:
        raise FlowError("LVS: the database has no cross-reference section: no comparison ran")
    tree = lvs_tree(lvsdb_text[m.start():])
    if len(tree) != 1 or not isinstance(tree[0], list) or LVS_KEYS.get(tree[0][0], tree[0][0]) != "Z":
        raise FlowError("LVS: the cross-reference section does not parse")

    def key(node):
        return LVS_KEYS.get(node[0], node[0]) if isinstance(node, list) else None

    def status(node):
        # two names or ids (a missing side is an empty pair of brackets) then the status
        sides = node[1:3]
        if len(sides) < 2 or not all(isinstance(x, str) or x == [None] for x in sides):
            raise FlowError(f"LVS: entry {key(node)} without its two sides: {node[:4]}")
        one_missing = [None] in sides
        tail = [w for w in node[3:] if isinstance(w, str)]
        if not tail:
            raise FlowError(f"LVS: entry {key(node)}({' '.join(str(x) for x in sides)}) has no status")
        code = LVS_STATUS.get(tail[0], tail[0])
        if code not in ("0", "1", "X", "W", "S"):
            raise FlowError(f"LVS: entry {key(node)} has an unknown status {tail[0]!r}")
        return code, one_missing

    errors = circuits = 0
    for circuit in tree[0][1:]:
        if key(circuit) != "X":
            continue
        circuits += 1
        code, missing = status(circuit)
        if code in ("0", "X", "S") or missing:
            errors += 1
        for part in circuit[1:]:
            if key(part) != "Z":
                continue
            for entry in part[1:]:
                kind = key(entry)
                if kind not in ("N", "P", "D", "X"):
                    continue
                code, missing = status(entry)
                if code in ("0", "X", "S") or missing or (kind == "D" and code == "W"):
                    errors += 1
    if not circuits:
        raise FlowError("LVS: the cross-reference section holds no circuit pair")
    says_match = "Netlists match" in verdict_text
    says_not = "Netlists don't match" in verdict_text
    if says_match == says_not:
        raise FlowError("LVS: the comparison's log gives no verdict (neither 'Netlists match' nor 'Netlists don't match')")
    if says_match != (errors == 0):
        raise FlowError(f"LVS: the log says {'match' if says_match else 'no match'} but the database counts {errors} mismatches")
    return errors


def read_text(path, what):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as err:
        raise FlowError(f"{what}: {path} is missing: {err}") from err


# ---- Steps

def run(cmd, log, env=None, cwd=None):
    """Run cmd with its output in log; a failure raises with the log's last lines."""
    log.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(log, "w") as fh:
        try:
            proc = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, env=env, cwd=cwd)
        except OSError as err:
            raise FlowError(f"{cmd[0]} did not start: {err}") from err
    if proc.returncode != 0:
        tail = "".join(read_text(log, "log").splitlines(True)[-20:])
        raise FlowError(f"{' '.join(map(str, cmd[:3]))} ... failed (exit {proc.returncode}), log {log}:\n{tail}")
    return time.monotonic() - start


def need_env(name):
    value = os.environ.get(name, "")
    if not value or not Path(value).is_dir():
        raise FlowError(f"${name} is not set to a folder ({value!r})")
    return Path(value)


def orfs(work, flow_home):
    """The stock flow from synthesis to the routed, filled GDS; its outputs under work/orfs."""
    home = work / "orfs"
    home.mkdir(parents=True)
    env = {k: v for k, v in os.environ.items()
           if k not in ("CORNER", "CORNERS", "LIB_FILES", "SDC_FILE", "VERILOG_FILES", "DESIGN_CONFIG",
                        "WORK_HOME", "FLOW_VARIANT", "PLATFORM", "DESIGN_NAME", "MAKEFLAGS", "MFLAGS")}
    env.update(TMPDIR="/tmp", DESLO_ROOT=str(ROOT), FLOW_HOME=str(flow_home))
    cmd = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
           f"WORK_HOME={home}", f"NUM_CORES={THREADS}", "finish"]
    seconds = run(cmd, work / "logs/orfs.log", env=env, cwd=home)
    results = home / "results/ihp-sg13g2" / DESIGN / "base"
    for name in ("6_final.odb", "6_final.gds", "6_final.v"):
        if not (results / name).is_file():
            raise FlowError(f"the flow ended without {results / name}")
    return results, seconds


def sta(work, results, corner, flow_home, pdk):
    """OpenSTA's reports of the routed block at one corner, in a session of its own."""
    lib, rules = CORNERS[corner]
    out = work / "sta" / corner
    out.mkdir(parents=True)
    env = dict(os.environ, DESLO_ODB=str(results / "6_final.odb"),
               DESLO_LIB=str(flow_home / "platforms/ihp-sg13g2" / lib),
               DESLO_RCX=str(pdk / "ihp-sg13g2/libs.tech/librelane/openrcx" / rules),
               DESLO_SDC=str(SDC), DESLO_OUT=str(out), TMPDIR="/tmp")
    for key in ("DESLO_LIB", "DESLO_RCX"):
        if not Path(env[key]).is_file():
            raise FlowError(f"{corner}: {env[key]} is missing")
    seconds = run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit",
                   str(FLOW / "sta.tcl")], work / f"logs/sta_{corner}.log", env=env, cwd=out.parent)
    if "sta.tcl: done" not in read_text(work / f"logs/sta_{corner}.log", "STA"):
        raise FlowError(f"{corner}: the timing session stopped early (log {work}/logs/sta_{corner}.log)")
    return out, seconds


def drc(work, results, pdk):
    """The kit's KLayout DRC (its default rule set) of the routed GDS: (violations, by rule)."""
    out = work / "drc"
    deck = pdk / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    cmd = [sys.executable, str(deck), f"--path={results / '6_final.gds'}", f"--topcell={DESIGN}",
           f"--mp={THREADS}", f"--density_thr={THREADS}", f"--run_dir={out}"]
    log = work / "logs/drc.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with open(log, "w") as fh:
        proc = subprocess.run(cmd, stdout=fh, stderr=subprocess.STDOUT, env=dict(os.environ, TMPDIR="/tmp"))
    seconds = time.monotonic() - start
    return drc_result(proc.returncode, sorted(out.glob("*_full.lyrdb")), read_text(log, "DRC log")), seconds


def drc_result(returncode, databases, log_text):
    """(violations, {rule: count}) of a run_drc.py run. It exits 1 when it finds violations, so
    its exit alone tells nothing: one full report database must be there, and a non-zero exit
    must come with violations in it and the deck's own 'Violations were detected' line."""
    if len(databases) != 1:
        raise FlowError(f"DRC: {len(databases)} full report databases (*_full.lyrdb), not one")
    total = drc_violations(databases)
    rules = drc_rules(databases[0])
    found = "Violations were detected" in log_text
    if returncode == 0 and (total or found):
        raise FlowError(f"DRC: exit 0 with {total} violations in the database")
    if returncode != 0 and not (total and found):
        raise FlowError(f"DRC: run_drc.py failed (exit {returncode}) with {total} violations in the database")
    return total, rules


def drc_rules(path):
    rules = {}
    for item in ET.parse(path).getroot().find("items").findall("item"):
        name = (item.findtext("category") or "?").strip("'")
        rules[name] = rules.get(name, 0) + 1
    return rules


def lvs(work, results, pdk):
    """The kit's KLayout LVS (deep mode) of the routed GDS against the flow's netlist, written
    from the routed database with the kit's CDL of the standard cells: the mismatches."""
    out = work / "lvs"
    out.mkdir(parents=True)
    cdl = pdk / "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
    if not cdl.is_file():
        raise FlowError(f"LVS: the kit's CDL {cdl} is missing")
    netlist = out / f"{DESIGN}.cdl"
    env = dict(os.environ, DESLO_ODB=str(results / "6_final.odb"), DESLO_CDL=str(cdl),
               DESLO_NETLIST=str(netlist), TMPDIR="/tmp")
    seconds = run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit",
                   str(FLOW / "cdl.tcl")], work / "logs/cdl.log", env=env, cwd=out)
    if not netlist.is_file():
        raise FlowError(f"LVS: no netlist {netlist}")
    deck = pdk / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
    seconds += run([sys.executable, str(deck), f"--layout={results / '6_final.gds'}", f"--netlist={netlist}",
                    f"--topcell={DESIGN}", "--run_mode=deep", f"--run_dir={out / 'run'}"],
                   work / "logs/lvs.log", env=dict(os.environ, TMPDIR="/tmp"))
    db = out / "run" / "6_final.lvsdb"
    comparison = out / "run" / "6_final.log"
    return lvs_errors(read_text(db, "LVS database"), read_text(comparison, "LVS comparison log")), seconds


def report_notes(out, corner):
    """Note lines from the session's side reports: check_setup, limits and pulse widths."""
    checks = read_text(out / "checks.rpt", f"{corner} checks")
    pulse = read_text(out / "pulse.rpt", f"{corner} pulse widths")
    notes = []
    body = [l for l in checks.splitlines() if l.strip()]
    notes.append(f"note: {corner}: check_setup and limit violators: {len(body)} report lines"
                 + (f", first {body[0].strip()!r}" if body else " (clean)"))
    m = re.findall(r"^\s*\S.*?\s(-?\d+\.\d+)\s+\((MET|VIOLATED)\)\s*$", pulse, re.M)
    if m:
        notes.append(f"note: {corner}: least pulse-width slack {min(float(v) for v, _ in m):.4f} ns")
    else:
        notes.append(f"note: {corner}: no pulse-width check read from {out / 'pulse.rpt'}")
    return notes, body


def main():
    start = time.monotonic()
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build/flow"
    try:
        flow_home = need_env("FLOW_HOME")
        pdk = need_env("PDK_ROOT")
        work.mkdir(parents=True, exist_ok=True)
        for sub in ("orfs", "sta", "drc", "lvs", "logs"):
            shutil.rmtree(work / sub, ignore_errors=True)
        results, t_flow = orfs(work, flow_home)
        print(f"note: flow (synthesis to the filled GDS) {t_flow / 60:.1f} min, {THREADS} threads")
        slack = {}
        for corner, side, figure in (("slow", "setup", "setup_slack_ns"), ("fast", "hold", "hold_slack_ns")):
            out, t = sta(work, results, corner, flow_home, pdk)
            slack[figure] = worst_slack(read_text(out / f"{side}.rpt", f"{corner} {side} report"),
                                        f"{corner} {side} report")
            notes, problems = report_notes(out, corner)
            print("\n".join(notes))
            if problems:
                raise FlowError(f"{corner}: check_setup or a limit report is not clean ({out / 'checks.rpt'}): "
                                "the slack would not cover every path")
            print(f"note: timing at {corner}: {t:.0f} s")
        area = {}
        for line in read_text(work / "sta/slow/area.txt", "area").splitlines():
            m = re.fullmatch(r"(\w+) = (\d+(?:\.\d+)?)", line.strip())
            if not m:
                raise FlowError(f"area: unparsed line {line!r}")
            area[m[1]] = m[2]
        for name in ("core_area_um2", "die_area_um2", "cell_area_um2", "cell_count", "register_count"):
            if name not in area:
                raise FlowError(f"area: no {name}")
        (violations, rules), t_drc = drc(work, results, pdk)
        print(f"note: DRC {t_drc / 60:.1f} min; by rule: "
              + (", ".join(f"{k} {v}" for k, v in sorted(rules.items())) or "none"))
        mismatches, t_lvs = lvs(work, results, pdk)
        print(f"note: LVS {t_lvs / 60:.1f} min")
    except FlowError as err:
        print(f"flow: {err}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {slack['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {slack['hold_slack_ns']:.4f}")
    print(f"drc_violations = {violations}")
    print(f"lvs_errors = {mismatches}")
    for name in ("core_area_um2", "die_area_um2", "cell_area_um2", "cell_count", "register_count"):
        print(f"{name} = {area[name]}")
    print(f"note: whole run {(time.monotonic() - start) / 60:.1f} min on {THREADS} threads, in {work}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
