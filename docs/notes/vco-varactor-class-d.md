# vco: the varactor under the class-D swing (design review R4-1; rows osc_stress, osc_stress_hot)

- What failed: release 0.2's varactor (taps 0.70 / 0.90 vdd; slice A 5, B 8 on 0.6 pF, C 16 on 0.3 pF a
  side) was sized for the tail core's ~1.2 V drain peak.  On design C (class-D, drains to ~1.44 V at ff
  -40 C) the stress bench read **1.672 V** at slice B's gate to ground at ff_cold (gbb, 64 ps after the wrap
  DM 31 -> 0 at vtune 0.9 V; gcb 1.650 V, gba 1.647 V), over the 1.65 V rating (build/varstress/s0_ff_cold).
- Cause: a coupled gate's peak to ground is its tap plus its coupling times the drain's up-swing, and the
  class-D up-swing from vddo (~0.9 V at ff_cold) is about twice the down-swing.  The peak is largest at
  vtune 0.9 V, where the slice is depleted: its small C lets the coupling rise (slice B 1.48 -> 1.62 V
  steady from vtune 0.3 to 0.9 V, ff_cold, DM 0).  A band switch's kick adds ~0.06 V on B (steady 1.615 V,
  bench 1.672 V).
- Fix: B's tap 0.70 -> 0.66 vdd, and more devices on each coupling (A 7, B 12 on 0.58 pF, C 32 on the same
  0.3 pF): the larger gate load lowers the coupled swing, the extra devices keep the humps' height and raise
  the span (attempt v9 below).  The F_CM compensator grows with them (XK 30 -> 60 um, a thin-oxide XK2
  30 um beside it).  Stress bench at ff_cold **1.577-1.580 V** (slice B's gate, a band switch's kick;
  build/varstress/s3_ff_cold, s4_ff_cold), at 125 C 1.430 / 1.387 / 1.532 V on tt / ss / ff silicon
  (s3_*_125).  Rows with it: osc_stress / osc_stress_hot pass (<= 1.580 V); varactor_feed_pole passes
  (26.6-30.9 MHz, from 42.7); varactor_fcm_shift passes (0.55 tt on core 36e0, 0.33 ff_cold and 0.21
  ss_hot on d301); kvco_window passes at tt on d301 (1.273, window 0.49-0.71 V with the CM pull now 9 % of a span) and
  misses at ff_cold (1.43) and ss_hot (1.52) on d301 (1.80 at tt on 36e0); span S 107-123 MHz (>= 120 asked).  Costs and what stays open: below.

## Harness (build/varstress/harness.py)
The oscillator itself (tuning.py's oscillator(): coil, vco level, 60 fF a drain) at one band, CM 16, vtune
stepped 0.3 -> 0.9 V (40 ns start, 20 ns a step, f from the last 1.2 ns); per step the peaks of the slices'
gates to ground and to vc.  60-90 s a run.  Steady peaks only: the bench's band-switch kicks come on top;
and the upward vtune steps carry the gate taps up (see "Taps' drift" below), so the peaks at 0.9 V read
high by up to ~0.06 V and the top segments' Kvco is skewed; the attempts compare among themselves.
Keys: L1/L2/L3 the ladder's rhigh lengths in um (40.6/81.2/284 = taps 0.90/0.70 vdd; 56.8/81.2/267.8 =
0.86/0.66; 56.8/89.3/259.7 = 0.86/0.64; 40.6/97.4/267.8 = 0.90/0.66; 40.6/105.5/259.7 = 0.90/0.64), CB/CC
the side of B's / C's coupling MIM in um (20 / 14.1 before), mA/mB/mC the devices a side (5/8/16 before).
Core blocks/vco_core.spice md5 36e0a981..., vco_gbias the passive first cut (md5 f6085584...); bands in use
at the corners: tt DM 16, ss_hot DM 10, ff_cold DM 20 (~4.0-4.15 GHz); DM 0 at ff_cold holds the largest
swing.  Segment Kvco over 0.3..0.9 V in MHz/V, S the span over 0.3-0.9 V (build/varstress/h/<attempt>_<run>).

| attempt | change against release 0.2 | ff_cold DM 0, vt 0.9: gate B / C peak V | Kvco tt DM 16, MHz/V (S MHz) | Kvco ss_hot DM 10 (S) | Kvco ff_cold DM 20 (S) | Kvco ff_cold DM 0 |
|---|---|---|---|---|---|---|
| base | release 0.2 (taps 0.70/0.90, A 5, B 8 on 20 um, C 16 on 14.1 um) | 1.615 / 1.632 | 155 168 195 193 161 126 (100) | 171 194 215 196 157 113 (105) | 149 158 163 190 181 150 (99) | 192 200 223 257 243 205 (132) |
| v1 | L1=56.8 L2=81.2 L3=267.8 | 1.573 / 1.596 | 160 184 210 191 151 107 (100) | - | - | 194 209 251 266 236 193 (135) |
| v2 | L1=56.8 L2=89.3 L3=259.7 | 1.553 / 1.595 | 161 183 210 186 146 102 (99) | - | - | 197 208 251 262 233 188 (134) |
| v3 | L1=56.8 L2=81.2 L3=267.8 CB=17 CC=12.5 | 1.539 / 1.560 | 150 164 187 173 128 85 (89) | - | - | 186 194 219 240 215 165 (122) |
| v4 | L1=40.6 L2=97.4 L3=267.8 CC=13 mC=20 | 1.572 / 1.581 | 151 162 171 184 154 111 (93) | - | - | 187 200 207 224 238 197 (125) |
| v5 | L1=40.6 L2=97.4 L3=267.8 CC=12 mC=24 | 1.570 / 1.542 | 146 159 159 169 151 106 (89) | - | - | 186 200 204 200 230 194 (121) |
| v6 | L1=40.6 L2=105.5 L3=259.7 mB=10 CC=12 mC=24 | 1.528 / 1.540 | 157 171 168 176 151 100 (92) | - | - | 196 212 216 213 233 195 (127) |
| v7 | L1=40.6 L2=97.4 L3=267.8 CB=18 mB=10 CC=12 mC=24 mA=6 | 1.523 / 1.539 | 163 175 174 179 152 99 (94) | 182 198 189 182 138 77 (97) | - | 203 219 224 217 239 196 (130) |
| v8 | L1=40.6 L2=97.4 L3=267.8 CB=18 mB=10 CC=13.5 mC=30 mA=6 | 1.516 / 1.545 | 158 178 175 184 171 117 (98) | 176 197 193 199 161 97 (102) | - | 198 220 226 215 248 218 (133) |
| v9 | L1=40.6 L2=97.4 L3=267.8 CB=19.6 mB=12 CC=14.1 mC=32 mA=7 | 1.514 / 1.550 | 178 201 202 206 191 131 (111) | 196 226 218 221 180 109 (115) | 173 195 196 185 201 175 (112) | 220 251 258 246 275 245 (150) |
| v10 | L1=40.6 L2=97.4 L3=267.8 CB=19.6 mB=12 CC=15 mC=32 mA=7 | - | - | 195 227 225 234 191 121 (119) | - | - |

Reading: lowering a tap alone (v1, v2) or a coupling alone (v3) moves that slice's hump down with its
peak: the top of the window (0.7-0.8 V) droops (tt 151 -> 128 MHz/V) and the span falls.  Slice C's hump
holds the top; more devices on the same coupling (v5 -> v8 -> v9) lower its gate's swing (C 1.632 ->
1.55 V) while its height rises.  v9 is the flattest over 0.4-0.8 V at tt (201-206-191, x1.08), ff_cold
DM 20 (x1.09) and ss_hot (226/180, x1.26 against 215/157 = 1.37 before); v10 (C's coupling up 13 %) bought
little at ss_hot for +0.01 V.  v9 is blocks/varactor.spice.

## Bench figures (v9: blocks/varactor.spice md5 58717a2a; final = v9 + compensator: 3310174d, comments since)
Runs by hand (benches/vioquad.py), one ngspice a run, under a shared machine.  "core" is blocks/vco_core.spice's
md5 when the run gathered its cells: 36e0a981 = design C as adopted; d301f636 = the CM bank reworked by
another task (build/cmrange) during this one.  vco_gbias changed three times during these runs (passive
first cut f6085584, then an OTA: f39b3df2, cefd93a7); each run names its own.

| run (build/varstress/) | varactor | core / gbias | vstress_v | where |
|---|---|---|---|---|
| s0_ff_cold | release 0.2 | 36e0 / f608 | **1.672** | gbb, 64 ps after the wrap DM 31 -> 0, vtune 0.9 (gcb 1.650, gba 1.647) |
| s1_ff_cold | v9 | 36e0 / f39b | 1.552 | la (drain); varactor's largest gbb 1.531 |
| s1_tt_125, s1_ss_hot_125, s1_ff_cold_125 | v9 | 36e0 / f39b | 1.449, 1.385, 1.539 | gba; gca; la (gba 1.531) |
| s3_ff_cold | final (v9 + compensator) | 36e0 / cefd | 1.580 | gba, 57 ps after the wrap at 0.9 V (gbb 1.519, gca 1.536) |
| s3_tt_125, s3_ss_hot_125, s3_ff_cold_125 | final | d301 / cefd | 1.430, 1.387, 1.532 | gba; gcb; lb (drain; gba 1.531) |
| s4_ff_cold | final | d301 / cefd | 1.577 | gba, 57 ps after the wrap at 0.9 V (gbb 1.547, gca 1.535) |

A band switch's kick on slice B's gate depends on the phase it meets: 1.531 V (s1) and 1.580 V (s3) at
ff_cold for nearly the same slices.  Margin to 1.65 V at ff_cold: 70 mV.  The stress pairs are
tuning.stress_pairs(): they do not list the core's new f0-share devices of d301 (the CM bank's task), so the core's own figure on d301 is not checked here.

Tuning bench (bands in use; segment Kvco in MHz/V over 0.3..0.9 V; window from vmid +- (half a band step +
CM pull + drift) / Kvco):

| run | varactor, core | bands in use | S MHz | Kvco, 0.4-0.8 V | 0.8-0.9 V | window V | kvco_spread | fcm_shift LSB | feed pole MHz | vstress |
|---|---|---|---|---|---|---|---|---|---|---|
| t0_tt | release 0.2, 36e0 | 13-19 | 96-105 | 141-255 (and -34 / 439 at band 16's 0.6 V point) | 107-202 | 0.325-0.875 (pull 37.7 MHz) | -13.0 (a negative segment) | 0.577 | 42.7 | 1.579 |
| t1_tt | v9, 36e0 | 10-16 | 113-123 | 185-242 | 127-150 | 0.363-0.837 | 1.913 | 1.012 | 27.8 | 1.490 |
| t3_tt | final, 36e0 | 10-16 | 111-121 | 184-236 | 131-155 | 0.357-0.843 (pull 36.1) | 1.801 | 0.552 | 26.6 | 1.485 |
| t2_ff_cold | v9, 36e0 | 15-22 | 112-123 | 180-228 | 171-197 | 0.346-0.914 (pull 39.5) | **1.332** | 1.231 | 34.2 | 1.559 |
| t4_ff_cold | final, d301 | 14-21 | 107-116 | 154-220 | 175-194 | 0.439-0.821 (pull 17.2) | 1.428 | 0.328 | 30.9 | 1.567 |
| t4_ss_hot | final, d301 | 7-12 | 108-118 | 162-247 | 92-122 | 0.439-0.701 (pull 10.7) | 1.525 | 0.208 | 27.7 | 1.418 |
| t5_tt | final, d301 | 10-16 | 108-117 | - | - | 0.486-0.714 (pull 10.0) | **1.273** | 0.220 | 26.6 | 1.505 |

(t1_ff_cold, v9: the sweep stopped on a singular matrix at the header's xrz node during its DC point; t2
is the same deck again.)

- kvco_window: at tt the bench's window reaches 0.84 V because the CM pull (36 MHz, the CM bank's, row
  cm_pull) widens it, and the 0.8-0.9 V segment stands at ~0.65 of the middle: 1.80, a miss as before (t0's
  figure is not comparable: its 0.6 V points read a CM switch's drift).  Over 0.4-0.8 V it is x1.28 at tt,
  x1.27 at ff_cold.  At ff_cold the row passed on core 36e0 (1.332, t2) and misses on d301 (1.428, t4): its
  0.6-0.7 V segment (154-178) sits under both neighbours in every band (the 0.6 V point follows the CM
  codes' sweep and reads high, the bench's own artefact noted in "vco: the varactor's Kvco over the control
  window").  ss_hot 1.525 (t4): the window's top, 0.701 V, reaches the 0.7-0.8 V segment by 1 mV and takes
  its 162 MHz/V; inside 0.4-0.7 V the spread is 247/202 = 1.22.  On d301 tt passes (1.273, t5_tt); the
  0.8-0.9 V droop (the rating) is what a window above ~0.75 V meets.
- F_CM: with v9 alone it moved 1.01 / 1.07 / 1.08 LSB over 0.36-0.84 V (tt / ss_hot / ff_cold): B's and C's
  CM fall doubled with their devices, at vtune 0.3-0.6 V where the thick-oxide XK (Vth ~0.6-0.7 V) does
  not reach.  build/varstress/fcm.py (tuning.fcm_scan alone, ~8 s a corner) against compensators:

| compensator | tt: F_CM over 0.3..0.9 V, GHz | LSB over 0.36-0.84 V (tt) |
|---|---|---|
| XK 30 um (release 0.2) | 9.038 9.064 9.091 9.101 9.102 9.105 9.110 | 1.01 |
| XK 45 / 60 / 75 um | - | 0.81 / 0.72 / 0.69 |
| XK 30 + thin-oxide XK2 10 / 30 um | - | 0.92 / 0.75 |
| thin-oxide 40 um alone | - | 1.03 |
| XK 45 + XK2 20 | - | 0.68 |
| XK 60 + XK2 15 | - | 0.63 |
| **XK 60 + XK2 30** | 8.999 9.011 9.034 9.034 9.021 9.019 9.021 | **0.54** (ss_hot 0.53, ff_cold 0.55; ff_cold over its 0.346-0.914 V window 0.57) |

  The compensator adds ~0.14 pF on vc and lowers F_CM by ~1.7 LSB at all three corners.
- Taps' drift: the taps' 10 pF (poles ~150 kHz at vbc, ~60 kHz at vbb with the ladder) hold against ~2 pF of gate-to-vc
  capacitance of B and C, so a vtune step faster than ~1 us moves the taps by ~C_g/C_tap of the step.  The
  harness at ff_cold, DM 0: stepping vtune up 0.3 -> 0.9 V in 20 ns steps left C's gate 1.556 V at 0.9 V;
  starting at 0.9 V (taps at DC) 1.489 V (build/varstress/h/v9g_ffc0, v9g_ffc0_down).  Segment Kvco
  differs by up to ~20 % between the two orders (up: 217 248 254 244 276 245; down: 247 254 267 301 278
  209).  Quasi-static (each vtune from its own DC point, tt, DM 13, build/varstress/h/qsf_*): 198 210 220
  234 184 120 against the bench's 183 209 220 203 194 150 for band 13 (t3_tt).  The loop sees the taps
  held (above ~60-150 kHz); its band search sees them at DC.  Release 0.2 had the same 10 pF against half the
  gate capacitance.  Larger tap capacitors (or a stiffer ladder) would shrink it: not tried.

## Still open
- Span S: 111-123 MHz in the bands in use (tuning bench, tt and ff_cold), 96-105 before at tt; the
  architecture asks >= 120.  The 0.8-0.9 V segment stays at 0.6-0.75 of the middle's Kvco: the hump that
  would hold it needs a gate above the rating.  All three slices and couplings x1.1 (harness v11: A 8, B 13
  on 20.5 um, C 35 on 14.8 um) gave 120 MHz at tt DM 16 at 189 216 216 220 211 146 MHz/V
  (build/varstress/h/v11_tt16), not run at the other corners nor for stress.
- vc's capacitance: the feed pole fell 42.7 -> 26.6 MHz at tt (>= 20 holds): ~3 pF on vc against the
  ~1.3-1.5 pF the loop filter takes as its C3 (architecture, lpf).  The lpf's R3/C2 and the loop's phase
  margin need a look with the new varactor (not run here: model and loop benches).
- The bands move down ~60 MHz (~2.4 band steps) with the added fixed capacitance (tt DM 16 at 0.6 V:
  4.068 -> 4.009 GHz): tt covers 3.646-4.481 GHz, ff_cold 3.779-4.597 (t3_tt, t2_ff_cold).
- Taps' drift against the bench's 20 ns vtune steps (above); larger tap capacitors not tried.
- kvco_window at tt (1.80) with the window the CM pull widens; ss_hot bench: see the table.
