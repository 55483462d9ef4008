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
