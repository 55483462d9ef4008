* lpf: third-order passive loop filter, rppd and cap_cmim (1.5 fF/um^2); C3 is the varactors' node.
*
* Type II, 4th-order loop (architecture, "Loop"; design review RP-2, P4-4): zero at 1/(2*pi*R1*C1) = 154 kHz,
* C2 the first pole, R3 + the varactor's feed with the varactors' common node the second. That node is C3
* itself: on the class-D core's varactor (more slices for its swing: note "vco: the varactor on the class-D
* swing") it is ~3.3 pF while oscillating (the loop bench's c3, tt, band 14, build/lead/loop1), against
* 1.55 pF before, so R3 + feed (0.5 + 2.58 kOhm) with C3 puts the third pole near 16 MHz, and the old values
* (C1 41 pF, C2 2.2 pF, R3 1 kOhm) read 45-48 deg of phase margin on it.
* Sized with model/loop.py (the sampled z-domain loop, as the model bench reads PM) on Icp 100 uA, R1 fixed
* (Icp*R1 is the pump's resistor ratio), N 25.6-26.56, C3 3.3 pF and each corner's Kvco over the window in
* use from the tuning bench on the class-D core (tt 179-228, ss_hot 162-247, ff_cold 154-220 MHz/V,
* build/varstress/t5_tt, t4_ss_hot, t4_ff_cold), Icp*R1 +-3 % about each corner's (by hand, build/lead/
* lpf_cmp.py, 2026-12-22): PM 54.7 / 55.1 / 54.8 deg (tt / ss_hot / ff_cold), closed-loop -3 dB 1.51-2.46 MHz.
* A larger C1 buys PM (the zero falls further below the 1.25 MHz crossover) at the cost of a slower
* pole-zero tail; a smaller C2 buys PM but lets more of the pump's pulse reach vtune: |v(vtune)/i| at
* 156.25 MHz is 78 ohm here against 81 ohm of the release 0.2 filter on its 1.55 pF (reference spur held).
* R1 is rppd w=1u, the same type and width as the pump's R_V (blocks/cp.spice), so Icp*R1 is a
* resistor ratio. rppd w=1u measures 257 Ohm/um + 60 Ohm of heads at tt.
* The MIM bottom plates go to vss (cap_cmim has no substrate model; the drawn cell puts the bottom
* plate, the noisier one, on the ground side).
.subckt lpf vctrl vtune vss
XR1 vctrl z vss rppd w=1u l=44.5u          ; R1 = 11.5 kOhm: zero with C1
XC1 z vss cap_cmim w=245u l=245u            ; C1 = 90 pF (60025 um^2)
XC2 vctrl vss cap_cmim w=28.3u l=28.3u      ; C2 = 1.2 pF (801 um^2)
XR3 vctrl vtune vss rppd w=1u l=1.71u      ; R3 = 0.5 kOhm: with the 2.58 kOhm feed and C3 = the varactor node
.ends lpf
