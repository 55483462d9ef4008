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
 2. header : the header's L(1 MHz) through kvddo, as benches/header.py computes it (header_pn below:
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
 6. pnoise : the pump's output current noise at 1 MHz (.noise, vctrl held at vmid) idle (bleed only),
             UP on, DN on, both on; averaged over a locked reference cycle:
                 i_n^2 = S_idle + (S_one - S_idle) |t_lock| / T_ref + (S_both - S_idle) t_reset / T_ref
             (S_one: UP's state when t_lock > 0, the divider late, else DN's; t_reset: the pump bench's
             reset_ps). White at the 1 MHz density (flicker below 1 MHz is not counted).
 7. cal    : benches/calfe.py: the DAC's 64 levels; the gain the logic picks at CM 16 (auto_gain, on the
             sweep's A_H2 at code 16); vpd at N_VPD amplitudes evenly over the sweep's A_H2 range in one
             transient; vpd per code by linear interpolation in A_H2 (the front end's response is smooth
             and monotonic over a range of ~10 %; 32 holds of 55 ns would cost ~5x more); then
             rtl/cm_cal.sv in Icarus against that table: the kept code.
             cal_loss_db = L(1 MHz)[kept] - min L(1 MHz); cal_gain_db = max L(1 MHz) - L(1 MHz)[kept],
             with flicker (cal_loss_100k_db the same at 100 kHz, printed).
 8. model  : benches/model_bench.py run_model on the figures above at the kept code: BW and PM over
             (Icp in the window) x (Kvco set) x ratios, jitter 10 kHz-40 MHz by source at the worst ratio
             and pump curve with the oscillator as its L(f) table at the kept code (header included), FOM
             at 1 MHz and at 100 kHz with the varactor feed added, fractional spur.

Not measured by any bench: the dividers' phase-noise floor. The jitter here is the specification's
(simulated oscillator and pump noise, MASH included); the divider term is excluded (its floor passed as
DIV_EXCLUDED_DBC, i.e. nothing) and the JSON says so.

Printed: bw_min_mhz bw_max_mhz pm_min_deg jitter_ps fom_db fom_100k_db cal_loss_db cal_gain_db
frac_spur_dbc, and icp_ua kvco_min_mhz_v kvco_max_mhz_v pn1m_best_dbc kept_code best_code pn_hdr_1m_dbc,
pn1m_kept_dbc pn100k_kept_dbc pn100k_best_dbc best_code_100k peak_code peak_to_best_codes
peak_to_best_100k_codes cal_loss_100k_db corner_kept_khz k_<source>_kept_mhz_v dm_f2 run_s, and the
parts' times t_<part>_s; the `model` mode of benches/vioquad.py prints the F2 sweep's table per code
before them ('# f2' lines).

By hand: VIOQUAD_CORNER=tt .venv/bin/python benches/model_run.py   (folder build/model/run_<corner>)
    VIOQUAD_CORNER=tt .venv/bin/python benches/model_run.py spectra BASE/model.json   parts 6 and 6b alone,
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

F_TARGET = 4.0625e9              # integer mode, N = 26
N_VPD = 6                        # front-end amplitudes over the sweep's A_H2 range
DIV_EXCLUDED_DBC = -300.0        # the dividers' floor: not measured, excluded (see the docstring)
F_NOISE = 1e6                    # pump noise density read here


def cells():
    """Every leaf the parts use (by hand; under signoff $SIGNOFF_NETLIST holds them all)."""
    out = []
    for c in pump.CELLS + f2sweep.leaves() + hdr.LEAVES + calfe.CELLS:
        if c not in out:
            out.append(c)
    return out


# ------------------------------------------------------------------ 1, 3: bands and Kvco (tuning deck)
def osc_points(wd, header, netlist, pts_in, name):
    """f at each (vt, dm, cm=16) of PTS_IN in one transient of the tuning bench's deck."""
    pts, t, prev = [], tuning.T_START, 0.3
    for i, (vt, dm) in enumerate(pts_in):
        if vt != prev:
            t += tuning.T_VT
            prev = vt
        p = dict(vt=vt, dm=dm, cm=16, settle=tuning.T_BAND, tsw=t)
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
            f".include {header}\n.include {netlist}\nvdd vdd 0 {vdd}\n{pump._ib()}{pump._pump(vdd)}"
            f"vup up 0 0\nvupb upb 0 {vdd}\nvdn dn 0 0\nvdnb dnb 0 {vdd}\n"
            f"vc vctrl 0 {vmid}\nhm out 0 vc 1\nrl out 0 1meg\nvdum dum 0 0 ac 1\nrdum dum 0 1k\n"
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


def block_device(cell, name):
    """The model and parameters of device NAME in blocks/CELL.spice ("rppd w=1u l=44.5u"), so the noise
    decks run the block's own resistor, not a copy that could drift from it."""
    text = (ROOT / "blocks" / f"{cell}.spice").read_text()
    m = re.search(rf"^{re.escape(name)}\s+\S+\s+\S+\s+\S+\s+([^;\n]+)", text, re.M | re.I)
    if not m:
        raise spice.SimError(f"no device {name} in blocks/{cell}.spice")
    return m.group(1).strip()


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
    r1 = block_device("lpf", "XR1")
    r3 = block_device("lpf", "XR3")
    rf = block_device("varactor", "XR")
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


# ------------------------------------------------------------------ 6: header (its L(1 MHz))
def header_pn(wd, header, netlist):
    """pn_hdr_1m_dbc as benches/header.py header_figures computes it, from its runs that feed it: the two
    oscillator runs with vddo moved +-10 mV through the reference (kvddo; the core's load slope g) and the
    noise deck. The core's load line is taken through the two runs' mean point instead of a third,
    nominal run: in the CI run of f2a9ae0 the line from the mean point gave the nominal run's own ct
    current within 0.03 % (3.5 uA of 11.4 mA) at every corner. Not run: the vdd +-10 mV runs (kpush)
    and the enable run, which feed rows of the header bench, not this one."""
    ts = time.time()
    di = hdr.DV / hdr.R_FILTER
    hi = hdr.osc_run(wd, header, netlist, "header_osc_vref_hi", i_ref=+di)
    lo = hdr.osc_run(wd, header, netlist, "header_osc_vref_lo", i_ref=-di)
    ts = stamp("header: two oscillator runs", ts)
    dvct = hi["vct"] - lo["vct"]
    if abs(dvct) < 5e-3:
        raise spice.SimError(f"the reference moved vddo by only {dvct * 1e3:.2f} mV")
    kvddo = (hi["f"] - lo["f"]) / dvct
    v0, i0 = (hi["vct"] + lo["vct"]) / 2, (hi["ict"] + lo["ict"]) / 2
    g = (hi["ict"] - lo["ict"]) / dvct
    spice.run(hdr.deck_noise(header, netlist, wd, i0, v0, g), wd, "header_noise")
    d = np.loadtxt(pathlib.Path(wd) / "header_noise.txt")
    if d.ndim != 2 or d[-1, 0] < 1e8 * (1 - 1e-6):
        raise spice.SimError("noise deck: spectrum does not reach 100 MHz")
    vn = float(np.exp(np.interp(np.log(1e6), np.log(d[:, 0]), np.log(d[:, 1]))))
    pn = 20 * math.log10(abs(kvddo) * vn / (math.sqrt(2) * 1e6))
    stamp("header: noise", ts)
    return dict(pn_hdr_1m_dbc=pn, vn_ct_nv_1m=vn * 1e9, kvddo_mhz_per_v=kvddo / 1e6, vct_v=v0, ict_ma=i0 * 1e3,
                load_g_ms=g * 1e3, dvct_mv=dvct * 1e3, spectrum=(list(d[:, 0]), list(d[:, 1] ** 2)))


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
    hf = part("header", lambda w: header_pn(w, header, netlist))
    f2 = part("f2", lambda w: f2sweep.cm_sweep(w, header, netlist, dm, range(32),
                                               vddo_noise=tuple(np.asarray(x) for x in hf["spectrum"])))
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
    cal_loss = float(pn[ik] - pn.min())
    cal_gain = float(pn.max() - pn[ik])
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
        div_floor_dbc=DIV_EXCLUDED_DBC, f0_hz=float(f2["f0_hz"][ik]), osc_power_mw=float(f2["power_mw"][ik]),
        cal_loss_db=cal_loss, cal_gain_db=cal_gain, t_q_ps=max(pr["t_lock_ps"], 0.0))
    t0 = time.time()
    res = model_bench.run_model(params)
    times["model"] = time.time() - t0
    times["all"] = time.time() - t_all

    out = {k: res[k] for k in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "jitter_ps", "fom_db", "fom_100k_db",
                               "cal_loss_db", "cal_gain_db", "frac_spur_dbc")}
    out.update(icp_ua=pr["icp_ua"], kvco_min_mhz_v=min(kvw["kvco_hz_v"]) / 1e6,
               kvco_max_mhz_v=max(kvw["kvco_hz_v"]) / 1e6, pn1m_best_dbc=float(pn.min()), kept_code=kept,
               best_code=int(f2["best_code"]), pn_hdr_1m_dbc=hf["pn_hdr_1m_dbc"],
               pn1m_kept_dbc=float(pn[ik]), pn100k_kept_dbc=float(p100[ik]), pn100k_best_dbc=float(p100.min()),
               best_code_100k=int(f2["best_code_100k"]), peak_code=int(f2["peak_code"]),
               peak_to_best_codes=int(f2["peak_to_best_codes"]), peak_to_best_100k_codes=int(f2["peak_to_best_100k_codes"]),
               cal_loss_100k_db=float(p100[ik] - p100.min()), corner_kept_khz=float(f2["corner_hz"][ik]) / 1e3,
               dm_f2=dm, run_s=times["all"])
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
                               "peak_to_best_100k_codes", "kvco_hz_v", "f0_error_hz", "sim_s", "total_s")},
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
        not_measured=dict(div_floor="no bench measures the dividers' noise: excluded from the jitter "
                                    f"(floor passed as {DIV_EXCLUDED_DBC} dBc/Hz)"))
    (wd / "model.json").write_text(json.dumps(dict(figures=out, detail=detail), indent=1, default=_json) + "\n")
    return dict(out, detail=detail)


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
    """The noise spectra's decks alone (parts 6 and 6b) at the corner, and the model (part 8) rerun on the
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
    params.update(i_n2_table=dict(f_hz=list(f_pn), a2_hz=list(i_n2_f)),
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
                                  for k, d in rn.items()})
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
