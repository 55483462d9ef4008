"""Tests of measure/ on synthetic clocks of known frequency, phase and settling, sampled at
irregular steps as a simulator's are, and on truncated and malformed input, which must fail."""
import numpy as np
import pytest

from measure import (MeasureError, Waveform, average, crossings, frequency, judge_lock, judge_lock_wave,
                     phase_error, read_wrdata)

T_REF = 6.4e-9
N = 26
T_VCO = T_REF / N
T_RELEASE = 20e-9


def steps(t_end, h, seed):
    """Irregular time points, each step 0.3..1.0 of H, as a simulator's accepted steps."""
    rng = np.random.default_rng(seed)
    dt = rng.uniform(0.3, 1.0, int(2 * t_end / h) + 10) * h
    t = np.concatenate([[0.0], np.cumsum(dt)])
    return t[t <= t_end]


def triangle(x):
    """Unit triangle wave of phase X (cycles), rising through 0 at whole cycles."""
    return 1 - 4 * np.abs(x - np.floor(x + 0.25) - 0.25)


def square(x, rise_frac, lo=0.0, hi=1.2):
    """A square wave with straight edges of RISE_FRAC of a period, rising through its middle at whole X."""
    s = np.clip(triangle(x) / (2 * rise_frac), -0.5, 0.5)
    return lo + (hi - lo) * (s + 0.5)


def write_wrdata(path, t, vectors):
    """Write as ngspice's wrdata does with wr_singlescale and wr_vecnames (%.8e columns)."""
    names = ["time"] + list(vectors)
    cols = np.column_stack([t] + [vectors[k] for k in vectors])
    with open(path, "w") as f:
        f.write(" " + "".join(f"{n:<16s}" for n in names) + "\n")
        np.savetxt(f, cols, fmt="% .8e", delimiter=" ")


def loop_wave(t, tau_of_t, osc_tau_of_t=None, f_osc=1 / T_VCO, offset=0.768e-9):
    """Reference, divider and differential oscillator of a loop whose divider lags by
    OFFSET + TAU_OF_T(t) (a time warp) and whose oscillator is warped by OSC_TAU_OF_T."""
    osc_tau = tau_of_t if osc_tau_of_t is None else osc_tau_of_t
    ref = square(t / T_REF - 0.1, 0.02)                                  # 128 ps edges
    div = 0.6 + 0.6 * np.tanh(12 * np.sin(2 * np.pi * (t - offset - tau_of_t(t) - 0.1 * T_REF) / T_REF))
    x = f_osc * (t - osc_tau(t))
    return Waveform(t, {"v(ref)": ref, "v(div)": div,
                        "v(outp)": 0.4 * np.sin(2 * np.pi * x), "v(outn)": -0.4 * np.sin(2 * np.pi * x)})


# ---------------------------------------------------------------- edges and frequency
@pytest.mark.parametrize("shape", ["sine", "square"])
def test_frequency_within_1ppm(shape):
    f = 4.0625e9 * (1 + 37e-6)
    t = steps(2000 / f, 1 / f / 50, seed=1)
    x = f * t + 0.137
    v = np.sin(2 * np.pi * x) if shape == "sine" else square(x, 0.1, -0.5, 0.5)
    assert abs(frequency(t, v, 0.0) / f - 1) < 1e-6
    assert abs(frequency(t, v, 0.0, edge="falling") / f - 1) < 1e-6


def test_frequency_over_window():
    f = 156.25e6
    t = steps(200 / f, 1 / f / 200, seed=2)
    v = square(f * t, 0.02)
    assert abs(frequency(t, v, 0.6, t_start=50 / f, t_stop=150 / f) / f - 1) < 1e-6


def test_known_phase_offset_within_0p1ps():
    shift = 123.4e-12
    t = steps(100 * T_REF, 5e-12, seed=3)
    ref = square((t - 1e-9) / T_REF, 0.02)                              # 128 ps straight edges
    div = 0.6 + 0.6 * np.tanh(12 * np.sin(2 * np.pi * (t - 1e-9 - shift) / T_REF))   # smooth edges
    r = crossings(t, ref, 0.6)
    d = crossings(t, div, 0.6)
    k, off = phase_error(d, r)
    assert off.size >= 98
    assert np.all(np.abs(off - shift) < 0.1e-12)
    assert np.all(np.abs(r[k] + shift - d) < 0.1e-12)


def test_hysteresis_drops_glitch():
    t = np.linspace(0, 10e-9, 10001)
    v = square(t / 2e-9 - 0.2, 0.1)                                     # rising at 0.4, 2.4, ... ns
    v[(t > 3.9e-9) & (t < 3.95e-9)] = 0.7                              # a glitch across 0.6 while low
    assert crossings(t, v, 0.6).size == 6
    e = crossings(t, v, 0.6, hysteresis=0.3)
    assert np.allclose(e, 0.4e-9 + 2e-9 * np.arange(5), atol=1e-15)
    assert np.allclose(crossings(t, v, 0.6, "falling", 0.3), 1.4e-9 + 2e-9 * np.arange(5), atol=1e-15)


def test_average_of_a_sampled_sine_and_offset():
    t = steps(100e-9, 2e-12, seed=7)
    v = 3e-3 + 1e-3 * np.sin(2 * np.pi * t / 1e-9)                      # 3 mA and a 1 GHz ripple
    assert average(t, v, 10e-9, 60e-9) == pytest.approx(3e-3, rel=1e-6)
    with pytest.raises(MeasureError, match="inside"):
        average(t, v, 10e-9, 200e-9)


# ---------------------------------------------------------------- lock judgement
@pytest.mark.parametrize("pp, locked", [(20e-12, 1), (40e-12, 0)])
def test_periodic_wobble(tmp_path, pp, locked):
    """A divider wobbling PP peak to peak at 1/8 of the reference: 20 ps passes, 40 ps fails."""
    t = steps(T_RELEASE + 100 * T_REF, T_VCO / 50, seed=4)
    wob = lambda x: pp / 2 * np.sin(2 * np.pi * x / (8 * T_REF))          # noqa: E731
    w = loop_wave(t, wob)
    path = tmp_path / "loop.txt"
    write_wrdata(path, t, {n: w[n] for n in ["v(ref)", "v(div)", "v(outp)", "v(outn)"]})
    res = judge_lock_wave(read_wrdata(path), T_RELEASE)
    assert res.locked == locked
    assert res.pp_ps == pytest.approx(pp * 1e12, rel=0.03)
    assert res.offset_ps == pytest.approx(768, abs=1.0)
    if locked:
        assert res.lock_time_us == pytest.approx(0, abs=T_REF * 1e6)
    else:
        assert np.isnan(res.lock_time_us) and "spread" in res.reason


@pytest.mark.parametrize("ppm, locked", [(200, 0), (50, 1)])
def test_oscillator_frequency_error(ppm, locked):
    """The divider stays put but the oscillator runs PPM fast: 200 ppm fails, 50 ppm passes."""
    t = steps(T_RELEASE + 80 * T_REF, T_VCO / 50, seed=5)
    w = loop_wave(t, lambda x: 0 * x, osc_tau_of_t=lambda x: 0 * x, f_osc=(1 + ppm * 1e-6) / T_VCO)
    res = judge_lock_wave(w, T_RELEASE)
    assert res.ppm == pytest.approx(ppm, abs=0.5)
    assert res.locked == locked
    if not locked:
        assert "ppm" in res.reason and np.isnan(res.lock_time_us)


def warped_edges(period, count, start, err):
    """Edges t_j of a clock whose time error is ERR(t): t_j - err(t_j) = start + j * period."""
    base = start + period * np.arange(count)
    t = base.copy()
    for _ in range(20):
        t = base + err(t)
    return t


def test_lock_time_of_exponential_settling():
    a, tau, off = 1e-9, 300e-9, 0.768e-9
    err = lambda t: np.where(t > T_RELEASE, a * np.exp(-(t - T_RELEASE) / tau), a)   # noqa: E731
    t_end = 3e-6
    ref = T_REF * np.arange(int(t_end / T_REF)) + 1e-9
    osc = warped_edges(T_VCO, int(t_end / T_VCO), 1e-9 + off, err)
    div = osc[::N]
    res = judge_lock(ref, div, osc, T_RELEASE)
    # analytic: the offset spread over 64 edges (63 cycles) reaches 30 ps, and the window's
    # period error (64 cycles) reaches 100 ppm; the later of the two
    s_pp = tau * np.log(a * (1 - np.exp(-63 * T_REF / tau)) / 30e-12)
    s_f = tau * np.log(a * (1 - np.exp(-64 * T_REF / tau)) / (100e-6 * 64 * T_REF))
    assert s_pp > s_f > 0                      # the spread binds here; both are checked in the judge
    assert res.locked == 1
    assert abs(res.lock_time_us * 1e-6 - max(s_pp, s_f)) <= T_REF
    assert res.offset_ps == pytest.approx(off * 1e12, abs=0.5)


def test_dead_divider_is_unlocked_not_an_error():
    ref = T_REF * np.arange(100)
    osc = T_VCO * np.arange(100 * N)
    res = judge_lock(ref, np.array([]), osc, 0.0)
    assert res.locked == 0 and np.isnan(res.lock_time_us) and "divider" in res.reason


# ---------------------------------------------------------------- input that must fail
def test_too_short_record_raises():
    ref = T_REF * np.arange(60)
    with pytest.raises(MeasureError, match="too short"):
        judge_lock(ref, ref + 0.7e-9, T_VCO * np.arange(60 * N), 0.0)


def test_wrong_reference_period_raises():
    ref = 2 * T_REF * np.arange(100)
    with pytest.raises(MeasureError, match="period"):
        judge_lock(ref, ref, T_VCO * np.arange(200 * N), 0.0)


def good_file(tmp_path):
    t = steps(T_RELEASE + 70 * T_REF, T_VCO / 20, seed=6)
    w = loop_wave(t, lambda x: 0 * x)
    path = tmp_path / "w.txt"
    write_wrdata(path, t, {n: w[n] for n in ["v(ref)", "v(div)", "v(outp)", "v(outn)"]})
    return path


def test_good_file_reads(tmp_path):
    w = read_wrdata(good_file(tmp_path))
    assert "V(REF)" in w and w["v(div)"].size == w.time.size
    assert judge_lock_wave(w, T_RELEASE).locked == 1


def test_truncated_file_raises(tmp_path):
    path = good_file(tmp_path)
    raw = path.read_bytes()
    path.write_bytes(raw[: len(raw) - 30])                 # cut inside the last row
    with pytest.raises(MeasureError, match="truncated"):
        read_wrdata(path)
    path.write_bytes(raw[: raw.rfind(b"\n", 0, len(raw) - 1) + 40])   # cut after a few columns
    with pytest.raises(MeasureError, match="truncated"):
        read_wrdata(path)


def test_cut_at_a_row_end_is_too_short(tmp_path):
    path = good_file(tmp_path)
    raw = path.read_bytes()
    path.write_bytes(raw[: raw.find(b"\n", len(raw) // 2) + 1])          # half the rows, whole lines
    with pytest.raises(MeasureError, match="too short"):
        judge_lock_wave(read_wrdata(path), T_RELEASE)


def test_malformed_files_raise(tmp_path):
    path = good_file(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    cases = {
        "columns": lines[:5] + [" ".join(lines[5].split()[:-1]) + "\n"] + lines[6:],
        "not a number": lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:],
        "NaN": lines[:5] + [" ".join(["nan"] + lines[5].split()[1:]) + "\n"] + lines[6:],
        "header": lines[1:],
        "backwards": lines[:5] + [lines[7], lines[6]] + lines[8:],
    }
    for what, text in cases.items():
        path.write_text("".join(text))
        with pytest.raises(MeasureError):
            read_wrdata(path)
    path.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(path)


def test_missing_vector_raises(tmp_path):
    w = read_wrdata(good_file(tmp_path))
    with pytest.raises(MeasureError, match="no vector named"):
        judge_lock_wave(w, T_RELEASE, div="v(divout)")


def test_nan_in_memory_raises():
    t = np.linspace(0, 1e-9, 11)
    v = np.sin(t * 1e10)
    v[4] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        crossings(t, v, 0.0)
    with pytest.raises(MeasureError, match="NaN"):
        Waveform(t, {"v(a)": v})


# ---------------------------------------------------------------- phase noise to jitter (R-15, specification)
from measure import (check_stop, integrate_jitter, largest_tone, pm_tone_dbc, power_spectrum,  # noqa: E402
                     tone_dbc, tone_dbc_wave)

F0 = 4.0625e9


def test_jitter_of_a_synthetic_psd():
    """L(f) = -100 dBc/Hz flat to 1 MHz, then 1/f^2: S_phi = 2 L integrates in closed form to
    2 L0 [(1e6 - 1e4) + 1e6^2 (1/1e6 - 1/40e6)] over 10 kHz..40 MHz."""
    l0 = 1e-10
    want = np.sqrt(2 * l0 * ((1e6 - 1e4) + 1e12 * (1 / 1e6 - 1 / 40e6))) / (2 * np.pi * F0)
    f = np.union1d(np.geomspace(1e3, 1e8, 51), [1e6])    # coarse: the power-law rule is exact
    l = np.where(f <= 1e6, -100.0, -100.0 - 20 * np.log10(f / 1e6))
    assert integrate_jitter(f, l, F0) == pytest.approx(want, rel=1e-9)
    fd = np.linspace(1e3, 1e8, 2_000_001)                # dense table, trapezoid rule
    ld = np.where(fd <= 1e6, -100.0, -100.0 - 20 * np.log10(fd / 1e6))
    assert integrate_jitter(fd, ld, F0, method="linear") == pytest.approx(want, rel=1e-3)
    assert want * 1e15 == pytest.approx(776.6, abs=0.1)  # sqrt(3.93e-4) rad at 4.0625 GHz, by hand


def test_jitter_table_must_cover_the_band():
    f = np.geomspace(2e4, 1e8, 20)
    with pytest.raises(MeasureError, match="cover"):
        integrate_jitter(f, -100 + 0 * f, F0)
    with pytest.raises(MeasureError, match="cover"):
        integrate_jitter(np.geomspace(1e3, 3e7, 20), -100 + 0 * np.geomspace(1e3, 3e7, 20), F0)


def test_tone_of_known_level_from_a_waveform():
    """A 1 GHz carrier with a tone 43.2 dB below it 37 MHz away, sampled at a simulator's irregular steps."""
    fc, ft, dbc = 1e9, 1.037e9, -43.2
    t = steps(2e-6, 1 / fc / 40, seed=11)
    v = 0.5 * np.sin(2 * np.pi * fc * t) + 0.5 * 10 ** (dbc / 20) * np.sin(2 * np.pi * ft * t + 1.0)
    assert tone_dbc_wave(t, v, ft, fc, tstop=t[-1], fs=40 * fc) == pytest.approx(dbc, abs=0.2)
    f, p = power_spectrum(t, v, t[-1], fs=40 * fc)
    assert tone_dbc(f, p, ft, fc) == pytest.approx(dbc, abs=0.2)
    f_tone, msq = largest_tone(f, p, 1.01e9, 1.2e9)
    assert f_tone == pytest.approx(ft, abs=2 * (f[1] - f[0]))
    assert 10 * np.log10(msq / (0.5 ** 2 / 2)) == pytest.approx(dbc, abs=0.2)


def test_tone_in_a_phase_record():
    """phi = a cos(w t): each sideband at 20 log10(a/2) dBc."""
    fs = 156.25e6
    k = np.arange(1 << 16)
    a = 1e-3
    phi = a * np.cos(2 * np.pi * 3.1e6 * k / fs)
    f, p = power_spectrum(k / fs, phi, fs=fs)
    assert pm_tone_dbc(f, p, 3.1e6) == pytest.approx(20 * np.log10(a / 2), abs=0.05)


def test_tones_too_close_for_the_record_raise():
    t = np.linspace(0, 100e-9, 4001)
    v = np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(MeasureError, match="too short"):
        tone_dbc_wave(t, v, 1.02e9, 1e9, tstop=100e-9)


# ---------------------------------------------------------------- records cut at 90 % must fail
def cut(t, *vs, share=0.9):
    keep = t <= share * t[-1]
    return (t[keep],) + tuple(v[keep] for v in vs)


def test_waveform_reader_fails_on_a_record_cut_at_90pct(tmp_path):
    t = steps(T_RELEASE + 70 * T_REF, T_VCO / 20, seed=6)
    tstop = float(t[-1])
    w = loop_wave(t, lambda x: 0 * x)
    names = ["v(ref)", "v(div)", "v(outp)", "v(outn)"]
    path = tmp_path / "w.txt"
    write_wrdata(path, t, {n: w[n] for n in names})
    assert read_wrdata(path, tstop=tstop).tstop == tstop             # whole: reads
    tc, *vc = cut(t, *[w[n] for n in names])
    write_wrdata(path, tc, dict(zip(names, vc)))
    with pytest.raises(MeasureError, match="short of its stop time"):
        read_wrdata(path, tstop=tstop)
    with pytest.raises(MeasureError, match="short of its stop time"):
        Waveform(tc, dict(zip(names, vc)), tstop=tstop)
    v = np.sin(t * 1e9)
    assert np.isfinite(average(t, v, tstop=tstop))
    with pytest.raises(MeasureError, match="short of its stop time"):
        average(*cut(t, v), tstop=tstop)


def test_edge_readers_fail_on_a_record_cut_at_90pct():
    f = 156.25e6
    t = steps(200 / f, 1 / f / 200, seed=2)
    v = square(f * t, 0.02)
    tstop = float(t[-1])
    assert crossings(t, v, 0.6, tstop=tstop).size >= 199
    assert frequency(t, v, 0.6, tstop=tstop) == pytest.approx(f, rel=1e-6)
    tc, vc = cut(t, v)
    with pytest.raises(MeasureError, match="short of its stop time"):
        crossings(tc, vc, 0.6, tstop=tstop)
    with pytest.raises(MeasureError, match="short of its stop time"):
        frequency(tc, vc, 0.6, tstop=tstop)


def test_lock_readers_fail_on_a_record_cut_at_90pct(tmp_path):
    """The lock judgement passes on the whole record and raises on the same record cut at 90 %,
    whether the stop time comes with the call, with the Waveform, or with edge times."""
    t = steps(T_RELEASE + 100 * T_REF, T_VCO / 20, seed=4)
    tstop = float(t[-1])
    w = loop_wave(t, lambda x: 0 * x)
    names = ["v(ref)", "v(div)", "v(outp)", "v(outn)"]
    assert judge_lock_wave(w, T_RELEASE, tstop=tstop).locked == 1
    tc, *vc = cut(t, *[w[n] for n in names])
    wc = Waveform(tc, dict(zip(names, vc)))
    assert judge_lock_wave(wc, T_RELEASE).locked == 1      # without its stop time a cut record looks whole
    with pytest.raises(MeasureError, match="short of its stop time"):
        judge_lock_wave(wc, T_RELEASE, tstop=tstop)
    path = tmp_path / "cut.txt"
    write_wrdata(path, tc, dict(zip(names, vc)))
    with pytest.raises(MeasureError, match="short of its stop time"):
        judge_lock_wave(read_wrdata(path, tstop=tstop), T_RELEASE)
    ref = crossings(tc, wc["v(ref)"], 0.6, hysteresis=0.1)
    div = crossings(tc, wc["v(div)"], 0.6, hysteresis=0.1)
    osc = crossings(tc, wc["v(outp)"] - wc["v(outn)"], 0.0, hysteresis=0.02)
    with pytest.raises(MeasureError, match="cut short"):
        judge_lock(ref, div, osc, T_RELEASE, tstop=tstop)


def test_spectrum_reader_fails_on_a_record_cut_at_90pct():
    t = steps(2e-6, 1 / 1e9 / 40, seed=12)
    v = np.sin(2 * np.pi * 1e9 * t) + 1e-2 * np.sin(2 * np.pi * 1.05e9 * t)
    assert tone_dbc_wave(t, v, 1.05e9, 1e9, tstop=t[-1], fs=40e9) == pytest.approx(-40, abs=0.2)
    with pytest.raises(MeasureError, match="short of its stop time"):
        tone_dbc_wave(*cut(t, v), 1.05e9, 1e9, tstop=t[-1], fs=40e9)
    with pytest.raises(MeasureError, match="short of its stop time"):
        check_stop(*cut(t), t[-1], "test")
