#!/usr/bin/env python3
"""Vioquad `pump` bench: PFD, pump and filter on transistors at the corner, with a behavioural
oscillator whose gain this bench measures itself (architecture, "Verification"; DR-2, DR-7, R-8).

measure_pump(wd, header, netlist) -> dict of the figures below (the model bench imports it).

Runs (each one ngspice process, one thread; a failed run or reader raises):
 1. osc: coil + `vco` level at band 16, CM 16 (benches/tuning.py's oscillator()): vtune 0.55 V, then
    0.65 V. kvco_mhz_v = (f(0.65) - f(0.55)) / 0.1 V; f0 at 0.6 V is their mean. The charge the vtune
    source gives the varactors' common node across the step, over 0.1 V, is that node's capacitance
    c3_pf (the filter's C3, RP-2). The drains' mean and peak-to-peak are kept for run 4.
 2. dc: the pump alone, vctrl held by a source at 0.3..0.9 V in 0.1 V steps: UP and DN currents
    (each: the change of the current into vctrl when its switch is on), the bleed (with both off),
    icp_ua = mean of UP and DN at 0.6 V; mismatch_pct = the worst (Iup - Idn)/mean over 0.3-0.9 V;
    bleed_frac = the worst (smallest) bleed/Icp over 0.3-0.9 V; icp_r1 = Icp * R1 in V (R1 from run 5).
 3. curve: PFD + pump, vctrl held at 0.35, 0.6, 0.85 V (one deck a level, each from its operating point); ref at 156.25 MHz, div offset by dt = t_div -
    t_ref from -1.0 to +2.0 ns in 100 ps steps (DT_CURVE), one reference cycle each after a cycle of settling;
    the PFD's rst is pulsed (0.5 ns) half a cycle before each reference edge, so no cycle inherits the
    pairing of edges of the one before (a tristate PFD's state at |dt| near T/2 depends on history).
    The net charge into vctrl over each cycle (bleed included) against dt goes to pump_curve.json.
    The lock offset t_lock is where the charge is zero; the MASH span is t_lock +- 2 T_vco (T_vco at
    N*f_ref). curve_zero_cross = 1 if that span reaches dt = 0, the PFD's own zero where UP hands over
    to DN and the pump's mismatch and dead zone live (R-8), else 0; curve_margin_ps is the distance
    left. reset_ps: the overlap of up and dn (both above vdd/2) in the same run, the larger of the
    two cases dt = +-1 ns (the lock offset's side and its mirror); reset_min_ps the smaller;
    reset_inphase_ps at dt = 0. slope_zero: the curve's smallest slope over |dt| <= 100 ps against Icp
    (1 = no dead zone). curve_bend_pct: the worst |local slope / fitted slope - 1| over the MASH span
    of any curve (curve_bend; design review R4-2), and curve_bend_035_pct ... per vctrl; the run's time
    step is 5 ps at most (20 ps left a +-0.5 % zigzag between neighbouring slopes; note "pump: the charge
    curve's bend").
 2b. loops: each of the pump's three local loops (A3's DN replica loop, A1's V/R loop, A2's idle
    buffer) by double injection at vctrl 0.3, 0.6, 0.9 V in the four static states (run_loops):
    dn_pm_deg, vr_pm_deg, idle_pm_deg, the smallest margin of each with its crossover, and
    local_pm_deg the smallest of the three; every point in pump_loops.json.
 6. noise: the pump's output noise by static state and device group at 100 kHz and 1 MHz, and its
    cycle average by group at the curve's lock offset and reset overlap (run_noise_groups; R4-4):
    pn_<group>_100k_pa, pn_<group>_1m_pa (cycle average), the per-state table in pump_noise_groups.json.
 4. loop: PFD, pump and filter on transistors, vtune loaded by the varactor block itself with la/lb
    driven by a 4 GHz differential sine of the drains' measured mean and peak-to-peak, a behavioural
    oscillator f = N*f_ref + Kvco*(vtune - 0.6 V) (phase integrated on a capacitor) and a behavioural
    /N = 26 (a square from that phase). It starts at the locked state: the filter's periodic steady
    state computed from runs 1, 2 and 5 (filter_pss; vtune's cycle mean at 0.6 V), vctrl and vtune held
    there for four feed time constants while the drains' swing starts on the varactors, the divider's
    phase at the curve's lock offset, the PFD reset until half a cycle before the first reference edge. It
    runs LOOP_CYCLES = 32 reference cycles (what settles: the filter's fast pole R1 C2 = 25 ns, and the
    loop's tail from the divider's lag, which the curve gives to ~15 ps); the
    last LOOP_MEAS = 4, the drift taken out as the change of the cycle mean from the first to the last,
    give vtune's f_ref component V1 (peak). The loop counts as locked when vtune's mean is within 20 mV
    of 0.6 V and its drift, scaled to 16 cycles, is under 5 mV; else the bench fails. ref_spur_dbc =
    20 log10(Kvco * V1 / (2 f_ref)), narrow-band FM, from the locked loop. vtune_drift_mv is that
    scaled drift (note "pump: the bench's time" has the run length's reasons).
 5. ac: the filter's R1, C1, C2, R3 and the varactor feed's series resistance, small signal (run_ac).
 Also (not rows): loop_bw_mhz and loop_pm_deg from python-control on those measured values with the
 measured Icp, Kvco and C3 (closed-loop -3 dB and phase margin), and vtune_lock_v.

Prints `name = number` on stdout. Under signoff the corner header and cells come from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, the run folder is $SIGNOFF_DIR.
"""
import json
import pathlib
import re
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import spice  # noqa: E402
import tuning  # noqa: E402

F_REF = 156.25e6
T_REF = 1 / F_REF
N_DIV = 26
F_LOCK = N_DIV * F_REF
T_VCO = 1 / F_LOCK
PUMP_CELLS = ["pfd", "cp", "lpf", "varactor"]
CELLS = sorted(set(PUMP_CELLS + tuning.LEAVES), key=(PUMP_CELLS + tuning.LEAVES).index)
VCTRL_DC = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
VCTRL_CURVE = (0.35, 0.6, 0.85)
# -1.0..+2.0 ns: the MASH's span around the lock offset (t_lock + -2 T_vco at ratio 25.6, up to t_lock + 0.52 ns)
# must lie inside the table; with the curve straightened (note "pump: the charge curve's bend") t_lock moved
# to 1.00-1.03 ns and the model's MASH run left a -1.5..+1.5 ns table at 1.50-1.53 ns (the CI run of 549b222).
# The early side keeps dt = -1 ns (reset overlap), 0 (the PFD's zero) and +-100 ps (dead zone).
DT_CURVE = np.round(np.arange(-1.0e-9, 2.0e-9 + 1e-13, 100e-12), 13)
EDGE = 20e-12
KV_LO, KV_HI = 0.55, 0.65
# The locked loop's run (note "pump: the bench's time"): it starts in the filter's periodic steady state,
# so what is left to settle is the filter's fast pole, R1 C2 = 25 ns (16 cycles = 4 R1 C2), and the
# divider's lag, which the curve gives only to ~15 ps (the pump's own slow state): vtune's mean makes a
# ~3 mV excursion over ~30 cycles, and V1 over 4 cycles ending at cycle 20, 28, 32, 40 is -0.082,
# -0.041, -0.022, +0.003 dB from the CI figure at ff_cold (build/exp/L2_ff_cold_40, 21 Dec 2026; the
# CI run's own record moved 0.08 dB at tt and 0.3 dB at ff_cold across its 64 cycles). 4 whole cycles
# give the f_ref bin with the drift taken out (2-16 cycles agree within 0.2 % on the CI run's record).
LOOP_CYCLES = 32            # reference cycles after the hold (was 64)
LOOP_MEAS = 4               # the last of them that give V1 (was 16, with a line fitted)
HOLD_TAUS = 4               # the hold lasts this many feed time constants (R_feed C3 = 4-5 ns): 2 % left


def corner_vdd():
    return spice.corner()["vdd"]


def _ib():
    # the bias line from an ideal 20 uA source into its own diode (blocks/README.md)
    return "iib vdd ib 20u\nXIB ib ib 0 0 sg13_lv_nmos w=4u l=1u\n"


def _pump(vdd):
    return ("vt1 t1 0 0\nvt0 t0 0 0\nvhold hold 0 0\n"
            f"vmid vmid 0 {vdd / 2}\n"
            "Xc up upb dn dnb ib t1 t0 hold vmid vctrl vdd 0 cp\n")


def _pfd():
    return "vrst rst 0 0\nXp ref div rst up upb dn dnb vdd 0 pfd\n"


def _ports(cell):
    """The .subckt port names of a leaf, read from its file (the varactor's grows ports)."""
    text = (ROOT / "blocks" / f"{cell}.spice").read_text()
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise spice.SimError(f"no .subckt {cell}")
    return [p for p in m.group(1).split() if "=" not in p]


# ---------------------------------------------------------------- 1. oscillator: Kvco, C3, drains
def run_osc(wd, header, netlist, dm=16, cm=16, t_on=40e-9, t_step=60e-9, t_settle=20e-9, t_meas=2e-9):
    tstop = t_step + t_settle + t_meas
    bits = "\n".join(f"vu{p}{i} u{p}{i} 0 {(c >> i) & 1}" for p, c in (("dm", dm), ("cm", cm)) for i in range(5))
    deck = f"""* pump bench, oscillator: band {dm}, CM {cm}, vtune {KV_LO} -> {KV_HI} V at {t_step * 1e9:.0f} ns
.include {header}
.include {netlist}
.include {ROOT}/blocks/levels/vco.spice
vdd vdd 0 {{vdd}}
vtune vtune 0 pwl(0 {KV_LO} {t_step:.4e} {KV_LO} {t_step + EDGE:.4e} {KV_HI})
{bits}
{tuning.oscillator()}
ikick 0 la pulse(0 0.2m 0.1n 20p 20p 100p)
.tran {tuning.F_STEP} {tstop:.4e} 0 {tuning.F_STEP}
.control
run
wrdata {wd}/osc.txt v(la) v(lb) i(vtune)
.endc
.end
"""
    spice.run(deck, wd, "pump_osc")
    d = np.loadtxt(wd / "osc.txt")
    t, la, lb, ivt = d[:, 0], d[:, 1], d[:, 3], d[:, 5]
    if t[-1] < tstop * 0.999:
        raise spice.SimError(f"osc: record ends at {t[-1]:.4g} s, before {tstop:.4g} s")
    vd = la - lb

    def freq(t0, t1):
        w = (t >= t0) & (t <= t1)
        tt, vv = t[w], vd[w]
        i = np.nonzero((vv[:-1] < 0) & (vv[1:] >= 0))[0]
        if len(i) < 4 or np.ptp(vv) < 0.4:
            raise spice.SimError(f"osc: no oscillation in {t0 * 1e9:.1f}-{t1 * 1e9:.1f} ns")
        tc = tt[i] - vv[i] * (tt[i + 1] - tt[i]) / (vv[i + 1] - vv[i])
        return (len(tc) - 1) / (tc[-1] - tc[0])
    f_lo = freq(t_step - t_meas, t_step)
    f_hi = freq(tstop - t_meas, tstop)
    # charge into the varactor node across the step: the source's current (into the circuit is -i)
    w = (t >= t_step - 1e-9) & (t <= t_step + t_settle)
    q = -np.trapezoid(ivt[w], t[w])
    # the same window before the step gives the background (gate leakage, CM ripple averaging)
    wb = (t >= t_step - 1e-9 - (t_settle + 1e-9)) & (t <= t_step - 1e-9)
    q_bg = -np.trapezoid(ivt[wb], t[wb])
    c3 = (q - q_bg) / (KV_HI - KV_LO)
    wd_ = (t >= t_step - t_meas) & (t <= t_step)
    return dict(kvco_hz_v=(f_hi - f_lo) / (KV_HI - KV_LO), f_lo=f_lo, f_hi=f_hi,
                f06=(f_lo + f_hi) / 2, c3_f=c3,
                drain_mean=float(np.mean(la[wd_])), drain_pp=float(np.ptp(la[wd_])),
                i_var=q_bg / (t[wb][-1] - t[wb][0]))    # DC current into the varactors from vtune


# ---------------------------------------------------------------- 2. dc: Icp, mismatch, bleed, R1
def run_dc(wd, header, netlist):
    vdd = corner_vdd()
    body = _ib() + _pump(vdd)
    body += f"vup up 0 0\nvupb upb 0 {vdd}\nvdn dn 0 0\nvdnb dnb 0 {vdd}\nvc vctrl 0 0.6\n"
    # R1 through the filter instance itself: 1 V across its vctrl pin and its internal node z
    c = []
    for v in VCTRL_DC:
        c += [f"alter vc dc={v}", "alter vup dc=0", f"alter vupb dc={vdd}", "alter vdn dc=0", f"alter vdnb dc={vdd}",
              "op", "let i0 = i(vc)", 'set i0v = "$&i0"',
              f"alter vup dc={vdd}", "alter vupb dc=0", "op", "let iu = i(vc) - $i0v", 'set iuv = "$&iu"',
              "alter vup dc=0", f"alter vupb dc={vdd}", f"alter vdn dc={vdd}", "alter vdnb dc=0",
              "op", "let id = $i0v - i(vc)", f"echo DC {v} $iuv $&id $i0v"]
    deck = f"* pump bench, dc\n.include {header}\n.include {netlist}\nvdd vdd 0 {vdd}\n{body}.control\n" \
           + "\n".join(c) + "\n.endc\n.end\n"
    log = spice.run(deck, wd, "pump_dc")
    rows = []
    for line in log.splitlines():
        f = line.split()
        if f[:1] == ["DC"]:
            rows.append([float(x) for x in f[1:5]])
    if len(rows) != len(VCTRL_DC):
        raise spice.SimError("dc: operating points missing")
    rows = np.array(rows)     # vctrl, Iup, Idn, i(vc) idle (= -bleed)
    return dict(vctrl=rows[:, 0], iup=rows[:, 1], idn=rows[:, 2], bleed=-rows[:, 3])


def run_ac(wd, header, netlist, f_lo=100e3, f_hi=50e6, f_feed=2e6):
    """The filter's R1, C1, C2, R3 and the varactor feed's series resistance, measured small-signal at
    the corner: vctrl pin driven, vtune pin held by a source (its current is 1/R3, real), the rest
    Y = jwC2 + 1/(R1 + 1/jwC1): at f_hi, R1 = 1/Re(Y) (error (1/wC1R1)^2 < 1e-4), C2 = Im(Y)/w; at f_lo,
    C1 from what is left. The feed: the varactor's vtune pin driven with its drains held at DC, Re(Z)
    at f_feed (the feed plus the channels' series resistance, as the loop sees it)."""
    ports = _ports("varactor")
    conn = {"la": "fa", "lb": "fa", "vtune": "fvt", "vdd": "vdd", "vss": "0"}
    deck = f"""* pump bench, filter and feed values, small signal
.include {header}
.include {netlist}
vdd vdd 0 {corner_vdd()}
vac vc 0 dc 0.6 ac 1
vr3 vt 0 dc 0.6
Xl vc vt 0 lpf
vfac fvt 0 dc 0.6 ac 1
vfa fa 0 0.5
Xv {" ".join(conn[p] for p in ports)} varactor
.control
ac lin 1 {f_lo} {f_lo}
let yar = real(-i(vac))
let yai = imag(-i(vac))
let y3r = real(i(vr3))
let y3i = imag(i(vr3))
echo ACLO $&yar $&yai $&y3r $&y3i
ac lin 1 {f_hi} {f_hi}
let yar = real(-i(vac))
let yai = imag(-i(vac))
let y3r = real(i(vr3))
let y3i = imag(i(vr3))
echo ACHI $&yar $&yai $&y3r $&y3i
ac lin 1 {f_feed} {f_feed}
let zfr = real(-1/i(vfac))
let zfi = imag(-1/i(vfac))
echo ACFD $&zfr $&zfi
.endc
.end
"""
    log = spice.run(deck, wd, "pump_ac")
    got = {}
    for line in log.splitlines():
        f = line.split()
        if f and f[0] in ("ACLO", "ACHI", "ACFD"):
            got[f[0]] = [float(x) for x in f[1:]]
    if set(got) != {"ACLO", "ACHI", "ACFD"}:
        raise spice.SimError("ac: filter or feed values missing")
    lo, hi = got["ACLO"], got["ACHI"]
    y3 = complex(hi[2], hi[3])
    r3 = 1 / y3.real
    y_hi = complex(hi[0], hi[1]) - y3
    w_hi, w_lo = 2 * np.pi * f_hi, 2 * np.pi * f_lo
    r1 = 1 / y_hi.real
    c2 = y_hi.imag / w_hi
    y_lo = complex(lo[0], lo[1]) - complex(lo[2], lo[3]) - 1j * w_lo * c2
    z1 = 1 / y_lo
    c1 = -1 / (w_lo * z1.imag)
    return dict(r1=r1, c1=c1, c2=c2, r3=r3, rfeed=got["ACFD"][0])


# ---------------------------------------------------------------- 2b. the pump's local loops
LOOP_VCTRL = (0.3, 0.6, 0.9)
LOOP_STATES = dict(idle=(0, 0), up=(1, 0), dn=(0, 1), both=(1, 1))      # (up, dn) held by DC sources
LOOP_SWEEP = (10.0, 3e9, 40)                                             # ac dec: f_lo, f_hi, points a decade
# Each loop's break: (net, cut, pins, pin_from, pin_to): the device pins are moved from net pin_from to the
# new net pin_to. The loop's signal runs from NET (the side it is sensed on) around the loop back to CUT; a
# source in series, v(NET) - v(CUT) = v_z, and a current into NET (the source then an ammeter) are the two
# injections.
LOOP_BREAKS = dict(
    dn=("ng", "ngz", (("XRZ", 1),), "ng", "ngz"),           # A3's line: R_Z's end from the sink gates
    vr=("x", "xmr", (("XMR", 0),), "x", "xmr"),             # V/R: MR's drain from x (R_V, A1's input)
    idle=("vfb", "vidle", (("XBNM", 1), ("XBPM", 1)), "vidle", "vfb"),  # A2: followers' gates from vidle
)


def _loop_cell(netlist, wd):
    """The netlist with a copy of cp, `cp_loops`, whose loops are cut as LOOP_BREAKS says; each break's
    net and cut are ports after cp's own. SimError if a device or pin is not where LOOP_BREAKS puts it."""
    text = pathlib.Path(netlist).read_text()
    m = re.search(r"^\.subckt\s+cp\s+(.*?)$(.*?)^\.ends\b.*?$", text, re.M | re.S | re.I)
    if not m:
        raise spice.SimError("loops: no .subckt cp in the netlist")
    ports, body = m.group(1).split(), m.group(2).splitlines()
    extra = []
    for net, cut, pins, p_from, p_to in LOOP_BREAKS.values():
        extra += [net, cut]
        for dev, k in pins:
            hit = [i for i, l in enumerate(body) if l.split()[:1] == [dev]]
            if len(hit) != 1:
                raise spice.SimError(f"loops: device {dev} not found once in cp")
            tok = body[hit[0]].split(";")[0].split()
            if tok[1 + k] != p_from:
                raise spice.SimError(f"loops: {dev} pin {k} is {tok[1 + k]}, not {p_from}")
            tok[1 + k] = p_to
            body[hit[0]] = " ".join(tok)
    out = pathlib.Path(wd) / "loops_cells.spice"
    out.write_text(text + "\n.subckt cp_loops " + " ".join(ports + extra) + "\n" + "\n".join(body)
                   + "\n.ends cp_loops\n")
    return out, extra


def loop_margin(f, t):
    """Crossover and phase margin of a loop gain T(f) (negative feedback: T > 0 well below crossover):
    at each frequency where |T| crosses 1 (log-f interpolation), PM = 180 deg + the phase of T unwrapped
    from the lowest frequency; the smallest margin and its crossover. SimError when |T| <= 1 at the lowest
    frequency, when the phase there is not within 100 deg of 0 (positive feedback), or when |T| never falls
    below 1 in the sweep."""
    f, t = np.asarray(f), np.asarray(t)
    g = np.log(np.abs(t))
    ph = np.degrees(np.unwrap(np.angle(t)))
    if g[0] <= 0:
        raise spice.SimError(f"loops: |T| = {np.exp(g[0]):.3g} <= 1 at {f[0]:g} Hz, no loop gain")
    if abs(ph[0]) > 100:
        raise spice.SimError(f"loops: phase {ph[0]:.0f} deg at {f[0]:g} Hz, not negative feedback")
    i = np.nonzero(np.sign(g[:-1]) != np.sign(g[1:]))[0]
    if not i.size:
        raise spice.SimError(f"loops: |T| = {np.exp(g[-1]):.3g} at {f[-1]:g} Hz, no crossover in the sweep")
    pts = []
    for k in i:
        a = g[k] / (g[k] - g[k + 1])
        fc = np.exp(np.log(f[k]) + a * (np.log(f[k + 1]) - np.log(f[k])))
        pts.append((180.0 + ph[k] + a * (ph[k + 1] - ph[k]), fc))
    return min(pts)


def run_loops(wd, header, netlist, vctrls=LOOP_VCTRL, states=LOOP_STATES):
    """Crossover and phase margin of each of the pump's three local loops, vctrl held by a source at each
    of VCTRLS, in each static state (up/upb/dn/dnb from DC sources, as model_run.pump_noise):
      dn   : A3's replica loop r -> A3 -> ngo -> R_Z -> ng -> replica sink -> r,
      vr   : V/R, x -> A1 -> pg -> MR -> x,
      idle : A2's unity-gain buffer, vidle -> the followers' gates -> vidle.
    Middlebrook's double injection at one break a loop (LOOP_BREAKS), in a copy of cp whose break nets are
    ports: an AC run with a source in series (v(net) - v(cut) = v_z; Tv = -v(cut)/v(net)), one with a
    current into the net (Ti = -i_cut/i_net, the currents from the cut side into the net and from the net
    into its pins), T = (Tv Ti - 1)/(Tv + Ti + 2), exact for a single loop whatever the impedances on
    either side; each break still lies where one side is far lower than the other, so Tv (or Ti) alone
    is already close and the two runs check each other:
      dn   : in series with the gate line, between R_Z's end (A3's current output behind R_Z: high) and the
             sink gates ng (~12 pF: low above a few hundred kHz). Every path from ng back to r runs
             through the replica sink's gate, so the whole loop passes the break; R_Z stays on A3's side,
             where its zero is (note "pump: the DN sink's gate loop").
      vr   : in series with MR's drain: MR (a current source: high) against x (R_V, 16 kOhm: low).
      idle : in series with the followers' gates (XBNM, XBPM: a few fF, high) against A2's output vidle
             (1 pF CI and the output's ~1/gm: low); both halves' gates are cut together (one loop).
    The DC point is the uncut pump's (the sources are 0 V and 0 A at DC). Writes WD/pump_loops.json and
    returns dn_pm_deg, dn_fc_mhz, vr_pm_deg, vr_fc_mhz, idle_pm_deg, idle_fc_mhz (each loop's smallest
    margin over states and vctrl levels, and the crossover there), *_pm_state and *_pm_vctrl of those
    points (state as an index into LOOP_STATES' order), and loop_table: one row a loop, state and vctrl.
    A run that fails, or a loop whose margin is not found, raises SimError."""
    wd = pathlib.Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    vdd = corner_vdd()
    cells, extra = _loop_cell(netlist, wd)
    f_lo, f_hi, per_dec = LOOP_SWEEP
    src = ""
    for name, (net, cut, *_) in LOOP_BREAKS.items():
        src += f"vz_{name} {net} {cut} dc 0 ac 0\niz_{name} 0 {net} dc 0 ac 0\n"
    ctl, files = [], []
    for vc in vctrls:
        for st, (u, d) in states.items():
            ctl += [f"alter vc dc={vc}", f"alter vup dc={u * vdd}", f"alter vupb dc={(1 - u) * vdd}",
                    f"alter vdn dc={d * vdd}", f"alter vdnb dc={(1 - d) * vdd}"]
            for name, (net, cut, *_) in LOOP_BREAKS.items():
                stem = f"{wd}/loop_{name}_{st}_{vc:.2f}"
                ctl += [f"alter @vz_{name}[acmag]=1", f"ac dec {per_dec} {f_lo:g} {f_hi:g}",
                        f"wrdata {stem}_v.txt v({net}) v({cut})", f"alter @vz_{name}[acmag]=0",
                        f"alter @iz_{name}[acmag]=1", f"ac dec {per_dec} {f_lo:g} {f_hi:g}",
                        f"wrdata {stem}_i.txt i(vz_{name})", f"alter @iz_{name}[acmag]=0", "destroy all"]
                files.append((name, st, vc, stem))
    deck = (f"* pump bench, local loops by double injection, vctrl {tuple(vctrls)}\n.include {header}\n"
            f".include {cells}\nvdd vdd 0 {vdd}\n{_ib()}"
            "vt1 t1 0 0\nvt0 t0 0 0\nvhold hold 0 0\n"
            f"vmid vmid 0 {vdd / 2}\n"
            f"Xc up upb dn dnb ib t1 t0 hold vmid vctrl vdd 0 {' '.join(extra)} cp_loops\n"
            f"vup up 0 0\nvupb upb 0 {vdd}\nvdn dn 0 0\nvdnb dnb 0 {vdd}\nvc vctrl 0 0.6\n{src}"
            ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n")
    spice.run(deck, wd, "pump_loops")
    table = []
    for name, st, vc, stem in files:
        try:
            dv = np.loadtxt(f"{stem}_v.txt", ndmin=2)
            di = np.loadtxt(f"{stem}_i.txt", ndmin=2)
        except (OSError, ValueError) as e:
            raise spice.SimError(f"loops: {name} {st} {vc} V: record missing ({e})") from e
        n = int(round(np.log10(f_hi / f_lo) * per_dec)) + 1
        if dv.shape[0] < n - 1 or di.shape[0] != dv.shape[0]:
            raise spice.SimError(f"loops: {name} {st} {vc} V: record short")
        f = dv[:, 0]
        v_net, v_cut = dv[:, 1] + 1j * dv[:, 2], dv[:, 4] + 1j * dv[:, 5]
        i_z = di[:, 1] + 1j * di[:, 2]          # through vz from net to cut: minus the cut side's current in
        tv = -v_cut / v_net
        ti = i_z / (1 - i_z)                     # cut side -i_z in, 1 A injected, 1 - i_z into the net's pins
        t = (tv * ti - 1) / (tv + ti + 2)
        try:
            pm, fc = loop_margin(f, t)
        except spice.SimError as e:
            raise spice.SimError(f"{e} ({name} loop, {st}, vctrl {vc} V)") from e
        table.append(dict(loop=name, state=st, vctrl=vc, pm_deg=float(pm), fc_mhz=float(fc / 1e6),
                          t_dc_db=float(20 * np.log10(abs(t[0])))))
    (wd / "pump_loops.json").write_text(json.dumps(dict(
        corner=spice.corner()["name"], rows=table,
        about="local loops of cp by Middlebrook double injection (benches/pump.py run_loops): crossover, "
              f"phase margin and |T| at {f_lo:g} Hz; vctrl held by a source, static states by DC sources"),
        indent=1) + "\n")
    out = {}
    order = list(states)
    for name in LOOP_BREAKS:
        w = min((r for r in table if r["loop"] == name), key=lambda r: r["pm_deg"])
        out.update({f"{name}_pm_deg": w["pm_deg"], f"{name}_fc_mhz": w["fc_mhz"],
                    f"{name}_pm_state": order.index(w["state"]), f"{name}_pm_vctrl": w["vctrl"]})
    out["loop_table"] = table
    return out


# ---------------------------------------------------------------- 3. charge against timing
def _curve_schedule(vctrls=VCTRL_CURVE, dts=DT_CURVE):
    """(vctrl, dt, t_ref) for each measured cycle; one settling cycle before each vctrl's block."""
    t = 2e-9
    sched = []
    for vc in vctrls:
        t += T_REF                              # settling cycle at the first dt of the block
        for dt in dts:
            sched.append((vc, float(dt), t))
            t += T_REF
    return sched, t


def run_curve(wd, header, netlist, vctrls=VCTRL_CURVE, dts=DT_CURVE, name="pump_curve"):
    """The charge-versus-timing curves, one deck a control level, each from its own operating point.
    One deck for all three levels stepped vctrl by 0.25 V a cycle before each block; the DN replica loop,
    with its R-C on r (a pole-zero pair near 0.1 MHz), then settled through the next block's sweep and
    bent the ss_hot 0.6 V curve by 0.96 % in one run and 0.53 % in another, the figure moving with the
    sweep's start (build/lead/p6_ss_hot, CI run of 549b222; note "pump: the charge curve's bend").
    In lock vctrl does not step; each level now starts settled."""
    out = dict(dt=np.asarray(dts), q={}, overlap={})
    for vc in vctrls:
        c = _curve_deck(wd, header, netlist, (vc,), dts, f"{name}_{round(vc * 100):03d}")
        out["q"].update(c["q"])
        out["overlap"].update(c["overlap"])
    return out


def _curve_deck(wd, header, netlist, vctrls, dts, name):
    vdd = corner_vdd()
    sched, tstop = _curve_schedule(vctrls, dts)
    tr = 2e-9 + np.arange(int(round((tstop - 2e-9) / T_REF)) + 1) * T_REF
    hi = T_REF / 2 - EDGE
    # div: the same pulse shape as ref, each edge at its cycle's dt; settling cycles take their block's first dt
    dts_all = []
    for vc in vctrls:
        dts_all.append(dts[0])
        dts_all += list(dts)
    pw_ref = ["0 0"]
    pw_div = ["0 0"]
    for t0, dt in zip(tr, dts_all):
        pw_ref += [f"{t0:.5e} 0 {t0 + EDGE:.5e} {vdd} {t0 + EDGE + hi:.5e} {vdd} {t0 + 2 * EDGE + hi:.5e} 0"]
        td = t0 + dt
        pw_div += [f"{td:.5e} 0 {td + EDGE:.5e} {vdd} {td + EDGE + hi:.5e} {vdd} {td + 2 * EDGE + hi:.5e} 0"]
    # vctrl steps between blocks, inside the settling cycle
    pw_vc = [f"0 {vctrls[0]}"]
    t = 2e-9
    for vc in vctrls:
        pw_vc.append(f"{t - 1e-9:.5e} {pw_vc[-1].split()[-1]} {t - 0.9e-9:.5e} {vc}")
        t += T_REF * (1 + len(dts))
    # rst high for 0.5 ns at each cycle's start (no pulse can be on then, -1.0 <= dt <= 2.0 ns): every cycle
    # starts from the PFD's idle state, so the curve holds no history of the cycle before
    pw_rst = ["0 0"]
    for t0 in tr[:-1]:
        ts = t0 - T_REF / 2 + 0.2e-9
        pw_rst.append(f"{ts:.5e} 0 {ts + EDGE:.5e} {vdd} {ts + 0.5e-9:.5e} {vdd} {ts + 0.5e-9 + EDGE:.5e} 0")
    deck = f"""* pump bench, charge against timing at vctrl {tuple(vctrls)}
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
{_ib()}{_pump(vdd)}Xp ref div rst up upb dn dnb vdd 0 pfd
vrst rst 0 pwl({' '.join(pw_rst)})
vref ref 0 pwl({' '.join(pw_ref)})
vdiv div 0 pwl({' '.join(pw_div)})
vc vctrl 0 pwl({' '.join(pw_vc)})
.tran 5p {tstop:.5e} 0 5p
.control
run
wrdata {wd}/{name}.txt i(vc) v(up) v(dn)
.endc
.end
"""
    spice.run(deck, wd, name)
    d = np.loadtxt(wd / f"{name}.txt")
    t, ic, vup, vdn = d[:, 0], d[:, 1], d[:, 3], d[:, 5]
    if t[-1] < tstop * 0.999:
        raise spice.SimError(f"curve: record ends at {t[-1]:.4g} s, before {tstop:.4g} s")
    q = {vc: [] for vc in vctrls}
    overlap = {}
    for vc, dt, t0 in sched:
        w = (t >= t0 - T_REF / 2) & (t <= t0 + T_REF / 2)
        q[vc].append(float(np.trapezoid(ic[w], t[w])))
        if vc == 0.6 and round(dt * 1e12) in (-1000, 0, 1000):
            tg = np.arange(t0 - T_REF / 2, t0 + T_REF / 2, 0.5e-12)      # 0.5 ps grid: no quantisation
            both = (np.interp(tg, t, vup) > vdd / 2) & (np.interp(tg, t, vdn) > vdd / 2)
            overlap[round(dt * 1e12)] = float(both.sum() * 0.5e-12)
    return dict(dt=np.asarray(dts), q=q, overlap=overlap)


def curve_figures(curve, icp):
    dt = np.asarray(curve["dt"])
    out = dict(zero_cross=0, margin=np.inf, t_lock=[], deadzone=[])
    for vc, qs in curve["q"].items():
        qs = np.asarray(qs)
        s = np.nonzero(np.sign(qs[:-1]) != np.sign(qs[1:]))[0]
        if len(s) != 1:
            raise spice.SimError(f"curve at {vc} V: {len(s)} zero crossings of the charge, not one")
        i = s[0]
        t_lock = dt[i] - qs[i] * (dt[i + 1] - dt[i]) / (qs[i + 1] - qs[i])
        margin = abs(t_lock) - 2 * T_VCO
        out["t_lock"].append(t_lock)
        out["margin"] = min(out["margin"], margin)
        if margin <= 0:
            out["zero_cross"] = 1
        near = np.abs(dt) <= 100e-12 + 1e-15
        slope = np.polyfit(dt[near], qs[near], 1)[0]
        out["deadzone"].append(slope / icp)
    return out


def curve_bend(curve, t_vco=T_VCO):
    """The bend of each curve over the MASH's span (R4-2; note "pump: the charge curve's bend"): per
    vctrl, the worst |local slope / fitted slope - 1|, as a fraction. The span is t_lock +- 2 t_vco, t_lock
    the curve's zero crossing; the fitted slope is the least-squares line through the points in the span;
    a local slope is (q[i+1] - q[i]) / (dt[i+1] - dt[i]) of two neighbours both in the span (the slope the
    model's PumpCurve, linear between table points, gives the MASH's errors there)."""
    dt = np.asarray(curve["dt"], dtype=float)
    out = {}
    for vc, qs in curve["q"].items():
        qs = np.asarray(qs, dtype=float)
        s = np.nonzero(np.sign(qs[:-1]) != np.sign(qs[1:]))[0]
        if len(s) != 1:
            raise spice.SimError(f"curve at {vc} V: {len(s)} zero crossings of the charge, not one")
        i = s[0]
        t_lock = dt[i] - qs[i] * (dt[i + 1] - dt[i]) / (qs[i + 1] - qs[i])
        inside = np.abs(dt - t_lock) <= 2 * t_vco + 1e-15
        pair = inside[:-1] & inside[1:]
        if inside.sum() < 3:
            raise spice.SimError(f"curve at {vc} V: {inside.sum()} points in t_lock +- 2 T_vco, too few")
        fit = np.polyfit(dt[inside], qs[inside], 1)[0]
        local = np.diff(qs) / np.diff(dt)
        out[vc] = float(np.max(np.abs(local[pair] / fit - 1)))
    return out


# ---------------------------------------------------------------- 4. locked loop: ripple and spur
def filter_pss(icp, bleed, r1, c1, c2, r3, rfeed, c3, i_var=0.0, v0=0.6, n_grid=640):
    """The filter's periodic steady state in lock, on the values this bench measured (runs 1, 2, 5):
    C2 on vctrl, R1 to C1 (node z), R3 to the vtune pin and the feed to the varactors' node C3 (vc),
    fed by the bleed (-bleed, always), the varactors' DC current i_var out of vc (run 1's background
    over 21 ns: -0.05 uA at ff_cold in the CI run of f2a9ae0, so small) and UP's return of both (+icp for
    (bleed + i_var) T_ref / icp after each reference edge). State x = (vctrl, z, vc),
    dx/dt = A x + b i(t); one reference cycle's map x -> Phi x + g, iterated until it repeats (the
    slowest mode, ~R1 C1 = 0.47 us = 73 cycles, is down by e^-27 after 2000 cycles). The common level
    puts the vtune pin's cycle mean at v0, where the behavioural oscillator gives N f_ref.
    Returns the n_grid states (vctrl, z, vc, vtune) of one cycle from a reference edge."""
    from scipy.linalg import expm
    g1, g3 = 1 / r1, 1 / (r3 + rfeed)
    cinv = np.diag([1 / c2, 1 / c1, 1 / c3])
    a = -cinv @ np.array([[g1 + g3, -g1, -g3], [-g1, g1, 0.0], [-g3, 0.0, g3]])
    h = T_REF / n_grid

    def step(i_vc):                       # exact step of length h at constant currents into vctrl and vc
        m = np.zeros((4, 4))
        m[:3, :3], m[:3, 3] = a * h, cinv @ np.array([i_vc, 0.0, -i_var]) * h
        e = expm(m)
        return e[:3, :3], e[:3, 3]
    q_cycle = (bleed + i_var) * T_REF     # what UP returns each cycle
    n_up = max(1, int(round(q_cycle / icp / h)))
    i_up = q_cycle / (n_up * h)           # UP's pulse on the grid, returning exactly that charge
    pieces = [step(i_up - bleed)] * n_up + [step(-bleed)] * (n_grid - n_up)
    phi, g = np.eye(3), np.zeros(3)
    for pa, pg in pieces:
        phi, g = pa @ phi, pa @ g + pg
    x = np.zeros(3)
    for _ in range(2000):
        x = phi @ x + g
    xs = []
    for pa, pg in pieces:
        xs.append(x)
        x = pa @ x + pg
    xs = np.array(xs)
    vt = xs[:, 0] - (xs[:, 0] - xs[:, 2]) * r3 / (r3 + rfeed)
    xs = np.column_stack([xs, vt])
    return xs - vt.mean() + v0


def v1_of(t, v, t0, n):
    """vtune's f_ref component (peak) over the n whole reference cycles from t0, its drift removed as
    the change of the cycle mean from the first cycle to the last (a line fitted to the record would
    take part of the ripple's own sawtooth with it), its mean and its drift over the window."""
    m = 640
    tu = t0 + np.arange(n * m) * T_REF / m
    vu = np.interp(tu, t, v)
    slope = (vu[-m:].mean() - vu[:m].mean()) / ((n - 1) * T_REF)
    c1 = 2 * np.mean((vu - slope * tu) * np.exp(-2j * np.pi * F_REF * tu))
    return float(abs(c1)), float(vu.mean()), float(slope * n * T_REF)


def run_loop(wd, header, netlist, kvco, drain_mean, drain_pp, t_lock, pss, i_var, rfeed, n_cycles=64,
             n_meas=16, t_hold=1.5e-9, name="pump_loop"):
    """pss: filter_pss's cycle from a reference edge; t_lock: the divider's lag in lock; i_var, rfeed:
    the varactors' DC current and feed. Returns V1 (peak), vtune's mean and drift over the last
    n_meas cycles."""
    vdd = corner_vdd()
    v0 = 0.6
    ports = _ports("varactor")
    conn = {"la": "la", "lb": "lb", "vtune": "vtune", "vdd": "vdd", "vss": "0"}
    if set(ports) - set(conn):
        raise spice.SimError(f"varactor ports {ports}: unknown to this bench")
    var = "Xv " + " ".join(conn[p] for p in ports) + " varactor"
    a = drain_pp / 2
    # the PFD leaves reset half a reference cycle before the first reference edge, as the logic releases
    # pfd_rst on ref's falling edge: with 0.5 ns, ss silicon at -40 C and 1.14 V lost that first UP (the
    # UP side's arm node reached 0.63 V of the ~0.7 it needs) and the loop ran off one cycle slipped
    # (note "pump: the locked-loop run lost its first UP at ss silicon, -40 C")
    lead = T_REF / 2
    t_ref0 = t_hold + lead                # first reference edge
    tstop = t_ref0 + n_cycles * T_REF
    # the filter's locked state that long before a reference edge: vctrl and vtune are held there by stiff
    # conductances until t_hold while the drains' swing starts on the varactors; z starts there
    vctrl_h, z_h, vcn_h, _ = pss[int(round((T_REF - lead) / T_REF * len(pss))) % len(pss)]
    vt_h = vcn_h + i_var * rfeed          # the pin held so that the varactors' node sits at vcn_h
    # divider phase in cycles of the oscillator; its first rising edge (phase = N/2 mod N) at t_ref0 + t_lock
    # div = high while sin(2 pi ph / N) < 0 ... written as a smooth square: the edge at ph = k N + N/2
    # (the oscillator runs Kvco (vtune - v0) off N f_ref while vtune is held)
    ph0 = N_DIV / 2 - (t_ref0 + t_lock) * F_LOCK - kvco * (vt_h - v0) * t_hold
    deck = f"""* pump bench, locked loop with a behavioural oscillator (Kvco {kvco / 1e6:.1f} MHz/V) and /N = {N_DIV}
.include {header}
.include {netlist}
vdd vdd 0 {vdd}
{_ib()}{_pump(vdd)}Xp ref div rst up upb dn dnb vdd 0 pfd
* the PFD held in reset until half a cycle before the first reference edge: its operating point is a latch's
vrst rst 0 pwl(0 {vdd} {t_hold:.5e} {vdd} {t_hold + EDGE:.5e} 0)
vref ref 0 pulse(0 {vdd} {t_ref0:.5e} {EDGE} {EDGE} {T_REF / 2 - EDGE:.5e} {T_REF:.5e})
Xf vctrl vtune 0 lpf
* the varactor block on vtune, its drains driven by the oscillator's measured mean and peak-to-peak at 4 GHz
{var}
bla la 0 v={drain_mean:.4f}+{a:.4f}*sin(6.283185307*{F_LOCK:.6e}*time)
blb lb 0 v={drain_mean:.4f}-{a:.4f}*sin(6.283185307*{F_LOCK:.6e}*time)
* vctrl and vtune held at the filter's locked state until t_hold (10 mS, ~0.2 ps on C2), let go in 20 ps;
* vctrl sits at z's level (no current in R1 to move C1) until 0.2 ns before, then at its own
vgh gh 0 pwl(0 1 {t_hold:.5e} 1 {t_hold + EDGE:.5e} 0)
vhc hc 0 pwl(0 {z_h:.6f} {t_hold - 0.2e-9:.5e} {z_h:.6f} {t_hold - 0.2e-9 + EDGE:.5e} {vctrl_h:.6f})
bhc vctrl 0 i=1e-2*v(gh)*(v(vctrl)-v(hc))
bht vtune 0 i=1e-2*v(gh)*(v(vtune)-{vt_h:.6f})
* behavioural oscillator: phase in cycles on 1 nF, f = N f_ref + Kvco (vtune - {v0})
cph ph 0 1n
rph ph 0 1e15
bph 0 ph i=1e-9*({F_LOCK:.6e}+{kvco:.6e}*(v(vtune)-{v0}))
* behavioural /N: high for the half of each N cycles that starts at ph = N/2 (mod N), ~15 ps edges
bdiv div 0 v={vdd / 2}*(1-tanh(40*sin(6.283185307*v(ph)/{N_DIV})))
.ic v(vctrl)={z_h:.6f} v(vtune)={vt_h:.6f} v(xf.z)={z_h:.6f} v(ph)={ph0:.6f}
.tran 5p {tstop:.5e} 0 10p
.control
run
wrdata {wd}/{name}.txt v(vtune) v(vctrl)
.endc
.end
"""
    spice.run(deck, wd, name)
    d = np.loadtxt(wd / f"{name}.txt")
    t, vt = d[:, 0], d[:, 1]
    if t[-1] < tstop * 0.999:
        raise spice.SimError(f"loop: record ends at {t[-1]:.4g} s, before {tstop:.4g} s")
    v1, mean, drift = v1_of(t, vt, tstop - n_meas * T_REF, n_meas)
    # locked: vtune where the oscillator gives N f_ref (0.6 V) within 20 mV, and drifting less than
    # 5 mV in 16 cycles; otherwise the ripple is an acquisition's, not a spur, and the bench fails
    drift16 = drift * 16 / n_meas
    if abs(mean - v0) > 20e-3 or abs(drift16) > 5e-3:
        raise spice.SimError(f"loop: not locked (vtune mean {mean:.4f} V, drift {drift16 * 1e3:.1f} mV in "
                             f"16 cycles)")
    return dict(v1=v1, vtune_mean=mean, vtune_drift=drift16, t=t, vt=vt, t_ref0=t_ref0)


# ---------------------------------------------------------------- loop gain from the filter values
def loop_bw_pm(icp, kvco, r1, c1, c2, r3, c3, n=N_DIV):
    """Closed-loop -3 dB bandwidth (Hz) and phase margin (deg) of the type-II 4th-order loop:
    Z(s) = vctrl/Icp: C2 || (R1 + 1/sC1) || (R3 + 1/sC3); vtune = vctrl / (1 + s R3 C3);
    G(s) = Icp/(2 pi) * Z(s) * H3(s) * 2 pi Kvco / s / N."""
    import control as ct
    s = ct.tf("s")
    y = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))
    z = 1 / y
    h3 = 1 / (1 + s * r3 * c3)
    g = icp / (2 * np.pi) * z * h3 * 2 * np.pi * kvco / s / n
    g = ct.minreal(g, verbose=False)
    gm, pm, sm, wg, wc, ws = ct.stability_margins(g)
    t = ct.feedback(g, 1)
    w = np.logspace(4, 9, 4000) * 2 * np.pi
    mag = np.abs(t(1j * w))
    k = np.nonzero(mag < mag[0] / np.sqrt(2))[0]
    bw = w[k[0]] / (2 * np.pi) if len(k) else np.nan
    return float(bw), float(pm), float(wc / (2 * np.pi))


# ---------------------------------------------------------------- the bench
def _stamp(what, t0):
    """Wall seconds of a stage, on stderr (not a figure)."""
    print(f"# pump bench: {what} {time.time() - t0:.0f} s", file=sys.stderr, flush=True)
    return time.time()


def measure_pump(wd, header, netlist):
    wd = pathlib.Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    osc = run_osc(wd, header, netlist)
    t0 = _stamp("osc", t0)
    dc = run_dc(wd, header, netlist)
    ac = run_ac(wd, header, netlist)
    t0 = _stamp("dc and ac", t0)
    loops = {k: v for k, v in run_loops(wd, header, netlist).items() if k != "loop_table"}
    loops["local_pm_deg"] = min(loops[f"{n}_pm_deg"] for n in LOOP_BREAKS)
    t0 = _stamp("local loops", t0)
    i6 = VCTRL_DC.index(0.6)
    icp = (dc["iup"][i6] + dc["idn"][i6]) / 2
    mism = (dc["iup"] - dc["idn"]) / ((dc["iup"] + dc["idn"]) / 2)
    k = int(np.argmax(np.abs(mism)))
    bleed_frac = dc["bleed"] / ((dc["iup"] + dc["idn"]) / 2)
    curve = run_curve(wd, header, netlist)
    t0 = _stamp("curve", t0)
    cf = curve_figures(curve, icp)
    cb = curve_bend(curve)
    t_lock = cf["t_lock"][VCTRL_CURVE.index(0.6)]
    (wd / "pump_curve.json").write_text(json.dumps(dict(
        corner=spice.corner()["name"], dt_ps=[round(x * 1e12, 3) for x in curve["dt"]],
        charge_fc={f"{vc:.2f}": [x * 1e15 for x in qs] for vc, qs in curve["q"].items()},
        t_lock_ps=[x * 1e12 for x in cf["t_lock"]], t_vco_ps=T_VCO * 1e12,
        about="net charge into vctrl over one reference cycle (bleed included) against dt = t_div - t_ref, "
              "vctrl held at each level, the PFD reset for 0.5 ns half a cycle before each reference edge; "
              "PFD and pump on transistors"), indent=1) + "\n")
    # the locked loop starts in the filter's periodic steady state with the divider at its lag in lock:
    # the curve's t_lock plus the time UP needs to return the varactors' DC current
    pss = filter_pss(icp, dc["bleed"][i6], ac["r1"], ac["c1"], ac["c2"], ac["r3"], ac["rfeed"], osc["c3_f"],
                     osc["i_var"])
    loop = run_loop(wd, header, netlist, osc["kvco_hz_v"], osc["drain_mean"], osc["drain_pp"],
                    t_lock + osc["i_var"] * T_REF / icp, pss, osc["i_var"], ac["rfeed"],
                    n_cycles=LOOP_CYCLES, n_meas=LOOP_MEAS, t_hold=HOLD_TAUS * ac["rfeed"] * osc["c3_f"])
    t0 = _stamp("loop", t0)
    ov = curve["overlap"]
    ng = run_noise_groups(wd, header, netlist, corner_vdd() / 2, t_lock,
                          max(ov[1000], ov[-1000]))
    if ng["unassigned"]:
        raise spice.SimError(f"pump noise groups: cp instances in no group: {ng['unassigned']}")
    (wd / "pump_noise_groups.json").write_text(json.dumps(dict(
        corner=spice.corner()["name"], f_hz=ng["f_hz"], unit="pA/rtHz", state=ng["state"], cycle=ng["cycle"],
        cycle_share=ng["cycle_share"], weights=ng["weights"], devices=ng["devices"],
        about="the pump's output current noise by static state and device group, vctrl at vdd/2, and the cycle "
              "average by group (benches/pump.py run_noise_groups)"), indent=1) + "\n")
    pn_groups = {f"pn_{g}_{tag}_pa": v[k] for g, v in ng["cycle"].items() if g not in ("other", "bench")
                 for k, tag in enumerate(("100k", "1m"))}
    t0 = _stamp("noise by group", t0)
    spur = 20 * np.log10(osc["kvco_hz_v"] * loop["v1"] / (2 * F_REF))
    bw, pm, fc = loop_bw_pm(icp, osc["kvco_hz_v"], ac["r1"], ac["c1"], ac["c2"], ac["r3"] + ac["rfeed"],
                            osc["c3_f"])
    return dict(
        icp_ua=icp * 1e6, icp_up_ua=dc["iup"][i6] * 1e6, icp_dn_ua=dc["idn"][i6] * 1e6,
        icp_r1=icp * ac["r1"], r1_kohm=ac["r1"] / 1e3, c1_pf=ac["c1"] * 1e12, c2_pf=ac["c2"] * 1e12,
        r3_kohm=ac["r3"] / 1e3, feed_kohm=ac["rfeed"] / 1e3,
        mismatch_pct=float(mism[k] * 100), mismatch_at_v=float(dc["vctrl"][k]),
        mismatch_abs_pct=float(abs(mism[k]) * 100),
        bleed_frac=float(bleed_frac.min()), bleed_frac_max=float(bleed_frac.max()),
        reset_ps=max(ov[1000], ov[-1000]) * 1e12, reset_min_ps=min(ov[1000], ov[-1000]) * 1e12,
        reset_inphase_ps=ov[0] * 1e12,
        kvco_mhz_v=osc["kvco_hz_v"] / 1e6, f06_ghz=osc["f06"] / 1e9, c3_pf=osc["c3_f"] * 1e12,
        curve_zero_cross=cf["zero_cross"], curve_margin_ps=cf["margin"] * 1e12,
        t_lock_ps=t_lock * 1e12, slope_zero=min(cf["deadzone"]),
        curve_bend_pct=max(cb.values()) * 100, **{f"curve_bend_{round(vc * 100):03d}_pct": b * 100 for vc, b in cb.items()},
        ref_spur_dbc=float(spur), ripple_uv=loop["v1"] * 1e6, vtune_lock_v=loop["vtune_mean"],
        vtune_drift_mv=loop["vtune_drift"] * 1e3,
        loop_bw_mhz=bw / 1e6, loop_pm_deg=pm, loop_fc_mhz=fc / 1e6, **loops, **pn_groups)


# ---------------------------------------------------------------- the pump's noise by state and device group
# (design review R4-4; note "pump: its in-band noise by state and device group"). The deck is the model
# bench's (benches/model_run.py pump_noise: vctrl held at vmid, its current read through a 1 ohm CCVS, four
# static states), with pts_per_summary = 1 on each noise line, so ngspice writes every device's share of the
# output density (and each of its generators'; the kit's OSDI PSP and r3_cmc devices included) into the
# spectra plot. Groups, by the cp instance that carries the noise:
NOISE_GROUPS = dict(
    up_src=("xmp",),                                                     # the UP source
    pg_ref=("xmr", "xa1t", "xa1p", "xa1m", "xa1l", "xa1r", "xcg",        # what sets pg: MR, A1 and C_G, the
            "xrt", "xrb", "xrt1", "xmt1", "xrt0", "xmt0"),               # vref divider, the trims (R_V apart)
    r_v=("xrv",),                                                        # the V/R resistor
    dn_sink=("xmn",),                                                    # the DN sink
    bleed=("xbl",),                                                      # the bleed, on all cycle
    ng_loop=("xmpr", "xsur", "xsdr", "xmnr", "xrz",                      # ng's drivers: the replica, R_Z,
             "xant", "xanp", "xanm", "xanl", "xanr", "xans",             # A3 and the DN loop's R-C from
             "xapt", "xapp", "xapm", "xapl", "xapr", "xrl", "xcl"),      # r to vctrl (R_L, C_L; R4-2)
    idle_buf=("xbnt", "xbnp", "xbnm", "xbnl", "xbnr",                    # A2 and CI
              "xbpt", "xbpp", "xbpm", "xbpl", "xbpr", "xci"),
    steer=("xsup", "xsui", "xsdn", "xsdi", "xudp", "xudn", "xudm"),      # the steering switches, upd's inverter
    hold=("xhi", "xhip", "xhn", "xhp"))                                  # the hold gate (off)
# and, outside the groups: other (a cp instance not listed above: named in the result), bias (the bench's
# 20 uA line's diode XIB, which feeds A1's, A2's and A3's tails; on the chip the bias block's), bench (the
# deck's own resistors, ~0).
F_GROUPS = (100e3, 1e6)
NOISE_STATES = dict(idle=(0, 0), up=(1, 0), dn=(0, 1), both=(1, 1))


def _noise_raw(path):
    """An ngspice ascii raw file of one plot: (names, data[point, vector])."""
    lines = pathlib.Path(path).read_text().splitlines()
    head = {l.split(":", 1)[0]: l.split(":", 1)[1].strip() for l in lines[:8] if ":" in l}
    nv, npt = int(head["No. Variables"]), int(head["No. Points"])
    k = lines.index("Variables:")
    names = [lines[k + 1 + i].split("\t")[2] for i in range(nv)]
    tok = " ".join(lines[k + 2 + nv:]).split()
    if lines[k + 1 + nv].strip() != "Values:" or len(tok) != npt * (nv + 1):
        raise spice.SimError(f"noise raw {path}: {len(tok)} numbers, {npt} x {nv + 1} wanted")
    data = np.array(tok, dtype=float).reshape(npt, nv + 1)[:, 1:]
    return names, data


def _noise_devices(names, data):
    """From one noise plot: {device: S (A^2/Hz) per point} from the device totals (a device total is a vector
    whose name, plus '_', begins another's: its generators), the generators' sum per device, and the total
    S. SimError when a device's generators do not add up to its total within 2 %."""
    out = [n[len("onoise_"):] for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
    dev = [n for n in out if not any(m != n and n.startswith(m + "_") for m in out)]
    col = {n: data[:, i] ** 2 for i, n in enumerate(names)}
    gen = {d: np.zeros(data.shape[0]) for d in dev}
    for i, n in enumerate(names):                 # by index: PSP names two generators `flicker`
        if n.startswith("onoise_") and n != "onoise_spectrum" and n[7:] not in gen:
            d = max((d for d in dev if n[7:].startswith(d + "_")), key=len)
            gen[d] += data[:, i] ** 2
    s = {d: col["onoise_" + d] for d in dev}
    for d in dev:
        if np.any(gen[d] > 0) and np.any(np.abs(gen[d] - s[d]) > 0.02 * s[d]):
            raise spice.SimError(f"pump noise groups: {d}'s generators do not add up to its total")
    return s, gen, col["onoise_spectrum"]


def _noise_instance(dev):
    """The instance a device's noise belongs to: cp's (n.xc.xmp.nsg13_lv_pmos -> ('cp', 'xmp')) or the
    deck's top level (n.xib.nsg13_lv_nmos -> ('top', 'xib'), rl -> ('top', 'rl'))."""
    p = dev.lower().split(".")
    if len(p) >= 3 and p[1] == "xc":
        return "cp", p[2]
    return "top", p[1] if len(p) >= 2 else p[0]


def noise_fixture(vdd, vmid):
    """The pump's output-noise fixture, shared by run_noise_groups and the model bench's pump_noise:
    the supply, the bias line and the pump, up/upb/dn/dnb from DC sources (set by `alter` per state),
    vctrl held at VMID by a source whose current a 1 ohm CCVS turns into v(out), and the dummy input
    source vdum that a .noise line needs."""
    return (f"vdd vdd 0 {vdd}\n{_ib()}{_pump(vdd)}"
            f"vup up 0 0\nvupb upb 0 {vdd}\nvdn dn 0 0\nvdnb dnb 0 {vdd}\n"
            f"vc vctrl 0 {vmid}\nhm out 0 vc 1\nrl out 0 1meg\nvdum dum 0 0 ac 1\nrdum dum 0 1k\n")


def run_noise_groups(wd, header, netlist, vmid, t_lock_s, t_reset_s, sweep=(F_GROUPS[0], F_GROUPS[1], 1)):
    """The pump's output current noise by state and device group (NOISE_GROUPS) at F_GROUPS (100 kHz, 1 MHz),
    and its cycle average by group with the model bench's weights (model_run.pump_i_n2): idle all cycle,
    the one state (UP when t_lock > 0, else DN) for |t_lock|, both for t_reset, i.e.
        S_g = (1 - |t_lock|/T - t_reset/T) S_g,idle + |t_lock|/T S_g,one + t_reset/T S_g,both.
    SWEEP = (f_lo, f_hi, points a decade) of the noise lines; it must hold F_GROUPS (the default: just those).
    Returns dict:
        f_hz       F_GROUPS
        groups     the group names in order (NOISE_GROUPS, then other, bias, bench)
        state      {idle, up, dn, both: {group or 'total': [pA/rtHz at each of F_GROUPS]}}
        cycle      {group or 'total': [pA/rtHz]}, the cycle average; cycle_share: each group's fraction of
                   the average's power
        devices    {state: {cp instance (or top-level name): [pA/rtHz]}}
        weights    {idle, one, both, one_state}
        unassigned the cp instances that fell in `other`
        spectra    {'f_hz': the sweep, state: {group or 'total': S (A^2/Hz)}, 'cycle': {...}} (numpy arrays)
    SimError for a failed run, a device whose generators, a group whose devices or the groups whose sum do
    not add up to the .noise total within 2 %, or a sweep without F_GROUPS."""
    wd = pathlib.Path(wd).resolve()
    vdd = spice.corner()["vdd"]
    f_lo, f_hi, per_dec = sweep
    ctl = ["set filetype=ascii"]
    for k, (name, (u, d)) in enumerate(NOISE_STATES.items()):
        # each noise analysis makes two plots: noise<2k+1> (the spectra, every device's) and noise<2k+2>
        ctl += [f"alter vup dc={u * vdd}", f"alter vupb dc={(1 - u) * vdd}",
                f"alter vdn dc={d * vdd}", f"alter vdnb dc={(1 - d) * vdd}",
                f"noise v(out) vdum dec {per_dec} {f_lo:g} {f_hi:g} 1",
                f"setplot noise{2 * k + 1}", f"write {wd}/pgroups_{name}.raw", "setplot const"]
    deck = (f"* pump noise by device group {f_lo:g}..{f_hi:g} Hz, vctrl held at {vmid} V\n"
            f".include {header}\n.include {netlist}\n{noise_fixture(vdd, vmid)}"
            ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n")
    spice.run(deck, wd, "pump_noise_groups")
    groups = list(NOISE_GROUPS) + ["other", "bias", "bench"]
    where = {i: g for g, insts in NOISE_GROUPS.items() for i in insts}
    spectra, devices, unassigned, f = {}, {}, set(), None
    for name in NOISE_STATES:
        names, data = _noise_raw(wd / f"pgroups_{name}.raw")
        f_s = data[:, names.index("frequency")]
        if f is not None and not np.allclose(f_s, f, rtol=1e-9):
            raise spice.SimError("pump noise groups: the states' sweeps differ")
        f = f_s
        s, gen, total = _noise_devices(names, data)
        by = {g: np.zeros(f.size) for g in groups}
        by_gen = {g: np.zeros(f.size) for g in groups}
        devices[name] = {}
        for d, v in s.items():
            scope, inst = _noise_instance(d)
            g = where.get(inst, "other") if scope == "cp" else ("bias" if inst == "xib" else "bench")
            if g == "other":
                unassigned.add(inst)
            by[g] += v
            by_gen[g] += np.where(gen[d] > 0, gen[d], v)
            key = inst if scope == "cp" else f"top.{inst}"
            devices[name][key] = devices[name].get(key, 0) + v
        for g in groups:
            if np.any(np.abs(by_gen[g] - by[g]) > 0.02 * np.maximum(by[g], 1e-6 * total)):
                raise spice.SimError(f"pump noise groups: {name}, {g}: its devices' generators do not add up")
        if np.any(np.abs(sum(by.values()) - total) > 0.02 * total):
            raise spice.SimError(f"pump noise groups: {name}: the groups do not add up to the .noise total")
        by["total"] = total
        spectra[name] = by
    idx = []
    for fg in F_GROUPS:
        i = int(np.argmin(np.abs(np.log(f / fg))))
        if abs(f[i] / fg - 1) > 1e-3:
            raise spice.SimError(f"pump noise groups: the sweep holds no point at {fg:g} Hz")
        idx.append(i)
    one = "up" if t_lock_s > 0 else "dn"
    w = dict(one=abs(t_lock_s) / T_REF, both=t_reset_s / T_REF)
    w["idle"] = 1 - w["one"] - w["both"]
    if w["idle"] < 0:
        raise spice.SimError("pump noise groups: |t_lock| + t_reset exceed the reference period")
    spectra["cycle"] = {g: w["idle"] * spectra["idle"][g] + w["one"] * spectra[one][g] + w["both"] * spectra["both"][g]
                        for g in groups + ["total"]}
    if np.any(np.abs(sum(spectra["cycle"][g] for g in groups) - spectra["cycle"]["total"])
              > 0.02 * spectra["cycle"]["total"]):
        raise spice.SimError("pump noise groups: the cycle average's groups do not add up to its total")
    pa = lambda s: [float(np.sqrt(s[i]) * 1e12) for i in idx]                # noqa: E731
    return dict(
        f_hz=F_GROUPS, groups=groups,
        state={st: {g: pa(spectra[st][g]) for g in groups + ["total"]} for st in NOISE_STATES},
        cycle={g: pa(spectra["cycle"][g]) for g in groups + ["total"]},
        cycle_share={g: [float(spectra["cycle"][g][i] / spectra["cycle"]["total"][i]) for i in idx] for g in groups},
        devices={st: {d: pa(v) for d, v in devices[st].items()} for st in NOISE_STATES},
        weights=dict(w, one_state=one), unassigned=sorted(unassigned),
        spectra=dict(f_hz=f, **spectra))


# ---------------------------------------------------------------- the short bench `pfd`
DT_QUICK = np.array([-1.0e-9, -0.5e-9, 0.0, 0.5e-9, 1.0e-9])


def measure_pfd(wd, header, netlist):
    """The `pfd` bench: runs 2 and 5 of the pump bench, and run 3 at vctrl 0.6 V only with
    dt = -1, -0.5, 0, +0.5, +1 ns (a minute at a corner, so planted faults and the temperature
    rows can rerun it). pfd_sign = 1 when a divider edge late by 0.5 ns (reference leading) gives
    the filter more charge than one early by 0.5 ns, as a PFD whose UP follows the reference must."""
    wd = pathlib.Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    dc = run_dc(wd, header, netlist)
    ac = run_ac(wd, header, netlist)
    i6 = VCTRL_DC.index(0.6)
    icp = (dc["iup"][i6] + dc["idn"][i6]) / 2
    mism = (dc["iup"] - dc["idn"]) / ((dc["iup"] + dc["idn"]) / 2)
    k = int(np.argmax(np.abs(mism)))
    bleed_frac = dc["bleed"] / ((dc["iup"] + dc["idn"]) / 2)
    curve = run_curve(wd, header, netlist, vctrls=(0.6,), dts=DT_QUICK, name="pfd_curve")
    q = dict(zip(np.round(DT_QUICK * 1e12).astype(int), curve["q"][0.6]))
    ov = curve["overlap"]
    return dict(
        icp_ua=icp * 1e6, icp_r1=icp * ac["r1"], mismatch_abs_pct=float(abs(mism[k]) * 100),
        bleed_frac=float(bleed_frac.min()),
        reset_ps=max(ov[1000], ov[-1000]) * 1e12, reset_min_ps=min(ov[1000], ov[-1000]) * 1e12,
        reset_inphase_ps=ov[0] * 1e12,
        q_lead_fc=q[500] * 1e15, q_lag_fc=q[-500] * 1e15, pfd_sign=int(q[500] > q[-500]))


def main():
    quick = "--pfd" in sys.argv[1:]
    wd = spice.workdir(("build/pump/pfd_" if quick else "build/pump/bench_") + spice.corner()["name"])
    try:
        if quick:
            r = measure_pfd(wd, spice.header(wd), spice.netlist(wd, CELLS))
        else:
            r = measure_pump(wd, spice.header(wd), spice.netlist(wd, CELLS))
    except spice.SimError as e:
        print(f"pump bench failed: {e}", file=sys.stderr)
        return 1
    (pathlib.Path(wd) / "pump_result.json").write_text(json.dumps(r, indent=1) + "\n")
    for k, v in r.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
