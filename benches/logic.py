#!/usr/bin/env python3
"""Vioquad `logic` bench: the logic's RTL under cocotb on Icarus, closed around the behavioural
plant (model/plant.py), with dead, saturated and offset front ends, no clock, loss of lock,
a slipping loop, a 10 MHz offset and ratio changes (design review DR-8, DR-9, RP-1), the
calibration on the transistor front end's vpd tables at tt, ss_hot and ff_cold (model/tables/
vpd_*.csv, from the `model` bench's runs) and the gain pick before the sweep (RP-3).

    .venv/bin/python benches/logic.py          prints failures = N, tests = N, run_s = N

A command bench without corners: no process corner bears on the RTL. It works in $SIGNOFF_DIR
under signoff, else in build/logic/bench. A test that fails, errs or does not run at all counts
as failed; a build or run that cannot finish counts every test as failed and exits non-zero.
The tests are listed here (TESTS) so that one missing from the results can never pass unseen.
Icarus is the one installed beside ngspice (its VVP release is the one ngspice loads), as in
rtl/build.sh; $IVERILOG overrides.
"""
import os
import pathlib
import shutil
import sys
import time
import xml.etree.ElementTree as ET

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
RTL = ROOT / "rtl"
SOURCES = ["mash111.sv", "mmd_ctrl.sv", "div_count.sv", "lock_det.sv", "band_search.sv",
           "cm_cal.sv", "seq.sv", "regs.sv", "vioquad_logic.sv"]
TOP = "vioquad_logic"
MODULE = "test_vioquad_logic"
TESTS = ["test_registers", "test_power_up_to_ready", "test_band_search_fractional",
         "test_no_clock_in_band_search", "test_stopped_div_when_locked",
         "test_offset_10mhz_not_locked", "test_slipping_loop", "test_cal_dead_front_end",
         "test_cal_saturated_front_end", "test_cal_offset_front_end", "test_cal_loss_of_lock",
         "test_ratio_write_while_ready", "test_cal_transistor_tt", "test_cal_transistor_ss_hot",
         "test_cal_transistor_ff_cold", "test_cal_gain_every_trip", "test_cal_gain_trips_at_3",
         "test_cal_flat_top_low_edge"]


def log(msg):
    print(msg, file=sys.stderr, flush=True)


def icarus_bin():
    """The folder of the iverilog beside ngspice (same release as ngspice's libvvp)."""
    if os.environ.get("IVERILOG"):
        return pathlib.Path(os.environ["IVERILOG"]).parent
    ng = shutil.which("ngspice")
    if ng and (pathlib.Path(ng).parent / "iverilog").exists():
        return pathlib.Path(ng).parent
    iv = shutil.which("iverilog")
    if not iv:
        raise FileNotFoundError("iverilog (Icarus Verilog) not found")
    return pathlib.Path(iv).parent


def results(xml_path):
    """{test name: passed} from cocotb's JUnit results."""
    out = {}
    for tc in ET.parse(xml_path).getroot().iter("testcase"):
        bad = any(ch.tag in ("failure", "error", "skipped") for ch in tc)
        out[tc.get("name")] = not bad
    return out


def main():
    wd = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench").resolve()
    wd.mkdir(parents=True, exist_ok=True)
    xml = wd / "results.xml"
    if xml.exists():
        xml.unlink()
    t0 = time.time()
    ok_run = True
    try:
        bindir = icarus_bin()
        os.environ["PATH"] = f"{bindir}{os.pathsep}{os.environ.get('PATH', '')}"
        sys.path[:0] = [str(ROOT / "tests" / "logic"), str(ROOT / "model")]   # the runner
        # passes sys.path to the simulator's Python as its PYTHONPATH
        from cocotb_tools.runner import get_runner
        runner = get_runner("icarus")
        runner.build(sources=[RTL / s for s in SOURCES], hdl_toplevel=TOP,
                     build_dir=wd / "sim_build", always=True, build_args=["-Wall"],
                     log_file=wd / "build.log")
        runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=wd / "sim_build",
                    test_dir=wd, results_xml=str(xml), seed=1, log_file=wd / "sim.log")
    except Exception as e:                      # a build or run that cannot finish
        log(f"logic bench: the run failed: {e!r}")
        ok_run = False
    got = {}
    if xml.exists():
        try:
            got = results(xml)
        except ET.ParseError as e:
            log(f"logic bench: unreadable {xml}: {e}")
            ok_run = False
    else:
        log(f"logic bench: no results file {xml}")
        ok_run = False
    failed = [t for t in TESTS if not got.get(t, False)]
    extra = sorted(set(got) - set(TESTS))
    for t in TESTS:
        log(f"  {'PASS' if got.get(t) else ('FAIL' if t in got else 'NOT RUN')}  {t}")
    for t in extra:                             # a test not listed here still counts
        log(f"  {'PASS' if got[t] else 'FAIL'}  {t} (not in TESTS)")
        if not got[t]:
            failed.append(t)
    print(f"failures = {len(failed)}")
    print(f"tests = {len(TESTS) + len(extra)}")
    print(f"run_s = {time.time() - t0:.1f}")
    return 0 if ok_run else 1


if __name__ == "__main__":
    sys.exit(main())
