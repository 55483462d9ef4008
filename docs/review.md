# Vioquad design review: where each finding is shown

The findings of the design review of the plan (the design-review page beside the specification),
the cases of the second review of the plan, the review of release 0.1 (R-1..R-16) and of the revised
plan (RP-1..RP-5), each with the test or run that now shows it, or plainly that it is not built yet
and the release it belongs to. A finding counts as shown only
by a run that exists in this repository and runs in CI.

## Design review of the plan

| id | finding, in short | shown by | state |
|---|---|---|---|
| DR-1 | bandwidth is the closed-loop −3 dB frequency; the filter and gain spread set 1.65–2.70 MHz, PM ≥ 53° | `model` bench, rows bandwidth_low, bandwidth_high, phase_margin (benches/model_run.py, model/loop.py) | shown: CI run of f6da96a, BW 1.74-2.32 MHz, PM >= 52.3 deg over bands, window and ratios at every corner |
| DR-2 | Icp must be a V/R current on an rppd matched to R1, not a beta-multiplier current | `pfd` rows pump_icp_r1 (Icp*R1 within +-10 %) and `pump` bench; `model` bench's BW set over Icp in the window and Kvco over the window | shown: Icp*R1 1.152/1.091/1.213 V (signoff sim pfd, 2026-12-21); the Kvco window row kvco_window is missed (signoff/pending) |
| DR-3 | a single-ended varactor hides the CM bank from the detector | `model` bench's calibration sweep (benches/f2sweep.py, vtune re-solved per CM code) and cm_cal run on it | shown: CI run of f6da96a, cal_accuracy 0.37 / 0.16 / 0.37 dB (the PN is flat over the codes, so this shows little of F2) |
| DR-4 | CM bank pulls f0 beyond what the window absorbs | `tuning` bench, `cm_pull_frac` over codes 0–31, every band, every corner (row cm_pull) | shown: `tuning` in every `signoff run` |
| DR-5 | CM range must cover the MIM corners and the target's spread | `model` bench: the kept and best codes of the sweep | built; F2 sweeps by hand put the A_H2 peak at 20/16/24 (tt/ss_hot/ff_cold), inside 1-30 |
| DR-6 | K_PD too large puts vpd above the supply | `model` bench (vpd per code, DAC levels, cal_error); `logic` test with a saturated front end | shown by the logic test (test_cal_saturated_front_end); vpd <= 0.65 V by hand at every corner (benches/calfe.py) |
| DR-7 | pump mismatch folds MASH noise; bleed needed; model must run the MASH through the measured pump | `pump` bench (charge-versus-timing, row pump_curve), `model` bench (jitter, frac_spur through the measured curve) | built: the bleed is 15 % of the pump's own V/R reference (row pump_bleed, met at every corner and -40/125 C); the MASH runs bit-true through the curve in model/timedomain.py |
| DR-8 | lock detector too coarse; a dead div stalled it | `logic` tests: 10 MHz offset, stopped div, slipping loop (row logic_tests) | shown: tests/logic/test_vioquad_logic.py, 0 failures (benches/logic.py, 2026-12-21) |
| DR-9 | calibration had no exits | `logic` tests: dead, saturated, offset front ends; loss of lock; ratio write (row logic_tests); planted fault cm_cal_ignores_trip | shown: 0 failures; the planted fault cm_cal_ignores_trip is caught (CI run of f6da96a) |
| DR-10 | stress judged at one CM code in steady state only | `tuning` bench, `vstress_v` over every band, CM codes 0/15/16/31, both window ends, power-up (row osc_stress); at 125 C the `stress` bench (row osc_stress_hot) | shown: `tuning` and `stress` in every `signoff run`. Until commit f1045a4 the tuning bench's code edges past 1 us were zero-time (PWL times printed to 0.1 ns), and that artefact set vstress_v at every corner (1.487 V at tt 125 C against 1.229 V with the 20 ps edge, by hand; docs/notes/tuning-pwl-zero-edge.md); fixed |
| DR-11 | the MMD reads p late and can divide by a wrong modulus | `mmd` bench: MASH-like p sequence at the latest p timing, modulus 22, 4.85 GHz (row mmd_moduli); `mmdq` bench (p changing every div cycle, row mmdq_wrong) with the planted fault mmd_p_wrong_edge (the p latch capturing on the other edge) | shown: 0 wrong at three corners by hand (build/mmd/bench_<corner>); the late-write run by hand only; mmdq 0 of 12 wrong on the divider, 12 of 12 with the planted fault at three corners (build/mmdfault, by hand); CI figures in the README |
| DR-12 | the whole transistor loop may not fit CI | `loop` bench's run time | measured: 3.05-3.71 s a simulated ns at 338 devices (docs/notes/loop-deck-cost.md); loop-bench-time on signoff/pending |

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
| R-1 | the CM resonance did not show: A_H2 flat over the codes, the pair diode-connected for the CM | F2 sweep first on the release-0.1 core (rising 57.5 -> 63.2 mV, no peak), then five designs: AC-coupled gates, a tail on its own bias from `vco_gbias` (docs/notes/vco-f2-attempts.md) | `model` bench's sweep (benches/f2sweep.py); plots/f2_sweep_tt.png | partly: A_H2 has an interior peak at every corner (4-7 %); the 1 MHz PN is flat within +-0.5 dB (f2-pn-minimum on signoff/pending) |
| R-2 | slow silicon did not start cold | gate and tail bias from `vco_gbias`, not vddo | `startup` bench, row startup at -40, 27, 125 C | CI run of f6da96a: 0 fails at 8 of 9 corner-temperatures, ff_cold at 125 C stopped on ngspice's singular-matrix warning in a plain-Newton pass that never converges on these decks; the bench now starts from gmin stepping (docs/notes/vco-startup-ff125-singular.md): 0 fails at ff_cold 125 C, tt 27/-40/125 C and ss_hot -40 C by hand; the whole row in CI (README) |
| R-3 | the header's own noise (22.6 nV/rtHz) | filtered reference (2 MOhm rhigh, 40 pF), low-noise OTA | `header` bench rows header_pn, header_pn_hot; the model's FOM counts it | met: -150.3 tt, -159.0 ss_hot, -156.2 ff_cold; at 125 C -150.8, -159.0, -140.0 (signoff sim header, 2026-12-21) |
| R-4 | ct overshoot at enable | precharge timer as soft start, a clamp for the start from DC | row header_overshoot; row osc_stress_hot (`stress` bench) | overshoot 0.006-0.019 mV by hand; osc_stress_hot 1.377-1.442 V at 125 C by hand on the stress bench (runs s1, s2 of the tuning branch, 2026-12-21, before the gate-bias change; the whole row in CI) |
| R-5 | the front end could not resolve the core | cal_buf two stages, cal_pga with a 2-bit gain in the calfe level, the logic's gain pick before the sweep (rtl/cm_cal.sv, register GAIN), V/R-referenced cal_dac with a pedestal (1.9 pF on pg: its loop oscillated at ~63 MHz, docs/notes/cal-dac-oscillation.md) | `model` bench (cal_accuracy, the RTL's pick on every gain's vpd); `logic` tests on the transistor front end's vpd tables (model/tables/) | partly: K_PD 4.3-4.6 (tt, ff_cold), 0.78 at ss_hot's 30 mV; supply sensitivity, small A_H2 and the DAC's resolution missed (cal-fe-supply, cal-fe-small-a, cal-dac-resolution on signoff/pending) |
| R-6 | large-signal CM pull; F_CM moved 2 steps over vtune | tail core: pull 14.9/7.2/24.5 MHz at vtune 0.6 (tt/ss_hot/ff_cold); F_CM printed by `tuning` | rows cm_pull, varactor_fcm_shift | missed (CI run of f6da96a): cm_pull 0.194 tt, 0.287 ff_cold; F_CM 1.34-2.01 LSB (signoff/pending) |
| R-7 | Kvco 100-500 MHz/V; varactor node on C3 | three-slice varactor (staggered gate bias), filter with the node as C3 (R3 1.0 kOhm + feed, C2 2.2 pF) | row kvco_window; `model` BW/PM over the window | CI run of f6da96a: spread 1.313 tt (met), 1.383 ss_hot, 1.440 ff_cold (signoff/pending); model BW 1.74-2.32 MHz, PM >= 52.3 deg at every corner |
| R-8 | bleed from the beta multiplier | bleed 3 of the sink's 20 fingers (15 % of the V/R current) | rows pump_bleed (-40, 27, 125 C), pump_curve | met: 0.152-0.154 at every corner and temperature (signoff sim pfd, 2026-12-21) |
| R-9 | the divider stopped at ss_hot | own tail and clock pair per CML latch, rail-to-rail converter, full-swing p latch | row mmd_moduli at 4.85 GHz | 0 wrong at three corners by hand (build/mmd2/c5_<corner>); 126 devices against 70 (signoff/pending) |
| R-10 | the phase-aligned release stood for a restart the product lacked; a dead divider printed no power; readers did not check the stop time | `restart` in the divider and the logic, released on refclk's falling edge; precheck prints div_edges and power; readers take tstop; a release preset (mmd_ctrl, register REL_K) cuts the first period short or long for band search's residue (docs/notes/loop-release-preset.md) | `loop` bench; tests/test_measure.py (records cut at 90 %); tests/test_rtl.py (the preset) | by hand (build/lead/lk2_*): tt locked 0.47 us after release, ss_hot 0.34 us; ff_cold not locked with the model's pick (lock on signoff/pending); CI figures in the README |
| R-11 | the whole deck cost ~3 s a simulated ns | loop deck of RP-4 (lane 0 only, front end behind its buffer left out), PFD 33 devices | docs/notes/loop-deck-cost.md, docs/notes/loop-sim-cost.md | 5.33 -> 3.05 s/ns at the same load; 355 devices, not ~250; 3.9-4.7 s/ns under CI's load (loop-bench-time on signoff/pending) |
| R-12 | lane buffers never reach the rails at ss_hot | not in this release | `quad` bench | release 1.0 |
| R-13 | the /2's clock-gate bias; lanes never checked | the loop bench checks lane 0's four phases toggle at f/2 in order (lanes_ok) | `loop` bench | bias from a replica and the quad bench: release 1.0 |
| R-14 | pending hid failures behind "not built" | every reason states its measured figure and run | this file and signoff/pending, read at review | done in this release's rows |
| R-15 | truncated input did not always fail | every waveform reader takes the stop time | tests/test_measure.py: a record cut at 90 % fails in each reader | shown (pytest) |
| R-16 | `make lock` failed on a fresh clone | the lock target draws the plot and prints the verdict whatever other rows say; fails only when not locked or a simulation fails | tests/test_lock_target.py | shown by the test; `make lock` on a clean clone not run in this session |
| RP-1 | band search started on a dead oscillator | header precharge and a vddo-ready output; seq waits for it | `logic` test test_power_up_to_ready (with the header's measured settling) | shown (0 failures) |
| RP-2 | the varactor node cannot be counted in a 0.5 pF C3 | the node is C3 itself (no MIM on vtune) | `pump` bench's and the model's BW/PM | computed 2.06 MHz, 55.3 deg at tt (python-control on the pump bench's measured values) |
| RP-3 | a DAC from ib_cal moves x2.2 over temperature; one pedestal too coarse | DAC from a V/R reference of the pump's ratio; cal_pga gain range picked by the logic | benches/calfe.py by hand; `logic` tests test_cal_gain_every_trip, test_cal_gain_trips_at_3 | DAC full scale/vdd 0.580-0.618 over the corners; the RTL keeps the model bench's gain at three corners (3 / 3 / 2) |
| RP-4 | ~350 devices remain | the loop deck of the plan's Verification section | docs/notes/loop-deck-cost.md; the `loop` bench's time in CI | 355 devices (the divider, 126, and the header, 52, over the plan) |
| RP-5 | coupling caps pass 2 f0 | gates' 2 f0 CM measured in the sweep: 0.79-0.86 of the drains' | benches/f2sweep.py | measured (docs/notes/vco-f2-attempts.md) |
