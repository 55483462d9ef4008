* vco_gbias (class-D, C with a quieter filter; used only to recompute C's L from its sweeps, benches/checks/classd_quiet_vg.py,
* not run as a design): 10 Mohm rhigh (7350 squares) and 40 pF MIM (163 um square) instead of 2 Mohm / 20 pF:
* 1.5-1.6 nV/rtHz on vg at 100 kHz against 6.9-7.3 (bias_noise, build/classd/C/quiet).  Settles in ~400 us: needs a precharge.
* Otherwise design C's gate bias (a wider diode than B's, 4/0.13 um): vg ~0.52 V at tt.  vg is the Vgs of a diode-
* connected thin-oxide NMOS (4/0.13 um) at 40 uA, so it follows the pair's threshold over silicon and
* temperature (kit, .op, build/classd/bias: 0.52 V tt, 0.61 V ss -40 C, 0.53 V ss 125 C, 0.51 V ff -40 C,
* 0.42 V ff 125 C): start-up gm at ss -40 C does not hang on vddo.  The diode's own noise and flicker are
* cut by a 10 Mohm rhigh / 40 pF MIM low-pass (pole ~0.4 kHz): its thermal noise on vg is
* sqrt(4kT/R)/(2 pi C f) ~ 1.6 nV/rtHz at 100 kHz, 0.16 at 1 MHz.  Its 400 us time constant needs a precharge switch at
* enable as the header's filter has (not drawn in this candidate).  Port vt: the unfiltered diode node
* (unused by the core; kept for the level's ports).
.subckt vco_gbias ib vdd vg vt vss
* ib_hdr mirrored x2 (w 8u l 1u: 40 uA at tt) and folded through a PMOS diode
XN0 pd0 ib vss vss sg13_lv_nmos w=8u l=1u
XP0 pd0 pd0 vdd vdd sg13_lv_pmos w=16u l=1u
XP1 vt pd0 vdd vdd sg13_lv_pmos w=16u l=1u
* replica diode: 4/0.13 um at 40 uA.  Why lower than design B's 0.60 V (2/0.13 um): in a K screen at tt (build/classd/var/Bv4/k_tt) the
* gates' K crossed zero near CM code 18 (B: ~12), toward the A_H2 maximum, and the CM bank's f0 pull at
* vtune 0.6 V fell from 66 to 28 MHz; a lower DC current at the operating point also shrinks the overshoot
* when the core starts.  (B's first cut, 1/0.13 um, 0.68 V at tt, drew ~40 mA through the pair at the DC point: vddo sagged to 0.47 V and overshot to 0.75 V once the core started, drains 2.1 V; build/classd/B/scr1_tt)
XD1 vt vt vss vss sg13_lv_nmos w=4u l=0.13u
* filter: 10 Mohm rhigh (7350 squares of 0.5 um), 40 pF MIM (163 um square)
XRF vt vg vss rhigh w=0.5u l=3675u
XCF vg vss cap_cmim w=163u l=163u
.ends vco_gbias
