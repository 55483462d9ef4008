"""The lock judgement of release 0.1.

A window is 64 reference cycles, [r_k, r_k+64), starting at reference rising edge r_k. It passes when
  - each of its 64 reference edges has exactly one divider rising edge paired with it (phase_error),
  - those 64 offsets t_div - t_ref lie within 30 ps peak to peak (the pump's bleed holds a constant
    offset of about 0.12 T_ref, so only the spread counts), and
  - the oscillator's mean period over the window, from its own differential zero crossings, is
    T_ref/N within 100 ppm.
locked = 1 when the run's last window passes. lock_time_us is the time from the loop's release to the
first reference edge from which every later window passes (NaN, with locked = 0, if the last fails).
"""
from dataclasses import dataclass, field

import numpy as np

from .edges import _check_edges, crossings, phase_error
from .waveform import MeasureError, check_stop

T_REF = 6.4e-9          # 156.25 MHz
N_DIV = 26              # integer mode: 4.0625 GHz
CYCLES = 64             # reference cycles a window
PP_MAX = 30e-12         # offset spread allowed in a window
PPM_MAX = 100.0         # oscillator mean-period error allowed in a window


@dataclass
class LockResult:
    locked: int                 # 1 when the last window passes
    lock_time_us: float         # release to the first edge from which every window passes; NaN if none
    pp_ps: float                # offset spread over the last window
    offset_ps: float            # mean offset t_div - t_ref over the last window
    ppm: float                  # oscillator frequency error over the last window, (f/(N f_ref) - 1) 1e6
    reason: str                 # why the last window fails ('' when locked)
    t_edge: np.ndarray = field(repr=False)     # reference edges after release
    offset: np.ndarray = field(repr=False)     # offset at each (NaN where not exactly one divider edge)
    window_ok: np.ndarray = field(repr=False)  # one flag a window, window k starting at t_edge[k]
    window_pp: np.ndarray = field(repr=False)
    window_ppm: np.ndarray = field(repr=False)


def judge_lock(ref_edges, div_edges, osc_edges, t_release, t_ref=T_REF, n=N_DIV,
               cycles=CYCLES, pp_max=PP_MAX, ppm_max=PPM_MAX, tstop=None):
    """Judge lock from rising-edge times (seconds) of the reference, the divider and the oscillator.

    Raises MeasureError when the record is too short for one window after release, or when the
    reference's edges do not have the period t_ref (the wrong vector or threshold). A divider or
    oscillator without edges is a loop that is not locked, judged so, not an error.
    With TSTOP, the run's stop time, the reference (an ideal clock) must have an edge within one
    t_ref of it: edges that stop early come from a record cut short, which raises MeasureError."""
    r_all = _check_edges(ref_edges, "reference")
    if tstop is not None:
        last = r_all[-1] if r_all.size else -np.inf
        if last < float(tstop) - 1.001 * t_ref:
            raise MeasureError(f"the reference's last edge at {last:.6e} s lies more than t_ref before the "
                               f"stop time {float(tstop):.6e} s: the record was cut short")
    d = _check_edges(div_edges, "divider")
    c = _check_edges(osc_edges, "oscillator")
    if r_all.size >= 2:
        t_meas = np.median(np.diff(r_all))
        if abs(t_meas / t_ref - 1) > 0.01:
            raise MeasureError(f"reference edges have a period of {t_meas * 1e9:.4f} ns, not t_ref = "
                               f"{t_ref * 1e9:.4f} ns: wrong vector, threshold or t_ref")
    i0 = int(np.searchsorted(r_all, t_release, side="left"))
    r = r_all[i0:]
    m = r.size
    if m < cycles + 1:
        raise MeasureError(f"{m} reference edges after release at {t_release * 1e6:.4f} us; one "
                           f"{cycles}-cycle window needs {cycles + 1}: the record is too short")
    w = m - cycles                                            # windows k = 0 .. w-1

    # offset at each reference edge after release, where exactly one divider edge pairs with it
    count = np.zeros(m, int)
    offset = np.full(m, np.nan)
    if d.size:
        k, off = phase_error(d, r_all)
        k = k - i0
        mine = (k >= 0) & (k < m)
        count = np.bincount(k[mine], minlength=m)
        offset[k[mine]] = off[mine]
        offset[count != 1] = np.nan
    single = np.lib.stride_tricks.sliding_window_view(count[: m - 1] == 1, cycles).all(axis=1)
    off_w = np.lib.stride_tricks.sliding_window_view(np.where(count == 1, offset, 0.0)[: m - 1], cycles)
    pp = np.where(single, off_w.max(axis=1) - off_w.min(axis=1), np.nan)

    # oscillator's mean period over each window [r_k, r_k+cycles), from its own crossings
    a = np.searchsorted(c, r[:w], side="left")
    b = np.searchsorted(c, r[cycles:], side="left") - 1
    span = b - a
    with np.errstate(invalid="ignore", divide="ignore"):
        period = np.where(span >= 1, (c[np.clip(b, 0, None)] - c[np.clip(a, 0, c.size - 1)])
                          / np.maximum(span, 1), np.nan) if c.size else np.full(w, np.nan)
    ppm = ((t_ref / n) / period - 1) * 1e6                     # frequency error, + when fast

    ok = single & (pp <= pp_max) & (np.abs(ppm) <= ppm_max)
    locked = int(ok[-1])
    if locked:
        bad = np.flatnonzero(~ok)
        first = bad[-1] + 1 if bad.size else 0
        lock_time_us = (r[first] - t_release) * 1e6
        reason = ""
    else:
        lock_time_us = np.nan
        why = []
        if not single[-1]:
            why.append("a reference edge in the last window lacks exactly one divider edge"
                       + (" (no divider edges at all)" if d.size == 0 else ""))
        elif pp[-1] > pp_max:
            why.append(f"offset spread {pp[-1] * 1e12:.1f} ps > {pp_max * 1e12:.1f} ps")
        if not np.isfinite(ppm[-1]):
            why.append("oscillator has fewer than two edges in the last window")
        elif abs(ppm[-1]) > ppm_max:
            why.append(f"oscillator frequency off by {ppm[-1]:.1f} ppm (limit {ppm_max:g})")
        reason = "; ".join(why)
    last = offset[w - 1: m - 1]
    return LockResult(locked=locked, lock_time_us=float(lock_time_us), pp_ps=float(pp[-1] * 1e12),
                      offset_ps=float(np.mean(last) * 1e12) if single[-1] else float("nan"),
                      ppm=float(ppm[-1]), reason=reason, t_edge=r, offset=offset,
                      window_ok=ok, window_pp=pp, window_ppm=ppm)


def judge_lock_wave(wave, t_release, ref="v(ref)", div="v(div)", osc=("v(outp)", "v(outn)"),
                    threshold=0.6, hysteresis=0.1, osc_threshold=0.0, osc_hysteresis=0.02, tstop=None,
                    **limits):
    """judge_lock on a Waveform: REF and DIV are rail-to-rail vectors cut at THRESHOLD; OSC is a
    (positive, negative) pair cut at its differential zero, or one vector cut at OSC_THRESHOLD.
    TSTOP, the run's stop time (else the Waveform's own, from read_wrdata(path, tstop)): a record
    that ends short of it raises MeasureError. LIMITS go to judge_lock (t_ref, n, cycles, pp_max, ppm_max)."""
    t = wave.time
    tstop = tstop if tstop is not None else getattr(wave, "tstop", None)
    if tstop is not None:
        check_stop(t, tstop, wave.source)
        limits["tstop"] = tstop
    vo = wave[osc[0]] - wave[osc[1]] if isinstance(osc, (tuple, list)) else wave[osc]
    return judge_lock(crossings(t, wave[ref], threshold, "rising", hysteresis),
                      crossings(t, wave[div], threshold, "rising", hysteresis),
                      crossings(t, vo, osc_threshold, "rising", osc_hysteresis),
                      t_release, **limits)
