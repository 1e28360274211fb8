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
    import sys
    text = ["* The listed cells of deslo, read from blocks/"]
    for cell in cells():
        f = ROOT / "blocks" / f"{cell}.spice"
        if not f.exists() and not partial:
            raise BenchError(f"blocks/{cell}.spice is missing")
        if partial and not f.exists():
            print(f"deslo: note: blocks/{cell}.spice is not written yet; left out", file=sys.stderr)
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
        netlist.read_text()  # the netlist is what is simulated: it must be there
        return header, netlist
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


# ---------------------------------------------------------------------------
# Frequency plan (architecture, Frequency plan)

F_REF = 150e6                 # reference, Hz
TSTEP = 5.2e-12               # max step of every oscillator and loop run: 50 steps a cycle up to
                              # 3.85 GHz (the top band); the loaded tank's benches use the same
T_REF = 1.0 / F_REF           # detector period, s
WORD_BITS = 16


def word_of(fcw):
    """The 16-bit word the modulator is given, and the fraction it stands for."""
    word = int(round(fcw * (1 << WORD_BITS)))
    return word, word / (1 << WORD_BITS)


def target(fcw):
    """Output frequency and mean total ratio for a word: f = 300 MHz (11 + FCW)."""
    _, frac = word_of(fcw)
    nbar = 2.0 * (11.0 + frac)
    return nbar * F_REF, nbar


# ---------------------------------------------------------------------------
# Block benches: every block measured through the corner's header and netlist

BLOCK_DECKS = ["ldo", "bias", "osc", "cml_div2", "outbuf", "mmd", "lshift", "ckgate",
               "pfd", "lpf", "vwin"]
# mod_reg and the modulus hand-off (benches/modreg.sp, design review R4) are measured by
# their own short bench, handoff (`deslo.py bench modreg`), which its planted fault reruns.
# The loop bench measures again what its behavioural loop is made of: the regulator (VREG),
# the loaded tank (the fit) and the detector (its line); the filter is its own cell in it.
LOOP_DECKS = ["ldo", "osc", "pfd"]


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


# Per-corner settings of a deck. modreg: the CK delays that put the divider's
# earliest judged edge at 7 % of T and its latest at 93 % (the deck's own rule:
# tdck += (target - printed phase) x T, from the run at tt's delays at that
# corner in make test: ss printed 8.680 %/94.625 %, ff 5.639 %/91.586 %).
CORNER_PARAMS = {
    "modreg": {
        "ss": {"tdck7": "44.638e-9", "tdck93": "49.462e-9"},
        "ff": {"tdck7": "44.841e-9", "tdck93": "49.664e-9"},
    },
}


def run_block(name, corner, base, vreg=None, params=None):
    path = deck_path(name)
    p = dict(CORNER_PARAMS.get(name, {}).get(corner, {}))
    p.update(params or {})
    if vreg is not None and has_param(path, "vreg"):
        p["vreg"] = f"{vreg:.6g}"
    figs = run(path, corner, base / name, p)
    if not figs:
        raise BenchError(f"benches/{name}.sp printed no figure at {corner}; see {base / name}")
    return figs


def jobs():
    """Decks run side by side inside one bench: DESLO_JOBS, default 2 (each ngspice single-threaded)."""
    return max(1, int(os.environ.get("DESLO_JOBS", "2")))


def measure_blocks(corner, base, names=BLOCK_DECKS):
    """The regulator first (its VREG feeds every other deck), then the rest side by side."""
    from concurrent.futures import ThreadPoolExecutor
    out = {}
    if "ldo" in names:
        out["ldo"] = run_block("ldo", corner, base)
    vreg = regulated(out) if "ldo" in out else None
    rest = [n for n in names if n != "ldo"]
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        futures = {n: pool.submit(run_block, n, corner, base, vreg) for n in rest}
        errors = []
        for n, fut in futures.items():
            try:
                out[n] = fut.result()
            except BenchError as exc:
                errors.append(str(exc))
    if errors:
        raise BenchError("; ".join(errors))
    return out


def regulated(blocks):
    """The corner's VREG: the regulator bench's output, mid-way between no load and 12 mA
    (the loop draws about 6-8 mA)."""
    f = blocks["ldo"]
    return 0.5 * (f["vreg_0ma_v"] + f["vreg_12ma_v"])


# ---------------------------------------------------------------------------
# Oscillator: the loaded tank's grid, its fit and the oscillator rows

GRID_PCT = [15, 25, 35, 45, 50, 55, 65, 75, 85]
BANDS = 16
SPAN = (3.41e9, 3.54e9)        # the specification's output range


def osc_grid(figs, vreg):
    """f[band][point] in Hz from the oscillator bench's f_bB_pP lines."""
    grid = {}
    for b in range(BANDS):
        row = []
        for p in GRID_PCT:
            key = f"f_b{b}_p{p}"
            if key not in figs:
                raise BenchError(f"the oscillator bench printed no {key}")
            row.append(figs[key] * 1e9)
        grid[b] = row
    # A band that does not oscillate steadily gives frequencies out of order:
    # say so, rather than fit them
    for b, row in grid.items():
        if any(z <= a for a, z in zip(row, row[1:])):
            raise BenchError(f"band {b}: the loaded tank's frequency does not rise with VCTRL "
                             f"({', '.join(f'{f / 1e9:.4f}' for f in row)} GHz at "
                             f"{', '.join(map(str, GRID_PCT))} % of VREG): no steady oscillation")
    volts = [p / 100.0 * vreg for p in GRID_PCT]
    return volts, grid


def fit_bands(volts, grid):
    """f(VCTRL) for each band: a cubic in VCTRL through the nine grid points (least squares)."""
    import numpy as np
    fits = {}
    for b, row in grid.items():
        coef = np.polyfit(volts, row, 3)
        fits[b] = coef
    return fits


def fit_error_pct(volts, grid, fits):
    import numpy as np
    worst = 0.0
    for b, row in grid.items():
        model = np.polyval(fits[b], volts)
        worst = max(worst, float(np.max(np.abs(model / np.array(row) - 1))) * 100)
    return worst


def osc_rows(volts, grid):
    """The oscillator rows recomputed from the grid, as the rows' texts define them."""
    import numpy as np
    lo = min(grid[b][0] for b in grid)
    hi = max(grid[b][-1] for b in grid)
    ranges = sorted((min(r[0], r[-1]), max(r[0], r[-1])) for r in grid.values())
    overlap = min((ranges[i][1] - ranges[i + 1][0]) / ranges[i + 1][0] * 100 for i in range(len(ranges) - 1))
    i25, i75 = GRID_PCT.index(25), GRID_PCT.index(75)
    windows = sorted((grid[b][i25], grid[b][i75]) for b in grid)
    covered = 0.0
    start, stop = SPAN
    edge = start
    for a, z in windows:                      # union of windows, clipped to the span
        a, z = max(a, edge), min(z, stop)
        if z > a:
            covered += z - a
            edge = z
    return {"fosc_low_ghz": lo / 1e9, "fosc_high_ghz": hi / 1e9,
            "band_overlap_min_pct": overlap,
            "window_cover_pct": covered / (stop - start) * 100}


def lock_point(fits, f_out, vreg):
    """The band whose lock point for f_out lies nearest the middle of VREG, and that point."""
    import numpy as np
    from scipy.optimize import brentq
    best = None
    for b, coef in fits.items():
        lo, hi = 0.15 * vreg, 0.85 * vreg
        g = lambda v: np.polyval(coef, v) - f_out
        if g(lo) * g(hi) > 0:
            continue
        v = brentq(g, lo, hi, xtol=1e-9)
        score = abs(v / vreg - 0.5)
        if best is None or score < best[2]:
            best = (b, v, score)
    if best is None:
        raise BenchError(f"no band reaches {f_out/1e9:.5f} GHz within 15-85 % of VREG")
    b, v, _ = best
    kvco = float(np.polyval(np.polyder(fits[b]), v))
    return b, v, kvco


# ---------------------------------------------------------------------------
# Behavioural settle: pfd and lpf on transistors, oscillator and dividers behavioural

def uncomment(line):
    """A netlist line without its trailing '$' or ';' comment, stripped."""
    return re.sub(r"\s[;$].*", "", " " + line).strip()


def lpf_internal_nodes():
    """The loop filter's internal nets (not ports), read from blocks/lpf.spice."""
    text = (ROOT / "blocks/lpf.spice").read_text()
    body = re.search(r"(?ims)^\.subckt\s+lpf\s+([^\n]*)\n(.*?)^\.ends", text)
    if not body:
        raise BenchError("blocks/lpf.spice has no .subckt lpf")
    ports = {p.lower() for p in body[1].split()}
    nets = []
    for line in body[2].split("\n"):
        line = uncomment(line)
        if not line or line[0] in "*.+":
            continue
        words = line.split()
        if words[0][0].lower() == "x":
            pins = [w for w in words[1:-1] if "=" not in w]
            # the last bare word before params is the subcircuit's name
            names = [w for w in words[1:] if "=" not in w]
            pins = names[:-1]
        else:
            pins = words[1:3]
        for n in pins:
            if n.lower() not in ports and n.lower() not in nets and n != "0":
                nets.append(n.lower())
    return nets


def bits(band):
    return [(band >> i) & 1 for i in range(4)]


def mash_sequence(fcw, cycles):
    """y[k], k = 0 ... cycles-1: the modulator's output from reset and a word write on
    the first REF edge (the RTL's own reference model, model/mash_ref.py)."""
    import sys
    sys.path.insert(0, str(ROOT / "model"))
    import mash_ref
    word, _ = word_of(fcw)
    return mash_ref.sequence(word, cycles)


def pfd_line(blocks, vreg):
    """The detector's transfer UP dc = a + b (e / T), from its bench's 5 % and 95 % points."""
    f = blocks["pfd"]
    b = (f["up_dc_95"] - f["up_dc_5"]) / 0.90
    a = f["up_dc_5"] - b * 0.05
    return a, b


def settle_deck(fits, band, vreg, fcw, e_start, cycles, tstep, cvctrl, vinit, lpf_nodes, pfd):
    """The behavioural loop. The oscillator's phase is integrated from the fitted f(VCTRL);
    the divider is the phase-domain count of the modulator's moduli; the detector is the
    pfd bench's straight line: UP is high (b volts) from each REF edge until the divider's
    edge, a/b of a period longer. The filter is the lpf cell on the kit's devices."""
    import numpy as np
    f_out, nbar = target(fcw)
    a, b = pfd
    # the modulator has been running for 64 REF periods when the settle starts, so the 30
    # degrees are the only disturbance (its first edges after reset give modulus 11)
    y = mash_sequence(fcw, 4096 + 64)[64:]
    n = 2.0 * (11 + np.asarray(y, float))                       # VCO cycles per REF period
    x = np.concatenate([[0.0], np.cumsum(n - nbar)])            # excursion X_k, VCO cycles
    xbar = float(np.mean(x))                                    # its long-run mean
    x = x[:cycles + 2]
    s = np.arange(len(x)) * nbar + x                            # thresholds S_k
    pwl = []
    for k in range(cycles + 1):
        t = k * T_REF + 10e-12                                  # REF's mid-point
        if k == 0:
            pwl.append(f"0 {s[0]:.9f}")
        else:
            pwl.append(f"{t - 10e-12:.6e} {s[k-1]:.9f} {t + 10e-12:.6e} {s[k]:.9f}")
    c3, c2, c1, c0 = fits[band]
    # excess phase (VCO cycles; phase = f_out t + phx), set so that the first edge is
    # e_start after REF, less the excursion about its mean
    phx0 = -f_out * e_start + xbar
    w_off = a / b * f_out * T_REF                                # the detector's offset, VCO cycles
    ic = " ".join(f"v(xlpf.{nn})={vinit:.6f}" for nn in lpf_nodes)
    text = f"""deslo behavioural settle (oscillator, dividers and detector behavioural; filter on the kit's devices)
.param vreg={vreg:.6f}
Xlpf up vctrl 0 lpf
* the oscillator's capacitance at VCTRL (varactors), measured on the loaded tank
Cvco vctrl 0 {cvctrl:.4e}
* oscillator: f(VCTRL) = cubic fitted to the loaded tank's bench at this corner (band {band})
Bphx 0 phx I = 1e-9*({c0:.9e} + {c1:.9e}*v(vctrl) + {c2:.9e}*v(vctrl)^2 + {c3:.9e}*v(vctrl)^3 - {f_out:.9e})
Cphx phx 0 1e-9
* divider: its edge k comes when the oscillator's phase reaches S_k = k N + X_k, the moduli
* applied; u = phase - S_k is negative from REF edge k (where S steps) to that edge
Vs thr 0 pwl({' '.join(pwl)})
Bu u 0 V = {f_out:.9e}*time + v(phx) - v(thr)
Bdiv div 0 V = {{vreg}}*0.5*(1+tanh(v(u)/0.03))
* detector: the pfd bench's line, UP dc = {a:.5f} + {b:.5f} (e/T)
Bup up 0 V = {b:.6f}*0.5*(1-tanh((v(u)-{w_off:.6f})/0.03))
.ic v(vctrl)={vinit:.6f} {ic} v(phx)={phx0:.9f}
.option method=trap
.control
set num_threads=1
tran {tstep:.4e} {cycles*T_REF:.6e} 0 {tstep:.4e}
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(div) v(vctrl) {' '.join(f'v(xlpf.{nn})' for nn in lpf_nodes)} v(up)
echo "settle_done = 1"
.endc
.end
"""
    return text, x - xbar


def read_data(path):
    import numpy as np
    with open(path) as fh:
        names = fh.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {n: data[:, i] for i, n in enumerate(names)}


def rising_edges(t, v, level):
    """Times where v crosses level upward, by linear interpolation."""
    import numpy as np
    above = v >= level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


REF_FIXED = 3   # the loop deck's first REF edges, at fixed times in every run


def ref_edges(count, delay=0.0):
    """The loop deck's REF rising mid-points: 10 ps + k T for the first REF_FIXED edges (reset,
    word write, and the edge whose moduli load the modulus register from its DC state, so
    that the divider's first periods are the same in every run), then delay later."""
    import numpy as np
    k = np.arange(count)
    return 10e-12 + k * T_REF + np.where(k >= REF_FIXED, delay, 0.0)


def ref_pwl(t_stop, delay, vdd):
    """REF as a PWL: 20 ps edges at ref_edges, 50 % duty."""
    edges = ref_edges(int(t_stop / T_REF) + 3, delay)
    pts = [] if edges[0] - 10e-12 <= 0 else ["0 0"]
    for tm in edges:
        if tm - 10e-12 > t_stop:
            break
        pts.append(f"{tm - 10e-12:.6e} 0 {tm + 10e-12:.6e} {vdd:.4f} "
                   f"{tm + T_REF / 2 - 10e-12:.6e} {vdd:.4f} {tm + T_REF / 2 + 10e-12:.6e} 0")
    return "pwl(" + " ".join(pts) + ")"


def detector_errors(tref, tdiv):
    """Phase error of each REF edge: time to the next DIV rising edge, within one period."""
    import numpy as np
    out = []
    for tr in tref:
        nxt = tdiv[(tdiv > tr) & (tdiv <= tr + T_REF)]
        out.append(nxt[0] - tr if len(nxt) else np.nan)
    return np.array(out)


def subckt_nodes(file, name):
    """Ports and instance lines of one subcircuit in a block file."""
    text = (ROOT / "blocks" / file).read_text()
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not m:
        raise BenchError(f"blocks/{file} has no .subckt {name}")
    ports = [p for p in m[1].split() if "=" not in p and p.lower() != "params:"]
    lines = [uncomment(l) for l in m[2].split("\n")]
    return ports, [l for l in lines if l and l[0] not in "*."]


def tank_nodes():
    """The tank's internal TP and TN nets (the vco instance's last two pins)."""
    _, lines = subckt_nodes("tank.spice", "tank")
    for line in lines:
        words = [w for w in line.split() if "=" not in w]
        if words[0].lower().startswith("x") and words[-1].lower() == "vco":
            return words[-3].lower(), words[-2].lower()
    raise BenchError("blocks/tank.spice instantiates no vco")


def settle(corner, base, fits, band, vlock, vreg, fcw, cvctrl, pfd, cycles=240):
    """Settle the behavioural loop from the preset band with a 30 degree phase error."""
    import numpy as np
    f_out, nbar = target(fcw)
    tstep = TSTEP
    lpf_nodes = lpf_internal_nodes()
    e_lock_est = (vlock - pfd[0]) / pfd[1] * T_REF       # UP dc = a + b e / T
    e_start = e_lock_est + T_REF / 12                    # 30 degrees late
    text, x = settle_deck(fits, band, vreg, fcw, e_start, cycles, tstep, cvctrl, vlock, lpf_nodes, pfd)
    wd = base / "settle"
    run(text, corner, wd, want=("settle_done",))
    d = read_data(wd / "settle.dat")
    t = d["time"]
    tref = np.arange(cycles) * T_REF + 10e-12
    tdiv = rising_edges(t, d["v(div)"], vreg / 2)
    e = detector_errors(tref, tdiv)
    ep = e - x[:cycles] / f_out                          # less the modulator's own excursion
    if np.isnan(ep).any():
        raise BenchError(f"behavioural settle: a REF edge found no divider edge (loop lost); see {wd}")
    tail = slice(cycles - 32, cycles)
    e_final = float(np.mean(ep[tail]))
    deg = (ep - e_final) / T_REF * 360
    outside = np.nonzero(np.abs(deg) > 1.0)[0]
    # first REF edge after which the error stays within 1 degree (the run's length if never)
    settle_us = float((tref[outside[-1]] + T_REF) / 1e-6) if len(outside) else 0.0
    # state at the last REF edges, averaged over 16 cycles: what the transistor run is held at
    idx = [int(np.searchsorted(t, tr)) for tr in tref[cycles - 16:]]
    state = {"vctrl": float(np.mean(d["v(vctrl)"][idx]))}
    for nn in lpf_nodes:
        state[nn] = float(np.mean(d[f"v(xlpf.{nn})"][idx]))
    return {"e_lock": float(np.mean(e[tail])), "ep_final": e_final, "deg": deg, "tref": tref,
            "settle_1deg_us": settle_us, "start_deg": float(deg[0]), "state": state,
            "vctrl_mean": float(np.mean(d["v(vctrl)"][t > tref[cycles - 32]])),
            "residual_deg": float(np.max(np.abs(deg[tail])))}


# ---------------------------------------------------------------------------
# A start for the whole loop's operating point: the loop's DC point has no easy
# Newton path (latches, dynamic TSPC nodes, self-biased stages and the regulator
# all at once), so it starts from the operating points of its two halves, each
# solved alone with the other half's nets as ideal sources, given as .nodeset.

PORT_NETS = {"vdd": "vdd", "vss": "0", "ref": "ref", "en_bias": "en", "en_ldo": "en",
             "search": "search", "gate": "gate", "c0": "c0", "c1": "c1", "c2": "c2",
             "b0": "b0", "b1": "b1", "b2": "b2", "b3": "b3", "div": "div", "s0": "s0",
             "s1": "s1", "s2": "s2", "lo": "lo", "hi": "hi", "clkout": "clkout", "vctrl": "vctrl"}
SUPPLY_SIDE = ("xbias", "xldo", "xtank")


def deslo_body():
    """deslo's instance lines, lower case, continuation lines joined."""
    ports, lines = subckt_nodes("deslo.spice", "deslo")
    return [p.lower() for p in ports], [re.sub(r"\s(\$|;).*", "", l).lower() for l in lines]


def read_op_raw(path):
    """{name: value} from an ASCII raw file of an operating point."""
    lines = Path(path).read_text().split("\n")
    i = next(k for k, l in enumerate(lines) if l.startswith("Variables:"))
    names = []
    k = i + 1
    while not lines[k].startswith("Values:"):
        parts = lines[k].split()
        names.append(parts[1])
        k += 1
    vals = []
    for l in lines[k + 1:]:
        parts = l.split()
        if parts:
            vals.append(float(parts[-1]))
    return dict(zip(names, vals[:len(names)]))


def half_deck(side, band, vdd, fixed, tag, preload=0.0):
    """One half of deslo with the other half's nets as ideal sources (and, on the supply
    half, the running loop's extra load on VREG as a sink)."""
    ports, body = deslo_body()
    inst = [l for l in body if l.startswith("x")]
    keep = [l for l in inst if (l.split()[0] in SUPPLY_SIDE) == (side == "supply")
            and not l.startswith("xcw_")]
    nets = set()
    out = []
    for l in keep:
        words = l.split()
        pins = [w for w in words[1:-1] if "=" not in w]
        mapped = [PORT_NETS.get(w, w) for w in pins]
        nets.update(mapped)
        out.append(" ".join([words[0]] + mapped + [words[-1]] + [w for w in words[1:] if "=" in w]))
    # C at 3 (011): the modulator's outputs before its first event (model/mash_cosim.spice)
    src = {"vdd": "{vdd}", "en": "{vdd}", "search": "0", "gate": "{vdd}", "ref": "0",
           "c0": "{vdd}", "c1": "{vdd}", "c2": "0"}
    for i, bit in enumerate(bits(band)):
        src[f"b{i}"] = f"{bit * vdd}"
    src.update({k: f"{v:.6f}" for k, v in fixed.items()})
    lines = [f"deslo half ({side}) for the whole loop's start"]
    for net in sorted(nets):
        if net in src and net != "0":
            lines.append(f"V_{net} {net} 0 {src[net]}")
    lines += out
    if side == "supply" and preload:
        lines.append(f"I_pre vreg 0 {preload:.6e}")
    lines += [".control", "set num_threads=1", "op", "set filetype=ascii", f"write {tag}.raw",
              f'echo "{tag}_done = 1"', ".endc", ".end"]
    return "\n".join(["\n".join(lines[:1]), ".include $ROOT/blocks/tank.spice",
                      ".include $ROOT/blocks/mmd.spice"] + lines[1:])


def loop_nodeset(corner, base, band, vdd, hold, preload=0.0, tag=""):
    """.nodeset values for the whole loop, from its two halves' operating points."""
    run(half_deck("supply", band, vdd, {"vctrl": hold["vctrl"]}, "half_supply", preload), corner,
        base / f"half_supply{tag}", want=("half_supply_done",))
    a = read_op_raw(base / f"half_supply{tag}/half_supply.raw")
    vreg = a["v(vreg)"]
    # the /2's outputs sit mid-way in its DC point (a balanced latch); the divider half is
    # solved with them at the rails, as the whole loop's op holds them (.ic) before t = 0
    fixed = {"vreg": vreg, "ck": 0.0, "ckb": vreg, "vctrl": hold["vctrl"]}
    run(half_deck("loop", band, vdd, fixed, "half_loop"), corner, base / f"half_loop{tag}",
        want=("half_loop_done",))
    b = read_op_raw(base / f"half_loop{tag}/half_loop.raw")
    ports = set(PORT_NETS.values())
    out = {}
    for raw in (a, b):
        for name, v in raw.items():
            m = re.fullmatch(r"v\((.+)\)", name)
            if not m:
                continue
            node = m[1]
            if node in ports:
                if node in ("div", "s0", "s1", "s2", "lo", "hi", "clkout"):
                    out[node] = v
            elif node.startswith("n.") and "#" in node:
                out[f"n.xdut.{node[2:]}"] = v         # a device's internal node (OSDI)
            elif not node.startswith("v_"):
                out[f"xdut.{node}"] = v
    out["xdut.ck"], out["xdut.ckb"] = 0.0, vreg
    return out


def tr_deck(fcw, band, vdd, ref_delay, t_rel, t_h, t_stop, state, f_out, tag, nodeset=None,
            analysis=None, vreg_hold=None, preload=0.0):
    """The whole loop on transistors, the modulator through d_cosim. The bench holds the
    filter's nets at the settled lock state until t_h (switches outside the design)."""
    word, _ = word_of(fcw)
    tp, _tn = tank_nodes()
    supply = ""
    tstep = TSTEP
    b = bits(band)
    holds = []
    for i, (net, v) in enumerate(state.items()):
        node = "vctrl" if net == "vctrl" else f"xdut.xlpf.{net}"
        holds.append(f"Sh{i} {node} fv{i} hold 0 swhold\nVfv{i} fv{i} 0 {v:.6f}")
    rst = f"pwl(0 0 {t_rel:.4e} 0 {t_rel + 20e-12:.4e} {{vdd}})" if t_rel is not None else "0"
    if vreg_hold is not None:
        # the first run: regulator off, VREG an ideal source at the model's VREG, whose
        # current is the loop's load on the regulator
        supply = (f"* bench only: VREG held at the model's {vreg_hold:.4f} V, the regulator off\n"
                  f"Vvreg xdut.vreg 0 {vreg_hold:.6f}")
    else:
        # the regulator's DC point carries the running loop's load: the oscillator and
        # dividers draw `preload` more than at rest, which a bench sink stands for until
        # they run (let go over 0.2-1.2 ns, as the kicked oscillator takes it over)
        supply = (f"* bench only: the running loop's extra load on VREG in the DC point, let go as it starts\n"
                  f"Ipre xdut.vreg 0 pwl(0 {preload:.6e} 0.2n {preload:.6e} 1.2n 0)")
    # The DC solve starts from the halves' operating points (.nodeset). The /2's outputs are
    # held at the rails by the bench until 10 ps (its latches' DC point is a balanced one
    # that the dividers behind it can not be solved with), then let go.
    start = {n: v for n, v in (nodeset or {}).items() if "#" not in n}
    vck = start.pop("xdut.ck", 0.0)
    vckb = start.pop("xdut.ckb", 1.0)
    ns = "\n".join(f".nodeset v({n})={v:.6f}" for n, v in sorted(start.items()))
    ns += f"""
Vstart start 0 pwl(0 1 10p 1 11p 0)
Sck xdut.ck fck start 0 swhold
Vfck fck 0 {vck:.6f}
Sckb xdut.ckb fckb start 0 swhold
Vfckb fckb 0 {vckb:.6f}"""
    if analysis is None:
        analysis = f"tran {tstep:.4e} {t_stop:.6e} 0 {tstep:.4e}"
    return f"""deslo whole loop on transistors ({tag})
.include $ROOT/blocks/tank.spice
.include $ROOT/blocks/mmd.spice
.include $ROOT/blocks/deslo.spice
.include $ROOT/model/mash_cosim.spice
Vdd vdd 0 {{vdd}}
Vref ref 0 {ref_pwl(t_stop, ref_delay, vdd)}
Ven en 0 {{vdd}}
Venl enl 0 {"0" if vreg_hold is not None else "{vdd}"}
Vsearch search 0 0
Vgate gate 0 {{vdd}}
Vb0 b0 0 {{{b[0]}*vdd}}
Vb1 b1 0 {{{b[1]}*vdd}}
Vb2 b2 0 {{{b[2]}*vdd}}
Vb3 b3 0 {{{b[3]}*vdd}}
Vrst rstn 0 {rst}
Xmash ref rstn cs0 cs1 cs2 mash_cosim fcw={word}
* bench only: in the DC point C stands at the modulator's reset value 3 from ideal sources
* (its co-simulated outputs there hold the DC solve back); from 11 ps on, the modulator
Vrun run 0 pwl(0 0 10p 0 11p 1)
Vcf0 cf0 0 {{vdd}}
Vcf1 cf1 0 {{vdd}}
Vcf2 cf2 0 0
Sca0 c0 cf0 start 0 swhold
Sca1 c1 cf1 start 0 swhold
Sca2 c2 cf2 start 0 swhold
Scb0 c0 cs0 run 0 swhold
Scb1 c1 cs1 run 0 swhold
Scb2 c2 cs2 run 0 swhold
Xdut vdd 0 ref en enl search gate c0 c1 c2 b0 b1 b2 b3 div s0 s1 s2 lo hi clkout vctrl deslo
* bench only: hold the filter at the settled lock state until the handover
Vhold hold 0 pwl(0 1 {t_h:.6e} 1 {t_h + 1e-12:.6e} 0)
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e12
{chr(10).join(holds)}
* bench only: a 16 ps differential kick (0.9 V across the tank, about its swing), so the
* oscillator starts at full swing at once, the same way every run
Ikick xdut.xtank.{_tn} xdut.xtank.{tp} pulse(0 46m 10p 2p 2p 16p 1)
{supply}
* bench only: the start, from the operating points of the loop's two halves, each solved alone
{ns}
.option method=trap
.control
set num_threads=1
save v(xdut.divr) v(xdut.ck) v(vctrl) v(c0) v(c1) v(c2) i(vdd) v(xdut.vreg) {"i(vvreg)" if vreg_hold is not None else ""}
{analysis}
set wr_singlescale
set wr_vecnames
wrdata {tag}.dat v(xdut.divr) v(xdut.ck) v(vctrl) v(c0) v(c1) v(c2) i(vdd) v(xdut.vreg) {"i(vvreg)" if vreg_hold is not None else ""}
echo "{tag}_done = 1"
.endc
.end
"""


def tr_run(corner, base, tag, **kw):
    import numpy as np
    text = tr_deck(tag=tag, **kw)
    wd = base / tag
    run(text, corner, wd, want=(f"{tag}_done",))
    d = read_data(wd / f"{tag}.dat")
    t = d["time"]
    vreg = float(np.median(d["v(xdut.vreg)"]))
    tdiv = rising_edges(t, d["v(xdut.divr)"], vreg / 2)
    tck = rising_edges(t, d["v(xdut.ck)"], vreg / 2)
    return d, t, vreg, tdiv, tck


def align_moduli(tdiv, f_vco, fcw, first_edge, last_edge):
    """The modulator's own sequence (model/mash_ref.py, equal to the RTL) aligned to the
    divider periods that the transistors divided: lag L such that the period after DIV
    edge j held 2 (11 + y[j - L]) VCO cycles. Returns L, the centred excursion x_c(j)
    (VCO cycles, less its long-run mean) at each DIV edge j, and the periods that
    disagree with the sequence over first_edge ... last_edge."""
    import numpy as np
    f_out, nbar = target(fcw)
    y = np.asarray(mash_sequence(fcw, 4096 + len(tdiv)), float)
    n_seq = 2.0 * (11 + y)
    x_seq = np.concatenate([[0.0], np.cumsum(n_seq - nbar)])
    xbar = float(np.mean(x_seq[:4096]))
    measured = np.rint(np.diff(tdiv) * f_vco)
    best = None
    for lag in range(-4, len(tdiv)):
        js = range(first_edge, min(last_edge, len(measured)))
        bad = sum(1 for j in js if j - lag < 0 or measured[j] != n_seq[j - lag])
        if best is None or bad < best[1]:
            best = (lag, bad)
    lag, bad = best
    xc = np.array([x_seq[j - lag] - xbar if j - lag >= 0 else np.nan for j in range(len(tdiv))])
    return lag, xc, bad


def place_errors(tref, tdiv, xc, f_out):
    """Per REF edge: the detector's error e and e' = e less the centred excursion, with the
    index of the DIV edge each REF edge met."""
    import numpy as np
    e, ep, idx = [], [], []
    for tr in tref:
        j = int(np.searchsorted(tdiv, tr))
        if j < len(tdiv) and tdiv[j] - tr <= T_REF:
            e.append(tdiv[j] - tr)
            ep.append(tdiv[j] - tr - xc[j] / f_out)
            idx.append(j)
        else:
            e.append(np.nan)
            ep.append(np.nan)
            idx.append(-1)
    return np.array(e), np.array(ep), idx


def transistor_lock(corner, base, fcw, band, s, vreg):
    """Ten reference cycles all on transistors, started in the behavioural lock.

    The bench holds the filter's nets at the settled state until the handover; the
    oscillator (kicked) and dividers run from their DC point with the modulator applying its
    moduli. A short first run, with VREG an ideal source at the model's VREG, gives the
    load that the running loop puts on the regulator; every later run starts the regulator's
    DC point with that load, let go as the oscillator starts. A run to the handover finds
    where the divider's edges fall; REF (after its first three edges, which stay put) is then
    placed so that the detector's error, less the modulator's centred excursion, is the
    settled one, and the last run lets the filter go at the handover. Inside the hand-off
    window (design review R4) REF's place does not move the moduli, so the divider's edges
    before the handover repeat; the last run checks that they do."""
    import numpy as np
    f_out, nbar = target(fcw)
    vdd = vdd_of(corner)
    k_h = 12                         # handover at REF edge 12 (80 ns): the modulator's moduli reach
                                     # the divider from about edge 7, so 5 periods before it
    cycles = 10
    e_target = s["ep_final"]         # settled error less the centred excursion
    t_rel = 0.5e-9                   # the modulator's reset spans REF edge 0; edge 1 writes the word
    nodeset = loop_nodeset(corner, base, band, vdd, s["state"])
    d, t, _v, tdiv, tck = tr_run(corner, base, "load", fcw=fcw, band=band, vdd=vdd, ref_delay=0.0,
                                 t_rel=t_rel, t_h=16e-9, t_stop=16e-9, state=s["state"],
                                 f_out=f_out, nodeset=nodeset, vreg_hold=vreg)
    iload = -d["i(vvreg)"]
    late = (t > 8e-9) & (t < 16e-9)
    preload = float(np.trapezoid(iload[late], t[late]) / (t[late][-1] - t[late][0]) - iload[0])
    nodeset = loop_nodeset(corner, base, band, vdd, s["state"], preload, "_loaded")
    # first guess for REF's shift: half a period, so that the first run's edges fall
    # mid-way in the hand-off window whatever the divider's start (at 0 they fell
    # at 5-18 % of T at tt, off the window's 7 % edge, and cost a second run)
    delay, log = 0.5 * T_REF, []
    for attempt in range(4):
        t_h = float(ref_edges(k_h + 1, delay)[k_h])
        d, t, _v, tdiv, tck = tr_run(corner, base, f"pre{attempt}", fcw=fcw, band=band, vdd=vdd,
                                     ref_delay=delay, t_rel=t_rel, t_h=t_h, t_stop=t_h + 0.2e-9,
                                     state=s["state"], f_out=f_out, nodeset=nodeset, preload=preload)
        tref = ref_edges(k_h + 1, delay)
        ck_w = tck[(tck > tref[k_h - 4]) & (tck < tref[k_h])]
        f_vco = 2.0 * (len(ck_w) - 1) / (ck_w[-1] - ck_w[0])
        first = int(np.searchsorted(tdiv, tref[k_h - 6]))
        lag, xc, bad = align_moduli(tdiv, f_vco, fcw, first, len(tdiv) - 1)
        e, ep, _ = place_errors(tref, tdiv, xc, f_out)
        window = e[k_h - 5:k_h]              # the last five edges before the handover
        log.append({"delay_ps": round(delay * 1e12, 2), "e_pct": [round(float(v), 2) for v in window / T_REF * 100],
                    "lag": lag, "misaligned": bad})
        if np.isnan(window).any() or window.min() < 0.07 * T_REF or window.max() > 0.93 * T_REF:
            # outside the hand-off window the moduli may land a period off: move REF, again
            good = ep[k_h - 5:k_h]
            good = good[~np.isnan(good)]
            delay = (delay + (float(np.mean(good)) - e_target if len(good) else T_REF / 2)) % T_REF
            continue
        delay = (delay + float(np.mean(ep[k_h - 5:k_h])) - e_target) % T_REF
        break
    else:
        raise BenchError(f"transistor loop: REF could not be placed in the hand-off window: {log}")
    pre = tdiv[tdiv < tref[k_h] - 0.5e-9]
    for final in range(3):
        t_h = float(ref_edges(k_h + 1, delay)[k_h])
        t_stop = t_h + (cycles + 0.6) * T_REF
        tag = "lock" if final == 0 else f"lock{final}"
        d, t, _v, tdiv, tck = tr_run(corner, base, tag, fcw=fcw, band=band, vdd=vdd, ref_delay=delay,
                                     t_rel=t_rel, t_h=t_h, t_stop=t_stop, state=s["state"],
                                     f_out=f_out, nodeset=nodeset, preload=preload)
        same = tdiv[:len(pre)]
        repeat_ps = float(np.max(np.abs(same - pre)) * 1e12) if len(same) == len(pre) else float("inf")
        tref = ref_edges(k_h + cycles + 1, delay)
        ck_w = tck[(tck > tref[k_h - 4]) & (tck < tref[k_h])]
        f_vco = 2.0 * (len(ck_w) - 1) / (ck_w[-1] - ck_w[0])
        first = int(np.searchsorted(tdiv, tref[k_h - 6]))
        lag, xc, wrong = align_moduli(tdiv, f_vco, fcw, first, len(tdiv) - 1)
        e, ep, _ = place_errors(tref, tdiv, xc, f_out)
        held = ep[k_h - 5:k_h]
        miss = float(np.mean(held) - e_target) if not np.isnan(held).any() else float("nan")
        log.append({"final": tag, "delay_ps": round(delay * 1e12, 2), "repeat_ps": round(repeat_ps, 3),
                    "placement_err_deg": round(miss / T_REF * 360, 3)})
        if abs(miss) <= T_REF / 360 * 0.5:           # REF within half a degree of its place
            break
        # the moduli moved with REF (edges did not repeat): place again from this run
        delay = (delay + miss) % T_REF
        pre = tdiv[tdiv < tref[k_h] - 0.5e-9]
    else:
        raise BenchError(f"transistor loop: REF could not be placed at the settled phase: {log}")
    span = slice(k_h, k_h + cycles + 1)
    drift = (ep[span] - ep[k_h]) / T_REF * 360
    if np.isnan(drift).any():
        # a REF edge met no divider edge within its period: the loop slipped a cycle
        note("transistor loop: a REF edge met no divider edge (a cycle slip); drift set to 360 deg")
        drift = np.where(np.isnan(drift), 360.0, drift)
    mask = (t > tref[k_h]) & (t < tref[k_h + cycles])
    idd = -float(np.trapezoid(d["i(vdd)"][mask], t[mask]) / (t[mask][-1] - t[mask][0]))
    vreg_run = float(np.mean(d["v(xdut.vreg)"][mask]))
    vreg_span = float(np.ptp(d["v(xdut.vreg)"][mask]))
    note(f"REF placement runs: {log}; edges before the handover repeat to {repeat_ps:.3f} ps")
    return {"lock_drift_deg": float(np.max(np.abs(drift[1:]))), "drift": drift,
            "handover_err_deg": float(miss / T_REF * 360),
            "loop_wrong_moduli": wrong, "modulus_lag": lag, "f_vco_hold_ghz": f_vco / 1e9,
            "idd_ma": idd * 1e3, "vreg_loop_v": vreg_run, "vreg_span_mv": vreg_span * 1e3,
            "preload_ma": preload * 1e3, "ref_delay": delay, "attempts": log,
            "repeat_ps": repeat_ps, "e_deg": e[span] / T_REF * 360}

def emit(name, value, fmt="{:.6g}"):
    """One figure, as signoff reads it: `name = number`."""
    print(f"{name} = {fmt.format(value)}", flush=True)


def note(text):
    import sys
    print(f"deslo: {text}", file=sys.stderr, flush=True)


ROW_FIGURES = ["fosc_low_ghz", "fosc_high_ghz", "band_overlap_min_pct", "window_cover_pct"]


def model_figures(corner, base, blocks):
    # (the loop bench passes only LOOP_DECKS' figures; the rows need the tank's alone)
    """Print every block's figures (prefixed by its bench) and the oscillator rows, which are
    recomputed from the loaded tank's grid and must agree with what the deck printed."""
    vreg = regulated(blocks)
    volts, grid = osc_grid(blocks["osc"], vreg)
    rows = osc_rows(volts, grid)
    for key, value in rows.items():
        printed = blocks["osc"].get(key)
        if printed is None:
            raise BenchError(f"the oscillator bench printed no {key}")
        if abs(printed - value) > 1e-3 * max(1.0, abs(value)):
            raise BenchError(f"{key}: the oscillator bench printed {printed}, its grid gives {value}")
    fits = fit_bands(volts, grid)
    emit("vreg_v", vreg)
    for key in ROW_FIGURES:
        emit(key, rows[key])
    emit("osc_fit_err_max_pct", fit_error_pct(volts, grid, fits))
    for deck, figs in blocks.items():
        for key, value in figs.items():
            if deck == "osc" and (key in ROW_FIGURES or re.match(r"f_b\d+_p\d+$", key)):
                continue
            emit(f"{deck}_{key}", value)
    return volts, grid, fits, vreg


def tuning_plot(volts, grid, vreg, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=90)
    for b, row in grid.items():
        ax.plot([v / vreg * 100 for v in volts], [f / 1e9 for f in row], lw=1)
    ax.axhspan(SPAN[0] / 1e9, SPAN[1] / 1e9, color="0.9", zorder=0, label="3.41-3.54 GHz")
    ax.axvspan(25, 75, color="0.95", zorder=0)
    ax.set_xlabel("VCTRL, % of VREG")
    ax.set_ylabel("output, GHz")
    ax.set_title(f"deslo loaded tank, 16 bands, {corner} (benches/osc.sp via make model)")
    ax.legend(loc="upper left", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def lock_plot(s, lk, corner, fcw, path):
    import numpy as np
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 4), dpi=90)
    ax.plot(s["tref"] * 1e6, s["deg"], lw=1, label="behavioural oscillator and dividers")
    t0 = s["tref"][-1] + T_REF
    k = np.arange(len(lk["drift"]))
    ax.plot((t0 + k * T_REF) * 1e6, lk["drift"], "o-", ms=3, label="all transistors, 10 cycles")
    ax.axhline(5, color="r", lw=0.8, ls="--")
    ax.axhline(-5, color="r", lw=0.8, ls="--")
    ax.set_xlabel("time, us")
    ax.set_ylabel("phase error less modulator excursion, deg")
    ax.set_title(f"deslo lock, {corner}, FCW {fcw} (make loop)")
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def cmd_model(corner, fcw, plot=None):
    base = workroot(corner, "model")
    blocks = measure_blocks(corner, base)
    volts, grid, fits, vreg = model_figures(corner, base, blocks)
    if plot:
        tuning_plot(volts, grid, vreg, corner, plot)
    return blocks, volts, grid, fits, vreg


def osc_point(corner, base, band, vctrl, vreg, tag):
    figs = run(deck_path("osc_point"), corner, base / tag,
               {"band": band, "vctrl": f"{vctrl:.6f}", "vreg": f"{vreg:.6f}"}, want=("fosc_ghz",))
    return figs


def cmd_loop(corner, fcw, plot=None, tuning=None):
    import numpy as np
    from scipy.optimize import brentq
    base = workroot(corner, "loop")
    blocks = measure_blocks(corner, base, LOOP_DECKS)
    volts, grid, fits, vreg = model_figures(corner, base, blocks)
    if tuning:
        tuning_plot(volts, grid, vreg, corner, tuning)
    f_out, nbar = target(fcw)
    band, vlock, kvco = lock_point(fits, f_out, vreg)
    # The fit at the lock point, against the loaded tank run there (design review R5)
    pt = osc_point(corner, base, band, vlock, vreg, "osc_point1")
    err1 = (np.polyval(fits[band], vlock) / (pt["fosc_ghz"] * 1e9) - 1) * 100
    # correct the band's curve by that point, find the lock point again, and check it there
    fits[band] = fits[band] * (pt["fosc_ghz"] * 1e9 / np.polyval(fits[band], vlock))
    vlock = brentq(lambda v: np.polyval(fits[band], v) - f_out, 0.1 * vreg, 0.9 * vreg, xtol=1e-9)
    pt2 = osc_point(corner, base, band, vlock, vreg, "osc_point2")
    err2 = (np.polyval(fits[band], vlock) / (pt2["fosc_ghz"] * 1e9) - 1) * 100
    kvco = float(np.polyval(np.polyder(fits[band]), vlock))
    cvctrl = pt2.get("cvctrl_ff")
    if cvctrl is None:
        raise BenchError("the loaded tank's point run printed no cvctrl_ff (its capacitance at VCTRL)")
    emit("lock_band", band)
    emit("vctrl_lock_v", vlock)
    emit("lock_duty_pct", vlock / vreg * 100)
    emit("kvco_lock_mhz_per_v", kvco / 1e6)
    emit("fit_err_lock_pct", err1)
    emit("fit_err_lock_corrected_pct", err2)
    emit("fit_err_lock_abs_pct", abs(err2))
    emit("cvctrl_lock_ff", cvctrl)
    s = settle(corner, base, fits, band, vlock, vreg, fcw, cvctrl * 1e-15, pfd_line(blocks, vreg))
    emit("settle_start_deg", s["start_deg"])
    emit("settle_1deg_us", s["settle_1deg_us"])
    emit("settle_residual_deg", s["residual_deg"])
    emit("settle_phase_err_deg", s["e_lock"] / T_REF * 360)
    emit("settle_vctrl_v", s["vctrl_mean"])
    lk = transistor_lock(corner, base, fcw, band, s, vreg)
    emit("lock_drift_deg", lk["lock_drift_deg"])
    emit("handover_err_deg", lk["handover_err_deg"])
    emit("loop_wrong_moduli", lk["loop_wrong_moduli"])
    emit("handover_repeat_ps", lk["repeat_ps"])
    emit("f_vco_hold_ghz", lk["f_vco_hold_ghz"])
    emit("f_target_ghz", f_out / 1e9)
    emit("idd_ma", lk["idd_ma"])
    emit("vreg_loop_v", lk["vreg_loop_v"])
    emit("vreg_loop_span_mv", lk["vreg_span_mv"])
    emit("vreg_preload_ma", lk["preload_ma"])
    note("drift each cycle, deg: " + " ".join(f"{v:.2f}" for v in lk["drift"]))
    if plot:
        lock_plot(s, lk, corner, fcw, plot)
    return lk


FCW_MIN, FCW_MAX = 0.368, 0.789   # the specification's word range


def check_fcw(text):
    """A word the user typed: a number within 0.368-0.789, else a clear error."""
    try:
        word = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"FCW={text!r} is not a number: give a word within {FCW_MIN}-{FCW_MAX}") from None
    if not (FCW_MIN <= word <= FCW_MAX) or not math.isfinite(word):
        raise BenchError(f"FCW={text} is outside {FCW_MIN}-{FCW_MAX} "
                         f"(output 300 MHz x (11 + FCW) = 3.41-3.54 GHz): nothing was run")
    return word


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
    for key in ("process", "temp", "vdd", "res", "cap", "hbt"):
        d.add_argument(f"--{key}", default=None, help=f"crossing: {key} other than the corner's")
    for name in ("model", "loop"):
        m = sub.add_parser(name, help=f"bench {name}")
        m.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
        m.add_argument("--fcw", default="0.58")
        m.add_argument("--plot", default=None, help="PNG of the lock transient (loop) or tuning curves (model)")
        m.add_argument("--tuning", default=None, help="loop: also a PNG of the tuning curves")
    b = sub.add_parser("bench", help="one block's deck at the corner's VREG (from the regulator's bench), as a signoff bench")
    b.add_argument("name")
    b.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    a = sub.add_parser("args", help="check CORNER and FCW, run nothing")
    a.add_argument("--corner", required=True)
    a.add_argument("--fcw", required=True)
    args = ap.parse_args(argv)
    try:
        if args.cmd == "args":
            check_corner(args.corner)
            check_fcw(args.fcw)
            return 0
        if args.cmd in ("model", "loop"):
            check_corner(args.corner)
            fcw = check_fcw(args.fcw)
            if args.cmd == "model":
                cmd_model(args.corner, fcw, args.plot)
            else:
                cmd_loop(args.corner, fcw, args.plot, args.tuning)
            return 0
        if args.cmd == "bench":
            check_corner(args.corner)
            base = workroot(args.corner, args.name)
            blocks = measure_blocks(args.corner, base, ["ldo", args.name])
            emit("vreg_v", regulated(blocks))
            for key, value in blocks[args.name].items():
                emit(key, value)
            return 0
        if args.cmd == "deck":
            check_corner(args.corner)
            for key, allowed in (("process", ("tt", "ss", "ff", "sf", "fs")), ("res", ("typ", "bcs", "wcs")),
                                 ("cap", ("typ", "bcs", "wcs")), ("hbt", ("typ", "bcs", "wcs"))):
                val = getattr(args, key)
                if val is not None:
                    if val not in allowed:
                        raise BenchError(f"--{key} {val}: give one of {', '.join(allowed)}")
                    CROSSING[key] = val
            for key, lo, hi in (("temp", -40.0, 125.0), ("vdd", 1.14, 1.26)):
                val = getattr(args, key)
                if val is not None:
                    v = float(val)
                    if not lo <= v <= hi:
                        raise BenchError(f"--{key} {val}: the specification's range is {lo} to {hi}")
                    CROSSING[key] = v
            deck = Path(args.deck).resolve()
            if not deck.is_file():
                raise BenchError(f"no deck {args.deck} (give its path, e.g. benches/osc_point.sp)")
            params = dict(kv.split("=", 1) for kv in args.set)
            workdir = Path(args.dir) if args.dir else ROOT / "build/run" / deck.stem / args.corner
            figures = run(deck, args.corner, workdir, params, partial=True)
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
