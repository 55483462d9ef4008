# pump: the bench's time

- Target (issue 6, CI time): `pump` <= 150 s a corner on one core, every figure as in the CI run of
  f2a9ae0. That run took 379-544 s a corner (pump/CORNER); the model bench runs the same measure_pump.
- Where the seconds go (file times of that run, tt): the oscillator run 55 s (82 ns of the coil and vco
  level at 5 ps, 16494 rows), dc and ac 4 s, the charge-versus-timing run 75 s (3 x 32 reference cycles
  at 20 ps, 34220 rows), the locked loop 274 s (64 reference cycles at <= 10 ps, 73871 rows).
- What the reference-spur run needs:
  - FFT resolution: vtune's f_ref component is one DFT bin over whole reference cycles; with the drift
    taken out as the change of the cycle mean from the first cycle to the last, 2 to 16 cycles give the
    same V1 within 0.2 % on the CI run's own record (loop.txt, last cycles: tt 8273-8264 uV, ss_hot
    6451-6447, ff_cold 10753-10739). A line fitted to the record (the old method) takes part of the
    ripple's sawtooth with it and needs 16 cycles (4: -2.5 %). Now 4 cycles, end-detrended.
  - Settling: in lock the filter carries a periodic ripple (vctrl 37-49 mV peak-to-peak), and the old
    start (every node at 0.6 V) put a wrong charge on C1 that the loop then removed through its slow
    mode (R1 C1 = 0.47 us, 73 cycles): V1 still moved 0.3 dB over the 64 cycles at ff_cold. The run now
    starts in the filter's periodic steady state, computed from the bench's own measured R1, C1, C2,
    R3, feed, C3, Icp and bleed (filter_pss), with vctrl and vtune held there for four feed time
    constants (4 R_feed C3 = 16-19 ns) while the drains' swing starts on the varactors.
- Attempts (loop run alone on the CI run's osc, dc, ac and curve results; build/exp, 21 Dec 2026):
  1. Steady-state start, 1.5 ns hold (build/exp/tt_24_1.5e-09z, ff_cold_24_1.5e-09): the varactors'
     charge under the new swing kicked vtune +3 to +10 mV; ff_cold V1 -0.18 to -0.11 dB from the CI
     figure over 24 cycles, still moving.
  2. Hold of four feed time constants (build/exp/ff_cold_96_0z, 96 cycles): ff_cold within -0.10 dB
     from cycle 4, -0.03 at 16, +0.004 at 24, then wandering +0.04 to +0.01 up to cycle 96: the
     divider's lag in lock differs from the curve's t_lock by ~15 ps, and the pump's own slow state
     (the curve at 0.6 V differs by up to 7 fC and 15 ps of t_lock when it runs first rather than after
     0.35 V: build/exp/curve_tt_2e-11) settles over hundreds of ns; the CI figure carries the same
     +-0.04 dB.
  3. The varactors' DC current from the oscillator run's background added to the steady state and to the
     lag: 0.05 uA at ff_cold, no visible change (a sample mean of the nonuniform record had suggested
     2 uA; the time integral gives 0.05).
  4. The bench as committed (034217d and after): vctrl held at z's level during the hold (attempts 2-3
     let 22 fC leak from C1 through R1 into the hold, 0.6 mV on z) and the divider's phase corrected for
     the oscillator's offset while vtune is held; 20 cycles after the hold, V1 over the last 4.
     By hand, 21 Dec 2026 (build/p20/pump_CORNER.out), against the CI run of f2a9ae0: ref_spur_dbc
     -45.634 / -47.940 / -43.350 against -45.694 / -47.945 / -43.268 (tt / ss_hot / ff_cold);
     vtune_lock_v 0.6013 / 0.5991 / 0.5976 against 0.5995 / 0.5996 / 0.5993; vtune_drift_mv (now the
     last 4 cycles' drift scaled to 16) -1.35 / +1.73 / +0.57 against 0.36 / 0.28 / 1.05. Every other
     figure is unchanged to the printed digit. The spur's moves (<= 0.08 dB) are the loop's slow tail
     at a different run length: the correct hold exposed the lag error that attempts 2-3 had partly
     cancelled; the CI figure carries the same tail (0.08-0.3 dB across its own 64 cycles).
  5. The same with 32 cycles (the ff_cold trajectory of attempt 4, build/exp/L2_ff_cold_40: -0.082,
     -0.041, -0.022, +0.003 dB at cycles 20, 28, 32, 40). By hand (build/pump_CORNER.out):
     ref_spur_dbc -45.658 / -47.930 / -43.290 against -45.694 / -47.945 / -43.268 (+0.037 / +0.015 /
     -0.023 dB); vtune_lock_v 0.6007 / 0.59965 / 0.5984; vtune_drift_mv -0.54 / -0.06 / +1.29.
  Result: 32 cycles after a 16-19 ns hold (was 64), the spur within 0.04 dB of the CI figure, whose
  own run moved 0.08-0.3 dB across its 64 cycles; 20 cycles would save ~50 s a corner for <= 0.08 dB.
- Not cut: the curve run. A 60 ps maximum step (build/exp/curvefull_tt_6e-11) moved the charges by up to 4.7 fC and t_lock by 30-45 ps,
  so 20 ps stays.
- Time by hand (load 10-12 on 8 cores throughout, slower than CI's rate): 20 cycles 340 / 342 / 421 s
  wall (tt / ss_hot / ff_cold; build/p20); 32 cycles 378 / 363 / 483 s wall, 295 / 278 / 435 s CPU;
  stages at tt: oscillator 70 s, dc and ac 6, curve 97, loop 202. Scaled to CI's rate by the
  oscillator run (55 s there) that is ~290 s a corner against 379-544 (20 cycles: ~230 s).
- Unmet: the bench stays above 150 s: the oscillator and curve runs alone take ~130 s at CI's rate and
  measure what the model bench reads (Kvco, C3, the drains; the three curves at 100 ps steps). A faster
  pump bench needs the curve to share one run with the loop, or the model to read fewer curve points.
