"""Check of the multi-modulus divider (blocks/levels/mmd.spice) on transistors.

Drives the MMD from an ideal class-D tank: each drain is a half sine of 1.35 V peak (mean 1.35/pi = 0.43 V),
the two drains in antiphase.  For each p it counts input cycles between div rising edges,
    N = (t_div[k+1] - t_div[k]) * f_in,
and checks N = 16 + 8 p3 + 4 p2 + 2 p1 + p0 for every div period after the first few.
First modulus 26 (p = 1010) at 4.0625 GHz, with the supply current and the input capacitance per drain;
then every modulus 16..31 at 4.36 GHz (the oscillator's top +5 %).

A design check of release 0.1's kind, kept for quick looks; the sign-off bench is benches/mmd.py
(every modulus and a MASH-like sequence at 4.85 GHz, restart latency, power). restart is held high for
the first 2 ns and released.

Usage: mmd_check.py [--quick] ; corner from VIOQUAD_CORNER (tt, ss_hot, ff_cold).
Prints one line a modulus, then 'name = value' figures; exits non-zero on a wrong modulus.
"""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import spice  # noqa: E402

CELLS = ["mmd_cml23", "mmd_c2m", "mmd_cell23", "mmd_cell23ab", "mmd_cell23l", "mmd_platch"]
LEVEL = spice.ROOT / "blocks" / "levels" / "mmd.spice"
VPK = 1.35          # drain peak, ~pi * vddo
SETTLE = 2          # div periods left to settle (p latch, clock self-bias) before counting
COUNT = 3           # div periods counted


def deck(wd, f, n, fourier=False):
    p = [(n - 16) >> k & 1 for k in (3, 2, 1, 0)]
    T = 1.0 / f
    tstop = (SETTLE + COUNT + 1.5) * n * T
    meas = "\n".join(f".meas tran td{k} when v(div)=0.6 rise={k}" for k in range(SETTLE, SETTLE + COUNT + 1))
    save = ".save v(div) v(inp) i(vinp) i(vdd)"
    tag = f"n{n}_{f/1e9:.3f}"
    ctl = (".control\nrun\n"
           f"wrdata {wd}/mmd_{tag}.dat v(inp) i(vinp) i(vdd)\n.endc\n")
    return f"""* mmd_check: N = {n} at {f/1e9:.4f} GHz
.include {spice.header(wd)}
.include {spice.netlist(wd, CELLS)}
.include {LEVEL}
vdd vdd 0 {{vdd}}
* bias line: ideal 20 uA into the unit diode, as in bias (drawn from vdd: idd includes these 20 uA)
iib vdd ib 20u
xnd ib ib 0 0 sg13_lv_nmos w=4u l=1u
* class-D drains: half sines in antiphase
bp inp0 0 v = {VPK} * max(0, sin(2*pi*{f}*time))
bn inn0 0 v = {VPK} * max(0, -sin(2*pi*{f}*time))
vinp inp0 inp 0
vinn inn0 inn 0
vp3 p3 0 {{{p[0]}*vdd}}
vp2 p2 0 {{{p[1]}*vdd}}
vp1 p1 0 {{{p[2]}*vdd}}
vp0 p0 0 {{{p[3]}*vdd}}
vrst restart 0 pwl(0 {{vdd}} 2n {{vdd}} 2.05n 0)
xmmd inp inn p3 p2 p1 p0 restart div ib vdd 0 mmd
.option method=trap
* the TSPC cells' held outputs and the p latch's storage nodes float at DC: 1 TOhm to ground on every
* node helps the operating point (1 pA/V: ~ms against ns of holding)
.option rshunt=1e12
.tran {T/50} {tstop}
{save}
{meas}
{ctl}.end
"""


def run_one(wd, f, n, fourier=False):
    log = spice.run(deck(wd, f, n, fourier), wd, f"mmd_n{n}_{f/1e9:.3f}")
    t = [spice.meas(log, f"td{k}") for k in range(SETTLE, SETTLE + COUNT + 1)]
    got = [(b - a) * f for a, b in zip(t, t[1:])]
    d = np.loadtxt(wd / f"mmd_n{n}_{f/1e9:.3f}.dat")
    m = (d[:, 0] >= t[0]) & (d[:, 0] <= t[-1])          # whole div periods
    idd = -np.trapezoid(d[m, 5], d[m, 0]) / (d[m, 0][-1] - d[m, 0][0])
    return got, idd


def dr11_deck(wd, f, delay):
    """p alternates 22 (0110) <-> 29 (1101) on each div, written `delay` after div's rising edge
    (a stand-in for mmd_ctrl: an XSPICE toggle flop on div).  Every bit changes except p2, so a
    cycle that read p3 (read first) before the change and p1, p0 after it would count 21 or 30."""
    T = 1.0 / f
    n = 8
    meas = "\n".join(f".meas tran td{k} when v(div)=0.6 rise={k}" for k in range(2, 2 + n + 1))
    return f"""* mmd_check DR-11: p written {delay*1e9:.2f} ns after div, 22 <-> 29 at {f/1e9:.4f} GHz
.include {spice.header(wd)}
.include {spice.netlist(wd, CELLS)}
.include {LEVEL}
vdd vdd 0 {{vdd}}
iib vdd ib 20u
xnd ib ib 0 0 sg13_lv_nmos w=4u l=1u
bp inp0 0 v = {VPK} * max(0, sin(2*pi*{f}*time))
bn inn0 0 v = {VPK} * max(0, -sin(2*pi*{f}*time))
vinp inp0 inp 0
vinn inn0 inn 0
* mmd_ctrl stand-in: div -> toggle flop (output delay = the p write time) -> p
aadc [div vdd] [divd one] adcb
.model adcb adc_bridge(in_low=0.4 in_high=0.8 rise_delay=1e-12 fall_delay=1e-12)
atff one divd zero zero q qb tffm
.model tffm d_tff(clk_delay={delay} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
azero [gnd0] [zero] adcb
vgnd0 gnd0 0 0
adac [q qb] [qa qba] dacb
.model dacb dac_bridge(out_low=0 out_high={{vdd}} t_rise=30e-12 t_fall=30e-12)
vrst restart 0 pwl(0 {{vdd}} 2n {{vdd}} 2.05n 0)
xmmd inp inn qa vdd qba qa restart div ib vdd 0 mmd
.option method=trap
.option rshunt=1e12
.tran {T/50} {(2 + n + 1.5) * 29 * T}
.save v(div) v(qa)
{meas}
.end
"""


def dr11(wd, f, delay):
    log = spice.run(dr11_deck(wd, f, delay), wd, f"mmd_dr11_{delay*1e9:.1f}ns")
    t = [spice.meas(log, f"td{k}") for k in range(2, 11)]
    return [round((b - a) * f, 2) for a, b in zip(t, t[1:])]


def input_cap(wd, f):
    """Fundamental of the drain current over the fundamental of the drain voltage: C = Im(Y) / w."""
    d = np.loadtxt(wd / f"mmd_n26_{f/1e9:.3f}.dat")
    t, v, i = d[:, 0], d[:, 1], d[:, 3]
    T = 1.0 / f
    m = t > t[-1] - 20 * T                      # last 20 whole input cycles
    tt = np.linspace(t[m][0], t[m][0] + 20 * T, 4000, endpoint=False)
    vv = np.interp(tt, t, v)
    ii = np.interp(tt, t, i)
    e = np.exp(-2j * np.pi * f * tt)
    y = np.sum(ii * e) / np.sum(vv * e)         # current into the MMD per volt at f
    return y.imag / (2 * np.pi * f)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--quick", action="store_true", help="only N = 26 at 4.0625 GHz and N = 22, 31 at 4.36 GHz")
    ap.add_argument("--dr11", action="store_true", help="also p written 0.1 ns and 1.9 ns after div (22 <-> 29)")
    a = ap.parse_args()
    wd = spice.workdir("build/mmd")
    c = spice.corner()
    print(f"# mmd_check at {c['name']}: vdd {c['vdd']} V, {c['temp']} C")
    bad = 0
    f0 = 4.0625e9
    got, idd = run_one(wd, f0, 26, fourier=True)
    ok = all(abs(g - 26) < 0.05 for g in got)
    bad += not ok
    print(f"N = 26 at {f0/1e9:.4f} GHz: counted {' '.join(f'{g:.2f}' for g in got)}  {'ok' if ok else 'WRONG'}")
    cin = input_cap(wd, f0)
    f1 = 4.36e9
    todo = [22, 31] if a.quick else list(range(16, 32))
    for n in todo:
        got, _ = run_one(wd, f1, n)
        ok = all(abs(g - n) < 0.05 for g in got)
        bad += not ok
        print(f"N = {n} at {f1/1e9:.4f} GHz: counted {' '.join(f'{g:.2f}' for g in got)}  {'ok' if ok else 'WRONG'}")
    if a.dr11:
        for delay in (0.1e-9, 1.9e-9):
            got = dr11(wd, f1, delay)
            alt = all(abs(x - y) == 7 and {round(x), round(y)} <= {22, 29} for x, y in zip(got, got[1:]))
            ok = alt and all(abs(g - round(g)) < 0.05 for g in got)
            bad += not ok
            print(f"p written {delay*1e9:.1f} ns after div, 22 <-> 29 at {f1/1e9:.2f} GHz: counted "
                  f"{' '.join(f'{g:.2f}' for g in got)}  {'ok' if ok else 'WRONG'}")
    print(f"mmd_idd_ma = {idd*1e3:.3f}")
    print(f"mmd_power_mw = {idd*c['vdd']*1e3:.3f}")
    print(f"mmd_cin_ff = {cin*1e15:.2f}")
    print(f"mmd_wrong_moduli = {bad}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
