# tuning: band changes settle slower on the class-D core

Release 0.2 close-out, part 4. By hand, tt, 2026-12-22.

## What failed
The tuning bench on the class-D core (design C) read band 16 17-26 MHz low at vtune 0.3-0.5 and 0.7 V, band 0
and band 8 5-20 MHz off, and Kvco over the control window from -34 to 439 MHz/V (kvco_spread -13.0) at tt
(build/signoff/vioquad.sim.tuning, tt). The neighbours of those bands were smooth: the points right after a
change of DM bit 3 or 4 were read before f had settled (T_BAND 1 ns).

## Measured
The oscillator at vtune 0.4 V, a band change at 40 ns, f in 1.2 ns windows k ns after it (build/lead/bset):

| change | step | error at 0 / 2 / 5 / 8 / 10 ns (MHz) |
|---|---|---|
| 15 -> 16 (bit 4 on, bits 0-3 off) | -23.2 MHz | -39.5 / -18.2 / -5.4 / -2.5 / -1.7 |
| 7 -> 8 | -27.3 | -10.5 / -4.2 / -1.1 / -0.8 / -0.6 (at 11 ns) |
| 3 -> 4 | -29.6 | -5.7 / -0.6 / -0.2 / -0.1 / -0.1 |
| 1 -> 2 | -30.9 | within 0.2 from 0 ns |

The fast part (~2.6 ns) is the on bit's nodes discharging through their 1 um pull-downs; the tail (~1 MHz,
tau ~30 ns) is the off bits' nodes rising to vddo through 50 kohm. Pull-downs 8x wider on bit 4 (a copy of
the netlist) moved the first nanoseconds little (-27.5 -> -18.4 MHz at 1 ns): not adopted.

## Fix
The bench settles a band change by its highest changed bit (benches/tuning.py, band_settle: 10 / 5 / 2 ns for
bits 4 / 3 / 2, 1 ns below); the model bench's Kvco points use the same rule. Residual errors <= 2 / 1 /
0.6 MHz. The sweep grew from ~1.46 to 1.67 us of simulation (869 s at tt under a load of ~10, against 622
before). Rerun at tt: Kvco 123-229 MHz/V over the window, every band's curve monotonic (build/lead/tun/tt).
