* vco_gbias: the oscillator pair's gate bias vg and tail bias vt, from the ib_hdr line (not from vddo: R-2).
* vt: a diode of the tail's geometry at 40 uA, so the core's tail (300/0.25 um) mirrors it x265 (~10.6 mA
* saturated at tt).  vg: a scaled replica of one half of the core's DC point, stacked as in the core:
* a pair device (1/132 of 320 um) on a tail device (1/265 of 300 um, gate at vt) fed 34 uA, 0.85 of the
* diode's 40 uA, so the replica tail sits just below saturation and its drain sr settles where the core's
* common source s sits at DC (0.1-0.15 V); vg = Vgs(pair) + v(sr).  The core at DC is the same circuit x265
* (each pair device x132), so its current (~9 mA) and its s follow silicon and temperature with the replica,
* and start-up gain does not hang on vddo's fraction of vdd.  Measured with the core (dev runs
* build/core/s6, s6_ssc, 2026-12-20): the gates swing 0.60..1.24 V at tt (around vg ~0.92 V) and
* 0.64..1.29 V on ss at -40 C, 1.14 V, the drains 0.14..1.0 V: <= 1.2 V across any two terminals there.
* The replica runs four times over (m=4, 136 uA): at 34 uA its output at vg was ~50 kOhm (the replica tail
* just below saturation), and with vg's 2 pF and the gates' 2.5 pF each behind 5 kOhm the charge that the
* start-up burst leaves on the gates settled with ~150 ns: at ff_cold, band 20, the oscillator alone fell
* 2.8 MHz over the first 0.5 us (build/lead/drift_ff, 2026-12-21), the loop deck's slow lock tail
* (docs/notes/loop-gate-bias-settling.md).  At m=4 the same run settles 0.8 MHz, within ~100 ns
* (build/lead/drift_ff/A).  Multiples, not wider fingers: one 54.4 um PMOS finger at l=1 um carried 20 uA,
* not 136 (build/lead/drift_ff/A/op2.cir).
.subckt vco_gbias ib vdd vg vt vss
* ib_hdr mirrored x2 (w 8u l 1u: 40 uA at tt) and folded through a PMOS diode
XN0 pd0 ib vss vss sg13_lv_nmos w=8u l=1u
XP0 pd0 pd0 vdd vdd sg13_lv_pmos w=16u l=1u
* 40 uA into the tail diode, 4 x 34 uA (13.6/16, m=4) into the replica stack
XP1 vt pd0 vdd vdd sg13_lv_pmos w=16u l=1u
XP2 vg pd0 vdd vdd sg13_lv_pmos w=13.6u l=1u m=4
* tail diode and replica tail: 300u/265 at L 0.25 um (the tail's L: the mirror ratio holds over corners)
XD1 vt vt vss vss sg13_lv_nmos w=1.13u l=0.25u
XR2 sr vt vss vss sg13_lv_nmos w=1.13u l=0.25u m=4
* replica pair device: 320u/132 at L 0.13 um (m=4), diode-connected: vg = its Vgs at 34 uA a unit above sr
XR1 vg vg sr vss sg13_lv_nmos w=2.42u l=0.13u m=4
* 2 pF MIM each (36 x 36 um): vg and vt quiet at f0 and 2 f0; the pair's gates see vg through 5 kohm
XCT vt vss cap_cmim w=36u l=36u
XCG vg vss cap_cmim w=36u l=36u
.ends vco_gbias
