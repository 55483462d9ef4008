# vco: drains reached 1.65-1.68 V at ff_cold with vddo = 0.46 vdd

- What failed: vstress_v 1.676 V (la to ground) at ff_cold: 1.652 V in the sweep and 1.676 V in the
  power-up run at DM 0, CM 0, where vddo overshot to 0.64 V (benches/tuning.py, ff_cold, vddo 0.46 vdd).
- Cause: at ff_cold the pair's Ron is lowest and it starts to clamp class-D-like, so the drains peak at
  ~2.85 vddo, not the ~2.3 vddo seen at tt. The header's OTA (40 uA tail) also slewed too slowly to catch
  a 1 ns vdd ramp: the pass device charged ct 10 % past its target.
- Fix: vddo = 0.43 vdd, and 1 pF MIM from the pass gate to vdd, so the gate rides up with the ramp and
  the OTA brings vddo up without overshoot. Power-up at ff_cold, DM 0, CM 0 (build/vco/hand/pu.py): ct
  peaks at 0.570 V and settles at 0.548 V in ~30 ns; the drains peak at 1.454 V.
