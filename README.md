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
loop, which locks at tt, ss_hot and ff_cold (at ff_cold without margin). The release 0.2 close-out is
under way: flicker counted in the F2 sweep (part 1), the CM range re-centred on the bands in use and
the class-D designs measured (part 2, open: the gate bias's noise still sets the phase noise), then a
calibration that finds the lowest phase noise, with every noise source in the jitter as a spectrum.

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

Every figure below is from "CI": `.ci/run` on a clean clone of commit 1381908 (2026-12-21, started
20:27 UTC, eight cores, beside a copy of shared/, HOME empty): exit 0 in 4642 s (77.4 min), pytest
116 passed, `signoff run` ending SIGNOFF OPEN (30 of 42 spec items met, the planted faults 4 of 4
caught, every miss on `signoff/pending`). Bold figures miss their limit.

| row (limit) | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|
| lock (locked = 1), time after release | 1, 0.480 µs (k_rel −4) | 1, 0.339 µs (k_rel +2) | 1, 0.365 µs (k_rel +1) | `loop` |
| step_agreement (≤ 20 %) | 4.32 | 16.18 | 19.84 | `loop` |
| power (≤ 90 mW, tt) | 35.6 mW in lock (deck plus twelve lane buffers' measured power) | | | `loop` |
| bandwidth (1.5–3 MHz, over bands, window, ratios) | 1.75–2.31 | 1.80–2.23 | 1.79–2.29 | `model` |
| phase_margin (≥ 50°) | 54.3 | 54.7 | 52.4 | `model` |
| jitter, 10 kHz–40 MHz (≤ 1.5 ps; stretch 1.2) | **1.687** | 0.824 | **1.780** | `model` (flicker counted: gate-bias noise, below) |
| osc_fom after calibration (≤ −172 dB) | **−156.0** | **−168.2** | **−154.5** | `model` (the white part alone −180.2 / −176.5 / −182.2) |
| FOM at 100 kHz (printed beside it) | −146.6 | −160.7 | −145.1 | `model` |
| cal_accuracy (≤ 1 dB) / cal_gain (stretch) | **1.99** / 4.74 | 0.06 / 8.61 | 0.43 / 6.64 | `model` |
| frac_spur (stretch ≤ −45 dBc) | −47.3 | −67.0 | −46.7 | `model` |
| ref_spur (≤ −42 dBc) | −45.6 | −47.9 | −43.3 | `pump` |
| osc_low (≤ 4.00 GHz) / osc_high (≥ 4.15 GHz) | 3.657 / 4.542 | 3.550 / 4.426 | 3.785 / 4.666 | `tuning` |
| band_overlap (≥ 0.333) | 0.743 | 0.624 | 0.779 | `tuning` |
| cm_pull (≤ 0.1667) | **0.202** | 0.148 | **0.285** | `tuning` |
| osc_stress (≤ 1.65 V) / at 125 °C, own | 1.451 / 1.413 | 1.342 / 1.376 | 1.549 / 1.437 | `tuning` / `stress` |
| varactor_feed_pole, own (≥ 20 MHz) | 63.5 | 62.6 | 71.1 | `tuning` |
| kvco_window, own (spread ≤ 1.353) | 1.333 | **1.385** | **1.395** | `tuning` |
| varactor_fcm_shift, own (< 1 LSB) | **1.70** | **1.35** | **2.01** | `tuning` |
| startup, own (0 fails at −40 / 27 / 125 °C) | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | `startup` |
| pfd_reset (150–250 ps) | 199.5 / 194.5 | 248 / 241.5 | 155 / 152 | `pfd` |
| pump_mismatch (≤ 5 %) / Icp·R1 (1.035–1.265 V) | 0.56 / 1.152 | 2.40 / 1.091 | 0.48 / 1.213 | `pfd` |
| pump_bleed (≥ 0.12 at −40 / 27 / 125 °C) / pump_curve, own (0) | 0.152–0.154 / 0 | 0.152–0.154 / 0 | 0.152–0.154 / 0 | `pfd` / `pump` |
| mmd_moduli (0 wrong) / mmd_power (≤ 5 mW) / mmdq_wrong, own | 0 / 2.48 / 0 | 0 / 2.14 / 0 | 0 / 2.91 / 0 | `mmd`, `mmdq` |
| header_pn, own (≤ −120 dBc/Hz) / at 125 °C | −151.7 / −149.8 | −161.9 / −161.9 | −152.4 / −139.4 | `header` |
| header_ready (≤ 5 µs) / overshoot (≤ 10 mV) | 2.40 µs / 0.007 mV | 2.74 / 0.006 | 2.00 / 0.018 | `header` |
| logic_tests (0 failures) | 0 of 17 | | | `logic` |
| planted faults (UP/DN swapped, reset delay removed, cm_cal ignoring the comparator, p latched on the wrong edge) | 4 of 4 caught | | | faults |
| quad, flow rows | release 1.0 | | | |

### The F2 sweep with flicker counted

The `model` bench sweeps the 32 CM codes in the band that band search picks at the corner (DM 15 /
10 / 20 at tt / ss_hot / ff_cold, the loop bench's own picks in the same run), f0 held by vtune, and
prints per code A_H2, L(100 kHz), L(1 MHz), the white part, the 1/f³ corner and K = df0/dv of each slow
source ('# f2' lines of its log). L(f) is the white part from the charge kicks (the drains' common half
counted by a CM kick train, which lowered it 0.2–3.3 dB over the codes and corners) plus Σ K²·S_v(f)/(2f²) over one pair device's
gate (twice), the tail's gate, the gate and tail bias network (vg, vt, correlated) and vddo. In CI:

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| A_H2 peak code / lowest L(1 MHz) / lowest L(100 kHz) | 30 / 31 / 31 | 24 / 30 / 31 | 31 / 28 / 28 |
| peak to lowest L, codes (1 MHz / 100 kHz) | 1 / 1 | 6 / 7 | 3 / 3 |
| kept code (the RTL's cm_cal on the front end's vpd) | 24 | 31 | 31 |
| L(100 kHz) / L(1 MHz) at the kept code, dBc/Hz | −66.5 / −95.8 | −79.9 / −107.7 | −65.4 / −94.8 |
| of which the white part at 1 MHz | −120.0 | −115.7 | −122.5 |
| L(100 kHz) without the bias network, kept code | −99.6 | −95.3 | −102.0 |
| K at the kept code, MHz/V: gate g1 / vg / vt / vddo | −59 / −120 / −1 / 16 | −32 / −63 / −107 / −8 | −60 / −126 / 31 / 5 |

The pair's and the tail's own flicker add only 0.4–0.5 dB to the white part at 100 kHz at the kept
codes, and the 1/f³ corner there is 82 MHz (tt), 32 MHz (ss_hot) and above 100 MHz (ff_cold): the gate and
tail bias (vco_gbias: a 0.28 µm² diode and small replica devices, vt's noise reaching vg amplified)
puts 191 nV/√Hz on vg at 1 MHz (tt), and through K_vg it sets L at every code, falling toward the top
codes as K_vg shrinks. That costs osc_fom at every corner, the jitter at tt and ff_cold and cal_accuracy
at tt (note "The pair's gate and tail bias sets the oscillator's phase noise"; an RC filter on vg and vt, measured on the noise alone,
brings L(1 MHz) within 0.3 dB of the white part). The quiet gate bias comes with the class-D core
(release 0.2 close-out, part 2; gate-bias-noise on `signoff/pending`). The slow sources' K and the
step size are argued in the note "The slow sources' K in the F2 sweep".

Plots: plots/f2_sweep_tt.png, f2_sweep_ss_hot.png, f2_sweep_ff_cold.png (A_H2, L(100 kHz) with and
without the bias network, L(1 MHz) against the CM code; the peak, the lowest L and the kept code
marked; drawn by `benches/plots.py f2` from the CI run's model.json), plots/tuning_tt.png and
tuning_ss_hot.png (tuning curves with the control window, by hand), plots/pn_sources_tt.png (phase
noise by source on the architecture's start values), plots/lock_tt.png, lock_ss_hot.png and
lock_ff_cold.png (the loop through the preset release, lock and the 100 ps step; by hand at commit
2c19191 with the same blocks and bench; `make lock` redraws tt).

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

Bench times in CI (commit 1381908, eight runs side by side; wall seconds a run):

| bench | tt | ss_hot | ff_cold | what |
|---|---|---|---|---|
| `loop` | 3694 | 3510 | 4398 | band search, lane fixture, loop figures, precheck, 0.962 µs of the deck (3.20–3.6 s a simulated ns) |
| `model` | 2976 | 2748 | 3470 | bands, header, F2 sweep (passes 1 and 2, the CM kicks, five flicker runs: 2150–2620 s), Kvco, pump, front end and cm_cal, model |
| `tuning` / `stress` | 1398 / 334 | 1325 / 339 | 1593 / 345 | every band and the CM pull / stress alone at 125 °C |
| `pump` / `mmd` / `mmdq` | 220 / 171 / 52 | 210 / 174 / 48 | 408 / 168 / 51 | |
| `startup` (three temperatures) / `header` (and 125 °C) | 94–116 / 184–194 | 102–122 / 175–178 | 114–134 / 188–217 | |
| `pfd` (four temperatures) / `logic` | 8–12 / 148 | 9–14 | 10–13 | |

CI: 4642 s (77.4 min) on a clean clone, within its 90 minutes: setup and pytest ~1 min, the benches
4385 s, the planted faults 189 s. The lock rows stand first in the locked limits and the model's next,
so the three loop and three model runs start at once; the loop at ff_cold (4398 s) is the critical
path, and the other benches fill the two free slots and those the model runs leave after 46–58 min.

The loop bench's schedule: 0.72 µs after the release to lock, judged on the last 32 reference cycles
(from 0.51 µs), then a 100 ps reference step and 0.22 µs of record; the release preset (the divider's
first period cut short or made long by the model's pick for band search's residue) makes the lock fit.
The step is pinned at 5 ps (49 a cycle) with trap and `xtrtol = 7` (docs/notes/loop-sim-cost.md); the
d_cosim outputs pass through digital buffers (docs/notes/loop-dcosim-iterations.md).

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
