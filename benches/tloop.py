"""The whole loop on transistors, the modulator through d_cosim."""
import re
from pathlib import Path

import numpy as np

from settle import mash_sequence, uncomment
from spice import ROOT, BenchError, note, read_data, rising_edges, run, vdd_of
from tuning import T_REF, TSTEP, target, word_of


def bits(band):
    return [(band >> i) & 1 for i in range(4)]


REF_FIXED = 3   # the loop deck's first REF edges, at fixed times in every run


def ref_edges(count, delay=0.0):
    """The loop deck's REF rising mid-points: 10 ps + k T for the first REF_FIXED edges (reset,
    word write, and the edge whose moduli load the modulus register from its DC state, so
    that the divider's first periods are the same in every run), then delay later."""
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
