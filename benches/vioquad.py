#!/usr/bin/env python3
"""Vioquad's bench script: one script, two benches (architecture, "Verification").

    vioquad.py tuning            every band of the oscillator at the corner; prints fmin_ghz,
                                 fmax_ghz, overlap_min, cm_pull_frac, vstress_v
    vioquad.py loop              the same tuning run, then the whole transistor deck started in
                                 the band that band search would pick, vctrl at 0.6 V; prints
                                 locked, lock_time_us, power_mw
    vioquad.py time100           times 100 ns of the whole deck (for the README's budget)
    vioquad.py loop --ideal pfd,cp,vco,mmd
                                 the same loop with the named blocks behavioural, for the
                                 block-by-block swap from the behavioural loop to transistors

Under signoff the corner's models and the leaf cells come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, and the run folder is $SIGNOFF_DIR. Only figures go to stdout; any failed
simulation or measurement exits non-zero.
"""
import argparse
import json
import subprocess
import pathlib
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import spice  # noqa: E402

F_REF = 156.25e6
T_REF = 1 / F_REF
N_INT = 26
F_TARGET = N_INT * F_REF          # 4.0625 GHz, integer mode
CM_MID = 16                       # CM code during band search and lock (architecture, sequence)
T_HOLD = 20e-9                    # the pump's hold is released here: the loop's start
LEAVES = ["bias", "pfd", "cp", "lpf", "coil", "vco_core", "varactor", "vco_header",
          "mmd_cml23", "mmd_c2m", "mmd_cell23", "mmd_platch", "cml_latch", "c2c",
          "cal_buf", "peak_det", "cal_amp", "comparator", "cal_dac"]


def log(msg):
    print(msg, file=sys.stderr, flush=True)


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def pick_band(bands, vmid):
    """Band search's choice: the DM code whose frequency at vctrl = vmid lies nearest the
    target (binary search on a count, finished with the nearer of two neighbours).
    bands: for each DM code, [f@0.3, f@0.6, f@0.9] in GHz (benches/tuning.py); f at vmid by
    quadratic interpolation."""
    import numpy as np
    best = None
    for code, fs in enumerate(bands):
        f_mid = 1e9 * float(np.polyval(np.polyfit([0.3, 0.6, 0.9], fs, 2), vmid))
        err = abs(f_mid - F_TARGET)
        if best is None or err < best[1]:
            best = (int(code), err, f_mid)
    return best


def loop_deck(wd, header, netlist, dm_code, tstop, ideal=(), tstep=5e-12, save_all=False,
              vco_f0=4.067e9, vco_kvco=315e6, ref_delay=1e-9):
    """The whole Vioquad loop at the corner, integer mode N = 26, started in band dm_code
    with the filter at 0.6 V and the pump held until T_HOLD."""
    c = spice.corner()
    vdd = c["vdd"]
    lv = ROOT / "blocks" / "levels"
    inc = [f".include {header}", f".include {netlist}"]
    for f in ["vco", "mmd", "qdiv", "calfe"]:
        if f in ideal:
            continue
        inc.append(f".include {lv / (f + '.spice')}")
    inc.append(f".include {HERE / 'fixtures' / 'lane_load.spice'}")
    if ideal:
        inc.append(f".include {HERE / 'fixtures' / 'ideal.spice'}")
    dm = bits(dm_code, 5)
    cm = bits(CM_MID, 5)
    src = [f"vdm{4-k} dm{4-k} 0 {vdd * b}" for k, b in enumerate(dm)]
    src += [f"vcm{4-k} cm{4-k} 0 {vdd * b}" for k, b in enumerate(cm)]
    lanes = " ".join(f"l{k}{ph}" for k in range(4) for ph in ("i", "q", "ib", "qb"))
    loads = "\n".join(f"xload_{n} {n} 0 lane_load" for n in lanes.split())
    sub = lambda blk, real: f"{blk}_ideal" if blk in ideal else real
    pfd = f"xpfd ref div rst up upb dn dnb vdd 0 {sub('pfd', 'pfd')}"
    cp = f"xcp up upb dn dnb ib_cp 0 0 hold vmid vctrl vdd 0 {sub('cp', 'cp')}"
    if "vco" in ideal:
        # the behavioural oscillator stands for the picked band: its f at 0.6 V and mean slope
        vco = f"xvco la lb vtune vco_ideal f0={vco_f0:.6e} kvco={vco_kvco:.4e}"
    else:
        vco = ("xcoil la lb vddo coil qcoil={qcoil}\n"
               # the header's enable tied to vdd, its ready output on node rdy
               "xvco la lb vddo vtune dm4 dm3 dm2 dm1 dm0 cm4 cm3 cm2 cm1 cm0 ib_hdr vdd rdy vdd 0 vco\n"
               # one 20 ps, 1 mA kick into la starts the oscillator from its balanced point
               "ikick 0 la pulse(0 1m 0.1n 10p 10p 20p 1)")
    if "mmd" in ideal:
        mmd = "xmmd la lb p3 p2 p1 p0 div ib_cml vdd 0 mmd_ideal n=26"
    else:
        mmd = "xmmd la lb p3 p2 p1 p0 div ib_cml vdd 0 mmd"
    deck = f"""* Vioquad whole loop, corner {c['name']}, integer mode N = {N_INT}, band {dm_code}, CM code {CM_MID}
{chr(10).join(inc)}
.param vdd={vdd}
vvdd vdd 0 {vdd}
* reference: ideal 156.25 MHz, 20 ps edges; its first edge at {ref_delay*1e9:.4f} ns puts a reference
* edge on the divider's first edge after the release (phase-aligned release, see align_reference)
vref ref 0 pulse(0 {vdd} {ref_delay:.6e} 20p 20p {T_REF/2 - 20e-12:.6e} {T_REF:.6e})
vrst rst 0 0
vpd pd 0 0
* the pump holds vctrl at vmid, as band search leaves it, until the loop is released
vhold hold 0 pwl(0 {vdd} {T_HOLD:.3e} {vdd} {T_HOLD + 50e-12:.4e} 0)
{chr(10).join(src)}
xbias vdd 0 pd ib_cp ib_cml ib_hdr ib_cal vmid bias
{pfd}
{cp}
xlpf vctrl vtune 0 lpf
{vco}
{mmd}
xqdiv la lb ib_cml {lanes} vdd 0 qdiv
{loads}
* calibration front end: in the deck, powered down (en = 0, clock and code at 0)
xcal la lb 0 0 0 0 0 0 0 0 trip ib_cal vdd 0 calfe
{mash_lines(vdd)}
.ic v(vctrl)=0.6 v(vtune)=0.6 {lpf_ic()}
* trap, the step pinned at 5 ps (49 a cycle at 4.06 GHz). XSPICE devices force trtol = 1 on the
* whole deck; xtrtol = 7 gives back ngspice's default truncation-error control, which halves the
* time points while the pinned step holds 49 a cycle (docs/notes/loop-sim-cost.md).
.options method=trap xtrtol=7
.tran {tstep:.3e} {tstop:.4e} 0 {tstep:.3e}
.control
{'' if save_all else 'save v(ref) v(div) v(vctrl) v(vtune) v(la) v(lb) i(vvdd)'}
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata loop.txt v(ref) v(div) v(vctrl) v(vtune) v(la) v(lb) i(vvdd)
rusage totiter traniter tranpoints
.endc
.end
"""
    return deck


def mash_lines(vdd):
    """The MASH and the divider control in SystemVerilog, co-simulated (d_cosim), driving the
    transistor divider's p inputs. Filled in from rtl/ (see rtl/build.sh)."""
    path = HERE / "fixtures" / "mash_cosim.spice"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: the MASH must be in the loop")
    return path.read_text().replace("{ROOT}", str(ROOT)).replace("{VDD}", str(vdd))


def lpf_ic():
    """Initial conditions on the filter's inner node (z, between R1 and C1 in blocks/lpf.spice):
    band search leaves vctrl at vmid far longer than R1*C1, so every filter node starts there."""
    return "v(xlpf.z)=0.6"


def run_tuning(wd, header, netlist):
    import tuning
    return tuning.run_tuning(wd, header, netlist)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("mode", choices=["tuning", "loop", "time100"])
    ap.add_argument("--ideal", default="", help="comma list of blocks kept behavioural")
    ap.add_argument("--tstop", type=float, default=None)
    ap.add_argument("--band", type=int, default=None, help="by hand only: skip the tuning run")
    args = ap.parse_args()
    wd = spice.workdir(f"build/{args.mode}")
    header = spice.header(wd)
    cells = LEAVES
    netlist = spice.netlist(wd, cells)
    ideal = tuple(x for x in args.ideal.split(",") if x)
    c = spice.corner()

    if args.mode in ("tuning", "loop") and args.band is None:
        t0 = time.time()
        res = run_tuning(wd, header, netlist)
        log(f"tuning run: {time.time() - t0:.0f} s")
        (wd / "tuning.json").write_text(json.dumps(res, indent=1))
        if args.mode == "tuning":
            for k in ["fmin_ghz", "fmax_ghz", "overlap_min", "cm_pull_frac", "vstress_v", "feed_pole_mhz"]:
                print(f"{k} = {res[k]:.6g}")
            return 0
        vmid = c["vdd"] / 2
        band, err, f_mid = pick_band(res["bands"], vmid)
        log(f"band search picks DM code {band}: f(vmid={vmid:.3f} V) = {f_mid/1e9:.5f} GHz")
    else:
        band = args.band if args.band is not None else 16

    build = subprocess.run(["sh", str(ROOT / "rtl" / "build.sh"), str(wd)], capture_output=True, text=True)
    if build.returncode != 0:
        raise spice.SimError(f"rtl/build.sh failed: {build.stderr[-500:]}")

    if args.mode == "time100":
        deck = loop_deck(wd, header, netlist, band, 100e-9, ideal)
        t0 = time.time()
        out = spice.run(deck, wd, "time100")
        dt = time.time() - t0
        print(f"time100_s = {dt:.1f}")
        log(out[-2000:])
        return 0

    from measure import lock as mlock  # noqa
    tstop = args.tstop or LOOP_TSTOP
    ref_delay = align_reference(wd, header, netlist, band, ideal)
    if ref_delay is None:
        # A divider with no edge while the oscillator runs in its band cannot lock: the PFD then
        # sees only the reference and pumps vctrl up, away from any lock. Judged unlocked here,
        # without the long run (no power is printed: it is judged in lock only).
        log("the divider gave no edge in the 8 ns after the release: not locked")
        print("locked = 0")
        print("lock_time_us = nan")
        return 0
    log(f"phase-aligned release: reference's first edge at {ref_delay*1e9:.4f} ns")
    deck = loop_deck(wd, header, netlist, band, tstop, ideal, ref_delay=ref_delay)
    t0 = time.time()
    spice.run(deck, wd, "loop")
    log(f"loop run: {time.time() - t0:.0f} s")
    r = judge_loop(wd / "loop.txt", c["vdd"])
    r.update(corner=c["name"], vdd=c["vdd"], band=band, ideal=list(ideal), tstop=tstop)
    (wd / "loop.json").write_text(json.dumps(r, indent=1))
    print(f"locked = {r['locked']}")
    print(f"lock_time_us = {r['lock_time_us']:.4g}")
    print(f"power_mw = {r['power_mw']:.4g}")
    return 0


LOOP_TSTOP = 1.25e-6


def align_reference(wd, header, netlist, band, ideal=()):
    """Phase-aligned release. While the pump holds vctrl, the divider's edges do not depend on the
    reference, so a short run to 8 ns past the release finds the divider's first rising edge after
    it (None if there is none); the reference is then delayed so that one of its rising edges (20 ps ramp, crossing vdd/2
    10 ps in) falls on that edge. This is what a sequencer does that restarts the divider on a
    reference edge at release; it leaves the loop only the frequency error of band search to
    remove (docs/notes/loop-sim-cost.md)."""
    from measure import read_wrdata, crossings
    c = spice.corner()
    deck = loop_deck(wd, header, netlist, band, T_HOLD + 8e-9, ideal)
    spice.run(deck, wd, "align")
    (wd / "loop.txt").rename(wd / "align.txt")
    w = read_wrdata(wd / "align.txt")
    d = crossings(w.time, w["v(div)"], c["vdd"] / 2, "rising", 0.1)
    d = d[d > T_HOLD]
    if len(d) == 0:
        return None
    t_edge = float(d[0]) - 10e-12
    return 0.5e-9 + (t_edge - 0.5e-9) % T_REF


def judge_loop(path, vdd):
    """Lock and power from the loop's waveforms (measure/): the lock judgement of release 0.1
    over the last 64 reference cycles, the lock time from the pump's release, and the average
    supply power over that last window."""
    from measure import read_wrdata, judge_lock_wave, average
    w = read_wrdata(path)
    r = judge_lock_wave(w, T_HOLD, ref="v(ref)", div="v(div)", osc=("v(la)", "v(lb)"),
                        threshold=vdd / 2)
    t1 = float(w.time[-1])
    t0 = t1 - 64 * T_REF
    power = -vdd * average(w.time, w["i(vvdd)"], t0, t1) * 1e3
    return dict(locked=int(r.locked), lock_time_us=float(r.lock_time_us), pp_ps=float(r.pp_ps),
                offset_ps=float(r.offset_ps), ppm=float(r.ppm), reason=str(r.reason),
                power_mw=float(power), vtune_end=float(w["v(vtune)"][-1]))


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimError as e:
        log(f"simulation failed: {e}")
        sys.exit(1)
    except ValueError as e:          # measure.MeasureError: a record that can't be judged
        log(f"measurement failed: {e}")
        sys.exit(1)
