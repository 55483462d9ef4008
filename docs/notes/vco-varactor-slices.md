# vco: the varactor's Kvco over the control window (review finding R-7)

Target: Kvco within +-15 % of one value (~200 MHz/V, the pump's filter) over the control window in use, at
every corner and every band in use. Runs by hand in build/tuning/ on 2026-12-20/21 (one ngspice at a time).

## Why one slice cannot do it
- Under the drains' large swing, a MOS varactor's effective C against vtune is its C-V smeared over the
  gate's swing (the fundamental's describing function): Kvco against vtune is a hump centred where
  vtune ~ V_gate,dc - Vth, as wide as the gate swing, and as tall as 1/swing.
- First varactor (gates on the drains, 480 um a side; old core, tt, band 16, build/tuning/base_tt):
  Kvco 553, 558, 416, 249, 91, 37 MHz/V over the 0.1 V segments of 0.3-0.9 V. Its hump sits at vtune
  ~0.4 V because the gates' DC level is vddo (~0.52 V); centring it on vmid = 0.6 V needs the gates at
  ~1.0-1.1 V DC.
- The hump's height goes as 1/swing: the old core's swing was 0.42 V (ss_hot) to 0.66 V (ff_cold), so one
  hump alone spreads x1.2-1.5 between corners (harness below, one slice at its best bias per corner).

## Harness (build/tuning/harness.py, harness2.py, lp*.py)
Single slices (10 um / 0.3 um, ng 2, rfmode 1) driven by each corner's recorded drain waveform (old core,
band 16, vtune 0.6 V, build/tuning/wave_*), gates either ideally coupled at a DC bias vb or coupled through
a MIM of 15 or 40 fF a device with 2 kohm to vb; the fundamental current gives C(vtune, vb) at each corner.
A minimax fit of slice weights for a flat dC/dvtune over vmid +- 0.15 V at all three corners:
- one slice, any bias: +-15.6 % (ideal coupling, vb 1.0 V) at best, with the gate at 1.8 V at ff_cold;
- two slices at vb 0.6 and 1.2 V (ideal coupling): +-5.2 %, gates at ~2.0 V: over the 1.65 V rating;
- under the stress limit (a gate's DC plus its swing <= ~1.6 V at ff_cold): gates on the drains, a slice
  at ~0.71 vdd fully coupled and one at ~0.92 vdd coupled at ~65 %: +-8.7 % (before the bands' f^3).

## Attempts in the oscillator (coil + vco level, 7 vtune points, bands 12, 16, 20, build/tuning/base2.py)
| run | design | Kvco band 16, MHz/V, segments 0.3..0.9 V | largest gate |
|---|---|---|---|
| v1_tt (old core) | A 10, B 14 (Cc 2.8 pF), C 30 (Cc 1.2 pF) devices a side, taps 0.71/0.92 vdd | 149 394 432 454 449 303 (x2 too high) | 1.61 V tt |
| v2_* (old core) | A 5, B 7 (Cc 1.4 pF), C 16 (Cc 0.35 pF), fixed 160 fF la-lb | tt 200 191 222 213 200 168; ss_hot 197 196 217 218 187 129; ff_cold 200 176 194 231 203 194 | 1.69-1.70 V ff_cold: over |
| v3_* (old core) | taps 0.69/0.875 vdd, Cc B 0.9 pF, C 0.3 pF | tt 181 189 210 196 171 130; ss_hot 182 191 202 190 151 87; ff_cold 182 179 187 223 189 150 | 1.64 V ff_cold |
| v4_* (old core) | taps 0.70/0.90 vdd, B 8 devices on 0.6 pF | ss_hot 175 184 192 188 152 96; ff_cold 164 173 185 197 199 143 | 1.62 V ff_cold |
| v4new_tt (new core, 00:10) | v4 | 151 192 175 195 167 107 (band 12: 202 203 181 211 188 113) | 1.40 V tt |

v4 is blocks/varactor.spice. The tuning bench's figures at the three corners with the working tree's core
and header are in the table below.

## Bench figures (benches/tuning.py, build/tuning/bench_<corner>, blocks as in the working tree at 00:15)
| corner | fmin GHz | fmax GHz | overlap | cm_pull | Kvco min-max MHz/V (spread) | window V | feed pole MHz | F_CM shift LSB | stress V | run time |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.657 | 4.543 | 0.721 | 0.195 (band 1, missed) | 163-226 (1.38, missed) | 0.422-0.778 | 66.1 | 1.70 (missed) | 1.49 | 1352 s |
| ss_hot | 3.550 | 4.427 | 0.619 | 0.151 | 176-239 (1.354, missed by 0.001) | 0.444-0.696 | 62.4 | 1.34 (missed) | 1.41 | 1533 s |
| ff_cold | not run in full (the two full corners took 22-26 min each; deadline) | | | | | | | | | |

ff_cold short run (build/tuning/v4new_ff_cold, blocks as in the working tree at 01:04, bands 14/17/20, 20 ns
after each vtune step, 1.2 ns windows): segment Kvco 0.3..0.9 V band 17: 178 205 185 176 198 161; band 20:
186 190 179 168 189 148 (band 14, above the range: 154 219 192 180 206 172); over 0.4-0.8 V 168-205 MHz/V
(x1.22); largest varactor gate 1.49 V (slice C), drains' peak 1.19 V.

tt window: vmid 0.60 V +- (half a band step 12.0-13.6 MHz + CM pull 17.5 MHz + drift 3.3 MHz over 40 K) /
Kvco at vmid; bands in use 11-17.  Per band in use the segment Kvco over 0.4-0.8 V runs 177-226 MHz/V except
band 16's 163 (0.5-0.6 V) beside 210 (0.6-0.7 V): its f at 0.6 V reads ~3 MHz low (the point follows a
CM 31 -> 16 switch); band 17 at 0.3-0.4 V reads 219.  Above 0.8 V Kvco falls to 89-142 MHz/V.
ss_hot window: vmid 0.57 V +- (half step 12.9-14.5 + pull 11.3 + drift 2.2 MHz) / Kvco; bands in use 7-13;
the 0.5-0.6 V segment stands ~15 % above its neighbours in every band (219-239 against 176-206): the
swing is smallest here, so the humps are narrowest.
cm_pull: the spans are now 81-138 MHz (Kvco ~190 MHz/V over 0.6 V), so the CM bank's 17-26 MHz pull is
0.195 of the span; a pull of <= 1/6 needs <= ~20 MHz at the top bands (the core's CM cells).

## What is left
- The high-vtune side droops where the swing is small (ss_hot, and the new core's smaller swing): the hump
  that would hold it needs its gate DC above ~1.1 V, which the 1.65 V rating forbids with a useful coupling.
  A slice with a small coupling (~15 fF a device) at ~0.95 vdd adds a narrow hump there at the cost of
  ~30 more devices and ~0.3 pF a side of fixed capacitance (harness: +-9 % with three taps of 15 fF coupling);
  or the window is narrowed by finer DM steps.
- Across the bands in use, Kvco goes as f^3 (+-5.5 % over 4.00-4.15 GHz): no varactor bias removes it.
- The design was fitted to the old core's swing; the new core (AC-coupled pair on a tail) swings less.
