# The pair's gate and tail bias sets the oscillator's phase noise (2026-12-21)

## The failure
With flicker counted, the F2 sweep's L(f) is set by neither the core's own devices nor the tank but by
vco_gbias, the block that biases the pair's gates (vg) and the tail (vt). A first sweep on three codes
(benches/f2sweep.py --codes 8,16,24, by hand, build/core/f2_tt and f2_ff_cold), L in dBc/Hz at tt,
code 16 (DM 16):

| source | L(100 kHz) | L(1 MHz) |
|---|---|---|
| white part (tank, pair and tail at 4 GHz, kicks) | −98.6 (1/f² from 1 MHz) | −118.6 |
| pair devices' flicker (two, K_g1 −79 MHz/V) | −107.8 | −137.8 |
| tail's own flicker (K_vt +101 MHz/V) | −109.5 | −139.5 |
| vt's noise from vco_gbias (K_vt) | −83.5 | −112.3 |
| vg's noise from vco_gbias (K_vg −156 MHz/V) | **−64.2** | **−93.5** |
| vddo, the header's noise (K_vddo +18 MHz/V) | −124.1 | −151.7 |

L(1 MHz) with every source is −93.5 dBc/Hz against the white −118.6: a figure of merit of about −153.6 dB
where the white part alone gives −178.7, against the specification's −172. ff_cold is alike (−91.8
against −121.7 at code 16). The pair's and the tail's own flicker, which the review of release 0.2
estimated at −108 and −114 dBc/Hz at 100 kHz, are where it said; the bias network is 40 dB above them.

The whole sweep, by hand (the model bench, build/hand/model_*, 32 codes in band search's band at
vmid, DM 15 / 10 / 20 at tt / ss_hot / ff_cold, re-read with vg and vt correlated): at the kept code
L(1 MHz) is −95.8 / −107.7 / −94.8 dBc/Hz against the white part's −120.0 / −115.7 / −122.5, so
osc_fom reads −156.0 / −168.2 / −154.5 dB, the jitter 1.687 / 0.824 / 1.780 ps (the oscillator's share
1199 / 318 / 1356 fs) and cal_accuracy 1.99 / 0.06 / 0.43 dB. K_vg runs −184 → −101 MHz/V over codes
0-31 at tt (−125 → −63 at ss_hot, −246 → −126 at ff_cold), so L falls toward the top codes whatever F2
does there.

## Cause
.noise on vco_gbias alone (fed from the benches' ideal 20 µA line through its diode): vg carries
561 nV/√Hz at 100 kHz and 191 nV/√Hz at 1 MHz, vt 94 and 34 nV/√Hz. Per device, vg's noise at
100 kHz-1 MHz comes from the vt diode XD1's flicker (a 1.13/0.25 µm device, 0.28 µm² of gate), the PMOS
XP1 that feeds it, the replica tail XR2 and the PMOS XP2 that feeds the replica: tiny devices, ×265
below the tail they set. vg follows vt with a gain near −5.6 (vg = Vgs(replica pair) + v(sr), and the
replica tail XR2 sits just below saturation, so v(sr) moves steeply with its gate), so vt's noise
reaches the pair's gates amplified. Neither node is filtered: vg and vt carry no DC into the core (the
gates' 5.2 kΩ and the tail's gate draw none) and hold only 2 pF each, whose pole with the replica's
output (~12 kΩ with the m=4 replica) is above 1 MHz.

The sweep counts vg and vt as independent sources; as vt's noise reaches vg with a gain of about −5.6
and K_vg and K_vt have opposite signs, they add in phase, so the independent sum reads about 1 dB low.

## What fixes it, and what it costs
Measured on the noise only (the same K, the bias network's spectra with a filter; the DC point does not
move because no DC flows): 1 MΩ in series and 16 pF to ground on each of vg and vt (a pole near 10 kHz)
bring vg's noise to 42.8 nV/√Hz at 100 kHz and 2.06 at 1 MHz, vt's to 15.7 and 1.32, and L at code
16 to −86.0 (100 kHz) and −118.4 dBc/Hz (1 MHz), within 0.3 dB of the white part at 1 MHz (codes 8 and
24 alike, build/fl/filt.py). At 100 kHz vg still dominates by ~12 dB over the pair's own flicker: a
quieter source (larger devices in the diode and the replica, at a lower mirror ratio) is needed there as
well as the filter.

Not built in this part: a 16 µs time constant on the gate and tail bias must not meet the sequencer's
2 µs bias settling or a power-up with a dead tail, so the filter needs a bypass while the bias comes up
(the header's precharge window, or a timer of its own in vco_gbias), and the slow recovery after the
start-up burst's charge on the gates (note "loop: the slow lock tail at ff_cold was the oscillator's gate
bias settling after start-up") must be measured again in
the loop at ff_cold, whose lock passes without margin. The class-D core of the release 0.2 close-out,
part 2, changes this bias anyway (no tail; the gates tied to the drains or AC-coupled with their own
bias), so the quiet bias is built with it, with this sweep as its measure.
