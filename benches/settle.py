"""The behavioural loop (benches/loop_model.sp): oscillator, dividers and detector
behavioural, the filter on the kit's devices; its settle from a 30 degree error and its
response to a step of REF's phase, started in lock. It stands in for the fitted model
until model/run.py provides settle and phase_step."""
import re
import sys

import numpy as np

from spice import ROOT, BenchError, deck_path, read_raw, rising_edges, run
from tuning import T_REF, TSTEP, target, word_of

SEQ_START = 8       # the model's first period is the modulator's ninth after reset (its word in use)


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


def detector_errors(tref, tdiv):
    """Phase error of each REF edge: time to the next DIV rising edge, within one period."""
    out = []
    for tr in tref:
        nxt = tdiv[(tdiv > tr) & (tdiv <= tr + T_REF)]
        out.append(nxt[0] - tr if len(nxt) else np.nan)
    return np.array(out)


def model_run(corner, wd, fits, band, vreg, fcw, cvctrl, pfd, tref, e0, state, seq_start=SEQ_START):
    """The behavioural loop with REF's rising edges at tref (their mid-points), the divider's
    edge 0 at tref[0] + e0 (+ the modulator's centred excursion), the filter started at
    `state` (vctrl and its internal nets). Returns the raw vectors, the centred excursion at
    each REF edge and the filter's internal nets."""
    f_out, _ = target(fcw)
    a, b = pfd
    cycles = len(tref)
    xc, n = excursion(fcw, seq_start, cycles + 1)
    s = np.concatenate([[0.0], np.cumsum(n)])[:cycles + 1]     # S_k: cycles counted to edge k
    pwl = [f"0 {s[0]:.9f}"]
    for k in range(1, cycles):
        pwl.append(f"{tref[k] - 10e-12:.6e} {s[k - 1]:.9f} {tref[k] + 10e-12:.6e} {s[k]:.9f}")
    lpf_nodes = lpf_internal_nodes()
    wd.mkdir(parents=True, exist_ok=True)
    lines = ["* thresholds S_k at REF's edges, and the filter's start (written by benches/settle.py)",
             "Vs thr 0 pwl(" + " ".join(pwl) + ")"]
    lines += [f".ic v(xlpf.{nn})={state.get(nn, state['vctrl']):.6f}" for nn in lpf_nodes]
    (wd / "loop_model_stim.spice").write_text("\n".join(lines) + "\n")
    c3, c2, c1, c0 = fits[band]
    # phase = f_out t + phx; edge 0 when it reaches 0, at tref[0] + e0 + xc[0] / f_out
    phx0 = -f_out * (tref[0] + e0) - xc[0]
    params = {"vreg": f"{vreg:.6f}", "cvctrl": f"{cvctrl:.4e}", "c0": f"{c0:.9e}", "c1": f"{c1:.9e}",
              "c2": f"{c2:.9e}", "c3": f"{c3:.9e}", "fout": f"{f_out:.9e}", "pb": f"{b:.6f}",
              "woff": f"{a / b * f_out * T_REF:.6f}", "phx0": f"{phx0:.9f}",
              "vinit": f"{state['vctrl']:.6f}", "tstop": f"{tref[-1] + T_REF:.6e}", "tstep": f"{TSTEP:.4e}"}
    run(deck_path("loop_model"), corner, wd, params, want=("model_done",))
    return read_raw(wd / "loop_model.raw"), xc[:cycles], lpf_nodes


def settle(corner, base, fits, band, vlock, vreg, fcw, cvctrl, pfd, cycles=200):
    """Settle the behavioural loop from the preset band with a 30 degree phase error."""
    f_out, _ = target(fcw)
    e_lock_est = (vlock - pfd[0]) / pfd[1] * T_REF       # UP dc = a + b e / T
    tref = np.arange(cycles) * T_REF + 10e-12
    wd = base / "settle"
    d, x, lpf_nodes = model_run(corner, wd, fits, band, vreg, fcw, cvctrl, pfd, tref,
                                e_lock_est + T_REF / 12, {"vctrl": vlock})
    t = d["time"]
    tdiv = rising_edges(t, d["v(div)"], vreg / 2)
    e = detector_errors(tref, tdiv)
    ep = e - x / f_out                                   # less the modulator's own excursion
    if np.isnan(ep).any():
        raise BenchError(f"behavioural settle: a REF edge found no divider edge (loop lost); see {wd}")
    tail = slice(cycles - 32, cycles)
    e_final = float(np.mean(ep[tail]))
    deg = (ep - e_final) / T_REF * 360
    outside = np.nonzero(np.abs(deg) > 1.0)[0]
    # first REF edge after which the error stays within 1 degree (the run's length if never)
    settle_us = float((tref[outside[-1]] + T_REF) / 1e-6) if len(outside) else 0.0
    # the filter at the last REF edges, averaged over 16 cycles
    idx = [int(np.searchsorted(t, tr)) for tr in tref[cycles - 16:]]
    state = {"vctrl": float(np.mean(d["v(vctrl)"][idx]))}
    for nn in lpf_nodes:
        state[nn] = float(np.mean(d[f"v(xlpf.{nn})"][idx]))
    return {"e_lock": float(np.mean(e[tail])), "ep_final": e_final, "deg": deg, "tref": tref,
            "settle_1deg_us": settle_us, "start_deg": float(deg[0]), "state": state,
            "vctrl_mean": float(np.mean(d["v(vctrl)"][t > tref[cycles - 32]])),
            "residual_deg": float(np.max(np.abs(deg[tail])))}


def lock_step(corner, base, fits, band, vreg, fcw, cvctrl, pfd, settled, k_lead, lock_cycles,
              k_step, step_cycles, dstep):
    """The behavioural loop started in the settled lock (its error less excursion and filter),
    k_lead REF periods to the transistor run's start, then that run's REF edges 1 ... k_step +
    step_cycles (the model's edge k_lead is REF edge 1; edges k_step and later dstep later).
    The modulator's sequence starts at its cycle SEQ_START, so the transistor run's modulator
    takes SEQ_START + k_lead edges (and the moduli' latency) before REF's first edge. Returns
    the phase error at REF edge 1, each cycle's mean output frequency from edge 1 on, the
    model's drift over the lock cycles and the run's vectors."""
    f_out, _ = target(fcw)
    count = k_step + step_cycles                           # REF edges 1 ... count
    k = np.arange(k_lead + count)
    r = k - k_lead + 1
    tref = 10e-12 + k * T_REF + np.where(r >= k_step, dstep, 0.0)
    wd = base / "model_step"
    d, x, lpf_nodes = model_run(corner, wd, fits, band, vreg, fcw, cvctrl, pfd, tref,
                                settled["ep_final"], settled["state"])
    t = d["time"]
    tdiv = rising_edges(t, d["v(div)"], vreg / 2)
    e = detector_errors(tref, tdiv)
    ep = e - x / f_out
    if np.isnan(ep).any():
        raise BenchError(f"behavioural loop: a REF edge found no divider edge (loop lost); see {wd}")
    phase = f_out * t + d["v(phx)"]                          # VCO cycles
    at = np.interp(tref, t, phase)
    freqs = np.diff(at) / np.diff(tref)
    lock = slice(k_lead, k_lead + lock_cycles + 1)
    return {"e1": float(e[k_lead]), "ep1": float(ep[k_lead]),
            "lead_drift_deg": float(np.max(np.abs((ep[:k_lead + 1] - settled["ep_final"]) / T_REF * 360))),
            "model_drift_deg": float(np.max(np.abs((ep[lock] - ep[k_lead]) / T_REF * 360))),
            "freqs": freqs[k_lead:], "tref_run": tref[k_lead:], "raw": d, "lpf_nodes": lpf_nodes,
            "seq_end": SEQ_START + k_lead}


def state_at(m, t0):
    """The filter's nets (and its devices' own nodes) in the behavioural run at time t0."""
    d = m["raw"]
    out = {"vctrl": float(np.interp(t0, d["time"], d["v(vctrl)"]))}
    for key, v in d.items():
        hit = re.fullmatch(r"v\(xlpf\.([^)#]+)\)", key)
        if hit:
            out[hit[1]] = float(np.interp(t0, d["time"], v))
    return out
