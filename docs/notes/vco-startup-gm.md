# vco: pair did not start at vddo ~ 0.44 V, and died in the low bands at ss_hot

- What failed (1): the first core (pair 96u/0.13u, vddo 0.367 vdd) sat at its DC point, drains flat at
  0.45 V, after a kick (hand deck build/vco/hand/run1.py, DM 16, CM 16, vtune 0.6, tt).
- What failed (2): with the pair at 400u/0.13u it started at tt, but in the tuning sweep at ss_hot the
  oscillation died in every band from DM 12-13 down (benches/tuning.py, ss_hot, first cut). The bench
  read noise crossings as 100 GHz; it now rejects any window whose swing is under 0.4 V.
- Cause: the pair is DC-coupled, so its gates sit at vddo. At 0.42-0.46 V that is near threshold, and
  minimum L is worst there (halo: half the current of L 0.22-0.3 um at Vgs 0.44 V). gm fell below
  2/Rp_diff in the lowest (lowest-Rp) bands.
- Fix: vddo raised (0.46 vdd first, then 0.43 vdd, 0.49-0.54 V, for stress: vco-ffcold-stress.md) and the
  pair at 320u/0.13u. Checked in the tuning sweep at each corner (results in the vco report).
