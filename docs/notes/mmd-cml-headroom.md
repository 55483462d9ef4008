# mmd: first CML cell did not toggle (clock common mode too low)

- **Failed:** the first cut of `mmd_cml23` (one tail per latch, 3 µm pairs at 240 µA, clock gates
  self-biased at 0.66 V) never toggled: outputs sat ~0.1 V apart, c2m output stuck low.
- **Cause:** the kit's thin-oxide NMOS needs ~0.75 V Vgs for 240 µA at 3 µm. With the clock's high
  level at 1.08 V the tail node sat at 0.12 V, the "off" clock transistor (gate 0.46 V) still
  conducted, and track and hold pairs were on at once: the latches had no loop gain.
- **Fix:** clock self-bias 0.8 V (high level ~1.25 V), one tail and one clock pair per flip-flop
  (two clock gates a side, so a larger share of the tank swing reaches them), wider pairs.
- **Run:** `build/mmd/t_cml.py` (scratch deck: the cell and c2m from ideal class-D drains), tt.
