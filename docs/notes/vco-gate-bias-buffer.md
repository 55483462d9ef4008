# The pair's gate bias from a filtered PMOS follower, the tail bias through an RC

Follows the notes "The pair's gate and tail bias sets the oscillator's phase noise" and "The pair's gate
and tail bias through RC filters with a bypass". IHP SG13G2 models, one thread a run; the run folders
named here are by hand, under build/ (not committed).

Status: adopted (v5, commit 4e055c0) once its whole set of runs stood (section "The runs of the adopted
block"). The first landing after it was measured kept the previous vco_gbias: sign-off fails a pending
row under which nothing fails, so the rows osc_fom, jitter and cal_accuracy could only leave
signoff/pending on runs of every bench the block touches at every corner, and the loop at tt and
ss_hot, the header bench and the model at tt and ff_cold at the final sizes had not been run. The
history below is in the order it was made.

## Cause

vg (the pair's gates, through 5.2 kohm each) came straight from a diode-connected replica of one half
of the core at 1/265 of its size: 561 nV/rtHz at 100 kHz and 191 at 1 MHz at tt on vg, 94 / 34 on vt
(the tail's 1/265 diode). Through K_vg (-70 to -130 MHz/V over the codes) and K_vt this set L(1 MHz)
to about -95 dBc/Hz at tt against a white part of -119, and put the lowest L at the top CM codes,
where K_vg is smallest. A passive filter on vg fails: the running core sends 90-170 nA of DC out of
its gates into vg, so a large R leaves an offset I R reached with RC, a frequency drift after start-up.

## The design (build/gbias_v5 by hand; device lines at the end)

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

Model bench at tt and ff_cold (build/hand/g4_model_tt, g4_model_ff_cold: the model bench as in CI, v4
sizes), against the CI run of dd4bd1a on the previous bias (the same figures as by hand before):

| figure | tt: CI / v4 | ff_cold: CI / v4 |
|---|---|---|
| osc_fom at the kept code, 1 MHz (<= -172 dB) | -154.9 / -177.6 | -158.5 / -179.4 |
| FOM at 100 kHz | -145.6 / -176.1 | -149.2 / -177.4 |
| jitter (<= 1.5 ps) | 1.852 / 1.186 | 1.451 / 1.126 |
| kept code / cal_accuracy (<= 1 dB) | 3, 4.93 / 22, 0.08 | 31, 0 / 31, 0.31 |
| A_H2 peak / lowest L(100 kHz) / lowest L(1 MHz), code | 18, 30, 30 / 16, 15, 28 | 28, 31, 31 / 22, 27, 29 |
| L(1 MHz) at the kept code; its white part, dBc/Hz | -94.7; -119.1 / -119.4; -119.9 | -98.8; -123.1 / -121.8; -122.5 |
| run, s | 3383 / 4088 | 4089 / 4748 |

At tt the tail's K_vt now crosses zero at code 9-10 (+6.6 MHz/V at 8, -5.7 at 10): the F2 null of the
tail's upconversion, which the bias network's noise had hidden. L(1 MHz) is the white part within
0.5 dB at every code and flat within 0.21 dB over codes 15-31 (its lowest, at 28, is 0.04 dB below code
24); L(100 kHz) is still led by the bias network (-99.3 to -102.6 dBc/Hz against the pair's -110 to
-115), lowest at code 15, one code from the A_H2 peak. At ff_cold the K steps scatter from code to code
(K_vg -66 to -143 MHz/V, not monotonic), L(1 MHz) lies within 0.3 dB over codes 21-31, and the kept code
is 31, the top of the range (the calibration's direction, note "Calibration on the transistor tables: one
DAC step covers the top 6-31 CM codes", cal-dac-resolution on signoff/pending).

So with the quiet bias the A_H2 peak and the lowest L(100 kHz) lie inside codes 4-27 at tt and ff_cold
(16 and 15; 22 and 27), and the lowest L(1 MHz) does not (28, 29): that figure is the white part's
floor, flat within 0.2-0.3 dB over the upper half of the codes. Re-centring the CM range was measured
for it (the F2 sweep's first pass, A_H2 at vtune 0.6 V over the 32 codes, build/gb3/p1_*): 20 fF more
single-ended on each drain (XSA, XSB 8.99 um, XCF 20.60 um) moves the A_H2 top 4 codes down at every
corner (tt 12 to 8, ff_cold 20 to 16) and leaves ss_hot with no interior peak (4 to 0; A_H2 then falls
from code 0); not kept.

Final sizes (v5): the follower XMF and the level shifter XMR at 50/0.5 um (100 um2 for XMF) instead of
100/1 um: at 400 um2 the follower's gate leakage (1-2 nA) through the 8 Mohm left vg 10-16 mV above the
replica (0.8901 / 0.8755 / 0.8719 V against 0.8805 / 0.8738 / 0.8561 at tt / ss_hot / ff_cold); at 100
um2 vg = 0.8770 / 0.8680 / 0.8544 V against the replica's 0.8771 / 0.8713 / 0.8526, the previous block's
vg within 3.3 mV, for 11.7 / 13.2 / 10.7 nV/rtHz on vg at 100 kHz (10.6 / 11.5 / 10.1 at 400 um2) and
the same at 1 MHz (build/gb3/g5_*). The model runs above are at 400 um2 (v4); the tuning bench below ran
both.

## Tuning bench with the new bias (build/hand/g4_tuning_ff_cold, g5_tuning_*), against the CI run of dd4bd1a

| figure | tt (CI / v5) | ss_hot (CI / v5) | ff_cold (CI / v4 / v5) |
|---|---|---|---|
| cm_pull (<= 0.1667) | 0.204 / 0.217 | 0.155 / 0.190 | 0.248 / 0.269 / 0.270 |
| kvco_window spread (<= 1.353) | 1.349 / 1.356 | 1.422 / 1.774 | 1.358 / 1.401 / 1.368 |
| window, V | 0.429-0.771 / 0.421-0.779 | 0.444-0.696 / 0.429-0.711 | 0.399-0.861 / 0.371-0.889 / 0.383-0.877 |
| varactor_fcm_shift (< 1 LSB) | 0.611 / 0.669 | 0.531 / 0.631 | 0.654 / 0.876 / 0.789 |
| osc_stress (<= 1.65 V) | 1.473 / 1.478 | 1.353 / 1.365 | 1.554 / 1.582 / 1.613 |
| osc_low / osc_high, GHz | 3.655 / 4.524 both | 3.549 / 4.415 both | 3.781 / 4.641 (v5 3.779 / 4.641) |

The tuning curves themselves are the same within 1.1 MHz (ss_hot, bands 6-13 at 0.3-0.9 V: the same
Kvco to 2 MHz/V). What moves is the CM pull at the top bands, 5-8 % more (ss_hot band 0 at 0.3 V 15.3
to 16.5 MHz, tt 21.7 to 22.6, ff_cold 26.6 to 27.2), not at the bands in use, and through the pull term
the control window widens; at ss_hot the wider window takes in a low-Kvco point (139.9 MHz/V) and the
spread goes to 1.774. The cause was not isolated; vg's DC level is not it (v4 and v5 pull the same at
ff_cold with vg 18 mV apart). A likely one is that vg and vt no longer move with the core: the old vg
sat behind ~12 kohm and 2 pF (24 ns) and vt behind ~3 kohm, so after a code change they followed the
core's gate currents within the bench's read window; now both are stiff. Not run: the pull points with
a longer settle.

Stress at 125 C (vioquad.py stress, build/hand/g4_stress125_*; v4): 1.408 / 1.397 / 1.460 V (tt / ss /
ff silicon), against 1.406 / 1.393 / 1.463 in the CI run of dd4bd1a. Start-up of v5 at ss_hot: 0 fails,
0.500 V, 4.5 ns (build/hand/g5_startup_ss_hot).

## The model at ss_hot, and what was not run

- The model bench at ss_hot first stopped at its tank deck (v4, build/hand/g4_model_ss_hot) on
  "singular matrix: check node xvco.xcore.xca.1", met by ngspice's plain Newton pass before it stepped
  gmin, which benches/spice.py refuses, as in the note "vco: the start-up bench stopped at ff silicon,
  125 C (singular matrix at the header's vraw)". The same deck with `.options noopiter` ran all 32
  codes with no singular matrix (f2_tank_noop.log there). The F2 sweep's decks take the option in the
  change below. Rerun with v5 and the option (a copy of the tree with this note's block and bench
  changes, /work/gb5/build/g5_model_ss_hot, 3687 s): osc_fom -175.3 dB (CI run of dd4bd1a: -169.0),
  FOM at 100 kHz -174.2, jitter 0.753 ps (0.801), cal_accuracy 0.85 dB (0) with the kept code at 0
  against the lowest L(1 MHz) at 18, A_H2 peak 8, lowest L(100 kHz) 6; L(1 MHz) -115.9 to -116.8 and
  L(100 kHz) -92.9 to -94.6 dBc/Hz over the 32 codes; bandwidth 1.76-2.17 MHz, phase margin 51.4°.
  So at every corner with the follower bias, osc_fom, jitter and cal_accuracy meet their limits (tt and
  ff_cold at v4 sizes, ss_hot at v5), and the A_H2 peak and the lowest L(100 kHz) lie inside codes
  4-27 (16 / 8 / 22 and 15 / 6 / 27); the lowest L(1 MHz) lies at 28 / 18 / 29.
- Not run then: the loop bench at tt and ss_hot, the header bench, and the model at tt and ff_cold with v5's
  sizes (section "The runs of the adopted block").

The loop bench at ff_cold with v4 (build/hand/g4_loop_ff_cold, the bench as in CI): locked 0.422 us
after the release (preset k_rel -2), +15.0 ppm and 4.1 ps peak to peak in the judged window,
step_agreement 9.41 %, power 42.26 mW, against the CI run of dd4bd1a's 0.429 us (k_rel -1), +67.1 ppm,
13.6 ps, 3.32 % and 41.51 mW.

## The runs of the adopted block (commit 4e055c0, by hand 2026-12-22, build/hand, one thread a run)

Every bench that holds vco_gbias, at the three corners, on the committed block and bench changes:

| run | tt | ss_hot | ff_cold |
|---|---|---|---|
| model: osc_fom at the kept code (<= -172 dB) / FOM at 100 kHz | -177.2 / -175.3 | -175.3 / -174.2 | -179.1 / -176.2 |
| model: jitter (<= 1.5 ps) | 1.187 | 0.753 | 1.135 |
| model: kept code, cal_accuracy (<= 1 dB) | 5, **1.02** | 0, 0.85 | 7, **1.44** |
| model: A_H2 peak / lowest L(1 MHz) / lowest L(100 kHz), code | 16 / 23 / 16 | 8 / 18 / 6 | 24 / 26 / 26 |
| model: L(1 MHz) over the 32 codes, dBc/Hz | -118.0 to -119.7 | -115.9 to -116.8 | -119.9 to -122.7 |
| model: bandwidth, MHz / phase margin | 1.70-2.19 / 51.5 | 1.76-2.17 / 51.4 | 1.72-2.30 / 50.2 |
| loop: lock after release, error in the judged window | 0.422 us (k_rel +2), +40.5 ppm | 0.282 us (k_rel 0), -10.2 ppm | 0.474 us (k_rel -1), +82.6 ppm |
| loop: step_agreement (<= 20 %), power in lock | 17.08 %, 35.9 mW | 1.15 % | 6.20 % |
| header: L(1 MHz) from ct / at 125 C, ready, overshoot | -151.5 / -157.0, 2.40 us, 0.007 mV | -148.5 / -148.5, 2.74 us, 0.006 mV | -149.6 / -139.8, 2.00 us, 0.018 mV |
| stress at 125 C (<= 1.65 V) | 1.417 | 1.395 | 1.483 |
| start-up at -40 / 27 / 125 C: fails | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| pump: ref_spur (<= -42 dBc) | -46.1 | -48.3 | -44.1 |

The model's A_H2 peak and its lowest L(1 MHz) and L(100 kHz) now lie inside codes 4-27 at every corner
(7 / 10 / 2 codes apart at 1 MHz). The lowest L(1 MHz) moved from code 28 (v4) to 23 at tt: L(1 MHz) is
within 0.25 dB of its lowest over codes 16-31 there, so its lowest code moves with small changes. The
calibration's kept code is not the A_H2 peak: vpd at the picked gain spans 7.9 / 4.1 / 14.8 mV over
the codes against a DAC LSB of 7.9 / 7.4 / 8.7 mV, so the kept code follows the search (note
"Calibration on the transistor tables: one DAC step covers the top 6-31 CM codes"); with v4 it had
landed at 22 / 0 / 31, with v5 at 5 / 0 / 7, and cal_accuracy is missed at tt and ff_cold.
The tuning bench's figures are those of v5 above (cm_pull and the Kvco window worse than on the
previous bias).

## What goes with the block

- blocks/levels/vco.spice: `XGB ib_hdr vdd rdy vg vt vss vco_gbias` (the header's ready to the bias).
- benches/f2sweep.py: the bias-noise deck ties rdy to vdd (`xgb ib vdd vdd vg vt 0 vco_gbias`, filters
  on, as in lock), and its oscillator decks (transients, tank, F_CM) carry `.options noopiter`.

## The block (v5)

```spice
* vco_gbias: the oscillator pair's gate bias vg and tail bias vt from the ib_hdr line (not from vddo: R-2),
* held quiet from 1 kHz up: vg from a PMOS follower whose gate and bias are RC-filtered, vt through an RC.
* The running core sends a DC current out of its gates into vg (90-170 nA) and its tail's gate into vt
* (15-35 nA), so vg needs a driver and cannot sit behind a large R (note "The pair's gate and tail bias
* through RC filters with a bypass"); vt's current is small enough for 200 kohm.  rdy low (power-up, the
* header's window) closes a transmission gate across each filter resistor.
.subckt vco_gbias ib vdd rdy vg vt vss
* ib_hdr mirrored x2 (w 8u l 1u: 40 uA at tt) and folded through a PMOS diode
XN0 pd0 ib vss vss sg13_lv_nmos w=8u l=1u
XP0 pd0 pd0 vdd vdd sg13_lv_pmos w=16u l=1u
* vt: a diode of the tail's geometry at 40 uA, 1/265 of the core's tail (300u at L 0.25 um, ~10.6 mA at tt)
XP1 vts pd0 vdd vdd sg13_lv_pmos w=16u l=1u
XD1 vts vts vss vss sg13_lv_nmos w=1.13u l=0.25u
* the diode's 94 nV/rtHz at 100 kHz (its 0.28 um2 flicker) through 200 kohm rhigh (147 sq of 0.5 um) into
* ~52 pF, pole ~16 kHz: 14 nV/rtHz at 100 kHz, 3.5 at 1 MHz (tt); the tail's 35 nA leaves <= 7 mV of
* offset, reached with 10 us, i.e. <= 70 kHz/us of drift after start-up
XRT vts vt vss rhigh w=0.5u l=73.5u
* thick-oxide NMOS as the capacitor (3.1 fF/um2 at 0.6 V, no gate leakage; thin oxide leaks nA here)
XCT vss vt vss vss sg13_hv_nmos w=100u l=40u m=4
XCT2 vt vss cap_cmim w=36u l=36u
* replica of one half of the core's DC point, x1/265: pair device 320u/132 at L 0.13 um on a tail device
* 300u/265 at 0.25 um with its gate at vt, fed 4 x 34 uA, so vgs = Vgs(pair) + v(sr) tracks silicon and
* temperature (the replica tail just below saturation puts sr where the core's common source sits)
XP2 vgs pd0 vdd vdd sg13_lv_pmos w=13.6u l=1u m=5
XR2 sr vt vss vss sg13_lv_nmos w=1.13u l=0.25u m=4
XR1 vgs vgs sr vss sg13_lv_nmos w=2.42u l=0.13u m=4
* level shift down by one PMOS Vsg: XMR (bulk on its source) at 34 uA, the fifth 34 uA of XP2, into a sink
* of low current density (27.2/1 at 34 uA) that stays saturated at vin ~0.2 V
XMR vgs vin vin vgs sg13_lv_pmos w=50u l=0.5u
XP4 vnd pd0 vdd vdd sg13_lv_pmos w=13.6u l=1u
XND vnd vnd vss vss sg13_lv_nmos w=27.2u l=1u
XNR vin vnd vss vss sg13_lv_nmos w=27.2u l=1u
* vin carries the replica's own flicker (561 nV/rtHz at 100 kHz on the replica alone): 8 Mohm rhigh (5880 sq)
* and 20 pF MIM (115 x 115 um), pole ~1 kHz; vinf draws only the follower's gate leakage (~0.3-0.5 nA at
* 100 um2: vg within 3.3 mV of vgs; at 400 um2 it sat 2-16 mV above)
XRG vin vinf vss rhigh w=0.5u l=2940u
XCGF vinf vss cap_cmim w=115u l=115u
* the follower's current source takes pd0 through the same filter, to vdd: the ib line's and the mirrors'
* noise would reach vg as i_n / gm of the follower
XRP pd0 pdf vss rhigh w=0.5u l=2940u
XCPF pdf vdd cap_cmim w=115u l=115u
XP3 vg pdf vdd vdd sg13_lv_pmos w=13.6u l=1u m=4
* the follower: XMR x4 at 4 x 34 uA (same density, bulk on its source), so vg = vinf + Vsg = vgs; 100 um2
* (its flicker against its gate leakage), ~250 ohm out; it takes the gates' 90-170 nA in its 136 uA.
* 11.7 / 5.2 nV/rtHz on vg at 100 kHz / 1 MHz (tt)
XMF vg vinf vss vg sg13_lv_pmos w=50u l=0.5u m=4
* 2 pF MIM (36 x 36 um): vg quiet at f0 and 2 f0; the pair's gates see vg through 5 kohm
XCG vg vss cap_cmim w=36u l=36u
* bypass until rdy: small switches (1u/2u at 0.13 um); with them closed vt slews its 52 pF on 40 uA (<1 us)
XIRB rdyb rdy vdd vss sg13g2_inv_1
XBTN vts rdyb vt vss sg13_lv_nmos w=1u l=0.13u
XBTP vts rdy vt vdd sg13_lv_pmos w=2u l=0.13u
XBGN vin rdyb vinf vss sg13_lv_nmos w=1u l=0.13u
XBGP vin rdy vinf vdd sg13_lv_pmos w=2u l=0.13u
XBPN pd0 rdyb pdf vss sg13_lv_nmos w=1u l=0.13u
XBPP pd0 rdy pdf vdd sg13_lv_pmos w=2u l=0.13u
.ends vco_gbias
```
