# cm_cal on the class-D core: the first trip lands anywhere on A_H2's flat top

**Failure.** In the CI run of 1609c93 row cal_accuracy missed by 2.8 dB at every corner: the RTL's
cm_cal kept codes 31 / 25 / 31 (tt / ss_hot / ff_cold), L(1 MHz) 2.83 / 2.88 / 2.78 dB above the
lowest (codes 1 / 2 / 0).

**Cause.** On the class-D core A_H2 has a broad flat top (tt 90.47-90.64 mV over codes 15-26), a
tenth of a DAC step at the picked gain (vpd per A_H2 5.1 / 1.7 / 4.3 mV/mV, LSB 7.9 / 7.4 / 8.7 mV).
The sweep steps the DAC down and tries every code at each level, so its first trip comes on
whichever plateau code the serpentine reaches first. L(1 MHz) is not flat there: the flicker
upconversion grows with the CM capacitance (K_vg -37 MHz/V at code 0, -390 at code 31, tt), so it is
lowest at the CM range's low end. Even A_H2's exact maximum (codes 20 / 12 / 24) lies 1.67 / 0.93 /
1.70 dB above the best L(1 MHz).

**Fix.** A climb after the first trip at level L_top (rtl/cm_cal.sv): the DAC BACKOFF = 1 level
lower, the CM code to 0, TFE cycles of settling, then codes 0..31 upward; the first that trips is
kept: the low edge of A_H2's plateau. The RTL in Icarus on the run's vpd keeps codes 2 / 0 / 1,
cal_loss 0.12 / 0.15 / 0.44 dB (L(100 kHz) 0.35 / 0.00 / 0.51 dB above its lowest). Cost: 3.69 us.

**Still open.** At ss_hot one LSB is 4.2 mV of A_H2, more than A_H2's whole span over the codes
(2.2 mV): the climb keeps code 0 whatever the resonance does; the front end's gain there misses
R3-4's LSB <= 1/3 of the 1 dB drop.
