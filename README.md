# Vioquad

Vioquad is clock IP for a network switch chip on IHP SG13G2 at 1.2 V ± 5 %, −40 to 125 °C: a
4.00–4.15 GHz fractional-N charge-pump PLL from a 156.25 MHz reference, whose quadrature
divide-by-2 gives four phases at 2.000–2.075 GHz to each of the four lanes of a half-rate serial-link
macro. Its oscillator is a tail-biased, current-limited NMOS LC core with AC-coupled gates, a 5-bit
differential band bank that carries a small common-mode share, a differential-mode varactor with an
F_CM compensator, and a 5-bit common-mode bank that an automatic calibration sets, meant to hold the
common-mode resonance at 2·f0 (F2). The specification names a class-D/F2 core: three class-D designs on
a coupled coil were measured with flicker counted, and the best beats this core's figure of merit and
starts everywhere, but its A_H2 has no peak to calibrate on, so this core stays (note "vco: a class-D
core on a coupled coil (k 0.3) -- three designs, measured with flicker"). Release 0.2 holds every block
on transistors, the logic in SystemVerilog (sequencer, band search, lock detector, calibration,
registers, MASH) with its cocotb bench, the sampled loop model fitted at each corner, and benches at
every corner for tuning, start-up, stress, the header, the pump, the divider, the model and the whole
loop, which locks at tt, ss_hot and ff_cold, and a reset test of the logic in Icarus. The release 0.2
close-out is under way: flicker counted in the F2 sweep (part 1); the CM range re-centred on the bands
in use and the class-D designs measured (part 2, open: the gate bias's noise still sets the phase
noise; a filtered-follower gate bias that takes the figure of merit to -177.6 / -175.3 / -179.4 dB
at tt / ss_hot / ff_cold by hand is recorded and not yet in CI); then a calibration that finds the lowest phase noise,
with every noise source in the jitter as a spectrum (part 3).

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

Every figure below is from "CI": `.ci/run` on a clean clone of commit 6ff5e10 (2026-12-22, started
05:54 UTC, eight cores, beside a copy of shared/, HOME empty): exit 0 in 5582 s (93.0 min, over the
90-minute budget; a by-hand model run shared the eight cores for its first 62 minutes), pytest 118
passed, `signoff run` ending SIGNOFF OPEN (31 of 42 spec items met, the planted faults 4 of 4
caught, every miss on `signoff/pending`). Bold figures miss their limit.

| row (limit) | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|
| lock (locked = 1), time after release, error in the judged window | 1, 0.422 µs (k_rel +2), +48.6 ppm | 1, 0.333 µs (k_rel 0), +23.1 ppm | 1, 0.429 µs (k_rel −1), +67.1 ppm | `loop` |
| step_agreement (≤ 20 %) | 18.32 | 5.72 | 3.32 | `loop` |
| power (≤ 90 mW, tt) | 35.6 mW in lock (deck plus twelve lane buffers' measured power) | | | `loop` |
| bandwidth (1.5–3 MHz, over bands, window, ratios) | 1.70–2.19 | 1.79–2.15 | 1.73–2.25 | `model` |
| phase_margin (≥ 50°) | 51.4 | 51.5 | 50.2 | `model` |
| jitter, 10 kHz–40 MHz (≤ 1.5 ps; stretch 1.2) | **1.852** | 0.801 | 1.451 | `model` (flicker counted: gate-bias noise, below) |
| osc_fom after calibration (≤ −172 dB) | **−154.9** | **−169.0** | **−158.5** | `model` (the white part alone −179.3 / −177.0 / −182.7) |
| FOM at 100 kHz (printed beside it) | −145.6 | −161.8 | −149.2 | `model` |
| cal_accuracy (≤ 1 dB) / cal_gain (stretch) | **4.93** / 0.57 | 0 / 5.61 | 0 / 7.43 | `model` |
| frac_spur (stretch ≤ −45 dBc) | −47.1 | −66.7 | −46.5 | `model` |
| ref_spur (≤ −42 dBc) | −46.2 | −48.3 | −44.0 | `pump` |
| osc_low (≤ 4.00 GHz) / osc_high (≥ 4.15 GHz) | 3.655 / 4.524 | 3.549 / 4.415 | 3.781 / 4.641 | `tuning` |
| band_overlap (≥ 0.333) | 0.736 | 0.609 | 0.765 | `tuning` |
| cm_pull (≤ 0.1667) | **0.204** | 0.155 | **0.248** | `tuning` |
| osc_stress (≤ 1.65 V) / at 125 °C, own | 1.473 / 1.406 | 1.353 / 1.393 | 1.554 / 1.463 | `tuning` / `stress` |
| varactor_feed_pole, own (≥ 20 MHz) | 40.8 | 37.7 | 49.1 | `tuning` |
| kvco_window, own (spread ≤ 1.353) | 1.349 | **1.422** | **1.358** | `tuning` |
| varactor_fcm_shift, own (< 1 LSB) | 0.611 | 0.531 | 0.654 | `tuning` |
| startup, own (0 fails at −40 / 27 / 125 °C) | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | `startup` |
| pfd_reset (150–250 ps) | 199.5 / 194.5 | 248 / 241.5 | 155 / 152 | `pfd` |
| pump_mismatch (≤ 5 %) / Icp·R1 (1.035–1.265 V) | 0.56 / 1.152 | 2.40 / 1.091 | 0.48 / 1.213 | `pfd` |
| pump_bleed (≥ 0.12 at −40 / 27 / 125 °C) / pump_curve, own (0) | 0.152–0.154 / 0 | 0.152–0.154 / 0 | 0.152–0.154 / 0 | `pfd` / `pump` |
| mmd_moduli (0 wrong) / mmd_power (≤ 5 mW) / mmdq_wrong, own | 0 / 2.48 / 0 | 0 / 2.14 / 0 | 0 / 2.91 / 0 | `mmd`, `mmdq` |
| header_pn, own (≤ −120 dBc/Hz) / at 125 °C | −151.3 / −150.6 | −153.2 / −153.2 | −151.4 / −138.8 | `header` |
| header_ready (≤ 5 µs) / overshoot (≤ 10 mV) | 2.40 µs / 0.007 mV | 2.74 / 0.006 | 2.00 / 0.018 | `header` |
| logic_tests (0 failures) | 0 of 17 | | | `logic` |
| the logic's reset test (no X or Z on any output of the top, reset to ready) | pass, 15 outputs on 78 325 refclk edges; its planted patch caught | | | pytest |
| planted faults (UP/DN swapped, reset delay removed, cm_cal ignoring the comparator, p latched on the wrong edge) | 4 of 4 caught | | | faults |
| quad, flow rows | release 1.0 | | | |

### The F2 sweep with flicker counted

The `model` bench sweeps the 32 CM codes in the band that band search picks at the corner (DM 14 /
10 / 20 at tt / ss_hot / ff_cold, the loop bench's own picks in the same run), f0 held by vtune, and
prints per code A_H2, L(100 kHz), L(1 MHz), the white part, the 1/f³ corner and K = df0/dv of each slow
source ('# f2' lines of its log). L(f) is the white part from the charge kicks (the drains' common half
counted by a CM kick train) plus Σ K²·S_v(f)/(2f²) over one pair device's gate (twice), the tail's
gate, the gate and tail bias network (vg, vt, correlated) and vddo. In CI:

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| A_H2 peak code / lowest L(1 MHz) / lowest L(100 kHz) | 18 / 30 / 30 | 8 / 31 / 31 | 28 / 31 / 31 |
| peak to lowest L, codes | 12 | 23 | 3 |
| kept code (the RTL's cm_cal on the front end's vpd) | 3 | 31 | 31 |
| L(100 kHz) / L(1 MHz) at the kept code, dBc/Hz | −65.4 / −94.7 | −81.1 / −108.5 | −69.5 / −98.8 |
| of which the white part at 1 MHz | −119.3 | −116.5 | −123.1 |
| L(100 kHz) without the bias network, kept code | −98.9 | −95.9 | −102.3 |
| K at the kept code, MHz/V: gate g1 / vg / vt / vddo | −65 / −131 / 35 / 14 | −28 / −56 / −125 / −5 | −51 / −88 / −82 / 17 |
| 1/f³ corner at the kept code | 80 MHz | 36.5 MHz | ≥ 100 MHz (the table's end) |

The pair's and the tail's own flicker (−109.5 and −118.6 dBc/Hz at 100 kHz at tt) are far below what
the gate and tail bias puts there (−65.4): vco_gbias's 0.28 µm² diode and small replica devices, with
vt's noise reaching vg amplified, put 561 nV/√Hz on vg at 100 kHz and 191 at 1 MHz (tt), and through
K_vg (falling toward the top codes) they set L at every code and the lowest L at the top of the range.
That costs osc_fom at every corner, the jitter and cal_accuracy at tt (note "The pair's gate and tail
bias sets the oscillator's phase noise"). A PMOS follower of the replica behind an 8 MΩ / 20 pF filter
for vg, and vt through 200 kΩ into 52 pF, measured by hand with the model bench at the three corners
(note "The pair's gate bias from a filtered PMOS follower, the tail bias through an RC"), takes
L(1 MHz) to within 0.5 dB of the white part: osc_fom −177.6 / −175.3 / −179.4 dB, jitter 1.186 /
0.753 / 1.126 ps, cal_accuracy 0.08 / 0.85 / 0.31 dB, the A_H2 peak at 16 / 8 / 22 and the lowest
L(100 kHz) at 15 / 6 / 27 (the lowest L(1 MHz), a floor flat within 0.2-0.9 dB, at 28 / 18 / 29),
and the tail's K_vt crossing zero at code 9-10 at tt; it pulls f0 more at the top bands (cm_pull 0.217 / 0.190
/ 0.270) and is not in this release until its whole set of rows is run (gate-bias-noise on
`signoff/pending`). The slow sources' K and the step size are argued in the note "The slow sources' K
in the F2 sweep".

Plots: plots/f2_sweep_tt.png, f2_sweep_ss_hot.png, f2_sweep_ff_cold.png (A_H2, L(100 kHz) with and
without the bias network, L(1 MHz) against the CM code; the peak, the lowest L and the kept code
marked; drawn by `benches/plots.py f2` from the CI run's model.json), plots/tuning_tt.png and
tuning_ss_hot.png (tuning curves with the control window, by hand), plots/pn_sources_tt.png (phase
noise by source at the worst ratio, 1 kHz-100 MHz, drawn by `benches/plots.py pn`; today by hand from
the pump's and the filter resistors' spectra on the figures of the by-hand model run at tt, not from a CI
run), plots/pn_sources_start.png (the same on the architecture's start values), plots/lock_tt.png, lock_ss_hot.png and
lock_ff_cold.png (the loop through the preset release, lock and the 100 ps step; drawn by
`benches/plots.py lock` from the CI run of 6ff5e10's loop runs; `make lock` redraws tt).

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

The loop deck is the architecture's (section "Verification"): bias, PFD (33 devices), pump, filter,
coil, the vco level (core on a tail, gate bias, three-slice varactor, header), the divider with its
restart (126 devices), the /2 with lane 0's four buffers on lane loads, the calibration front end's
input buffer (off), the MASH and the divider control in Icarus through d_cosim; the other twelve lane
buffers stand as the input load the bench measures on one of them, and power adds their measured
power and the front end's off current. 355 PSP devices (plan ~250: loop-bench-time on pending).

Bench times in CI (commit 6ff5e10, eight runs side by side and one by-hand model run for the first
62 minutes; wall seconds a run):

| bench | tt | ss_hot | ff_cold | what |
|---|---|---|---|---|
| `loop` | 4600 | 4186 | 5309 | band search, lane fixture, loop figures, precheck, 0.962 µs of the deck |
| `model` | 3415 | 3199 | 4043 | bands, header, F2 sweep (passes 1 and 2, the CM kicks, five flicker runs), Kvco, pump, front end and cm_cal, model |
| `tuning` / `stress` | 1641 / 336 | 1598 / 347 | 1760 / 393 | every band and the CM pull / stress alone at 125 °C |
| `pump` / `mmd` / `mmdq` | 376 / 170 / 59 | 352 / 181 / 56 | 389 / 252 / 55 | |
| `startup` (three temperatures) / `header` (and 125 °C) | 116–136 / 241–247 | 138–143 / 228–233 | 126–164 / 202–286 | |
| `pfd` (four temperatures) / `logic` | 13–14 / 141 | 13–16 | 13–14 | |

CI: 5582 s (93.0 min) on a clean clone: setup and pytest ~2 min (the reset test's two runs in it), the
benches 5310 s, the planted faults 169 s. The lock rows stand first in the locked limits and the
model's next, so the three loop and three model runs start at once; the loop at ff_cold (5309 s) is the
critical path. The same loop took 4398 s in the CI run of 1381908 on a machine with nothing else
running; the CI run of dd4bd1a, beside more by-hand runs, took 98 min (loop-bench-time on pending).

The loop bench's schedule: 0.72 µs after the release to lock, judged on the last 32 reference cycles
(from 0.51 µs), then a 100 ps reference step and 0.22 µs of record; the release preset (the divider's
first period cut short or made long by the model's pick for band search's residue) makes the lock fit.
The step is pinned at 5 ps (49 a cycle) with trap and `xtrtol = 7` (note "loop: the whole transistor
deck costs about three seconds a nanosecond"); the d_cosim outputs pass through digital buffers (note
"loop: d_cosim made every time point cost five times as much").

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
