* lpf: third-order passive loop filter, rppd and cap_cmim (1.5 fF/um^2); C3 is the varactors' node.
*
* Type II, 4th-order loop (architecture, "Loop"; design review RP-2, P4-4): zero at 1/(2*pi*R1*C1) = 86 kHz,
* C2 the first pole, R3 + the varactor's feed with the varactors' common node the second. That node is C3
* itself: on the class-D core's varactor (more slices for its swing: note "vco: the varactor under the class-D
* swing") it is 3.4 / 3.2 / 3.8 pF while oscillating (tt / ss_hot / ff_cold, the pump bench's c3, signoff run
* by hand, build/signoff/vioquad/spec/pump, 2026-12-22), against 1.55 pF before, and the feed measures
* 2.3 kOhm. On it the release 0.2 filter (C1 41 pF, C2 2.2 pF, R3 1 kOhm) reads 45-48 deg (note "loop: the
* filter lost its phase margin on the class-D core's varactor node").
* Sized with model/loop.py (the sampled loop, as the model bench reads PM) and benches/pump.py's filter_pss
* (vtune's ripple at f_ref from the 15 % bleed: the reference spur) on Icp 100 uA, R1 fixed (Icp*R1 is the
* pump's resistor ratio), N 25.6-26.56, each corner's C3 and Kvco (the model bench's sets: tt 187-215, ss_hot
* 200-229, ff_cold 169-213 MHz/V) (by hand, build/lead/joint.py): PM 54.2 deg at the worst corner, closed-loop
* 1.69-2.20 MHz, spur -45.3 dBc at the worst (estimate). A first cut with C1 90 pF, C2 1.2 pF, R3 0.5 kOhm read
* 56.1 / 55.4 / 55.3 deg in the model bench but -40.3 / -42.5 / -39.2 dBc of reference spur in the pump bench
* (the same signoff run): a small C2 lets the bleed's sawtooth through. The model's release preset locks
* within 0.44-0.45 us on these values (0.53 on the first cut's).
* R1 is rppd w=1u, the same type and width as the pump's R_V (blocks/cp.spice), so Icp*R1 is a
* resistor ratio. rppd w=1u measures 257 Ohm/um + 60 Ohm of heads at tt.
* The MIM bottom plates go to vss (cap_cmim has no substrate model; the drawn cell puts the bottom
* plate, the noisier one, on the ground side).
.subckt lpf vctrl vtune vss
XR1 vctrl z vss rppd w=1u l=44.5u          ; R1 = 11.5 kOhm: zero with C1
XC1 z vss cap_cmim w=326.6u l=326.6u        ; C1 = 160 pF (106 670 um^2)
XC2 vctrl vss cap_cmim w=34.6u l=34.6u      ; C2 = 1.8 pF (1197 um^2)
XR3 vctrl vtune vss rppd w=1u l=7.55u      ; R3 = 2.0 kOhm: with the 2.3 kOhm feed and C3 = the varactor node
.ends lpf
