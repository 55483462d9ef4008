"""The sampled loop run in time, one reference cycle a step, through the pump's measured
charge-versus-timing curve: the MASH's divider phase in (bit-true, model/mash.py), a reference phase
step, or both.

At reference edge k the divider's edge is late by

    e[k] = T_vco (Q[k] - phi[k]/(2 pi)) - tau[k]          T_vco = 1/(N f_ref)

with Q[k] the MASH's running divider phase in oscillator periods, phi[k] the oscillator's excess
phase (rad) and tau[k] the reference edge's own delay (a phase step). The pump puts the net charge
q[k] = curve(e[k]) into the filter (bleed, mismatch and dead zone all inside the curve), and

    x[k+1] = Ad x[k] + Bd q[k]                             (model/loop.py, `sampled`)

The loop starts at its lock point: e = e_lock, the curve's zero, with the filter at rest, or from a
given state about it (a loop still finishing its acquisition: observe_state).
"""
import bisect

import numpy as np
import scipy.signal

from . import loop, mash
from measure.spectrum import BH4, LOBE, largest_tone


class PumpCurve:
    """Net charge a reference cycle q (C) against the divider's lateness dt = t_div - t_ref (s), as the
    pump bench measures it: q > 0 raises vctrl (UP wins). Linear between table points; outside the
    table it raises, never extrapolates."""

    def __init__(self, dt_s, q_c):
        dt = np.asarray(dt_s, dtype=float)
        q = np.asarray(q_c, dtype=float)
        if dt.ndim != 1 or dt.shape != q.shape or dt.size < 2:
            raise ValueError("pump curve: dt and q must be 1-D arrays of the same length, two or more")
        if not (np.all(np.isfinite(dt)) and np.all(np.isfinite(q))):
            raise ValueError("pump curve: NaN or infinite values")
        order = np.argsort(dt)
        dt, q = dt[order], q[order]
        if np.any(np.diff(dt) <= 0):
            raise ValueError("pump curve: repeated dt")
        if q[-1] <= q[0]:
            raise ValueError("pump curve: the charge must rise with dt = t_div - t_ref (a late divider "
                             "pumps UP); this table falls: check its sign convention")
        self.dt, self.q = dt, q
        self._dt, self._q = dt.tolist(), q.tolist()

    @classmethod
    def linear(cls, icp, bleed=0.0, t_ref=6.4e-9, span=3e-9, up_mismatch=0.0, points=601):
        """An ideal pump of current ICP (A): UP (1 + up_mismatch) icp for a late divider, DN icp for an
        early one, less a bleed current BLEED (A) through the whole cycle. For tests and studies."""
        dt = np.linspace(-span, span, points)
        q = np.where(dt > 0, icp * (1 + up_mismatch) * dt, icp * dt) - bleed * t_ref
        return cls(dt, q)

    def __call__(self, e):
        dt, q = self._dt, self._q
        if not dt[0] <= e <= dt[-1]:
            raise ValueError(f"the divider's lateness {e * 1e12:.1f} ps left the pump curve's table "
                             f"({dt[0] * 1e12:.0f}..{dt[-1] * 1e12:.0f} ps)")
        i = min(max(bisect.bisect_right(dt, e) - 1, 0), len(dt) - 2)
        return q[i] + (q[i + 1] - q[i]) * (e - dt[i]) / (dt[i + 1] - dt[i])

    def lock_point(self):
        """e_lock, where the net charge crosses zero (one crossing required)."""
        s = np.sign(self.q)
        idx = np.flatnonzero(s[:-1] * s[1:] <= 0)
        idx = idx[~((s[idx] == 0) & (s[idx + 1] == 0))]
        if idx.size == 0:
            raise ValueError("pump curve: the charge never crosses zero: the loop cannot lock")
        if np.unique(idx).size > 1 and np.ptp(self.dt[idx]) > 2 * np.max(np.diff(self.dt)):
            raise ValueError(f"pump curve: several zero crossings ({self.dt[idx] * 1e12} ps)")
        i = idx[0]
        if self.q[i + 1] == self.q[i]:
            return float(self.dt[i])
        return float(self.dt[i] - self.q[i] * (self.dt[i + 1] - self.dt[i]) / (self.q[i + 1] - self.q[i]))

    def shifted(self, d):
        """The same curve moved D (s) later in dt: its lock point moves by D, its shape stays."""
        return PumpCurve(self.dt + float(d), self.q)

    def slope(self, e, half=20e-12):
        """dq/dt (A) over [e - half, e + half]: the pump gain a small signal sees there."""
        return (self(e + half) - self(e - half)) / (2 * half)

    def fit_slope(self, e_lo, e_hi, points=1001):
        """The slope (A) of the least-squares line through the curve over [E_LO, E_HI], the curve
        taken as the piecewise-linear function it is (sampled evenly, POINTS points), so the figure
        does not hang on how many table points fall inside the span."""
        e_lo, e_hi = float(e_lo), float(e_hi)
        if not e_hi > e_lo:
            raise ValueError(f"pump curve: empty fit span {e_lo * 1e12:.1f}..{e_hi * 1e12:.1f} ps")
        if e_lo < self.dt[0] or e_hi > self.dt[-1]:
            raise ValueError(f"pump curve: fit span {e_lo * 1e12:.1f}..{e_hi * 1e12:.1f} ps leaves the table "
                             f"({self.dt[0] * 1e12:.0f}..{self.dt[-1] * 1e12:.0f} ps)")
        e = np.linspace(e_lo, e_hi, int(points))
        return float(np.polyfit(e, np.interp(e, self.dt, self.q), 1)[0])

    def straight(self, e_lo, e_hi):
        """The straight curve of this one's slope and lock offset, on the same dt grid:

            q_s(dt) = g (dt - e_lock),   g = fit_slope(e_lo, e_hi)

        A straight curve folds none of the MASH's shaped noise into the band (the loop is then
        linear in the lateness), so the MASH term through it is the MASH's own, and its distance
        from the term through this curve is what the curve's bend folds.
        The span [E_LO, E_HI] is the lateness range the MASH run through this curve saw, e_min..e_max
        (mash_run), not a fixed e_lock +- 2 T_vco: it is the part of the curve the MASH used at that
        ratio, so g is the gain the loop saw there; it needs no T_vco (the curve does not know N),
        and it moves with the ratio as a fixed window would not (the MASH 1-1-1 spans +-1.8 to
        +-2.0 T_vco at 25.6..26.56, and nothing in integer mode, where there is nothing to fold and
        no span to fit)."""
        g = self.fit_slope(e_lo, e_hi)
        if not g > 0:
            raise ValueError(f"pump curve: fitted slope {g * 1e6:.3g} uA over the span: not a pump gain")
        e_lock = self.lock_point()
        return PumpCurve(self.dt, g * (self.dt - e_lock))


def run(p, cycles, curve=None, q_mash=None, tau=None, x0=None):
    """The loop in time for CYCLES reference cycles from its lock point.
    curve: a PumpCurve (default: linear, p['icp'], no bleed). q_mash: Q[k] in oscillator periods
    (default 0: integer mode). tau: the reference's delay at each edge (s), default 0.
    x0: the state at edge 0 as its departure from lock, (v1, v2, v3) in V and phi in rad (default 0:
    at rest), so that e[0] = e_lock - T_vco x0[3]/(2 pi) - tau[0].
    Returns dict(e, phi, e_lock): the divider's lateness and the oscillator's excess phase at each
    edge, and the lock point."""
    loop.check(p)
    ad, bd = loop.sampled(p)
    if curve is None:
        curve = PumpCurve.linear(float(p["icp"]), 0.0, 1 / float(p["f_ref"]))
    t_vco = 1 / (float(p["n"]) * float(p["f_ref"]))
    cycles = int(cycles)
    qm = np.zeros(cycles) if q_mash is None else np.asarray(q_mash, dtype=float)[:cycles]
    tu = np.zeros(cycles) if tau is None else np.asarray(tau, dtype=float)[:cycles]
    if qm.size < cycles or tu.size < cycles:
        raise ValueError("q_mash and tau must hold a value for every cycle")
    e_lock = curve.lock_point()
    a = ad.tolist()
    b = bd.tolist()
    x = [0.0, 0.0, 0.0, -2 * np.pi * e_lock / t_vco]       # at rest, divider late by e_lock
    if x0 is not None:
        if len(x0) != 4:
            raise ValueError("x0: four values, (v1, v2, v3) in V and phi in rad")
        x = [float(a) + float(b) for a, b in zip(x, x0)]
    e_out = np.empty(cycles)
    phi_out = np.empty(cycles)
    two_pi = 2 * np.pi
    qml, tul = qm.tolist(), tu.tolist()
    for k in range(cycles):
        e = t_vco * (qml[k] - x[3] / two_pi) - tul[k]
        e_out[k] = e
        phi_out[k] = x[3]
        q = curve(e)
        x = [a[0][0] * x[0] + a[0][1] * x[1] + a[0][2] * x[2] + a[0][3] * x[3] + b[0] * q,
             a[1][0] * x[0] + a[1][1] * x[1] + a[1][2] * x[2] + a[1][3] * x[3] + b[1] * q,
             a[2][0] * x[0] + a[2][1] * x[1] + a[2][2] * x[2] + a[2][3] * x[3] + b[2] * q,
             a[3][0] * x[0] + a[3][1] * x[1] + a[3][2] * x[2] + a[3][3] * x[3] + b[3] * q]
    return dict(e=e_out, phi=phi_out - phi_out[0], e_lock=e_lock)


# ------------------------------------------------------------------ acquisition from band search
def acquisition(p, df_hz, cycles, curve=None, e0=None, judge=32, pp_max=30e-12, ppm_max=100.0):
    """The loop let go with its filter at rest (vctrl at vmid) and the oscillator DF_HZ off N f_ref
    there (band search's residue: + when fast), the divider's first edge E0 late (default: at the
    lock point). Each cycle the oscillator's excess phase gains 2 pi df T_ref on top of the loop's
    (the offset is a constant input to dphi/dt, so the sampled update stays exact).
    Lock is judged as measure/lock.py judges the transistor loop: a window of JUDGE cycles passes
    when its lateness spread is within PP_MAX and the oscillator's mean frequency over it within
    PPM_MAX of N f_ref. Returns dict(t_lock, e, ppm): t_lock (s) is the start of the first window
    from which every later one passes (NaN when the last fails), so a loop bench must run t_lock +
    JUDGE T_ref past its release to show lock."""
    loop.check(p)
    ad, bd = loop.sampled(p)
    t_ref = 1 / float(p["f_ref"])
    t_vco = t_ref / float(p["n"])
    if curve is None:
        curve = PumpCurve.linear(float(p["icp"]), 0.0, t_ref)
    e_lock = curve.lock_point()
    e0 = e_lock if e0 is None else float(e0)
    cycles = int(cycles)
    x = np.array([0.0, 0.0, 0.0, -2 * np.pi * e0 / t_vco])
    kick = 2 * np.pi * float(df_hz) * t_ref
    phi = np.empty(cycles + 1)
    e = np.empty(cycles)
    for k in range(cycles):
        phi[k] = x[3]
        e[k] = -t_vco * x[3] / (2 * np.pi)
        x = ad @ x + bd * curve(e[k])
        x[3] += kick
    phi[cycles] = x[3]
    # the oscillator's mean frequency error over each window, in ppm of N f_ref
    w = cycles - judge + 1
    ppm = (phi[judge:judge + w] - phi[:w]) / (2 * np.pi * judge * t_ref) / (float(p["n"]) * float(p["f_ref"])) * 1e6
    ew = np.lib.stride_tricks.sliding_window_view(e, judge)
    ok = (ew.max(axis=1) - ew.min(axis=1) <= pp_max) & (np.abs(ppm) <= ppm_max)
    if not ok[-1]:
        return dict(t_lock=float("nan"), e=e, ppm=ppm)
    bad = np.flatnonzero(~ok)
    first = bad[-1] + 1 if bad.size else 0
    return dict(t_lock=first * t_ref, e=e, ppm=ppm)


def release_preset(p, df_hz, ks, curve=None, gains=(0.8, 1.0, 1.25), cycles=400, judge=32, e_base=None):
    """The release preset for band search's residue DF_HZ: k_rel, the oscillator cycles by which
    the divider's first period after the release is cut short (rtl/mmd_ctrl.sv), so the edge that
    ends it lands k_rel T_vco earlier than it would: e0 = e_base - k_rel T_vco, with E_BASE that
    edge's lateness without a preset (default: the lock point).
    For each k_rel in KS the model's acquisition runs at each loop gain in GAINS (Kvco scaled:
    the model and the transistors agree to about 20 % on a phase step); a trajectory that leaves
    the pump curve's table, or does not lock within CYCLES, counts as never locking. The pick is the
    k_rel whose slowest lock is the earliest (ties: the smaller |k_rel|).
    Returns dict(k_rel, t_lock: that slowest lock (s, NaN if none locks), table: {k_rel: slowest})."""
    t_vco = 1 / (float(p["n"]) * float(p["f_ref"]))
    if curve is None:
        curve = PumpCurve.linear(float(p["icp"]), 0.0, 1 / float(p["f_ref"]))
    e_base = curve.lock_point() if e_base is None else float(e_base)
    table = {}
    for k in ks:
        worst = 0.0
        for g in gains:
            q = dict(p, kvco=float(p["kvco"]) * g)
            try:
                t = acquisition(q, df_hz, cycles, curve, e0=e_base - int(k) * t_vco, judge=judge)["t_lock"]
            except ValueError:              # left the measured pump curve
                t = float("nan")
            worst = max(worst, t) if np.isfinite(t) else float("inf")
        table[int(k)] = worst
    best = min(table, key=lambda k: (table[k], abs(k)))
    t_best = table[best] if np.isfinite(table[best]) else float("nan")
    return dict(k_rel=int(best), t_lock=t_best, table=table)


# ------------------------------------------------------------------ reference phase step
OBSERVE = 32             # edges before the step that give the loop's state there (the lock window)


def observe_state(p, e_before, curve=None):
    """The loop's state at a reference edge, from the divider's lateness E_BEFORE (s) at the edges
    just before it, one a reference cycle, the last one cycle before it.

    A loop judged locked may still be finishing its acquisition: the oscillator some tens of ppm off
    and C1 not yet at its final charge, so that the record goes on moving after a step as it would
    have without one. Near lock that record is the closed loop's free response, linearised about its
    lock offset e_eq (the pump curve's slope g at its lock point, c the lateness a radian of the
    oscillator's phase gives):

        x[k+1] = Acl x[k],   Acl = Ad + Bd g c,   e[k] = e_eq + c x[k],   c = -T_vco/(2 pi) C_phi

    and least squares over the M edges gives e_eq and x at the first of them; x at the edge after
    the last is Acl^M times that. e_eq is the loop's own lock offset: the deck's divider edges and
    PFD are not the pump bench's ideal sources, and its curve is read at one vctrl, so the two lock
    offsets differ by some ps; the dynamics take only the curve's slope.
    Returns (x, e_eq): x as run's x0 (v1, v2, v3 in V and phi in rad from lock), e_eq in s."""
    loop.check(p)
    e = np.asarray(e_before, dtype=float)
    if e.ndim != 1 or e.size < 8 or not np.all(np.isfinite(e)):
        raise ValueError(f"observe_state: {e.size} edges before the step; 8 finite ones are needed")
    if curve is None:
        curve = PumpCurve.linear(float(p["icp"]), 0.0, 1 / float(p["f_ref"]))
    ad, bd = loop.sampled(p)
    t_vco = 1 / (float(p["n"]) * float(p["f_ref"]))
    c = -t_vco / (2 * np.pi) * loop.C_PHI
    acl = ad + np.outer(bd, curve.slope(curve.lock_point()) * c)
    rows, a_k = [], np.eye(4)
    for _ in range(e.size):
        rows.append(np.r_[1.0, c @ a_k])
        a_k = acl @ a_k
    m = np.array(rows)
    scale = np.linalg.norm(m, axis=0)
    scale[scale == 0] = 1.0
    sol = np.linalg.lstsq(m / scale, e, rcond=None)[0] / scale
    return a_k @ sol[1:], float(sol[0])


def step_response(p, step_s, cycles, curve=None, state=None):
    """The divider's phase error after the reference's edges are delayed by STEP_S from edge 0 on,
    normalised: r[k] = -(e[k] - e_lock)/step_s, so r[0] = 1 and r -> 0 as the loop settles.
    state: (x0, e_eq) from observe_state, the loop's state at edge 0 and its lock offset (the curve
    is moved so that its zero is e_eq, and r is taken from e_eq); default at rest at the curve's zero.
    Returns (t, r) with t[k] = k T_ref, the time since the first delayed reference edge."""
    if curve is None:
        curve = PumpCurve.linear(float(p["icp"]), 0.0, 1 / float(p["f_ref"]))
    x0 = None
    if state is not None:
        x0, e_eq = state
        curve = curve.shifted(e_eq - curve.lock_point())
    tau = np.full(int(cycles), float(step_s))
    res = run(p, cycles, curve, tau=tau, x0=x0)
    t = np.arange(int(cycles)) / float(p["f_ref"])
    return t, -(res["e"] - res["e_lock"]) / float(step_s)


def step_err_pct(p, t_meas, e_meas, step_s, t_window=3e-6, curve=None, e_pre=None, observe=OBSERVE):
    """Agreement of the model with a measured reference phase step (row step_agreement).

    t_meas: reference edge times (s), 0 at the first delayed reference edge; e_meas: the divider's
    lateness t_div - t_ref at those edges (s). step_s: the reference's delay (s, > 0: edges later).
    Edges before 0, one a reference cycle up to the one before the step (at least 8), give the
    measured lock offset e_pre, the mean of the last 32 (unless E_PRE (s) is given), and, the last
    OBSERVE of them, the loop's state at the step (observe_state): the model runs from there, so a
    loop still finishing its acquisition is compared with a model doing the same. Without edges
    before 0 (E_PRE then required), or with OBSERVE = 0, the model starts at rest at its lock point.
    Both responses are normalised as r = -(e - e_pre)/step_s (1 at the step, 0 settled; the model's
    from rest on its own lock point); the measured one is interpolated at the model's edge instants
    k T_ref in [0, t_window], and

        step_err_pct = 100 * sqrt(mean_k (r_model[k] - r_meas[k])^2)

    the rms difference over the window as a percentage of the step. The measured record must
    reach t_window; a shorter one raises ValueError."""
    t_meas = np.asarray(t_meas, dtype=float)
    e_meas = np.asarray(e_meas, dtype=float)
    if t_meas.shape != e_meas.shape or t_meas.ndim != 1 or np.any(np.diff(t_meas) <= 0):
        raise ValueError("step_err_pct: t and e must be matching 1-D arrays, t increasing")
    t_ref = 1 / float(p["f_ref"])
    pre = t_meas < -0.5 * t_ref
    n_pre = int(pre.sum())
    if n_pre < 8 and (e_pre is None or (observe and n_pre > 0)):
        raise ValueError(f"step_err_pct: {n_pre} divider edges before the step; 8 are needed for the lock offset "
                         f"and the loop's state")
    if t_meas[-1] < t_window - 0.5 * t_ref:
        raise ValueError(f"step_err_pct: the measured response ends at {t_meas[-1] * 1e6:.3f} us, short of "
                         f"the window {t_window * 1e6:.3f} us")
    e_pre = float(np.mean(e_meas[pre][-32:])) if e_pre is None else float(e_pre)
    r_meas = -(e_meas - e_pre) / float(step_s)
    cycles = int(np.floor(t_window / t_ref + 1e-9)) + 1
    state = None
    if observe and pre.any():
        t_b, e_b = t_meas[pre][-int(observe):], e_meas[pre][-int(observe):]
        k = np.round(t_b / t_ref)
        if not (k[-1] == -1 and np.all(np.diff(k) == 1) and np.all(np.abs(t_b / t_ref - k) < 0.25)):
            raise ValueError("step_err_pct: the edges before the step must come one a reference cycle, the "
                             "last one cycle before the step")
        state = observe_state(p, e_b, curve)
    t, r_model = step_response(p, step_s, cycles, curve, state)
    if state is not None:
        r_model = r_model - (state[1] - e_pre) / float(step_s)
    post = t_meas >= -0.5 * t_ref
    r_at = np.interp(t, t_meas[post], r_meas[post])
    return float(100 * np.sqrt(np.mean((r_model - r_at) ** 2)))


# ------------------------------------------------------------------ MASH through the pump
SETTLE = 4096            # cycles dropped at the start of a MASH run
FLANK = 16               # bins each side of a tone that set its floor
SEGMENT = 1 << 15        # Welch segment: 4.8 kHz bins at 156.25 MHz


def mash_run(p, ratio, cycles=1 << 18, curve=None, seed=mash.SEED):
    """The loop in time at RATIO (N_int + fraction) with the MASH bit-true: the oscillator's excess
    phase at each reference edge, after SETTLE cycles, and the lateness range the pump saw.
    p['n'] is set to RATIO."""
    q = dict(p, n=float(ratio))
    n_int, frac = mash.frac_word(ratio)
    total = int(cycles) + SETTLE
    y = mash.mash111(frac, total, seed, int_mode=(frac == 0))
    res = run(q, total, curve, q_mash=mash.divider_phase(y, frac))
    e = res["e"][SETTLE:]
    return dict(phi=res["phi"][SETTLE:], e=e, e_lock=res["e_lock"], e_min=float(e.min()),
                e_max=float(e.max()), n_int=n_int, frac=frac, y_min=int(y.min()), y_max=int(y.max()))


def phase_psd(phi, f_ref, segment=SEGMENT):
    """One-sided PSD S_phi (rad^2/Hz) of the oscillator's phase sampled at the reference edges
    (Welch, Hann, linear trend removed: the dither's 2^-25 mean moves the frequency by 5 Hz)."""
    return scipy.signal.welch(phi, fs=f_ref, window="hann", nperseg=min(segment, len(phi)),
                              noverlap=min(segment, len(phi)) // 2, detrend="linear", scaling="density")


def phase_spectrum(phi, f_ref):
    """One-sided spectrum of the phase record, mean square a bin (Blackman-Harris, as
    measure.power_spectrum), for tones: the whole record in one window."""
    n = len(phi)
    x = np.asarray(phi, dtype=float)
    x = scipy.signal.detrend(x, type="linear")
    k = np.arange(n)
    w = sum((-1) ** j * a * np.cos(2 * np.pi * j * k / n) for j, a in enumerate(BH4))
    s = np.fft.rfft(x * w)
    pw = 2 * np.abs(s) ** 2 / (n * np.sum(w ** 2))
    return np.fft.rfftfreq(n, 1 / f_ref), pw


def frac_spur(phi, f_ref, f_lo=10e3):
    """The largest tone in the oscillator's phase between F_LO (or the lowest offset whose lobe and
    flanks fit the record, 12 kHz for 2^18 cycles) and f_ref/2, as the level of each
    sideband it makes (dBc); returns (f_tone, dBc, found). When no tone stands 10 dB out of the floor,
    found is False and the level is the largest a hidden tone could have (an upper bound)."""
    f, pw = phase_spectrum(phi, f_ref)
    edge = (LOBE + FLANK + 1) * (f[1] - f[0])          # a tone needs its lobe and both flanks inside
    ft, msq = largest_tone(f, pw, max(f_lo, edge), f[-1] - edge, flank_bins=FLANK)
    return ft, float(10 * np.log10(msq / 2)), bool(np.isfinite(ft))
