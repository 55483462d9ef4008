# meas: oscillator ppm read with the wrong sign

- Failed: `judge_lock` reported an oscillator running 200 ppm fast as −200 ppm (and 50 ppm fast as −50),
  so the lock test on a frequency error failed its expected figure (tests/test_measure.py,
  test_oscillator_frequency_error; synthetic, no corner).
- Cause: the first cut computed the window's mean-period error, (T/T_ref·N − 1), whose sign is the
  opposite of a frequency error, while the architecture and the benches speak of frequency.
- Fix: `LockResult.ppm` and `window_ppm` are the frequency error (f/(N·f_ref) − 1)·1e6, positive when the
  oscillator is fast; the limit |ppm| ≤ 100 is symmetric, so the lock verdict itself never changed.
