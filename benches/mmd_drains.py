"""The `mmdd` command bench: the divider on the oscillator's own drains and on the bias block's line.

The divider's own benches (benches/mmd.py) drive it with clipped 0 .. 1.2 V sines and make its bias
line from an ideal 20 uA; here everything that sets its drive and its current is a transistor block
wired as the loop deck wires it:
  - `bias` makes every line; ib_cml goes to `mmd` and to `qdiv`, ib_hdr to the oscillator, ib_cal to
    the calibration front end;
  - the `vco` level on the coil, DM DM_CODE and CM 16 from the kit's tie cells, the header enabled
    from a tie cell, vtune held at VTUNE;
  - `mmd` on the drains with p = 10 (modulus 26) from tie cells and its restart released at T_REL
    through a kit buffer; its supply apart (vddm) for its power;
  - `qdiv` with its 16 c2c on lane loads; `calfe` on the drains with en low (its control inputs from
    tie cells).
The run is T_STOP long from the oscillator's kick; periods are judged over [T_J0, T_STOP], after the
drains have settled: at the ss_hot corner's silicon at -40 C the drains' peak is 1.062 V at 40 ns and
1.059 V from 100 ns on, and the divider sized for 20 uA a unit gave its last div edge at 74.5 ns
(build/x34/dd_base_ss_hot, 2026-12-24).

A period is the oscillator's phase advance between two rising div edges, in cycles: the index of its
rising differential crossings, interpolated in time at each div edge; each must be 26 within TOL (an
integer count of the crossings between two edges miscounts where a div edge sits on a crossing, as it
does at ff_cold, -40 C). The window holds floor((T_STOP - T_J0) f_osc / 26) - 1 whole periods at least; fewer
judged periods count as wrong, so a divider that stops prints wrong = the periods it missed.

Printed: wrong (periods not 26, missing ones included), periods (judged), f_osc_ghz, drain_peak_v
(mean of the drains' cycle peaks in the window), a0_swing_v (the first cell's A master output,
peak to peak in the window), ck1_swing_frac (the converter's output, peak to peak over vdd),
mmd_power_mw (the divider's supply over the window). Exits non-zero when a simulation fails or its
record stops short.
"""
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spice  # noqa: E402
from mmd import edges  # noqa: E402  (rising crossings, interpolated: the mmd bench's)

CELLS = ["bias", "coil", "vco_core", "vco_gbias", "varactor", "vco_header",
         "mmd_cml23", "mmd_c2m", "mmd_cell23", "mmd_cell23ab", "mmd_cell23l", "mmd_platch",
         "cml_latch", "c2c", "cal_buf", "peak_det", "cal_pga", "comparator", "cal_dac"]
LEVELS = spice.ROOT / "blocks" / "levels"
LANE_LOAD = spice.ROOT / "benches" / "fixtures" / "lane_load.spice"
DM_CODE = 10          # a band in the middle of 4.00-4.15 GHz at ss silicon, -40 C (4.07 GHz on the schematic core)
CM_CODE = 16          # band search's CM code
VTUNE = 0.6           # the pump's window centre, held
P_WORD = 10           # modulus 26, integer mode
MODULUS = 16 + P_WORD
T_REL = 3e-9          # restart falls here
T_STOP = 200e-9
T_J0 = 120e-9         # judged from here to T_STOP
STEP = 5e-12          # the loop deck's fixed step (49 a cycle at 4.06 GHz)
TOL = 0.05            # oscillator cycles, as the mmd bench judges a period


def bits(value, width):
    return [(value >> k) & 1 for k in reversed(range(width))]


def ties(prefix, value, width, supply):
    """Tie cells for a code bus, MSB first: nodes PREFIX{width-1} .. PREFIX0."""
    return "\n".join(f"xt{prefix}{k} {prefix}{k} {supply} 0 {'sg13g2_tiehi' if b else 'sg13g2_tielo'}"
                     for k, b in zip(reversed(range(width)), bits(value, width)))


def stdcell_include(netlists):
    """The kit's standard cells, unless a netlist given already defines them."""
    for n in netlists:
        if ".subckt sg13g2_tiehi" in pathlib.Path(n).read_text().lower():
            return ""
    return f".include {spice.STDCELLS}"


def deck(header, netlist, vdd):
    lanes = " ".join(f"l{k}{ph}" for k in range(4) for ph in ("i", "q", "ib", "qb"))
    loads = "\n".join(f"xll{k}{ph} l{k}{ph} 0 lane_load" for k in range(4) for ph in ("i", "q", "ib", "qb"))
    return f"""* mmdd: the divider on the oscillator's drains, DM {DM_CODE}, CM {CM_CODE}, vtune {VTUNE} V, p = {P_WORD}
.include {header}
.include {netlist}
{stdcell_include([netlist])}
.include {LEVELS / 'vco.spice'}
.include {LEVELS / 'mmd.spice'}
.include {LEVELS / 'qdiv.spice'}
.include {LEVELS / 'calfe.spice'}
.include {LANE_LOAD}
vdd vdd 0 {{vdd}}
vddm vddm 0 {{vdd}}
* bias: every line from the beta multiplier, pd low from a tie cell
xtpd pd vdd 0 sg13g2_tielo
xbias vdd 0 pd ib_cp ib_cml ib_hdr ib_cal vmid bias
* the oscillator: coil, vco level, codes and the header's enable from tie cells, vtune held
xcoil la lb vddo coil qcoil={{qcoil}}
{ties('dm', DM_CODE, 5, 'vdd')}
{ties('cm', CM_CODE, 5, 'vdd')}
xten en vdd 0 sg13g2_tiehi
vtune vtune 0 {VTUNE}
xvco la lb vddo vtune dm4 dm3 dm2 dm1 dm0 cm4 cm3 cm2 cm1 cm0 ib_hdr en rdy vdd 0 vco
ikick 0 la pulse(0 1m 0.1n 10p 10p 20p 1)
* the divider: p from tie cells, restart through a kit buffer, released at {T_REL * 1e9:g} ns
{ties('p', P_WORD, 4, 'vdd')}
vrs rs 0 pwl(0 {vdd} {T_REL:.4e} {vdd} {T_REL + 50e-12:.4e} 0)
xbrs restart rs vdd 0 sg13g2_buf_1
xmmd la lb p3 p2 p1 p0 restart div ib_cml vddm 0 mmd
* the /2 and its 16 buffers on lane loads
xq la lb ib_cml {lanes} vdd 0 qdiv
{loads}
* the calibration front end, off: en, clock, gain and code from tie cells
xtfe0 fe_lo vdd 0 sg13g2_tielo
xfe la lb fe_lo fe_lo fe_lo fe_lo fe_lo fe_lo fe_lo fe_lo fe_lo fe_lo trip ib_cal vdd 0 calfe
.options method=trap xtrtol=7
.tran {STEP:.3e} {T_STOP:.4e} 0 {STEP:.3e}
.control
save v(la) v(lb) v(div) v(xmmd.a0p) v(xmmd.ck1) i(vddm)
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata mmdd.txt v(la) v(lb) v(div) v(xmmd.a0p) v(xmmd.ck1) i(vddm)
.endc
.end
"""


def judge(t, w, vdd):
    """Periods of div in [T_J0, T_STOP] counted in oscillator cycles; see the module's docstring."""
    m = t >= T_J0
    osc = edges(t, w["la"] - w["lb"], 0.0)
    osc = osc[osc >= T_J0]
    if osc.size < 10:
        raise spice.SimError(f"mmdd: the oscillator gives {osc.size} cycles in the window")
    f_osc = (osc.size - 1) / (osc[-1] - osc[0])
    div = edges(t, w["div"], vdd / 2)
    div = div[div >= T_J0]
    div = div[div <= osc[-1]]
    phase = np.interp(div, osc, np.arange(osc.size, dtype=float))
    counts = [float(c) for c in np.diff(phase)]
    n_min = int(np.floor((T_STOP - T_J0) * f_osc / MODULUS)) - 1
    wrong = sum(abs(c - MODULUS) >= TOL for c in counts) + max(0, n_min - len(counts))
    # the drains' cycle peaks: the largest v(la) between successive rising crossings
    peaks = [w["la"][(t >= a) & (t < b)].max() for a, b in zip(osc, osc[1:])]
    pw = -np.trapezoid(w["i(vddm)"][m], t[m]) / (t[m][-1] - t[m][0]) * vdd
    return dict(wrong=int(wrong), periods=len(counts), counts=counts, n_min=n_min, f_osc_ghz=f_osc / 1e9,
                drain_peak_v=float(np.mean(peaks)), a0_swing_v=float(np.ptp(w["a0p"][m])),
                ck1_swing_frac=float(np.ptp(w["ck1"][m]) / vdd), mmd_power_mw=float(pw * 1e3))


def main():
    wd = spice.workdir("build/mmdd").resolve()
    c = spice.corner()
    vdd = c["vdd"]
    print(f"# mmdd at {c['name']}: vdd {vdd} V, {c['temp']} C, coil Q {c['qcoil']}, DM {DM_CODE}, CM {CM_CODE}, "
          f"vtune {VTUNE} V")
    t0 = time.time()
    spice.run(deck(spice.header(wd), spice.netlist(wd, CELLS), vdd), wd, "mmdd")
    d = np.loadtxt(wd / "mmdd.txt", skiprows=1)
    t = d[:, 0]
    if t[-1] < T_STOP * (1 - 1e-6):
        raise spice.SimError(f"mmdd: record ends at {t[-1] * 1e9:.3f} ns, short of {T_STOP * 1e9:g} ns")
    w = dict(la=d[:, 1], lb=d[:, 2], div=d[:, 3], a0p=d[:, 4], ck1=d[:, 5], **{"i(vddm)": d[:, 6]})
    r = judge(t, w, vdd)
    print(f"# periods in {T_J0 * 1e9:g}-{T_STOP * 1e9:g} ns (oscillator cycles): {[round(c, 3) for c in r['counts']]} "
          f"(at least {r['n_min']} due), {time.time() - t0:.0f} s")
    for k in ("wrong", "periods"):
        print(f"{k} = {r[k]}")
    for k in ("f_osc_ghz", "drain_peak_v", "a0_swing_v", "ck1_swing_frac", "mmd_power_mw"):
        print(f"{k} = {r[k]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimError as e:
        print(f"mmdd bench: {e}", file=sys.stderr)
        sys.exit(1)
