# Vioquad

Vioquad is clock IP for a network switch chip on IHP SG13G2 at 1.2 V ± 5 %, −40 to 125 °C: a
4.00–4.15 GHz fractional-N charge-pump PLL from a 156.25 MHz reference, whose quadrature
divide-by-2 gives four phases at 2.000–2.075 GHz to each of the four lanes of a half-rate serial-link
macro. Its oscillator is a class-D/F2 LC core: a tailless NMOS pair with AC-coupled gates biased on
vg, on a centre-tapped coil whose halves couple at k 0.3, a 5-bit differential band bank, a
differential-mode varactor with an F_CM compensator, and a 5-bit common-mode bank that an automatic
calibration sets to hold the common-mode resonance at 2·f0 (F2). The class-D core is design C of the
note "vco: a class-D core on a coupled coil (k 0.3) -- three designs, measured with flicker", adopted
by design review R4-1 in place of the tail-biased core; its bench figures come with its first CI run.
Release 0.2 holds every block on transistors, the logic in SystemVerilog (sequencer, band search, lock
detector, calibration, registers, MASH) with its cocotb bench, the sampled loop model fitted at each
corner, benches at every corner for tuning, start-up, stress, the header, the pump, the divider, the
model and the whole loop, and a reset test of the logic in Icarus. The history of the release 0.2
close-out is in docs/notes/release-0.2-closeout-history.md.

## Block diagram

```
 refclk 156.25 MHz                                          coil (pi model, k 0.3, Q 10-12, not drawn)
   |    +-----+ up  +-------+ vctrl +-----+ vtune  +------------------------------+   |
   +--->| PFD |---->|  CP   |------>| LPF |------->| class-D VCO: pair, vg bias,  |<--+
   +--->|     |---->| +UGB  |       +-----+        | DM, CM banks, varactor, hdr  |
   |div +-----+ dn  | bleed |                      +--+-----------+-----------+---+
   |                +-------+                AC couple|  | tank p/n  |CM node    |
   |    +--------------------+  p[3:0]  +---------v--+-+   +-----v---+  +----v-----------------+
   +----| MMD 4x(2/3) 16..31 |<---------| MASH 1-1-1  |   | CML /2  |  | cal FE: CS buffer, pk |
        | CML cell 1, latches|  (div    | + N_int     |   | I/Q     |  | det, gain, StrongARM, |
        | p latched inside   |  clock)  +-------------+   +--+------+  | 6-bit I-DAC (off)     |
        +--------------------+   rtl/, d_cosim               |16 c2c    +-----------------------+
   bias: beta multiplier -> ib_cp, ib_cml, ib_hdr, ib_cal, vmid   v 4 lanes x 4 phases
```

## Two commands

```
make lock     # sets up .venv, runs the transistor loop at tt, draws plots/lock_tt.png, says if it locked
make test     # sets up .venv, runs pytest and `signoff run signoff/vioquad.toml`
```

Both set up everything on a fresh machine of this project's kind (`make setup`: a Python venv with
the pinned packages of `requirements.txt`). The project needs these tools on the machine:
`signoff`, the project's sign-off tool, of whose output only the last line, SIGNOFF PASS, is a
sign-off; ngspice 45 with its XSPICE code models and `ivlng` (d_cosim under Icarus); Icarus Verilog 13
(the `iverilog` beside ngspice; cocotb runs the logic bench on it); Yosys (the tests synthesise the
logic); and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the Debian packages it uses and
runs `make test`.

Other targets: `make tuning` (the tuning bench at tt and its plot), `make behavioural` (the loop on
ideal blocks, plots/lock_behavioural.png), `make time100` (100 ns of the whole deck, timed).

## Results

Source of every figure below: the CI run of commit b0e59db (`.ci/run` on a clean clone, 2026-12-22,
eight cores), on the tail-biased core, before the class-D core's adoption: exit 0 in 2726 s (45.4
min), pytest 126 passed, `signoff run` ending SIGNOFF OPEN (33 of 42 spec items met, the planted faults
4 of 4 caught, every miss on `signoff/pending`). The class-D core's figures replace them from its first
CI run. Bold figures miss their limit.

| row (limit) | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|
| lock (locked = 1), time after release, error in the judged window | 1, 0.422 µs (k_rel +2), +40.5 ppm | 1, 0.282 µs (k_rel 0), −10.2 ppm | 1, 0.474 µs (k_rel −1), +82.6 ppm | `loop` |
| step_agreement (≤ 20 %; the review's target 10) | 1.47 | 1.52 | 4.89 | `loop` |
| power (≤ 90 mW, tt) | 35.9 mW in lock (deck plus twelve lane buffers' measured power) | | | `loop` |
| bandwidth (1.5–3 MHz, over bands, window, ratios) | 1.70–2.19 | 1.76–2.17 | 1.72–2.30 | `model` |
| phase_margin (≥ 50°) | 51.5 | 51.4 | 50.2 | `model` |
| jitter, 10 kHz–40 MHz (≤ 1.5 ps; stretch 1.2) | 1.210 (stretch missed) | 0.811 | 1.151 | `model` (every source a spectrum with flicker; below) |
| osc_fom after calibration (≤ −172 dB) | −177.2 | −175.3 | −179.1 | `model` |
| FOM at 100 kHz (printed beside it) | −175.3 | −174.2 | −176.2 | `model` |
| cal_accuracy (≤ 1 dB) / cal_gain (stretch) | **1.02** / 0.71 | 0.85 / 0.04 | **1.44** / 1.30 | `model` |
| frac_spur (stretch ≤ −45 dBc) | −47.1 | −66.7 | −46.5 | `model` |
| ref_spur (≤ −42 dBc) | −46.1 | −48.3 | −44.1 | `pump` |
| osc_low (≤ 4.00 GHz) / osc_high (≥ 4.15 GHz) | 3.655 / 4.524 | 3.549 / 4.415 | 3.779 / 4.641 | `tuning` |
| band_overlap (≥ 0.333) | 0.733 | 0.625 | 0.765 | `tuning` |
| cm_pull (≤ 0.1667) | **0.217** | **0.190** | **0.270** | `tuning` |
| osc_stress (≤ 1.65 V) / at 125 °C, own | 1.478 / 1.417 | 1.365 / 1.395 | 1.613 / 1.483 | `tuning` / `stress` |
| varactor_feed_pole, own (≥ 20 MHz) | 40.8 | 37.7 | 49.1 | `tuning` |
| kvco_window, own (spread ≤ 1.353) | **1.356** | **1.774** | **1.368** | `tuning` |
| varactor_fcm_shift, own (< 1 LSB) | 0.669 | 0.631 | 0.789 | `tuning` |
| startup, own (0 fails at −40 / 27 / 125 °C) | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | `startup` |
| pfd_reset (150–250 ps) | 199.5 / 194.5 | 248 / 241.5 | 155 / 152 | `pfd` |
| pump_mismatch (≤ 5 %) / Icp·R1 (1.035–1.265 V) | 0.56 / 1.152 | 2.40 / 1.091 | 0.48 / 1.213 | `pfd` |
| pump_bleed (≥ 0.12 at −40 / 27 / 125 °C) / pump_curve, own (0) | 0.152–0.153 / 0 | 0.153–0.154 / 0 | 0.152 / 0 | `pfd` / `pump` |
| mmd_moduli (0 wrong) / mmd_power (≤ 5 mW) / mmdq_wrong, own | 0 / 2.48 / 0 | 0 / 2.14 / 0 | 0 / 2.91 / 0 | `mmd`, `mmdq` |
| header_pn, own (≤ −120 dBc/Hz) / at 125 °C | −151.5 / −157.0 | −148.5 / −148.5 | −149.6 / −139.8 | `header` |
| header_ready (≤ 5 µs) / overshoot (≤ 10 mV) | 2.40 µs / 0.007 mV | 2.74 / 0.006 | 2.00 / 0.018 | `header` |
| logic_tests (0 failures) | 0 of 17 | | | `logic` |
| the logic's reset test (no X or Z on any output of the top, reset to ready) | pass, 15 outputs on 78 325 refclk edges; its planted patch caught | | | pytest |
| planted faults (UP/DN swapped, reset delay removed, cm_cal ignoring the comparator, p latched on the wrong edge) | 4 of 4 caught | | | faults |
| quad, flow rows | release 1.0 | | | |

### Jitter by source

At the worst ratio (25.6 at tt and ff_cold, the MASH's largest), 10 kHz–40 MHz, in the CI run of
b0e59db on the tail-biased core (fs rms; each
source a spectrum from 1 kHz to 100 MHz through its closed-loop transfer, note "jitter: the loop's
other sources as spectra, 1 kHz-100 MHz with flicker (R3-1, jitter part)"):

| source | tt | ss_hot | ff_cold |
|---|---|---|---|
| pump (the bleed at full duty, flicker and a 10.5 MHz peak in it) | 616 | 732 | 503 |
| filter resistors R1, R3 and the varactor feed | 133 | 170 | 103 |
| oscillator with its header and gate bias (the F2 sweep's L(f) at the kept code) | 93 | 130 | 71 |
| dividers (the div edge's nodes, once per edge) | 98 | 135 | 80 |
| MASH through the measured pump curve | 1025 | 240 | 1024 |
| total | 1210 | 811 | 1151 |

The MASH's quantisation noise through the pump's curve leads at tt and ff_cold; the PFD's own timing
noise is not counted (jitter-pfd-noise on `signoff/pending`). The plots by source are listed below.

### The F2 sweep with flicker counted

On the tail-biased core, CI run of b0e59db. The `model` bench sweeps the 32 CM codes in the band that
band search picks at the corner (DM 14 / 10 / 20 at tt / ss_hot / ff_cold, the loop bench's own picks in
the same run), f0 held by vtune, and prints per code A_H2, L(100 kHz), L(1 MHz), the white part, the
1/f³ corner and K = df0/dv of each slow source ('# f2' lines of its log). L(f) is the white part from
the charge kicks (the drains' common half counted by a CM kick train) plus Σ K²·S_v(f)/(2f²) over one
pair device's gate (twice), the tail's gate, the gate and tail bias network (vg, vt, correlated) and
vddo (the class-D core has no tail). In that run:

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| A_H2 peak code / lowest L(1 MHz) / lowest L(100 kHz) | 16 / 23 / 16 | 8 / 18 / 6 | 24 / 26 / 26 |
| peak to lowest L(1 MHz), codes | 7 | 10 | 2 |
| A_H2 over the 32 codes, mV | 75.2–76.9 | 47.5–50.7 | 102.1–105.5 |
| kept code (the RTL's cm_cal on the front end's vpd) | 5 | 0 | 7 |
| L(100 kHz) / L(1 MHz) at the kept code, dBc/Hz | −96.2 / −118.7 | −94.5 / −115.9 | −97.4 / −121.2 |
| of which the white part at 1 MHz | −119.6 | −116.4 | −122.4 |
| L(100 kHz) without the bias network, kept code | −99.1 | −96.1 | −101.4 |
| K at the kept code, MHz/V: gate g1 / vg / vt / vddo | −66 / −131 / 22 / 13 | −52 / −106 / −30 / 21 | −83 / −129 / 52 / −32 |
| 1/f³ corner at the kept code | 118 kHz | 62 kHz | 194 kHz |

On that core the pair's gate bias vg was a PMOS follower of the core's replica behind an 8 MΩ / 20 pF
filter, and the tail bias vt reached the tail through 200 kΩ into 52 pF; both filters were bypassed
until the header's ready (note "The pair's gate bias from a filtered PMOS follower, the tail bias
through an RC"; before it, note "Release 0.2 close-out, parts 1-3: where it stood, as the README told
it"). L(1 MHz) lies within 0.4–1.2 dB of its white part and the A_H2 peak and both lowest-L codes lie
inside codes 4–27 at every corner. L(1 MHz) is flat within 0.25 dB over codes 16–31 at tt, so its lowest
code is a weak mark. The calibration does not yet find the optimum: vpd at the picked gain spans about
one DAC step over the 32 codes, so the kept code follows the search's direction (cal_accuracy 1.02 /
0.85 / 1.44 dB; part 3). The quiet bias costs CM pull at the top bands and through it a wider Kvco
window. The slow sources' K and the step size are argued in the note "The slow sources' K in the F2
sweep".

Plots: plots/f2_sweep_tt.png, f2_sweep_ss_hot.png, f2_sweep_ff_cold.png (A_H2, L(100 kHz) with and
without the bias network, L(1 MHz) against the CM code; the peak, the lowest L and the kept code
marked; drawn by `benches/plots.py f2` from the CI run's model.json), plots/tuning_tt.png and
tuning_ss_hot.png (tuning curves with the control window, by hand), plots/pn_sources_tt.png,
pn_sources_ss_hot.png and pn_sources_ff_cold.png (phase noise by source at the worst ratio, 1 kHz-100
MHz, drawn by `benches/plots.py pn` from the CI run of b0e59db's model runs), plots/pn_sources_start.png
(the same on the architecture's start values), plots/lock_tt.png, lock_ss_hot.png and lock_ff_cold.png
(the loop through the preset release, lock and the 100 ps step; drawn by `benches/plots.py lock` from
the CI run of 324b9bc's loop runs, whose deck and records the CI run of b0e59db repeats, with vctrl and
vtune; `make lock` redraws tt, now with vctrl only: vtune carries the core's 2 f0 ripple).

Only the last line of `signoff run signoff/vioquad.toml`, SIGNOFF PASS, is a sign-off. Release 0.2
ends SIGNOFF OPEN: every row not met, not yet run whole, or not built yet is listed, with its
measured figure and reason, in `signoff/pending`, which CI prints.

## Simulation cost

The loop deck is the architecture's (section "Verification"): bias, PFD (33 devices), pump, filter,
coil, the vco level (core, gate bias, three-slice varactor, header), the divider with its
restart (126 devices), the /2 with lane 0's four buffers on lane loads, the calibration front end's
input buffer (off), the MASH and the divider control in Icarus through d_cosim; the other twelve lane
buffers stand as the input load the bench measures on one of them, and power adds their measured
power and the front end's off current. 355 PSP devices with the tail-biased core (plan ~250; the
divider's 126 are mmd-device-budget on pending); the class-D core's count and times come with its
first CI run.

Bench times in CI (commit 324b9bc, the eight cores shared by signoff's own runs and nothing else;
wall seconds a run):

| bench | tt | ss_hot | ff_cold | what |
|---|---|---|---|---|
| `loop` | 1510 | 1355 | 1812 | band search, lane fixture, loop figures, precheck, 0.962 µs of the deck |
| `model` | 1342 | 1258 | 1607 | bands, header, F2 sweep (passes 1 and 2, the CM kicks, five flicker runs), Kvco, pump, front end and cm_cal, model |
| `tuning` / `stress` | 629 / 154 | 585 / 156 | 758 / 159 | every band and the CM pull / stress alone at 125 °C |
| `pump` / `mmd` / `mmdq` | 124 / 65 / 19 | 114 / 63 / 19 | 157 / 69 / 20 | |
| `startup` (three temperatures) / `header` (and 125 °C) | 56–71 / 89–95 | 53–73 / 89–90 | 58–82 / 93–113 | |
| `pfd` (four temperatures) / `logic` | 4–10 / 62 | 4–6 | 4–5 | |

CI: 1936 s (32.3 min) on a clean clone: setup and pytest ~1 min, the benches 1813 s, the planted
faults 86 s. The lock rows stand first in the locked limits and the model's next, so the three loop
and three model runs start at once; the loop at ff_cold (1812 s) is the critical path. Earlier CI runs
took 77–98 min with the same loop deck because by-hand runs shared the cores (the CI run of 6ff5e10:
loop 4600 / 4186 / 5309 s, 93.0 min). The CI run of b0e59db, beside two by-hand F2 sweeps for its first
40 minutes and with the model's new noise spectra (about 15 s a corner), took 2726 s (45.4 min): loop
2312 / 2162 / 2596 s, model 1765 / 1658 / 2083 s.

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
| `tests/` | pytest: measurement, model, RTL, logic (cocotb), the logic's reset, the coil's AC figures against its file's statement and the lock target; `tests/faults/` the planted faults (patches) |
| `signoff/` | `vioquad.toml` (cells, benches, own rows, faults), the locked `vioquad.limits.toml` and `vco_core.limits.toml`, `pending` |
| `docs/` | `review.md` (design-review findings and what shows each), `notes/` (design failures, cause and fix; the release 0.2 close-out's history) |
| `plots/` | tuning curves, F2 sweep, phase noise by source, lock transients |
