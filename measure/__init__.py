"""Vioquad measurements on ngspice transient results (numpy only).

    waveform.read_wrdata   an ngspice `wrdata` file -> Waveform (time and named vectors)
    waveform.average       a vector's time average over a window (a supply current, for power)
    edges.crossings        threshold-crossing times, linearly interpolated, rising or falling
    edges.frequency        a clock's mean frequency over a window
    edges.phase_error      divider edges against their nearest reference edges
    lock.judge_lock        the release-0.1 lock judgement from edge times
    lock.judge_lock_wave   the same from a Waveform (ref, div, differential oscillator)

Every function raises MeasureError (a ValueError) on input it cannot judge in full; none
returns a zero or a partial result in place of a figure.
"""
from .waveform import MeasureError, Waveform, average, read_wrdata
from .edges import crossings, periods, frequency, phase_error
from .lock import LockResult, judge_lock, judge_lock_wave

__all__ = ["MeasureError", "Waveform", "average", "read_wrdata", "crossings", "periods", "frequency",
           "phase_error", "LockResult", "judge_lock", "judge_lock_wave"]
