# Calibration front end: supply sensitivity above 1/4 LSB at tt

- **Target:** vpd's supply sensitivity over the sweep below 1/4 LSB (review R-5).
- **Measured** (benches/calfe.py, +20 mV on the front end's supply and en, the drains' waveform held,
  2026-12-21; `supply_sens_lsb` = |change of vpd less change of the vdac level next to it| / LSB):

  | corner, A_H2, gain code | vpd change | vdac change | supply_sens_lsb | run |
  |---|---|---|---|---|
  | tt, 60 mV, 3 | +12.2 mV | +6.0 mV | 0.78 (missed) | build/calfe/tt (cli_tt60.out) |
  | ss_hot, 30 mV, 3 | +2.3 mV | +4.1 mV | 0.24 | build/calfe/ss_hot (cli_ss30.out) |
  | ff_cold, 113 mV, 1 | +8.6 mV | +6.4 mV | 0.25 (at the limit) | build/calfe/ff_cold (cli_ff113.out) |
  | ff_cold, 113 mV, 2 (picked by pick_gain) | +17.6 mV | +9.1 mV | 0.98 (missed) | build/calfe/ff_cold (cli_ff113_auto.out) |

  1/4 LSB at tt is therefore a supply change of about 6 mV during the 210 us sweep.
- **Cause:** cal_buf's two stages carry (vdd - Vgs)/RL, 4.5 % more current for +20 mV; peak_det is
  square-law at these amplitudes, so the held peak rises about twice as fast as the stages' gain.
  The DAC follows vdd (the pump's 2/3*vdd ratio) by 1.7 % per 20 mV and cancels half of it.
- **Attempts:** (1) one stage biased from its drain through 10 kOhm (first cut): vpd +4.0 mV,
  0.05 LSB at tt, but K_PD 1.9 at 60 mV and a 1 dB drop of 11 mV (0.91 LSB): resolution missed.
  (2) two replica-biased stages (kept): K_PD 4.5, the 1 dB drop 25.6 mV (LSB 0.31 of it), sensitivity
  0.78 LSB. (3) stage currents from a V/R reference (the DAC's 2/3*vdd over rppd) into tails with
  0.2 pF source bypass, so the current follows vdd as the DAC does: the 2u/0.13u stages need
  Vgs 0.75-0.82 V at 110-150 uA, which leaves the tails 0.1 V (triode); gain 2*f0 1.12-1.26 at tt
  and 0.78-0.85 at ss_hot against 1.73 and 1.16 (build/calfe/ac, .ac at 8.125 GHz): dropped.
- **Fix not yet made:** a quiet rail for the two loads (a small regulator from a vdd-independent
  level, or the header's filtered reference), or a stage whose gain does not follow its current.
  Until then the calibration needs the supply held within about +-6 mV over the sweep at tt.
