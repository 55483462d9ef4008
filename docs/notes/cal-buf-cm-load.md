# cal_buf: common-mode load changed 2.15 fF between on and off

- **Failed:** with a 4u/0.13u buffer device and peak_det behind it, the capacitance on the drains'
  common mode at 2*f0 was 6.18 fF with en high and 4.02 fF with en low: 2.15 fF, over the 2 fF the
  architecture allows (a change pulls F_CM when the front end powers down after calibration).
- **Cause:** with en high the gate node carries Cgs in saturation plus the Miller part of Cgd
  (gain ~1.1 into a 59 fF coupling cap); with en low the source floats and the channel is weak.
  Seen through the two 10 fF C_PD in series, that gate change is ~4 fF -> 2.15 fF on the drains.
- **Fix:** the device narrowed to 2.5u: 1.19 fF change, buffer gain 1.13 -> 1.05 (K_PD restored in
  cal_amp's Rout).
- **Run:** benches/checks/cal_check.py cmload, tt (cm_load_change_ff).
