"""The MASH 1-1-1 of rtl/mash111.sv, bit-true, and its quantisation as divider phase.

Three accumulators of modulus M = 2^WF in cascade, clocked on div; stage 1 adds the fraction word
plus one dither bit, the LSB of a 23-bit Fibonacci LFSR x^23 + x^18 + 1 seeded with SEED at reset
(off in integer mode). With S_j the running sums of each stage's input and c_j its carries,

    S1[k] = sum_{i<=k} (frac + d[i]),        c1[k] = floor(S1[k]/M) - floor(S1[k-1]/M),  e1 = S1 mod M
    S2[k] = sum_{i<=k} e1[i],                c2[k] likewise,                            e2 = S2 mod M
    S3[k] = sum_{i<=k} e2[i],                c3[k] likewise
    y[k]  = c1[k] + (c2[k] - c2[k-1]) + (c3[k] - 2 c3[k-1] + c3[k-2])   in [-3, +4]

and y = F - (1 - z^-1)^3 e3 / M: the fraction with third-order shaped quantisation noise.
The divider divides by N_int + y[k]; its edge k is late by the running sum of (y - F) oscillator
periods against an ideal divider by N_int + F:

    Q[k] = sum_{i<k} (y[i] - F)        (oscillator periods)
"""
import numpy as np

WF = 24
M = 1 << WF
SEED = 0x5A3C96          # mash111's default SEED parameter


def dither_bits(n, seed=SEED):
    """mash111's dither: the LSB of the LFSR, shifted once a div cycle (lfsr <= {lfsr[21:0], lfsr[22]^lfsr[17]})."""
    s = int(seed) & ((1 << 23) - 1)
    if s == 0:
        raise ValueError("the LFSR seed must be non-zero")
    bits = np.empty(int(n), dtype=np.int64)
    mask = (1 << 23) - 1
    for k in range(int(n)):
        bits[k] = s & 1
        s = ((s << 1) & mask) | (((s >> 22) ^ (s >> 17)) & 1)
    return bits


def _carries(inp):
    """Carries and residues of an accumulator of modulus M fed with the sequence INP (all < M)."""
    s = np.cumsum(inp, dtype=np.int64)
    hi = s // M
    c = np.diff(np.concatenate([[0], hi]))
    return c, s % M


def mash111(frac, n, seed=SEED, int_mode=False):
    """y[k] for k = 0..n-1, as rtl/mash111.sv drives it after the k-th div edge out of reset."""
    frac = int(frac)
    if not 0 <= frac < M:
        raise ValueError(f"fraction word {frac} outside [0, 2^{WF})")
    n = int(n)
    if int_mode:
        return np.zeros(n, dtype=np.int64)
    c1, e1 = _carries(frac + dither_bits(n, seed))
    c2, e2 = _carries(e1)
    c3, _ = _carries(e2)
    d1 = lambda c: np.concatenate([[0], c[:-1]])         # noqa: E731   one cycle later
    return c1 + (c2 - d1(c2)) + (c3 - 2 * d1(c3) + d1(d1(c3)))


def frac_word(ratio):
    """N_int and the 24-bit fraction word of a ratio: N = N_int + frac/2^24 (frac rounded)."""
    n_int = int(np.floor(ratio))
    frac = int(round((ratio - n_int) * M))
    if frac == M:
        n_int, frac = n_int + 1, 0
    return n_int, frac


def divider_phase(y, frac):
    """Q[k] = sum_{i<k} (y[i] - F) in oscillator periods: the divider edge's lateness against an
    ideal divider by N_int + F (F = frac/M)."""
    err = np.asarray(y, dtype=float) - int(frac) / M
    return np.concatenate([[0.0], np.cumsum(err)[:-1]])
