"""Run benches/checks/cosim_check.cir: loop_digital in ngspice's d_cosim, driven by an ideal div.

Builds the VVP image with rtl/build.sh into the run folder, runs the deck there at the corner's
supply, prints `name = number` and exits non-zero when a figure is off or the run fails.
By hand: .venv/bin/python benches/checks/cosim_check.py   (run folder build/rtl)
"""
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

DECK = ROOT / "benches" / "checks" / "cosim_check.cir"
# name: (expected, tolerance). Integer mode at N = 26: p = 10, y = 0 on every cycle.
# Fraction 0.5 at N_int = 25 over 400 cycles: the MASH error telescopes to at most 4/400.
LIMITS = {"p_int": (10, 0.01), "p_int_min": (10, 0.01), "p_int_max": (10, 0.01),
          "y_int_min": (0, 0.01), "y_int_max": (0, 0.01),
          "y_mean": (0.5, 0.01), "p_mean": (9.5, 0.01)}
RANGE = {"y_min": (-3, 4), "y_max": (-3, 4)}


def main():
    wd = spice.workdir("build/rtl")
    subprocess.run([str(ROOT / "rtl" / "build.sh"), str(wd)], check=True)
    vdd = spice.corner()["vdd"]
    deck = re.sub(r"^\.param vdd=.*$", f".param vdd={vdd}", DECK.read_text(), flags=re.M)
    log = spice.run(deck, wd, "cosim_check", timeout=600)
    ok = True
    for name, (want, tol) in LIMITS.items():
        v = spice.meas(log, name)
        print(f"{name} = {v:.6g}")
        ok &= abs(v - want) <= tol
    for name, (lo, hi) in RANGE.items():
        v = spice.meas(log, name)
        print(f"{name} = {v:.6g}")
        ok &= lo <= v <= hi
    if not ok:
        print("cosim_check: FAIL", file=sys.stderr)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
