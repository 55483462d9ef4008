# cal_buf: the CS buffer could not be biased from the ib_cal line

- **Failed:** the first cal_buf took the gate bias of its 4u/0.13u common-source device through the
  10 kOhm rppd straight from ib_cal. The line sits at only 0.41 V (4u/1u diode at 20 uA), and the
  short-channel device conducts 8.4 uA there instead of the ~200 uA the 8.1 GHz gain needs.
- **Cause:** the kit's 0.13 um NMOS has a much higher threshold than the 1 um diode that sets ib_cal
  (reverse short-channel effect), so a mirror across lengths is off by ~20x.
- **Fix:** self-bias: the 10 kOhm goes from the drain vb to the gate, so the device is a diode at DC
  and carries (vdd - Vgs)/RL ~ 0.2 mA, while at 2*f0 the 10 kOhm is 15x the gate node's impedance.
  The ib port stays (the convention) but is unused.
- **Run:** build/cal/scratch op1 (by-hand .op, tt): v(ib) = 0.409 V, I(4u/0.13u) = 8.4 uA.
