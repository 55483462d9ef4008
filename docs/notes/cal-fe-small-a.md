# Calibration front end: A_H2 below about 50 mV is not resolved

- **Target:** LSB <= 1/3 of the vpd drop from the best code to a code 1 dB worse (architecture,
  cal_dac row); here the drop is taken for A_H2 1 dB lower than at the best code, since the core's
  sweep (benches/f2sweep.py) has not yet given A_H2 and phase noise per code on the new core.
- **Measured** (benches/calfe.py, ideal drains: A_H2 on the common mode at 2*f0 plus 0.675 V of
  differential swing at f0 on each drain, 2026-12-21):

  | corner, A_H2, gain code | vpd idle | vpd | k_pd (small signal) | 1 dB drop | LSB / drop | run |
  |---|---|---|---|---|---|---|
  | tt, 60 mV, 3 | 206 mV | 357 mV | 4.50 | 25.6 mV | 0.31 | build/calfe/tt (cli_tt60.out) |
  | ss_hot, 30 mV, 3 | 218 mV | 230 mV | 0.78 | 2.3 mV | 3.18 (missed) | build/calfe/ss_hot (cli_ss30.out) |
  | ff_cold, 113 mV, 1 | 212 mV | 405 mV | 2.28 | 26.4 mV | 0.33 | build/calfe/ff_cold (cli_ff113.out) |
  | ff_cold, 113 mV, 2 (picked) | 205 mV | 570 mV | 4.31 | 49.8 mV | 0.17 | build/calfe/ff_cold (cli_ff113_auto.out) |

  The first cut gave K_PD 0.59 at 60 mV (review R-5). On a synthetic sweep (A_H2 peaking at code 20,
  0.25 dB a code either side) the RTL's cm_cal kept code 20 at tt, 21 at ff_cold (113 mV, gain 1; 20 at the picked gain 2) and 25-26 at ss_hot (30 mV; cli_ss30.out, cli_ss30_auto.out).
- **Cause:** peak_det's follower works in weak inversion: below about 2nUt (70 mV at its gate) the held
  peak rises as A^2/(4 nUt), so its slope falls with A. cal_buf's two stages give 1.73 (tt), 1.16
  (ss_hot) from the drains' CM to vb at 8.1 GHz (.ac, build/calfe/ac); the 2 fF on/off limit on the
  CM load caps the first stage at 2u. At ss_hot both the gain and Ut work against it (the first
  core's ss_hot A_H2 was 8 mV).
- **Also found:** at A = 0, vpk sits ~7 mV below cal_pga's replica vref (tt, build/calfe/t2): the
  replica's bleed returns through cal_pga's 95 uA footer, peak_det's through its own; so at small A the
  pga works below balance, where its gain is lowest (at ss_hot, 30 mV, vpd falls with the gain code:
  236 to 230 mV). Fix not yet made: a footer of its own for the replica's bleed, as in peak_det.
- **What it needs:** A_H2 at the detector of about 100 mV at every corner: either the redesigned core
  gives A_H2 >= ~60 mV at ss_hot, or cal_buf gains about x2 more at 8 GHz at ss_hot (a third stage,
  higher stage current at the hot corner). The gain code cannot recover it: it scales the drop and
  the offsets alike, and at code 3 the pga already has ~6 near balance.
