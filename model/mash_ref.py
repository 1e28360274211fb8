"""Reference model of deslo's pipelined MASH 1-1-1 (rtl/mash111.sv), cycle exact.

Edge 0 is a reset edge; edges n = 1 ... N sample fcw[n] and ld[n]. After edge n:

    w[n]            word in use: fcw[n] if ld[n] else w[n-1];  w[0] = 0
    r1[n], k1[n]    stage 1: ld[n] -> (1, 0); else r1[n-1] + w[n-1] = M k1[n] + r1[n]
    r2[n], k2[n]    stage 2 adds stage 1's registered residue: r2[n-1] + r1[n-1]
    r3[n], k3[n]    stage 3 adds stage 2's registered residue: r3[n-1] + r2[n-1]
    y[n]            k1[n-3] + k2[n-2] - k2[n-3] + k3[n-1] - 2 k3[n-2] + k3[n-3]
                    (k[m] = 0 for m <= 0), y in -3 ... +4;  c = y + 3, modulus 8 + c

with M = 2^16 and r1[0] = 1 (the one-LSB seed), r2[0] = r3[0] = 0. In z:
y = z^-3 x/M + z^-1 (1 - z^-1)^3 e3 once the word is in use; a word written by ld
at edge n first shows in y[n+4].

The accumulators are cumulative sums, so a run is computed without a Python loop:
within a segment that starts at a seed edge s (reset or ld), stage 1's running
total is 1 + (n - s) w; stage 2's is the sum of r1 over all earlier edges, stage
3's the sum of r2. Each carry is the step of floor(total / M).
"""
import numpy as np

BITS = 16
M = 1 << BITS
SEED = 1  # the first accumulator's load at reset and at every ld


def word_code(frac):
    """A fractional word (0 ... 1) as the 16-bit code round(frac x 2^16)."""
    code = int(round(frac * M))
    if not 0 <= code < M:
        raise ValueError(f"word {frac} is outside 0 ... 1 - 2^-16")
    return code


def _carries(total):
    """Carries of a register whose unreduced running total is `total` (edge 0 first)."""
    q = total // M
    k = np.zeros_like(total)
    k[1:] = q[1:] - q[:-1]
    return k


def run(fcw, ld, rst_n=None):
    """y after edges 1 ... N for per-edge inputs fcw, ld (and rst_n), each N long.

    Element i of the inputs is what edge i + 1 samples; the modulator starts from
    reset (edge 0), and an edge with rst_n = 0 resets it again (y = 0 after it).
    Returns y as an int64 array of length N.
    """
    ld = np.asarray(ld, dtype=bool)
    n = len(ld)
    fcw = np.broadcast_to(np.asarray(fcw, dtype=np.int64), (n,))
    if np.any((fcw < 0) | (fcw >= M)):
        raise ValueError("fcw must be 16-bit codes")
    if rst_n is None:
        return _run_from_reset(fcw, ld)
    rst = ~np.asarray(rst_n, dtype=bool)
    y = np.zeros(n, dtype=np.int64)
    cuts = np.flatnonzero(rst)
    starts = np.concatenate(([0], cuts + 1))
    ends = np.concatenate((cuts, [n]))
    for a, b in zip(starts, ends):  # each stretch runs from the reset edge before it
        if b > a:
            y[a:b] = _run_from_reset(fcw[a:b], ld[a:b])
    return y


def _run_from_reset(fcw, ld):
    n = len(ld)
    edges = np.arange(n + 1)
    seed = np.concatenate(([True], ld))                    # edge 0 is the reset
    start = np.maximum.accumulate(np.where(seed, edges, 0))  # last seed edge
    word = np.concatenate(([0], fcw))[start]               # w[n], held from its seed edge
    j = edges - start                                      # adds since the seed
    t1 = SEED + j * word                                   # stage 1's running total
    r1 = t1 % M
    k1 = np.where(j > 0, t1 // M - (t1 - word) // M, 0)
    t2 = np.concatenate(([0], np.cumsum(r1[:-1])))         # stage 2 total, r2[0] = 0
    r2 = t2 % M
    k2 = _carries(t2)
    t3 = np.concatenate(([0], np.cumsum(r2[:-1])))
    k3 = _carries(t3)

    def late(k, d):  # k[n - d], zero before the reset
        return np.concatenate((np.zeros(d, dtype=np.int64), k[:-d]))

    y = late(k1, 3) + late(k2, 2) - late(k2, 3) + late(k3, 1) - 2 * late(k3, 2) + late(k3, 3)
    return y[1:]


def run_loop(fcw, ld, rst_n=None):
    """The same model as a plain per-edge loop (a check on run())."""
    n = len(ld)
    fcw = np.broadcast_to(fcw, (n,))
    rst_n = np.ones(n, dtype=bool) if rst_n is None else rst_n
    out = []
    for i, (f, l) in enumerate(zip(fcw, ld)):
        if i == 0 or not rst_n[i]:
            w, r1, r2, r3 = 0, SEED, 0, 0
            k1 = [0, 0, 0]  # k1[n], k1[n-1], k1[n-2]
            k2 = [0, 0, 0]
            k3 = [0, 0, 0]
            if not rst_n[i]:
                out.append(0)
                continue
        y = k1[2] + k2[1] - k2[2] + k3[0] - 2 * k3[1] + k3[2]
        s1, s2, s3 = r1 + w, r2 + r1, r3 + r2
        if l:
            w, r1, c1 = int(f), SEED, 0
        else:
            r1, c1 = s1 % M, s1 // M
        r2, c2 = s2 % M, s2 // M
        r3, c3 = s3 % M, s3 // M
        k1 = [c1] + k1[:2]
        k2 = [c2] + k2[:2]
        k3 = [c3] + k3[:2]
        out.append(y)
    return np.array(out, dtype=np.int64)


def sequence(code, n):
    """y after edges 1 ... n, the word `code` written by a ld on edge 1 (as
    model/mash_cosim.sv does on the first edge after reset)."""
    ld = np.zeros(n, dtype=bool)
    ld[0] = True
    return run(np.full(n, code, dtype=np.int64), ld)


def modulus(code, n):
    """The MMD's modulus 8 + c = 11 + y, edge by edge (see sequence())."""
    return 11 + sequence(code, n)


def divider_phase(y, code):
    """The divider's phase error from the modulator alone, in MMD input (CK)
    periods: the running sum of (y - word); one CK period is 2 VCO periods."""
    return np.cumsum(np.asarray(y, dtype=np.float64) - code / M)


if __name__ == "__main__":
    for frac in (0.368, 0.58, 0.789):
        code = word_code(frac)
        y = sequence(code, 1 << 16)
        ph = divider_phase(y[3:], code)
        print(f"word {frac}: code {code}, mean y {y[4:].mean():.6f}, "
              f"y {y.min()} ... {y.max()}, phase {ph.min():+.3f} ... {ph.max():+.3f} CK periods")
