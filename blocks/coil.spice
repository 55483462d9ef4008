* coil: the oscillator's centre-tapped inductor, a pi model (the kit has no inductor model).
* L_diff = 0.70 nH as two uncoupled halves (k ~ 0) la-c0 and c0-lb, and a 15 pH lead c0-ct.
* Series losses give Q = {qcoil} at 4 GHz (the corner header sets qcoil: 11 tt, 10 ss_hot, 12 ff_cold).
* Port ct is the centre tap that the header (vddo) and its decap feed.
.subckt coil la lb ct qcoil=11
* half inductance 0.35 nH: with C_d = 4.4 pF a drain, f0 = 1/(2 pi sqrt(L_half C_d)) = 4.06 GHz.  Mid of 0.6-0.8 nH:
* a larger L lowers the core's current (Rp = Q w L), a smaller one leaves more single-ended budget
* (C_se ~ C_d/4 for F_CM = 2 f0) for the pair's Cgs.
La  la  a1  0.35n
Ra  a1  c0  {2*3.14159265*4e9*0.35n/qcoil}
Lb  lb  b1  0.35n
Rb  b1  c0  {2*3.14159265*4e9*0.35n/qcoil}
* centre-tap lead: 15 pH carries both halves' common-mode current (adds 2*15 pH to the CM inductance)
Lct c0  t1  15p
Rct t1  ct  {2*3.14159265*4e9*15p/qcoil}
* substrate caps of the winding (about 20 fF a side for a ~200 um two-turn coil on the top metal)
Csa la  0   20f
Csb lb  0   20f
Csc c0  0   10f
* inter-winding capacitance between the two ends
Cw  la  lb  5f
.ends coil
