"""The logic's reset test (the design review of release 0.2, R3-10): every output of
vioquad_logic is known, bit by bit, on every refclk edge from reset to ready.

The logic runs under cocotb on Icarus, built as the `logic` bench builds it (benches/logic.py:
its SOURCES, its Icarus, $IVERILOG), closed around the behavioural plant (model/plant.py) by the
logic bench's Bench (tests/logic/test_vioquad_logic.py). rst_n is held low for RESET_CYCLES
refclk cycles and let go; on both edges of refclk, after the edge settles, each output port is
read and any bit that is not 0 or 1 (X, Z) fails the test with the port, the time and the value.
The ports are the top's outputs as Icarus elaborated them (the image's port records), so a port
added to the RTL is checked without a change here. The test ends READY_EXTRA cycles after ready
rises; ready not high within MAX_CYCLES refclk cycles fails. The plant's noise is seeded (SEED).

test_planted_output_without_reset applies tests/faults/logic_output_no_reset.patch (icp_trim
loses its reset) to a copy of rtl/ and asserts that the same check fails, on icp_trim.
Icarus (iverilog, vvp), patch and cocotb are required: a missing tool fails, it is never skipped.
"""
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET

import cocotb
import pytest
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge
from cocotb.utils import get_sim_time

ROOT = pathlib.Path(__file__).resolve().parents[1]
for _d in ("benches", "model", "tests/logic", "tests"):  # the runner hands sys.path to the
    if str(ROOT / _d) not in sys.path:                  # simulator's Python as its PYTHONPATH
        sys.path.insert(0, str(ROOT / _d))
import logic  # noqa: E402  (benches/logic.py: SOURCES, TOP, icarus_bin)

FAULT = ROOT / "tests" / "faults" / "logic_output_no_reset.patch"
T_REF_PS = 6400                  # refclk, 156.25 MHz
RESET_CYCLES = 8                 # refclk cycles with rst_n low, outputs checked throughout
MAX_CYCLES = 78125               # ready must rise within this many refclk cycles after the
                                 # release: 500 us, test_power_up_to_ready's bound (ready ~250 us)
READY_EXTRA = 64                 # cycles still checked after ready rises
SEED = 1                         # the plant's comparator noise and cocotb's seed
ENV_PORTS = "VIOQUAD_RESET_OUTPUTS"
RESULT = "reset_check.json"      # the cocotb test's findings, in its run folder


# ---------------------------------------------------------------- in the simulator (cocotb)

def unknown(value):
    """True if any bit of a signal's value is other than 0 or 1 (X, Z, U, W, -)."""
    return any(c not in "01" for c in str(value))


async def guarded(name, coro, errors):
    """Run a plant task; an exception (int() of an unknown value it reads) is kept in ERRORS
    for the edge checker to report, after any unknown output it can name."""
    try:
        await coro
    except Exception as e:           # noqa: BLE001  every failure of the plant is reported
        errors.append(f"{name} failed at {get_sim_time('ps') / 1000:.3f} ns: {e!r}")


@cocotb.test(timeout_time=(RESET_CYCLES + MAX_CYCLES + READY_EXTRA + 16) * T_REF_PS, timeout_unit="ps")
async def reset_outputs_known(dut):
    """Reset held, let go, every output checked for X or Z on every refclk edge to ready."""
    import plant as pl
    from test_vioquad_logic import Bench

    ports = [(n, int(w)) for n, w in (s.split(":") for s in os.environ[ENV_PORTS].split(","))]
    handles = []
    for name, width in ports:
        h = getattr(dut, name, None)
        assert h is not None, f"output {name} of the image has no handle in the simulator"
        assert len(h) == width, f"output {name}: {len(h)} bits in the simulator, {width} in the image"
        handles.append((name, h))
    res = dict(outputs=[n for n, _ in ports], reset_cycles=RESET_CYCLES, max_cycles=MAX_CYCLES,
               edges=0, rising=0, ready_cycle=None, first_unknown=None, plant_errors=[])

    async def check():
        rising, ready_at = 0, None
        while True:
            await dut.refclk.value_change
            await ReadOnly()
            res["edges"] += 1
            if str(dut.refclk.value) == "1":
                rising += 1
            res["rising"] = rising
            bad = [(n, str(h.value)) for n, h in handles if unknown(h.value)]
            if bad:
                t = get_sim_time("ps") / 1000
                edge = "rising" if str(dut.refclk.value) == "1" else "falling"
                phase = "in reset" if rising <= RESET_CYCLES else "after reset"
                res["first_unknown"] = dict(name=bad[0][0], value=bad[0][1], time_ns=t, edge=edge,
                                            phase=phase, all=bad)
                return
            if res["plant_errors"]:
                return
            if ready_at is None and rising > RESET_CYCLES and str(dut.ready.value) == "1":
                ready_at = rising - RESET_CYCLES
                res["ready_cycle"] = ready_at
            if ready_at is not None and rising - RESET_CYCLES >= ready_at + READY_EXTRA:
                return
            if ready_at is None and rising - RESET_CYCLES >= MAX_CYCLES:
                return

    b = Bench(dut, pl.Plant(seed=SEED))
    for s in ("psel", "penable", "pwrite", "paddr", "pwdata", "trip", "vddo_rdy", "div"):
        getattr(dut, s).value = 0
    dut.rst_n.value = 0
    checker = cocotb.start_soon(check())
    Clock(dut.refclk, T_REF_PS, unit="ps").start()
    cocotb.start_soon(guarded("the header (Bench.vddo)", b.vddo(), res["plant_errors"]))
    for _ in range(RESET_CYCLES):
        await RisingEdge(dut.refclk)
    await FallingEdge(dut.refclk)
    if not checker.done():
        dut.rst_n.value = 1
        cocotb.start_soon(guarded("the divider (Bench.divider)", b.divider(), res["plant_errors"]))
        cocotb.start_soon(guarded("the comparator (Bench.comparator)", b.comparator(),
                                  res["plant_errors"]))
    await checker
    pathlib.Path(RESULT).write_text(json.dumps(res, indent=1))
    assert res["first_unknown"] is None, failure_message(res)
    assert not res["plant_errors"], failure_message(res)
    assert res["ready_cycle"] is not None, failure_message(res)


def failure_message(res):
    """The first failure of a run, in words (None if it passed)."""
    u = res["first_unknown"]
    if u:
        more = ", ".join(f"{n} = {v}" for n, v in u["all"][1:])
        return (f"output {u['name']} = {u['value']} at {u['time_ns']:.3f} ns ({u['edge']} refclk "
                f"edge, {u['phase']})" + (f"; also unknown then: {more}" if more else ""))
    if res["plant_errors"]:
        return "; ".join(res["plant_errors"])
    if res["ready_cycle"] is None:
        return (f"ready not high within {res['max_cycles']} refclk cycles after the release "
                f"({res['rising'] - res['reset_cycles']} rising edges checked after it)")
    return None


# ---------------------------------------------------------------- in pytest

def icarus(monkeypatch):
    """The bench's Icarus (benches/logic.py icarus_bin: $IVERILOG, else beside ngspice, else on
    PATH), put first on PATH for the cocotb runner; fails if iverilog or vvp is missing."""
    try:
        bindir = logic.icarus_bin()
    except FileNotFoundError as e:
        pytest.fail(f"{e}: the reset test needs Icarus Verilog; it is never skipped")
    for tool in ("iverilog", "vvp"):
        if not (bindir / tool).exists():
            pytest.fail(f"{tool} not found in {bindir} ($IVERILOG, else beside ngspice, else on PATH): "
                        f"the reset test needs Icarus Verilog; it is never skipped")
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ.get('PATH', '')}")
    return bindir


def output_ports(image, top=logic.TOP):
    """[(name, width)] of TOP's outputs (and inouts) from an Icarus image: the .port_info records
    that follow the root scope of TOP (a root scope names no parent)."""
    text = image.read_text().splitlines()
    head = re.compile(rf'^S_\w+ \.scope module, "{top}" "{top}" \d+ \d+;$')
    start = next((k for k, l in enumerate(text) if head.match(l)), None)
    assert start is not None, f"no root scope {top} in {image}"
    ports = []
    for line in text[start + 1:]:
        if line.startswith("S_"):
            break
        m = re.match(r'\s*\.port_info \d+ /(INPUT|OUTPUT|INOUT) (\d+) "(\w+)";', line)
        if m and m.group(1) != "INPUT":
            ports.append((m.group(3), int(m.group(2))))
    return ports


def run_check(rtl, work, monkeypatch):
    """Build the logic from RTL (benches/logic.py SOURCES) and run reset_outputs_known in WORK.
    Returns (the test's findings, passed in cocotb's results, the outputs checked)."""
    icarus(monkeypatch)
    work.mkdir(parents=True, exist_ok=True)
    # The runner judges its own results and exits under pytest; here they are read below.
    monkeypatch.delenv("PYTEST_CURRENT_TEST", raising=False)
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    build = work / "sim_build"
    try:
        runner.build(sources=[rtl / s for s in logic.SOURCES], hdl_toplevel=logic.TOP,
                     build_dir=build, always=True, build_args=["-Wall"], log_file=work / "build.log")
    except (Exception, SystemExit) as e:
        raise AssertionError(f"Icarus build failed ({e!r}):\n{_tail(work / 'build.log')}") from None
    ports = output_ports(build / "sim.vvp")
    names = [n for n, _ in ports]
    assert "ready" in names and len(ports) >= 10, f"implausible output list from the image: {names}"
    xml = work / "results.xml"
    try:
        runner.test(test_module=pathlib.Path(__file__).stem, testcase="reset_outputs_known",
                    hdl_toplevel=logic.TOP, build_dir=build, test_dir=work, results_xml=str(xml),
                    seed=SEED, log_file=work / "sim.log",
                    extra_env={ENV_PORTS: ",".join(f"{n}:{w}" for n, w in ports)})
    except (Exception, SystemExit) as e:
        raise AssertionError(f"the simulation did not finish ({e!r}):\n{_tail(work / 'sim.log')}") from None
    assert xml.exists(), f"no cocotb results:\n{_tail(work / 'sim.log')}"
    cases = [tc for tc in ET.parse(xml).getroot().iter("testcase") if tc.get("name") == "reset_outputs_known"]
    assert len(cases) == 1, f"reset_outputs_known not run:\n{_tail(work / 'sim.log')}"
    passed = not any(ch.tag in ("failure", "error", "skipped") for ch in cases[0])
    found = work / RESULT
    assert found.exists(), f"reset_outputs_known wrote no findings (it crashed):\n{_tail(work / 'sim.log')}"
    return json.loads(found.read_text()), passed, names


def _tail(path, n=40):
    return "\n".join(path.read_text(errors="replace").splitlines()[-n:]) if path.exists() else f"({path} missing)"


def test_reset_outputs_known(tmp_path, monkeypatch):
    """Every output of vioquad_logic known on every refclk edge: RESET_CYCLES in reset, then from
    the release until READY_EXTRA cycles after ready, which must rise within MAX_CYCLES."""
    res, passed, names = run_check(ROOT / "rtl", tmp_path, monkeypatch)
    msg = failure_message(res)
    assert msg is None and passed, msg or f"cocotb reports a failure:\n{_tail(tmp_path / 'sim.log')}"
    assert res["outputs"] == names
    print(f"{len(names)} outputs ({', '.join(names)}) known on {res['edges']} refclk edges: "
          f"{RESET_CYCLES} cycles in reset, ready {res['ready_cycle']} cycles after the release, "
          f"{READY_EXTRA} more")


def test_planted_output_without_reset(tmp_path, monkeypatch):
    """The planted bug (tests/faults/logic_output_no_reset.patch: icp_trim without its reset) on a
    copy of rtl/: the check must fail, on icp_trim."""
    tool = shutil.which("patch")
    if tool is None:
        pytest.fail("patch not found on PATH: the planted-bug test needs it; it is never skipped")
    assert FAULT.exists(), f"{FAULT} missing"
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "rtl", tree / "rtl")
    r = subprocess.run([tool, "-p1", "--forward", "--batch", "-i", str(FAULT)], cwd=tree,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, f"the planted bug does not apply:\n{r.stdout}{r.stderr}"
    assert (tree / "rtl" / "regs.sv").read_text() != (ROOT / "rtl" / "regs.sv").read_text()
    res, passed, _ = run_check(tree / "rtl", tmp_path / "run", monkeypatch)
    assert not passed, "cocotb passed the logic with the planted bug"
    u = res["first_unknown"]
    assert u is not None, f"the check did not see an unknown output: {failure_message(res)}"
    assert u["name"] == "icp_trim", f"the first unknown is not icp_trim: {failure_message(res)}"
    print(f"planted bug caught: {failure_message(res)}")
