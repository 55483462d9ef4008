"""Tests of the loop model (model/) against closed forms: a second-order type II loop's bandwidth,
phase margin and step response, known jitter integrals (a loop's, and a free-running oscillator's
with flicker), the oscillator's L(f) table, the MASH's noise shaping and its bit-true match with
rtl/mash111.sv, the pump curve's lock point, the spur reader and the step agreement.

The circuit figures here are test defaults only: the architecture's start values, and a second-order
loop made of them by shrinking C2 and C3 until their poles leave the band."""
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest
import scipy.signal

from model import loop, mash, noise, timedomain

ROOT = pathlib.Path(__file__).resolve().parents[1]
F_REF = 156.25e6

# the architecture's start values (section "Blocks, ports and budgets", lpf row)
START = dict(f_ref=F_REF, n=26.0, icp=100e-6, r1=11.5e3, c1=41e-12, c2=2.4e-12, r3=1.6e3, r_feed=2e3,
             c3=1.4e-12, kvco=200e6)


def second_order(icp=100e-6, kvco=200e6, n=26.0, r1=11.5e3, c1=41e-12):
    """R1 + C1 alone: C2 and C3 a millionth of C1, R3 and the feed 1 Ohm (poles above 300 GHz)."""
    return dict(f_ref=F_REF, n=n, icp=icp, r1=r1, c1=c1, c2=c1 * 1e-6, r3=0.5, r_feed=0.5, c3=c1 * 1e-6, kvco=kvco)


def closed_form(p):
    """G = K (1 + s tau)/s^2, K = Icp Kvco/(N C1), tau = R1 C1: wn, zeta, crossover, PM, -3 dB."""
    k = p["icp"] * p["kvco"] / (p["n"] * p["c1"])
    tau = p["r1"] * p["c1"]
    wn = np.sqrt(k)
    zeta = tau * wn / 2
    wc = np.sqrt((k ** 2 * tau ** 2 + np.sqrt(k ** 4 * tau ** 4 + 4 * k ** 2)) / 2)
    pm = np.degrees(np.arctan(wc * tau))
    a = 2 * zeta ** 2 + 1
    w3 = wn * np.sqrt(a + np.sqrt(a ** 2 + 1))
    return dict(wn=wn, zeta=zeta, fc=wc / 2 / np.pi, pm=pm, f3=w3 / 2 / np.pi)


# ---------------------------------------------------------------- bandwidth and phase margin
@pytest.mark.parametrize("gain", [1.0, 1.29, 1 / 1.33, 0.1])
def test_second_order_bw_and_pm(gain):
    p = second_order(kvco=200e6 * gain)
    cf = closed_form(p)
    assert loop.bw_3db_hz(p, "s") == pytest.approx(cf["f3"], rel=1e-3)
    assert loop.crossover_hz(p, "s") == pytest.approx(cf["fc"], rel=1e-3)
    assert loop.phase_margin_deg(p, "s") == pytest.approx(cf["pm"], abs=0.05)


@pytest.mark.parametrize("gain", [1.0, 0.3])
def test_second_order_sampled_tends_to_the_closed_form(gain):
    """The sampled loop departs from the continuous one as f_ref/BW falls (with no C2, each charge
    moves the oscillator's phase at once through R1: 3 % in BW at f_ref/BW = 90); a slow loop
    (f_ref/BW ~ 500) meets the closed form within 1 %."""
    p = second_order(icp=10e-6 * gain, kvco=40e6, r1=30e3)
    cf = closed_form(p)
    assert F_REF / cf["f3"] > 400
    assert loop.bw_3db_hz(p, "z") == pytest.approx(cf["f3"], rel=0.01)
    assert loop.crossover_hz(p, "z") == pytest.approx(cf["fc"], rel=0.01)
    assert loop.phase_margin_deg(p, "z") == pytest.approx(cf["pm"], abs=0.5)


def test_sampled_and_continuous_agree_with_c2():
    """With the start values' C2 and C3 the charge is smoothed before it reaches the oscillator:
    the sampled and continuous loops agree within 0.5 % in BW and 0.2 deg in PM."""
    p = dict(START)
    assert loop.bw_3db_hz(p, "z") == pytest.approx(loop.bw_3db_hz(p, "s"), rel=0.005)
    assert loop.phase_margin_deg(p, "z") == pytest.approx(loop.phase_margin_deg(p, "s"), abs=0.2)


def test_python_control_agrees():
    """The hand-evaluated gains against python-control's own margins and frequency responses."""
    import control
    p = dict(START)
    gm, pm, *_ = control.stability_margins(control.frd(loop.open_loop_ss(p), np.geomspace(1e5, 5e8, 4000)))
    assert pm == pytest.approx(loop.phase_margin_deg(p, "s"), abs=0.05)
    f = np.geomspace(1e4, 7e7, 7)
    z = loop.open_loop_z(p)
    assert np.allclose(z(np.exp(2j * np.pi * f / F_REF)).ravel(), loop.loop_gain_z(p, f), rtol=1e-6)
    s = loop.open_loop_ss(p)
    assert np.allclose(s(2j * np.pi * f).ravel(), loop.loop_gain(p, f), rtol=1e-6)


def test_start_values_match_the_review():
    """The architecture's start values give 2.10 MHz and 55 deg (review of the revised plan, RP-2)."""
    p = dict(START)
    assert loop.bw_3db_hz(p) == pytest.approx(2.10e6, rel=0.01)
    assert loop.phase_margin_deg(p) == pytest.approx(55.0, abs=0.5)
    hi = loop.with_gain(p, kvco=200e6 * 1.29)
    assert 53.0 <= loop.phase_margin_deg(hi) <= 54.0


def test_sweep_min_max():
    p = dict(START)
    r = loop.sweep(p, [0.9 * 1.15, 1.15, 1.1 * 1.15], [170e6, 200e6, 230e6], [25.6, 26.56])
    assert len(r["points"]) == 18
    bws = [row[3] for row in r["points"]]
    assert r["bw_min_hz"] == min(bws) and r["bw_max_hz"] == max(bws)
    # the lowest gain point is the lowest bandwidth
    lo = loop.with_gain(p, 0.9 * 1.15, 170e6, 26.56)
    assert r["bw_min_hz"] == pytest.approx(loop.bw_3db_hz(lo), rel=1e-9)


def test_missing_parameter_raises():
    p = dict(START)
    del p["c3"]
    with pytest.raises(KeyError):
        loop.bw_3db_hz(p)
    with pytest.raises(ValueError):
        loop.bw_3db_hz(dict(START, kvco=-1))


# ---------------------------------------------------------------- step response
def test_step_response_of_a_second_order_loop():
    """Phase error after a reference step: e(t)/e(0) = exp(-zeta wn t)(cos wd t - zeta/sqrt(1-zeta^2) sin wd t)
    for G = K(1 + s tau)/s^2 (zeta < 1). A slow loop (f_ref/BW ~ 500) so the sampling is negligible."""
    p = second_order(icp=10e-6, kvco=40e6, r1=30e3)
    cf = closed_form(p)
    assert cf["zeta"] < 1
    t, r = timedomain.step_response(p, 100e-12, 3000)
    wd = cf["wn"] * np.sqrt(1 - cf["zeta"] ** 2)
    exact = np.exp(-cf["zeta"] * cf["wn"] * t) * (np.cos(wd * t) - cf["zeta"] / np.sqrt(1 - cf["zeta"] ** 2)
                                                    * np.sin(wd * t))
    assert r[0] == pytest.approx(1.0)
    assert np.sqrt(np.mean((r - exact) ** 2)) < 0.01


def test_time_run_equals_the_z_closed_loop():
    """The time-domain engine (linear pump) and python-control's z-domain loop give one response."""
    import control
    p = dict(START)
    t, r = timedomain.step_response(p, 50e-12, 400)
    lz = loop.open_loop_z(p)
    err = control.feedback(control.tf([1], [1], lz.dt), lz)          # E = 1/(1 + L) theta_ref
    _, y = control.forced_response(err, T=np.arange(400) * lz.dt, U=np.ones(400))
    assert np.max(np.abs(r - np.ravel(y))) < 1e-9


def test_step_err_pct():
    p = dict(START)
    t, r = timedomain.step_response(p, 100e-12, 600)
    step, e_lock = 100e-12, 600e-12
    t_pre = -np.arange(1, 33)[::-1] / F_REF
    tm = np.concatenate([t_pre, t])
    em = np.concatenate([np.full(32, e_lock), e_lock - r * step])
    assert timedomain.step_err_pct(p, tm, em, step, t_window=3e-6) < 1e-6
    # a loop 30 % faster disagrees by a known amount; the figure is its rms difference
    q = loop.with_gain(p, kvco=1.3 * 200e6)
    _, rq = timedomain.step_response(q, 100e-12, 600)
    em_q = np.concatenate([np.full(32, e_lock), e_lock - rq * step])
    want = 100 * np.sqrt(np.mean((rq[:469] - r[:469]) ** 2))
    assert timedomain.step_err_pct(p, tm, em_q, step, t_window=3e-6) == pytest.approx(want, rel=1e-6)
    cut = int(0.9 * tm.size)                       # 3.2 us of a 3.84 us record
    assert timedomain.step_err_pct(p, tm, em, step, t_window=3.5e-6) < 1e-6
    with pytest.raises(ValueError, match="short"):
        timedomain.step_err_pct(p, tm[:cut], em[:cut], step, t_window=3.5e-6)


# ---------------------------------------------------------------- jitter
def test_known_jitter_integral():
    """A flat reference-side floor S0 through the second-order loop: the output's phase variance is
    N^2 S0 B_L with the loop's noise bandwidth B_L = (wn/2)(zeta + 1/(4 zeta)) (Hz, one-sided)."""
    p = second_order()
    cf = closed_form(p)
    l_div = -150.0
    nz = dict(i_n=0.0, temp_k=300.0, pn1m_dbc=-300.0, pn_hdr_1m_dbc=None, div_floor_dbc=l_div)
    f = np.geomspace(1.0, 1e11, 4001)
    s = noise.sources(p, nz, f)["div"]
    f0 = p["n"] * F_REF
    bl = cf["wn"] / 2 * (cf["zeta"] + 1 / (4 * cf["zeta"]))
    tail = (2 * cf["zeta"] * cf["wn"]) ** 2 / (4 * np.pi ** 2 * f[-1])       # beyond f[-1], |H|^2 ~ (2 zeta wn/w)^2
    want = np.sqrt(p["n"] ** 2 * 2 * 10 ** (l_div / 10) * (bl - f[0] - tail)) / (2 * np.pi * f0)
    assert noise.jitter_s(f, s, f0, f[0], f[-1]) == pytest.approx(want, rel=2e-3)


def test_spectrum_source_of_known_integral():
    """A divider spectrum (noise["div_table"]) that is flat over 1 kHz..100 MHz, extended beyond its ends
    by its end decades' slope (0 dB), gives the closed form N^2 S0 B_L of the flat floor; a white pump
    table gives the single figure's jitter exactly, and a pump table i0^2 (1 + f_c/f) (flicker, table of
    21 points) gives the integral of |T_icp|^2 i0^2 (1 + f_c/f) taken by quadrature on the function."""
    import scipy.integrate
    p = second_order()
    cf = closed_form(p)
    l_div = -150.0
    nz = dict(i_n=0.0, temp_k=300.0, pn1m_dbc=-300.0, pn_hdr_1m_dbc=None, div_floor_dbc=-300.0,
              div_table=dict(f_hz=[1e3, 1e5, 1e8], l_dbc=[l_div] * 3))
    f = np.geomspace(1.0, 1e11, 4001)
    s = noise.sources(p, nz, f)["div"]
    f0 = p["n"] * F_REF
    bl = cf["wn"] / 2 * (cf["zeta"] + 1 / (4 * cf["zeta"]))
    tail = (2 * cf["zeta"] * cf["wn"]) ** 2 / (4 * np.pi ** 2 * f[-1])
    want = np.sqrt(p["n"] ** 2 * 2 * 10 ** (l_div / 10) * (bl - f[0] - tail)) / (2 * np.pi * f0)
    assert noise.jitter_s(f, s, f0, f[0], f[-1]) == pytest.approx(want, rel=2e-3)

    q = dict(START)
    i0, f_c = 3e-12, 200e3
    ft = np.geomspace(1e3, 1e8, 21)
    white = dict(i_n=i0, temp_k=300.0, pn1m_dbc=-300.0, pn_hdr_1m_dbc=None, div_floor_dbc=-300.0)
    table = dict(white, i_n=0.0, i_n2_f=dict(f_hz=ft.tolist(), s=[i0 ** 2] * ft.size))
    fj = noise.offsets()
    f0 = q["n"] * F_REF
    j_white = noise.jitter_s(fj, noise.sources(q, white, fj)["pump"], f0)
    assert noise.jitter_s(fj, noise.sources(q, table, fj)["pump"], f0) == pytest.approx(j_white, rel=1e-9)
    flick = dict(table, i_n2_f=dict(f_hz=ft.tolist(), s=(i0 ** 2 * (1 + f_c / ft)).tolist()))
    got = noise.jitter_s(fj, noise.sources(q, flick, fj)["pump"], f0)
    t2 = lambda x: float(np.abs(loop.transfer(q, np.array([x]), "i_cp"))[0] ** 2) * i0 ** 2 * (1 + f_c / x)  # noqa: E731
    area = sum(scipy.integrate.quad(lambda u: t2(np.exp(u)) * np.exp(u), np.log(a), np.log(b), epsabs=0,
                                    epsrel=1e-8)[0] for a, b in zip(fj[:-1:200], fj[200::200]))
    assert got == pytest.approx(np.sqrt(area) / (2 * np.pi * f0), rel=2e-3)
    assert got > 1.05 * j_white                               # the flicker counts in the band


def test_density_table_interpolates_log_log():
    """A table of a power law gives that law between its points and beyond its ends (its end decades'
    slopes); a density that is zero or negative, a table of one point or offsets out of order raise."""
    ft = [1e3, 1e4, 1e6, 1e8]
    law = lambda f: 1e-22 * (1e3 / np.asarray(f)) ** 0.8                 # noqa: E731
    t = dict(f_hz=ft, s=law(ft).tolist())
    fq = np.array([300.0, 2e3, 5.5e4, 3.3e7, 1e9])
    assert np.allclose(noise.density(fq, t, "test"), law(fq), rtol=1e-9)
    two = dict(f_hz=[1e3, 1e5, 1e8], s=[1e-20, 1e-22, 1e-22])             # -20 dB a decade, then flat
    assert noise.density(1e4, two, "test") == pytest.approx(1e-21, rel=1e-9)
    assert noise.density(1e2, two, "test") == pytest.approx(1e-19, rel=1e-9)
    assert noise.density(1e9, two, "test") == pytest.approx(1e-22, rel=1e-9)
    for bad in (dict(f_hz=ft, s=[1e-22, 0.0, 1e-22, 1e-22]), dict(f_hz=ft, s=[1e-22, -1e-22, 1e-22, 1e-22]),
                dict(f_hz=[1e3], s=[1e-22]), dict(f_hz=[1e4, 1e3], s=[1e-22, 1e-22])):
        with pytest.raises(ValueError):
            noise.density(1e6, bad, "test")


def test_incomplete_noise_record_fails(tmp_path):
    """spice.noise_record reads a whole .noise sweep; a record cut short, one with a zero or NaN density,
    one on other offsets, or no file at all raises SimError: a check that can't run fails, never a zero."""
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import spice
    f = spice.noise_sweep()
    d = np.column_stack([f, np.full(f.size, 3e-12)])
    good = tmp_path / "good.txt"
    np.savetxt(good, d)
    fr, s = spice.noise_record(good)
    assert np.allclose(fr, f) and np.allclose(s, 9e-24)
    cases = dict(short=d[: f.size - 5], zero=np.where(np.arange(f.size)[:, None] == 7, [f[7], 0.0], d),
                 nan=np.where(np.arange(f.size)[:, None] == 3, [f[3], np.nan], d),
                 other=np.column_stack([f * 1.5, d[:, 1]]), empty=np.zeros((0, 2)))
    for name, rec in cases.items():
        path = tmp_path / f"{name}.txt"
        np.savetxt(path, rec)
        with pytest.raises(spice.SimError):
            spice.noise_record(path)
    with pytest.raises(spice.SimError):
        spice.noise_record(tmp_path / "missing.txt")


def test_pump_cycle_average_per_offset():
    """benches/model_run.py's pump_i_n2: the four states' spectra averaged by duty at every offset; a
    state missing or a negative average raises."""
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import model_run
    f = np.array([1e3, 1e6, 1e8])
    sn = dict(idle=(f, np.array([4.0, 1.0, 1.0])), up=(f, np.array([40.0, 10.0, 10.0])),
              dn=(f, np.array([80.0, 20.0, 20.0])), both=(f, np.array([100.0, 30.0, 30.0])))
    t_ref = 1 / F_REF
    fo, s = model_run.pump_i_n2(sn, 0.15 * t_ref, 0.03 * t_ref)
    assert np.allclose(s, [4 + 36 * 0.15 + 96 * 0.03, 1 + 9 * 0.15 + 29 * 0.03, 1 + 9 * 0.15 + 29 * 0.03])
    _, s_dn = model_run.pump_i_n2(sn, -0.15 * t_ref, 0.0)
    assert np.allclose(s_dn, [4 + 76 * 0.15, 1 + 19 * 0.15, 1 + 19 * 0.15])
    with pytest.raises(ValueError):
        model_run.pump_i_n2({k: v for k, v in sn.items() if k != "both"}, 0.1 * t_ref, 0.0)
    with pytest.raises(ValueError):
        model_run.pump_i_n2(dict(sn, both=(f, np.array([-1e3, 0.0, 0.0]))), 0.1 * t_ref, 0.5 * t_ref)


def test_divider_edge_and_timing_psd():
    """benches/model_run.py's edge_at on a ramp of known slope (0 to 1.2 V in 100 ps: 12 V/ns, the
    crossing at 50 ps, 40 ps after leaving 10 % of the swing), a node that does not swing raising; and
    edge_timing_psd: a white S_i gives S_w t_w / (I^2 f_div), a flicker excess adds (S_i - S_w) t_w^2 / I^2."""
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import model_run
    import spice
    t = np.linspace(0, 400e-12, 4001)
    v = np.clip((t - 100e-12) * 12e9, 0, 1.2)
    tc, sr, t_w = model_run.edge_at(t, v, 1.2, True, 400e-12, 200e-12)
    assert tc == pytest.approx(150e-12, abs=1e-15) and sr == pytest.approx(12e9, rel=1e-6)
    assert t_w == pytest.approx(40e-12, rel=1e-6)
    with pytest.raises(spice.SimError):
        model_run.edge_at(t, 0.55 + 0.1 * v, 1.2, True, 400e-12, 200e-12)
    with pytest.raises(spice.SimError):
        model_run.edge_at(t, v, 1.2, False, 400e-12, 200e-12)           # no falling edge
    s_w, t_w, i_sw, f_div = 1e-22, 30e-12, 400e-6, F_REF
    white = model_run.edge_timing_psd(np.full(5, s_w), t_w, i_sw, f_div)
    assert np.allclose(white, s_w * t_w / (i_sw ** 2 * f_div))
    fl = model_run.edge_timing_psd(np.array([1e-18, 1e-20, s_w]), t_w, i_sw, f_div)
    assert fl[0] == pytest.approx((1e-18 - s_w) * t_w ** 2 / i_sw ** 2 + white[0])


def test_oscillator_noise_is_high_passed():
    """Far above the bandwidth the oscillator's own phase noise passes unchanged; far below it is
    suppressed by |1 + G|^2."""
    p = dict(START)
    nz = dict(i_n=0.0, temp_k=300.0, pn1m_dbc=-117.0, pn_hdr_1m_dbc=None, div_floor_dbc=-300.0)
    f = np.array([1e4, 1e8])
    s = noise.sources(p, nz, f)["osc"]
    l_free = noise.osc_pn_dbc(f, -117.0)
    assert 10 * np.log10(s[1] / 2) == pytest.approx(l_free[1], abs=0.1)
    g = loop.loop_gain(p, f[:1])
    assert 10 * np.log10(s[0] / 2) == pytest.approx(l_free[0] - 20 * np.log10(np.abs(1 + g[0])), abs=0.01)


def test_header_adds_in_power():
    assert noise.osc_pn_dbc(1e6, -120, -120) == pytest.approx(-120 + 10 * np.log10(2))
    assert noise.osc_pn_dbc(2e6, -120) == pytest.approx(-120 - 20 * np.log10(2))


def test_fom():
    # -117 dBc/Hz at 1 MHz from 4.0625 GHz at 16 mW: -117 - 72.175 + 12.041
    assert noise.fom_db(-117, 1e6, 4.0625e9, 16e-3) == pytest.approx(-117 - 20 * np.log10(4062.5) + 10 * np.log10(16))


def test_resistor_fm_noise():
    """4kTR on the control node: L(f) = Kvco^2 4kTR / (2 f^2)."""
    l = noise.resistor_fm_pn_dbc(1e6, 2e3, 200e6, 300.0)
    assert l == pytest.approx(10 * np.log10(200e6 ** 2 * 4 * 1.380649e-23 * 300 * 2e3 / 2e12))



# ---------------------------------------------------------------- the oscillator's L(f) table (flicker)
# This design's scale: f0 4.0625 GHz; white FM noise B/f^2 at -118 dBc/Hz at 1 MHz; upconverted flicker
# A/f^3 meeting it at a 100 kHz corner (A/f^3 = B/f^2 at f = A/B); the oscillator sweep's table holds
# L(f) at 20 points a decade over 1 kHz..100 MHz.
F0 = 4.0625e9
B_WHITE = 10 ** (-118 / 10) * 1e12             # L = B/f^2: -118 dBc/Hz at 1 MHz
A_FLICKER = B_WHITE * 1e5                      # L = A/f^3: the corner A/B at 100 kHz
F_TAB = np.geomspace(1e3, 1e8, 101)            # 20 points a decade


def flicker_pn(f):
    return 10 * np.log10(A_FLICKER / f ** 3)


def mixed_pn(f):
    return 10 * np.log10(A_FLICKER / f ** 3 + B_WHITE / f ** 2)


def pn_table(fun, f=F_TAB):
    return dict(f_hz=f.tolist(), l_dbc=fun(f).tolist())


def test_jitter_of_a_1_over_f3_profile():
    """L = A/f^3, S_phi = 2 L: integral of 2 A f^-3 over [f1, f2] is [-A f^-2] = A (f1^-2 - f2^-2); a power
    law between table points is what the loglog integration assumes, so it is exact."""
    f1, f2 = 10e3, 40e6
    s_phi = 2 * 10 ** (flicker_pn(F_TAB) / 10)
    want = np.sqrt(A_FLICKER * (f1 ** -2 - f2 ** -2)) / (2 * np.pi * F0)
    assert noise.jitter_s(F_TAB, s_phi, F0, f1, f2) == pytest.approx(want, rel=1e-3)


def test_jitter_of_a_flicker_and_white_profile():
    """L = A/f^3 + B/f^2, S_phi = 2 A f^-3 + 2 B f^-2; over [f1, f2]
        integral of 2 A f^-3 = [-A f^-2]    = A (f1^-2 - f2^-2)
        integral of 2 B f^-2 = [-2 B f^-1]  = 2 B (1/f1 - 1/f2)
    so sigma_t = sqrt(A (f1^-2 - f2^-2) + 2 B (1/f1 - 1/f2)) / (2 pi f0). The sum is no power law
    between table points: at 20 points a decade the loglog integration is within 0.1 %."""
    f1, f2 = 10e3, 40e6
    s_phi = 2 * 10 ** (mixed_pn(F_TAB) / 10)
    area = A_FLICKER * (f1 ** -2 - f2 ** -2) + 2 * B_WHITE * (1 / f1 - 1 / f2)
    want = np.sqrt(area) / (2 * np.pi * F0)
    assert noise.jitter_s(F_TAB, s_phi, F0, f1, f2) == pytest.approx(want, rel=1e-3)
    # the flicker counts: the white part alone is well short of it
    assert np.sqrt(2 * B_WHITE * (1 / f1 - 1 / f2)) / (2 * np.pi * F0) < 0.6 * want


def test_osc_table_interpolates_and_extends():
    """Between points the table reads as a power law: exact for A/f^3, within 0.005 dB for A/f^3 + B/f^2
    at the geometric midpoints; beyond its ends it goes on with the slope of its first and last decade."""
    mid = np.sqrt(F_TAB[:-1] * F_TAB[1:])
    assert np.allclose(noise.osc_table_pn_dbc(F_TAB, pn_table(flicker_pn)), flicker_pn(F_TAB), rtol=0, atol=1e-9)
    assert np.allclose(noise.osc_table_pn_dbc(mid, pn_table(flicker_pn)), flicker_pn(mid), rtol=0, atol=1e-9)
    tab = pn_table(mixed_pn)
    assert np.max(np.abs(noise.osc_table_pn_dbc(mid, tab) - mixed_pn(mid))) < 0.005
    assert noise.osc_table_pn_dbc(1e5, tab) == pytest.approx(mixed_pn(1e5), abs=1e-9)
    # below: the first decade's slope, 1 kHz..10 kHz (near -30 dB a decade); above: the last's, 10..100 MHz
    lo = mixed_pn(1e4) - mixed_pn(1e3)
    hi = mixed_pn(1e8) - mixed_pn(1e7)
    assert -30 < lo < -29 and -21 < hi < -20
    f_out = np.array([100.0, 500.0, 3e8, 1e9])
    want = np.array([mixed_pn(1e3) + lo * np.log10(100 / 1e3), mixed_pn(1e3) + lo * np.log10(500 / 1e3),
                     mixed_pn(1e8) + hi * np.log10(3e8 / 1e8), mixed_pn(1e8) + hi])
    assert np.allclose(noise.osc_table_pn_dbc(f_out, tab), want, rtol=0, atol=1e-9)
    assert noise.osc_table_pn_dbc(100.0, pn_table(flicker_pn)) == pytest.approx(flicker_pn(100.0), abs=1e-9)
    # a table shorter than a decade: the slope of the whole table at both ends
    short = dict(f_hz=[1e6, 3e6], l_dbc=[-118.0, -128.0])
    slope = -10 / np.log10(3)
    assert noise.osc_table_pn_dbc(1e5, short) == pytest.approx(-118 - slope, abs=1e-9)
    assert noise.osc_table_pn_dbc(3e7, short) == pytest.approx(-128 + slope, abs=1e-9)


@pytest.mark.parametrize("table", [
    dict(f_hz=[1e3, 1e4, 1e4, 1e5], l_dbc=[-80, -110, -110, -130]),       # not strictly increasing
    dict(f_hz=[1e5, 1e4, 1e3], l_dbc=[-130, -110, -80]),                  # decreasing
    dict(f_hz=[1e6], l_dbc=[-118]),                                       # one point
    dict(f_hz=[1e3, 1e4, 1e5], l_dbc=[-80, float("nan"), -130]),         # NaN
    dict(f_hz=[1e3, 1e4, 1e5], l_dbc=[-80, -110, -float("inf")]),        # an empty bin as -inf
    dict(f_hz=[1e3, 1e4, float("inf")], l_dbc=[-80, -110, -130]),        # infinite offset
    dict(f_hz=[0.0, 1e4, 1e5], l_dbc=[-80, -110, -130]),                 # zero offset
    dict(f_hz=[1e3, 1e4, 1e5], l_dbc=[-80, -110]),                       # lengths differ
])
def test_osc_table_bad_raises(table):
    with pytest.raises(ValueError):
        noise.osc_table_pn_dbc(1e6, table)


def test_sources_osc_from_table():
    """With osc_table the osc term is |T_w|^2 (2 pi f)^2 2 L(f) with L from the table, and neither the
    core's nor the header's 1 MHz figure is added (a header at -100 dBc/Hz would stand 18 dB over it);
    the other sources are the old path's."""
    p = dict(START)
    old = dict(i_n=3e-12, temp_k=300.0, pn1m_dbc=-118.0, pn_hdr_1m_dbc=-100.0, div_floor_dbc=-150.0)
    nz = dict(old, osc_table=pn_table(mixed_pn))
    f = F_TAB[(F_TAB >= 1e4) & (F_TAB <= 4e7)]                      # table points in the band
    s = noise.sources(p, nz, f)
    want = np.abs(loop.transfer(p, f, "w_vco")) ** 2 * (2 * np.pi * f) ** 2 * 2 * 10 ** (mixed_pn(f) / 10)
    assert np.allclose(s["osc"], want, rtol=1e-9, atol=0)
    mid = np.sqrt(f[:-1] * f[1:])                                    # between points: the power-law reading
    want = np.abs(loop.transfer(p, mid, "w_vco")) ** 2 * (2 * np.pi * mid) ** 2 * 2 * 10 ** (mixed_pn(mid) / 10)
    assert np.allclose(noise.sources(p, nz, mid)["osc"], want, rtol=1.2e-3, atol=0)
    s_old = noise.sources(p, old, f)
    for k in ("pump", "r1", "r3", "div"):
        assert np.array_equal(s[k], s_old[k]), k
    far = f > 20e6                                                   # far above BW: T_w passes L unchanged
    assert np.all(s_old["osc"][far] > 30 * s["osc"][far])

# ---------------------------------------------------------------- the MASH
def test_mash_noise_shaping_slope():
    """y - F = -(1 - z^-1)^3 e3/M with e3 white, variance M^2/12: S_y = |2 sin(pi f/fs)|^6 / 12 * 2/fs
    (one-sided): 60 dB a decade at low f, and this level."""
    n_int, frac = mash.frac_word(26.3)
    y = mash.mash111(frac, 1 << 18)
    f, s = scipy.signal.welch(y - frac / mash.M, fs=F_REF, window="blackmanharris", nperseg=1 << 13,
                              detrend="constant")
    theory = (2 * np.sin(np.pi * f / F_REF)) ** 6 / 12 * 2 / F_REF
    # the level, octave by octave from f_ref/128 (below it the window's leakage shows) to f_ref/2
    for lo in F_REF / 2 ** np.arange(7, 1, -1):
        octave = (f >= lo) & (f < 2 * lo)
        assert 10 * np.log10(np.mean(s[octave]) / np.mean(theory[octave])) == pytest.approx(0, abs=0.5)
    low = (f > F_REF / 200) & (f < F_REF / 20)
    slope = np.polyfit(np.log10(f[low]), 10 * np.log10(s[low]), 1)[0]
    assert slope == pytest.approx(60, abs=2)


def test_mash_range_and_mean():
    for ratio in (25.6, 26.3, 26.56):
        n_int, frac = mash.frac_word(ratio)
        y = mash.mash111(frac, 1 << 16)
        assert -3 <= y.min() and y.max() <= 4
        assert y.mean() == pytest.approx(frac / mash.M, abs=2e-4)
    assert np.all(mash.mash111(1234, 100, int_mode=True) == 0)


def test_mash_is_bit_true_to_the_rtl(tmp_path):
    """mash111() against rtl/mash111.sv in Icarus (the same bench as tests/test_rtl.py)."""
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        pytest.fail("iverilog not found: the bit-true test needs Icarus Verilog; it is never skipped")
    vvp = pathlib.Path(iverilog).with_name("vvp")
    image = tmp_path / "tb.vvp"
    rtl = ROOT / "rtl"
    r = subprocess.run([iverilog, "-g2012", "-s", "tb_mash111", "-o", str(image), str(rtl / "mash111.sv"),
                        str(rtl / "mmd_ctrl.sv"), str(rtl / "tb" / "tb_mash111.sv")], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    for ratio in (25.6, 26.3, 26 + 2 ** -24):
        n_int, frac = mash.frac_word(ratio)
        out = subprocess.run([str(vvp), "-n", str(image), f"+frac={frac}", f"+nint={n_int}", "+imode=0",
                              "+cycles=3000"], capture_output=True, text=True, timeout=120)
        assert out.returncode == 0, out.stderr
        y_rtl = np.array([int(l.split()[0]) for l in out.stdout.splitlines() if re.fullmatch(r"-?\d+ \d+", l.strip())])
        assert y_rtl.size == 3000
        assert np.array_equal(y_rtl, mash.mash111(frac, 3000)), f"ratio {ratio}: model differs from the RTL"


# ---------------------------------------------------------------- the pump curve and the time run
def test_pump_curve_lock_point_and_checks():
    c = timedomain.PumpCurve.linear(100e-6, 12e-6, 6.4e-9, up_mismatch=0.02)
    assert c.lock_point() == pytest.approx(12e-6 * 6.4e-9 / 102e-6, rel=1e-6)
    assert c.slope(c.lock_point()) == pytest.approx(102e-6, rel=1e-6)
    with pytest.raises(ValueError, match="sign"):
        timedomain.PumpCurve(c.dt, -c.q)
    with pytest.raises(ValueError, match="left the pump curve"):
        c(5e-9)


def test_mismatch_folds_mash_noise_without_bleed():
    """DR-7: with UP/DN mismatch and no bleed the pump crosses zero under the MASH and folds its
    noise in band; a bleed that keeps the lateness on one side removes the folding."""
    p = dict(START)
    fold = timedomain.PumpCurve.linear(100e-6, 0.0, 6.4e-9, up_mismatch=0.05)
    bleed = timedomain.PumpCurve.linear(100e-6, 12e-6, 6.4e-9, up_mismatch=0.05)
    lo = []
    for c in (fold, bleed):
        r = timedomain.mash_run(p, 26.3, 1 << 16, c)
        f, s = timedomain.phase_psd(r["phi"], F_REF, 1 << 13)
        lo.append(np.mean(s[(f > 50e3) & (f < 300e3)]))
    r = timedomain.mash_run(p, 26.3, 1 << 16, bleed)
    assert r["e_min"] > 0                           # the bleed keeps the divider late: no crossing
    assert lo[0] > 30 * lo[1]


def test_frac_spur_reads_a_known_tone():
    """A phase record with a tone of amplitude a: each sideband at 20 log10(a/2)."""
    n = 1 << 18
    k = np.arange(n)
    rng = np.random.default_rng(1)
    a = 2e-3
    phi = a * np.cos(2 * np.pi * 1.234567e6 * k / F_REF + 0.3) + 1e-6 * rng.standard_normal(n)
    f, level, found = timedomain.frac_spur(phi, F_REF)
    assert found and f == pytest.approx(1.234567e6, abs=F_REF / n)
    assert level == pytest.approx(20 * np.log10(a / 2), abs=0.1)
    f, level, found = timedomain.frac_spur(1e-6 * rng.standard_normal(n), F_REF)
    assert not found and level < 20 * np.log10(a / 2) - 40


def test_r1_noise_transfer():
    """R1's 4kTR1 in series with R1 of the second-order loop reaches the oscillator's control node
    whole (no C2): S_phi = |2 pi Kvco / (j w) / (1 + G)|^2 4kT R1."""
    p = second_order()
    nz = dict(i_n=0.0, temp_k=300.0, pn1m_dbc=-300.0, pn_hdr_1m_dbc=None, div_floor_dbc=-300.0)
    f = np.geomspace(1e4, 4e7, 9)
    s = noise.sources(p, nz, f)["r1"]
    w = 2 * np.pi * f
    want = np.abs(2 * np.pi * p["kvco"] / (1j * w) / (1 + loop.loop_gain(p, f))) ** 2 * 4 * noise.K_B * 300 * p["r1"]
    assert np.allclose(s, want, rtol=1e-4)


def test_model_bench_runs_on_measured_figures():
    """benches/model_bench.py's run_model on the start values with stand-in block figures: every
    figure of the model bench comes out, finite, and BW/PM match the loop's own functions."""
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import model_bench
    prm = model_bench.start_params()
    prm.update(kvco_mhz_v=[170, 200, 230], ratios=[25.6, 26.0], mash_cycles=1 << 15, pn_hdr_1m_dbc=-125,
               cal_loss_db=0.4, cal_gain_db=3.0)
    r = model_bench.run_model(prm)
    for k in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "jitter_ps", "fom_db", "frac_spur_dbc",
              "cal_loss_db", "cal_gain_db"):
        assert np.isfinite(r[k]), k
    t_q = model_bench.curves(prm)[0].lock_point()            # the bench's default charge instant
    lo = loop.with_gain(dict(START, t_q=t_q), kvco=170e6, n=26.0)
    assert r["bw_min_mhz"] == pytest.approx(loop.bw_3db_hz(lo) / 1e6, rel=1e-6)
    assert 0.2 < r["jitter_ps"] < 1.0
    # FOM from the core's -117, the header's -125 and the 2 kOhm feed's FM noise at 1 MHz, 16 mW
    feed = noise.resistor_fm_pn_dbc(1e6, 2e3, 200e6, 300.15)
    pn = 10 * np.log10(10 ** -11.7 + 10 ** -12.5 + 10 ** (feed / 10))
    assert r["fom_db"] == pytest.approx(noise.fom_db(pn, 1e6, 4.0625e9, 16e-3), abs=1e-9)


def test_model_bench_noise_tables():
    """run_model with the pump's, the resistors' and the dividers' spectra: white tables equal to the
    single figures give the same jitter; the jitter by source comes out (jitter_<source>_ps, S_phi by
    source in detail) and adds up to jitter_ps; a table short of the jitter band raises."""
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import model_bench
    prm = model_bench.start_params()
    prm.update(ratios=[25.6], mash_cycles=1 << 15)
    ref = model_bench.run_model(prm)
    ft = np.geomspace(1e3, 1e8, 51).tolist()
    kt4 = 4 * noise.K_B * (prm["temp_c"] + model_bench.T_ZERO_C)
    tab = dict(prm, i_n2_table=dict(f_hz=ft, a2_hz=[(prm["i_n_pa_rthz"] * 1e-12) ** 2] * 51),
               r1_noise_table=dict(f_hz=ft, a2_hz=[kt4 / prm["r1_ohm"]] * 51),
               r3_noise_table=dict(f_hz=ft, a2_hz=[kt4 / (prm["r3_ohm"] + prm["r_feed_ohm"])] * 51),
               div_pn=dict(f_hz=ft, l_dbc=[prm["div_floor_dbc"]] * 51))
    r = model_bench.run_model(tab)
    assert r["jitter_ps"] == pytest.approx(ref["jitter_ps"], rel=1e-9)
    assert set(r["detail"]["noise_from"].values()) == {"spectrum"}
    parts = [r[f"jitter_{k}_ps"] for k in ("pump", "r", "osc", "div", "mash")]
    assert np.sqrt(sum(x ** 2 for x in parts)) == pytest.approx(r["jitter_ps"], rel=1e-9)
    sp = r["detail"]["s_phi_worst"]
    assert sp["f_hz"][0] == pytest.approx(1e3) and sp["f_hz"][-1] == pytest.approx(1e8)
    assert all(len(sp[k]) == len(sp["f_hz"]) for k in ("pump", "r1", "r3", "osc", "div"))
    with pytest.raises(ValueError, match="jitter band"):
        model_bench.run_model(dict(tab, i_n2_table=dict(f_hz=ft[:30], a2_hz=[1e-23] * 30)))


def test_model_bench_osc_table():
    """run_model with osc_pn. A table that is the 1/f^2 extension of the core's and the header's 1 MHz
    figures (added in power) gives the old path's fom_db, fom_100k_db and jitter; without flicker the
    two FOMs are one. A table with flicker gives the FOMs from its own L(1 MHz) and L(100 kHz), each
    with the feed's FM noise at its offset, and more oscillator jitter; a table short of the band raises."""
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import model_bench
    prm = model_bench.start_params()
    prm.update(kvco_mhz_v=[170, 200, 230], ratios=[25.6, 26.0], mash_cycles=1 << 15, pn1m_dbc=-118.5,
               pn_hdr_1m_dbc=-127)
    l1m = 10 * np.log10(10 ** -11.85 + 10 ** -12.7)
    old = model_bench.run_model(prm)
    white = model_bench.run_model(dict(prm, osc_pn=pn_table(lambda f: l1m - 20 * np.log10(f / 1e6))))
    assert old["detail"]["osc_pn_from"] == "1/f^2" and white["detail"]["osc_pn_from"] == "table"
    assert white["fom_db"] == pytest.approx(old["fom_db"], abs=0.01)
    assert white["fom_100k_db"] == pytest.approx(old["fom_100k_db"], abs=0.01)
    assert old["fom_100k_db"] == pytest.approx(old["fom_db"], abs=1e-9)
    assert white["jitter_ps"] == pytest.approx(old["jitter_ps"], rel=1e-3)
    assert white["detail"]["jitter_fs_worst"]["osc"] == pytest.approx(old["detail"]["jitter_fs_worst"]["osc"], rel=1e-3)
    assert white["detail"]["osc_l1m_dbc"] == pytest.approx(l1m, abs=1e-9)

    flick = model_bench.run_model(dict(prm, osc_pn=pn_table(mixed_pn)))
    d = flick["detail"]
    assert d["osc_l1m_dbc"] == pytest.approx(mixed_pn(1e6), abs=1e-9)
    assert d["osc_l100k_dbc"] == pytest.approx(mixed_pn(1e5), abs=1e-9)
    feed = {fm: noise.resistor_fm_pn_dbc(fm, 2e3, 200e6, 300.15) for fm in (1e6, 1e5)}
    for key, fm in (("fom_db", 1e6), ("fom_100k_db", 1e5)):
        pn = 10 * np.log10(10 ** (mixed_pn(fm) / 10) + 10 ** (feed[fm] / 10))
        assert flick[key] == pytest.approx(noise.fom_db(pn, fm, 4.0625e9, 16e-3), abs=1e-9), key
    assert flick["fom_100k_db"] > flick["fom_db"] + 1.0                # the flicker shows at 100 kHz
    assert d["jitter_fs_worst"]["osc"] > white["detail"]["jitter_fs_worst"]["osc"]
    with pytest.raises(ValueError, match="jitter band"):
        model_bench.run_model(dict(prm, osc_pn=pn_table(mixed_pn, np.geomspace(1e5, 1e8, 61))))
    with pytest.raises(ValueError):
        model_bench.run_model(dict(prm, osc_pn=dict(f_hz=[1e3, 1e8], l_dbc=[-60.0, float("nan")])))


def test_step_agreement_on_a_loop_bench_record():
    """benches/model_bench.py's step_agreement on a step.json as the loop bench writes it (t from the
    step's instant, err_ps against the moved reference, baseline_ps): the model's own response, with
    the reference edge 0.25 T_ref after the step's instant, agrees to 0 %, from rest and from the edges
    before the step; cut at 90 % it raises."""
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import model_bench
    prm = model_bench.start_params()
    p = dict(model_bench.model_params(prm), n=26.0)            # the loop bench's integer mode
    t, r = timedomain.step_response(p, 100e-12, 80, model_bench.curves(prm)[0])
    base = model_bench.curves(prm)[0].lock_point() * 1e12
    step = dict(t=(t + 0.25 / F_REF).tolist(), err_ps=(base - 100 * r).tolist(), step_ps=100.0, baseline_ps=base)
    assert model_bench.step_agreement(prm, step, 0.45e-6) < 1e-6
    # with the 32 edges before the step, as the bench writes them since 2026-12-22: a loop at rest there
    settled = dict(step, t_pre=((np.arange(-32, 0) + 0.25) / F_REF).tolist(), err_pre_ps=[base] * 32)
    assert model_bench.step_agreement(prm, settled, 0.45e-6) < 1e-6
    short = dict(step, t=step["t"][:72], err_ps=step["err_ps"][:72])
    with pytest.raises(ValueError, match="short"):
        model_bench.step_agreement(prm, short, 0.5e-6)


def test_acquisition_from_a_frequency_offset():
    """A type II loop let go off frequency ends at its lock point with no static phase error; the
    first windows read the offset's sign; a larger offset takes longer; at rest it is locked at once."""
    p = dict(START)
    at_rest = timedomain.acquisition(p, 0.0, 200)
    assert at_rest["t_lock"] == 0.0
    res = {df: timedomain.acquisition(p, df, 400) for df in (4e6, 12e6)}
    for df, r in res.items():
        assert r["ppm"][0] > 0.3 * df / (26 * F_REF) * 1e6          # fast at first: + ppm
        assert abs(r["e"][-1] - r["e"][0]) < 1e-12                    # back to the lock point
        assert np.isfinite(r["t_lock"]) and r["t_lock"] > 0
    assert res[12e6]["t_lock"] > res[4e6]["t_lock"]
    # too short a run to settle from 12 MHz: not locked, NaN
    assert np.isnan(timedomain.acquisition(p, 12e6, 40)["t_lock"])


def test_release_preset_leads_the_residue():
    """A fast oscillator (df > 0) wants its first edge early (k_rel > 0, a short first period), a slow
    one late; the pick locks sooner than no preset, over the gain spread it is judged at."""
    p = dict(START)
    curve = timedomain.PumpCurve.linear(100e-6, 15e-6, 1 / F_REF, span=4e-9)
    for df, sign in ((8e6, 1), (-8e6, -1)):
        pick = timedomain.release_preset(p, df, range(-5, 8), curve, gains=(0.85, 1.0, 1.2))
        assert np.sign(pick["k_rel"]) == sign
        assert pick["t_lock"] < pick["table"][0]


def test_free_response_from_a_charged_c1():
    """run's start state: C1, C2 and C3 all dv above lock, the phase at lock, so the oscillator runs
    2 pi Kvco dv fast. The second-order loop's phase then goes as phi'' + 2 zeta wn phi' + wn^2 phi = 0
    with phi(0) = 0, phi'(0) = 2 pi Kvco dv: phi = phi'(0)/wd exp(-zeta wn t) sin(wd t)."""
    p = second_order(icp=10e-6, kvco=40e6, r1=30e3)
    cf = closed_form(p)
    dv = 1e-3
    res = timedomain.run(p, 3000, x0=(dv, dv, dv, 0.0))
    t = np.arange(3000) / F_REF
    wd = cf["wn"] * np.sqrt(1 - cf["zeta"] ** 2)
    phi = 2 * np.pi * p["kvco"] * dv / wd * np.exp(-cf["zeta"] * cf["wn"] * t) * np.sin(wd * t)
    e_want = -phi / (2 * np.pi * p["n"] * F_REF)
    assert np.sqrt(np.mean((res["e"] - e_want) ** 2)) < 0.01 * np.max(np.abs(e_want))


def test_observe_state_of_a_loop_still_settling():
    """A loop judged locked with its oscillator 100 ppm fast and C1 not yet at its final charge (the
    start values, an ideal pump whose lock offset is 600 ps): from the 32 edges before a 100 ps step,
    observe_state gives its lock offset and its state at the step, and the model run from there
    agrees with the record to 0 %. From rest the model misses the loop's own free response: by
    superposition the figure is then that response's rms, as a share of the step, about e_pre."""
    p = dict(START)
    curve = timedomain.PumpCurve.linear(p["icp"], 0.0, 1 / F_REF).shifted(600e-12)
    dv = 100e-6 * p["n"] * F_REF / p["kvco"]                      # 100 ppm fast: 2.03 mV on C3
    x_a = (0.5 * dv, dv, dv, 2 * np.pi * 20e-12 * p["n"] * F_REF)   # 20 ps early, 32 edges before the step
    pre, post, step = 32, 200, 100e-12
    tau = np.r_[np.zeros(pre), np.full(post, step)]
    rec = timedomain.run(p, pre + post, curve, tau=tau, x0=x_a)["e"]
    free = timedomain.run(p, pre + post, curve, x0=x_a)["e"]
    x_step, e_eq = timedomain.observe_state(p, rec[:pre], curve)
    assert e_eq == pytest.approx(600e-12, abs=1e-16)
    ad, bd = loop.sampled(p)
    acl = ad + np.outer(bd, p["icp"] * -loop.C_PHI / (2 * np.pi * p["n"] * F_REF))
    want = np.linalg.matrix_power(acl, pre) @ np.array(x_a)
    assert np.allclose(x_step, want, rtol=1e-6, atol=1e-9 * dv)
    tm = (np.arange(pre + post) - pre) / F_REF
    assert timedomain.step_err_pct(p, tm, rec, step, t_window=1e-6, curve=curve) < 1e-6
    e_pre = np.mean(rec[:pre])
    k = np.arange(int(np.floor(1e-6 * F_REF + 1e-9)) + 1)
    want_pct = 100 * np.sqrt(np.mean(((free[pre + k] - e_pre) / step) ** 2))
    got = timedomain.step_err_pct(p, tm, rec, step, t_window=1e-6, curve=curve, observe=0)
    assert got == pytest.approx(want_pct, rel=1e-6)
    assert got > 10
