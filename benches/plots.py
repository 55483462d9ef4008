#!/usr/bin/env python3
"""Plots of a bench run, from what the run left in its folder.

    plots.py lock RUN_DIR      plots/lock_tt.png: vctrl, vtune and the divider's phase error
    plots.py tuning RUN_DIR    plots/tuning_tt.png: every band's tuning curve
"""
import json
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))


def lock(run_dir, out):
    from measure import read_wrdata, judge_lock_wave
    import behavioural
    import vioquad
    info = json.loads((run_dir / "loop.json").read_text())
    w = read_wrdata(run_dir / "loop.txt")
    r = judge_lock_wave(w, vioquad.T_HOLD, osc=("v(la)", "v(lb)"), threshold=info.get("vdd", 1.2) / 2)
    title = f"transistor loop, {info.get('corner', 'tt')}, N = 26, band {info.get('band')}"
    behavioural.plot(w, r, out, title=title, t_release=vioquad.T_HOLD)
    print(f"wrote {out}")


def tuning(run_dir, out):
    import tuning as tun
    res = json.loads((run_dir / "tuning.json").read_text())
    tun.plot_bands(res, out)
    print(f"wrote {out}")


if __name__ == "__main__":
    kind, run_dir = sys.argv[1], pathlib.Path(sys.argv[2])
    corner = run_dir.name
    out = ROOT / "plots" / f"{kind}_{corner}.png"
    {"lock": lock, "tuning": tuning}[kind](run_dir, out)
