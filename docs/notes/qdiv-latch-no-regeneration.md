# qdiv: the first /2 did not divide (symmetric state stable)

- **Failed:** first cut of `cml_latch` (track pair 16u, hold pair 10u, tail 2.4 mA, clock gates
  biased at 0.72 V): q = qb and sq = sqb for the whole run, no output edges.
- **Cause:** too little gain. The kit's short NMOS has Vth ~0.5 V, so with the clock gates at
  0.72 V the tail node sat at 0.07 V (tail mirror in triode) and the pairs ran at
  gm·RL ~1.2-1.5: the hold pair could not regenerate within a half cycle, so the
  master-slave ring's symmetric point was stable even from an unbalanced `.ic`.
- **Fix:** wider track and hold pairs (24u, 20u, now as 6u/5u fingers) for gm·RL ~2, and a
  higher clock-gate bias (see qdiv-clock-bias-window.md). The final /2 starts by itself from
  the symmetric point in ~4 ns (run without `.ic`, tt).
- **Run:** `benches/checks/quad_check.py 4.15`, tt (deck build/qdiv/quad.cir).
