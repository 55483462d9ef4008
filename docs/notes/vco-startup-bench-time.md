# vco: the start-up bench took 420-558 s a corner-temperature (target <= 3 min in CI)

- **What failed:** in the CI run of f2a9ae0 (2026-12-21) the `startup` row's nine runs (three corners at
  -40, 27 and 125 C) took 420-558 s each, ~71 CPU-min of CI's ~640, against a target of 3 min a run.
- **Where the seconds went** (one point by hand, tt 27 C, DM 31, vtune 0.3 V, build/an/t1, 2026-12-21,
  ngspice `rusage`): netlist loading, expansion and parsing 0.9 s, the operating point (gmin stepping,
  `noopiter`) 0.56 s, the 30 ns transient 29.2 s. The transient took 6040 time points (tmax 5 ps) and
  19613 Newton iterations (3.2 a point); loading the ~85 PSP devices was 23.6 s of it, factoring 2.6 s,
  solving 0.8 s. So the cost was 18 points x 30 ns x ~1 s a simulated ns; the operating points and the
  parses were ~5 %.
- **Cause:** every point ran 30 ns, while the slowest start in the CI run reached 90 % of its swing at
  4.5 ns (ss_hot, 125 C, DM 31) and most by 2-3 ns. The 30 ns served only the slow droop that follows the
  start: from 8 ns to 30 ns the swing falls by another 1.3-7.0 % (all 162 points of the CI run, read from
  its records), so a swing read early is higher than the steady one.
- **Tried, not kept** (tt, DM 31, vtune 0.3 V, build/an/step_tt_27, machine load 4-11 on 8 cores):
  - A longer step alone: with tmax 10 ps the truncation error still holds the step at ~6 ps (median
    5.9-6.0 ps from 3 to 30 ns) and rejects 502 points; 9 % fewer iterations.
  - trtol 15 and 30 (tmax 20 ps): "Timestep too small" on node la at 3.5-3.7 ns.
  - KLU, `bypass=1`: no gain (the time is in the device loads).
  - One fixed judged time of 7 ns: the two 2 ns windows of the slowest point (ss_hot, 125 C) differ by
    3.6 %, at the tolerance; 8 ns (1.7 % at worst) was kept as the last stop.
- **Fix (benches/startup.py):**
  1. One ngspice session runs all 18 points (`alter` on the code sources and vtune; one parse, an
     operating point per point).
  2. Each point pauses at 6 and 7 ns and ends there once its swing is steady (last 2 ns within 3.5 % of
     the 2 ns before, above 0.4 V); else it runs on to 8 ns. A point not steady at 8 ns, or under 1.15 x
     0.4 V, is run again from its operating point to 30 ns and judged there, as before: a slow start is
     never cut short.
  3. The swing figure is read as before, on 28-30 ns of a 30 ns run at the CI's 5 ps step, for the point
     with the smallest swing where it stopped and any point within 1 % of it (within 5 % of the smallest,
     no point drooped more than 0.61 % beyond it on to 30 ns; the nearest lay 1.15-2.16 % above it).
  4. The 6-8 ns runs step at 6 ps (13 % fewer iterations than 5 ps; swings at 8 ns moved <= 2 mV).
  Replayed on the CI run's 162 records before any run: 153 points end at 6 ns, 8 at 7 ns, 1 at 8 ns;
  every corner-temperature gives the CI's fails, smallest swing and longest t90.
- **What is no longer seen:** a swing that is steady at 6-8 ns and collapses later at a point other than
  the smallest. The CI run has none (the droop to 30 ns is 1.3-7.2 % at every point).
- **Runs after the fix:** see the table below (`signoff sim signoff/vioquad.toml startup --corner C
  --at temp=T -j 1`, one at a time, build/sig/C_T, 2026-12-21).

  | corner, temp | startup_fails CI / now | startup_swing_min_v CI / now | startup_time_max_ns CI / now | points ending at 6 / 7 / 8 ns (+30 ns) | wall CI / now (load) |
  |---|---|---|---|---|---|
  | tt -40 C | 0 / 0 | 0.796418 / 0.796418 | 3 / 3 | 17 / 0 / 0 (+1) | 485 / 155 s (11.4-11.9) |
  | tt 27 C | 0 / 0 | 0.719178 / 0.719178 | 3 / 3 | 17 / 0 / 0 (+1) | 478 / 133 s (11.9-12.1) |
  | tt 125 C | 0 / 0 | 0.571426 / 0.571426 | 4 / 4 | 13 / 4 / 0 (+1) | 425 / 125 s (10.4-12.1) |
  | ss_hot -40 C | 0 / 0 | 0.699548 / 0.699548 | 3 / 3 | 17 / 0 / 0 (+1) | 440 / 152 s (10.4-11.0) |
  | ss_hot 27 C | 0 / 0 | 0.625812 / 0.625812 | 3.5 / 3.5 | 17 / 0 / 0 (+1) | 420 / 109 s (11.0-11.4) |
  | ss_hot 125 C | 0 / 0 | 0.483888 / 0.483888 | 4.5 / 4.5 | 10 / 7 / 0 (+1) | 474 / 114 s (11.4-11.6) |
  | ff_cold -40 C | 0 / 0 | 0.928708 / 0.928708 | 2.5 / 2.5 | 17 / 0 / 0 (+1) | 558 / 124 s (11.3-11.6) |
  | ff_cold 27 C | 0 / 0 | 0.853652 / 0.853652 | 3 / 3 | 17 / 0 / 0 (+1) | 509 / 105 s (10.3-11.3) |
  | ff_cold 125 C | 0 / 0 | 0.700878 / 0.700878 | 3.5 / 3.5 | 17 / 0 / 0 (+1) | 468 / 115 s (10.3-11.7) |

  Wall is signoff's whole run, by hand, one at a time, with the machine's 1-minute load (8 cores) at its
  start and end; CI's is command.log's time less command.log.cmd's. The point run to 30 ns was DM 31,
  vtune 0.3 V everywhere, and no other point came within 1 % of it; no point needed 8 ns or a second run
  for not being steady. Nine runs: 1132 s in all (~19 CPU-min, against ~71).
- **The pause itself:** ngspice puts a time point at the stop and restarts its step after it, so a paused
  record is not the one an unpaused run gives after 6 ns: at ss_hot 125 C, DM 28, vtune 0.3 V (paused at
  6 ns, ended at 7 ns) the swing in 5-7 ns differs by 0.02 mV of 505 from an unpaused run
  (build/an/resume, 2026-12-21).
