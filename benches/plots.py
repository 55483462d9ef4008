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
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from measure import read_wrdata, judge_lock_wave
    import vioquad
    info = json.loads((run_dir / "loop.json").read_text())
    w = read_wrdata(run_dir / "loop.txt")
    vdd = info.get("vdd", 1.2)
    r = judge_lock_wave(w, vioquad.T_HOLD, osc=("v(la)", "v(lb)"), threshold=vdd / 2)
    t = w.time * 1e6
    fig, (a, b) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.2), dpi=100)
    a.plot(t, w["v(vctrl)"], lw=0.5, label="vctrl")
    a.plot(t, w["v(vtune)"], lw=0.8, label="vtune")
    a.set_ylabel("V")
    a.legend(loc="best", fontsize=8)
    a.set_title(f"transistor loop, {info.get('corner', 'tt')}, N = 26, band {info.get('band')}", fontsize=9)
    b.plot(r.t_edge * 1e6, r.offset * 1e12, ".", ms=1.5)
    if r.locked:
        for ax in (a, b):
            ax.axvline(vioquad.T_HOLD * 1e6 + r.lock_time_us, color="k", lw=0.6, ls="--")
        b.text(vioquad.T_HOLD * 1e6 + r.lock_time_us, 0.05, f" lock {r.lock_time_us:.2f} us",
               transform=b.get_xaxis_transform(), fontsize=8)
    b.set_ylabel("t_div - t_ref (ps)")
    b.set_xlabel("time (us)")
    for ax in (a, b):
        ax.grid(lw=0.3)
    fig.tight_layout()
    fig.savefig(out)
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
