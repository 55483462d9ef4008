"""Vioquad `tuning` bench: the oscillator's bands, varactor gain and window, CM-bank pull and device stress.

Transients of the coil + `vco` level (core, varactor, header) with each drain loaded by 60 fF (divider,
/2 and calibration-buffer inputs), ib_hdr from an ideal 20 uA source into the diode sg13_lv_nmos
w=4u l=1u, vdd at the corner's {vdd}.  Operating points are batched in one run as PWL schedules of
vtune and the codes; the frequency of each point is read from the rising zero crossings of v(la)-v(lb)
in a window after the point settles (50 time steps a cycle).

run_tuning(wd, header, netlist) -> dict with fmin_ghz, fmax_ghz, overlap_min, cm_pull_frac, vstress_v,
feed_pole_mhz, the varactor's figures kvco_min_mhz_v, kvco_max_mhz_v, kvco_spread, window_lo_v,
window_hi_v, fcm_shift_lsb, and bands (per DM code the frequencies at vtune 0.3, 0.6, 0.9 V, CM code 16)
and curves (per DM code the frequencies at VTS, CM code 16); kvco_table(res) gives the model its table.

Schedule (one sweep run, vtune 0.3 -> 0.4 -> ... -> 0.9 V with T_VT for the varactor node to settle after
each step): every band at CM 16 at each vtune, and CM 0, 15, 31 at 0.3 and 0.9 V. At vtune 0.6 V, all 32
CM codes on bands 0, 4, 8, ..., 28, 31 and codes 0, 15, 16, 31 on the others; cm_pull_frac is the largest
spread over the codes run, as a fraction of the band's span over 0.3-0.9 V. vstress_v takes the largest
|v(a) - v(b)| over the terminal pairs of every thin-oxide device in the sweep and in two power-up runs
(vdd 0 -> vdd in 1 ns; DM 31/CM 31 and DM 0/CM 0 at vtune 0.9 V).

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
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
LEAVES = ["coil", "vco_core", "varactor", "vco_header", "vco_gbias"]
# rfmode=1 MOS (the varactor) needs PSP's NQS build: benches/spice.py's .spiceinit loads it

F_STEP = 5e-12           # max time step: 50 steps a cycle at 4 GHz
T_START = 40e-9          # start-up from a small kick, at vtune 0.3
T_VT = 20e-9             # vtune settling after each 0.1 V step: > 5 time constants of the varactor feed and gate bias
T_BAND = 1.0e-9          # settle after a DM (band) change
T_CM = 0.5e-9            # settle after a CM-code change (f0-neutral: only the CM ringing settles)
T_MEAS = 1.2e-9          # frequency window at CM 16 (~5 cycles): the Kvco points
T_MEAS_CM = 1.0e-9       # frequency window at the other CM codes (pull and stress)
VTS = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)            # vtune points a band: Kvco over the window measured
CM_STRESS = (16, 0, 15, 31)
FULL_CM_BANDS = (0, 4, 8, 12, 16, 20, 24, 28, 31)   # every CM code at vtune 0.6 on these bands
F_LO, F_HI = 4.00e9, 4.15e9                          # the specification's range
DRIFT_K = 40.0           # temperature change after band search that the loop holds without a new search
DRIFT_STEP_K = 20.0
PRINTED = ("fmin_ghz", "fmax_ghz", "overlap_min", "cm_pull_frac", "vstress_v", "feed_pole_mhz",
           "kvco_min_mhz_v", "kvco_max_mhz_v", "kvco_spread", "window_lo_v", "window_hi_v", "fcm_shift_lsb")      # temperature step of the drift measurement (inward from the corner's temperature)


def schedule():
    """Operating points in time order: (vtune, dm, cm, settle) with kinds for the readers."""
    pts = []
    for vt in VTS:
        for dm in range(32):
            if vt == 0.6:
                codes = list(range(32)) if dm in FULL_CM_BANDS else [16, 0, 15, 31]
            elif vt in (0.3, 0.9):
                codes = list(CM_STRESS)
            else:
                codes = [16]
            for i, cm in enumerate(codes):
                pts.append(dict(vt=vt, dm=dm, cm=cm, settle=T_BAND if i == 0 else T_CM))
    t = T_START
    prev_vt = 0.3
    for p in pts:
        if p["vt"] != prev_vt:
            t += T_VT
            prev_vt = p["vt"]
        p["t0"] = t + p["settle"]
        p["t1"] = p["t0"] + (T_MEAS if p["cm"] == 16 else T_MEAS_CM)
        p["tsw"] = t
        t = p["t1"]
    return pts, t


def pwl(points):
    """PWL text from (time, value) steps with 20 ps edges."""
    out = ["0 %g" % points[0][1]]
    last = points[0][1]
    for t, v in points[1:]:
        if v != last:
            out.append("%.4e %g %.4e %g" % (t, last, t + 20e-12, v))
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
    pairs = [("la", "lb"), ("la", "0"), ("lb", "0")]                      # pair
    for i in range(5):                                                    # DM switches, pull-downs
        na, nb = f"{c}na{i}", f"{c}nb{i}"
        pairs += [(na, nb), (na, f"dm{i}"), (nb, f"dm{i}"), (na, "0"), (nb, "0"), (f"dm{i}", "0")]
    for j in range(5):                                                    # CM switches
        pairs += [(f"{c}nc{j}", f"cm{j}"), (f"{c}nc{j}", "0"), (f"cm{j}", "0")]
    pairs += [("la", f"{v}vc"), ("lb", f"{v}vc"), (f"{v}vc", "0")]        # varactor slice A (gates on drains)
    for g in ("gba", "gbb", "gca", "gcb"):                                # slices B, C: AC-coupled gates
        pairs += [(f"{v}{g}", f"{v}vc"), (f"{v}{g}", "0")]
    for n in ("ct", f"{h}gp", f"{h}tail", f"{h}n1", f"{h}pd0", f"{h}vref", "ib"):   # header
        pairs += [("vdd", n), (n, "0")]
    pairs += [(f"{h}gp", "ct"), (f"{h}tail", "ct"), (f"{h}tail", f"{h}vref"), (f"{h}tail", f"{h}gp"),
              (f"{h}tail", f"{h}n1"), ("vdd", "0")]
    return pairs


def stress_control(pairs):
    lines = []
    for k, (a, b) in enumerate(pairs):
        va = "0" if a == "0" else f"v({a})"
        vb = "0" if b == "0" else f"v({b})"
        lines.append(f"let s{k} = vecmax(abs({va}-{vb}))\necho STRESS {k} $&s{k}")
    return "\n".join(lines)


def deck_sweep(header, netlist, pts, tstop, wd):
    sig = {f"{p}{i}": [] for p in ("dm", "cm") for i in range(5)}
    vts = [(0.0, 0.3)]
    for p in pts:
        for i in range(5):
            sig[f"dm{i}"].append((p["tsw"], (p["dm"] >> i) & 1))
            sig[f"cm{i}"].append((p["tsw"], (p["cm"] >> i) & 1))
        vts.append((p["tsw"], p["vt"]))
    # vtune steps take place T_VT before the first point at the new level
    vt_pts = [(0.0, 0.3)]
    cur = 0.3
    for p in pts:
        if p["vt"] != cur:
            vt_pts.append((p["tsw"] - T_VT, p["vt"]))
            cur = p["vt"]
    srcs = "\n".join(f"vu{k} u{k} 0 pwl({pwl([(0.0, v[0][1])] + v)})" for k, v in sig.items())
    pairs = stress_pairs()
    return f"""* tuning sweep: every band at vtune 0.3/0.6/0.9, CM codes for pull and stress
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


def deck_powerup(header, netlist, dm, cm, vt, tstop=100e-9):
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
    vals = {}
    for line in log.splitlines():
        if line.startswith("STRESS"):
            _, k, v = line.split()
            vals[int(k)] = float(v)
    if len(vals) != len(pairs):
        raise spice.SimError("stress measures missing")
    k = max(vals, key=vals.get)
    return vals[k], pairs[k]


def frequencies(path, pts):
    d = np.loadtxt(path)
    t, v = d[:, 0], d[:, 1]
    up = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    tc = t[up] - v[up] * (t[up + 1] - t[up]) / (v[up + 1] - v[up])
    f = []
    for p in pts:
        c = tc[(tc >= p["t0"]) & (tc <= p["t1"])]
        w = (t >= p["t0"]) & (t <= p["t1"])
        if len(c) < 3 or np.ptp(v[w]) < 0.4:      # a dead or dying oscillator: crossings are noise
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


def run_tuning(wd, header, netlist):
    wd = pathlib.Path(wd)
    pts, tstop = schedule()
    deck, pairs = deck_sweep(header, netlist, pts, tstop, wd)
    log = spice.run(deck, wd, "tuning_sweep")
    f = frequencies(wd / "sweep_vd.txt", pts)
    s_sweep, where_sweep = read_stress(log, pairs)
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
    s_pu = []
    for dm, cm in ((31, 31), (0, 0)):
        dk, pp = deck_powerup(header, netlist, dm, cm, 0.9)
        lg = spice.run(dk, wd, f"tuning_powerup_{dm}_{cm}")
        s_pu.append(read_stress(lg, pp))
    stress = max([(s_sweep, where_sweep)] + s_pu)
    pole_mhz = feed_pole(wd, header, netlist)
    # the control window and Kvco over it
    vmid = float(spice.corner()["vdd"]) / 2
    fmid = [f_at(c, vmid) for c in curves]
    dm_mid = int(np.argmin([abs(x - 0.5 * (F_LO + F_HI)) for x in fmid]))
    drift = drift_hz_per_k(wd, header, netlist, dm_mid, vmid) * DRIFT_K
    w_lo, w_hi, use, step = control_window(curves, vmid, pull_hz, drift)
    ks = []
    for d in use:
        ks += [k for a, b, k in segment_kvco(curves[d]) if b > w_lo + 1e-9 and a < w_hi - 1e-9]
    fcm, lsb = fcm_scan(wd, header, netlist, VTS)
    fin = [np.interp(v, VTS, fcm) for v in np.linspace(max(w_lo, VTS[0]), min(w_hi, VTS[-1]), 25)]
    return dict(fmin_ghz=min(lo), fmax_ghz=max(hi), overlap_min=overlap, cm_pull_frac=pull,
                vstress_v=stress[0], feed_pole_mhz=pole_mhz,
                kvco_min_mhz_v=min(ks) / 1e6, kvco_max_mhz_v=max(ks) / 1e6, kvco_spread=max(ks) / min(ks),
                window_lo_v=w_lo, window_hi_v=w_hi, fcm_shift_lsb=(max(fin) - min(fin)) / lsb,
                bands=bands, curves=curves,
                detail=dict(stress_at=stress[1], pull_band=pull_at, idd_ma=-spice.meas(log, "iavg") * 1e3,
                            points=len(pts), tstop_ns=tstop * 1e9, vmid=vmid, bands_in_use=use,
                            band_step_mhz={d: step[d] / 1e6 for d in use}, pull_mhz=pull_hz / 1e6,
                            drift_mhz=drift / 1e6, drift_k=DRIFT_K, drift_band=dm_mid,
                            fcm_ghz=[x / 1e9 for x in fcm], cm_lsb_mhz=lsb / 1e6,
                            spans_mhz=[(hi[d] - lo[d]) * 1e3 for d in range(32)]))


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
