"""deslo's block benches: which decks, one deck at the corner's VREG, all of them."""
import os
from concurrent.futures import ThreadPoolExecutor

from spice import BenchError, deck_path, has_param, run

BLOCK_DECKS = ["ldo", "bias", "osc", "osc_start", "cml_div2", "outbuf", "mmd", "lshift", "ckgate",
               "pfd", "lpf", "vwin"]
# mod_reg and the modulus hand-off (benches/modreg.sp) are measured by
# their own short bench, handoff (`deslo.py bench modreg`), which its planted fault reruns.
# The loop bench measures again what its behavioural loop is made of: the detector (its line);
# VREG from the regulator's operating point at the loop's load (benches/loop_supply.sp), the
# loaded tank in the lock band alone (benches/loop_band.sp); the filter is its own cell in it.
LOOP_DECKS = ["pfd"]

# Per-corner settings of a deck. modreg: the CK delays that put the divider's
# earliest judged edge at 7 % of T and its latest at 93 % at the corner's VREG
# (the deck's own rule, tdck += (target - printed phase) x T, applied to the
# placements that signoff's bench handoff printed in the .ci/run of commit c6eccb5, with the
# regulator of design review R23: tt 7.011 %/93.014 %, ss 6.848 %/92.858 %, ff 7.124 %/93.136 %;
# before it, tt 6.978 %/92.921 %, ss 7.389 %/93.382 %, ff 6.703 %/92.675 %).
CORNER_PARAMS = {
    "modreg": {
        "tt": {"tdck7": "14.18070e-9", "tdck93": "19.00435e-9"},
        "ss": {"tdck7": "14.07988e-9", "tdck93": "18.90366e-9"},
        "ff": {"tdck7": "14.26288e-9", "tdck93": "19.08697e-9"},
    },
}


def run_block(name, corner, base, vreg=None, params=None, vref=None):
    path = deck_path(name)
    p = dict(CORNER_PARAMS.get(name, {}).get(corner, {}))
    p.update(params or {})
    if vreg is not None and has_param(path, "vreg"):
        p["vreg"] = f"{vreg:.6g}"
    if vref is not None and has_param(path, "vref"):
        p["vref"] = f"{vref:.6g}"
    figs = run(path, corner, base / name, p)
    if not figs:
        raise BenchError(f"benches/{name}.sp printed no figure at {corner}; see {base / name}")
    return figs


def jobs():
    """Decks run side by side inside one bench: DESLO_JOBS, default 2 (each ngspice single-threaded)."""
    return max(1, int(os.environ.get("DESLO_JOBS", "2")))


def measure_blocks(corner, base, names=BLOCK_DECKS):
    """The regulator first (its VREG feeds every other deck), the bias next (its VREF sets the
    tank's varactor bias in the oscillator's decks), then the rest side by side."""
    out = {}
    if "ldo" in names:
        out["ldo"] = run_block("ldo", corner, base)
    vreg = regulated(out) if "ldo" in out else None
    if "bias" in names:
        out["bias"] = run_block("bias", corner, base, vreg)
    vref = bias_vref(out) if "bias" in out else None
    rest = [n for n in names if n not in ("ldo", "bias")]
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        futures = {n: pool.submit(run_block, n, corner, base, vreg, None, vref) for n in rest}
        errors = []
        for n, fut in futures.items():
            try:
                out[n] = fut.result()
            except BenchError as exc:
                errors.append(str(exc))
    if errors:
        raise BenchError("; ".join(errors))
    return out


def loop_draw_ma(blocks):
    """The loop's own draw on VREG (mA) from the same run's block benches: the oscillator's
    current (the grid's itank_ma), the CML /2's, the divider path's (ckgate, MMD, retime and
    mod_reg in benches/mmd.sp) and the detector's."""
    parts = (("osc", "itank_ma", 1.0), ("cml_div2", "i_ma", 1.0), ("mmd", "idd_ua", 1e-3),
             ("pfd", "pfd_i_ua", 1e-3))
    total = 0.0
    for bench, name, scale in parts:
        try:
            value = float(blocks[bench][name])
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"the loop's draw needs {bench}.{name}, which was not printed") from None
        if not value > 0:
            raise BenchError(f"{bench}.{name} = {value}: not a current")
        total += value * scale
    return total


def measure_draw(corner, base, blocks):
    """The regulator's bench again with the loop's own draw (loop_draw_ma) as its iq_draw: its
    5 MHz supply transfer there (ripple_5mhz_draw_gain), which the supply-ripple row takes."""
    draw = loop_draw_ma(blocks)
    figs = run_block("ldo", corner, base / "draw", params={"iq_draw": f"{draw * 1e-3:.6e}"})
    figs["iq_draw_ma"] = draw
    return figs


def bias_vref(blocks):
    """The corner's VREF from the bias bench (15 mV of VREF moves the loaded tank 0.24 % at ff)."""
    try:
        return float(blocks["bias"]["vref_v"])
    except (KeyError, TypeError, ValueError):
        raise BenchError("the bias bench printed no vref_v: the tank's decks need the corner's VREF") from None


def regulated(blocks):
    """The corner's VREG: the regulator bench's output, mid-way between no load and 12 mA
    (the loop draws about 6-8 mA)."""
    f = blocks["ldo"]
    return 0.5 * (f["vreg_0ma_v"] + f["vreg_12ma_v"])



def pfd_line(blocks):
    """The detector's transfer UP dc = a + b (e / T), from its bench's 5 % and 95 % points."""
    f = blocks["pfd"]
    b = (f["up_dc_95"] - f["up_dc_5"]) / 0.90
    a = f["up_dc_5"] - b * 0.05
    return a, b


def osc_point(corner, base, band, vctrl, vreg, tag, vref, tset=100e-9):
    """The loaded tank at one band and one control voltage (benches/osc_point.sp), read tset
    after its start (the vco's bias settles from start-up in about 100 ns)."""
    return run(deck_path("osc_point"), corner, base / tag,
               {"band": band, "vctrl": f"{vctrl:.6f}", "vreg": f"{vreg:.6f}", "vref": f"{vref:.6f}",
                "tset": f"{tset:.4e}"}, want=("fosc_ghz", "cvctrl_ff", "push_mhz_per_v"))
