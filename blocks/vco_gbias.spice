* vco_gbias: the class-D pair's gate bias vg from a diode of the pair's type at a fixed current (not from
* vddo: R-2, P3-4), so the start-up drive tracks silicon and temperature: the diode's voltage filtered
* (40 Mohm, ~60 pF) into a unity-gain NMOS-input OTA that drives vg (design review P4-1, P4-2).
* A passive filter cannot carry the running pair's gate current: 13-74 nA (3 nA once) flow out of the
* two gates into vg at the corners and at -40 / 125 C (benches/gbias.py; note "vco gbias: the class-D
* pair's gate bias and its gate current"), so I*R <= 5 mV needs R <= ~70 kohm, whose own noise at
* 100 kHz would need ~0.5 nF.  The OTA carries that current at ~40 ohm: vg moves < 0.01 mV.
* Noise on vg (.noise, rdy high): 2.33 / 2.84 / 2.02 nV/rtHz at 100 kHz and 1.29 / 1.67 / 1.03 at 1 MHz
* (tt / ss_hot / ff_cold) at 2 mA of tail, 2.8-3.2 mW: over the review's 2 / 1 nV (open: see the note).
* vg against the diodes: +1.6 / +0.1 / +3.7 mV, +27.5 mV at ff, 125 C (leakage into vf, the OTA's
* systematic offset).  rdy low (power-up, the header's window) closes a switch across each filter resistor.
* Ports: vco_gbias ib vdd rdy vg vss.
.subckt vco_gbias ib vdd rdy vg vss
*
* --- reference: ib_hdr (20 uA, 4/1 diode line) mirrored x2 and folded through a PMOS diode, then x4 into
* four 4/0.13 um diodes (160 uA): the pair's device at the density of design C's replica (40 uA a 4 um
* finger), 0.54 V tt.  Four, so that 160 uA charges the filter's ~60 pF by 1.5 us after vdd is up.
XN0 pd0 ib vss vss sg13_lv_nmos w=8u l=1u
XP0 pd0 pd0 vdd vdd sg13_lv_pmos w=16u l=1u
XP1 vd pd0 vdd vdd sg13_lv_pmos w=16u l=1u m=4
XD1 vd vd vss vss sg13_lv_nmos w=4u l=0.13u m=4
* filter: 40 Mohm rhigh (24 000 squares of 0.5 um) into ~50 pF of thick-oxide NMOS (16 000 um2, no gate
* leakage) and XM1's ~10 pF gate: pole ~70 Hz; the resistor's own noise on vf 0.75-0.8 nV/rtHz at 100 kHz
* (10 Mohm with 9 pF gave 7.5), the diodes' flicker gone.  2 um channels: the first cut's 40 um channels
* left their own resistance's noise, a flat ~3 nV/rtHz at 1 MHz, on vg.  XM1's gate (~0.1 nA at tt) and
* other leakage (at 125 C) flow through 40 Mohm: vf sits -3.4 / -1.4 / -4.8 mV from vd (tt / ss_hot /
* ff_cold), +6.7 mV at ff, 125 C, and after rdy vg walks those mV from vd's value with RC ~2.4 ms.
XRF vd vf vss rhigh w=0.5u l=12000u
XCF vss vf vss vss sg13_hv_nmos w=20u l=2u m=400
*
* --- bypass while rdy is low.  Across XRF a PMOS 10/0.13 um with its n-well on vd: no body effect, so it
* conducts at vd ~0.6 V where a 1/2 um transmission gate at ss, -40 C, 1.14 V took ~3 us to charge vf
* (vg 20 mV short at rdy, build/gbias/v2_ss_m40), and its drain junction on vf sits at ~0 V, so it leaks
* nothing into the 40 Mohm at 125 C (the n-well's leakage goes to vd, a diode).
XBP vd rdy vf vd sg13_lv_pmos w=10u l=0.13u
* across XRT an NMOS switch (ib sits at 0.38-0.47 V, well under vdd - Vt)
XIRB rdyb rdy vdd vss sg13g2_inv_1
XBTN ib rdyb tg vss sg13_lv_nmos w=1u l=0.13u
*
* --- OTA tail: 2 mA (100 x the 20 uA line); its gate through 10 Mohm and ~25 pF of thick-oxide NMOS (pole
* ~600 Hz): unfiltered, the ib line's noise reached vg at 5.6 nV/rtHz (100 kHz); 4 Mohm with 6 pF left 3.9.
XRT ib tg vss rhigh w=0.5u l=3000u
XCT vss tg vss vss sg13_hv_nmos w=20u l=2u m=200
XT tail tg vss vss sg13_lv_nmos w=10u l=1u m=40
*
* --- OTA: NMOS pair in weak inversion (2400/0.5 um, 1 mA a side), its tail node at 0.25-0.30 V:
* a PMOS pair could not sit at 0.42-0.61 V on 1.14 V, nor a PMOS follower, and an NMOS follower would need
* its gate at ~2 Vgs.  Thermal and flicker of the four devices set the noise: tail 1.5 / 2 / 3 mA gave
* 3.05 / 2.67 / 2.44 nV at 100 kHz and 1.45 / 1.25 / 1.08 at 1 MHz (tt, PMOS 280/2 um); L 1 um in the pair
* lowered 100 kHz and raised 1 MHz.
XM1 n1 vf tail vss sg13_lv_nmos w=2400u l=0.5u ng=240
XM2 vg vg tail vss sg13_lv_nmos w=2400u l=0.5u ng=240
* PMOS mirror 1120/2 um: Vsg 0.58 V at 1 mA at ss, 125 C, XM1 at Vds 0.27 V (280/2 um left XM1 at Vds
* 36 mV there and vg 45 mV under the diode); 4x the gate area of 280/2 for its flicker
* (ss_hot 3.41 -> 2.84 nV at 100 kHz against 560/1 um).
XP3 n1 n1 vdd vdd sg13_lv_pmos w=1120u l=2u ng=112
XP4 vg n1 vdd vdd sg13_lv_pmos w=1120u l=2u ng=112
* output: 30 pF MIM (141 x 141 um): the OTA's dominant pole, ~100 MHz with gm ~20 mS, under the mirror's
* pole (~20 pF of PMOS gate on n1); |Zout| 39 ohm at 10 MHz, peaking at 53 ohm (tt).  It also takes the
* gates' 2 f0 common-mode current through their 5.2 kohm.
XCO vg vss cap_cmim w=141u l=141u
.ends vco_gbias
