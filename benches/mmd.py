"""The `mmd` command bench: the multi-modulus divider (blocks/levels/mmd.spice) on transistors.

Input: the tank drains' shape, two antiphase sines clipped to 0 .. 1.2 V,
    v(inp) = clip(VCM + VPK sin(2 pi f t), 0, 1.2),   v(inn) = clip(VCM - VPK sin(2 pi f t), 0, 1.2),
at f = F_TEST = 4.85 GHz at every corner. F_TEST is a fixed design input, not another bench's result:
the oscillator's top frequency (4.52-4.60 GHz over the corners in release 0.1's tuning runs) + 5 %.

The control word comes from benches/fixtures/mmd_pseq.sv in d_cosim, registered on div's rising edge
with mmd_ctrl's delays in the loop deck (benches/fixtures/mash_cosim.spice: adc 10 ps, d_cosim 10 ps,
buffer 10 ps, dac edge 50 ps), so p moves at mmd_ctrl's own time after div. The MMD latches p inside
(DR-11): the period from div edge j to div edge j+1 is
    N_j = (t_div[j+1] - t_div[j]) * f = 16 + table[j-1]          (one cycle of latency)
and every period is checked against its table entry (|N_j - expected| < 0.05 input cycles).

Runs (each a transient from restart):
  static : every modulus 16..31, p held for REPEAT div cycles each (REPEAT whole periods each counted
           at a static p), full drive; restart released at a phase not aligned to the input.
  mash   : a MASH-like sequence, p changing every div cycle over 6..14 (moduli 22..30, 22 included,
           with the largest steps 22 <-> 30), seeded, full drive, p written ~2 ns after div (d_cosim
           delay 1.9 ns), the latest that mmd_ctrl's contract allows (rtl/mmd_ctrl.sv: p settles within
           2 ns of div; architecture, "Verification"). mmd_ctrl's own early timing is the quick run's.
  small  : moduli 16, 22, 31 (one period each; 16 twice, after the first) at a small drive (VPK 0.45 V:
           drains 0.10 .. 1.00 V) and restart released at another phase.
  quick  : (--quick, alone: the short run for planted faults, under a minute a corner) QUICK_SEQ, p
           changing every div cycle over 6..14 (moduli 22..30) with a step in every bit, full drive,
           mmd_ctrl's timing, 12 periods judged. A p latch that lets the word written after div reach that
           cycle's reads divides by it a cycle early: with the planted fault of a latch capturing on the
           wrong edge (tests/faults/mmd_p_wrong_edge.patch) the run gave 12 wrong of 12 at tt, ss_hot and
           ff_cold, the divider of commit 17aded3 0 of 12 (build/mmdfault, 21 Dec 2026).
Printed (default): wrong_moduli (wrong periods in all runs, a missing div edge counted wrong), restart_cycles
(input cycles from restart's fall to the first div rise, static run), restart_cycles_small (same,
small run), mmd_power_mw (supply power of the divider over whole div periods of the static run,
the bias line's 20 uA reference excluded), f_test_ghz. Exits non-zero when a simulation fails or a
record stops short of its stop time.
Printed with --quick: quick_wrong (wrong periods, a missing div edge counted wrong), quick_cycles (periods
judged), f_test_ghz; the same exits.

Usage: benches/mmd.py [--only static,mash,small | --quick]; corner from SIGNOFF_* or VIOQUAD_CORNER.
"""
import argparse
import os
import pathlib
import shutil
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spice  # noqa: E402

CELLS = ["mmd_cml23", "mmd_c2m", "mmd_cell23", "mmd_cell23ab", "mmd_cell23l", "mmd_platch"]
LEVEL = spice.ROOT / "blocks" / "levels" / "mmd.spice"
PSEQ = spice.ROOT / "benches" / "fixtures" / "mmd_pseq.sv"
F_TEST = 4.85e9             # design input: oscillator top + 5 %, every corner
VCLIP = 1.2                 # drains clip at 0 and 1.2 V
VCM = 0.55                  # drains' mean
VPK_FULL = 0.9              # clipped sines 0 .. 1.2 V
VPK_SMALL = 0.45            # 0.10 .. 1.00 V
REPEAT = 2                  # div cycles a modulus in the static run: the first period after p changes is
                            # a transition (p latched in the cycle it moved), the second the first at a p
                            # held static; more add nothing, as the chain starts each output cycle from
                            # the same state, so a wrong modulus shows in its first static period
MASH_N = 12                 # MASH-like words, 10 periods judged: the fixed head (22 <-> 30 both ways, 22 and
                            # 30 twice running) and three seeded words (the CI run of f2a9ae0 had 24 words,
                            # 22 periods judged, the same head: 0 wrong at every corner)
TOL = 0.05                  # input cycles
SEED = 7                    # MASH-like sequence
# Steps an input cycle. The figures are whole periods (judged to TOL = 0.05 input cycles), the restart
# latency and the supply power, not a frequency: the quick run at tt with 25 steps gave every period
# and the latency within 0.004 input cycles of the run with 50 (build/exp/mmdq_25 against
# build/mmd/quick, 21 Dec 2026), at half the time; ngspice's error control takes the step up to this
# maximum all along (rows = 25 a cycle), so the step is the cost.
STEPS_PER_CYCLE = 25
STEP = 1.0 / (STEPS_PER_CYCLE * F_TEST)
LAT_MAX = 12                # input cycles allowed from restart to the first div: 3.0-5.1 in the CI run of
                            # f2a9ae0 (mmd and mmdq, three corners); the stop time leaves this plus 8 cycles
# quick run: p over 6..14 (moduli 22..30, the range mmd_ctrl gives at N_int 25, 26), a new word every div
# cycle; consecutive words differ in p3 alone (the first read: 6 <-> 14), in p1 and p0 (the last reads:
# 8 -> 11) and in all four bits (6 -> 9), so a word read one cycle early shows in whichever read takes it
QUICK_SEQ = [10, 6, 14, 6, 9, 14, 7, 12, 6, 13, 8, 11, 6, 14]
QUICK_LAT = LAT_MAX         # a later first edge leaves the last periods short of the stop time, counted
                            # wrong, never passed
WDELAY_MMDCTRL = 10e-12     # d_cosim's delay with mmd_ctrl's timing in the loop deck (p ~80 ps after div)
WDELAY_LATEST = 1.9e-9      # p written ~2 ns after div: the latest mmd_ctrl's contract allows


def mash_like(n=MASH_N, seed=SEED):
    """p over 6..14, changing every div cycle, with the largest steps (6 <-> 14) and 6 in it."""
    rng = np.random.default_rng(seed)
    seq = [10, 10, 6, 14, 6, 14, 14, 6, 6]
    while len(seq) < n:
        v = int(rng.integers(6, 15))
        if v != seq[-1]:
            seq.append(v)
    return seq


def build_vvp(wd):
    ng = shutil.which("ngspice")
    iv = os.environ.get("IVERILOG") or (str(pathlib.Path(ng).parent / "iverilog") if ng else None)
    if not iv or not pathlib.Path(iv).exists():
        raise spice.SimError("iverilog beside ngspice not found (d_cosim needs the same Icarus release)")
    r = subprocess.run([iv, "-g2012", "-Wall", "-s", "mmd_pseq", "-o", str(wd / "mmd_pseq.vvp"), str(PSEQ)],
                       capture_output=True, text=True)
    if r.returncode:
        raise spice.SimError("iverilog: " + r.stderr[-300:])


def deck(wd, name, table, vpk, t_rel, tstop, wdelay=10e-12):
    (wd / "pseq.hex").write_text("".join(f"{v:x}\n" for v in table))
    return f"""* mmd bench, run {name}: {F_TEST/1e9:.3f} GHz, drains clip({VCM} +- {vpk} sin, 0, {VCLIP})
.include {spice.header(wd)}
.include {spice.netlist(wd, CELLS)}
.include {LEVEL}
vdd vdd 0 {{vdd}}
* bias line: ideal 20 uA into the unit diode, as in bias, from its own supply (not in the power)
vddb vddb 0 {{vdd}}
iib vddb ib 20u
xnd ib ib 0 0 sg13_lv_nmos w=4u l=1u
bp inp 0 v = max(0, min({VCLIP}, {VCM} + {vpk}*sin(2*pi*{F_TEST}*time)))
bn inn 0 v = max(0, min({VCLIP}, {VCM} - {vpk}*sin(2*pi*{F_TEST}*time)))
* restart: high from the start, falls at {t_rel*1e9:.4f} ns (not on an input edge)
vrst restart 0 pwl(0 {{vdd}} {t_rel:.6e} {{vdd}} {t_rel + 50e-12:.6e} 0)
* control word: mmd_pseq in d_cosim, registered on div, with mmd_ctrl's delays in the loop deck
aps_in [restart div] [ps_rst ps_div] ps_adc
.model ps_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p
aps [ps_rst ps_div] [ps_p3 ps_p2 ps_p1 ps_p0] ps_logic
.model ps_logic d_cosim simulation="ivlng" sim_args=["mmd_pseq.vvp"] delay={wdelay*1e12:.0f}p
aps_b3 ps_p3 ps_q3 ps_buf
aps_b2 ps_p2 ps_q2 ps_buf
aps_b1 ps_p1 ps_q1 ps_buf
aps_b0 ps_p0 ps_q0 ps_buf
.model ps_buf d_buffer(rise_delay=10p fall_delay=10p)
aps_out [ps_q3 ps_q2 ps_q1 ps_q0] [p3 p2 p1 p0] ps_dac
.model ps_dac dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=50p t_fall=50p
xmmd inp inn p3 p2 p1 p0 restart div ib vdd 0 mmd
.options method=trap xtrtol=7
.tran {STEP:.4e} {tstop:.6e}
.save v(div) i(vdd) v(restart)
.control
run
wrdata {name}.dat v(div) i(vdd) v(restart)
.endc
.end
"""


def edges(t, v, level, rising=True):
    s = v > level
    k = np.where(~s[:-1] & s[1:])[0] if rising else np.where(s[:-1] & ~s[1:])[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def run(wd, name, table, vpk, t_rel, wdelay=WDELAY_MMDCTRL, lat_max=LAT_MAX):
    c = spice.corner()
    T = 1.0 / F_TEST
    periods = [16 + v for v in table]
    # restart latency (< lat_max input cycles), then one div cycle per table entry after the first, + margin
    tstop = t_rel + (lat_max + sum(periods[:-1]) + 8) * T
    t0 = time.time()
    spice.run(deck(wd, name, table, vpk, t_rel, tstop, wdelay), wd, f"mmd_{name}")
    d = np.loadtxt(wd / f"{name}.dat")
    t, vdiv, idd, vrst = d[:, 0], d[:, 1], d[:, 3], d[:, 5]
    if t[-1] < tstop * (1 - 1e-6):
        raise spice.SimError(f"{name}: record ends at {t[-1]*1e9:.3f} ns, short of the stop time {tstop*1e9:.3f} ns")
    half = c["vdd"] / 2
    trel = edges(t, vrst, half, rising=False)
    td = edges(t, vdiv, half)
    td = td[td > trel[0]]
    n_exp = len(table)                    # div edges expected: first after restart, then one per entry
    got = [(b - a) * F_TEST for a, b in zip(td, td[1:])]
    wrong = 0
    lines = []
    # period 1 starts on the first edge after restart, which comes out of the held state a few ps off
    # the steady timing; it is printed, and its modulus is checked again in the periods that follow
    if got:
        lines.append(f"  {name} period  1: expected {16 + table[0]} (first after restart, not judged), counted {got[0]:.3f}")
    for j in range(2, n_exp):
        exp = 16 + table[j - 1]
        if j - 1 < len(got):
            ok = abs(got[j - 1] - exp) < TOL
            lines.append(f"  {name} period {j:2d}: expected {exp}, counted {got[j-1]:.3f}{'' if ok else '  WRONG'}")
        else:
            ok = False
            lines.append(f"  {name} period {j:2d}: expected {exp}, no div edge  WRONG")
        wrong += not ok
    lat = (td[0] - trel[0]) * F_TEST if len(td) else float("nan")
    # power over whole div periods after the first
    if len(td) >= 3:
        m = (t >= td[1]) & (t <= td[-1])
        i_avg = -np.trapezoid(idd[m], t[m]) / (t[m][-1] - t[m][0])
    else:
        i_avg = float("nan")
    return dict(wrong=wrong, lines=lines, lat=lat, power_mw=i_avg * c["vdd"] * 1e3,
                secs=time.time() - t0, edges=len(td), expected=n_exp)


def quick():
    wd = spice.workdir("build/mmd/quick")
    c = spice.corner()
    print(f"# mmd quick run at {c['name']}: vdd {c['vdd']} V, {c['temp']} C, f_test {F_TEST/1e9} GHz")
    build_vvp(wd)
    r = run(wd, "quick", QUICK_SEQ, VPK_FULL, 4e-9 + 0.81 / F_TEST, lat_max=QUICK_LAT)
    print("\n".join(r["lines"]))
    print(f"# quick: {r['edges']} div edges (expected {r['expected']}), {r['wrong']} wrong, "
          f"restart latency {r['lat']:.3f} input cycles, {r['secs']:.0f} s")
    print(f"quick_wrong = {r['wrong']}")
    print(f"quick_cycles = {r['expected'] - 2}")     # periods 2 .. len(table)-1 are judged
    print(f"f_test_ghz = {F_TEST/1e9:.3f}")
    return 0


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--only", default="static,mash,small")
    ap.add_argument("--quick", action="store_true", help="the short run for planted faults, alone")
    a = ap.parse_args()
    if a.quick:
        return quick()
    todo = a.only.split(",")
    wd = spice.workdir("build/mmd/bench")
    c = spice.corner()
    print(f"# mmd bench at {c['name']}: vdd {c['vdd']} V, {c['temp']} C, f_test {F_TEST/1e9} GHz")
    build_vvp(wd)
    T = 1.0 / F_TEST
    res = {}
    if "static" in todo:
        res["static"] = run(wd, "static", [0] + [p for p in range(16) for _ in range(REPEAT)] + [15], VPK_FULL, 4e-9 + 0.37 * T)
    if "mash" in todo:
        res["mash"] = run(wd, "mash", mash_like(), VPK_FULL, 4e-9 + 0.81 * T, wdelay=WDELAY_LATEST)
    if "small" in todo:
        res["small"] = run(wd, "small", [0, 0, 6, 15, 15], VPK_SMALL, 4e-9 + 0.62 * T)
    wrong = 0
    for k, r in res.items():
        print("\n".join(r["lines"]))
        print(f"# {k}: {r['edges']} div edges (expected {r['expected']}), {r['wrong']} wrong, "
              f"restart latency {r['lat']:.3f} input cycles, {r['secs']:.0f} s")
        wrong += r["wrong"]
    print(f"wrong_moduli = {wrong}")
    if "static" in res:
        print(f"restart_cycles = {res['static']['lat']:.3f}")
        print(f"mmd_power_mw = {res['static']['power_mw']:.3f}")
    if "small" in res:
        print(f"restart_cycles_small = {res['small']['lat']:.3f}")
    print(f"f_test_ghz = {F_TEST/1e9:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimError as e:
        print(f"mmd bench: {e}", file=sys.stderr)
        sys.exit(1)
