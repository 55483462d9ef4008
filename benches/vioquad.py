#!/usr/bin/env python3
"""Vioquad's bench script: one script, several modes (architecture, "Verification").

    vioquad.py tuning            every band of the oscillator at the corner (benches/tuning.py);
                                 prints fmin_ghz, fmax_ghz, overlap_min, cm_pull_frac, vstress_v,
                                 feed_pole_mhz, kvco_*, window_*, fcm_shift_lsb
    vioquad.py stress            the short stress schedule for the rows at 125 C (benches/tuning.py
                                 run_stress): the wrap event at every vtune level, DM 0-7 at both
                                 window ends, two power-ups; prints vstress_v
    vioquad.py loop              the loop deck at the corner: a short band search on the oscillator
                                 alone, the twelve lane buffers' input load and power measured on
                                 one lane, then the loop deck released by the MMD's restart on a
                                 reference edge, lock judged on 32 reference cycles, a reference
                                 phase step; prints locked, lock_time_us, div_edges, lanes_ok,
                                 power_mw, band, run_time_s; writes step.json and loop.json
    vioquad.py time100           times 100 ns of the loop deck (for the README's cost table)
    vioquad.py loop --ideal pfd,cp,vco
                                 the same loop with the named blocks behavioural (fixtures/ideal.spice)

Under signoff the corner's models and the leaf cells come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, and the run folder is $SIGNOFF_DIR. Only figures go to stdout; a failed
simulation or a record that can't be judged exits non-zero. A loop that does not lock, or a
divider that gives no edge, prints its figures (locked = 0) and exits 0: its row fails.

The loop deck (architecture, "Verification", RP-4) holds on transistors the bias, PFD, pump,
filter, oscillator (coil, core, varactor, header), MMD with its restart, the /2 with lane 0's four
buffers on lane loads, and the calibration front end's input buffer (off); the MASH runs in
SystemVerilog through d_cosim. The other twelve lane buffers stand as the series R-C whose
admittance at f/2 this bench measures on transistor c2c pins at the corner (measure_c2c_load), and
the front end's stages behind its buffer are left out. power_mw is the deck's supply power in lock
plus the twelve buffers' with their lane loads plus the front end's off current, each measured
here at the corner.
"""
import argparse
import json
import pathlib
import subprocess
import sys
import time

import numpy as np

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
T_REF0 = 1e-9                     # the reference's first rising edge
K_REL = 3                         # the sequencer lets restart and hold go on reference edge K_REL,
T_CK2Q = 100e-12                  # its flop's clock-to-q later, and the PFD's reset half a cycle
#                                   before (rtl/vioquad_logic.sv): the divider's first edge, 3-6
#                                   input cycles after restart, lands near the lock offset
T_REL = T_REF0 + K_REL * T_REF + T_CK2Q   # 20.3 ns: the loop's release
T_PFD = T_REL - T_REF / 2                 # 17.1 ns: the PFD leaves reset
T_LOCK = 1.05e-6                  # the loop has this long after release to lock; judged on the
#                                   last 32 reference cycles before the step (0.205 us).  1.05 us on the
#                                   class-D core: with its filter (C1 160 pF, zero 86 kHz) the model's
#                                   release preset locks from +9.4 MHz of residue at ff_cold in 0.774 us
#                                   (window not counted), and 0.72 us left that corner 400 ppm off (CI
#                                   run of 2ebfb16); 0.774 + 0.205 us of window + ~0.07 us of margin.
#                                   Before (0.72 us, the release 0.2 filter):
#                                   last 32 reference cycles before the step (from 0.51 us after the
#                                   release). With the release preset the model locks from band
#                                   search's worst residue (+-14 MHz) 0.52-0.85 us after release,
#                                   window included; without it 1.0-1.4 us, which CI cannot run
#                                   (3.5-4.7 s a simulated ns). By hand (build/lead/lk2_*, 01a6604)
#                                   tt locked 0.47 us and ss_hot 0.34 us after release; ff_cold,
#                                   judged on the window 0.60-0.80 us, did not (+128 ppm) with the
#                                   model's pick, and passes this window at +91 ppm while still
#                                   settling (note "loop: lock from band search's residue takes longer than CI can simulate; the release preset")
JUDGE_CYCLES = 32
STEP_PS = 100.0                   # reference phase step (the reference moves later)
T_AFTER = 0.22e-6                 # record after the step, for the model comparison (~2 time
#                                   constants of the 1.25 MHz crossover)
T_HOLD = (11e-9, 19.5e-9)         # the deck's own frequency at vmid, read in the precheck before
#                                   the release (hold on): band search's residue as the loop sees it,
#                                   with every load of the deck on the drains
K_REL_RANGE = range(-5, 8)        # release preset: p = 10 - k_rel must stay in 0..15 (rtl/mmd_ctrl.sv)
PRESET_GAINS = (0.85, 1.0, 1.2)   # the preset must lock at the model's loop gain within these factors
T_PRECHECK = 20e-9                # short run past the release: a dead divider stops here (two
#                                   edges a reference period apart are due in it for any restart
#                                   latency up to 31 input cycles)
LEAVES = ["bias", "pfd", "cp", "lpf", "coil", "vco_core", "varactor", "vco_header", "vco_gbias",
          "mmd_cml23", "mmd_c2m", "mmd_cell23", "mmd_cell23ab", "mmd_cell23l", "mmd_platch", "cml_latch", "c2c",
          "cal_buf", "peak_det", "cal_amp", "cal_pga", "comparator", "cal_dac"]
LANES = ("i", "q", "ib", "qb")    # lane 0's phases, in their order: 0, 90, 180, 270 degrees


def log(msg):
    print(msg, file=sys.stderr, flush=True)


def read_record(path, t_stop):
    """read_wrdata, and a record that stops short of its run's stop time fails (R-10, R-15)."""
    from measure import read_wrdata, MeasureError
    w = read_wrdata(path)
    if w.time[-1] < t_stop * (1 - 1e-6):
        raise MeasureError(f"{path}: the record ends at {w.time[-1] * 1e9:.4f} ns, before its stop "
                           f"time {t_stop * 1e9:.4f} ns")
    return w


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def code_sources(dm_code, vdd):
    dm = bits(dm_code, 5)
    cm = bits(CM_MID, 5)
    src = [f"vdm{4-k} dm{4-k} 0 {vdd * b}" for k, b in enumerate(dm)]
    src += [f"vcm{4-k} cm{4-k} 0 {vdd * b}" for k, b in enumerate(cm)]
    return "\n".join(src)


def oscillator_lines(vtune="vtune"):
    """The coil and the vco level as the loop deck and the lane-load deck hold them, biased from
    the bias block's lines; the oscillator starts from one 20 ps, 1 mA kick into la."""
    return ("xcoil la lb vddo coil qcoil={qcoil}\n"
            # the header's enable tied to vdd, its ready output on node rdy
            f"xvco la lb vddo {vtune} dm4 dm3 dm2 dm1 dm0 cm4 cm3 cm2 cm1 cm0 ib_hdr vdd rdy vdd 0 vco\n"
            "ikick 0 la pulse(0 1m 0.1n 10p 10p 20p 1)")


# ---------------------------------------------------------------------------------------------
# Band search on the oscillator alone (architecture, sequence: cp hold, vctrl = vmid, CM 16)
# ---------------------------------------------------------------------------------------------
T_BS = 50e-9          # one band-search run: start-up and settling, then the count window (at
#                       ss_hot f still fell 6 MHz from one 5 ns half of the count to the next at 30 ns)
T_BS_COUNT = 10e-9    # the count window, the run's last 10 ns (about 40 cycles)


def osc_frequency(wd, header, netlist, dm_code, vmid):
    """The oscillator alone (benches/tuning.py's oscillator(): coil, vco level, 60 fF a drain for
    the divider, /2 and calibration-buffer inputs) at DM code DM_CODE, CM 16, vtune = vmid:
    its frequency from the differential zero crossings over the last T_BS_COUNT of a short run."""
    import tuning
    from measure import frequency
    c = spice.corner()
    us = "\n".join(f"vu{p}{i} u{p}{i} 0 {(code >> i) & 1}"
                   for p, code in (("dm", dm_code), ("cm", CM_MID)) for i in range(5))
    deck = f"""* band search run: oscillator alone, DM {dm_code}, CM {CM_MID}, vtune = vmid {vmid:.4f} V
.include {header}
.include {netlist}
.include {ROOT / 'blocks' / 'levels' / 'vco.spice'}
vdd vdd 0 {c['vdd']}
vtune vtune 0 {vmid:.5f}
{us}
{tuning.oscillator()}
ikick 0 la pulse(0 1m 0.1n 10p 10p 20p 1)
.tran 5p {T_BS:.4e} 0 5p
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata bs{dm_code}.txt v(la) v(lb)
.endc
.end
"""
    spice.run(deck, wd, f"bs{dm_code}")
    w = read_record(wd / f"bs{dm_code}.txt", T_BS)
    vd = w["v(la)"] - w["v(lb)"]
    f = frequency(w.time, vd, 0.0, T_BS - T_BS_COUNT, T_BS, hysteresis=0.02)
    # settling: the count window's two halves (the amplitude, and with it f, settles by ~22 ns at tt)
    f_a = frequency(w.time, vd, 0.0, T_BS - T_BS_COUNT, T_BS - T_BS_COUNT / 2, hysteresis=0.02)
    f_b = frequency(w.time, vd, 0.0, T_BS - T_BS_COUNT / 2, T_BS, hysteresis=0.02)
    return float(f), float(f_b - f_a)


def band_search(wd, header, netlist, vmid):
    """band_search's choice: successive approximation of the 5-bit DM code from the MSB (a DM
    bit adds capacitance, so the frequency falls as the code rises: a trial bit is kept while
    the oscillator is still at or above the target), then the nearer of the code and its upper
    neighbour. Returns (band, {code: f_hz}). Each trial is one short run of the oscillator alone."""
    seen = {}

    def f_of(code):
        if code not in seen:
            t0 = time.time()
            f, drift = osc_frequency(wd, header, netlist, code, vmid)
            seen[code] = f
            log(f"band search: DM {code:2d}: {f / 1e9:.5f} GHz (second half of the count against the "
                f"first: {drift / 1e6:+.2f} MHz), {time.time() - t0:.0f} s")
        return seen[code]

    code = 0
    for b in reversed(range(5)):
        trial = code | (1 << b)
        if f_of(trial) >= F_TARGET:
            code = trial
    cands = [code] + ([code + 1] if code < 31 else [])
    band = min(cands, key=lambda k: abs(f_of(k) - F_TARGET))
    return band, seen


# ---------------------------------------------------------------------------------------------
# The twelve lane buffers' input load and power, measured on lane 1 of a whole /2
# ---------------------------------------------------------------------------------------------
T_FIX = 20e-9
T_FIX_WIN = 8e-9


def lane_fixture_deck(header, netlist, dm_code, vdd):
    """The oscillator in its band (vtune = vmid), the /2's two latches and all sixteen c2c on lane
    loads, as the qdiv level wires them; lane 1's four buffers take their supply from vl1 and each
    of their eight input pins passes a 0 V source. The front end's stages behind its buffer
    (calfe_back, en low) sit on their own supply vfe."""
    lv = ROOT / "blocks" / "levels"
    lines = []
    for k in range(4):
        for ph, p, n in (("i", "mq", "mqb"), ("q", "sq", "sqb"), ("ib", "mqb", "mq"), ("qb", "sqb", "sq")):
            if k == 1:
                lines.append(f"vpin_{ph}p {p} p1{ph}p 0\nvpin_{ph}n {n} p1{ph}n 0\n"
                             f"x1{ph} p1{ph}p p1{ph}n l1{ph} ib_cml vddl1 0 c2c")
            else:
                lines.append(f"x{k}{ph} {p} {n} l{k}{ph} ib_cml vdd 0 c2c")
            lines.append(f"xload_{k}{ph} l{k}{ph} 0 lane_load")
    pins = " ".join(f"i(vpin_{ph}{s})" for ph in LANES for s in "pn")
    return f"""* lane buffers' input load and power at the corner: band {dm_code}, CM {CM_MID}, vtune = vmid
.include {header}
.include {netlist}
.include {lv / 'vco.spice'}
.include {lv / 'calfe.spice'}
.include {HERE / 'fixtures' / 'lane_load.spice'}
vvdd vdd 0 {vdd}
vl1 vddl1 0 {vdd}
vfe vddfe 0 {vdd}
vpd pd 0 0
{code_sources(dm_code, vdd)}
xbias vdd 0 pd ib_cp ib_cml ib_hdr ib_cal vmid bias
{oscillator_lines(vtune='vmid')}
xm la lb sqb sq mq mqb ib_cml vdd 0 cml_latch
xs lb la mq mqb sq sqb ib_cml vdd 0 cml_latch
{chr(10).join(lines)}
* the front end, off: its buffer on vdd (not counted), the stages behind it on vfe
xcb la lb 0 vbfe ib_cal vdd 0 cal_buf
xfe vbfe 0 0 0 0 0 0 0 0 0 0 trip_fe ib_cal vddfe 0 calfe_back
.options method=trap
.tran 5p {T_FIX:.4e} 0 5p
.control
save v(la) v(lb) v(mq) v(mqb) v(sq) v(sqb) i(vl1) i(vfe) {pins}
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata lanefix.txt v(la) v(lb) v(mq) v(mqb) v(sq) v(sqb) i(vl1) i(vfe) {pins}
.endc
.end
"""


def fourier1(t, x, f, t0, t1):
    """Complex amplitude of X's component at F over [t0, t1] (a whole number of periods), by the
    trapezoid rule on the simulator's own points."""
    m = (t >= t0) & (t <= t1)
    tt, xx = t[m], x[m]
    e = xx * np.exp(-2j * np.pi * f * tt)
    return 2 * np.sum((e[1:] + e[:-1]) * np.diff(tt)) / 2 / (t1 - t0)


def measure_c2c_load(wd, header, netlist, dm_code, vdd):
    """Lane 1's four c2c on transistors: each input pin's admittance Y = I1/V1 at the /2's output
    frequency (inp and inn pins apart: only inn's drain carries the output stage), as a series
    R-C (rs, cs) of the same Y at that frequency; four buffers' supply power with their lane
    loads; the front end's stages' off power. Returns a dict."""
    from measure import crossings
    spice.run(lane_fixture_deck(header, netlist, dm_code, vdd), wd, "lanefix")
    w = read_record(wd / "lanefix.txt", T_FIX)
    t = w.time
    e = crossings(t, w["v(mq)"] - w["v(mqb)"], 0.0, "rising", 0.05)
    e = e[e >= T_FIX - T_FIX_WIN]
    half_dead = e.size < 4
    if half_dead:
        # The /2 does not divide here (its lanes then fail in the loop deck, lanes_ok = 0); its
        # outputs carry only the oscillator's ripple, so the pins' admittance is taken at f_osc.
        e = crossings(t, w["v(la)"] - w["v(lb)"], 0.0, "rising", 0.02)
        e = e[e >= T_FIX - T_FIX_WIN]
        if e.size < 4:
            raise spice.SimError(f"lanefix: neither the /2 nor the oscillator toggles in the last "
                                 f"{T_FIX_WIN * 1e9:g} ns")
        log(f"lanefix: the /2 gave no edges; the c2c pins' admittance is taken at f_osc")
    f1 = (e.size - 1) / (e[-1] - e[0])
    t0, t1 = float(e[0]), float(e[-1])
    omega = 2 * np.pi * f1
    node = {"i": ("v(mq)", "v(mqb)"), "q": ("v(sq)", "v(sqb)"),
            "ib": ("v(mqb)", "v(mq)"), "qb": ("v(sqb)", "v(sq)")}
    ys = {"p": [], "n": []}
    for ph in LANES:
        for s, vn in zip("pn", node[ph]):
            v1 = fourier1(t, w[vn], f1, t0, t1)
            if abs(v1) < 1e-3:
                raise spice.SimError(f"lanefix: {vn} carries {abs(v1) * 1e3:.2f} mV at {f1 / 1e9:.4f} GHz: "
                                     f"too little to measure a pin's admittance")
            ys[s].append(fourier1(t, w[f"i(vpin_{ph}{s})"], f1, t0, t1) / v1)
    out = dict(f_half_ghz=f1 / 1e9, half_dead=int(half_dead))
    for s in "pn":
        y = complex(np.mean(ys[s]))
        g, cap = y.real, y.imag / omega
        rs = g / (g ** 2 + (omega * cap) ** 2)
        cs = (g ** 2 + (omega * cap) ** 2) / (omega ** 2 * cap)
        out[f"{s}_c_ff"], out[f"{s}_g_us"] = cap * 1e15, g * 1e6
        out[f"{s}_rs"], out[f"{s}_cs"] = float(rs), float(cs)
    from measure import average
    p4 = -vdd * average(t, w["i(vl1)"], t0, t1)          # four buffers with their lane loads
    out["p12_mw"] = 3 * p4 * 1e3
    out["fe_off_mw"] = -vdd * average(t, w["i(vfe)"], t0, t1) * 1e3
    return out


# ---------------------------------------------------------------------------------------------
# The loop deck
# ---------------------------------------------------------------------------------------------
def loop_deck(wd, header, netlist, dm_code, tstop, load, ideal=(), tstep=5e-12, t_step=None,
              mmd_level=None, vco_f0=4.067e9, vco_kvco=315e6, k_rel=0):
    """The loop deck at the corner (architecture, "Verification"), integer mode N = 26, band
    dm_code, vctrl held at vmid until the release T_REL, when the sequencer lets the MMD's restart
    and the pump's hold go, and the PFD's reset with them, just after a reference edge.
    LOAD: measure_c2c_load's figures, the twelve other lane buffers' input load.
    T_STEP: the reference moves STEP_PS later there (None: no step). K_REL: the release preset,
    oscillator cycles cut from the divider's first period after the release (rtl/mmd_ctrl.sv)."""
    c = spice.corner()
    vdd = c["vdd"]
    lv = ROOT / "blocks" / "levels"
    inc = [f".include {header}", f".include {netlist}"]
    if "vco" not in ideal:
        inc.append(f".include {lv / 'vco.spice'}")
    inc.append(f".include {mmd_level or lv / 'mmd.spice'}")
    inc.append(f".include {lv / 'qdiv_lane0.spice'}")
    inc.append(f".include {HERE / 'fixtures' / 'lane_load.spice'}")
    inc.append(f".include {HERE / 'fixtures' / 'c2c_load.spice'}")
    if ideal:
        inc.append(f".include {HERE / 'fixtures' / 'ideal.spice'}")
    sub = lambda blk: f"{blk}_ideal" if blk in ideal else blk
    if "vco" in ideal:
        vco = f"xvco la lb vtune vco_ideal f0={vco_f0:.6e} kvco={vco_kvco:.4e}"
    else:
        vco = oscillator_lines()
    # each latch output carries three inp and three inn pins of lanes 1-3 (qdiv's wiring)
    stand = []
    for n in ("mq", "mqb", "sq", "sqb"):
        for s in "pn":
            stand.append(f"xc2c_{n}_{s} {n} 0 c2c_load rs={max(load[f'{s}_rs'], 1.0) / 3:.5g} "
                         f"cs={3 * load[f'{s}_cs']:.5g}")
    half = T_REF / 2 - 20e-12
    if t_step is None:
        ref = f"vref ref 0 pulse(0 {vdd} {T_REF0:.6e} 20p 20p {half:.6e} {T_REF:.6e})"
    else:
        ref = (f"vrefa refa 0 pulse(0 {vdd} {T_REF0:.6e} 20p 20p {half:.6e} {T_REF:.6e})\n"
               f"vrefb refb 0 pulse(0 {vdd} {T_REF0 + STEP_PS * 1e-12:.6e} 20p 20p {half:.6e} {T_REF:.6e})\n"
               f"* the step: refb from {t_step * 1e9:.4f} ns, in the reference's low half, where both are 0\n"
               f"bref ref 0 v = time < {t_step:.6e} ? v(refa) : v(refb)")
    rel = f"pwl(0 {vdd} {T_REL:.6e} {vdd} {T_REL + 50e-12:.6e} 0)"
    prel = f"pwl(0 {vdd} {T_PFD:.6e} {vdd} {T_PFD + 50e-12:.6e} 0)"
    lanes = " ".join(f"v(l0{ph})" for ph in LANES)
    return f"""* Vioquad loop deck, corner {c['name']}, integer mode N = {N_INT}, band {dm_code}, CM code {CM_MID}
{chr(10).join(inc)}
.param vdd={vdd}
vvdd vdd 0 {vdd}
* reference: ideal 156.25 MHz, 20 ps edges, first rising edge at {T_REF0 * 1e9:g} ns
{ref}
* release preset k_rel = {k_rel}: the divider's first period after the release is {k_rel} oscillator cycles short
* the sequencer lets restart and hold go {T_CK2Q * 1e12:.0f} ps after reference edge {K_REL} (its flop's clock-to-q),
* at {T_REL * 1e9:.2f} ns, and the PFD's reset half a cycle before, at {T_PFD * 1e9:.2f} ns: band search left vctrl at vmid
vrestart restart 0 {rel}
vhold hold 0 {rel}
vpfdrst pfd_rst 0 {prel}
vpd pd 0 0
{code_sources(dm_code, vdd)}
xbias vdd 0 pd ib_cp ib_cml ib_hdr ib_cal vmid bias
xpfd ref div pfd_rst up upb dn dnb vdd 0 {sub('pfd')}
xcp up upb dn dnb ib_cp 0 0 hold vmid vctrl vdd 0 {sub('cp')}
xlpf vctrl vtune 0 lpf
{vco}
xmmd la lb p3 p2 p1 p0 restart div ib_cml vdd 0 mmd
* the /2 and lane 0's buffers on lane loads; lanes 1-3 as their measured input load
xqdiv la lb ib_cml l0i l0q l0ib l0qb mq mqb sq sqb vdd 0 qdiv_lane0
{chr(10).join(f"xload_0{ph} l0{ph} 0 lane_load" for ph in LANES)}
{chr(10).join(stand)}
* calibration front end: its input buffer only, off (the stages behind it cannot reach the loop)
xcalbuf la lb 0 vcalb ib_cal vdd 0 cal_buf
{mash_lines(vdd, k_rel)}
* no .ic: hold ties vctrl to vmid, so the operating point puts vctrl, z (behind R1) and vtune (behind
* R3) at the corner's vmid, as band search leaves them (an .ic of 0.6 V at every corner had pulled
* vmid's buffer 47 mV off at ss_hot before the release: note "loop: the filter did not start at vmid; the deck's .ic fought the hold")
* trap, the step pinned at 5 ps (49 a cycle at 4.06 GHz). XSPICE devices force trtol = 1 on the
* whole deck; xtrtol = 7 gives back ngspice's default truncation-error control
* (note "loop: the whole transistor deck costs about three seconds a nanosecond").
.options method=trap xtrtol=7
.tran {tstep:.3e} {tstop:.4e} 0 {tstep:.3e}
.control
save v(ref) v(div) v(vctrl) v(vtune) v(la) v(lb) {lanes} i(vvdd)
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata loop.txt v(ref) v(div) v(vctrl) v(vtune) v(la) v(lb) {lanes} i(vvdd)
rusage totiter traniter tranpoints
.endc
.end
"""


def mash_lines(vdd, k_rel=0):
    """The MASH and the divider control in SystemVerilog, co-simulated (d_cosim), driving the
    transistor divider's p inputs. Filled in from rtl/ (see rtl/build.sh); K_REL, the release
    preset, as its four two's-complement bits."""
    path = HERE / "fixtures" / "mash_cosim.spice"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: the MASH must be in the loop")
    if k_rel not in K_REL_RANGE:
        raise ValueError(f"release preset k_rel = {k_rel} outside {K_REL_RANGE}")
    text = path.read_text().replace("{ROOT}", str(ROOT)).replace("{VDD}", str(vdd))
    for i in range(4):                                  # {K3} is the sign bit
        text = text.replace("{K%d}" % i, "lg_1" if (k_rel >> i) & 1 else "lg_0")
    return text


# ---------------------------------------------------------------------------------------------
# Judging the loop's record
# ---------------------------------------------------------------------------------------------
def step_time():
    """The step falls 3/4 into the reference cycle that ends the lock judgement: both reference
    copies are low there."""
    k = int(np.ceil((T_REL + T_LOCK - T_REF0) / T_REF))
    return T_REF0 + (k - 1) * T_REF + 0.75 * T_REF


def lanes_in_order(w, vdd, t0, t1, f_osc):
    """Lane 0's four clocks toggle at f_osc/2 in I, Q, I-bar, Q-bar order: each one's mean
    frequency within 1 % of f_osc/2 over [t0, t1], and Q, I-bar, Q-bar's rising edges 1/4, 1/2,
    3/4 of a period after I's, each within 1/8 of a period. Returns (ok, detail)."""
    from measure import crossings
    e = {ph: crossings(w.time, w[f"v(l0{ph})"], vdd / 2, "rising", 0.1) for ph in LANES}
    e = {ph: x[(x >= t0) & (x <= t1)] for ph, x in e.items()}
    detail = {}
    ok = True
    for ph in LANES:
        if e[ph].size < 3:
            detail[ph] = f"{e[ph].size} edges"
            return False, detail
        f = (e[ph].size - 1) / (e[ph][-1] - e[ph][0])
        detail[f"f_{ph}_ghz"] = f / 1e9
        ok &= abs(f / (f_osc / 2) - 1) <= 0.01
    per = 2 / f_osc
    ei = e["i"]
    for ph, want in (("q", 0.25), ("ib", 0.5), ("qb", 0.75)):
        k = np.searchsorted(ei, e[ph]) - 1
        m = k >= 0
        frac = ((e[ph][m] - ei[k[m]]) / per) % 1.0
        detail[f"phase_{ph}"] = float(np.mean(frac))
        ok &= bool(np.all(np.abs(frac - want) <= 0.125))
    return bool(ok), detail


def judge_loop(wd, vdd, tstop, t_step, load):
    """Lock on the 32 reference cycles before the step, lock time, divider edges, lanes, power in
    that window, and the divider's phase error after the step (step.json)."""
    from measure import crossings, judge_lock, phase_error, average
    w = read_record(wd / "loop.txt", tstop)
    t = w.time
    ref = crossings(t, w["v(ref)"], vdd / 2, "rising", 0.1)
    div = crossings(t, w["v(div)"], vdd / 2, "rising", 0.1)
    osc = crossings(t, w["v(la)"] - w["v(lb)"], 0.0, "rising", 0.02)
    div_edges = int(np.sum(div > T_REL))
    cut = lambda e: e[e < t_step]
    r = judge_lock(cut(ref), cut(div), cut(osc), T_REL, cycles=JUDGE_CYCLES)
    tj0 = float(r.t_edge[-1 - JUDGE_CYCLES])
    tj1 = float(r.t_edge[-1])
    p_deck = -vdd * average(t, w["i(vvdd)"], tj0, tj1) * 1e3
    power = p_deck + load["p12_mw"] + load["fe_off_mw"]
    oe = osc[(osc >= tj0) & (osc <= tj1)]
    f_osc = (oe.size - 1) / (oe[-1] - oe[0]) if oe.size > 1 else float("nan")
    lanes_ok, lanes = lanes_in_order(w, vdd, tj0, tj1, f_osc) if np.isfinite(f_osc) else (False, {})
    res = dict(locked=int(r.locked), lock_time_us=float(r.lock_time_us), div_edges=div_edges,
               lanes_ok=int(lanes_ok), power_mw=float(power), power_deck_mw=float(p_deck),
               power_12c2c_mw=float(load["p12_mw"]), power_fe_off_mw=float(load["fe_off_mw"]),
               pp_ps=float(r.pp_ps), offset_ps=float(r.offset_ps), ppm=float(r.ppm), reason=r.reason,
               f_osc_ghz=float(f_osc / 1e9), lanes=lanes, t_judge=[tj0, tj1])
    # the divider's phase error after the step, against the moved reference
    ra = ref[ref > t_step]
    da = div[div > t_step - T_REF / 2]
    if ra.size and da.size:
        k, off = phase_error(da, ra)
        keep = np.r_[True, np.diff(k) > 0]             # one divider edge a reference edge
        base = r.offset_ps if r.locked else float("nan")
        # the last edges before the step too: the model takes the loop's state at the step from them
        # (model/timedomain.py, observe_state), a loop still finishing its acquisition
        t_pre = r.t_edge[-JUDGE_CYCLES:] - t_step
        e_pre = r.offset[-JUDGE_CYCLES:] * 1e12
        step = dict(t_step=t_step, step_ps=STEP_PS, baseline_ps=base,
                    about="t: reference edge after the step, from the step (s); err_ps: t_div - "
                          "t_ref against the moved reference (ps); err_norm: (err_ps - baseline_ps)"
                          " / -step_ps, 1 at the step, 0 when settled; t_pre, err_pre_ps: the last "
                          f"{JUDGE_CYCLES} reference edges before the step, from the step (s), and "
                          "the lateness at each (ps)",
                    t=[float(x) for x in ra[k[keep]] - t_step],
                    err_ps=[float(x) for x in off[keep] * 1e12],
                    err_norm=[float(x) for x in (off[keep] * 1e12 - base) / -STEP_PS],
                    t_pre=[float(x) for x in t_pre] if r.locked else [],
                    err_pre_ps=[float(x) for x in e_pre] if r.locked else [])
    else:
        step = dict(t_step=t_step, step_ps=STEP_PS, t=[], err_ps=[], err_norm=[],
                    about="no divider or reference edges after the step")
    (wd / "step.json").write_text(json.dumps(step, indent=1))
    return res


# ---------------------------------------------------------------------------------------------
def build_rtl(wd):
    b = subprocess.run(["sh", str(ROOT / "rtl" / "build.sh"), str(wd)], capture_output=True, text=True)
    if b.returncode != 0:
        raise spice.SimError(f"rtl/build.sh failed: {b.stderr[-500:]}")


def mode_tuning(args, wd, header, netlist):
    import tuning
    t0 = time.time()
    res = tuning.run_tuning(wd, header, netlist)
    log(f"tuning run: {time.time() - t0:.0f} s")
    (wd / "tuning.json").write_text(json.dumps(res, indent=1))
    for k in tuning.PRINTED:
        print(f"{k} = {res[k]:.6g}")
    return 0


def mode_stress(args, wd, header, netlist):
    """The short stress bench for the rows at 125 C: vstress_v only (benches/tuning.py run_stress)."""
    import tuning
    t0 = time.time()
    res = tuning.run_stress(wd, header, netlist)
    log(f"stress run: {time.time() - t0:.0f} s")
    (wd / "stress.json").write_text(json.dumps(res, indent=1))
    print(f"vstress_v = {res['vstress_v']:.6g}")
    return 0


def pick_band(args, wd, header, netlist):
    c = spice.corner()
    if args.band is not None:
        log(f"band {args.band} given by hand: no band search")
        return args.band
    vmid = c["vdd"] / 2
    t0 = time.time()
    band, seen = band_search(wd, header, netlist, vmid)
    log(f"band search picks DM code {band}: {seen[band] / 1e9:.5f} GHz at vmid {vmid:.3f} V "
        f"({len(seen)} runs, {time.time() - t0:.0f} s)")
    (wd / "band.json").write_text(json.dumps(dict(band=band, vmid=vmid, f_hz={str(k): v for k, v in seen.items()}),
                                             indent=1))
    return band


def lane_load(args, wd, header, netlist, band):
    c = spice.corner()
    t0 = time.time()
    load = measure_c2c_load(wd, header, netlist, band, c["vdd"])
    log(f"lane buffers at {load['f_half_ghz']:.4f} GHz: inp pin {load['p_c_ff']:.2f} fF {load['p_g_us']:.1f} uS, "
        f"inn pin {load['n_c_ff']:.2f} fF {load['n_g_us']:.1f} uS; twelve with lane loads "
        f"{load['p12_mw']:.3f} mW; front end off {load['fe_off_mw'] * 1e6:.1f} nW ({time.time() - t0:.0f} s)")
    (wd / "lanefix.json").write_text(json.dumps(load, indent=1))
    return load


def mode_time100(args, wd, header, netlist):
    band = args.band if args.band is not None else 16
    build_rtl(wd)
    load = lane_load(args, wd, header, netlist, band)
    deck = loop_deck(wd, header, netlist, band, 100e-9, load, args.ideal, mmd_level=args.mmd_level)
    t0 = time.time()
    out = spice.run(deck, wd, "time100")
    dt = time.time() - t0
    print(f"time100_s = {dt:.1f}")
    print(f"s_per_ns = {dt / 100:.3f}")
    log(out[-1500:])
    return 0


def mode_loop(args, wd, header, netlist):
    c = spice.corner()
    vdd = c["vdd"]
    t_all = time.time()
    for stale in ("loop.json", "step.json", "loop.txt"):
        (wd / stale).unlink(missing_ok=True)
    band = pick_band(args, wd, header, netlist)
    build_rtl(wd)
    load = lane_load(args, wd, header, netlist, band)
    t_step = step_time()
    tstop = args.tstop or (t_step + T_AFTER)
    f_band = json.loads((wd / "band.json").read_text())["f_hz"][str(band)] if args.band is None else float("nan")
    info = dict(corner=c["name"], vdd=vdd, band=band, ideal=list(args.ideal), t_release=T_REL,
                t_step=t_step, tstop=tstop, load=load, f_band_hz=f_band)
    # the loop's figures at this band (Icp, the filter, Kvco and C3, the pump's curve), measured
    # before the loop: the release preset and the step comparison are both read from them
    t0 = time.time()
    params = step_params(wd, header, netlist, band)
    (wd / "step_params.json").write_text(json.dumps(params, indent=1))
    log(f"loop figures: Icp {params['icp_ua']:.1f} uA, Kvco {params['kvco_mhz_v'][0]:.0f} MHz/V at band {band}, "
        f"C3 {params['c3_pf']:.2f} pF ({time.time() - t0:.0f} s)")

    # A dead divider stops here: a short run past the release counts its edges.
    t0 = time.time()
    spice.run(loop_deck(wd, header, netlist, band, T_REL + T_PRECHECK, load, args.ideal,
                        mmd_level=args.mmd_level), wd, "precheck")
    (wd / "loop.txt").rename(wd / "precheck.txt")
    from measure import crossings, average
    w = read_record(wd / "precheck.txt", T_REL + T_PRECHECK)
    d = crossings(w.time, w["v(div)"], vdd / 2, "rising", 0.1)
    d = d[d > T_REL]
    n_pre = int(d.size)
    dividing = n_pre >= 2 and abs(np.mean(np.diff(d)) / T_REF - 1) < 0.25
    log(f"precheck: {n_pre} divider edges in the {T_PRECHECK * 1e9:g} ns after release at "
        f"{', '.join(f'{x * 1e9:.3f}' for x in d)} ns ({time.time() - t0:.0f} s)")
    f_hold, f_drift = hold_frequency(w)
    # the divider's second edge after the release, without a preset: the edge the preset moves
    # (the first comes the restart latency after the release and is compared with the release's
    # reference edge; the second ends the first whole period)
    r_pre = crossings(w.time, w["v(ref)"], vdd / 2, "rising", 0.1)
    e_pre = [float(x - r_pre[r_pre <= x][-1]) for x in d if np.any(r_pre <= x)]
    e_base = e_pre[1] if len(e_pre) >= 2 else float("nan")
    log(f"precheck: divider edges after the release, each from its reference edge: "
        f"{', '.join(f'{x * 1e12:.0f}' for x in e_pre)} ps")
    log(f"precheck: the deck's oscillator at vmid before the release {f_hold / 1e9:.5f} GHz "
        f"({(f_hold - F_TARGET) / 1e6:+.2f} MHz from N f_ref; second half of the count against the first "
        f"{f_drift / 1e6:+.2f} MHz); band search read {info['f_band_hz'] / 1e9:.5f} GHz on the oscillator alone")
    if args.stop_after == "precheck":
        return 0
    if not dividing:
        t1 = float(w.time[-1])
        p = -vdd * average(w.time, w["i(vvdd)"], t1 - T_REF, t1) * 1e3 + load["p12_mw"] + load["fe_off_mw"]
        res = dict(locked=0, lock_time_us=float("nan"), div_edges=n_pre, lanes_ok=0, power_mw=float(p),
                   reason=f"the divider gave {n_pre} edge(s) in the {T_PRECHECK * 1e9:g} ns after the "
                          f"release, not two about a reference period apart: it does not divide")
        res.update(info, run_time_s=time.time() - t_all)
        (wd / "loop.json").write_text(json.dumps(res, indent=1))
        emit(res)
        return 0

    # The release preset from the deck's own residue and the model at this corner
    if args.k_rel is not None:
        k_rel, pick = args.k_rel, dict(k_rel=args.k_rel, t_lock=float("nan"), table={}, by_hand=True)
        log(f"release preset k_rel = {k_rel} given by hand")
    else:
        k_rel, pick = release_preset(params, f_hold - F_TARGET, e_base)
    info.update(k_rel=k_rel, f_hold_hz=f_hold, hold_drift_hz=f_drift, preset=pick)

    t0 = time.time()
    deck = loop_deck(wd, header, netlist, band, tstop, load, args.ideal, t_step=t_step,
                     mmd_level=args.mmd_level, k_rel=k_rel)
    out = spice.run(deck, wd, "loop")
    t_sim = time.time() - t0
    log(f"loop run: {t_sim:.0f} s for {tstop * 1e9:.0f} ns ({t_sim / (tstop * 1e9):.2f} s/ns)")
    log("\n".join(l for l in out.splitlines() if any(k in l.lower() for k in ("totiter", "traniter", "tranpoints"))))
    res = judge_loop(wd, vdd, tstop, t_step, load)
    res.update(info, loop_sim_s=t_sim, s_per_ns=t_sim / (tstop * 1e9), run_time_s=time.time() - t_all)
    (wd / "loop.json").write_text(json.dumps(res, indent=1))
    if not res["locked"]:
        log(f"not locked: {res['reason']}")
    emit(res)
    print(f"k_rel = {k_rel}")
    print(f"hold_offset_mhz = {(f_hold - F_TARGET) / 1e6:.6g}")
    if res["locked"]:
        # only a locked loop has a step response to compare; unlocked, the row has no figure
        print(f"step_err_pct = {step_compare(wd, params):.6g}")
    return 0


def hold_frequency(w):
    """The oscillator's frequency in the loop deck before the release, hold on and vctrl at vmid, over
    T_HOLD from its differential zero crossings, and the second half's against the first's."""
    from measure import frequency
    vd = w["v(la)"] - w["v(lb)"]
    t0, t1 = T_HOLD
    f = frequency(w.time, vd, 0.0, t0, t1, hysteresis=0.02)
    f_a = frequency(w.time, vd, 0.0, t0, (t0 + t1) / 2, hysteresis=0.02)
    f_b = frequency(w.time, vd, 0.0, (t0 + t1) / 2, t1, hysteresis=0.02)
    return float(f), float(f_b - f_a)


def release_preset(params, df_hz, e_base):
    """k_rel for the deck's residue DF_HZ from the model at this corner (model/timedomain.py,
    release_preset) on the figures step_params measured, the pump curve as measured, from E_BASE,
    the lateness of the edge that the preset moves (the precheck's second edge after release)."""
    import model_bench
    from model import timedomain
    t0 = time.time()
    p = dict(model_bench.model_params(params), n=float(N_INT))
    if not np.isfinite(e_base):
        raise ValueError("release preset: the precheck gave no second divider edge after the release")
    pick = timedomain.release_preset(p, df_hz, K_REL_RANGE, model_bench.curves(params)[0], gains=PRESET_GAINS,
                                     e_base=e_base)
    tab = ", ".join(f"{k:+d}: {v * 1e6:.2f}" if np.isfinite(v) else f"{k:+d}: none"
                    for k, v in sorted(pick["table"].items()))
    log(f"release preset: residue {df_hz / 1e6:+.2f} MHz, second edge {e_base * 1e12:.0f} ps late -> k_rel = {pick['k_rel']:+d}, model's slowest lock "
        f"{pick['t_lock'] * 1e6:.3f} us after release at Kvco x{PRESET_GAINS[0]}-{PRESET_GAINS[-1]} (judge window not counted); by k_rel "
        f"(us): {tab} ({time.time() - t0:.0f} s)")
    pick["table"] = {str(k): v for k, v in pick["table"].items()}
    return pick["k_rel"], pick


STEP_WINDOW = 0.20e-6             # the model comparison's window after the step (inside T_AFTER)
STEP_DTS = np.round(np.arange(-1.5e-9, 2.75e-9 + 1e-13, 0.25e-9), 13)  # pump curve: -1.5 to +2.75 ns
#                                   (the release preset's trajectories; the bench's PFD reset at 3.4 ns
#                                   after each edge bounds it above)


def step_params(wd, header, netlist, band):
    """What the step comparison needs, measured again here at the corner (tool notes, "signoff":
    the loop measures again only what its comparison needs): Kvco and the varactors' node (C3) at
    the loop's band, Icp, the filter's values and the pump's charge-versus-timing curve at vmid,
    with benches/pump.py's runs."""
    import pump
    osc = pump.run_osc(wd, header, netlist, dm=band)
    dc = pump.run_dc(wd, header, netlist)
    ac = pump.run_ac(wd, header, netlist)
    vm = spice.corner()["vdd"] / 2
    k = int(np.argmin(np.abs(np.asarray(dc["vctrl"]) - vm)))
    icp = (dc["iup"][k] + dc["idn"][k]) / 2
    cv = pump.run_curve(wd, header, netlist, vctrls=(0.6,), dts=STEP_DTS, name="step_curve")
    return dict(icp_ua=icp * 1e6, r1_ohm=ac["r1"], c1_pf=ac["c1"] * 1e12, c2_pf=ac["c2"] * 1e12,
                r3_ohm=ac["r3"], r_feed_ohm=ac["rfeed"], c3_pf=osc["c3_f"] * 1e12,
                kvco_mhz_v=[osc["kvco_hz_v"] / 1e6], f_ref_hz=F_REF, ratios=[N_INT],
                pump_curves=[dict(dt_ps=[x * 1e12 for x in cv["dt"]], q_fc=[x * 1e15 for x in cv["q"][0.6]])])


def step_compare(wd, params):
    """step_err_pct: the loop's phase step against the model (benches/model_bench.py,
    step_agreement) on the figures step_params measured."""
    import model_bench
    step = json.loads((wd / "step.json").read_text())
    err = model_bench.step_agreement(params, step, STEP_WINDOW, ratio=N_INT)
    log(f"step comparison: Icp {params['icp_ua']:.1f} uA, Kvco {params['kvco_mhz_v'][0]:.0f} MHz/V, "
        f"C3 {params['c3_pf']:.2f} pF: step_err_pct {err:.2f}")
    return float(err)


def mode_model(args, wd, header, netlist):
    """The `model` bench: benches/model_run.py measures every block at the corner and runs the model."""
    import model_run
    r = model_run.run(wd, header, netlist)
    import f2sweep
    for line in f2sweep.table(r["detail"]["f2"]):
        print(f"# f2 {line}")
    for k, v in r.items():
        if k != "detail":
            print(f"{k} = {v:.6g}")
    cal = r["detail"]["cal"]["result"]
    print(f"cal_error = {int(cal['sat'] or cal['notrip'] or cal['lost'])}")
    print(f"vpd_monotonic = {int(r['detail']['cal']['vpd_monotonic'])}")
    return 0


def emit(res):
    for k in ("locked", "lock_time_us", "div_edges", "lanes_ok", "power_mw", "band", "run_time_s"):
        print(f"{k} = {res[k]:.6g}" if isinstance(res[k], float) else f"{k} = {res[k]}")
    log(f"power: deck {res.get('power_deck_mw', float('nan')):.3f} mW + twelve lane buffers "
        f"{res['load']['p12_mw']:.3f} mW + front end off {res['load']['fe_off_mw']:.4f} mW, each "
        f"measured in this bench at {res['corner']}")


MODES = {"tuning": mode_tuning, "stress": mode_stress, "loop": mode_loop, "model": mode_model,
         "time100": mode_time100}


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("mode", choices=sorted(MODES))
    ap.add_argument("--ideal", default="", help="comma list of blocks kept behavioural: pfd, cp, vco")
    ap.add_argument("--tstop", type=float, default=None, help="by hand only")
    ap.add_argument("--band", type=int, default=None, help="by hand only: skip the band search")
    ap.add_argument("--k-rel", type=int, default=None, help="by hand only: the release preset, not the model's")
    ap.add_argument("--mmd-level", default=None, help="by hand only: another file for the mmd level")
    ap.add_argument("--stop-after", choices=["precheck"], default=None,
                    help="by hand only: stop after the dead-divider precheck (an integration test)")
    args = ap.parse_args(argv)
    args.ideal = tuple(x for x in args.ideal.split(",") if x)
    if args.mmd_level:
        args.mmd_level = str(pathlib.Path(args.mmd_level).resolve())
    wd = spice.workdir(f"build/{args.mode}")
    header = spice.header(wd)
    netlist = spice.netlist(wd, LEAVES)
    return MODES[args.mode](args, wd, header, netlist)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimError as e:
        log(f"simulation failed: {e}")
        sys.exit(1)
    except ValueError as e:          # measure.MeasureError: a record that can't be judged
        log(f"measurement failed: {e}")
        sys.exit(1)
