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

## Repair in the block
blocks/cp.spice now holds the repair (build/loops, by hand, 2026-12-23; loops by benches/pump.py
run_loops: Middlebrook double injection, vctrl 0.3 / 0.6 / 0.9 V by a source, idle, UP, DN, both by DC
sources; noise by model_run.pump_noise and pump_i_n2 with t_lock 0.97 ns, reset 0.2 ns, vctrl vdd/2).

- R_L rppd w=0.5u l=250u (~130 kOhm) in series with C_L cap_cmim 85 x 85 um (~10.5 pF), r to vctrl. No DC:
  run_dc's UP/DN mismatch is the same to 0.01 % at all seven vctrl points and three corners.
- A1: C_G cap_cmim 45 x 45 um (~3 pF) from pg to vdd. The V/R loop had 58.8 deg at ff_cold (0.3 V).
- A2: tails 80 -> 120 uA (XBNT m=6) and 75 -> 112 uA (XBPT m=18). Each half must carry Icp alone in a
  static state. With UP held on at 0.3 V (DN's 100 uA drawn from vidle) and with DN held on at 0.9 V, the old A2
  railed: |T| = 0.5-0.75 at 10 Hz, no loop.

Smallest margin over the four states and three vctrl levels (crossover there), build/loops/final_<corner>:

| loop | tt | ss_hot | ff_cold |
|---|---|---|---|
| A3, DN replica (was 6.5 / 13.7 / 9.7 deg) | 71.9 deg, 3.56 MHz | 76.7 deg, 1.76 MHz | 65.9 deg, 6.27 MHz |
| A1, V/R (was 62.8 / 68.3 / 58.8 deg) | 71.6 deg, 13.8 MHz | 76.5 deg, 8.9 MHz | 67.6 deg, 19.1 MHz |
| A2, idle buffer (was: no loop in two states) | 86.3 deg, 138 MHz | 88.5 deg, 90 MHz | 84.2 deg, 167 MHz |

A3's lowest margin is at 0.6 V in every state. Every state lies within 0.5 deg of the others, as before the repair.

The noise, before -> after, pA/rtHz (cycle average; DN held on):

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| average, 100 kHz | 6.98 -> 7.12 (+2.0 %) | 6.80 -> 7.08 (+4.1 %) | 7.15 -> 7.22 (+1.0 %) |
| average, 1 MHz | 5.41 -> 5.80 (+7.2 %) | 5.39 -> 6.16 (+14 %) | 5.41 -> 5.63 (+4.1 %) |
| DN on, 100 kHz | 23.95 -> 24.53 | 23.30 -> 24.46 | 24.57 -> 24.87 |
| DN on, 1 MHz | 18.77 -> 19.48 | 18.78 -> 18.64 | 18.78 -> 19.42 |
| average, peak above 1 MHz | 35.8 at 10.5 MHz -> 6.9 at 6.6 MHz | 18.1 at 7.1 -> 6.7 at 3.3 | 39.9 at 14.8 -> 7.1 at 10.7 |

**The in-band noise is still raised.** This misses the review's aim (P4-3). At tt the rise is half the copy's
(+7 % against +14 %). At ss_hot it is the same as the copy's: there the loop crosses at 1.8 MHz.

### Why an R-C on r cannot hold the 1 MHz figure
Per-device .noise at 1 MHz (build/loops/contrib.py) shows three causes:
1. R_L and C_L add a pole (r_o C_L) and a zero (R_L C_L) below the crossover. Between them the loop's
   phase dips toward -180 deg, so the closed loop passes the replica's noise (XMPR, XMR through pg, XMNR)
   to ng with a gain of ~1.1 near 1 MHz (+12 % in their terms, in every state).
2. A3's input noise now drives a current through R_L-C_L. A3 holds r at vctrl + v_n, and r now has a
   ~150 kOhm load, not ~0.5 MOhm. A3's ten devices go from 0.03 to 0.4-0.6 pA/rtHz each in idle.
3. R_L's own thermal noise adds 0.5-0.7 pA/rtHz in idle.

The UP state's V/R reference noise (MR, MP, R_T, R_B) sets most of the 1 MHz average. The DN loop does
not touch it.

### Attempts that missed (tt unless named; folders build/loops/<tag>_<corner>)
- R_L x C_L grid, w=0.5u, l 100-650 um, C_L 20-85 um (g_*). Every point with >= 60 deg has the 1 MHz
  average at 5.70-7.7 pA/rtHz. More margin always came with more noise. l=300 um has 61 deg at ff_cold, too thin.
- The same R-C with A3's tails x2, x3, x4 (h_*). Crossover 5-12 MHz, but at most 60 deg, and that only at
  a2 l=200 with C_L 30 um (5.86 pA/rtHz).
- A3's tails x0.5 and x0.7 with longer R_L (k_*): 61-66 deg at 5.66-5.98 pA/rtHz at tt. The margin at ff_cold would be
  lower.
- A feed-forward C from r to ng, 8-30 um MIM (cff_*): 60 deg needs 25 um (~0.9 pF), 5.74 pA/rtHz at a 1.5 MHz
  crossover. It is no better than the R-C.

### Open
- Holding the 1 MHz noise needs less noise in the replica's source (XMPR and pg) or a loop without a
  pole-zero pair below its crossover, e.g. a faster A3 with its zero where ng is sensed. This repair does not do that.
- R_L's and C_L's values are from the kit's nominal sheet and area figures, not measured. C_L is
  ~7200 um2 of MIM. Not run yet with the repair: the whole pump bench (curve, locked loop), the loop bench,
  and the model's jitter.

### In the CI run of 88c573c
The pump bench runs run_loops at every corner (rows pump_dn_pm and pump_local_pm, >= 60 deg): DN loop
71.9 / 76.7 / 65.9 deg (tt / ss_hot / ff_cold, crossover 3.56 / 1.76 / 6.27 MHz), the smallest of the three
loops 71.6 / 76.5 / 65.9 deg; with the curve's fix (CI 3 pF) A2 reads 90.7 / 91.8 / 89.8 deg. The 1 MHz
cycle average 5.84 / 6.39 / 5.49 pA/rtHz and the pump's term 623 / 793 / 487 fs (pump-dn-loop-noise and
pump-noise-budget on pending).
