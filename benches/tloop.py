"""The whole loop on transistors (benches/loop.sp), one run a corner, started in lock.

The start is a set of initial conditions with no operating point of the whole loop: the
supply's operating point (benches/loop_supply.sp), the loaded tank's run at the lock point
(loop_tank.sp) and the divider path's run on an ideal clock of the tank's period
(loop_div.sp) give every node's value at one instant of the CK cycle (where the coil's
current crosses zero, as uic starts it), the fitted model (model/run.py) gives the filter's.
The modulator is run through the model's cycles by a burst of its own clock before REF's
first edge. REF is placed from the divider edge that the divider's run predicts and the
model's phase error there, so one run serves: ten cycles in lock, a 30 degree step of REF's
phase toward the middle of the lock window, ten more cycles.
"""
import re
import sys

import numpy as np

from spice import ROOT, BenchError, deck_path, note, read_raw, rising_edges, run
from tuning import T_REF, target, word_of

LOCK_CYCLES = 10
STEP_CYCLES = 10
STEP_DEG = 30.0
K_STEP = LOCK_CYCLES + 2         # REF edges are numbered from 1; edge 12 and later move
BURST = 20e-12                   # period of the modulator's own clock in the burst
BURST_T0 = 20e-12                # its first rising edge starts here
PRE_CYCLES = 4                   # REF periods of the divider's run
MARGIN_DIV = 0.8e-9              # the start lies this long after a divider edge (UP reset, DIV low)
LATENCY = 2                      # the period after REF edge r holds 8 + c(P + r - 2): rank 1 takes C at
                                 # edge r - 1, rank 2 at the next divider edge, the MMD reads it a period on

# deslo's ports as nets of the main deck; every other net of deslo is xdut.NAME
PORTS = {"vdd", "ref", "en", "search", "gate", "c0", "c1", "c2", "b0", "b1", "b2", "b3",
         "div", "s0", "s1", "s2", "lo", "hi", "clkout", "vctrl"}
INNER = {"vref", "ib1", "ib2", "vreg", "ck", "ckb", "divr", "s0r", "s1r", "s2r", "up"}
SOURCE = {  # which run gives which nets and instances
    "supply": ({"vref", "vreg"}, ("xbias.", "xldo.")),
    "tank": ({"ck", "ckb", "ib1", "ib2", "clkout"}, ("xtank.",)),
    "div": ({"divr", "s0r", "s1r", "s2r", "up", "div", "s0", "s1", "s2", "lo", "hi", "c0", "c1", "c2"},
            ("xdiv.", "xpfd.", "xvwin.", "xls_div.", "xls_s0.", "xls_s1.", "xls_s2.")),
}


# ---- the modulator's sequence and the filter's nets

def uncomment(line):
    """A netlist line without its trailing '$' or ';' comment, stripped."""
    return re.sub(r"\s[;$].*", "", " " + line).strip()


def lpf_internal_nodes():
    """The loop filter's internal nets (not ports), read from blocks/lpf.spice."""
    text = re.sub(r"\n\+", " ", (ROOT / "blocks/lpf.spice").read_text())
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
            pins = [w for w in words[1:] if "=" not in w][:-1]
        else:
            pins = words[1:3]
        for n in pins:
            if n.lower() not in ports and n.lower() not in nets and n != "0":
                nets.append(n.lower())
    return nets


def mash_sequence(fcw, cycles):
    """y[k], k = 0 ... cycles-1: the modulator's output from reset and a word write on
    the first REF edge (the RTL's own reference model, model/mash_ref.py)."""
    sys.path.insert(0, str(ROOT / "model"))
    import mash_ref
    word, _ = word_of(fcw)
    return mash_ref.sequence(word, cycles)


def excursion(fcw, start, count):
    """The modulator's excursion X (VCO cycles) at the divider edges start ... start+count, with
    X counted from its reset and centred on one long-run mean (so that every run that
    takes a slice of it agrees), and the moduli n (VCO cycles a period) from those edges."""
    _, nbar = target(fcw)
    total = max(start + count + 1, 4096 + 8)
    y = np.asarray(mash_sequence(fcw, total), float)
    n = 2.0 * (11 + y)
    x = np.concatenate([[0.0], np.cumsum(n - nbar)])
    xbar = float(np.mean(x[8:4096 + 8]))
    return x[start:start + count + 1] - xbar, n[start:start + count + 1]


# ---- measurements (pure functions; tests/test_loop_measure.py)

def step_sign(lock_duty_pct):
    """+1: REF's edges move earlier (the divider's phase after REF grows, toward the middle)
    when the lock point lies below 50 %; -1 above."""
    return 1 if lock_duty_pct < 50.0 else -1


def ck_count(tck, t):
    """CK's rising edges counted at times t, interpolated between edges."""
    tck = np.asarray(tck, float)
    if len(tck) < 2 or np.min(t) < tck[0] or np.max(t) > tck[-1]:
        raise BenchError("CK's edges do not span the reference cycles asked for")
    return np.interp(t, tck, np.arange(len(tck), dtype=float))


def cycle_freqs(tck, tref):
    """Each reference cycle's mean output frequency (2 VCO cycles a CK cycle)."""
    tref = np.asarray(tref, float)
    return 2.0 * np.diff(ck_count(tck, tref)) / np.diff(tref)


def step_error_pct(corr, corr_model):
    """The largest difference of the corrections, as a share of the model's largest one."""
    corr, corr_model = np.asarray(corr, float), np.asarray(corr_model, float)
    if corr.shape != corr_model.shape or not len(corr):
        raise BenchError(f"corrections of {len(corr)} and {len(corr_model)} cycles: not comparable")
    if not (np.isfinite(corr).all() and np.isfinite(corr_model).all()):
        raise BenchError("a correction is not a number")
    top = float(np.max(np.abs(corr_model)))
    if top <= 0:
        raise BenchError("the model makes no correction after the step")
    return float(np.max(np.abs(corr - corr_model)) / top * 100.0)


def divider_after(tref, tdiv):
    """For each REF edge, the first divider edge after it within one period (nan if none)."""
    out = []
    for tr in tref:
        j = int(np.searchsorted(tdiv, tr, side="right"))
        out.append(tdiv[j] if j < len(tdiv) and tdiv[j] - tr <= T_REF else np.nan)
    return np.array(out)


def drift_deg(tref, tdiv, xc, f_out):
    """The detector's error less the modulator's centred excursion xc (VCO cycles) at each
    REF edge, as its departure from the first edge's, in degrees; a REF edge that meets no
    divider edge within its period is a slipped cycle and reads 360."""
    e = divider_after(tref, tdiv) - np.asarray(tref, float)
    ep = e - np.asarray(xc, float) / f_out
    d = (ep - ep[0]) / T_REF * 360.0
    return np.where(np.isnan(d), 360.0, d)


def period_counts(tck, tdiv):
    """CK rising edges in each divider period (tdiv[j], tdiv[j+1]]."""
    tck = np.asarray(tck, float)
    return np.array([int(np.sum((tck > a) & (tck <= b))) for a, b in zip(tdiv[:-1], tdiv[1:])])


def wrong_count(counts, moduli):
    """Divider periods whose CK count differs from the modulus sent (8 + c, CK cycles)."""
    counts, moduli = np.asarray(counts), np.asarray(moduli)
    if len(counts) != len(moduli):
        raise BenchError(f"{len(counts)} divider periods against {len(moduli)} moduli sent")
    return int(np.sum(counts != moduli))


def power_mw(t, i_vdd, vdd, t0, t1):
    """Mean power from the supply over t0 ... t1 (i_vdd: ngspice's source current, negative
    when the source delivers)."""
    m = (t >= t0) & (t <= t1)
    if m.sum() < 2:
        raise BenchError("no supply current over the lock cycles")
    return float(-vdd * np.trapezoid(i_vdd[m], t[m]) / (t[m][-1] - t[m][0]) * 1e3)


def ref_times(tref0, count, step, dstep):
    """REF's rising mid-points for edges 1 ... count: T apart, edges `step` and later dstep later."""
    k = np.arange(1, count + 1)
    return tref0 + (k - 1) * T_REF + np.where(k >= step, dstep, 0.0)


def place_ref(t_div1, e1):
    """REF's first edge: the divider's first predicted edge less the model's phase error there."""
    return t_div1 - e1


def moduli_sent(fcw, first, count):
    """The MMD's moduli 8 + c = 11 + y for the modulator's edges first ... first+count-1
    (edge 0 is the reset, y after edge m is the sequence's element m - 1)."""
    y = np.asarray(mash_sequence(fcw, first + count), int)
    return 11 + y[first - 1:first - 1 + count]


# ---- the start

def interp_at(d, t0):
    """Every vector of a run at time t0."""
    t = d["time"]
    if not t[0] <= t0 <= t[-1]:
        raise BenchError(f"no data at {t0:.4e} s (the run covers {t[0]:.4e} ... {t[-1]:.4e})")
    return {k: float(np.interp(t0, t, v)) for k, v in d.items() if k != "time"}


def main_name(vec, run_name):
    """The main deck's node for a run's vector v(NAME), or None when the run does not give it."""
    m = re.fullmatch(r"v\((.+)\)", vec)
    if not m:
        return None
    name = m[1].lower()
    nets, prefixes = SOURCE[run_name]
    if name in nets:
        return name if name in PORTS else f"xdut.{name}"
    if name.startswith(prefixes) and "#" not in name:
        return f"xdut.{name}"
    return None


def ic_lines(values):
    return [f".ic v({n})={v:.6f}" for n, v in sorted(values.items())]


FREE_NETS = {"c0", "c1", "c2",                     # the modulator's outputs
             "xdut.xbias.a", "xdut.xbias.qe"}      # the bias core's pnp emitters
SWING = 0.03         # a tank net that moves more than this in the tank's run runs free
HOLD = 3e-9          # at least this long, a whole number of CK periods
RELEASE = 5e-12      # the hold's fall


def hold_lines(values, free=()):
    """Every net held at its start value (1 S) until thold, then let go over 5 ps: uic starts
    the devices' inner nodes at 0 (no .ic reaches them), and they settle against the held
    nets. Free: the tank's moving nets (`free`: its coil's current is zero at the start, as
    uic takes it), the modulator's outputs and the bias core's pnp emitters (held, the first
    time step fell below 1e-23 s there). thold is a whole number of CK periods, so the
    divider, frozen, is let go at the CK phase of its snapshot."""
    out = []
    for i, (n, v) in enumerate(sorted(values.items())):
        if n in FREE_NETS or n in free:
            continue
        out.append(f"Bh{i} {n} 0 I = min(1, max(0, (thold - time)/{RELEASE:.0e})) * (v({n}) - {v:.6f})")
    return out


def hold_time(period):
    """The hold: the least whole number of CK periods not under HOLD."""
    return float(np.ceil(HOLD / period) * period)


TANK_SNAP = 110e-9   # the vco's bias (its varactor taps, vbp) settles from start-up in about 100 ns


def tank_run(corner, base, band, vctrl, vreg, vref, iq, tsnap=TANK_SNAP):
    """The loaded tank kicked at the lock point: its CK edges, levels and period, the time from a
    CK rising edge to the next zero of the coil's current, and every node there."""
    wd = base / "loop_tank"
    run(deck_path("loop_tank"), corner, wd, {"band": band, "vctrl": f"{vctrl:.6f}", "vreg": f"{vreg:.6f}",
                                             "vref": f"{vref:.6f}", "iq1": f"{iq[0]:.6e}", "iq2": f"{iq[1]:.6e}",
                                             "tsnap": f"{tsnap:.4e}"}, want=("tank_done",))
    d = read_raw(wd / "loop_tank.raw")
    t, ck = d["time"], d["v(ck)"]
    lo, hi = float(np.min(ck)), float(np.max(ck))
    if hi - lo < 0.5 * vreg:
        raise BenchError(f"loop_tank: CK swings {hi - lo:.3f} V at the lock point: the /2 does not run; see {wd}")
    tck = rising_edges(t, ck, 0.5 * (lo + hi))
    if len(tck) < 4:
        raise BenchError(f"loop_tank: {len(tck)} CK edges in the saved window; see {wd}")
    t10 = rising_edges(t, ck, lo + 0.1 * (hi - lo))
    t90 = rising_edges(t, ck, lo + 0.9 * (hi - lo))
    rise = float(np.median([b - a for a in t10 for b in t90 if 0 < b - a < 100e-12]))
    # the coil's current crosses zero four times a CK period: the start is the first crossing
    # after the last CK edge that leaves room, where uic's zero current is the true one
    il = d["i(l.xtank.xcoil.l1)"]
    zeros = np.sort(np.concatenate([rising_edges(t, il, 0.0), rising_edges(t, -il, 0.0)]))
    for tc in tck[::-1]:
        after = zeros[zeros > tc]
        if not len(after) or after[0] > t[-1] - 20e-12:
            continue
        tz = float(after[0])
        snap = interp_at(d, tz)
        ivreg = float(-np.trapezoid(d["i(vreg)"], t) / (t[-1] - t[0]))
        moving = {main_name(k, "tank") for k, v in d.items()
                  if k != "time" and np.ptp(v) > SWING and main_name(k, "tank")}
        return {"tck": tck, "period": float(np.mean(np.diff(tck))), "lo": lo, "hi": hi, "rise": rise,
                "delta": tz - tc, "snap": snap, "ivreg": ivreg, "moving": moving,
                "vtank": float(snap["v(xtank.tp)"] - snap["v(xtank.tn)"])}
    raise BenchError(f"loop_tank: no zero of the coil's current after a CK edge; see {wd}")


def div_stim(fcw, first, count, tref_pre, vreg, vctrl, path):
    """C as levels: before REF's first edge the modulator's edge first - 1 output, then one
    more edge's output 116 ps after each REF edge (as the modulator gives them); the filter's
    nets at VCTRL."""
    lines = ["* the moduli as levels, and the filter's start (written by benches/tloop.py)"]
    y = np.asarray(mash_sequence(fcw, first + count + 1), int)
    c = [y[m - 1] + 3 if m >= 1 else 3 for m in range(first - 1, first + count)]
    for bit in range(3):
        pts = [f"0 {vreg * ((c[0] >> bit) & 1):.4f}"]
        for k in range(1, len(c)):
            tk = tref_pre + (k - 1) * T_REF + 0.116e-9
            pts.append(f"{tk - 15e-12:.6e} {vreg * ((c[k - 1] >> bit) & 1):.4f} "
                       f"{tk + 15e-12:.6e} {vreg * ((c[k] >> bit) & 1):.4f}")
        lines.append(f"Vc{bit} c{bit} 0 pwl(" + " ".join(pts) + ")")
    lines += [f".ic v(xlpf.{n})={vctrl:.6f}" for n in lpf_internal_nodes()]
    path.write_text("\n".join(lines) + "\n")


def div_run(corner, base, fcw, P, tank, vreg, vctrl, tag, tref_pre):
    """The divider path and its neighbours on an ideal clock of the tank's period; REF edges
    k = 0 ... PRE_CYCLES-1 at tref_pre + k T stand for the main run's edges 1 - PRE_CYCLES ... 0,
    so the modulator's edge P + k - (PRE_CYCLES-1) follows REF edge k."""
    wd = base / tag
    wd.mkdir(parents=True, exist_ok=True)
    first = P - (PRE_CYCLES - 1)
    div_stim(fcw, first, PRE_CYCLES + 1, tref_pre, vreg, vctrl, wd / "loop_div_stim.spice")
    tstop = tref_pre + (PRE_CYCLES - 0.05) * T_REF + 1.8e-9
    tsave = tref_pre + (PRE_CYCLES - 3) * T_REF - 0.1e-9
    ckb_first = 0.3e-9
    run(deck_path("loop_div"), corner, wd,
        {"vreg": f"{vreg:.6f}", "vctrl": f"{vctrl:.6f}", "fck": f"{1 / tank['period']:.9e}",
         "tck": f"{ckb_first:.4e}", "trck": f"{tank['rise'] / 0.8:.4e}", "cklo": f"{tank['lo']:.4f}",
         "ckhi": f"{tank['hi']:.4f}", "tref": f"{tref_pre:.6e}", "tstop": f"{tstop:.6e}",
         "tsave": f"{tsave:.6e}"}, want=("div_done",))
    d = read_raw(wd / "loop_div.raw")
    t = d["time"]
    tdiv = rising_edges(t, d["v(divr)"], 0.5 * vreg)
    tck = ckb_first + np.arange(int(tstop / tank["period"]) + 2) * tank["period"]
    tref = tref_pre + np.arange(PRE_CYCLES + 1) * T_REF
    return d, tdiv, tck, tref


def start(corner, base, fcw, band, vreg, vref, iq, vctrl, P, e1):
    """The start: the runs that give every node, checked; returns the .ic values, REF's first
    edge in the main run and what was found on the way."""
    tank = tank_run(corner, base, band, vctrl, vreg, vref, iq)
    f_vco = 2.0 / tank["period"]
    log = {"f_tank_ghz": f_vco / 1e9, "ck_rise_ps": tank["rise"] * 1e12, "peak_after_ck_ps": tank["delta"] * 1e12}
    tref_pre = 1.5e-9 + 0.5 * T_REF
    for attempt in range(4):
        d, tdiv, tck, tref = div_run(corner, base, fcw, P, tank, vreg, vctrl, f"loop_div{attempt}", tref_pre)
        last = tref[PRE_CYCLES - 1]                 # REF edge 0 of the main run
        checked = tref[PRE_CYCLES - 3:PRE_CYCLES]   # its two edges before, and it
        dv = divider_after(checked, tdiv)
        e = (dv - checked) / T_REF
        if np.isnan(e).any() or e.min() < 0.1 or e.max() > 0.9:
            # outside the hand-off window the moduli may land a period off: move REF, once
            good = e[~np.isnan(e)]
            # later only (modulo T), so the checked periods stay clear of the power-up; the
            # power-up's first moduli move with REF, so the next run is checked again
            shift = ((float(np.mean(good)) - 0.5) * T_REF if len(good) else 0.5 * T_REF) % T_REF
            note(f"divider run {attempt}: divider edges at {np.round(e * 100, 1)} % of T; REF {shift * 1e9:.3f} ns later")
            tref_pre += shift
            continue
        break
    else:
        raise BenchError(f"the divider run's edges stay outside 10-90 % of T after 4 runs: {np.round(e * 100, 1)} %")
    # the periods begun at the divider edges after the main run's REF edges -2 and -1
    counts = period_counts(tck, dv)
    sent = moduli_sent(fcw, P - 2 - LATENCY, 2)
    if list(counts) != list(sent):
        raise BenchError(f"the divider run's periods hold {list(counts)} CK cycles where the moduli "
                         f"sent are {list(sent)}: the divider's start is not consistent; see {base}")
    d0 = dv[-1]                                      # the divider edge after REF edge 0
    k = int(np.searchsorted(tck, d0 + MARGIN_DIV))
    t_s = float(tck[k] + tank["delta"])
    if t_s > d["time"][-1]:
        raise BenchError("the divider run ends before the start instant")
    # the next divider edge: its period's CK cycles after d0, on the tank's own CK
    n0 = int(moduli_sent(fcw, P - LATENCY, 1)[0])
    thold = hold_time(tank["period"])
    t_div1 = float(thold + d0 + n0 * tank["period"] - t_s)   # in the main run, after the hold
    tref0 = place_ref(t_div1, e1)
    t_burst = BURST_T0 + BURST * (P + 1)
    if tref0 < max(t_burst, thold) + 0.25e-9:
        raise BenchError(f"REF's first edge would come {tref0 * 1e9:.3f} ns after the start, before the hold "
                         f"({thold * 1e9:.3f} ns) or the modulator's burst ({t_burst * 1e9:.3f} ns) ends")
    values = {}
    for name, snap in (("tank", tank["snap"]), ("div", interp_at(d, t_s))):
        for vec, v in snap.items():
            n = main_name(vec, name)
            if n:
                values[n] = v
    ivreg_div = float(-np.trapezoid(d["i(vreg)"][d["time"] > last], d["time"][d["time"] > last])
                      / (d["time"][-1] - last))
    log.update({"t_start_in_div_ns": t_s * 1e9, "t_div1_ns": t_div1 * 1e9, "tref0_ns": tref0 * 1e9,
                "i_tank_ma": tank["ivreg"] * 1e3, "i_div_ma": ivreg_div * 1e3, "div_counts": list(counts)})
    log["thold_ns"] = thold * 1e9
    log["tank_free_nets"] = len(tank["moving"])
    return values, tref0, thold, tank, log


ILOAD_GUESS = 3.3e-3     # the running loop's draw on VREG (tank 2.7 mA, divider side 0.6 mA at tt)


def supply_point(corner, base, iload, tag):
    """The bias and regulator's operating point with the loop's draw on VREG: every node, VREG,
    VREF and the bias's two reference currents (A) as the tank's bias diodes draw them."""
    wd = base / tag
    figs = run(deck_path("loop_supply"), corner, wd, {"iload": f"{iload:.6e}"},
               want=("supply_vreg_v", "supply_vref_v", "supply_iq1_ua", "supply_iq2_ua"))
    d = read_raw(wd / "loop_supply.raw")
    values = {}
    for vec, v in d.items():
        n = main_name(vec, "supply")
        if n:
            values[n] = float(v[0])
    iq = (figs["supply_iq1_ua"] * 1e-6, figs["supply_iq2_ua"] * 1e-6)
    return values, figs["supply_vreg_v"], figs["supply_vref_v"], iq


def main_run(corner, base, fcw, band, vdd, values, tref0, thold, dstep, P, model_state, free=()):
    """The whole loop from the start values; returns its vectors."""
    wd = base / "loop"
    wd.mkdir(parents=True, exist_ok=True)
    vals = dict(values)
    vals["vctrl"] = model_state["vctrl"]
    for n, v in model_state.items():
        if n != "vctrl":
            vals[f"xdut.xlpf.{n}"] = v
    (wd / "loop_ic.spice").write_text("* every node's start, and its hold (written by benches/tloop.py)\n"
                                      + "\n".join(ic_lines(vals) + hold_lines(vals, free)) + "\n")
    word, _ = word_of(fcw)
    count = K_STEP + STEP_CYCLES
    tr = ref_times(tref0, count, K_STEP, dstep)
    tsw = float(tr[K_STEP - 2] + 0.75 * T_REF)
    tstop = float(tr[-1] + 0.9 * T_REF)
    tchk = min(1.5e-9, tref0)
    tmax = 1.0 / (50 * 1.01 * target(fcw)[0])       # 50 steps a cycle
    nchk = int(30 * (P + 1) + 4 * tchk / tmax)      # steps: 30 an edge of the burst, then 4x the least
    figs = run(deck_path("loop"), corner, wd,
               {"band": band, "word": word, "tref0": f"{tref0:.6e}", "tsw": f"{tsw:.6e}", "dstep": f"{dstep:.6e}",
                "thold": f"{thold:.6e}",
                "nburst": P, "tstop": f"{tstop:.6e}", "tchk": f"{tchk:.4e}", "nchk": nchk,
                "tmax": f"{tmax:.4e}"})
    check_main_run(figs, wd, nchk, tchk)
    return read_raw(wd / "loop.raw"), tr


def check_main_run(figs, wd, nchk, tchk):
    """The main run went through: a start stuck in its first steps, or a run that printed no
    done line, stops the bench with what happened."""
    if figs.get("loop_start_stuck"):
        raise BenchError(f"the transistor run's start is stuck: {nchk} steps did not reach "
                         f"{tchk * 1e9:.3f} ns (the burst and the hold); see {wd}/loop.log")
    if figs.get("loop_done") != 1:
        raise BenchError(f"the transistor run printed no loop_done; see {wd}/loop.log")


def measure(d, tr, fcw, P, vdd, vreg):
    """The rows' figures from the main run: drift and wrong moduli over the lock cycles,
    the corrections after the step, the supply power over the lock cycles."""
    f_out, nbar = target(fcw)
    t = d["time"]
    tdiv = rising_edges(t, d["v(xdut.divr)"], 0.5 * vreg)
    tck = rising_edges(t, d["v(xdut.ck)"], 0.5 * vreg)
    lock = tr[:LOCK_CYCLES + 1]                      # REF edges 1 ... 11: ten cycles
    # the excursion at the divider edge after REF edge r, centred as the model's
    xc, _ = excursion(fcw, P + 1 - LATENCY - 1, len(tr) + 1)   # xc[r - 1]
    drift = drift_deg(lock, tdiv, xc[:len(lock)], f_out)
    dv = divider_after(tr, tdiv)
    sent = moduli_sent(fcw, P + 1 - LATENCY, len(tr) - 1)      # the period after REF edge r = 1 ...
    ok = ~np.isnan(dv)
    counts = period_counts(tck, dv[ok])
    wrong = wrong_count(counts, sent[ok[:-1] & ok[1:]]) if ok.all() else len(tr)
    freqs = cycle_freqs(tck, tr)
    power = power_mw(t, d["i(vdd)"], vdd, lock[0], lock[-1])
    return {"drift": drift, "lock_drift_deg": float(np.max(np.abs(drift))), "wrong_count": wrong,
            "corrections": freqs - f_out, "power_mw": power, "tdiv": tdiv, "tck": tck,
            "vreg_mean_v": float(np.mean(d["v(xdut.vreg)"][(t > lock[0]) & (t < lock[-1])]))}
