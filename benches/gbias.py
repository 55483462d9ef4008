"""Vioquad gbias bench: the class-D pair's gate bias vg (blocks/vco_gbias.spice) at the corner: the running
pair's DC gate current, vg's DC level, its offset at that current, its noise, its power, and its settling
from power-up through the header's ready (design review P4-1, P4-2; architecture, row vco_gbias).

gbias_figures(wd, header, netlist) -> dict(gate_current_na, vg_v, vg_offset_mv, vg_noise_100k_nv,
vg_noise_1m_nv, power_mw, detail)

1. DC (.op): vco_gbias alone on its own supply source, ib from an ideal 20 uA into the 4/1 um diode
   (as the benches' ib_hdr line), rdy at vdd.  vg_v = v(vg); power_mw = its supply current x vdd (the
   ib line's 20 uA is the bias block's, not counted here).
2. Gate current: the oscillator as benches/tuning.py's oscillator() (coil, vco level, 60 fF loads, band
   16, CM 16, vtune 0.6 V), with vco_gbias's output replaced by two ideal sources at vg_v, one a gate
   resistor (a copy of vco_core with its two 5.2 kohm gate resistors brought out to ports vga, vgb; the
   vco level copied with that core and without vco_gbias).  A 0.2 mA kick at 0.1 ns, T_OSC of transient;
   each gate's current out of its source averaged over the whole cycles of the last T_WIN (first to last
   rising zero crossing of v(la)-v(lb)).  gate_current_na = the larger magnitude of the two, signed
   (positive: the gates draw current out of vg; negative: they push it into vg).  The sum and the
   crossing count are in detail.  The figure follows the core's slightly asymmetric steady state, which
   moves with mV of vg (note "vco gbias: the class-D pair's gate bias and its gate current").
3. Offset: two .op of vco_gbias (rdy high), with and without a current source drawing I_OFF = 2 x
   gate_current from vg (both gates at the larger one: at least the sum that vg carries);
   vg_offset_mv = |difference|.
4. Noise: .noise of v(vg), rdy high, 1 kHz..100 MHz at 100 points a decade (flicker in the kit's
   models); vg_noise_100k_nv, vg_noise_1m_nv in nV/rtHz.
5. Settling (printed: vg_rdy_err_mv, vg_rdy_step_mv, vg_after_err_mv): vdd 0 -> vdd in 1 us, ib's 20 uA from t = 0, rdy rising at T_RDY
   (2 us after vdd is up: the shortest ready the header bench gives after its enable), the core's
   gates as two 5.2 kohm / 3 pF branches with I_OFF drawn; vg's error against its DC value (with
   I_OFF) at rdy, its step across the rdy edge (charge injection: mean 20-40 ns after rdy against
   the mean 40-20 ns before), and its error T_AFTER after rdy (the loop bench runs ~1 us after rdy).

Any failed simulation, missing measure, short record or a core that does not oscillate exits non-zero.
"""
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import spice  # noqa: E402
import tuning  # noqa: E402
from measure.waveform import MeasureError, average, read_wrdata  # noqa: E402

ROOT = HERE.parent
LEVEL = ROOT / "blocks/levels/vco.spice"
LEAVES = ["coil", "vco_core", "varactor", "vco_header", "vco_gbias"]
DM, CM, VTUNE = 16, 16, 0.6
T_OSC = 300e-9           # the review's run: start-up and settling of the gates (5.2 kohm x ~2.7 pF), then
T_WIN = 150e-9           # the mean over the last 150 ns (~600 cycles)
F_STEP = 5e-12           # 50 steps a cycle at 4 GHz, as the oscillator benches
T_RDY = 3e-6             # rdy rises 2 us after vdd is up (the header bench: 2.0-2.7 us after its enable)
T_AFTER = 1e-6           # the loop bench runs ~1 us after rdy
T_SETTLE = T_RDY + T_AFTER
R_GATE, C_GATE = 5.2e3, 3e-12   # a gate branch of the core: its rppd resistor, the gate and coupling cap


def _codes():
    return "\n".join(f"vu{p}{i} u{p}{i} 0 {(c >> i) & 1}" for p, c in (("dm", DM), ("cm", CM)) for i in range(5))


def _sub(text, old, new, what):
    if text.count(old) != 1:
        raise spice.SimError(f"{what}: expected one '{old}', found {text.count(old)}")
    return text.replace(old, new)


def ideal_vg_cells(netlist):
    """vco_core with its gate resistors on ports vga, vgb (vco_core_gi) and the vco level without vco_gbias
    (vco_gi), from the netlist in use and blocks/levels/vco.spice."""
    text = pathlib.Path(netlist).read_text()
    m = re.search(r"^\.subckt\s+vco_core\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not m:
        raise spice.SimError("netlist: no .subckt vco_core")
    core = m.group(0)
    head = core.splitlines()[0]
    if not head.rstrip().endswith(" vg vss"):
        raise spice.SimError(f"vco_core's ports no longer end in 'vg vss': {head}")
    core = core.replace(head, head.replace("vco_core", "vco_core_gi", 1)[:-len(" vg vss")] + " vga vgb vss", 1)
    core = _sub(core, "XRA ga vg vss rppd", "XRA ga vga vss rppd", "vco_core")
    core = _sub(core, "XRB gb vg vss rppd", "XRB gb vgb vss rppd", "vco_core")
    if any(re.search(r"\svg(\s|$)", l) for l in core.splitlines() if not l.lstrip().startswith("*")):
        raise spice.SimError("vco_core: node vg is used beyond the two gate resistors")
    lvl = LEVEL.read_text()
    lvl = _sub(lvl, ".subckt vco la lb ct vtune dm4 dm3 dm2 dm1 dm0 cm4 cm3 cm2 cm1 cm0 ib_hdr en rdy vdd vss",
               ".subckt vco_gi la lb ct vtune dm4 dm3 dm2 dm1 dm0 cm4 cm3 cm2 cm1 cm0 ib_hdr en rdy vdd vga vgb vss",
               "vco level")
    lvl = _sub(lvl, "cm1 cm0 vg vss vco_core", "cm1 cm0 vga vgb vss vco_core_gi", "vco level")
    lvl = _sub(lvl, "XGB ib_hdr vdd rdy vg vss vco_gbias", "* (vco_gbias replaced by ideal sources on vga, vgb)",
               "vco level")
    lvl = _sub(lvl, ".ends vco\n", ".ends vco_gi\n", "vco level")
    return f"* vco_core and vco level with ideal gate bias (written by benches/gbias.py)\n{core}\n{lvl}"


def deck_gate(header, netlist, cells, vg, wd):
    osc = tuning.oscillator()
    osc = _sub(osc, "ib vdd rdy vdd 0 vco\n", "ib vdd rdy vdd vga vgb 0 vco_gi\n", "tuning.oscillator()")
    return f"""* gbias bench: the pair's DC gate current, band {DM}, CM {CM}, vtune {VTUNE}, ideal vg {vg:.5f} V
.include {header}
.include {netlist}
.include {cells}
vdd vdd 0 {{vdd}}
vtune vtune 0 {VTUNE}
{_codes()}
{osc}
vga vga 0 {vg:.6f}
vgb vgb 0 {vg:.6f}
ikick 0 la pulse(0 0.2m 0.1n 20p 20p 100p)
.tran {F_STEP} {T_OSC:.4e} 0 {F_STEP}
.control
save v(la) v(lb) i(vga) i(vgb)
run
set wr_singlescale
set wr_vecnames
wrdata {wd}/gbias_gate.txt v(la) v(lb) i(vga) i(vgb)
.endc
.end
"""


def gate_current(wd, header, netlist, vg):
    """Each gate's DC current out of its ideal source: the mean over the whole oscillation cycles in the last
    T_WIN, between the first and the last rising zero crossing of v(la)-v(lb) there.  A plain mean over the
    window is not a DC figure: each branch carries ~0.1 mA at f0, and the part cycle a 150 ns window leaves
    reads tens of nA (a plain mean read -28.6 and -18.4 nA for the two gates at tt, build/gbias/g_tt)."""
    cells = pathlib.Path(wd) / "vco_gi.spice"
    cells.write_text(ideal_vg_cells(netlist))
    spice.run(deck_gate(header, netlist, cells, vg, wd), wd, "gbias_gate")
    try:
        w = read_wrdata(pathlib.Path(wd) / "gbias_gate.txt", tstop=T_OSC)
    except MeasureError as e:
        raise spice.SimError(f"gate run: {e}") from e
    t, vd = w.time, w["v(la)"] - w["v(lb)"]
    win = t >= T_OSC - T_WIN
    swing = float(np.ptp(vd[win]))
    if swing < 0.4:
        raise spice.SimError(f"gate run: no oscillation (differential swing {swing:.3f} V)")
    k = np.flatnonzero(win[:-1] & (vd[:-1] < 0) & (vd[1:] >= 0))
    if k.size < 100:
        raise spice.SimError(f"gate run: {k.size} rising crossings in the window")
    tc = t[k] - vd[k] * (t[k + 1] - t[k]) / (vd[k + 1] - vd[k])
    t1, t2 = tc[0], tc[-1]
    # i(vgX) is the current into the source's + node; out of it into the gate branch is its negative
    ia = -average(t, w["i(vga)"], t1, t2, tstop=T_OSC)
    ib = -average(t, w["i(vgb)"], t1, t2, tstop=T_OSC)
    plain = -average(t, w["i(vga)"] + w["i(vgb)"], T_OSC - T_WIN, T_OSC, tstop=T_OSC)
    return dict(ia=ia, ib=ib, swing=swing, cycles=int(k.size - 1), f_ghz=(k.size - 1) / (t2 - t1) / 1e9,
                plain_sum=plain)


def _gb(rdy="vdd", extra=""):
    return f"""vddg vddg 0 {{vdd}} ac 1
vdd vdd 0 {{vdd}}
iref vdd ib 20u
xdib ib ib 0 0 sg13_lv_nmos w=4u l=1u
xgb ib vddg {rdy} vg 0 vco_gbias
{extra}"""


def deck_dc(header, netlist, wd, i_off):
    return f"""* gbias bench: DC, offset at {i_off * 1e9:+.3f} nA drawn from vg, noise (rdy high)
.include {header}
.include {netlist}
{_gb(extra="ildg vg 0 dc 0 ac 0")}
.control
noise v(vg) vddg dec {spice.NOISE_SWEEP[2]} {spice.NOISE_SWEEP[0]:g} {spice.NOISE_SWEEP[1]:g}
setplot noise1
wrdata {wd}/gbias_noise.txt onoise_spectrum
op
echo OP vg0 $&v(vg)
echo OP idd $&i(vddg)
alter ildg dc = {i_off:.6e}
op
echo OP vg1 $&v(vg)
.endc
.end
"""


def deck_settle(header, netlist, wd, i_off):
    return f"""* gbias bench: power-up, rdy at {T_RDY * 1e6:.2f} us, the core's gates as two {R_GATE:.0f} ohm / {C_GATE * 1e12:.1f} pF branches, {i_off * 1e9:+.3f} nA drawn
.include {header}
.include {netlist}
vddg vddg 0 pwl(0 0 1u {{vdd}})
vdd vdd 0 pwl(0 0 1u {{vdd}})
vrdy rdy 0 pwl(0 0 {T_RDY:.4e} 0 {T_RDY + 100e-12:.4e} {{vdd}})
iref vdd ib 20u
xdib ib ib 0 0 sg13_lv_nmos w=4u l=1u
xgb ib vddg rdy vg 0 vco_gbias
rga vg ga {R_GATE:g}
cga ga 0 {C_GATE:g}
rgb vg gb {R_GATE:g}
cgb gb 0 {C_GATE:g}
ildg vg 0 dc {i_off:.6e}
.tran 1n {T_SETTLE:.4e} 0 2n
.control
run
set wr_singlescale
set wr_vecnames
wrdata {wd}/gbias_settle.txt v(vg) v(rdy)
.endc
.end
"""


def gbias_figures(wd, header, netlist):
    wd = pathlib.Path(wd)
    c = spice.corner()
    vdd = c["vdd"]
    # DC point first (no current drawn) for the ideal source's value
    log0 = spice.run(deck_dc(header, netlist, wd, 0.0), wd, "gbias_dc0")
    op0 = _ops(log0, ("vg0", "idd", "vg1"))
    vg = op0["vg0"]
    gate = gate_current(wd, header, netlist, vg)
    igate = gate["ia"] if abs(gate["ia"]) >= abs(gate["ib"]) else gate["ib"]
    i_off = 2 * igate
    log = spice.run(deck_dc(header, netlist, wd, i_off), wd, "gbias_dc")
    op = _ops(log, ("vg0", "idd", "vg1"))
    f, s = spice.noise_record(wd / "gbias_noise.txt")
    vn = lambda fx: float(np.sqrt(np.exp(np.interp(np.log(fx), np.log(f), np.log(s)))))
    st = settle(wd, header, netlist, vdd, i_off, op["vg1"])
    detail = dict(corner=c, i_off_na=i_off * 1e9, vg_with_i=op["vg1"], settle=st,
                  noise_nv={fx: vn(fx) * 1e9 for fx in (1e3, 1e4, 1e5, 1e6, 1e7)})
    detail.update(gate_a_na=gate["ia"] * 1e9, gate_b_na=gate["ib"] * 1e9, gate_sum_na=(gate["ia"] + gate["ib"]) * 1e9,
                  swing_v=gate["swing"], cycles=gate["cycles"], f_ghz=gate["f_ghz"],
                  plain_sum_na=gate["plain_sum"] * 1e9)
    return dict(gate_current_na=igate * 1e9, vg_v=op["vg0"], vg_offset_mv=abs(op["vg1"] - op["vg0"]) * 1e3,
                vg_noise_100k_nv=vn(1e5) * 1e9, vg_noise_1m_nv=vn(1e6) * 1e9, power_mw=-op["idd"] * vdd * 1e3,
                vg_rdy_err_mv=st["err_rdy_mv"], vg_rdy_step_mv=st["step_mv"], vg_after_err_mv=st["err_after_mv"],
                detail=detail)


def _ops(log, keys):
    op = {}
    for line in log.splitlines():
        if line.startswith("OP "):
            parts = line.split()
            try:
                op[parts[1]] = float(parts[2])
            except (IndexError, ValueError) as e:
                raise spice.SimError(f"operating point line unreadable: {line!r}") from e
    if set(op) != set(keys):
        raise spice.SimError(f"operating point incomplete ({sorted(op)})")
    return op


def settle(wd, header, netlist, vdd, i_off, vg_final):
    spice.run(deck_settle(header, netlist, wd, i_off), wd, "gbias_settle")
    try:
        w = read_wrdata(pathlib.Path(wd) / "gbias_settle.txt", tstop=T_SETTLE)
        t, v = w.time, w["v(vg)"]
        before = average(t, v, T_RDY - 40e-9, T_RDY - 20e-9, tstop=T_SETTLE)
        after = average(t, v, T_RDY + 20e-9, T_RDY + 40e-9, tstop=T_SETTLE)
        end = average(t, v, T_SETTLE - 20e-9, T_SETTLE, tstop=T_SETTLE)
    except MeasureError as e:
        raise spice.SimError(f"settle: {e}") from e
    up = np.flatnonzero(v > 0.9 * vg_final)
    return dict(err_rdy_mv=(before - vg_final) * 1e3, step_mv=(after - before) * 1e3,
                err_after_mv=(end - vg_final) * 1e3, t90_us=float(t[up[0]]) * 1e6 if up.size else float("nan"))


def main():
    wd = spice.workdir("build/gbias/bench").resolve()
    try:
        r = gbias_figures(wd, spice.header(wd).resolve(), spice.netlist(wd, LEAVES).resolve())
        bad = [k for k, v in r.items() if k != "detail" and not np.isfinite(v)]
        if bad:
            raise spice.SimError(f"not finite: {bad}")
    except spice.SimError as e:
        (pathlib.Path(wd) / "gbias_error.txt").write_text(str(e) + "\n")
        print(f"gbias: {e}", file=sys.stderr)
        return 1
    (pathlib.Path(wd) / "gbias_result.txt").write_text(repr(r) + "\n")
    for k in ("gate_current_na", "vg_v", "vg_offset_mv", "vg_noise_100k_nv", "vg_noise_1m_nv", "power_mw",
              "vg_rdy_err_mv", "vg_rdy_step_mv", "vg_after_err_mv"):
        print(f"{k} = {r[k]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
