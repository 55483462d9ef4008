# vco: the start-up bench stopped at ff silicon, 125 C (singular matrix at the header's vraw)

- **What failed:** in the CI run of commit f6da96a (2026-12-21), the `startup` row at ff_cold with
  `at temp = 125` gave no figure: the run of DM 12, vtune 0.9 V printed "Warning: singular matrix:
  check node xvco.xhdr.vraw" in its operating point, ngspice then found the point by dynamic gmin
  stepping and finished (exit 0), and benches/spice.py refuses any run whose log holds a singular-matrix
  line (it still does). The other eight corner-temperatures gave 0 fails.
- **Cause: the plain Newton pass of the operating point, which never converges on this deck.** ngspice
  first tries Newton from an all-zero guess and, when that fails, steps gmin. Every start-up run went to
  gmin stepping: 153 of 153 logs of the CI run, and 162 of 162 by hand (3 corners x -40/27/125 C x 18
  points, build/startup/opscan, 2026-12-21). What the pass trips on:
  - At the zero guess the bias line's diode (the bench's 4u/1u NMOS on ib) is off, so the first step
    puts the 20 uA of iref into leakage: ib = 8.6 V after step 1 (the zero-bias linearisation solved as
    a 1 pHz AC analysis, ff_cold 125 C, DM 12, vtune 0.9 V, build/startup/repro/v/it1ac.cir). The
    header's logic sits at 1.03 V on en_b, pc and pcb together. PSP through OSDI has no step limiting.
  - With every other node set to its converged value, ib alone started at 0 V still stops the pass
    (tt, -40 C); started anywhere in 0.3-0.8 V it converges. Newton's basin is small on every node:
    nodesets at the converged point plus a seeded error of +-50 mV converged 5/5 (tt -40 C and ff 125
    C), +-100 mV 4/5 and 5/5, +-200 mV 1/5 and 4/5, +-400 mV 0/5 (build/startup/opscan/basin.py).
  - The singular matrix is how the doomed pass ended this once. It comes in the reordering of one of
    the first two Newton steps, since it stays with itl1 = 1. Most likely it is the second: a vdd 10 uV
    higher removes it, and the first step's matrix, taken at zero volts, does not depend on vdd. The factorisation found an all-zero remaining column at vraw, not a
    small pivot (pivtol 1e-20 keeps it; pivrel 1e-6 or 0.1 removes it). It is a knife edge: 1 of 201
    temperatures from 120 to 130 C in 0.05 C steps (only 125.00 C); 124.99 and 125.01 C pass.
  - It is not a floating node in the header: the point is unique and vraw sits on the divider. The
    point found after the singular matrix and the point of a run that skips the pass differ by at
    most 0.1 uV on all 791 nodes and branches. No block change is needed.
- **Tried first, not kept: nodesets of the enabled header's state.** vraw 0.43 vdd, vth 0.95 vraw,
  vhi 1.045 vraw, vref = vpc = vraw, the timer expired (tm vdd, early 0, late vdd, pc 0, pcb vdd, en_b 0),
  ct = la = lb = vraw. This removed the singular matrix at the failing point, but the first pass still
  failed at every point of 2 of the 9 corner-temperatures (tt and ss_hot at -40 C). Adding ib 0.4 V
  and the OTA's tail left 4 failing (16-18 of 18 points each); with ib 0.4 V, cmp and rdy high instead, 2 (tt and ff_cold at -40 C).
  At tt -40 C, ib 0.38 V converged and ib at its exact converged value 0.4236 V did not. A few nodesets
  cannot hold a basin of ~0.1 V, so this would have been tuned to the grid and would break elsewhere
  (build/startup/enabled_state_attempt.diff).
- **Fix (benches/startup.py, OP_OPTIONS):** `.options noopiter`. The operating point goes straight to
  dynamic gmin stepping, the method that found it in every run; only the pass whose result ngspice
  threw away is skipped. A singular matrix met by the stepping itself is still printed and still fails
  the run. Waveforms are unchanged: at ff_cold 125 C the nine points the CI run had recorded match
  within 5 uV. Skipping the pass removed the singular matrix at all 201 temperatures of the 120-130 C
  sweep (stepping completed 201/201, build/startup/repro/sweep_noop.out) and at all 162 grid points
  (stepping completed 162/162, build/startup/opscan).
- **Runs after the fix** (`signoff sim signoff/vioquad.toml startup ...`, 2026-12-21, folders under
  build/signoff/vioquad.sim.startup/spec/startup/, no singular-matrix line in any log):
  ff_cold 125 C: 0 fails, smallest swing 0.701 V (DM 31, vtune 0.3), longest t90 3.5 ns;
  tt 27 C: 0 fails, 0.719 V, 3 ns (signoff ran -40 and 125 C too: 0.796 V, 3 ns; 0.571 V, 4 ns);
  ss_hot -40 C: 0 fails, 0.700 V, 3 ns. The figures at tt and ss_hot -40 C match the CI run's (0.7192,
  0.7964, 0.5714, 0.6996 V).
- **Open, for the benches' owners:** the other decks built on the same oscillator also go to gmin
  stepping in most runs of the CI run of f6da96a: tuning 30 of 42 logs, header 36/42, pump 12/15,
  model 65/93, loop 27/28, none singular yet. The same knife edge can stop them. The same option
  (or its cause, a bias line with no first guess) is theirs to take.
