"""Vioquad F2 sweep: the oscillator core over its 32 CM codes with f0 held, as the closed loop holds it.

cm_sweep(wd, header, netlist, dm_code=16, codes=range(32), vddo_noise=None, repeat=16) -> dict(codes, vtune,
f0_hz, a_h2_mv, gate_cm_mv, pn1m_dbc, pn100k_dbc, corner_hz, k_hz_v, l_dbc, power_mw, fom_db, best_code, ...,
repeat_code, repeat_l1m_db, repeat_l100k_db)

Deck: the coil and the `vco` level (core, varactor, header, gate bias) with the tuning bench's loads
(benches/tuning.py oscillator(): 60 fF a drain, ib_hdr from an ideal 20 uA line), vdd at the corner.

Method
1. Pass 1 (vtune 0.6 V): start-up at CM 16, then every code in one transient (codes stepped by PWL
   schedules, 2 ns to settle, 2 ns read).  f(code) from the zero crossings of v(la)-v(lb); then CM 16 at
   vtune 0.65 V after 15 ns (5 tau of the varactor feed) gives Kvco at the band.
2. vtune(code) = 0.6 - (f(code) - f(16)) / Kvco: the closed loop's re-tuning, so that f0 stays at the
   CM 16 frequency.  The residual f0 error per code is printed (f0_hz is the measured f0 of pass 2).
3. Pass 2: every code again at its vtune (3 ns to settle, T_KV after a vtune step > VT_BIG: the first
   code and the repeat; then 10 kicks; the 2 ns read window of the reference run lies under the first
   kicks), run twice, one after the other: once with 10 small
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
     (cyclostationary).  A drain's noise current is half differential and half common: a third run of
     pass 2's schedule kicks both drains alike (+80 fC into la and into lb, the CM kick train), which gives
     the common-mode ISF h_cm, so a charge into la alone moves the phase by (h + h_cm) q / 2 and into lb
     alone by (h_cm - h) q / 2, and each device's S_d is weighted by that square.
   - a tail device (XMT, under the pair's common source), if the core has one: its noise S_t from its
     own .noise table at its vgs(t), vds(t); its current splits between the pair as gm1 : gm2 (gm from
     the pair's table of drain current), and the differential part (gm1 - gm2) / (2 (gm1 + gm2)) is
     weighted by h_d^2 (the switching pair's mixing of the tail noise near 2 f0).
   L_white(1 MHz) = 10 log10( sum over sources of mean_phi[h^2 S] / (2 (2 pi 1 MHz)^2) )  (Hajimiri & Lee).
6. Flicker (architecture, "Noise, spur and power budgets"): each slow source k is stepped by FL_DV in a run
   of its own (pass 3: every code at its vtune, 3 ns to settle as in pass 2, f read over 2 ns by a line
   through the crossings) against one shared unstepped run of the same schedule, so that the numerical error
   cancels: K_k = df0/dv_k per code, f0 held.  Sources: one pair device's gate (a source in series with
   it; the other device counts the same by symmetry), vg (both gates), vt (the tail's gate) and vddo (a
   source between the header's output and the tap).  Their spectra over 1 kHz-100 MHz: a device's
   input-referred gate noise from .noise at its mean bias over the cycle, less its white floor (the
   white part is in step 5); vg's and vt's noise from .noise on vco_gbias alone (fed from the benches'
   ideal 20 uA line), with their cross-spectrum, since vt's noise reaches vg through the replica; vddo's
   from the header's noise deck (VDDO_NOISE, the model bench's header part).  Then
       L(f) = L_white(1 MHz) (1 MHz / f)^2 + sum_k K_k^2 S_k(f) / (2 f^2)
   (the pair twice; the tail's own flicker through K_vt; the bias network as K_vg^2 S_vg + K_vt^2 S_vt
   + 2 K_vg K_vt Re S_vg,vt), on F_L; L(100 kHz), L(1 MHz)
   and the 1/f^3 corner (where the slow sources' part of L meets the white part) per code; L100k_core, without
   vg's and vt's bias-network noise, shows the core's own upconversion.  FOM = L - 20 log10(f0/f_off)
   + 10 log10(P/1 mW) at 1 MHz and at 100 kHz.
7. F_CM against vtune: the peak of |Z_cm| (equal AC currents into la and lb) at CM codes 0, 16, 31 and
   vtune 0.3/0.6/0.9 V, at the DC point with the pair in place.
8. The repeat (design review R4-5): code REPEAT_CODE (16) is read a second time at the end of every
   pass's schedule (pass 1: after code 31, before the Kvco point; passes 2 and 3: after code 31), a
   separate read by the same method: its own vtune from pass 1, its own kicks, bias, tank admittance and
   K per source.  repeat_l1m_db and repeat_l100k_db are the |differences| of L(1 MHz) and L(100 kHz)
   between the code's two reads (repeat_figures); the review wants <= 0.15 dB.  The per-code lists,
   the best codes and the table are of the first reads; `repeat` holds both reads' figures.
best_code and best_code_100k are the codes of the lowest L(1 MHz) and L(100 kHz) with flicker; peak_code
that of the largest A_H2, and peak_to_best_codes their distance; cal_gain_db the worst code's L(1 MHz)
less the best's.  kept_figures(r, kept) gives the calibration's kept code against the sweep (the model
bench's figures): its distance from the best codes in codes and in dB, and the gain over the worst code.
A run that fails, a dead code or a record short of its stop time raises.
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
VT_BIG = 0.02           # V: a read whose vtune steps by more than this from the read before it (the first
#                         code, ~0.1 V from the start-up's 0.6 V, and the repeat, ~0.1 V from code 31's)
#                         settles T_KV, not T2_SETTLE / T3_SETTLE: 3 ns is one tau of the varactor feed,
#                         and at tt the repeat of code 16 after code 31 read f0 9.4 MHz off (code 0: 7.6 MHz)
#                         and L(1 MHz) 0.64 dB above its first read (build/f2print/tt, 2026-12-22); the
#                         other codes step by ~7 mV and follow the feed's lag as a ramp
T2_SETTLE, T2_READ = 3e-9, 2e-9          # pass 2 per code: settling, then the read window (in the
#                         reference run, which has no kicks, so the kicks start with it). 3 ns, not 5: in
#                         the reference run of the CI run of f2a9ae0 at tt (model/tt/f2, 2026-12-21) A_H2
#                         read 3-5 ns after a code change was within 0.011 mV of the 5-7 ns read at every
#                         code (the steps between codes are 0.1-0.5 mV) and f within 0.11 MHz. With 13 ns
#                         a code, not 37, the codes are read earlier in the start-up's slow settling (a few
#                         hundred ns): A_H2 +0.5 mV (tt) and +0.9 mV (ff_cold) at codes 5-10, < 0.3 mV at
#                         the top codes (note "model bench: its time cut, and the figures that moved (2026-12-21)")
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
REPEAT_CODE = 16        # read a second time at the end of every pass's schedule (design review R4-5)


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
# The oscillator decks' operating point goes straight to gmin stepping: with the follower-biased vco_gbias the
# plain Newton pass of the tank deck ended on a singular matrix at ss_hot (xvco.xcore.xca.1), which
# benches/spice.py refuses; the start-up bench takes the same option for the same reason.
OP_OPTIONS = ".options noopiter"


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
def deck_tran(header, netlist, sched, tstop, saves, kicks=(), title="f2 sweep", level=None, params="",
              kick_mode="dm"):
    """sched: list of (t_switch, code, vtune); kicks: list of kick start times; kick_mode "dm" (+q into la,
    -q into lb) or "cm" (+q into both); params: extra .param lines (the flicker steps)."""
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
        if kick_mode == "cm":
            kick = f"ikqa 0 la pwl({' '.join(pts)})\nikqb 0 lb pwl({' '.join(pts)})"
        else:
            kick = f"ikq lb la pwl({' '.join(pts)})"
    return f"""* {title}
.include {header}
.include {netlist}
.include {level or LEVEL}
{params}
{OP_OPTIONS}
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


def run_tran(header, netlist, wd, name, sched, tstop, saves, dm, kicks=(), level=None, params="", kick_mode="dm"):
    dmsrc = "\n".join(f"vudm{i} udm{i} 0 {(dm >> i) & 1}" for i in range(5))
    tstop = float(f"{tstop:.5e}")       # the stop time as the deck states it
    text = deck_tran(header, netlist, sched, tstop, saves, kicks, name, level, params, kick_mode)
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


def freq_lsq(tc, sg, t0, t1):
    """f from a least-squares line through the rising and through the falling crossings in [t0, t1] (the
    two slopes averaged): less sensitive to one crossing's interpolation error than the end points."""
    per = []
    for s in (1, -1):
        r = tc[(tc >= t0) & (tc <= t1) & (sg == s)]
        if len(r) < 4:
            raise spice.SimError(f"no oscillation in {t0*1e9:.2f}..{t1*1e9:.2f} ns")
        per.append(np.polyfit(np.arange(len(r)), r, 1)[0])
    return 2.0 / (per[0] + per[1])


# ---------------------------------------------------------------------------------------- noise
def device_fixture(params, ac):
    """One sg13_lv_nmos of PARAMS, source and bulk grounded, gate on vg (its AC input AC), drain on vd; its
    drain current through vm appears as the voltage v(out) (1 V/A)."""
    p = " ".join(f"{k}={v}" for k, v in params.items())
    return f"""vg g 0 0.5 ac {ac}
vd d 0 0.5
vm d dd 0
xm dd g 0 0 sg13_lv_nmos {p}
hm out 0 vm 1
rl out 0 1meg"""


def noise_table(header, wd, params, name="pair"):
    """Drain current noise PSD (A^2/Hz at 4 GHz) and drain current of one device over (vgs, vds)."""
    vgs = np.round(np.arange(-0.2, 1.61, 0.1), 3)     # a class-D gate peaks at 1.2-1.45 V
    vds = np.round(np.arange(0.0, 1.81, 0.1), 3)
    vds[0] = 0.01
    deck = f"""* pair device drain noise over bias
.include {header}
.include {wd}/cells_plain.spice
{device_fixture(params, ac=0)}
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
    for k, (c, v, f) in enumerate(zip(codes, vts, f0s)):        # k: the read's place (a code may come twice)
        alts = "\n".join(f"alter vucm{i} dc = {(c >> i) & 1}" for i in range(5))
        loop.append(f"""{alts}
alter vtune dc = {v:.5f}
ac lin 1 {f:.6e} {f:.6e}
let y = 1/(v(la)-v(lb))
let g = real(y)
echo TANK {k} $&g
setplot const""")
    deck = f"""* tank admittance between la and lb, pair removed
.include {header}
.include {wd}/cells_nopair.spice
.include {LEVEL}
{OP_OPTIONS}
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
    if sorted(g) != list(range(len(codes))):
        raise spice.SimError("tank admittance incomplete")
    return [g[k] for k in range(len(codes))]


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
{OP_OPTIONS}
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


# ---------------------------------------------------------------------------------------- flicker
# The slow sources (architecture, "Noise, spur and power budgets"), each stepped by FL_DV in one run
# against the shared unstepped run of the same schedule, every code at its vtune (f0 held), so that the
# runs' numerical error cancels in K = (f_stepped - f_ref) / FL_DV:
#   g1   one pair device's gate (a source in series with it); the other device counts the same by symmetry
#   vg   both gates together, as the gate bias moves them (the gate resistors carry no DC current)
#   vt   the tail's gate, which is the vt node (only the tail's gate hangs on vt in the core)
#   vdd  vddo: a source between the header's output and the coil's tap and the core
FL_DV = 10e-3            # V: at tt (codes 0, 8, 16, 24, 31, by hand) 5 and 10 mV give K within 1-3 %, with f
#                          from a line through the crossings; 20 mV reads the gates' K 3-5 % low and vt's 4-9 %
#                          high (the second-order term), and end-point frequencies scatter K by 10-40 % at 10 mV
T3_SETTLE, T3_READ = 3e-9, 2e-9          # pass 3 per code: the pass-2 reference's settling and read window.
#                          The read sets K's numerical scatter: at tt (class-D core, build/f2print/tt_v1, tt_v3,
#                          2026-12-22; from second differences over the codes) 6-7 MHz/V a read at 2 ns and
#                          3-4 MHz/V at 4 ns, i.e. L(100 kHz) 0.29 and 0.14 dB a read where vg's noise leads
#                          (K_vg ~ -65 MHz/V); 4 ns adds 66 ns to each of pass 3's four runs. 4 ns was tried
#                          for row f2_repeat (R4-5): 0.008 dB at tt by hand (build/f2print/tt_v3), but the CI run
#                          of 88c573c read 0.218 / 0.410 / 0.729 dB (tt / ss_hot / ff_cold) against 0.333 / 0.071 /
#                          0.093 at 2 ns (CI run of 2ebfb16): the repeat's difference is not the read's length
F_L = np.geomspace(1e3, 1e8, 101)        # offsets of L(f), 20 a decade
F_WHITE = 1e9            # a device's input-referred noise here is its white floor (its flicker corner is
#                          at 4-30 MHz: the flicker part is the excess over this floor)
FL_FREQ = "dec 10 1k 1g"


def flicker_sources(pair):
    return ["g1", "vg"] + (["vt"] if "XMT" in pair else []) + ["vdd"]


def flicker_netlist(ntext, pair):
    """The cells' netlist with step sources (zero unless a run sets its .param) in series with the pair's
    gates and the tail's gate."""
    m = re.search(r"^\.subckt\s+vco_core\b.*?^\.ends", ntext, re.M | re.S | re.I)
    body = m.group(0)
    feed = {"XM1": ("fl_g1n", "{fl_g1+fl_vg}"), "XM2": ("fl_g2n", "{fl_vg}"), "XMT": ("fl_vtn", "{fl_vt}")}
    out = []
    for line in body.splitlines():
        f = line.split()
        if f and f[0].upper() in feed and f[0].upper() in pair:
            node, val = feed[f[0].upper()]
            gate = f[2]
            f[2] = node
            out.append(" ".join(f))
            out.append(f"vfl_{f[0][1:].lower()} {node} {gate} dc {val}")
        else:
            out.append(line)
    return ntext[:m.start()] + "\n".join(out) + ntext[m.end():]


def flicker_level(lv_text):
    """The vco level with a step source between the header's output and the tap (vddo)."""
    m = re.search(r"^(XHDR(?:\s+\S+){3}\s+)(\S+)(.*)$", lv_text, re.M | re.I)
    if not m:
        raise spice.SimError("vco level: the header's line XHDR not found")
    ct = m.group(2)
    return lv_text[:m.start()] + f"{m.group(1)}fl_cth{m.group(3)}\nvfl_dd {ct} fl_cth dc {{fl_dd}}" \
        + lv_text[m.end():]


def fl_params(src=None):
    vals = {k: 0.0 for k in ("g1", "vg", "vt", "dd")}
    if src is not None:
        vals["dd" if src == "vdd" else src] = FL_DV
    return ".param " + " ".join(f"fl_{k}={v:g}" for k, v in vals.items())


def flicker_steps(wd, header, ntext, pair, codes, vtunes, dm):
    """K (Hz/V) of each slow source at each code, f0 held: one stepped run a source against one
    unstepped run, each code at its vtune for T3_SETTLE (settle()), then f read over T3_READ."""
    wd = pathlib.Path(wd)
    (wd / "cells_flicker.spice").write_text(flicker_netlist(ntext, pair))
    (wd / "vco_flicker.spice").write_text(flicker_level(pathlib.Path(LEVEL).read_text()))
    sched, reads, t = [], [], T_START
    for c, v, v0 in zip(codes, vtunes, [0.6] + list(vtunes[:-1])):
        sched.append((t, c, v))
        ts3 = settle(v, v0, T3_SETTLE)
        reads.append((t + ts3, t + ts3 + T3_READ))
        t += ts3 + T3_READ
    tstop = t + 0.1e-9
    f = {}
    for src in [None] + flicker_sources(pair):
        ts = time.time()
        name = f"f2_fl_{src or 'ref'}"
        tt, cc = run_tran(header, wd / "cells_flicker.spice", wd, name, sched, tstop, ["v(la)", "v(lb)"], dm,
                          level=wd / "vco_flicker.spice", params=fl_params(src))
        tc, sg = crossings(tt, cc["v(la)"] - cc["v(lb)"])
        f[src] = np.array([freq_lsq(tc, sg, a, b) for a, b in reads])
        stamp(f"flicker step {src or 'reference'} ({tstop * 1e9:.0f} ns)", ts)
    return {src: list((f[src] - f[None]) / FL_DV) for src in flicker_sources(pair)}, list(f[None])


def input_noise(header, wd, params, biases, name):
    """Input-referred gate noise (V^2/Hz) of one device at each (vgs, vds) of BIASES over FL_FREQ:
    (f, [S_in per bias])."""
    ctl = []
    for k, (vgs, vds) in enumerate(biases):
        ctl += [f"alter vg dc = {vgs:.5f}", f"alter vd dc = {max(vds, 0.01):.5f}", f"noise v(out) vg {FL_FREQ}",
                f"setplot noise{2 * k + 1}", f"wrdata {wd}/fl_{name}_{k}.txt inoise_spectrum", "setplot const"]
    deck = f"""* {name}: input-referred gate noise at the device's mean bias over the cycle
.include {header}
.include {wd}/cells_plain.spice
{device_fixture(params, ac=1)}
.control
{chr(10).join(ctl)}
.endc
.end
"""
    spice.run(deck, wd, f"f2_fl_noise_{name}")
    out = []
    for k in range(len(biases)):
        d = np.loadtxt(pathlib.Path(wd) / f"fl_{name}_{k}.txt")
        if d.ndim != 2 or d[-1, 0] < F_WHITE * (1 - 1e-6):
            raise spice.SimError(f"input noise of the {name} at bias {k} incomplete")
        out.append(d[:, 1] ** 2)
    return d[:, 0], out


def bias_noise(header, wd):
    """Noise voltage (V^2/Hz) on vg from vco_gbias alone, fed from the benches' ideal 20 uA line through its
    diode as in the decks (the line's own noise is not counted), rdy high (its filters on, as in lock):
    (f, {vg: S}).  A gate bias with a tail port vt (a tail-biased core) adds vt's spectrum and the real part
    of their cross-spectrum from the noise of their sum, {vt: S, x: (S_sum - S_vg - S_vt) / 2}: vg and vt
    were correlated through the replica."""
    cells = (pathlib.Path(wd) / "cells_plain.spice").read_text()
    m = re.search(r"^\.subckt\s+vco_gbias\s+([^\n]*)", cells, re.M | re.I)
    if not m:
        raise spice.SimError("vco_gbias not found in the cells' netlist")
    ports = m.group(1).split()
    tail = "vt" in ports
    conn = {"ib": "ib", "vdd": "vdd", "rdy": "vdd", "vg": "vg", "vt": "vt", "vss": "0"}
    if set(ports) - set(conn):
        raise spice.SimError(f"vco_gbias: unexpected ports {sorted(set(ports) - set(conn))}")
    names = ("vg", "vt", "vsum") if tail else ("vg",)
    runs = "\n".join(f"noise v({n}) vdd dec 20 1k 100meg\nsetplot noise{2 * k + 1}\n"
                     f"wrdata {wd}/fl_bias_{n}.txt onoise_spectrum" for k, n in enumerate(names))
    deck = f"""* gate bias noise: vco_gbias alone
.include {header}
.include {wd}/cells_plain.spice
vdd vdd 0 {{vdd}} ac 1
iref vdd ib 20u
xdib ib ib 0 0 sg13_lv_nmos w=4u l=1u
xgb {' '.join(conn[p] for p in ports)} vco_gbias
{"bsum vsum 0 v = v(vg) + v(vt)" if tail else ""}
.control
{runs}
.endc
.end
"""
    spice.run(deck, wd, "f2_fl_bias")
    out = {}
    for n in names:
        d = np.loadtxt(pathlib.Path(wd) / f"fl_bias_{n}.txt")
        if d.ndim != 2 or d[-1, 0] < 1e8 * (1 - 1e-6):
            raise spice.SimError(f"noise on {n} does not reach 100 MHz")
        out[n] = d[:, 1] ** 2
    if tail:
        out["x"] = (out.pop("vsum") - out["vg"] - out["vt"]) / 2
    return d[:, 0], out


def loglog(f, fx, sx):
    """S at offsets f, log-log interpolated in a spectrum (fx, sx) that spans them."""
    f = np.asarray(f, dtype=float)
    if f.min() < fx[0] * (1 - 1e-6) or f.max() > fx[-1] * (1 + 1e-6):
        raise spice.SimError(f"spectrum {fx[0]:.3g}-{fx[-1]:.3g} Hz does not span {f.min():.3g}-{f.max():.3g} Hz")
    return np.exp(np.interp(np.log(f), np.log(fx), np.log(np.maximum(sx, 1e-60))))


def pn_with_flicker(f, l_white_1m, terms):
    """L(f) (dBc/Hz): the white part, 1/f^2 from its 1 MHz figure, plus each slow source's frequency noise,
    K^2 S_v(f) Hz^2/Hz, as phase noise S_f / (2 f^2). terms: list of (K (Hz/V), S_v(f) (V^2/Hz) on F)."""
    f = np.asarray(f, dtype=float)
    l = 10 ** (l_white_1m / 10) * (1e6 / f) ** 2
    for k, s in terms:
        l = l + k ** 2 * np.asarray(s) / (2 * f ** 2)
    return 10 * np.log10(l)


def corner_1f3(f, l_white, l_slow):
    """The 1/f^3 corner: the highest offset where the slow sources' part of L (dBc/Hz, L_SLOW) reaches the
    white part (L_WHITE), interpolated in log f.  Returns (f_c, where): where is "in" inside the table,
    "above" when the slow part is still on top at its last offset (f_c is then that offset, a bound), and
    "below" when it never reaches the white part: f_c is then extended below the table with the gap's
    slope over the first decade (-10 dB a decade for a pure 1/f source)."""
    lf = np.log10(np.asarray(f, dtype=float))
    d = np.asarray(l_slow, dtype=float) - np.asarray(l_white, dtype=float)
    up = np.nonzero(d >= 0)[0]
    if up.size and up[-1] == len(d) - 1:
        return float(10 ** lf[-1]), "above"
    if up.size:
        k = up[-1]
        return float(10 ** (lf[k] + d[k] * (lf[k + 1] - lf[k]) / (d[k] - d[k + 1]))), "in"
    k1 = int(np.argmin(abs(lf - (lf[0] + 1.0))))
    slope = (d[k1] - d[0]) / (lf[k1] - lf[0])                 # dB a decade, < 0 for flicker
    if not slope < 0:
        return float(10 ** lf[0]), "below"
    return float(10 ** (lf[0] - d[0] / slope)), "below"


def flicker_profiles(k_fl, pn_white, fd, s_pair, s_tail, fb, s_bias, vddo_noise):
    """L(f) with flicker at each code on F_L, from the sources' K (flicker_steps), the white part's
    L(1 MHz) per code, the devices' input-referred noise (fd; s_pair, s_tail per code, s_tail None
    without a tail), the bias network's spectra (fb; s_bias from bias_noise) and vddo's (f, S) or None.
    Returns lists per code: l_dbc (on F_L), l100k, l1m, l100k_core (without the bias network),
    corner_hz and corner_where (corner_1f3), by_source ({source: [L at 100 kHz, L at 1 MHz]})."""
    k_w = int(np.argmin(abs(np.asarray(fd) - F_WHITE)))

    def excess(s):                       # a device's flicker: its input-referred noise over its white floor
        return loglog(F_L, fd, np.maximum(s - s[k_w], 1e-60))
    s_vg = loglog(F_L, fb, s_bias["vg"])
    if s_tail is not None:
        s_vt = loglog(F_L, fb, s_bias["vt"])
        s_x = np.interp(np.log(F_L), np.log(fb), s_bias["x"])      # may be negative: linear in log f
    s_dd = loglog(F_L, *vddo_noise) if vddo_noise is not None else None
    out = {k: [] for k in ("l_dbc", "l100k", "l1m", "l100k_core", "corner_hz", "corner_where", "by_source")}
    at = lambda l, x: float(np.interp(x, np.log10(F_L), l))          # noqa: E731
    for i in range(len(pn_white)):
        terms = {"pair": (k_fl["g1"][i], 2 * excess(s_pair[i]))}     # two devices, one K by symmetry
        if s_tail is not None:
            terms["tail"] = (k_fl["vt"][i], excess(s_tail[i]))
            # the bias network: vg and vt correlated, K_vg^2 S_vg + K_vt^2 S_vt + 2 K_vg K_vt Re(S_x)
            kg, kt = k_fl["vg"][i], k_fl["vt"][i]
            terms["bias"] = (1.0, np.maximum(kg ** 2 * s_vg + kt ** 2 * s_vt + 2 * kg * kt * s_x, 1e-60))
        else:
            terms["bias"] = (k_fl["vg"][i], s_vg)
        if s_dd is not None:
            terms["vddo"] = (k_fl["vdd"][i], s_dd)
        l = pn_with_flicker(F_L, pn_white[i], list(terms.values()))
        l_slow = pn_with_flicker(F_L, -400.0, list(terms.values()))
        l_core = pn_with_flicker(F_L, pn_white[i], [v for k, v in terms.items() if k != "bias"])
        fc_, where = corner_1f3(F_L, pn_with_flicker(F_L, pn_white[i], []), l_slow)
        out["l_dbc"].append([float(x) for x in l])
        out["l100k"].append(at(l, 5.0))
        out["l1m"].append(at(l, 6.0))
        out["l100k_core"].append(at(l_core, 5.0))
        out["corner_hz"].append(fc_)
        out["corner_where"].append(where)
        out["by_source"].append({k: [at(pn_with_flicker(F_L, -400.0, [v]), x) for x in (5.0, 6.0)]
                                 for k, v in terms.items()})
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


# ---------------------------------------------------------------------------------------- figures
def repeat_figures(l1m, l100k, i_first, i_second):
    """One code read twice: |L(1 MHz)| and |L(100 kHz)| differences (dB) between its reads at places
    I_FIRST and I_SECOND of the per-read lists L1M, L100K (dBc/Hz). A read that is not a number raises."""
    out = dict(l1m_db=abs(float(l1m[i_second]) - float(l1m[i_first])),
               l100k_db=abs(float(l100k[i_second]) - float(l100k[i_first])))
    if not all(math.isfinite(v) for v in out.values()):
        raise spice.SimError(f"repeat read: L is not a number ({out})")
    return out


def kept_figures(r, kept):
    """The calibration's kept code against the sweep R (cm_sweep's dict): its distance from the codes of
    the lowest L(1 MHz) and L(100 kHz), in codes (kept_to_best_codes, kept_to_best_100k_codes) and in dB
    (cal_loss_db, cal_loss_100k_db: the kept code's L less the lowest), and what the calibration gains over
    the worst code (cal_gain_db, cal_gain_100k_db: the worst code's L less the kept code's)."""
    codes = list(r["codes"])
    if kept not in codes:
        raise spice.SimError(f"the kept code {kept} is not among the codes swept")
    k = codes.index(kept)
    l1, l100 = np.asarray(r["pn1m_dbc"], dtype=float), np.asarray(r["pn100k_dbc"], dtype=float)
    out = dict(kept_to_best_codes=abs(kept - int(r["best_code"])),
               kept_to_best_100k_codes=abs(kept - int(r["best_code_100k"])),
               cal_loss_db=float(l1[k] - l1.min()), cal_loss_100k_db=float(l100[k] - l100.min()),
               cal_gain_db=float(l1.max() - l1[k]), cal_gain_100k_db=float(l100.max() - l100[k]))
    if not (np.all(np.isfinite(l1)) and np.all(np.isfinite(l100))):
        raise spice.SimError("kept code: the sweep's L is not a number at every code")
    return out


# ---------------------------------------------------------------------------------------- sweep
def settle(v, v_before, t_settle):
    """Settling time of a read at vtune V after one at V_BEFORE: T_SETTLE, or T_KV after a step > VT_BIG."""
    return T_KV if abs(v - v_before) > VT_BIG else t_settle


def stamp(what, t0):
    """Wall-clock seconds of a stage, to stderr (not a figure)."""
    print(f"# f2 {what}: {time.time() - t0:.0f} s", file=sys.stderr, flush=True)
    return time.time()


def cm_sweep(wd, header, netlist, dm_code=16, codes=range(32), vddo_noise=None, repeat=REPEAT_CODE):
    """VDDO_NOISE: (f, S) the header's noise on ct (V^2/Hz) over 1 kHz-100 MHz; None leaves vddo's term
    out of L(f) (its K is still read and printed).  REPEAT: a code of CODES read a second time at the end
    of every pass's schedule (None: no repeat, by hand only)."""
    wd = pathlib.Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    codes = list(codes)
    if repeat is not None and repeat not in codes:
        raise spice.SimError(f"the repeat code {repeat} is not among the codes swept")
    sc = codes + ([repeat] if repeat is not None else [])    # the schedule's reads: the repeat last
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
    for c in sc:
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
    f16 = f1[codes.index(16)] if 16 in codes else np.median(f1[:len(codes)])
    kvco = (freq(tc1, sg1, *kv_read) - f16) / 0.05
    if not kvco > 1e6:
        raise spice.SimError(f"Kvco at the band {kvco/1e6:.1f} MHz/V: cannot hold f0")
    vtunes = [0.6 - (fc - f16) / kvco for fc in f1]

    # ---- pass 2: codes at their vtune, settle, then kicks (the reference's read window under the first
    # kicks); kicked and reference runs one after the other (a bench has one core)
    sched, reads, kicks, t = [], [], [], T_START
    for c, v, v0 in zip(sc, vtunes, [0.6] + vtunes[:-1]):
        sched.append((t, c, v))
        ts2 = settle(v, v0, T2_SETTLE)
        r = (t + ts2, t + ts2 + T2_READ)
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
    tC, cC = run_tran(header, netlist, wd, "f2_pass2_cmkick", sched, tstop2, ["v(la)", "v(lb)"], dm_code, allk,
                      kick_mode="cm")
    ts = stamp(f"pass 2 CM kicks ({tstop2 * 1e9:.0f} ns)", ts)
    k_fl, f_fl_ref = flicker_steps(wd, header, ntext, pair, sc, vtunes, dm_code)
    ts = time.time()
    t_sim = time.time() - t_begin

    vdR = cR["v(la)"] - cR["v(lb)"]
    tcR, sgR = crossings(tR, vdR)
    tcK, _ = crossings(tK, cK["v(la)"] - cK["v(lb)"])
    tcC, _ = crossings(tC, cC["v(la)"] - cC["v(lb)"])
    cm = (cR["v(la)"] + cR["v(lb)"]) / 2
    gcm = (cR[f"v({n['g1']})"] + cR[f"v({n['g2']})"]) / 2
    f0s, a_h2, g_h2, pw, amp, hfun = [], [], [], [], [], []
    vsup = float(re.search(r"\.param vdd=([0-9.]+)", pathlib.Path(header).read_text()).group(1)) \
        if re.search(r"\.param vdd=", pathlib.Path(header).read_text()) else spice.corner()["vdd"]
    for c, (a, b), ks in zip(sc, reads, kicks):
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
    g_tank = tank_admittance(header, wd, ntext, sc, vtunes, f0s, dm_code)
    ts = stamp("noise tables and tank admittance", ts)
    pn, parts, bias_pair, bias_tail = [], [], [], []
    kT = K_B * (273.15 + spice_temp(header))
    for c, (a, b), ks, fc, gt in zip(sc, reads, kicks, f0s, g_tank):
        ph_t, h = isf(tcK, tcR, ks, fc)
        rise = tcR[(sgR > 0) & (tcR < ks[0])][-1]
        phi = (2 * np.pi * fc * (ph_t - rise)) % (2 * np.pi)
        hf = fourier_fit(phi, h)
        ph_c, h_c = isf(tcC, tcR, ks, fc)
        hcf = fourier_fit((2 * np.pi * fc * (ph_c - rise)) % (2 * np.pi), h_c)
        # one cycle of the pair's bias in the read window (same phase reference)
        t_r = tcR[(sgR > 0) & (tcR < b)][-2]
        p = np.linspace(0, 2 * np.pi, 256, endpoint=False)
        tt = t_r + p / (2 * np.pi * fc)

        def v_at(node):
            return 0.0 if node == "0" else np.interp(tt, tR, cR[f"v({node})"])
        s_m1 = interp2(vgs_t, vds_t, tab, v_at(n["g1"]) - v_at(n["s1"]), v_at(n["d1"]) - v_at(n["s1"]))
        s_m2 = interp2(vgs_t, vds_t, tab, v_at(n["g2"]) - v_at(n["s2"]), v_at(n["d2"]) - v_at(n["s2"]))
        h_d = hf(p)                      # differential ISF: +q into la, -q out of lb
        h_cm = hcf(p)                    # common-mode ISF: +q into la and into lb
        # a drain's noise current is half differential, half common: q into la alone is (h_d + h_cm) q / 2,
        # into lb alone (h_cm - h_d) q / 2
        n_pair = np.mean(((h_d + h_cm) / 2) ** 2 * s_m1 + ((h_cm - h_d) / 2) ** 2 * s_m2)
        n_pair_dm = np.mean((h_d / 2) ** 2 * (s_m1 + s_m2))
        bias_pair.append((float(np.mean(v_at(n["g1"]) - v_at(n["s1"]))), float(np.mean(v_at(n["d1"]) - v_at(n["s1"])))))
        if "XMT" in pair:
            bias_tail.append((float(np.mean(v_at(n["gt"]) - v_at(n["st"]))), float(np.mean(v_at(n["dt"]) - v_at(n["st"])))))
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
                          g_tank_ms=gt * 1e3, cm_half_db=float(10 * np.log10((n_pair_all + n_tank) /
                                                                              (n_pair_dm + n_tail + n_tank))),
                          hcm_rms=float(np.sqrt(np.mean(h_cm ** 2))),
                          h_rms=float(np.sqrt(np.mean(h_d ** 2))), h_dc=float(h_d.mean())))
        hfun.append((phi, h))
    pn_white = np.array(pn)

    # flicker: each slow source's spectrum on its node, through its K (the sources as flicker_steps reads them)
    fd, s_pair = input_noise(header, wd, prm, bias_pair, "pair")
    s_tail = input_noise(header, wd, prm_t, bias_tail, "tail")[1] if "XMT" in pair else None
    fb, s_bias = bias_noise(header, wd)
    fl = flicker_profiles(k_fl, pn_white, fd, s_pair, s_tail, fb, s_bias, vddo_noise)
    ts = stamp("flicker noise", ts)
    l_tab, l100k, l1m, corner, corner_in, by_src, l100k_core = (fl[k] for k in (
        "l_dbc", "l100k", "l1m", "corner_hz", "corner_where", "by_source", "l100k_core"))
    # the repeat read (the schedule's last) against the code's own read, then the codes' reads alone
    n_c = len(codes)
    rep = None
    if repeat is not None:
        i1 = codes.index(repeat)
        rep = dict(repeat_figures(l1m, l100k, i1, n_c), code=repeat, places=[i1, n_c])
        for k, x in (("pn1m_dbc", l1m), ("pn100k_dbc", l100k), ("pn1m_white_dbc", pn_white), ("vtune", vtunes),
                     ("f0_hz", f0s), ("a_h2_mv", a_h2), ("power_mw", pw), ("g_tank_s", g_tank)):
            rep[k] = [float(x[i1]), float(x[n_c])]
        rep["k_hz_v"] = {src: [float(v[i1]), float(v[n_c])] for src, v in k_fl.items()}
        rep["parts"] = [parts[i1], parts[n_c]]
    vtunes, f1, f0s, a_h2, g_h2, pw, amp, parts, hfun, f_fl_ref = (
        x[:n_c] for x in (vtunes, f1, f0s, a_h2, g_h2, pw, amp, parts, hfun, f_fl_ref))
    bias_pair, bias_tail, pn_white, l_tab, l100k, l1m, corner, corner_in, by_src, l100k_core = (
        x[:n_c] for x in (bias_pair, bias_tail, pn_white, l_tab, l100k, l1m, corner, corner_in, by_src, l100k_core))
    k_fl = {src: v[:n_c] for src, v in k_fl.items()}
    s_dd = vddo_noise
    pn = np.array(l1m)
    p100 = np.array(l100k)
    fom = [L - 20 * np.log10(f / DF_PN) + 10 * np.log10(P) for L, f, P in zip(pn, f0s, pw)]
    fom100 = [L - 20 * np.log10(f / 1e5) + 10 * np.log10(P) for L, f, P in zip(p100, f0s, pw)]
    best = codes[int(np.argmin(pn))]
    best100 = codes[int(np.argmin(p100))]
    peak = codes[int(np.argmax(a_h2))]
    fcm = f_cm(header, wd, dm_code)
    ts = stamp("F_CM", ts)
    a = np.array(a_h2)
    edge = max(a[0], a[-1])
    return dict(codes=codes, vtune=vtunes, f0_hz=f0s, a_h2_mv=a_h2, gate_cm_mv=g_h2, pn1m_dbc=list(pn),
                pn100k_dbc=list(p100), pn1m_white_dbc=list(pn_white), pn100k_core_dbc=l100k_core,
                best_code_100k_core=codes[int(np.argmin(l100k_core))], corner_hz=corner, corner_in_table=corner_in,
                k_hz_v=k_fl, f_fl_ref_hz=f_fl_ref, pn_by_source_dbc=by_src, f_l_hz=list(F_L),
                l_dbc=l_tab, vddo_counted=s_dd is not None,
                bias_pair_v=bias_pair, bias_tail_v=bias_tail,
                power_mw=pw, fom_db=fom, fom100k_db=fom100, best_code=best, best_code_100k=best100, peak_code=peak,
                peak_to_best_codes=abs(peak - best), peak_to_best_100k_codes=abs(peak - best100),
                a_h2_peak_over_edge=float(a.max() / edge), cal_gain_db=float(pn.max() - pn.min()),
                pn_best_dbc=float(pn.min()), pn_worst_dbc=float(pn.max()),
                f0_error_hz=float(max(f0s) - min(f0s)), kvco_hz_v=kvco, f_pass1_hz=list(f1),
                vd_amp_v=amp, parts=parts, isf=hfun, f_cm_hz=fcm, repeat=rep,
                repeat_code=None if rep is None else repeat, repeat_l1m_db=None if rep is None else rep["l1m_db"],
                repeat_l100k_db=None if rep is None else rep["l100k_db"], sim_s=t_sim, total_s=time.time() - t_begin)


def table(r):
    """The sweep per code, as text lines: f0 held, A_H2, L with flicker at 100 kHz and 1 MHz, the white part,
    the 1/f^3 corner (kHz; '<' below the table, extended; '>' above it, a bound), K of each slow source."""
    srcs = list(r["k_hz_v"])
    head = (f"{'code':>4} {'vtune':>7} {'f0_GHz':>8} {'A_H2_mV':>7} {'gCM_mV':>6} {'L100k':>7} {'L1M':>7} "
            f"{'L1M_wh':>7} {'L100k_core':>10} {'corner_kHz':>10} " + " ".join(f"{'K_' + s:>7}" for s in srcs) + f" {'P_mW':>6} "
            f"{'FOM1M':>7} {'FOM100k':>7}")
    out = [head + "   (K in MHz/V; L100k_core leaves out the bias network's noise on vg and vt)"]
    for i, c in enumerate(r["codes"]):
        cn = {"in": "", "below": "<", "above": ">"}[r["corner_in_table"][i]] + f"{r['corner_hz'][i] / 1e3:.1f}"
        out.append(f"{c:4d} {r['vtune'][i]:7.4f} {r['f0_hz'][i] / 1e9:8.5f} {r['a_h2_mv'][i]:7.2f} "
                   f"{r['gate_cm_mv'][i]:6.2f} {r['pn100k_dbc'][i]:7.2f} {r['pn1m_dbc'][i]:7.2f} "
                   f"{r['pn1m_white_dbc'][i]:7.2f} {r['pn100k_core_dbc'][i]:10.2f} {cn:>10} "
                   + " ".join(f"{r['k_hz_v'][s][i] / 1e6:7.1f}" for s in srcs)
                   + f" {r['power_mw'][i]:6.2f} {r['fom_db'][i]:7.2f} {r['fom100k_db'][i]:7.2f}")
    out.append(f"A_H2 peak at code {r['peak_code']}; lowest L(1 MHz) at code {r['best_code']} "
               f"({r['peak_to_best_codes']} codes apart); lowest L(100 kHz) at code {r['best_code_100k']} "
               f"({r['peak_to_best_100k_codes']} codes apart); lowest L100k_core at code {r['best_code_100k_core']}"
               + ("" if r["vddo_counted"] else
                                                                 "; vddo's noise not counted (no header spectrum)"))
    q = r.get("repeat")
    if q:
        out.append(f"code {q['code']} read again at the end of the schedule: L100k {q['pn100k_dbc'][1]:.2f} "
                   f"(first {q['pn100k_dbc'][0]:.2f}), L1M {q['pn1m_dbc'][1]:.2f} ({q['pn1m_dbc'][0]:.2f}), "
                   f"L1M_wh {q['pn1m_white_dbc'][1]:.2f} ({q['pn1m_white_dbc'][0]:.2f}), "
                   f"A_H2 {q['a_h2_mv'][1]:.2f} ({q['a_h2_mv'][0]:.2f}) mV, vtune {q['vtune'][1]:.4f} "
                   f"({q['vtune'][0]:.4f}), K " + " ".join(f"{src} {v[1] / 1e6:.1f} ({v[0] / 1e6:.1f})"
                                                           for src, v in q["k_hz_v"].items()) + " MHz/V")
    return out


def spice_temp(header):
    m = re.search(r"^\.temp\s+([-0-9.eE+]+)", pathlib.Path(header).read_text(), re.M)
    return float(m.group(1)) if m else spice.corner()["temp"]


def plot(results, path, title="F2 sweep, f0 held by vtune"):
    """A_H2, L(100 kHz) and L(1 MHz) with flicker against the CM code, one line per entry of RESULTS
    ({name: the sweep's dict, optionally with kept_code}); the A_H2 peak (triangle), the lowest L (star)
    and the kept code (circle) marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(3, 1, figsize=(5.5, 6.6), dpi=100, sharex=True)
    for name, r in results.items():
        c = np.asarray(r["codes"])
        for ax, key, best in ((axs[0], "a_h2_mv", None), (axs[1], "pn100k_dbc", "best_code_100k"),
                              (axs[2], "pn1m_dbc", "best_code")):
            y = np.asarray(r[key])
            line, = ax.plot(c, y, "o-", ms=3, lw=1, label=name)
            k = list(c).index(r["peak_code"])
            ax.plot([c[k]], [y[k]], "v", color=line.get_color(), ms=7)
            if best:
                k = list(c).index(r[best])
                ax.plot([c[k]], [y[k]], "*", color="k", ms=9)
            if r.get("kept_code") is not None:
                k = list(c).index(r["kept_code"])
                ax.plot([c[k]], [y[k]], "o", mfc="none", mec="k", ms=9)
        if "pn100k_core_dbc" in r:
            axs[1].plot(c, r["pn100k_core_dbc"], "--", lw=1, color=line.get_color(),
                        label=f"{name}, without the bias network")
    axs[0].set_ylabel("A_H2 (mV)")
    axs[1].set_ylabel("L(100 kHz) (dBc/Hz)")
    axs[2].set_ylabel("L(1 MHz) (dBc/Hz)")
    axs[2].set_xlabel("CM code")
    axs[0].set_title(title + ": peak v, lowest L *, kept o", fontsize=9)
    for ax in axs:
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
    ap.add_argument("--no-header", action="store_true", help="leave vddo's noise out of L(f) (no header runs)")
    ap.add_argument("--repeat", default=str(REPEAT_CODE), help="the code read twice, or 'none'")
    a = ap.parse_args(argv)
    if "-" in a.codes:
        lo, hi = map(int, a.codes.split("-"))
        codes = range(lo, hi + 1)
    else:
        codes = [int(x) for x in a.codes.split(",")]
    wd = spice.workdir(f"build/core/f2_{spice.corner()['name']}")
    try:
        h, nl = spice.header(wd), spice.netlist(wd, leaves())
        vn = None
        if not a.no_header:
            import header as hdr          # benches/header.py (the model bench's header part)
            w = pathlib.Path(wd) / "header"
            w.mkdir(exist_ok=True)
            vn = tuple(np.asarray(x) for x in hdr.header_pn(w, h, nl)["spectrum"])
        r = cm_sweep(wd, h, nl, a.dm, codes, vddo_noise=vn, repeat=None if a.repeat == "none" else int(a.repeat))
    except spice.SimError as e:
        (pathlib.Path(wd) / "f2_error.txt").write_text(str(e) + "\n")
        print(f"f2sweep: {e}", file=sys.stderr)
        return 1
    keep = dict(r, isf=[[list(map(float, p)), list(map(float, h))] for p, h in r["isf"]],
                f_cm_hz={f"{c} {v}": f for (c, v), f in r["f_cm_hz"].items()})
    (pathlib.Path(wd) / "f2_result.json").write_text(json.dumps(keep, default=float, indent=0) + "\n")
    for line in table(r):
        print(line)
    for (c, v), f in sorted(r["f_cm_hz"].items()):
        print(f"# F_CM code {c} vtune {v}: {f/1e9:.4f} GHz")
    for k in ("best_code", "best_code_100k", "peak_code", "peak_to_best_codes", "peak_to_best_100k_codes",
              "a_h2_peak_over_edge", "cal_gain_db", "pn_best_dbc", "pn_worst_dbc", "f0_error_hz", "kvco_hz_v",
              "sim_s", "total_s"):
        print(f"f2_{k} = {r[k]:.6g}")
    print(f"f2_fom_best_db = {r['fom_db'][r['codes'].index(r['best_code'])]:.6g}")
    if r["repeat"]:
        for k in ("repeat_code", "repeat_l1m_db", "repeat_l100k_db"):
            print(f"f2_{k} = {r[k]:.6g}")
    if a.plot:
        plot({spice.corner()["name"]: r}, a.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
