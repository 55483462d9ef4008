"""Short checks of the calibration front end (cal_buf, peak_det, cal_amp, comparator, cal_dac).

    VIOQUAD_CORNER=tt .venv/bin/python benches/checks/cal_check.py [detector dac comparator power]

(a) detector: vpd against the amplitude A of an ideal 2*f0 common-mode tone on the drains, riding on
    an ideal f0 differential trapezoid of 1.35 V peak-to-peak; K_PD = vpd/A at A = 0.30 V (2/3 of
    vddo) and the slope dvpd/dA; settling to LSB/4 after enable and after +-A steps.
(b) dac: the 64 levels, stepped down from the top as the calibration does: monotonic, full scale.
(c) comparator: vpd - vdac = +1 mV, -1 mV alternately (with a +-10 mV decision in between) at
    refclk/16, at three input levels; each input behind the 54 kOhm, 0.1 pF its block presents.
(d) power: supply current of the whole level (calfe, gain code 3) with en low and clk stopped, and with
    en high.
(e) cmload: the front end's capacitance on the drains' common mode at 2*f0, en high and low (the
    architecture allows <= 2 fF of change), and vb's response to a differential drive.
(f) chain (tt only by default): the whole level at A = 0.30 V and gain code 0 (the lowest: A is the
    ideal class-D's, 3-5x the core's), the DAC stepped down one code a clock from code 47; the first code that trips, beside vdac and vpd there.
(g) gain: the whole level at the core's A_H2 (66 mV, the F2 sweep's code 16 at tt) and DAC code 20,
    gain code 3 for 150 ns, then 0: vpd at each gain and the trip at the end of each evaluation.
Prints `name = value` lines; exits non-zero when a simulation or a check fails.
"""
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import spice  # noqa: E402

ROOT = spice.ROOT
F0 = 4.0625e9            # integer mode, N = 26
T0 = 1 / F0
TCLK = 16 / 156.25e6     # comparator clock, refclk/16 = 102.4 ns
VDRAIN_PP = 1.35         # differential drain swing, each drain 0 .. ~pi*vddo
VDDO = 0.44              # drains' common-mode DC
CELLS = ["cal_buf", "peak_det", "cal_amp", "cal_pga", "comparator", "cal_dac"]
LSB_NOM = 0.75 / 63
CMP_LEVELS = (0.10, 0.40, 0.70)

failures = []


def report(name, value, fmt="{:.4g}"):
    print(f"{name} = {fmt.format(value)}")


def deck(wd, body, tstop=None, level=False):
    c = spice.corner()
    inc = f".include {ROOT / 'blocks/levels/calfe.spice'}\n" if level else ""
    return (f"* cal_check ({c['name']})\n.include {spice.header(wd)}\n"
            f".include {spice.netlist(wd, CELLS)}\n{inc}"
            f"Vdd vdd 0 {{vdd}}\n"
            # ib_cal as blocks/README.md: an ideal 20 uA into the 4u/1u diode, from its own supply
            f"Vib vib 0 {{vdd}}\nIref vib ib 20u\nXdio ib ib 0 0 sg13_lv_nmos w=4u l=1u\n"
            f"{body}\n.end\n")


def drains(amp_node):
    """la, lb: VDDO + A(t)*sin(2w0 t) common mode + a +-0.675 V trapezoid at f0, differential."""
    return (f"Vsq sq 0 pulse({-VDRAIN_PP/2} {VDRAIN_PP/2} 0 20p 20p {T0/2-20e-12:.5e} {T0:.5e})\n"
            f"Bla la 0 v={VDDO}+v({amp_node})*sin(2*pi*{2*F0}*time)+v(sq)\n"
            f"Blb lb 0 v={VDDO}+v({amp_node})*sin(2*pi*{2*F0}*time)-v(sq)\n")


def detector(wd):
    # segments: (amplitude, duration); en rises at 2 ns
    seg = [(0.30, 150e-9), (0.25, 150e-9), (0.30, 150e-9),
           (0.35, 100e-9), (0.25, 100e-9), (0.20, 100e-9), (0.15, 100e-9), (0.10, 100e-9),
           (0.05, 100e-9), (0.03, 100e-9), (0.00, 100e-9)]
    pwl, t = ["0 0.30"], 0.0
    bounds = []
    for a, d in seg:
        pwl += [f"{t + 0.2e-9:.5e} {a}", f"{t + d:.5e} {a}"]
        bounds.append((t, t + d, a))
        t += d
    body = (f"Ven en 0 pulse(0 {{vdd}} 2n 0.1n 0.1n 1 2)\nVamp amp 0 pwl({' '.join(pwl)})\n"
            + drains("amp") +
            "Xbuf la lb en vb ib vdd 0 cal_buf\nXpk vb en vpk ib vdd 0 peak_det\n"
            "Xamp vpk en vpd ib vdd 0 cal_amp\n"
            "Ccmp vpd 0 15f\n"               # the comparator's input pair gate and wiring
            f".tran 2p {t:.5e} 0 2p\n.control\nrun\nwrdata det.dat v(vpd) v(vpk)\n.endc")
    spice.run(deck(wd, body), wd, "det")
    d = np.loadtxt(wd / "det.dat")
    tt, vpd = d[:, 0], d[:, 1]

    def final(t0, t1):
        m = (tt > t1 - 10e-9) & (tt <= t1)
        return vpd[m].mean(), vpd[m].max() - vpd[m].min()

    def settle(t0, t1, tol):
        v, _ = final(t0, t1)
        m = tt > t0
        bad = np.nonzero(np.abs(vpd[m & (tt <= t1)] - v) > tol)[0]
        return (tt[m & (tt <= t1)][bad[-1]] - t0) if len(bad) else 0.0

    tol = LSB_NOM / 4
    curve = {}
    for t0, t1, a in bounds[3:]:
        curve[a] = final(t0, t1)[0]
    curve[0.30] = final(*bounds[2][:2])[0]
    for a in sorted(curve):
        report(f"vpd_at_{a:.2f}_v", curve[a])
    kpd = curve[0.30] / 0.30
    slope = (curve[0.35] - curve[0.25]) / 0.10
    report("k_pd", kpd)
    report("k_pd_slope_0p25_0p35", slope)
    report("k_pd_slope_0p20_0p30", (curve[0.30] - curve[0.20]) / 0.10)
    report("vpd_ripple_v", final(*bounds[2][:2])[1])
    # the VCO's own run (note "vco: the core runs current-limited (near sine), not class-D") shows a 20-30 mV CM 2nd harmonic
    report("vpd_rise_0p03_mv", (curve[0.03] - curve[0.0]) * 1e3)
    ts_en = settle(2e-9, bounds[0][1], tol)
    ts_dn = settle(*bounds[1][:2], tol)
    ts_up = settle(*bounds[2][:2], tol)
    report("settle_enable_ns", ts_en * 1e9, "{:.1f}")
    report("settle_step_down_ns", ts_dn * 1e9, "{:.1f}")
    report("settle_step_up_ns", ts_up * 1e9, "{:.1f}")
    if not (curve[0.30] <= 0.65):
        failures.append("vpd above 0.65 V at A = 0.30 V")
    if not all(np.diff([curve[a] for a in sorted(curve) if a >= 0.1]) > 0):
        failures.append("vpd not monotonic in A over 0.10-0.35 V")
    if max(ts_dn, ts_up) > 50e-9:
        failures.append("detector settles in more than 50 ns after a step")
    if ts_en > TCLK:
        failures.append("detector not settled one comparator clock after enable")
    return d


def dac(wd, hold=50e-9):
    """Codes 63 down to 0, `hold` each, as the calibration steps it (from the top)."""
    src = []
    for b in range(6):
        pts = []
        for k in range(64):
            v = "{vdd}" if ((63 - k) >> b) & 1 else "0"
            pts += [f"{k * hold + 0.1e-9:.5e} {v}", f"{(k + 1) * hold:.5e} {v}"]
        src.append(f"Vc{b} c{b} 0 pwl(0 {{vdd}} {' '.join(pts)})")
    body = ("Ven en 0 {vdd}\n" + "\n".join(src) +
            "\nXdac c5 c4 c3 c2 c1 c0 en vdac ib vdd 0 cal_dac\nCin vdac 0 15f\n"
            f".tran 0.1n {64 * hold:.5e}\n.control\nrun\nwrdata dac.dat v(vdac)\n.endc")
    spice.run(deck(wd, body), wd, "dac")
    d = np.loadtxt(wd / "dac.dat")
    t, v = d[:, 0], d[:, 1]
    lv = np.array([v[(t > k * hold + 0.8 * hold) & (t <= (k + 1) * hold)].mean()
                   for k in range(64)])[::-1]            # index = code
    step = np.diff(lv)
    lsb = (lv[63] - lv[0]) / 63
    inl = (lv - (lv[0] + lsb * np.arange(64))) / lsb
    report("dac_full_scale_v", lv[63])
    report("dac_zero_v", lv[0])
    report("dac_lsb_mv", lsb * 1e3)
    report("dac_step_min_mv", step.min() * 1e3)
    report("dac_step_max_mv", step.max() * 1e3)
    report("dac_inl_lsb", np.abs(inl).max())
    report("dac_monotonic", float(np.all(step > 0)), "{:.0f}")
    if not np.all(step > 0):
        failures.append("DAC not monotonic")
    return lv


def comparator(wd, n=8):
    ok = True
    for vcm in CMP_LEVELS:
        pts = []
        want = []
        for k in range(n):
            dv = (1e-3 if k % 2 == 0 else -1e-3) * (10 if k in (4, 5) else 1)
            pts += [f"{k * TCLK + 1e-9:.5e} {vcm + dv}", f"{(k + 1) * TCLK:.5e} {vcm + dv}"]
            want.append(dv > 0)
        body = (f"Vdac vdac0 0 {vcm}\nVpd vpd0 0 pwl(0 {vcm + 1e-3} {' '.join(pts)})\n"
                # the source networks of cal_amp (Rout, xcpd) and cal_dac (R + xrs, xcd)
                "Rpd vpd0 vpd 54k\nCpd vpd 0 0.1p\nRdac vdac0 vdac 54k\nCdac vdac 0 0.1p\n"
                f"Vclk clk 0 pulse({{vdd}} 0 {TCLK / 2:.5e} 0.2n 0.2n {TCLK / 2 - 0.2e-9:.5e} {TCLK:.5e})\n"
                "Xc vpd vdac clk trip vdd 0 comparator\nCt trip 0 5f\n"   # a logic gate's input
                f".tran 0.05n {n * TCLK:.5e}\n.control\nrun\nwrdata cmp.dat v(trip) v(xc.o1) v(xc.o2)\n.endc")
        spice.run(deck(wd, body), wd, "cmp")
        d = np.loadtxt(wd / "cmp.dat")
        t = d[:, 0]
        vdd = spice.corner()["vdd"]
        for k in range(n):
            m = (t > (k + 0.95) * TCLK) & (t <= (k + 1) * TCLK)
            got = d[m, 1].mean() > vdd / 2
            ok &= got == want[k]
            if got != want[k]:
                print(f"# cmp miss at {vcm} V, cycle {k}, want {want[k]}")
        # decision time after the falling edge of clk, +1 mV in cycle 0
        m = (t > TCLK / 2) & (t < TCLK)
        split = np.abs(d[m, 3] - d[m, 5]) > 0.9 * vdd
        tdec = t[m][np.argmax(split)] - TCLK / 2 if split.any() else np.inf
        report(f"cmp_decision_ns_at_{vcm:.2f}_v", tdec * 1e9, "{:.2f}")
    report("cmp_1mv_both_ways", float(ok), "{:.0f}")
    if not ok:
        failures.append("comparator missed a 1 mV decision")


def power(wd):
    res = {}
    for en in (0, 1):
        body = (f"Ven en 0 {'{vdd}' if en else 0}\n" + "Vamp amp 0 0\n" + drains("amp") +
                "Vclk clk 0 {vdd}\nVg1 g1 0 {vdd}\nVg0 g0 0 {vdd}\n" +
                "".join(f"Vc{b} c{b} 0 {{vdd}}\n" for b in range(6)) +
                "Xfe la lb en clk g1 g0 c5 c4 c3 c2 c1 c0 trip ib vdd 0 calfe\n"
                ".tran 10p 60n 0 10p\n.control\nrun\nmeas tran idd avg i(vdd) from=40n to=60n\n.endc")
        log = spice.run(deck(wd, body, level=True), wd, f"pwr{en}")
        res[en] = -spice.meas(log, "idd")
    report("idd_en_low_ua", res[0] * 1e6, "{:.4g}")
    report("idd_en_high_code63_ua", res[1] * 1e6, "{:.4g}")
    if res[0] > 1e-6:
        failures.append("front end draws more than 1 uA with en low")


def cmload(wd):
    c = {}
    for en in (1, 0):
        body = (f"Ven en 0 {'{vdd}' if en else 0}\n"
                f"Vcm la 0 dc {VDDO} ac 1\nVlb lb la 0\n"          # la = lb: pure common mode
                "Xbuf la lb en vb ib vdd 0 cal_buf\nXpk vb en vpk ib vdd 0 peak_det\n"
                f".ac lin 1 {2 * F0} {2 * F0}\n.control\nrun\n"
                "let ccm = -imag(i(vcm))/(2*pi*frequency)\nlet gcm = mag(v(vb))\nprint ccm gcm\n.endc")
        log = spice.run(deck(wd, body), wd, f"cml{en}")
        c[en] = spice.meas(log, "ccm")
        if en:
            gcm = spice.meas(log, "gcm")
    body = ("Ven en 0 {vdd}\n"
            f"Vla la 0 dc {VDDO} ac 0.5 0\nVlb lb 0 dc {VDDO} ac 0.5 180\n"   # 1 V differential
            "Xbuf la lb en vb ib vdd 0 cal_buf\nXpk vb en vpk ib vdd 0 peak_det\n"
            f".ac lin 1 {F0} {F0}\n.control\nrun\nlet gdm = mag(v(vb))\nprint gdm\n.endc")
    log = spice.run(deck(wd, body), wd, "dml")
    gdm = spice.meas(log, "gdm")
    report("cm_load_on_ff", c[1] * 1e15)
    report("cm_load_off_ff", c[0] * 1e15)
    report("cm_load_change_ff", abs(c[1] - c[0]) * 1e15)
    report("vb_gain_cm_2f0", gcm)
    report("vb_gain_dm_f0", gdm)
    if abs(c[1] - c[0]) > 2e-15:
        failures.append("CM load changes more than 2 fF between on and off")


def chain(wd, start=47, n=8):
    codes = [start - k for k in range(n)]
    t_en = 60e-9
    src = []
    for b in range(6):
        pts = []
        for k, code in enumerate(codes):
            v = "{vdd}" if (code >> b) & 1 else "0"
            t0 = t_en + k * TCLK
            pts += [f"{t0 + 0.1e-9:.5e} {v}", f"{t0 + TCLK:.5e} {v}"]
        first = "{vdd}" if (codes[0] >> b) & 1 else "0"
        src.append(f"Vc{b} c{b} 0 pwl(0 {first} {' '.join(pts)})")
    tstop = t_en + n * TCLK
    body = ("Ven en 0 pulse(0 {vdd} 2n 0.1n 0.1n 1 2)\nVamp amp 0 0.30\n" + drains("amp") +
            # clk: high (reset) for the first half of each code's period, evaluate in the second
            f"Vclk clk 0 pulse({{vdd}} 0 {t_en + TCLK / 2:.5e} 0.2n 0.2n {TCLK / 2 - 0.2e-9:.5e} {TCLK:.5e})\n"
            + "\n".join(src) +
            "\nVg1 g1 0 0\nVg0 g0 0 0\nXfe la lb en clk g1 g0 c5 c4 c3 c2 c1 c0 trip ib vdd 0 calfe\n"
            f".tran 2p {tstop:.5e} 0 2p\n.control\nrun\n"
            "wrdata chain.dat v(trip) v(xfe.xback.vpd) v(xfe.xback.vdac)\n.endc")
    spice.run(deck(wd, body, level=True), wd, "chain")
    d = np.loadtxt(wd / "chain.dat")
    t = d[:, 0]
    vdd = spice.corner()["vdd"]
    first = None
    for k, code in enumerate(codes):
        m = (t > t_en + (k + 0.95) * TCLK) & (t <= t_en + (k + 1) * TCLK)
        if d[m, 1].mean() > vdd / 2:
            first = (code, d[m, 3].mean(), d[m, 5].mean())
            break
    if first is None:
        report("chain_trip_code", -1, "{:.0f}")
        failures.append(f"chain: no trip from code {codes[0]} to {codes[-1]}")
    else:
        report("chain_trip_code", first[0], "{:.0f}")
        report("chain_vpd_at_trip_v", first[1])
        report("chain_vdac_at_trip_v", first[2])
        m = (t > t_en + (k - 0.05) * TCLK) & (t <= t_en + k * TCLK) if k else None
        if k:
            report("chain_vdac_one_code_above_v", d[m, 5].mean())


def gain(wd, a=0.066, code=20):
    t_sw, tstop, tck = 150e-9, 300e-9, TCLK / 2
    bits = "".join(f"Vc{b} c{b} 0 {'{vdd}' if (code >> b) & 1 else 0}\n" for b in range(6))
    body = ("Ven en 0 pulse(0 {vdd} 2n 0.1n 0.1n 1 2)\n" + f"Vamp amp 0 {a}\n" + drains("amp") +
            f"Vg1 g1 0 pwl(0 {{vdd}} {t_sw:.4e} {{vdd}} {t_sw + 0.1e-9:.4e} 0)\n"
            f"Vg0 g0 0 pwl(0 {{vdd}} {t_sw:.4e} {{vdd}} {t_sw + 0.1e-9:.4e} 0)\n" + bits +
            f"Vclk clk 0 pulse({{vdd}} 0 {tck / 2:.5e} 0.2n 0.2n {tck / 2 - 0.2e-9:.5e} {tck:.5e})\n"
            "Xfe la lb en clk g1 g0 c5 c4 c3 c2 c1 c0 trip ib vdd 0 calfe\nCtrip trip 0 5f\n"
            f".tran 4p {tstop:.4e} 0 4p\n.control\nrun\n"
            "wrdata gain.dat v(trip) v(xfe.xback.vpd) v(xfe.xback.vdac)\n.endc")
    spice.run(deck(wd, body, level=True), wd, "gain")
    d = np.loadtxt(wd / "gain.dat")
    t = d[:, 0]
    if t[-1] < tstop * (1 - 1e-6):
        failures.append("gain: record ends before its stop time")
        return
    vdd = spice.corner()["vdd"]
    for g, (t0, t1) in ((3, (t_sw - 50e-9, t_sw)), (0, (tstop - 50e-9, tstop))):
        m = (t > t0) & (t <= t1)
        report(f"gain{g}_vpd_v", d[m, 3].mean())
        ends = [tck / 2 + k * tck for k in range(1, 7) if t0 - 25e-9 < tck / 2 + k * tck <= t1]
        trips = [d[(t > e - 3e-9) & (t <= e - 0.5e-9), 1].mean() > vdd / 2 for e in ends]
        report(f"gain{g}_trips", sum(trips), "{:.0f}")
        report(f"gain{g}_strobes", len(trips), "{:.0f}")


def main(argv):
    wd = spice.workdir("build/calfe/check")
    report("corner_" + spice.corner()["name"], 1, "{:.0f}")
    tests = {"detector": detector, "dac": dac, "comparator": comparator, "power": power,
             "cmload": cmload, "chain": chain, "gain": gain}
    todo = argv or (list(tests) if spice.corner()["name"] == "tt" else [k for k in tests if k != "chain"])
    for name in todo:
        tests[name](wd)
    for f in failures:
        print(f"FAIL: {f}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
