# Vioquad

Vioquad is clock IP for a network switch chip on IHP SG13G2 at 1.2 V ± 5 %, −40 to 125 °C: a
4.00–4.15 GHz fractional-N charge-pump PLL from a 156.25 MHz reference, whose quadrature
divide-by-2 gives four phases at 2.000–2.075 GHz to each of the four lanes of a half-rate serial-link
macro. Its oscillator is a class-D/F2 LC core: a tailless NMOS pair with AC-coupled gates biased on
vg, on a centre-tapped coil whose halves couple at k 0.3, a 5-bit differential band bank, a
differential-mode varactor with an F_CM compensator, and a 5-bit common-mode bank that an automatic
calibration sets to hold the common-mode resonance at 2·f0 (F2). The class-D core is design C of the
note "vco: a class-D core on a coupled coil (k 0.3) -- three designs, measured with flicker", adopted
by design review R4-1 in place of the tail-biased core (whose last figures are in note "vco: the
tail-biased core leaves blocks/ (where its last figures stand)").
Release 0.2 holds every block on transistors, the logic in SystemVerilog (sequencer, band search, lock
detector, calibration, registers, MASH) with its cocotb bench, the sampled loop model fitted at each
corner, benches at every corner for tuning, start-up, stress, the header, the pump, the divider, the
model and the whole loop, and a reset test of the logic in Icarus. The history of the release 0.2
close-out is in note "Release 0.2 close-out, parts 1-3: where it stood, as the README told it".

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
make test     # sets up .venv, draws the core, runs pytest, `signoff run signoff/vco_core.toml` and `signoff run signoff/vioquad.toml`
```

Both set up everything on a fresh machine of this project's kind (`make setup`: a Python venv with
the pinned packages of `requirements.txt`). The project needs these tools on the machine:
`signoff`, the project's sign-off tool, of whose output only the last line, SIGNOFF PASS, is a
sign-off; ngspice 45 with its XSPICE code models and `ivlng` (d_cosim under Icarus); Icarus Verilog 13
(the `iverilog` beside ngspice; cocotb runs the logic bench on it); Yosys (the tests synthesise the
logic); the klayout module of `/usr/bin/python3` (the layout script and its PNG; signoff's decks use the
same); and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the Debian packages it uses, runs
`make layout` and then `make test`.

Other targets: `make tuning` (the tuning bench at tt and its plot), `make behavioural` (the loop on
ideal blocks, plots/lock_behavioural.png), `make time100` (100 ns of the whole deck, timed).

## Results

Source of every figure below: "CI" is `.ci/run` on a clean clone beside a copy of the shared folder,
eight cores, HOME empty, nothing else running. The class-D core's first CI run was on commit 2ebfb16
(2026-12-22, 36.2 min, pytest 143 passed, SIGNOFF FAIL: the loop at ff_cold did not lock in the
0.72 µs its bench then gave it, the start-up bench stopped on one operating point at ss −40 °C, and
vg_offset needed its `as_printed`); commit 1609c93 gives the loop 1.05 µs and the operating point
one more method, and its CI run (2026-12-22, started 23:35 UTC: exit 0 in 42.9 min, pytest 143
passed, SIGNOFF OPEN, 34 of 46 spec items met, the planted faults 4 of 4 caught). Release 0.2 close-out,
part 5 (the pump's replica loop and its charge curve) was run by the CI run of 88c573c (2026-12-23,
started 03:31 UTC: exit 0 in 45.6 min, pytest 147 passed, SIGNOFF OPEN, 38 of 50 spec items met, the
planted faults 4 of 4 caught): it is the source of the loop, pump, pfd and model figures below
(the F2 sweep's read 4 ns there; its figures are from the CI runs of 2ebfb16 and 1609c93, whose 2 ns
reads the project keeps); the oscillator's benches (tuning, stress, start-up, header, gbias) are from the CI run of 2ebfb16, whose
circuits later commits keep. The calibration's climb
(release 0.2 close-out, part 3) was run by the CI run of 1b6a75a (2026-12-23, started 04:19 UTC: exit 0
in 52.3 min with a helper's crossing runs on the machine for half of it, pytest 147 passed, SIGNOFF
OPEN, 39 of 50 spec items met, the planted faults 4 of 4 caught): the calibration and FOM rows and the
F2 table's climb rows are from it. The CI run of 7b8ae17 (2026-12-23, started 06:53 UTC: exit 0 in 52.4
min, pytest 147 passed, SIGNOFF OPEN, 39 of 50 spec items met, the planted faults 4 of 4 caught) runs the
pump with its idle buffer's NMOS tail x4/3 (note "pump: the idle buffer A2 had no loop gain at ff
silicon, 125 C, 1.14 V with DN held on at 0.9 V"). The CI run of 710ba61 (2026-12-24, started 06:40 UTC:
exit 0 in 61.8 min, pytest 162 passed, SIGNOFF OPEN, 40 of 51 spec items met, the planted faults 4 of 4
caught) runs the divider with its tails sized for the bias line's lowest unit (note "mmd: the divider
stopped at ss silicon, -40 C, 1.14 V on the bias block's line"): the lock, step, power, jitter and divider
rows are from it; the pump's, the model's other and the calibration's figures are from the runs named. Bold figures miss their limit;
every miss is on `signoff/pending` with its reason.

| row (limit) | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|
| lock (locked = 1), time after release, error in the judged window (the time is where the criteria first hold; at tt and ss_hot the phase still walks there, in the slow tail of the filter's 86 kHz zero); CI run of 710ba61 | 1, 0.333 µs (k_rel −2, band 14), +83.5 ppm | 1, 0.403 µs (k_rel −1, band 10), +97.8 ppm | 1, 0.589 µs (k_rel +3, band 18), −63.5 ppm | `loop` |
| step_agreement (≤ 20 %; the review's target 10), CI run of 710ba61 | 2.19 | 1.61 | 1.52 | `loop` |
| power (≤ 90 mW, tt), CI run of 710ba61 | 40.7 mW in lock (deck plus twelve lane buffers' measured power) | | | `loop` |
| bandwidth (1.5–3 MHz, over bands, window, ratios) | 1.90–2.24 | 1.90–2.17 | 1.82–2.26 | `model` |
| phase_margin (≥ 50°; the plan's 52 in the sampled model) | 54.0 | 52.9 | 54.4 | `model` |
| jitter, 10 kHz–40 MHz (≤ 1.5 ps; stretch 1.2), CI run of 710ba61 | 0.677 | 0.845 | 0.546 | `model` (every source a spectrum with flicker; below) |
| mash_fold, own (≤ 1.2: the MASH term through the measured pump curve over the same through a straight one) | 1.00 (211 / 211 fs) | 1.02 (193 / 188) | 1.01 (215 / 213) | `model` |
| osc_fom at 1 MHz after calibration (≤ −172 dB; CI run of 1b6a75a) | −179.3 | −177.6 | −181.2 | `model` |
| FOM at 100 kHz (printed beside it; CI run of 1b6a75a) | −178.9 | −177.3 | −180.7 | `model` |
| cal_accuracy (≤ 1 dB) / cal_gain (stretch), CI run of 1b6a75a (cm_cal's climb to the low edge of A_H2's plateau) | 0.12 / 2.70 | 0.15 / 3.54 | 0.44 / 2.33 | `model` |
| f2_repeat, own (≤ 0.15 dB; code 16 read twice, L(1 MHz)) | **0.333** | 0.071 | 0.093 | `model` |
| frac_spur (stretch ≤ −45 dBc) | −70.5 | −71.3 | −70.6 | `model` |
| ref_spur (≤ −42 dBc) | −46.8 | −49.3 | −45.4 | `pump` |
| pump_dn_pm / pump_local_pm, own (≥ 60°: the DN replica loop / the smallest of the pump's three local loops, every static state, vctrl 0.3–0.9 V) | 71.9 / 71.6 | 76.7 / 76.5 | 65.9 / 65.9 | `pump` |
| pump_curve_bend, own (≤ 1 %: the charge curves' local slope against their fit over the MASH span) | 0.25 | 0.37 | 0.24 | `pump` |
| osc_low (≤ 4.00 GHz) / osc_high (≥ 4.15 GHz) | 3.650 / 4.470 | 3.539 / 4.391 | 3.763 / 4.547 | `tuning` |
| band_overlap (≥ 0.333) | 0.767 | 0.731 | 0.798 | `tuning` |
| cm_pull (≤ 0.1667) | 0.126 | **0.207** | 0.134 | `tuning` |
| osc_stress (≤ 1.65 V) / at 125 °C, own | 1.495 / 1.436 | 1.444 / 1.392 | 1.582 / 1.533 | `tuning` / `stress` |
| varactor_feed_pole, own (≥ 20 MHz) | 26.6 | 27.5 | 31.0 | `tuning` |
| kvco_window, own (spread ≤ 1.353) | 1.277 | 1.316 | **1.375** | `tuning` |
| varactor_fcm_shift, own (< 1 LSB) | 0.216 | 0.200 | 0.328 | `tuning` |
| startup, own (0 fails at −40 / 27 / 125 °C) | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | `startup` |
| vg_offset, own (≤ 5 mV at the pair's gate current, −40 / 27 / 125 °C) | 0.002 / 0.001 / 0.001 | 0.001 / 0.002 / 0.002 | 0 / 0.002 / 0.004 | `gbias` |
| the pair's gate current into vg (nA, −40 / 27 / 125 °C) | −26.7 / −12.6 / −13.5 | −18.5 / −16.7 / −27.8 | −3.2 / −23.9 / −40.7 | `gbias` |
| vg_noise at 100 kHz / 1 MHz, own (≤ 2 / ≤ 1 nV/√Hz) | **2.33** / **1.29** | **2.84** / **1.67** | 2.02 / **1.03** | `gbias` |
| pfd_reset (150–250 ps) | 196 | 244.5 | 152.5 | `pfd` |
| pump_mismatch (≤ 5 %) / Icp·R1 (1.035–1.265 V) | 0.56 / 1.152 | 2.40 / 1.091 | 0.48 / 1.213 | `pfd` |
| mmd_moduli (0 wrong) / mmd_power (≤ 5 mW), CI run of 710ba61 | 0 / 3.28 | 0 / 2.67 | 0 / 3.83 | `mmd` |
| mmd_drains_cold, own (0 wrong: the divider on the drains and on bias's ib_cml line with the /2 on it, −40 °C) / the first cell's swing, CI run of 710ba61 | 0 / 0.51 V | 0 / 0.40 V | 0 / 0.63 V | `mmdd` |
| header_pn, own (≤ −120 dBc/Hz) / K_vddo (MHz/V) | −140.6 / −67 | −142.3 / −36 | −140.8 / −81 | `header` |
| header_ready (≤ 5 µs) / overshoot (≤ 10 mV) | 2.40 µs / 0.007 mV | 2.74 / 0.005 | 2.00 / 0.018 | `header` |
| logic_tests (0 failures) | 0 | | | `logic` |
| the logic's reset test (no X or Z on any output of the top, reset to ready) | pass; its planted patch caught | | | pytest |
| planted faults (UP/DN swapped, reset delay removed, cm_cal ignoring the comparator, p latched on the wrong edge) | 4 of 4 caught | | | faults |
| quad rows (spacing ≤ 3°, duty 50 ± 2 %) | as built, the /2 and its lane buffers fail quad_spacing over mismatch at tt, and duty_high on a mismatch sample (a by-hand run outside this repository's benches, its conditions on `signoff/pending`); the quad bench that judges them over 30 samples is release 1.0 | | | |
| flow rows | release 1.0 | | | |

The class-D core (note "vco: a class-D core on a coupled coil (k 0.3) -- three designs, measured with
flicker", design C; the repairs of this part in notes "vco gbias: the class-D pair's gate bias and its
gate current", "vco: the varactor under the class-D swing", "vco: the class-D core's CM bank -- range and
f0 pull", "loop: the filter lost its phase margin on the class-D core's varactor node") draws 18.3–21.2 mW
with its header and gate bias (the F2 sweep's P at the kept code; 19.9 / 18.3 / 21.2 mW at the climb's
codes, CI run of 1b6a75a), of which the gate bias's OTA ~3 mW.

### Jitter by source

At the worst ratio (25.6), 10 kHz–40 MHz, in the CI run of 88c573c (fs rms; each source a spectrum from
1 kHz to 100 MHz through its closed-loop transfer, note "jitter: the loop's other sources as spectra,
1 kHz-100 MHz with flicker (R3-1, jitter part)"; plots/pn_sources_*.png are drawn from the CI run of
1b6a75a, the same but for the oscillator's term at the climb's kept codes); the CI run of 2ebfb16, before
part 5, in brackets:

| source | tt | ss_hot | ff_cold |
|---|---|---|---|
| pump (the bleed at full duty, flicker; by device group below) | 623 (583) | 793 (707) | 487 (466) |
| filter resistors R1, R3 and the varactor feed | 142 (142) | 182 (182) | 110 (110) |
| oscillator with its header and gate bias (the F2 sweep's L(f) at the kept code; 35 / 48 / 29 at the kept codes of the CI run of 1b6a75a) | 49 (49) | 67 (67) | 38 (38) |
| dividers (the div edge's nodes, once per edge); first the CI run of 710ba61, the divider's tails sized for the bias line's lowest unit | 63; 93 (93) | 95; 131 (131) | 50; 75 (75) |
| MASH through the measured pump curve | 211 (956) | 193 (208) | 215 (928) |
| MASH through a straight curve of the same slope and lock offset | 211 | 188 | 213 |
| total | 681 (1133) | 849 (773) | 550 (1048) |

Part 5 straightened the pump's charge curves to within 0.25 / 0.37 / 0.24 % of their slope over the
MASH's span (row pump_curve_bend): the 0.6 V curve had stepped by 8 %, the DN replica loop ringing
through the sweep, the idle node drooping in a lone UP pulse, and UP's switch edge (note "pump: the
charge curve's bend at 0.6 V was the DN loop ringing through the sweep; the idle node and UP's switch
edge bent the rest"), so the MASH term is now its straight-curve figure (row mash_fold). The DN loop's
repair (66-77° at every corner and state, rows pump_dn_pm and pump_local_pm) raised the pump's in-band
noise (pump-dn-loop-noise on `signoff/pending`), and the pump now leads at every corner, against the
plan's 230 / 260 fs (pump-noise-budget). Its cycle-averaged output noise by device group, the `pump`
bench in the CI run of 88c573c (the states' tables in note "pump: its in-band noise by state and device
group"):

| group (cycle average, pA/rtHz at 100 kHz / 1 MHz; share of the power at 1 MHz) | tt | ss_hot | ff_cold |
|---|---|---|---|
| UP source MP | 2.95 / 2.22 (14 %) | 2.85 / 2.24 (12 %) | 3.02 / 2.20 (16 %) |
| pg's drivers: MR, A1, vref divider, trims | 4.57 / 3.52 (36 %) | 4.64 / 4.06 (40 %) | 4.54 / 3.31 (36 %) |
| R_V | 0.75 / 0.77 (2 %) | 0.81 / 0.94 (2 %) | 0.71 / 0.70 (2 %) |
| DN sink MN | 0.68 / 0.64 (1 %) | 0.70 / 0.68 (1 %) | 0.63 / 0.58 (1 %) |
| bleed XBL | 1.56 / 1.45 (6 %) | 1.45 / 1.36 (5 %) | 1.64 / 1.51 (8 %) |
| ng's drivers: replica, A3, R_Z, R_L, C_L | 4.29 / 3.70 (40 %) | 4.59 / 4.02 (39 %) | 4.05 / 3.36 (37 %) |
| idle buffer A2, CI | 0.01 / 0.03 (0 %) | 0.01 / 0.04 (0 %) | 0.01 / 0.02 (0 %) |
| steering switches | 0.35 / 0.11 (0 %) | 0.42 / 0.14 (0 %) | 0.29 / 0.09 (0 %) |
| hold gate | 0.00 / 0.00 (0 %) | 0.03 / 0.03 (0 %) | 0.00 / 0.00 (0 %) |
| bias line (bench's diode) | 0.06 / 0.03 (0 %) | 0.07 / 0.04 (0 %) | 0.05 / 0.02 (0 %) |
| total | 7.18 / 5.84 | 7.36 / 6.39 | 7.06 / 5.49 |

The PFD's own timing noise is not counted (jitter-pfd-noise on `signoff/pending`).

### The F2 sweep with flicker counted

The `model` bench sweeps the 32 CM codes in the band that band search picks (DM 14 / 10 / 18 at tt /
ss_hot / ff_cold), f0 held by vtune, and prints per code A_H2, L(100 kHz), L(1 MHz), the white part, the
1/f³ corner and K = df0/dv of each slow source: one pair device's gate (twice), the gate bias vg, and
vddo. In the CI run of 2ebfb16:

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| A_H2's maximum / lowest L(1 MHz) / lowest L(100 kHz), code | 20 / 1 / 1 | 12 / 2 / 0 | 24 / 0 / 0 |
| kept code (the RTL's cm_cal on the front end's vpd; CI run of 2ebfb16, the first trip) | 31 | 25 | 31 |
| kept code with the climb (CI run of 1b6a75a, the same sweep): code, DAC level, gain | 2, 35, 3 | 0, 9, 3 | 1, 37, 2 |
| kept to lowest L(1 MHz): codes, dB / to lowest L(100 kHz): codes, dB (CI run of 2ebfb16) | 30, 2.83 / 30, 6.82 | 23, 2.88 / 25, 6.29 | 31, 2.78 / 31, 6.33 |
| the same with the climb (CI run of 1b6a75a) | 1, 0.12 / 1, 0.35 | 2, 0.15 / 0, 0 | 1, 0.44 / 1, 0.51 |
| A_H2 over the 32 codes, mV | 87.1–90.6 | 61.0–63.2 | 110.8–115.3 |
| L(100 kHz) / L(1 MHz) at the kept code, dBc/Hz | −98.9 / −124.3 | −96.8 / −121.6 | −101.0 / −126.5 |
| lowest L(100 kHz) / L(1 MHz), dBc/Hz | −105.8 / −127.1 | −103.1 / −124.5 | −107.4 / −129.3 |
| K at the kept code, MHz/V: gate g1 / vg / vddo | −195 / −390 / −54 | −203 / −394 / −53 | −176 / −343 / −76 |
| the same at the climb's kept code (CI run of 1b6a75a) | −40 / −65 / −78 | −31 / −61 / −76 | −32 / −68 / −83 |
| 1/f³ corner at the kept code (2ebfb16 / 1b6a75a) | 1.38 MHz / 66 kHz | 0.90 MHz / 53 kHz | 0.91 MHz / 82 kHz |
| code 16 read twice: L(1 MHz) / L(100 kHz) repeat, dB | 0.33 / 0.74 | 0.07 / 0.40 | 0.09 / 0.17 |

A_H2 has its maximum inside codes 4–27 at every corner now, but on this core L falls toward the range's
low end at both offsets, where K_vg is smallest: the CM resonance that maximizes A_H2 does not set the
lowest noise here, against the architecture's reading of design C (L flat within 0.2 dB over codes 16–27
and lowest beside the A_H2 maximum). The calibration keeps the top codes (the search's direction, as on
the tail core: cal-dac-resolution), where K_vg is −340 to −390 MHz/V and the gate bias's noise (vg_noise
rows) and the pair's flicker lift L(1 MHz) 3.3 dB above its white part at tt. Part 3 of the close-out
gives rtl/cm_cal.sv a climb: after the first trip at DAC level L_top it steps the DAC one level lower
and tries the codes upward from 0, keeping the first that trips, the low edge of A_H2's plateau (note
"cm_cal on the class-D core: the first trip lands anywhere on A_H2's flat top"). In the CI run of
1b6a75a it keeps codes 2 / 0 / 1, 0.12 / 0.15 / 0.44 dB above the lowest L(1 MHz). At ss_hot one LSB is
4.2 mV of A_H2, more than its span over the codes, so there the climb reaches code 0 whatever A_H2
does. The architecture's cal_dac rule (LSB at most 1/3 of the vpd drop from the best code to a code 1 dB
worse in L(100 kHz)) reads 1.07 / 2.58 / 0.71 on that run's records; three front-end attempts by hand
read at best 1.07 / 1.05 / 0.71, none under 1/3 (cal-dac-resolution, with the attempts).

Plots (drawn by `benches/plots.py`; the F2 and phase-noise plots from the CI run of 1b6a75a, the lock plots
from the CI run of 88c573c, the tuning plots from the CI run of 2ebfb16): plots/f2_sweep_tt.png, f2_sweep_ss_hot.png,
f2_sweep_ff_cold.png (A_H2, L(100 kHz) with and without the bias network, L(1 MHz) against the CM code; the
maximum, the lowest L and the kept code marked), plots/tuning_tt.png, tuning_ss_hot.png and
tuning_ff_cold.png (every band's tuning curve), plots/pn_sources_tt.png, pn_sources_ss_hot.png and
pn_sources_ff_cold.png (phase noise by source at the worst ratio, 1 kHz-100 MHz),
plots/pn_sources_start.png (the architecture's start values), plots/lock_tt.png, lock_ss_hot.png and
lock_ff_cold.png (vctrl and the divider's phase through the preset release, lock and the 100 ps step;
drawn from the CI run of 1609c93's loop runs), plots/classd_C_f2.png (design C before its repairs, by hand).

Only the last line of `signoff run signoff/vioquad.toml`, SIGNOFF PASS, is a sign-off. Release 0.2
ends SIGNOFF OPEN: every row not met, not yet run whole, or not built yet is listed, with its
measured figure and reason, in `signoff/pending`, which CI prints.

## Release 0.3: the drawn core (begun)

`layout/vco_core.py` draws `vco_core` (the pair, the DM and CM banks and their switches) from the kit's own
PCells with its wiring, on the machine's klayout module (`make layout`, which also writes Magic's extraction
with its fingers merged, `layout/pex_merge.py`). `signoff run signoff/vco_core.toml` signs the drawn core off
on its own: drc, lvs and pex with the kit's decks, and the `tank` bench (`benches/tank.py`: the two outer
bands at both ends of vtune, CM code 16, on the extraction with the coil, varactor, header and gate bias as
the bench's schematics) for the row drawn_cover. By hand on commit 60e030d's circuits (2026-12-23,
build/signoff/vco_core): SIGNOFF PASS, 69 devices and 15 ports matched, 56 434 um2, 979.5 fF of wiring in all. The CI run of d43af45 (2026-12-23, started 09:15 UTC: exit 0 in 46.7 min, pytest 154 passed) ran it too: SIGNOFF PASS for vco_core, then SIGNOFF OPEN for vioquad with 39 of 50 spec items met and the planted faults 4 of 4 caught.
The layout's floorplan and its reasons are in the script's opening; plots/vco_core_layout.png is drawn from
the GDS by `layout/png.py`.

| figure (tank bench; MHz unless named) | tt, schematic / drawn | ss_hot | ff_cold |
|---|---|---|---|
| DM 31 (lowest band) at vtune 0.3 V | 3650.1 / 3653.3 | 3539.6 / 3540.1 | 3763.4 / 3768.3 |
| DM 0 (highest band) at vtune 0.9 V | 4492.7 / 4457.4 | 4411.4 / 4374.2 | 4575.1 / 4541.5 |
| drawn_cover (>= 0) | 342.7 / 307.4 | 261.4 / 224.2 | 236.6 / 231.7 |
| la / lb wiring (pex; of it to vss) | 253 / 261 fF (202 / 200) | | |
| the banks' bottom plates (pex) | na4 36, nb4 34, nc4 46 fF | | |

The schematic column is the same bench by hand on the CI run's header and the schematics (build/tank/ci_*).
Notes "vco layout: la and lb carry ~255 fF of wiring; the top band loses 34-37 MHz, the bottom band none"
and "pex: Magic's one-finger devices read 0.8 fF a finger more drain capacitance in the kit's model" give the
causes. `signoff/vioquad.toml` still simulates the core's schematic. The whole sign-off's benches by hand on
the extracted core (build/lay/vioquad_ext.toml, 2026-12-23) met 31 of 50 items: the wiring breaks cm_pull
(0.274 / 0.236 / 0.236 against 0.1667) and kvco_window at ss_hot (1.513 against 1.353), and the gbias and
model benches stop on the merged netlist's device names. The figures and the next steps are on
`signoff/pending` (layout-vco), as is the table of F_CM, A_H2, phase noise and Kvco, schematic against drawn.

## Simulation cost

The loop deck is the architecture's (section "Verification"): bias, PFD (33 devices), pump, filter,
coil, the vco level (core, gate bias, three-slice varactor, header), the divider with its
restart (126 devices), the /2 with lane 0's four buffers on lane loads, the calibration front end's
input buffer (off), the MASH and the divider control in Icarus through d_cosim; the other twelve lane
buffers stand as the input load the bench measures on one of them, and power adds their measured
power and the front end's off current. About 353 PSP devices with the class-D core by the same count as
the tail-biased core's 355 (the core +4, its gate bias -7, the varactor +1; plan ~250; the divider's 126 are
mmd-device-budget on pending).

Bench times in the CI run of 1609c93 (the eight cores shared by signoff's own runs and nothing else; wall
seconds a run):

| bench | tt | ss_hot | ff_cold | what |
|---|---|---|---|---|
| `loop` | 2258 | 1871 | 2471 | band search, lane fixture, loop figures, precheck, 1.295 µs of the deck |
| `model` | 1561 | 1320 | 1785 | bands, header, F2 sweep (passes 1 and 2, the CM kicks, four flicker runs, code 16 read again), Kvco, pump, front end and cm_cal, model |
| `tuning` / `stress` | 802 / 152 | 660 / 147 | 910 / 163 | every band and the CM pull / stress alone at 125 °C |
| `pump` / `mmd` / `mmdq` | 145 / 59 / 17 | 122 / 57 / 18 | 169 / 62 / 18 | |
| `startup` (three temperatures) / `header` (and 125 °C) / `gbias` (four runs) | 65–91 / 86–100 | 65–111 / 80–81 | 69–88 / 91–119 | `gbias` 89–129 s a run |
| `pfd` (four temperatures) / `logic` | 3–5 / 50 | 4–5 | 3–5 | |

CI: 42.9 min on a clean clone; the loop at ff_cold (2471 s) is the critical path. In the CI run of 710ba61 (61.8 min)
the same benches ran 1.2-2.2× slower than in this table (`loop` 2989 / 2537 / 3355 s, `model` 2150 / 1819 / 2424,
`pump` 312 / 286 / 316, `mmd` 81 / 67 / 76), and the `mmdd` bench (the divider on the drains, 200 ns, at −40 °C)
took 632 / 545 / 667 s; 100 ns of the loop deck cost 1.91 s on the divider of 4dcfc88 and 1.92 s on the
resized one, run side by side (`make time100`, build/x34/t100_*), so the divider's tails did not slow the loop. Since release 0.3 `make test` also runs `signoff/vco_core.toml` before it: drc, lvs and pex in ~15 s and the `tank` bench's three corners side by side in 117-147 s (on the merged extraction, 20-22 s a point; by hand and in the CI run of 322e566). The loop's deck grew from
0.962 to 1.295 µs: the class-D filter's zero (86 kHz) settles slower, and the bench now gives the loop
1.05 µs after release to lock (the CI run of 2ebfb16, with 0.72 µs, left ff_cold 400 ppm off).

The loop bench's schedule: 1.05 µs after the release to lock, judged on the last 32 reference cycles
(from 0.84 µs), then a 100 ps reference step and 0.22 µs of record; the release preset (the divider's
first period cut short or made long by the model's pick for band search's residue) makes the lock fit.
The step is pinned at 5 ps (49 a cycle) with trap and `xtrtol = 7` (note "loop: the whole transistor
deck costs about three seconds a nanosecond"); the d_cosim outputs pass through digital buffers (note
"loop: d_cosim made every time point cost five times as much").

## Layout of the repository

| folder | what |
|---|---|
| `blocks/` | one leaf block a file, hand-written SPICE, ports and conventions in `blocks/README.md`; `blocks/levels/` the levels above (vco, mmd, qdiv, qdiv_lane0, calfe) |
| `rtl/` | the logic: `seq`, `band_search`, `lock_det`, `div_count`, `cm_cal`, `regs`, `mash111`, `mmd_ctrl`, the top `vioquad_logic`; `loop_digital.sv` (the loop deck's d_cosim top), `build.sh` |
| `benches/` | `vioquad.py` (benches `tuning`, `stress`, `model`, `loop`), `tuning.py`, `startup.py`, `pump.py` (`pump` and `pfd`), `mmd.py`, `mmd_drains.py` (`mmdd`: the divider on the oscillator's drains and the bias block's line), `header.py`, `gbias.py` (the class-D gate bias), `f2sweep.py`, `calfe.py`, `model_run.py`, `model_bench.py`, `logic.py`, `spice.py`, fixtures; `benches/checks/` design checks of single blocks (not sign-off benches) |
| `model/` | the sampled z-domain loop model (`loop.py`), the MASH bit-true (`mash.py`), the time-domain run through the pump's curve (`timedomain.py`), noise by source (`noise.py`), the logic bench's plant (`plant.py`, `tables/`) |
| `measure/` | edge times, frequency, phase error, lock judgement, spectra and jitter; every reader takes the stop time; tested in `tests/` |
| `tests/` | pytest: measurement, model, RTL, logic (cocotb), the logic's reset, the coil's AC figures against its file's statement and the lock target; `tests/faults/` the planted faults (patches) |
| `layout/` | `vco_core.py` (the drawn core, KLayout), `pex_merge.py` (its extraction with the fingers merged and the schematic's names), `extract.toml` (for `signoff extract` alone), `png.py` |
| `signoff/` | `vioquad.toml` (cells, benches, own rows, faults), `vco_core.toml` (the drawn core: drc, lvs, pex, the tank bench), the locked `vioquad.limits.toml` and `vco_core.limits.toml`, `pending` |
| `docs/` | `review.md` (design-review findings and what shows each), `notes/` (design failures, cause and fix; the release 0.2 close-out's history) |
| `plots/` | tuning curves, F2 sweep, phase noise by source, lock transients, the drawn core (`vco_core_layout.png`) |
