# pump: the DN sink's gate loop has 6-14 degrees of phase margin (a 7-15 MHz noise peak)

Found by the jitter's pump spectrum (note "jitter: the loop's other sources as spectra, 1 kHz-100 MHz
with flicker (R3-1, jitter part)"): with DN on, the pump's output noise peaks near 10.5 MHz at tt,
113 pA/rtHz at 10 MHz against 18.8 at 1 MHz (35.8 pA/rtHz in the cycle average, +9.5 fs of jitter).
Analysis by hand, 2026-12-22 (build/cppeak, not committed; small-signal, .noise and short transient
decks on blocks/cp.spice at the three corners, vctrl at vdd/2). Not fixed in this landing.

## Cause
The loop r -> A3 -> ngo -> R_Z -> ng -> replica sink -> r. A3 drives a current into ngo, so ng's
voltage is that current over s C_ng whatever R_Z is: the zero that the block's comment counts on
(1/(2 pi R_Z C_ng) ~ 2 MHz) appears at ngo, where the phase comes back to -23 degrees at 10 MHz, but
the replica and the sinks sense ng, where it stays at -90 to -101 degrees. The ng-to-r gain is 163, not
~70, and its pole at r lies near 5 MHz, not 15 MHz. So the loop is an integrator that crosses unity
near 10-15 MHz with a 5 MHz pole inside it:

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| crossover / phase margin (Middlebrook double injection at r, DN on) | 10.3 MHz / 7.2 deg | 6.7 MHz / 14.0 deg | 14.4 MHz / 6.4 deg |
| Q from a test current into ng | 7.2 at 10.6 MHz | 4.1 at 7.1 MHz | 7.8 at 14.6 MHz |
| output noise peak, DN on (1 MHz value) | 149 pA/rtHz at 10.5 MHz (18.8) | 76 at 6.9 MHz (18.8) | 168 at 14.8 MHz (18.8) |
| ringing on ng with lock-like pulses: frequency, Q | 10.5 MHz, 9.1 | 7.0 MHz, 4.6 | 14.6 MHz, 10.1 |

The margin is the same in every static state (6.5-7.2 degrees at tt, idle, UP, DN, both); the peak
reaches the output through the devices gated by ng: the DN sink and the bleed. The idle buffer A2 is not
involved (vidle's noise flat at 23-27 nV/rtHz). With lock-like pulses at tt ng rings with ~0.23 mV at
first and decays by e in 275 ns; with DN held on, ng rings at 9.8-10.7 MHz and stays more than 50 uV
from its final value for 290 ns.

## A fix, measured on a copy only
R_L ~100 kohm (rppd 0.5 x 190 um) in series with 5.3 pF MIM from r to vctrl (no DC current, so A3's
offset does not become a mismatch): crossover / margin 2.9 MHz / 73 deg (tt), 1.4 MHz / 74 deg (ss_hot),
5.3 MHz / 69 deg (ff_cold); no peak, the tt cycle average at 10.5 MHz 7.0 pA/rtHz instead of 35.8; the
1 MHz average rises from 5.42 to 6.19 pA/rtHz (less in-band suppression); UP/DN mismatch unchanged at
0.3 / 0.6 / 0.9 V (tt). R_L alone also fixes the loop but moves the mismatch by +0.5 to +0.75 %. A3's
tails cut by 4 left 32 degrees and a peak at 5.25 MHz. Not run with the fix: the loop gain at 0.3 and
0.9 V, the pump and pfd benches, the model's jitter, its settling (a slow pole-zero pair near 300 kHz).

Also seen, not judged: in the static .noise states A2 does not hold vidle at vctrl (0.727 V with DN
on, 0.475 V with UP on).
