"""Run benches/behavioural.cir (the loop on ideal blocks), judge lock with measure/, plot.

Prints `locked = `, `lock_time_us = ` and the last window's figures as `name = number`; draws
plots/lock_behavioural.png (vtune and vctrl, and the divider's phase error, against time).
Exits non-zero when the simulation fails or the loop does not lock."""
import argparse
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))
import spice                                               # noqa: E402
from measure import average, judge_lock_wave, read_wrdata          # noqa: E402

T_RELEASE = 20e-9                                          # the deck's trel


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                    help="override one of the deck's .param lines (fband, kvco, icp, ...)")
    ap.add_argument("--no-plot", action="store_true")
    args = ap.parse_args()
    deck = (ROOT / "benches" / "behavioural.cir").read_text()
    for p in args.param:
        name, value = p.split("=", 1)
        deck, hits = re.subn(rf"^\.param {re.escape(name)} = \S+", f".param {name} = {value}", deck, flags=re.M)
        if hits != 1:
            sys.exit(f"no .param {name} in the deck")
    wd = spice.workdir("build/meas")
    spice.run(deck, wd, "behavioural")
    w = read_wrdata(wd / "behavioural.txt")
    res = judge_lock_wave(w, T_RELEASE, ref="v(ref)", div="v(div)", osc=("v(outp)", "v(outn)"))
    print(f"locked = {res.locked}")
    print(f"lock_time_us = {res.lock_time_us:.4f}")
    print(f"phase_offset_ps = {res.offset_ps:.2f}")
    print(f"phase_spread_ps = {res.pp_ps:.3f}")
    print(f"freq_error_ppm = {res.ppm:.3f}")
    print(f"vtune_final_v = {average(w.time, w['v(vtune)'], w.time[-1] - 64 * 6.4e-9):.5f}")
    if not res.locked:
        print(f"not locked: {res.reason}", file=sys.stderr)
    if not args.no_plot:
        plot(w, res, ROOT / "plots" / "lock_behavioural.png")
    return 0 if res.locked else 1


def plot(w, res, path, title="behavioural loop, N = 26, 4.05 GHz + 200 MHz/V", t_release=T_RELEASE):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = w.time * 1e6
    fig, (a, b) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.2), dpi=100)
    a.plot(t, w["v(vctrl)"], lw=0.6, label="vctrl")
    a.plot(t, w["v(vtune)"], lw=0.8, label="vtune")
    a.set_ylabel("V")
    a.legend(loc="lower right", fontsize=8)
    a.set_title(title, fontsize=9)
    b.plot(res.t_edge * 1e6, res.offset * 1e12, ".", ms=1.5)
    if res.locked:
        for ax in (a, b):
            ax.axvline(t_release * 1e6 + res.lock_time_us, color="k", lw=0.6, ls="--")
        b.text(t_release * 1e6 + res.lock_time_us, 0.05, f" lock {res.lock_time_us:.2f} us",
               transform=b.get_xaxis_transform(), fontsize=8)
    b.set_ylabel("t_div - t_ref (ps)")
    b.set_xlabel("time (us)")
    for ax in (a, b):
        ax.grid(lw=0.3)
    fig.tight_layout()
    fig.savefig(path)


if __name__ == "__main__":
    sys.exit(main())
