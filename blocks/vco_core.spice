* vco_core: the oscillator core after Gong et al. (class-D/F2, section IV): a thin-oxide NMOS pair with
* AC-coupled gates on a tail, the 5-bit differential (DM) band bank dm[4:0] and the 5-bit single-ended
* common-mode (CM) bank cm[4:0].  The coil (la-ct-lb), the header (vddo on ct) and the gate and tail
* bias (vco_gbias: vg, vt) are outside.  In this kit the pair cannot clamp like class-D
* (docs/notes/vco-sine-regime.md): the core runs current-limited, the drains swing ~0.14 .. 1.0 V at tt.
* Budget a drain at 4.06 GHz (L_half 0.35 nH): C_d ~ 4.4 pF, of which C_se ~ 1.0 pF single-ended, so that
* F_CM = 2 f0 with the CM inductance L_half/2 + L_ct (F2: C_se/C_d ~ 1/4 for k ~ 0).  Whether the F2
* mechanism shows is measured by benches/f2sweep.py (docs/notes/vco-f2-attempts.md).
.subckt vco_core la lb ct dm4 dm3 dm2 dm1 dm0 cm4 cm3 cm2 cm1 cm0 vg vt vss
* ct, the coil's centre tap at vddo, biases the open DM cells' floating nodes (below).
*
* --- pair, gate coupling and tail (F2: the pair must not load the common mode) ---------------------
* In the first core the gates were the other drain, so for the common mode the pair was a diode (1/2gm
* across the CM tank): CM Q ~ 1 and A_H2 flat over the codes (R-1; f2 sweep, tt: 57.5 -> 63.2 mV rising,
* build/core/base_tt).  Coupling caps alone do not help: they pass 2 f0 as well as f0 and the gates'
* CM followed at 0.79 (AC-coupled, grounded sources, ideal vg: build/core/s1, tt, A_H2 104 -> 102 mV, flat).
* What breaks the CM loop is the common source: the pair sits on a tail (XMT) whose drain s is a high
* impedance at 2 f0 while the DM sees s as a virtual ground, so the pair's CM conductance falls from 2 gm
* to ~1/Z_s and the CM tank keeps its own Q.  An ideal 12 mA tail with 0.3 pF on s gave a clear interior
* peak (148 mV at code 12 against 133 / 110 mV at the ends, build/core/s2); a real tail's junctions on s
* and its headroom under vddo ~ 0.52 V cut it to a few per cent (build/core/s6 with this sizing).
* Pair 320/0.13 um (4 um fingers): at the tail's ~9 mA each device carries ~4.5 mA = 14 uA/um, Vgs ~ 0.58 V,
* gm/Id ~ 11 (kit sweep, tt, Vds 0.2 V: 19 uA/um at Vgs 0.6, gm/Id 10.4; build/core/char), gm ~ 50 mS a
* device against 2/Rp_diff ~ 12 mS (G_tank 5.9 mS measured at f0): start-up with x4 margin.  Ron*W at
* Vgs 1.1 V is 711 ohm.um (same sweep, Vds 10 mV): 2.2 ohm, Ron/(w L_half) ~ 0.25 -- no ideal switch.
XM1 la ga s vss sg13_lv_nmos w=320u l=0.13u ng=80
XM2 lb gb s vss sg13_lv_nmos w=320u l=0.13u ng=80
* gate coupling 1.94 pF (MIM 36 x 36 um) from the other drain: with the pair's ~0.65 pF of gate the gates
* swing 0.75 of the drains (0.58..1.24 V against 0.14..0.99 V, tt, build/core/s6).  Gate bias vg through
* 5.2 kohm of rppd (10 um x 0.5 um): >> 1/(w C) ~ 20 ohm at f0; vg settles in 5.2k x 2.6 pF ~ 14 ns.
XCA ga lb cap_cmim w=36u l=36u
XCB gb la cap_cmim w=36u l=36u
XRA ga vg vss rppd w=0.5u l=10u
XRB gb vg vss rppd w=0.5u l=10u
* tail 300/0.25 um (5 um fingers), gate vt from vco_gbias (x265 of its 40 uA diode, ~9 mA at the
* replica's drain voltage): at tt L 0.25 gives 33 uA/um at Vgs 0.6 V, Vds 0.2 V (char sweep), so
* 300 um is saturated at ~0.1-0.15 V on s.  L 0.25 rather than 0.13: more current per um at low Vgs (the
* halo), so less junction on s for the current.  The tail's noise is counted in the f2 sweep.
XMT s vt vss vss sg13_lv_nmos w=300u l=0.25u ng=60

* fixed differential cap 693 fF (MIM 21.5 x 21.5 um): sets f0 at DM 16, CM 16, vtune 0.6 V near 4.06-4.08 GHz
* (re-trimmed for the AC-coupled pair, whose gates now load each drain through the coupling caps)
XCF la lb cap_cmim w=21.5u l=21.5u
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
* f0-neutral by construction: for the differential mode nc_j is a virtual ground whether the switch is on
* or off, so each drain always sees C_j differentially; closing the switch adds C_j single-ended on each
* drain (and so removes the differential C_j/2 that the open cell presented).  Only F_CM moves.
* LSB cap 2.7x2.7 um = 11.4 fF a drain, ~9.5 fF switched after the open switch's junction:
* 31 LSB ~ 0.3 pF ~ +-15 % of C_se ~ +-7.5 % of F_CM.
* Switch W 5 um per LSB: it carries only CM current (2 C_j at 2 f0); cell Q ~ 7 at 8 GHz.
* bit 0: x1
XMA0 la nc0 cap_cmim w=2.7u l=2.7u
XMB0 lb nc0 cap_cmim w=2.7u l=2.7u
XN0 nc0 cm0 vss vss sg13_lv_nmos w=5u l=0.13u ng=1
* bit 1: x2
XMA1 la nc1 cap_cmim w=2.7u l=5.4u
XMB1 lb nc1 cap_cmim w=2.7u l=5.4u
XN1 nc1 cm1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2
* bit 2: x4
XMA2 la nc2 cap_cmim w=2.7u l=10.8u
XMB2 lb nc2 cap_cmim w=2.7u l=10.8u
XN2 nc2 cm2 vss vss sg13_lv_nmos w=20u l=0.13u ng=4
* bit 3: x8
XMA3 la nc3 cap_cmim w=2.7u l=21.6u
XMB3 lb nc3 cap_cmim w=2.7u l=21.6u
XN3 nc3 cm3 vss vss sg13_lv_nmos w=40u l=0.13u ng=8
* bit 4: x16
XMA4 la nc4 cap_cmim w=2.7u l=43.2u
XMB4 lb nc4 cap_cmim w=2.7u l=43.2u
XN4 nc4 cm4 vss vss sg13_lv_nmos w=80u l=0.13u ng=16
.ends vco_core
