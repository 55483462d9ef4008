"""Phase noise and jitter of the closed loop, by source, and the oscillator's figure of merit.

Sources, each a one-sided density at its own point, each through its closed-loop transfer to the
oscillator's phase phi (model/loop.py, closed_loop_ss; continuous time, exact below f_ref/2):

    pump       the pump's input-referred current noise, averaged over the reference cycle as the model
               bench measures it (benches/model_run.py, part 6), as a spectrum i_n^2(f) (A^2/Hz, table
               noise["i_n2_f"], flicker in it) or, without a table, one white density i_n (A/rtHz):
                                                     S_phi = |T_icp|^2 i_n^2(f)
    r1, r3     the Norton noise currents of R1 and of R3 in series with the varactor feed, as spectra
               (tables noise["i_r1_n2_f"], noise["i_r3_n2_f"], A^2/Hz, from .noise on the kit's
               resistors at their bias in lock) or, without tables, 4kT/R1 and 4kT/(R3 + R_feed):
                                                     S_phi = |T_ir1|^2 i_r1^2(f) + |T_ir3|^2 i_r3^2(f)
    osc        the oscillator with its header, free running, as its L(f) in one of two forms:
               a table (noise["osc_table"]): the oscillator sweep's L(f) at the calibrated code over
               1 kHz..100 MHz, the core's white noise, each slow source's flicker upconverted through
               its df0/dv and the header's and the gate bias's noise on their nodes all in it, so 1/f^3
               below its corner and 1/f^2 above; between table points L is a power law (a straight
               line in dB against log f), beyond its ends the power law of its end decades;
               or, without a table, L(f) = L1M - 20 log10(f/1 MHz), the core's and the header's 1 MHz
               figures added in power: 1/f^2 everywhere, no flicker.
               Either as frequency noise S_w = (2 pi f)^2 2 L(f) through T_w (the loop's high-pass 1/(1+G))
    div        the dividers' added phase noise at the divider's output, a reference-side phase, as a
               table L_div(f) (noise["div_table"], dBc/Hz at f_ref) or one flat floor div_floor_dbc:
                                                     S_phi = |T_ref|^2 2 L_div(f)     (|T_ref| = N|H|)
    mash       the MASH run in time through the pump's charge-versus-timing curve (model/timedomain.py):
               its phi record's Welch PSD

Every table is interpolated as a power law between its points (straight in log-log) and extended
beyond its ends with the power law of its end decades (interp_loglog).

Jitter: sigma_t = sqrt(integral of S_phi over 10 kHz..40 MHz) / (2 pi f0), f0 = N f_ref; sources are
independent, so the total is their root sum of squares.

Figure of merit (the specification's): FOM = L(1 MHz) - 20 log10(f0 / 1 MHz) + 10 log10(P / 1 mW);
at another offset f_m the same with L(f_m) and f0 / f_m (below the flicker corner it counts the flicker).
"""
import numpy as np

from . import loop, timedomain
from measure.spectrum import integrate_jitter

K_B = 1.380649e-23          # J/K
F_LO, F_HI = 10e3, 40e6     # the specification's jitter band
POINTS_PER_DECADE = 200


def offsets(f_lo=F_LO, f_hi=F_HI):
    n = int(np.ceil(np.log10(f_hi / f_lo) * POINTS_PER_DECADE)) + 1
    return np.geomspace(f_lo, f_hi, n)


def osc_pn_dbc(f, pn1m_dbc, pn_hdr_1m_dbc=None):
    """The free-running oscillator's L(f) in dBc/Hz: 1/f^2 from its 1 MHz figure, with the header's
    1 MHz figure (also 1/f^2: white voltage noise on vddo through the pushing) added in power."""
    s1m = 10 ** (float(pn1m_dbc) / 10)
    if pn_hdr_1m_dbc is not None:
        s1m += 10 ** (float(pn_hdr_1m_dbc) / 10)
    return 10 * np.log10(s1m) - 20 * np.log10(np.asarray(f, dtype=float) / 1e6)


def interp_loglog(f, ft, yt_db, what):
    """YT_DB (a level in dB: 10 log10 of a density) at the offsets F, from a table over FT (Hz).
    Between table points the level is a straight line in log f (a power law in the density); below
    the table it goes on with the slope (dB a decade) of the table's first decade, ft[0]..10 ft[0],
    and above it with the slope of its last decade, ft[-1]/10..ft[-1] (of the whole table when it
    spans less than a decade). ValueError, naming WHAT, for a table with fewer than two points,
    offsets not strictly increasing (or not positive), a value that is not finite, or an offset
    asked for that is not positive."""
    ft = np.asarray(ft, dtype=float)
    lt = np.asarray(yt_db, dtype=float)
    if ft.ndim != 1 or ft.shape != lt.shape or ft.size < 2:
        raise ValueError(f"{what} table: offsets and values must be lists of one length, two or more "
                         f"(got {ft.shape} and {lt.shape})")
    if not (np.all(np.isfinite(ft)) and np.all(np.isfinite(lt))):
        raise ValueError(f"{what} table: holds a value that is not finite")
    if ft[0] <= 0 or np.any(np.diff(ft) <= 0):
        raise ValueError(f"{what} table: offsets must be positive and strictly increasing")
    f = np.asarray(f, dtype=float)
    if np.any(~(f > 0)):
        raise ValueError(f"{what}: offsets asked for must be positive")
    x, xq = np.log10(ft), np.log10(f)
    span = min(1.0, x[-1] - x[0])                                  # one decade, or the whole table
    slope_lo = (np.interp(x[0] + span, x, lt) - lt[0]) / span      # dB a decade
    slope_hi = (lt[-1] - np.interp(x[-1] - span, x, lt)) / span
    l = np.interp(xq, x, lt)
    l = np.where(xq < x[0], lt[0] + slope_lo * (xq - x[0]), l)
    l = np.where(xq > x[-1], lt[-1] + slope_hi * (xq - x[-1]), l)
    return l[()]


def osc_table_pn_dbc(f, table):
    """The free-running oscillator's L(f) in dBc/Hz from its table {"f_hz": [...], "l_dbc": [...]},
    a power law between points and beyond the ends (interp_loglog; its ValueErrors)."""
    return interp_loglog(f, table["f_hz"], table["l_dbc"], "oscillator L(f)")


def density(f, table, what):
    """A one-sided density (its own unit/Hz) at the offsets F from its table {"f_hz": [...], "s": [...]},
    interpolated log-log (interp_loglog). Every value must be positive: a zero or negative density is a
    run that did not happen, never a quiet source (ValueError)."""
    s = np.asarray(table["s"], dtype=float)
    if s.ndim != 1 or not np.all(s > 0):
        raise ValueError(f"{what} table: densities must be positive and finite")
    return 10 ** (interp_loglog(f, table["f_hz"], 10 * np.log10(s), what) / 10)


def resistor_fm_pn_dbc(f, r, kvco, temp_k):
    """L(f) from a resistor's 4kTR straight on the oscillator's control node, free running:
    S_f = Kvco^2 4kTR (Hz^2/Hz), L = S_f / (2 f^2). (The varactor feed for the FOM.)"""
    s_f = float(kvco) ** 2 * 4 * K_B * float(temp_k) * float(r)
    return 10 * np.log10(s_f / (2 * np.asarray(f, dtype=float) ** 2))


def fom_db(pn_dbc, f_offset, f0, p_w):
    """FOM = L(f_offset) - 20 log10(f0 / f_offset) + 10 log10(P / 1 mW)."""
    return float(pn_dbc - 20 * np.log10(f0 / f_offset) + 10 * np.log10(p_w / 1e-3))


def sources(p, noise, f):
    """S_phi(f) (rad^2/Hz, one-sided) at the oscillator, for each stationary source.
    noise: temp_k, and for each source either a spectrum or its single figure:
        pump   i_n2_f {"f_hz", "s" (A^2/Hz)}                        or i_n (A/rtHz, white)
        r1     i_r1_n2_f {"f_hz", "s" (A^2/Hz)}                     or 4kT/R1
        r3     i_r3_n2_f {"f_hz", "s" (A^2/Hz)}, R3 + feed's        or 4kT/(R3 + R_feed)
        div    div_table {"f_hz", "l_dbc"} (L at the divider output) or div_floor_dbc (flat)
        osc    osc_table {"f_hz", "l_dbc"} (osc_table_pn_dbc), the header and every oscillator source
               already in it, or pn1m_dbc, pn_hdr_1m_dbc (None: no header figure), extended as 1/f^2;
    a spectrum, when given, is used and the single figure is not."""
    f = np.asarray(f, dtype=float)
    kt4 = 4 * K_B * float(noise["temp_k"])
    r3t = float(p["r3"]) + float(p["r_feed"])
    mag2 = lambda src: np.abs(loop.transfer(p, f, src)) ** 2          # noqa: E731
    if "osc_table" in noise:
        l_osc = 10 ** (osc_table_pn_dbc(f, noise["osc_table"]) / 10)
    else:
        l_osc = 10 ** (osc_pn_dbc(f, noise["pn1m_dbc"], noise.get("pn_hdr_1m_dbc")) / 10)
    i_cp2 = density(f, noise["i_n2_f"], "pump i_n^2(f)") if "i_n2_f" in noise else float(noise["i_n"]) ** 2
    i_r1 = density(f, noise["i_r1_n2_f"], "R1 noise current") if "i_r1_n2_f" in noise else kt4 / float(p["r1"])
    i_r3 = density(f, noise["i_r3_n2_f"], "R3 + feed noise current") if "i_r3_n2_f" in noise else kt4 / r3t
    if "div_table" in noise:
        l_div = 10 ** (interp_loglog(f, noise["div_table"]["f_hz"], noise["div_table"]["l_dbc"], "divider L(f)") / 10)
    else:
        l_div = 10 ** (float(noise["div_floor_dbc"]) / 10)
    return {
        "pump": mag2("i_cp") * i_cp2,
        "r1": mag2("i_r1") * i_r1,
        "r3": mag2("i_r3") * i_r3,
        "osc": mag2("w_vco") * (2 * np.pi * f) ** 2 * 2 * l_osc,
        "div": mag2("ref") * 2 * l_div,
    }


def jitter_s(f, s_phi, f0, f_lo=F_LO, f_hi=F_HI, method="loglog"):
    """rms jitter (s) of one S_phi table (rad^2/Hz) over [f_lo, f_hi]."""
    s_phi = np.asarray(s_phi, dtype=float)
    with np.errstate(divide="ignore"):
        l = 10 * np.log10(s_phi / 2)
    return integrate_jitter(f, l, f0, f_lo, f_hi, method)


def jitter_by_source(p, noise, ratio=None, curve=None, mash_cycles=1 << 18, f_lo=F_LO, f_hi=F_HI):
    """rms jitter (s) by source at RATIO (default p['n']), the MASH run through CURVE (a PumpCurve)
    when the ratio is fractional. Returns dict: pump, r1, r3, osc, div, mash (s), total (s, rss),
    and the run's lateness range (e_min, e_max) and its spur (frac_spur_dbc, f_spur, spur_found)."""
    ratio = float(p["n"] if ratio is None else ratio)
    q = dict(p, n=ratio)
    f0 = ratio * float(q["f_ref"])
    f = offsets(f_lo, f_hi)
    out = {k: jitter_s(f, s, f0, f_lo, f_hi) for k, s in sources(q, noise, f).items()}
    run = timedomain.mash_run(q, ratio, mash_cycles, curve)
    fw, sw = timedomain.phase_psd(run["phi"], float(q["f_ref"]))
    keep = fw > 0
    out["mash"] = jitter_s(fw[keep], sw[keep], f0, f_lo, f_hi, method="linear")
    out["total"] = float(np.sqrt(sum(out[k] ** 2 for k in ("pump", "r1", "r3", "osc", "div", "mash"))))
    f_sp, l_sp, found = timedomain.frac_spur(run["phi"], float(q["f_ref"])) if run["frac"] else (np.nan, -np.inf, False)
    out.update(e_min=run["e_min"], e_max=run["e_max"], e_lock=run["e_lock"], frac_spur_dbc=l_sp,
               f_spur=f_sp, spur_found=found)
    return out
