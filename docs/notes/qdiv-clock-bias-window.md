# qdiv: the clock-gate bias has a narrow window

- **Failed:** (1) gate bias at vdd: no division; (2) with a divider vck ~0.9 V the /2 divided
  the class-D half-sine drive at every corner, but not the 0.1 core's near-sine drains
  (0.02-0.85 V, docs/notes/vco-sine-regime.md): failures at tt 3.7 GHz, at every frequency at
  ss_hot, and at ff_cold 3.7 GHz.
- **Cause:** the 3-high stack (pair / clock switch / tail) has ~0.1 V to spare at 1.2 V with
  Vth ~0.5 V. Too high a vck leaves the "off" clock switch conducting (its source can't rise
  above the track pair's source); too low lets the tail collapse at each clock crossing. The
  window also moves with the drive shape (half-sines drop both gates 0.2 V at a crossing).
  With 20 fF coupling into a 24 fF gate only ~0.46 of the drain swing reached the gate, too
  little to steer the tail with the near-sine drive.
- **Fix:** tail 1.6 mA (m=80) with 340 ohm loads (same swing, lower current density, more
  headroom); clock switches 8u with 47 fF coupling (ratio ~0.75, drain load unchanged);
  vck ~0.78 V (rhigh 14u/26u). Divides at 3.7, 4.15, 4.5 GHz with both drives at tt, ss_hot
  and ff_cold. Still narrow at ss_hot: rhigh top 10u or 16u (vck +-0.05 V) fails there.
- **Run:** `benches/checks/quad_check.py [--sine] 3.7 4.5` with the divider swept
  (build/qdiv/win.py), all three corners.
