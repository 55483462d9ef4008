"""quad_check: the quadrature /2 and its 16 lane buffers, on lane loads, from a tank-like source.

Runs blocks/levels/qdiv.spice (two cml_latch, 16 c2c) with a lane_load on every output,
driven by an ideal class-D drain pair at f_vco, and prints for each frequency:
  p_div_mw, p_buf_mw       supply power of the /2 and of the 16 buffers with their loads
  duty_min_pct/max_pct     duty cycle over the 16 lane clocks (at the samplers, node smp)
  spacing_err_deg          worst error of the 90-degree steps i -> q -> ib -> qb -> i, any lane
  cin_ff                   input capacitance each drain sees (fundamental of its current)
No mismatch yet.  The /2 and the buffers get separate supplies by renaming the c2c
instances' vdd in a copy of qdiv's own text, so the wiring is qdiv's.

usage: quad_check.py [--sine] [f_vco_GHz ...]   (default 4.15; corner from VIOQUAD_CORNER)
  --sine   drive with the 0.1 oscillator's near-sine drains (0.02..0.85 V) instead of the
           architecture's class-D half-sines (0..1.35 V)
The figures at the first frequency are also printed without the frequency suffix, as the
quad bench's rows name them (spacing_err_deg, duty_min_pct, duty_max_pct).
"""
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import spice  # noqa: E402

ROOT = spice.ROOT
LANES = [f"l{k}{p}" for k in range(4) for p in ("i", "q", "ib", "qb")]
VPK = 1.35            # class-D drain peak (architecture: drains swing 0 to ~1.35 V)
SINE = (0.02, 0.85)   # the 0.1 core's near-sine drains (note "vco: the core runs current-limited (near sine), not class-D")
N_SETTLE = 40         # input cycles before the window (coupling and self-bias settle)
N_MEAS = 16           # input cycles measured (8 output periods)
STEPS = 100           # time steps per input cycle


def split_qdiv():
    """qdiv's own netlist with the c2c instances on a separate supply port vddb."""
    text = (ROOT / "blocks/levels/qdiv.spice").read_text()
    text = re.sub(r"\.subckt qdiv (.*?) vdd vss", r".subckt qdiv_split \1 vdd vddb vss",
                  text, flags=re.S)
    out = []
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].lower().startswith("x") and tok[-1] == "c2c":
            tok = ["vddb" if t == "vdd" else t for t in tok]
            line = " ".join(tok)
        out.append(line)
    return "\n".join(out).replace(".ends qdiv", ".ends qdiv_split")


def deck(wd, f, drive="classd"):
    t_in = 1 / f
    t_stop = (N_SETTLE + N_MEAS) * t_in
    (wd / "qdiv_split.spice").write_text(split_qdiv())
    # drains faded in from their mean over 1 ns so that the coupling caps start at their
    # steady charge; class-D: complementary half-sines 0..VPK; sine: SINE[0]..SINE[1]
    if drive == "classd":
        vmean = VPK / np.pi
        wave = f"{VPK}*max(0,{{s}}sin(2*pi*{f:.6e}*time))"
    else:
        vmean, amp = (SINE[0] + SINE[1]) / 2, (SINE[1] - SINE[0]) / 2
        wave = f"{vmean:.5f}+{amp:.5f}*{{s}}sin(2*pi*{f:.6e}*time)"
    src = f"{vmean:.5f} + min(time/1n,1)*({wave} - {vmean:.5f})"
    outs = " ".join(LANES)
    loads = "\n".join(f"xl_{n} {n} 0 lane_load" for n in LANES)
    probes = " ".join(f"v(xl_{n}.smp)" for n in LANES)
    return f"""* quad_check at f_vco = {f/1e9:.3f} GHz
.include {spice.header(wd)}
.include {spice.netlist(wd, ["cml_latch", "c2c"])}
.include {ROOT}/benches/fixtures/lane_load.spice
.include {wd}/qdiv_split.spice
vddd vddd 0 {{vdd}}
vddb vddb 0 {{vdd}}
* the ib line: ideal 20 uA into the bias block's diode
iib vddd ib 20u
xdib ib ib 0 0 sg13_lv_nmos w=4u l=1u
bp inp 0 v = {src.format(s="")}
bn inn 0 v = {src.format(s="-")}
vip inp inpx 0
vin inn innx 0
xq inpx innx ib {outs} vddd vddb 0 qdiv_split
{loads}
.ic v(xq.mq)={{vdd}} v(xq.mqb)={{vdd-0.5}}
.options method=trap
.tran {t_in/STEPS:.4e} {t_stop:.4e} 0 {t_in/STEPS:.4e}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {wd}/quad.dat i(vddd) i(vddb) i(vip) i(vin) v(inp) v(inn) {probes} {" ".join(f"v({n})" for n in LANES)}
.endc
.end
"""


def crossings(t, v, level, rising):
    s = np.sign(v - level)
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def mean_over(t, y, t0, t1):
    m = (t >= t0) & (t <= t1)
    return np.trapezoid(y[m], t[m]) / (t[m][-1] - t[m][0])


def fundamental(t, y, f, t0, t1):
    m = (t >= t0) & (t <= t1)
    ph = np.exp(-2j * np.pi * f * t[m])
    return 2 * np.trapezoid(y[m] * ph, t[m]) / (t[m][-1] - t[m][0])


def analyse(wd, f, vdd):
    d = np.loadtxt(wd / "quad.dat", skiprows=1)
    t = d[:, 0]
    t1 = t[-1]
    t0 = t1 - N_MEAS / f
    res = {"p_div_mw": -vdd * mean_over(t, d[:, 1], t0, t1) * 1e3,
           "p_buf_mw": -vdd * mean_over(t, d[:, 2], t0, t1) * 1e3}
    cin = []
    for ci, cv in ((3, 5), (4, 6)):
        # i(vip): the current from the drain source through vip into qdiv's input
        i1 = fundamental(t, d[:, ci], f, t0, t1)
        v1 = fundamental(t, d[:, cv], f, t0, t1)
        cin.append((i1 / v1).imag / (2 * np.pi * f))
    res["cin_ff"] = max(cin) * 1e15
    f_out = f / 2
    duty, rise = {}, {}
    for k, n in enumerate(LANES):
        v = d[:, 7 + k]
        m = t >= t0 - 1 / f_out
        r = crossings(t[m], v[m], vdd / 2, True)
        fl = crossings(t[m], v[m], vdd / 2, False)
        r = r[r >= t0]
        if len(r) < 4:
            raise spice.SimError(f"{n}: only {len(r)} rising edges in the window: no division")
        per = np.diff(r).mean()
        if abs(per * f_out - 1) > 0.01:
            raise spice.SimError(f"{n}: period {per*1e12:.1f} ps, not f_vco/2")
        hi = [fl[fl > x][0] - x for x in r[:-1] if np.any(fl > x)]
        duty[n] = 100 * np.mean(hi) / per
        rise[n] = r
    ref = rise["l0i"][1]
    phase = {}
    for n in LANES:
        dt = rise[n][np.argmin(np.abs(rise[n] - ref - 0.5 / f_out))] - ref  # near mid-period
        phase[n] = (360 * dt * f_out + 1e-6) % 360
    err = 0.0
    for k in range(4):
        seq = [phase[f"l{k}{p}"] for p in ("i", "q", "ib", "qb")]
        for a, b in zip(seq, seq[1:] + seq[:1]):
            step = (b - a) % 360
            err = max(err, abs(step - 90))
    res.update(duty_min_pct=min(duty.values()), duty_max_pct=max(duty.values()),
               spacing_err_deg=err, q_lag_deg=(phase["l0q"] - phase["l0i"]) % 360)
    res["p_total_mw"] = res["p_div_mw"] + res["p_buf_mw"]
    return res, duty, phase


def main(argv):
    drive = "sine" if "--sine" in argv else "classd"
    freqs = [float(a) * 1e9 for a in argv if not a.startswith("--")] or [4.15e9]
    c = spice.corner()
    wd = spice.workdir("build/qdiv")
    print(f"# corner {c['name']}  vdd {c['vdd']}  temp {c['temp']}  drive {drive}")
    for j, f in enumerate(freqs):
        spice.run(deck(wd, f, drive), wd, "quad")
        res, duty, phase = analyse(wd, f, c["vdd"])
        tag = f"{f/1e9:.2f}GHz"
        for k, v in res.items():
            if j == 0:
                print(f"{k} = {v:.3f}")
            print(f"{k}_{tag} = {v:.3f}")
        print("# duty %: " + " ".join(f"{n}={duty[n]:.2f}" for n in LANES))
        print("# phase deg: " + " ".join(f"{n}={phase[n]:.1f}" for n in LANES))


if __name__ == "__main__":
    main(sys.argv[1:])
