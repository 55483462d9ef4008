# Calibration on the transistor tables: one DAC step covers the top 6-31 CM codes

- **Target:** the calibration keeps the code of the largest vpd, the CM resonance nearest 2*f0
  (architecture, "Oscillator and calibration"). The DAC's LSB must be <= 1/3 of the vpd drop from the best code
  to a code 1 dB worse (architecture, cal_dac row).
- **Measured:** the logic bench's front-end tables (model/tables/vpd_*.csv, written by
  model/vpd_table.py from the `model` bench's cal part in the CI run of f2a9ae0, 2026-12-21,
  folders /tmp/ci2/main/build/signoff/vioquad/spec/model/CORNER):

  | corner | gain picked | DAC step | vpd over codes 0-31 | codes within one step of the peak | vpd peak code | kept code (model bench's RTL run) | lowest-L(1 MHz) code | L(1 MHz) kept / lowest |
  |---|---|---|---|---|---|---|---|---|
  | tt | 3 | 7.94 mV | 52.2 mV | 10 | 30 | 24 at DAC 23 | 27 | -117.67 / -118.03 dBc/Hz |
  | ss_hot | 3 | 7.39 mV | 7.4 mV | 31 | 24 | 31 at DAC 6 | 21 | -115.34 / -115.50 dBc/Hz |
  | ff_cold | 2 | 8.66 mV | 71.9 mV | 6 | 31 | 31 at DAC 30 | 16 | -120.09 / -120.46 dBc/Hz |

  The search's rule (first trip of a serpentine at the highest level that trips) keeps the first
  code met above the level, so within one step of the peak the kept code is set by the sweep's
  direction at that level, not by vpd: tt keeps 24 where vpd peaks at 30. In the logic bench,
  with 1 mV of comparator noise, the logic kept 25 (tt), 30 (ss_hot) and 31 (ff_cold), each a
  code the search cannot tell from the model bench's (build/logic/bench, 2026-12-21, by hand).
- **Cause:** A_H2 moves only 18-20 % over the whole CM range at every corner (59-70 mV tt, 37-44 mV
  ss_hot, 83-99 mV ff_cold): the CM resonance shows as a slow rise, not a peak (the F2 sweep's
  flat phase noise, docs/notes/vco-f2-attempts.md), and at ss_hot the square-law detector turns
  it into 7 mV (docs/notes/cal-fe-small-a.md). The gain pick helps where the gain can rise:
  ff_cold's gain 2 gives 72 mV of spread against 8.7 mV steps; at tt and ss_hot gain 3 is
  already the top code and vpd at code 16 (0.39 V tt, 0.24 V ss_hot) stays far under the pick
  level (0.60 V, 0.56 V), so a fifth gain code (x16) would still fit at tt, not at ss_hot.
- **Fix not yet made:** a DAC with a finer step over the corners' vpd range (the architecture's
  pedestal: 64 levels over ~0.2 V instead of ~0.5 V) needs the front end's vpd range per corner
  first; the lasting fix is the oscillator's (an A_H2 peak inside the codes, f2-pn-minimum).
  The logic bench accepts any code the search can give at the DAC's resolution
  (model/plant.py cal_found) and prints the model bench's kept code beside the logic's.

## On the class-D core, with cm_cal's climb (2026-12-23)

The architecture's cal_dac row asks for an LSB of at most 1/3 of the vpd drop from the best code to a
code 1 dB worse (design review R3-4: in L(100 kHz) with flicker). On the class-D core the best code is
not A_H2's peak: L(100 kHz) is lowest at CM codes 1 / 0 / 0 (tt / ss_hot / ff_cold) and rises with the
code, while A_H2 rises by 3-4 % to a flat top (note "cm_cal on the class-D core: the first trip lands
anywhere on A_H2's flat top"). So the figure here is r = LSB / |vpd(c_1dB) - vpd(c_best)|, with c_best
the lowest-L(100 kHz) code and c_1dB the nearest code at least 1 dB above it (codes 6 / 6 / 5); the
climb keeps the lowest code whose vpd reaches a level one LSB under the first trip's, so r says
whether vpd, and not the climb's direction, tells c_best from c_1dB.

By hand (build/lsb/attempts.py, not committed): vpk per code from the cal part's transient and the F2
sweep's L of the CI run of 1b6a75a's model bench; each variant's cal_pga DC transfer and cal_dac levels
simulated at the corner; the RTL's cm_cal in Icarus on the variant's vpd (no comparator noise).

| variant | r tt / ss_hot / ff_cold (<= 0.33) | LSB, mV | gain picked | kept codes | L(1 MHz) above lowest, dB |
|---|---|---|---|---|---|
| as built | 1.07 / 2.58 / 0.71 | 7.9 / 7.4 / 8.7 | 3 / 3 / 2 | 2 / 0 / 1 | 0.12 / 0.15 / 0.44 |
| attempt 1: cal_pga's Rout x2 (xro l 212u) | 1.23 / 1.70 / 0.89 | as built | 2 / 3 / 1 | 2 / 0 / 2 | 0.12 / 0.15 / 0.19 |
| attempt 2: attempt 1, cal_dac pedestal 40 units, R_out x0.62 | 1.37 / 1.05 / 1.06 | 4.9 / 4.6 / 5.4 | 1 / 3 / 0 | 1 / 0 / 1 | 0.00 / 0.15 / 0.44 |
| attempt 3: cal_pga's Rout x4, attempt 2's DAC | 1.88 / 3.62 / 0.78 | as attempt 2 | 0 / 0 / 0 | 1 / 0 / 1 | 0.00 / 0.15 / 0.44 |

- **Why they miss.** At ss_hot the held peak vpk moves 0.63 mV from code 0 to code 6 (0.96 mV over
  all 32 codes): peak_det is square-law there (A_H2 62 mV, cal_buf's gain 1.16). cal_pga does not
  scale that by its Rout: doubling Rout raised the code span 1.5x, and at x4 the output compresses so
  that the pick falls to gain 0 at every corner. The x2 gain steps leave each corner's vpd anywhere in
  a 2:1 window under the pick level, so a finer DAC (attempt 2) gains at one corner what the pick
  loses at another (tt drops to gain 1).
- **What it would take.** The comparator's input-referred noise is 0.40 / 0.41 / 0.37 mV at vin 0.3 V
  (calfe.comp_noise, build/lsb/cmpnoise.py), so its LSB/4 rule allows an LSB down to ~1.7 mV. r <= 1/3
  at ss_hot then needs >= 5 mV of vpd from 0.63 mV of vpk (an incremental gain >= 8 at the detector's
  output, where the pga gives 4.6), and a 1.7 mV LSB spans 109 mV in 64 levels, which no fixed pedestal
  places over the corners' vpd (272-580 mV): a pedestal set per corner before the sweep (a second
  search) or a detector out of its square-law region at ss_hot. Neither is the customer's search on a
  fixed DAC; the lasting fix stays the calibration that reads the flicker optimum itself (architecture,
  "Oscillator and calibration").
- **What stands.** In every variant the climb keeps a code within 0.44 dB of the lowest L(1 MHz)
  (row cal_accuracy) and within 0.67 dB of the lowest L(100 kHz). The as-built front end is kept.
