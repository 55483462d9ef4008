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


def test_corner_of_a_known_profile():
    """White a/f^2 and a slow part b/f^3 meet at f = b/a: inside the table, below it (extended), above it."""
    f = f2sweep.F_L
    white = 10 * np.log10(1e-12 / f ** 2)
    for fc in (3e3, 47e3, 2.2e6):
        c, where = f2sweep.corner_1f3(f, white, 10 * np.log10(1e-12 * fc / f ** 3))
        assert where == "in" and c == pytest.approx(fc, rel=1e-3)
    c, where = f2sweep.corner_1f3(f, white, 10 * np.log10(1e-12 * 300.0 / f ** 3))
    assert where == "below" and c == pytest.approx(300.0, rel=1e-3)
    c, where = f2sweep.corner_1f3(f, white, 10 * np.log10(1e-12 * 1e9 / f ** 3))
    assert where == "above" and c == pytest.approx(1e8)


def test_pn_with_flicker_adds_k_squared_s_over_2f2():
    f = f2sweep.F_L
    s = 1e-17 * 1e5 / f                      # (3.2 nV/rtHz at 100 kHz) flicker on a node
    l = f2sweep.pn_with_flicker(f, -300.0, [(80e6, s)])
    assert np.allclose(10 ** (l / 10), 80e6 ** 2 * s / (2 * f ** 2), rtol=1e-9)
    l2 = f2sweep.pn_with_flicker(f, -120.0, [(80e6, s), (-40e6, 4 * s)])
    want = 1e-12 * (1e6 / f) ** 2 + (80e6 ** 2 + 40e6 ** 2 * 4) * s / (2 * f ** 2)
    assert np.allclose(10 ** (l2 / 10), want, rtol=1e-9)


def test_step_sources_in_the_netlist():
    core = """.subckt vco_core la lb ct vg vt vss
XM1 la ga s vss sg13_lv_nmos w=320u l=0.13u ng=80
XM2 lb gb s vss sg13_lv_nmos w=320u l=0.13u ng=80
XMT s vt vss vss sg13_lv_nmos w=300u l=0.25u ng=60
.ends vco_core
"""
    ports, pair = f2sweep.pair_info(core)
    out = f2sweep.flicker_netlist(core, pair)
    assert "XM1 la fl_g1n s vss" in out and "vfl_m1 fl_g1n ga dc {fl_g1+fl_vg}" in out
    assert "XM2 lb fl_g2n s vss" in out and "vfl_m2 fl_g2n gb dc {fl_vg}" in out
    assert "XMT s fl_vtn vss vss" in out and "vfl_mt fl_vtn vt dc {fl_vt}" in out
    lv = f2sweep.flicker_level("XHDR vdd ib_hdr en ct rdy vss vco_header\n")
    assert "XHDR vdd ib_hdr en fl_cth rdy vss vco_header" in lv and "vfl_dd ct fl_cth dc {fl_dd}" in lv
    assert f2sweep.fl_params("vdd") == f".param fl_g1=0 fl_vg=0 fl_vt=0 fl_dd={f2sweep.FL_DV:g}"
    with pytest.raises(spice.SimError):
        f2sweep.flicker_level("* no header here\n")


def test_freq_lsq_reads_a_known_frequency():
    t = steps(20e-9, 5e-12, 4)
    vd = 0.8 * np.sin(2 * np.pi * F0 * t + 0.4)
    tc, sg = f2sweep.crossings(t, vd)
    assert f2sweep.freq_lsq(tc, sg, 5e-9, 7e-9) == pytest.approx(F0, rel=2e-6)
    with pytest.raises(spice.SimError):
        f2sweep.freq_lsq(tc, sg, 5e-9, 5.5e-9)


def test_repeat_figures_are_the_reads_differences():
    """The code read twice: |L(1 MHz)| and |L(100 kHz)| differences between its two reads, either order."""
    l1m = [-120.0, -121.30, -121.05, -121.42]          # three codes, then the repeat of the second
    l100k = [-95.0, -96.10, -95.70, -96.01]
    r = f2sweep.repeat_figures(l1m, l100k, 1, 3)
    assert r["l1m_db"] == pytest.approx(0.12) and r["l100k_db"] == pytest.approx(0.09)
    assert f2sweep.repeat_figures(l1m, l100k, 3, 1) == pytest.approx(r)
    with pytest.raises(spice.SimError):
        f2sweep.repeat_figures(l1m[:3] + [float("nan")], l100k, 1, 3)


def test_kept_figures_distances_and_gains():
    """The kept code against a sweep whose lowest L(1 MHz) is at code 20 and lowest L(100 kHz) at 10."""
    codes = list(range(32))
    c = np.array(codes, dtype=float)
    r = dict(codes=codes, pn1m_dbc=list(-120.0 + 0.01 * (c - 20) ** 2),
             pn100k_dbc=list(-95.0 + 0.02 * (c - 10) ** 2), best_code=20, best_code_100k=10)
    k = f2sweep.kept_figures(r, 16)
    assert k["kept_to_best_codes"] == 4 and k["kept_to_best_100k_codes"] == 6
    assert k["cal_loss_db"] == pytest.approx(0.16) and k["cal_loss_100k_db"] == pytest.approx(0.72)
    assert k["cal_gain_db"] == pytest.approx(4.0 - 0.16)           # the worst L(1 MHz) at code 0
    assert k["cal_gain_100k_db"] == pytest.approx(8.82 - 0.72)     # the worst L(100 kHz) at code 31
    k = f2sweep.kept_figures(r, 20)
    assert k["kept_to_best_codes"] == 0 and k["cal_loss_db"] == 0.0
    with pytest.raises(spice.SimError):
        f2sweep.kept_figures(r, 40)
    with pytest.raises(spice.SimError):
        f2sweep.kept_figures(dict(r, pn100k_dbc=[float("nan")] * 32), 16)


def test_f2sweep_does_not_import_the_model_bench():
    """One way down (design review R4-7): model_run uses f2sweep, never the reverse."""
    import ast
    tree = ast.parse(pathlib.Path(f2sweep.__file__).read_text())
    names = {a.name.split(".")[0] for n in ast.walk(tree) if isinstance(n, (ast.Import, ast.ImportFrom))
             for a in n.names} | {(n.module or "").split(".")[0] for n in ast.walk(tree) if isinstance(n, ast.ImportFrom)}
    assert "f2sweep" not in names and "model_run" not in names


def test_a_big_vtune_step_settles_longer():
    """The first code and the repeat step vtune by ~0.1 V: they settle T_KV (5 tau of the varactor feed)."""
    assert f2sweep.settle(0.607, 0.600, f2sweep.T2_SETTLE) == f2sweep.T2_SETTLE
    assert f2sweep.settle(0.600, 0.708, f2sweep.T2_SETTLE) == f2sweep.T_KV
    assert f2sweep.settle(0.503, 0.600, f2sweep.T3_SETTLE) == f2sweep.T_KV
