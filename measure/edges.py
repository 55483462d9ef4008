"""Edge times of sampled waveforms, a clock's frequency, and divider-against-reference phase error.

Edges are the instants a waveform crosses a threshold, found by linear interpolation between
the two samples that bracket the crossing, so a simulator's irregular time steps cost nothing
beyond the waveform's curvature inside one step.
"""
import numpy as np

from .waveform import MeasureError, check_stop


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and values differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("NaN or infinite sample")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def _check_edges(e, what):
    e = np.asarray(e, dtype=float)
    if e.ndim != 1 or not np.all(np.isfinite(e)):
        raise MeasureError(f"{what}: edge times must be a 1-D array of finite numbers")
    if np.any(np.diff(e) <= 0):
        raise MeasureError(f"{what}: edge times must increase")
    return e


def crossings(t, v, threshold, edge="rising", hysteresis=0.0, tstop=None):
    """Times at which V crosses THRESHOLD going up (edge='rising') or down ('falling').
    With TSTOP (the run's stop time) a record that ends short of it raises MeasureError.

    With HYSTERESIS > 0 an edge counts only when V has gone past threshold -/+ hysteresis/2
    on both sides, so a glitch about the threshold gives no extra edge; the edge's time is
    still the last threshold crossing before V reaches the far band."""
    t, v = _check(t, v)
    if tstop is not None:
        check_stop(t, tstop, "crossings")
    if edge == "falling":
        return crossings(t, -v, -threshold, "rising", hysteresis)
    if edge != "rising":
        raise MeasureError(f"edge must be 'rising' or 'falling', not {edge!r}")
    th = float(threshold)
    i = np.flatnonzero((v[:-1] < th) & (v[1:] >= th))      # v[i] below, v[i+1] at or above
    if hysteresis > 0 and i.size:
        lo, hi = v <= th - hysteresis / 2, v >= th + hysteresis / 2
        state = np.where(hi, 1.0, np.where(lo, 0.0, np.nan))
        known = np.where(np.isfinite(state), np.arange(v.size), 0)
        state = state[np.maximum.accumulate(known)]           # last band visited (NaN before any)
        j = np.flatnonzero((state[1:] == 1) & (state[:-1] == 0)) + 1   # first sample in the high band
        k = np.searchsorted(i, j, side="left") - 1               # last threshold crossing before it
        i = i[k[k >= 0]]
    return t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def periods(edges):
    """Periods between successive edges."""
    return np.diff(_check_edges(edges, "periods"))


def frequency(t, v, threshold=0.0, t_start=None, t_stop=None, edge="rising", hysteresis=0.0, tstop=None):
    """Mean frequency of a clock over [t_start, t_stop]: whole periods between its first and last
    edge in the window, divided into their span. TSTOP is the run's stop time, as in crossings."""
    e = crossings(t, v, threshold, edge, hysteresis, tstop)
    lo = -np.inf if t_start is None else t_start
    hi = np.inf if t_stop is None else t_stop
    e = e[(e >= lo) & (e <= hi)]
    if e.size < 2:
        raise MeasureError(f"frequency: {e.size} {edge} edge(s) in the window, two or more needed")
    return (e.size - 1) / (e[-1] - e[0])


def phase_error(div_edges, ref_edges):
    """Each divider edge against its nearest reference edge.

    Returns (index of that reference edge, offset t_div - t_ref in seconds), one pair a divider edge."""
    d = _check_edges(div_edges, "divider")
    r = _check_edges(ref_edges, "reference")
    if d.size == 0 or r.size == 0:
        raise MeasureError(f"phase_error: {d.size} divider and {r.size} reference edges; both are needed")
    k = np.clip(np.searchsorted(r, d), 1, r.size - 1) if r.size > 1 else np.zeros(d.size, int)
    if r.size > 1:
        k = np.where(np.abs(d - r[k - 1]) <= np.abs(d - r[k]), k - 1, k)
    return k, d - r[k]
