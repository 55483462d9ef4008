# vco: 1.9 V on the drains with fast silicon and low resistance at 125 C

- **What failed:** the own row osc_stress_hot (second review of the plan, case 2): `vstress_v`
  1.907 V, drain la to ground in the band sweep, on ff_cold's silicon, supply and resistors with
  the temperature at 125 C (benches/vioquad.py tuning by hand, build/lead/ff125). The same bench
  gave 1.438 V on tt silicon at 125 C and 1.373 V at ss_hot; ff_cold at −40 C gives 1.558 V.
- **Cause:** not yet isolated. The header holds vddo at 0.43·vdd = 0.54 V at 1.26 V, as designed,
  so it is not the current-fed header of the case; the core runs current-limited rather than
  class-D (vco-sine-regime.md), and its swing, about 2.4–2.9·vddo elsewhere, reached 3.5·vddo here.
- **Fix:** open for release 0.2 (signoff/pending, osc_stress_hot): an amplitude limit, a vddo
  fraction that falls with temperature, or a core that reaches class-D, judged by this row.
