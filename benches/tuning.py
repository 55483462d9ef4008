"""Vioquad `tuning` bench: the oscillator's bands, varactor gain and window, CM-bank pull and device stress.

Transients of the coil + `vco` level (core, varactor, header) with each drain loaded by 60 fF (divider,
/2 and calibration-buffer inputs), ib_hdr from an ideal 20 uA source into the diode sg13_lv_nmos
w=4u l=1u, vdd at the corner's {vdd}.  Operating points are batched in one run as PWL schedules of
vtune and the codes; the frequency of each point is read from the rising zero crossings of v(la)-v(lb)
in a window after the point settles (~50 time steps a cycle).

run_tuning(wd, header, netlist) -> dict with fmin_ghz, fmax_ghz, overlap_min, cm_pull_frac, vstress_v,
feed_pole_mhz, the varactor's figures kvco_min_mhz_v, kvco_max_mhz_v, kvco_spread, window_lo_v,
window_hi_v, fcm_shift_lsb, and bands (per DM code the frequencies at vtune 0.3, 0.6, 0.9 V, CM code 16)
and curves (per DM code the frequencies at VTS, CM code 16); kvco_table(res) gives the model its table.

Schedule (one sweep run, vtune 0.3 -> 0.4 -> ... -> 0.9 V, T_VT from each vtune step to the next window):
every band at CM 16 at each vtune, and CM 0, 15, 31 at 0.3 and 0.9 V. At vtune 0.6 V, all 32 CM codes on
bands 0, 4, 8, ..., 28, 31 and codes 0, 15, 16, 31 on the others; cm_pull_frac is the largest spread over
the codes run, as a fraction of the band's span over 0.3-0.9 V.  At each vtune step the codes wrap from
DM 31 to DM 0 (all five DM bits off at once, CM bit 4 on): in the CI run of f2a9ae0 that switch gave
vstress_v at every corner run (xcore.nc4 to cm4; run_tuning records where the largest falls).  vstress_v takes the largest |v(a) - v(b)| over the terminal pairs of every
thin-oxide device in the sweep and in two power-up runs (vdd 0 -> vdd in 1 ns; DM 31/CM 31 and DM 0/CM 0
at vtune 0.9 V); detail.stress_where names the point and time of the largest.

run_stress(wd, header, netlist) -> dict with vstress_v alone, from the short schedule of the rows at
125 C (see stress_schedule and the reasons beside its constants) and the same two power-ups.

The control window in use (architecture, "Loop") at the corner: vmid = vdd/2 (the pump's hold level
during band search), plus and minus, each turned into volts by the band's measured Kvco at vmid,
  - half a band step: half the larger frequency step to either neighbour of each band in use,
  - the CM pull: the largest |f(code) - f(16)| over the CM codes run at 0.6 V,
  - the drift: the oscillator's temperature drift over DRIFT_K kelvin (measured: band 16, CM 16,
    vtune at vmid, at the corner's temperature and 20 K inward), which the loop holds without a new
    band search.
Bands in use: those whose f at vmid lies within half a step of 4.00-4.15 GHz.  Kvco over the window
is the slope of each 0.1 V segment of the measured curve that overlaps the window, in every band in use;
kvco_spread = max/min over all of them.  fcm_shift_lsb: the CM resonance (peak of the drains' CM
impedance, small-signal AC at the DC point, band 16, CM 16) moved over the window, in CM LSBs (the same
AC at CM 15 and 17).
"""
import pathlib
import re
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
LEAVES = ["coil", "vco_core", "varactor", "vco_header", "vco_gbias"]
# rfmode=1 MOS (the varactor) needs PSP's NQS build: benches/spice.py's .spiceinit loads it

F_STEP = 5e-12           # max time step: 50 steps a cycle at 4 GHz.  Not a cost lever: the step is held
                         # near 5.5 ps by the truncation error anyway (7.5 and 10 ps caps gave 8 % fewer
                         # iterations and moved f by -1.7 MHz; build/ana/step, tt, band 16, 2026-12-21)
T_START = 40e-9          # start-up from a small kick: f is within 0.3 MHz by 12 ns but the swing still falls
                         # ~2 % until ~40 ns with the gate bias (5.2 kohm x 2.6 pF) (CI run of f2a9ae0, tt)
T_VT = 20e-9             # vtune settling after each 0.1 V step.  The feed pole alone is 2.5 ns, but f still
                         # moves 0.2 MHz 19 ns after the 0.3 -> 0.4 V step (slices B, C's gate-bias doublets;
                         # CI run of f2a9ae0, tt, band 31): not cut
T_BAND = 1.0e-9          # settle after a DM (band) change whose highest changed bit is 0 or 1
# Settle after a band change by its highest changed bit (band_settle; also the model bench's Kvco points).  On
# the class-D core f reaches its settled value slowly after the high bits switch (by hand, tt, vtune 0.4 V,
# build/lead/bset, 2026-12-22; error of f in 1.2 ns windows k ns after the change): 15 -> 16 (bit 4 on, bits
# 0-3 off) -39.5 / -18.2 / -5.4 / -2.5 / -1.7 MHz at 0 / 2 / 5 / 8 / 10 ns; 7 -> 8 -10.5 / -4.2 / -1.1 / -0.7
# at 0 / 2 / 5 / 10 ns; 3 -> 4 -5.7 / -0.6 / -0.2 at 0 / 2 / 5 ns; 1 -> 2 within 0.2 MHz from 0 ns.  The fast
# part (~2.6 ns) is the bit-4 nodes' discharge through their 1 um pull-downs, the tail (~1 MHz, tau ~30 ns)
# the off bits' nodes rising to vddo through 50 kohm.  With T_BAND alone (1 ns) the tuning bench read band 16
# 17-26 MHz low and band 8 6 MHz low, and Kvco over the window -34 to 439 MHz/V at tt (build/signoff/
# vioquad.sim.tuning, tt, 2026-12-22).  Residual errors with these settles: <= 2 / 1 / 0.6 MHz.
T_BAND_HIGH = {4: 10e-9, 3: 5e-9, 2: 2e-9}
T_MEAS = 1.2e-9          # frequency window at CM 16 (~5 cycles): the Kvco points (also the model bench's)
# Band changes keep the binary order and the 1 ns settle of the CI run of f2a9ae0, so the Kvco points and
# the range are measured as they were: a Gray order (one DM bit a change) moved them by 0.8 MHz rms and up
# to 3.5 MHz (build/h1_tt, tt, 2026-12-21), more than their resolution (note "tuning: the bench stays above its 12 min a corner").
T_CM = 0.5e-9            # settle after a CM-code change at 0.6 V, the pull (as in the CI run of f2a9ae0)
T_MEAS_CM = 1.0e-9       # frequency window at the other CM codes at 0.6 V, the pull (as in that run).  0.25 and
                         # 0.9 ns moved cm_pull_frac from 0.194 to 0.206 at tt (build/h3_tt): band 0's codes
                         # run during the slow drift after the 31 -> 0 wrap, and a shorter dwell reads more of it
T_CM_STRESS = 0.5e-9     # settle after a CM-code change at 0.3 and 0.9 V (as in the CI run of f2a9ae0).  0.25 ns
                         # with a 0.6 ns window moved kvco_spread 1.3147 -> 1.3238 at tt against the CI schedule
                         # with the PWL fix (build/h4_tt against build/r1_tt): the later points' history changed
T_MEAS_STRESS = 1.0e-9   # window at CM 0, 15, 31 at vtune 0.3 and 0.9 V (as in that run)
T_S_CM = 0.25e-9         # the stress bench's settle after a CM change (its points read the stress only)
GRAY = tuple(i ^ (i >> 1) for i in range(32))        # one DM bit a change (the stress bench's steady bands)
T_BAND_BIT = (0.6e-9, 0.8e-9, 1.5e-9, 2.5e-9, 3.5e-9)  # stress bench: settle after a one-bit band change, by the
                         # bit (f's error after bit 4 on: +5.5 MHz at 0.5 ns, 0.2 MHz at 4.4 ns, build/ana/trans
                         # b4off, tt; bit 0 within 0.15 MHz in its first 1 ns window); the stress needs the swing
VTS = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)            # vtune points a band: Kvco over the window measured
CM_STRESS = (16, 0, 15, 31)
FULL_CM_BANDS = (0, 4, 8, 12, 16, 20, 24, 28, 31)   # every CM code at vtune 0.6 on these bands
F_LO, F_HI = 4.00e9, 4.15e9                          # the specification's range
DRIFT_K = 40.0           # temperature change after band search that the loop holds without a new search
DRIFT_STEP_K = 20.0      # temperature step of the drift measurement (inward from the corner's temperature)
T_POWERUP = 70e-9        # power-up run: its largest pair peaks at 23.8 ns (DM 31) and 60.0 ns (DM 0, the varactor
                         # gates) at tt 125 C (build/ana/pu_tt_temp_125); vdd is flat after 1.1 ns
PRINTED = ("fmin_ghz", "fmax_ghz", "overlap_min", "cm_pull_frac", "vstress_v", "feed_pole_mhz",
           "kvco_min_mhz_v", "kvco_max_mhz_v", "kvco_spread", "window_lo_v", "window_hi_v", "fcm_shift_lsb")


def band_settle(prev_dm, dm):
    """Settle time after a band change from PREV_DM to DM: by the highest DM bit that changed (T_BAND_HIGH)."""
    changed = (prev_dm ^ dm) & 31
    return T_BAND_HIGH.get(changed.bit_length() - 1, T_BAND) if changed else T_BAND


def schedule():
    """Operating points in time order: (vtune, dm, cm, settle) with kinds for the readers."""
    pts = []
    prev_dm = 31
    for vt in VTS:
        for dm in range(32):
            if vt == 0.6:
                codes = list(range(32)) if dm in FULL_CM_BANDS else [16, 0, 15, 31]
            elif vt in (0.3, 0.9):
                codes = list(CM_STRESS)
            else:
                codes = [16]
            for i, cm in enumerate(codes):
                meas = T_MEAS if cm == 16 else (T_MEAS_CM if vt == 0.6 else T_MEAS_STRESS)
                settle = band_settle(prev_dm, dm) if i == 0 else (T_CM if vt == 0.6 else T_CM_STRESS)
                pts.append(dict(vt=vt, dm=dm, cm=cm, settle=settle, meas=meas,
                                min_cross=3))
            prev_dm = dm
    t = T_START
    prev_vt = 0.3
    for p in pts:
        if p["vt"] != prev_vt:
            t += T_VT
            prev_vt = p["vt"]
        p["t0"] = t + p["settle"]
        p["t1"] = p["t0"] + p.pop("meas")
        p["tsw"] = t
        t = p["t1"]
    return pts, t


def pwl(points):
    """PWL text from (time, value) steps with 20 ps edges."""
    out = ["0 %g" % points[0][1]]
    last = points[0][1]
    for t, v in points[1:]:
        if v != last:
            out.append("%.7e %g %.7e %g" % (t, last, t + 20e-12, v))   # 0.1 ps at 2 us: times off the 0.1 ns grid
            last = v
    return " ".join(out)


def oscillator(vdd_expr="v(vdd)"):
    """Coil, vco level, loads, bias line: the part every deck shares."""
    code_b = "\n".join(f"b{p}{i} {p}{i} 0 v = {vdd_expr}*v(u{p}{i})" for p in ("dm", "cm") for i in range(5))
    return f"""iref vdd ib 20u
xdib ib ib 0 0 sg13_lv_nmos w=4u l=1u
xcoil la lb ct coil qcoil={{qcoil}}
* the header's enable tied to vdd; its ready output on node rdy
xvco la lb ct vtune dm4 dm3 dm2 dm1 dm0 cm4 cm3 cm2 cm1 cm0 ib vdd rdy vdd 0 vco
* 60 fF a drain: divider (<= 25 fF), /2 (<= 25 fF) and calibration buffer (10 fF) inputs
cla la 0 60f
clb lb 0 60f
{code_b}
"""


def stress_pairs():
    """Terminal pairs of every thin-oxide device in the oscillator (core, varactor, header)."""
    c, v, h = "xvco.xcore.", "xvco.xvar.", "xvco.xhdr."
    pairs = [("la", "lb"), ("la", "0"), ("lb", "0")]                      # pair: drains
    pairs += [(f"{c}ga", "0"), (f"{c}gb", "0"), (f"{c}ga", "la"), (f"{c}gb", "lb")]   # its gates (sources on vss)
    for i in range(5):                                                    # DM switches, pull-downs
        na, nb = f"{c}na{i}", f"{c}nb{i}"
        pairs += [(na, nb), (na, f"dm{i}"), (nb, f"dm{i}"), (na, "0"), (nb, "0"), (f"dm{i}", "0")]
    for j in range(5):                                                    # CM switches, and the f0 share's
        pairs += [(f"{c}nc{j}", f"cm{j}"), (f"{c}nc{j}", "0"), (f"cm{j}", "0"),   # MOS (gate on a drain,
                  ("la", f"cm{j}"), ("lb", f"cm{j}")]                            # channel on cm_j)
    pairs += [("la", f"{v}vc"), ("lb", f"{v}vc"), (f"{v}vc", "0")]        # varactor slice A (gates on drains)
    for g in ("gba", "gbb", "gca", "gcb"):                                # slices B, C: AC-coupled gates
        pairs += [(f"{v}{g}", f"{v}vc"), (f"{v}{g}", "0")]
    for n in ("ct", f"{h}gp", f"{h}tail", f"{h}n1", f"{h}pd0", f"{h}vref", "ib"):   # header
        pairs += [("vdd", n), (n, "0")]
    pairs += [(f"{h}gp", "ct"), (f"{h}tail", "ct"), (f"{h}tail", f"{h}vref"), (f"{h}tail", f"{h}gp"),
              (f"{h}tail", f"{h}n1"), ("vdd", "0")]
    return pairs


def stress_control(pairs):
    """Control lines: the largest |v(a) - v(b)| of each pair and its time (meas ... max prints `sK = V at= T`)."""
    lines = []
    for k, (a, b) in enumerate(pairs):
        va = "0" if a == "0" else f"v({a})"
        vb = "0" if b == "0" else f"v({b})"
        lines.append(f"let d{k} = abs({va}-{vb})\nmeas tran s{k} max d{k}\nunlet d{k}")
    return "\n".join(lines)


def deck_sweep(header, netlist, pts, tstop, wd, title="tuning sweep: every band at vtune 0.3-0.9, CM codes for pull and stress"):
    sig = {f"{p}{i}": [] for p in ("dm", "cm") for i in range(5)}
    vts = [(0.0, 0.3)]
    for p in pts:
        for i in range(5):
            if "pre" in p:                            # codes held from tpre (or the vtune step) to the event
                sig[f"dm{i}"].append((p.get("tpre", p.get("tvt")), (p["pre"][0] >> i) & 1))
                sig[f"cm{i}"].append((p.get("tpre", p.get("tvt")), (p["pre"][1] >> i) & 1))
            sig[f"dm{i}"].append((p["tsw"], (p["dm"] >> i) & 1))
            sig[f"cm{i}"].append((p["tsw"], (p["cm"] >> i) & 1))
        vts.append((p["tsw"], p["vt"]))
    # vtune steps take place T_VT before the first point at the new level
    vt_pts = [(0.0, pts[0]["vt"])]
    cur = pts[0]["vt"]
    for p in pts:
        if p["vt"] != cur:
            vt_pts.append((p.get("tvt", p["tsw"] - T_VT), p["vt"]))
            cur = p["vt"]
    srcs = "\n".join(f"vu{k} u{k} 0 pwl({pwl([(0.0, v[0][1])] + v)})" for k, v in sig.items())
    pairs = stress_pairs()
    return f"""* {title}
.include {header}
.include {netlist}
.include {ROOT}/blocks/levels/vco.spice
vdd vdd 0 {{vdd}}
vtune vtune 0 pwl({pwl(vt_pts)})
{srcs}
{oscillator()}
* start-up: a 20 fC kick (a few mV) stands for noise
ikick 0 la pulse(0 0.2m 0.1n 20p 20p 100p)
.tran {F_STEP} {tstop:.4e} 0 {F_STEP}
.control
run
let vd = v(la)-v(lb)
wrdata {wd}/sweep_vd.txt vd
{stress_control(pairs)}
meas tran iavg avg i(vdd) from={T_START - 10e-9:.3e} to={T_START:.3e}
.endc
.end
""", pairs


def deck_powerup(header, netlist, dm, cm, vt, tstop=T_POWERUP):
    bits = "\n".join(f"vu{p}{i} u{p}{i} 0 {(c >> i) & 1}" for p, c in (("dm", dm), ("cm", cm)) for i in range(5))
    pairs = stress_pairs()
    return f"""* power-up: vdd ramps 0 -> vdd in 1 ns, DM {dm}, CM {cm}, vtune {vt}
.include {header}
.include {netlist}
.include {ROOT}/blocks/levels/vco.spice
vdd vdd 0 pwl(0 0 0.1n 0 1.1n {{vdd}})
vtune vtune 0 {vt}
{bits}
{oscillator()}
ikick 0 la pulse(0 0.2m 1.2n 20p 20p 100p)
.tran {F_STEP} {tstop:.4e} 0 {F_STEP}
.control
run
{stress_control(pairs)}
meas tran vct_max max v(ct)
meas tran vla_max max v(la)
.endc
.end
""", pairs


def read_stress(log, pairs):
    """(largest |v(a) - v(b)|, its pair, its time) from a log of stress_control's measures; a missing one raises."""
    vals = {}
    for m in re.finditer(r"^s(\d+)\s*=\s*([-+0-9.eE]+)\s+at=\s*([-+0-9.eE]+)", log, re.M):
        vals[int(m.group(1))] = (float(m.group(2)), float(m.group(3)))
    if sorted(vals) != list(range(len(pairs))):
        raise spice.SimError(f"stress measures missing: {len(vals)} of {len(pairs)}")
    k = max(vals, key=lambda i: vals[i][0])
    return vals[k][0], pairs[k], vals[k][1]


def point_at(pts, t):
    """Where in the sweep's schedule time T falls: the point whose switch-to-window-end span holds it."""
    for p in pts:
        if min(p.get("tvt", p["tsw"]), p.get("tpre", p["tsw"])) <= t <= p["t1"]:
            return dict(vt=p["vt"], dm=p["dm"], cm=p["cm"], after_switch_ns=(t - p["tsw"]) * 1e9)
    return dict(vt=None, dm=None, cm=None, after_switch_ns=None, start_up=t < pts[0]["t0"])


def frequencies(path, pts):
    d = np.loadtxt(path)
    t, v = d[:, 0], d[:, 1]
    up = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    tc = t[up] - v[up] * (t[up + 1] - t[up]) / (v[up + 1] - v[up])
    f = []
    for p in pts:
        c = tc[(tc >= p["t0"]) & (tc <= p["t1"])]
        w = (t >= p["t0"]) & (t <= p["t1"])
        if len(c) < p.get("min_cross", 3) or np.ptp(v[w]) < 0.4:   # a dead or dying oscillator: crossings are noise
            raise spice.SimError(f"no oscillation at dm {p['dm']} cm {p['cm']} vtune {p['vt']}")
        f.append((len(c) - 1) / (c[-1] - c[0]))
    return np.array(f)


def deck_feed_pole(header, netlist, wd, dm=16, cm=16, t_step=15e-9, tstop=45e-9):
    """Varactor feed pole (second review of the plan, case 1): vtune steps 0.60 -> 0.65 V while the
    core oscillates; the varactors' common node vc follows through the feed resistor."""
    bits = "\n".join(f"vu{p}{i} u{p}{i} 0 {(c >> i) & 1}" for p, c in (("dm", dm), ("cm", cm)) for i in range(5))
    return f"""* varactor feed pole: vtune 0.60 -> 0.65 V at {t_step*1e9:.0f} ns, DM {dm}, CM {cm}
.include {header}
.include {netlist}
.include {ROOT}/blocks/levels/vco.spice
vdd vdd 0 {{vdd}}
vtune vtune 0 pwl(0 0.6 {t_step:.4e} 0.6 {t_step + 20e-12:.4e} 0.65)
{bits}
{oscillator()}
ikick 0 la pulse(0 0.2m 0.1n 20p 20p 100p)
.tran {F_STEP} {tstop:.4e} 0 {F_STEP}
.control
run
wrdata {wd}/feed_pole.txt v(xvco.xvar.vc)
.endc
.end
"""


def feed_pole(wd, header, netlist, t_step=15e-9, tstop=45e-9):
    """Pole of the varactor feed in MHz: vc averaged over sliding 1 ns windows (which removes the
    ripple at f0 and 2 f0), tau from the step to 63 % of vc's settled move."""
    wd = pathlib.Path(wd)
    spice.run(deck_feed_pole(header, netlist, wd, t_step=t_step, tstop=tstop), wd, "tuning_feed_pole")
    d = np.loadtxt(wd / "feed_pole.txt")
    t = np.arange(5e-9, tstop, 1e-12)
    v = np.interp(t, d[:, 0], d[:, 1])
    k = 1000                                    # 1 ns window
    avg = np.convolve(v, np.ones(k) / k, mode="valid")
    ta = t[:len(avg)] + 0.5e-9                  # window centres
    v0 = avg[(ta > t_step - 6e-9) & (ta < t_step - 1e-9)].mean()
    v1 = avg[ta > tstop - 6e-9].mean()
    if abs(v1 - v0) < 0.01:
        raise spice.SimError(f"feed pole: vc moved only {1e3 * (v1 - v0):.1f} mV for a 50 mV vtune step")
    after = (ta > t_step) & ((avg - v0) / (v1 - v0) >= 1 - np.exp(-1))
    if not after.any():
        raise spice.SimError("feed pole: vc never reached 63 % of its move")
    tau = ta[np.argmax(after)] - t_step
    tau = max(tau, 1e-12)
    return 1 / (2 * np.pi * tau) / 1e6


def deck_fcm(header, netlist, wd, vts, dm=16, cms=(16, 15, 17)):
    """CM resonance F_CM: small-signal AC at the DC point, equal currents into both drains; the peak of
    |v(la)+v(lb)|/2 over 5-12 GHz, at CM 16 for each vtune of VTS and at CM 15 and 17 at 0.6 V (the LSB)."""
    cases = [(vt, cms[0]) for vt in vts] + [(0.6, c) for c in cms[1:]]
    runs = []
    for k, (vt, cm) in enumerate(cases):
        alters = [f"alter vtune dc = {vt}"] + [f"alter vucm{i} dc = {(cm >> i) & 1}" for i in range(5)]
        runs.append("\n".join(alters) + f"\nac lin 701 5g 12g\nwrdata {wd}/fcm_{k}.txt mag((v(la)+v(lb))/2)")
    bits = "\n".join(f"vu{p}{i} u{p}{i} 0 {(c >> i) & 1}" for p, c in (("dm", dm), ("cm", cms[0])) for i in range(5))
    return f"""* CM resonance against vtune (AC at the DC point), DM {dm}
.include {header}
.include {netlist}
.include {ROOT}/blocks/levels/vco.spice
vdd vdd 0 {{vdd}}
vtune vtune 0 0.6
{bits}
{oscillator()}
icma 0 la dc 0 ac 1
icmb 0 lb dc 0 ac 1
.control
{chr(10).join(runs)}
.endc
.end
""", cases


def fcm_scan(wd, header, netlist, vts):
    """F_CM (Hz) for each vtune of vts at CM 16, and the CM LSB (Hz) from CM 15 and 17 at 0.6 V."""
    wd = pathlib.Path(wd)
    deck, cases = deck_fcm(header, netlist, wd, vts)
    spice.run(deck, wd, "tuning_fcm")
    peaks = []
    for k in range(len(cases)):
        d = np.loadtxt(wd / f"fcm_{k}.txt")
        f, m = d[:, 0], d[:, 1]
        i = int(np.argmax(m))
        if i == 0 or i == len(m) - 1:
            raise spice.SimError(f"CM resonance not inside 5-12 GHz at vtune {cases[k][0]} CM {cases[k][1]}")
        # parabola through the three points around the peak
        y0, y1, y2 = m[i - 1], m[i], m[i + 1]
        peaks.append(f[i] + 0.5 * (y0 - y2) / (y0 - 2 * y1 + y2) * (f[1] - f[0]))
    fcm = np.array(peaks[:len(vts)])
    lsb = abs(peaks[-1] - peaks[-2]) / 2
    return fcm, lsb


def deck_drift(header_text, netlist, wd, temp, dm, vt, tstop=30e-9):
    bits = "\n".join(f"vu{p}{i} u{p}{i} 0 {(c >> i) & 1}" for p, c in (("dm", dm), ("cm", 16)) for i in range(5))
    hdr = pathlib.Path(wd) / f"header_drift_{temp:g}.spice"
    lines = [l for l in header_text.splitlines() if not l.strip().lower().startswith(".temp")]
    hdr.write_text("\n".join(lines + [f".temp {temp:g}"]) + "\n")
    return f"""* drift: DM {dm}, CM 16, vtune {vt}, {temp:g} C
.include {hdr}
.include {netlist}
.include {ROOT}/blocks/levels/vco.spice
vdd vdd 0 {{vdd}}
vtune vtune 0 {vt}
{bits}
{oscillator()}
ikick 0 la pulse(0 0.2m 0.1n 20p 20p 100p)
.tran {F_STEP} {tstop:.4e} 0 {F_STEP}
.control
run
let vd = v(la)-v(lb)
wrdata {wd}/drift_{temp:g}.txt vd
.endc
.end
"""


def drift_hz_per_k(wd, header, netlist, dm, vt):
    """df/dT (Hz/K) at DM dm, CM 16, vtune vt: two short runs, the corner's temperature and 20 K inward."""
    wd = pathlib.Path(wd)
    t0 = float(spice.corner()["temp"])
    t1 = t0 + DRIFT_STEP_K if t0 < 100 else t0 - DRIFT_STEP_K
    text = pathlib.Path(header).read_text()
    f = []
    for temp in (t0, t1):
        spice.run(deck_drift(text, netlist, wd, temp, dm, vt), wd, f"tuning_drift_{temp:g}")
        f.append(frequencies(wd / f"drift_{temp:g}.txt", [dict(t0=20e-9, t1=30e-9, dm=dm, cm=16, vt=vt)])[0])
    return (f[1] - f[0]) / (t1 - t0)


def segment_kvco(curve):
    """Kvco (Hz/V) of each segment [VTS[i], VTS[i+1]] of a band's measured curve (f in GHz)."""
    return [(VTS[i], VTS[i + 1], (curve[i + 1] - curve[i]) * 1e9 / (VTS[i + 1] - VTS[i])) for i in range(len(VTS) - 1)]


def f_at(curve, vt):
    return 1e9 * float(np.interp(vt, VTS, curve))


def control_window(curves, vmid, pull_hz, drift_hz):
    """The control window in use (architecture, "Loop"), in volts, and the bands in use.
    Each term is turned into volts by the Kvco of its band at vmid (the segment slope there)."""
    fmid = [f_at(c, vmid) for c in curves]
    order = np.argsort(fmid)
    step = {}
    for k, d in enumerate(order):
        nb = [abs(fmid[order[j]] - fmid[d]) for j in (k - 1, k + 1) if 0 <= j < len(order)]
        step[int(d)] = max(nb)
    use = [d for d in range(len(curves)) if F_LO - step[d] / 2 <= fmid[d] <= F_HI + step[d] / 2]
    if not use:
        raise spice.SimError("no band within half a step of 4.00-4.15 GHz at vmid")
    half = 0.0
    for d in use:
        k_mid = np.interp(vmid, [0.5 * (a + b) for a, b, _ in segment_kvco(curves[d])],
                          [k for _, _, k in segment_kvco(curves[d])])
        if k_mid <= 0:
            raise spice.SimError(f"band {d}: Kvco at vmid is not positive")
        half = max(half, (step[d] / 2 + pull_hz + abs(drift_hz)) / k_mid)
    return vmid - half, vmid + half, use, step


def kvco_table(res):
    """Per DM code: the vtune points and f (Hz) at each, CM 16 (the model's table of the oscillator)."""
    return {int(d): dict(vtune=list(VTS), f_hz=[1e9 * f for f in c]) for d, c in enumerate(res["curves"])}


def stamp(stage, t0):
    """Wall-clock seconds of a stage, to stderr (never a figure)."""
    print(f"tuning: {stage} {time.time() - t0:.0f} s", file=sys.stderr, flush=True)
    return time.time()


def powerup_stress(wd, header, netlist):
    """Largest stress of the two power-up runs (vdd 0 -> vdd in 1 ns at vtune 0.9 V): DM 31/CM 31, DM 0/CM 0."""
    out = []
    for dm, cm in ((31, 31), (0, 0)):
        dk, pp = deck_powerup(header, netlist, dm, cm, 0.9)
        lg = spice.run(dk, wd, f"tuning_powerup_{dm}_{cm}")
        v, pair, t = read_stress(lg, pp)
        out.append((v, pair, dict(run=f"power-up DM {dm} CM {cm}", t_ns=t * 1e9)))
    return out


def run_tuning(wd, header, netlist):
    wd = pathlib.Path(wd)
    t0 = time.time()
    pts, tstop = schedule()
    deck, pairs = deck_sweep(header, netlist, pts, tstop, wd)
    log = spice.run(deck, wd, "tuning_sweep")
    t0 = stamp(f"sweep ({len(pts)} points, {tstop * 1e9:.0f} ns)", t0)
    f = frequencies(wd / "sweep_vd.txt", pts)
    s_sweep, where_sweep, t_sweep = read_stress(log, pairs)
    cur = {}
    for p, fi in zip(pts, f):
        if p["cm"] == 16:
            cur.setdefault(p["dm"], {})[p["vt"]] = fi / 1e9
    curves = [[cur[d][v] for v in VTS] for d in range(32)]
    bands = [[c[VTS.index(0.3)], c[VTS.index(0.6)], c[VTS.index(0.9)]] for c in curves]
    lo = [min(b) for b in curves]
    hi = [max(b) for b in curves]
    order = np.argsort([b[1] for b in bands])
    overlap = min((hi[order[k]] - lo[order[k + 1]]) / (hi[order[k]] - lo[order[k]]) for k in range(31))
    pull = 0.0
    pull_at = None
    pull_hz = 0.0
    for dm in range(32):
        fc = [fi for p, fi in zip(pts, f) if p["dm"] == dm and p["vt"] == 0.6]
        f16 = [fi for p, fi in zip(pts, f) if p["dm"] == dm and p["vt"] == 0.6 and p["cm"] == 16][0]
        pull_hz = max(pull_hz, max(abs(x - f16) for x in fc))
        frac = (max(fc) - min(fc)) / 1e9 / (hi[dm] - lo[dm])
        if frac > pull:
            pull, pull_at = frac, dm
    s_pu = powerup_stress(wd, header, netlist)
    t0 = stamp("power-ups", t0)
    stress = max([(s_sweep, where_sweep, dict(run="sweep", t_ns=t_sweep * 1e9, **point_at(pts, t_sweep)))] + s_pu,
                 key=lambda x: x[0])
    pole_mhz = feed_pole(wd, header, netlist)
    t0 = stamp("feed pole", t0)
    # the control window and Kvco over it
    vmid = float(spice.corner()["vdd"]) / 2
    fmid = [f_at(c, vmid) for c in curves]
    dm_mid = int(np.argmin([abs(x - 0.5 * (F_LO + F_HI)) for x in fmid]))
    drift = drift_hz_per_k(wd, header, netlist, dm_mid, vmid) * DRIFT_K
    t0 = stamp("drift", t0)
    w_lo, w_hi, use, step = control_window(curves, vmid, pull_hz, drift)
    ks = []
    for d in use:
        ks += [k for a, b, k in segment_kvco(curves[d]) if b > w_lo + 1e-9 and a < w_hi - 1e-9]
    fcm, lsb = fcm_scan(wd, header, netlist, VTS)
    t0 = stamp("fcm", t0)
    fin = [np.interp(v, VTS, fcm) for v in np.linspace(max(w_lo, VTS[0]), min(w_hi, VTS[-1]), 25)]
    return dict(fmin_ghz=min(lo), fmax_ghz=max(hi), overlap_min=overlap, cm_pull_frac=pull,
                vstress_v=stress[0], feed_pole_mhz=pole_mhz,
                kvco_min_mhz_v=min(ks) / 1e6, kvco_max_mhz_v=max(ks) / 1e6, kvco_spread=max(ks) / min(ks),
                window_lo_v=w_lo, window_hi_v=w_hi, fcm_shift_lsb=(max(fin) - min(fin)) / lsb,
                bands=bands, curves=curves,
                detail=dict(stress_at=stress[1], stress_where=stress[2],
                            stress_sweep=[s_sweep, where_sweep, t_sweep * 1e9],
                            stress_powerup=[[v, pr, w["t_ns"]] for v, pr, w in s_pu],
                            pull_band=pull_at, idd_ma=-spice.meas(log, "iavg") * 1e3,
                            points=len(pts), tstop_ns=tstop * 1e9, vmid=vmid, bands_in_use=use,
                            band_step_mhz={d: step[d] / 1e6 for d in use}, pull_mhz=pull_hz / 1e6,
                            drift_mhz=drift / 1e6, drift_k=DRIFT_K, drift_band=dm_mid,
                            fcm_ghz=[x / 1e9 for x in fcm], cm_lsb_mhz=lsb / 1e6,
                            spans_mhz=[(hi[d] - lo[d]) * 1e3 for d in range(32)],
                            points_f=[[p["vt"], p["dm"], p["cm"], fi / 1e6] for p, fi in zip(pts, f)]))


# ------------------------------------------------------------------ the short stress bench (hot rows)
STRESS_VTS = (0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3)   # the wrap event at every vtune level of the sweep
STRESS_EVENTS = 4        # events a level, their switch instants 35 ps apart (~1/8 of band 31's period) so the
                         # kick meets the drains at four phases of the cycle
T_S_START = 20e-9        # start-up at DM 31/CM 31, vtune 0.9: the swing is within 2 % by 12 ns (T_START above)
T_S_VT = 5e-9            # after a vtune step, before its first event: the swing follows within the feed's 2.5 ns
T_S_PRE = 3e-9           # at DM 31/CM 31 before an event (band 31 settles from 0 -> 31 with tau ~1 ns)
T_S_POST = 2e-9          # at DM 0/CM 16 after an event: the kick on nc4 is over within 0.1 ns of the switch
T_S_MEAS = 0.9e-9        # window of each point: 3 rising crossings down to 3.4 GHz (the oscillation is checked)
STRESS_STEADY_BANDS = tuple(g for g in GRAY if g < 8)   # the largest swings: DM 0-7 (measured trend below)
T_S_DWELL = 30e-9        # at DM 0/CM 16 before the steady points: after a wrap the off DM nodes recharge through
                         # 50 kohm and band 0's swing still grows (1.66 -> 1.85 V pp over 25 ns, CI run of f2a9ae0,
                         # tt, 0.6 V); the whole sweep reads band 0 1-4 ns after its wrap, this bench settled


def stress_schedule():
    """The stress bench's points: at each vtune of STRESS_VTS, STRESS_EVENTS wrap events (DM 31/CM 31 -> DM 0/
    CM 16), and at 0.9 and 0.3 V the steady points DM 0-7 at CM 16, 0, 15, 31 (their CM switches included).

    Why it holds the worst point of the whole sweep.  Every pair's stress is a bias plus a share of the drain
    swing: the varactor gates of slices B and C (0.70/0.90 vdd plus ~85/60 % of a drain's swing), the CM
    switches' drains, the DM switches' floating nodes (vddo plus the swing).  Measured over the whole sweep
    (tt, build/h1_tt, 2026-12-21), the differential swing falls monotonically with the DM code at every vtune
    (1.868 V pp at DM 0 to 1.429 V at DM 31 at 0.9 V; 1.846 to 1.424 V at 0.3 V), rises weakly with vtune
    (DM 0: 1.846 V at 0.3 V, 1.868 V at 0.9 V) and is largest at CM 31 of the four codes on every band (DM 0,
    0.9 V: 1.885 V against 1.828-1.868 V).  So the steady worst is DM 0, CM 31, vtune 0.9 V, and DM 0-7 at
    both ends hold it with seven bands of margin (DM 7 swings 7.5 % less than DM 0).  A code change adds a
    kick at its instant, the larger the capacitance switched: the wrap (five DM bits and four CM bits at
    once) runs at every vtune level at four phases, and the CM changes 16 -> 0 -> 15 -> 31 on each of DM 0-7
    at both ends.  The wrap's nc4 peak moved by 7, 6 and 10 mV over its 28 events (tt, ss_hot, ff_cold at
    125 C; build/s1_tt125, s1_ss125, s1_ff125, 2026-12-21): neither phase nor vtune moves it, and it stays
    0.15-0.2 V under the varactor gates, which give the largest at every corner at a band switch of the top
    bands (tt 1.414 V, ss_hot 1.377 V, ff_cold 1.442 V at 125 C, the wrap's DM 0 <-> 31 at 0.8-0.9 V).
    A band switch's kick on those gates does depend on the phase it meets, so this schedule samples it at
    28 instants (seven vtune levels, four phases) where the whole sweep has six wraps.  At tt 27 C, where
    the whole sweep was run with the PWL fix, this schedule gave 1.469 V (gcb, at the wrap's return DM 0 ->
    31 at 0.9 V; build/s1_tt27, before T_S_DWELL) against the sweep's 1.456 V (build/r1_tt, the CI
    schedule) and 1.460 V (build/h3_tt, CM 16 -> 0 on band 0 at 0.9 V).  With T_S_DWELL: tt 27 C 1.469 V
    (build/s2_tt27), ff_cold 125 C 1.439 V (build/s2_ff125: 3 mV under s1_ff125, the events at 0.8 V met
    other phases); ss_hot and tt at 125 C were not run again with it.
    The CI run of f2a9ae0 printed 1.487, 1.408 and 1.559 V for these three: zero-time code edges past 1 us
    (note "tuning: code edges of zero time after 1 us gave the stress figure"), which no corrected bench reproduces."""
    pts, t = [], T_S_START
    first = True
    for vt in STRESS_VTS:
        for k in range(STRESS_EVENTS):
            p = dict(vt=vt, dm=0, cm=16, pre=(31, 31), tpre=t, event=k)
            if not first and k == 0:
                p["tvt"] = t
                p["tsw"] = t + T_S_VT
            else:
                p["tsw"] = t + T_S_PRE + k * 35e-12
            first = False
            p["t0"] = p["tsw"] + T_S_POST
            p["t1"] = p["t0"] + T_S_MEAS
            t = p["t1"]
            pts.append(p)
        if vt in (0.9, 0.3):
            pts[-1]["t1"] += T_S_DWELL                # the last event's DM 0/CM 16 held on
            t = pts[-1]["t1"]
            prev = 0
            for dm in STRESS_STEADY_BANDS:
                for i, cm in enumerate(CM_STRESS):
                    settle = (T_BAND_BIT[(dm ^ prev).bit_length() - 1] if dm != prev else T_S_CM) if i == 0 else T_S_CM
                    p = dict(vt=vt, dm=dm, cm=cm, tsw=t, t0=t + settle)
                    p["t1"] = p["t0"] + T_S_MEAS
                    t = p["t1"]
                    pts.append(p)
                prev = dm
    # the vtune source starts at the first level: the first event's pre-codes hold from t = 0
    pts[0]["tpre"] = 0.0
    return pts, t


def run_stress(wd, header, netlist):
    """vstress_v from the short schedule and the two power-ups; detail: each event's nc4-cm4 peak."""
    wd = pathlib.Path(wd)
    t0 = time.time()
    pts, tstop = stress_schedule()
    deck, pairs = deck_sweep(header, netlist, pts, tstop, wd, title="stress: wrap events at every vtune, DM 0-7 at 0.9 and 0.3 V")
    ev = [p for p in pts if "event" in p]
    extra = "let e = abs(v(xvco.xcore.nc4)-v(cm4))\n" + "\n".join(
        f"meas tran ev{i} max e from={p['tsw'] - 0.1e-9:.7e} to={p['t1']:.7e}" for i, p in enumerate(ev))
    deck = deck.replace("wrdata " + str(wd) + "/sweep_vd.txt vd", "wrdata " + str(wd) + "/stress_vd.txt vd")
    deck = deck.replace("meas tran iavg", extra + "\nmeas tran iavg")
    log = spice.run(deck, wd, "stress_sweep")
    t0 = stamp(f"stress sweep ({len(pts)} points, {tstop * 1e9:.0f} ns)", t0)
    frequencies(wd / "stress_vd.txt", pts)          # every point oscillates (raises otherwise)
    s_sw, pair_sw, t_sw = read_stress(log, pairs)
    peaks = [[p["vt"], p["event"], spice.meas(log, f"ev{i}")] for i, p in enumerate(ev)]
    d = np.loadtxt(wd / "stress_vd.txt")
    swing = [[p["vt"], p["dm"], p["cm"], float(np.ptp(d[(d[:, 0] >= p["t0"]) & (d[:, 0] <= p["t1"]), 1]))]
             for p in pts if "event" not in p]
    s_pu = powerup_stress(wd, header, netlist)
    t0 = stamp("power-ups", t0)
    where = dict(run="stress sweep", t_ns=t_sw * 1e9, **point_at(pts, t_sw))
    best = max([(s_sw, pair_sw, where)] + s_pu, key=lambda x: x[0])
    return dict(vstress_v=best[0], detail=dict(stress_at=best[1], stress_where=best[2],
                                               stress_sweep=[s_sw, pair_sw, t_sw * 1e9],
                                               stress_powerup=[[v, pr, w["t_ns"]] for v, pr, w in s_pu],
                                               event_peaks=peaks, steady_swing=swing,
                                               points=len(pts), tstop_ns=tstop * 1e9))


def plot_bands(result, path):
    """Tuning curves: f against vtune for every band at CM code 16, the control window shaded."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 4), dpi=100)
    use = result["detail"]["bands_in_use"]
    for d, b in enumerate(result["curves"]):
        ax.plot(VTS, b, "-", lw=1.4 if d in use else 0.6, color=plt.cm.viridis(d / 31))
    ax.axhspan(4.0, 4.15, color="0.85", zorder=0)
    ax.axvspan(result["window_lo_v"], result["window_hi_v"], color="tab:orange", alpha=0.15, zorder=0)
    ax.set_xlabel("vtune (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_title(f"DM 0-31, CM 16; window {result['window_lo_v']:.2f}-{result['window_hi_v']:.2f} V, "
                 f"Kvco {result['kvco_min_mhz_v']:.0f}-{result['kvco_max_mhz_v']:.0f} MHz/V", fontsize=8)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    wd = spice.workdir("build/vco/tuning")
    try:
        r = run_tuning(wd, spice.header(wd), spice.netlist(wd, LEAVES))
    except spice.SimError as e:
        (pathlib.Path(wd) / "tuning_error.txt").write_text(str(e) + "\n")
        return 1
    (pathlib.Path(wd) / "tuning_result.txt").write_text(repr(r) + "\n")
    for k in PRINTED:
        print(f"{k} = {r[k]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
