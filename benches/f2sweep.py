"""Vioquad F2 sweep: the oscillator core over its 32 CM codes with f0 held, as the closed loop holds it.

cm_sweep(wd, header, netlist, dm_code=16, codes=range(32)) -> dict(codes, vtune, f0_hz, a_h2_mv,
gate_cm_mv, pn1m_dbc, power_mw, fom_db, best_code, ...)

Deck: the coil and the `vco` level (core, varactor, header, gate bias) with the tuning bench's loads
(benches/tuning.py oscillator(): 60 fF a drain, ib_hdr from an ideal 20 uA line), vdd at the corner.

Method
1. Pass 1 (vtune 0.6 V): start-up at CM 16, then every code in one transient (codes stepped by PWL
   schedules, 2 ns to settle, 2 ns read).  f(code) from the zero crossings of v(la)-v(lb); then CM 16 at
   vtune 0.65 V after 15 ns (5 tau of the varactor feed) gives Kvco at the band.
2. vtune(code) = 0.6 - (f(code) - f(16)) / Kvco: the closed loop's re-tuning, so that f0 stays at the
   CM 16 frequency.  The residual f0 error per code is printed (f0_hz is the measured f0 of pass 2).
3. Pass 2: every code again at its vtune (3 ns to settle, then 10 kicks; the 2 ns read window of the
   reference run lies under the first kicks), run twice, one after the other: once with 10 small
   differential charge kicks per code (+80 fC into la, -80 fC out of lb, 10 ps
   wide: ~3 % of the drain's charge swing q_max, so the response is linear; differential, so that no
   charge reaches ct and the header), spaced 4.1 periods (~1 ns) so that they fall at 10 phases 1/10
   cycle apart, and once without (the reference).  The phase shift of kick k is read from the zero
   crossings of v(la)-v(lb) of the two runs: the mean time offset over the last two crossings before
   kick k+1 less that before kick k, i.e. dphi_k = -2 pi f0 dt_k.  A kick's phase keeps moving after
   the fast amplitude transient (the varactor's common node, 2 kohm x 1.4 pF, and ct settle; on the
   first core at tt: 0.75 ps at 1 ns, 0.67 ps at 3-6 ns, build/core/tail0).  On this core (the CI run
   of f2a9ae0 at tt, kicks 3 ns apart) the shift read at 1 ns was 0.7 % (median) above the one read
   at 3 ns (L(1 MHz) +0.05 dB), and a few % still move past 10 ns at either spacing: hence 1 ns.
   h(phi) = dphi/q (rad/C) is the
   differential impulse sensitivity function over q_max (Hajimiri: Gamma/q_max), fitted with a Fourier
   series to the 3rd harmonic.
4. Read window per code: A_H2 = amplitude of the 2 f0 component of (v(la)+v(lb))/2, gate_cm = that of
   the pair's gates' common mode (the drains themselves when the pair is DC cross-coupled), on a whole
   number of cycles; power = vdd * mean supply current (core, header, gate bias and the 20 uA line).
5. Noise sources (white, single-sided PSD, A^2/Hz):
   - the tank: coil, DM and CM banks and varactor, as the real part of the differential admittance
     G_diff between la and lb at f0, from an AC analysis at the bias point of each code (the pair's two
     lines removed from a copy of the cells' netlist, everything else as in the deck); Nyquist
     4 k T G_diff across la-lb.  Its ISF is h(phi) - h(phi + pi) (lb's ISF is la's half a cycle later).
   - the pair: each device's drain noise current S_d(vgs, vds) from .noise on that device alone at 4 GHz
     over a grid of bias points (15 x 19), read along the cycle at the device's vgs(t), vds(t)
     (cyclostationary), weighted by (h/2)^2: a drain's noise current is half differential (the common
     half's effect on phase is not measured by the differential kicks and is not counted).
   - a tail device (XMT, under the pair's common source), if the core has one: its noise S_t from its
     own .noise table at its vgs(t), vds(t); its current splits between the pair as gm1 : gm2 (gm from
     the pair's table of drain current), and the differential part (gm1 - gm2) / (2 (gm1 + gm2)) is
     weighted by h_d^2 (the switching pair's mixing of the tail noise near 2 f0).
   - the header's noise on ct is counted by the header's own bench, not here.
   L(1 MHz) = 10 log10( sum over sources of mean_phi[h^2 S] / (2 (2 pi 1 MHz)^2) )  (Hajimiri & Lee),
   the 1/f^2 region: flicker upconversion is not counted.  FOM = L - 20 log10(f0/1 MHz) + 10 log10(P/1 mW).
6. F_CM against vtune: the peak of |Z_cm| (equal AC currents into la and lb) at CM codes 0, 16, 31 and
   vtune 0.3/0.6/0.9 V, at the DC point with the pair in place.
best_code is the code of the lowest L(1 MHz); peak_code that of the largest A_H2; cal_gain_db the worst
code's L less the best's.  A run that fails, a dead code or a record short of its stop time raises.
"""
import json
import math
import pathlib
import re
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spice  # noqa: E402
import tuning  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
LEAVES = ["coil", "vco_core", "varactor", "vco_header", "vco_gbias"]
K_B = 1.380649e-23

F_STEP = 5e-12          # max time step: 50 a cycle at 4 GHz
T_START = 30e-9         # start-up and header settling at CM 16, vtune 0.6
T1_SETTLE, T1_READ = 2e-9, 2e-9          # pass 1 per code
T_KV = 15e-9            # varactor feed settling for the Kvco point
T2_SETTLE, T2_READ = 3e-9, 2e-9          # pass 2 per code: settling, then the read window (in the
#                         reference run, which has no kicks, so the kicks start with it). 3 ns, not 5: in
#                         the reference run of the CI run of f2a9ae0 at tt (model/tt/f2, 2026-12-21) A_H2
#                         read 3-5 ns after a code change was within 0.011 mV of the 5-7 ns read at every
#                         code (the steps between codes are 0.1-0.5 mV) and f within 0.11 MHz. With 13 ns
#                         a code, not 37, the codes are read earlier in the start-up's slow settling (a few
#                         hundred ns): A_H2 +0.5 mV (tt) and +0.9 mV (ff_cold) at codes 5-10, < 0.3 mV at
#                         the top codes (docs/notes/model-bench-time.md)
N_KICK = 10
KICK_Q = 80e-15         # C
KICK_W = 10e-12         # s
KICK_GAP = 4.1          # periods between kicks (~1 ns; 4.1 keeps the 10 phases 1/10 cycle apart). In the
#                         CI run of f2a9ae0 at tt (320 kicks spaced 3 ns, re-read): a kick's phase shift
#                         read 1 ns after it was 0.7 % (median) above the one read at 3 ns, and the ISF's
#                         rms over the cycle +0.05 dB (mean over the 32 codes, at most +0.08 dB), below the
#                         codes' own scatter in L(1 MHz) (+-0.3 dB); the part of the tail left (varactor
#                         node, ct) is a few % and goes on past 10 ns, at 3 ns as at 1 ns. By hand
#                         (build/m1_tt, m1_ss_hot, m1_ff_cold, 2026-12-21, the CI run's header and cells):
#                         the 32 codes' mean L(1 MHz) moved +0.065, +0.14, -0.013 dB, and their scatter
#                         about a cubic over the codes fell from 0.19-0.29 dB rms to 0.03-0.13 dB
DF_PN = 1e6


def leaves():
    return [c for c in LEAVES if (ROOT / "blocks" / f"{c}.spice").exists()]


def pwl(points, edge=20e-12):
    out = ["0 %g" % points[0][1]]
    last = points[0][1]
    for t, v in points[1:]:
        if v != last:
            out.append("%.5e %g %.5e %g" % (t, last, t + edge, v))
            last = v
    return " ".join(out)


# ---------------------------------------------------------------------------------------- netlists
def pair_info(netlist_text):
    """The pair's lines in vco_core: {name: (drain, gate, source, params)} and the core's ports."""
    m = re.search(r"^\.subckt\s+vco_core\s+([^\n]*)\n(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise spice.SimError("vco_core not found in the cells' netlist")
    ports = m.group(1).split()
    pair = {}
    for line in m.group(2).splitlines():
        f = line.split()
        if f and f[0].upper() in ("XM1", "XM2", "XMT"):
            params = dict(p.split("=") for p in f[6:] if "=" in p)
            pair[f[0].upper()] = (f[1], f[2], f[3], f[5], params)
    if not {"XM1", "XM2"} <= set(pair):
        raise spice.SimError("vco_core: pair lines XM1/XM2 not found")
    return ports, pair


LEVEL = ROOT / "blocks/levels/vco.spice"     # the vco level the decks include (a by-hand run may point elsewhere)


def level_core_map():
    """vco_core port -> node name in a deck that instantiates the vco level as xvco."""
    lv = pathlib.Path(LEVEL).read_text()
    head = re.search(r"^\.subckt\s+vco\s+([^\n]*)", lv, re.M).group(1).split()
    inst = re.search(r"^XCORE\s+([^\n]*)", lv, re.M | re.I).group(1).split()[:-1]
    deck_ports = re.search(r"^xvco\s+([^\n]*)", tuning.oscillator(), re.M).group(1).split()[:-1]
    outer = dict(zip(head, deck_ports)) if len(head) == len(deck_ports) else {}
    return inst, outer


def node_of(core_node, core_ports):
    """Deck-level name of a vco_core node (a port mapped through the level, else an inner node)."""
    inst, outer = level_core_map()
    cmap = dict(zip(core_ports, inst))
    if core_node in cmap:
        lvl = cmap[core_node]
        return outer.get(lvl, f"xvco.{lvl}")
    return f"xvco.xcore.{core_node}"


# ---------------------------------------------------------------------------------------- decks
def deck_tran(header, netlist, sched, tstop, saves, kicks=(), title="f2 sweep"):
    """sched: list of (t_switch, code, vtune); kicks: list of kick start times."""
    sig = {f"cm{i}": [(0.0, (16 >> i) & 1)] for i in range(5)}
    for i in range(5):
        sig[f"dm{i}"] = [(0.0, 0)]
    vt = [(0.0, 0.6)]
    for ts, code, v in sched:
        for i in range(5):
            sig[f"cm{i}"].append((ts, (code >> i) & 1))
        vt.append((ts, v))
    src = "\n".join(f"vu{k} u{k} 0 pwl({pwl(v)})" for k, v in sig.items() if k.startswith("cm"))
    kick = ""
    if kicks:
        amp = KICK_Q / KICK_W
        pts = ["0 0"]
        for tk in kicks:
            pts.append("%.5e 0 %.5e %g %.5e %g %.5e 0" % (tk, tk + 1e-12, amp, tk + KICK_W - 1e-12, amp,
                                                          tk + KICK_W))
        kick = f"ikq lb la pwl({' '.join(pts)})"
    return f"""* {title}
.include {header}
.include {netlist}
.include {LEVEL}
vdd vdd 0 {{vdd}}
vtune vtune 0 pwl({pwl(vt, edge=50e-12)})
{src}
{{DM}}
{tuning.oscillator()}
ikick 0 la pulse(0 0.2m 0.1n 20p 20p 100p)
{kick}
.tran {F_STEP} {tstop:.5e} 0 {F_STEP}
.control
run
wrdata {{WD}}/{{NAME}}.txt {' '.join(saves)}
.endc
.end
"""


def run_tran(header, netlist, wd, name, sched, tstop, saves, dm, kicks=()):
    dmsrc = "\n".join(f"vudm{i} udm{i} 0 {(dm >> i) & 1}" for i in range(5))
    tstop = float(f"{tstop:.5e}")       # the stop time as the deck states it
    text = deck_tran(header, netlist, sched, tstop, saves, kicks, name)
    text = text.replace("{DM}", dmsrc).replace("{WD}", str(wd)).replace("{NAME}", name)
    spice.run(text, wd, name)
    d = np.loadtxt(pathlib.Path(wd) / f"{name}.txt")
    t = d[:, 0]
    if t[-1] < tstop - 1e-13:
        raise spice.SimError(f"{name}: record ends at {t[-1]*1e9:.3f} ns, short of {tstop*1e9:.3f} ns")
    cols = {s: d[:, 2 * k + 1] for k, s in enumerate(saves)}
    return t, cols


# ---------------------------------------------------------------------------------------- readers
def crossings(t, v):
    """Times of all zero crossings of v (rising and falling), linearly interpolated, with signs."""
    s = np.sign(v)
    k = np.nonzero(s[:-1] * s[1:] < 0)[0]
    tc = t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return tc, s[k + 1]


def window(t, v, t0, t1, f0):
    """Whole cycles of v in [t0, t1] resampled uniformly: (tt, vv)."""
    n = int((t1 - t0) * f0)
    if n < 3:
        raise spice.SimError("read window shorter than 3 cycles")
    tt = t0 + np.arange(n * 64) / (64 * f0)
    return tt, np.interp(tt, t, v)


def harmonic(tt, vv, f):
    return 2 * abs(np.mean(vv * np.exp(-2j * np.pi * f * tt)))


def freq(tc, sg, t0, t1):
    r = tc[(tc >= t0) & (tc <= t1) & (sg > 0)]
    if len(r) < 4:
        raise spice.SimError(f"no oscillation in {t0*1e9:.2f}..{t1*1e9:.2f} ns")
    return (len(r) - 1) / (r[-1] - r[0])


# ---------------------------------------------------------------------------------------- noise
def noise_table(header, wd, params, name="pair"):
    """Drain current noise PSD (A^2/Hz at 4 GHz) and drain current of one device over (vgs, vds)."""
    vgs = np.round(np.arange(-0.2, 1.21, 0.1), 3)
    vds = np.round(np.arange(0.0, 1.81, 0.1), 3)
    vds[0] = 0.01
    p = " ".join(f"{k}={v}" for k, v in params.items())
    deck = f"""* pair device drain noise over bias
.include {header}
.include {wd}/cells_plain.spice
vg g 0 0.5 ac 0
vd d 0 0.5
vm d dd 0
xm dd g 0 0 sg13_lv_nmos {p}
hm out 0 vm 1
rl out 0 1meg
.control
foreach vgv {' '.join(map(str, vgs))}
 foreach vdv {' '.join(map(str, vds))}
  alter vg dc = $vgv
  alter vd dc = $vdv
  noise v(out) vg lin 1 4e9 4e9
  let s = onoise_spectrum
  echo NOISE $vgv $vdv $&s
  setplot const
  op
  let idr = -i(vd)
  echo IDRAIN $vgv $vdv $&idr
  setplot const
 end
end
.endc
.end
"""
    log = spice.run(deck, wd, f"f2_noise_{name}")
    tab = np.full((len(vgs), len(vds)), np.nan)
    idt = np.full((len(vgs), len(vds)), np.nan)
    for line in log.splitlines():
        if line.startswith(("NOISE", "IDRAIN")):
            k, a, b, s = line.split()
            i = int(np.argmin(abs(vgs - float(a))))
            j = int(np.argmin(abs(vds - float(b))))
            if k == "NOISE":
                tab[i, j] = float(s) ** 2
            else:
                idt[i, j] = float(s)
    if np.isnan(tab).any() or np.isnan(idt).any():
        raise spice.SimError(f"noise table of the {name} incomplete")
    gm = np.gradient(idt, vgs, axis=0)
    return vgs, vds, tab, gm


def interp2(vgs, vds, tab, x, y):
    x = np.clip(x, vgs[0], vgs[-1])
    y = np.clip(y, vds[0], vds[-1])
    i = np.clip(np.searchsorted(vgs, x) - 1, 0, len(vgs) - 2)
    j = np.clip(np.searchsorted(vds, y) - 1, 0, len(vds) - 2)
    fx = (x - vgs[i]) / (vgs[i + 1] - vgs[i])
    fy = (y - vds[j]) / (vds[j + 1] - vds[j])
    return (tab[i, j] * (1 - fx) * (1 - fy) + tab[i + 1, j] * fx * (1 - fy)
            + tab[i, j + 1] * (1 - fx) * fy + tab[i + 1, j + 1] * fx * fy)


def tank_admittance(header, wd, netlist_text, codes, vts, f0s, dm):
    """Re(Y) between la and lb at f0 for each code (the pair's lines removed)."""
    body = "\n".join(("* (pair removed for the tank's admittance) " + l) if re.match(r"^\s*XM[12]\s", l, re.I)
                     else l for l in netlist_text.splitlines())
    (pathlib.Path(wd) / "cells_nopair.spice").write_text(body + "\n")
    dmsrc = "\n".join(f"vudm{i} udm{i} 0 {(dm >> i) & 1}" for i in range(5))
    cmsrc = "\n".join(f"vucm{i} ucm{i} 0 0" for i in range(5))
    loop = []
    for c, v, f in zip(codes, vts, f0s):
        alts = "\n".join(f"alter vucm{i} dc = {(c >> i) & 1}" for i in range(5))
        loop.append(f"""{alts}
alter vtune dc = {v:.5f}
ac lin 1 {f:.6e} {f:.6e}
let y = 1/(v(la)-v(lb))
let g = real(y)
echo TANK {c} $&g
setplot const""")
    deck = f"""* tank admittance between la and lb, pair removed
.include {header}
.include {wd}/cells_nopair.spice
.include {LEVEL}
vdd vdd 0 {{vdd}}
vtune vtune 0 0.6
{dmsrc}
{cmsrc}
{tuning.oscillator()}
iac lb la dc 0 ac 1
.control
{chr(10).join(loop)}
.endc
.end
"""
    log = spice.run(deck, wd, "f2_tank")
    g = {}
    for line in log.splitlines():
        if line.startswith("TANK"):
            _, c, v = line.split()
            g[int(c)] = float(v)
    if len(g) != len(codes):
        raise spice.SimError("tank admittance incomplete")
    return [g[c] for c in codes]


def f_cm(header, wd, dm, codes=(0, 16, 31), vts=(0.3, 0.6, 0.9)):
    """F_CM: the frequency of the largest |Z_cm| (equal AC currents into la and lb) at the DC point, the
    pair in place (its capacitance is a third of C_se; its DC-point conductance broadens the peak)."""
    dmsrc = "\n".join(f"vudm{i} udm{i} 0 {(dm >> i) & 1}" for i in range(5))
    cmsrc = "\n".join(f"vucm{i} ucm{i} 0 0" for i in range(5))
    loop = []
    for c in codes:
        for v in vts:
            alts = "\n".join(f"alter vucm{i} dc = {(c >> i) & 1}" for i in range(5))
            loop.append(f"""{alts}
alter vtune dc = {v}
ac lin 801 4e9 12e9
wrdata {wd}/fcm_{c}_{v}.txt mag(v(la))
setplot const""")
    deck = f"""* CM resonance: equal currents into la and lb at the DC point
.include {header}
.include {wd}/cells_plain.spice
.include {LEVEL}
vdd vdd 0 {{vdd}}
vtune vtune 0 0.6
{dmsrc}
{cmsrc}
{tuning.oscillator()}
iaca 0 la dc 0 ac 1
iacb 0 lb dc 0 ac 1
.control
{chr(10).join(loop)}
.endc
.end
"""
    spice.run(deck, wd, "f2_fcm")
    out = {}
    for c in codes:
        for v in vts:
            d = np.loadtxt(pathlib.Path(wd) / f"fcm_{c}_{v}.txt")
            if len(d) != 801:
                raise spice.SimError(f"F_CM record at code {c} vtune {v} incomplete")
            k = int(np.argmax(d[:, 1]))
            if k in (0, len(d) - 1):
                raise spice.SimError(f"F_CM at code {c} vtune {v} outside 4-12 GHz")
            out[(c, v)] = float(d[k, 0])
    return out


# ---------------------------------------------------------------------------------------- ISF
def isf(tc_k, tc_r, kicks, f0):
    """Phase shift per kick: h_k = dphi_k / q at the kick's phase (0 = rising zero crossing of vd)."""
    n = min(len(tc_k), len(tc_r))
    if abs(len(tc_k) - len(tc_r)) > 2:
        raise spice.SimError("kicked and reference runs differ in crossings")
    # pair crossings by nearest time
    idx = np.clip(np.searchsorted(tc_k, tc_r), 1, len(tc_k) - 1)
    near = np.where(abs(tc_k[idx] - tc_r) < abs(tc_k[idx - 1] - tc_r), idx, idx - 1)
    dt = tc_k[near] - tc_r
    phases, h = [], []
    for k, tk in enumerate(kicks):
        nxt = kicks[k + 1] if k + 1 < len(kicks) else tk + KICK_GAP / f0
        before = dt[(tc_r < tk - 0.02 / f0)][-2:]
        after = dt[(tc_r < nxt - 0.02 / f0) & (tc_r > tk + 0.5 / f0)][-2:]
        if len(before) < 2 or len(after) < 2:
            raise spice.SimError("ISF: too few crossings around a kick")
        dphi = -2 * np.pi * f0 * (after.mean() - before.mean())
        h.append(dphi / KICK_Q)
        phases.append(tk + KICK_W / 2)
    return np.array(phases), np.array(h)


def fourier_fit(phi, h, nh=3):
    cols = [np.ones_like(phi)]
    for m in range(1, nh + 1):
        cols += [np.cos(m * phi), np.sin(m * phi)]
    a = np.linalg.lstsq(np.array(cols).T, h, rcond=None)[0]

    def f(p):
        out = a[0] * np.ones_like(p)
        for m in range(1, nh + 1):
            out = out + a[2 * m - 1] * np.cos(m * p) + a[2 * m] * np.sin(m * p)
        return out
    return f


# ---------------------------------------------------------------------------------------- sweep
def stamp(what, t0):
    """Wall-clock seconds of a stage, to stderr (not a figure)."""
    print(f"# f2 {what}: {time.time() - t0:.0f} s", file=sys.stderr, flush=True)
    return time.time()


def cm_sweep(wd, header, netlist, dm_code=16, codes=range(32)):
    wd = pathlib.Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    codes = list(codes)
    t_begin = time.time()
    ntext = pathlib.Path(netlist).read_text()
    (wd / "cells_plain.spice").write_text(ntext)
    core_ports, pair = pair_info(ntext)
    d1, g1, s1, _, prm = pair["XM1"]
    d2, g2, s2, _, _ = pair["XM2"]
    nodes_core = dict(d1=d1, g1=g1, s1=s1, d2=d2, g2=g2, s2=s2)
    if "XMT" in pair:                               # a tail device under the pair's common source
        dt_, gt_, st_, _, prm_t = pair["XMT"]
        nodes_core.update(dt=dt_, gt=gt_, st=st_)
    n = {k: node_of(v, core_ports) for k, v in nodes_core.items()}
    nodes = sorted({"la", "lb", "ct"} | {x for x in n.values() if x != "0"})
    save_expr = [f"v({x})" for x in nodes] + ["i(vdd)"]

    # ---- pass 1: fixed vtune 0.6, every code; then Kvco at CM 16
    sched, reads, t = [], [], T_START
    for c in codes:
        sched.append((t, c, 0.6))
        reads.append((t + T1_SETTLE, t + T1_SETTLE + T1_READ))
        t += T1_SETTLE + T1_READ
    sched.append((t, 16, 0.65))
    kv_read = (t + T_KV, t + T_KV + T1_READ)
    tstop1 = kv_read[1] + 0.1e-9
    ts = time.time()
    tA, c1 = run_tran(header, netlist, wd, "f2_pass1", sched, tstop1, save_expr, dm_code)
    ts = stamp(f"pass 1 ({tstop1 * 1e9:.0f} ns)", ts)
    vd1 = c1["v(la)"] - c1["v(lb)"]
    tc1, sg1 = crossings(tA, vd1)
    f1 = np.array([freq(tc1, sg1, a, b) for a, b in reads])
    f16 = f1[codes.index(16)] if 16 in codes else np.median(f1)
    kvco = (freq(tc1, sg1, *kv_read) - f16) / 0.05
    if not kvco > 1e6:
        raise spice.SimError(f"Kvco at the band {kvco/1e6:.1f} MHz/V: cannot hold f0")
    vtunes = [0.6 - (fc - f16) / kvco for fc in f1]

    # ---- pass 2: codes at their vtune, settle, then kicks (the reference's read window under the first
    # kicks); kicked and reference runs one after the other (a bench has one core)
    sched, reads, kicks, t = [], [], [], T_START
    for c, v, fc in zip(codes, vtunes, f1):
        sched.append((t, c, v))
        r = (t + T2_SETTLE, t + T2_SETTLE + T2_READ)
        reads.append(r)
        ks = [r[0] + k * KICK_GAP / f16 for k in range(N_KICK)]      # f0 is held at f16
        kicks.append(ks)
        t = ks[-1] + KICK_GAP / f16
    tstop2 = t + 0.1e-9
    allk = [x for ks in kicks for x in ks]
    tK, cK = run_tran(header, netlist, wd, "f2_pass2_kick", sched, tstop2, save_expr, dm_code, allk)
    ts = stamp(f"pass 2 kicked ({tstop2 * 1e9:.0f} ns)", ts)
    tR, cR = run_tran(header, netlist, wd, "f2_pass2_ref", sched, tstop2, save_expr, dm_code)
    ts = stamp(f"pass 2 reference ({tstop2 * 1e9:.0f} ns)", ts)
    t_sim = time.time() - t_begin

    vdR = cR["v(la)"] - cR["v(lb)"]
    tcR, sgR = crossings(tR, vdR)
    tcK, _ = crossings(tK, cK["v(la)"] - cK["v(lb)"])
    cm = (cR["v(la)"] + cR["v(lb)"]) / 2
    gcm = (cR[f"v({n['g1']})"] + cR[f"v({n['g2']})"]) / 2
    f0s, a_h2, g_h2, pw, amp, hfun = [], [], [], [], [], []
    vsup = float(re.search(r"\.param vdd=([0-9.]+)", pathlib.Path(header).read_text()).group(1)) \
        if re.search(r"\.param vdd=", pathlib.Path(header).read_text()) else spice.corner()["vdd"]
    for c, (a, b), ks in zip(codes, reads, kicks):
        fc = freq(tcR, sgR, a, b)
        f0s.append(fc)
        tt, vv = window(tR, cm, a, b, fc)
        a_h2.append(harmonic(tt, vv, 2 * fc) * 1e3)
        tt, vv = window(tR, gcm, a, b, fc)
        g_h2.append(harmonic(tt, vv, 2 * fc) * 1e3)
        tt, vv = window(tR, cR["i(vdd)"], a, b, fc)
        pw.append(-vsup * vv.mean() * 1e3)
        tt, vv = window(tR, vdR, a, b, fc)
        amp.append(harmonic(tt, vv, fc))
    # ISF per code, phase 0 at vd's rising crossing
    vgs_t, vds_t, tab, gmt = noise_table(header, wd, prm, "pair")
    if "XMT" in pair:
        tail_tab = noise_table(header, wd, prm_t, "tail")
    g_tank = tank_admittance(header, wd, ntext, codes, vtunes, f0s, dm_code)
    ts = stamp("noise tables and tank admittance", ts)
    pn, parts = [], []
    kT = K_B * (273.15 + spice_temp(header))
    for c, (a, b), ks, fc, gt in zip(codes, reads, kicks, f0s, g_tank):
        ph_t, h = isf(tcK, tcR, ks, fc)
        rise = tcR[(sgR > 0) & (tcR < ks[0])][-1]
        phi = (2 * np.pi * fc * (ph_t - rise)) % (2 * np.pi)
        hf = fourier_fit(phi, h)
        # one cycle of the pair's bias in the read window (same phase reference)
        t_r = tcR[(sgR > 0) & (tcR < b)][-2]
        p = np.linspace(0, 2 * np.pi, 256, endpoint=False)
        tt = t_r + p / (2 * np.pi * fc)

        def v_at(node):
            return 0.0 if node == "0" else np.interp(tt, tR, cR[f"v({node})"])
        s_m1 = interp2(vgs_t, vds_t, tab, v_at(n["g1"]) - v_at(n["s1"]), v_at(n["d1"]) - v_at(n["s1"]))
        s_m2 = interp2(vgs_t, vds_t, tab, v_at(n["g2"]) - v_at(n["s2"]), v_at(n["d2"]) - v_at(n["s2"]))
        h_d = hf(p)                      # differential ISF: +q into la, -q out of lb
        n_pair = np.mean((h_d / 2) ** 2 * (s_m1 + s_m2))
        n_tank = np.mean(h_d ** 2) * 4 * kT * gt
        n_tail = 0.0
        if "XMT" in pair:
            # the tail's noise current at the common source splits between the pair as gm1 : gm2; its
            # differential part (gm1 - gm2) / 2 (gm1 + gm2) is weighted by h_d
            g_1 = interp2(vgs_t, vds_t, gmt, v_at(n["g1"]) - v_at(n["s1"]), v_at(n["d1"]) - v_at(n["s1"]))
            g_2 = interp2(vgs_t, vds_t, gmt, v_at(n["g2"]) - v_at(n["s2"]), v_at(n["d2"]) - v_at(n["s2"]))
            w = (g_1 - g_2) / (2 * np.maximum(g_1 + g_2, 1e-9))
            s_t = interp2(tail_tab[0], tail_tab[1], tail_tab[2], v_at(n["gt"]) - v_at(n["st"]),
                          v_at(n["dt"]) - v_at(n["st"]))
            n_tail = np.mean((h_d * w) ** 2 * s_t)
        n_pair_all = n_pair + n_tail
        dw = 2 * np.pi * DF_PN
        pn.append(10 * np.log10((n_pair_all + n_tank) / (2 * dw ** 2)))
        parts.append(dict(pair_share=n_pair / (n_pair_all + n_tank), tail_share=n_tail / (n_pair_all + n_tank),
                          g_tank_ms=gt * 1e3,
                          h_rms=float(np.sqrt(np.mean(h_d ** 2))), h_dc=float(h_d.mean())))
        hfun.append((phi, h))
    pn = np.array(pn)
    fom = [L - 20 * np.log10(f / DF_PN) + 10 * np.log10(P) for L, f, P in zip(pn, f0s, pw)]
    best = codes[int(np.argmin(pn))]
    peak = codes[int(np.argmax(a_h2))]
    fcm = f_cm(header, wd, dm_code)
    ts = stamp("F_CM", ts)
    a = np.array(a_h2)
    edge = max(a[0], a[-1])
    return dict(codes=codes, vtune=vtunes, f0_hz=f0s, a_h2_mv=a_h2, gate_cm_mv=g_h2, pn1m_dbc=list(pn),
                power_mw=pw, fom_db=fom, best_code=best, peak_code=peak,
                a_h2_peak_over_edge=float(a.max() / edge), cal_gain_db=float(pn.max() - pn.min()),
                pn_best_dbc=float(pn.min()), pn_worst_dbc=float(pn.max()),
                f0_error_hz=float(max(f0s) - min(f0s)), kvco_hz_v=kvco, f_pass1_hz=list(f1),
                vd_amp_v=amp, parts=parts, isf=hfun, f_cm_hz=fcm, sim_s=t_sim, total_s=time.time() - t_begin)


def spice_temp(header):
    m = re.search(r"^\.temp\s+([-0-9.eE+]+)", pathlib.Path(header).read_text(), re.M)
    return float(m.group(1)) if m else spice.corner()["temp"]


def plot(results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.5, 5.5), dpi=100, sharex=True)
    for name, r in results.items():
        a1.plot(r["codes"], r["a_h2_mv"], "o-", ms=3, lw=1, label=name)
        a2.plot(r["codes"], r["pn1m_dbc"], "o-", ms=3, lw=1, label=name)
        a2.plot([r["best_code"]], [min(r["pn1m_dbc"])], "k*", ms=8)
    a1.set_ylabel("A_H2 (mV)")
    a2.set_ylabel("L(1 MHz) (dBc/Hz)")
    a2.set_xlabel("CM code (f0 held by vtune)")
    a1.set_title("F2 sweep: CM 2nd harmonic and phase noise, DM 16")
    for ax in (a1, a2):
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dm", type=int, default=16)
    ap.add_argument("--codes", default="0-31", help="e.g. 0-31 or 0,8,16")
    ap.add_argument("--plot", default=None, help="PNG of A_H2 and PN against the code")
    a = ap.parse_args(argv)
    if "-" in a.codes:
        lo, hi = map(int, a.codes.split("-"))
        codes = range(lo, hi + 1)
    else:
        codes = [int(x) for x in a.codes.split(",")]
    wd = spice.workdir(f"build/core/f2_{spice.corner()['name']}")
    try:
        r = cm_sweep(wd, spice.header(wd), spice.netlist(wd, leaves()), a.dm, codes)
    except spice.SimError as e:
        (pathlib.Path(wd) / "f2_error.txt").write_text(str(e) + "\n")
        print(f"f2sweep: {e}", file=sys.stderr)
        return 1
    keep = dict(r, isf=[[list(map(float, p)), list(map(float, h))] for p, h in r["isf"]],
                f_cm_hz={f"{c} {v}": f for (c, v), f in r["f_cm_hz"].items()})
    (pathlib.Path(wd) / "f2_result.json").write_text(json.dumps(keep, default=float, indent=0) + "\n")
    print(f"{'code':>4} {'vtune':>7} {'f0_GHz':>9} {'A_H2_mV':>8} {'gateCM_mV':>9} {'PN1M':>8} {'P_mW':>6} "
          f"{'FOM':>7} {'vd_V':>6} {'pair%':>5} {'tail%':>5} {'Gtank_mS':>8}")
    for i, c in enumerate(r["codes"]):
        print(f"{c:4d} {r['vtune'][i]:7.4f} {r['f0_hz'][i]/1e9:9.5f} {r['a_h2_mv'][i]:8.2f} "
              f"{r['gate_cm_mv'][i]:9.2f} {r['pn1m_dbc'][i]:8.2f} {r['power_mw'][i]:6.2f} {r['fom_db'][i]:7.2f} "
              f"{r['vd_amp_v'][i]:6.3f} {100*r['parts'][i]['pair_share']:5.1f} {100*r['parts'][i]['tail_share']:5.1f} {r['parts'][i]['g_tank_ms']:8.3f}")
    for (c, v), f in sorted(r["f_cm_hz"].items()):
        print(f"# F_CM code {c} vtune {v}: {f/1e9:.4f} GHz")
    for k in ("best_code", "peak_code", "a_h2_peak_over_edge", "cal_gain_db", "pn_best_dbc", "pn_worst_dbc",
              "f0_error_hz", "kvco_hz_v", "sim_s", "total_s"):
        print(f"f2_{k} = {r[k]:.6g}")
    print(f"f2_fom_best_db = {r['fom_db'][r['codes'].index(r['best_code'])]:.6g}")
    print(f"f2_best_to_peak_codes = {abs(r['best_code'] - r['peak_code'])}")
    if a.plot:
        plot({spice.corner()["name"]: r}, a.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
