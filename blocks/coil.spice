* coil: the oscillator's centre-tapped inductor as a pi model (the kit has no inductor model).
* Ports: the ends la lb, the centre tap ct (vddo from the header and its decap). Q = {qcoil} at 4 GHz
* (11 tt, 10 ss_hot, 12 ff_cold, from the corner).
.subckt coil la lb ct qcoil=11
* halves 0.35 nH, uncoupled (k ~ 0): with C_d ~ 4.4 pF a drain f0 = 1/(2 pi sqrt(L_half C_d)) ~ 4.06 GHz;
* mid of 0.6-0.8 nH: more L lowers the core's current (Rp = Q w L), less leaves more single-ended budget
* (C_se/C_d = 1/4 at k = 0 for F_CM = 2 f0)
La  la  a1  0.35n
Ra  a1  c0  {2*3.14159265*4e9*0.35n/qcoil}
Lb  lb  b1  0.35n
Rb  b1  c0  {2*3.14159265*4e9*0.35n/qcoil}
* tap lead 15 pH: carries both halves' CM current, so it adds 2 x 15 pH to the CM inductance
Lct c0  t1  15p
Rct t1  ct  {2*3.14159265*4e9*15p/qcoil}
* winding to substrate, ~20 fF a side for a ~200 um two-turn coil on the top metal
Csa la  0   20f
Csb lb  0   20f
Csc c0  0   10f
* inter-winding capacitance between the ends
Cw  la  lb  5f
.ends coil
