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
* --- fixed caps.  Design C had 0.18 pF single-ended (11 um square) and 0.33 pF drain to drain (14.9 um):
* A_H2 (f0 held) rose to code 31 at every corner, no maximum inside the range (note "vco: the class-D
* core's CM bank -- range and f0 pull").  The range moved toward more single-ended capacitance (the CM
* cells' x1.3 below add most of it, ~0.15 pF a drain at code 16) and the drain-to-drain cap trimmed against
* it for f0 ~4.07 GHz at DM 16, CM 16, vtune 0.6 V (tt: 4.0705 GHz, build/cmrange/fin2_tt).  Class-D weights
* measured at tt, DM 16: +1 fF single-ended -0.52 MHz, +1 fF drain to drain -0.90 MHz (small signal would be
* 2:1, here 1.73:1).  A_H2's maximum (f0 held) at code 8 / 16 / 24 (ss_hot DM 12 / tt DM 16 / ff_cold DM 21,
* build/cmrange/fin2_*), with the varactor of before its class-D resizing.  The resized varactor (its F_CM
* compensator lowers F_CM ~1.7 of its LSBs, its slices add capacitance, note "vco: the varactor under the
* class-D swing") moved the maximum to code 10 / 2 / 16 in the bands the model bench's band search then
* picks (tt DM 14, ss_hot DM 10, ff_cold DM 18; signoff run by hand, build/signoff/vioquad/spec/model,
* 2026-12-22): ss_hot's out of codes 4-27.  Six CM LSBs (156 fF a drain) of single-ended trim taken out,
* 90 fF drain to drain put in for f0 (the weights above: +81 and -81 MHz) (not re-measured before CI):
* 0.044 pF single-ended (5.42 um square), 0.19 pF drain to drain (11.26 um square).
XSA la vss cap_cmim w=5.42u l=5.42u
XSB lb vss cap_cmim w=5.42u l=5.42u
XCF la lb cap_cmim w=11.26u l=11.26u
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
XCA4 la na4 cap_cmim w=6.2u l=49.6u m=2   ; x16 in two halves: the drawn row (layout/vco_core.py) is half as wide
XCB4 lb nb4 cap_cmim w=6.2u l=49.6u m=2
XS4 na4 dm4 nb4 vss sg13_lv_nmos w=128u l=0.13u ng=32
XPA4 na4 dm4 vss vss sg13_lv_nmos w=1u l=0.13u
XPB4 nb4 dm4 vss vss sg13_lv_nmos w=1u l=0.13u
XRA4 na4 ct vss rhigh w=0.5u l=18u
XRB4 nb4 ct vss rhigh w=0.5u l=18u
*
* --- CM bank: bit j = MIM caps la-nc_j and lb-nc_j to one node, one switch nc_j-vss (x 2^j), and the
* f0 share: two NMOS with the gate on a drain and source/drain on cm_j (x 2^j) ------------------------
* Release 0.2's cells scaled x1.78 with C_se and then x1.3, so that the corners' A_H2 maxima (F_CM = 2 f0
* moves ~+-5 % with the MIM's +-10 % and the band) fit inside codes 4-27: at x1.0 they spanned codes 4-28
* (ss_hot / ff_cold, build/cmrange/c2_*), at x1.3 8-24 (fin2_*).  LSB cap 3.6 x 4.68 um = 26 fF a drain,
* switch 11.7 um per LSB (the x1.78 cell's Ron*C kept).
* f0 share.  On, a cell adds C_j single-ended; off, it leaves C_j/2 drain to drain (a little less: nc_j's
* junctions).  On a class-D drain a drain-to-drain fF is worth 1.73 single-ended fF, not 2, so the cells
* pulled f0 down by 1.26 MHz an LSB (39 MHz over codes 0-31 at tt, DM 16, vtune 0.6 V: design C,
* build/cmrange/base_tt).  An ideal switched drain-to-drain share (present while the bit is off) nulls it at
* +0.069 C_j (0.57 C_j in all, not P3-2's 0.64: +0.14 C_j gave +40 MHz, +0.28 C_j +116 MHz, ideal14_tt,
* ideal28_tt); a switch that opens when cm_j rises needs an inverted, vdd-high gate the core has no port
* for (inverters on ct made it several to 45 ns slow, and lossy: note, attempts 1-2).  Instead the share is
* single-ended and driven by cm_j itself: XVA_j/XVB_j invert while cm_j is low and their drain is above
* threshold (the half cycle a class-D drain carries), a cap of ~W L Cox on the drain; with cm_j high the
* channel never forms (Vgs = la - vdd <= 0.12 V at ff_cold).  5.85/0.13 um per LSB a drain, set from
* transients: pull over codes 0-31 at vtune 0.6 V 3.1 / 1.4 / 6.8 MHz (tt / ss_hot / ff_cold, fin2_*) on the
* bands in use; tuning bench cm_pull_frac 0.136 / 0.214 / 0.152 (tun_fin2_*): a fixed cap, the share tracks the
* cells' deficit less steeply over the bands, under on band 4 (-10 MHz at tt), over on band 31 (+16 MHz at ss_hot).
* It takes ~10 % of the cells' CM step (the off state keeps it), hence part of the x1.3.  Gate to
* source/drain at most the drain's peak (1.38 V at ff_cold) with cm_j low, vdd with the drain at 0.
* In silicon cm_j carries the shares' 2 f0 charge (the two drains' halves add): its driver needs a low
* impedance at 8 GHz (a local MIM to vss); the benches drive cm_j from ideal sources.
* bit 0: x1
XMA0 la nc0 cap_cmim w=3.6u l=4.68u
XMB0 lb nc0 cap_cmim w=3.6u l=4.68u
XN0 nc0 cm0 vss vss sg13_lv_nmos w=11.7u l=0.13u ng=1
XVA0 cm0 la cm0 vss sg13_lv_nmos w=5.85u l=0.13u ng=1
XVB0 cm0 lb cm0 vss sg13_lv_nmos w=5.85u l=0.13u ng=1
* bit 1: x2
XMA1 la nc1 cap_cmim w=3.6u l=9.36u
XMB1 lb nc1 cap_cmim w=3.6u l=9.36u
XN1 nc1 cm1 vss vss sg13_lv_nmos w=23.4u l=0.13u ng=2
XVA1 cm1 la cm1 vss sg13_lv_nmos w=11.7u l=0.13u ng=2
XVB1 cm1 lb cm1 vss sg13_lv_nmos w=11.7u l=0.13u ng=2
* bit 2: x4
XMA2 la nc2 cap_cmim w=3.6u l=18.72u
XMB2 lb nc2 cap_cmim w=3.6u l=18.72u
XN2 nc2 cm2 vss vss sg13_lv_nmos w=46.8u l=0.13u ng=4
XVA2 cm2 la cm2 vss sg13_lv_nmos w=23.4u l=0.13u ng=4
XVB2 cm2 lb cm2 vss sg13_lv_nmos w=23.4u l=0.13u ng=4
* bit 3: x8
XMA3 la nc3 cap_cmim w=3.6u l=37.44u
XMB3 lb nc3 cap_cmim w=3.6u l=37.44u
XN3 nc3 cm3 vss vss sg13_lv_nmos w=93.6u l=0.13u ng=8
XVA3 cm3 la cm3 vss sg13_lv_nmos w=46.8u l=0.13u ng=8
XVB3 cm3 lb cm3 vss sg13_lv_nmos w=46.8u l=0.13u ng=8
* bit 4: x16
XMA4 la nc4 cap_cmim w=3.6u l=37.44u m=2  ; x16 in two halves, as XCA4
XMB4 lb nc4 cap_cmim w=3.6u l=37.44u m=2
XN4 nc4 cm4 vss vss sg13_lv_nmos w=187.2u l=0.13u ng=16
XVA4 cm4 la cm4 vss sg13_lv_nmos w=93.6u l=0.13u ng=16
XVB4 cm4 lb cm4 vss sg13_lv_nmos w=93.6u l=0.13u ng=16
.ends vco_core
