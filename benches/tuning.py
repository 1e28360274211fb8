"""The oscillator's grid, its fit, the oscillator rows and the lock point, on deslo's
frequency plan."""
import math
import re

import numpy as np

from blocks import regulated
from spice import BenchError, emit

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


FCW_MIN, FCW_MAX = 0.368, 0.789   # the word range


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


GRID_PCT = [15, 25, 35, 45, 50, 55, 65, 75, 85]
BANDS = 16
SPAN = (3.41e9, 3.54e9)        # the output range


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
    fits = {}
    for b, row in grid.items():
        coef = np.polyfit(volts, row, 3)
        fits[b] = coef
    return fits


def fit_error_pct(volts, grid, fits):
    worst = 0.0
    for b, row in grid.items():
        model = np.polyval(fits[b], volts)
        worst = max(worst, float(np.max(np.abs(model / np.array(row) - 1))) * 100)
    return worst


def osc_rows(volts, grid):
    """The oscillator rows recomputed from the grid, as the rows' texts define them."""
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



def band_duty(volts, row, f_out, vreg):
    """Lock duty (% of VREG) of one band's row for f_out, from its cubic fit (extrapolated
    outside the grid), and the band's slope there (Hz/V)."""
    coef = np.polyfit(volts, row, 3)
    lin = np.polyfit(volts, row, 1)
    v = (f_out - lin[1]) / lin[0]                  # straight-line guess, then Newton on the cubic
    for _ in range(20):
        v -= (np.polyval(coef, v) - f_out) / np.polyval(np.polyder(coef), v)
    return float(v / vreg * 100.0), float(np.polyval(np.polyder(coef), v)), coef


def band_move(duty, slope, f_out, vreg, step=0.0085):
    """Bands to move (higher index: lower frequencies, so a higher duty) to bring the lock
    duty toward 50 %, with a band step `step` (share of frequency)."""
    per_band = step * f_out / (slope * vreg) * 100.0
    return int(round((50.0 - duty) / per_band))


def first_band(f_out, f_band0=3.70e9, step=0.0085):
    """A first guess: band 0 near 3.70 GHz at half VREG, each band `step` lower."""
    return int(min(BANDS - 1, max(0, round(math.log(f_band0 / f_out) / math.log(1 + step)))))
