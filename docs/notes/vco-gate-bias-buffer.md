# The pair's gate bias from a filtered PMOS follower, the tail bias through an RC (adopted, 2026-12-22)

Follows the notes "The pair's gate and tail bias sets the oscillator's phase noise" and "The pair's gate
and tail bias through RC filters with a bypass". IHP SG13G2 models, one thread a run; the run folders
named here are by hand, under build/ (not committed).

## Cause

vg (the pair's gates, through 5.2 kohm each) came straight from a diode-connected replica of one half
of the core at 1/265 of its size: 561 nV/rtHz at 100 kHz and 191 at 1 MHz at tt on vg, 94 / 34 on vt
(the tail's 1/265 diode). Through K_vg (-70 to -130 MHz/V over the codes) and K_vt this set L(1 MHz)
to about -95 dBc/Hz at tt against a white part of -119, and put the lowest L at the top CM codes,
where K_vg is smallest. A passive filter on vg fails: the running core sends 90-170 nA of DC out of
its gates into vg, so a large R leaves an offset I R reached with RC, a frequency drift after start-up.

## Fix

- vg: the replica stays, and a PMOS (XMR, bulk on its source) at 34 uA shifts its output down by one
  Vsg to vin (~0.2 V). vin goes through 8 Mohm and 20 pF (pole ~1 kHz) to vinf, the gate of a PMOS
  follower XMF, four times XMR at four times its current (same density), so vg = vinf + Vsg = the
  replica's output, with ~250 ohm out: the gates' DC current is 0.1 % of its 136 uA. Its current
  source XP3 takes pd0 through the same kind of filter (8 Mohm, 20 pF to vdd), since the ib line's and
  the mirrors' noise would reach vg as i_n / gm of the follower.
- vt: the tail's diode through 200 kohm into 52 pF (a thick-oxide NMOS of 16 000 um2 as the capacitor,
  3.1 fF/um2 at 0.6 V with no gate leakage, and the 2 pF MIM), pole ~16 kHz. The tail's gate sends
  15-35 nA into vt, so vt settles <= 7 mV high with 10 us: <= 70 kHz/us of drift after start-up.
- rdy (the header's ready) low closes a transmission gate across each of the three filter resistors.
  The vco level passes rdy to vco_gbias; the F2 sweep's bias-noise deck ties it to vdd (filters on).

Cost: 420 uA from vdd in the bias block against 216 (the follower 136, XMR's 34 and its sink's 34),
40 pF of MIM and 16 000 um2 of thick-oxide NMOS.

The first tries on the way (build/gb3, .noise on vco_gbias alone, tt):
- a five-transistor NMOS-input OTA as the vg buffer: at an input of 0.88 V its input device's drain sits
  at vdd - Vsg(PMOS load) ~0.5-0.6 V (the kit's lv PMOS needs ~0.68 V at 50 uA even at W/L 800), so the
  input device runs in triode and vg came out 57 mV low; the same OTA for vt (input 0.6 V) left 0.08 V
  on its input device at ss_hot and vt 29 mV low; its PMOS mirror set the noise (18 nV/rtHz at 100 kHz).
- the follower with its current source on pd0 unfiltered: 25.6 nV/rtHz at 100 kHz, of which the ib
  line's diode, XN0 and XP0 gave 80 %; filtering XP3's gate took it to 12.1.
- XP3 at L 4 um (same W/L) for less flicker: the current source lost current (short-channel effects
  at L 1 um against 4 um) and vg fell 77 mV; kept at 13.6/1 um x4.

## Figures

Noise on vg and vt, nV/rtHz at 1 kHz / 100 kHz / 1 MHz (.noise on vco_gbias alone, as the F2 sweep's
bias-noise deck; build/gb3/fin_*):

| corner | vg before | vg now | vt before | vt now |
|---|---|---|---|---|
| tt | - / 561 / 191 | 2720 / 10.6 / 5.3 | - / 93.7 / 34.1 | 919 / 13.9 / 3.5 |
| ss_hot | - / 331 / 115 | 1484 / 11.5 / 6.4 | - / 115 / 42.3 | 1123 / 16.2 / 3.5 |
| ff_cold | - / 589 / 200 | 3288 / 10.1 / 4.4 | - / 78.3 / 28.4 | 768 / 13.4 / 3.6 |

DC (.op): vg 0.8901 / 0.8755 / 0.8719 V against the replica's 0.8805 / 0.8738 / 0.8561 V (tt / ss_hot /
ff_cold): the follower's gate leakage (~1-2 nA) through 8 Mohm puts vg 2-16 mV above the replica's
output; vt at the diode's voltage (0.6300 / 0.6661 / 0.5956 V).

Power-up of vco_gbias alone (vdd 0 to its value in 1 ns, rdy high at 3 us, the gates as 5 pF behind
2.5 kohm with 170 nA into vg and 35 nA into vt; build/gb3/pu_*): vg at 90 % in 198-325 ns, vt in
453-1165 ns (40 uA slews 52 pF), both within 1 mV of their 3 us values by 1.6-2.9 us; the header's
rdy rises 2.0-2.7 us after enable.

The oscillator with the new bias (by hand, build/hand/g4_*):

| run | tt | ss_hot | ff_cold |
|---|---|---|---|
| start-up (benches/startup.py): fails, smallest swing, slowest t90 | 0, 0.704 V, 3.0 ns | 0, 0.490 V, 4.5 ns | 0, 0.899 V, 2.5 ns |
| start-up at -40 C | 0, 0.774 V, 3.0 ns | 0, 0.689 V, 3.0 ns | (the corner) |
| start-up at 27 C | (the corner) | 0, 0.620 V, 3.5 ns | 0, 0.829 V, 3.0 ns |
| start-up at 125 C | 0, 0.576 V, 4.0 ns | (the corner) | 0, 0.699 V, 3.5 ns |

Model bench at tt (build/hand/g4_model_tt, the model bench as in CI), before (by hand on the same
core with the old bias, 2026-12-22) and now:

| figure | before | now |
|---|---|---|
| FOM at the kept code, 1 MHz | -154.9 dB | -177.6 dB |
| FOM at 100 kHz | -145.6 dB | -176.1 dB |
| jitter | 1.852 ps | 1.186 ps |
| kept code / cal_loss | 3 / 4.93 dB | 22 / 0.08 dB |
| A_H2 peak / lowest L(100 kHz) / lowest L(1 MHz) | 18 / 30 / 30 | 16 / 15 / 28 |
| L(1 MHz) at the kept code, white part | -94.7, -119.1 dBc/Hz | -119.4, -119.9 dBc/Hz |

At tt the tail's K_vt now crosses zero at code 9-10 (+6.6 MHz/V at 8, -5.7 at 10): the F2 null of the
tail's upconversion, which the bias network's noise had hidden. L(1 MHz) is the white part within
0.5 dB at every code and flat within 0.21 dB over codes 15-31 (its lowest, at 28, is 0.04 dB below code
24); L(100 kHz) is still led by the bias network (-99.3 to -102.6 dBc/Hz against the pair's -110 to
-115), lowest at code 15, one code from the A_H2 peak.
