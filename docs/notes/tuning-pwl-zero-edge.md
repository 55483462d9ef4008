# tuning: code edges of zero time after 1 us gave the stress figure

- **What failed:** `vstress_v` of the tuning bench in the CI run of f2a9ae0 (tt 1.492, ss_hot 1.408,
  ff_cold 1.583 V; at 125 C 1.487, 1.408, 1.559 V), pair xcore.nc4 to cm4 at every corner, was a
  numerical kick, not a stress of the circuit.
- **Cause:** `pwl()` in benches/tuning.py wrote its times with `%.4e`. Past 1 us that is 0.1 ns, so
  each code edge `t` and `t + 20 ps` printed as the same time: from 1 us on (vtune 0.7, 0.8, 0.9 V) every
  DM and CM bit switched in zero time. The largest kick came at the wrap into 0.7 V (DM 31/CM 31 to
  DM 0/CM 16): nc4 driven 0.29 V below ground under its gate at vdd. The CI run's own deck shows it
  (`1.0676e-06 1 1.0676e-06 0` on every code source of tuning/tt_temp_125/tuning_sweep.cir; the same
  run by hand with a `meas ... max` for each pair puts the largest at 1067.600 ns, build/ana/tt_temp_125).
- **Shown:** that wrap alone (20 ns at DM 31/CM 31 and vtune 0.7 V, then DM 0/CM 16; CI run's tt 125 C
  header and cells; build/ana/wrap_tt_temp_125, 2026-12-21): 1.484 V with a zero-time edge, 1.229 V with
  the 20 ps edge the bench meant.
- **Fix:** `%.7e` (0.1 ps at 2 us). The model bench's decks (benches/model_run.py, built by the same
  `deck_sweep`) stop before 1 us and were not hit. At tt the CI schedule with only this fix (build/r1_tt,
  2026-12-21) against the CI run: vstress_v 1.492 -> 1.456 V, fmax 4.5431 -> 4.5411 GHz (band 0 at
  0.9 V), cm_pull_frac 0.1942 -> 0.1970 (band 0's span, from the same point), kvco_min 166.29 -> 166.10
  MHz/V; every other figure within 0.004 of its value.
- **Figures with the fix:** the largest stress is then a varactor gate (slice B or C, to ground) at a
  CM or band switch of the top bands: tt 1.456 V (gcb to ground, build/r1_tt; build/h3_tt puts the same
  pair at the CM 16 -> 0 switch on band 0 at 0.9 V, 1.460 V);
  at 125 C from the stress bench, tt 1.414, ss_hot 1.377, ff_cold 1.442 V (build/s1_*125), all under
  the 1.65 V of osc_stress and osc_stress_hot.
