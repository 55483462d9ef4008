* vco_gbias: the oscillator pair's gate bias vg and tail bias vt from the ib_hdr line (not from vddo: R-2),
* held quiet from 1 kHz up: vg from a PMOS follower whose gate and bias are RC-filtered, vt through an RC.
* The running core sends a DC current out of its gates into vg (90-170 nA) and its tail's gate into vt
* (15-35 nA), so vg needs a driver and cannot sit behind a large R (note "The pair's gate and tail bias
* through RC filters with a bypass"); vt's current is small enough for 200 kohm.  rdy low (power-up, the
* header's window) closes a transmission gate across each filter resistor.
.subckt vco_gbias ib vdd rdy vg vt vss
* ib_hdr mirrored x2 (w 8u l 1u: 40 uA at tt) and folded through a PMOS diode
XN0 pd0 ib vss vss sg13_lv_nmos w=8u l=1u
XP0 pd0 pd0 vdd vdd sg13_lv_pmos w=16u l=1u
* vt: a diode of the tail's geometry at 40 uA, 1/265 of the core's tail (300u at L 0.25 um, ~10.6 mA at tt)
XP1 vts pd0 vdd vdd sg13_lv_pmos w=16u l=1u
XD1 vts vts vss vss sg13_lv_nmos w=1.13u l=0.25u
* the diode's 94 nV/rtHz at 100 kHz (its 0.28 um2 flicker) through 200 kohm rhigh (147 sq of 0.5 um) into
* ~52 pF, pole ~16 kHz: 14 nV/rtHz at 100 kHz, 3.5 at 1 MHz (tt); the tail's 35 nA leaves <= 7 mV of
* offset, reached with 10 us, i.e. <= 70 kHz/us of drift after start-up
XRT vts vt vss rhigh w=0.5u l=73.5u
* thick-oxide NMOS as the capacitor (3.1 fF/um2 at 0.6 V, no gate leakage; thin oxide leaks nA here)
XCT vss vt vss vss sg13_hv_nmos w=100u l=40u m=4
XCT2 vt vss cap_cmim w=36u l=36u
* replica of one half of the core's DC point, x1/265: pair device 320u/132 at L 0.13 um on a tail device
* 300u/265 at 0.25 um with its gate at vt, fed 4 x 34 uA, so vgs = Vgs(pair) + v(sr) tracks silicon and
* temperature (the replica tail just below saturation puts sr where the core's common source sits)
XP2 vgs pd0 vdd vdd sg13_lv_pmos w=13.6u l=1u m=5
XR2 sr vt vss vss sg13_lv_nmos w=1.13u l=0.25u m=4
XR1 vgs vgs sr vss sg13_lv_nmos w=2.42u l=0.13u m=4
* level shift down by one PMOS Vsg: XMR (bulk on its source) at 34 uA, the fifth 34 uA of XP2, into a sink
* of low current density (27.2/1 at 34 uA) that stays saturated at vin ~0.2 V
XMR vgs vin vin vgs sg13_lv_pmos w=50u l=0.5u
XP4 vnd pd0 vdd vdd sg13_lv_pmos w=13.6u l=1u
XND vnd vnd vss vss sg13_lv_nmos w=27.2u l=1u
XNR vin vnd vss vss sg13_lv_nmos w=27.2u l=1u
* vin carries the replica's own flicker (561 nV/rtHz at 100 kHz on the replica alone): 8 Mohm rhigh (5880 sq)
* and 20 pF MIM (115 x 115 um), pole ~1 kHz; vinf draws only the follower's gate leakage (~0.3-0.5 nA at
* 100 um2: vg within 3.3 mV of vgs; at 400 um2 it sat 2-16 mV above)
XRG vin vinf vss rhigh w=0.5u l=2940u
XCGF vinf vss cap_cmim w=115u l=115u
* the follower's current source takes pd0 through the same filter, to vdd: the ib line's and the mirrors'
* noise would reach vg as i_n / gm of the follower
XRP pd0 pdf vss rhigh w=0.5u l=2940u
XCPF pdf vdd cap_cmim w=115u l=115u
XP3 vg pdf vdd vdd sg13_lv_pmos w=13.6u l=1u m=4
* the follower: XMR x4 at 4 x 34 uA (same density, bulk on its source), so vg = vinf + Vsg = vgs; 100 um2
* (its flicker against its gate leakage), ~250 ohm out; it takes the gates' 90-170 nA in its 136 uA.
* 11.7 / 5.2 nV/rtHz on vg at 100 kHz / 1 MHz (tt)
XMF vg vinf vss vg sg13_lv_pmos w=50u l=0.5u m=4
* 2 pF MIM (36 x 36 um): vg quiet at f0 and 2 f0; the pair's gates see vg through 5 kohm
XCG vg vss cap_cmim w=36u l=36u
* bypass until rdy: small switches (1u/2u at 0.13 um); with them closed vt slews its 52 pF on 40 uA (<1 us)
XIRB rdyb rdy vdd vss sg13g2_inv_1
XBTN vts rdyb vt vss sg13_lv_nmos w=1u l=0.13u
XBTP vts rdy vt vdd sg13_lv_pmos w=2u l=0.13u
XBGN vin rdyb vinf vss sg13_lv_nmos w=1u l=0.13u
XBGP vin rdy vinf vdd sg13_lv_pmos w=2u l=0.13u
XBPN pd0 rdyb pdf vss sg13_lv_nmos w=1u l=0.13u
XBPP pd0 rdy pdf vdd sg13_lv_pmos w=2u l=0.13u
.ends vco_gbias
