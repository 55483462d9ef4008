"""Vioquad calibration front end: vpd per drain CM second harmonic, the DAC's levels, and cm_cal on them.

The model bench imports this module; it hangs the front end on its oscillator deck and builds the
trip table from its CM-code sweep:

    calfe_lines(prefix, la, lb, en, vdd, gain=None, ib=None) -> SPICE lines (front end on the drains)
    dac_levels(wd, header, netlist) -> 64 vdac levels (V), index = DAC code (one DC sweep)
    vpd_response(wd, header, netlist, a_h2_list, gain=None, vdd=None) -> vpd (V) for each amplitude (V)
    pick_gain(vpd16_by_gain, levels) -> gain code: what the logic does before the sweep (below)
    auto_gain(wd, header, netlist, a_h2, levels) -> (gain, vpd by gain) for A_H2 at CM code 16
    gain_table(vpd_per_code, gain, vpd16_by_gain) -> 4 x 32 vpd (row = gain code) for run_cm_cal
    run_cm_cal(vpd_table, dac_levels, comp_offset_v=0) -> dict(code, dac, gain, sat, notrip, lost):
        rtl/cm_cal.sv in Icarus, its gain pick at CM code 16, its sweep to the first trip and its
        climb from code 0 one DAC level lower (the first code that trips there is kept)

The signal: the drains' common mode (v(la)+v(lb))/2 carries A_H2*sin(2 w0 t) on top of the drains'
differential swing (each drain VDM_PK*sin(w0 t), opposite phases) about VCM_DC; the front end sees the
second harmonic through cal_buf's two C_PD, so the differential swing cancels at its gate.

Gain range (RP-3, chosen before the sweep): cal_pga has a 2-bit gain select g1 g0 (codes 0..3, about
x1, x2, x4, x6 near balance). The DAC spans 24..87 LSB (a pedestal, 0.19-0.70 V at 1.2 V), so a gain that puts
the best code's vpd high in 0.2-0.65 V keeps LSB near 1/3 of the vpd drop to a code 1 dB lower in A_H2.
The logic picks the gain before the sweep at CM code 16: the highest gain code whose vpd stays below the
DAC's level PICK_LEVEL (rtl/cm_cal.sv strobes gains 3, 2, 1, 0 there and keeps the first without a
trip; pick_gain below is that rule in Python, and run_cm_cal runs the RTL's own pick).

CLI (one corner, VIOQUAD_CORNER or signoff's variables; one ngspice run at a time, one thread):

    .venv/bin/python benches/calfe.py [--a-h2 MV] [--gain G or auto (default: picked as the logic does)]

prints k_pd, vpd_idle_mv, dac_fs_v, dac_lsb_mv, comp_noise_mv, supply_sens_lsb and the figures behind
them as `name = value`; exits non-zero when a simulation fails or a figure is missing. Under signoff the
cells' netlist holds cal_pga (it is in the configuration's cell list).
"""
import argparse
import math
import pathlib
import re
import shutil
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spice  # noqa: E402

ROOT = spice.ROOT
CELLS = ["cal_buf", "peak_det", "cal_pga", "comparator", "cal_dac"]
F0 = 4.0625e9               # integer mode, N = 26
VCM_DC = 0.50               # drains' DC (the centre tap's vddo)
VDM_PK = 0.675              # each drain's fundamental amplitude (1.35 V peak-to-peak differential)
T_EN = 2e-9                 # enable edge
T_FIRST = 80e-9             # first amplitude: settling after enable
T_HOLD = 55e-9              # each further amplitude; vpd read over the last T_READ
T_READ = 5e-9
T_SETTLE = 50e-9            # the architecture's settling limit, read against LSB/4
T_STEP = 4e-12              # max time step: 30 a period at 2*f0
PEDESTAL = 24               # cal_dac's always-on units
PICK_LEVEL = 48             # pick_gain: vpd at CM 16 below this DAC level (0.60 V tt, 0.65 ff_cold; rtl/cm_cal.sv PICK_DAC)
GAIN_DEFAULT = 1
DVDD = 0.020                # supply step for the sensitivity figure (review R-5's +20 mV)
IVERILOG = "/usr/local/bin/iverilog"
VVP = "/usr/local/bin/vvp"


# ------------------------------------------------------------------------------------ deck lines
def _gain_bits(gain):
    g = GAIN_DEFAULT if gain is None else int(gain)
    if not 0 <= g <= 3:
        raise ValueError(f"gain code {g} outside 0..3")
    return (g >> 1) & 1, g & 1


def calfe_lines(prefix, la, lb, en, vdd, gain=None, ib=None, dac=None, clk=None, trip=None, dac_node=None):
    """SPICE lines that hang the front end on an oscillator deck's drains la, lb.

    en: the enable node (rail to rail), vdd: the supply node.  gain: cal_pga's gain code 0..3 (sources
    of its own tie g1 g0 to vdd or 0).  ib: an ib_cal node; None makes an ideal 20 uA line into the
    convention's 4u/1u diode.  dac: a DAC code (static sources) or None for code 63; clk: the
    comparator's clock node, None ties it high (reset, no current).  dac_node: a node whose voltage
    (0..63) is decoded into the code bits instead (a DC sweep of the levels).  Nodes are prefixed with PREFIX:
    {prefix}vb, {prefix}vpk, {prefix}vpd, {prefix}vdac, {prefix}trip."""
    p = prefix
    g1, g0 = _gain_bits(gain)
    code = 63 if dac is None else int(dac)
    lines = [f"* calibration front end {p} (benches/calfe.py), gain code {g1}{g0}, DAC {code}"]
    if ib is None:
        ib = f"{p}ib"
        lines += [f"I{p}ib {vdd} {ib} 20u", f"X{p}ibd {ib} {ib} 0 0 sg13_lv_nmos w=4u l=1u"]
    lines += [f"E{p}g1 {p}g1 0 {vdd} 0 {g1}", f"E{p}g0 {p}g0 0 {vdd} 0 {g0}"]
    bits = " ".join(f"{p}c{b}" for b in range(5, -1, -1))
    for b in range(6):
        if dac_node:
            k = f"floor(v({dac_node})/{2 ** b}+0.5/{2 ** b})"
            lines.append(f"B{p}c{b} {p}c{b} 0 v=v({vdd})*({k}-2*floor({k}/2))")
        else:
            lines.append(f"E{p}c{b} {p}c{b} 0 {vdd} 0 {(code >> b) & 1}")
    if clk is None:
        clk = f"{p}clk"
        lines.append(f"E{p}clk {clk} 0 {vdd} 0 1")
    trip = trip or f"{p}trip"
    lines += [f"X{p}buf {la} {lb} {en} {p}vb {ib} {vdd} 0 cal_buf",
              f"X{p}pk {p}vb {en} {p}vpk {ib} {vdd} 0 peak_det",
              f"X{p}pga {p}vpk {en} {p}g1 {p}g0 {p}vpd {ib} {vdd} 0 cal_pga",
              f"X{p}cmp {p}vpd {p}vdac {clk} {trip} {vdd} 0 comparator",
              f"C{p}trip {trip} 0 5f",
              f"X{p}dac {bits} {en} {p}vdac {ib} {vdd} 0 cal_dac"]
    return "\n".join(lines) + "\n"


def _deck(title, header, netlist, body, vdd):
    return (f"* {title}\n.include {header}\n.include {netlist}\n"
            f"Vdd vdd 0 {vdd}\n{body}\n.end\n")


def _vdd(vdd):
    return spice.corner()["vdd"] if vdd is None else float(vdd)


# ------------------------------------------------------------------------------------ DAC levels
def dac_levels(wd, header, netlist, vdd=None):
    """The 64 DC levels of vdac (V), index = code: one DC sweep of a code voltage decoded into bits."""
    v = _vdd(vdd)
    body = [calfe_lines("f", "la", "lb", "en", "vdd", dac_node="code"),
            f"Vcode code 0 0\nVen en 0 {v}\nVla la 0 {VCM_DC}\nVlb lb 0 {VCM_DC}",
            ".control", "dc Vcode 0 63 1", "set wr_singlescale", "option numdgt=8",
            "wrdata dac_levels.dat v(fvdac)", ".endc"]
    spice.run(_deck("cal_dac levels", header, netlist, "\n".join(body), v), wd, "dac_levels")
    d = np.loadtxt(pathlib.Path(wd) / "dac_levels.dat")
    if d.ndim != 2 or len(d) != 64 or np.abs(d[:, 0] - np.arange(64)).max() > 1e-6:
        raise spice.SimError(f"dac_levels: {len(d)} rows read, 64 codes wanted")
    return [float(x) for x in d[:, 1]]


# ------------------------------------------------------------------------------------ vpd response
def _drains(amp_node, vcm=VCM_DC, vdm=VDM_PK):
    w = 2 * math.pi * F0
    return (f"Bla la 0 v={vcm}+v({amp_node})*sin({2 * w:.8e}*time)+{vdm}*sin({w:.8e}*time)\n"
            f"Blb lb 0 v={vcm}+v({amp_node})*sin({2 * w:.8e}*time)-{vdm}*sin({w:.8e}*time)\n")


def _schedule(a_list):
    """PWL of the amplitude and the windows: [(t_start, t_end, amplitude)]."""
    pts, win, t = [f"0 {a_list[0]}"], [], 0.0
    for k, a in enumerate(a_list):
        d = T_FIRST if k == 0 else T_HOLD
        if k:
            pts += [f"{t:.5e} {a_list[k - 1]}", f"{t + 0.1e-9:.5e} {a}"]
        win.append((t, t + d, a))
        t += d
    return " ".join(pts), win, t


def vpd_record(wd, header, netlist, a_h2_list, gain=None, vdd=None, name="vpd", vdd_step=None):
    """One transient: en rises at T_EN, the amplitudes in turn; returns (t, vpd, windows).
    vdd_step: the front end's supply steps by this much at the start of the last window (the drains'
    waveform stays: the oscillator has its own quiet header)."""
    v = _vdd(vdd)
    a = [float(x) for x in a_h2_list]
    pwl, win, tstop = _schedule(a)
    ven = f"0 0 {T_EN:.3e} 0 {T_EN + 0.1e-9:.3e} {v}"
    vsrc = f"0 {v}"
    if vdd_step:                   # en is a logic level on the same supply: it steps too
        t0 = win[-1][0]
        step = f" {t0:.5e} {v} {t0 + 1e-9:.5e} {v + vdd_step}"
        ven, vsrc = ven + step, vsrc + step
    body = (f"Vfe vfe 0 pwl({vsrc})\nVen en 0 pwl({ven})\nVamp amp 0 pwl({pwl})\n"
            + _drains("amp") + calfe_lines("f", "la", "lb", "en", "vfe", gain=gain) +
            f".tran {T_STEP:.3e} {tstop:.5e} 0 {T_STEP:.3e}\n.control\nsave v(fvpd) v(fvpk) v(fvb) v(xfpga.vref)\nrun\n"
            f"set wr_singlescale\noption numdgt=8\nwrdata {name}.dat v(fvpd) v(fvpk) v(fvb) v(xfpga.vref)\n.endc")
    spice.run(_deck(f"cal front end, vpd response, gain {gain}", header, netlist, body, v), wd, name)
    d = np.loadtxt(pathlib.Path(wd) / f"{name}.dat")
    if d.ndim != 2 or d[-1, 0] < tstop * (1 - 1e-6):
        raise spice.SimError(f"{name}: record ends before its stop time {tstop:.3e} s")
    return d[:, 0], d[:, 1], win


def _window_mean(t, x, t0, t1):
    m = (t > t0) & (t <= t1)
    if not m.any():
        raise spice.SimError("empty read window")
    return float(x[m].mean())


def vpd_response(wd, header, netlist, a_h2_list, gain=None, vdd=None, name="vpd", detail=False, vdd_step=None):
    """vpd (V) for each drain CM second-harmonic amplitude in A_H2_LIST (V), read at the end of its hold.

    detail=True also returns each window's error 50 ns after its step (or after enable) against the
    final value, for the settling figure."""
    t, vpd, win = vpd_record(wd, header, netlist, a_h2_list, gain, vdd, name, vdd_step)
    out, err = [], []
    for k, (t0, t1, _) in enumerate(win):
        fin = _window_mean(t, vpd, t1 - T_READ, t1)
        ts = (T_EN if k == 0 else t0) + T_SETTLE
        late = (t > ts) & (t <= t1)
        err.append(float(np.abs(vpd[late] - fin).max()))
        out.append(fin)
    return (out, err) if detail else out


def pga_transfer(wd, header, netlist, vdd=None):
    """cal_pga's DC transfer vpd(vpk) for gain codes 0..3: {gain: (vpk array, vpd array)}."""
    v = _vdd(vdd)
    out = {}
    for g in range(4):
        g1, g0 = _gain_bits(g)
        body = (f"Ven en 0 {v}\nIib vdd ib 20u\nXd ib ib 0 0 sg13_lv_nmos w=4u l=1u\n"
                f"Eg1 g1 0 vdd 0 {g1}\nEg0 g0 0 vdd 0 {g0}\nVpk vpk 0 0.3\n"
                "X1 vpk en g1 g0 vpd ib vdd 0 cal_pga\n.control\ndc Vpk 0.1 0.8 0.005\n"
                f"set wr_singlescale\noption numdgt=8\nwrdata pga{g}.dat v(vpd)\n.endc")
        spice.run(_deck(f"cal_pga DC transfer, gain {g}", header, netlist, body, v), wd, f"pga{g}")
        d = np.loadtxt(pathlib.Path(wd) / f"pga{g}.dat")
        out[g] = (d[:, 0], d[:, 1])
    return out


def auto_gain(wd, header, netlist, a_h2, levels, vdd=None):
    """The gain the logic would pick before the sweep for a drain CM amplitude A_H2 at CM code 16:
    vpk from one short transient (it does not depend on the gain), vpd per gain from cal_pga's DC
    transfer, then pick_gain. Returns (gain, {gain: vpd})."""
    t, _, win = vpd_record(wd, header, netlist, [a_h2], 3, vdd, "pick")
    d = np.loadtxt(pathlib.Path(wd) / "pick.dat")
    vpk = _window_mean(d[:, 0], d[:, 2], win[0][1] - T_READ, win[0][1])
    tr = pga_transfer(wd, header, netlist, vdd)
    vpd = {g: float(np.interp(vpk, *tr[g])) for g in range(4)}
    return pick_gain(vpd, levels), vpd


# ------------------------------------------------------------------------------------ the logic
def pick_gain(vpd16_by_gain, levels, pick_level=PICK_LEVEL):
    """The gain chosen before the sweep: the highest gain code whose vpd at CM code 16 lies below
    levels[pick_level] (no trip there); 0 when every gain trips."""
    for g in (3, 2, 1, 0):
        if vpd16_by_gain[g] < levels[pick_level]:
            return g
    return 0


_TB = """`timescale 1ps / 1ps
module tb;
  logic refclk = 0, rst = 1, clr = 0, start = 0, lock = 1, trip = 0;
  logic [4:0] cm; logic [5:0] dac; logic [1:0] gain;
  logic cal_en, cal_clk, busy, done, err_sat, err_notrip, err_lost;
  integer vpd_uv [0:127];                        // index {gain, code}
  integer vdac_uv [0:63];
  integer off_uv = OFFSET_UV;
  cm_cal dut (.*);
  always #3200 refclk = ~refclk;                 // 156.25 MHz
  // the comparator: trip(gain, code, dac) = vpd[gain][code] > vdac[dac] + offset, resampled on
  // cal_clk's rise
  always @(posedge cal_clk) trip <= (vpd_uv[{gain, cm}] > vdac_uv[dac] + off_uv);
  always @(negedge cal_en) trip <= 1'b0;
  initial begin
    $readmemh("vpd.hex", vpd_uv);
    $readmemh("vdac.hex", vdac_uv);
    repeat (4) @(posedge refclk);
    rst = 0;
    repeat (4) @(posedge refclk);
    start = 1; @(posedge refclk); start = 0;
    fork
      begin @(posedge done); end
      begin repeat (300000) @(posedge refclk); $display("CAL TIMEOUT"); $finish; end
    join_any
    @(posedge refclk);
    $display("CAL code=%0d dac=%0d gain=%0d sat=%0d notrip=%0d lost=%0d", cm, dac, gain, err_sat, err_notrip,
             err_lost);
    $finish;
  end
endmodule
"""


def gain_table(vpd_per_code, gain, vpd16_by_gain):
    """A 4 x 32 table for run_cm_cal from one gain's vpd per code and every gain's vpd at code 16
    (what auto_gain measures): row GAIN is the table itself; each other row is the same table
    moved so that its code 16 is that gain's vpd. Only code 16 of the other rows is read unless
    the RTL picks another gain than GAIN, which its result's gain then shows."""
    v = np.asarray(vpd_per_code, dtype=float)
    return [v if g == gain else v - v[16] + float(vpd16_by_gain[g]) for g in range(4)]


def run_cm_cal(vpd_per_code, dac_levels, comp_offset_v=0.0, wd=None):
    """rtl/cm_cal.sv in Icarus against trip(gain, code, dac) = vpd[gain][code] > vdac[dac] + offset:
    the gain pick at code 16 (gains 3, 2, 1, 0 at DAC level PICK_LEVEL), then the sweep to the
    first trip at level L_top and the climb at L_top - BACKOFF (model/plant.py expected_cal is the
    same rule in Python; dac in the result is the level the kept code tripped at).

    vpd_per_code: 32 values (every gain alike) or 4 rows of 32 (row = gain code; gain_table).
    Returns dict(code, dac, gain, sat, notrip, lost). A missing tool, a compile error, a time-out or
    an unparsed result raises: a check that can't run fails."""
    vpd = np.asarray(vpd_per_code, dtype=float)
    if vpd.shape == (32,):
        vpd = np.tile(vpd, (4, 1))
    lv = [float(x) for x in dac_levels]
    if vpd.shape != (4, 32) or len(lv) != 64:
        raise ValueError("run_cm_cal: 32 vpd values (or 4 x 32) and 64 DAC levels")
    vpd = list(vpd.ravel())
    for tool in (IVERILOG, VVP):
        if not shutil.which(tool):
            raise spice.SimError(f"run_cm_cal: {tool} not found")
    wd = pathlib.Path(wd or spice.workdir("build/calfe/cmcal"))
    wd.mkdir(parents=True, exist_ok=True)

    def hexes(xs):
        return "\n".join(f"{int(round(x * 1e6)) & 0xffffffff:08x}" for x in xs) + "\n"
    (wd / "vpd.hex").write_text(hexes(vpd))
    (wd / "vdac.hex").write_text(hexes(lv))
    (wd / "tb_cal.sv").write_text(_TB.replace("OFFSET_UV", str(int(round(comp_offset_v * 1e6)))))
    r = subprocess.run([IVERILOG, "-g2012", "-s", "tb", "-o", "tb_cal.vvp", "tb_cal.sv",
                        str(ROOT / "rtl" / "cm_cal.sv")], cwd=wd, capture_output=True, text=True)
    if r.returncode:
        raise spice.SimError(f"run_cm_cal: iverilog failed: {r.stderr[-500:]}")
    r = subprocess.run([VVP, "-n", "tb_cal.vvp"], cwd=wd, capture_output=True, text=True, timeout=300)
    m = re.search(r"CAL code=(\d+) dac=(\d+) gain=(\d) sat=(\d) notrip=(\d) lost=(\d)", r.stdout)
    if r.returncode or not m:
        raise spice.SimError(f"run_cm_cal: no result: {r.stdout[-300:]} {r.stderr[-300:]}")
    code, dac, gain, sat, notrip, lost = (int(x) for x in m.groups())
    return dict(code=code, dac=dac, gain=gain, sat=bool(sat), notrip=bool(notrip), lost=bool(lost))


# ------------------------------------------------------------------------------------ comparator
K_T = 1.380649e-23


def comp_noise(wd, header, netlist, vin, vdd=None, gamma=1.0):
    """Input-referred thermal noise of the StrongARM's input pair (V rms), from two short runs:
    the pair's gm at the evaluation's start (a PMOS of the input's size at Vsg = vdd - vin, Vsd = vdd/2,
    by a +-1 mV difference) and the integration time T_int from the clock's fall to |o1 - o2| = 0.1 V at
    balance (vpd = vdac = vin). The pair integrates its drain noise on d1, d2 until regeneration:
    sigma^2 = 2 * (4 k T gamma / gm) / (2 T_int) (two devices, white noise averaged over T_int).
    An estimate from measured gm and T_int, not a transient-noise run."""
    v = _vdd(vdd)
    temp = spice.corner()["temp"]
    body = (f"Vg g 0 {vin}\nVd d 0 {v / 2}\nXp d g vdd vdd sg13_lv_pmos w=4u l=0.5u\n.control\n"
            f"dc Vg {vin - 1e-3} {vin + 1e-3} 2e-3\nlet gm = abs(i(vd)[1] - i(vd)[0]) / 2e-3\n"
            "echo gmval $&gm\n.endc")
    log = spice.run(_deck("comparator input gm", header, netlist, body, v), wd, "cmp_gm")
    gm = float(re.search(r"^gmval ([-+0-9.eE]+)", log, re.M).group(1))
    tclk = 16 / 156.25e6
    body = (f"Vp vpd 0 {vin}\nVn vdac 0 {vin}\n"
            f"Vclk clk 0 pulse({v} 0 {tclk / 2:.5e} 0.1n 0.1n {tclk / 2:.5e} {tclk:.5e})\n"
            "Xc vpd vdac clk trip vdd 0 comparator\nCt trip 0 5f\n"
            f".tran 1p {tclk / 2 + 5e-9:.5e} {tclk / 2 - 1e-9:.5e} 1p\n.control\nrun\n"
            "wrdata cmp_tint.dat v(xc.o1) v(xc.o2)\n.endc")
    spice.run(_deck("comparator integration time", header, netlist, body, v), wd, "cmp_tint")
    d = np.loadtxt(pathlib.Path(wd) / "cmp_tint.dat")
    t = d[:, 0]
    m = t > tclk / 2
    split = np.abs(d[m, 1] - d[m, 3]) > 0.1
    if not split.any():
        raise spice.SimError("comparator: no regeneration at balance within 5 ns")
    t_int = t[m][np.argmax(split)] - tclk / 2 - 0.05e-9
    sigma = math.sqrt(2 * 4 * K_T * (temp + 273.15) * gamma / gm / (2 * t_int))
    return sigma, gm, t_int


# ------------------------------------------------------------------------------------ CLI
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--a-h2", type=float, default=60.0, help="the drains' CM 2*f0 amplitude, mV")
    ap.add_argument("--gain", default="auto", help="cal_pga gain code 0..3, or auto (pick_gain at A_H2)")
    args = ap.parse_args(argv)
    c = spice.corner()
    wd = spice.workdir(f"build/calfe/{c['name']}")
    header, netlist = spice.header(wd), spice.netlist(wd, CELLS)
    t_start = time.time()

    def out(name, value, fmt="{:.4g}"):
        print(f"{name} = {fmt.format(value)}", flush=True)
    out(f"corner_{c['name']}", 1, "{:.0f}")
    lv = np.array(dac_levels(wd, header, netlist))
    step = np.diff(lv)
    lsb = (lv[63] - lv[0]) / 63
    out("dac_fs_v", lv[63])
    out("dac_zero_v", lv[0])
    out("dac_lsb_mv", lsb * 1e3)
    out("dac_step_min_mv", step.min() * 1e3)
    out("dac_step_max_mv", step.max() * 1e3)
    out("dac_monotonic", float(np.all(step > 0)), "{:.0f}")

    a = args.a_h2 * 1e-3
    if args.gain == "auto":
        gain, vpd_g = auto_gain(wd, header, netlist, a, lv)
        for g in range(4):
            out(f"pick_vpd_gain{g}_mv", vpd_g[g] * 1e3)
    else:
        gain = int(args.gain)
    amps = [0.0, 0.9 * a, 1.1 * a, a, a]
    (v0, v09, v11, va, va_hi), err = vpd_response(wd, header, netlist, amps, gain=gain,
                                                    detail=True, vdd_step=DVDD)
    out("gain_code", gain, "{:.0f}")
    out("a_h2_mv", args.a_h2)
    out("vpd_idle_mv", v0 * 1e3)
    out("vpd_mv", va * 1e3)
    out("k_pd", (v11 - v09) / (0.2 * a))                          # small-signal, at A_H2
    out("k_pd_large", (va - v0) / a)
    drop_1db = va - np.interp(a * 10 ** (-1 / 20), [0.9 * a, a, 1.1 * a], [v09, va, v11])
    out("vpd_drop_1db_mv", drop_1db * 1e3)                         # A_H2 1 dB lower, linear between
    out("lsb_over_drop_1db", lsb / drop_1db if drop_1db > 0 else float("inf"))
    out("settle_err_50ns_mv", max(err[:4]) * 1e3)
    out("settle_err_50ns_lsb", max(err[:4]) / lsb)
    out("vpd_supply_sens_mv_per_20mv", (va_hi - va) * 1e3)
    # the DAC follows vdd as the pump's reference does: vdac(level) * (1 + dvdd/vdd); what the
    # comparator decides on is vpd - vdac at the level nearest vpd
    k = int(np.clip(np.searchsorted(lv, va), 0, 63))
    dvdac = lv[k] * DVDD / c["vdd"]
    out("vdac_supply_mv_per_20mv", dvdac * 1e3)
    out("supply_sens_lsb", abs(va_hi - va - dvdac) / lsb)
    out("vpd_below_065", float(max(v0, va, v11) <= 0.65), "{:.0f}")
    out("vpd_inside_dac", float(lv[0] < va < lv[63]), "{:.0f}")
    sigma, gm, t_int = comp_noise(wd, header, netlist, va)
    out("comp_gm_us", gm * 1e6)
    out("comp_tint_ps", t_int * 1e12)
    out("comp_noise_mv", sigma * 1e3)
    out("comp_noise_lsb", sigma / lsb)
    # the RTL on a synthetic sweep (a test of the chain of tools, not of the core): A_H2 peaks at
    # code 20 and falls 0.25 dB a code either side; vpd per code interpolated on the measured points
    prof = a * 10 ** (-0.25 * np.abs(np.arange(32) - 20) / 20)
    vpd_codes = np.interp(prof, [0.0, 0.9 * a, a, 1.1 * a], [v0, v09, va, v11])
    table = gain_table(vpd_codes, gain, vpd_g) if args.gain == "auto" else vpd_codes
    r = run_cm_cal(table, lv, 0.0, wd / "cmcal")
    out("cal_smoke_gain", r["gain"], "{:.0f}")                     # the RTL's pick (auto: = gain_code)
    out("cal_smoke_code", r["code"], "{:.0f}")
    out("cal_smoke_dac", r["dac"], "{:.0f}")
    out("cal_smoke_status", 0 if not (r["sat"] or r["notrip"] or r["lost"]) else 1, "{:.0f}")
    out("run_s", time.time() - t_start, "{:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, ValueError, AttributeError) as e:
        print(f"FAIL: {e}")
        sys.exit(1)
