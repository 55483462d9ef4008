# cal_dac: the V/R reference loop oscillates at ~63 MHz; vdac swings 74-159 mV p-p

- **Failed:** benches/checks/cal_check.py chain on the calfe level (tt, A = 0.30 V, gain code 0,
  DAC stepped down one code a clock from 47; build/calfe/check, 2026-12-21, 26 min) found no trip
  from code 47 to 40 with vpd steady at 0.439 V: vdac, read at the end of each clock, lagged its
  DC levels, and between reads it swung 0.47-0.65 V at ~63 MHz.
- **Measured** (cal_dac alone, code 46, en high at 2 ns, ideal 20 uA ib line, 400 ns transient,
  build/calfe/dacosc*, 2026-12-21, by hand): vdac over 300-400 ns

  | corner | as drawn (xcc 55 fF) | DC level (model bench, CI run of f2a9ae0) | xcc 36u x 36u (~1.9 pF) |
  |---|---|---|---|
  | tt | 0.512-0.649 V | 0.5842 V | 0.5842 V (steady from ~200 ns) |
  | ss_hot | 0.505-0.579 V | 0.5420 V | 0.5420 V |
  | ff_cold | 0.554-0.713 V | 0.6396 V | 0.6394-0.6399 V |

  Inside the loop at tt: xv (top of R_V) 0.45 V p-p, pg 73 mV, the OTA's tail 0.20 V, vref 84 mV.
  The DC sweep that gives the DAC's levels (benches/calfe.py dac_levels) cannot see it, so the
  model bench's calibration and the logic bench's tables (model/tables/vpd_*.csv) assume a
  steady vdac; against this one the comparator would trip up to ~9 LSB early, on whatever code the
  sweep is on.
- **Cause** (from the netlists, not an .ac run): the loop copies the pump's V/R reference
  (blocks/cp.spice) with R_V 58.5 kOhm instead of 16 kOhm, which puts the pole at xv (R_V against
  the drain, gate and rppd capacitance there) ~3.7x lower, and with 8 PMOS fingers on pg instead of
  the pump's 28, which puts the dominant pole ~3.5x higher; the 55 fF on pg does not make up the
  difference, and the loop crosses over beyond the pole at xv.
- **Attempts** (same deck, tt): xcc to vdd 0.21 pF and 0.49 pF: still 0.52-0.64 and 0.55-0.62 V;
  1.0 pF: decays, 0.583-0.585 V at 300-400 ns; Miller capacitor pg-xv 0.1, 0.2, 0.4 pF: worse
  (0.36-0.95 V at 60-100 ns); 0.49 pF on vref: 0.53-0.63 V; 0.49 pF in series with 10-40 kOhm
  (a zero): 0.52-0.64 V; 1.9 pF (36u x 36u): settled as in the table, but the DAC starts ~60 ns
  later after enable (pg charges through the OTA's 10 uA).
- **Fix taken:** the 1.9 pF on pg (blocks/cal_dac.spice, xcc 36u x 36u), as measured in the table above; the
  transient check of vdac in the model bench is not built yet (signoff/pending, cal-dac-transient).
- **The choice was** between the 1.9 pF on
  pg (~1300 um^2; settled within cm_cal's 410 ns SETTLE after enable at every corner) and a
  lower-gain second stage (source degeneration of xmr and xmc alike, or a smaller R_V with a
  larger unit current); either way a transient check of vdac belongs in the model bench's cal part
  next to the DC levels.
