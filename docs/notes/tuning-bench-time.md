# tuning: the bench stays above its 12 min a corner

- **What failed:** the plan's 12 min a corner for the `tuning` bench (signoff/pending, tuning-bench-time).
  The CI run of f2a9ae0 took 1345-1642 s a corner; its tt run spent 1200 s in the sweep (1463 ns
  simulated, 0.82 s a simulated ns under CI's load), ~110 s in the two power-ups, ~40 s in the feed pole,
  ~45 s in the drift pair and ~8 s in the CM AC.
- **Cause:** the cost is the sweep's simulated time, and its coverage sets it. The time step is no lever:
  truncation error holds the step near 5.5 ps whatever its cap (7.5 and 10 ps caps: 8 % fewer Newton
  iterations, f -1.7 MHz; reltol 1e-2: 7 % fewer; ~3.2 iterations a point; build/ana/step, build/ana/tol,
  tt, band 16). The settling times are measured, not padding: after a vtune step f still moves 0.2 MHz at
  19 ns (0.3 -> 0.4 V, band 31); a DM bit turned off leaves its floating nodes to recharge through
  50 kohm (~50 ns, f wanders by ~2 MHz on band 0; build/ana/trans/b4off); the start-up's swing settles
  with the gate bias over ~40 ns. What the rows ask for then costs, before any settling, 224 Kvco points
  x 2.2 ns and 348 pull points x 1.5 ns at 0.6 V: ~1.0 us, ~14 min at CI's rate.
- **Attempts (tt, by hand, load 11-14 on 8 cores, CPU seconds from /usr/bin/time):**
  1. Gray band order (one DM bit a change, settle by the bit's weight), CM points 0.25 ns + 0.75-0.9 ns:
     1218 ns, 1328 CPU-s (build/h1_tt). The band points moved by 0.8 MHz rms, up to 3.5 MHz, against the
     binary order: kvco_max 218.3 -> 209.1 MHz/V, overlap_min 0.737 -> 0.757. Dropped.
  2. Binary order kept; CM points 0.25 + 0.9 ns at 0.6 V, 0.25 + 0.6 ns at 0.3 and 0.9 V; power-ups
     70 ns: 1216 ns, 1279 CPU-s, 1621 s wall (build/h3_tt). cm_pull_frac 0.194 -> 0.206: band 0's codes
     run during the slow drift after the 31 -> 0 wrap and a shorter dwell reads more of it. The 0.6 V cut
     is dropped.
  3. Binary order and the pull points as run in CI; only the stress-only points at 0.3 and 0.9 V cut
     (0.25 + 0.6 ns) and 70 ns power-ups: 1338 ns, 1543 CPU-s, 1645 s wall (build/h4_tt). Against the CI
     schedule with only the PWL fix (build/r1_tt, 1635 CPU-s, 2000 s wall, same load): kvco_spread
     1.3147 -> 1.3238, overlap_min 0.7368 -> 0.7328 (the later points' history changed). Dropped.
  Left in the bench: the CI schedule (1463 ns; r1_tt is its run) and 70 ns power-ups (their largest pair
  peaks at 28.6 ns at tt and 23.8 ns at tt 125 C; DM 0's varactor gates at 60.0 ns, 0.1 V under), ~4 %.
- **Found on the way:** the CI run's code edges were zero-time past 1 us (docs/notes/tuning-pwl-zero-edge.md),
  which set its vstress_v and moved the band points at 0.7-0.9 V by up to 2.6 MHz (build/r1_tt: the CI
  schedule with only that fix).
- **Fix:** none within the rows' coverage. Ways for the lead: all 32 CM codes on fewer bands (the pull's
  spread falls with the band at tt: 27.6, 18.5, 12.0, 7.0, 4.1 MHz on bands 0, 4, 8, 12, 16, build/h1_tt;
  band 0 gives the row at tt and ff_cold), about -200 ns for six bands fewer; or the sweep split in two runs
  side by side (wall time, not CPU).
