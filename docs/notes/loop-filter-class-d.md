# loop: the filter lost its phase margin on the class-D core's varactor node

Release 0.2 close-out, part 4 (design review P4-4). By hand, 2026-12-22.

## What failed
The varactor, enlarged for the class-D swing (note "vco: the varactor on the class-D swing"), puts ~3.3 pF on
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
Adopted: C1 90 pF, C2 1.2 pF, R3 0.5 kOhm, feed as it is: 54.7 / 55.1 / 54.8 deg (tt / ss_hot / ff_cold),
closed-loop 1.51-2.46 MHz, 78 ohm at f_ref (-0.1 dB against release 0.2). By hand this script read the
release 0.2 filter 2.1-3.6 deg above the model bench's CI figures (53.6-53.8 against 50.2-51.5 in the CI run of
b0e59db, on Kvco sets guessed here), so ~3 deg of the 55 are this script's optimism: the model bench's
pm_min_deg is the judge.
