"""Vioquad header bench: the oscillator header's noise on ct, the oscillator's supply sensitivities,
the enable transient and the header's power, at the corner (design review R-3, R-4, RP-1).

header_figures(wd, header, netlist) -> dict(vn_ct_nv_1m, kvddo_mhz_per_v, kpush_vdd_mhz_per_v,
pn_hdr_1m_dbc, t_ready_us, overshoot_mv, power_mw, osc_start_over_mv, osc_start_vdrain_v, detail)
header_pn(wd, header, netlist) -> dict(pn_hdr_1m_dbc, ..., spectrum)   runs 1 (vddo only) and 2: the model
bench's header part and the F2 sweep's vddo noise by hand

1. Oscillator runs (coil + vco level as benches/tuning.py's oscillator(), band 16, CM 16, vtune 0.6 V,
   en tied to vdd): T_OSC from the operating point, a kick at 0.1 ns; frequency from the rising zero
   crossings of v(la)-v(lb) and the means of v(ct) and of the core's current i(ct) over the last T_WIN.
   Five runs: nominal; vddo moved by about +-10 mV through the header's reference (a current of
   +-10 mV / 2 Mohm injected into the filter node xvco.xhdr.vref, so the regulator itself moves ct);
   vdd +-10 mV (each run from its own operating point, so the reference's divider follows vdd as it
   does at DC).  kvddo = df / d<v(ct)>, kpush = df / dvdd.
2. Noise: the header alone with the core replaced by its measured load while it oscillates,
   i = (I0 + g (v - v0)) min(v / V_KNEE, 1), through the nominal run's mean current I0 at v0 and the two
   vddo runs' slope g (a core on a tail has g near zero or below); .noise of v(ct) at 1 MHz.
   pn_hdr_1m_dbc = 20 log10(|kvddo| vn / (sqrt(2) 1 MHz)) (narrow-band FM of the header's noise).
   power_mw: the header's own supply current (all but what it passes to ct) times vdd, at this point.
   The AC response from vdd to ct at 1 MHz times kvddo is printed in detail (pushing at 1 MHz, where the
   reference's filter has removed the divider's share).
3. Enable transient: the header with the core as the same measured load, vdd 0 -> vdd in 1 us with en
   low, en at T_EN, to T_EN + T_EN_RUN (a real-core run of microseconds costs an hour: the core's own
   step from its operating point to oscillation is judged in run 1 instead).  t_ready_us: from en to
   rdy > vdd/2.  overshoot_mv: ct's excess over its final value in the enable run (0 when none).
   Printed beside them: osc_start_over_mv, ct's excess in the nominal oscillator run (its 2 ns means
   after the kick against its mean over the last T_WIN: the core switching from its DC point at full
   vddo to oscillation, as a bench's operating point starts it), and osc_start_vdrain_v, the drains'
   peak in that run (the row osc_stress reads the tuning bench's own).
A simulation that fails, a record short of its stop time, an oscillator that does not oscillate or a
ready that never comes raise SimError: no figure is printed for them.
"""
import math
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import spice  # noqa: E402
import tuning  # noqa: E402
from measure.edges import frequency  # noqa: E402
from measure.waveform import MeasureError, average, read_wrdata  # noqa: E402

ROOT = HERE.parent
LEVEL = ROOT / "blocks/levels/vco.spice"   # the vco level the decks include (a by-hand run may point elsewhere)
LEAVES = ["coil", "vco_core", "varactor", "vco_header", "vco_gbias"]
DM, CM, VTUNE = 16, 16, 0.6
T_OSC = 45e-9            # oscillator run: start-up and the regulator's settling (~25 ns at tt), then the window
T_WIN = 15e-9            # frequency and mean window, the run's last 15 ns (~60 cycles)
F_STEP = 5e-12           # 50 steps a cycle at 4 GHz
R_FILTER = 2e6           # the header's reference filter resistor (blocks/vco_header.spice, XRF)
DV = 10e-3               # the +-10 mV moves of vddo and vdd
V_KNEE = 0.25            # the load model's current falls linearly to 0 below this vddo (enable ramp only)
T_EN = 1.5e-6            # en rises here, after vdd has ramped (1 us)
T_EN_RUN = 4.0e-6        # enable run length after en
EN_STEP = 2e-9           # max step of the enable run (header and load model only)


def _codes():
    return "\n".join(f"vu{p}{i} u{p}{i} 0 {(c >> i) & 1}" for p, c in (("dm", DM), ("cm", CM)) for i in range(5))


def _oscillator():
    """benches/tuning.py's oscillator(), with a 0 V source from ct to the coil's centre tap: its
    current is the core's (all but the few uA that the DM cells' bias resistors draw from ct)."""
    osc = tuning.oscillator()
    if osc.count("xcoil la lb ct coil") != 1:
        raise spice.SimError("tuning.oscillator() no longer holds the coil line this bench splits")
    return osc.replace("xcoil la lb ct coil", "vvct ct ctc 0\nxcoil la lb ctc coil")


def deck_osc(header, netlist, wd, name, i_ref=0.0, dvdd=0.0):
    return f"""* header bench, oscillator run {name}: band {DM}, CM {CM}, vtune {VTUNE}, vdd {dvdd:+.3f} V, {i_ref * 1e9:+.2f} nA into the reference filter
.include {header}
.include {netlist}
.include {LEVEL}
vdd vdd 0 {{vdd + {dvdd}}}
vtune vtune 0 {VTUNE}
{_codes()}
{_oscillator()}
iforce 0 xvco.xhdr.vref {i_ref:.6e}
ikick 0 la pulse(0 0.2m 0.1n 20p 20p 100p)
.tran {F_STEP} {T_OSC:.4e} 0 {F_STEP}
.control
run
set wr_singlescale
set wr_vecnames
let ict = i(vvct)
wrdata {wd}/{name}.txt v(la) v(lb) v(ct) ict i(vdd)
.endc
.end
"""


def osc_run(wd, header, netlist, name, **kw):
    spice.run(deck_osc(header, netlist, wd, name, **kw), wd, name)
    try:
        w = read_wrdata(pathlib.Path(wd) / f"{name}.txt", tstop=T_OSC)
        t0 = T_OSC - T_WIN
        vd = w["v(la)"] - w["v(lb)"]
        if np.ptp(vd[w.time >= t0]) < 0.4:
            raise spice.SimError(f"{name}: no oscillation (differential swing {np.ptp(vd[w.time >= t0]):.3f} V)")
        f = frequency(w.time, vd, 0.0, t_start=t0, tstop=T_OSC)
        vct = average(w.time, w["v(ct)"], t0, T_OSC, tstop=T_OSC)
        ict = average(w.time, w["ict"], t0, T_OSC, tstop=T_OSC)
        idd = -average(w.time, w["i(vdd)"], t0, T_OSC, tstop=T_OSC)
    except MeasureError as e:
        raise spice.SimError(f"{name}: {e}") from e
    tg = np.arange(1e-9, T_OSC, 1e-12)
    cg = np.interp(tg, w.time, w["v(ct)"])
    k = 2000                                           # 2 ns means: the 2 f0 ripple averaged out
    m = np.convolve(cg, np.ones(k) / k, mode="valid")
    return dict(f=f, vct=vct, ict=ict, idd=idd, over=max(0.0, float(m.max() - vct)),
                dip=max(0.0, float(vct - m.min())),
                vdrain=float(max(w["v(la)"].max(), w["v(lb)"].max())))


def load_line(i0, v0, g):
    """The core as a load on ct: its mean current I0 at v0 and slope g while it oscillates."""
    return (f"bload ct 0 i = max({i0:.6e} + {g:.6e}*(v(ct) - {v0:.6f}), 0)"
            f" * min(max(v(ct), 0)/{V_KNEE}, 1)")


def deck_noise(header, netlist, wd, i0, v0, g):
    return f"""* header bench: noise on ct with the core as its measured load, {i0 * 1e3:.3f} mA at {v0:.4f} V, {g * 1e3:.2f} mS
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}} ac 1
iref vdd ib 20u
xdib ib ib 0 0 sg13_lv_nmos w=4u l=1u
xhdr vdd ib vdd ct rdy 0 vco_header
{load_line(i0, v0, g)}
.control
op
echo OP vct $&v(ct)
echo OP idd $&i(vdd)
echo OP rdy $&v(rdy)
ac dec 20 1k 100Meg
let hvdd = mag(v(ct))
wrdata {wd}/header_psrr.txt hvdd
noise v(ct) vdd dec 20 1k 100Meg
setplot noise1
wrdata {wd}/header_noise.txt onoise_spectrum
.endc
.end
"""


def deck_enable(header, netlist, wd, i0, v0, g):
    tstop = T_EN + T_EN_RUN
    return f"""* header bench: enable transient, vdd 0 -> vdd in 1 us, en at {T_EN * 1e6:.2f} us, core as its load
.include {header}
.include {netlist}
vdd vdd 0 pwl(0 0 1u {{vdd}})
ven en 0 pwl(0 0 {T_EN:.4e} 0 {T_EN + 1e-9:.4e} {{vdd}})
iref vdd ib 20u
xdib ib ib 0 0 sg13_lv_nmos w=4u l=1u
xhdr vdd ib en ct rdy 0 vco_header
{load_line(i0, v0, g)}
.tran 1n {tstop:.4e} 0 {EN_STEP}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {wd}/header_enable.txt v(ct) v(rdy)
.endc
.end
"""


def enable_run(wd, header, netlist, vdd, i0, v0, g):
    tstop = T_EN + T_EN_RUN
    spice.run(deck_enable(header, netlist, wd, i0, v0, g), wd, "header_enable")
    try:
        w = read_wrdata(pathlib.Path(wd) / "header_enable.txt", tstop=tstop)
        t, ct, rdy = w.time, w["v(ct)"], w["v(rdy)"]
        final = average(t, ct, tstop - 0.5e-6, tstop, tstop=tstop)
    except MeasureError as e:
        raise spice.SimError(f"enable: {e}") from e
    up = np.flatnonzero((t > T_EN) & (rdy > vdd / 2))
    if up.size == 0:
        raise spice.SimError(f"enable: rdy never rose in {T_EN_RUN * 1e6:.1f} us after en")
    t_rdy = t[up[0]] - T_EN
    late = rdy[t > t[up[0]] + 10e-9]
    at = lambda x: float(np.interp(T_EN + x, t, ct))
    return dict(t_ready_us=t_rdy * 1e6, overshoot_mv=max(0.0, float(ct.max() - final)) * 1e3,
                vct_final=final, vct_at_rdy=float(ct[up[0]]), vct_1us=at(1e-6), vct_2us=at(2e-6),
                vct_before_en=float(np.interp(T_EN - 10e-9, t, ct)), rdy_drops=int(np.sum(late < vdd / 2)))


def vddo_runs(wd, header, netlist):
    """Run 1's two oscillator runs with vddo moved +-DV through the reference: (hi, lo, dvct, kvddo, g),
    kvddo = df / d<v(ct)> and g the core's load slope d<i(ct)> / d<v(ct)>."""
    di = DV / R_FILTER
    hi = osc_run(wd, header, netlist, "header_osc_vref_hi", i_ref=+di)
    lo = osc_run(wd, header, netlist, "header_osc_vref_lo", i_ref=-di)
    dvct = hi["vct"] - lo["vct"]
    if abs(dvct) < 5e-3:
        raise spice.SimError(f"the reference moved vddo by only {dvct * 1e3:.2f} mV")
    return hi, lo, dvct, (hi["f"] - lo["f"]) / dvct, (hi["ict"] - lo["ict"]) / dvct


def noise_run(wd, header, netlist, i0, v0, g):
    """Run 2's noise deck with the core as its load (I0 at V0, slope G): (its log, the spectrum's rows
    (f, V/rtHz on ct), vn at 1 MHz (V/rtHz))."""
    log = spice.run(deck_noise(header, netlist, wd, i0, v0, g), wd, "header_noise")
    d = np.loadtxt(pathlib.Path(wd) / "header_noise.txt")
    if d.ndim != 2 or d[-1, 0] < 1e8 * (1 - 1e-6):
        raise spice.SimError("noise deck: spectrum does not reach 100 MHz")
    vn = float(np.exp(np.interp(np.log(1e6), np.log(d[:, 0]), np.log(d[:, 1]))))
    return log, d, vn


def pn_1m(kvddo, vn):
    """The header's L(1 MHz): narrow-band FM of its noise vn (V/rtHz) on ct through kvddo (Hz/V)."""
    return 20 * math.log10(abs(kvddo) * vn / (math.sqrt(2) * 1e6))


def header_pn(wd, header, netlist):
    """pn_hdr_1m_dbc as header_figures computes it, from its runs that feed it (the model bench's header
    part, and the F2 sweep's vddo spectrum by hand): the two oscillator runs with vddo moved +-10 mV
    through the reference (kvddo; the core's load slope g) and the noise deck. The core's load line is
    taken through the two runs' mean point instead of a third, nominal run: in the CI run of f2a9ae0 the
    line from the mean point gave the nominal run's own ct current within 0.03 % (3.5 uA of 11.4 mA) at
    every corner. Not run: the vdd +-10 mV runs (kpush) and the enable run, which feed rows of the header
    bench, not the model bench."""
    hi, lo, dvct, kvddo, g = vddo_runs(wd, header, netlist)
    v0, i0 = (hi["vct"] + lo["vct"]) / 2, (hi["ict"] + lo["ict"]) / 2
    _, d, vn = noise_run(wd, header, netlist, i0, v0, g)
    return dict(pn_hdr_1m_dbc=pn_1m(kvddo, vn), vn_ct_nv_1m=vn * 1e9, kvddo_mhz_per_v=kvddo / 1e6, vct_v=v0,
                ict_ma=i0 * 1e3, load_g_ms=g * 1e3, dvct_mv=dvct * 1e3,
                spectrum=(list(d[:, 0]), list(d[:, 1] ** 2)))


def header_figures(wd, header, netlist):
    wd = pathlib.Path(wd)
    c = spice.corner()
    vdd = c["vdd"]
    nom = osc_run(wd, header, netlist, "header_osc_nom")
    hi, lo, dvct, kvddo, g = vddo_runs(wd, header, netlist)
    phi = osc_run(wd, header, netlist, "header_osc_vdd_hi", dvdd=+DV)
    plo = osc_run(wd, header, netlist, "header_osc_vdd_lo", dvdd=-DV)
    kpush = (phi["f"] - plo["f"]) / (2 * DV)
    # the core's load while it oscillates: I0 at v0, slope g
    v0, i0 = nom["vct"], nom["ict"]
    log, d, vn = noise_run(wd, header, netlist, i0, v0, g)
    op = {}
    for line in log.splitlines():
        if line.startswith("OP "):
            _, key, val = line.split()[:3]
            op[key] = float(val)
    if set(op) != {"vct", "idd", "rdy"}:
        raise spice.SimError(f"noise deck: operating point incomplete ({sorted(op)})")
    a = np.loadtxt(wd / "header_psrr.txt")
    if a.ndim != 2 or a[-1, 0] < 1e8 * (1 - 1e-6):
        raise spice.SimError("noise deck: the supply's AC response does not reach 100 MHz")
    h1m = float(np.exp(np.interp(np.log(1e6), np.log(a[:, 0]), np.log(a[:, 1]))))
    i_load = max(i0 + g * (op["vct"] - v0), 0) * min(max(op["vct"], 0) / V_KNEE, 1)
    power_mw = vdd * (-op["idd"] - i_load) * 1e3
    pn = pn_1m(kvddo, vn)
    en = enable_run(wd, header, netlist, vdd, i0, v0, g)
    if en["rdy_drops"]:
        raise spice.SimError(f"enable: rdy fell again after rising ({en['rdy_drops']} points)")
    return dict(vn_ct_nv_1m=vn * 1e9, kvddo_mhz_per_v=kvddo / 1e6, kpush_vdd_mhz_per_v=kpush / 1e6,
                pn_hdr_1m_dbc=pn, t_ready_us=en["t_ready_us"], overshoot_mv=en["overshoot_mv"],
                osc_start_over_mv=nom["over"] * 1e3, osc_start_vdrain_v=nom["vdrain"],
                power_mw=power_mw,
                detail=dict(corner=c, f_nom_ghz=nom["f"] / 1e9, vct_nom=nom["vct"], ict_ma=nom["ict"] * 1e3,
                            osc_power_mw=vdd * nom["idd"] * 1e3, vdd_to_ct_1m=h1m,
                            kpush_1m_mhz_per_v=kvddo * h1m / 1e6, dvct_mv=dvct * 1e3, load_g_ms=g * 1e3,
                            vn_op_vct=op["vct"], rdy_op=op["rdy"], enable=en,
                            osc_start_dip_mv=nom["dip"] * 1e3))


def main():
    wd = spice.workdir("build/header/bench")
    try:
        r = header_figures(wd, spice.header(wd), spice.netlist(wd, LEAVES))
    except spice.SimError as e:
        (pathlib.Path(wd) / "header_error.txt").write_text(str(e) + "\n")
        print(f"header: {e}", file=sys.stderr)
        return 1
    (pathlib.Path(wd) / "header_result.txt").write_text(repr(r) + "\n")
    for k in ("vn_ct_nv_1m", "kvddo_mhz_per_v", "kpush_vdd_mhz_per_v", "pn_hdr_1m_dbc", "t_ready_us",
              "overshoot_mv", "power_mw", "osc_start_over_mv", "osc_start_vdrain_v"):
        print(f"{k} = {r[k]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
