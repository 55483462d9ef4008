# Vioquad design review: where each finding is shown

The findings of the design review of the plan (the design-review page beside the specification),
and the cases of the second review of the plan, each with the test or run that now shows it, or
plainly that it is not built yet and the release it belongs to. A finding counts as shown only
by a run that exists in this repository and runs in CI.

## Design review of the plan

| id | finding, in short | shown by | state |
|---|---|---|---|
| DR-1 | bandwidth is the closed-loop −3 dB frequency; the filter and gain spread set 1.65–2.70 MHz, PM ≥ 53° | `model` bench, rows bandwidth_low, bandwidth_high, phase_margin | not built yet: release 0.2 (the sampled model); the filter's start values are in `blocks/lpf.spice` |
| DR-2 | Icp must be a V/R current on an rppd matched to R1, not a beta-multiplier current | `pump` and `model` benches: Icp·R1 and Kvco over the window at every corner | partly: `blocks/cp.spice` is a V/R pump on rppd (design check `benches/checks/pump_check.py` at tt); the `pump` bench is release 0.2 |
| DR-3 | a single-ended varactor hides the CM bank from the detector | `model` bench's calibration sweep with vtune re-solved per CM code (row cal_accuracy) | not built yet: release 0.2; the varactor is differential-mode only (`blocks/varactor.spice`) |
| DR-4 | CM bank pulls f0 beyond what the window absorbs | `tuning` bench, `cm_pull_frac` over codes 0–31, every band, every corner (row cm_pull) | shown: `tuning` in every `signoff run` |
| DR-5 | CM range must cover the MIM corners and the target's spread | `model` bench: best code inside 1–30 at every corner | not built yet: release 0.2 |
| DR-6 | K_PD too large puts vpd above the supply | `model` bench: vpd of every code and the DAC levels; `logic` test with a saturated front end | not built yet: release 0.2; design check `benches/checks/cal_check.py` measures K_PD at tt |
| DR-7 | pump mismatch folds MASH noise; bleed needed; model must run the MASH through the measured pump | `pump` bench (charge-versus-timing curve), `model` bench (rows jitter, frac_spur) | not built yet: release 0.2; the bleed is in `blocks/cp.spice` |
| DR-8 | lock detector too coarse; a dead div stalled it | `logic` tests: 10 MHz offset, stopped div, slipping loop | not built yet: release 0.2 |
| DR-9 | calibration had no exits | `logic` tests: dead, saturated, offset front ends; loss of lock; ratio write | not built yet: release 0.2 |
| DR-10 | stress judged at one CM code in steady state only | `tuning` bench, `vstress_v` over every band, CM codes 0/15/16/31, both window ends, power-up (row osc_stress) | shown: `tuning` in every `signoff run` |
| DR-11 | the MMD reads p late and can divide by a wrong modulus | `mmd` bench: MASH-like p sequence at the latest p timing, modulus 22, top frequency (row mmd_moduli) | not built yet: release 0.2; p is latched inside the MMD (`blocks/levels/mmd.spice`), design check `benches/checks/mmd_check.py` |
| DR-12 | the whole transistor loop may not fit CI | `loop` bench's run time, recorded in the README | shown, and it held: the bench took over 100 minutes at tt in the CI run of 2026-12-20 (README, "Simulation cost"; docs/notes/loop-sim-cost.md); the 45-minute budget is on signoff/pending (loop-bench-time) |

## Second review of the plan (cases filed as an issue)

Both cases were checked against the plan and held; each is entered here in the project's words.

| case | finding, in short | what was done | shown by | state |
|---|---|---|---|---|
| R2-1 | The plan's varactor feed of at least 50 kΩ, into the 0.5–0.75 pF that the varactors' common node swings, puts a pole at 4–6 MHz, which costs 11–17° at the 1.25 MHz crossover (55° → about 40°, limit 50°), and its noise alone gives an FOM near −168 dB (limit −172). A model that uses the static tuning slope would not see it. | The feed is 2 kΩ of rppd with no capacitor on the common node (`blocks/varactor.spice`), still far above the varactors' 10–20 Ω at 8 GHz. Its pole, measured by hand while oscillating (vtune step 0.60 → 0.65 V, band 16, tt), has τ = 3.1 ns, 52 MHz. | hand run only (build/vco, not a bench); the loop model's PM with the pole and the FOM with the resistor's noise belong to the `model` bench | partly: the fix is in; the bench figures are release 0.2 (signoff/pending: bench-model, phase_margin, osc_fom) |
| R2-2 | A bare PMOS header fed by the beta multiplier lets vddo follow its current, ×1.44 from 27 to 125 °C: drains near 1.8 V hot on typical silicon, while ss_hot pairs heat with high resistance (current as 1/R²) and hides it. | `vco_header` regulates vddo with an amplifier driving the PMOS against a fixed fraction of vdd from an rppd divider (0.43·vdd, not the suggested 0.367: at 0.367 the lowest bands died at ss_hot and the varactor depleted, docs/notes/vco-varactor-window.md). Own row `osc_stress_hot` judges `vstress_v` at 125 °C on every corner's silicon, so typical and low resistance are hot too. | `tuning` bench, rows osc_stress and osc_stress_hot, in every `signoff run` | shown |
