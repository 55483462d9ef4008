* coil (alternative for the class-D core): centre-tapped spiral, halves coupled k = 0.3, pi model.
* Geometry it stands for: 2 turns, octagonal, outer diameter ~140 um, width 10 um, spacing 6 um, on
* TopMetal2 (3 um), one underpass on TopMetal1 at the crossing; ports la/lb and the tap ct on the same side,
* the tap beside the core (so its lead stays ~15 pH).  Each half is one outer and one inner half-turn on
* opposite sides; the mutual flux comes from the adjacent same-side segments (outer-left with inner-left,
* ~0.55-0.6 of a half's flux) less the far, antiparallel sides, hence k ~ 0.3 (an estimate from the
* segments' partial inductances, not an EM solve: to be confirmed by EM before layout).  Modified-Wheeler
* estimate (octagon, K1 2.25, K2 3.55): 2 turns, d_avg 114 um, fill 0.23 -> L_diff ~ 0.70 nH.
* Why k 0.3: the DM sees L(1+k) a side, the CM L(1-k)/2 plus the lead, so a drain's single-ended share of its
* capacitance at F_CM = 2 f0 is C_se/C_d = L(1+k)/(4 (L(1-k) + 2 L_ct)) = 0.40 here (0.46 without the lead):
* ~1.75 pF a drain, room for a class-D pair (0.88 fF/um single-ended) and the CM bank; k 0.5 would leave too
* little differential capacitance for the bands (design review P3-3).
* Losses: the series R of each half gives the differential coil Q = {qcoil} at 4 GHz, R = w L(1+k)/qcoil
* (the CM, which sees L(1-k), then has Q ~ qcoil (1-k)/(1+k) at the same frequency).
.subckt coil la lb ct qcoil=11
* half self-inductance 0.27 nH: L(1+k) = 0.351 nH a side (L_diff 0.70 nH), the same DM inductance as the
* uncoupled coil, so f0 = 4.07 GHz with C_d ~ 4.36 pF a drain and the bands' plan stands.
* Lb is written from the tap side to lb so that the dot convention makes DM flux add (la -> ct -> lb).
La  la  a1  0.27n
Ra  a1  c0  {2*3.14159265*4e9*0.351n/qcoil}
Rb  c0  b1  {2*3.14159265*4e9*0.351n/qcoil}
Lb  b1  lb  0.27n
K1  La  Lb  0.3
* centre-tap lead: 15 pH carries both halves' CM current (adds 2 x 15 pH to each drain's CM inductance)
Lct c0  t1  15p
Rct t1  ct  {2*3.14159265*4e9*15p/qcoil}
* substrate caps of a 140 um two-turn winding on TopMetal2 (~20 fF a side, ~10 fF at the tap)
Csa la  0   20f
Csb lb  0   20f
Csc c0  0   10f
* inter-winding capacitance: two turns side by side over ~400 um at 6 um spacing, ~10 fF across la-lb
Cw  la  lb  10f
.ends coil
