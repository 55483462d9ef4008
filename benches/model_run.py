#!/usr/bin/env python3
"""The `model` bench: every block measured at the corner, the calibration run on the transistor sweep,
and the sampled loop model on the measured figures (architecture, "Verification"; issue item 5).

    run(wd, header, netlist) -> dict     figures (below) and `detail`; writes WD/model.json
    main()                               prints `name = number`; exits 1 when a run or a reader fails

Parts, in order (each timed; one ngspice process at a time, the F2 sweep included:
its kicked and reference transients run one after the other):
 1. bands  : the oscillator (tuning bench's deck) at vmid = vdd/2, every band, CM 16: f(band) at vmid,
             the band step to the neighbours, the bands in use (within half a step of 4.00-4.15 GHz) and
             the band nearest 4.0625 GHz (DM_F2), where the F2 sweep runs.
 2. header : the header's L(1 MHz) through kvddo, as benches/header.py computes it (its header_pn:
             its two vddo runs and its noise deck), and its noise spectrum on ct, which the F2 sweep
             counts through each code's K_vddo.
 3. f2     : benches/f2sweep.py cm_sweep at DM_F2 (the band that band search picks for 4.0625 GHz),
             codes 0..31, f0 held by vtune: A_H2, power, f0, and L(f) with flicker (white part from the
             kicks, each slow source's K = df0/dv from its stepped run and its noise from .noise; vddo's
             from part 2) per CM code: L(100 kHz), L(1 MHz), the 1/f^3 corner, K per source.
 4. kvco   : the bands in use at the tuning bench's seven vtune points (CM 16), and the temperature drift
             (tuning.drift_hz_per_k). The control window is the tuning bench's (architecture, "Loop"):
             vmid +- max over the bands in use of (half a band step + CM pull + drift) / Kvco(vmid); the
             CM pull is the F2 sweep's pass 1 (all 32 codes at vtune 0.6 V, band DM_F2) instead of the
             tuning bench's nine fully swept bands. Kvco set: every 0.1 V segment of a band in use that
             overlaps the window. This is lighter than run_tuning (no CM-code and stress points, no
             power-up, no feed pole, no F_CM scan), not another method.
 5. pump   : benches/pump.py's runs that feed the model (pump_figures below: C3, Icp at the seven vctrl
             points (Icp inside the window is the BW/PM set's pump gain), filter values, the
             charge-versus-timing curves at three vctrl); not its locked loop, whose reference spur is
             the pump bench's row.
 6. pnoise : the pump's output current noise over 1 kHz-100 MHz (.noise, 100 points a decade, vctrl held at
             vmid) idle (the bleed, the idle buffer and the references: on all cycle), UP on, DN on, both on;
             averaged over a locked reference cycle at every offset (pump_i_n2):
                 i_n^2(f) = S_idle + (S_one - S_idle) |t_lock| / T_ref + (S_both - S_idle) t_reset / T_ref
             (S_one: UP's state when t_lock > 0, the divider late, else DN's; t_reset: the pump bench's
             reset_ps). Flicker included; the 1 MHz value is printed in the record as before (i_n_pa_rthz).
 6b. rnoise: the Norton noise currents of R1 and of R3 + the varactor feed, .noise on the blocks' own rppd
             over 1 kHz-100 MHz at 0 A (lock: R1 meets C1, R3 and the feed carry only the varactors'
             leakage) and at a 5 uA probe (the kit's r3_cmc flicker goes with the DC current).
 6c. dnoise: the dividers' added L(f) at div, 1 kHz-100 MHz: each node the div rising edge passes from the
             first cell's CML master to div, its noise current at its crossing (.noise, quasi-static) over its
             charging current and window, sampled once per div edge (divider_noise has the method).
 7. cal    : benches/calfe.py: the DAC's 64 levels; the gain the logic picks at CM 16 (auto_gain, on the
             sweep's A_H2 at code 16); vpd at N_VPD amplitudes evenly over the sweep's A_H2 range in one
             transient; vpd per code by linear interpolation in A_H2 (the front end's response is smooth
             and monotonic over a range of ~10 %; 32 holds of 55 ns would cost ~5x more); then
             rtl/cm_cal.sv in Icarus against that table: the kept code.
             cal_loss_db = L(1 MHz)[kept] - min L(1 MHz); cal_gain_db = max L(1 MHz) - L(1 MHz)[kept],
             with flicker (cal_loss_100k_db and cal_gain_100k_db the same at 100 kHz, printed), and
             kept_to_best_codes, kept_to_best_100k_codes the kept code's distance in codes from best_code
             and best_code_100k (f2sweep.kept_figures).
 8. model  : benches/model_bench.py run_model on the figures above at the kept code: BW and PM over
             (Icp in the window) x (Kvco set) x ratios, jitter 10 kHz-40 MHz by source at the worst ratio
             and pump curve with the oscillator as its L(f) table at the kept code (header included), FOM
             at 1 MHz and at 100 kHz with the varactor feed added, fractional spur.

The jitter here is the specification's (the oscillator's L(f) with flicker, the pump's, the filter
resistors' and the dividers' spectra, MASH included). Not counted: the PFD's own timing noise (part 6 holds
UP and DN static); the JSON says so.

Printed: bw_min_mhz bw_max_mhz pm_min_deg jitter_ps jitter_pump_ps jitter_r_ps jitter_osc_ps jitter_div_ps
jitter_mash_ps (by source at the worst ratio and pump curve; r: R1 and R3 + feed in rss) jitter_mash_straight_ps
(the same MASH run through the straight curve of that pump curve's slope and lock offset: what the curve's
bend folds shows as its distance from jitter_mash_ps; jitter_mash_fold is their ratio) fom_db fom_100k_db cal_loss_db cal_gain_db
frac_spur_dbc, and icp_ua i_n_1m_pa_rthz (the pump's cycle-averaged noise at 1 MHz, its single figure of
before) kvco_min_mhz_v kvco_max_mhz_v pn1m_best_dbc kept_code best_code pn_hdr_1m_dbc,
pn1m_kept_dbc pn100k_kept_dbc pn100k_best_dbc best_code_100k peak_code peak_to_best_codes
peak_to_best_100k_codes cal_loss_100k_db cal_gain_100k_db kept_to_best_codes kept_to_best_100k_codes
f2_repeat_code f2_repeat_l1m_db f2_repeat_l100k_db (the F2 sweep's code read twice: |L(1 MHz)| and
|L(100 kHz)| differences of its two reads, dB) corner_kept_khz k_<source>_kept_mhz_v dm_f2 run_s, and the
parts' times t_<part>_s; the `model` mode of benches/vioquad.py prints the F2 sweep's table per code
before them ('# f2' lines).

By hand: VIOQUAD_CORNER=tt .venv/bin/python benches/model_run.py   (folder build/model/run_<corner>)
    VIOQUAD_CORNER=tt .venv/bin/python benches/model_run.py spectra BASE/model.json   parts 6, 6b, 6c alone,
    and part 8 on BASE's figures with the spectra in place of its single figures (spectra_by_hand)
"""
import json
import math
import pathlib
import re
import sys
import time

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))
import spice  # noqa: E402
import tuning  # noqa: E402
import f2sweep  # noqa: E402
import pump  # noqa: E402
import header as hdr  # noqa: E402
import calfe  # noqa: E402
import model_bench  # noqa: E402
import mmd  # noqa: E402

F_TARGET = 4.0625e9              # integer mode, N = 26
N_VPD = 6                        # front-end amplitudes over the sweep's A_H2 range
DIV_EXCLUDED_DBC = -300.0        # the dividers' flat floor, unused when div_pn (part 6c) is given
F_NOISE = 1e6                    # the pump's i_n printed at this offset (its single figure of before)


def cells():
    """Every leaf the parts use (by hand; under signoff $SIGNOFF_NETLIST holds them all)."""
    out = []
    for c in pump.CELLS + f2sweep.leaves() + hdr.LEAVES + calfe.CELLS + mmd.CELLS:
        if c not in out:
            out.append(c)
    return out


# ------------------------------------------------------------------ 1, 3: bands and Kvco (tuning deck)
def osc_points(wd, header, netlist, pts_in, name):
    """f at each (vt, dm, cm=16) of PTS_IN in one transient of the tuning bench's deck."""
    pts, t, prev, prev_dm = [], tuning.T_START, 0.3, None
    for i, (vt, dm) in enumerate(pts_in):
        if vt != prev:
            t += tuning.T_VT
            prev = vt
        settle = tuning.band_settle(prev_dm, dm) if prev_dm is not None else tuning.T_BAND
        prev_dm = dm
        p = dict(vt=vt, dm=dm, cm=16, settle=settle, tsw=t)
        p["t0"] = t + p["settle"]
        p["t1"] = p["t0"] + tuning.T_MEAS
        t = p["t1"]
        pts.append(p)
    deck, _ = tuning.deck_sweep(header, netlist, pts, t, wd)
    deck = deck.replace(f"{wd}/sweep_vd.txt", f"{wd}/{name}_vd.txt")
    spice.run(deck, wd, name)
    d = np.loadtxt(pathlib.Path(wd) / f"{name}_vd.txt")
    if d[-1, 0] < t * (1 - 1e-6):
        raise spice.SimError(f"{name}: record ends at {d[-1, 0]:.4g} s, before {t:.4g} s")
    return tuning.frequencies(pathlib.Path(wd) / f"{name}_vd.txt", pts)


def bands_at_vmid(wd, header, netlist, vmid):
    f = osc_points(wd, header, netlist, [(vmid, d) for d in range(32)], "model_bands")
    order = np.argsort(f)
    step = {}
    for k, d in enumerate(order):
        step[int(d)] = max(abs(f[order[j]] - f[d]) for j in (k - 1, k + 1) if 0 <= j < 32)
    use = [d for d in range(32) if tuning.F_LO - step[d] / 2 <= f[d] <= tuning.F_HI + step[d] / 2]
    if not use:
        raise spice.SimError("no band within half a step of 4.00-4.15 GHz at vmid")
    return dict(f_hz=[float(x) for x in f], step_hz=step, use=use,
                dm_f2=int(np.argmin(np.abs(f - F_TARGET))))


def kvco_window(wd, header, netlist, bands, vmid, pull_hz, drift_hz):
    use = bands["use"]
    f = osc_points(wd, header, netlist, [(vt, d) for vt in tuning.VTS for d in use], "model_kvco")
    curves = {d: [f[i * len(use) + k] / 1e9 for i in range(len(tuning.VTS))] for k, d in enumerate(use)}
    half, kmid = 0.0, {}
    for d in use:
        seg = tuning.segment_kvco(curves[d])
        kmid[d] = float(np.interp(vmid, [0.5 * (a + b) for a, b, _ in seg], [k for _, _, k in seg]))
        if kmid[d] <= 0:
            raise spice.SimError(f"band {d}: Kvco at vmid is not positive")
        half = max(half, (bands["step_hz"][d] / 2 + pull_hz + abs(drift_hz)) / kmid[d])
    w_lo, w_hi = vmid - half, vmid + half
    ks = [k for d in use for a, b, k in tuning.segment_kvco(curves[d]) if b > w_lo + 1e-9 and a < w_hi - 1e-9]
    if not ks or min(ks) <= 0:
        raise spice.SimError("Kvco over the window: no segment, or one not positive")
    return dict(curves_ghz=curves, kvco_hz_v=ks, window=(w_lo, w_hi), kvco_mid_hz_v=kmid)


# ------------------------------------------------------------------ 6: pump noise
def pump_noise(wd, header, netlist, vmid):
    """The pump's output current noise, .noise over 1 kHz..100 MHz (spice.NOISE_SWEEP), vctrl held at
    VMID by a source whose current is read through a 1 ohm CCVS, in four static states: idle (UP's and
    DN's currents steered to the idle node; the bleed, the buffer and the references all on), UP on,
    DN on, both on. Returns {state: (f, S (A^2/Hz))}; a state missing or short raises."""
    vdd = spice.corner()["vdd"]
    f_lo, f_hi, per_dec = spice.NOISE_SWEEP
    states = dict(idle=(0, 0), up=(1, 0), dn=(0, 1), both=(1, 1))
    ctl = []
    for k, (name, (u, d)) in enumerate(states.items()):
        # each noise analysis makes two plots: noise<2k+1> (the spectra) and noise<2k+2> (integrated)
        ctl += [f"alter vup dc={u * vdd}", f"alter vupb dc={(1 - u) * vdd}",
                f"alter vdn dc={d * vdd}", f"alter vdnb dc={(1 - d) * vdd}",
                f"noise v(out) vdum dec {per_dec} {f_lo:g} {f_hi:g}",
                f"wrdata {wd}/pnoise_{name}.txt noise{2 * k + 1}.onoise_spectrum", "setplot const"]
    deck = (f"* model bench: pump output current noise {f_lo:g}..{f_hi:g} Hz, vctrl held at {vmid} V\n"
            f".include {header}\n.include {netlist}\n{pump.noise_fixture(vdd, vmid)}"
            ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n")
    spice.run(deck, wd, "model_pump_noise")
    return {name: spice.noise_record(pathlib.Path(wd) / f"pnoise_{name}.txt") for name in states}


def pump_i_n2(sn, t_lock_s, t_reset_s, f_ref=pump.F_REF):
    """The cycle average of the pump's noise at every offset of the states' spectra SN:
        i_n^2(f) = S_idle + (S_one - S_idle) |t_lock| / T_ref + (S_both - S_idle) t_reset / T_ref
    (S_one: UP's state when t_lock > 0, the divider late, else DN's). Each state's noise is taken as
    stationary while the state lasts and the state's duty weighs it; valid at offsets well below f_ref,
    where the noise's own correlation time is short against the offset's period (the switched noise's
    images around f_ref and its harmonics fold down as white and are not counted). The bleed and the
    idle path are on all cycle (duty 1), so their flicker is counted whole. ValueError for a state
    missing, offsets that differ between states, or an average that is not positive."""
    if set(sn) != {"idle", "up", "dn", "both"}:
        raise ValueError(f"pump noise: states read {sorted(sn)}, four wanted")
    f = np.asarray(sn["idle"][0], dtype=float)
    if any(not np.array_equal(np.asarray(sn[k][0], dtype=float), f) for k in sn):
        raise ValueError("pump noise: the states' spectra are not on one set of offsets")
    s = {k: np.asarray(v[1], dtype=float) for k, v in sn.items()}
    s_one = s["up"] if t_lock_s > 0 else s["dn"]
    i_n2 = s["idle"] + (s_one - s["idle"]) * abs(t_lock_s) * f_ref + (s["both"] - s["idle"]) * t_reset_s * f_ref
    if not np.all(i_n2 > 0):
        raise ValueError("pump noise: the cycle average is not positive at every offset")
    return f, i_n2


# ------------------------------------------------------------------ 6b: the filter's resistors
R_PROBE_A = 5e-6      # a DC current through each resistor for the flicker check (lock itself: none)


def resistor_noise(wd, header, netlist, i_probe=R_PROBE_A):
    """The Norton noise currents of R1 (lpf XR1) and of R3 (lpf XR3) in series with the varactor feed
    (varactor XR), each on the kit's r3_cmc model (rppd), .noise over 1 kHz..100 MHz: one end held by a
    0 V source whose current a 1 ohm CCVS reads, the other by a source at the DC voltage that sets the
    current. In lock neither carries DC (R1 meets C1; R3 and the feed carry only the varactors' leakage,
    nA), so the model takes the 0 A run; the kit's flicker term (kfn |I|^afn / f^bfn) goes with the DC
    current, and a second run at I_PROBE (a few uA: the order of R1's share of the pump's pulses as C2
    hands their charge on to C1) shows how much it would add. Returns {name: {bias: (f, S (A^2/Hz))}} with
    names r1, r3 (R3 + feed) and bias "lock" (0 A) and "probe"."""
    f_lo, f_hi, per_dec = spice.NOISE_SWEEP
    # the blocks' own resistor lines, so the decks cannot drift from them
    r1 = block_line("lpf", "XR1")[1]
    r3 = block_line("lpf", "XR3")[1]
    rf = block_line("varactor", "XR")[1]
    r_nom = dict(r1=11.5e3, r3=1.0e3 + 2.2e3)       # the volts that set I_PROBE: the blocks' own values
    out = {}
    for name, body in (("r1", f"XR1 a b 0 {r1}\n"), ("r3", f"XR3 a m 0 {r3}\nXRF m b 0 {rf}\n")):
        out[name] = {}
        for bias, v in (("lock", 0.0), ("probe", i_probe * r_nom[name])):
            tag = f"rnoise_{name}_{bias}"
            deck = (f"* model bench: Norton noise current of {name}, {v * 1e3:.1f} mV across\n"
                    f".include {header}\n.include {netlist}\n{body}"
                    f"vm a 0 0\nvb b 0 dc {v:.6g} ac 1\nhm out 0 vm 1\nrl out 0 1meg\n"
                    f".control\nop\nlet idc = i(vb)\necho RDC {name} {bias} $&idc\n"
                    f"noise v(out) vb dec {per_dec} {f_lo:g} {f_hi:g}\n"
                    f"wrdata {wd}/{tag}.txt noise1.onoise_spectrum\n.endc\n.end\n")
            log = spice.run(deck, wd, tag)
            idc = [float(l.split()[3]) for l in log.splitlines() if l.split()[:3] == ["RDC", name, bias]]
            if len(idc) != 1:
                raise spice.SimError(f"{tag}: no operating point")
            f, s = spice.noise_record(pathlib.Path(wd) / f"{tag}.txt")
            out[name][bias] = dict(f=f, s=s, i_dc=idc[0])
    return out


# ------------------------------------------------------------------ 6c: the dividers' timing noise
DIV_P = (1, 0, 1, 0)            # p3..p0 = 10: modulus 26, integer mode at 4.0625 GHz
DIV_STEPS = 50                  # transient steps an input cycle
DIV_CYCLES = 3                  # div periods after the restart latency; the last rising edge is read
# The nodes the div rising edge passes, first to last, from the tank drains' clipped sines to div:
# (node in the transient, its edge, the devices that drive it as (cell, instance, the cell's node -> role)).
# Roles: "o" the node itself (held at vdd/2 in the noise deck; a differential node, the first cell's A master
# ap/an, has "op" and "on", each held at its own voltage at the crossing of ap - an through 0), "vdd"/"0" the rails, "=NET" held at NET's
# voltage in the transient at the node's crossing, "~NAME" a free node of the deck (a stack's middle).
# Gates of the next stage load a node but inject no noise into it: only their transient counts (its slew).
DIV_PATH = (
    (("xmmd.a0p", "xmmd.a0n"), "rise", "mmd_cml23", dict(
        XRMA1=dict(ap="op"), XRMA2=dict(an="on"), XDMA4=dict(ap="op", vref="=vref", ta1="~ta"),
        XHMA2=dict(ap="op", an="on", ha1="~ha"), XHMA1=dict(an="on", ap="op", ha1="~ha"),
        XDMA1=dict(an="on", ab="=ab", ta1="~ta"), XDMA2=dict(an="on", mp="=mp", ta1="~ta"),
        XDMA3=dict(an="on", restart="=restart", ta1="~ta"), XCA1=dict(ta1="~ta", ckn="=ckn", sa1="~sa"),
        XCA2=dict(ha1="~ha", ckp="=ckp", sa1="~sa"), XTA1=dict(sa1="~sa", ib="=ib")),
        dict(vref="xmmd.x0.vref", ab="xmmd.x0.ab", mp="xmmd.x0.mp", restart="restart", ckn="xmmd.x0.ckn",
             ckp="xmmd.x0.ckp", ib="ib")),
    ("xmmd.xc.d1", "rise", "mmd_c2m", dict(
        XN1=dict(d1="o", inn="=inn", t="~t"), XN2=dict(d2="~d2", inp="=inp", t="~t"),
        XP2=dict(d2="~d2"), XP1=dict(d1="o", d2="~d2"), XT=dict(t="~t", ib="=ib")),
        dict(inp="xmmd.a0p", inn="xmmd.a0n", ib="ib")),
    ("xmmd.xc.d1b", "fall", "mmd_c2m", dict(XPA=dict(d1b="o", d1="=d1"), XNA=dict(d1b="o", d1="=d1")),
        dict(d1="xmmd.xc.d1")),
    ("xmmd.ck1", "rise", "mmd_c2m", dict(XPO=dict(out="o", d1b="=d1b"), XNO=dict(out="o", d1b="=d1b")),
        dict(d1b="xmmd.xc.d1b")),
    ("xmmd.x1.ab", "fall", "mmd_cell23", dict(
        XPA3=dict(ab="o", n2a="=n2a"), XNA6=dict(ab="o", ck="=ck", za="~za"), XNA7=dict(za="~za", n2a="=n2a")),
        dict(n2a="xmmd.x1.n2a", ck="xmmd.ck1")),
    ("xmmd.ck2", "rise", "mmd_cell23", dict(XPO=dict(out="o", ab="=ab"), XNO=dict(out="o", ab="=ab")),
        dict(ab="xmmd.x1.ab")),
    ("xmmd.x2.n2a", "fall", "mmd_cell23ab", dict(
        XPA2=dict(n2a="o", ck="=ck"), XNA4=dict(n2a="o", n1a="=n1a", y="~y"), XN5=dict(y="~y", ck="=ck"),
        XNM4=dict(n2m="=n2m", n1m="=n1m", y="~y")),
        dict(ck="xmmd.ck2", n1a="xmmd.x2.n1a", n2m="xmmd.x2.n2m", n1m="xmmd.x2.n1m")),
    ("xmmd.ck3", "rise", "mmd_cell23ab", dict(
        XPA3=dict(out="o", n2a="=n2a"), XNA6=dict(out="o", ck="=ck", za="~za"), XNA7=dict(za="~za", n2a="=n2a"),
        XNR1=dict(out="o", restart="=restart")),
        dict(n2a="xmmd.x2.n2a", ck="xmmd.ck2", restart="restart")),
    ("xmmd.x3.mb", "fall", "mmd_cell23l", dict(
        XPM3=dict(mb="o", n2m="=n2m"), XNM6=dict(mb="o", ck="=ck", zm="~zm"), XNM7=dict(zm="~zm", n2m="=n2m"),
        XPR2=dict(mb="o", restartb="=restartb")),
        dict(n2m="xmmd.x3.n2m", ck="xmmd.ck3", restartb="xmmd.rstb")),
    ("div", "rise", "mmd_cell23l", dict(XPM8=dict(modout="o", mb="=mb"), XNM8=dict(modout="o", mb="=mb")),
        dict(mb="xmmd.x3.mb")),
)


def block_line(cell, name):
    """(terminals, model and parameters) of instance NAME in blocks/CELL.spice."""
    text = (ROOT / "blocks" / f"{cell}.spice").read_text()
    m = re.search(rf"^{re.escape(name)}\s+([^;\n]+)", text, re.M)
    if not m:
        raise spice.SimError(f"no device {name} in blocks/{cell}.spice")
    tok = m.group(1).split()
    k = next(i for i, t in enumerate(tok) if t.startswith("sg13_") or t in ("rppd", "rhigh", "cap_cmim"))
    return tok[:k], " ".join(tok[k:])


def divider_edges(wd, header, netlist, f_in):
    """The MMD (blocks/levels/mmd.spice) at modulus 26 on the tank drains' clipped sines at F_IN, loaded
    by the PFD, from restart; every node of DIV_PATH and the nets its devices' gates see, recorded.
    Returns (t, {net: v}) and the last div rising edge's time."""
    vdd = spice.corner()["vdd"]
    nets = sorted({n for node, *_ in DIV_PATH for n in (node if isinstance(node, tuple) else [node])} |
                  {v for *_, held in DIV_PATH for v in held.values()} | {"xmmd.x2.n2m", "xmmd.x2.n1m"})
    t_rel = 1e-9
    tstop = t_rel + (mmd.LAT_MAX + 26 * DIV_CYCLES) / f_in
    bits = "\n".join(f"vp{3 - i} p{3 - i} 0 {b * vdd}" for i, b in enumerate(DIV_P))
    deck = f"""* model bench: the divider's edges at {f_in / 1e9:.4f} GHz, modulus 26
.include {header}
.include {netlist}
.include {mmd.LEVEL}
vdd vdd 0 {vdd}
iib vdd ib 20u
xnd ib ib 0 0 sg13_lv_nmos w=4u l=1u
bp inp 0 v = max(0, min({mmd.VCLIP}, {mmd.VCM} + {mmd.VPK_FULL}*sin(2*pi*{f_in}*time)))
bn inn 0 v = max(0, min({mmd.VCLIP}, {mmd.VCM} - {mmd.VPK_FULL}*sin(2*pi*{f_in}*time)))
vrst restart 0 pwl(0 {vdd} {t_rel:.4e} {vdd} {t_rel + 50e-12:.4e} 0)
{bits}
xmmd inp inn p3 p2 p1 p0 restart div ib vdd 0 mmd
vref ref 0 pulse(0 {vdd} 2n 20p 20p 3.2n 6.4n)
vpr rst 0 0
Xp ref div rst up upb dn dnb vdd 0 pfd
.options method=trap xtrtol=7
.tran {1 / (DIV_STEPS * f_in):.4e} {tstop:.6e}
.control
run
wrdata {wd}/div_edges.txt {" ".join(f"v({n})" for n in nets)}
.endc
.end
"""
    spice.run(deck, wd, "div_edges")
    d = np.loadtxt(pathlib.Path(wd) / "div_edges.txt", ndmin=2)
    if d[-1, 0] < tstop * (1 - 1e-6):
        raise spice.SimError(f"divider edges: record ends at {d[-1, 0]:.4g} s, before {tstop:.4g} s")
    t = d[:, 0]
    v = {n: d[:, 1 + 2 * i] for i, n in enumerate(nets)}
    td = mmd.edges(t, v["div"], vdd / 2)
    if len(td) < DIV_CYCLES or abs((td[-1] - td[-2]) * f_in - 26) > mmd.TOL:
        raise spice.SimError(f"divider edges: {len(td)} div edges, the last period not 26 input cycles")
    return t, v, td[-1]


def edge_at(t, v, vdd, rising, t_before, t_span, level=None):
    """The crossing of LEVEL (default vdd/2) on the given edge last before T_BEFORE: its time, slew (V/s)
    and window t_w (s), the time the node took from leaving its start level (10 % of its own swing, the
    swing the extremes within T_SPAN of the crossing) to the crossing. SimError when there is no such
    crossing or the node swings less than 0.3 vdd."""
    level = vdd / 2 if level is None else level
    tc = mmd.edges(t, v, level, rising)
    tc = tc[tc <= t_before]
    if not tc.size:
        raise spice.SimError("divider edges: a node of the path makes no crossing before div's")
    tc = tc[-1]
    w = (t >= tc - t_span) & (t <= tc + t_span)
    lo, hi = float(v[w].min()), float(v[w].max())
    t10 = mmd.edges(t, v, lo + 0.1 * (hi - lo) if rising else hi - 0.1 * (hi - lo), rising)
    t10 = t10[t10 <= tc]
    if not t10.size or hi - lo < 0.3 * vdd:
        raise spice.SimError("divider edges: a node of the path does not leave its level, or swings under 0.3 vdd")
    sr = abs(np.interp(tc + 2e-12, t, v) - np.interp(tc - 2e-12, t, v)) / 4e-12
    return tc, sr, tc - t10[-1]


def edge_timing_psd(s_i, t_w, i_sw, f_div):
    """S_t (s^2/Hz, one-sided) of an edge's timing from the noise current S_i (A^2/Hz, on the .noise
    sweep, its last point the white part S_w) into a node that a current I_SW moves through its window
    T_W, once per edge at F_DIV: (S_i - S_w) t_w^2 / I^2 (slow: one value over the window) plus
    S_w t_w / (I^2 f_div) (white: each edge's own charge, its variance S_w t_w / (2 I^2), spread over
    0..f_div/2)."""
    s_i = np.asarray(s_i, dtype=float)
    s_w = s_i[-1]
    return np.clip(s_i - s_w, 0, None) * t_w ** 2 / i_sw ** 2 + s_w * t_w / (i_sw ** 2 * f_div)


def divider_noise(wd, header, netlist, f_in=pump.F_LOCK, f_div=pump.F_REF):
    """The dividers' added phase noise at div (the reference side), L_div(f) in dBc/Hz, 1 kHz..100 MHz,
    from the timing noise of each node the div rising edge passes (DIV_PATH), counted once per div edge.

    Method, per node: a transient of the MMD (divider_edges) gives the node's crossing of vdd/2 on the
    edge, its slew SR there and its window t_w (from leaving its start level to the crossing). A .noise deck
    holds the node at vdd/2 with the gates of its own devices at their transient values at that crossing
    (quasi-static) and reads the noise current into the node, S_i(f), flicker included, and the DC
    current I = C SR that moves it. The edge moves by dt = q_n / I, q_n the noise charge the node takes
    in the window. A slow part (flicker, S_i(f) - S_w, S_w the 100 MHz value) stays one value over the
    window: S_t = (S_i(f) - S_w) t_w^2 / I^2. The white part S_w is sampled once per div edge, its
    band (to ~1/t_w) folded into 0..f_div/2: per-edge variance S_w t_w / (2 I^2), a white S_t =
    S_w t_w / (I^2 f_div). L_div(f) = (2 pi f_div)^2 sum over nodes of S_t(f) / 2.
    Approximations: quasi-static bias (the devices' noise at the crossing's voltages, the whole window);
    the window's noise current taken as the crossing's (it grows through the window: the count is high
    for the pull-down, low for the device turning off); the next stages' gates load the node through
    its slew only; S_w is S_i at 100 MHz (any flicker left there counts as white, so high); the nodes are
    independent (no device drives two); the tank drains, the bias line (ib) and the PFD add no noise here.
    The first cell's A master (mmd_cml23: rppd loads, CML) is a differential node: ap and an are held at
    their own voltages where ap - an crosses 0, S_i is that of i_p - i_n (the tail's common noise
    cancels) and I = |I_p - I_n|, its window that of ap - an. Modulus 26 (the spectrum serves every
    ratio); only the rising edge the PFD takes.
    Returns dict(f, l_dbc, nodes={node: dict(f, s_i, sr, t_w, i_sw, c_eff, l_dbc)})."""
    vdd = spice.corner()["vdd"]
    f_lo, f_hi, per_dec = spice.NOISE_SWEEP
    t, v, t_div = divider_edges(wd, header, netlist, f_in)
    t_next = t_div
    nodes = {}
    for node, edge, cell, devs, held in reversed(DIV_PATH):
        diff = isinstance(node, tuple)
        wave = v[node[0]] - v[node[1]] if diff else v[node]
        tc, sr, t_w = edge_at(t, wave, vdd, edge == "rise", t_next, 1 / f_in, 0.0 if diff else None)
        t_next = tc
        outs = {"op": float(np.interp(tc, t, v[node[0]])), "on": float(np.interp(tc, t, v[node[1]]))} if diff \
            else {"o": vdd / 2}
        lines, srcs = [], {}
        for inst, roles in devs.items():
            terms, model = block_line(cell, inst)
            net = []
            for term in terms:
                r = roles.get(term, {"vdd": "vdd", "vss": "0"}.get(term))
                if r is None:
                    raise spice.SimError(f"{cell} {inst}: terminal {term} has no role")
                if r.startswith("="):
                    name = r[1:]
                    srcs[name] = float(np.interp(tc, t, v[held[name]]))
                    net.append(f"h_{name}")
                elif r.startswith("~"):
                    net.append(f"n_{r[1:]}")
                else:
                    net.append(r)
            lines.append(f"X{inst} {' '.join(net)} {model}")
        name = "_".join(node) if diff else node
        tag = "dnoise_" + name.replace(".", "_")
        hold = "".join(f"v{o} {o} 0 {x:.6g}\nh{o} i{o} 0 v{o} 1\nr{o} i{o} 0 1meg\n" for o, x in outs.items())
        meas = "i(vop) - i(von)" if diff else "i(vo)"
        deck = (f"* model bench: noise current into {name} at its {edge} crossing\n"
                f".include {header}\n.include {netlist}\nvdd vdd 0 {vdd}\n"
                + "".join(f"vh_{k} h_{k} 0 {x:.6g}\n" for k, x in srcs.items())
                + "\n".join(lines) + f"\n{hold}vdum dum 0 0 ac 1\nrdum dum 0 1k\n"
                f".control\nop\nlet iq = {meas}\necho IQ $&iq\n"
                f"noise {'v(iop, ion)' if diff else 'v(io)'} vdum dec {per_dec} {f_lo:g} {f_hi:g}\n"
                f"wrdata {wd}/{tag}.txt noise1.onoise_spectrum\n.endc\n.end\n")
        log = spice.run(deck, wd, tag)
        iq = [float(l.split()[1]) for l in log.splitlines() if l.split()[:1] == ["IQ"]]
        if len(iq) != 1 or not abs(iq[0]) > 0:
            raise spice.SimError(f"{tag}: no operating point, or no current moves the node")
        f, s_i = spice.noise_record(pathlib.Path(wd) / f"{tag}.txt")
        i_sw = abs(iq[0])
        s_t = edge_timing_psd(s_i, t_w, i_sw, f_div)
        nodes[name] = dict(f=f, s_i=s_i, s_t=s_t, sr=sr, t_w=t_w, i_sw=i_sw, c_eff=i_sw / sr, t_cross=tc - t_div,
                           held=dict(srcs, **{f"node_{o}": x for o, x in outs.items()}), l_dbc=10 * np.log10((2 * np.pi * f_div) ** 2 * s_t / 2))
    s_t = sum(x["s_t"] for x in nodes.values())
    return dict(f=f, l_dbc=10 * np.log10((2 * np.pi * f_div) ** 2 * s_t / 2), nodes=nodes, f_in=f_in, f_div=f_div)


# ------------------------------------------------------------------ 4: pump (what the model reads)
def stamp(what, t0):
    """Wall-clock seconds of a stage, to stderr (not a figure); returns the time now."""
    print(f"# {what}: {time.time() - t0:.0f} s", file=sys.stderr, flush=True)
    return time.time()


def pump_figures(wd, header, netlist):
    """benches/pump.py's runs 1, 2, 3 and 5 (osc: C3; dc: Icp over vctrl; curve: the charge against
    timing at three vctrl, t_lock, reset; ac: the filter), with measure_pump's arithmetic for the
    figures the model reads. Run 4 (the locked loop's ripple: ref_spur_dbc, a row of the pump bench,
    286 s of the 421 s of this part at tt in the CI run of f2a9ae0) feeds no figure here and is not run.
    Returns (figures, dc, curves)."""
    ts = time.time()
    osc = pump.run_osc(wd, header, netlist)
    ts = stamp("pump: oscillator (C3)", ts)
    dc = pump.run_dc(wd, header, netlist)
    ac = pump.run_ac(wd, header, netlist)
    ts = stamp("pump: dc and ac", ts)
    i6 = pump.VCTRL_DC.index(0.6)
    icp = (dc["iup"][i6] + dc["idn"][i6]) / 2
    curve = pump.run_curve(wd, header, netlist)
    ts = stamp("pump: charge against timing", ts)
    cf = pump.curve_figures(curve, icp)
    t_lock = cf["t_lock"][pump.VCTRL_CURVE.index(0.6)]
    ov = curve["overlap"]
    dt_ps = [round(x * 1e12, 3) for x in curve["dt"]]
    curves = [dict(dt_ps=dt_ps, q_fc=[x * 1e15 for x in qs]) for qs in curve["q"].values()]
    fig = dict(icp_ua=icp * 1e6, icp_up_ua=dc["iup"][i6] * 1e6, icp_dn_ua=dc["idn"][i6] * 1e6,
               icp_r1=icp * ac["r1"], r1_kohm=ac["r1"] / 1e3, c1_pf=ac["c1"] * 1e12, c2_pf=ac["c2"] * 1e12,
               r3_kohm=ac["r3"] / 1e3, feed_kohm=ac["rfeed"] / 1e3, c3_pf=osc["c3_f"] * 1e12,
               kvco_band16_mhz_v=osc["kvco_hz_v"] / 1e6, t_lock_ps=t_lock * 1e12,
               t_lock_by_vctrl_ps=[x * 1e12 for x in cf["t_lock"]], curve_margin_ps=cf["margin"] * 1e12,
               reset_ps=max(ov[1000], ov[-1000]) * 1e12, reset_min_ps=min(ov[1000], ov[-1000]) * 1e12,
               slope_zero=min(cf["deadzone"]))
    return fig, dc, curves


# ------------------------------------------------------------------ the bench
def run(wd, header, netlist):
    wd = pathlib.Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    c = spice.corner()
    vmid = float(c["vdd"]) / 2
    t_all = time.time()
    times = {}

    def part(name, fn, *a):
        sub = wd / name
        sub.mkdir(exist_ok=True)
        t0 = time.time()
        r = fn(sub, *a)
        times[name] = time.time() - t0
        (sub / "part_result.txt").write_text(repr(r) + "\n")     # this run's record of the part, read by no one
        print(f"# {name}: {times[name]:.0f} s", file=sys.stderr, flush=True)
        return r

    bands = part("bands", lambda w: bands_at_vmid(w, header, netlist, vmid))
    dm = bands["dm_f2"]
    hf = part("header", lambda w: hdr.header_pn(w, header, netlist))
    f2 = part("f2", lambda w: f2sweep.cm_sweep(w, header, netlist, dm, range(32),
                                               vddo_noise=tuple(np.asarray(x) for x in hf["spectrum"]),
                                               repeat=f2sweep.REPEAT_CODE))
    codes = list(f2["codes"])
    pn = np.array(f2["pn1m_dbc"])
    f1 = np.array(f2["f_pass1_hz"])
    pull_hz = float(np.max(np.abs(f1 - f1[codes.index(16)])))

    def kv(w):
        drift = tuning.drift_hz_per_k(w, header, netlist, dm, vmid) * tuning.DRIFT_K
        r = kvco_window(w, header, netlist, bands, vmid, pull_hz, drift)
        r["drift_hz"] = drift
        return r
    kvw = part("kvco", kv)
    w_lo, w_hi = kvw["window"]

    pr, dc, curves = part("pump", lambda w: pump_figures(w, header, netlist))
    icp_v = (np.asarray(dc["iup"]) + np.asarray(dc["idn"])) / 2
    vin = np.asarray(dc["vctrl"])
    grid = np.unique(np.clip(np.concatenate([[w_lo, w_hi], vin[(vin > w_lo) & (vin < w_hi)]]), vin[0], vin[-1]))
    icp_set = [float(np.interp(v, vin, icp_v)) * 1e6 for v in grid]

    sn = part("pnoise", lambda w: pump_noise(w, header, netlist, vmid))
    f_pn, i_n2_f = pump_i_n2(sn, pr["t_lock_ps"] * 1e-12, pr["reset_ps"] * 1e-12)
    i_n2 = float(np.exp(np.interp(np.log(F_NOISE), np.log(f_pn), np.log(i_n2_f))))    # the 1 MHz figure
    rn = part("rnoise", lambda w: resistor_noise(w, header, netlist))
    dn = part("dnoise", lambda w: divider_noise(w, header, netlist))

    a_h2 = np.array(f2["a_h2_mv"]) * 1e-3

    def cal(w):
        ts = time.time()
        levels = calfe.dac_levels(w, header, netlist)
        ts = stamp("cal: DAC levels", ts)
        gain, vpd_g = calfe.auto_gain(w, header, netlist, float(a_h2[codes.index(16)]), levels)
        ts = stamp("cal: gain pick", ts)
        amps = np.linspace(a_h2.min(), a_h2.max(), N_VPD)
        vpd = np.array(calfe.vpd_response(w, header, netlist, list(amps), gain=gain))
        ts = stamp(f"cal: vpd at {N_VPD} amplitudes", ts)
        vpd_codes = np.interp(a_h2, amps, vpd)
        # the RTL's own gain pick runs first, on every gain's vpd at code 16 (calfe.gain_table)
        r = calfe.run_cm_cal(calfe.gain_table(vpd_codes, gain, vpd_g), levels, 0.0, w / "cmcal")
        if int(r["gain"]) != int(gain):
            raise spice.SimError(f"cal: the logic picked gain {r['gain']}, the front end's vpd was read at gain {gain}")
        return dict(levels=levels, gain=gain, vpd_by_gain_v=vpd_g, amps_v=list(amps), vpd_v=list(vpd),
                    vpd_codes_v=list(vpd_codes), cal=r, vpd_monotonic=bool(np.all(np.diff(vpd) > 0)))
    cr = part("cal", cal)
    kept = int(cr["cal"]["code"])
    ik = codes.index(kept)
    kf = f2sweep.kept_figures(f2, kept)
    p100 = np.array(f2["pn100k_dbc"])

    params = dict(
        icp_ua=pr["icp_ua"], icp_ua_set=icp_set, pump_curves=curves,
        r1_ohm=pr["r1_kohm"] * 1e3, c1_pf=pr["c1_pf"], c2_pf=pr["c2_pf"], r3_ohm=pr["r3_kohm"] * 1e3,
        c3_pf=pr["c3_pf"], r_feed_ohm=pr["feed_kohm"] * 1e3,
        kvco_mhz_v=[k / 1e6 for k in kvw["kvco_hz_v"]], kvco_nom_mhz_v=kvw["kvco_mid_hz_v"][dm] / 1e6
        if dm in kvw["kvco_mid_hz_v"] else float(np.median(kvw["kvco_hz_v"])) / 1e6,
        ratios=list(model_bench.SPEC_RATIOS), f_ref_hz=pump.F_REF, temp_c=float(c["temp"]),
        i_n_pa_rthz=math.sqrt(i_n2) * 1e12, pn1m_dbc=float(pn[ik]), pn_hdr_1m_dbc=hf["pn_hdr_1m_dbc"],
        osc_pn=dict(f_hz=f2["f_l_hz"], l_dbc=f2["l_dbc"][ik]),
        i_n2_table=dict(f_hz=list(f_pn), a2_hz=list(i_n2_f)),
        r1_noise_table=dict(f_hz=list(rn["r1"]["lock"]["f"]), a2_hz=list(rn["r1"]["lock"]["s"])),
        r3_noise_table=dict(f_hz=list(rn["r3"]["lock"]["f"]), a2_hz=list(rn["r3"]["lock"]["s"])),
        div_pn=dict(f_hz=list(dn["f"]), l_dbc=list(dn["l_dbc"])),
        div_floor_dbc=DIV_EXCLUDED_DBC, f0_hz=float(f2["f0_hz"][ik]), osc_power_mw=float(f2["power_mw"][ik]),
        cal_loss_db=kf["cal_loss_db"], cal_gain_db=kf["cal_gain_db"], t_q_ps=max(pr["t_lock_ps"], 0.0))
    t0 = time.time()
    res = model_bench.run_model(params)
    times["model"] = time.time() - t0
    times["all"] = time.time() - t_all

    out = {k: res[k] for k in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "jitter_ps", "jitter_pump_ps", "jitter_r_ps",
                               "jitter_osc_ps", "jitter_div_ps", "jitter_mash_ps", "jitter_mash_straight_ps",
                               "fom_db", "fom_100k_db",
                               "cal_loss_db", "cal_gain_db", "frac_spur_dbc")}
    out["jitter_mash_fold"] = res["jitter_mash_ps"] / res["jitter_mash_straight_ps"]
    out.update(icp_ua=pr["icp_ua"], i_n_1m_pa_rthz=math.sqrt(i_n2) * 1e12, kvco_min_mhz_v=min(kvw["kvco_hz_v"]) / 1e6,
               kvco_max_mhz_v=max(kvw["kvco_hz_v"]) / 1e6, pn1m_best_dbc=float(pn.min()), kept_code=kept,
               best_code=int(f2["best_code"]), pn_hdr_1m_dbc=hf["pn_hdr_1m_dbc"],
               pn1m_kept_dbc=float(pn[ik]), pn100k_kept_dbc=float(p100[ik]), pn100k_best_dbc=float(p100.min()),
               best_code_100k=int(f2["best_code_100k"]), peak_code=int(f2["peak_code"]),
               peak_to_best_codes=int(f2["peak_to_best_codes"]), peak_to_best_100k_codes=int(f2["peak_to_best_100k_codes"]),
               cal_loss_100k_db=kf["cal_loss_100k_db"], cal_gain_100k_db=kf["cal_gain_100k_db"],
               kept_to_best_codes=kf["kept_to_best_codes"], kept_to_best_100k_codes=kf["kept_to_best_100k_codes"],
               f2_repeat_code=int(f2["repeat_code"]), f2_repeat_l1m_db=f2["repeat_l1m_db"],
               f2_repeat_l100k_db=f2["repeat_l100k_db"],
               corner_kept_khz=float(f2["corner_hz"][ik]) / 1e3, dm_f2=dm, run_s=times["all"])
    out.update({f"k_{s}_kept_mhz_v": float(f2["k_hz_v"][s][ik]) / 1e6 for s in f2["k_hz_v"]})
    out.update({f"t_{k}_s": v for k, v in times.items() if k != "all"})
    detail = dict(
        corner=c, date_utc=time.strftime("%Y-%m-%d %H:%M", time.gmtime()), folder=str(wd), params=params,
        model=res["detail"], times_s=times,
        bands=dict(vmid=vmid, f_vmid_ghz=[x / 1e9 for x in bands["f_hz"]], in_use=bands["use"], dm_f2=dm,
                   step_mhz={d: bands["step_hz"][d] / 1e6 for d in bands["use"]}),
        kvco=dict(window_v=[w_lo, w_hi], curves_ghz=kvw["curves_ghz"], pull_mhz=pull_hz / 1e6,
                  drift_mhz=kvw["drift_hz"] / 1e6, kvco_mid_mhz_v={d: k / 1e6 for d, k in kvw["kvco_mid_hz_v"].items()}),
        f2={k: f2[k] for k in ("codes", "vtune", "f0_hz", "a_h2_mv", "gate_cm_mv", "pn1m_dbc", "pn100k_dbc",
                               "pn1m_white_dbc", "pn100k_core_dbc", "best_code_100k_core", "corner_hz", "corner_in_table", "k_hz_v", "pn_by_source_dbc",
                               "f_l_hz", "l_dbc", "vddo_counted", "bias_pair_v", "bias_tail_v", "power_mw", "fom_db",
                               "fom100k_db", "best_code", "best_code_100k", "peak_code", "peak_to_best_codes",
                               "peak_to_best_100k_codes", "kvco_hz_v", "f0_error_hz", "repeat", "sim_s", "total_s")},
        f2_parts=f2["parts"],
        pump={k: v for k, v in pr.items()}, pump_icp_window_ua=icp_set,
        pump_noise_a2_hz={k: dict(f_hz=f, a2_hz=v) for k, (f, v) in sn.items()},
        pump_noise_1m_a2_hz={k: float(np.exp(np.interp(np.log(F_NOISE), np.log(f), np.log(v)))) for k, (f, v) in sn.items()},
        pump_i_n_pa_rthz=math.sqrt(i_n2) * 1e12,
        resistor_noise={k: {b: dict(f_hz=x["f"], a2_hz=x["s"], i_dc_a=x["i_dc"]) for b, x in d.items()} for k, d in rn.items()},
        header=hf,
        cal=dict(gain=cr["gain"], vpd_by_gain_v=cr["vpd_by_gain_v"], amps_v=cr["amps_v"], vpd_v=cr["vpd_v"],
                 vpd_codes_v=cr["vpd_codes_v"], vpd_monotonic=cr["vpd_monotonic"], result=cr["cal"],
                 dac_levels_v=cr["levels"]),
        divider_noise=_div_detail(dn),
        not_measured=dict(pfd="the PFD's own timing noise (ref and div to up/dn): part 6 holds UP and DN static"))
    (wd / "model.json").write_text(json.dumps(dict(figures=out, detail=detail), indent=1, default=_json) + "\n")
    return dict(out, detail=detail)


def _div_detail(dn):
    """Part 6c's record for model.json: L_div(f) and each node's figures and spectra."""
    return dict(f_hz=dn["f"], l_dbc=dn["l_dbc"], f_in_hz=dn["f_in"], f_div_hz=dn["f_div"],
                nodes={k: dict(t_cross_ps=x["t_cross"] * 1e12, slew_v_ns=x["sr"] / 1e9, t_w_ps=x["t_w"] * 1e12,
                               i_sw_ua=x["i_sw"] * 1e6, c_eff_ff=x["c_eff"] * 1e15, held_v=x["held"],
                               s_i_a2_hz=x["s_i"], l_dbc=x["l_dbc"]) for k, x in dn["nodes"].items()})


def _json(x):
    if isinstance(x, (np.integer,)):
        return int(x)
    if isinstance(x, (np.floating,)):
        return float(x)
    if isinstance(x, np.ndarray):
        return x.tolist()
    if isinstance(x, tuple):
        return list(x)
    return str(x)


def spectra_by_hand(base_json, wd, header, netlist):
    """The noise spectra's decks alone (parts 6, 6b and 6c) at the corner, and the model (part 8) rerun on the
    figures of an earlier model run BASE_JSON with the spectra put in place of its single figures: the
    jitter by source before (BASE_JSON's own, as it stands) and after. Writes WD/model.json (figures and
    detail as a model run's, detail["by_hand"] naming the base) for `plots.py pn`. By hand only: the
    figures are those of BASE_JSON's blocks, not of a model run of this commit."""
    base = json.loads(pathlib.Path(base_json).read_text())
    params = dict(base["detail"]["params"])
    fig = base["figures"]
    pr = base["detail"]["pump"]
    vmid = float(spice.corner()["vdd"]) / 2
    sn = pump_noise(wd, header, netlist, vmid)
    f_pn, i_n2_f = pump_i_n2(sn, pr["t_lock_ps"] * 1e-12, pr["reset_ps"] * 1e-12)
    rn = resistor_noise(wd, header, netlist)
    dn = divider_noise(wd, header, netlist)
    params.update(div_pn=dict(f_hz=list(dn["f"]), l_dbc=list(dn["l_dbc"])), i_n2_table=dict(f_hz=list(f_pn), a2_hz=list(i_n2_f)),
                  r1_noise_table=dict(f_hz=list(rn["r1"]["lock"]["f"]), a2_hz=list(rn["r1"]["lock"]["s"])),
                  r3_noise_table=dict(f_hz=list(rn["r3"]["lock"]["f"]), a2_hz=list(rn["r3"]["lock"]["s"])))
    res = model_bench.run_model(params)
    before = base["detail"]["model"]["jitter_fs_worst"]
    after = res["detail"]["jitter_fs_worst"]
    i1m = float(np.exp(np.interp(np.log(F_NOISE), np.log(f_pn), np.log(i_n2_f))))
    out = {k: v for k, v in res.items() if k != "detail"}
    out["i_n_1m_pa_rthz"] = math.sqrt(i1m) * 1e12
    detail = dict(corner=spice.corner(), date_utc=time.strftime("%Y-%m-%d %H:%M", time.gmtime()), folder=str(wd),
                  by_hand=dict(base=str(base_json), base_jitter_ps=fig["jitter_ps"], jitter_fs_before=before,
                               jitter_fs_after=after, base_i_n_pa_rthz=base["detail"]["params"]["i_n_pa_rthz"]),
                  params=params, model=res["detail"],
                  pump_noise_a2_hz={k: dict(f_hz=f, a2_hz=v) for k, (f, v) in sn.items()},
                  resistor_noise={k: {b: dict(f_hz=x["f"], a2_hz=x["s"], i_dc_a=x["i_dc"]) for b, x in d.items()}
                                  for k, d in rn.items()},
                  divider_noise=_div_detail(dn))
    (pathlib.Path(wd) / "model.json").write_text(json.dumps(dict(figures=out, detail=detail), indent=1, default=_json) + "\n")
    return out, before, after


def main():
    if sys.argv[1:2] == ["spectra"]:
        wd = spice.workdir("build/model/spectra_" + spice.corner()["name"])
        try:
            out, before, after = spectra_by_hand(sys.argv[2], wd, spice.header(wd), spice.netlist(wd, cells()))
        except (spice.SimError, ValueError, OSError, KeyError) as e:
            print(f"model spectra by hand failed: {type(e).__name__}: {e}", file=sys.stderr)
            return 1
        for k in ("pump", "r1", "r3", "osc", "div", "mash", "total"):
            print(f"# jitter {k:5s}: {before[k]:8.1f} fs before, {after[k]:8.1f} fs after")
        for k, v in out.items():
            print(f"{k} = {v:.6g}")
        return 0
    wd = spice.workdir("build/model/run_" + spice.corner()["name"])
    try:
        r = run(wd, spice.header(wd), spice.netlist(wd, cells()))
    except (spice.SimError, ValueError, OSError) as e:
        (pathlib.Path(wd) / "model_error.txt").write_text(f"{type(e).__name__}: {e}\n")
        print(f"model bench failed: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    for k, v in r.items():
        if k != "detail":
            print(f"{k} = {v:.6g}")
    cal = r["detail"]["cal"]["result"]
    print(f"cal_error = {int(cal['sat'] or cal['notrip'] or cal['lost'])}")
    print(f"vpd_monotonic = {int(r['detail']['cal']['vpd_monotonic'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
