#!/usr/bin/env python3
"""Plots of a bench run, from what the run left in its folder.

    plots.py lock RUN_DIR [--out PNG]    plots/lock_<corner>.png: vctrl and the divider's phase
                                         error of the `loop` bench's run; prints the lock verdict
                                         and exits 1 unless the loop locked
    plots.py tuning RUN_DIR [--out PNG]  plots/tuning_<corner>.png: every band's tuning curve
    plots.py f2 RUN_DIR [--out PNG]      plots/f2_sweep_<corner>.png: A_H2, L(100 kHz) and L(1 MHz) with
                                         flicker against the CM code, from a `model` run's model.json
    plots.py pn RUN_DIR [--out PNG]      plots/pn_sources_<corner>.png: L(f) by source and their total at
                                         the worst ratio, 1 kHz..100 MHz, from a `model` run's model.json
                                         (detail model s_phi_worst), the jitter by source in the legend

`lock` reads loop.json (the bench's verdict, release and step times) and loop.txt (its record).
It draws vctrl, the pump's output: vtune, behind the filter's R3 at the varactors' feed, carries the
core's 2 f0 ripple, which hides the loop's settling at the plot's scale.
It fails (exit 1) when either is missing or can't be read, or when the loop did not lock: that is
what `make lock` reports. Other rows of the bench (a figure another bench has not made yet) play
no part here.
"""
import argparse
import json
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))


def lock(run_dir, out):
    """Draw the lock transient; return 0 when the run locked, 1 when it did not."""
    import numpy as np
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from measure import read_wrdata, crossings, phase_error
    info = json.loads((run_dir / "loop.json").read_text())
    w = read_wrdata(run_dir / "loop.txt")
    if w.time[-1] < info["tstop"] * (1 - 1e-6):
        raise ValueError(f"{run_dir / 'loop.txt'} ends at {w.time[-1]:.4e} s, before the run's stop "
                         f"time {info['tstop']:.4e} s")
    vdd = info.get("vdd", 1.2)
    ref = crossings(w.time, w["v(ref)"], vdd / 2, "rising", 0.1)
    div = crossings(w.time, w["v(div)"], vdd / 2, "rising", 0.1)
    t_rel, t_step = info["t_release"], info.get("t_step")
    div = div[div > t_rel]
    t = w.time * 1e6
    fig, (a, b) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.2), dpi=100)
    a.plot(t, w["v(vctrl)"], lw=0.6)
    a.set_ylabel("vctrl (V)")
    pre = f", k_rel {info['k_rel']:+d}" if "k_rel" in info else ""
    a.set_title(f"loop deck, {info.get('corner', '?')}, N = 26, band {info.get('band')}{pre}: "
                f"{'locked' if info['locked'] else 'NOT locked'}", fontsize=9)
    if div.size and ref.size:
        k, off = phase_error(div, ref)
        b.plot(ref[k] * 1e6, off * 1e12, ".", ms=1.5)
    b.set_ylabel("t_div - t_ref (ps)")
    b.set_xlabel("time (us)")
    marks = [(t_rel, "release")]
    if info["locked"]:
        marks.append((t_rel + info["lock_time_us"] * 1e-6, f"lock {info['lock_time_us']:.2f} us"))
    if t_step is not None:
        marks.append((t_step, f"step {info.get('step_ps', 100):g} ps"))
    for tm, label in marks:
        for ax in (a, b):
            ax.axvline(tm * 1e6, color="k", lw=0.6, ls="--")
        b.text(tm * 1e6, 0.05, " " + label, transform=b.get_xaxis_transform(), fontsize=7, rotation=90)
    for ax in (a, b):
        ax.grid(lw=0.3)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    print(f"wrote {out}")
    verdict = (f"loop at {info.get('corner')}: locked = {info['locked']}, lock_time_us = "
               f"{info['lock_time_us']:.4g}, div_edges = {info['div_edges']}, lanes_ok = "
               f"{info['lanes_ok']}, power_mw = {info['power_mw']:.4g}, band = {info['band']}")
    print(verdict)
    return 0 if int(info["locked"]) == 1 else 1


def tuning(run_dir, out):
    import tuning as tun
    res = json.loads((run_dir / "tuning.json").read_text())
    tun.plot_bands(res, out)
    print(f"wrote {out}")
    return 0


def f2(run_dir, out):
    """The model run's F2 sweep (model.json, detail f2), with the kept code of its calibration."""
    import f2sweep
    d = json.loads((run_dir / "model.json").read_text())
    r = dict(d["detail"]["f2"], kept_code=d["figures"]["kept_code"])
    c = d["detail"]["corner"]
    f2sweep.plot({c["name"]: r}, out, title=f"F2 sweep, {c['name']}, DM {d['detail']['bands']['dm_f2']}")
    print(f"wrote {out}")
    return 0


def pn(run_dir, out):
    """L(f) = S_phi / 2 by source at the model run's worst ratio and pump curve, and the total (the
    stationary sources on their grid, the MASH's Welch PSD interpolated onto it below f_ref/2)."""
    import numpy as np
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    d = json.loads((run_dir / "model.json").read_text())
    m = d["detail"]["model"]
    sp, jit = m["s_phi_worst"], m["jitter_fs_worst"]
    f = np.asarray(sp["f_hz"], dtype=float)
    fw, sw = np.asarray(sp["mash_f_hz"], dtype=float), np.asarray(sp["mash"], dtype=float)
    names = ("pump", "r1", "r3", "osc", "div")
    total = sum(np.asarray(sp[k], dtype=float) for k in names)
    total = total + np.interp(f, fw, sw, left=0.0, right=0.0)
    fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    for k in names:
        s = np.asarray(sp[k], dtype=float)
        if np.all(s < 1e-22):          # a floor passed as "excluded" (e.g. -300 dBc/Hz)
            ax.plot([], [], lw=1, label=f"{k}: excluded")
            continue
        ax.semilogx(f, 10 * np.log10(s / 2), lw=1, label=f"{k} {jit[k]:.0f} fs")
    ax.semilogx(fw, 10 * np.log10(sw / 2), lw=0.8, label=f"mash {jit['mash']:.0f} fs")
    ax.semilogx(f, 10 * np.log10(total / 2), "k", lw=1.4, label=f"total {jit['total']:.0f} fs")
    ax.axvspan(1e4, 4e7, color="0.93", zorder=0)
    ax.set_xlim(1e3, 1e8)
    ax.set_ylim(-175, -70)
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    c = d["detail"]["corner"]
    hand = " (by hand: spectra on an earlier run's figures)" if "by_hand" in d["detail"] else ""
    ax.set_title(f"phase noise by source, {c['name']}, N = {sp['ratio']:g}{hand}\n"
                 f"jitter 10 kHz-40 MHz (shaded), rms", fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    print(f"wrote {out}")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("kind", choices=["lock", "tuning", "f2", "pn"])
    ap.add_argument("run_dir", type=pathlib.Path)
    ap.add_argument("--out", type=pathlib.Path, default=None)
    args = ap.parse_args(argv)
    out = args.out or ROOT / "plots" / f"{args.kind}_{args.run_dir.name}.png"
    if args.kind == "pn" and args.out is None:
        try:
            corner = json.loads((args.run_dir / "model.json").read_text())["detail"]["corner"]["name"]
            out = ROOT / "plots" / f"pn_sources_{corner}.png"
        except (OSError, ValueError, KeyError):
            pass                                     # the reader below reports the run it cannot read
    try:
        return {"lock": lock, "tuning": tuning, "f2": f2, "pn": pn}[args.kind](args.run_dir, out)
    except (OSError, ValueError, KeyError) as e:      # missing or unreadable run: never a pass
        print(f"plots.py {args.kind}: cannot read the run in {args.run_dir}: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
