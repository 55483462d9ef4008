"""Vioquad start-up bench: does the oscillator start in every band from a small kick?

For each band (DM code) at CM code 16 and vtune 0.3 V and 0.9 V: a transient of the coil and the `vco`
level with the tuning bench's loads (benches/tuning.py oscillator()), vdd at the corner's value from t = 0
(the DC point is the header's regulated one), a 20 fC kick into la at 0.1 ns, and T_RUN of time.  A
band starts when the differential fundamental amplitude of v(la)-v(lb) in the last 2 ns is above
SWING_MIN and within 5 % of that 3 ns earlier (a steady swing).  The bands are 0, 4, ..., 28, 31
(9 bands x 2 vtune = 18 runs, one at a time, as signoff gives a bench one core: ~4 minutes at tt); --all runs all 32.

Prints startup_fails = N (points that do not reach a steady swing), startup_swing_min_v (the smallest
steady differential amplitude) and startup_time_max_ns (the longest time to 90 % of the final amplitude).
Exits non-zero when a simulation fails or a record falls short of its stop time.  The corner's silicon,
supply and temperature come from the header (signoff sets them, `at = {temp = ...}` included).
"""
import concurrent.futures
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spice  # noqa: E402
import tuning  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
LEAVES = ["coil", "vco_core", "varactor", "vco_header", "vco_gbias"]
LEVEL = ROOT / "blocks/levels/vco.spice"
F_STEP = 5e-12
T_RUN = 30e-9
SWING_MIN = 0.4          # V, differential fundamental amplitude (the tuning bench's dead-window floor)
BANDS = (0, 4, 8, 12, 16, 20, 24, 28, 31)
VTUNES = (0.3, 0.9)


# The operating point goes straight to ngspice's gmin stepping (noopiter), the method that found it in every
# run: from the all-zero first guess the plain Newton pass never converged (all 153 start-up runs of the
# CI run of f6da96a, 162 of 162 by hand).  At that guess the bias line's diode is off and the 20 uA of iref
# throws ib to 8.6 V in the first step; PSP through OSDI has no step limiting, and Newton's basin here is
# ~0.1 V on every node, so no nodeset of a few known nodes converged at every corner.  Once, at ff silicon,
# 125 C, DM 12, vtune 0.9 V, that doomed pass ended on a singular matrix, which benches/spice.py refuses
# (docs/notes/vco-startup-ff125-singular.md).  A singular matrix met by the stepping itself still fails.
OP_OPTIONS = ".options noopiter"


def deck(header, netlist, dm, vt, wd, name):
    bits = "\n".join(f"vu{p}{i} u{p}{i} 0 {(c >> i) & 1}" for p, c in (("dm", dm), ("cm", 16)) for i in range(5))
    return f"""* start-up: DM {dm}, CM 16, vtune {vt}, from a 20 fC kick
.include {header}
.include {netlist}
.include {LEVEL}
vdd vdd 0 {{vdd}}
vtune vtune 0 {vt}
{bits}
{tuning.oscillator()}
{OP_OPTIONS}
ikick 0 la pulse(0 0.2m 0.1n 20p 20p 100p)
.tran {F_STEP} {T_RUN:.4e} 0 {F_STEP}
.control
run
wrdata {wd}/{name}.txt v(la)-v(lb)
.endc
.end
"""


def amplitude(t, v, t0, t1):
    w = (t >= t0) & (t <= t1)
    return 0.5 * np.ptp(v[w])


def one(header, netlist, wd, dm, vt):
    name = f"startup_dm{dm}_vt{vt}"
    spice.run(deck(header, netlist, dm, vt, wd, name), wd, name)
    d = np.loadtxt(pathlib.Path(wd) / f"{name}.txt")
    t, v = d[:, 0], d[:, 1]
    if t[-1] < float(f"{T_RUN:.4e}") - 1e-13:
        raise spice.SimError(f"{name}: record ends at {t[-1]*1e9:.3f} ns, short of {T_RUN*1e9:.1f} ns")
    a_end = amplitude(t, v, T_RUN - 2e-9, T_RUN)
    a_before = amplitude(t, v, T_RUN - 5e-9, T_RUN - 3e-9)
    ok = a_end > SWING_MIN and abs(a_end - a_before) <= 0.05 * a_end
    # time to 90 % of the final amplitude, on 0.5 ns windows
    tw = np.arange(0.5e-9, T_RUN, 0.5e-9)
    env = np.array([amplitude(t, v, x - 0.5e-9, x) for x in tw])
    t90 = float(tw[np.argmax(env >= 0.9 * a_end)]) if ok else float("nan")
    return dict(dm=dm, vt=vt, ok=ok, amp=a_end, t90=t90)


def run_startup(wd, header, netlist, bands=BANDS, vtunes=VTUNES):
    wd = pathlib.Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    pts = [(dm, vt) for dm in bands for vt in vtunes]
    with concurrent.futures.ThreadPoolExecutor(1) as ex:        # one ngspice run at a time: signoff gives a bench one core
        res = list(ex.map(lambda p: one(header, netlist, wd, *p), pts))
    fails = [r for r in res if not r["ok"]]
    ok = [r for r in res if r["ok"]]
    return dict(startup_fails=len(fails), startup_swing_min_v=min((r["amp"] for r in ok), default=0.0),
                startup_time_max_ns=max((r["t90"] for r in ok), default=float("nan")) * 1e9, points=res)


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--all", action="store_true", help="all 32 bands")
    a = ap.parse_args(argv)
    wd = spice.workdir(f"build/core/startup_{spice.corner()['name']}")
    try:
        r = run_startup(wd, spice.header(wd), spice.netlist(wd, [c for c in LEAVES if (ROOT / "blocks" / f"{c}.spice").exists()]),
                        bands=range(32) if a.all else BANDS)
    except spice.SimError as e:
        (pathlib.Path(wd) / "startup_error.txt").write_text(str(e) + "\n")
        print(f"startup: {e}", file=sys.stderr)
        return 1
    for p in r["points"]:
        print(f"# dm {p['dm']:2d} vtune {p['vt']}: {'starts' if p['ok'] else 'FAILS '} amplitude {p['amp']:.3f} V"
              f" t90 {p['t90']*1e9:.1f} ns")
    for k in ("startup_fails", "startup_swing_min_v", "startup_time_max_ns"):
        print(f"{k} = {r[k]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
