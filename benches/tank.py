"""Vioquad `tank` bench (release 0.3, signoff/vco_core.toml): does the drawn core still cover 4.00-4.15 GHz?

The coil + `vco` level (core, its gate bias, varactor, header) with the tuning bench's loads, bias line and
kick (benches/tuning.py oscillator()), CM code 16, vdd at the corner's {vdd}: the two outer bands, DM 31
(every DM bit on, the lowest band) and DM 0 (every bit off, the highest), at both ends of vtune 0.3-0.9 V.
Four short transients, one a point, each from its own DC point with the codes and vtune held:

    DM 31 at 0.3 V and DM 0 at 0.9 V (the row's ends when Kvco > 0), DM 0 at 0.3 V and DM 31 at 0.9 V

Why these points: a band's ends lie at the ends of the control range, so its bottom and top are the lower
and the higher of its two ends; each band is read at both, so the sign of Kvco is measured, not assumed
(it is positive at every corner of the CI run of the tuning bench).  Each point is read T_DC after its DC
point in a T_MEAS window, its frequency as in the tuning bench: rising zero crossings of v(la)-v(lb)
(tuning.frequencies()); a second window T_CHECK earlier shows the settling left.

Why not one transient with the tuning bench's settles (T_VT after a vtune step, band_settle() after a band
change).  Measured by hand at tt (build/tank/settle_tt, settle2_tt, probeP_tt, probeQ_tt, 2026-12-23):
  - a 0.6 V vtune step couples through slices B's and C's gate-to-vc capacitance into the varactor's bias
    taps, whose 10 pF hold for microseconds: 0.3 -> 0.9 V lifts vbc by 90 mV and vbb by 23 mV, and DM 0 at
    0.9 V stays 6 MHz under its value from the DC point 240 ns after the step (4486.5 against 4492.5 MHz).
    The loop moves vtune slowly and the taps sit at their DC values, which a DC point at each end gives;
  - band_settle()'s 10 ns for a change of bit 4 was measured with bit 4 turning on (15 -> 16).  The wrap
    31 -> 0 turns every bit off, and the off nodes rise to vddo through 50 kohm: DM 0 at 0.3 V reads
    -16 MHz at 9 ns, -1 to -2.5 MHz at 30-50 ns after it (tt; ss_hot alike).  0 -> 31 (bits on, 1 um
    pull-downs) is within 0.2 / 0.6 MHz at 21 ns (tt / ss_hot, 0.9 V).
  A point from its DC point needs neither: the four runs cost ~245 ns, where one transient with settles
  long enough for both effects would need ~100 ns more for the wrap and microseconds for the taps.
The tuning bench reads DM 0 at 0.9 V 10 ns after that wrap, with the taps carried up by six 0.1 V steps:
its fmax_ghz in the CI run (tt 4.47040 GHz) lies ~22 MHz under the value from the DC point (4492.5 MHz);
its fmin_ghz (DM 31 at 0.3 V, vtune there since t = 0, after 30 -> 31) agrees within 0.3 MHz.

Prints cover_mhz = min(4000 - low_bottom_mhz, high_top_mhz - 4150) (row drawn_cover: >= 0), and beside it
low_bottom_mhz (DM 31's lower end), high_top_mhz (DM 0's higher end), fmin_mhz and fmax_mhz (the lowest
and highest of the four points: equal to the two ends unless the bands' order turned over).  Comment lines
give each point with f's move from the window T_CHECK earlier (the settling left).  Writes tank.json in the
run folder.  A simulation that fails, or a point that does not oscillate, exits non-zero.

Under signoff the corner header, vco_core's netlist (extracted from its layout, its fingers merged by
layout/pex_merge.py) and the run folder come from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR; the
coil, varactor, header and gate bias are the bench's fixtures from blocks/ (netlists()).  By hand,
VIOQUAD_CORNER=tt|ss_hot|ff_cold and SIGNOFF_DIR=build/<you>/x run it on the schematics (benches/spice.py).
The decks probe la and lb only, so they need no inner net of the extracted core.
"""
import json
import os
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spice  # noqa: E402
import tuning  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
LEAVES = tuning.LEAVES   # coil, vco_core, varactor, vco_header, vco_gbias
FIXTURES = [c for c in LEAVES if c != "vco_core"]   # the bench's own schematics beside the drawn core
LEVEL = ROOT / "blocks/levels/vco.spice"

DM_LOW, DM_HIGH = 31, 0      # the lowest band (every DM bit on) and the highest (every bit off)
CM = 16                      # the CM code of the row (mid-bank, as the tuning bench's bands)
VT_LO, VT_HI = 0.3, 0.9      # V, the control range's ends (the row's vtune 0.3-0.9 V)
F_LO_MHZ, F_HI_MHZ = 4000.0, 4150.0   # the specification's range
# The points (vtune, DM), each a run of its own: the row's two ends first
POINTS = ((VT_LO, DM_LOW), (VT_HI, DM_HIGH), (VT_LO, DM_HIGH), (VT_HI, DM_LOW))
T_DC = 60e-9             # from the DC point (and the kick) to the window.  f overshoots and settles with tau
                         # ~15-20 ns (ct under the oscillation's load): DM 0 at 0.9 V +3.6 MHz at 17 ns, +1.2
                         # at 41 ns, and at 60 ns +0.3 / +0.5 / +0.2 MHz over its value held to 150-200 ns
                         # (tt / ss_hot / ff_cold; the cover reads that much high); DM 31 at 0.3 V within
                         # 0.1 MHz from 40 ns (tt) (build/tank/probeP_tt, settle2_ss_hot, hold_ff_cold, settle_tt)
T_CHECK = 10e-9          # a second window this much earlier: the settling left
PRINTED = ("cover_mhz", "fmin_mhz", "fmax_mhz", "low_bottom_mhz", "high_top_mhz")


def windows(vt, dm):
    """The point's window T_DC after its DC point, and its check window T_CHECK earlier."""
    w = dict(vt=vt, dm=dm, cm=CM, t0=T_DC, t1=T_DC + tuning.T_MEAS, min_cross=3)
    return [w, dict(w, t0=w["t0"] - T_CHECK, t1=w["t1"] - T_CHECK)]


def netlists(wd):
    """The cells' netlists: under signoff its netlist holds vco_core alone (the drawn block, extracted), and
    the coil, varactor, header and gate bias are the bench's fixtures, gathered here from blocks/ (signoff
    measures a row on the layout only where every cell it is given has one); by hand, every cell's schematic."""
    if not os.environ.get("SIGNOFF_NETLIST"):
        return [spice.netlist(wd, LEAVES)]
    fx = pathlib.Path(wd) / "fixtures.spice"
    fx.write_text("\n".join([f"* the tank bench's fixtures (benches/tank.py): {' '.join(FIXTURES)}",
                              f".include {spice.STDCELLS}"]
                             + [(ROOT / "blocks" / f"{c}.spice").read_text() for c in FIXTURES]) + "\n")
    return [pathlib.Path(os.environ["SIGNOFF_NETLIST"]), fx]


def deck(header, netlist, vt, dm, tstop, wd, tag):
    """The oscillator with its codes and vtune held from the DC point; only v(la) and v(lb) are kept."""
    codes = "\n".join(f"vu{p}{i} u{p}{i} 0 {(c >> i) & 1}" for p, c in (("dm", dm), ("cm", CM)) for i in range(5))
    incs = "\n".join(f".include {n}" for n in netlist)
    return f"""* tank: DM {dm}, CM {CM}, vtune {vt} V from the DC point
.include {header}
{incs}
.include {LEVEL}
vdd vdd 0 {{vdd}}
vtune vtune 0 {vt}
{codes}
{tuning.oscillator()}
* start-up: a 20 fC kick (a few mV) stands for noise
ikick 0 la pulse(0 0.2m 0.1n 20p 20p 100p)
.tran {tuning.F_STEP} {tstop:.4e} 0 {tuning.F_STEP}
.control
save v(la) v(lb)
run
let vd = v(la)-v(lb)
wrdata {wd}/{tag}_vd.txt vd
.endc
.end
"""


def run_tank(wd, header, netlist):
    wd = pathlib.Path(wd)
    f, points = {}, []
    for vt, dm in POINTS:
        tag = f"tank_dm{dm}_vt{vt:g}"
        ws = windows(vt, dm)
        t = time.time()
        spice.run(deck(header, netlist, vt, dm, ws[0]["t1"], wd, tag), wd, tag)
        fw = tuning.frequencies(wd / f"{tag}_vd.txt", ws) / 1e6   # raises on a dead point
        f[(vt, dm)] = fw[0]
        points.append(dict(vt=vt, dm=dm, cm=CM, f_mhz=fw[0], moved_mhz=fw[0] - fw[1], t0_ns=T_DC * 1e9))
        print(f"tank: DM {dm} vtune {vt:g} V, {ws[0]['t1'] * 1e9:.1f} ns in {time.time() - t:.0f} s",
              file=sys.stderr, flush=True)
    low = (f[(VT_LO, DM_LOW)], f[(VT_HI, DM_LOW)])
    high = (f[(VT_LO, DM_HIGH)], f[(VT_HI, DM_HIGH)])
    res = dict(low_bottom_mhz=min(low), high_top_mhz=max(high), fmin_mhz=min(f.values()), fmax_mhz=max(f.values()))
    res["cover_mhz"] = min(F_LO_MHZ - res["low_bottom_mhz"], res["high_top_mhz"] - F_HI_MHZ)
    res["points"] = points
    res["kvco_mhz_v"] = {str(d): (f[(VT_HI, d)] - f[(VT_LO, d)]) / (VT_HI - VT_LO) for d in (DM_LOW, DM_HIGH)}
    res["tstop_ns"] = len(POINTS) * (T_DC + tuning.T_MEAS) * 1e9
    return res


def main():
    c = spice.corner()
    wd = spice.workdir(f"build/tank/{c['name']}").resolve()   # ngspice runs in wd: a relative SIGNOFF_DIR breaks its includes
    t0 = time.time()
    (wd / "tank_error.txt").unlink(missing_ok=True)          # a failed run's record, from before
    try:
        res = run_tank(wd, spice.header(wd), netlists(wd))
    except (spice.SimError, ValueError, OSError) as e:     # a check that can't run fails
        (wd / "tank_error.txt").write_text(f"{e}\n")
        print(f"tank: simulation failed: {e}", file=sys.stderr)
        return 1
    res["run_time_s"] = time.time() - t0
    res["corner"] = c
    (wd / "tank.json").write_text(json.dumps(res, indent=1))
    print(f"tank: {c['name']}, {res['tstop_ns']:.1f} ns simulated in {res['run_time_s']:.0f} s", file=sys.stderr)
    for p in res["points"]:
        print(f"# DM {p['dm']:2d} CM {p['cm']} vtune {p['vt']:.1f} V: {p['f_mhz']:.2f} MHz at {p['t0_ns']:g} ns from the"
              f" DC point (moved {p['moved_mhz']:+.2f} MHz over the last {T_CHECK * 1e9:g} ns)")
    print(f"# Kvco over 0.3-0.9 V: DM 31 {res['kvco_mhz_v']['31']:.0f} MHz/V, DM 0 {res['kvco_mhz_v']['0']:.0f} MHz/V")
    for k in PRINTED:
        print(f"{k} = {res[k]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
