# Vioquad

Vioquad is clock IP for a network switch chip on IHP SG13G2 at 1.2 V ± 5 %, −40 to 125 °C: a
4.00–4.15 GHz fractional-N charge-pump PLL from a 156.25 MHz reference, whose quadrature
divide-by-2 gives four phases at 2.000–2.075 GHz to each of the four lanes of a half-rate serial-link
macro. Its oscillator is a tail-biased, current-limited NMOS LC core with AC-coupled gates, a 5-bit
differential band bank, a differential-mode varactor and a 5-bit common-mode bank that an automatic
calibration sets, meant to hold the common-mode resonance at 2·f0 (F2); the specification names a
class-D/F2 core, which release 0.2 does not have yet. Release 0.2 holds every block on transistors,
the logic in SystemVerilog (sequencer, band search, lock detector, calibration, registers, MASH)
with its cocotb bench, the sampled loop model fitted at each corner, and benches at every corner for
tuning, start-up, stress, the header, the pump, the divider, the model and the whole loop, which
locks at tt, ss_hot and ff_cold (at ff_cold without margin). The release 0.2 close-out is under way:
flicker counted in the F2 sweep, then the class-D core on a coupled coil, then a calibration that
finds the lowest phase noise, with every noise source in the jitter as a spectrum.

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

"CI" is `.ci/run` on a clean clone of commit 8f81277 (2026-12-21, started 14:03, on eight cores, beside a
copy of shared/); its verdict and times are in the section "Simulation cost". The loop's rows are
from that run where it says "CI", else by hand (build/lead/g4_*, commit 2c19191: the same blocks and
loop bench). Bold figures miss their limit.

| row (limit) | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|
| osc_low, fmin (≤ 4.00 GHz) | 3.657 | 3.550 | 3.785 | `tuning` |
| osc_high, fmax (≥ 4.15 GHz) | 4.542 | 4.426 | 4.666 | `tuning` |
| band_overlap (≥ 0.333) | 0.743 | 0.624 | 0.779 | `tuning` |
| cm_pull (≤ 0.1667) | **0.202** | 0.148 | **0.285** | `tuning` |
| osc_stress (≤ 1.65 V) / at 125 °C, own | 1.451 / 1.413 | 1.342 / 1.376 | 1.549 / 1.437 | `tuning` / `stress` (the CI run of f2a9ae0's 1.49-1.58 V came from zero-time code edges, docs/notes/tuning-pwl-zero-edge.md) |
| varactor_feed_pole, own (≥ 20 MHz) | 63.5 | 62.6 | 71.1 | `tuning` |
| kvco_window, own (spread ≤ 1.353) | 1.333 (167–223 MHz/V) | **1.385** (179–248) | **1.395** (151–211) | `tuning` |
| varactor_fcm_shift, own (< 1 LSB) | **1.70** | **1.35** | **2.01** | `tuning` |
| startup, own (0 fails at −40/27/125 °C) | 0/0/0 (smallest swing 0.57 V) | 0/0/0 (0.48 V at 125 °C) | 0/0/0 (0.70 V at 125 °C) | `startup` |
| bandwidth (1.5–3 MHz, over bands, window, ratios) | 1.75–2.31 | 1.80–2.23 | 1.79–2.29 | `model` |
| phase_margin (≥ 50°) | 54.3 | 54.7 | 52.4 | `model` |
| jitter, 10 kHz–40 MHz (≤ 1.5 ps; stretch 1.2) | 1.191 | 0.774 | 1.156 | `model` |
| osc_fom after calibration (≤ −172 dB) | −176.2 | −174.2 | −177.8 | `model` |
| cal_accuracy (≤ 1 dB) / cal_gain (stretch) | 0.14 / 0.44 | 0.89 / 0.10 | 0.40 / 0.37 | `model` (the 1 MHz PN is flat within the sweep's scatter; cal-dac-resolution on pending) |
| frac_spur (stretch ≤ −45 dBc) | −47.3 | −67.0 | −46.7 | `model` |
| ref_spur (≤ −42 dBc) | −45.6 | −47.9 | −43.3 | `pump` |
| pump_curve, own (no zero crossing) | 0 (477 ps margin) | 0 (444) | 0 (477) | `pump` |
| pfd_reset (150–250 ps) | 199.5 / 194.5 | 248 / 241.5 | 155 / 152 | `pfd` |
| pump_mismatch (≤ 5 %) / Icp·R1 (1.035–1.265 V) | 0.56 / 1.152 | 2.40 / 1.091 | 0.48 / 1.213 | `pfd` |
| pump_bleed (≥ 0.12 at −40/27/125 °C) | 0.152–0.153 | 0.153–0.154 | 0.152 | `pfd` |
| mmd_moduli (0 wrong at 4.85 GHz) / mmd_power (≤ 5 mW) / mmdq_wrong, own (0 of 12) | 0 / 2.48 / 0 | 0 / 2.14 / 0 | 0 / 2.91 / 0 | `mmd`, `mmdq` (126 devices) |
| header_pn, own (≤ −120 dBc/Hz) / at 125 °C | −151.7 / −149.8 | −161.9 / −161.9 | −152.4 / (CI) | `header` |
| header_ready (≤ 5 µs) / overshoot (≤ 10 mV) | 2.40 µs / 0.007 mV | 2.74 / 0.006 | 2.00 / 0.018 | `header` |
| logic_tests (0 failures) | 0 of 17 | | | `logic` |
| lock (locked = 1) | 1: 0.48 µs after release (k_rel −4 for −12.4 MHz), CI | 1: 0.34 µs (k_rel +2, +2.6 MHz), CI | 1: 0.36 µs (k_rel +1, +5.6 MHz), judged window +89.8 ppm against 100 (lock-ff-cold-tail on pending), by hand | `loop` |
| step_agreement (≤ 20 %) | 4.32 (CI) | 16.18 (CI) | 19.56 (by hand) | `loop` |
| power (≤ 90 mW, tt) | 35.6 mW in lock (deck 25.2 + twelve lane buffers 10.4), CI | 27.8 (the lane fixture's /2 idle: qdiv-fixture-ss-hot) | 41.5 | `loop` |
| planted faults (UP/DN swapped, reset delay removed, cm_cal ignoring the comparator, the divider's p latched on the wrong edge) | (CI) | | | faults |
| quad, flow rows | release 1.0 | | | |

The F2 sweep (A_H2 at (la+lb)/2 over the CM codes, f0 held by vtune; by hand, build/core/d7_tt,
d9_ss_hot, d10_ff_cold) peaks inside the codes at every corner: 69.4 / 77.2 (code 20) / 74.4 mV at tt,
38.1 / 41.2 (16) / 38.6 at ss_hot, 99.5 / 106.4 (24) / 105.3 at ff_cold; the release-0.1 core rose
57.5 → 63.2 mV with no peak. The 1 MHz phase noise is flat within ±0.5 dB over the codes, so its
minimum is not shown near the peak (signoff/pending, f2-pn-minimum; docs/notes/vco-f2-attempts.md).

The loop model on the architecture's start values (C1 41 pF, R1 11.5 kΩ, C2 2.4 pF, R3 1.6 kΩ + 2 kΩ
feed, C3 1.4 pF, Icp 100 µA, 200 MHz/V, N = 26) gives 2.10 MHz and 55.3° (`benches/model_bench.py
start`, docs/notes/model-start-values.md); with stand-ins for the pump's noise and curve it gives
516 fs at ratio 25.6 (MASH 349 fs, pump 327 fs).

Plots: plots/tuning_tt.png and tuning_ss_hot.png (tuning curves with the control window, by hand),
plots/f2_sweep_tt.png (A_H2 and L(1 MHz) against CM code at three corners and on the first core),
plots/pn_sources_tt.png (phase noise by source, start values), plots/lock_tt.png,
plots/lock_ss_hot.png and plots/lock_ff_cold.png (by hand with the gate-bias fix, build/lead/g4_*,
commit 2c19191, 2026-12-21: vctrl, vtune and the divider's phase error through the preset release,
lock and the 100 ps step; drawn by `benches/plots.py lock` from those runs' folders; `make lock`
redraws tt).

Only the last line of `signoff run signoff/vioquad.toml`, SIGNOFF PASS, is a sign-off. Release 0.2
ends SIGNOFF OPEN: every row not met, not yet run whole, or not built yet is listed, with its
measured figure and reason, in `signoff/pending`, which CI prints.

## Two commands

```
make lock     # sets up .venv, runs the transistor loop at tt, draws plots/lock_tt.png, says if it locked
make test     # sets up .venv, runs pytest and `signoff run signoff/vioquad.toml`
```

Both set up everything on a fresh machine of this project's kind (`make setup`: a Python venv with
the pinned packages of `requirements.txt`). The project needs these tools on the machine:
`signoff` (the project's sign-off command: its last line, and only SIGNOFF PASS, is a sign-off),
ngspice 45 with its XSPICE code models and `ivlng` (d_cosim under Icarus), Icarus Verilog 13 (the
`iverilog` beside ngspice; cocotb runs the logic bench on it), Yosys (the tests synthesise the
logic), and the IHP SG13G2 kit under `$PDK_ROOT`.
`.ci/run` installs the Debian packages it uses and runs `make test`.

Other targets: `make tuning` (the tuning bench at tt and its plot), `make behavioural` (the loop on
ideal blocks, plots/lock_behavioural.png), `make time100` (100 ns of the whole deck, timed).

## Simulation cost

Release 0.2's loop deck is the architecture's (section "Verification", RP-4): bias, PFD (33 devices,
own dynamic flops), pump, filter, coil, the vco level (core on a tail, gate bias, three-slice
varactor, header), the divider with its restart (126 devices), the /2 with lane 0's four buffers on
lane loads, the calibration front end's input buffer (off), the MASH and the divider control in
Icarus through d_cosim; the other twelve lane buffers stand as the input load the bench measures on
one of them, and power adds their measured power and the front end's off current. 355 PSP devices
(bias 20, PFD 33, pump 44, vco level 88 with a 52-device header, divider 126, /2 and lane 0 38,
cal_buf 6; 419 in release 0.1).

| run | what | figure |
|---|---|---|
| build/loop/before_time100b, tt, 2026-12-21, load ~8 | 100 ns of release 0.1's whole deck (commit 42b70f0) | 5.33 s a simulated ns |
| build/loop/run4_t100, tt, 2026-12-21, load ~8 | 100 ns of the release 0.2 loop deck | 3.05 s/ns, 20 810 time points, 69 564 Newton iterations |
| by hand, build/lead/lk2_*, load ~8 (commit 01a6604) | band search ~4 min, lane fixture ~1 min, loop figures ~2 min, precheck ~3 min, 1.045 µs of the deck | 4843 s tt, 4629 s ss_hot, 5589 s ff_cold (3.9-4.7 s/ns) |
| CI (f2a9ae0), `loop` | band search, lane fixture, loop figures, precheck (~7 min), 0.962 µs of the deck | 3617 s tt, 3460 s ss_hot, 4345 s ff_cold (3.19-3.99 s/ns) |
| CI (f2a9ae0), whole | pytest (91 tests, 103 s) and `signoff run` with the planted faults (192 s) | 100 minutes (6024 s) |
| by hand, build/lead/g4_*, load 8-12 (commit 2c19191) | the loop bench with the gate-bias fix, three corners side by side | 6064 s tt, 5563 s ss_hot, 6907 s ff_cold (4.59-5.77 s/ns) |
| CI (8f81277), `model` | bands, F2 sweep (13 ns a code, was 37), Kvco, pump (no locked loop), pump noise, header (two runs), front end and cm_cal, model | 2128 s tt, 1964 s ss_hot, 2439 s ff_cold |
| CI (8f81277), `tuning` / `stress` | the tuning bench as before (PWL times fixed) / stress alone at 125 C | 1574 / 1473 / 1832 s; 401 / 388 / 379 s |
| CI (8f81277), `startup`, `pump`, `mmd`, `mmdq`, `header`, `pfd`, `logic` | nine start-ups; the pump's loop 32 cycles; the divider at 25 steps a cycle | 107-155 s a run; 360-409 s; 175-204 s; 59-60 s; 165-249 s; 11-15 s; 184 s (17 tests) |
| CI (8f81277), `loop` | as above, with the gate-bias fix | 4027 s tt (3.64 s/ns), 3857 s ss_hot (3.46 s/ns); ff_cold started 25 minutes in and had not ended 96 minutes after the start, when this was written |

CI's queue follows the specification's row order (tuning, model, pump, mmd, loop, then the own
rows), eight runs at a time: six slots hold the tuning and model runs for their first 25-40
minutes, so the third loop run (ff_cold, the longest) waits for a tuning run to end; the tuning
bench's time (tuning-bench-time on pending) sets when the critical path starts.

The loop bench's schedule is cut to fit CI: 0.72 µs after the release to lock, judged on the last
32 reference cycles (from 0.51 µs), then a 100 ps reference step and 0.22 µs of record. Without
the release preset the loop needs 1.0-1.4 µs from band search's worst residue (model), which CI
cannot run at this cost; with it tt, ss_hot and ff_cold locked 0.48, 0.34 and 0.36 µs after release by hand (build/lead/g4_*). The
bench is longer than the plan's 45-60 minutes a corner (loop-bench-time on signoff/pending). The
step is pinned at 5 ps (49 a cycle) with trap and `xtrtol = 7` (docs/notes/loop-sim-cost.md;
by hand, 100 ns at tt: a 7 ps pin saved 7 % of the points, a looser truncation error 22-32 % of the time but moved the
oscillator by 9-12 MHz and changed the trajectory, so neither was taken); the d_cosim outputs pass
through digital buffers (docs/notes/loop-dcosim-iterations.md).

## Layout of the repository

| folder | what |
|---|---|
| `blocks/` | one leaf block a file, hand-written SPICE, ports and conventions in `blocks/README.md`; `blocks/levels/` the levels above (vco, mmd, qdiv, qdiv_lane0, calfe) |
| `rtl/` | the logic: `seq`, `band_search`, `lock_det`, `div_count`, `cm_cal`, `regs`, `mash111`, `mmd_ctrl`, the top `vioquad_logic`; `loop_digital.sv` (the loop deck's d_cosim top), `build.sh` |
| `benches/` | `vioquad.py` (benches `tuning`, `stress`, `model`, `loop`), `tuning.py`, `startup.py`, `pump.py` (`pump` and `pfd`), `mmd.py`, `header.py`, `f2sweep.py`, `calfe.py`, `model_run.py`, `model_bench.py`, `logic.py`, `spice.py`, fixtures; `benches/checks/` design checks of single blocks (not sign-off benches) |
| `model/` | the sampled z-domain loop model (`loop.py`), the MASH bit-true (`mash.py`), the time-domain run through the pump's curve (`timedomain.py`), noise by source (`noise.py`), the logic bench's plant (`plant.py`, `tables/`) |
| `measure/` | edge times, frequency, phase error, lock judgement, spectra and jitter; every reader takes the stop time; tested in `tests/` |
| `tests/` | pytest: measurement, model, RTL, logic (cocotb) and the lock target; `tests/faults/` the planted faults (patches) |
| `signoff/` | `vioquad.toml` (cells, benches, own rows, faults), the locked `vioquad.limits.toml` and `vco_core.limits.toml`, `pending` |
| `docs/` | `review.md` (design-review findings and what shows each), `notes/` (design failures, cause and fix) |
| `plots/` | tuning curves, F2 sweep, phase noise by source, lock transients |
