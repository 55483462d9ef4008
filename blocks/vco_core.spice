* vco_core: the class-D/F2 core. A tailless thin-oxide NMOS pair with grounded sources, gates AC-coupled from
* the other drain and biased on vg (vco_gbias: a diode of the pair's type at a fixed current), on the coupled
* coil (k 0.3); the 5-bit DM band bank dm[4:0] and the 5-bit single-ended CM bank cm[4:0]. vddo on ct (0.44 vdd)
* feeds the tank; the gates' DC point does not hang on it, so start-up at ss -40 C rests on vg (P3-4).
* This is design C of note "vco: a class-D core on a coupled coil (k 0.3) -- three designs, measured with
* flicker", adopted by design review R4-1.
* Budget a drain at 4.07 GHz (L(1+k) = 0.351 nH): C_d ~ 4.36 pF, of which C_se = 0.40 C_d ~ 1.75 pF.
.subckt vco_core la lb ct dm4 dm3 dm2 dm1 dm0 cm4 cm3 cm2 cm1 cm0 vg vss
*
* --- pair: class-D switches --------------------------------------------------------------------------
* 500/0.13 um (125 fingers of 4 um), as in design A (Ron*W 635 / 808 / 567 ohm.um at Vgs 1.2 V, tt / ss
* 125 C / ff -40 C, kit sweep build/classd/kit).  Gate DC vg ~0.52 V (tt), the gate swinging ~0.73 of the
* other drain: peak ~vg + 0.73 (2.4 - 1) vddo ~ 1.25 V; Vgs + Vgd stays ~2x the drain peak, under 1.65 V
* across any two terminals while vg + 0.73 x 1.4 vddo < 1.65 V.
XM1 la ga vss vss sg13_lv_nmos w=500u l=0.13u ng=125
XM2 lb gb vss vss sg13_lv_nmos w=500u l=0.13u ng=125
* gate coupling 2.0 pF (MIM 36.5 x 36.5 um) from the other drain: with ~0.7 pF of gate the gates swing
* ~0.74 of the drain.  vg through 5.2 kohm of rppd (10 x 0.5 um): >> 1/(w Cc) ~ 20 ohm at f0.
XCA ga lb cap_cmim w=36.5u l=36.5u
XCB gb la cap_cmim w=36.5u l=36.5u
XRA ga vg vss rppd w=0.5u l=10u
XRB gb vg vss rppd w=0.5u l=10u
*
* --- fixed caps, set with the A_H2 screen at tt, DM 16, vtune 0.6 V: with design A's 0.37 pF single-ended
* and 90 fF drain to drain, f0 was 4.157 GHz and A_H2 fell over the codes (216 -> 195 mV, build/classd/B/
* scr1_tt): F_CM below 2 f0.  Less single-ended (0.18 pF, 11 um square), more drain to drain (0.33 pF,
* 14.9 um square) for f0 ~4.07 GHz (0.28 pF gave 4.115 GHz, A_H2 peak at code 12, +1.5 % over the ends: scr2_tt).
XSA la vss cap_cmim w=11u l=11u
XSB lb vss cap_cmim w=11u l=11u
XCF la lb cap_cmim w=14.9u l=14.9u
*
* --- DM (band) bank: bit i = MIM caps la-na_i, lb-nb_i and a series switch na_i-nb_i (x 2^i) ---------
* LSB cap 6.2x6.2 um = 59 fF a drain when on; off, in series with the open switch's ~8 fF
* (junctions + Cds), so ~55 fF a drain switched per LSB: ~25-35 MHz band steps (df/f = -dC/2C_d).
* Switch W 8 um per LSB (Ron 78 ohm): cell Q = 1/(w (Ron/2) C) ~ 18 at 4 GHz.  A larger switch
* would add its junctions to C_se: for the CM, na/nb sit behind C on their junctions whatever the code.
* The two 1 um pull-downs hold na/nb at 0 V when the bit is on (the switch needs Vgs = vdd).  Off, 50 kohm
* of rhigh to ct holds them at vddo: they swing ~vddo +- 0.6 V and stay off the junctions' forward bias,
* and a switch turning on never sees its gate at vdd over a node at -0.5 V (1.7 V, found in the tuning
* sweep with floating nodes).  On, the pull-downs sink vddo/50k ~ 11 uA a node.
* bit 0: x1
XCA0 la na0 cap_cmim w=6.2u l=6.2u
XCB0 lb nb0 cap_cmim w=6.2u l=6.2u
XS0 na0 dm0 nb0 vss sg13_lv_nmos w=8u l=0.13u ng=2
XPA0 na0 dm0 vss vss sg13_lv_nmos w=1u l=0.13u
XPB0 nb0 dm0 vss vss sg13_lv_nmos w=1u l=0.13u
XRA0 na0 ct vss rhigh w=0.5u l=18u
XRB0 nb0 ct vss rhigh w=0.5u l=18u
* bit 1: x2
XCA1 la na1 cap_cmim w=6.2u l=12.4u
XCB1 lb nb1 cap_cmim w=6.2u l=12.4u
XS1 na1 dm1 nb1 vss sg13_lv_nmos w=16u l=0.13u ng=4
XPA1 na1 dm1 vss vss sg13_lv_nmos w=1u l=0.13u
XPB1 nb1 dm1 vss vss sg13_lv_nmos w=1u l=0.13u
XRA1 na1 ct vss rhigh w=0.5u l=18u
XRB1 nb1 ct vss rhigh w=0.5u l=18u
* bit 2: x4
XCA2 la na2 cap_cmim w=6.2u l=24.8u
XCB2 lb nb2 cap_cmim w=6.2u l=24.8u
XS2 na2 dm2 nb2 vss sg13_lv_nmos w=32u l=0.13u ng=8
XPA2 na2 dm2 vss vss sg13_lv_nmos w=1u l=0.13u
XPB2 nb2 dm2 vss vss sg13_lv_nmos w=1u l=0.13u
XRA2 na2 ct vss rhigh w=0.5u l=18u
XRB2 nb2 ct vss rhigh w=0.5u l=18u
* bit 3: x8
XCA3 la na3 cap_cmim w=6.2u l=49.6u
XCB3 lb nb3 cap_cmim w=6.2u l=49.6u
XS3 na3 dm3 nb3 vss sg13_lv_nmos w=64u l=0.13u ng=16
XPA3 na3 dm3 vss vss sg13_lv_nmos w=1u l=0.13u
XPB3 nb3 dm3 vss vss sg13_lv_nmos w=1u l=0.13u
XRA3 na3 ct vss rhigh w=0.5u l=18u
XRB3 nb3 ct vss rhigh w=0.5u l=18u
* bit 4: x16
XCA4 la na4 cap_cmim w=6.2u l=99.2u
XCB4 lb nb4 cap_cmim w=6.2u l=99.2u
XS4 na4 dm4 nb4 vss sg13_lv_nmos w=128u l=0.13u ng=32
XPA4 na4 dm4 vss vss sg13_lv_nmos w=1u l=0.13u
XPB4 nb4 dm4 vss vss sg13_lv_nmos w=1u l=0.13u
XRA4 na4 ct vss rhigh w=0.5u l=18u
XRB4 nb4 ct vss rhigh w=0.5u l=18u
*
* --- CM bank: bit j = MIM caps la-nc_j and lb-nc_j to one node, one switch nc_j-vss (x 2^j) ----------
* The cells of release 0.2 scaled x1.78 with C_se (1.75 against 1.0 pF), so that 31 LSB still move F_CM
* ~+-7.5 %: LSB cap 3.6 x 3.6 um = 20 fF a drain, switch 9 um per LSB (cell Q ~7 at 8 GHz as before).
* Off, a cell leaves C_j/2 drain to drain (the small-signal share); on a class-D drain the share that keeps
* it f0-neutral is ~0.64 C_j (design review P3-2): the pull over the codes is measured (f2 sweep's pass 1).
* bit 0: x1
XMA0 la nc0 cap_cmim w=3.6u l=3.6u
XMB0 lb nc0 cap_cmim w=3.6u l=3.6u
XN0 nc0 cm0 vss vss sg13_lv_nmos w=9u l=0.13u ng=1
* bit 1: x2
XMA1 la nc1 cap_cmim w=3.6u l=7.2u
XMB1 lb nc1 cap_cmim w=3.6u l=7.2u
XN1 nc1 cm1 vss vss sg13_lv_nmos w=18u l=0.13u ng=2
* bit 2: x4
XMA2 la nc2 cap_cmim w=3.6u l=14.4u
XMB2 lb nc2 cap_cmim w=3.6u l=14.4u
XN2 nc2 cm2 vss vss sg13_lv_nmos w=36u l=0.13u ng=4
* bit 3: x8
XMA3 la nc3 cap_cmim w=3.6u l=28.8u
XMB3 lb nc3 cap_cmim w=3.6u l=28.8u
XN3 nc3 cm3 vss vss sg13_lv_nmos w=72u l=0.13u ng=8
* bit 4: x16
XMA4 la nc4 cap_cmim w=3.6u l=57.6u
XMB4 lb nc4 cap_cmim w=3.6u l=57.6u
XN4 nc4 cm4 vss vss sg13_lv_nmos w=144u l=0.13u ng=16
.ends vco_core
