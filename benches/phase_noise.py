#!/usr/bin/env python3
"""The loaded tank's phase noise from its impulse sensitivity function (ISF) and .noise.

    python3 benches/phase_noise.py --corner ss [--band B --vctrl V --vreg V --vref V] [--dir D]

Four decks, each run at the corner by benches/spice.py, two at a time, all with SEARCH low as
in lock: the tail gate ptf held at pt plus its leakage offset until the measurement begins (the
decks print the offset and ptf's start against it; vco_ptf_leak_mv, vco_ptf_start_mv):

  benches/isf.sp       one transient: settled, then 18 small charge kicks into TP; the phase
                       shift of each kick (crossing times before and after it) over its
                       charge is the ISF of TP, h_p(x) in rad/C, fitted as a Fourier series.
                       TN's ISF is taken by the tank's symmetry: h_n(x) = h_p(x + pi).
  benches/osc_snap.sp  one settled cycle of every node.
  benches/osc_fm.sp    the frequency's answer to small steps: VREF, IB1, IB2 (FM gains for the
                       bias's and regulator's noise), a dc current into TP (the ISF's dc, which
                       the kicks read short: it replaces theirs), a dc current into the tail
                       node s (checks the method), and the varactors' gate taps th and tl.
  benches/osc_noise.sp .noise at K bias points of the cycle: TP and TN pinned by voltage
                       sources at the snapshot's values, every other node of the tank held
                       at its value by an ideal inductor (a dc feed: open at every noise
                       frequency), so the operating point is the cycle's instant and the
                       small-signal circuit is the whole tank about it (a quasi-static view:
                       the devices' noise at each instant as if the cycle stood still there).
                       Three outputs a point: the short-circuit current of TP, of TN, and of
                       both summed, each at f0 and at the offsets LF_FREQS; from them the
                       ISF-weighted noise h_p I_p + h_n I_n of every device, its cross term
                       included. At the first point also the varactors' gate voltages at the
                       offsets.

Per group of devices (core, coil, varactors, bank, tank_loads), the free-running tank's
single-sided phase noise S_phi(f) = a / f^2 + b(f) / f^3 (rad^2/Hz), b(f) read at the offsets
LF_FREQS (10 kHz to 100 MHz, four a decade) and interpolated between them:

  white    a = mean_x |h_p T_p + h_n T_n|^2 S(x, f0) / (2 pi)^2   (Hajimiri and Lee,
           S_phi = <h_eff^2> S_i / (2 pi f)^2, S_i single-sided, at f0 for each device)
  flicker  at each offset f: (mean_x g_f(x))^2 f / (2 pi)^2 in b(f), g_f = h_p A_p + h_n A_n
           with A the signed flicker amplitudes at f (the device's flicker components only,
           read by .noise at f itself, so a source behind a filter falls with the filter).
           .noise gives magnitudes; the sign of TN's transfer against TP's comes from the
           summed output (|T_p + T_n|^2 - |T_p|^2 - |T_n|^2 = 2 T_p T_n), and a device's
           transfer to its larger pin is taken to keep its sign over the cycle (the paths
           from a device to the pinned nodes do not reverse in the quasi-static circuit).
  baseband white  a counts a device's white noise at f0, its baseband part (the ISF's dc,
           (mean_x g)^2) included. Where the device's white noise reaches the pins more
           strongly at the offset f than at f0 (a resistor or mirror behind a capacitance
           that shunts it at f0: the tail's gate filter, the tail node), the excess
           (mean_x g_w(f))^2 - (mean_x g_w(f0))^2 of its white parts is added at f, never
           less than zero (a device that reaches the pins less at f keeps its count in a).
  gates    the currents at the pins miss what moves a capacitance: the varactors' gate
           voltage noise at each offset f, times the taps' FM gains, S_f(f) = |k_h v_h +
           k_l v_l|^2 (all of its parts), adds S_f(f) f to b(f), in the group of each device.

The earlier estimate, b / f^3 from the flicker at F_LOW alone and the gates' white noise at
F_LOW taken as white at every offset, is kept beside it (f3_white, f3_flicker,
flicker_bound: the bound with no sign at all, (mean_x |g|)^2, at F_LOW) and printed as
vco_pn_1mhz_dbc_f3. The tail's FM that the transfers predict is checked against the
measured one. L(f) = 10 log10(S_phi(f) / 2). Every figure is an estimate from a linear view
of the cycle.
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
from spice import BenchError  # noqa: E402

ROOT = spice.ROOT
GROUPS = ("core", "coil", "varactors", "bank", "tank_loads")
TP, TN = "v(xt.tp)", "v(xt.tn)"
NHARM = 3            # harmonics of the ISF's Fourier fit (7 coefficients from 18 kicks; the 4th read 1 % of the 1st at ss)
SETTLE = 1.5e-9      # after a kick, crossings are read from here on (amplitude settled)
GUARD = 5e-12        # and before a kick up to here (the kick's own 5 ps)
KICK_CENTRE = 2.5e-12  # the kick's charge centroid after its start: 1 ps rise, 3 ps top, 1 ps fall
F_LOW = 1e4          # .noise's low frequency, in the devices' flicker region
# the offsets at which the low-frequency transfers are read (.noise dec 2 from F_LOW to LF_HI):
# a device behind a filter (the tail gate's) reaches the pins with a transfer that falls above
# the filter's corner, so its flicker is not b / f^3 from one frequency
LF_HI = 1e8
LF_PER_DEC = 4
LF_FREQS = np.logspace(math.log10(F_LOW), math.log10(LF_HI),
                       int(round(LF_PER_DEC * math.log10(LF_HI / F_LOW))) + 1)
K_POINTS = 16        # bias points over the cycle
L_FEED = "1e9"       # the dc feeds: 6e13 ohm at F_LOW, open at f0


# ---------------------------------------------------------------- reading the decks' data

def read_wave(path, names=(TP, TN)):
    """time and the named columns of a wrdata file (wr_singlescale, wr_vecnames); raises
    BenchError on a missing or garbled file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing (the deck wrote no data)")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path}: {len(lines)} lines, no data")
    head = lines[0].split()
    if not head or head[0] != "time" or any(n not in head for n in names):
        raise BenchError(f"{path}: header {' '.join(head[:4])!r} lacks time or {', '.join(names)}")
    try:
        data = np.array([[float(v) for v in l.split()] for l in lines[1:] if l.strip()])
    except ValueError as exc:
        raise BenchError(f"{path}: an unparsed line ({exc})") from None
    if data.ndim != 2 or data.shape[1] != len(head):
        raise BenchError(f"{path}: rows of unequal length or not {len(head)} columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value that is not a number")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise BenchError(f"{path}: time does not rise")
    return t, {n: data[:, head.index(n)] for n in names}


def rising(t, v):
    """Upward zero crossings of v, linearly interpolated."""
    return spice.rising_edges(t, v, 0.0)


# ---------------------------------------------------------------- the ISF from kicks

def kick_shifts(tc, kicks, settle=SETTLE, guard=GUARD, spacing=None):
    """Each kick's phase shift and its phase in the cycle, from the rising crossings tc.

    For a kick at tk (charge centroid) the crossings from the previous kick + settle up to
    tk - guard (before) and from tk + settle up to the next kick (after) are fitted together
    as t_n = a + T n + c n^2 + d [after]: one period and one drift (the bias's slow drift
    taken out), and a step d. The phase shift is -2 pi d / T (earlier crossings: a phase
    advance); the kick's phase x = 2 pi (tk - the fitted crossing before it) / T, in [0, 2 pi).
    Returns (x, dphi, T, rms residual of the fits in s). Raises BenchError when a window holds
    fewer than 4 crossings.
    """
    tc = np.asarray(tc, float)
    kicks = np.asarray(kicks, float)
    if spacing is None:
        spacing = np.min(np.diff(kicks)) if len(kicks) > 1 else 3e-9
    xs, dph, periods, res = [], [], [], []
    for k, tk in enumerate(kicks):
        lo = kicks[k - 1] + settle if k > 0 else tk - spacing + settle
        hi = kicks[k + 1] - guard if k + 1 < len(kicks) else tk + spacing
        before = np.nonzero((tc >= lo) & (tc <= tk - guard))[0]
        after = np.nonzero((tc >= tk + settle) & (tc <= hi))[0]
        if len(before) < 4 or len(after) < 4:
            raise BenchError(f"kick {k} at {tk*1e9:.3f} ns: {len(before)} crossings before and "
                             f"{len(after)} after it (4 each needed)")
        idx = np.concatenate([before, after])
        n = (idx - before[-1]).astype(float)
        step = np.concatenate([np.zeros(len(before)), np.ones(len(after))])
        A = np.column_stack([np.ones_like(n), n, n * n, step])
        coef, *_ = np.linalg.lstsq(A, tc[idx], rcond=None)
        a, T, c, d = coef
        if not T > 0:
            raise BenchError(f"kick {k}: no period in its crossings")
        res.append(tc[idx] - A @ coef)
        xs.append((2 * math.pi * (tk - a) / T) % (2 * math.pi))
        dph.append(-2 * math.pi * d / T)
        periods.append(T)
    return np.array(xs), np.array(dph), float(np.mean(periods)), float(np.sqrt(np.mean(np.concatenate(res) ** 2)))


def fourier_fit(x, h, nharm=NHARM):
    """h(x) ~ c0 + sum_k (a_k cos kx + b_k sin kx); returns (coefficients, residual in % of
    the points' rms). Needs more points than coefficients."""
    x, h = np.asarray(x, float), np.asarray(h, float)
    if len(x) <= 2 * nharm + 1:
        raise BenchError(f"{len(x)} kicks for a fit of {2*nharm+1} coefficients")
    A = fourier_matrix(x, nharm)
    coef, *_ = np.linalg.lstsq(A, h, rcond=None)
    resid = h - A @ coef
    scale = math.sqrt(np.mean(h * h))
    if not scale > 0:
        raise BenchError("the kicks moved no phase: the ISF is zero everywhere")
    return coef, 100.0 * math.sqrt(np.mean(resid * resid)) / scale


def fourier_matrix(x, nharm):
    cols = [np.ones_like(x)]
    for k in range(1, nharm + 1):
        cols += [np.cos(k * x), np.sin(k * x)]
    return np.column_stack(cols)


def fourier_eval(coef, x):
    x = np.asarray(x, float)
    return fourier_matrix(x, (len(coef) - 1) // 2) @ coef


def max_gap(x):
    """The largest gap between kick phases around the cycle (rad)."""
    s = np.sort(np.asarray(x) % (2 * math.pi))
    return float(np.max(np.diff(np.concatenate([s, [s[0] + 2 * math.pi]]))))


# ---------------------------------------------------------------- grouping the noise

# Instance paths inside the tank (xt.BLOCK.INSTANCE), by group. Every device of the tank
# must land in exactly one group; an unknown one raises.
VCO_GROUPS = {
    # cross-coupled pairs, their coupling and gate bias, the tail, its mirror and reference, and
    # the tail gate's filter (its resistor, switch and capacitor) and its start's pull-down
    "core": r"xmn[12]|xmp[12]|xkp[12]|xrp[12]|xmt|xcs|xcv|xf|xrf|xd1|xp2|xn[3456]|xb[78]|xr|xrv|xrvf|xrg|xsg|xcg\d*|xi[pn]|xh[12]",
    # varactors, their coupling capacitors, gate resistors and taps
    "varactors": r"xv[hl][pn]|xc[hl][pn]|xr[hl][pn]|xrt[hl]|xct[hl]",
    # the band bank: its capacitors, switches, pull-downs and pull-ups, and the fixed capacitor
    "bank": r"xc[0-3][pn]|xs[0-3]|xd[0-3][pn]|xu[0-3][pn]|xcf",
}
BLOCK_GROUPS = {"xcoil": "coil", "xdiv": "tank_loads", "xbuf": "tank_loads", "xspine": "tank_loads"}


def device_of(vector):
    """'onoise_n.xt.xvco.xmn1.nsg13_lv_nmos' -> 'xt.xvco.xmn1' (the instance path)."""
    name = vector[len("onoise_"):] if vector.startswith("onoise_") else vector
    m = re.match(r"^[a-z]\.(.+)$", name)
    if not m:
        raise BenchError(f"noise contribution {vector!r}: not a device's name")
    parts = m[1].split(".")
    return parts


def group_of(vector):
    """The budget group of one device's noise vector; BenchError if it is not the tank's."""
    parts = device_of(vector)
    if len(parts) >= 2 and parts[0] == "xt":
        block = parts[1]
        if block in BLOCK_GROUPS:
            return BLOCK_GROUPS[block]
        if block.startswith("xcw"):
            return "tank_loads"          # the tank's wire loads
        if block == "xvco" and len(parts) >= 3:
            for g, pat in VCO_GROUPS.items():
                if re.fullmatch(pat, parts[2]):
                    return g
    raise BenchError(f"noise contribution {vector!r}: no group of the tank's budget holds it")


FLICKER = re.compile(r"flicker|1overf|1/f", re.I)
PROBE = "onoise_rprobe"     # osc_noise.sp's probe resistor: the bench's, in no group


def split_devices(names):
    """From noise1's vector names: {device vector: [component names]}; onoise_spectrum apart.
    A component is a device's name + '_' + its part."""
    onoise = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
    devices = {}
    for n in onoise:
        parent = next((d for d in onoise if d != n and n.startswith(d + "_")), None)
        if parent is None:
            devices.setdefault(n, [])
    for n in onoise:
        parent = [d for d in devices if n != d and n.startswith(d + "_")]
        if parent:
            devices[max(parent, key=len)].append(n)
    return devices


def group_noise(columns):
    """columns: [(name, values)] of one noise1 plot (values at [F_LOW, f0]). Returns
    {group: {"total": array, "flicker": array}}, per device {device: (total, flicker)}.
    Raises when a device has no group, or the groups do not sum to onoise_spectrum."""
    names = [n for n, _ in columns]
    if "onoise_spectrum" not in names:
        raise BenchError("noise1 has no onoise_spectrum")
    values = {}
    for n, v in columns:
        values.setdefault(n, []).append(np.asarray(v, float))
    devices = split_devices(names)
    if not devices:
        raise BenchError("noise1 lists no device's contribution")
    per_device = {}
    groups = {g: {"total": 0.0, "flicker": 0.0} for g in GROUPS}
    for d, comps in devices.items():
        if d == PROBE:
            per_device[d] = (sum(values[d]), np.zeros_like(values[d][0]))
            continue
        g = group_of(d)
        tot = sum(values[d])
        fl = sum((sum(values[c]) for c in set(comps) if FLICKER.search(c[len(d) + 1:])), np.zeros_like(tot))
        per_device[d] = (tot, fl)
        groups[g]["total"] = groups[g]["total"] + tot
        groups[g]["flicker"] = groups[g]["flicker"] + fl
    total = values["onoise_spectrum"][0]
    summed = sum(groups[g]["total"] for g in GROUPS) + (per_device[PROBE][0] if PROBE in per_device else 0)
    if not np.allclose(summed, total, rtol=1e-3, atol=0):
        raise BenchError(f"the groups' noise {summed} does not sum to onoise_spectrum {total}")
    return groups, per_device


def read_ascii_raw(path):
    """[(name, values)] of an ngspice ascii raw file (names may repeat and hold spaces)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing (the noise deck wrote no data)")
    lines = path.read_text(errors="replace").splitlines()
    try:
        nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        i = lines.index("Variables:")
        j = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path}: not an ascii raw file") from None
    names = []
    for l in lines[i + 1:i + 1 + nvar]:
        f = l.split("\t")
        if len(f) < 4:
            raise BenchError(f"{path}: unparsed variable line {l!r}")
        names.append(f[2])
    nums = []
    for l in lines[j + 1:]:
        f = l.split()
        if not f:
            continue
        try:
            nums.append(float(f[-1]))
        except ValueError:
            raise BenchError(f"{path}: unparsed value line {l!r}") from None
    if len(nums) != nvar * npts:
        raise BenchError(f"{path}: {len(nums)} values for {nvar} x {npts}")
    data = np.array(nums).reshape(npts, nvar)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value that is not a number")
    return [(n, data[:, k]) for k, n in enumerate(names)]


# ---------------------------------------------------------------- white and flicker

def white_coefficient(hp, hn, sp, sn, ss):
    """a = mean_x |h_p T_p + h_n T_n|^2 S / (2 pi)^2 from the three outputs' densities
    sp = |T_p|^2 S, sn = |T_n|^2 S, ss = |T_p + T_n|^2 S at f0 (A^2/Hz) and the ISFs (rad/C)."""
    hp, hn, sp, sn, ss = (np.asarray(v, float) for v in (hp, hn, sp, sn, ss))
    eff = hp * hp * sp + hn * hn * sn + hp * hn * (ss - sp - sn)
    return float(np.mean(eff)) / (2 * math.pi) ** 2


def flicker_amplitudes(sp, sn, ss):
    """Signed amplitudes (A_p, A_n) of one device's flicker at the pins over the cycle, from
    the three densities at F_LOW: |A_p| = sqrt(sp), |A_n| = sqrt(sn); the larger pin (on
    average) is taken positive throughout, the other gets the sign of the cross term
    (ss - sp - sn) / 2 = A_p A_n at each point. Where the cross term says nothing (the
    reference pin carries nothing there) the sign of the nearest point before that does holds."""
    sp, sn, ss = (np.clip(np.asarray(v, float), 0, None) for v in (sp, sn, ss))
    cross = 0.5 * (ss - sp - sn)
    sign = np.sign(cross)
    known = np.abs(cross) > 1e-9 * (sp + sn)
    if known.any():
        idx = np.nonzero(known)[0]
        for j in np.nonzero(~known)[0]:
            before = idx[idx < j]
            sign[j] = sign[before[-1] if len(before) else idx[-1]]
    else:
        sign[:] = 1.0
    if np.mean(sp) >= np.mean(sn):
        return np.sqrt(sp), sign * np.sqrt(sn)
    return sign * np.sqrt(sp), np.sqrt(sn)


def dc_power(hp, hn, sp, sn, ss):
    """(c0^2, bound^2): the square of the dc of one device's effective ISF g = h_p A_p + h_n A_n
    over the cycle, from its three densities at one frequency (rad^2/Hz x Hz^2: the phase's
    S_phi times (2 pi f)^2); the bound ignores every sign (mean of magnitudes)."""
    ap, an = flicker_amplitudes(sp, sn, ss)
    g = np.asarray(hp) * ap + np.asarray(hn) * an
    c0 = float(np.mean(g))
    cb = float(np.mean(np.abs(g)))
    return c0 * c0, cb * cb


def flicker_coefficient(hp, hn, sp, sn, ss, flow=F_LOW):
    """(b, b_bound): S_phi = b / f^3 from one device's flicker densities at flow, through the
    dc of its effective ISF; b_bound ignores every sign (mean of magnitudes)."""
    c2, cb2 = dc_power(hp, hn, sp, sn, ss)
    return c2 * flow / (2 * math.pi) ** 2, cb2 * flow / (2 * math.pi) ** 2


def lf_coefficients(hp, hn, fl, wh, wh0, freqs):
    """b(f) of one device at the offsets freqs (S_phi = b(f) / f^3 for its low-frequency part):
    fl, wh: {"p"|"n"|"s": array [point, offset]} of its flicker and white densities at the
    offsets, wh0: {"p"|"n"|"s": array [point]} of its white densities at f0. The flicker at f
    through the dc of the effective ISF, and the white parts' excess at f over f0 (what a
    counts already), never below zero. Returns (b_flicker, b_white_excess), arrays over freqs."""
    freqs = np.asarray(freqs, float)
    bf = np.zeros(len(freqs))
    bw = np.zeros(len(freqs))
    w0, _ = dc_power(hp, hn, wh0["p"], wh0["n"], wh0["s"])
    for k, f in enumerate(freqs):
        c2, _ = dc_power(hp, hn, fl["p"][:, k], fl["n"][:, k], fl["s"][:, k])
        w2, _ = dc_power(hp, hn, wh["p"][:, k], wh["n"][:, k], wh["s"][:, k])
        bf[k] = c2 * f / (2 * math.pi) ** 2
        bw[k] = max(w2 - w0, 0.0) * f / (2 * math.pi) ** 2
    return bf, bw


def lf_at(lf_f, lf_b, f):
    """b(f) between the offsets where it was read (linear in log f); f outside them raises."""
    lf_f, lf_b = np.asarray(lf_f, float), np.asarray(lf_b, float)
    f = np.asarray(f, float)
    if lf_f.ndim != 1 or len(lf_f) < 2 or lf_b.shape != lf_f.shape:
        raise BenchError(f"b(f): {lf_b.shape} values at {lf_f.shape} offsets")
    if np.any(np.diff(lf_f) <= 0) or not np.all(np.isfinite(lf_b)) or np.any(lf_b < 0):
        raise BenchError("b(f): offsets not ascending or a value that is not a noise")
    if np.min(f) < lf_f[0] * (1 - 1e-9) or np.max(f) > lf_f[-1] * (1 + 1e-9):
        raise BenchError(f"b(f) read at {lf_f[0]:.3g}-{lf_f[-1]:.3g} Hz, asked at {np.min(f):.3g}-{np.max(f):.3g}")
    return np.interp(np.log(f), np.log(lf_f), lf_b)


def pn_dbc(a, b, f):
    """L(f) in dBc/Hz from S_phi = a/f^2 + b/f^3."""
    s = a / f ** 2 + b / f ** 3
    if not s > 0:
        raise BenchError(f"no phase noise at {f:g} Hz (a={a}, b={b})")
    return 10 * math.log10(s / 2)


def group_pn_dbc(groups, f, names=None):
    """L(f) in dBc/Hz of the named groups together (all by default), each S_phi = a/f^2 +
    b(f)/f^3 with b(f) from its offsets."""
    names = list(groups) if names is None else names
    a = sum(groups[g]["white"] for g in names)
    b = sum(float(lf_at(groups[g]["lf_f"], groups[g]["lf_b"], f)) for g in names)
    return pn_dbc(a, b, f)


def lf_corner(a, lf_f, lf_b):
    """The offset (Hz) below which the low-frequency part b(f)/f^3 exceeds the white a/f^2
    (where b(f) = a f); nan when it does not cross inside the offsets."""
    fs = np.logspace(math.log10(lf_f[0]), math.log10(lf_f[-1]), 401)
    r = lf_at(lf_f, lf_b, fs) / (a * fs)
    below = np.nonzero(r < 1)[0]
    if a <= 0 or not len(below) or below[0] == 0:
        return float("nan")
    i = below[0]
    lr = np.log(np.maximum(r[i - 1:i + 1], 1e-300))
    lf = np.log(fs[i - 1:i + 1])
    return float(np.exp(lf[0] - lr[0] * (lf[1] - lf[0]) / (lr[1] - lr[0])))


# ---------------------------------------------------------------- the decks

def coil_inductance():
    """The coil's differential inductance, read from blocks/coil.spice (its L lines summed)."""
    text = (ROOT / "blocks/coil.spice").read_text()
    vals = re.findall(r"(?im)^\s*L\S*\s+\S+\s+\S+\s+([0-9.eE+-]+)([a-z]?)", text)
    if not vals:
        raise BenchError("blocks/coil.spice: no inductor")
    scale = {"": 1, "n": 1e-9, "p": 1e-12, "u": 1e-6}
    return sum(float(v) * scale[s.lower()] for v, s in vals)


def common(band, vctrl, vreg, vref, iq):
    return {"band": str(int(band)), "vctrl": f"{vctrl:.6f}", "vreg": f"{vreg:.6f}", "vref": f"{vref:.6f}",
            "iq1": f"{iq[0]:.6e}", "iq2": f"{iq[1]:.6e}"}


def isf_run(corner, folder, p, fest, nkick=18, mkick=11, qk=8e-15):
    figs = spice.run(spice.deck_path("isf"), corner, folder,
                     dict(p, fest=f"{fest:.6e}", nkick=str(nkick), mkick=str(mkick), qk=f"{qk:.4e}"),
                     want=("isf_points", "isf_tk0_s", "isf_per_s", "isf_qk_c", "isf_nkick",
                           "isf_ptf_leak_mv", "isf_ptf_start_mv"))
    t, v = read_wave(Path(folder) / "isf_wave.dat")
    vd = v[TP] - v[TN]
    kicks = figs["isf_tk0_s"] + KICK_CENTRE + figs["isf_per_s"] * np.arange(int(figs["isf_nkick"]))
    tc = rising(t, vd)
    x, dphi, T, rms = kick_shifts(tc, kicks, spacing=figs["isf_per_s"])
    return {"x": x, "dphi": dphi, "T": T, "fit_rms_s": rms, "qk": figs["isf_qk_c"],
            "vpp": float(np.max(vd[t > kicks[0] - 1e-9]) - np.min(vd[t > kicks[0] - 1e-9])),
            "ptf_leak_mv": figs["isf_ptf_leak_mv"], "ptf_start_mv": figs["isf_ptf_start_mv"]}


FM_PARAMS = {"dvref": 20e-3, "diq": 2e-6, "dit": 20e-6, "dis": 20e-6, "dith": 0.2e-6, "ditl": 0.5e-6,
             "tsv": 60e-9, "tsi": 25e-9, "tw": 12e-9, "tset": 100e-9}
TH, TL = "v(xt.xvco.th)", "v(xt.xvco.tl)"
# the steps of osc_fm.sp in their order: (name, its size's key, settling key)
FM_STEPS = (("vref", "dvref", "tsv"), ("ib1", "diq", "tsi"), ("ib2", "diq", "tsi"),
            ("tp", "dit", "tsi"), ("tail", "dis", "tsi"), ("th", "dith", "tsv"), ("tl", "ditl", "tsi"))


def fm_windows(q=FM_PARAMS):
    """The windows of osc_fm.sp (A, then two a step: with the step, and after it), as its
    .params place them: each window ends where the next step begins."""
    t = q["tset"] + q["tw"]
    wins = [(q["tset"], t)]
    for _, _, settle in FM_STEPS:
        for _ in range(2):
            t = t + q[settle] + q["tw"]
            wins.append((t - q["tw"], t))
    return wins


def window_frequency(tc, lo, hi):
    sel = tc[(tc >= lo) & (tc <= hi)]
    if len(sel) < 10:
        raise BenchError(f"{len(sel)} crossings within {lo*1e9:.1f}-{hi*1e9:.1f} ns")
    n = np.arange(len(sel))
    T = np.polyfit(n, sel, 1)[0]
    return 1.0 / T


def window_mean(t, v, lo, hi):
    sel = (t >= lo) & (t <= hi)
    if np.count_nonzero(sel) < 10:
        raise BenchError(f"no samples within {lo*1e9:.1f}-{hi*1e9:.1f} ns")
    return float(np.trapezoid(v[sel], t[sel]) / (t[sel][-1] - t[sel][0]))


def fm_gains(tc, q=FM_PARAMS, taps=None):
    """FM gains (Hz per unit of the step) from the windows' frequencies: each step's window
    against the mean of the windows before and after it (a linear drift cancels). taps:
    (t, {TH: v, TL: v}) gives the taps' gains per volt of their own measured move as well."""
    w = fm_windows(q)
    f = [window_frequency(tc, lo, hi) for lo, hi in w]
    out = {"f0_hz": f[0]}
    for i, (name, size, _) in enumerate(FM_STEPS):
        unit = "v" if name == "vref" else "a"
        df = f[2 * i + 1] - 0.5 * (f[2 * i] + f[2 * i + 2])
        out[f"{name}_hz_per_{unit}"] = df / q[size]
        if taps is not None and name in ("th", "tl"):
            t, v = taps
            node = v[TH if name == "th" else TL]
            m = [window_mean(t, node, lo, hi) for lo, hi in w[2 * i:2 * i + 3]]
            dv = m[1] - 0.5 * (m[0] + m[2])
            if not abs(dv) > 1e-4:
                raise BenchError(f"the {name} step moved its tap by {dv*1e3:.3f} mV")
            out[f"{name}_hz_per_v"] = df / dv
            out[f"{name}_step_v"] = dv
    return out


def fm_run(corner, folder, p, fest):
    q = FM_PARAMS
    figs = spice.run(spice.deck_path("osc_fm"), corner, folder,
                     dict(p, fest=f"{fest:.6e}", **{k: f"{v:.6e}" for k, v in q.items()}),
                     want=("fm_points", "fm_ptf_leak_mv", "fm_ptf_start_mv"))
    t, v = read_wave(Path(folder) / "osc_fm_wave.dat", (TP, TN, TH, TL))
    out = fm_gains(rising(t, v[TP] - v[TN]), q, (t, v))
    out["ptf_leak_mv"], out["ptf_start_mv"] = figs["fm_ptf_leak_mv"], figs["fm_ptf_start_mv"]
    return out


def snap_run(corner, folder, p, fest):
    """The snapshot's vectors, and its deck's figures (the tail gate's leakage and start offsets)."""
    figs = spice.run(spice.deck_path("osc_snap"), corner, folder, dict(p, fest=f"{fest:.6e}"),
                     want=("snap_points", "snap_ptf_leak_mv", "snap_ptf_start_mv"))
    snap = Path(folder) / "osc_snap.raw"
    if not snap.is_file():
        raise BenchError(f"{snap}: missing")
    return spice.read_raw(snap), figs


def fed_nodes(snap):
    """The snapshot's nodes that the noise deck holds by dc feeds: every node of the tank but
    TP and TN (pinned), the coil's (linear, and tied to the pins by its inductors) and the
    devices' internal and thermal nodes (solved by the operating point), and the tank's outputs
    at the top."""
    out = []
    for n in snap:
        m = re.fullmatch(r"v\(([^)#]+)\)", n)
        if not m:
            continue
        node = m[1]
        if node in ("xt.tp", "xt.tn") or node.endswith(".dt"):
            continue
        if node.startswith("xt.xcoil."):
            # the coil is linear and its inductors tie m1 and m2 to the pins at dc: a feed there
            # would close a loop of inductors and sources at unequal voltages
            continue
        if node.startswith("xt.") or node in ("ck", "ckb", "clkout"):
            out.append(node)
    if not out:
        raise BenchError("the snapshot holds no node of the tank")
    return out


def bias_points(snap, k=K_POINTS):
    """K instants over one cycle of the snapshot, from its first rising crossing of TP - TN:
    (phases x, {node: values}, the cycle's frequency)."""
    t = snap.get("time")
    if t is None or TP not in snap or TN not in snap:
        raise BenchError("the snapshot lacks time, TP or TN")
    tc = rising(t, snap[TP] - snap[TN])
    if len(tc) < 2:
        raise BenchError("the snapshot holds less than one cycle")
    T = tc[1] - tc[0]
    x = 2 * math.pi * np.arange(k) / k
    ts = tc[0] + T * np.arange(k) / k
    nodes = {n: np.interp(ts, t, snap[f"v({n})"]) for n in fed_nodes(snap) + ["xt.tp", "xt.tn"]}
    if "xt.xvco.s" not in nodes:
        raise BenchError("the snapshot lacks the tail node xt.xvco.s")
    return x, nodes, 1.0 / T


def noise_feeds(nodes):
    """The dc feeds: each node but TP and TN held at its value in the cycle by an ideal inductor
    from a source that the points alter."""
    feeds = [n for n in nodes if n not in ("xt.tp", "xt.tn")]
    lines = ["* dc feeds: each node held at its value in the cycle by an ideal inductor (open at the noise frequencies)"]
    for i, n in enumerate(feeds):
        lines.append(f"Lfd{i} {n} fd{i} {L_FEED}")
        lines.append(f"Vfd{i} fd{i} 0 dc 0")
    return feeds, "\n".join(lines) + "\n"


def noise_points(nodes, k, f0):
    """The control lines of the K points: the pins, the probe's far end and the feeds at the
    cycle's values, then the three outputs' noise runs (and the gates' at the first point)."""
    feeds, _ = noise_feeds(nodes)
    lines = []
    for j in range(k):
        lines.append(f"alter vpp dc = {nodes['xt.tp'][j]:.9g}")
        lines.append(f"alter vpn dc = {nodes['xt.tn'][j]:.9g}")
        lines.append(f"alter vprobe dc = {nodes['xt.xvco.s'][j]:.9g}")
        for i, n in enumerate(feeds):
            lines.append(f"alter vfd{i} dc = {nodes[n][j]:.9g}")
        for out in ("p", "n", "s"):
            lines.append(f"noise v(nz{out}) vpp lin 2 {F_LOW:g} {f0:.9g} 1")
            lines.append("setplot noise1")
            lines.append(f"write noise_{j}_{out}.raw")
            lines.append("destroy all")
            # the same output at the offsets: the low-frequency transfers' shape
            lines.append(f"noise v(nz{out}) vpp dec {LF_PER_DEC} {F_LOW:g} {LF_HI:g} 1")
            lines.append("setplot noise1")
            lines.append(f"write noise_{j}_{out}_lf.raw")
            lines.append("destroy all")
        if j == 0:
            # the varactors' gates at low frequency (their tap noise moves the capacitance)
            for out in ("h", "l", "c"):
                lines.append(f"noise v(nz{out}) vpp dec {LF_PER_DEC} {F_LOW:g} {LF_HI:g} 1")
                lines.append("setplot noise1")
                lines.append(f"write noise_gate_{out}.raw")
                lines.append("destroy all")
    lines.append(f"echo \"noise_points = {k}\"")
    return "\n".join(lines)


MARKER = "* @points"


def noise_deck(nodes, k, f0):
    """osc_noise.sp with the points in place of its marker line."""
    text = spice.deck_path("osc_noise").read_text()
    if text.count(MARKER) != 1:
        raise BenchError(f"benches/osc_noise.sp: no single '{MARKER}' line for the points")
    return text.replace(MARKER, noise_points(nodes, k, f0))


def check_offsets(freq, what):
    """The frequencies of an offsets run must be LF_FREQS."""
    if freq is None or len(freq) != len(LF_FREQS) or not np.allclose(freq, LF_FREQS, rtol=1e-6, atol=0):
        raise BenchError(f"{what}: frequencies {freq} are not the {len(LF_FREQS)} offsets "
                         f"{F_LOW:g}-{LF_HI:g} Hz")
    return np.asarray(freq, float)


def noise_run(corner, folder, p, x, nodes, f0):
    k = len(x)
    spice.run(noise_deck(nodes, k, f0), corner, folder, p, extra=noise_feeds(nodes)[1],
              want=("noise_points",))
    out = {o: [] for o in "pns"}
    out["lf"] = {o: [] for o in "pns"}
    for j in range(k):
        for o in "pns":
            cols = read_ascii_raw(Path(folder) / f"noise_{j}_{o}.raw")
            freq = dict(cols).get("frequency")
            if freq is None or len(freq) != 2 or not math.isclose(freq[1], f0, rel_tol=1e-6):
                raise BenchError(f"noise_{j}_{o}.raw: frequencies {freq} are not {F_LOW:g} and {f0:g}")
            out[o].append(group_noise(cols)[1])
            cols = read_ascii_raw(Path(folder) / f"noise_{j}_{o}_lf.raw")
            check_offsets(dict(cols).get("frequency"), f"noise_{j}_{o}_lf.raw")
            out["lf"][o].append(group_noise(cols)[1])
    out["lf"]["freq"] = LF_FREQS.copy()
    out["gate"] = {}
    for o in "hlc":
        cols = read_ascii_raw(Path(folder) / f"noise_gate_{o}.raw")
        out["gate"]["freq"] = check_offsets(dict(cols).get("frequency"), f"noise_gate_{o}.raw")
        out["gate"][o] = group_noise(cols)[1]
    return out


# The core's devices by path to the tail, for the figures (the budget takes the core whole):
# the gate chain (the reference, the mirror input, the tail gate's filter), the tail itself, and
# the rest (the pairs, their coupling and their gate bias vbp)
CORE_PARTS = {
    "core_mirror": r"xf|xrf|xd1|xp2|xn[346]|xb[78]|xr|xrg|xsg|xcg\d*|xi[pn]|xh[12]",
    "core_tail": r"xmt|xcs",
    "core_rest": r"xmn[12]|xmp[12]|xkp[12]|xrp[12]|xcv|xn5|xrv|xrvf",
}


def core_part(dev):
    """The core part of a core device's vector (None for another group's)."""
    parts = device_of(dev)
    if group_of(dev) != "core":
        return None
    for name, pat in CORE_PARTS.items():
        if re.fullmatch(pat, parts[2]):
            return name
    raise BenchError(f"noise contribution {dev!r}: a core device in no part of the core")


def new_group(freqs):
    return {"white": 0.0, "flicker": 0.0, "flicker_bound": 0.0, "f3_white": 0.0, "f3_flicker": 0.0,
            "lf_f": np.array(freqs, float), "lf_b": np.zeros(len(freqs)), "lf_b_white": np.zeros(len(freqs))}


def combine(x, hp_fit, per_point, parts=None):
    """Groups' white a and low-frequency b(f) from the per-device densities at each point.
    per_point: {"p"|"n"|"s": [ {device: (total[flow, f0], flicker[flow, f0])} per point ],
    "lf": {"p"|"n"|"s": [ {device: (total, flicker) at the offsets} per point ], "freq": the
    offsets}}. The earlier b / f^3 from F_LOW alone is kept in f3_white and f3_flicker. parts: a
    dict that receives the core's parts (CORE_PARTS) in the same form."""
    hp = fourier_eval(hp_fit, x)
    hn = fourier_eval(hp_fit, x + math.pi)
    lf = per_point.get("lf")
    if not lf or "freq" not in lf or any(o not in lf for o in "pns"):
        raise BenchError("the noise runs give no transfers at the offsets (the low-frequency runs)")
    freqs = np.asarray(lf["freq"], float)
    devices = set(per_point["p"][0])
    for o in "pns":
        if len(per_point[o]) != len(x) or len(lf[o]) != len(x):
            raise BenchError(f"the noise runs of output {o} hold {len(per_point[o])} and {len(lf[o])} "
                             f"points, not {len(x)}")
        for d in per_point[o] + lf[o]:
            if set(d) != devices:
                raise BenchError("the noise runs list different devices at different points")
            for dev, (tot, fl) in d.items():
                if np.shape(tot) != np.shape(fl):
                    raise BenchError(f"{dev}: total and flicker of unequal length")
    for d in lf["p"] + lf["n"] + lf["s"]:
        for dev, (tot, _) in d.items():
            if len(tot) != len(freqs):
                raise BenchError(f"{dev}: {len(tot)} values at the {len(freqs)} offsets")
    groups = {g: new_group(freqs) for g in GROUPS}
    if parts is not None:
        parts.update({c: new_group(freqs) for c in CORE_PARTS})
    for dev in sorted(devices - {PROBE}):
        g = group_of(dev)
        s = {o: np.array([pt[dev][0][1] for pt in per_point[o]]) for o in "pns"}
        fl = {o: np.array([pt[dev][1][0] for pt in per_point[o]]) for o in "pns"}
        wh0 = {o: np.array([pt[dev][0][1] - pt[dev][1][1] for pt in per_point[o]]) for o in "pns"}
        fl_lf = {o: np.array([pt[dev][1] for pt in lf[o]]) for o in "pns"}
        wh_lf = {o: np.array([pt[dev][0] - pt[dev][1] for pt in lf[o]]) for o in "pns"}
        a = white_coefficient(hp, hn, s["p"], s["n"], s["s"])
        b, bb = flicker_coefficient(hp, hn, fl["p"], fl["n"], fl["s"])
        bf, bw = lf_coefficients(hp, hn, fl_lf, wh_lf, wh0, freqs)
        targets = [groups[g]]
        if parts is not None and g == "core":
            targets.append(parts[core_part(dev)])
        for tg in targets:
            tg["white"] += a
            tg["f3_white"] += a
            tg["f3_flicker"] += b
            tg["flicker_bound"] += bb
            tg["lf_b"] = tg["lf_b"] + bf + bw
            tg["lf_b_white"] = tg["lf_b_white"] + bw
            tg["flicker"] = float(tg["lf_b"][0])
    return groups


def gate_fm(gate, k_h, k_l, groups, parts=None):
    """Adds to the groups the FM that the varactors' gate noise makes at low frequency: the
    gates' mean voltage, section h (nzh) and l (nzl), and their sum (nzc, for the cross term),
    at each offset, times the taps' FM gains (Hz/V): S_f(f) = |k_h v_h + k_l v_l|^2 (Hz^2/Hz),
    S_phi = S_f / f^2, added to b(f) as S_f(f) f. The earlier estimate (f3_white: the white part
    at F_LOW, taken as white at every offset; f3_flicker: the flicker part at F_LOW times
    F_LOW) is kept beside it. gate: {"h"|"l"|"c": {device: (total, flicker) over frequency},
    "freq": the offsets, the groups' lf_f}. Returns the groups' shares {group: (f3 white, f3
    flicker, b(f) array)} and the corner (Hz) where the white S_f has fallen to half."""
    devices = set(gate["h"])
    if set(gate["l"]) != devices or set(gate["c"]) != devices:
        raise BenchError("the gates' noise runs list different devices")
    freq = np.asarray(gate.get("freq", []), float)
    for g in GROUPS:
        if np.shape(groups[g]["lf_f"]) != freq.shape or not np.allclose(groups[g]["lf_f"], freq, rtol=1e-6):
            raise BenchError("the gates' noise runs are not at the pins' offsets")
    share = {g: [0.0, 0.0, np.zeros(len(freq))] for g in GROUPS}
    white_f = 0.0
    for dev in sorted(devices - {PROBE}):
        g = group_of(dev)
        for o in "hlc":
            if len(gate[o][dev][0]) != len(freq) or len(gate[o][dev][1]) != len(freq):
                raise BenchError(f"the gates' run {o}: {dev} not at the {len(freq)} offsets")
        sh, sl, sc = (np.asarray(gate[o][dev][0] - gate[o][dev][1], float) for o in "hlc")
        sw = np.clip(k_h * k_h * sh + k_l * k_l * sl + k_h * k_l * (sc - sh - sl), 0, None)
        th, tl, tc = (np.asarray(gate[o][dev][0], float) for o in "hlc")
        st = np.clip(k_h * k_h * th + k_l * k_l * tl + k_h * k_l * (tc - th - tl), 0, None)
        white_f = white_f + sw
        fh, fl, fc = (float(gate[o][dev][1][0]) for o in "hlc")
        sfl = max(k_h * k_h * fh + k_l * k_l * fl + k_h * k_l * (fc - fh - fl), 0.0)
        share[g][0] += float(sw[0])
        share[g][1] += sfl * F_LOW
        share[g][2] = share[g][2] + st * freq
        if parts is not None and g == "core":
            pg = parts[core_part(dev)]
            pg["f3_white"] += float(sw[0])
            pg["f3_flicker"] += sfl * F_LOW
            pg["flicker_bound"] += sfl * F_LOW
            pg["lf_b"] = pg["lf_b"] + st * freq
            pg["flicker"] = float(pg["lf_b"][0])
    for g in GROUPS:
        groups[g]["f3_white"] += share[g][0]
        groups[g]["f3_flicker"] += share[g][1]
        groups[g]["flicker_bound"] += share[g][1]
        groups[g]["lf_b"] = groups[g]["lf_b"] + share[g][2]
        groups[g]["flicker"] = float(groups[g]["lf_b"][0])
    corner = float("nan")
    if np.ndim(white_f) and len(freq) == len(white_f) and white_f[0] > 0:
        below = np.nonzero(white_f < 0.5 * white_f[0])[0]
        if len(below):
            i = below[0]
            lf, lw = np.log(freq[i - 1:i + 1]), np.log(white_f[i - 1:i + 1])
            corner = float(np.exp(lf[0] + (math.log(0.5 * white_f[0]) - lw[0]) * (lf[1] - lf[0]) / (lw[1] - lw[0])))
    return {g: tuple(v) for g, v in share.items()}, corner


def probe_fm(x, hp_fit, per_point, s_probe):
    """The tail node's FM (Hz/A) that the ISF and the quasi-static transfers predict: the
    probe's pin densities at F_LOW over its own 4kT/R give |T_p|^2 and |T_n|^2, their cross
    term the relative sign; a current into s leaves at the pins, so the sum is taken positive.
    """
    if PROBE not in per_point["p"][0]:
        raise BenchError("the noise runs list no probe")
    hp = fourier_eval(hp_fit, x)
    hn = fourier_eval(hp_fit, x + math.pi)
    s = {o: np.array([pt[PROBE][0][0] for pt in per_point[o]]) / s_probe for o in "pns"}
    tp, tn = flicker_amplitudes(s["p"], s["n"], s["s"])
    if np.mean(tp + tn) < 0:
        tp, tn = -tp, -tn
    return float(np.mean(hp * tp + hn * tn)) / (2 * math.pi), float(np.mean(tp + tn))


def probe_density(corner):
    """4kT/R of osc_noise.sp's 1 Gohm probe at the corner's temperature (A^2/Hz)."""
    c = dict(spice.check_corner(corner))
    c.update(spice.CROSSING)
    return 4 * 1.380649e-23 * (float(c["temp"]) + 273.15) / 1e9


def vco_noise(corner, base, band, vctrl, vreg, vref, iq=(20e-6, 20e-6), fest=None, k=K_POINTS):
    """The loaded tank's phase noise at one band and control voltage, by group (see the
    module's text). fest: the expected tank frequency (sets the kicks' spacing); default the
    output frequency of word 0.58. Raises BenchError on any failed run or missing data.

    Two runs at a time: the ISF's transient and then the noise points; the snapshot and then
    the FM steps."""
    from concurrent.futures import Future, ThreadPoolExecutor
    spice.check_corner(corner)
    t0 = time.time()
    base = Path(base)
    p = common(band, vctrl, vreg, vref, iq)
    if fest is None:
        import tuning
        fest = tuning.target(0.58)[0]
    snapped = Future()

    def snap_then_fm():
        try:
            snapped.set_result(snap_run(corner, base / "osc_snap", p, fest))
        except BaseException as exc:
            snapped.set_exception(exc)
            raise
        return fm_run(corner, base / "osc_fm", p, fest)

    def isf_then_noise():
        isf = isf_run(corner, base / "isf", p, fest)
        x, nodes, fsnap = bias_points(snapped.result()[0], k)
        if max_gap(isf["x"]) > 2 * math.pi / 6:
            # the guess was far from the tank's frequency and the kicks bunched: once more at it
            isf = isf_run(corner, base / "isf2", p, fsnap)
            if max_gap(isf["x"]) > 2 * math.pi / 6:
                raise BenchError(f"the kicks' phases leave a gap of {max_gap(isf['x']):.2f} rad")
        return isf, x, fsnap, noise_run(corner, base / "osc_noise", p, x, nodes, fsnap)

    with ThreadPoolExecutor(max_workers=2) as pool:
        fa = pool.submit(snap_then_fm)
        fb = pool.submit(isf_then_noise)
        fm = fa.result()
        isf, x, fsnap, per_point = fb.result()
    h = isf["dphi"] / isf["qk"]
    coef, resid = fourier_fit(isf["x"], h)
    # the ISF's dc: the kicks read it short (the bias's slow answer to a kick outlasts the
    # spacing); the dc step into TP reads it settled, and takes its place
    dc_kicks = float(coef[0])
    coef = coef.copy()
    coef[0] = 2 * math.pi * fm["tp_hz_per_a"]
    parts = {}
    groups = combine(x, coef, per_point, parts)
    gates, gate_corner = gate_fm(per_point["gate"], fm["th_hz_per_v"], fm["tl_hz_per_v"], groups, parts)
    tail_pred, tail_sum = probe_fm(x, coef, per_point, probe_density(corner))
    f0 = fm["f0_hz"]
    snap_figs = snapped.result()[1]
    # the tail gate's start: its leakage offset at the operating point, and how far ptf stood from
    # pt plus that offset where each run's measurement began (the hold's error), mV
    ptf = {"leak_mv": snap_figs["snap_ptf_leak_mv"],
           "start_mv": {"isf": isf["ptf_start_mv"], "snap": snap_figs["snap_ptf_start_mv"],
                        "fm": fm.pop("ptf_start_mv")}}
    fm.pop("ptf_leak_mv")
    qmax = 2.0 / ((2 * math.pi * f0) ** 2 * coil_inductance()) * isf["vpp"] / 4
    numbers = [f0, qmax, resid, tail_pred, *coef, *fm.values()]
    numbers += [v for g in list(groups.values()) + list(parts.values()) for val in g.values()
                for v in np.atleast_1d(val)]
    if not all(math.isfinite(float(v)) for v in numbers):
        raise BenchError("a figure of the phase noise is not a number (see the run folders under "
                         f"{base})")
    xs = np.linspace(0, 2 * math.pi, 256, endpoint=False)
    hs = fourier_eval(coef, xs)
    return {"f0_hz": f0, "qmax_c": qmax,
            "isf": {"x": [float(v) for v in isf["x"]], "h_rad_per_c": [float(v) for v in h],
                    "fit_residual_pct": resid, "coef": [float(c) for c in coef],
                    "rms_rad_per_c": float(np.sqrt(np.mean(hs * hs))), "dc_rad_per_c": float(coef[0]),
                    "dc_kicks_rad_per_c": dc_kicks, "crossing_fit_rms_s": isf["fit_rms_s"],
                    "kicks": len(h), "gap_rad": max_gap(isf["x"])},
            "ptf": ptf, "groups": groups, "core_parts": parts, "gate_share": gates, "gate_corner_hz": gate_corner,
            "fm": {"th_hz_per_v": fm["th_hz_per_v"], "tl_hz_per_v": fm["tl_hz_per_v"],"vref_hz_per_v": fm["vref_hz_per_v"], "ib1_hz_per_a": fm["ib1_hz_per_a"],
                   "ib2_hz_per_a": fm["ib2_hz_per_a"], "tp_hz_per_a": fm["tp_hz_per_a"],
                   "tail_hz_per_a": fm["tail_hz_per_a"], "tail_predicted_hz_per_a": tail_pred,
                   "tail_pins_share": tail_sum},
            "seconds": time.time() - t0}


# ---------------------------------------------------------------- the command

def lock_point(corner, base):
    """Band, VCTRL, VREG and VREF of word 0.58 as the model bench finds them: the regulator's
    and bias bench's figures and the tank's tuning grid (benches/osc.sp)."""
    sys.path.insert(0, str(ROOT / "model"))
    import blocks as B
    import tuning
    out = {"ldo": B.run_block("ldo", corner, base)}
    vreg = B.regulated(out)
    out["bias"] = B.run_block("bias", corner, base, vreg)
    vref = B.bias_vref(out)
    out["osc"] = B.run_block("osc", corner, base, vreg, None, vref)
    volts, grid = tuning.osc_grid(out["osc"], vreg)
    fits = tuning.fit_bands(volts, grid)
    f_out, _ = tuning.target(0.58)
    band, v = tuning.lock_point(fits, f_out, vreg)[:2]
    return band, v, vreg, vref


def figures(res):
    """`name = number` figures of one result. L(f) from a / f^2 + b(f) / f^3 (b read at the
    offsets); the names ending _f3 are the earlier estimate, b / f^3 from F_LOW alone."""
    out = {"vco_f0_ghz": res["f0_hz"] / 1e9, "vco_qmax_pc": res["qmax_c"] * 1e12,
           "vco_isf_rms_rad_per_pc": res["isf"]["rms_rad_per_c"] * 1e-12,
           "vco_isf_dc_rad_per_pc": res["isf"]["dc_rad_per_c"] * 1e-12,
           "vco_isf_fit_residual_pct": res["isf"]["fit_residual_pct"]}
    groups = res["groups"]
    for g in GROUPS:
        out[f"vco_pn_1mhz_dbc_{g}"] = group_pn_dbc(groups, 1e6, [g])
        out[f"vco_white_{g}"] = groups[g]["white"]
        out[f"vco_flicker_{g}"] = groups[g]["flicker"]
    for c, part in res.get("core_parts", {}).items():
        out[f"vco_pn_1mhz_dbc_{c}"] = group_pn_dbc(res["core_parts"], 1e6, [c])
        out[f"vco_pn_100khz_dbc_{c}"] = group_pn_dbc(res["core_parts"], 1e5, [c])
    ta = sum(groups[g]["white"] for g in GROUPS)
    out["vco_pn_1mhz_dbc"] = group_pn_dbc(groups, 1e6)
    out["vco_pn_100khz_dbc"] = group_pn_dbc(groups, 1e5)
    out["vco_pn_10mhz_dbc"] = group_pn_dbc(groups, 1e7)
    out["vco_pn_1mhz_dbc_white_only"] = pn_dbc(ta, 0.0, 1e6)
    lf_b = sum(groups[g]["lf_b"] for g in GROUPS)
    out["vco_flicker_corner_hz"] = lf_corner(ta, groups[GROUPS[0]]["lf_f"], lf_b)
    # the earlier estimate: b / f^3 from F_LOW, the gates' white noise at F_LOW at every offset
    f3a = sum(groups[g]["f3_white"] for g in GROUPS)
    f3b = sum(groups[g]["f3_flicker"] for g in GROUPS)
    out["vco_pn_1mhz_dbc_f3"] = pn_dbc(f3a, f3b, 1e6)
    bound = sum(groups[g]["flicker_bound"] for g in GROUPS)
    out["vco_pn_1mhz_dbc_flicker_bound"] = pn_dbc(f3a, bound, 1e6)
    out["vco_fm_vref_mhz_per_v"] = res["fm"]["vref_hz_per_v"] / 1e6
    out["vco_fm_ib1_mhz_per_ua"] = res["fm"]["ib1_hz_per_a"] / 1e12
    out["vco_fm_ib2_mhz_per_ua"] = res["fm"]["ib2_hz_per_a"] / 1e12
    gate_b = sum(float(lf_at(groups[g]["lf_f"], v[2], 1e6)) for g, v in res["gate_share"].items())
    out["vco_gate_share_1mhz_dbc"] = pn_dbc(0.0, gate_b, 1e6) if gate_b > 0 else float("-inf")
    out["vco_gate_corner_mhz"] = res["gate_corner_hz"] / 1e6
    out["vco_fm_th_mhz_per_v"] = res["fm"]["th_hz_per_v"] / 1e6
    out["vco_fm_tl_mhz_per_v"] = res["fm"]["tl_hz_per_v"] / 1e6
    out["vco_fm_tail_mhz_per_ua"] = res["fm"]["tail_hz_per_a"] / 1e12
    out["vco_fm_tail_predicted_mhz_per_ua"] = res["fm"]["tail_predicted_hz_per_a"] / 1e12
    out["vco_isf_dc_kicks_rad_per_pc"] = res["isf"]["dc_kicks_rad_per_c"] * 1e-12
    out["vco_ptf_leak_mv"] = res["ptf"]["leak_mv"]
    out["vco_ptf_start_mv"] = max(res["ptf"]["start_mv"].values(), key=abs)
    out["vco_noise_seconds"] = res["seconds"]
    return out


def save(res, path):
    """The result as JSON (arrays as lists), for the docs' tables and a later look."""
    import json

    def plain(v):
        if isinstance(v, dict):
            return {str(k): plain(x) for k, x in v.items()}
        if isinstance(v, (list, tuple)):
            return [plain(x) for x in v]
        if isinstance(v, np.ndarray):
            return [float(x) for x in v]
        if isinstance(v, (np.floating, np.integer)):
            return float(v)
        return v
    Path(path).write_text(json.dumps(plain(res), indent=1))


def main(argv=None):
    ap = argparse.ArgumentParser(description="the loaded tank's phase noise (ISF and .noise)")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--band", type=int)
    ap.add_argument("--vctrl", type=float)
    ap.add_argument("--vreg", type=float)
    ap.add_argument("--vref", type=float)
    ap.add_argument("--fest", type=float, help="expected tank frequency (Hz), default word 0.58's")
    ap.add_argument("--dir", default=None)
    args = ap.parse_args(argv)
    try:
        spice.check_corner(args.corner)
        base = Path(args.dir) if args.dir else spice.workroot(args.corner, "phase_noise")
        given = [args.band, args.vctrl, args.vreg, args.vref]
        if any(v is None for v in given):
            if any(v is not None for v in given):
                raise BenchError("give all of --band, --vctrl, --vreg and --vref, or none (the lock point of word 0.58)")
            band, vctrl, vreg, vref = lock_point(args.corner, base)
        else:
            band, vctrl, vreg, vref = given
            if not 0 <= band <= 15:
                raise BenchError(f"--band {band}: the bands are 0-15")
            for name, v in (("vctrl", vctrl), ("vreg", vreg), ("vref", vref)):
                if not (math.isfinite(v) and 0 <= v <= 1.3):
                    raise BenchError(f"--{name} {v}: out of 0-1.3 V")
        spice.note(f"phase noise at {args.corner}: band {band}, VCTRL {vctrl:.4f} V, VREG {vreg:.4f} V, VREF {vref:.4f} V")
        res = vco_noise(args.corner, base, band, vctrl, vreg, vref, fest=args.fest)
        save(dict(res, point={"band": band, "vctrl": vctrl, "vreg": vreg, "vref": vref}),
             base / "phase_noise.json")
        for k, v in figures(res).items():
            spice.emit(k, v)
    except BenchError as exc:
        print(f"deslo: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
