# vco: the core runs current-limited (near sine), not class-D

- What failed: the drains swing about 0.01 V to 2.2-2.4 vddo, a near-sine around vddo, not the class-D
  half-sine to pi*vddo. The drains' common-mode 2nd harmonic is ~20-30 mV, not ~2/3 vddo ~ 0.3 V (FFT of
  v(la), v(lb); build/vco/hand/run1.py, DM 16, CM 16, vtune 0.6, tt).
- Cause: class-D holds each drain at ground for half a cycle while the switch sinks the tank's circulating
  current, vddo*T/(2 L_half) ~ 150-180 mA at L_half 0.3-0.35 nH, so Ron must be well under 1 ohm. In this
  kit that takes a pair of ~1 mm, whose Cgs alone is more than the single-ended budget that F2 allows
  (C_se ~ C_d/4 ~ 1.0-1.15 pF). The pair's gates also swing only as far as the other drain.
- Fix in 0.1: run it as it is, with vddo raised to 0.43 vdd. The drains then peak at 2.4-2.9 vddo, under
  1.65 V (vco-ffcold-stress.md); this also fixes start-up (vco-startup-gm.md) and widens the varactor's window. Open for the
  lead: the calibration front end's K_PD (which assumed a ~0.3 V CM 2nd harmonic) and the class-D/F2
  premise itself.
