#!/usr/bin/env python3
"""Writes doc/datasheet.md, deslo's datasheet, from the last sign-off run (make datasheet).

    python3 doc/datasheet.py [--signoff build/signoff] [--out doc/datasheet.md]

What it reads (nothing outside the repository, unless --signoff names another tree's run):
  SIGNOFF/deslo/spec/table.md, SIGNOFF/deslo/spec/values.csv, SIGNOFF/deslo/report.json:
      the run of signoff/deslo.toml (rows, limits, figures, verdict, the inputs it hashed);
  SIGNOFF/pfd/spec/table.md, SIGNOFF/pfd/spec/values.csv, SIGNOFF/pfd/report.json:
      the run of signoff/pfd.toml (the drawn detector; its area and drawn checks);
  SIGNOFF/deslo/spec/BENCH/CORNER/command.log: the figures each bench printed (block
      currents; the flow's area figures once the flow bench exists);
  signoff/deslo.toml, signoff/pfd.toml and the limits files they include: which figure and
      bench make each row, the corners, the cells with a layout key;
  signoff/pending: what is unmet or not built;
  README.md: the block diagram section and the plots it names;
  rtl/regs.sv (register map), rtl/seq.sv (start-up sequence), rtl/deslo_ctrl.sv and
      blocks/deslo.spice (pins), blocks/*.spice (the area estimate);
  the run's tree (SIGNOFF/../..): its GDS of the drawn detector, and git for its commit.
Every input named above must exist and parse; otherwise it stops with a message that names
the input, exits 1, and leaves the output as it was. A row the run has no figure for prints
"not measured in this run".

Source of a figure (the results table's source column). The row's figure is BENCH.NAME in
the configuration; the netlist column of values.csv says what signoff simulated; a cell is
drawn when the configuration gives it a layout key ([[cell]] layout, or [library] layout
for every cell of the library); in signoff/deslo.toml only pfd is drawn.
  - netlist "layout" (signoff simulated the drawn cell's extraction): extracted.
  - a bench with no_corners (logic, mash): RTL.
  - bench model: the figures the behavioural model prints are "model"; the figures that the
    model bench takes from one of its transistor block benches (BLOCK_FIGURES below: the
    oscillator bench's frequency rows, the detector-and-filter bench's reference spur, the
    start bench's rows) are
    "extracted" if a cell of that block bench is drawn, else "schematic".
  - bench loop (the whole loop on transistors) and every other block bench (handoff,
    vwin_mismatch): "extracted" if a cell the bench simulates is drawn, else "schematic".
  - bench flow (the logic's OpenROAD flow): "routed logic".
  - signoff/pfd.toml's rows: the drawn detector alone on its extraction, "extracted".

Status of a row: signoff's own word in table.md ("met ...", "missed ...", "not measured ...");
an unmet row carries "unmet, see signoff/pending" and the first clause of its reason there
(text up to the first semicolon outside brackets, asides in brackets left out).

Area estimate of the cells not drawn (section Area): each device of each leaf cell, times
its instances under the top subcircuit deslo, as a footprint from its W, L, ng and m:
MOS (W/ng + 2 x 0.3 um) x (ng x L + (ng + 1) x 0.5 um), then scaled by the wiring factor
of the one drawn cell (pfd: its drawn area over its devices' footprints by the same rule);
cap_cmim (w + 1.2 um) x (l + 1.2 um) a plate; rppd and rhigh (w + 0.8 um) x (l + 1.6 um);
pnpMPA (sqrt(a) + 5 um) squared. The coil is off-block and left out; the spine is the clock
spine's load model, not part of the IP; wire loads (cparasitic) have no area.
"""
import argparse
import csv
import datetime
import glob
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
F_REF = 150e6                      # the specification's reference (Hz)
NOT_MEASURED = "not measured in this run"

# Figures of the model bench taken from one transistor block bench (bench name, its cells).
TANK = ["vco", "coil", "cml_div2", "outbuf", "spine"]
BLOCK_FIGURES = {
    "model.fosc_low_ghz": ("oscillator bench", TANK),
    "model.fosc_high_ghz": ("oscillator bench", TANK),
    "model.band_overlap_min_pct": ("oscillator bench", TANK),
    "model.window_cover_pct": ("oscillator bench", TANK),
    "model.ref_spur_dbc": ("detector-and-filter bench with the oscillator's gain at the lock point",
                           ["pfd", "lpf"]),
    "model.osc_start_run_us": ("start bench: bias, regulator and loaded tank from the supply's ramp",
                               ["bias", "ldo"] + TANK),
    "model.osc_start_vsg_window_err_mv": ("start bench: bias, regulator and loaded tank from the "
                                          "supply's ramp", ["bias", "ldo"] + TANK),
}

MODEL_TEXT = {"model.jitter_ps": "the noise budget's estimate"}

# Groups of the results table, in order; stretch rows go to the last group whatever their name.
GROUPS = [
    ("Frequency plan", ["fosc_low", "fosc_high", "band_overlap", "lock_window_cover",
                        "lock_point_low", "lock_point_high", "mod_handoff"]),
    ("Loop dynamics", ["bandwidth_min", "bandwidth_max", "peaking", "peaking_typical", "relock"]),
    ("Lock and model", ["cold_start", "lock_flag", "lock", "lock_typical", "lock_count",
                        "model_match", "vwin_threshold_mismatch"]),
    ("Phase detector, drawn (signoff/pfd.toml)", ["linearity"]),
    ("Noise and spurs", ["jitter", "reference_spur", "fractional_spur", "mash_spur",
                         "supply_ripple"]),
    ("Logic", ["logic_bench", "logic_reset", "logic_setup", "logic_hold", "logic_drc",
               "logic_lvs"]),
    ("Power", ["power"]),
]
STRETCH_GROUP = "Stretch rows (printed, gating nothing)"
OTHER_GROUP = "Other rows of the configurations"

# Pins: descriptions that no source states. Analog pins at the IP's edge: direction, domain.
EDGE_PINS = {
    "VDD": ("supply", "VDD", "1.2 V +-5 % supply: bias, regulator, window comparator, output "
            "buffer, level shifters and the logic; VREG (1.0 V) is made inside from it"),
    "VSS": ("ground", "-", "ground"),
    "REF": ("input", "VDD", "150 MHz reference, 1.2 V CMOS; the same net as the logic's clk_ref"),
    "CLKOUT": ("output", "VDD", "3.41-3.54 GHz clock at the clock spine's far end (the spine, "
               "200 ohm and 400 fF, is modelled in blocks/spine.spice)"),
    "VCTRL": ("output (analog)", "VREG", "the loop filter's output, the oscillator's control "
              "voltage, brought out for observation only: connect no load"),
}
LOGIC_PINS = {
    "clk_ref": ("VDD", "the 150 MHz reference, the logic's clock; the same net as REF"),
    "rst_n": ("VDD", "reset, active low: asserted at once, released on clk_ref through two flops"),
    "reg_we": ("VDD", "register write strobe, taken on a rising clk_ref edge"),
    "reg_addr": ("VDD", "register address (see the register map)"),
    "reg_wdata": ("VDD", "register write data"),
    "reg_rdata": ("VDD", "register read data: the register addressed at the previous clk_ref edge"),
    "lock": ("VDD", "lock flag (also status bit 0)"),
}
# Nets between the analog macro (blocks/deslo.spice) and the logic (rtl/deslo_ctrl.sv).
INNER_NETS = {
    "en_bias": "enables the bias (VREF, IB1, IB2)",
    "en_ldo": "enables the regulator (VREG 1.0 V)",
    "search": ("high from reset through the band search: loop open (UP = REF/2, VCTRL to mid-rail) "
               "and the oscillator's tail filter bypassed"),
    "gate": "opens CK into the modulus divider (count windows in the search; always in closed loop)",
    "c": "modulus from the MASH 1-1-1 to mod_reg: the divider divides by 8 + C",
    "b": "oscillator band code (a higher code is a lower frequency)",
    "div": "the divider's output edge, through a level shifter (1.0 V to 1.2 V)",
    "s": "the divider's state, read with CK stopped between count windows, through level shifters",
    "lo": "window comparator: VCTRL below 27 % of VREG (band too fast)",
    "hi": "window comparator: VCTRL above 73 % of VREG (band too slow)",
}
ANALOG_TO_LOGIC = {"REF": "clk_ref"}        # analog port names that differ from the logic's

# Register fields that the RTL's comments do not describe.
FIELD_TEXT = {
    "fcw": "frequency word FCW x 65536: f = 300 MHz x (11 + FCW)",
    "ovr_en": "band override on: the closed loop uses OVR_BAND, not the table's band",
    "ovr_band": "band code used while the override is on",
}
PULSE_TEXT = {
    "fcw_new": "a word taken starts a relock: the band from the table, no search",
    "ovr_new": "a write restarts the settle timer and the lock check",
}

# Sequencer states: what happens, which parameter sets the time (rtl/seq.sv).
STATE_TEXT = {
    "S_RESET": ("reset released (synchronised to REF): EN_BIAS rises; SEARCH is high from reset "
                "(loop open, UP = REF/2; the oscillator's tail filter bypassed while VREG and the "
                "bias start)", None),
    "S_BIAS": ("the bias starts (VREF, IB1, IB2); at the end EN_LDO rises", "T_BIAS"),
    "S_LDO": ("the regulator brings VREG up, VCTRL rising with it at half of VREG; at the end "
              "CK is let through", "T_LDO"),
    "S_PRESET": ("VCTRL goes to mid-rail; CK runs through the divider with C = 0 for T_PGATE "
                 "cycles so that mod_reg loads; then the band search starts", "T_PRESET"),
    "S_SEARCH": ("binary search of the band by counting divider edges in gated windows "
                 "(rtl/bandsearch.sv); its time depends on the word", None),
    "S_SETTLE": ("loop closed on the band found (SEARCH low, C from the modulator); the first "
                 "window check after T_CHECK cycles", "T_CHECK"),
    "S_TRACK": ("lock detector windows (rtl/lockdet.sv): LOCK rises once the count holds, LO and "
                "HI read inside and T_SETTLE cycles have passed since the band or word was set; "
                "LO or HI outside for a window steps the band", "T_SETTLE"),
    "S_STEP": ("the band stepped by one toward the window (at most MAX_STEPS times) and the band "
               "table shifted by the same; the next check after T_STEP cycles", "T_STEP"),
    "S_PICK": ("a word written: the band from the table, then S_SETTLE (a relock skips the "
               "search)", None),
    "S_FAIL": ("calibration failed (status: why); waits for a new word", None),
}

# Block currents printed by the model and loop benches (bench, figure in its log, block, what).
POWER_FIGURES = [
    ("model", "bias_i_bias_ma", "bias", "VDD", "mA", "the bias cell's supply current",
     ["bias"]),
    ("model", "ldo_iq_ma", "ldo", "VDD", "mA", "the regulator's quiescent current, no load",
     ["ldo"]),
    ("model", "osc_itank_ma", "vco", "VREG", "mA",
     "the oscillator's tail and bias branches in band 8 (oscillator bench, the loaded tank)", TANK),
    ("model", "cml_div2_i_ma", "cml_div2", "VREG", "mA", "the CML /2", ["cml_div2"]),
    ("model", "outbuf_i_ma", "outbuf", "VDD", "mA",
     "the output buffer driving the spine, the larger of 3.41 and 3.54 GHz", ["outbuf", "spine"]),
    ("model", "mmd_idd_ua", "ckgate, tspc_div23 x 3, retime", "VREG", "uA",
     "the divider path at a 2.0 GHz CK, the modulus changed every period",
     ["ckgate", "tspc_div23", "retime"]),
    ("model", "pfd_pfd_i_ua", "pfd", "VREG", "uA", "the detector at 50 % duty, with the filter "
     "as its load", ["pfd"]),
    ("model", "vwin_i_ua", "vwin", "VDD", "uA", "the window comparator from VDD", ["vwin"]),
    ("model", "vwin_i_vreg_ua", "vwin", "VREG", "uA", "the window comparator's taps from VREG",
     ["vwin"]),
    ("loop", "power_mw", "whole loop", "VDD", "mW", "the whole transistor loop locked, mean over "
     "the transistor cycles (row power at tt; the loop bench prints it at every corner)", None),
]
NO_POWER_FIGURE = {
    "coil": "passive, off-block",
    "spine": "passive load model",
    "lpf": "passive: its current is the detector's",
    "mod_reg": "its bench (handoff) prints no current",
    "lshift": "no bench prints its current",
    "deslo_ctrl": "the logic: no bench prints its power",
}

# Area estimate rule (see the docstring).
MOS_EDGE_UM, MOS_SD_UM = 0.3, 0.5
MIM_EDGE_UM, RES_W_UM, RES_L_UM, PNP_EDGE_UM = 0.6, 0.8, 1.6, 2.5
OFF_BLOCK = {"coil": "the coil, a pi model, is drawn off the block (the specification)",
             "spine": "the clock spine's load model, not part of the IP"}

PLOTS = [
    ("doc/tuning_curves_tt.png", "tuning curves at tt (the oscillator bench's grid, make model)"),
    ("doc/lock_transient_tt.png", "lock transient at tt (the loop bench, make loop)"),
    ("doc/phase_noise_ss.png", "phase noise by source at ss (the noise budget, make budget)"),
    ("doc/pfd_layout.png", "the drawn phase detector (make layout-png)"),
]


class DatasheetError(Exception):
    pass


def fail(msg):
    raise DatasheetError(msg)


def rel(path):
    p = Path(path).resolve()
    try:
        return str(p.relative_to(REPO))
    except ValueError:
        return str(p)


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        fail(f"{what} {rel(path)} is missing")
    return path.read_text()


def fmt(v):
    if v is None:
        return NOT_MEASURED
    if v == 0:
        return "0"
    return f"{v:.4g}"


# ---------------------------------------------------------------- configuration

def load_config(repo, name):
    """The configuration signoff/NAME.toml with its included limits: rows in the order signoff
    prints them (the included file's first), benches, corners, drawn cells."""
    path = repo / "signoff" / f"{name}.toml"
    try:
        cfg = tomllib.loads(read_text(path, "configuration"))
    except tomllib.TOMLDecodeError as e:
        fail(f"configuration {rel(path)} does not parse: {e}")
    inc = {}
    if "include" in cfg:
        ipath = repo / cfg["include"]
        try:
            inc = tomllib.loads(read_text(ipath, "limits file"))
        except tomllib.TOMLDecodeError as e:
            fail(f"limits file {rel(ipath)} does not parse: {e}")
    specs = list(inc.get("spec", [])) + list(cfg.get("spec", []))
    for s in specs:
        for key in ("name", "figure", "about"):
            if key not in s:
                fail(f"a [[spec]] row of {rel(path)} or its limits has no {key}")
    corner_defs = inc.get("corner", []) + cfg.get("corner", [])
    corners = [c["name"] for c in corner_defs]
    if not corners:
        fail(f"{rel(path)} and its limits name no corner")
    lib = cfg.get("library", {})
    cells = list(lib.get("cells", []))
    drawn = {}
    if "layout" in lib:
        drawn = {c: lib["layout"].replace("{cell}", c) for c in cells}
    for c in cfg.get("cell", []):
        if "layout" in c:
            drawn[c["name"]] = c["layout"]
    benches = {b["name"]: b for b in cfg.get("bench", [])}
    if "bench" in lib and lib["bench"] not in benches:
        benches[lib["bench"]] = {"name": lib["bench"], "cell": cells}
    return {"name": name, "path": path, "specs": specs, "corners": corners,
            "corner_defs": corner_defs, "cells": cells,
            "drawn": drawn, "benches": benches}


# ---------------------------------------------------------------- the run's tables

def parse_values(path, specs, corners):
    """values.csv: row -> list of (where, corner, value, unit, netlist)."""
    text = read_text(path, "values file")
    names = {s["name"] for s in specs}
    lines = text.splitlines()
    if not lines or lines[0].strip() != "row,where,value,unit,netlist":
        fail(f"values file {rel(path)}: its first line is not 'row,where,value,unit,netlist'")
    out = {}
    for n, fields in enumerate(csv.reader(lines[1:]), start=2):
        if not fields:
            continue
        if len(fields) != 5:
            fail(f"values file {rel(path)} line {n}: {len(fields)} fields, not 5: {','.join(fields)}")
        row, where, value, unit, netlist = (f.strip() for f in fields)
        if row not in names:
            fail(f"values file {rel(path)} line {n}: row {row!r} is not in the configuration")
        corner = where.split()[0] if where else ""
        if corner not in corners:
            fail(f"values file {rel(path)} line {n}: corner {where!r} is not one of "
                 f"{', '.join(corners)}")
        try:
            v = float(value)
        except ValueError:
            fail(f"values file {rel(path)} line {n}: value {value!r} is not a number")
        if not math.isfinite(v):
            fail(f"values file {rel(path)} line {n}: value {value!r} is not finite")
        if not netlist:
            fail(f"values file {rel(path)} line {n}: no netlist")
        out.setdefault(row, []).append((where, corner, v, unit, netlist))
    return out


def parse_table(path, specs):
    """table.md: row name (matched by the row's about text) -> its cells."""
    text = read_text(path, "table")
    lines = [ln for ln in text.splitlines() if ln.strip()]
    head = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    if not lines or lines[0].strip() != head:
        fail(f"table {rel(path)}: its first line is not {head!r}")
    by_about = {s["about"]: s["name"] for s in specs}
    out = {}
    for n, ln in enumerate(lines[2:], start=3):
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cells) != 8:
            fail(f"table {rel(path)} line {n}: {len(cells)} cells, not 8")
        about, limit, worst, unit, where, least, greatest, status = cells
        if about not in by_about:
            fail(f"table {rel(path)} line {n}: row {about[:60]!r}... is not in the configuration")
        name = by_about[about]
        m = re.match(r"(met|missed|not measured)\b", status)
        if not m:
            fail(f"table {rel(path)} line {n}: status {status!r} is none of met, missed, "
                 "not measured")
        w = None
        if worst:
            try:
                w = float(worst)
            except ValueError:
                fail(f"table {rel(path)} line {n}: worst {worst!r} is not a number")
        out[name] = {"limit": limit, "worst": w, "unit": unit, "where": where,
                     "status": {"met": "met", "missed": "unmet",
                                "not measured": "not measured"}[m.group(1)],
                     "said": status}
    for s in specs:
        if s["name"] not in out:
            fail(f"table {rel(path)} has no line for row {s['name']}")
    return out


def worst_of(entries, spec):
    """The worst (value, where) of a row's figures by its limit's side: the largest for a
    row with a maximum, the smallest for a row with a minimum, and for a row with both the
    one with the least margin to either bound."""
    if not entries:
        return None, None
    if "max" in spec and "min" in spec:
        best = min(entries, key=lambda e: min(spec["max"] - e[2], e[2] - spec["min"]))
        return best[2], best[0]
    if "max" in spec:
        pick = max
    elif "min" in spec:
        pick = min
    else:
        fail(f"row {spec['name']} has neither max nor min")
    best = pick(entries, key=lambda e: e[2])
    return best[2], best[0]


def limit_text(spec):
    unit = spec.get("unit", "")
    if "max" in spec and "min" in spec:
        t = f"{spec['min']:g} to {spec['max']:g}"
    elif "max" in spec:
        t = f"<= {spec['max']:g}"
    else:
        t = f">= {spec['min']:g}"
    return f"{t} {unit}".strip()


def source_of(spec, cfg, netlist):
    """The row's source (see the docstring): 'extracted', 'schematic', 'model' or 'RTL',
    with the bench that made it."""
    fig = spec["figure"]
    bench_name = fig.split(".")[0]
    drawn = set(cfg["drawn"])
    if cfg["name"] == "pfd":
        return "extracted", "the drawn detector alone"
    if bench_name == "flow":
        return "routed logic", "the logic's OpenROAD flow" + (
            "" if "flow" in cfg["benches"] else ", a bench not in the configuration yet")
    bench = cfg["benches"].get(bench_name)
    if bench is None:
        fail(f"row {spec['name']}: its figure {fig}'s bench {bench_name} is not in "
             f"{rel(cfg['path'])}")
    if netlist == "layout":
        return "extracted", f"bench {bench_name}"
    if "no_corners" in bench:
        return "RTL", f"bench {bench_name}"
    if bench_name == "model":
        if fig in BLOCK_FIGURES:
            what, cells = BLOCK_FIGURES[fig]
            kind = "extracted" if drawn & set(cells) else "schematic"
            return kind, what
        return "model", MODEL_TEXT.get(fig, "the behavioural loop fitted at the corner")
    cells = bench.get("cell", [])
    if isinstance(cells, str):
        cells = [cells]
    if "cell" in spec:
        cells = [spec["cell"]]
    kind = "extracted" if drawn & set(cells) else "schematic"
    what = {"loop": "the whole loop on transistors"}.get(bench_name, f"bench {bench_name}")
    return kind, what


# ---------------------------------------------------------------- pending

def parse_pending(path):
    out = {}
    for n, ln in enumerate(read_text(path, "pending list").splitlines(), start=1):
        if not ln.strip() or ln.lstrip().startswith("#"):
            continue
        parts = ln.split(None, 1)
        if len(parts) != 2:
            fail(f"pending list {rel(path)} line {n}: a key without a reason")
        out[parts[0]] = parts[1].strip()
    return out


def first_clause(reason):
    """(status word, first clause) of a pending reason: 'unmet at ff: drift ...; more' ->
    ('unmet at ff', 'drift ...'), the asides in brackets left out."""
    m = re.match(r"(unmet[^:]*|not built yet|not met[^:]*)\s*:\s*", reason)
    word, rest = (m.group(1), reason[m.end():]) if m else ("", reason)
    out, depth = [], 0
    for ch in rest:
        if ch == "(":
            depth += 1
            continue
        if ch == ")":
            depth = max(0, depth - 1)
            continue
        if depth:
            continue
        if ch == ";":
            break
        out.append(ch)
    clause = re.sub(r"\s+", " ", "".join(out)).strip()
    clause = re.sub(r"\s+([,:])", r"\1", clause)
    clause = re.sub(r"\s+\.(?=\s|$)", ".", clause)
    return word, clause


# ---------------------------------------------------------------- the run's identity

def load_report(path):
    text = read_text(path, "report")
    try:
        rep = json.loads(text)
    except json.JSONDecodeError as e:
        fail(f"report {rel(path)} does not parse: {e}")
    for key in ("version", "verdict", "inputs", "checks"):
        if key not in rep:
            fail(f"report {rel(path)} has no {key}")
    return rep


def git(root, *args):
    try:
        r = subprocess.run(["git", "--no-optional-locks", "-C", str(root), *args],
                           capture_output=True, text=True)
    except FileNotFoundError:
        return None
    return r.stdout.strip() if r.returncode == 0 else None


def run_identity(report_path, rep, run_root):
    """How the run is named: the commit and date it records, or else the commit of its tree
    when that tree is a clean git work tree whose files equal the inputs the run hashed."""
    date = rep.get("date") or datetime.datetime.fromtimestamp(
        Path(report_path).stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    date_how = "recorded in the report" if rep.get("date") else "the report's file time"
    for key in ("commit", "tree"):
        if rep.get(key):
            return {"commit": str(rep[key])[:7], "how": f"recorded in the report ({key})",
                    "date": date, "date_how": date_how}
    top = git(run_root, "rev-parse", "--show-toplevel")
    if top is None or Path(top).resolve() != Path(run_root).resolve():
        return {"commit": None, "how": f"the report records no commit, and {run_root} is not a "
                "git work tree of its own", "date": date, "date_how": date_how}
    dirty = git(run_root, "status", "--porcelain")
    if dirty is None or dirty:
        return {"commit": None, "how": "the report records no commit, and its tree has changes "
                "not committed", "date": date, "date_how": date_how}
    tracked = set((git(run_root, "ls-files") or "").splitlines())
    checked, differ = 0, []
    for p, h in sorted(rep["inputs"].items()):
        if p not in tracked:
            continue
        f = Path(run_root) / p
        if not f.is_file() or hashlib.sha256(f.read_bytes()).hexdigest() != h:
            differ.append(p)
        checked += 1
    if differ:
        return {"commit": None, "how": "the report records no commit, and its tree's files "
                f"differ from the inputs the run hashed ({', '.join(differ[:3])})",
                "date": date, "date_how": date_how}
    head = git(run_root, "rev-parse", "--short=7", "HEAD")
    when = git(run_root, "log", "-1", "--format=%ct", "HEAD")
    if not head or not when or int(when) > Path(report_path).stat().st_mtime:
        return {"commit": None, "how": "the report records no commit, and its tree's commit is "
                "younger than the report", "date": date, "date_how": date_how}
    return {"commit": head, "how": f"the report records none: git rev-parse HEAD in the run's "
            f"tree, which is clean, whose commit is older than the report and whose {checked} "
            "tracked inputs equal the hashes the run recorded", "date": date,
            "date_how": date_how}


# ---------------------------------------------------------------- bench logs

def bench_log(spec_dir, bench, corner):
    """The figures BENCH printed at CORNER ('name = number' lines of its command log), or
    None when the run left no log there."""
    path = Path(spec_dir) / bench / corner / "command.log"
    if not path.is_file():
        return None
    figs = {}
    for n, ln in enumerate(path.read_text().splitlines(), start=1):
        m = re.match(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", ln)
        if not m:
            continue
        try:
            figs[m.group(1)] = float(m.group(2))
        except ValueError:
            fail(f"bench log {rel(path)} line {n}: {m.group(1)}'s value {m.group(2)!r} is not "
                 "a number")
    return figs


# ---------------------------------------------------------------- RTL

def strip_comments(text):
    return re.sub(r"//[^\n]*", "", text)


def sv_decls(text):
    """name -> (direction or None, width) of every 'logic' declaration."""
    out = {}
    for ln in strip_comments(text).splitlines():
        m = re.match(r"^\s*(?:(input|output)\s+)?logic\s*(?:\[(\d+):(\d+)\])?\s*"
                     r"([A-Za-z_]\w*(?:\s*,\s*[A-Za-z_]\w*)*)\s*[,;]?\s*$", ln)
        if m:
            w = int(m.group(2)) - int(m.group(3)) + 1 if m.group(2) else 1
            for name in re.split(r"\s*,\s*", m.group(4)):
                out[name] = (m.group(1), w)
    return out


def sv_const(tok):
    m = re.fullmatch(r"(\d+)'([bdh])([0-9a-fA-F_]+)", tok.strip())
    if not m:
        return None
    base = {"b": 2, "d": 10, "h": 16}[m.group(2)]
    return int(m.group(1)), int(m.group(3).replace("_", ""), base)


def block_after(text, start):
    """The text of a begin ... end block whose 'begin' is at or after start."""
    m = re.compile(r"\bbegin\b").search(text, start)
    if not m:
        return None
    depth, i = 0, m.start()
    for t in re.finditer(r"\b(begin|end)\b", text[i:]):
        depth += 1 if t.group(1) == "begin" else -1
        if depth == 0:
            return text[m.end(): i + t.start()]
    return None


def parse_concat(expr, decls, what):
    """{a, 3'b000, b[3:0]} -> fields MSB first: (name or None, width, value of a constant)."""
    body = expr.strip()
    if not (body.startswith("{") and body.endswith("}")):
        fail(f"{what}: {expr!r} is not a concatenation")
    out = []
    for item in body[1:-1].split(","):
        item = item.strip()
        c = sv_const(item)
        if c:
            out.append((None, c[0], c[1]))
            continue
        m = re.fullmatch(r"([A-Za-z_]\w*)(?:\[(\d+):(\d+)\])?", item)
        if not m or m.group(1) not in decls:
            fail(f"{what}: field {item!r} is not a declared signal")
        w = int(m.group(2)) - int(m.group(3)) + 1 if m.group(2) else decls[m.group(1)][1]
        out.append((m.group(1), w, None))
    return out


def bit_items(comment, what):
    """'0 lock, 3:2 why (1 ..., 2 ...), 15:13 zero' -> {(hi, lo): text}."""
    items, depth, cur = [], 0, ""
    for ch in comment:
        depth += ch == "("
        depth -= ch == ")"
        if ch == "," and depth == 0:
            items.append(cur)
            cur = ""
        else:
            cur += ch
    items.append(cur)
    out = {}
    for it in items:
        m = re.match(r"\s*(\d+)(?::(\d+))?\s+(.+)$", it)
        if not m:
            fail(f"{what}: bit description {it.strip()!r} does not start with its bits")
        hi = int(m.group(1))
        lo = int(m.group(2)) if m.group(2) else hi
        out[(hi, lo)] = m.group(3).strip()
    return out


def parse_regs(text, what="rtl/regs.sv"):
    """The register map: a list of registers, each {addr, name, fields, note}, every field
    {name, hi, lo, reset, access, text}; fails on any field it cannot place or describe."""
    decls = sv_decls(text)
    if "addr" not in decls or "rdata" not in decls or "wdata" not in decls:
        fail(f"{what}: no addr, wdata or rdata port")
    aw, dw = decls["addr"][1], decls["rdata"][1]
    params = {}
    for m in re.finditer(r"parameter\s+(?:logic\s*\[\d+:\d+\]\s*|int\s+)?(\w+)\s*=\s*"
                         r"([0-9]+'[bdh][0-9a-fA-F_]+|\d+)[^\n]*?(?://\s*([^\n]*))?$",
                         text, re.M):
        c = sv_const(m.group(2))
        params[m.group(1)] = (c[1] if c else int(m.group(2)), (m.group(3) or "").strip())
    body = strip_comments(text)
    # reset values: the first 'if (!rst_n) begin ... end'
    m = re.search(r"if\s*\(\s*!\s*rst_n\s*\)", body)
    if not m:
        fail(f"{what}: no reset branch 'if (!rst_n)'")
    rblock = block_after(body, m.end())
    if rblock is None:
        fail(f"{what}: the reset branch has no begin ... end")
    resets = {}
    for r in re.finditer(r"(\w+)\s*<=\s*([^;]+);", rblock):
        v = r.group(2).strip()
        c = sv_const(v)
        if c:
            resets[r.group(1)] = c[1]
        elif v in params:
            resets[r.group(1)] = params[v][0]
        else:
            fail(f"{what}: reset value {v!r} of {r.group(1)} is neither a constant nor a parameter")
    # assigns with their comments
    assigns = {}
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        a = re.match(r"\s*assign\s+(\w+)\s*=\s*(\{[^;]*\})\s*;", ln)
        if a:
            com = ""
            for j in (i - 1, i):
                c = re.search(r"//\s*(.*)$", lines[j]) if j >= 0 else None
                if c and re.match(rf"{a.group(1)}\b", c.group(1)):
                    com = c.group(1)
            assigns[a.group(1)] = (a.group(2), com)
    # writes
    writes = {}
    for w in re.finditer(r"if\s*\(\s*we\s*&&\s*addr\s*==\s*(\d+'[bdh][0-9a-fA-F]+)\s*\)", body):
        addr = sv_const(w.group(1))[1]
        blk = block_after(body, w.end())
        if blk is None:
            fail(f"{what}: the write to address {addr} has no begin ... end")
        fields = {}
        for a in re.finditer(r"(\w+)\s*<=\s*wdata(?:\[(\d+)(?::(\d+))?\])?\s*;", blk):
            hi = int(a.group(2)) if a.group(2) else dw - 1
            lo = int(a.group(3)) if a.group(3) else (hi if a.group(2) else 0)
            fields[a.group(1)] = (hi, lo)
        rng = re.search(r"wdata\s*>=\s*(\w+)\s*&&\s*wdata\s*<=\s*(\w+)", blk)
        pulses = [p for p in re.findall(r"(\w+)\s*<=\s*1'b1\s*;", blk) if p in decls
                  and decls[p][0] == "output"]
        writes[addr] = {"fields": fields, "range": rng.groups() if rng else None,
                        "pulses": pulses, "else": bool(re.search(r"\belse\b", blk))}
    # reads
    m = re.search(r"case\s*\(\s*addr\s*\)(.*?)endcase", body, re.S)
    if not m:
        fail(f"{what}: no 'case (addr)' read mux")
    regs, default = [], None
    for r in re.finditer(r"(default|\d+'[bdh][0-9a-fA-F]+)\s*:\s*rdata\s*<=\s*([^;]+);", m.group(1)):
        expr = r.group(2).strip()
        if r.group(1) == "default":
            default = expr
            continue
        addr = sv_const(r.group(1))[1]
        name, comment = None, ""
        if expr.startswith("{"):
            fields = parse_concat(expr, decls, f"{what} address {addr}")
        elif expr in assigns:
            name = expr
            fields = parse_concat(assigns[expr][0], decls, f"{what} {expr}")
            comment = assigns[expr][1]
        elif expr in decls:
            name = expr
            fields = [(expr, decls[expr][1], None)]
        else:
            fail(f"{what}: address {addr} reads {expr!r}, which is not a declared signal")
        if sum(f[1] for f in fields) != dw:
            fail(f"{what}: address {addr}'s fields are {sum(f[1] for f in fields)} bits wide, "
                 f"rdata {dw}")
        desc = {}
        if comment:
            c = re.sub(rf"^{name}\s*(\([^)]*\))?\s*:\s*", "", comment)
            desc = bit_items(c, f"{what} comment on {name}")
        wr = writes.get(addr, {"fields": {}, "range": None, "pulses": [], "else": False})
        out, pos = [], dw
        for fname, w, const in fields:
            hi, lo = pos - 1, pos - w
            pos -= w
            if fname is None:
                out.append({"name": "-", "hi": hi, "lo": lo, "reset": const, "access": "RO",
                            "text": desc.get((hi, lo), "reads 0")})
                continue
            if fname in wr["fields"]:
                if wr["fields"][fname] != (hi, lo):
                    fail(f"{what}: {fname} is written from wdata[{wr['fields'][fname][0]}:"
                         f"{wr['fields'][fname][1]}] but read at [{hi}:{lo}]")
                access = "RW"
            else:
                access = "RO"
            if (hi, lo) in desc:
                text_ = desc[(hi, lo)]
            elif fname in FIELD_TEXT:
                text_ = FIELD_TEXT[fname]
            else:
                fail(f"{what}: field {fname} [{hi}:{lo}] at address {addr} has no description "
                     "(neither the RTL's comment nor the generator's FIELD_TEXT)")
            if fname in resets:
                reset = resets[fname]
            elif decls.get(fname, (None,))[0] == "input":
                reset = f"live ({fname})"
            else:
                fail(f"{what}: field {fname} has no reset value and is no input")
            out.append({"name": fname, "hi": hi, "lo": lo, "reset": reset, "access": access,
                        "text": text_})
        named = [f["name"] for f in out if f["name"] != "-"]
        if name is None:
            pre = os.path.commonprefix(named).rstrip("_")
            name = pre if pre else "_".join(named)
        note = []
        if wr["range"]:
            lo_p, hi_p = wr["range"]
            for p in (lo_p, hi_p):
                if p not in params:
                    fail(f"{what}: range bound {p} is not a parameter")
            note.append(f"a word is taken only within {lo_p} = {params[lo_p][0]} "
                        f"({params[lo_p][1]}) to {hi_p} = {params[hi_p][0]} ({params[hi_p][1]})"
                        + ("; outside it the word in use stays and status says refused"
                           if wr["else"] else ""))
        for p in wr["pulses"]:
            note.append(PULSE_TEXT.get(p, f"a write pulses {p}"))
        regs.append({"addr": addr, "name": name.upper(), "fields": out, "note": "; ".join(note),
                     "written": addr in writes})
    if not regs:
        fail(f"{what}: the read mux reads no register")
    for a in writes:
        if a not in {r["addr"] for r in regs}:
            fail(f"{what}: address {a} is written but not read")
    return {"addr_bits": aw, "data_bits": dw, "regs": sorted(regs, key=lambda r: r["addr"]),
            "default": default, "params": params}


def parse_seq(text, what="rtl/seq.sv"):
    """The sequencer's states in code order and its timing parameters."""
    m = re.search(r"localparam\s+logic\s*\[\d+:\d+\]\s*(.*?);", text, re.S)
    if not m:
        fail(f"{what}: no localparam list of states")
    states = []
    for s in re.finditer(r"(S_\w+)\s*=\s*(\d+'[bdh][0-9a-fA-F]+)", m.group(1)):
        states.append((s.group(1), sv_const(s.group(2))[1]))
    if not states:
        fail(f"{what}: no state in the localparam list")
    params = {}
    for p in re.finditer(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)\s*,?\s*(?://\s*([^\n]*))?", text):
        params[p.group(1)] = (int(p.group(2)), (p.group(3) or "").strip())
    out = []
    for name, code in sorted(states, key=lambda s: s[1]):
        if name not in STATE_TEXT:
            fail(f"{what}: state {name} has no description in doc/datasheet.py's STATE_TEXT")
        txt, par = STATE_TEXT[name]
        if par is not None and par not in params:
            fail(f"{what}: state {name}'s time parameter {par} is not in the RTL")
        out.append({"name": name, "code": code, "text": txt, "param": par,
                    "cycles": params[par][0] if par else None,
                    "comment": params[par][1] if par else ""})
    return out, params


def parse_ports_sv(text, module, what):
    m = re.search(rf"module\s+{module}\b[^(]*\((.*?)\);", text, re.S)
    if not m:
        fail(f"{what}: no module {module}")
    ports = []
    for ln in strip_comments(m.group(1)).splitlines():
        p = re.match(r"\s*(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*,?\s*$", ln)
        if p:
            w = int(p.group(2)) - int(p.group(3)) + 1 if p.group(2) else 1
            ports.append((p.group(4), p.group(1), w))
        elif ln.strip():
            fail(f"{what}: port line {ln.strip()!r} does not parse")
    return ports


# ---------------------------------------------------------------- SPICE

def spice_subckts(paths):
    """name -> {ports, elements: [(line, tokens)]} over the given files."""
    subs = {}
    for path in paths:
        cur = None
        lines = []
        for ln in Path(path).read_text().splitlines():
            if ln.startswith("+") and lines:
                lines[-1] = lines[-1] + " " + ln[1:]
            else:
                lines.append(ln)
        for ln in lines:
            s = re.split(r"\s[$;]|^[$;]", ln)[0].strip()
            if not s or s.startswith("*"):
                continue
            toks = s.split()
            if toks[0].lower() == ".subckt":
                cur = toks[1]
                subs[cur] = {"ports": toks[2:], "elements": [], "file": rel(path)}
            elif toks[0].lower() == ".ends":
                cur = None
            elif cur and not toks[0].startswith("."):
                subs[cur]["elements"].append(toks)
    return subs


def si(value, what):
    m = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", value)
    if not m:
        fail(f"{what}: value {value!r} does not parse")
    scale = {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "k": 1e3}
    suf = m.group(2).lower()
    if suf not in scale:
        fail(f"{what}: unit {m.group(2)!r} of {value!r} is not known")
    return float(m.group(1)) * scale[suf]


def device_area(toks, where):
    """(kind, footprint um2) of one kit device line, by the docstring's rule."""
    params = {}
    pos = []
    for t in toks[1:]:
        if "=" in t:
            k, v = t.split("=", 1)
            params[k.lower()] = v
        else:
            pos.append(t)
    model = pos[-1].lower()
    m = int(params.get("m", "1"))

    def um(key):
        if key not in params:
            fail(f"{where}: {toks[0]} ({model}) has no {key}")
        return si(params[key], where) * 1e6

    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        ng = int(params.get("ng", "1"))
        w, l_ = um("w"), um("l")
        return "mos", m * (w / ng + 2 * MOS_EDGE_UM) * (ng * l_ + (ng + 1) * MOS_SD_UM)
    if model == "cap_cmim":
        return "mim", m * (um("w") + 2 * MIM_EDGE_UM) * (um("l") + 2 * MIM_EDGE_UM)
    if model in ("rppd", "rhigh", "rsil"):
        return "res", m * (um("w") + RES_W_UM) * (um("l") + RES_L_UM)
    if model == "pnpmpa":
        a = si(params.get("a", "0"), where) * 1e12
        return "pnp", m * (math.sqrt(a) + 2 * PNP_EDGE_UM) ** 2
    if model == "cparasitic":
        return "wire", 0.0
    return None, None


def cell_areas(subs, cells):
    """footprint by kind for each leaf cell."""
    out = {}
    for c in cells:
        if c not in subs:
            fail(f"cell {c} has no subcircuit in blocks/")
        if c in OFF_BLOCK:
            continue
        acc = {"mos": 0.0, "mim": 0.0, "res": 0.0, "pnp": 0.0, "wire": 0.0}
        for toks in subs[c]["elements"]:
            if not toks[0].upper().startswith("X"):
                fail(f"{subs[c]['file']}: element {toks[0]} of cell {c} is not a kit device")
            kind, a = device_area(toks, subs[c]["file"])
            if kind is None:
                fail(f"{subs[c]['file']}: device {toks[0]} of cell {c} is not a known kit device")
            acc[kind] += a
        out[c] = acc
    return out


def instance_counts(subs, top, cells):
    counts = {}

    def walk(name, mult):
        for toks in subs[name]["elements"]:
            pos = [t for t in toks[1:] if "=" not in t]
            model = pos[-1] if pos else ""
            if model in subs and toks[0].upper().startswith("X"):
                if model in cells:
                    counts[model] = counts.get(model, 0) + mult
                else:
                    walk(model, mult)

    if top not in subs:
        fail(f"top subcircuit {top} is not in blocks/")
    walk(top, 1)
    return counts


# ---------------------------------------------------------------- README

def readme_section(text, title):
    m = re.search(rf"^## {re.escape(title)}\s*$(.*?)(?=^## |\Z)", text, re.S | re.M)
    if not m:
        fail(f"README.md has no section '## {title}'")
    return m.group(1).strip("\n")


def readme_area(text):
    m = re.search(r"^\|\s*pfd\.area_um2[^|]*\|[^|]*\|\s*([0-9.]+)\s*\|.*?\|\s*layout \(([^)]*)\)",
                  text, re.M)
    return (float(m.group(1)), m.group(2)) if m else (None, None)


def gds_box(gds):
    """(width, height) in um of the GDS's top cell through KLayout under $PYTHON_EXE, or a
    reason why it was not read."""
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        return None, "$PYTHON_EXE is not set (the klayout module lives there)"
    code = ("import sys, klayout.db as db\nl = db.Layout(); l.read(sys.argv[1])\n"
            "t = l.top_cells()\nassert len(t) == 1, 'top cells: %d' % len(t)\n"
            "b = t[0].dbbox(); print(b.width(), b.height())\n")
    try:
        r = subprocess.run([exe, "-c", code, str(gds)], capture_output=True, text=True)
    except OSError as e:
        return None, f"$PYTHON_EXE does not run ({e})"
    if r.returncode != 0:
        return None, f"KLayout did not read it ({r.stderr.strip().splitlines()[-1:]})"
    try:
        w, h = (float(x) for x in r.stdout.split())
    except ValueError:
        return None, f"KLayout printed {r.stdout.strip()!r}"
    return (w, h), ""


# ---------------------------------------------------------------- the datasheet

def load_run(sdir, name, cfg):
    base = Path(sdir) / name
    rep = load_report(base / "report.json")
    table = parse_table(base / "spec" / "table.md", cfg["specs"])
    values = parse_values(base / "spec" / "values.csv", cfg["specs"], cfg["corners"])
    for s in cfg["specs"]:
        t = table[s["name"]]
        w, _ = worst_of(values.get(s["name"], []), s)
        if (t["worst"] is None) != (w is None) or (
                w is not None and abs(t["worst"] - w) > 5e-4 * max(abs(w), abs(t["worst"])) + 1e-9):
            fail(f"{rel(base / 'spec')}: row {s['name']}'s worst in table.md ({t['worst']}) is not "
                 f"that of values.csv ({w}): are they from the same run?")
    return {"name": name, "cfg": cfg, "report": rep, "table": table, "values": values,
            "dir": base}


# Met rows judged on part of what they cover, while the finding that would judge the rest
# stands on signoff/pending (its key): the status says where the row was judged and what is known
# beyond it; once that key is gone from the list the row reads "met" again.
PARTLY_JUDGED = {
    "bandwidth_max": ("review.R25",
                      "met at the words 0.368, 0.58 and 0.789; over the word range not measured "
                      "(review R25), and missed at lock points near the top of the Kvco spread "
                      "(budget.vco_kvco_spread)"),
}


def row_line(spec, run, pending, corners, tag):
    name = spec["name"]
    entries = run["values"].get(name, [])
    held = spec.get("corners", corners)
    cells = []
    for c in corners:
        es = [e for e in entries if e[1] == c]
        if c not in held:
            cells.append(f"({'/'.join(held)} only)")
        elif not es:
            cells.append(NOT_MEASURED)
        else:
            v, where = worst_of(es, spec)
            extra = f" (worst of {len(es)}, {where})" if len(es) > 1 else ""
            cells.append(fmt(v) + extra)
    t = run["table"][name]
    if entries:
        kinds = {source_of(spec, run["cfg"], e[4]) for e in entries}
        src = "; ".join(f"{k} ({w})" for k, w in sorted(kinds))
    else:
        k, w = source_of(spec, run["cfg"], "")
        src = f"{k} ({w})"
    key = f"{run['name']}:spec:{name}"
    if t["status"] == "met":
        status = "met"
        if name in PARTLY_JUDGED and PARTLY_JUDGED[name][0] in pending:
            status = PARTLY_JUDGED[name][1]
    elif t["status"] == "unmet":
        if spec.get("stretch"):
            status = "missed (a stretch row: it gates nothing)"
        elif key not in pending:
            fail(f"row {name} is unmet in the run of signoff/{run['name']}.toml but "
                 f"signoff/pending has no {key}")
        else:
            word, clause = first_clause(pending[key])
            status = ("unmet, see signoff/pending" + (f" ({word})" if word != "unmet" else "")
                      + f": {clause}")
    else:
        status = NOT_MEASURED
        if key in pending:
            word, clause = first_clause(pending[key])
            status += f"; signoff/pending: {word}: {clause}" if word else f"; signoff/pending: {clause}"
    label = f"{name}: {spec['about']}"
    return f"| {label} | {limit_text(spec)} | " + " | ".join(cells) + f" | {tag} | {src} | {status} |"


def build(args):
    repo = Path(args.repo).resolve()
    sdir = Path(args.signoff).resolve() if args.signoff else repo / "build" / "signoff"
    run_root = sdir.resolve().parent.parent
    cfg_d = load_config(repo, "deslo")
    cfg_p = load_config(repo, "pfd")
    runs = [load_run(sdir, "deslo", cfg_d), load_run(sdir, "pfd", cfg_p)]
    pending = parse_pending(repo / "signoff" / "pending")
    readme = read_text(repo / "README.md", "README")
    diagram = readme_section(readme, "Block diagram")
    regs = parse_regs(read_text(repo / "rtl" / "regs.sv", "RTL"))
    seq, seq_params = parse_seq(read_text(repo / "rtl" / "seq.sv", "RTL"))
    ctrl_ports = parse_ports_sv(read_text(repo / "rtl" / "deslo_ctrl.sv", "RTL"), "deslo_ctrl",
                                "rtl/deslo_ctrl.sv")
    block_files = sorted((repo / "blocks").glob("*.spice"))
    if not (repo / "blocks" / "deslo.spice").is_file():
        fail("the top netlist blocks/deslo.spice is missing")
    subs = spice_subckts(block_files)
    ids = {r["name"]: run_identity(r["dir"] / "report.json", r["report"], run_root) for r in runs}
    corners = cfg_d["corners"]
    inputs = ", ".join([rel(sdir / "deslo"), rel(sdir / "pfd"), "signoff/", "README.md",
                        "rtl/", "blocks/"])
    out = [f"*Generated by doc/datasheet.py (make datasheet) from {inputs}; not to be edited "
           "by hand.*", "", "# deslo datasheet", ""]

    def tag(rname):
        c = ids[rname]["commit"]
        return f"signoff/{rname}.toml" + (f", {c}" if c else "")

    # 1 -------------------------------------------------------------- the IP
    p = regs["params"]
    fmin, fmax = p.get("FCW_MIN"), p.get("FCW_MAX")
    if not fmin or not fmax:
        fail("rtl/regs.sv: no FCW_MIN or FCW_MAX parameter")
    wmin, wmax = fmin[0] / 65536, fmax[0] / 65536
    out += [
        "deslo is a fractional-N clock generator IP in IHP SG13G2 (1.2 V CMOS, -40 to 125 C): "
        f"a 150 MHz reference in, f = 300 MHz x (11 + FCW) out for a 16-bit word FCW of "
        f"{wmin:.3f}-{wmax:.3f} ({300 * (11 + wmin) / 1e3:.4f}-{300 * (11 + wmax) / 1e3:.4f} GHz). "
        "It is a type-I loop with a linear Up-only phase detector and no charge pump, with its "
        "own regulator and bias and its control logic in synthesisable SystemVerilog.", "",
        "## Features", "",
        "- Output 3.41-3.54 GHz, 16-bit fractional word from a pipelined MASH 1-1-1 clocked by "
        "the reference; fractional spurs at least 31 MHz from the carrier.",
        "- Linear detector over the whole reference cycle (no Down path), so delta-sigma noise "
        "does not fold; two-section passive RC filter; the control voltage is a fixed fraction "
        "of the regulated supply VREG (1.0 V, on-block PMOS-pass regulator).",
        "- Tail-fed complementary LC oscillator, 4-bit MIM band bank and MOS varactors; the "
        "coil (a pi model, Q 10) is off-block.",
        "- CML /2 and three TSPC /2/3 cells (total ratio 16-30), modulus register, retiming flop.",
        "- Start-up sequencer, binary band search by counting, band table (a relock skips the "
        "search while the word stays in band), lock and loss-of-lock detector, register bus.",
        "- CML-to-CMOS output buffer driving a clock-spine load.", "",
        "## Block diagram", "", "From the README's block diagram section:", "", diagram, ""]

    # 2 -------------------------------------------------------------- pins
    top = subs.get("deslo")
    if top is None:
        fail("blocks/deslo.spice has no subcircuit deslo")
    groups = {}
    for port in top["ports"]:
        m = re.fullmatch(r"([A-Za-z_]+?)(\d+)", port)
        base = m.group(1) if m and m.group(1) in {"B", "C", "S"} else port
        groups.setdefault(base, []).append(port)
    logic = {n: (d, w) for n, d, w in ctrl_ports}
    out += ["## Pins", "",
            "The IP is the analog macro (blocks/deslo.spice, subcircuit deslo) and the control "
            "logic (rtl/deslo_ctrl.sv, module deslo_ctrl); the ports are read from both, the "
            "descriptions are the generator's. Domain VDD is 1.2 V CMOS levels, VREG the "
            "regulated 1.0 V inside the macro.", "",
            "| pin | direction | domain | width | description |", "|---|---|---|---|---|"]
    inner, seen_logic = [], set()
    for base, members in groups.items():
        lname = ANALOG_TO_LOGIC.get(base, base.lower())
        w = len(members)
        label = base if w == 1 else f"{base}[{w - 1}:0]"
        if base in EDGE_PINS:
            d, dom, txt = EDGE_PINS[base]
            if lname in logic:
                seen_logic.add(lname)
            out.append(f"| {label} | {d} | {dom} | {w} | {txt} |")
        elif lname in logic:
            d, lw = logic[lname]
            if lw != w:
                fail(f"{base}: {w} bits in blocks/deslo.spice, {lw} in rtl/deslo_ctrl.sv")
            if lname not in INNER_NETS:
                fail(f"net {base}/{lname} between the macro and the logic has no description "
                     "in doc/datasheet.py's INNER_NETS")
            seen_logic.add(lname)
            lbl = lname if w == 1 else f"{lname}[{w - 1}:0]"
            inner.append(f"| {label} / {lbl} | logic {d} to the macro's input" if d == "output"
                         else f"| {label} / {lbl} | macro's output to the logic's input")
            inner[-1] += f" | VDD | {w} | {INNER_NETS[lname]} |"
        else:
            fail(f"port {base} of blocks/deslo.spice has no description in doc/datasheet.py and "
                 "no logic port")
    for n, d, w in ctrl_ports:
        if n in seen_logic:
            continue
        if n not in LOGIC_PINS:
            fail(f"port {n} of rtl/deslo_ctrl.sv has no description in doc/datasheet.py")
        dom, txt = LOGIC_PINS[n]
        lbl = n if w == 1 else f"{n}[{w - 1}:0]"
        out.append(f"| {lbl} | {d} | {dom} | {w} | {txt} |")
    out += ["", "Nets between the macro and the logic (connected inside the IP, not pins of "
            "its user; the macro's name first, the logic's second):", "",
            "| net | direction | domain | width | description |", "|---|---|---|---|---|"]
    out += inner + [""]

    # 3 -------------------------------------------------------------- registers
    out += ["## Register map", "",
            f"From rtl/regs.sv: {regs['addr_bits']}-bit address, {regs['data_bits']}-bit data, "
            "written on a rising clk_ref edge with reg_we high; reg_rdata holds the register "
            "addressed at the previous edge. Reset values are those of rst_n; a field marked "
            "live reads the logic's state.", "",
            "| address | register | bits | field | reset | access | description |",
            "|---|---|---|---|---|---|---|"]
    for r in regs["regs"]:
        for f in r["fields"]:
            bits = f"{f['hi']}" if f["hi"] == f["lo"] else f"{f['hi']}:{f['lo']}"
            reset = f["reset"]
            if isinstance(reset, int):
                w = f["hi"] - f["lo"] + 1
                reset = f"{reset}" if w < 4 else f"0x{reset:0{(w + 3) // 4}X} ({reset})"
            out.append(f"| {r['addr']} | {r['name']} | {bits} | {f['name']} | {reset} | "
                       f"{f['access']} | {f['text']} |")
    listed = {r["addr"] for r in regs["regs"]}
    rest = [str(a) for a in range(2 ** regs["addr_bits"]) if a not in listed]
    out.append("")
    for r in regs["regs"]:
        if r["note"]:
            out.append(f"- {r['name']} (address {r['addr']}): {r['note']}.")
    if rest:
        dflt = sv_const(regs["default"] or "")
        out.append(f"- Address {', '.join(rest)}: reads "
                   + (f"{dflt[1]}" if dflt else (regs["default"] or "nothing"))
                   + ", writes are ignored.")
    out.append("")

    # 4 -------------------------------------------------------------- start-up
    rd = runs[0]
    where = {}
    for r in regs["regs"]:
        for f in r["fields"]:
            bits = f"{f['hi']}" if f["hi"] == f["lo"] else f"{f['hi']}:{f['lo']}"
            where[f["name"]] = f"{r['name']} (address {r['addr']}) bit{'s' if ':' in bits else ''} {bits}"
    fcw_reg = next((r for r in regs["regs"] if any(f["name"] == "fcw" for f in r["fields"])), None)
    if fcw_reg is None or "FCW_RST" not in p:
        fail("rtl/regs.sv: no register holds fcw, or no FCW_RST parameter")
    tell = [f"{what_} in {where[n]}" for n, what_ in (("lock", "LOCK"), ("cal_fail", "a failed "
            "calibration"), ("why", "its reason")) if n in where]
    out += ["## Start-up sequence", "",
            "What the user does: hold rst_n low while VDD comes up and REF runs; release it; "
            f"write the word FCW to address {fcw_reg['addr']} (without a write the reset word "
            f"{p['FCW_RST'][0]} ({p['FCW_RST'][1] or 'its parameter FCW_RST'}) is used; a word "
            "written during the band search is taken when the search ends); wait for "
            "LOCK (pin lock). A new word written later relocks from the band table. The status "
            "register reads " + ", ".join(tell) + ".", "",
            "The sequencer's states in order (rtl/seq.sv; times in REF cycles of 6.67 ns, "
            "from its parameters):", "",
            "| code | state | what happens | time |", "|---|---|---|---|"]
    for s in seq:
        if s["param"]:
            tm = (f"{s['param']} = {s['cycles']} cycles = {s['cycles'] / F_REF * 1e6:.2f} us"
                  + (f" ({s['comment']})" if s["comment"] else ""))
        else:
            tm = "-" if s["name"] != "S_RESET" else "1 cycle"
        out.append(f"| {s['code']} | {s['name']} | {s['text']} | {tm} |")
    out += ["", f"Timing in the run ({tag('deslo')}):", "",
            "| figure | limit | " + " | ".join(corners) + " | source |",
            "|---|---|" + "---|" * len(corners) + "---|"]
    for rname, label in (("cold_start", "cold start: reset released to lock flag, us"),
                         ("relock", "relock after a full-range word step, to 10 ppm, us")):
        spec = next((s for s in cfg_d["specs"] if s["name"] == rname), None)
        if spec is None:
            fail(f"signoff/deslo.toml has no row {rname}")
        vals = []
        for c in corners:
            es = [e for e in rd["values"].get(rname, []) if e[1] == c]
            vals.append(fmt(worst_of(es, spec)[0]) if es else NOT_MEASURED)
        k, w = source_of(spec, cfg_d, "")
        out.append(f"| {label} ({spec['figure']}) | {limit_text(spec)} | " + " | ".join(vals)
                   + f" | {k} ({w}) |")
    out.append("")

    # 5 -------------------------------------------------------------- results
    out += ["## Results at " + ", ".join(corners), ""]
    for r in runs:
        i = ids[r["name"]]
        out.append(f"- signoff/{r['name']}.toml: signoff {r['report']['version']}, verdict "
                   f"{r['report']['verdict']}; "
                   + (f"tree of commit {i['commit']} ({i['how']})" if i["commit"]
                      else f"commit not known: {i['how']}")
                   + f"; {i['date']} ({i['date_how']}).")
    cdesc = []
    for c in cfg_d["corner_defs"]:
        d = c["name"] + "".join(f" {c[k]:g} {u}" for k, u in (("vdd", "V"), ("temp", "C"))
                                if k in c)
        if c.get("res"):
            d += f", {c['res']} R/C/hbt"
        cdesc.append(d)
    out += ["", "Each figure is the worst at its corner over the words and starts the row names; "
            f"the corners are the limits file's ({'; '.join(cdesc)}). Source: model is the behavioural loop fitted at the corner with "
            "the logic co-simulated; extracted a transistor simulation with the drawn detector's "
            "extraction (capacitance only) and every other block's schematic; schematic a "
            "transistor simulation of schematics; RTL the logic's simulation. The rule is in "
            "doc/datasheet.py's docstring.", ""]
    head = ("| row | limit | " + " | ".join(corners) + " | run | source | status |\n|---|---|"
            + "---|" * len(corners) + "---|---|---|")
    allrows = [(s, r) for r in runs for s in r["cfg"]["specs"]]
    placed = set()
    for gname, names in GROUPS + [(STRETCH_GROUP, None), (OTHER_GROUP, None)]:
        rows = []
        for s, r in allrows:
            if s["name"] in placed:
                continue
            if gname == STRETCH_GROUP:
                ok = bool(s.get("stretch"))
            elif gname == OTHER_GROUP:
                ok = True
            else:
                ok = s["name"] in names and not s.get("stretch")
            if ok:
                rows.append(row_line(s, r, pending, corners, tag(r["name"])))
                placed.add(s["name"])
        if rows:
            out += [f"### {gname}", "", head] + rows + [""]
    pr = runs[1]["report"]
    checks = []
    for c in ("drc", "lvs", "pex", "faults"):
        ch = pr["checks"].get(c)
        if ch is None:
            checks.append(f"{c}: not in the report")
            continue
        items = "; ".join(f"{it['name']} {it['status']}: {it['text'].split(';')[0]}"
                          for it in ch["items"])
        checks.append(f"{c} {ch['status']} ({items})")
    out += ["The drawn detector's checks in the run of signoff/pfd.toml: " + "; ".join(checks)
            + ".", ""]

    # 6 -------------------------------------------------------------- power
    spec_dir = Path(sdir) / "deslo" / "spec"
    out += ["## Power by block", "",
            f"The currents the model and loop benches print in the run {tag('deslo')}, from each bench's log at each corner; VREG blocks draw from VDD "
            "through the regulator. Source as in the results.", "",
            "| block | figure | from | " + " | ".join(corners) + " | unit | what | source |",
            "|---|---|---|" + "---|" * len(corners) + "---|---|---|"]
    missing_logs = set()
    for bench, fig, block, rail, unit, what, cells in POWER_FIGURES:
        vals = []
        rows = [s["name"] for s in cfg_d["specs"] if s["figure"] == f"{bench}.{fig}"]
        for c in corners:
            figs = bench_log(spec_dir, bench, c)
            v = figs.get(fig) if figs else None
            if figs is None:
                missing_logs.add(f"{bench}/{c}")
            if v is None:
                es = [e for r_ in rows for e in rd["values"].get(r_, []) if e[1] == c]
                v = es[0][2] if es else None
            vals.append(fmt(v))
        drawn = set(cfg_d["drawn"])
        if cells is None:
            k = "extracted" if drawn & set(cfg_d["benches"].get(bench, {}).get("cell", [])) \
                else "schematic"
        else:
            k = "extracted" if drawn & set(cells) else "schematic"
        out.append(f"| {block} | {bench}.{fig} | {rail} | " + " | ".join(vals)
                   + f" | {unit} | {what} | {k} |")
    out.append("")
    if missing_logs:
        out.append(f"No bench log in this run for {', '.join(sorted(missing_logs))}: figures "
                   "there come from values.csv where a row holds them, else read not measured.")
    out.append("Blocks with no current figure of their own: " + "; ".join(
        f"{b} ({why})" for b, why in NO_POWER_FIGURE.items()) + ".")
    out.append("")

    # 7 -------------------------------------------------------------- area
    out += ["## Area", ""]
    pfd_area = pr.get("figures", {}).get("pfd.area_um2")
    gds_rel = cfg_p["drawn"].get("pfd")
    gds = run_root / gds_rel if gds_rel else None
    box_txt = ""
    if gds is not None and gds.is_file():
        h = pr["inputs"].get(gds_rel)
        same = h is not None and hashlib.sha256(gds.read_bytes()).hexdigest() == h
        if not same:
            box_txt = (f" The run's tree holds a {gds_rel} other than the one the run hashed, so "
                       "its box was not read.")
        else:
            box, why = gds_box(gds)
            if box:
                box_txt = (f" The top cell's bounding box in {gds_rel} (the GDS the run hashed), "
                           f"read through KLayout: {box[0]:.2f} x {box[1]:.2f} um = "
                           f"{box[0] * box[1]:.1f} um2.")
            else:
                box_txt = f" The GDS's box was not read: {why}."
    else:
        box_txt = f" The run's tree has no {gds_rel}, so its box was not read."
    if pfd_area is not None:
        pfd_line = (f"- pfd (drawn): {pfd_area:.1f} um2, signoff's figure pfd.area_um2 in the run "
                    f"{tag('pfd')} (its LVS check).{box_txt}")
    else:
        a, dims = readme_area(readme)
        if a is None:
            pfd_line = f"- pfd (drawn): {NOT_MEASURED}, and the README gives none.{box_txt}"
            pfd_area = None
        else:
            pfd_line = (f"- pfd (drawn): {a:.1f} um2 ({dims}), the README's figure: the run's "
                        f"report has no pfd.area_um2.{box_txt}")
            pfd_area = a
    out.append(pfd_line)
    flow = {}
    for s in cfg_d["specs"]:
        if s["figure"] in ("flow.core_area_um2", "flow.cell_area_um2"):
            es = rd["values"].get(s["name"], [])
            if es:
                flow[s["figure"]] = es[0][2]
    for c in corners:
        figs = bench_log(spec_dir, "flow", c)
        if figs:
            for k in ("core_area_um2", "cell_area_um2"):
                if k in figs:
                    flow.setdefault(f"flow.{k}", figs[k])
    if flow:
        out.append("- deslo_ctrl (the logic, routed): " + ", ".join(
            f"{k} {v:.1f} um2" for k, v in sorted(flow.items()))
            + f" (the flow bench in the run {tag('deslo')}).")
    else:
        out.append(f"- deslo_ctrl (the logic): {NOT_MEASURED} (no flow.core_area_um2 or "
                   "flow.cell_area_um2 in values.csv or a flow bench's log).")
    areas = cell_areas(subs, cfg_d["cells"])
    counts = instance_counts(subs, "deslo", set(cfg_d["cells"]))
    if "pfd" not in areas or areas["pfd"]["mos"] <= 0 or pfd_area is None:
        fail("the area estimate needs the drawn detector's area and its devices")
    passive_pfd = areas["pfd"]["mim"] + areas["pfd"]["res"] + areas["pfd"]["pnp"]
    k_wire = (pfd_area - passive_pfd) / areas["pfd"]["mos"]
    out += ["", f"Estimate of the cells not drawn, by the rule in doc/datasheet.py's docstring: "
            f"device footprints from the schematics' W, L, ng and m, the MOS footprints times "
            f"{k_wire:.2f} (the drawn detector's area over its {areas['pfd']['mos']:.1f} um2 of "
            "MOS footprints), the passives at their own footprints; instances as in "
            "blocks/deslo.spice. Labelled estimate: nothing but the detector is drawn.", "",
            "| cell | instances | MOS, um2 | MIM, um2 | resistors and pnp, um2 | total of its "
            "instances, um2 |",
            "|---|---|---|---|---|---|"]
    total = 0.0
    for c in cfg_d["cells"]:
        if c in OFF_BLOCK:
            out.append(f"| {c} | {counts.get(c, 0)} | - | - | - | left out: {OFF_BLOCK[c]} |")
            continue
        a = areas[c]
        n = counts.get(c, 0)
        if c == "pfd":
            out.append(f"| pfd | {n} | - | - | - | {pfd_area:.0f} (drawn) |")
            total += n * pfd_area
            continue
        mos = n * a["mos"] * k_wire
        tot = mos + n * (a["mim"] + a["res"] + a["pnp"])
        total += tot
        out.append(f"| {c} | {n} | {mos:.0f} | {n * a['mim']:.0f} | "
                   f"{n * (a['res'] + a['pnp']):.0f} | {tot:.0f} (estimate) |")
    out += ["", f"Analog macro without the coil and the logic: about {total / 1e6:.3f} mm2 "
            "(estimate; the cells' own area, no routing between them).", ""]

    # 8 -------------------------------------------------------------- plots
    out += ["## Plots", ""]
    named = dict(PLOTS)
    for f in sorted(glob.glob(str(repo / "doc" / "flow_*.png"))):
        named.setdefault(rel(f), "the logic's flow")
    for path, what in named.items():
        if (repo / path).is_file():
            out.append(f"- [{path}]({Path(path).name}): {what}; the plot names its run in its "
                       "title.")
        else:
            out.append(f"- {path}: {what}: not yet drawn.")
    out.append("")

    # 9 -------------------------------------------------------------- pending
    out += ["## Not met and not built", "",
            "From signoff/pending (the key, then the first clause of its reason; the list "
            "holds the figures and the attempts):", ""]
    for k, reason in pending.items():
        word, clause = first_clause(reason)
        out.append(f"- {k}: " + (f"{word}: {clause}" if word else clause))
    out.append("")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--signoff", default=None,
                    help="the sign-off runs' folder, deslo/ and pfd/ in it (build/signoff)")
    ap.add_argument("--out", default=str(REPO / "doc" / "datasheet.md"))
    ap.add_argument("--repo", default=str(REPO), help=argparse.SUPPRESS)
    args = ap.parse_args(argv)
    try:
        text = build(args)
    except DatasheetError as e:
        print(f"datasheet: {e}; {rel(args.out)} left unchanged", file=sys.stderr)
        return 1
    out = Path(args.out)
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, out)
    print(f"datasheet: wrote {rel(out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
