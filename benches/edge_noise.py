#!/usr/bin/env python3
"""Random timing noise of the edges that set the loop's phase error, for the noise budget.

    python3 benches/edge_noise.py --corner tt|ss|ff [--vreg V] [--vdd V] [--dir D]

Four edges: UP's rise through the detector's REF path (pfd_ref), UP's fall through its DIV
path (pfd_div: buffer, pulse generator, latch reset, mux, driver), the retime flop's DIV edge
from its CKB (retime: clock buffer, flop A, output chain) and the /2's CKB rise from the tank
(cml_div2: bias network at the clock gates, slave latch, cml-to-cmos inverters, driver). The
modulus divider and the clock gate sit before the retime flop, so their jitter is retimed
away (blocks/divpath.spice); REF's own edge is the chip's.

Method, a quasi-static view of each stage:
1. benches/edge_noise.sp: a transient through one REF edge and one DIV edge gives every
   node's waveform.
2. A second run of the same circuit pins every signal node (each MOS gate and each node on
   the path) to its transient value at a chosen instant, by a noiseless source behind a 0 V
   sense source; the nodes inside a stage's stack stay free. At that operating point .noise
   gives the short-circuit noise current into the stage's switching node (the sense source's
   current: the noise of the devices on the node only, as the other signal nodes are held),
   device by device, at 10 kHz-1 GHz, and .ac at 1 GHz the node's admittance g + j w C.
   K instants span each stage's transition, from one stage delay before its input crosses
   mid-swing to its own mid-swing crossing.
3. The node's noise charge follows, between the instants, the node equation of the pinned
   stage, dq/dt = -(g/C) q + i_n: its variance obeys
       d(sigma_q^2)/dt = -2 (g/C) sigma_q^2 + S_i/2          (S_i one-sided, A^2/Hz)
   from the held state's S_i C / (4 g) (the noise the conducting device leaves on the node
   before the input moves). Where g is small (both devices in saturation) this is the
   integral of S_i/2 over the window; the held part is the node's kT/C-like noise.
   The edge moves by the charge over the charge slope at the crossing:
       sigma_t^2 = sigma_q^2(t_c) / (C(t_c) dV/dt(t_c))^2
   and stages along the path add in power (their devices are independent).
4. White and flicker: each device's listing is fitted to S(f) = w + k/f over 10 kHz-1 MHz;
   the white part is S(1 GHz) - k/1 GHz. Flicker is slow against an edge, so a device's
   flicker current adds in amplitude over the window (same equation, amplitude sqrt(k(t)))
   and its edges move together: S_t(f) = c / f (s^2/Hz, one-sided) with
       c = sum over devices of A_d(t_c)^2 / (C dV/dt)^2,  dA/dt = -(g/C) A + sqrt(k_d(t)).
A differential stage (the /2's clock gates and slave latch) uses v = v_a - v_b, the noise of
(i_a - i_b)/2 and the admittance seen by +-1/2 V. The estimate leaves out noise that reaches
the next stage through a node after its crossing and the paths in parallel with a stage
(the detector latch's keepers): it is an estimate, as the specification labels the budget.
"""
import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from spice import BenchError, check_corner, emit, note  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "edge_noise.sp"

# The tank's per-side peak, the oscillator note's differential swing (pp) / 4 at each corner
# (doc/vco.md, corner table: 1.54, 1.42, 1.60 V pp); the output's mid frequency.
TANK_AMP = {"tt": 0.385, "ss": 0.355, "ff": 0.40}
F_TANK = 3.475e9
# instants along each stage's transition; flicker fit and white frequencies
K_POINTS = 7
F_FIT = (1e4, 1e6)
F_WHITE = 1e9
F_AC = 1e9
SUBSTEPS = 20

# Each edge's stages, last first as found backwards from the edge: (node, level), a node
# pair (a, b) for a differential stage. level "half": mid-rail of its supply; "mid": the
# midpoint of its own swing over the last 2 ns (the /2's ac-coupled nodes); "diff": a - b = 0.
# The first entry of each list is the stage's input only (its crossing opens the window).
EDGES = {
    "pfd_ref": ["ref", "xp.refb", "xp.refi", "xp.sb", "xp.s", "xp.qb", "xp.qi", "xp.ma", "xp.m",
                "xp.md", "up"],
    "pfd_div": ["div", "xp.divb", "xp.divi", "xp.rb", "xp.qb", "xp.qi", "xp.ma", "xp.m",
                "xp.md", "up"],
    "retime": ["ckb", "xrt.cb1", "xrt.cb2", "xrt.cb3", "xrt.ckbd", "xrt.qab", "xrt.qi",
               "xrt.qib", "div"],
    "cml_div2": [("inp", "inn"), ("x1.gp", "x1.gn"), ("x1.s", "x1.sb"), "x1.bi", "x1.bo",
                 "x1.b2", "ckb"],
}
# the edge each path ends on: (last node, direction +1 rise / -1 fall)
FINAL = {"pfd_ref": +1, "pfd_div": -1, "retime": +1, "cml_div2": +1}
# nodes at VDD (the chip's REF); the rest swing at VREG
VDD_NODES = {"ref"}
MID_NODES = {"x1.bi", "x1.bo"}
COUPLED = {"x1.bi", ("x1.gp", "x1.gn")}
# blocks whose devices make the edges' noise here; the bench's drivers and the filter (its R's
# noise is the filter's part of the budget) go to "other"
OWN = ("xp.", "xrt.", "x1.")
# how far back a stage's input may cross before its output (a longer gap is a wrong edge);
# how far after it an ac-coupled copy may cross (bi follows s through a capacitor, gp the
# tank: each may cross a little before its source)
MAX_STAGE_DELAY = 0.6e-9
COUPLED_LEAD = 20e-12
# stages whose node remembers its noise longer than its own delay: the /2's slave latch
# (C/g about 0.3 ns, and regenerative while it holds) is followed over one whole CK period
# before its crossing, with more instants
LONG_WINDOW = {("x1.s", "x1.sb"): (2 / F_TANK, 13)}


# ---------------------------------------------------------------- netlist

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    out = []
    for raw in text.split("\n"):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def element(line):
    """(name, nodes, model) of an element line; model None for C, R, V, B, I."""
    tok = line.split()
    name = tok[0].lower()
    if name[0] == "x":
        plain = [t for t in tok[1:] if "=" not in t]
        if len(plain) < 2:
            raise BenchError(f"unreadable instance line: {line}")
        return name, [t.lower() for t in plain[:-1]], plain[-1].lower()
    if name[0] in "crvbil":
        if len(tok) < 3:
            raise BenchError(f"unreadable element line: {line}")
        return name, [tok[1].lower(), tok[2].lower()], None
    if name[0] in "efgh":
        return name, [tok[1].lower(), tok[2].lower()], None
    return None


def read_subckts(path, seen=None):
    """{name: (ports, [element lines])} of every .subckt in a netlist, following .include."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        return {}
    seen.add(path)
    if not path.exists():
        raise BenchError(f"netlist {path} is missing")
    subs, cur = {}, None
    for line in logical_lines(path.read_text()):
        low = line.lower()
        m = re.match(r"\.inc\w*\s+['\"]?([^'\"\s]+)", low)
        if m and cur is None:
            inc = Path(line.split()[1].strip("'\""))
            if inc.is_absolute() and inc.suffix in (".spice", ".sp", ".cir") and ROOT in inc.parents:
                subs.update(read_subckts(inc, seen))
            continue
        if low.startswith(".subckt"):
            tok = low.split()
            cur = tok[1]
            subs[cur] = ([t for t in tok[2:] if "=" not in t], [])
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None and not low.startswith("."):
            subs[cur][1].append(line)
    return subs


class Circuit:
    """The deck's top level flattened through the project's cells; kit devices are leaves."""

    MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos")

    def __init__(self, deck_text, subckts):
        self.devices = {}      # instance path -> (model, nodes)
        self.sources = set()   # nodes held by a top-level voltage source
        top = []
        inside = False
        for line in logical_lines(deck_text)[1:]:
            low = line.lower()
            if low.startswith((".subckt", ".control")):
                inside = True
            if not inside and not low.startswith("."):
                top.append(line)
            if low.startswith((".ends", ".endc")):
                inside = False
        for line in top:
            el = element(line)
            if el is None:
                continue
            name, nodes, model = el
            if name[0] in "vb" and not (name[0] == "b" and re.search(r"\bI\s*=", line, re.I)):
                self.sources.update(n for n in nodes if n != "0")
            self._add(name, nodes, model, subckts, 0)
        self.gates = {n[1] for m, n in self.devices.values() if self.MOS.match(m or "")}

    def _add(self, name, nodes, model, subckts, depth):
        if model is not None and model in subckts:
            if depth > 4:
                raise BenchError(f"{name}: subcircuits nested too deep")
            ports, body = subckts[model]
            if len(ports) != len(nodes):
                raise BenchError(f"{name}: {len(nodes)} nodes for {model}'s {len(ports)} ports")
            amap = {p: n for p, n in zip(ports, nodes)}
            for line in body:
                el = element(line)
                if el is None:
                    continue
                sub, snodes, smodel = el
                mapped = [amap.get(n, n if n == "0" else f"{name}.{n}") for n in snodes]
                self._add(f"{name}.{sub}", mapped, smodel, subckts, depth + 1)
        else:
            self.devices[name] = (model or name[0], nodes)

    def nodes(self):
        return {n for _, ns in self.devices.values() for n in ns}

    def pinned(self, path_nodes):
        """Every MOS gate and every path node, less ground and source-held nodes."""
        pins = (self.gates | set(path_nodes)) - self.sources - {"0"}
        return sorted(pins)

    def stage_devices(self, switching, pins):
        """The devices on a switching node, and on the free nodes their channels reach."""
        free = self.nodes() - set(pins) - self.sources - {"0"}
        todo, seen, found = list(switching), set(switching), set()
        while todo:
            node = todo.pop()
            for inst, (model, ns) in self.devices.items():
                if node not in ns:
                    continue
                found.add(inst)
                if self.MOS.match(model):
                    # a gate on the node adds its own noise; the channel is followed only
                    # from a drain or source on the node
                    chan = [ns[0], ns[2]] if node in (ns[0], ns[2]) else []
                elif model in ("rppd", "rsil", "rhigh") or model == "r":
                    chan = ns[:2]
                else:
                    chan = []
                for n in chan:
                    if n in free and n not in seen:
                        seen.add(n)
                        todo.append(n)
        return sorted(i for i in found if i.startswith(OWN))

    def describe(self, inst):
        model, ns = self.devices.get(inst, ("?", []))
        if self.MOS.match(model) and len(ns) == 4:
            return f"{inst} ({model[-4]}mos, d={ns[0]} g={ns[1]} s={ns[2]})"
        return f"{inst} ({model}, {' '.join(ns)})"


# ---------------------------------------------------------------- raw files and waveforms

def raw_names(path):
    """The variable names of an ngspice raw file (binary or ascii header)."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    head = path.read_bytes()[:4_000_000]
    cut = head.find(b"Binary:\n")
    if cut < 0:
        cut = head.find(b"Values:\n")
    if cut < 0:
        raise BenchError(f"{path}: no data section in the raw file")
    lines = head[:cut].decode(errors="replace").split("\n")
    try:
        i = next(k for k, l in enumerate(lines) if l.startswith("Variables:"))
        nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
    except (StopIteration, ValueError):
        raise BenchError(f"{path}: garbled raw header") from None
    names = []
    for l in lines[i + 1:i + 1 + nvar]:
        parts = l.strip("\n").split("\t")
        if len(parts) < 3:
            raise BenchError(f"{path}: garbled variable line '{l}'")
        names.append(parts[2].lower())
    if len(names) != nvar:
        raise BenchError(f"{path}: {len(names)} of {nvar} variable names")
    return names


def device_noise_names(names):
    """{instance path: [device-total vector]} from a noise listing's names: a device's total
    is a name that no other name extends by '_'; 'onoise_n.xp.x3.nsg13_lv_nmos' -> 'xp.x3'."""
    cand = sorted(n for n in names if n.startswith("onoise_") and n not in ("onoise_spectrum",))
    totals = [n for n in cand if not any(m != n and n.startswith(m + "_") for m in cand)]
    out = {}
    for n in totals:
        parts = n[len("onoise_"):].split(".")
        if len(parts) < 3:
            continue
        out.setdefault(".".join(parts[1:-1]), []).append(n)
    if not out:
        raise BenchError("the noise listing names no device")
    return out


def wave(tran, node):
    if isinstance(node, tuple):
        return wave(tran, node[0]) - wave(tran, node[1])
    key = f"v({node})"
    if key not in tran:
        raise BenchError(f"the transient saved no {key}")
    return tran[key]


def crossings(t, v, level):
    """All crossings of level: (time, direction), by linear interpolation."""
    s = v - level
    idx = np.nonzero((s[:-1] < 0) != (s[1:] < 0))[0]
    out = []
    for k in idx:
        if s[k + 1] == s[k]:
            continue
        tc = t[k] + (t[k + 1] - t[k]) * (-s[k]) / (s[k + 1] - s[k])
        out.append((tc, 1 if s[k + 1] > s[k] else -1))
    return out


def slope_at(t, v, tc, half=2e-12):
    """dV/dt at tc from a straight line through the points within +-half (at least 3)."""
    sel = np.nonzero(np.abs(t - tc) <= half)[0]
    if len(sel) < 3:
        k = int(np.searchsorted(t, tc))
        sel = np.arange(max(0, k - 2), min(len(t), k + 2))
    if len(sel) < 2:
        raise BenchError(f"no points around {tc:.4g} s for a slope")
    return float(np.polyfit(t[sel], v[sel], 1)[0])


def level_of(tran, node, vreg, vdd):
    if isinstance(node, tuple):
        return 0.0
    if node in VDD_NODES:
        return 0.5 * vdd
    if node in MID_NODES:
        t = tran["time"]
        v = wave(tran, node)[t >= t[-1] - 2e-9]
        return 0.5 * (float(v.max()) + float(v.min()))
    return 0.5 * vreg


def trace_edge(tran, chain, direction, vreg, vdd, t_after=0.0):
    """The crossings of an edge's stages, found backwards from the chain's last node: its
    first crossing in `direction` after t_after, then each earlier node's last crossing
    before the next one's. Returns [(node, t_c, slope, level)] in path order."""
    t = tran["time"]
    last = chain[-1]
    lv = level_of(tran, last, vreg, vdd)
    cands = [c for c in crossings(t, wave(tran, last), lv) if c[1] == direction and c[0] > t_after]
    if not cands:
        raise BenchError(f"no {'rising' if direction > 0 else 'falling'} edge of {last} after "
                         f"{t_after * 1e9:.3f} ns in the transient")
    tc = cands[0][0]
    out = [(last, tc, slope_at(t, wave(tran, last), tc), lv)]
    for node in reversed(chain[:-1]):
        lv = level_of(tran, node, vreg, vdd)
        lead = COUPLED_LEAD if out[0][0] in COUPLED else 0.0
        before = [c for c in crossings(t, wave(tran, node), lv) if c[0] < out[0][1] + lead]
        if not before or out[0][1] - before[-1][0] > MAX_STAGE_DELAY:
            raise BenchError(f"no crossing of {node} within {MAX_STAGE_DELAY * 1e9:.1f} ns before "
                             f"{out[0][0]} at {out[0][1] * 1e9:.4f} ns")
        tn = before[-1][0]
        out.insert(0, (node, tn, slope_at(t, wave(tran, node), tn), lv))
    return out


def instants(t_in, t_c, k=K_POINTS, span=None):
    """K instants from one stage delay before the input's crossing (at least 10 ps) to the
    output's crossing; or over span before the crossing."""
    if span is not None:
        return np.linspace(t_c - span, t_c, k)
    d = max(t_c - t_in, 10e-12)
    return np.linspace(min(t_in, t_c) - d, t_c, k)


# ---------------------------------------------------------------- the arithmetic

def flicker_fit(freq, s, band=F_FIT):
    """(w, k) of S(f) = w + k / f over band, least squares on relative error."""
    freq, s = np.asarray(freq, float), np.asarray(s, float)
    sel = (freq >= band[0] * 0.999) & (freq <= band[1] * 1.001)
    if sel.sum() < 3:
        raise BenchError(f"{sel.sum()} listing points within {band[0]:.0e}-{band[1]:.0e} Hz: need 3")
    f, y = freq[sel], s[sel]
    if not np.all(np.isfinite(y)) or np.any(y < 0):
        raise BenchError("a noise listing with a negative or non-finite density")
    if np.all(y == 0):
        return 0.0, 0.0
    a = np.vstack([np.ones_like(f), 1 / f]).T / y[:, None]
    (w, k), *_ = np.linalg.lstsq(a, np.ones_like(y), rcond=None)
    return float(w), float(max(k, 0.0))


def white_part(freq, s, k, f_white=F_WHITE):
    freq = np.asarray(freq, float)
    i = int(np.argmin(np.abs(np.log(freq / f_white))))
    if abs(freq[i] / f_white - 1) > 0.01:
        raise BenchError(f"the listing has no point at {f_white:.0e} Hz")
    return max(float(s[i]) - k / freq[i], 0.0)


def _steps(t, g, c):
    """Sub-steps between the instants: (h, rate) with g and C interpolated linearly."""
    t, g, c = (np.asarray(x, float) for x in (t, g, c))
    if np.any(c <= 0):
        raise BenchError("a stage with no positive capacitance at an instant")
    out = []
    for j in range(len(t) - 1):
        h = (t[j + 1] - t[j]) / SUBSTEPS
        for m in range(SUBSTEPS):
            x = (m + 0.5) / SUBSTEPS
            out.append((j, x, h, ((1 - x) * g[j] + x * g[j + 1]) / ((1 - x) * c[j] + x * c[j + 1])))
    return out


def charge_variance(t, s, g, c):
    """sigma_q^2 (C^2) at the last instant: d(var)/dt = -2 (g/C) var + S/2 from the held
    state's S C / (4 g) (none where g <= 0)."""
    s = np.asarray(s, float)
    var = s[0] * c[0] / (4 * g[0]) if g[0] > 0 else 0.0
    for j, x, h, r in _steps(t, g, c):
        si = (1 - x) * s[j] + x * s[j + 1]
        if abs(r * h) < 1e-9:
            var += 0.5 * si * h
        else:
            e = math.exp(-2 * r * h)
            var = var * e + 0.5 * si * (1 - e) / (2 * r)
    return max(var, 0.0)


def charge_amplitude(t, a, g, c):
    """A (C/sqrt(Hz) at 1 Hz) at the last instant: dA/dt = -(g/C) A + a(t), from a C / g."""
    a = np.asarray(a, float)
    amp = a[0] * c[0] / g[0] if g[0] > 0 else 0.0
    for j, x, h, r in _steps(t, g, c):
        ai = (1 - x) * a[j] + x * a[j + 1]
        if abs(r * h) < 1e-9:
            amp += ai * h
        else:
            e = math.exp(-r * h)
            amp = amp * e + ai * (1 - e) / r
    return amp


def timing_sigma(var_q, c_cross, slope):
    """sigma_t (s) from the charge variance and the charge slope C dV/dt at the crossing."""
    q_slope = abs(c_cross * slope)
    if not q_slope > 0 or not math.isfinite(q_slope):
        raise BenchError("a stage with no charge slope at its crossing")
    return math.sqrt(var_q) / q_slope


def sum_power(values):
    """Stages and independent devices add in power."""
    vals = [float(v) for v in values]
    if any(not math.isfinite(v) or v < 0 for v in vals):
        raise BenchError("a negative or non-finite sigma to sum")
    return math.sqrt(sum(v * v for v in vals))


# ---------------------------------------------------------------- the runs

def stage_plan(tran, vreg, vdd):
    """[(edge, node, t_in, t_c, slope, times)] for every stage of every edge."""
    plan = []
    t = tran["time"]
    ends = {}
    for edge in ("pfd_ref", "pfd_div", "retime", "cml_div2"):
        chain = EDGES[edge]
        if edge == "pfd_ref":
            tr = trace_edge(tran, chain, FINAL[edge], vreg, vdd)
        elif edge == "pfd_div":
            # UP's fall after DIV's edge (the one the retime flop made)
            tr = trace_edge(tran, chain, FINAL[edge], vreg, vdd, t_after=ends["pfd_ref"])
        elif edge == "retime":
            tdiv = next(c[1] for c in ends["pfd_div_tr"] if c[0] == "div")
            tr = trace_edge(tran, chain, FINAL[edge], vreg, vdd, t_after=tdiv - 1e-12)
        else:
            tckb = ends["retime_tr"][0][1]
            tr = trace_edge(tran, chain, FINAL[edge], vreg, vdd, t_after=tckb - 1e-12)
        ends[edge] = tr[-1][1]
        ends[edge + "_tr"] = tr
        if edge == "retime":
            check_retime_input(tran, tr, vreg)
        if edge == "cml_div2":
            check_division(tran, tr[-1][1], vreg)
        for (n0, t0, _, _), (n1, t1, sl, _) in zip(tr[:-1], tr[1:]):
            span, k = LONG_WINDOW.get(n1, (None, K_POINTS))
            plan.append((edge, n1, t0, t1, sl, instants(t0, t1, k, span)))
        if t[-1] - tr[-1][1] < 20e-12:
            raise BenchError(f"{edge}: the transient ends {1e12 * (t[-1] - tr[-1][1]):.0f} ps after the edge")
    return plan


def check_retime_input(tran, tr, vreg, margin=100e-12):
    """D (the modulus divider's OUT, ideal here) must settle well before the sampling edge,
    or the DIV edge carries the flop's setup, not its clock."""
    t_ck = next(tc for n, tc, _, _ in tr if n == "xrt.ckbd")
    up = [tc for tc, d in crossings(tran["time"], wave(tran, "d"), 0.5 * vreg) if d > 0]
    if not up or t_ck - up[0] < margin:
        raise BenchError(f"retime's D rose {1e12 * (t_ck - up[0]) if up else float('nan'):.0f} ps before "
                         f"its sampling clock (at least {margin * 1e12:.0f} ps wanted)")


def check_division(tran, t_edge, vreg, tol=0.05):
    """CKB's rising edges before the edge used come every two tank periods."""
    ups = [tc for tc, d in crossings(tran["time"], wave(tran, "ckb"), 0.5 * vreg) if d > 0 and tc <= t_edge + 1e-15]
    if len(ups) < 3:
        raise BenchError("fewer than three CKB edges before the /2's edge: the divider did not start")
    per = np.diff(ups[-3:])
    if np.any(np.abs(per * F_TANK / 2 - 1) > tol):
        raise BenchError(f"CKB periods {', '.join(f'{1e12 * p:.0f}' for p in per)} ps: not two tank periods")


def pin_values(tran, node, times):
    v = wave(tran, node)
    return np.interp(times, tran["time"], v)


def safe(node):
    return re.sub(r"[^a-z0-9]", "_", node)


def pass2_deck(base_text, pins, plan, stage_devs, dev_names, tran):
    """The circuit with its pins and a control block: per instant a .noise of the stage's
    node current (at the pinned operating point) and an .ac of its admittance."""
    body = base_text.split("\n")
    try:
        c0 = next(i for i, l in enumerate(body) if l.strip().lower().startswith(".control"))
        c1 = next(i for i, l in enumerate(body) if l.strip().lower().startswith(".endc"))
    except StopIteration:
        raise BenchError("benches/edge_noise.sp has no .control block") from None
    if len({safe(n) for n in pins}) != len(pins):
        raise BenchError("two pinned nodes share a source name")
    times = np.concatenate([p[5] for p in plan])
    idx = np.arange(len(times))
    pins_txt = ["* pins: every signal node held at the transient's value at instant V(sel)",
                "VSEL sel 0 0"]
    for n in pins:
        vals = pin_values(tran, n, times)
        pairs = ", ".join(f"{i},{v:.6g}" for i, v in zip(idx, vals))
        pins_txt.append(f"BPIN_{safe(n)} pin_{safe(n)} 0 V = pwl(V(sel), {pairs})")
        pins_txt.append(f"VS_{safe(n)} {n} pin_{safe(n)} dc 0 ac 0")
    outs = {}
    for edge, node, *_ in plan:
        key = node
        if key in outs:
            continue
        h = f"h_{len(outs)}"
        if isinstance(node, tuple):
            a, b = node
            pins_txt.append(f"B{h} {h} 0 V = 0.5*(i(VS_{safe(a)}) - i(VS_{safe(b)}))")
        else:
            pins_txt.append(f"B{h} {h} 0 V = i(VS_{safe(node)})")
        outs[key] = h
    ctl = [".control", "set num_threads=1", "set sqrnoise"]
    k = 0
    for si, (edge, node, t_in, t_c, slope, tt) in enumerate(plan):
        vecs = " ".join(["onoise_spectrum"] + [v for d in stage_devs[si] for v in dev_names[d]])
        for _ in tt:
            ctl += [f"alter vsel dc = {k}",
                    f"noise v({outs[node]}) vin dec 2 1e4 1e9 1",
                    "setplot noise1",
                    f"write pt{k}.raw {vecs}"]
            if isinstance(node, tuple):
                a, b = (f"VS_{safe(x)}".lower() for x in node)
                ctl += [f"alter @{a}[acmag] = 0.5", f"alter @{b}[acmag] = 0.5",
                        f"alter @{b}[acphase] = 180",
                        f"ac lin 1 {F_AC:g} {F_AC:g}",
                        f"let yy = -(i({a}) - i({b}))/2",
                        f"alter @{a}[acmag] = 0", f"alter @{b}[acmag] = 0",
                        f"alter @{b}[acphase] = 0"]
            else:
                a = f"VS_{safe(node)}".lower()
                ctl += [f"alter @{a}[acmag] = 1", f"ac lin 1 {F_AC:g} {F_AC:g}",
                        f"let yy = -i({a})", f"alter @{a}[acmag] = 0"]
            ctl += ["let gg = real(yy)", f"let cc = imag(yy)/(2*pi*{F_AC:g})",
                    f'echo "acg_{k} = $&gg"', f'echo "acc_{k} = $&cc"', "destroy all"]
            k += 1
    ctl += ['echo "pinned_points = ' + str(k) + '"', "quit", ".endc"]
    text = body[:c0] + pins_txt + ctl + body[c1 + 1:]
    return "\n".join(text), k


def analyse(plan, stage_devs, figs, workdir, names):
    """Per stage and per edge: white sigma, flicker c, device shares."""
    result = {e: {"stages": [], "dev_white": {}, "dev_flicker": {}} for e in EDGES}
    k = 0
    for si, (edge, node, t_in, t_c, slope, tt) in enumerate(plan):
        devs = stage_devs[si]
        w_d = {d: [] for d in devs}
        a_d = {d: [] for d in devs}
        other, g, c = [], [], []
        for _ in tt:
            try:
                g.append(figs[f"acg_{k}"])
                c.append(figs[f"acc_{k}"])
            except KeyError:
                raise BenchError(f"instant {k}: no admittance printed; see {workdir}") from None
            if not (workdir / f"pt{k}.raw").exists():
                raise BenchError(f"{workdir / f'pt{k}.raw'} is missing: the pinned run stopped early")
            data = spice.read_raw(workdir / f"pt{k}.raw")
            freq = data.get("frequency")
            tot = data.get("onoise_spectrum")
            if freq is None or tot is None:
                raise BenchError(f"{workdir / f'pt{k}.raw'}: no frequency or onoise_spectrum")
            own = np.zeros_like(tot)
            for d in devs:
                s = np.zeros_like(tot)
                for name in names[d]:
                    if name not in data:
                        raise BenchError(f"{workdir / f'pt{k}.raw'}: no {name}")
                    s = s + data[name]
                own += s
                _, kf = flicker_fit(freq, s)
                w_d[d].append(white_part(freq, s, kf))
                a_d[d].append(math.sqrt(kf))
            i1 = int(np.argmin(np.abs(np.log(freq / F_WHITE))))
            other.append((tot[i1] - own[i1]) / tot[i1] if tot[i1] > 0 else 0.0)
            k += 1
        g, c = np.array(g), np.array(c)
        qs = abs(c[-1] * slope)
        var_d = {d: charge_variance(tt, w_d[d], g, c) for d in devs}
        amp_d = {d: charge_amplitude(tt, a_d[d], g, c) for d in devs}
        sig = timing_sigma(sum(var_d.values()), c[-1], slope)
        cfl = sum(a * a for a in amp_d.values()) / qs ** 2
        for d in devs:
            result[edge]["dev_white"][d] = result[edge]["dev_white"].get(d, 0.0) + var_d[d] / qs ** 2
            result[edge]["dev_flicker"][d] = result[edge]["dev_flicker"].get(d, 0.0) + amp_d[d] ** 2 / qs ** 2
        result[edge]["stages"].append({
            "node": node if isinstance(node, str) else "-".join(node),
            "t_c_ns": t_c * 1e9, "delay_ps": (t_c - t_in) * 1e12, "slope_v_per_ps": slope * 1e-12,
            "c_ff": c[-1] * 1e15, "g_ms": g[-1] * 1e3, "g0_ms": g[0] * 1e3,
            "sigma_fs": sig * 1e15, "flicker_s2": cfl, "other_share": float(np.max(other)),
            "devices": len(devs)})
    return result


def edge_noise(corner, base, vreg, vdd=None):
    """The rms white timing noise per edge (s) and its flicker density's coefficient c
    (S_t(f) = c / f, s^2/Hz) for the detector's REF and DIV edges, the retime flop and the
    /2 at one corner and VREG; BenchError on a failed run or missing data."""
    start = time.monotonic()
    check_corner(corner)
    if not (isinstance(vreg, (int, float)) and 0.8 <= vreg <= 1.2):
        raise BenchError(f"vreg {vreg!r}: give the regulator's output, 0.8-1.2 V")
    vdd_c = float(vdd) if vdd is not None else spice.vdd_of(corner)
    if not 1.0 <= vdd_c <= 1.4:
        raise BenchError(f"vdd {vdd!r}: out of range 1.0-1.4 V")
    base = Path(base)
    params = {"vreg": f"{vreg:.6g}", "amp": f"{TANK_AMP[corner]:.6g}", "fin": f"{F_TANK:.6g}"}
    if vdd is not None:
        params["vddr"] = f"{vdd_c:.6g}"
    w1 = base / "tran"
    header, netlist = spice.inputs(corner, w1)
    subckts = read_subckts(netlist)
    for need in ("pfd", "retime", "cml_div2", "ckgate", "lshift", "lpf"):
        if need not in subckts:
            raise BenchError(f"{netlist} has no .subckt {need}")
    deck_text = spice.inline(DECK.read_text())
    circuit = Circuit(deck_text, subckts)
    path_nodes = {n for ch in EDGES.values() for x in ch for n in (x if isinstance(x, tuple) else (x,))}
    missing = sorted(n for n in path_nodes if n not in circuit.nodes())
    if missing:
        raise BenchError(f"path nodes not in the circuit: {', '.join(missing)}")
    pins = circuit.pinned(path_nodes)
    keep = sorted(set(pins) | path_nodes | {"d"})
    save = "\n".join(".save " + " ".join(f"v({n})" for n in keep[i:i + 20]) for i in range(0, len(keep), 20))
    spice.run(DECK, corner, w1, params, extra=save, want=("tran_points",), timeout=900)
    tran = spice.read_raw(w1 / "edge_noise_tran.raw")
    if "time" not in tran or len(tran["time"]) < 100:
        raise BenchError(f"{w1}: the transient has no data")
    names = device_noise_names(raw_names(w1 / "edge_noise_names.raw"))
    plan = stage_plan(tran, vreg, vdd_c)
    stage_devs = []
    for edge, node, *_ in plan:
        sw = list(node) if isinstance(node, tuple) else [node]
        devs = [d for d in circuit.stage_devices(sw, pins) if d in names]
        if not devs:
            raise BenchError(f"{edge}: no device of the blocks on {node}")
        stage_devs.append(devs)
    # the second run: the same deck with its parameters set, pins and the control block
    text2, npts = pass2_deck(DECK.read_text(), pins, plan, stage_devs, names, tran)
    w2 = base / "pinned"
    want = [f"acg_{k}" for k in range(npts)] + [f"acc_{k}" for k in range(npts)] + ["pinned_points"]
    figs = spice.run(text2, corner, w2, params, want=want, timeout=900)
    res = analyse(plan, stage_devs, figs, w2, names)
    edges = {}
    for e, r in res.items():
        sig = sum_power(s["sigma_fs"] * 1e-15 for s in r["stages"])
        cfl = sum(s["flicker_s2"] for s in r["stages"])
        if not (sig > 0 and cfl >= 0 and math.isfinite(cfl)):
            raise BenchError(f"{e}: no timing noise computed")
        tw = sum(r["dev_white"].values()) or 1.0
        tf = sum(r["dev_flicker"].values()) or 1.0
        edges[e] = {"sigma_s": sig, "flicker_s2": cfl,
                    "stages": r["stages"],
                    "top_white": [(circuit.describe(d), v / tw) for d, v in
                                  sorted(r["dev_white"].items(), key=lambda x: -x[1])[:4]],
                    "top_flicker": [(circuit.describe(d), v / tf) for d, v in
                                    sorted(r["dev_flicker"].items(), key=lambda x: -x[1])[:4]]}
    out = {"edges": edges, "seconds": time.monotonic() - start}
    write_report(base / "edge_noise_report.txt", corner, vreg, vdd_c, out)
    return out


def write_report(path, corner, vreg, vdd, out):
    lines = [f"edge noise at {corner}, VREG {vreg:.5g} V, VDD {vdd:.4g} V "
             f"(benches/edge_noise.py, {out['seconds']:.0f} s)"]
    for e, r in out["edges"].items():
        lines.append(f"\n{e}: white {r['sigma_s'] * 1e15:.1f} fs rms, flicker c {r['flicker_s2']:.3e} s^2 "
                     f"({math.sqrt(r['flicker_s2'] * math.log(40e6 / 10e3)) * 1e15:.1f} fs rms 10 kHz-40 MHz)")
        lines.append("  node            delay_ps  slope_V/ps  C_fF   g_mS(start,cross)  sigma_fs  c_s2       other")
        for s in r["stages"]:
            lines.append(f"  {s['node']:<15} {s['delay_ps']:8.1f}  {s['slope_v_per_ps']:10.4f}  {s['c_ff']:5.1f}  "
                         f"{s['g0_ms']:7.3f} {s['g_ms']:7.3f}    {s['sigma_fs']:7.1f}  {s['flicker_s2']:.2e}  "
                         f"{100 * s['other_share']:.0f} %")
        lines.append("  white, largest: " + "; ".join(f"{d} {100 * v:.0f} %" for d, v in r["top_white"]))
        lines.append("  flicker, largest: " + "; ".join(f"{d} {100 * v:.0f} %" for d, v in r["top_flicker"]))
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description="edge timing noise of the detector and divider path")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--vreg", type=float, default=None, help="VREG (default: the regulator's bench)")
    ap.add_argument("--vdd", type=float, default=None)
    ap.add_argument("--dir", default=None, help="run folder (default build/bench/edge_noise/CORNER)")
    args = ap.parse_args(argv)
    try:
        check_corner(args.corner)
        base = Path(args.dir) if args.dir else spice.workroot(args.corner, "edge_noise")
        vreg = args.vreg
        if vreg is None:
            from blocks import measure_blocks, regulated
            vreg = regulated(measure_blocks(args.corner, base, ["ldo"]))
        out = edge_noise(args.corner, base, vreg, args.vdd)
    except BenchError as exc:
        print(f"deslo: {exc}", file=sys.stderr)
        return 1
    for e, r in out["edges"].items():
        emit(f"{e}_jitter_fs", r["sigma_s"] * 1e15)
        emit(f"{e}_flicker_s2", r["flicker_s2"])
    emit("edges_jitter_fs", sum_power(r["sigma_s"] for r in out["edges"].values()) * 1e15)
    emit("edge_noise_seconds", out["seconds"])
    for e, r in out["edges"].items():
        note(f"{e}: white largest " + "; ".join(f"{d} {100 * v:.0f} %" for d, v in r["top_white"][:3]))
        note(f"{e}: flicker largest " + "; ".join(f"{d} {100 * v:.0f} %" for d, v in r["top_flicker"][:3]))
    note(f"stage table: {base / 'edge_noise_report.txt'}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
