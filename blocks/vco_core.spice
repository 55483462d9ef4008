* vco_core: thin-oxide NMOS pair on a tail with AC-coupled gates; 5-bit band (DM) bank with its CM share,
* 5-bit CM bank, fixed single-ended and differential trims. Coil, header (vddo on ct), varactor and the
* gate and tail bias (vg, vt) are outside. The pair runs current-limited, not class-D: note "vco: the core
* runs current-limited (near sine), not class-D"; F2 with flicker in note "The slow sources' K in the F2 sweep".
* Budget a drain at 4.06 GHz (L_half 0.35 nH, k ~ 0): C_d ~ 4.4 pF, C_se ~ 1.2 pF for F_CM = 2 f0.
.subckt vco_core la lb ct dm4 dm3 dm2 dm1 dm0 cm4 cm3 cm2 cm1 cm0 vg vt vss
* pair: ~4.5 mA a device at 14 uA/um, gm ~ 50 mS against the tank's ~12 mS (x4 start-up margin); Ron*W 711
* ohm.um at Vgs 1.1 V, so 2.2 ohm: no class-D switch at this width (Ron/wL_half ~ 0.25)
XM1 la ga s vss sg13_lv_nmos w=320u l=0.13u ng=80
XM2 lb gb s vss sg13_lv_nmos w=320u l=0.13u ng=80
* gate coupling 1.94 pF from the other drain: with ~0.65 pF of gate, the gates swing 0.75 of the drains;
* direct cross-coupling made the pair a CM diode (CM Q ~ 1, no F2 peak: note "vco: making F2 measurable")
XCA ga lb cap_cmim w=36u l=36u
XCB gb la cap_cmim w=36u l=36u
* gate bias through 5.2 kohm (>> 20 ohm of the coupling cap at f0); gates settle in ~14 ns
XRA ga vg vss rppd w=0.5u l=10u
XRB gb vg vss rppd w=0.5u l=10u
* tail x265 of vco_gbias's diode (~9 mA): its drain s is high-impedance at 2 f0, so the CM tank keeps its Q;
* L 0.25 um (halo) gives 33 uA/um at Vgs 0.6 V, saturated at 0.1-0.15 V on s
XMT s vt vss vss sg13_lv_nmos w=300u l=0.25u ng=60
* fixed differential trim 646 fF: f0 at DM 16, CM 16, vtune 0.6 V at 4.04 GHz (AC, tt), as before the CM
* bank was narrowed, so the band plan and the loop's Kvco stand
XCF la lb cap_cmim w=20.76u l=20.76u
* fixed single-ended trim 101 fF a drain: centres the A_H2 peak in the CM codes at the bands in use
* (peaks at codes 8 / 15 / 22 at ss_hot band 10, tt band 15, ff_cold band 20: note "vco: the CM range on
* the bands in use")
XSA la vss cap_cmim w=8.21u l=8.21u
XSB lb vss cap_cmim w=8.21u l=8.21u
*
* DM bank, bit i: MIM la-na_i and lb-nb_i with a series switch na_i-nb_i (x 2^i). LSB 59 fF a drain on,
* ~55 fF switched after the open switch's ~8 fF: 25-35 MHz band steps. Switch 8 um an LSB (78 ohm, cell Q
* ~18 at 4 GHz). Two 1 um pull-downs hold na/nb at 0 V when on (the switch needs Vgs = vdd); off, 50 kohm
* of rhigh to ct holds them at vddo, so they swing vddo +- 0.6 V and a switch turning on never sees 1.7 V.
XCA0 la na0 cap_cmim w=6.2u l=6.2u
XCB0 lb nb0 cap_cmim w=6.2u l=6.2u
XS0 na0 dm0 nb0 vss sg13_lv_nmos w=8u l=0.13u ng=2
XPA0 na0 dm0 vss vss sg13_lv_nmos w=1u l=0.13u
XPB0 nb0 dm0 vss vss sg13_lv_nmos w=1u l=0.13u
XRA0 na0 ct vss rhigh w=0.5u l=18u
XRB0 nb0 ct vss rhigh w=0.5u l=18u
XCA1 la na1 cap_cmim w=6.2u l=12.4u
XCB1 lb nb1 cap_cmim w=6.2u l=12.4u
XS1 na1 dm1 nb1 vss sg13_lv_nmos w=16u l=0.13u ng=4
XPA1 na1 dm1 vss vss sg13_lv_nmos w=1u l=0.13u
XPB1 nb1 dm1 vss vss sg13_lv_nmos w=1u l=0.13u
XRA1 na1 ct vss rhigh w=0.5u l=18u
XRB1 nb1 ct vss rhigh w=0.5u l=18u
XCA2 la na2 cap_cmim w=6.2u l=24.8u
XCB2 lb nb2 cap_cmim w=6.2u l=24.8u
XS2 na2 dm2 nb2 vss sg13_lv_nmos w=32u l=0.13u ng=8
XPA2 na2 dm2 vss vss sg13_lv_nmos w=1u l=0.13u
XPB2 nb2 dm2 vss vss sg13_lv_nmos w=1u l=0.13u
XRA2 na2 ct vss rhigh w=0.5u l=18u
XRB2 nb2 ct vss rhigh w=0.5u l=18u
XCA3 la na3 cap_cmim w=6.2u l=49.6u
XCB3 lb nb3 cap_cmim w=6.2u l=49.6u
XS3 na3 dm3 nb3 vss sg13_lv_nmos w=64u l=0.13u ng=16
XPA3 na3 dm3 vss vss sg13_lv_nmos w=1u l=0.13u
XPB3 nb3 dm3 vss vss sg13_lv_nmos w=1u l=0.13u
XRA3 na3 ct vss rhigh w=0.5u l=18u
XRB3 nb3 ct vss rhigh w=0.5u l=18u
XCA4 la na4 cap_cmim w=6.2u l=99.2u
XCB4 lb nb4 cap_cmim w=6.2u l=99.2u
XS4 na4 dm4 nb4 vss sg13_lv_nmos w=128u l=0.13u ng=32
XPA4 na4 dm4 vss vss sg13_lv_nmos w=1u l=0.13u
XPB4 nb4 dm4 vss vss sg13_lv_nmos w=1u l=0.13u
XRA4 na4 ct vss rhigh w=0.5u l=18u
XRB4 nb4 ct vss rhigh w=0.5u l=18u
*
* The band bank's CM share, bit i: MIM la-nt_i and lb-nt_i to one node and a switch nt_i-vss on dm_i
* (x 2^i), a CM cell driven by the band code. A band LSB adds ~4 fF a drain single-ended (0.4 of a
* release 0.2 CM LSB), so F_CM follows f0 part-way as band search moves the band: over the bands that
* can be picked for 4.00-4.15 GHz with the MIM at -10/0/+10 %, the CM code for 2 f0 spans 12.6 release
* 0.2 LSBs, not 18 without it (AC, note "vco: the CM range on the bands in use"). Full tracking (0.9)
* would leave the MIM spread uncompensated: with the MIM low, band search picks higher bands, and their
* rising F_CM/2 f0 offsets the MIM's own fall. f0-neutral like the CM bank: nt_i is a DM virtual ground.
XTA0 la nt0 cap_cmim w=1.71u l=1.71u
XTB0 lb nt0 cap_cmim w=1.71u l=1.71u
XT0 nt0 dm0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XTA1 la nt1 cap_cmim w=2.42u l=2.42u
XTB1 lb nt1 cap_cmim w=2.42u l=2.42u
XT1 nt1 dm1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1
XTA2 la nt2 cap_cmim w=2.7u l=4.32u
XTB2 lb nt2 cap_cmim w=2.7u l=4.32u
XT2 nt2 dm2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2
XTA3 la nt3 cap_cmim w=2.7u l=8.64u
XTB3 lb nt3 cap_cmim w=2.7u l=8.64u
XT3 nt3 dm3 vss vss sg13_lv_nmos w=16u l=0.13u ng=3
XTA4 la nt4 cap_cmim w=2.7u l=17.28u
XTB4 lb nt4 cap_cmim w=2.7u l=17.28u
XT4 nt4 dm4 vss vss sg13_lv_nmos w=32u l=0.13u ng=6
*
* CM bank, bit j: MIM la-nc_j and lb-nc_j to one node, one switch nc_j-vss (x 2^j). f0-neutral: nc_j is a
* DM virtual ground whether the switch is on or off; on, it adds C_j single-ended on each drain. LSB 6.8 fF
* a drain (0.6 of release 0.2's): the range is 0.6 of the old +-7.5 % of F_CM, because the pull on f0 grows
* with the range (row cm_pull, note "vco: the CM bank pulls f0") while the corners' spread of the A_H2
* peak (codes 8-22 of this LSB) and the bands in use need 21 codes of it. Switch 5 um per old LSB, scaled
* with the caps (CM current only: 2 C_j at 2 f0, cell Q ~ 7 at 8 GHz).
XMA0 la nc0 cap_cmim w=2.09u l=2.09u
XMB0 lb nc0 cap_cmim w=2.09u l=2.09u
XN0 nc0 cm0 vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XMA1 la nc1 cap_cmim w=2.7u l=3.24u
XMB1 lb nc1 cap_cmim w=2.7u l=3.24u
XN1 nc1 cm1 vss vss sg13_lv_nmos w=6u l=0.13u ng=1
XMA2 la nc2 cap_cmim w=2.7u l=6.48u
XMB2 lb nc2 cap_cmim w=2.7u l=6.48u
XN2 nc2 cm2 vss vss sg13_lv_nmos w=12u l=0.13u ng=2
XMA3 la nc3 cap_cmim w=2.7u l=12.96u
XMB3 lb nc3 cap_cmim w=2.7u l=12.96u
XN3 nc3 cm3 vss vss sg13_lv_nmos w=24u l=0.13u ng=5
XMA4 la nc4 cap_cmim w=2.7u l=25.92u
XMB4 lb nc4 cap_cmim w=2.7u l=25.92u
XN4 nc4 cm4 vss vss sg13_lv_nmos w=48u l=0.13u ng=10
.ends vco_core
