* coil: the oscillator's centre-tapped inductor as a pi model (the kit has no inductor model), its halves
* coupled k 0.3 by a K element (architecture, "Oscillator and calibration"; design review R4-1, P3-3).
* Ports: the ends la lb, the centre tap ct (vddo from the header and its decap). Q = {qcoil} at 4 GHz
* (11 tt, 10 ss_hot, 12 ff_cold, from the corner).
* Geometry it stands for: 2 turns, octagonal, ~140 um outer diameter, 10 um wide at 6 um spacing, on
* TopMetal2, one underpass on TopMetal1 at the crossing; la, lb and the tap on the core's side, so the tap's
* lead stays ~15 pH. Modified-Wheeler (octagon, K1 2.25, K2 3.55): d_avg 114 um, fill 0.23 -> L_diff
* ~0.70 nH. k 0.3 is a segment estimate (same-side half-turns add, far sides subtract), not an EM solve:
* it is confirmed by EM before the coil is drawn.
* Stated AC figures (tests/test_coil.py checks them): L_diff = 2 L (1 + k) = 0.702 nH; each drain's CM
* inductance L (1 - k) + 2 L_ct = 0.219 nH; differential Q = {qcoil} at 4 GHz.
* Why k 0.3: the DM sees L(1+k) a side, the CM L(1-k) plus the lead, so a drain's single-ended share at
* F_CM = 2 f0 is C_se/C_d = L(1+k) / (4 (L(1-k) + 2 L_ct)) = 0.40: ~1.75 pF of 4.36 pF a drain, room for a
* class-D pair (0.88 fF/um single-ended) and the CM bank; k 0.5 leaves too little differential C (P3-3).
.subckt coil la lb ct qcoil=11
* half self-inductance 0.27 nH: L(1+k) = 0.351 nH a side, f0 = 4.07 GHz with C_d ~ 4.36 pF a drain.
* Lb runs from the tap side to lb so that the dot convention adds the DM flux (la -> ct -> lb).
* Series R of each half: w L(1+k)/qcoil, so the differential coil has Q = qcoil at 4 GHz (the CM, which sees
* L(1-k), has Q ~ qcoil (1-k)/(1+k) there).
La  la  a1  0.27n
Ra  a1  c0  {2*3.14159265*4e9*0.351n/qcoil}
Rb  c0  b1  {2*3.14159265*4e9*0.351n/qcoil}
Lb  b1  lb  0.27n
K1  La  Lb  0.3
* tap lead 15 pH: carries both halves' CM current (2 x 15 pH in each drain's CM inductance)
Lct c0  t1  15p
Rct t1  ct  {2*3.14159265*4e9*15p/qcoil}
* winding to substrate: ~20 fF a side for a 140 um two-turn winding on TopMetal2, ~10 fF at the tap
Csa la  0   20f
Csb lb  0   20f
Csc c0  0   10f
* inter-winding: two turns side by side over ~400 um at 6 um spacing, ~10 fF across la-lb
Cw  la  lb  10f
.ends coil
