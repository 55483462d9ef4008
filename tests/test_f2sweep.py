"""Tests of the F2 sweep's readers on synthetic waveforms of known frequency, harmonic and phase kicks,
sampled at irregular steps as a simulator's are; a dead window must fail."""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import f2sweep  # noqa: E402
import spice  # noqa: E402

F0 = 4.06e9


def steps(t_end, h, seed):
    rng = np.random.default_rng(seed)
    t = np.concatenate([[0.0], np.cumsum(rng.uniform(0.3, 1.0, int(2 * t_end / h) + 10) * h)])
    return t[t <= t_end]


def test_frequency_and_second_harmonic():
    t = steps(20e-9, 5e-12, 1)
    vd = 0.8 * np.sin(2 * np.pi * F0 * t)
    cm = 0.5 + 0.07 * np.cos(2 * np.pi * 2 * F0 * t + 0.3)
    tc, sg = f2sweep.crossings(t, vd)
    f = f2sweep.freq(tc, sg, 5e-9, 15e-9)
    assert f == pytest.approx(F0, rel=1e-5)
    tt, vv = f2sweep.window(t, cm, 5e-9, 15e-9, f)
    # linear interpolation of 5 ps steps reads the 8 GHz tone ~0.3 % low
    assert f2sweep.harmonic(tt, vv, 2 * f) == pytest.approx(0.07, rel=1e-2)


def test_dead_window_fails():
    t = steps(10e-9, 5e-12, 2)
    v = 1e-4 * np.ones_like(t)
    tc, sg = f2sweep.crossings(t, v)
    with pytest.raises(spice.SimError):
        f2sweep.freq(tc, sg, 2e-9, 8e-9)


def test_isf_reads_known_kicks():
    """A reference and a kicked clock whose phase jumps by h(phi) * q at each kick."""
    kicks = [3e-9 + k * f2sweep.KICK_GAP / F0 for k in range(f2sweep.N_KICK)]
    h_true = lambda p: 3e11 * np.cos(p) + 1e11 * np.sin(2 * p)    # rad/C
    t = steps(kicks[-1] + 4e-9, 5e-12, 3)
    phase_ref = 2 * np.pi * F0 * t
    jump = np.zeros_like(t)
    for tk in kicks:
        p = (2 * np.pi * F0 * (tk + f2sweep.KICK_W / 2)) % (2 * np.pi)
        jump += np.where(t > tk, h_true(p) * f2sweep.KICK_Q, 0.0)
    tcr, _ = f2sweep.crossings(t, np.sin(phase_ref))
    tck, _ = f2sweep.crossings(t, np.sin(phase_ref + jump))
    ph, h = f2sweep.isf(tck, tcr, kicks, F0)
    p = (2 * np.pi * F0 * ph) % (2 * np.pi)
    assert np.allclose(h, h_true(p), rtol=0.02, atol=2e9)
    fit = f2sweep.fourier_fit(p, h)
    q = np.linspace(0, 2 * np.pi, 50)
    assert np.allclose(fit(q), h_true(q), atol=5e9)
