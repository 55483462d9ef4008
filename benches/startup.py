"""Vioquad start-up bench: does the oscillator start in every band from a small kick?

For each band (DM code) at CM code 16 and vtune 0.3 V and 0.9 V: a transient of the coil and the `vco`
level with the tuning bench's loads (benches/tuning.py oscillator()), vdd at the corner's value from t = 0
(the DC point is the header's regulated one) and a 20 fC kick into la at 0.1 ns.  The bands are 0, 4, ...,
28, 31 (9 bands x 2 vtune = 18 points); --all runs all 32.

How the swing is judged steady: the amplitude (half the peak-to-peak of v(la)-v(lb)) in the last 2 ns of a
run is above SWING_MIN and within STEADY_TOL of the amplitude in the 2 ns before.  Each point runs first to
at most T_JUDGE, pausing at each of STOPS and ending there once its swing is steady; a point that is not
steady at T_JUDGE, or whose swing is too near SWING_MIN for the slow droop that
follows the start (DROOP_MAX), is run again from its operating point to T_RUN and judged at T_RUN.  A slow
start (small gm margin) therefore gets the full T_RUN, as every point did before, and shows as slow (its
t90) or as failed; it is never cut short.
The swing figure is read where it was before, on the last 2 ns of a T_RUN run: the point with the smallest
swing where its first run ended, and every point within NEAR of it, is run to T_RUN as well.

Prints startup_fails = N (points that do not reach a steady swing), startup_swing_min_v (the smallest
steady differential amplitude, from the T_RUN runs) and startup_time_max_ns (the longest time to 90 % of the
amplitude at the end of the point's run, on 0.5 ns windows; at 6-8 ns that amplitude is 1.3-7.2 % above its
T_RUN value, so t90 can only come out later, never earlier).  Exits non-zero when a simulation fails or a
record falls short of its stop time.  The corner's silicon, supply and temperature come from the header
(signoff sets them, `at = {temp = ...}` included).  Stage times go to stderr.

Cost (the CI run of f2a9ae0): 18 runs of 30 ns, ~1 s of wall a simulated ns (~85 PSP devices, ~3.3 Newton
iterations a time point, ~6 ps steps set by the truncation error), 420-558 s a corner-temperature.  Now one
ngspice session runs the 18 points to T_JUDGE at J_STEP (one parse of the deck, an operating point per
point) and a second one the T_RUN runs: 18 x 6-8 ns + 30 ns instead of 18 x 30 ns.  On the class-D core each
point runs in a deck of its own (session()), from a fresh operating point.
Not seen any more: a point whose swing, steady at 6-8 ns, collapses later; the CI runs show none (the droop
after the start is 1.3-7.2 % by 30 ns), and the smallest swing is still followed to 30 ns.
"""
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spice  # noqa: E402
import tuning  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
LEAVES = ["coil", "vco_core", "varactor", "vco_header", "vco_gbias"]
LEVEL = ROOT / "blocks/levels/vco.spice"
F_STEP = 5e-12           # s, tstep and tmax of the T_RUN runs: the CI run's step, so the swing figure is the same number
# s, tstep and tmax of the T_JUDGE runs.  The truncation error alone sets ~6 ps in the oscillation (tmax 10 ps:
# median 5.9-6.0 ps from 3 to 30 ns, tt, DM 31, vtune 0.3); 6 ps needs 13 % fewer Newton iterations than 5 ps
# (5659 against 6477 for 10 ns) and moved the swing in 8-10 ns by 0.4 mV of 730 (build/an/step_tt_27, tt,
# 2026-12-21); over the 18 points at tt the swing at 8 ns moved by at most 2 mV, t90 not at all.
J_STEP = 6e-12
T_RUN = 30e-9            # s, the full run: the swing figure and every point not judged at T_JUDGE.  In the
                         # CI run of f2a9ae0 the last two 2 ns windows differ by <= 0.12 % (162 points).
# 8 ns: in the CI run of f2a9ae0 (162 points, 9 corner-temperatures) the slowest start reached 90 % at
# 4.5 ns (ss_hot, 125 C, DM 31) and the two 2 ns windows before 8 ns differ by at most 1.7 % (ff_cold,
# -40 C), half of STEADY_TOL; at 7 ns they differ by 3.6 % (ss_hot, 125 C), too near it.
T_JUDGE = 8e-9
# Early stops: a run pauses at 6 and 7 ns and ends there if the swing is already steady, else goes on.
# Replayed on the CI run's records, 153 of 162 points end at 6 ns, 8 at 7 ns, 1 at 8 ns (all at hot
# corners): 108-118 ns a corner-temperature instead of 144, with the same t90 and swing figures.
STOPS = (6e-9, 7e-9)
WINDOW = 2e-9            # s, the amplitude windows (8-9 cycles), as before
STEADY_TOL = 0.035       # the old 5 % over 3 ns between windows, scaled to the 2 ns between these
SWING_MIN = 0.4          # V, differential fundamental amplitude (the tuning bench's dead-window floor)
# After the start the swing droops slowly (a settling of ~5 ns; its node was not traced here): from the
# stop at 6-8 ns to 30 ns by 1.3-7.2 % (CI run of f2a9ae0, all 162 points).  A swing under 1.15 SWING_MIN
# where it stopped is judged again at 30 ns.
DROOP_MAX = 0.15
# Points within 1 % of the smallest swing where they stopped also get a 30 ns run: within 5 % of it, no
# point drooped more than 0.61 % beyond the smallest one on to 30 ns, and the nearest point lay 1.15-2.16 %
# above it (CI run of f2a9ae0, replayed with these stops).
NEAR = 0.01
BANDS = (0, 4, 8, 12, 16, 20, 24, 28, 31)
VTUNES = (0.3, 0.9)


# The operating point goes straight to ngspice's gmin stepping (noopiter), the method that found it in every
# run: from the all-zero first guess the plain Newton pass never converged (all 153 start-up runs of the
# CI run of f6da96a, 162 of 162 by hand).  At that guess the bias line's diode is off and the 20 uA of iref
# throws ib to 8.6 V in the first step; PSP through OSDI has no step limiting, and Newton's basin here is
# ~0.1 V on every node, so no nodeset of a few known nodes converged at every corner.  Once, at ff silicon,
# 125 C, DM 12, vtune 0.9 V, that doomed pass ended on a singular matrix, which benches/spice.py refuses
# (note "vco: the start-up bench stopped at ff silicon, 125 C (singular matrix at the header's vraw)").  A singular matrix met by the stepping itself still fails.
# On the class-D core no one method finds every point's operating point (ss silicon, 1.14 V, 2026-12-22,
# build/signoff/vioquad.sim.startup and build/lead/op*): gmin stepping met a singular matrix (the header's zero
# resistor's inner node) at -40 and 27 C, DM 0 and 8; source stepping alone failed at 27 C, DM 12, where the
# plain Newton pass followed by gmin stepping found it; with rshunt (benches/spice.py's start-up file) each
# method found ss, -40 C, DM 16, vtune 0.9 V (build/lead/op3).  benches/spice.py run() tries the next method
# when one fails (OP_TRIES there).
OP_OPTIONS = ".options noopiter"


def stem(dm, vt, t_stop):
    return f"startup_dm{dm}_vt{vt}_{t_stop*1e9:g}ns"


def steady_or_resume(stops):
    """ngspice lines: at each early stop, measure the two windows; go on to the next stop (or to the run's
    end) only if the swing is not yet steady.  The bench judges the record again in judge()."""
    if not stops:
        return ""
    t = stops[0]
    nxt = f"stop when time > {t_ns(stops[1])}n\n" if len(stops) > 1 else ""
    return f"""let vd = v(la)-v(lb)
meas tran pe pp vd from={t_ns(t - WINDOW)}n to={t_ns(t)}n
meas tran pb pp vd from={t_ns(t - 2 * WINDOW)}n to={t_ns(t - WINDOW)}n
if abs(pe - pb) gt {STEADY_TOL} * pe or pe le {2 * SWING_MIN}
delete all
{nxt}resume
{steady_or_resume(stops[1:])}end
"""


def t_ns(t):
    return f"{t*1e9:g}"


def deck(header, netlist, pts, t_stop, step, wd, stops=()):
    """One deck for the points PTS [(dm, vt), ...]: each point's codes and vtune set by `alter`, then its own
    operating point and transient to T_STOP, paused at each of STOPS and ended there once steady (one parse
    of the netlist for all of them)."""
    srcs = "\n".join(f"vu{p}{i} u{p}{i} 0 0" for p in ("dm", "cm") for i in range(5))
    runs = []
    for dm, vt in pts:
        codes = "\n".join(f"alter vu{p}{i} dc = {(c >> i) & 1}" for p, c in (("dm", dm), ("cm", 16)) for i in range(5))
        first = f"stop when time > {t_ns(stops[0])}n\n" if stops else ""
        runs.append(f"""{codes}
alter vtune dc = {vt}
{first}tran {step} {t_stop:.4e} 0 {step}
{steady_or_resume(stops)}delete all
rusage time
wrdata {wd}/{stem(dm, vt, t_stop)}.txt v(la)-v(lb)
destroy all""")
    body = "\n".join(runs)
    return f"""* start-up: {len(pts)} points (DM, vtune), CM 16, from a 20 fC kick, each to {t_ns(t_stop)} ns
.include {header}
.include {netlist}
.include {LEVEL}
vdd vdd 0 {{vdd}}
vtune vtune 0 0.6
{srcs}
{tuning.oscillator()}
{OP_OPTIONS}
ikick 0 la pulse(0 0.2m 0.1n 20p 20p 100p)
.control
{body}
.endc
.end
"""


def amplitude(t, v, t0, t1):
    w = (t >= t0) & (t <= t1)
    return 0.5 * np.ptp(v[w])


def judge(wd, dm, vt, t_stop, step, stops=()):
    """Read one point's record: its swing where it stopped, whether it is steady there, and its t90.
    A record must end at T_STOP, or within one step past one of STOPS (ngspice pauses on the first time
    point past it); any other end is a failed run."""
    name = stem(dm, vt, t_stop)
    d = np.loadtxt(pathlib.Path(wd) / f"{name}.txt")
    t, v = d[:, 0], d[:, 1]
    ends = [s for s in stops if s < t[-1] <= s + step * 1.001]
    if ends:
        t_stop = ends[0]
    elif t[-1] < float(f"{t_stop:.4e}") - 1e-13:
        raise spice.SimError(f"{name}: record ends at {t[-1]*1e9:.4f} ns, at none of its stops "
                             f"({', '.join(t_ns(s) for s in stops + (t_stop,))} ns)")
    a_end = amplitude(t, v, t_stop - WINDOW, t_stop)
    a_before = amplitude(t, v, t_stop - 2 * WINDOW, t_stop - WINDOW)
    ok = a_end > SWING_MIN and abs(a_end - a_before) <= STEADY_TOL * a_end
    # time to 90 % of the amplitude at the end, on 0.5 ns windows
    tw = np.arange(0.5e-9, t_stop + 1e-13, 0.5e-9)
    env = np.array([amplitude(t, v, x - 0.5e-9, x) for x in tw])
    t90 = float(tw[np.argmax(env >= 0.9 * a_end)]) if ok else float("nan")
    return dict(dm=dm, vt=vt, ok=ok, amp=a_end, t90=t90, t_stop=t_stop)


def session(header, netlist, wd, pts, t_stop, step, tag, stops=()):
    """Each point in a deck of its own: on the class-D core the operating point solved after the previous
    point's transient in one session failed (gmin and source stepping both; tt, 27 C, the second point of
    a 30 ns session, 2026-12-22), while every point solves from a fresh start (note "vco: a class-D core on
    a coupled coil (k 0.3) -- three designs, measured with flicker", start-up)."""
    t0 = time.monotonic()
    for dm, vt in pts:
        spice.run(deck(header, netlist, [(dm, vt)], t_stop, step, wd, stops), wd, f"{tag}_dm{dm}_vt{vt}")
    res = {(dm, vt): judge(wd, dm, vt, t_stop, step, stops) for dm, vt in pts}
    print(f"startup: {tag}: {len(pts)} points, {sum(r['t_stop'] for r in res.values())*1e9:g} ns simulated,"
          f" in {time.monotonic() - t0:.1f} s", file=sys.stderr)
    return res


def run_startup(wd, header, netlist, bands=BANDS, vtunes=VTUNES):
    wd = pathlib.Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    pts = [(dm, vt) for dm in bands for vt in vtunes]
    first = session(header, netlist, wd, pts, T_JUDGE, J_STEP, "startup_judge", STOPS)
    a_min = min(r["amp"] for r in first.values())
    again = [p for p, r in first.items()
             if not r["ok"] or r["amp"] < SWING_MIN * (1 + DROOP_MAX) or r["amp"] <= a_min * (1 + NEAR)]
    full = session(header, netlist, wd, again, T_RUN, F_STEP, "startup_full")
    res = [full.get(p, first[p]) for p in pts]
    fails = [r for r in res if not r["ok"]]
    # the swing figure from the 30 ns runs only: every point left out of them lay more than NEAR above the
    # smallest (should the smallest itself fail there, startup_fails is > 0 and the row fails anyway)
    swings = [r["amp"] for r in full.values() if r["ok"]]
    return dict(startup_fails=len(fails), startup_swing_min_v=min(swings, default=0.0),
                startup_time_max_ns=max((r["t90"] for r in res if r["ok"]), default=float("nan")) * 1e9,
                points=res)


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--all", action="store_true", help="all 32 bands")
    a = ap.parse_args(argv)
    wd = spice.workdir(f"build/core/startup_{spice.corner()['name']}")
    t0 = time.monotonic()
    try:
        r = run_startup(wd, spice.header(wd), spice.netlist(wd, [c for c in LEAVES if (ROOT / "blocks" / f"{c}.spice").exists()]),
                        bands=range(32) if a.all else BANDS)
    except spice.SimError as e:
        (pathlib.Path(wd) / "startup_error.txt").write_text(str(e) + "\n")
        print(f"startup: {e}", file=sys.stderr)
        return 1
    print(f"startup: whole bench {time.monotonic() - t0:.1f} s", file=sys.stderr)
    for p in r["points"]:
        print(f"# dm {p['dm']:2d} vtune {p['vt']}: {'starts' if p['ok'] else 'FAILS '} amplitude {p['amp']:.3f} V"
              f" t90 {p['t90']*1e9:.1f} ns (judged at {p['t_stop']*1e9:g} ns)")
    for k in ("startup_fails", "startup_swing_min_v", "startup_time_max_ns"):
        print(f"{k} = {r[k]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
