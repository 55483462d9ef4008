# Vioquad

Vioquad is clock IP for a network switch chip on IHP SG13G2 at 1.2 V ± 5 %, −40 to 125 °C: a
4.00–4.15 GHz fractional-N charge-pump PLL from a 156.25 MHz reference, whose NMOS LC oscillator
has a 5-bit common-mode bank meant to hold its common-mode resonance at 2·f0 by an automatic
calibration, and whose quadrature divide-by-2 gives four phases at 2.000–2.075 GHz to each of the
four lanes of a half-rate serial-link macro. This is release 0.1: the whole loop on first-cut
transistors, with the MASH in SystemVerilog in the loop, locked in integer mode at N = 26
(4.0625 GHz) at the typical corner.

```
 refclk 156.25 MHz                                          coil (pi model, Q 10-12, not drawn)
   |    +-----+ up  +-------+ vctrl +-----+ vtune  +------------------------------+   |
   +--->| PFD |---->|  CP   |------>| LPF |------->| VCO: pair, DM bank, CM bank, |<--+
   +--->|     |---->| +UGB  |       +-----+        | DM-only varactor, header     |
   |div +-----+ dn  | bleed |                      +--+-----------+-----------+---+
   |                +-------+                AC couple|  | tank p/n  |CM node    |
   |    +--------------------+  p[3:0]  +---------v--+-+   +-----v---+  +----v-----------------+
   +----| MMD 4x(2/3) 16..31 |<---------| MASH 1-1-1  |   | CML /2  |  | cal FE: CS buffer, pk |
        | CML cell 1, latches|  (div    | + N_int     |   | I/Q     |  | det, gain, StrongARM, |
        | p latched inside   |  clock)  +-------------+   +--+------+  | 6-bit I-DAC (off)     |
        +--------------------+   rtl/, d_cosim               |16 c2c    +-----------------------+
   bias: beta multiplier -> ib_cp, ib_cml, ib_hdr, ib_cal, vmid   v 4 lanes x 4 phases
```

## Results

Figures of 2026-12-20. "CI run" is `signoff run signoff/vioquad.toml` through `.ci/run` on a clean
clone of commit 68e4454 (the blocks and benches as here, before the phase-aligned release and
the loop's 1.25 µs length); "lock_a" is the whole transistor deck run by hand at tt
(build/lead/lock_a: benches/vioquad.py's deck, band 17, reference not aligned, 1.5 µs).

| row (limit) | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| osc_low, fmin (≤ 4.00 GHz) | 3.637 | 3.574 | 3.691 | CI run, `tuning` |
| osc_high, fmax (≥ 4.15 GHz) | 4.569 | 4.519 | 4.593 | CI run, `tuning` |
| band_overlap (≥ 0.333) | 0.839 | 0.709 | 0.866 | CI run, `tuning` |
| cm_pull (≤ 0.1667) | **0.172, missed** | 0.114 | 0.161 | CI run, `tuning` |
| osc_stress (≤ 1.65 V) | 1.455 | 1.373 | 1.558 | CI run, `tuning` |
| osc_stress_hot, own row, 125 °C (≤ 1.65 V) | 1.438 | 1.373 | **1.907, missed** | CI run, `tuning` at 125 °C |
| varactor_feed_pole, own row (≥ 20 MHz) | 62.3 | 63.5 | 62.7 | CI run, `tuning` |
| lock_typical / lock (locked = 1) | 1 (lock_a); the CI run's `loop` timed out at 100 min | 0: the divider does not divide at ss_hot | timed out at 100 min | lock_a; CI run |
| lock_time (stretch) | 1.03 µs after release | — | — | lock_a |
| divider-edge spread, last 64 cycles (≤ 30 ps) | 21 ps, offset 634 ps | — | — | lock_a |
| oscillator frequency error, last 64 cycles (≤ 100 ppm) | −52 ppm | — | — | lock_a |
| power, whole deck in lock (≤ 90 mW) | 33.6 mW | 26 mW (not locked) | — | lock_a; CI run |
| model, pump, mmd, quad, logic, flow rows | not built yet (signoff/pending) | | | |

plots/tuning_tt.png (tuning curves, `signoff sim ... tuning --corner tt`, 2026-12-20), plots/lock_tt.png
(lock_a's transient: vctrl, vtune and the divider's phase error), plots/lock_behavioural.png.
The loop bench's run in CI with the phase-aligned release and 1.25 µs has not been run to its end
in this repository yet: its lock at tt stands on lock_a and the behavioural loop until then.

Only the last line of `signoff run signoff/vioquad.toml`, SIGNOFF PASS, is a sign-off. Release 0.1
ends SIGNOFF OPEN: every row not met or not built yet is listed, with its reason, in
`signoff/pending`, which CI prints.

## Two commands

```
make lock     # sets up .venv, runs the whole transistor loop at tt, draws plots/lock_tt.png
make test     # sets up .venv, runs pytest and `signoff run signoff/vioquad.toml`
```

Both set up everything on a fresh machine of this project's kind (`make setup`: a Python venv with
the pinned packages of `requirements.txt`). The project needs these tools on the machine:
`signoff` (the project's sign-off command: only SIGNOFF PASS is signed off), ngspice 45 with its
XSPICE code models and `ivlng` (d_cosim under Icarus), Icarus Verilog 13 (the `iverilog` beside
ngspice), Yosys (one RTL test synthesises the MASH), and the IHP SG13G2 kit under `$PDK_ROOT`.
`.ci/run` installs the Debian packages it uses and runs `make test`.

Other targets: `make tuning` (the tuning bench at tt and its plot), `make behavioural` (the loop on
ideal blocks, plots/lock_behavioural.png), `make time100` (100 ns of the whole deck, timed).

## From the behavioural loop to transistors

The loop was closed on behavioural blocks first (benches/behavioural.cir: ideal PFD and pump, the
filter's ideal R and C, a phase-integrating oscillator, a counting divider), then on the bench's
own deck with blocks swapped for transistors (`benches/vioquad.py loop --ideal LIST`, stand-ins in
benches/fixtures/ideal.spice). Runs of 2026-12-20 at tt, band 17, 1.5 µs:

| deck | behavioural blocks | result |
|---|---|---|
| benches/behavioural.cir (`make behavioural`) | all | locked; 1.27 µs at 4.05 GHz and 200 MHz/V; 0.82 µs at the tt band's 4.067 GHz and 315 MHz/V; 0.39–1.39 µs as the reference's phase at release moves over a cycle |
| `--ideal pfd,cp,vco,mmd` | PFD, pump, oscillator, divider (bias, filter, /2 and lane buffers, calibration front end, MASH as built) | stopped unfinished after 45 CPU minutes (docs/notes/loop-ideal-oscillator-kink.md) |
| `--ideal vco,mmd` | oscillator, divider | stopped unfinished after 45 CPU minutes (same note) |
| `--ideal vco` | oscillator | first try stopped at 3 fs (same note); with the near-sine stand-in it ran 124 CPU minutes and was stopped unfinished to free the machine for the CI run |
| none (lock_a) | — | locked: 1.03 µs after release, 21 ps spread, −52 ppm, 33.6 mW |

## Simulation cost

The whole deck holds about 430 PSP devices (divider 116, /2 and 16 lane buffers 110, PFD of kit
flip-flops 74, powered-down calibration front end 45, oscillator 32, pump 31, bias 20), the coil's
pi model, the filter, 16 lane loads and the MASH in Icarus through d_cosim.

| run | what | figure |
|---|---|---|
| benches/vioquad.py time100 --band 17 (`make time100` runs band 16), tt, 2026-12-20, eight ngspice runs sharing the machine | 100 ns of the whole deck, from its operating point | 463 s; 22 994 time points, 78 794 Newton iterations |
| 5 ns of the whole deck (build/lead/full10), tt, 2026-12-20 | cost of a nanosecond | 3.1–4.6 s, by the machine's load |
| device probe (200 devices, 5 ns), tt, 2026-12-20 | cost of one device for one Newton iteration | PSP 11.6 µs, rppd 1.6 µs, cap_cmim 0.06 µs |
| `tuning` bench, tt, 2026-12-20 | every band, CM codes, stress, feed pole | 593–729 s in the CI run (nine runs sharing eight cores) |
| `loop` bench, tt, CI run (commit 68e4454, 1.5 µs, reference not aligned) | tuning run, then the whole deck | did not finish in its 100 minutes (tuning 686 s) |
| lock_a, tt (1.5 µs, by hand) | the whole deck alone | 6 202 s, 324 705 time points, with four to nine other runs on the machine |

The plan's budget for the `loop` bench is 45 minutes at a corner on one core; it is not met
(signoff/pending, loop-bench-time): lock takes about 0.8 µs after release and the judgement
needs 64 reference cycles (0.41 µs) after that, at about three seconds a nanosecond. The step is
pinned at 5 ps (49 a cycle) with trap; `xtrtol = 7` gives back ngspice's default truncation-error
control, which the XSPICE devices would otherwise force to 1 (docs/notes/loop-sim-cost.md); the
d_cosim outputs pass through digital buffers, without which every time point cost five times as
much (docs/notes/loop-dcosim-iterations.md).

## Layout of the repository

| folder | what |
|---|---|
| `blocks/` | one leaf block a file, hand-written SPICE, ports and conventions in `blocks/README.md`; `blocks/levels/` the levels above (vco, mmd, qdiv, calfe) |
| `rtl/` | `mash111.sv`, `mmd_ctrl.sv`, `loop_digital.sv` (the d_cosim top), `build.sh` |
| `benches/` | `vioquad.py` (benches `tuning` and `loop`), `tuning.py`, `behavioural.cir`/`.py`, `spice.py`, fixtures; `benches/checks/` design checks of single blocks (not sign-off benches) |
| `measure/` | edge times, frequency, phase error, lock judgement; tested in `tests/` |
| `signoff/` | `vioquad.toml` (cells, benches, own rows), the locked `vioquad.limits.toml`, `pending` |
| `docs/` | `review.md` (design-review findings and what shows each), `notes/` (design failures, cause and fix) |
| `plots/` | tuning curves, lock transients |
