# loop: the phase step met a loop still finishing its acquisition; the model starts where the loop is

- **What failed:** review finding R3-6, row step_agreement against the review's 10 %: 17.08 / 1.15 /
  6.20 % (tt / ss_hot / ff_cold) by hand on 4e055c0 (build/hand/l_*), 18.32 / 5.72 / 3.32 in the CI
  runs of dd4bd1a and 6ff5e10, 4.32 / 16.18 / 19.84 in the review's rerun. The figure moved from run
  to run with the same loop. The model started at rest at its lock point.
- **The residual** r_meas - r_model, through the 0.20 us window: tt 0.076 at the step, rising to 0.229
  (a + b exp(-t/tau): a 0.32, b -0.25, tau 186 ns); ss_hot -0.010 to +0.019 (tau 260 ns); ff_cold
  0.077, down to 0.047 and up to 0.059 (tau 84 ns, offset 0.046). The model's closed-loop time
  constants at tt are 3 ns, 121 ns (a pair at 0.98 MHz) and 312 ns: the residual is made of the loop's
  own modes, not a new pole. Its value at the step, 7.5 ps of a 100 ps step at tt and ff_cold, is
  the lateness just before the step against the lock window's mean (978.4 ps at tt): before the step
  the record was still moving.
- **The lock window** (loop.txt per reference cycle, by hand, 2026-12-22): at tt the lateness fell
  from 981.5 ps (577 ns) to 971.4 ps (737 ns), about 0.5 ps a cycle, the oscillator +85 ppm at the
  step with vctrl and vtune flat within 0.1 mV; ff_cold fell 997 -> 983 ps, +36 to +41 ppm at the
  step; ss_hot 918-920 ps, -5 ppm. The loop passes its judgement (100 ppm, 30 ps) in the last
  part of its acquisition tail, and the step adds to a tail that goes on. The oscillator does not
  drift under it: its frequency at vmid as the loop meets it (f - Kvco (v3 - vmid)) stays within
  0.05 MHz from 600 ns to the step at tt.
- **The model's dynamics are right there:** started from the state it reads off 32 edges ending at
  500 or 600 ns (below), the model predicts the transistors' lateness to the step within 0.9-1.4 ps
  (tt), 0.03-0.6 ps (ss_hot) and 1.2-2.4 ps (ff_cold), while the record moves up to 21 ps. From
  400 ns at tt, still 15 mV of vtune and -700 ppm from lock, it misses by 21 ps.
- **The term:** the loop's state at the step. model/timedomain.py, observe_state: near lock the
  record before the step is the closed loop's free response, x[k+1] = (Ad + Bd g c) x[k],
  e[k] = e_eq + c x[k] (g the pump curve's slope at its lock point, c = -T_vco/(2 pi) on phi);
  least squares over the 32 edges before the step give x (v1, v2, v3, phi) and e_eq, the loop's own
  lock offset. step_err_pct runs the model from there, its curve moved to e_eq, and normalises both
  responses on the same e_pre. e_eq is not the pump bench's curve zero: at ss_hot, settled, the deck
  sits at 918-920 ps against the curve's 935 ps (PFD driven by the MMD, not by ideal sources, and the
  curve is read at vctrl 0.6 V, the loop sits at 0.56-0.65 V).
  The loop bench writes the 32 edges before the step into step.json (t_pre, err_pre_ps);
  model_bench.step_agreement passes them; a step.json without them gives the model at rest as before.
- **Figures,** from the saved records re-judged by the bench's own judge_loop (Python, no
  simulation) and step_compare on the saved step_params.json:

  | corner | from rest | from the observed state | e_eq (curve's zero) | state at the step |
  |---|---|---|---|---|
  | tt | 17.08 % | 1.47 % | 944.5 ps (960.9) | +85 ppm; v2 +1.41, v1 -2.86 mV |
  | ss_hot | 1.15 % | 1.52 % | 916.3 ps (935.3) | -3 ppm |
  | ff_cold | 6.20 % | 4.89 % | 981.2 ps (981.6) | +45 ppm; v2 +0.97 mV |

  Over 16, 24 or 64 edges: tt 3.84 / 2.25 / 2.84, ss_hot 1.74 / 1.55 / 1.78, ff_cold 4.11 / 1.56 /
  5.81 %. With e_eq held at the curve's zero, 32 edges: 4.59 / 4.50 / 4.78 %.
- **Ruled out** as the missing term (from rest, the three corners): Kvco from the loop record at the
  lock's vtune (185 / 218 / 187 MHz/V against 197 / 212 / 174 MHz/V) gives 14.65 / 2.13 / 8.51 %; the
  model bench's tuning tables give 4.8 % less / 1.8 % less / 2.4 % less Kvco there, the loop record
  4-8 % less / 0-3 % more / 7-9 % more: the two disagree, so Kvco's curvature is not taken in. The
  capacitance behind R3 from the record (i_R3 against dvtune/dt: 2.69 / 2.07 / 2.33 pF against
  C3 2.21 / 2.13 / 2.45 pF) gives 15.15 / 1.37 / 6.60 %; 0.2 pF of the pump's and buffers' gates on
  vctrl 16.41 / 0.77 / 5.68 %; the charge at the edge (t_q = 0) 17.33 / 1.27 / 6.48 %; no feed pole
  18.31 / 2.20 / 7.50 %. Loop gain x0.8 brings tt to 9.31 % and takes ss_hot to 7.38 %.
- **Stands in CI when** the loop bench has run again at the three corners with this judge_loop
  (step.json with t_pre): the row's figure is then the model from the observed state. No new
  simulation and no new figure in step_params; the deck and its run time are unchanged.

## In CI

The CI run of b0e59db (the loop bench with this judge_loop, the same deck): step_agreement 1.47 /
1.52 / 4.89 % at tt / ss_hot / ff_cold, the figures of the re-judged records above.
