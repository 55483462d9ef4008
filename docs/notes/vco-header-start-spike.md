# vco header: ct spikes when the core starts from its DC point at full vddo (ff, 125 °C)

- **Since (2026-12-21):** the tail-biased core of commit ccae18c draws about the same current before and
  after it starts (slope on vddo −1.1 to +0.5 mS): starting from the operating point at band 16, ct
  rises 23 mV (tt), 15 (ss_hot), 29 (ff_cold), 24 (ff, 125 °C) and the drains peak at 1.041, 0.841,
  1.214, 1.043 V (`benches/header.py`, final header, build/header/fin_*). The clamp is kept as a guard
  with its shunt off (2:1 mirror), so it adds no noise. The tuning bench's vstress_v on that core with
  this header was not run here (a run at ff, 125 °C was stopped for the loop fix below). That core is a
  current-source load on ct, which left the regulator in a 0.2 V limit cycle at ff, 125 °C once the
  precharge opened; a 50 ohm zero in the pass gate's capacitor fixed it (enable overshoot 0.02 mV).
  What follows is the first core (commit 4a257f0).
- **What failed:** the row osc_stress_hot on ff silicon at 125 °C: `vstress_v` 1.680 V (lb to ground)
  against 1.65 V (benches/tuning.py by hand on the core, varactor and coil of commit 4a257f0 with the new
  header, build/header/tun_ff125, 2026-12-21, 1401 s; release 0.1 gave 1.907 V). The peak is at 2.6 ns,
  as the sweep's first point (band 0, vtune 0.3 V) starts from the deck's operating point; every later
  point of the sweep stays at or under 1.477 V of differential peak.
- **Cause:** at its DC point (gates on the drains, Vgs = Vds = vddo) the core draws 21 mA at ff, 125 °C,
  and 12.5–13 mA once it oscillates; the drop comes in ~2 ns, faster than the regulator's loop (its
  dominant pole is the ~100 pF on the pass gate, chosen for noise and stability) can close the pass
  device, so the excess charges the decap. The drains follow ct about five to one in that transient:
  with an ideal vddo of 0.5506 V the same start peaks at 1.396 V (build/header/load, band 0).
  In the product the header's soft start (the reference ramps with τ ≈ 0.4 µs from 0 V at en) lets the
  core start at a low vddo and a low DC current; the tuning bench starts at full vddo instead.
- **Attempts** (band 16 unless said; `osc_run` of benches/header.py at ff, 1.26 V, 125 °C; build/header/b1):
  no clamp, 40 pF decap: ct +147 mV, drains 1.839 V. Clamp (PMOS pair against vhi, NMOS shunt):
  0.1 mA, vhi 1.07·target: +96 mV, 1.708 V; 0.2 mA, 1.045: 1.634 V; decap 60 pF: 1.615 V; smaller
  pair: 1.606 V; band 0, vtune 0.3: 1.681 V. A 2:1 mirror holding the shunt's gate at 0.1 V: 1.781 V;
  1.5:1 and 0.4 mA: 1.766 V; a 0.5 pF coupling from ct to the shunt's gate: 1.814 V; 40 pF instead of
  100 pF on the pass gate: 1.674 V. vhi 1.03·target: 1.654 V with 0.2 mA and 1.619 V with 0.4 mA, but the
  shunt then idles at 1.3 and 2.1 mA at ff, 125 °C. Kept: 0.2 mA, 1.045, 1:1, 60 pF (the shunt just off).
- **Fix, not yet made:** the core's DC current not set by vddo (design review R-2; the core's gate bias
  is being redesigned), which removes the drop; or the tuning bench reading stress after its own
  start-up from the operating point, with the start judged through the enable (by hand below); or a
  clamp idling at 1.3–2 mA at hot corners (≈ 2 mW, and its noise on ct).
