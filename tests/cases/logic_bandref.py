"""Python reference of deslo_ctrl's band choice, in the RTL's own integer rules: the search's
nearer band from its window counts (rtl/bandsearch.sv) and the table's band for a word
(rtl/bandtable.sv). Counts are CK periods scaled to 256 REF cycles."""


def target(fcw):
    """256 x (11 + fcw / 2^16) in 1/256 counts."""
    return 720896 + fcw


def search(windows, fcw):
    """(band, why) from [(code, count in 256), ...] in the order measured; why 0 when the
    band stands, 1 target above every band, 2 below every band."""
    t = target(fcw)
    passes = [(c, n) for c, n in windows if n * 256 >= t]
    fails = [(c, n) for c, n in windows if n * 256 < t]
    if passes and fails:
        (cp, np_), (cf, nf) = passes[-1], fails[-1]
        return (cp if np_ * 256 - t <= t - nf * 256 else cf), 0
    if not passes:                      # every test failed: band 0 measured last
        (c0, n0), (_, n1) = fails[-1], fails[-2]
        return 0, (1 if t - n0 * 256 > (n0 - n1) * 256 else 0)
    (_, n15), (_, n14) = passes[-1], passes[-2]
    return 15, (2 if n15 * 256 - t > (n14 - n15) * 256 else 0)


W_MIN, W_MAX, K_BAND = 24117, 51708, 99


def ends(windows, fcw):
    """(top, bottom): the codes the search measures for the range's ends after its binary
    steps: the last passing code less round((W_MAX - fcw) K / 2^19), the last failing code
    plus round((fcw - W_MIN) K / 2^19), clamped to 0-15."""
    t = target(fcw)
    cp = [c for c, n in windows if n * 256 >= t][-1]
    cf = [c for c, n in windows if n * 256 < t][-1]
    top = cp - ((max(0, W_MAX - fcw) * K_BAND + (1 << 18)) >> 19)
    bot = cf + ((max(0, fcw - W_MIN) * K_BAND + (1 << 18)) >> 19)
    return max(0, top), min(15, bot)


def q_count(count):
    """2^44 / (4 count)^2, floored: 1/f^2 in the table's units."""
    return (1 << 44) // (4 * count) ** 2


def q_word(fcw):
    return (1 << 44) // (11264 + ((fcw + 32) >> 6)) ** 2


def pick(entries, fcw, shift=0):
    """The table's band for fcw from [(code, count in 256), ...] and the steps taken."""
    table = sorted((q_count(n), c) for c, n in entries)
    qw = q_word(fcw)
    if len(table) < 2:
        k = table[0][1]
    else:
        n_le = sum(1 for q, _ in table if q <= qw)
        if n_le == 0:
            p, r = 0, 1
        elif n_le == len(table):
            p, r = len(table) - 2, len(table) - 1
        else:
            p, r = n_le - 1, n_le
        (qp, cp), (qr, cr) = table[p], table[r]
        if qr == qp:
            k = cp
        else:
            num = 2 * abs((qw - qp) * (cr - cp))
            t2 = 127 if num >= (qr - qp) << 7 else num // (qr - qp)
            off = 64 if num >= (qr - qp) << 7 else (t2 + 1) >> 1
            k = cp + (-off if (qw - qp) * (cr - cp) < 0 else off)
    return min(15, max(0, k + shift))
