"""Vioquad's loop, as a sampled charge-pump PLL: the filter's network, the oscillator and the divider
in continuous time, and the PFD/pump as one charge a reference cycle.

Parameters come in as one dict `p` (SI units), filled by the benches from measurements:

    f_ref   reference frequency (Hz)
    n       division ratio (the mean ratio, N_int + fraction)
    icp     pump gain (A): the slope dq/dt of the pump's charge-versus-timing curve at the lock
            point; for an ideal pump, its current
    r1, c1  the filter's zero: R1 in series with C1 from vctrl to ground (Ohm, F)
    c2      vctrl to ground (F)
    r3      the filter's R3 from vctrl to vtune (Ohm)
    r_feed  the varactor block's feed resistor from vtune to the varactors' common node (Ohm)
    c3      the varactors' common node to ground: the filter's third pole capacitor (F)
    kvco    oscillator gain at the common node (Hz/V)
    t_q     (optional, default 0) time after the reference edge at which a cycle's charge
            enters the filter (s): the charge's mean instant within the pump's pulse

The network, with v1 on C1, v2 = vctrl on C2, v3 = the common node on C3, phi the oscillator's
excess phase (rad) and i the pump's current into vctrl (R3t = r3 + r_feed):

    C1 dv1/dt  = (v2 - v1)/R1
    C2 dv2/dt  = i - (v2 - v1)/R1 - (v2 - v3)/R3t
    C3 dv3/dt  = (v2 - v3)/R3t
    dphi/dt    = 2 pi Kvco v3
    theta_div  = phi / N                        (divider phase, rad of a reference cycle)

Continuous loop (the PFD/pump as its average current i = Icp/(2 pi) (theta_ref - theta_div)):

    G(s) = Icp/(2 pi) * theta_div/i (s) = Icp Zt(s) Kvco / (N s),     Zt = v3/i

Sampled loop: the pump delivers q_k = Icp T_ref (theta_ref,k - theta_div,k)/(2 pi) at t_q after
reference edge k, an impulse into C2; between charges the network runs free, so with
x = (v1, v2, v3, phi) sampled just before each edge

    x[k+1] = Ad x[k] + Bd q[k],    Ad = exp(A T_ref),  Bd = exp(A (T_ref - t_q)) B
    L(z)   = Icp T_ref/(2 pi N) * C_phi (zI - Ad)^-1 Bd

which is exact for charges that are impulses; the closed loop is L/(1+L) in both domains.
"Bandwidth" is the closed loop's -3 dB frequency (|H| = 1/sqrt 2, the highest such crossing);
the phase margin is 180 deg + arg L at |L| = 1.
"""
import itertools

import control
import numpy as np
import scipy.linalg
import scipy.optimize

REQUIRED = ("f_ref", "n", "icp", "r1", "c1", "c2", "r3", "r_feed", "c3", "kvco")
F_SEARCH_LO = 1e3            # crossings are searched from 1 kHz up to f_ref/2


def check(p):
    """The parameter dict with every required key, each a positive finite number."""
    missing = [k for k in REQUIRED if k not in p]
    if missing:
        raise KeyError(f"loop parameters missing: {missing}")
    for k in REQUIRED:
        v = float(p[k])
        if not (np.isfinite(v) and v > 0):
            raise ValueError(f"loop parameter {k} = {p[k]!r}: must be a positive finite number")
    t_q = float(p.get("t_q", 0.0))
    if not 0 <= t_q < 1 / float(p["f_ref"]):
        raise ValueError(f"t_q = {t_q}: must lie inside a reference cycle")
    return p


def network(p):
    """State-space matrices of the filter + oscillator: A (4x4), and the inputs B as columns:
    'i_cp' current into vctrl (A), 'i_r1' current from z to vctrl across R1 (R1's Norton noise),
    'i_r3' current from the common node to vctrl across R3t (R3t's Norton noise),
    'w_vco' the oscillator's own frequency noise (rad/s into dphi/dt)."""
    check(p)
    r1, c1, c2, c3 = (float(p[k]) for k in ("r1", "c1", "c2", "c3"))
    r3t = float(p["r3"]) + float(p["r_feed"])
    wk = 2 * np.pi * float(p["kvco"])
    a = np.array([[-1 / (r1 * c1), 1 / (r1 * c1), 0, 0],
                  [1 / (r1 * c2), -(1 / r1 + 1 / r3t) / c2, 1 / (r3t * c2), 0],
                  [0, 1 / (r3t * c3), -1 / (r3t * c3), 0],
                  [0, 0, wk, 0]])
    b = {"i_cp": np.array([0, 1 / c2, 0, 0]),
         "i_r1": np.array([-1 / c1, 1 / c2, 0, 0]),
         "i_r3": np.array([0, 1 / c2, -1 / c3, 0]),
         "w_vco": np.array([0, 0, 0, 1.0])}
    return a, b


C_PHI = np.array([0, 0, 0, 1.0])          # output: the oscillator's excess phase


def _pfd(p):
    """PFD/pump gain Icp/(2 pi) (A/rad) and the feedback row: i = -Icp/(2 pi N) phi."""
    kpd = float(p["icp"]) / (2 * np.pi)
    return kpd, kpd / float(p["n"]) * C_PHI


# ------------------------------------------------------------------ continuous time
def open_loop_ss(p):
    """G(s) from theta_ref to theta_div (python-control StateSpace)."""
    a, b = network(p)
    kpd, _ = _pfd(p)
    return control.ss(a, (kpd * b["i_cp"])[:, None], (C_PHI / float(p["n"]))[None, :], 0)


def closed_loop_ss(p):
    """The closed loop with inputs ref (rad at the reference), i_cp, i_r1, i_r3 (A), w_vco (rad/s)
    and output phi, the oscillator's phase (rad)."""
    a, b = network(p)
    kpd, k = _pfd(p)
    acl = a - np.outer(b["i_cp"], k)
    names = ["ref", "i_cp", "i_r1", "i_r3", "w_vco"]
    bcl = np.column_stack([kpd * b["i_cp"], b["i_cp"], b["i_r1"], b["i_r3"], b["w_vco"]])
    return control.ss(acl, bcl, C_PHI[None, :], 0, inputs=names, outputs=["phi"])


def _resp(a, bvec, c, s):
    """c (sI - a)^-1 b at each complex frequency in s."""
    s = np.atleast_1d(s)
    eye = np.eye(a.shape[0])
    return np.array([c @ np.linalg.solve(si * eye - a, bvec) for si in s])


def loop_gain(p, f):
    """G(j 2 pi f), continuous."""
    a, b = network(p)
    kpd, _ = _pfd(p)
    return kpd / float(p["n"]) * _resp(a, b["i_cp"], C_PHI, 2j * np.pi * np.atleast_1d(f))


def closed_loop(p, f):
    """H(j 2 pi f) = G/(1+G) from theta_ref to theta_div, continuous (1 at DC)."""
    g = loop_gain(p, f)
    return g / (1 + g)


def transfer(p, f, source):
    """Closed-loop transfer from one input of closed_loop_ss to the oscillator's phase phi."""
    a, b = network(p)
    kpd, k = _pfd(p)
    acl = a - np.outer(b["i_cp"], k)
    bvec = kpd * b["i_cp"] if source == "ref" else b[source]
    return _resp(acl, bvec, C_PHI, 2j * np.pi * np.atleast_1d(f))


# ------------------------------------------------------------------ sampled (z) domain
def sampled(p):
    """Ad, Bd of the charge-impulse sampling: x[k+1] = Ad x[k] + Bd q[k] (q in C)."""
    a, b = network(p)
    t = 1 / float(p["f_ref"])
    t_q = float(p.get("t_q", 0.0))
    return scipy.linalg.expm(a * t), scipy.linalg.expm(a * (t - t_q)) @ b["i_cp"]


def open_loop_z(p):
    """L(z) from theta_ref to theta_div at the reference edges (python-control, dt = T_ref)."""
    ad, bd = sampled(p)
    t = 1 / float(p["f_ref"])
    kq = float(p["icp"]) * t / (2 * np.pi)          # charge per rad of phase error
    return control.ss(ad, (kq * bd)[:, None], (C_PHI / float(p["n"]))[None, :], 0, dt=t)


def loop_gain_z(p, f):
    """L(exp(j 2 pi f T_ref)), for f below f_ref/2."""
    ad, bd = sampled(p)
    t = 1 / float(p["f_ref"])
    kq = float(p["icp"]) * t / (2 * np.pi) / float(p["n"])
    return kq * _resp(ad, bd, C_PHI, np.exp(2j * np.pi * np.atleast_1d(f) * t))


def closed_loop_z(p, f):
    g = loop_gain_z(p, f)
    return g / (1 + g)


# ------------------------------------------------------------------ bandwidth and phase margin
def _f_max(p):
    return 0.5 * float(p["f_ref"]) * 0.999


def _last_crossing(fun, level, f_lo, f_hi, points=600):
    """Highest f in [f_lo, f_hi] where fun(f) falls through LEVEL (fun above it just below)."""
    f = np.geomspace(f_lo, f_hi, points)
    v = fun(f) - level
    idx = np.flatnonzero((v[:-1] >= 0) & (v[1:] < 0))
    if idx.size == 0:
        raise ValueError(f"no crossing of {level:g} between {f_lo:g} and {f_hi:g} Hz")
    i = idx[-1]
    return scipy.optimize.brentq(lambda x: fun(np.array([x]))[0] - level, f[i], f[i + 1], xtol=1e-6)


def bw_3db_hz(p, domain="z"):
    """Closed-loop -3 dB frequency (Hz): the highest f at which |H| falls through 1/sqrt(2)."""
    h = closed_loop_z if domain == "z" else closed_loop
    return _last_crossing(lambda f: np.abs(h(p, f)), 1 / np.sqrt(2), F_SEARCH_LO, _f_max(p))


def crossover_hz(p, domain="z"):
    g = loop_gain_z if domain == "z" else loop_gain
    return _last_crossing(lambda f: np.abs(g(p, f)), 1.0, F_SEARCH_LO, _f_max(p))


def phase_margin_deg(p, domain="z"):
    """180 deg + arg L at the crossover |L| = 1."""
    g = loop_gain_z if domain == "z" else loop_gain
    fc = crossover_hz(p, domain)
    return 180 + np.degrees(np.angle(g(p, np.array([fc]))[0]))


def with_gain(p, icp_r1=None, kvco=None, n=None):
    """A copy of p at another loop-gain point: Icp*R1 (V) sets icp with the filter's own R1."""
    q = dict(p)
    if icp_r1 is not None:
        q["icp"] = float(icp_r1) / float(p["r1"])
    if kvco is not None:
        q["kvco"] = float(kvco)
    if n is not None:
        q["n"] = float(n)
    return q


def sweep(p, icp_r1_set, kvco_set, n_set, domain="z"):
    """BW and PM over every (Icp*R1, Kvco, N) point of the three sets: dict with bw_min_hz,
    bw_max_hz, pm_min_deg and, per point, (icp_r1, kvco, n, bw_hz, pm_deg)."""
    rows = []
    for icp_r1, kvco, n in itertools.product(icp_r1_set, kvco_set, n_set):
        q = with_gain(p, icp_r1, kvco, n)
        rows.append((float(icp_r1), float(kvco), float(n), bw_3db_hz(q, domain), phase_margin_deg(q, domain)))
    r = np.array(rows)
    return dict(bw_min_hz=float(r[:, 3].min()), bw_max_hz=float(r[:, 3].max()),
                pm_min_deg=float(r[:, 4].min()), points=rows)
