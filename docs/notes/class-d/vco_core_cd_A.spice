* vco_core (class-D, design A): a tailless thin-oxide NMOS pair with its gates tied to the other drain
* (DC cross-coupled), grounded sources, on the coupled coil (blocks/alt/coil_k3.spice, k 0.3), the 5-bit
* DM band bank dm[4:0] (as in release 0.2) and the 5-bit single-ended CM bank cm[4:0].  vddo on ct is the
* core's only bias (the header's divider at 0.44 vdd, blocks/alt/vco_header_44.spice: >= 0.50 V at 1.14 V).
* Budget a drain at 4.07 GHz (L(1+k) = 0.351 nH): C_d ~ 4.36 pF, of which C_se = 0.40 C_d ~ 1.75 pF
* single-ended, so that F_CM = 2 f0 with the CM inductance L(1-k) + 2 L_ct a drain.
.subckt vco_core la lb ct dm4 dm3 dm2 dm1 dm0 cm4 cm3 cm2 cm1 cm0 vss
*
* --- pair: class-D switches --------------------------------------------------------------------------
* 500/0.13 um (125 fingers of 4 um).  Kit sweep (build/classd/kit, Vds 10 mV): Ron*W 635 / 808 / 567
* ohm.um at Vgs 1.2 V and 528 / 664 / 482 at 1.4 V (tt / ss 125 C / ff -40 C); the gates (the other drain)
* peak at ~1.3-1.4 V, so Ron ~ 1.1-1.5 ohm, Ron/(w L(1+k)) = Ron/8.95 ohm ~ 0.12-0.16.  Capacitance ~3.0
* fF/um a drain over a cycle (0.88 single-ended, 1.07 drain to drain; kit: Cdd 0.48-0.93, Cgg 0.82-1.69
* fF/um over the bias): 0.44 pF single-ended + 1.07 pF differential a drain, 1.5 of the 4.36 pF.
* Wider (650 um) lowers Ron but leaves less for the bands and the CM bank; start-up gm at DC (vddo ~0.5 V
* on both gates) is ~30-40 mS a device at tt against 2/Rp ~ 14 mS.
XM1 la lb vss vss sg13_lv_nmos w=500u l=0.13u ng=125
XM2 lb la vss vss sg13_lv_nmos w=500u l=0.13u ng=125
*
* --- fixed caps: the rest of C_se and of C_d.  Set with the A_H2 screen at tt, DM 16, vtune 0.6 V
* (build/classd/var/s0, s13, s27: 0, 0.25, 1.1 pF a drain single-ended): A_H2 is nearly flat over the codes
* at every value (103-109 mV; the on switch, ~1.2 ohm, loads the CM tank half of each cycle) and its broad
* maximum sat in mid-range at 0.25 pF (f0 4.21 GHz).  0.37 pF single-ended (15.7 um square) and 90 fF drain
* to drain (7.7 um square) bring f0 to ~4.07 GHz at DM 16 with the maximum kept near mid-range
* (C_se ~ 1/f0^2).  The pair's drain-to-drain share replaces release 0.2's 693 fF fixed cap.
XSA la vss cap_cmim w=15.7u l=15.7u
XSB lb vss cap_cmim w=15.7u l=15.7u
XCF la lb cap_cmim w=7.7u l=7.7u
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
