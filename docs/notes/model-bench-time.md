# model bench: its time cut, and the figures that moved (2026-12-21)

Reference: the CI run of f2a9ae0 (07:19-08:59), model/CORNER: 3341 s tt, 2996 s ss_hot, 3935 s ff_cold;
the F2 sweep's pass 2 alone (kicked, then reference, 1204 ns each) 1863 s, 1746 s, 2201 s.

## What was cut (commit 62e9444), and the evidence, all from that CI run's own records
- **F2 sweep, pass 2** (benches/f2sweep.py): 3 ns of settling a code, not 5, the reference's 2 ns
  read window under the first kicks, and the 10 kicks 4.1 periods (~1 ns) apart, not 12.1 (~3 ns):
  13.05 ns a code, not 37.3; 448 ns a run, not 1204 (x0.372). Evidence (tt, re-read from
  model/tt/f2): A_H2 read 3-5 ns after a code change was within 0.011 mV of the 5-7 ns read; a kick's
  phase shift read 1 ns after it was 0.7 % (median) above its 3 ns reading, the ISF's rms +0.05 dB.
  Kept: both runs (the reference drifts up to 1 ps over a code's 30 ns of kicks: a line fitted to
  its read window leaves the ISF off by up to 17 % at code 0), all 32 codes, 10 kicks, 5 ps steps.
- **pump part** (benches/model_run.py pump_figures): the pump bench's runs 1, 2, 3, 5 with
  measure_pump's arithmetic; not run 4, the locked loop (286 s at tt), whose ripple gives only the
  pump bench's ref_spur_dbc, and not run_dc twice.
- **header part** (header_pn): the two vddo runs and the noise deck; not the nominal run (the load
  line through the two runs' mean point gives the nominal run's ct current within 0.03 % at every
  corner), the vdd +-10 mV runs (kpush) or the enable run, which feed the header bench's rows.

## Runs by hand (build/m1_CORNER, the CI run's header and netlist, `benches/vioquad.py model`)
tt and ss_hot side by side, 11:25-12:20 UTC, load average 10.5-12 on 8 cores (the other helpers'
runs): wall 3265 s tt, 2801 s ss_hot, every part ~1.5-2x its CI time at the same work, so these
times say little of CI's. Pass 2 kicked 688 s and 702 s, reference 508 s and 452 s (448 ns each).
ff_cold alone after them, 12:13-13:06 UTC, load 8-15: wall 3153 s (CI 3935 s), CPU 2686 s (user+sys);
pass 2 kicked 585 s, reference 577 s.

| figure | tt CI | tt new | ss_hot CI | ss_hot new | ff_cold CI | ff_cold new |
|---|---|---|---|---|---|---|
| bw_min / bw_max / pm_min, icp, kvco_min/max, frac_spur | | equal | | equal | | | equal |
| jitter_ps | 1.19749 | 1.19759 | 0.770048 | 0.772288 | 1.14991 | 1.15035 |
| fom_db | -176.286 | -176.220 | -174.724 | -174.161 | -178.107 | -177.651 |
| pn1m_best_dbc | -118.033 | -117.731 | -115.503 | -115.382 | -120.459 | -119.997 |
| cal_loss_db | 0.367 | 0.169 | 0.159 | 0.809 | 0.370 | 0.578 |
| cal_gain_db | 0.725 | 0.359 | 1.502 | 0.047 | 1.357 | 0.038 |
| kept_code / best_code | 24 / 27 | 24 / 30 | 31 / 21 | 31 / 28 | 31 / 16 | 31 / 16 |
| pn_hdr_1m_dbc | -150.335 | -150.335 | -159.032 | -159.031 | -156.191 | -156.192 |
| cal_error, vpd_monotonic | 0, 1 | 0, 1 | 0, 1 | 0, 1 | 0, 1 | 0, 1 |

Why the L(1 MHz)-based figures move: each code's L(1 MHz) carries a reading scatter; about a cubic
fit over the codes it is 0.186, 0.258, 0.294 dB rms (tt, ss_hot, ff_cold) in the CI run, 0.027, 0.134,
0.119 dB in the new one (the two runs' numerical phase noise random-walks for 1 ns a kick, not 3). The
mean over the 32 codes moved +0.065, +0.14, -0.013 dB.
pn1m_best, best_code, cal_loss and cal_gain read single codes (the lowest, the highest, the kept
one) and so move by that scatter: in the CI run tt's codes 27 and 30 sat 0.4 dB below their
neighbours and code 28 0.6 dB above; ss_hot's code 31 (kept) 0.3 dB below in the CI run and 0.4 dB
above in the new one, hence fom_db +0.56 dB there; ff_cold's code 31 (kept) 0.4 dB below in the CI run
and 0.5 dB above in the new one (fom_db +0.46 dB), its code 16 0.6 dB below in both. These four figures resolve no better than the
scatter at either spacing.

A_H2 moved +0.01..+0.51 mV (tt, largest at codes 5-10), +0.18 mV at most (ss_hot), +0.05..+0.88 mV
(ff_cold): the oscillator
still settles from its start-up over a few hundred ns (in the CI run code 0's A_H2 fell 0.2 mV over its
37 ns), and codes are now read earlier in that settling. The peak and top codes moved < 0.2 mV;
kept_code held at every corner.

## Still open
- CI time, estimated as each part's simulated length at the CI run's own rate for that part and
  corner: tt ~1760 s, ss_hot ~1600 s, ff_cold ~2020 s (33.6 min, over the 30 min target; CI's
  ff_cold ran its kvco run at 1.17 s a simulated ns against tt's 0.63 for the same deck).
- Next cuts, measured but not applied: the front end's holds (vpd settles to ~1 mV of its 55 ns
  value by 25-30 ns after each step, wander +-0.9 mV; calfe.T_HOLD also serves its own bench's
  50 ns settling figure), the kvco run's 20 ns of vtune settling a step (feed pole 63.5 MHz at tt:
  tau 2.5 ns; the constant is tuning.py's), and 2 ns of settling a code in the sweep (A_H2 within
  0.014 mV of the 5 ns read at tt).
- The model step took 243 s by hand inside the bench (33-43 s in CI); run_model alone on one
  OpenBLAS thread took 127 s on the same loaded machine.
