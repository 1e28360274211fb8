"""The behavioural loop (benches/loop_model.sp): oscillator, dividers and detector
behavioural, the filter on the kit's devices; its settle from a 30 degree error and its
response to a step of REF's phase, started in lock. It stands in for the fitted model
until model/run.py provides settle and phase_step."""
import re
import sys

import numpy as np

from spice import ROOT, BenchError, deck_path, read_raw, rising_edges, run
from tuning import T_REF, TSTEP, target, word_of

SEQ_START = 64      # the model's first cycle is the modulator's cycle 64 after reset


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
    """The modulator's excursion X_k (VCO cycles, k = 0 ... count) over the periods from its
    cycle `start`, centred on its long-run mean, and the moduli n_k (VCO cycles a period)."""
    _, nbar = target(fcw)
    y = np.asarray(mash_sequence(fcw, start + max(count, 4096) + 1), float)[start:]
    n = 2.0 * (11 + y)
    x = np.concatenate([[0.0], np.cumsum(n - nbar)])
    return x[:count + 1] - float(np.mean(x[:4096])), n[:count + 1]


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


def settle(corner, base, fits, band, vlock, vreg, fcw, cvctrl, pfd, cycles=240):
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
            "residual_deg": float(np.max(np.abs(deg[tail]))), "seq_end": SEQ_START + cycles}
