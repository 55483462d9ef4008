# mmd: the divider benches' time (mmd, mmdq)

- Target (issue 6, CI time): `mmd` <= 150 s and `mmdq` <= 60 s a corner on one core; in the CI run of
  f2a9ae0 they took 370-414 s and 85-102 s a corner (mmd/CORNER, mmdq/CORNER), holding two of the eight
  slots for the first ~7 minutes before the loop bench could start.
- Where the seconds go: every run is a transient at 4.85 GHz of the 126-device divider, and the cost is
  the number of input cycles times the steps a cycle (ngspice takes the maximum step all along: 41855
  rows for the static run's ~837 cycles at 50 a cycle). Static run 183-207 s, mash 137-164 s, small
  44-53 s (CI run of f2a9ae0).
- Cuts, each argued in benches/mmd.py beside its constant:
  1. 25 steps an input cycle, not 50. The figures are whole periods judged to 0.05 input cycles, a
     latency and a mean power, not a frequency. Quick run at tt, 50 against 25 steps (build/mmd/quick,
     build/exp/mmdq_25, 21 Dec 2026): every period within 0.001 input cycles, latency 3.533 -> 3.537;
     20 steps (build/exp/mmdq_20) still within 0.002 and 3.540, but no faster by wall time under load,
     so 25 is kept.
  2. The stop time allows 12 input cycles from restart to the first div edge, not 40 (quick: 20): the
     measured latency is 3.0-5.1 at the three corners. A later edge leaves periods short of the stop
     time, which count wrong: the check is stricter, never looser.
  3. The small-drive run counts moduli 16, 22 and 31 once each (was twice): its figure is the restart
     latency, and each of its moduli is counted twice at full drive in the static run.
  4. The MASH-like sequence is 12 words (10 periods judged), not 24 (22): the fixed head with the
     largest steps 22 <-> 30 both ways and 22 and 30 twice running, and three seeded words.
- Kept: every modulus 16-31 twice at a static p (the first period after p moves is a transition, the
  second is the first at a held p; a wrong modulus shows in the first static period, since the chain
  starts each output cycle from the same state, so a third adds nothing); the quick run's 12 periods.
- Changed on purpose: the MASH-like sequence now runs at the latest p timing (p written 1.9 ns after div),
  as the architecture's "Verification" asks; it was at mmd_ctrl's early timing, which the quick run
  (mmdq) keeps. Its by-hand `late` option is gone (it was this run).
- Seen, not a figure: at ss_hot, with restart released at 0.81 of an input cycle (mash and quick runs),
  the first div edge out of restart comes 0.38 input cycles later with 25 steps than with 50 (quick:
  latency 5.431 against 5.054, first period 24.965 against 25.339; the second edge within 0.003): the
  release lands close to an input edge there, and that edge's race goes the other way. The first
  period is never judged and the second edge agrees, so no count moves; restart_cycles, from the static
  run's release at 0.37, moves 0.002 (4.893 against 4.891). The restart's timing window at ss_hot is a
  question for the divider's owner.
- Measured by hand, 21 Dec 2026 (build/mmd_CORNER.out, build/mmd_tt2.out, build/mmdq_CORNER.out), against
  the CI run of f2a9ae0 (CI -> now): restart_cycles 3.982 -> 3.985 (tt), 4.891 -> 4.893 (ss_hot),
  3.458 -> 3.461 (ff_cold); mmd_power_mw 2.485 -> 2.484, 2.139 -> 2.137, 2.908 -> 2.907;
  restart_cycles_small 3.733 -> 3.737, 4.626 -> 4.630, 3.206 -> 3.211; wrong_moduli 0, quick_wrong 0
  of 12 at every corner; every judged period within 0.003 input cycles of its CI count. Planted fault
  mmd_p_wrong_edge on a copy, quick run at tt: quick_wrong 12 of 12 (build/fault_mmdq_tt.out).
- Time by hand, with a load of 10-12 on 8 cores throughout (CI's per-step rate is ~1.5x this
  machine's then): mmd 253 s wall / 172 s CPU (tt), 355 / 200 (ss_hot), 345 / 200 (ff_cold); mmdq 74 /
  43, 96 / 60, 91 / 57. By steps (31,500 against 86,600 for mmd; 9,250 against 18,900 for mmdq) at the
  CI run's own rate (4.5-4.6 ms a step), ~145 s and ~42-50 s a corner: the targets, but by estimate,
  not shown on a quiet core.
