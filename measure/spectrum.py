"""Phase noise to jitter, and tones in dBc, from a spectrum or a waveform.

    integrate_jitter(f, l_dbc, f0, f_lo, f_hi)   rms jitter (s) of a carrier at f0 whose single-
                                                 sideband phase noise L(f) (dBc/Hz) is tabulated
    power_spectrum(t, v, tstop)                  one-sided spectrum of a record: mean-square power a
                                                 bin (Blackman-Harris window), so a tone's lobe sums
                                                 to its mean square
    tone_power(f, p, f_tone)                     a tone's mean square from such a spectrum
    tone_dbc(f, p, f_tone, f_carrier)            a tone against the carrier, in dBc
    tone_dbc_wave(t, v, f_tone, f_carrier, tstop)  the same from a waveform record
    pm_tone_dbc(f, p_phi, f_tone)                a tone in a phase record (rad) as the sideband it
                                                 makes on the carrier: 10 log10(mean square / 2)
    largest_tone(f, p, f_lo, f_hi)               the strongest tone standing out of a spectrum's floor

Jitter: sigma_t = sqrt(2 * integral of 10^(L/10) df from f_lo to f_hi) / (2 pi f0), with S_phi = 2 L the
one-sided phase PSD. Between table points L is a straight line in log f (a power law), which the
integral follows exactly ("loglog"), or the table is summed by the trapezoid rule in f ("linear",
for a dense measured spectrum that may hold empty bins). The table must cover [f_lo, f_hi]: nothing
is extrapolated.

Every reader raises MeasureError on input it cannot judge in full: a record short of its stop
time, a table that does not cover the band, a tone outside the spectrum.
"""
import numpy as np

from .waveform import MeasureError, check_stop

# Blackman-Harris, 4 terms (-92 dB side lobes); its main lobe is 8 bins wide
BH4 = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE = 4


def _powerlaw_integral(f, s):
    """Integral of S over [f[0], f[-1]] with S a power law between neighbouring points."""
    fa, fb, sa, sb = f[:-1], f[1:], s[:-1], s[1:]
    with np.errstate(divide="ignore", invalid="ignore"):
        m = np.log(sb / sa) / np.log(fb / fa)
        part = np.where(np.abs(m + 1) < 1e-9, sa * fa * np.log(fb / fa),
                        sa * fa / (m + 1) * ((fb / fa) ** (m + 1) - 1))
    return float(np.sum(part))


def integrate_jitter(f, l_dbc, f0, f_lo=10e3, f_hi=40e6, method="loglog"):
    """rms jitter in seconds, over [f_lo, f_hi], of a carrier at F0 with phase noise L(f) in dBc/Hz."""
    f = np.asarray(f, dtype=float)
    l_dbc = np.asarray(l_dbc, dtype=float)
    if f.ndim != 1 or f.shape != l_dbc.shape or f.size < 2:
        raise MeasureError("integrate_jitter: f and L must be 1-D arrays of the same length, two or more")
    if not (np.all(np.isfinite(f)) and np.all(np.diff(f) > 0) and f[0] > 0):
        raise MeasureError("integrate_jitter: offsets must be positive, finite and increasing")
    if not (0 < f_lo < f_hi):
        raise MeasureError(f"integrate_jitter: band [{f_lo}, {f_hi}] is empty")
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise MeasureError(f"integrate_jitter: the table covers {f[0]:.4g}..{f[-1]:.4g} Hz, not the band "
                           f"{f_lo:.4g}..{f_hi:.4g} Hz")
    s = 10 ** (l_dbc / 10)
    if method == "loglog":
        if not np.all(np.isfinite(l_dbc)):
            raise MeasureError("integrate_jitter: L holds NaN or infinite values")
        fl, fh = np.log(f_lo), np.log(f_hi)
        lf = np.log(f)
        inner = (f > f_lo) & (f < f_hi)
        ends = np.exp(np.interp([fl, fh], lf, np.log(s)))
        ff = np.concatenate([[f_lo], f[inner], [f_hi]])
        ss = np.concatenate([[ends[0]], s[inner], [ends[1]]])
        area = _powerlaw_integral(ff, ss)
    elif method == "linear":
        s = np.where(np.isfinite(l_dbc), s, 0.0)
        if np.any(np.isnan(l_dbc)):
            raise MeasureError("integrate_jitter: L holds NaN")
        inner = (f > f_lo) & (f < f_hi)
        ff = np.concatenate([[f_lo], f[inner], [f_hi]])
        ss = np.concatenate([np.interp([f_lo], f, s), s[inner], np.interp([f_hi], f, s)])
        area = float(np.sum((ss[1:] + ss[:-1]) * np.diff(ff)) / 2)
    else:
        raise MeasureError(f"integrate_jitter: method {method!r} is not loglog or linear")
    return float(np.sqrt(2 * area) / (2 * np.pi * f0))


def power_spectrum(t, v, tstop=None, fs=None):
    """One-sided spectrum of V(t): mean-square power in each bin, Blackman-Harris window, so that a
    tone of amplitude A sums to A^2/2 over its lobe and a noise floor reads as PSD * ENBW.

    Irregular time points (a simulator's) are resampled onto a uniform grid at FS (default: the
    record's mean rate) by linear interpolation. With TSTOP, the record must reach it."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 16:
        raise MeasureError("power_spectrum: time and values must be matching 1-D arrays of 16 points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise MeasureError("power_spectrum: time must increase and every sample be finite")
    if tstop is not None:
        check_stop(t, tstop, "power_spectrum")
    if fs is None:
        fs = (t.size - 1) / (t[-1] - t[0])
    n = int(np.floor((t[-1] - t[0]) * fs)) + 1
    tu = t[0] + np.arange(n) / fs
    vu = np.interp(tu, t, v)
    k = np.arange(n)
    w = sum((-1) ** j * a * np.cos(2 * np.pi * j * k / n) for j, a in enumerate(BH4))
    x = np.fft.rfft(vu * w)
    p = 2 * np.abs(x) ** 2 / (n * np.sum(w ** 2))
    p[0] /= 2
    if n % 2 == 0:
        p[-1] /= 2
    return np.fft.rfftfreq(n, 1 / fs), p


def tone_power(f, p, f_tone, lobe=LOBE):
    """Mean square of a tone at F_TONE: the spectrum summed over the window's main lobe around the
    largest bin within LOBE bins of F_TONE."""
    f = np.asarray(f, dtype=float)
    p = np.asarray(p, dtype=float)
    df = f[1] - f[0]
    if not (f[0] <= f_tone <= f[-1]):
        raise MeasureError(f"tone at {f_tone:.6g} Hz lies outside the spectrum {f[0]:.6g}..{f[-1]:.6g} Hz")
    i0 = int(round((f_tone - f[0]) / df))
    lo, hi = max(i0 - lobe, 0), min(i0 + lobe + 1, f.size)
    ip = lo + int(np.argmax(p[lo:hi]))
    return float(np.sum(p[max(ip - lobe, 0): ip + lobe + 1]))


def _separated(f, f_a, f_b, lobe=LOBE):
    if abs(f_a - f_b) < 2 * lobe * (f[1] - f[0]):
        raise MeasureError(f"tones at {f_a:.6g} and {f_b:.6g} Hz are closer than two window lobes "
                           f"({2 * lobe} bins of {f[1] - f[0]:.4g} Hz): the record is too short")


def tone_dbc(f, p, f_tone, f_carrier, lobe=LOBE):
    """Level of the tone at F_TONE against the carrier at F_CARRIER, dBc, from power_spectrum's output."""
    _separated(f, f_tone, f_carrier, lobe)
    return float(10 * np.log10(tone_power(f, p, f_tone, lobe) / tone_power(f, p, f_carrier, lobe)))


def tone_dbc_wave(t, v, f_tone, f_carrier, tstop, fs=None):
    """tone_dbc on a waveform record that must reach its stop time TSTOP."""
    f, p = power_spectrum(t, v, tstop, fs)
    return tone_dbc(f, p, f_tone, f_carrier)


def pm_tone_dbc(f, p_phi, f_tone, lobe=LOBE):
    """A tone in a phase record phi (rad), as the level of each sideband it puts on the carrier:
    phi = a cos(w t) gives sidebands of a/2 each, 20 log10(a/2) = 10 log10(mean square / 2) dBc."""
    return float(10 * np.log10(tone_power(f, p_phi, f_tone, lobe) / 2))


def largest_tone(f, p, f_lo, f_hi, lobe=LOBE, above_db=10.0, flank_bins=16):
    """The strongest tone in [f_lo, f_hi]: a local maximum whose lobe sum stands ABOVE_DB over the
    floor on each side of it (the mean bin of FLANK_BINS just outside the lobe, below and above,
    times the lobe's width), so that a spectrum falling steeply is not read as a tone.
    Returns (f_tone, mean square less the floor) of the largest, or (nan, bound) when none stands
    out, the bound being the largest lobe sum a tone could have and still stay hidden."""
    f = np.asarray(f, dtype=float)
    p = np.asarray(p, dtype=float)
    df = f[1] - f[0]
    if f_lo - (lobe + flank_bins) * df < f[0] or f_hi + (lobe + flank_bins) * df > f[-1] or f_lo >= f_hi:
        raise MeasureError(f"largest_tone: band {f_lo:.4g}..{f_hi:.4g} Hz and its flanks lie outside the "
                           f"spectrum {f[0]:.4g}..{f[-1]:.4g} Hz")
    idx = np.flatnonzero((f >= f_lo) & (f <= f_hi))
    width = 2 * lobe + 1
    csum = np.concatenate([[0.0], np.cumsum(p)])
    lobe_sum = csum[idx + lobe + 1] - csum[idx - lobe]
    below = (csum[idx - lobe] - csum[idx - lobe - flank_bins]) / flank_bins
    above = (csum[idx + lobe + 1 + flank_bins] - csum[idx + lobe + 1]) / flank_bins
    floor = np.maximum(below, above) * width
    limit = floor * 10 ** (above_db / 10)
    peak = (p[idx] >= p[idx - 1]) & (p[idx] >= p[idx + 1])
    tone = peak & (lobe_sum > limit)
    if not tone.any():
        return float("nan"), float(limit.max())
    k = np.flatnonzero(tone)[np.argmax(lobe_sum[tone])]
    return float(f[idx[k]]), float(lobe_sum[k] - (below[k] + above[k]) / 2 * width)
