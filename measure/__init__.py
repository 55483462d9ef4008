"""Vioquad measurements on ngspice transient results (numpy only).

    waveform.read_wrdata   an ngspice `wrdata` file -> Waveform (time and named vectors)
    waveform.average       a vector's time average over a window (a supply current, for power)
    edges.crossings        threshold-crossing times, linearly interpolated, rising or falling
    edges.frequency        a clock's mean frequency over a window
    edges.phase_error      divider edges against their nearest reference edges
    lock.judge_lock        the release-0.1 lock judgement from edge times
    lock.judge_lock_wave   the same from a Waveform (ref, div, differential oscillator)
    spectrum.integrate_jitter   rms jitter from phase noise L(f) in dBc/Hz over a band
    spectrum.power_spectrum     a record's one-sided spectrum, mean square a bin
    spectrum.tone_dbc, tone_dbc_wave, pm_tone_dbc, largest_tone   tones in dBc

Every reader of a waveform record takes the run's stop time (tstop) and raises on a record that
ends short of it (waveform.check_stop).

Every function raises MeasureError (a ValueError) on input it cannot judge in full; none
returns a zero or a partial result in place of a figure.
"""
from .waveform import MeasureError, Waveform, average, check_stop, read_wrdata
from .edges import crossings, periods, frequency, phase_error
from .lock import LockResult, judge_lock, judge_lock_wave
from .spectrum import (integrate_jitter, largest_tone, pm_tone_dbc, power_spectrum, tone_dbc, tone_dbc_wave,
                       tone_power)

__all__ = ["MeasureError", "Waveform", "average", "read_wrdata", "crossings", "periods", "frequency",
           "phase_error", "LockResult", "judge_lock", "judge_lock_wave", "check_stop", "integrate_jitter",
           "power_spectrum", "tone_power", "tone_dbc", "tone_dbc_wave", "pm_tone_dbc", "largest_tone"]
