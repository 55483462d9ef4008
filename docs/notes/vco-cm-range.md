# vco: the CM range on the bands in use (design review R3-3)

Release 0.2's CM bank (+-7.5 % of F_CM, 9.5 fF a drain switched per LSB) missed 2 f0 in the bands in use:
the model bench kept code 24 / 31 / 31 (tt / ss_hot / ff_cold) and A_H2 still rose at code 31 at tt and
ff_cold. Release 0.2 close-out, part 2, re-centres it. Figures here are by hand, 2026-12-22, with the
scripts and run folders under build/trk/ (not committed): ac.py (AC at the DC point: F_DM, the peak of
|Z_dm| for opposite currents into la and lb; F_CM, that of |Z_cm| for equal ones; vtune 0.6 V), probe.py
(transient: CM codes stepped at one band, vtune 0.6 V, 3 ns to settle and 2 ns read a code; A_H2 the
2 f0 part of the drains' CM), span.py (below).

## What sets the code of 2 f0
- The large-signal A_H2 peak sits where the AC ratio F_CM/2 F_DM is 1.021-1.043, not 1: tt band 15 at
  1.032, ss_hot band 10 at 1.043, ff_cold band 20 at 1.021 (probes pb_tt, pv3_*; AC rt_*): the drains'
  large swing adds single-ended capacitance, more at ff_cold (V1 ~500 mV a drain) than at ss_hot (~310).
- The DM bank moves f0, hardly F_CM: on release 0.2's core, at CM 16, F_CM/2 F_DM goes 1.032 -> 1.173
  from band 0 to 31 at tt (ac base_tt), ~0.9 CM LSB a band.
- The MIM spread moves it too: at a fixed band, MIM -10 % lowers F_CM/2 F_DM by ~4 LSB (the pair's and
  switches' capacitance does not scale with the MIM); band search then picks ~6.5 bands higher, which
  raises it by ~5.9 LSB. The two nearly cancel.
- span.py: for each corner x MIM (cap_bcs / cap_typ / cap_wcs, the kit's -10 / 0 / +10 %), the bands whose
  F_DM at CM 16 lies in 4.00-4.15 GHz (band search's picks), and for each the CM code where F_CM/2 F_DM
  equals that corner's large-signal ratio (above), from a line of 1/F_CM^2 over codes 0, 8, 16, 24, 31.

| core | codes of 2 f0 over corners x MIM x bands in use | |
|---|---|---|
| release 0.2 (x1, no CM share on the band bank), one ratio 1.035 | 22.9 .. 35.9 | 13 LSB wide, centred at 29 |

## The design (blocks/vco_core.spice)
1. The band bank carries a CM share: each band bit switches a CM-type cell of 0.4 old CM LSB a band LSB
   (MIM la-nt, lb-nt, a switch nt-vss on dm_i), f0-neutral like the CM bank. A linear reading of the
   figures above (code = corner's own + s x band + MIM's own) gives the span over corners x MIM x bands:
   s = 0.9 (none) 18 old LSB, s = 0.5 (share 0.4) 12.6, s = 0 (full share 0.9) worse again, since the
   band's drift then no longer offsets the MIM's.
2. The CM bank's LSB is 0.6 of the old one (caps and switches x0.6): the pull on f0 grows with the range
   (row cm_pull), and 12.6 old LSB then spans 21 codes.
3. 101 fF single-ended a drain centres it; XCF takes back the DM load (AC F_DM at DM 16 / CM 16, tt, 4.040
   GHz, as before: run v4chk); the varactor's F_CM compensator (attempt F1 of note "vco: the varactor moves
   F_CM") comes with it, since the LSB is smaller.

Variants (gen.py OUTDIR X S CF TAU): v1 x0.45, S 150 fF, no compensator; v3 x0.45, S 108 fF with it; v4
x0.6, S 101 fF with it (committed).

| variant | ss_hot band 10 (cap_wcs) | tt band 15 | ff_cold band 20 (cap_bcs) | A_H2 over codes 0-31 |
|---|---|---|---|---|
| release 0.2 (pb_tt) | | peak ~29 (56.4 -> 66.8 mV) | | |
| v3 (pv3_*) | peak ~10 | ~18 | ~28 (outside 4-27) | 46.9-48.4 / 69.2-70.4 / 100.0-102.9 mV |
| v4 (pv4_*) | peak ~8 | ~15 | ~22 | 45.3-48.4 / 68.9-70.5 / 100.1-103.0 mV |

On v4, over corners x MIM x bands in use by the linear reading of v3's peaks: codes ~5.5 .. 26.5.

## What it costs
- A_H2 moves 2-6 % over the 32 codes (it moved 17 % over release 0.2's wider range, with the peak at the
  edge): the detector must resolve a flat top (release 0.2 close-out, part 3, a calibration that resolves
  the optimum).
- The pull at these bands over the 32 codes (v4 probes, vtune fixed): 8.1 (ss_hot), 8.7 (tt), 11.7
  (ff_cold) MHz. The worst band of row cm_pull is a top band (highest f0); the tuning bench judges it.
