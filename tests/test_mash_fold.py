"""Tests of the MASH term through a straight pump curve (design review R4-2): PumpCurve.straight
keeps the curve's lock offset and takes its least-squares slope over the span; a curve whose slope
steps inside the MASH's span folds more MASH noise into the band than its straight curve; a
straight curve's straight-curve figure is its own measured one; the model bench prints both.

The loop is the architecture's start values (tests/test_model.py's START); the runs are 2^15
cycles with the MASH's fixed seed."""
import pathlib
import sys

import numpy as np
import pytest

from model import noise, timedomain

ROOT = pathlib.Path(__file__).resolve().parents[1]
F_REF = 156.25e6
START = dict(f_ref=F_REF, n=26.0, icp=100e-6, r1=11.5e3, c1=41e-12, c2=2.4e-12, r3=1.6e3, r_feed=2e3,
             c3=1.4e-12, kvco=200e6)
RATIO = 26.3
CYCLES = 1 << 15
# the model bench's start stand-ins for the stationary sources (the MASH term does not see them)
NOISE = dict(i_n=3e-12, temp_k=300.15, pn1m_dbc=-117.0, pn_hdr_1m_dbc=None, div_floor_dbc=-150.0)


def linear():
    """The start values' pump: 100 uA, 12 uA bleed, +2 % UP: locked 753 ps late, UP's side only
    under the MASH (its span is about +-0.47 ns)."""
    return timedomain.PumpCurve.linear(100e-6, 12e-6, 6.4e-9, up_mismatch=0.02)


def bent(step=0.08, at=None):
    """linear() with its slope raised by STEP from AT (default the lock point) on: the 0.6 V
    curve's 8 % step of R4-2, across its lock offset."""
    c = linear()
    at = c.lock_point() if at is None else at
    q = c.q + np.where(c.dt > at, step * 102e-6 * (c.dt - at), 0.0)
    return timedomain.PumpCurve(c.dt, q)


def mash_fs(curve):
    """The MASH term (fs) at RATIO through CURVE, and the run's lateness range (s)."""
    j = noise.jitter_by_source(START, NOISE, RATIO, curve, CYCLES)
    return j["mash"] * 1e15, j["e_min"], j["e_max"]


def test_straight_keeps_the_lock_point_and_fits_the_slope():
    c = bent()
    lo, hi = c.lock_point() - 470e-12, c.lock_point() + 470e-12
    s = c.straight(lo, hi)
    assert np.array_equal(s.dt, c.dt)
    assert s.lock_point() == pytest.approx(c.lock_point(), abs=1e-15)
    # least squares on the piecewise-linear curve, by its closed form on a fine grid
    e = np.linspace(lo, hi, 20001)
    g = np.polyfit(e, np.interp(e, c.dt, c.q), 1)[0]
    assert s.slope(c.lock_point()) == pytest.approx(g, rel=1e-4)
    assert 102e-6 < g < 102e-6 * 1.08                  # between the two slopes of the bent curve
    with pytest.raises(ValueError, match="empty"):
        c.straight(hi, lo)
    with pytest.raises(ValueError, match="leaves the table"):
        c.straight(lo, 5e-9)


def test_a_bent_curve_folds_more_than_its_straight_curve():
    c = bent()
    m, e_min, e_max = mash_fs(c)
    assert e_min < c.lock_point() < e_max                  # the step is inside the span
    s, _, _ = mash_fs(c.straight(e_min, e_max))
    assert m > 2 * s, f"bent {m:.0f} fs, straight {s:.0f} fs"      # 910 against 343 fs


def test_straight_curve_figure_equals_the_measured_one():
    c = linear()
    m, e_min, e_max = mash_fs(c)
    assert e_min > 0                                       # the UP mismatch's kink at 0 stays out
    s, _, _ = mash_fs(c.straight(e_min, e_max))
    assert s == pytest.approx(m, rel=1e-6)


def test_model_bench_prints_the_straight_figure():
    sys.path.insert(0, str(ROOT / "benches"))
    import model_bench
    prm = model_bench.start_params()
    flat = model_bench.run_model(dict(prm, ratios=[RATIO, 26.0], mash_cycles=CYCLES))
    assert flat["jitter_mash_straight_ps"] == pytest.approx(flat["jitter_mash_ps"], rel=1e-6)
    c = bent()
    prm["pump_curves"].append(dict(dt_ps=(c.dt * 1e12).tolist(), q_fc=(c.q * 1e15).tolist()))
    r = model_bench.run_model(dict(prm, ratios=[RATIO, 26.0], mash_cycles=CYCLES))
    d = r["detail"]
    assert d["jitter_worst_at"] == dict(ratio=RATIO, curve=1)
    assert r["jitter_mash_ps"] > 2 * r["jitter_mash_straight_ps"]
    pair = {x["curve"]: x for x in d["mash_fold_at_worst_ratio"]}
    assert set(pair) == {0, 1}
    assert pair[1]["mash_fs"] == pytest.approx(r["jitter_mash_ps"] * 1e3, rel=1e-9)
    assert pair[1]["slope_max_ua"] > 1.07 * pair[1]["slope_min_ua"]
    assert pair[0]["mash_straight_fs"] == pytest.approx(pair[0]["mash_fs"], rel=1e-6)
    integer = [x for x in d["jitter_fs_by_ratio"] if x["ratio"] == 26.0]
    assert all(x["mash_straight"] == x["mash"] for x in integer)
