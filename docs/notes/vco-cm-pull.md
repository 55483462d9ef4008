# vco: the CM bank pulls f0 by more than a sixth of the band's span (row cm_pull)

Row cm_pull: the largest spread of f0 over CM codes 0-31 at vtune 0.6 V, as a share of that band's span
over 0.3-0.9 V, <= 0.1667. CI run of f6da96a (and of f2a9ae0, same core): tt 0.194, ss_hot 0.150,
ff_cold 0.287. The worst band is band 0 (the highest f0) at tt and ff_cold.

## Where the pull comes from (measured)
Per band, from the CI sweep of f2a9ae0 (build/core/pull_ci.py on its sweep_vd.txt; spread over the 32
codes at vtune 0.6 V, MHz, and as a share of the band's span):

| band | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0 | 27.0 (0.194) | 14.0 (0.114) | 42.3 (0.287) |
| 4 | 17.9 (0.142) | 10.1 (0.088) | 29.2 (0.218) |
| 8 | 11.4 (0.096) | 5.8 (0.055) | 22.5 (0.174) |
| 16 | 4.6 (0.044) | 13.1 (0.150, one settling point at code 0) | 9.5 (0.081) |
| 24 | 4.0 (0.044) | 2.6 (0.033) | 3.6 (0.036) |
| 31 | 1.8 (0.023) | 1.2 (0.017) | 2.3 (0.025) |

f0 falls monotonically with the code, steepest at high codes, and the pull grows fast with f0: the
bands in use (tt 11-17, ss_hot 7-13, ff_cold 16-23) are within 0.04-0.13. ss_hot's worst figure is
band 16's first point after the band change (code 0 reads +10 MHz against its neighbours).

Short transients at ff_cold, vtune 0.6 V, bands 0 and 16, codes 0, 16, 31 (build/core/probe.py: 40 ns
start, 3 ns settle and 2 ns of fit a point; f0 from zero crossings, the drains' CM 2nd harmonic V2 and
its phase against the fundamental's by least squares; 2026-12-21, folders build/core/pNN_*):

| probe | change (mechanism test, not a design) | band 0 pull MHz | band 16 pull MHz | band 0 V2 mV, phase codes 0 -> 31 |
|---|---|---|---|---|
| p0_ff | as committed | 43.9 | 11.8 | 141-150, +39 -> +9 deg |
| p1_ff_idealcm | CM bank of ideal C and ideal switches (Ron = 711 ohm um / W) | 49.1 | 13.2 | 131-143 |
| p2/p3 | tail current +-5 % (amplitude +52 / -109 mV) | f0 +5.3 / -5.1 at fixed code | | |
| p4_idealdm | DM bank of ideal C and switches, linear junction stand-ins | 32.6 | 5.0 | 128-143 |
| p5_linvar | varactor replaced by a linear 321 fF la-lb | 11.6 | 8.4 | 130-170, +62 -> +26 deg |
| p6_dmgate | pair gates driven by the DM only (ideal E sources) | 136 | 121 | 213-288 |
| p9/p10/p11 | one varactor slice removed (B, C, A) | 48.4 / 46.7 / 43.1 | | |
| p12_cm8 | F_CM lowered ~7 LSB (76 fF single-ended a drain, CF less 38 fF) | 49.6 | 19.1 | band 8: 32.2 MHz |

- Not the switches' parasitics: an ideal CM bank pulls as much (p1).
- Not amplitude-to-frequency conversion: the codes move the amplitude by ~50 mV, which the tail
  test converts to ~5 MHz of the 44.
- Not one element's nonlinearity: removing any varactor slice leaves 43-48 MHz; the linear varactor
  (p5) pulls 11.6 MHz only because it also removes the varactor's ~0.17 pF a drain of CM capacitance,
  which moves F_CM up, away from 2 f0: its H2 phases (+62 -> +26 deg) are band 16's of the real core,
  and so is its pull.
- It follows the CM resonance: the pull is largest where 2 f0 meets F_CM inside the code range (band 0
  at ff_cold: V2 peaks at code ~16; AC F_CM/2 f0 at code 16 is 1.040 at band 0, 1.110 at band 16, 1.156
  at band 31, ff_cold, build/core/b0_ff), and it grows when F_CM is lowered (p12).

Reading: this is Groszkowski's balance. The pair's 2nd-harmonic current puts reactive power V2^2 B_CM
into the CM tank, and the fundamental must balance it: df/f ~ -(V2/V1)^2 dC_CM/C_d up to a factor of
order one. With V2/V1 ~ 0.26 at band 0 (150 mV against 575 mV a drain), the bank's 0.3 pF a drain over
31 codes and C_d ~ 3.4 pF this gives ~1 %, ~50 MHz, against 44 measured. The pull is a property of the
F2 tank the core is built for, not a defect of the CM cells: it is largest exactly where the CM resonance
sits inside the code range, which is what the calibration needs in the bands in use.

Consequence for the F2 calibration: in the CI run of f2a9ae0 the model bench's F2 sweep (f0 held at
~4.07 GHz) has A_H2 still rising at code 31 at tt (59 -> 70 mV) and ff_cold (83 -> 99 mV, kept code 31),
with its peak near code 26 at ss_hot: in the bands in use the CM resonance lies at or beyond the top of
the code range, which is why the pull there is small. Centring it would bring band 0's pull into the
bands in use.

## Attempts (whole tuning bench, by hand on a copy of benches/ and blocks/ with the attempt's blocks,
build/core/bench.sh; run folders build/core/runs/NAME_CORNER; machine load ~11 on 8 cores)

| # | change | corner, run | cm_pull (band) | other rows | verdict |
|---|---|---|---|---|---|
| P1 = F1 of vco-fcm-shift.md | the F_CM compensator on the varactor's vc (adds ~4 LSB of CM capacitance) | ff_cold, runs/F1_ff_cold | 0.325 (band 0: 46.0 MHz over a 141.5 MHz span) | see vco-fcm-shift.md | worse: F_CM lower, every band nearer its resonance (band 8 0.198, band 16 0.100) |
| P2 | CM bank halved (caps and switches x0.5: range +-3.7 % of F_CM), 260 fF MIM single-ended on each drain to bring F_CM down ~20 of the old LSBs (AC F_CM/2 f0 at band 16, code 16: 1.11 -> ~1.01), CF re-trimmed so the DM load stays; the varactor of F1 with XK at W 30 um | ff_cold, runs/P2_ff_cold (2296 s) | 0.179 (band 1) | fmin 3.785, fmax 4.620, overlap 0.769, stress 1.606, pole 49.3, Kvco 149.0-200.1 (1.343, met), window 0.451-0.809, F_CM shift 0.739, f0 4.1449 (-7.9 MHz) | missed at ff_cold by 0.012; met at tt (0.161); see below |
| F2 of vco-fcm-shift.md | F1 with the bank x0.75 (F_CM back where it was) | ff_cold, runs/F2_ff_cold | not judged (stopped at 12:27 for P2's corners) | | none |

P2 per band at ff_cold (spread over the 32 codes at 0.6 V, MHz, and share of the span): band 0 19.3
(0.157), 4 19.8 (0.158), 8 19.2 (0.160), 12 15.4 (0.135), 16 15.3 (0.139), 20 10.5 (0.101), 24 7.6
(0.077), 31 4.8 (0.053); the worst, band 1 (0.179), is one of the bands run at codes 0, 15, 16, 31 only.
The pull is now flat over the top half of the bands, as the halved range predicts (band 0: 42.3 -> 19.3
MHz), and the resonance has moved to the low codes of every band.
Screening by probe before P2 (ff_cold, vtune 0.6 V): F_CM ~7 LSB lower alone (p12_cm8) pulls more (band 0
49.6, band 8 32.2, band 16 19.1 MHz); the bank x0.53 with 260 fF single-ended and F1's varactor
(p13_p2, CF not yet re-trimmed, f0 +58 MHz) pulled 26.2 / 21.8 / 17.5 / 14.0 MHz at bands 0 / 8 / 16 / 20.

P2 at the other corners (runs/P2_tt 1854 s, runs/P2_ss_hot 1711 s; CI figures of f2a9ae0 in brackets):

| corner | F_CM shift LSB | cm_pull | Kvco MHz/V (spread) | window V | overlap | stress V | pole MHz | fmin-fmax GHz | f0 16/16/0.6 GHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.588 (1.690) | 0.161, band 1 (0.194) | 161.3-218.5 (1.354; CI 1.313) | 0.450-0.750 | 0.738 | 1.474 | 41.0 | 3.660-4.511 | 4.0233 (4.0241) |
| ss_hot | 0.834 (1.344) | 0.196, band 16 (0.150) | 135.0-247.5 (1.833; CI 1.383) | 0.424-0.716 | 0.628 | 1.357 | 37.8 | 3.553-4.408 | 3.9181 (3.9158) |
| ff_cold | 0.739 (2.010) | 0.179, band 1 (0.287) | 149.0-200.1 (1.343; CI 1.440) | 0.451-0.809 | 0.769 | 1.606 | 49.3 | 3.785-4.620 | 4.1449 (4.1528) |

Verdict: P2 meets varactor_fcm_shift at all three corners, but it is not kept (blocks left as in release
0.2): at ss_hot cm_pull (0.150 met in CI) becomes 0.196 and the Kvco spread 1.833, and at tt the spread is
1.354 against CI's 1.313 (limit 1.353). Both ss_hot figures come from one point: band 16's first code
after the band change 15 -> 16 (all five DM bits switch, 1 ns of settling in the bench) reads +14 MHz
against its neighbours (CI: +10 MHz); the real spread there is ~5 MHz (0.06). That point also sets the
window's CM-pull term (14.2 MHz), which pushes the window's top past 0.70 V into the 0.7-0.8 V segment
(135-153 MHz/V). At tt the window's top, 0.750 V, takes in the 0.7-0.8 V segment at bands 11-17.
P2's device lines (vco_core: XCF 20.8 um square; XSA/XSB la/lb to vss 13.1 um square; CM caps 1.91 x 1.87,
2.70 x 2.66, 2.70 x 5.36, 2.70 x 10.76, 2.70 x 21.56 um; CM switches 2.5, 5, 10, 20, 40 um at L 0.13.
varactor: XCX replaced by XCXA/XCXB la/lb to vc 14.5 um square; XK vss vc vss vss sg13_hv_nmos w=30u
l=0.5u ng=6) are in build/core/att/P2 (not committed: build/ is ignored).

## What is left
- Status: two attempts judged by the whole bench (P1, P2), one stopped unjudged (F2); the row stays
  missed at ff_cold (best 0.179, P2) and the blocks are as in release 0.2.
- The bench: at ss_hot the first point of band 16 (after all five DM bits switch, 1 ns of T_BAND) reads
  10-14 MHz high in the CI run and in P2; it alone sets ss_hot's cm_pull (0.150 CI, 0.196 P2) and the
  window's pull term. A longer settle after that band change (or the MSB cell's 1 um pull-downs made
  stronger, so na4/nb4 reach ground sooner) would remove it. Not done here.
- At full range the pull is ~0.29 of the span wherever the CM resonance falls inside the code range
  (band 0 at ff_cold today). The calibration needs the resonance inside the range in the bands in use, so
  the row and a centred F2 meet only if the range is narrow: ~0.5 of release 0.2's at ff_cold (P2: 0.179 at
  x0.5, flat over the bands; x0.45 would give ~0.16 by the same proportion, not run).
- The range then rests on the corners' F_CM/2 f0 spread (~1.5 % at the bands in use, AC) and on where the
  large-signal resonance sits: the model bench's F2 sweep must show the A_H2 peak inside the codes at every
  corner before a narrow bank is merged (P2 puts it at the low codes at ff_cold: V2 falls with the code at
  bands 0-20 in p13_p2). Not run here: the model bench (60-70 min a corner).

## Attempt P3 (release 0.2 close-out, part 2; committed): the range the calibration needs, no wider
The CM range must hold the A_H2 peak inside codes 4-27 at every corner (design review R3-3), and the
pull grows with the range, so P3 makes the range as narrow as that allows (note "vco: the CM range on the
bands in use"): the CM bank at 0.6 of the old LSB, a CM share on the band bank (0.4 old LSB a band LSB)
so that the bands in use need fewer codes, 101 fF single-ended a drain to centre it, and F1's
compensator on the varactor. Tuning bench by hand on the committed blocks (2026-12-22,
build/hand/tun_{tt,ss_hot,ff_cold}, the bench as in CI):

| corner | cm_pull (worst band) | bands over 1/6 | bands in use | F_CM shift LSB | Kvco spread | stress V | fmin-fmax GHz |
|---|---|---|---|---|---|---|---|
| tt | 0.204 (band 0, 26.2 MHz) | 0-2 | 11-17: 0.08-0.10 | 0.611 | 1.349 | 1.473 | 3.655-4.524 |
| ss_hot | 0.155 (band 16, the bench's first point after 15 -> 16) | none | 0.04-0.07 | 0.531 | 1.422 | 1.353 | 3.549-4.415 |
| ff_cold | 0.248 (band 0, 33.4 MHz) | 0-6, 8 | 16-23: 0.09-0.14 | 0.654 | 1.358 | 1.554 | 3.781-4.641 |

The pull falls with the band everywhere; only the top bands (f0 4.35-4.64 GHz, never picked for
4.00-4.15 GHz) exceed a sixth, where V2/V1 is largest and, with the CM share, the resonance sits inside
the code range too. varactor_fcm_shift is met at every corner (with the compensator, at the smaller
LSB). Status: three attempts judged by the whole bench (F1, P2, P3); the row stays missed at tt and
ff_cold, best figure P2's 0.179 at ff_cold with the range's peak at the low codes; with a range that
holds the peak inside 4-27 at every corner, ~0.2-0.25 at the top bands is the tank's own.
