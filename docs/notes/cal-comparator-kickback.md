# comparator: kickback onto vpd flipped decisions 100 mV away from the threshold

- **Failed:** in the whole level (calfe, A = 0.30 V, DAC stepped down a code a clock) trip went high
  at code 47 with vpd = 0.48 V and vdac = 0.58 V, and toggled from cycle to cycle; the 1 mV test with
  ideal input sources had passed.
- **Cause:** the PMOS tail turning on couples its source swing through the input pair's Cgs (8u x
  0.5u, ~25 fF) into both inputs. vpd hung on 49 kOhm and ~20 fF, vdac on 7 kOhm and the mirror's
  ~60 fF: the same charge moved vpd by up to 0.11 V and vdac little, so the kick was differential.
- **Fix:** inputs halved to 4u x 0.5u; 0.2 pF on vpd in cal_amp, and cal_dac now presents the same
  network (47 kOhm in series after its 7.1 kOhm, 0.2 pF), so the kick is common mode. The 1 mV test
  now drives each input through 54 kOhm and 0.2 pF, as the blocks do.
- **Run:** benches/checks/cal_check.py chain, tt (chain_trip_code 47 at vpd 0.48 V, vdac 0.58 V).
