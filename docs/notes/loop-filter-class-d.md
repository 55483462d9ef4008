# loop: the filter lost its phase margin on the class-D core's varactor node

Release 0.2 close-out, part 4 (design review P4-4). By hand, 2026-12-22.

## What failed
The varactor, enlarged for the class-D swing (note "vco: the varactor under the class-D swing"), puts ~3.3 pF on
its common node vc (the loop bench's c3 at tt, band 14, build/lead/loop1; 3.2 pF at ss_hot, 3.8 pF at
ff_cold, build/lead/loop1_ss_hot, loop1_ff_cold), against the 1.55 pF the filter was sized on. vc is the
filter's C3, behind R3 + the 2.58 kohm feed, so the third pole fell from ~29 to ~13.5 MHz. In the sampled
model (model/loop.py, build/lead/lpf_cmp.py) the release 0.2 filter (R1 11.5 kOhm, C1 41 pF, C2 2.2 pF, R3
1 kOhm) reads 45.2-45.5 deg over each corner's Kvco in the window (tuning bench on the class-D core: tt 179-228,
ss_hot 162-247, ff_cold 154-220 MHz/V, build/varstress/t5_tt, t4_ss_hot, t4_ff_cold) with Icp*R1 +-3 %
about each corner's and N 25.6-26.56, against the 53.6-53.8 deg the same script gives on 1.55 pF.
The loop still locked at tt (0.31 us, step_agreement 5.3 %) and ss_hot (0.43 us, 3.5 %) on it.

## Fix
R1 stays (Icp*R1 is the pump's resistor ratio, row pump_icp_r1). Swept C1 41-120 pF, C2 0.6-2.2 pF, R3 0-2 kOhm,
the feed 0.8-2.58 kOhm, reading the worst PM over the three corners' sets, the bandwidth range, and
|v(vtune)/i| at 156.25 MHz (the reference spur's path, against the release 0.2 filter's 81 ohm):
- a smaller C2 buys PM and costs spur: C1 90 pF, C2 1.0 pF, R3 0: 56.1-56.5 deg, 105 ohm (+2.5 dB);
- a larger C1 buys PM and costs a slower pole-zero tail (the zero falls to 154 kHz at 90 pF);
- a smaller feed (1.3 kOhm) buys 1.5-1.7 deg with the same filter and costs spur.
First cut: C1 90 pF, C2 1.2 pF, R3 0.5 kOhm, feed as it is: 54.7 / 55.1 / 54.8 deg by this script; the model bench
read 56.1 / 55.4 / 55.3 deg and 1.80-2.31 MHz (signoff run by hand, build/signoff/vioquad/spec/model), but the
pump bench read the reference spur at -40.3 / -42.5 / -39.2 dBc (limit -42; build/signoff/vioquad/spec/pump):
the small C2 lets the 15 % bleed's sawtooth through to vtune (15.5 mV at tt against ~8 mV before). The impedance
at f_ref that this note first compared treated the pump's charge as an impulse; the bleed is a constant current
and UP returns it in a pulse of ~15 % of the cycle, so the ripple is C2's sawtooth.

Adopted (second cut): C1 160 pF, C2 1.8 pF, R3 2.0 kOhm. Read with the model bench's own Kvco sets (tt 187-215,
ss_hot 200-229, ff_cold 169-213 MHz/V) and each corner's measured C3 and feed (2.3 kOhm), which reproduce the
model bench's tt PM of the first cut within 0.01 deg, and the ripple from benches/pump.py's filter_pss
(build/lead/joint.py): PM 54.2 deg at the worst corner, 1.69-2.20 MHz, reference spur ~-45.3 dBc at the worst
(an estimate; the pump bench is the judge). PM and spur trade against each other through C2 and R3 at this C3:
no value met both 55 deg and -44 dBc. The model's release preset locks within 0.44-0.45 us after release on
these values (0.53 us on the first cut; build/lead/locktime.py). C1 160 pF of MIM is 327 um square.
