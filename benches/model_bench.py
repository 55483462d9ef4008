#!/usr/bin/env python3
"""The `model` bench's figures from measured block figures: the sampled loop model (model/) fed by
the pump, tuning, oscillator, header and calibration benches at one corner.

    run_model(params) -> dict    bw_min_mhz, bw_max_mhz, pm_min_deg, jitter_ps, fom_db, fom_100k_db,
                                 frac_spur_dbc (+ cal_loss_db, cal_gain_db passed through), the jitter
                                 by source (jitter_<source>_ps) with jitter_mash_straight_ps, and detail
    step_agreement(params, t_s, e_s, step_s) -> step_err_pct   the loop bench's phase step against
                                 the model (model/timedomain.py, step_err_pct, defines it)
    model_params(params) -> dict the model's SI parameter dict at the nominal loop point
    kvco_over_window(table, v_lo, v_hi) -> list of Kvco (Hz/V): slopes of a tuning table inside a window

params (measured figures; units in the names):
    icp_ua              pump gain at the lock point (the slope of the pump curve, or UP/DN's mean)
    icp_ua_set          (optional) pump gains over the control window and corner, for the BW/PM set
    pump_curves         list of {"dt_ps": [...], "q_fc": [...]}: net charge a reference cycle (fC, > 0
                        raises vctrl) against the divider's lateness t_div - t_ref (ps), e.g. at vctrl
                        0.35, 0.6, 0.85 V; jitter and spur take the worst curve
    r1_ohm c1_pf c2_pf r3_ohm c3_pf r_feed_ohm   the filter (r_feed: the varactor block's feed;
                        c3: the varactors' common node)
    kvco_mhz_v          Kvco over the bands and the control window in use (list); the BW/PM set
    kvco_nom_mhz_v      (optional) Kvco for jitter; default the median of kvco_mhz_v
    ratios              division ratios to judge (the specification's 25.6..26.56 and 26)
    f_ref_hz            reference frequency
    temp_c              the corner's temperature (resistor noise)
    i_n_pa_rthz         pump input-referred current noise density (pA/rtHz, averaged over the cycle)
    i_n2_table          (optional) {"f_hz": [...], "a2_hz": [...]}: the pump's cycle-averaged i_n^2(f),
                        1 kHz..100 MHz with its flicker; when given it replaces i_n_pa_rthz in the jitter
    r1_noise_table, r3_noise_table   (optional) {"f_hz": [...], "a2_hz": [...]}: the Norton noise current
                        of R1 and of R3 in series with the feed, from .noise on the kit's resistors; when
                        given they replace 4kT/R
    pn1m_dbc            the oscillator core's L(1 MHz) at the calibrated CM code (without header and feed)
    pn_hdr_1m_dbc       the header's L(1 MHz) (its vddo noise through the pushing)
    osc_pn              (optional) {"f_hz": [...], "l_dbc": [...]}: the free-running oscillator's whole
                        L(f) at the calibrated code from the oscillator sweep, 1 kHz..100 MHz (core
                        white noise, each slow source's upconverted flicker, the header's and the gate
                        bias's noise; without the varactor feed); when given it replaces pn1m_dbc and
                        pn_hdr_1m_dbc (then not needed) for the jitter's oscillator source and the FOMs,
                        and must cover the jitter band
    div_floor_dbc       the dividers' phase-noise floor at the divider output (dBc/Hz)
    div_pn              (optional) {"f_hz": [...], "l_dbc": [...]}: the dividers' added L(f) at their
                        output (the reference side); when given it replaces div_floor_dbc
    f0_hz, osc_power_mw the oscillator's frequency and whole supply power (core + header) for the FOM
    cal_loss_db, cal_gain_db   (optional) from the calibration sweep, passed through
    t_q_ps              (optional) the instant after the reference edge at which a change of timing
                        moves the pump's charge; default the first curve's lock point (in lock the
                        UP pulse starts on the reference and the divider's edge, that much later,
                        ends it, so a timing change acts there)
    mash_cycles         (optional) cycles a MASH run, default 2^18

Jitter is judged at the nominal loop point (icp_ua, kvco_nom) at every ratio and pump curve, the
worst taken; BW and PM over every (Icp*R1, Kvco, N) point of the sets, in the z domain.
jitter_mash_straight_ps is the MASH term at the worst point run again through the straight curve of
that pump curve's slope and lock offset (mash_straight): beside jitter_mash_ps it shows what the
curve's bend folds into the band (design review R4-2).

By hand: `benches/model_bench.py start` computes the architecture's start values (section
"Blocks, ports and budgets", lpf row, and "Loop") with stated stand-ins for the figures the pump
bench will measure, and draws plots/pn_sources_start.png.
"""
import json
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loop, mash, noise, timedomain  # noqa: E402

T_ZERO_C = 273.15
SPEC_RATIOS = (25.6, 26.0, 26.3, 26.56)      # the specification's ends, integer mode, a middle ratio


def model_params(params):
    """The model's SI dict at the nominal loop point."""
    kv = [float(k) for k in params["kvco_mhz_v"]]
    kvco_nom = float(params.get("kvco_nom_mhz_v", np.median(kv)))
    t_q = float(params["t_q_ps"]) * 1e-12 if "t_q_ps" in params else max(curves(params)[0].lock_point(), 0.0)
    return dict(f_ref=float(params["f_ref_hz"]), n=float(np.median(params["ratios"])),
                icp=float(params["icp_ua"]) * 1e-6, r1=float(params["r1_ohm"]), c1=float(params["c1_pf"]) * 1e-12,
                c2=float(params["c2_pf"]) * 1e-12, r3=float(params["r3_ohm"]), r_feed=float(params["r_feed_ohm"]),
                c3=float(params["c3_pf"]) * 1e-12, kvco=kvco_nom * 1e6, t_q=t_q)


def curves(params):
    out = []
    for c in params["pump_curves"]:
        out.append(timedomain.PumpCurve(np.asarray(c["dt_ps"], float) * 1e-12, np.asarray(c["q_fc"], float) * 1e-15))
    if not out:
        raise ValueError("no pump curve: the MASH runs through the measured pump, never a linear one")
    return out


def kvco_over_window(table, v_lo, v_hi):
    """Kvco (Hz/V) of each band between neighbouring tuning points inside [v_lo, v_hi].
    table: {band: [[vtune_v, f_hz], ...]} as the tuning bench's kvco_table gives it."""
    out = []
    for band, pts in table.items():
        pts = sorted((float(v), float(f)) for v, f in pts)
        for (va, fa), (vb, fb) in zip(pts[:-1], pts[1:]):
            if va >= v_lo - 1e-9 and vb <= v_hi + 1e-9:
                out.append((fb - fa) / (vb - va))
    if not out:
        raise ValueError(f"no tuning segment inside the window {v_lo}..{v_hi} V")
    return out


def run_model(params):
    """The model bench's figures from PARAMS (the module's list). Jitter's oscillator source and the
    FOMs take the oscillator's L(f) from the table osc_pn when given, else from pn1m_dbc and
    pn_hdr_1m_dbc added in power and extended as 1/f^2 (no flicker: at 100 kHz that is the 1 MHz
    figure moved by 20 dB). To the oscillator's L the FOMs add the varactor feed resistor's FM noise
    (noise.resistor_fm_pn_dbc, in power) at the same offset:

        fom_db       = L(1 MHz)   - 20 log10(f0 / 1 MHz)   + 10 log10(P / 1 mW)
        fom_100k_db  = L(100 kHz) - 20 log10(f0 / 100 kHz) + 10 log10(P / 1 mW)

    detail holds the oscillator's own L at both offsets (osc_l1m_dbc, osc_l100k_dbc), where it came
    from (osc_pn_from: "table" or "1/f^2"), the feed's terms and the sums the FOMs use.
    Every fractional (ratio, curve) point runs the MASH a second time through its straight curve
    (mash_straight): jitter_mash_straight_ps at the worst point, mash_straight in
    jitter_fs_by_ratio, and mash_fold_at_worst_ratio, per curve at the worst ratio, the pair with
    the fitted slope, the local slopes' range and the span."""
    p = model_params(params)
    icp_set = [float(i) * 1e-6 for i in params.get("icp_ua_set", [params["icp_ua"]])]
    icp_r1_set = [i * p["r1"] for i in icp_set]
    kvco_set = [float(k) * 1e6 for k in params["kvco_mhz_v"]]
    ratios = [float(r) for r in params["ratios"]]

    nz = dict(i_n=float(params["i_n_pa_rthz"]) * 1e-12, temp_k=float(params["temp_c"]) + T_ZERO_C,
              div_floor_dbc=float(params["div_floor_dbc"]))
    for key, name, what in (("i_n2_table", "i_n2_f", "pump i_n^2(f)"), ("r1_noise_table", "i_r1_n2_f", "R1 noise"),
                            ("r3_noise_table", "i_r3_n2_f", "R3 + feed noise")):
        if params.get(key) is not None:
            t = dict(f_hz=[float(x) for x in params[key]["f_hz"]], s=[float(x) for x in params[key]["a2_hz"]])
            noise.density(1e6, t, what)                                       # a bad table raises here
            covers(t, what)
            nz[name] = t
    if params.get("div_pn") is not None:
        t = dict(f_hz=[float(x) for x in params["div_pn"]["f_hz"]], l_dbc=[float(x) for x in params["div_pn"]["l_dbc"]])
        noise.interp_loglog(1e6, t["f_hz"], t["l_dbc"], "divider L(f)")
        covers(t, "div_pn")
        nz["div_table"] = t
    if params.get("osc_pn") is not None:
        table = dict(f_hz=[float(x) for x in params["osc_pn"]["f_hz"]],
                     l_dbc=[float(x) for x in params["osc_pn"]["l_dbc"]])
        noise.osc_table_pn_dbc(1e6, table)                                   # a bad table raises here
        if table["f_hz"][0] > noise.F_LO * (1 + 1e-9) or table["f_hz"][-1] < noise.F_HI * (1 - 1e-9):
            raise ValueError(f"osc_pn covers {table['f_hz'][0]:.4g}..{table['f_hz'][-1]:.4g} Hz, not the jitter "
                             f"band {noise.F_LO:.4g}..{noise.F_HI:.4g} Hz")
        nz["osc_table"] = table
        osc_pn = lambda f: noise.osc_table_pn_dbc(f, table)                  # noqa: E731
    else:
        nz.update(pn1m_dbc=float(params["pn1m_dbc"]), pn_hdr_1m_dbc=float(params["pn_hdr_1m_dbc"]))
        osc_pn = lambda f: noise.osc_pn_dbc(f, nz["pn1m_dbc"], nz["pn_hdr_1m_dbc"])   # noqa: E731
    dyn = loop.sweep(p, icp_r1_set, kvco_set, ratios, domain="z")
    cycles = int(params.get("mash_cycles", 1 << 18))
    per = []
    for ratio in ratios:
        for k, c in enumerate(curves(params)):
            j = noise.jitter_by_source(p, nz, ratio, c, cycles)
            j.update(ratio=ratio, curve=k, **mash_straight(p, nz, ratio, c, cycles, j))
            per.append(j)
    worst = max(per, key=lambda j: j["total"])
    spur = max(per, key=lambda j: j["frac_spur_dbc"])
    s_phi = spectra(p, nz, worst["ratio"], curves(params)[worst["curve"]], cycles)

    f0 = float(params["f0_hz"])
    p_w = float(params["osc_power_mw"]) * 1e-3
    fom, pn = {}, {}
    for f_m in (1e6, 1e5):
        pn_feed = noise.resistor_fm_pn_dbc(f_m, p["r_feed"], p["kvco"], nz["temp_k"])
        pn_osc = osc_pn(f_m)
        pn_all = 10 * np.log10(10 ** (pn_osc / 10) + 10 ** (pn_feed / 10))
        fom[f_m] = noise.fom_db(pn_all, f_m, f0, p_w)
        pn[f_m] = dict(osc=float(pn_osc), feed=float(pn_feed), all=float(pn_all))

    out = dict(bw_min_mhz=dyn["bw_min_hz"] / 1e6, bw_max_mhz=dyn["bw_max_hz"] / 1e6, pm_min_deg=dyn["pm_min_deg"],
               jitter_ps=worst["total"] * 1e12, fom_db=fom[1e6], fom_100k_db=fom[1e5],
               frac_spur_dbc=spur["frac_spur_dbc"])
    out.update(jitter_pump_ps=worst["pump"] * 1e12, jitter_r_ps=float(np.hypot(worst["r1"], worst["r3"])) * 1e12,
               jitter_osc_ps=worst["osc"] * 1e12, jitter_div_ps=worst["div"] * 1e12, jitter_mash_ps=worst["mash"] * 1e12,
               jitter_mash_straight_ps=worst["mash_straight"] * 1e12)
    for k in ("cal_loss_db", "cal_gain_db"):
        if k in params:
            out[k] = float(params[k])
    out["detail"] = dict(
        bw_nom_mhz=loop.bw_3db_hz(p) / 1e6, pm_nom_deg=loop.phase_margin_deg(p),
        icp_r1_v=icp_r1_set, points=dyn["points"],
        jitter_fs_worst={k: worst[k] * 1e15 for k in ("pump", "r1", "r3", "osc", "div", "mash", "total")},
        jitter_worst_at=dict(ratio=worst["ratio"], curve=worst["curve"]),
        s_phi_worst=s_phi,
        noise_from={k: ("spectrum" if n in nz else "single figure") for k, n in
                    (("pump", "i_n2_f"), ("r1", "i_r1_n2_f"), ("r3", "i_r3_n2_f"), ("div", "div_table"))},
        jitter_fs_by_ratio=[dict(ratio=j["ratio"], curve=j["curve"], total=j["total"] * 1e15, mash=j["mash"] * 1e15,
                                 mash_straight=j["mash_straight"] * 1e15,
                                 e_min_ps=j["e_min"] * 1e12, e_max_ps=j["e_max"] * 1e12, e_lock_ps=j["e_lock"] * 1e12)
                            for j in per],
        mash_fold_at_worst_ratio=[dict(curve=j["curve"], mash_fs=j["mash"] * 1e15, mash_straight_fs=j["mash_straight"] * 1e15,
                                       slope_fit_ua=j["slope_fit"] * 1e6, slope_min_ua=j["slope_min"] * 1e6,
                                       slope_max_ua=j["slope_max"] * 1e6, span_ps=[j["e_min"] * 1e12, j["e_max"] * 1e12],
                                       e_lock_ps=j["e_lock"] * 1e12)
                                  for j in per if j["ratio"] == worst["ratio"]],
        frac_spur=dict(ratio=spur["ratio"], curve=spur["curve"], f_hz=spur["f_spur"], found=spur["spur_found"]),
        osc_pn_from="table" if "osc_table" in nz else "1/f^2",
        osc_l1m_dbc=pn[1e6]["osc"], osc_l100k_dbc=pn[1e5]["osc"],
        pn1m_with_header_and_feed_dbc=pn[1e6]["all"], pn_feed_1m_dbc=pn[1e6]["feed"],
        pn100k_with_header_and_feed_dbc=pn[1e5]["all"], pn_feed_100k_dbc=pn[1e5]["feed"])
    return out


def mash_straight(p, nz, ratio, curve, cycles, j, bend_half=50e-12):
    """The MASH term at RATIO through the straight curve of CURVE's slope and lock offset
    (PumpCurve.straight over the lateness range e_min..e_max of the run through CURVE, J's), the same
    dither and cycles: what the MASH gives when the curve folds nothing. In integer mode there is no
    MASH and no span: the term is J's own. Also the curve's fitted slope and the least and largest
    slope over 2 BEND_HALF-wide windows, BEND_HALF apart, inside the span (the bend). One more MASH
    run a point: about 0.5 s at 2^18 cycles, 4-5 s for run_model's nine fractional points."""
    if not mash.frac_word(ratio)[1] or not j["e_max"] > j["e_min"]:
        g = curve.slope(j["e_lock"])
        return dict(mash_straight=j["mash"], slope_fit=g, slope_min=g, slope_max=g)
    line = curve.straight(j["e_min"], j["e_max"])
    s = noise.jitter_by_source(p, nz, ratio, line, cycles)
    e = np.arange(j["e_min"] + bend_half, j["e_max"] - bend_half + 1e-15, bend_half)
    local = [curve.slope(x, bend_half) for x in e] or [curve.slope(j["e_lock"], bend_half)]
    return dict(mash_straight=s["mash"], slope_fit=line.slope(j["e_lock"]), slope_min=float(min(local)),
                slope_max=float(max(local)))


def covers(table, what, f_lo=noise.F_LO, f_hi=noise.F_HI):
    """ValueError unless TABLE's offsets cover the jitter band: a spectrum is measured, not extended."""
    if table["f_hz"][0] > f_lo * (1 + 1e-9) or table["f_hz"][-1] < f_hi * (1 - 1e-9):
        raise ValueError(f"{what} covers {table['f_hz'][0]:.4g}..{table['f_hz'][-1]:.4g} Hz, not the jitter "
                         f"band {f_lo:.4g}..{f_hi:.4g} Hz")


def spectra(p, nz, ratio, curve, cycles, f_lo=1e3, f_hi=1e8):
    """S_phi (rad^2/Hz) by source at RATIO through CURVE over F_LO..F_HI (the plot's span): the stationary
    sources on a log grid (noise.sources), the MASH run's Welch PSD on its own grid up to f_ref/2."""
    q = dict(p, n=float(ratio))
    f = noise.offsets(f_lo, f_hi)
    out = {k: v.tolist() for k, v in noise.sources(q, nz, f).items()}
    run = timedomain.mash_run(q, float(ratio), cycles, curve)
    fw, sw = timedomain.phase_psd(run["phi"], float(q["f_ref"]))
    keep = (fw >= f_lo) & (fw <= f_hi)
    return dict(ratio=float(ratio), f0_hz=float(ratio) * float(q["f_ref"]), f_hz=f.tolist(), **out,
                mash_f_hz=fw[keep].tolist(), mash=sw[keep].tolist())


def step_agreement(params, step, t_window, curve=0, ratio=26.0):
    """step_err_pct of the loop bench's phase step against the model at the loop bench's corner
    (model/timedomain.py, step_err_pct, defines it), through the pump curve number CURVE.

    step: the loop bench's step.json as a dict: t (s, reference edges after the step, from the
    step's instant), err_ps (t_div - t_ref against the moved reference), step_ps (> 0: the reference
    later), baseline_ps (the lock offset before the step), and t_pre, err_pre_ps: the lock window's
    edges before the step, from which the model takes the loop's state at the step (a record
    without them gives the model at rest, as loop benches before 2026-12-22 wrote it). Times are
    taken from the first reference edge after the step. T_WINDOW (s) must lie inside the record
    (the loop bench records 0.22 us after the step today), else ValueError. The model runs at RATIO
    (the loop bench's integer mode, 26) with kvco_nom_mhz_v, which the loop bench fills with Kvco at
    its own band."""
    t = np.asarray(step["t"], dtype=float)
    e = np.asarray(step["err_ps"], dtype=float) * 1e-12
    base = float(step["baseline_ps"])
    if t.size < 2 or not np.isfinite(base):
        raise ValueError("step.json holds no response or no lock offset: the loop did not lock")
    t0 = t[0]
    if step.get("t_pre"):
        t = np.concatenate([np.asarray(step["t_pre"], dtype=float), t])
        e = np.concatenate([np.asarray(step["err_pre_ps"], dtype=float) * 1e-12, e])
    return timedomain.step_err_pct(dict(model_params(params), n=float(ratio)), t - t0, e, float(step["step_ps"]) * 1e-12, t_window,
                                   curves(params)[curve], e_pre=base * 1e-12)


# ------------------------------------------------------------------ by hand: the architecture's start values
def start_params():
    """The architecture's start values (lpf row: C1 41 pF, R1 11.5 kOhm, C2 2.4 pF, R3 1.6 kOhm + the
    2 kOhm feed, C3 1.4 pF; Icp 100 uA, Kvco 200 MHz/V, N 26) and, where no bench has measured a
    figure yet, stand-ins that say so: the pump as an ideal 100 uA pump with the 12 uA bleed and
    +2 % UP mismatch (the tt budget), 3 pA/rtHz pump noise, a -150 dBc/Hz divider floor, no header
    figure, and the 1 MHz PN of -117 dBc/Hz the model task names."""
    curve = timedomain.PumpCurve.linear(100e-6, 12e-6, 6.4e-9, up_mismatch=0.02)
    return dict(icp_ua=100, pump_curves=[dict(dt_ps=(curve.dt * 1e12).tolist(), q_fc=(curve.q * 1e15).tolist())],
                r1_ohm=11.5e3, c1_pf=41, c2_pf=2.4, r3_ohm=1.6e3, c3_pf=1.4, r_feed_ohm=2e3,
                kvco_mhz_v=[200], ratios=list(SPEC_RATIOS), f_ref_hz=156.25e6, temp_c=27,
                i_n_pa_rthz=3.0, pn1m_dbc=-117, pn_hdr_1m_dbc=-300, div_floor_dbc=-150,
                f0_hz=4.0625e9, osc_power_mw=16)


def start(plot=ROOT / "plots" / "pn_sources_start.png"):
    sp = start_params()
    p = model_params(sp)
    p["n"] = 26.0
    print("# architecture start values: Icp 100 uA, R1 11.5k, C1 41p, C2 2.4p, R3 1.6k + 2k, C3 1.4p, N 26")
    for name, g in (("x1", 1.0), ("x1.29", 1.29), ("/1.33", 1 / 1.33)):
        q = loop.with_gain(p, kvco=200e6 * g)
        for dom in ("s", "z"):
            print(f"gain {name:6s} {dom}: bw = {loop.bw_3db_hz(q, dom) / 1e6:.3f} MHz, pm = "
                  f"{loop.phase_margin_deg(q, dom):.2f} deg, crossover = {loop.crossover_hz(q, dom) / 1e6:.3f} MHz")
    nz = dict(i_n=sp["i_n_pa_rthz"] * 1e-12, temp_k=sp["temp_c"] + T_ZERO_C, pn1m_dbc=sp["pn1m_dbc"],
              pn_hdr_1m_dbc=None, div_floor_dbc=sp["div_floor_dbc"])
    c = curves(sp)[0]
    rows = []
    for ratio in sp["ratios"]:
        j = noise.jitter_by_source(p, nz, ratio, c)
        rows.append((ratio, j))
        if not mash.frac_word(ratio)[1]:
            spur = "integer mode: no MASH, no fractional spur"
        elif j["spur_found"]:
            spur = f"spur {j['frac_spur_dbc']:.1f} dBc at {j['f_spur'] / 1e6:.3f} MHz"
        else:
            spur = f"no spur stands out; a hidden one is below {j['frac_spur_dbc']:.1f} dBc"
        print(f"ratio {ratio:6.3f}: " + ", ".join(f"{k} {j[k] * 1e15:.0f}" for k in
              ("pump", "r1", "r3", "osc", "div", "mash", "total")) + f" fs rms (10 kHz-40 MHz); {spur}")
    worst = max(rows, key=lambda r: r[1]["total"])
    draw(p, nz, c, worst[0], plot)
    print(f"plot: {plot} (ratio {worst[0]})")


def draw(p, nz, curve, ratio, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    q = dict(p, n=ratio)
    f = noise.offsets(1e4, 7.8e7)
    src = noise.sources(q, nz, f)
    run = timedomain.mash_run(q, ratio, curve=curve)
    fw, sw = timedomain.phase_psd(run["phi"], q["f_ref"])
    keep = (fw >= 1e4)
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    total = sum(src.values())
    for k, s in src.items():
        ax.semilogx(f, 10 * np.log10(s / 2), lw=1, label=k)
    ax.semilogx(fw[keep], 10 * np.log10(sw[keep] / 2), lw=0.8, label="mash (time run)")
    ax.semilogx(fw[keep], 10 * np.log10(np.interp(fw[keep], f, total) / 2 + sw[keep] / 2), "k", lw=1.2, label="total")
    ax.axvspan(1e4, 4e7, color="0.93", zorder=0)
    ax.set_ylim(-170, -80)
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"phase noise by source, start values, N = {ratio}", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "start":
        start()
        return 0
    if len(sys.argv) > 1:
        res = run_model(json.loads(pathlib.Path(sys.argv[1]).read_text()))
        for k, v in res.items():
            if k != "detail":
                print(f"{k} = {v:.6g}")
        print(json.dumps(res["detail"], indent=1, default=float), file=sys.stderr)
        return 0
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
