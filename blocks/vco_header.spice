* vco_header: regulated centre-tap supply vddo for the oscillator core.  A PMOS pass device from vdd to ct,
* driven by a small OTA that holds vddo = 0.43 vdd (rppd divider): vddo ~ 0.49-0.54 V over the corners.
* The core runs current-limited near a sine (docs/notes/vco-sine-regime.md), so the drains peak at
* ~2.4-2.9 vddo, not pi vddo.  0.367 vdd left the lowest bands dying at ss_hot and the varactor depleted
* above vtune 0.55 V (docs/notes/vco-varactor-window.md); 0.46 vdd took the drains to 1.65-1.68 V at
* ff_cold (docs/notes/vco-ffcold-stress.md).  The MIM decap on ct is the oscillator's CM return path and
* the regulator's output pole.
.subckt vco_header vdd ib_hdr ct vss
* reference: rppd divider, both arms of one resistor type so the ratio holds over corners and
* temperature: 47 + 36 squares of 0.5 um, ~ 22 kohm total, 55 uA.
XRT vdd vref vss rppd w=0.5u l=24u
XRB vref vss vss rppd w=0.5u l=18.1u
* bias: ib_hdr (the 20 uA line's diode gate) mirrored 1:1 (w 4u l 1u), folded through a PMOS diode
XN0 pd0 ib_hdr vss vss sg13_lv_nmos w=4u l=1u
XP0 pd0 pd0 vdd vdd sg13_lv_pmos w=8u l=1u
* tail 2 x 20 uA = 40 uA: slew 40 uA / ~1 pF on the pass gate ~ 40 V/us
XPT tail pd0 vdd vdd sg13_lv_pmos w=16u l=1u
* PMOS input pair: inputs near 0.55 V, below what an NMOS pair with a tail could take at vdd 1.14 V.
* 16u/0.5u: Vsg ~ 0.5 V at 20 uA, leaving the tail ~0.2 V at vdd 1.14 V.
* Feedback (ct) on the mirror's diode side, reference on the output side: vddo up -> out up -> less drive.
XP1 n1 ct tail vdd sg13_lv_pmos w=16u l=0.5u
XP2 gp vref tail vdd sg13_lv_pmos w=16u l=0.5u
* NMOS mirror load, l 1u for output resistance (gain ~ 30 dB into the pass gate)
XN1 n1 n1 vss vss sg13_lv_nmos w=2u l=1u
XN2 gp n1 vss vss sg13_lv_nmos w=2u l=1u
* pass device: 320 um/0.13 um carries the core's ~12-15 mA at Vsg ~ 0.75 V and Vsd 0.65 V (tt), with room
* to ss_hot (vdd 1.14 V, weaker PMOS).  64 fingers of 5 um.
XPP ct gp vdd vdd sg13_lv_pmos w=320u l=0.13u ng=64
* 1 pF MIM from the pass gate to vdd: on a fast vdd ramp the gate rides up with vdd (pass device off) and
* the OTA walks it down at its slew rate, so vddo comes up without the 10 % overshoot (to 0.64 V, drains
* to 1.68 V) seen at ff_cold; it is also the OTA's dominant-pole capacitance.
XCG gp vdd cap_cmim w=25.8u l=25.8u
* decap 40 pF (160x160 um MIM): CM return at 2 f0 (0.5 ohm at 8 GHz), output pole with the core's
* ~40 ohm load at ~100 MHz, above the OTA's unity-gain frequency.
XCD ct vss cap_cmim w=160u l=160u
.ends vco_header
