* vco_gbias (class-D, design B): the pair's gate bias vg, from the ib_hdr line.  vg is the Vgs of a diode-
* connected thin-oxide NMOS (2/0.13 um) at 40 uA, so it follows the pair's threshold over silicon and
* temperature (kit, .op, build/classd/bias: 0.60 V tt, 0.68 V ss -40 C, 0.60 V ss 125 C, 0.57 V ff -40 C,
* 0.49 V ff 125 C): start-up gm at ss -40 C does not hang on vddo.  The diode's own noise and flicker are
* cut by a 2 Mohm rhigh / 20 pF MIM low-pass (pole ~4 kHz): its thermal noise on vg is
* sqrt(4kT/R)/(2 pi C f) ~ 7 nV/rtHz at 100 kHz, 0.7 at 1 MHz.  Its 40 us time constant needs a precharge switch at
* enable as the header's filter has (not drawn in this candidate).  Port vt: the unfiltered diode node
* (unused by the core; kept for the level's ports).
.subckt vco_gbias ib vdd vg vt vss
* ib_hdr mirrored x2 (w 8u l 1u: 40 uA at tt) and folded through a PMOS diode
XN0 pd0 ib vss vss sg13_lv_nmos w=8u l=1u
XP0 pd0 pd0 vdd vdd sg13_lv_pmos w=16u l=1u
XP1 vt pd0 vdd vdd sg13_lv_pmos w=16u l=1u
* replica diode: 2/0.13 um at 40 uA (1/0.13 um, 0.68 V at tt, drew ~40 mA through the pair at the DC point: vddo sagged to 0.47 V and overshot to 0.75 V once the core started, drains 2.1 V; build/classd/B/scr1_tt)
XD1 vt vt vss vss sg13_lv_nmos w=2u l=0.13u
* filter: 2 Mohm rhigh (1470 squares of 0.5 um), 20 pF MIM (115 um square)
XRF vt vg vss rhigh w=0.5u l=735u
XCF vg vss cap_cmim w=115u l=115u
.ends vco_gbias
