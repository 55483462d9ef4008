"""Read an ngspice `wrdata` text file written with `set wr_singlescale` and `set wr_vecnames`.

The file is one header line of names (the scale, `time`, first) and then one row of numbers a
time point.  A file cut short mid-line, a row with a missing or extra column, a non-number, a
NaN, or a time that runs backwards raises MeasureError.

Every reader of a record takes the run's stop time (ngspice's .tran TSTOP, the argument `tstop`)
and raises MeasureError when the record ends short of it (check_stop): a run that died early is
never judged on what it left.
"""
import pathlib
import warnings

import numpy as np


class MeasureError(ValueError):
    """Input that cannot be measured in full: truncated, malformed, too short, or missing a vector."""


STOP_TOL = 1e-6          # the last time point may fall short of tstop by this share (wrdata's 9 digits)


def check_stop(t, tstop, what):
    """Raise MeasureError unless the record T reaches the stop time TSTOP (within STOP_TOL)."""
    tstop = float(tstop)
    if not (np.isfinite(tstop) and tstop > 0):
        raise MeasureError(f"{what}: stop time {tstop!r} must be a positive number")
    end = float(np.asarray(t, dtype=float)[-1])
    if end < tstop * (1 - STOP_TOL):
        raise MeasureError(f"{what}: the record ends at {end:.6e} s, short of its stop time "
                           f"{tstop:.6e} s ({100 * end / tstop:.1f} %): the run did not finish")


class Waveform:
    """Time and named vectors of one transient; names are looked up case-insensitively.
    With TSTOP (the run's stop time) the record must reach it; it is kept as .tstop for the readers."""

    def __init__(self, time, vectors, source="<memory>", tstop=None):
        self.time = np.asarray(time, dtype=float)
        self.source = str(source)
        self._v = {k.lower(): np.asarray(v, dtype=float) for k, v in vectors.items()}
        self.names = list(vectors)
        _check_time(self.time, self.source)
        self.tstop = None if tstop is None else float(tstop)
        if tstop is not None:
            check_stop(self.time, tstop, self.source)
        for k, v in self._v.items():
            if v.shape != self.time.shape:
                raise MeasureError(f"{self.source}: vector {k} has {v.size} points, time has {self.time.size}")
            if not np.all(np.isfinite(v)):
                raise MeasureError(f"{self.source}: vector {k} holds NaN or infinite values")

    def __getitem__(self, name):
        try:
            return self._v[name.lower()]
        except KeyError:
            raise MeasureError(f"{self.source}: no vector named {name!r}; the file has {self.names}") from None

    def __contains__(self, name):
        return name.lower() in self._v


def _check_time(t, source):
    if t.ndim != 1 or t.size < 2:
        raise MeasureError(f"{source}: fewer than two time points")
    if not np.all(np.isfinite(t)):
        raise MeasureError(f"{source}: time holds NaN or infinite values")
    if np.any(np.diff(t) < 0):
        i = int(np.argmax(np.diff(t) < 0))
        raise MeasureError(f"{source}: time runs backwards after row {i + 1} (t = {t[i]:.6e})")


def read_wrdata(path, tstop=None):
    """Read PATH (wrdata, single scale, with vector names) into a Waveform; with TSTOP, the run's
    stop time, a record that ends short of it raises MeasureError."""
    path = pathlib.Path(path)
    with open(path, "rb") as f:
        head = f.readline()
        f.seek(0, 2)
        if f.tell() == 0:
            raise MeasureError(f"{path}: empty file")
        f.seek(max(f.tell() - 60, 0))
        tail = f.read()
    if not tail.endswith(b"\n"):
        # wrdata ends every row with a newline: a last row without one was cut mid-line,
        # and its last number may be cut short too (1.23e-0 for 1.23e-09), so it is never read.
        raise MeasureError(f"{path}: truncated (last line has no newline: ...{tail.decode(errors='replace')!r})")
    try:
        head = head.decode("ascii")
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not an ngspice wrdata file (header is not ASCII)") from None
    names = head.split()
    if not names or _is_number(names[0]):
        raise MeasureError(f"{path}: no header of vector names (write it with `set wr_vecnames`)")
    if names[0].lower() != "time":
        raise MeasureError(f"{path}: first column is {names[0]!r}, not time")
    if sum(n.lower() == "time" for n in names) > 1:
        raise MeasureError(f"{path}: several time columns (write it with `set wr_singlescale`)")
    ncol = len(names)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")          # "input contained no data": judged below
            data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as e:          # a row with another count of columns, or a non-number
        raise MeasureError(f"{path}: malformed data after the header ({e})") from None
    if data.shape[0] == 0:
        raise MeasureError(f"{path}: header only, no data")
    if data.shape[1] != ncol:
        raise MeasureError(f"{path}: rows have {data.shape[1]} columns, the header names {ncol}")
    if not np.all(np.isfinite(data)):
        r, c = np.argwhere(~np.isfinite(data))[0]
        raise MeasureError(f"{path}: NaN or infinite value in {names[c]} at row {r + 2}")
    return Waveform(data[:, 0], {n: data[:, j] for j, n in enumerate(names) if j > 0}, source=path,
                    tstop=tstop)


def _is_number(s):
    try:
        float(s)
        return True
    except ValueError:
        return False


def average(t, v, t_start=None, t_stop=None, tstop=None):
    """Time average of V over [t_start, t_stop] by the trapezoid rule on the simulator's own
    points (a supply current's mean, for power); the window must lie inside the record, and with
    TSTOP (the run's stop time) the record must reach it."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    _check_time(t, "average")
    if tstop is not None:
        check_stop(t, tstop, "average")
    if v.shape != t.shape or not np.all(np.isfinite(v)):
        raise MeasureError("average: values must be finite and match time")
    a = t[0] if t_start is None else float(t_start)
    b = t[-1] if t_stop is None else float(t_stop)
    if not (t[0] <= a < b <= t[-1]):
        raise MeasureError(f"average: window [{a:.6e}, {b:.6e}] is not inside the record "
                           f"[{t[0]:.6e}, {t[-1]:.6e}]")
    inside = (t > a) & (t < b)
    tt = np.concatenate([[a], t[inside], [b]])
    vv = np.concatenate([[np.interp(a, t, v)], v[inside], [np.interp(b, t, v)]])
    return float(np.sum((vv[1:] + vv[:-1]) * np.diff(tt)) / 2 / (b - a))
