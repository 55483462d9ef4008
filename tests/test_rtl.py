"""Tests of the divider-domain logic: mash111 and mmd_ctrl simulated in Icarus Verilog.

The RTL is compared cycle by cycle with a reference MASH 1-1-1 written from its equations, then
checked against the properties the loop relies on: y in [-3, +4], mean(y) = F, third-order
shaping, y = 0 in integer mode, p = N_int + y - 16 one cycle later. A last test synthesises the
co-simulation top with Yosys to show the logic is synthesisable flops and gates, no latches.
Icarus (iverilog, vvp) and Yosys are required: a missing tool fails, it is never skipped.
"""
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest
from synth import synth_cells

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
SOURCES = [RTL / "mash111.sv", RTL / "mmd_ctrl.sv"]
WF = 24                      # fraction width
M = 1 << WF                  # accumulator modulus
SEED = 0x5A3C96              # mash111's default SEED parameter
CYCLES = 4096


def need(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} not found on PATH: the RTL tests need Icarus Verilog "
                    f"(iverilog, vvp) and Yosys installed; they are never skipped.")
    return path


@pytest.fixture(scope="session")
def tb(tmp_path_factory):
    """The test bench compiled once: tb_mash111 around mash111 and mmd_ctrl."""
    iverilog = need("iverilog")
    vvp = pathlib.Path(iverilog).with_name("vvp")     # the run time of the same release
    if not vvp.exists():
        pytest.fail(f"vvp not found beside {iverilog}: Icarus Verilog is incomplete")
    out = tmp_path_factory.mktemp("rtl") / "tb_mash111.vvp"
    r = subprocess.run([iverilog, "-g2012", "-Wall", "-s", "tb_mash111", "-o", str(out),
                        *map(str, SOURCES), str(RTL / "tb" / "tb_mash111.sv")],
                       capture_output=True, text=True)
    assert r.returncode == 0, f"iverilog failed:\n{r.stderr}"
    assert "warning" not in r.stderr.lower(), f"iverilog warnings:\n{r.stderr}"
    return vvp, out


def simulate(tb, frac, n_int=26, int_mode=0, cycles=CYCLES):
    """Run the bench; return y and p, one entry a div cycle after reset."""
    vvp, image = tb
    r = subprocess.run([str(vvp), "-n", str(image), f"+frac={frac}", f"+nint={n_int}",
                        f"+imode={int_mode}", f"+cycles={cycles}"],
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, f"vvp failed:\n{r.stderr}"
    rows = [tuple(map(int, l.split())) for l in r.stdout.splitlines()
            if re.fullmatch(r"-?\d+ \d+", l.strip())]
    assert len(rows) == cycles, f"expected {cycles} cycles, got {len(rows)}"
    y, p = np.array(rows).T
    return y, p


def dither_bits(n, seed=SEED):
    """mash111's dither: LSB of a Fibonacci LFSR x^23 + x^18 + 1, shifted once a cycle."""
    s, bits = seed, np.empty(n, dtype=np.int64)
    for k in range(n):
        bits[k] = s & 1
        s = ((s << 1) & ((1 << 23) - 1)) | (((s >> 22) ^ (s >> 17)) & 1)
    return bits


def mash111_ref(frac, n, int_mode=0):
    """Reference MASH 1-1-1 from its equations; returns y[k] as seen after clock edge k+1,
    and the input words F + d[k] that each edge added."""
    if int_mode:
        return np.zeros(n, dtype=np.int64), np.zeros(n, dtype=np.int64)
    d = dither_bits(n)
    e1 = e2 = e3 = 0
    c1 = c2 = c3 = 0
    c2_d = c3_d = c3_dd = 0
    y = np.empty(n, dtype=np.int64)
    for k in range(n):
        s1 = e1 + frac + d[k]
        s2 = e2 + s1 % M
        s3 = e3 + s2 % M
        c2_d, c3_dd, c3_d = c2, c3_d, c3
        c1, c2, c3 = s1 // M, s2 // M, s3 // M
        e1, e2, e3 = s1 % M, s2 % M, s3 % M
        y[k] = c1 + (c2 - c2_d) + (c3 - 2 * c3_d + c3_dd)
    return y, frac + d


FRACTIONS = [0.5, 0.25, 1 / 3, 0.1, 0.9, 0.56, 0.6, 1 / M]


@pytest.mark.parametrize("fnum", FRACTIONS)
def test_mash_fraction(tb, fnum):
    frac = int(round(fnum * M))
    y, p = simulate(tb, frac, n_int=25)
    f = frac / M
    assert y.min() >= -3 and y.max() <= 4, f"y left [-3, 4]: {y.min()}..{y.max()}"
    assert abs(y.mean() - f) < 1e-3, f"mean(y) = {y.mean():.6f}, fraction {f:.6f}"
    y_ref, words = mash111_ref(frac, CYCLES)
    bad = np.flatnonzero(y != y_ref)
    assert bad.size == 0, f"RTL differs from the reference MASH at cycle {bad[0]}: " \
                          f"{y[bad[0]]} vs {y_ref[bad[0]]}"
    # Third-order shaping: y - (F + d)/M = -(1 - z^-1)^3 e3, so its triple running sum is
    # -e3/M, inside (-1, 0]. Exact integer arithmetic in units of 1/M.
    err = y * M - words
    e3 = -np.cumsum(np.cumsum(np.cumsum(err)))
    assert e3.min() >= 0 and e3.max() < M, "triple sum of the error left [0, M): not 3rd order"


@pytest.mark.parametrize("fnum,n_int", [(0.0, 26), (0.37, 26), (0.5, 25)])
def test_integer_mode(tb, fnum, n_int):
    y, p = simulate(tb, int(round(fnum * M)), n_int=n_int, int_mode=1)
    assert np.all(y == 0), f"integer mode: y not 0 at cycle {np.flatnonzero(y)[0]}"
    assert np.all(p == n_int - 16), f"integer mode: p = {sorted(set(p))}, expected {n_int - 16}"


def test_integer_mode_n26_gives_p10(tb):
    _, p = simulate(tb, 0, n_int=26, int_mode=1, cycles=64)
    assert np.all(p == 0b1010)


@pytest.mark.parametrize("fnum,n_int", [(0.6, 25), (0.56, 26), (0.5, 25), (0.05, 26)])
def test_p_follows_y(tb, fnum, n_int):
    y, p = simulate(tb, int(round(fnum * M)), n_int=n_int)
    # p is registered on div: p at cycle k is N_int + y at cycle k-1 - 16.
    assert p[0] == n_int - 16, f"p[0] = {p[0]}: y is 0 out of reset, p must be N_int - 16"
    want = n_int + y[:-1] - 16
    bad = np.flatnonzero(p[1:] != want)
    assert bad.size == 0, f"p = {p[1 + bad[0]]} at cycle {1 + bad[0]}, expected {want[bad[0]]}"
    assert p.min() >= 6 and p.max() <= 14, "moduli left 22..30 for ratios 25.5..26.56"
    assert abs(p.mean() - (n_int + fnum - 16)) < 1e-3


def test_synthesis():
    """loop_digital maps to flops and gates (no latches, no memories); 106 flops expected:
    23 LFSR + 3 x 24 accumulators + 6 carries + 4 for p + mmd_ctrl's release flag."""
    script = (f"read_slang {' '.join(map(str, SOURCES))} {RTL / 'loop_digital.sv'} "
              f"--top loop_digital; synth -top loop_digital; check -assert; stat")
    cells = synth_cells(script, r"_(DFF_PP[01]|AND|NAND|OR|NOR|XOR|XNOR|ANDNOT|ORNOT|NOT|MUX|BUF)_")
    flops = sum(n for c, n in cells.items() if c.startswith("_DFF"))
    assert flops == 106, f"{flops} flops, expected 106"


TB_PRESET = r"""
`timescale 1ps / 1ps
module tb_preset;
    logic div = 1'b0, rst = 1'b1, restart = 1'b0;
    logic signed [3:0] k_rel, y = 4'sd0;
    logic [3:0] p;
    int k;
    mmd_ctrl dut (.div(div), .rst(rst), .restart(restart), .k_rel(k_rel), .n_int(5'd26), .y(y), .p(p));
    task automatic tick; #3200 div = 1'b1; #3200 div = 1'b0; endtask
    initial begin
        if (!$value$plusargs("k=%d", k)) k = 0;
        k_rel = k[3:0];
        #100 rst = 1'b0;
        tick; tick;
        $display("run %0d", p);                  // running: N_int - 16
        restart = 1'b1; #1000;
        $display("held %0d", p);                 // chain held: the preset
        restart = 1'b0; #1000;
        $display("released %0d", p);             // let go, before the first edge: still the preset
        tick;
        $display("first %0d", p);                // after the first edge: running again
        tick;
        $display("second %0d", p);
        $finish;
    end
endmodule
"""


@pytest.mark.parametrize("k, held", [(0, 10), (3, 7), (-5, 15), (-8, 15), (7, 3)])
def test_release_preset(tmp_path, k, held):
    """mmd_ctrl's release preset: p = N_int - 16 - k_rel (clamped to 0..15) while the chain is held
    and until the divider's first edge after restart falls, then N_int - 16 again."""
    iverilog = need("iverilog")
    vvp = pathlib.Path(iverilog).with_name("vvp")
    (tmp_path / "tb_preset.sv").write_text(TB_PRESET)
    image = tmp_path / "tb_preset.vvp"
    r = subprocess.run([iverilog, "-g2012", "-Wall", "-s", "tb_preset", "-o", str(image),
                        str(RTL / "mmd_ctrl.sv"), str(tmp_path / "tb_preset.sv")], capture_output=True, text=True)
    assert r.returncode == 0, f"iverilog failed:\n{r.stderr}"
    r = subprocess.run([str(vvp), "-n", str(image), f"+k={k}"], capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    got = dict(l.split() for l in r.stdout.splitlines() if len(l.split()) == 2)
    assert {k_: int(v) for k_, v in got.items()} == dict(run=10, held=held, released=held, first=10, second=10)


# ---- cm_cal: the gain pick and the sweep (rtl/cm_cal.sv) --------------------------------------

def _calfe():
    import sys
    for d in ("benches", "model"):
        if str(ROOT / d) not in sys.path:
            sys.path.insert(0, str(ROOT / d))
    import calfe
    import plant
    return calfe, plant


def test_cm_cal_synthesis():
    """cm_cal maps to flops with asynchronous reset and gates, no latches; 47 flops: state 3,
    timer 7, phase 4, step count 5, direction 1, trip synchroniser 2, CM code 5, DAC 6, gain 2,
    pick done 1, climb 1, first trip's code 5, cal_clk 1, done 1, errors 3. Before the gain pick
    it was 37: state bit 1 was constant (IDLE, SETTLE, SWEEP), and gain and pick-done did not
    exist; before the climb 41."""
    script = f"read_slang {RTL / 'cm_cal.sv'} --top cm_cal; synth -top cm_cal; check -assert; stat"
    cells = synth_cells(script, r"_(DFFE?_PP[01]P?|AND|NAND|OR|NOR|XOR|XNOR|ANDNOT|ORNOT|NOT|MUX|BUF)_")
    flops = sum(n for c, n in cells.items() if c.startswith("_DFF"))
    assert flops == 47, f"{flops} flops, expected 47"


def test_cm_cal_pick_level_agrees():
    """The gain pick's DAC level is one number in three places: the RTL's PICK_DAC, the Python
    rule (benches/calfe.py PICK_LEVEL) and the logic bench's plant (model/plant.py PICK_LEVEL)."""
    calfe, plant = _calfe()
    m = re.search(r"PICK_DAC\s*=\s*6'd(\d+)", (RTL / "cm_cal.sv").read_text())
    assert m, "no PICK_DAC parameter in rtl/cm_cal.sv"
    assert int(m.group(1)) == calfe.PICK_LEVEL == plant.PICK_LEVEL


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_cm_cal_on_transistor_table(tmp_path, corner):
    """The RTL (Icarus, no comparator noise) on the transistor front end's table at a corner
    (model/tables/vpd_CORNER.csv): its own gain pick keeps the gain the model bench's run picked,
    and it keeps the code and DAC level the plant's search keeps, which is the run's own result (the
    CI run of 1b6a75a, which the tables are from, ran the climb)."""
    calfe, plant = _calfe()
    need("iverilog")
    fe = plant.load_vpd_table(corner)
    r = calfe.run_cm_cal(fe["vpd"], fe["dac"], 0.0, tmp_path)
    assert not (r["sat"] or r["notrip"] or r["lost"]), r
    e = plant.Plant(corner=corner).expected_cal()
    assert (e["gain"], e["code"], e["dac"]) == (r["gain"], r["code"], r["dac"]), (e, r)
    assert (fe["gain"], fe["kept_code"], fe["kept_dac"]) == (r["gain"], r["code"], r["dac"]), (fe, e, r)


@pytest.mark.parametrize("vpd16, gain", [
    ((0.30, 0.40, 0.55, 0.70), 2),       # trips only at gain 3
    ((0.62, 0.64, 0.66, 0.70), 0),       # trips at every gain: gain 0 kept, no error of its own
    ((0.00, 0.00, 0.00, 0.00), 3),       # dead: no trip at the pick, gain 3, then no trip
    ((0.20, 0.66, 0.68, 0.70), 0),       # trips at 3, 2, 1
])
def test_cm_cal_gain_pick(tmp_path, vpd16, gain):
    """The RTL's gain pick on the ideal DAC (pick level 48: 0.571 V): gains 3, 2, 1, 0 at CM code
    16, the first without a trip kept, the same as benches/calfe.py pick_gain; then the sweep at
    that gain and the climb keep what the plant's search (model/plant.py expected_cal) keeps: the
    lowest code that trips BACKOFF DAC steps (11.9 mV each) under the first trip's level. Each live
    gain's table peaks 40 mV over its code-16 value at code 20 (3 codes wide)."""
    calfe, plant = _calfe()
    need("iverilog")
    levels = [0.75 * k / 63 for k in range(64)]
    shape = 0.04 * np.exp(-((np.arange(32) - 20) / 3.0) ** 2)
    table = [v + shape - shape[16] if v > 0 else np.zeros(32) for v in vpd16]
    assert calfe.pick_gain(dict(enumerate(vpd16)), levels) == gain
    r = calfe.run_cm_cal(table, levels, 0.0, tmp_path)
    e = plant.Plant(vpd=table, dac=levels).expected_cal()
    assert r["gain"] == gain == e["gain"], (r, e)
    assert (r["code"], r["dac"]) == (e["code"], e["dac"]), (r, e)
    if vpd16[gain] > 0:
        v, k = table[gain], r["dac"] + plant.BACKOFF     # k: the first trip's level
        # kept: the lowest code that trips BACKOFF levels under a level where some code trips and
        # none a level higher
        assert not (r["sat"] or r["notrip"]) and v[r["code"]] > levels[r["dac"]] >= v[:r["code"]].max(initial=0), r
        assert v.max() > levels[k] and v.max() <= levels[k + 1], r
    else:
        assert r["notrip"] and r["code"] == 16 and e["status"] == "notrip", r
