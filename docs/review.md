# Vioquad design review: where each finding is shown

The findings of the design review of the plan (the design-review page beside the specification),
the cases of the second review of the plan, the review of release 0.1 (R-1..R-16) and of the revised
plan (RP-1..RP-5), the review of release 0.2 (R3-1..R3-10) and of the plan revised for it
(P3-1..P3-5), the review of the release 0.2 close-out (R4-1..R4-7) and of the plan revised for it
(P4-1..P4-4), each with the test or run that now shows it, or plainly that it is not built yet and
the release, or the part of the release 0.2 close-out, it belongs to. A finding counts as shown only
by a run that exists in this repository and runs in CI.

## Design review of the plan

| id | finding, in short | shown by | state |
|---|---|---|---|
| DR-1 | bandwidth is the closed-loop −3 dB frequency; the filter and gain spread set 1.65–2.70 MHz, PM ≥ 53° | `model` bench, rows bandwidth_low, bandwidth_high, phase_margin (benches/model_run.py, model/loop.py) | shown: CI run of f6da96a, BW 1.74-2.32 MHz, PM >= 52.3 deg over bands, window and ratios at every corner |
| DR-2 | Icp must be a V/R current on an rppd matched to R1, not a beta-multiplier current | `pfd` rows pump_icp_r1 (Icp*R1 within +-10 %) and `pump` bench; `model` bench's BW set over Icp in the window and Kvco over the window | shown: Icp*R1 1.152/1.091/1.213 V (signoff sim pfd, 2026-12-21); the Kvco window row kvco_window is missed (signoff/pending) |
| DR-3 | a single-ended varactor hides the CM bank from the detector | `model` bench's calibration sweep (benches/f2sweep.py, vtune re-solved per CM code) and cm_cal run on it | shown: CI run of f6da96a, cal_accuracy 0.37 / 0.16 / 0.37 dB (the PN is flat over the codes, so this shows little of F2). R3-4 (review of release 0.2): cal_accuracy is met only because the white-only L(1 MHz) is flat, and the kept code follows the search's direction, not vpd |
| DR-4 | CM bank pulls f0 beyond what the window absorbs | `tuning` bench, `cm_pull_frac` over codes 0–31, every band, every corner (row cm_pull) | shown: `tuning` in every `signoff run` |
| DR-5 | CM range must cover the MIM corners and the target's spread | `model` bench: the kept and best codes of the sweep | built; F2 sweeps by hand put the A_H2 peak at 20/16/24 (tt/ss_hot/ff_cold), inside 1-30. R3-3 (review of release 0.2): in the bands in use the model bench kept code 24 / 31 / 31 and the CM range missed 2 f0 there; re-centred in the close-out, part 2 (R3-3 below): peaks 16 / 8 / 24 in the CI run of 324b9bc (18 / 8 / 28 in those of dd4bd1a and 6ff5e10 before the quiet gate bias), and over the MIM spread and the bands in use 2 f0 needs codes 0-25 (cm-range-bands on signoff/pending) |
| DR-6 | K_PD too large puts vpd above the supply | `model` bench (vpd per code, DAC levels, cal_error); `logic` test with a saturated front end | shown by the logic test (test_cal_saturated_front_end); vpd <= 0.65 V by hand at every corner (benches/calfe.py) |
| DR-7 | pump mismatch folds MASH noise; bleed needed; model must run the MASH through the measured pump | `pump` bench (charge-versus-timing, row pump_curve), `model` bench (jitter, frac_spur through the measured curve) | built: the bleed is 15 % of the pump's own V/R reference (row pump_bleed, met at every corner and -40/125 C); the MASH runs bit-true through the curve in model/timedomain.py |
| DR-8 | lock detector too coarse; a dead div stalled it | `logic` tests: 10 MHz offset, stopped div, slipping loop (row logic_tests) | shown: tests/logic/test_vioquad_logic.py, 0 failures (benches/logic.py, 2026-12-21) |
| DR-9 | calibration had no exits | `logic` tests: dead, saturated, offset front ends; loss of lock; ratio write (row logic_tests); planted fault cm_cal_ignores_trip | shown: 0 failures; the planted fault cm_cal_ignores_trip is caught (CI run of f6da96a) |
| DR-10 | stress judged at one CM code in steady state only | `tuning` bench, `vstress_v` over every band, CM codes 0/15/16/31, both window ends, power-up (row osc_stress); at 125 C the `stress` bench (row osc_stress_hot) | shown: `tuning` and `stress` in every `signoff run`. Until commit f1045a4 the tuning bench's code edges past 1 us were zero-time (PWL times printed to 0.1 ns), and that artefact set vstress_v at every corner (1.487 V at tt 125 C against 1.229 V with the 20 ps edge, by hand; docs/notes/tuning-pwl-zero-edge.md); fixed |
| DR-11 | the MMD reads p late and can divide by a wrong modulus | `mmd` bench: MASH-like p sequence at the latest p timing, modulus 22, 4.85 GHz (row mmd_moduli); `mmdq` bench (p changing every div cycle, row mmdq_wrong) with the planted fault mmd_p_wrong_edge (the p latch capturing on the other edge) | shown: 0 wrong at three corners by hand (build/mmd/bench_<corner>); the late-write run by hand only; mmdq 0 of 12 wrong on the divider, 12 of 12 with the planted fault at three corners (build/mmdfault, by hand); CI figures in the README |
| DR-12 | the whole transistor loop may not fit CI | `loop` bench's run time | measured: 3.05-3.71 s a simulated ns at 338 devices beside other runs (note "loop: the loop deck of release 0.2 and its cost"); on eight cores shared only by signoff's own runs 1.24-1.58 s a simulated ns at 355 devices, the loop bench 1355-1812 s a corner (CI run of 324b9bc), inside the plan's 45-60 min |

## Second review of the plan (cases filed as an issue)

Both cases were checked against the plan and held; each is entered here in the project's words.

| case | finding, in short | what was done | shown by | state |
|---|---|---|---|---|
| R2-1 | The plan's varactor feed of at least 50 kΩ, into the 0.5–0.75 pF that the varactors' common node swings, puts a pole at 4–6 MHz, which costs 11–17° at the 1.25 MHz crossover (55° → about 40°, limit 50°), and its noise alone gives an FOM near −168 dB (limit −172). A model that uses the static tuning slope would not see it. | The feed is 2 kΩ of rppd with no capacitor on the common node (`blocks/varactor.spice`), still far above the varactors' 10–20 Ω at 8 GHz. Its pole, measured by hand while oscillating (vtune step 0.60 → 0.65 V, band 16, tt), has τ = 3.1 ns, 52 MHz. | hand run only (build/vco, not a bench); the loop model's PM with the pole and the FOM with the resistor's noise belong to the `model` bench | partly: the fix is in; the bench figures are release 0.2 (signoff/pending: bench-model, phase_margin, osc_fom) |
| R2-2 | A bare PMOS header fed by the beta multiplier lets vddo follow its current, ×1.44 from 27 to 125 °C: drains near 1.8 V hot on typical silicon, while ss_hot pairs heat with high resistance (current as 1/R²) and hides it. | `vco_header` regulates vddo with an amplifier driving the PMOS against a fixed fraction of vdd from an rppd divider (0.43·vdd, not the suggested 0.367: at 0.367 the lowest bands died at ss_hot and the varactor depleted, docs/notes/vco-varactor-window.md). Own row `osc_stress_hot` judges `vstress_v` at 125 °C on every corner's silicon, so typical and low resistance are hot too. | `tuning` bench, rows osc_stress and osc_stress_hot, in every `signoff run` | shown |

## Review of release 0.1 and of the revised plan (release 0.2's issue)

"By hand" runs are named by their folder under build/ (2026-12-20/21); "CI" is `signoff run`.

| id | finding, in short | what was done | shown by | state |
|---|---|---|---|---|
| R-1 | the CM resonance did not show: A_H2 flat over the codes, the pair diode-connected for the CM | F2 sweep first on the release-0.1 core (rising 57.5 -> 63.2 mV, no peak), then five designs: AC-coupled gates, a tail on its own bias from `vco_gbias` (docs/notes/vco-f2-attempts.md) | `model` bench's sweep (benches/f2sweep.py); plots/f2_sweep_tt.png | partly: A_H2 has an interior peak at every corner (4-7 %); the 1 MHz PN is flat within +-0.5 dB (then f2-pn-minimum on signoff/pending; with flicker and the quiet gate bias the A_H2 peak and the lowest L lie inside codes 4-27, CI run of 324b9bc, R3-3). R3-3: in the model bench's sweep in the bands in use A_H2 still rises at code 31 at tt and ff_cold |
| R-2 | slow silicon did not start cold | gate and tail bias from `vco_gbias`, not vddo | `startup` bench, row startup at -40, 27, 125 C | CI run of f6da96a: 0 fails at 8 of 9 corner-temperatures, ff_cold at 125 C stopped on ngspice's singular-matrix warning in a plain-Newton pass that never converges on these decks; the bench now starts from gmin stepping (docs/notes/vco-startup-ff125-singular.md): 0 fails at ff_cold 125 C, tt 27/-40/125 C and ss_hot -40 C by hand; the whole row in CI (README) |
| R-3 | the header's own noise (22.6 nV/rtHz) | filtered reference (2 MOhm rhigh, 40 pF), low-noise OTA | `header` bench rows header_pn, header_pn_hot; the model's FOM counts it | met: -150.3 tt, -159.0 ss_hot, -156.2 ff_cold; at 125 C -150.8, -159.0, -140.0 (signoff sim header, 2026-12-21) |
| R-4 | ct overshoot at enable | precharge timer as soft start, a clamp for the start from DC | row header_overshoot; row osc_stress_hot (`stress` bench) | overshoot 0.006-0.019 mV by hand; osc_stress_hot 1.377-1.442 V at 125 C by hand on the stress bench (runs s1, s2 of the tuning branch, 2026-12-21, before the gate-bias change; the whole row in CI) |
| R-5 | the front end could not resolve the core | cal_buf two stages, cal_pga with a 2-bit gain in the calfe level, the logic's gain pick before the sweep (rtl/cm_cal.sv, register GAIN), V/R-referenced cal_dac with a pedestal (1.9 pF on pg: its loop oscillated at ~63 MHz, docs/notes/cal-dac-oscillation.md) | `model` bench (cal_accuracy, the RTL's pick on every gain's vpd); `logic` tests on the transistor front end's vpd tables (model/tables/) | partly: K_PD 4.3-4.6 (tt, ff_cold), 0.78 at ss_hot's 30 mV; supply sensitivity, small A_H2 and the DAC's resolution missed (cal-fe-supply, cal-fe-small-a, cal-dac-resolution on signoff/pending) |
| R-6 | large-signal CM pull; F_CM moved 2 steps over vtune | tail core: pull 14.9/7.2/24.5 MHz at vtune 0.6 (tt/ss_hot/ff_cold); F_CM printed by `tuning` | rows cm_pull, varactor_fcm_shift | missed (CI run of f6da96a): cm_pull 0.194 tt, 0.287 ff_cold; F_CM 1.34-2.01 LSB (signoff/pending) |
| R-7 | Kvco 100-500 MHz/V; varactor node on C3 | three-slice varactor (staggered gate bias), filter with the node as C3 (R3 1.0 kOhm + feed, C2 2.2 pF) | row kvco_window; `model` BW/PM over the window | CI run of f6da96a: spread 1.313 tt (met), 1.383 ss_hot, 1.440 ff_cold (signoff/pending); model BW 1.74-2.32 MHz, PM >= 52.3 deg at every corner |
| R-8 | bleed from the beta multiplier | bleed 3 of the sink's 20 fingers (15 % of the V/R current) | rows pump_bleed (-40, 27, 125 C), pump_curve | met: 0.152-0.154 at every corner and temperature (signoff sim pfd, 2026-12-21) |
| R-9 | the divider stopped at ss_hot | own tail and clock pair per CML latch, rail-to-rail converter, full-swing p latch | row mmd_moduli at 4.85 GHz | 0 wrong at three corners by hand (build/mmd2/c5_<corner>); 126 devices against 70 (signoff/pending) |
| R-10 | the phase-aligned release stood for a restart the product lacked; a dead divider printed no power; readers did not check the stop time | `restart` in the divider and the logic, released on refclk's falling edge; precheck prints div_edges and power; readers take tstop; a release preset (mmd_ctrl, register REL_K) cuts the first period short or long for band search's residue (docs/notes/loop-release-preset.md) | `loop` bench; tests/test_measure.py (records cut at 90 %); tests/test_rtl.py (the preset) | by hand (build/lead/lk2_*): tt locked 0.47 us after release, ss_hot 0.34 us; ff_cold not locked with the model's pick (lock on signoff/pending); CI figures in the README. The review of release 0.2 saw ff_cold lock too, 0.36 us after release in its rerun of CI (lock-ff-cold-tail on signoff/pending) |
| R-11 | the whole deck cost ~3 s a simulated ns | loop deck of RP-4 (lane 0 only, front end behind its buffer left out), PFD 33 devices | docs/notes/loop-deck-cost.md, docs/notes/loop-sim-cost.md | 5.33 -> 3.05 s/ns at the same load; 355 devices, not ~250; 3.9-4.7 s/ns under CI's load (loop-bench-time on signoff/pending) |
| R-12 | lane buffers never reach the rails at ss_hot | not in this release | `quad` bench | release 1.0 |
| R-13 | the /2's clock-gate bias; lanes never checked | the loop bench checks lane 0's four phases toggle at f/2 in order (lanes_ok) | `loop` bench | bias from a replica and the quad bench: release 1.0 |
| R-14 | pending hid failures behind "not built" | every reason states its measured figure and run | this file and signoff/pending, read at review | done in this release's rows. R3-10: the logic's reset test was neither built nor listed; it was listed (logic-reset-test) and is built now (tests/test_reset.py) |
| R-15 | truncated input did not always fail | every waveform reader takes the stop time | tests/test_measure.py: a record cut at 90 % fails in each reader | shown (pytest) |
| R-16 | `make lock` failed on a fresh clone | the lock target draws the plot and prints the verdict whatever other rows say; fails only when not locked or a simulation fails | tests/test_lock_target.py | shown by the test; `make lock` on a clean clone not run in this session |
| RP-1 | band search started on a dead oscillator | header precharge and a vddo-ready output; seq waits for it | `logic` test test_power_up_to_ready (with the header's measured settling) | shown (0 failures) |
| RP-2 | the varactor node cannot be counted in a 0.5 pF C3 | the node is C3 itself (no MIM on vtune) | `pump` bench's and the model's BW/PM | computed 2.06 MHz, 55.3 deg at tt (python-control on the pump bench's measured values) |
| RP-3 | a DAC from ib_cal moves x2.2 over temperature; one pedestal too coarse | DAC from a V/R reference of the pump's ratio; cal_pga gain range picked by the logic | benches/calfe.py by hand; `logic` tests test_cal_gain_every_trip, test_cal_gain_trips_at_3 | DAC full scale/vdd 0.580-0.618 over the corners; the RTL keeps the model bench's gain at three corners (3 / 3 / 2) |
| RP-4 | ~350 devices remain | the loop deck of the plan's Verification section | docs/notes/loop-deck-cost.md; the `loop` bench's time in CI | 355 devices (the divider, 126, and the header, 52, over the plan) |
| RP-5 | coupling caps pass 2 f0 | gates' 2 f0 CM measured in the sweep: 0.79-0.86 of the drains' | benches/f2sweep.py | measured (docs/notes/vco-f2-attempts.md) |

## Review of release 0.2

The review read commit e25b2b3 and reran CI on a clean clone of it (the circuits and benches of
8f81277; "the review's rerun" below); "CI of 8f81277" is that landing's own CI run (2026-12-21). Its
work is the release 0.2 close-out: part 1 counts flicker in the F2 sweep, part 2 builds the class-D
core on a coupled coil and puts the CM range on the bands in use, part 3 makes the calibration find the
optimum, carries every noise source into the jitter as a spectrum, closes the model's gap to the
transistors, and adds the logic's reset test and the crossing runs. Part 1
is under way: it adds to the `model` bench's F2 sweep, for each slow source (a pair device's gate,
counted twice by symmetry; the tail's gate, which is the vt node; vg; vddo), K = df0/dv per CM code
from one stepped run a source against one shared unstepped run, the sources' flicker from .noise and
the drains' common half by a CM kick train, and prints per code L(100 kHz), L(1 MHz) and the 1/f^3
corner, the A_H2 peak code, the lowest-L code and their distance; rows osc_fom, cal_accuracy and
cal_gain are taken from that L. Part 1 stands in the CI run of 1381908 (2026-12-21, 77.4 min, SIGNOFF OPEN): with
flicker counted the pair's gate and tail bias (vco_gbias) sets L at every code, and osc_fom, the jitter
at tt and ff_cold and cal_accuracy at tt now miss (on signoff/pending, with gate-bias-noise for part 2). Part 2's quiet gate bias (CI run of 324b9bc) meets osc_fom and the jitter at every corner; cal_accuracy misses at tt and ff_cold.

| id | finding, in short | shown by | state |
|---|---|---|---|
| R3-1 | flicker is counted nowhere: the F2 sweep, the pump's noise (one flat density in the model), the header (its 1 MHz figure on a 1/f^2 slope) and the model's oscillator (1/f^2 from its 1 MHz figure) leave it out; at tt the tail's and a pair device's flicker give about -114 and -108 dBc/Hz at 100 kHz against the white part's -97.5 (computed by the review), and F2 exists to remove exactly this upconversion | oscillator: the `model` bench's F2 sweep with K per source and L(100 kHz), L(1 MHz) and the 1/f^3 corner per code at every corner, a model test on a known 1/f^3 profile; jitter: jitter by source with flicker | oscillator: shown in the CI runs of 324b9bc and b0e59db: per code at every corner in band search's band (DM 14 / 10 / 20), L(1 MHz) at the kept code −118.7 / −115.9 / −121.2 dBc/Hz against the white part's −119.6 / −116.4 / −122.4, with the filtered-follower gate bias (note "The pair's gate bias from a filtered PMOS follower, the tail bias through an RC"; before it the bias network's noise set L: −94.7 / −108.5 / −98.8 in the CI runs of dd4bd1a and 6ff5e10); tests/test_model.py on 1/f^3 and mixed profiles of known integral. Jitter: shown in the CI run of b0e59db, every source as a spectrum from 1 kHz to 100 MHz with flicker (the pump in its four states averaged over the cycle, the bleed at full duty; the filter's resistors from .noise on the kit's rppd; the dividers from the div edge's nodes; the oscillator's L(f) from the F2 sweep; the MASH in time), jitter by source at the worst ratio printed and plotted (plots/pn_sources_*.png): total 1.210 / 0.811 / 1.151 ps, the MASH 1.025 / 0.240 / 1.024 and the pump 0.616 / 0.732 / 0.503 leading (note "jitter: the loop's other sources as spectra, 1 kHz-100 MHz with flicker (R3-1, jitter part)"); the PFD's own timing noise is not counted (jitter-pfd-noise on signoff/pending) |
| R3-2 | the coil's halves are uncoupled (k about 0), leaving about 1.1 pF a drain single-ended, no room for a class-D pair in this kit, so the core runs current-limited on a tail with AC-coupled gates and A_H2 peaks only 4-7 % over the range edges; the specification names a class-D/F2 core | the F2 sweep at every corner on a class-D core on a coupled coil; `startup` bench; rows osc_stress, osc_stress_hot | three class-D designs on a coupled coil (k 0.3, 0.70 nH, pair 500/0.13 um, no tail) recorded by hand in note "vco: a class-D core on a coupled coil (k 0.3) -- three designs, measured with flicker" (files in docs/notes/class-d/; by hand in a separate copy, not in CI): A (tied gates) does not start at ss -40 C; B (AC-coupled gates, vg 0.60 V) overshoots to 1.79 V at start; C (vg 0.52 V) beats the tail core's FOM at 100 kHz and 1 MHz at every corner (-186.6 / -184.1 / -187.8 dB at 100 kHz at its best code) and starts at all nine silicon and temperature points, but A_H2 has no interior peak (it rises to code 31 at every corner) and a calibration on it lands 6.1-7.6 dB above the lowest L(100 kHz); by the adoption rule the tail core stays (core-class-d on signoff/pending: the candidate needs a calibration that reads the flicker optimum) |
| R3-3 | the CM range misses 2 f0 in the bands in use: the model bench keeps code 24 / 31 / 31 (tt / ss_hot / ff_cold) and A_H2 still rises at code 31 at tt and ff_cold; at ff_cold F_CM / 2 f0 at code 16 is 1.04 at band 0, 1.11 at band 16, 1.16 at band 31, against the bank's +-7.5 % | the F2 sweep in the bands in use at every corner: kept and best codes inside 4-27 | partly: the CM bank at 0.6 of its LSB with a CM share on the band bank and 101 fF single-ended a drain (note "vco: the CM range on the bands in use"; blocks/vco_core.spice). CI run of 324b9bc: A_H2 peaks at codes 16 / 8 / 24 in band search's bands (tt / ss_hot / ff_cold), the lowest L(1 MHz) at 23 / 18 / 26 and the lowest L(100 kHz) at 16 / 6 / 26, all inside 4-27, with the quiet gate bias (before it the lowest L sat at 30 / 31 / 31, set by the bias's noise); the kept codes 5 / 0 / 7 follow the calibration's search (R3-4); over every band band search can pick with the MIM at -10 / 0 / +10 % the code of 2 f0 spans 0-25 (AC): missed, cm-range-bands on signoff/pending |
| R3-4 | the calibration does not resolve the peak: one DAC step covers the top 6 (ff_cold) to 31 (ss_hot) codes, so the kept code follows the search's direction, not vpd; the front end moves 0.71-0.98 LSB for +20 mV of vdd (limit 1/4); cal_accuracy is met (0.14 / 0.89 / 0.40 dB, CI of 8f81277) only because the white-only L(1 MHz) is flat | `model` bench: the RTL's cm_cal on the transistor front end's vpd, kept code against the best code with flicker; row cal_accuracy | missed: cal-dac-resolution, cal-fe-supply, cal-fe-small-a and cal-fe-enable-cold on signoff/pending. CI run of 324b9bc: cal_accuracy 1.02 / 0.85 / 1.44 dB (tt and ff_cold missed), cal_gain 0.71 / 0.04 / 1.30 dB, kept codes 5 / 0 / 7 against the lowest L(1 MHz) at 23 / 18 / 26: vpd at the picked gain spans 7.9 / 4.1 / 14.8 mV over the 32 codes against a DAC LSB of 7.9 / 7.4 / 8.7 mV. On the class-D core with the climb (close-out part 3; CI run of 1b6a75a): kept codes 2 / 0 / 1, cal_accuracy 0.12 / 0.15 / 0.44 dB (met). The LSB criterion, taken from the best code (lowest L(100 kHz), codes 1 / 0 / 0) to the nearest code 1 dB worse (6 / 6 / 5), reads LSB / drop = **1.07 / 2.58 / 0.71** (by hand on that run's records, build/lsb); three recorded attempts (cal_pga's Rout x2; with a finer DAC on a 40-unit pedestal; Rout x4) read at best 1.07 / 1.05 / 0.71, and analysis puts the fix outside the customer's search on a fixed DAC (note "Calibration on the transistor tables: one DAC step covers the top 6-31 CM codes", section on the class-D core): missed, cal-dac-resolution on signoff/pending. Supply sensitivity: cal-fe-supply (three attempts recorded) |
| R3-5 | CI took 83, 111 and 108 min at the last three landings against its 120-minute limit; at 8f81277 the ff_cold loop waited 25 min for a slot; the review's rerun took 54 min on a lightly loaded machine, its loop benches 2 008-2 485 s against 3 857-4 345 s in the landing's CI | CI time of each landing in the README | the lock rows stand first and the model's next in the locked limits and in the project's equal copy (no limit changed). CI <= 90 min on eight cores: shown by the CI run of 324b9bc (32.3 min on a machine with nothing else running, loop at ff_cold 1812 s the critical path); the CI runs of dd4bd1a (98 min) and 6ff5e10 (93.0 min) ran beside by-hand runs on the same cores (README, "Simulation cost") Release 0.3's extraction: Magic writes every finger as a device (419 MOSFETs in the core against 42), 140-150 s a tank point against ~25 s on the schematic; merged by layout/pex_merge.py to 33 devices, 20-22 s a point (note "pex: Magic's one-finger devices read 0.8 fF a finger more drain capacitance in the kit's model"); CI of 7b8ae17 52.4 min before it |
| R3-6 | the model agrees with the transistors on the phase step only just: the model's slow tail after the preset runs at half the transistors' rate (0.32 against 0.65 ps a cycle), a term is missing | row step_agreement at every corner, against the review's target of 10 % | shown in the CI run of b0e59db: step_agreement 1.47 / 1.52 / 4.89 % (tt / ss_hot / ff_cold) against the review's 10 (on the class-D core with the repaired pump, CI run of 7b8ae17: 3.60 / 0.54 / 1.62 %) (17.08 / 1.15 / 6.20 in the CI run of 324b9bc with the model from rest). The missing term was the loop's own state at the step: the loop passes its lock judgement while still finishing its acquisition (tt +85 ppm, the lateness falling 0.5 ps a cycle before the step), and the model started at rest; the model now starts from the state read off the 32 edges before the step (note "loop: the phase step met a loop still finishing its acquisition; the model starts where the loop is"); the residual's time constants (186 / 260 / 84 ns) are the loop's own modes |
| R3-7 | the /2 with its sixteen real lane buffers gives no edges at ss_hot; the loop deck hides it with twelve stand-ins | `quad` bench at every corner | not built: the quad bench of release 1.0 (qdiv-fixture-ss-hot, bench-quad on signoff/pending) |
| R3-8 | the crossings (slow and cold, fast and hot at low supply, passives against transistors) were run for the PFD and start-up only | each block's shortest bench once at each crossing, in a table of crossing runs in this file | run by hand, not in CI: the section "Crossing runs (R3-8)" below (eight benches at four crossings, on commit 2e7af1c; first on 4e055c0); its misses are on signoff/pending (pfd-reset-temperature, the vg_noise rows, cal-fe-supply, cal-fe-enable-cold, cal-dac-resolution, crossing-bench-op); the first table's bench failure, the pump bench's first UP lost at ss silicon, −40 °C, was the bench's and is fixed |
| R3-9 | block files open with paragraphs of ports and history, ruled comment lines and run folders the repository does not hold; the README read as a run log; a generated table names a temporary path as its source | read at review | partly: the coil and core files restyled (close-out part 2); comments in blocks, benches, RTL and the sign-off configuration cite notes by title; the front end's vpd tables regenerated by model/vpd_table.py, which now names its run inside the project (build/...), from the model runs of commit 4e055c0. Open: the README's opening paragraph, and the pump, header and calibration files' style (close-out part 3) |
| R3-10 | a reset test in Icarus that fails on any unknown output is neither built nor listed; the cocotb tests catch an unknown only on the signals they read (a bench of the review saw every output known in reset and over 20 000 refclk cycles after it) | a pytest test that holds reset, releases it and checks every output of the logic's top for X or Z on every refclk edge until ready | built (close-out part 3): tests/test_reset.py runs the logic's top under cocotb on Icarus around the behavioural plant, holds rst_n low 8 refclk cycles, and reads every output port of the elaborated top (15 ports) on both refclk edges until 64 cycles after ready, which rises 39 091 cycles (250.2 µs) after the release; any X or Z bit fails, as does ready not high within 78 125 cycles. A planted patch (icp_trim left out of the register reset, applied to a copy of rtl/) is caught on icp_trim at 0 ns. By hand 2026-12-22: both cases pass; in CI with pytest |

## Review of the plan revised for R3

One reader built a bare class-D core of its own (coupled coil k 0.3, 580/0.13 um pair, sources
grounded, gates tied to the other drain, vddo 0.45 V from a source, ideal capacitors and CM cells, no
varactor, bank or header); its numbers show sizes and mechanisms, not the final core's figures.

| id | finding, in short | shown by | state |
|---|---|---|---|
| P3-1 | the A_H2 peak need not be the flicker optimum: in that core A_H2 peaks within -4..0 % of the F2 single-ended capacitance while a pair gate's K and K_vddo cross zero near -37 % and -30 %, outside the bank's +-15 %; L from gate flicker at 100 kHz -102.3 dBc/Hz at the A_H2 code, -105.3 at the bank's edge | the F2 sweep with K per source and L(100 kHz), L(1 MHz) per code, the A_H2 peak code, the lowest-L code and their distance, at every corner | shown by the `model` bench's F2 sweep (K per source and L(100 kHz), L(1 MHz) per code, the peak and lowest-L codes and their distance). CI run of 324b9bc: A_H2 peak 16 / 8 / 24, lowest L(1 MHz) 23 / 18 / 26 (7 / 10 / 2 codes apart), lowest L(100 kHz) 16 / 6 / 26 (0 / 2 / 2 apart); on the class-D designs (note "vco: a class-D core on a coupled coil") the flicker optimum is the zero of the gates' K, which the gate bias moves, while A_H2 has no maximum in the range. The kept code within 1 dB of the lowest L is part 3 (cal_accuracy on signoff/pending: 1.02 / 0.85 / 1.44 dB) |
| P3-2 | CM cells are f0-neutral in small signal only: on a class-D drain ideal cells pull f0 62 / 56 / 68 MHz over +-7.5 % of F_CM, 0.40-0.57 of a band's span against 0.1667 | row cm_pull on the class-D core | measured on the class-D designs by hand (note "vco: a class-D core on a coupled coil"): their CM cells at the small-signal share pull f0 37-66 MHz over codes 0-31 at tt (0.36 of the span for design C); not fixed, since the class-D core is not adopted. On the tail core the pull is the tank's own (Groszkowski), row cm_pull on signoff/pending with three attempts |
| P3-3 | at k 0.5 the pair and the bands do not fit: about 3.0 fF a drain per um of class-D width, and the top of the range reaches 4.13 GHz with the tap's 15 pH lead; at k 0.3 a pair up to about 650 um fits | `tuning` bench rows osc_high, band_overlap on the class-D core | by hand on the class-D designs (same note): k 0.3 with the 15 pH lead gives C_se/C_d 0.40; a 500 um pair fits with the DM bank and its bands cover 4.00-4.15 GHz at every corner (start-up records); the tuning bench was not run on them; not adopted (R3-2) |
| P3-4 | a voltage-biased class-D core takes vddo as its bias: with tied gates it does not start at ss -40 C, 1.14 V, vddo 0.45 V; K_vddo about -380 MHz/V makes the header's 1.7-2.8 nV/rtHz at 1 MHz worth -127 to -122 dBc/Hz | `startup` bench at ss -40 C; `header` bench's noise on ct against the measured K_vddo | by hand on the class-D designs (same note): tied gates with vddo 0.50 V (header divider at 0.44 vdd) do not start at ss -40 C, 1.14 V (16 of 18 points fail, design A), as found; AC-coupled gates on their own bias start everywhere (design C) and bring K_vddo to +13..+63 MHz/V, so the header's noise on ct lies 9-19 dB under the white part at 100 kHz; not adopted (R3-2) |
| P3-5 | with the lock rows first and the flicker steps added, the ff_cold model run becomes CI's critical path: about 4 more runs of about 580 s take it from 2 439 s to about 4 760 s, CI about 105-110 min against 90 (computed by the reader) | CI time of each landing in the README | the model's rows follow the lock rows in the locked limits. One stepped run a source against a shared unstepped run (five runs of 190 ns a corner, 10 mV steps, f by a line through the crossings), the pair's two devices as one source, and one CM kick run: the CI run of 324b9bc, model runs 1342 / 1258 / 1607 s, below the loop runs (1510 / 1355 / 1812 s), CI 32.3 min |

## Review of the release 0.2 close-out (parts 1-3)

The review read commit 7d1b00e and reran CI on a clean clone of it. Its work is the close-out's parts 4
and 5: part 4 adopts the class-D core (design C) and restyles the README; part 5 repairs the pump (the DN
loop, its curve's bend, its noise by group). The calibration on the adopted core (R4-5) and the crossings
(R4-6) are part 3's. "CI run of 2ebfb16" is the class-D core's first `.ci/run` on a clean clone
(2026-12-22, SIGNOFF FAIL: the ff_cold loop unlocked in its then 0.72 µs, one start-up operating point,
vg_offset's unit); "CI run of 1609c93" the next (42.9 min, SIGNOFF OPEN, 34 of 46 spec items met, the planted faults 4 of 4);
"CI run of 88c573c" is part 5's (2026-12-23, 45.6 min, SIGNOFF OPEN, 38 of 50 spec items met, the planted faults 4 of 4; its
first try, on 549b222, ended SIGNOFF FAIL: the model's MASH run left the pump curve's table, note "pump: the charge curve's bend").

| id | finding, in short | shown by | state |
|---|---|---|---|
| R4-1 | the core is not the specification's class-D, though design C (500/0.13 um pair, AC-coupled gates at vg about 0.52 V, coil k 0.3, vddo 0.44 vdd) starts at all nine silicon and temperature points and beats the tail core's FOM at 1 MHz by about 10 dB; the adoption test (kept code within 1 dB of the lowest L(100 kHz)) was stricter than row cal_accuracy (1 MHz) and kept it out | the F2 sweep, `startup` at nine points, rows osc_stress and osc_stress_hot, the tuning rows and the loop at three corners on the adopted core; tests/test_coil.py | adopted in part 4: blocks/coil.spice (k 0.3, tap lead 15 pH; its L_diff 0.702 nH, CM 0.219 nH a drain and Q = qcoil at 4 GHz checked against the file by tests/test_coil.py), blocks/vco_core.spice (design C, no tail; CM range moved, an f0 share), blocks/vco_gbias.spice (P4-1, P4-2), blocks/vco_header.spice (0.44 vdd), blocks/varactor.spice (under 1.65 V), the tail core's last figures in note "vco: the tail-biased core leaves blocks/ (where its last figures stand)". CI run of 2ebfb16: osc_fom -178.6 / -176.8 / -180.6 dB, jitter 1.133 / 0.773 / 1.048 ps, A_H2's maximum at codes 20 / 12 / 24 (inside 4-27), osc_stress 1.495 / 1.444 / 1.582 V and 1.436 / 1.392 / 1.533 V at 125 C, start-up 0 fails at eight of nine points (ss -40 C stopped on an operating point; 0 fails at all nine in the CI run of 1609c93, where a deck that fails its operating point tries the next method), cm_pull 0.126 / **0.207** / 0.134 (three attempts, pending), kvco_window 1.277 / 1.316 / **1.375**; lock at all three corners in the CI run of 1609c93 (0.384 / 0.358 / 0.634 us after release, +82.1 / +95.9 / -60.2 ppm in the judged window, step_agreement 5.05 / 1.86 / 2.54 %, power 39.9 mW at tt). Found here: on this core L falls toward the CM range's low end at both offsets (lowest L(1 MHz) at codes 1 / 2 / 0), not beside the A_H2 maximum; cal_accuracy 2.83 / 2.88 / 2.78 dB (part 3) |
| R4-2 | the MASH term of the jitter is the pump curve's bend, not the MASH: 1.025 / 0.240 / 1.024 ps of 1.210 / 0.811 / 1.151 ps; through a straight curve of the same slope and lock offset 256 (tt) and 266 fs (ff_cold) | `model` bench at three corners: jitter_mash_ps beside the straight-curve figure; row jitter_stretch | done in part 5: the bend was the DN replica loop ringing through the curve's sweep (the R-C of R4-3 removes it), the idle node drooping in a lone UP pulse (CI 1 -> 3 pF) and UP's switch edge (XSUI's gate from a local inverter of upb: make before break), note "pump: the charge curve's bend at 0.6 V was the DN loop ringing through the sweep; the idle node and UP's switch edge bent the rest"; the pump bench prints the bend (row pump_curve_bend <= 1 %: 0.25 / 0.37 / 0.24 %, each level in its own deck) and the model bench the MASH term through a straight curve (jitter_mash_straight_ps; row mash_fold <= 1.2). CI run of 88c573c: MASH 211 / 193 / 215 fs against 211 / 188 / 213 straight (fold 1.00 / 1.02 / 1.01), jitter 0.681 / 0.849 / 0.550 ps (was 1.133 / 0.773 / 1.048); tests/test_mash_fold.py: a bent curve folds more than twice the straight figure, a straight one equals it |
| R4-3 | the pump's DN replica loop has 7.2 / 14.0 / 6.4 deg of phase margin; ng rings after each DN pulse, the pump's noise peaks at 10.5 MHz; the R-C repair measured on a copy (69-74 deg) is not in blocks/cp.spice | a `pump` bench figure of the DN loop's phase margin at each corner (every local loop >= 60 deg in every static state) | done in part 5: blocks/cp.spice has R_L ~130 kOhm + C_L ~10.5 pF from r to vctrl (no DC), C_G ~3 pF on pg (A1's loop), A2's tails above Icp (it had no loop with UP held on at 0.3 V or DN at 0.9 V); the pump bench measures all three local loops by double injection at 0.3 / 0.6 / 0.9 V in the four static states (run_loops): CI run of 88c573c DN loop 71.9 / 76.7 / 65.9 deg (rows pump_dn_pm and pump_local_pm >= 60: smallest of the three 71.6 / 76.5 / 65.9), no noise peak; the loop bench locked at every corner on it (step_agreement 3.44 / 0.12 / 1.47 %) and ref_spur -46.8 / -49.3 / -45.4 dBc; note "pump: the DN sink's gate loop has 6-14 degrees of phase margin (a 7-15 MHz noise peak)", section "Repair in the block" |
| R4-4 | the pump's noise is 616 / 732 / 503 fs of the jitter against the plan's 230 / 260; its make-up by state and device group is not printed | `pump` bench (or the model bench's noise part): in-band noise by state and group at 100 kHz and 1 MHz | printed in part 5: the pump bench's run_noise_groups (every device's share from .noise with pts_per_summary, grouped and checked to add up) prints the cycle average by group at 100 kHz and 1 MHz at every corner; the states' tables in note "pump: its in-band noise by state and device group" and the README's jitter section. CI run of 88c573c: pg's drivers (MR, A1, the vref divider) 36-40 % and ng's (the replica, A3, R_L) 37-40 % of the power at 1 MHz, the UP source 12-16 %, the bleed 5-8 %; the pump's term 623 / 793 / 487 fs, **not** within the plan's 230 / 260 (pump-noise-budget on pending, with the note's estimates of what a fix would take) |
| R4-5 | the calibration keeps codes by the search's direction (cal_accuracy 1.02 / 0.85 / 1.44 dB on the tail core); the F2 sweep's own code-to-code scatter biases the best code it is judged against | `model` bench: gain and pedestal so that the DAC's LSB resolves A_H2's top; one code read twice repeats within 0.15 dB, the repeat printed (row f2_repeat); row cal_accuracy | part 3 (begun): rtl/cm_cal.sv climbs after the first trip (one DAC level lower, codes upward from 0, the first that trips kept: the low edge of A_H2's plateau, where L is lowest on this core; note "cm_cal on the class-D core: the first trip lands anywhere on A_H2's flat top"): CI run of 1b6a75a keeps 2 / 0 / 1, cal_accuracy 0.12 / 0.15 / 0.44 dB (met; was 2.83 / 2.88 / 2.78 at 31 / 25 / 31); the LSB criterion is not met at ss_hot (one LSB is 4.2 mV of A_H2, more than its 2.2 mV span: the climb reaches code 0 whatever A_H2 does; cal-dac-resolution). The repeat (row f2_repeat): **0.333** / 0.071 / 0.093 dB at 2 ns reads; 4 ns reads gave 0.218 / 0.410 / 0.729 in the CI run of 88c573c, so the read's length is not the cause; attempt 2, pass 3 at reltol 1e-4 by hand on the CI run of 1b6a75a's schedules: 0.059 / **0.256** / 0.128 dB, the schedule's history missing at ss_hot (note "F2 sweep: why code 16's second read differs"; on pending) |
| R4-6 | crossing runs found the PFD's reset 285 ps at ss silicon -40 C and the front end's vpd still settling 80 ns after enable at ss -40 C, while nothing judges vpd at the logic's first strobe | the calibration front end's bench at ss -40 C, vpd judged at the logic's first strobe; the `pfd` bench at -40 and 125 C | not done: the crossings of issue "Release 0.2 close-out, part 3" (pfd-reset-temperature and cal-fe-enable-cold on pending; the reset still 285.5 ps at ss -40 C in the CI run of 2ebfb16) |
| R4-7 | style: f2sweep.py and model_run.py import each other; the README opens with the close-out's history before the block diagram and results | read at review; tests/test_f2sweep.py checks the one-way import | done in part 4: model_run imports f2sweep, f2sweep's by-hand run takes the vddo spectrum from benches/header.py (header_pn) and never imports model_run (a test reads the imports); the README opens with what the IP is, its block diagram, the two commands and the results table; the history is note "Release 0.2 close-out, parts 1-3: where it stood, as the README told it" |

## Review of the plan revised for R4

| id | finding, in short | shown by | state |
|---|---|---|---|
| P4-1 | the plan's passive 10 MOhm / 40 pF filter on vg cannot carry the running pair's gate current; the review read -4.7 nA (tt) to +3.2 nA on design C with an ideal vddo | the gate current at the corners; vg's offset (<= 5 mV at the measured current); lock held through calibration in the logic bench | the `gbias` bench (benches/gbias.py) measures the gate current with an ideal vg on the running oscillator at each corner at -40 / 27 / 125 C and vg's move with it drawn (row vg_offset): the gates send 3-41 nA into vg in the CI run of 2ebfb16 (13-74 by hand, the figure moving with the core's slightly asymmetric states), so no passive filter holds 5 mV; vco_gbias buffers a filtered replica with a unity-gain OTA: offset <= 0.004 mV at every corner and temperature (note "vco gbias: the class-D pair's gate bias and its gate current"). Lock held through calibration in the logic bench: not built (part 3) |
| P4-2 | vg's noise was set at 100 kHz only; K_vg is -80 to -180 MHz/V at the A_H2 code; a buffer's floor lifts L(1 MHz) | the F2 sweep's K_vg and vg's spectrum per corner; row cal_accuracy | rows vg_noise_100k and vg_noise_1m (`gbias` bench, .noise with flicker): 2.33 / 2.84 / 2.02 and 1.29 / 1.67 / 1.03 nV/rtHz (CI run of 2ebfb16), **not met** at every corner but ff_cold at 100 kHz, on pending with the OTA's tail swept; the OTA costs 2.8-3.2 mW against the plan's ~0.9 (gbias-power). K_vg at the kept code is -343 to -394 MHz/V, larger than the review's figure, and L(1 MHz) there lies 3.3 dB above its white part at tt |
| P4-3 | the DN loop's repair measured on a copy raises the pump's 1 MHz noise by 14 % | `pump` bench's loop margin and noise by group; jitter by source | in part 5 the repair is sized for margin with the noise measured: the 1 MHz cycle average 5.42 / 5.52 / 5.42 -> 5.84 / 6.39 / 5.49 pA/rtHz (CI run of 88c573c): the in-band suppression is **not** kept; three recorded attempts (R_L and C_L grids, A3's tails x0.5-x4, a feed-forward capacitor from r to ng) in note "pump: the DN sink's gate loop has 6-14 degrees of phase margin (a 7-15 MHz noise peak)"; pump-dn-loop-noise on pending |
| P4-4 | the plan's PM >= 53 deg is continuous time, the sampled model reads 50.2-51.5 deg; K_vddo of design C is +13 to +63 MHz/V, not -380; core and header take 17.0-17.2 mW | `model` bench's pm_min_deg at three corners (filter re-centred for >= 52 deg in the z domain); the header budget on the measured K_vddo | the class-D varactor's node (C3) is 3.2-3.8 pF, on which the release 0.2 filter reads 45-48 deg; blocks/lpf.spice re-centred (C1 160 pF, C2 1.8 pF, R3 2 kOhm; a first cut with C2 1.2 pF held 55 deg but put the reference spur at -39 to -42 dBc): pm_min_deg 54.0 / 52.9 / 54.4 deg, ref_spur -46.8 / -49.3 / -45.3 dBc in the CI run of 2ebfb16 (note "loop: the filter lost its phase margin on the class-D core's varactor node"). K_vddo on the adopted core -36 to -81 MHz/V (`header`), the header's L(1 MHz) -140.6 / -142.3 / -140.8 dBc/Hz; the oscillator with header and gate bias 18.3-21.2 mW (the F2 sweep's P) |

## Crossing runs (R3-8)

On the class-D core, the gate bias and the repaired pump (release 0.2 close-out, part 3; the table of
the tail core's blocks, on commit 4e055c0, is in this file's history).

Each block's shortest bench once at each of four crossings (the two divider rows on the circuits of commit 3ca8ddc, 2026-12-24,
build/x34/cross_mmd*_X*), by hand on commit 2e7af1c (2026-12-23, clean
working tree, build/cross2, one thread a run, at most three runs at once, not in CI; the benches as in CI
with a corner header written for the crossing by build/cross2/run.py, headers in build/cross2/headers/):
X1 ss silicon, slow passives (res, cap, hbt wcs), −40 °C, 1.14 V, coil Q 12; X2 ff silicon, fast passives
(bcs), 125 °C, 1.14 V, Q 10; X3 ss silicon against fast passives, 27 °C, 1.2 V, Q 11; X4 ff silicon against
slow passives, 27 °C, 1.2 V, Q 11 (diodes follow the silicon, as in benches/spice.py header()). The
benches read the header through SIGNOFF_HEADER and the supply, temperature and coil Q through SIGNOFF_VDD,
SIGNOFF_TEMP, SIGNOFF_QCOIL; each gathers its own cells from blocks/. A bold figure misses its row.

| bench (blocks) | X1 | X2 | X3 | X4 |
|---|---|---|---|---|
| `pfd` (pfd, cp): reset 150–250 ps, Icp·R1 1.035–1.265 V, mismatch ≤ 5 %, bleed ≥ 0.12, polarity | reset **282** / 279 ps, 1.088 V, 0.90 %, 0.154, 1 | 154 / 151.5 ps, 1.093 V, 1.41 %, 0.153, 1 | 213 / 210.5 ps, 1.145 V, 0.73 %, 0.153, 1 | 180.5 / 178 ps, 1.156 V, 0.41 %, 0.152, 1 |
| `pump` (cp, lpf, bias, varactor, oscillator): ref_spur ≤ −42 dBc, curve without a zero crossing, curve bend ≤ 1 %, DN loop PM ≥ 60°, local loops PM ≥ 60° | −52.1 dBc, 0, 0.17 %, 69.7°, 66.4° | **failed**: A2's idle loop has no gain with DN held on at vctrl 0.9 V (below); the rest, from a copy that records it and goes on: −45.8 dBc, 0, 0.19 %, 75.8°, **no loop gain** (the other 35 loops ≥ 75.8°). Rerun with A2's NMOS tail ×4/3 (below): −45.8 dBc, 0, 0.17 %, 75.8°, 75.8° | −44.2 dBc, 0, 0.17 %, 73.6°, 73.6° | −49.8 dBc, 0, 0.22 %, 69.6°, 69.4° |
| `gbias` (vco_gbias): vg_offset ≤ 5 mV, vg_noise_100k ≤ 2, vg_noise_1m ≤ 1 nV/rtHz | 0.001 mV, **2.02**, **1.04** | 0.001 mV, **2.86**, **1.69** | 0.001 mV, **2.41**, **1.28** | 0.000 mV, **2.29**, **1.31** |
| `startup` (oscillator): fails at 18 points | **failed**: no operating point at DM 31, vtune 0.9 V (below); the other 17 points run at ~1 V by 6–7 ns, not judged | 0 (smallest swing 1.081 V) | 0 (1.156 V) | 0 (1.192 V) |
| `header` (vco_header): L(1 MHz) from ct ≤ −120 dBc/Hz, ready ≤ 5 µs, overshoot ≤ 10 mV | −150.9, 2.73 µs, 0.006 mV | −136.8, 1.97 µs, 0.009 mV | **failed**: the reference's ±10 mV moved vddo by −0.52 mV (below) | −142.0, 2.40 µs, 0.019 mV |
| `stress` (oscillator): ≤ 1.65 V | 1.379 V | 1.361 V | 1.463 V | 1.476 V |
| `mmdq` (divider cells): wrong periods = 0 | 0 | 0 | 0 | 0 |
| `mmdd` (the divider on the drains and on bias's ib_cml line with the /2 on it): wrong periods = 0 | 0 | 0 | 0 | 0 |
| `calfe` (front end; no row): supply sensitivity per +20 mV (< ¼ LSB), settling 50 ns after enable (≤ ¼ LSB), LSB over the 1 dB drop (≤ ⅓) | **1.21 LSB**, **0.66 LSB**, 0.30 | 0.07, 0.08, **0.79** | **0.49**, 0.09, **0.42** | **0.88**, **0.33**, 0.23 |

`calfe` is benches/calfe.py by hand as the old table ran it: A_H2 60 mV (its default), the gain picked as
the logic does (gain code 3 at every crossing), +20 mV on the front end's supply and en with the drains'
waveform held (`supply_sens_lsb`), the largest error from 50 ns after enable or after a step to the end of
its window (`settle_err_50ns_lsb`), and `lsb_over_drop_1db`. The review's table on commit 4e055c0 left the
last figure plain at X2 (0.79) and X3 (0.42); it is bold here against R3-4's ⅓.

Misses and what became of them:
- X1 `pfd`: the reset overlap 282 ps against 250, as at ss silicon, −40 °C at the corners' supply
  (pfd-reset-temperature on signoff/pending).
- X2 `pump`: with DN held on at vctrl 0.9 V (a static state of the loops' test, not of lock) the idle
  buffer A2 has no loop gain: UP's idle current (74.7 µA) into vidle is more than A2's NMOS half sinks
  there (vidle 1.003 V; build/cross2/pump_X2_idle); the headroom that XBNT's comment asks for (a tail
  above Icp) is used up at ff silicon, 125 °C, 1.14 V. Repaired: XBNT m 6 → 8; the pump bench by hand at
  X2 then runs through (A2 91.3°, every local loop ≥ 75.8°) and the corners read as before (note "pump: the
  idle buffer A2 had no loop gain at ff silicon, 125 C, 1.14 V with DN held on at 0.9 V", build/a2x2).
- `gbias` at every crossing: vg's noise, as at the corners (vg_noise rows on signoff/pending).
- X1 `startup` and X3 `header`: the benches' operating points (DM 31, vtune 0.9 V found by no method; the
  header's +10 mV reference run solved 9.1 mV low), not the circuits: the other 17 start-up points
  reach ~1 V by 6-7 ns, and the header follows its reference within 3 mV by hand (build/cross2/
  startup_X1_moreop, header_X3_diag); crossing-bench-op on signoff/pending.
- `calfe`: supply sensitivity 1.21 / 0.49 / 0.88 LSB at X1 / X3 / X4 (cal-fe-supply), settling 0.66 LSB
  at X1 and 0.33 at X4 (cal-fe-enable-cold; 46 LSB on 4e055c0), the LSB over the 1 dB drop 0.79 / 0.42
  at X2 / X3 (cal-dac-resolution).
