"""Vioquad `tuning` bench: the oscillator's bands, varactor span, CM-bank pull and device stress.

Transients of the coil + `vco` level (core, varactor, header) with each drain loaded by 60 fF (divider,
/2 and calibration-buffer inputs), ib_hdr from an ideal 20 uA source into the diode sg13_lv_nmos
w=4u l=1u, vdd at the corner's {vdd}.  Operating points are batched in one run as PWL schedules of
vtune and the codes; the frequency of each point is read from the rising zero crossings of v(la)-v(lb)
in a window after the point settles (50 time steps a cycle).

run_tuning(wd, header, netlist) -> dict with fmin_ghz, fmax_ghz, overlap_min, cm_pull_frac, vstress_v
and bands (per DM code the frequencies at vtune 0.3, 0.6, 0.9 V, CM code 16).

Schedule (one sweep run, vtune 0.3 -> 0.6 -> 0.9 V with 45 ns for the varactor node to settle after each
step): every band at CM 16, 0, 15, 31 at each vtune. At vtune 0.6 V, all 32 CM codes on bands 0, 4, 8, ...,
28, 31 and codes 0, 15, 16, 31 on the others, to keep a corner under 10 minutes; cm_pull_frac is the
largest spread over the codes run. vstress_v takes the largest |v(a) - v(b)| over the terminal pairs of
every thin-oxide device in the sweep (every band; CM 0, 15, 16, 31; vtune 0.3 and 0.9 V; code edges of
20 ps) and in two power-up runs (vdd 0 -> vdd in 1 ns; DM 31/CM 31 and DM 0/CM 0 at vtune 0.9 V).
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
T_VT = 45e-9             # vtune settling after each 0.3 V step (5 x R*C of the varactor node)
T_BAND = 1.0e-9          # settle after a DM (band) change
T_CM = 0.5e-9            # settle after a CM-code change (f0-neutral: only the CM ringing settles)
T_MEAS = 1.5e-9          # frequency window (~6 cycles)
CM_STRESS = (16, 0, 15, 31)
FULL_CM_BANDS = (0, 4, 8, 12, 16, 20, 24, 28, 31)   # every CM code at vtune 0.6 on these bands


def schedule():
    """Operating points in time order: (vtune, dm, cm, settle) with kinds for the readers."""
    pts = []
    for vt in (0.3, 0.6, 0.9):
        for dm in range(32):
            if vt == 0.6:
                codes = list(range(32)) if dm in FULL_CM_BANDS else [16, 0, 15, 31]
            else:
                codes = list(CM_STRESS)
            for i, cm in enumerate(codes):
                pts.append(dict(vt=vt, dm=dm, cm=cm, settle=T_BAND if i == 0 else T_CM))
    t = T_START
    prev_vt = 0.3
    for p in pts:
        if p["vt"] != prev_vt:
            t += T_VT
            prev_vt = p["vt"]
        p["t0"] = t + p["settle"]
        p["t1"] = p["t0"] + T_MEAS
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
    pairs += [("la", f"{v}vc"), ("lb", f"{v}vc"), (f"{v}vc", "0")]        # varactors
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


def run_tuning(wd, header, netlist):
    wd = pathlib.Path(wd)
    pts, tstop = schedule()
    deck, pairs = deck_sweep(header, netlist, pts, tstop, wd)
    log = spice.run(deck, wd, "tuning_sweep")
    f = frequencies(wd / "sweep_vd.txt", pts)
    s_sweep, where_sweep = read_stress(log, pairs)
    bands = {}
    for p, fi in zip(pts, f):
        if p["cm"] == 16:
            bands.setdefault(p["dm"], {})[p["vt"]] = fi / 1e9
    bands = [[bands[d][0.3], bands[d][0.6], bands[d][0.9]] for d in range(32)]
    lo = [min(b) for b in bands]
    hi = [max(b) for b in bands]
    order = np.argsort([b[1] for b in bands])
    overlap = min((hi[order[k]] - lo[order[k + 1]]) / (hi[order[k]] - lo[order[k]]) for k in range(31))
    pull = 0.0
    pull_at = None
    for dm in range(32):
        fc = [fi for p, fi in zip(pts, f) if p["dm"] == dm and p["vt"] == 0.6]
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
    return dict(fmin_ghz=min(lo), fmax_ghz=max(hi), overlap_min=overlap, cm_pull_frac=pull,
                vstress_v=stress[0], feed_pole_mhz=pole_mhz, bands=bands,
                detail=dict(stress_at=stress[1], pull_band=pull_at, idd_ma=-spice.meas(log, "iavg") * 1e3,
                            points=len(pts), tstop_ns=tstop * 1e9,
                            spans_mhz=[(hi[d] - lo[d]) * 1e3 for d in range(32)]))


def plot_bands(result, path):
    """Tuning curves: f against vtune for every band at CM code 16."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 4), dpi=100)
    for d, b in enumerate(result["bands"]):
        ax.plot([0.3, 0.6, 0.9], b, "-", lw=0.8, color=plt.cm.viridis(d / 31))
    ax.axhspan(4.0, 4.15, color="0.85", zorder=0)
    ax.set_xlabel("vtune (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_title("VCO bands, DM 0-31, CM 16")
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
    for k in ("fmin_ghz", "fmax_ghz", "overlap_min", "cm_pull_frac", "vstress_v", "feed_pole_mhz"):
        print(f"{k} = {r[k]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
