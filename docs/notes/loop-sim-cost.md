# loop: the whole transistor deck costs about three seconds a nanosecond

- **What failed:** the plan's budget for the `loop` bench, 45 minutes at a corner on one core for
  the tuning run plus lock. The whole deck (about 430 PSP devices: 116 in the divider, 110 in the
  /2 and its 16 lane buffers, 74 in the PFD of kit flip-flops, 45 in the powered-down calibration
  front end, 32 in the oscillator, 31 in the pump, 20 in the bias) simulated 5 ns in 1 052 time
  points and 3 288 Newton iterations, 17.6 s of device loading (build/lead/full10, tt): about
  3.1 s a nanosecond. Lock needs about 0.8 µs after release and the judgement 64 reference cycles
  (0.41 µs) after it, so about 1.25 µs of deck and over an hour with the tuning run.
- **Cause:** device evaluation. A probe of 200 devices each (build/probe3, tt, 5 ns) measured
  11.6 µs per PSP device and Newton iteration, 1.6 µs per rppd (R3 CMC) and 0.06 µs per cap_cmim;
  loading is 86 % of the transient's time, factoring and solving the rest. XSPICE devices (the
  MASH's d_cosim and its bridges) force trtol = 1 on the whole deck, which gave 1 852 points and
  5 561 iterations for the same 5 ns.
- **Fix, in part:** `.options xtrtol=7` restores ngspice's default truncation-error control while
  the step stays pinned at 5 ps (49 a cycle at 4.06 GHz): 43 % fewer points. The d_cosim outputs
  go through d_buffers (docs/notes/loop-dcosim-iterations.md), which had cost five times more.
  The rest is not fixed: the bench takes longer than 45 minutes at a corner, and stays on
  signoff/pending (loop-bench-time) until the deck is cheaper (fewer devices in the divider and
  the lane buffers, or a shorter lock).

## The CI run of 2026-12-20
- **What failed:** `signoff run` in CI on commit 68e4454: the `loop` bench at tt did not finish in
  its 100 minutes (tuning run 686 s, then 1.5 µs of deck); ss_hot ended after 4 895 s of
  simulation (not locked: its divider does not divide there). The whole transistor deck had
  locked by hand at tt in 1.03 µs (build/lead/lock_a: 1.5 µs in 6 202 s, 324 705 points).
- **Cause:** half of that lock time is the reference's arbitrary phase at release: the divider's
  edge came 1.9 ns after the reference's, and the loop first pumped vctrl up to 0.74 V before it
  turned to its 0.58 V lock point (plots/lock_tt.png). The behavioural loop at the tt band's
  gain locks in 0.39–1.39 µs as that phase moves over one reference cycle.
- **Fix, not yet run to its end:** a phase-aligned release. While the pump holds vctrl, the
  divider's edges do not depend on the reference, so the bench runs 8 ns past the release, finds
  the divider's first edge, and delays the reference to put an edge on it, as a sequencer that
  restarts the divider on a reference edge would. The loop then runs 1.25 µs.

## Longer steps, tried by hand (2026-12-21)
100 ns of the CI run's tt loop deck (commit f6da96a's, band 15), side by side at a load of 3-7
(/tmp/vm, not kept): pinned at 5 ps, 20 489 points, 69 537 iterations, 436 s; pinned at 7 ps,
19 076 points (the truncation-error control already holds the step near 5 ps), 428 s, the oscillator
1.7 MHz lower before the release; `xtrtol = 15` with a 10 ps ceiling, 15 103 points, 341 s, 8.8 MHz
lower, and the divider's phase 350 ps apart from the 5 ps run by 100 ns; `xtrtol = 30`, 12 549 points,
298 s, 12.4 MHz lower. A looser truncation error buys 22-32 % of the time but moves the trapezoidal
oscillator's frequency with the step it happens to take, so the loop's trajectory is no longer the
5 ps one; not taken.
