# cal_dac: LSB fell from 15 mV to 10 mV along the code range

- **Failed:** the first DAC's step grew smaller with code: 15.0 mV near zero, 9.8 mV near full scale,
  and the code-1 level lagged (1.6 uA into the large PMOS diode, 20 ns a code).
- **Cause:** the enable footer sat under the common source of all unit sinks; at 100 uA its drop
  (~10 mV) degenerated every sink's Vgs, which in moderate inversion costs ~20 % of current; the
  PMOS mirror at l=0.5u added channel-length modulation as vdac rose.
- **Fix:** the enable switch moved on top of the bit switches (sink sources on vss), PMOS mirror at
  l=1u; steps now 10.5-13.2 mV (INL 1.5 LSB), monotonic. The bench holds each code 50 ns, stepping
  down from the top as the calibration does.
- **Run:** build/cal/scratch dac1 (by-hand, tt), then benches/checks/cal_check.py dac, tt.
