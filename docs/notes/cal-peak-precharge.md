# peak_det: 150 ns to settle after enable, ~50 ns after a step

- **Failed:** vpd took 148 ns after en rose to come within LSB/4 (3 mV), and 51 ns after a +-0.05 V
  step of the 2*f0 amplitude; the architecture asks for <= 50 ns.
- **Cause:** (1) while en was low the divider's foot floated, the follower's gate went to vdd and
  charged the hold cap to 1.17 V, which the 1.6 uA bleed then took ~200 ns to discharge; (2) the
  peak detector approaches its final value with tau = Ch*n*Ut/I_bleed = 0.49 pF*35 mV/1.6 uA = 11 ns;
  (3) vb falls ~0.5 V at enable and kicks the follower's gate through Cc (R*Cc = 5.6 ns).
- **Fix:** the divider hangs from en (gate at 0 while off, nothing is precharged); Ch 0.26 pF with a
  3.2 uA bleed (tau ~3 ns); Cc 59 fF into a 35 kOhm Thevenin (2 ns). The replica in cal_amp follows.
  Now 32 ns after enable, 19 ns after steps.
- **Run:** benches/checks/cal_check.py detector, tt (settle_enable_ns, settle_step_*_ns).
