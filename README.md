# Vioquad

Vioquad is clock IP for a network switch chip on IHP SG13G2 at 1.2 V ± 5 %, −40 to 125 °C: a
4.00–4.15 GHz fractional-N charge-pump PLL from a 156.25 MHz reference, whose NMOS LC oscillator
has a 5-bit common-mode bank meant to hold its common-mode resonance at 2·f0 by an automatic
calibration, and whose quadrature divide-by-2 gives four phases at 2.000–2.075 GHz to each of the
four lanes of a half-rate serial-link macro. This is release 0.2 in progress: every block repaired after the review of release 0.1, the
logic in SystemVerilog with its cocotb bench, the sampled loop model, and benches for the pump,
the divider, the header, start-up and the model at every corner. The transistor loop on the new
blocks has not been shown locked yet (signoff/pending, row lock).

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

Figures of 2026-12-20/21. Each names its run: a folder under build/ of a by-hand run of the bench
named (`benches/NAME.py` with VIOQUAD_CORNER set, or `signoff sim signoff/vioquad.toml BENCH
--corner C`), on the blocks as committed at or before commit 0e2d4f1 unless said. The whole
`signoff run` of this configuration is CI's; its figures are not in this table yet.

| row (limit) | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| osc_low, fmin (≤ 4.00 GHz) | 3.657 | 3.550 | not run in full | `tuning`, build/tuning/bench_<corner> |
| osc_high, fmax (≥ 4.15 GHz) | 4.543 | 4.427 | not run in full | same |
| band_overlap (≥ 0.333) | 0.721 | 0.619 | not run in full | same |
| cm_pull (≤ 0.1667) | **0.195, missed** | 0.151 | not run in full | same |
| kvco_window, own (spread ≤ 1.353) | **1.38, missed** (163–226 MHz/V) | **1.354, missed** (176–239) | 1.22 on bands 14/17/20 | same; ff_cold build/tuning/v4new_ff_cold |
| varactor_fcm_shift, own (< 1 LSB) | **1.70, missed** | **1.34, missed** | — | same |
| osc_stress (≤ 1.65 V) | 1.49 | 1.41 | — | same |
| A_H2 over the CM codes (interior peak) | 69.4 / **77.2 (code 20)** / 74.4 mV | 38.1 / **41.2 (16)** / 38.6 | 99.5 / **106.4 (24)** / 105.3 | F2 sweep, build/core/d7_tt, d9_ss_hot, d10_ff_cold |
| L(1 MHz) at CM 16 / best (code) / worst | −117.5 / −118.8 (10) / −114.7 dBc/Hz | −115.0 / −115.8 (15) / −114.0 | −120.2 / −120.9 (28) / −118.8 | same; flat within ±0.5 dB: the minimum is not shown near the peak |
| FOM at CM 16 (≤ −172 dB) | −178.1 | −176.0 | −180.6 | same (core and header power 14.2 / 12.4 / 15.6 mW) |
| startup, own (0 fails, −40/27/125 °C) | 0 at 27 °C | 0 / 0 / 0 | 0 at 27 °C | `signoff sim ... startup` at ss_hot; by hand build/core/su_* |
| header_pn, own (≤ −120 dBc/Hz) | −150.3 | −159.0 | −156.2 | `signoff sim signoff/vioquad.toml header`, 2026-12-21 |
| header_pn_hot, own, 125 °C | −150.8 | −159.0 | −140.0 | same (−118.3 on ff at 125 °C with the release-0.1 core, build/header/fin_ff125) |
| header_ready (≤ 5 µs) / overshoot (≤ 10 mV) | 2.40 µs / 0.007 mV | 2.74 / 0.006 | 2.00 / 0.018 | same |
| pfd_reset (150–250 ps) | 199.5 / 194.5 | 248 / 241.5 | 155 / 152 | `signoff sim ... pfd`, 2026-12-21 |
| pump_mismatch (≤ 5 %) / Icp·R1 (1.035–1.265 V) | 0.56 / 1.152 | 2.40 / 1.091 | 0.48 / 1.213 | same |
| pump_bleed (≥ 0.12, −40 to 125 °C) | 0.152–0.153 | 0.153–0.154 | 0.152 | same, with `--at temp=-40,125` |
| ref_spur (≤ −42 dBc) | −45.7 | −47.9 | −43.3 | `pump`, build/pump/bench_<corner> |
| pump_curve, own (no zero crossing) | 0 (477 ps margin) | 0 (444) | 0 (477) | same |
| loop BW / PM from the measured blocks (1.5–3 MHz, ≥ 50°) | 2.07 MHz / 55.3° | 1.92 / 56.2° | 2.24 / 52.9° | same (python-control on the pump bench's values at its band; the model bench's rows are CI's) |
| mmd_moduli (0 wrong at 4.85 GHz) / mmd_power (≤ 5 mW) | 0 / 2.49 | 0 / 2.14 | 0 / 2.91 | `benches/mmd.py`, build/mmd2/c5_<corner> (126 devices) |
| logic_tests (0 failures) | 0 of 12 | — | — | `benches/logic.py`, build/logic/bench (after the falling-edge release, 2026-12-21) |
| lock (locked = 1) | **not locked yet** | — | — | build/loop/run5_tt (0.55 µs, rising-edge release); build/lead/loop_tt with the falling-edge release |
| power in lock (≤ 90 mW) | 35.4 mW unlocked (deck 25.0 + twelve lane buffers 10.4) | — | — | build/loop/run5_tt |
| model rows (bandwidth, PM, jitter, FOM, cal_accuracy, frac_spur) | first run in CI | | | `model` bench |
| quad, flow rows | release 1.0 | | | |

The loop model on the architecture's start values (C1 41 pF, R1 11.5 kΩ, C2 2.4 pF, R3 1.6 kΩ + 2 kΩ
feed, C3 1.4 pF, Icp 100 µA, 200 MHz/V, N = 26) gives 2.10 MHz and 55.3° (`benches/model_bench.py
start`, docs/notes/model-start-values.md); with stand-ins for the pump's noise and curve it gives
516 fs at ratio 25.6 (MASH 349 fs, pump 327 fs).

Plots: plots/tuning_tt.png and tuning_ss_hot.png (tuning curves with the control window),
plots/f2_sweep_tt.png (A_H2 and L(1 MHz) against CM code at three corners and on the first core),
plots/pn_sources_tt.png (phase noise by source, start values), plots/lock_tt.png (release 0.1's
locked transient, lock_a; the new deck's transient replaces it once it locks).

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

Release 0.2's loop deck is the architecture's (section "Verification", RP-4): bias, PFD (33 devices,
own dynamic flops), pump, filter, coil, the vco level (core on a tail, gate bias, three-slice
varactor, header), the divider with its restart (136 devices), the /2 with lane 0's four buffers on
lane loads, the calibration front end's input buffer (off), the MASH in Icarus through d_cosim; the
other twelve lane buffers stand as the input load the bench measures on one of them, and power adds
their measured power and the front end's off current. 338 PSP devices (419 in release 0.1).

| run | what | figure |
|---|---|---|
| build/loop/before_time100b, tt, 2026-12-21, load ~8 | 100 ns of release 0.1's whole deck (commit 42b70f0) | 5.33 s a simulated ns |
| build/loop/run4_t100, tt, 2026-12-21, load ~8 | 100 ns of the release 0.2 loop deck | 3.05 s/ns, 20 810 time points, 69 564 Newton iterations |
| build/loop/run5_tt, tt, 2026-12-21 | 0.55 µs of the loop deck | 3.71 s/ns, 2 238 s in all |
| build/loop/run4_tt | the loop bench's band search (five or six 50 ns runs of the oscillator alone) | 157 s |
| `tuning` by hand, 2026-12-21 | every band at seven vtune points, CM codes, stress, feed pole, F_CM, drift | 1 352 s tt, 1 533 s ss_hot (target 12 min: tuning-bench-time on signoff/pending) |
| `model` by hand, build/model/run_tt, 2026-12-21 | bands 127 s, F2 sweep 1 413 s (its two transients then side by side, now one after the other), Kvco 266 s, pump 442 s, header ~200 s | stopped by a header fault since mended; about 60 min a corner expected with the sweep's runs in turn |
| `mmd`, `pump`, `header`, `pfd`, `logic` by hand | a corner | 410–455 s, 418–708 s, ~200 s, 11 s, 102 s |

The loop bench's schedule is cut to fit CI: 0.55 µs after the release to lock, judged on the last
32 reference cycles, then a 100 ps reference step and 0.25 µs of record, about 50–60 minutes a
corner at today's cost (loop-bench-time on signoff/pending). The step is pinned at 5 ps (49 a
cycle) with trap and `xtrtol = 7` (docs/notes/loop-sim-cost.md); the d_cosim outputs pass through
digital buffers (docs/notes/loop-dcosim-iterations.md).

## Layout of the repository

| folder | what |
|---|---|
| `blocks/` | one leaf block a file, hand-written SPICE, ports and conventions in `blocks/README.md`; `blocks/levels/` the levels above (vco, mmd, qdiv, qdiv_lane0, calfe) |
| `rtl/` | the logic: `seq`, `band_search`, `lock_det`, `div_count`, `cm_cal`, `regs`, `mash111`, `mmd_ctrl`, the top `vioquad_logic`; `loop_digital.sv` (the loop deck's d_cosim top), `build.sh` |
| `benches/` | `vioquad.py` (benches `tuning`, `model`, `loop`), `tuning.py`, `startup.py`, `pump.py` (`pump` and `pfd`), `mmd.py`, `header.py`, `f2sweep.py`, `calfe.py`, `model_run.py`, `model_bench.py`, `logic.py`, `spice.py`, fixtures; `benches/checks/` design checks of single blocks (not sign-off benches) |
| `model/` | the sampled z-domain loop model (`loop.py`), the MASH bit-true (`mash.py`), the time-domain run through the pump's curve (`timedomain.py`), noise by source (`noise.py`), the logic bench's plant (`plant.py`, `tables/`) |
| `measure/` | edge times, frequency, phase error, lock judgement, spectra and jitter; every reader takes the stop time; tested in `tests/` |
| `tests/` | pytest: measurement, model, RTL, logic (cocotb) and the lock target; `tests/faults/` the planted faults (patches) |
| `signoff/` | `vioquad.toml` (cells, benches, own rows, faults), the locked `vioquad.limits.toml` and `vco_core.limits.toml`, `pending` |
| `docs/` | `review.md` (design-review findings and what shows each), `notes/` (design failures, cause and fix) |
| `plots/` | tuning curves, F2 sweep, phase noise by source, lock transients |
