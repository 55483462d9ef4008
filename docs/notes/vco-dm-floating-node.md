# vco: open DM switches' floating nodes gave 1.59 V gate stress

- What failed: vstress_v 1.59 V at tt, between xcore.nb0 and dm0 (benches/tuning.py, tt, first cut). A
  toggling run (build/vco/hand/run3.py, tt) showed the open cell's nodes swinging -0.55 .. +0.8 V.
- Cause: an open cell's nodes na/nb floated and rectified on their junctions. A switch turned on (gate to
  vdd in 20 ps) while its node sat at the negative peak, so gate-to-node briefly exceeded 1.6 V; the
  junctions' forward bias also cost Q.
- Fix: 50 kohm of rhigh from each node to ct (vddo). An open node now swings around vddo and never goes
  much below 0 V; a closed one costs 11 uA. After the fix the DM switches no longer set the maximum, at tt
  (benches/tuning.py, tt, build/vco/tuning_tt_v2).
