# pump: reference spur against the plan's budget

- Row ref_spur (limit -42 dBc) is met; the plan's budget, -55 dBc with the bleed (architecture, "Noise,
  spur and power budgets"), is not.
- Run: `VIOQUAD_CORNER=tt benches/pump.py`, build/pump/bench_tt, 2026-12-21: the locked loop (PFD, pump,
  filter on transistors, the varactor block on vtune with its drains driven at 4 GHz by the measured
  0.51 V mean and 0.83 V peak-to-peak, behavioural oscillator of the measured 196 MHz/V, /26) gives
  8.25 mV (peak) of f_ref on vtune: ref_spur_dbc = 20 log10(Kvco V1 / (2 f_ref)) = -45.7 dBc.
- Cause: the 15 % bleed. In lock UP runs 0.97 ns a cycle to return the bleed's 96 fC, all at once, into
  C2 (2.2 pF) and through R3 + feed (3.58 kOhm) onto the varactor node (1.55 pF), a pole at ~29 MHz,
  only 5.5x below f_ref. The bleed itself must stay >= 12 % (R-8), so the ripple's charge is fixed.
- Ways out, none taken yet: a larger C2 (2.4 pF costs ~0.7 deg of margin at x1.29 and gives ~0.8 dB), a
  sampled (track-and-hold) pump output, or the bleed spread over the cycle as it is now but with UP's
  return pulse split (an offset pump); each moves the loop's margin or the noise and needs the model.
