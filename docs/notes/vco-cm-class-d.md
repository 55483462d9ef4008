# vco: the class-D core's CM bank -- range and f0 pull

Design review R4-1 and P3-2; architecture, "Oscillator and calibration". Design C's CM bank (blocks/vco_core.spice
as adopted) had two faults: A_H2 (the drains' common-mode second harmonic, which the calibration detects) rose
to code 31 at every corner, with no maximum inside codes 4-27, and the cells pulled f0 by 0.36 of a band's span
over codes 0-31 (screen; 0.574 on the tuning bench), against row cm_pull's 1/6. In blocks/vco_core.spice now:
A_H2's maximum lies at code 8 / 16 / 24 (ss_hot / tt / ff_cold, bands in use), and the tuning bench's
cm_pull_frac is 0.136 / 0.214 / 0.152: met at tt and ff_cold, not at ss_hot, where the bottom bands (27-31)
are over-compensated (section "Tuning bench").

Every figure is from runs by hand on 2026-12-22, folders under build/cmrange/ (not committed). Leaves other than
the core: copies taken at the start (build/cmrange/snap/, md5 in snap/MD5: coil 9ffa8de6, varactor 5e3e8220,
vco_header 0b45b9b8, vco_gbias f6085584, level vco 0b424f54). The varactor and the gate bias were being changed
by other work at the same time; no run here used those later files.

Screens (build/cmrange/screen.py, a by-hand check, not a sign-off bench): pass 1 of benches/f2sweep.py, every CM
code at vtune 0.6 V (2 ns to settle, 2 ns read: f, A_H2, power), then Kvco at CM 16 and a second run with f0
held by vtune (pass 2's reference run, 3 ns + 2 ns a code). "Held" A_H2 is the f2 sweep's observable; the
fixed-vtune pass gives the pull. The tuning bench (benches/tuning.py run_tuning) on a core file:
build/cmrange/tun.py.

## Measured first: design C, tt, DM 16, vtune 0.6 V (build/cmrange/base_tt)

- Pull: f falls as the code rises, 4.0904 -> 4.0512 GHz over codes 0-31 (39.2 MHz), the same per LSB for every
  bit (-1.23 / -1.29 / -1.31 / -1.31 / -1.32 MHz an LSB for bits 0..4). Kvco 192 MHz/V at the band.
- A_H2 held: 80.5 -> 90.7 mV, largest at code 31; at fixed vtune 81.7 -> 89.4 mV, also at 31.
- Tuning bench on design C (build/cmrange/tun_base_tt): cm_pull_frac **0.574** (band 1: 4481 / 4519 / 4484 /
  4447 MHz at CM 16 / 0 / 15 / 31). Clean bands show the pull grows toward the top of the range: 61 MHz over
  codes 0-31 on band 4 (span 119 MHz, 0.51), 34 on band 16 (0.33), 17 on band 31 (0.21).

The class-D weights, from ideal switched drain-to-drain caps s C_j added to each cell, present while its bit is
off (a switch model, screens ideal14_tt, ideal28_tt): s = 0.14 turned the pull to +40.0 MHz, s = 0.28 to
+115.9 MHz, linear, null at s = 0.069. So an off cell must leave 0.57 C_j drain to drain (not P3-2's 0.64); 1 fF drain to drain moves f0 by -0.90 MHz and 1 fF single-ended by
-0.52 MHz (from the f0 moves of these screens and se178_dd96_tt): a drain-to-drain fF is worth 1.73
single-ended fF on this class-D drain, 2 in small signal. With a single switch to ground behind two caps no
passive sizing helps: more capacitance on nc_j lowers the pull and the cell's CM step in the same ratio,
(2 - 1.73)/2.

## Attempts on the f0 share

| # | share | run | pull over codes 0-31, vtune 0.6 V, tt DM 16 | why not kept |
|---|---|---|---|---|
| 1 | a drain-to-drain share (MIM la-pa_j, lb-pb_j, a series NMOS pa_j-pb_j) switched on while the bit is off, its gate from a CMOS inverter on ct (vddo 0.53 V); pa/pb by rhigh to vss (sh1), then by NMOS pull-downs on the inverted gate (sh2) | sh1_tt, sh2_tt, diag_sh2 | -16 MHz (sh1, C_x 10 fF an LSB); sh2 (17 fF) +0.32 MHz a code from code 10 up | the inverter's PMOS has Vsg = vddo, at threshold: its output took ~45 ns to rise (diag_sh2, hn4 0 -> 0.52 V), and rhigh on pa/pb 20 ns; the reads follow the lag (codes 0-9 off by up to 27 MHz) |
| 2 | as 1, the inverter's pull-up a resistor from ct (90 kohm an LSB) (sh3a-c); then from a peak-rectified node vpk off the drains (sh4) | sh3a_tt..sh3c_tt, sh4_tt, diag_sh4 | settled flat within ~2 MHz, but +12 MHz at 16 (15 -> 16), +5 at 8 and +6 at 24 read 2-4 ns after the code change | too slow at every bit change that switches a share on (the switch at Vgs ~0.5 V sits near threshold; vpk only 0.5-0.65 V); and lossy: at code 1 the on shares cost +1.0 mW and 3.6 % of swing (sh3a), which tilts A_H2 up the codes |
| 3 (kept) | a single-ended share driven by cm_j itself: per bit, two NMOS with the gate on a drain and source/drain on cm_j. While cm_j is low each inverts in the half cycle its drain swings high, a cap on that drain; with cm_j high the channel never forms | mv4_tt (C's fixed caps), c1-c3, fin2_* | design C with 4/0.13 um an LSB: 3.4 MHz (-0.12 MHz an LSB); final: 3.1 MHz | kept: no inversion needed, cm_j's own edges, settled within the 2 ns of the screen at every bit |

Why the share is single-ended and still neutral: only the off cell's effective capacitance has to match the on
cell's. The MOS share adds, while the bit is off, what the off cell lacks (~2.4 fF an LSB of single-ended-
equivalent at tt on design C), at the price of ~10 % of the cell's CM step (it stays in the off state), which the
x1.3 below covers.

## The CM range and the final sizes

The hump of A_H2 (f0 held) is broad (1-4 % over the range), and its maximum moves with the corner: at the same
sizes the three corners' maxima spanned codes 4-28 with release 0.2's x1.78 cells (c2_*: ss_hot DM 12 / tt / ff_cold
at 4 / 18 / 28; F_CM/2 f0 moves ~+-5 % with the MIM's +-10 % and the band). The cells were scaled x1.3 (LSB 26 fF a
drain), which squeezes that spread into fewer codes, and the fixed caps trimmed around it:

| | design C | final (blocks/vco_core.spice) |
|---|---|---|
| fixed single-ended a drain | 0.18 pF (11 um square) | 0.20 pF (11.52 um) |
| fixed drain to drain | 0.33 pF (14.9 um) | 0.10 pF (8.11 um) |
| CM LSB cap a drain / switch | 20 fF (3.6 x 3.6 um) / 9 um | 26 fF (3.6 x 4.68 um) / 11.7 um |
| f0 share per LSB a drain | none | NMOS 5.85/0.13 um, gate on the drain, S/D on cm_j |

Screens of the final core (build/cmrange/fin2_*, core md5 483311ca before its comments were finished; devices
unchanged since):

| corner, band | f at CM 16 (GHz) | Kvco (MHz/V) | pull over codes 0-31, vtune 0.6 V (MHz) | per LSB bits 0..4 (MHz) | A_H2 held: codes 4 / 16 / 27 (mV) | A_H2 maximum (held / fixed vtune) | P at CM 16 (mW) |
|---|---|---|---|---|---|---|---|
| tt, DM 16 | 4.0705 | 185 | 3.1 (f31 - f0 -3.0) | +0.02 -0.09 -0.09 -0.11 -0.12 | 90.3 / 91.8 / 91.3 | 16 / 17 | 16.9 |
| ss_hot, DM 12 | 4.0770 | 182 | 1.4 (-0.9) | +0.07 0.00 -0.02 -0.03 -0.04 | 62.6 / 62.3 / 60.7 | 8 / 6 | 15.7 |
| ff_cold, DM 21 | 4.0609 | 179 | 6.8 (+6.8) | +0.32 +0.25 +0.22 +0.21 +0.20 | 108.7 / 110.6 / 110.7 | 24 / 26 | 18.3 |

(The bands in use at vtune ~0.6 V are now DM 12 at ss_hot (4.077 GHz; DM 11 gave 4.103 with c1) and DM 21 at
ff_cold; DM 16 at tt.) Design C at tt for comparison: pull 39.2 MHz, A_H2 maximum at 31, 17.1 mW.

MIM +-10 % at tt (kit's cap_bcs / cap_typ / cap_wcs in the corner header, tt silicon, DM 16):

| MIM | band, f at CM 16 | A_H2 maximum, f0 held (parabola vertex) | A_H2 codes 4 / 16 / 27 (mV) | run |
|---|---|---|---|---|
| -10 % | DM 16, 4.205 GHz | 16 (16.1) | 95.0 / 95.9 / 95.2 | mim_m10_tt |
| 0 | DM 16, 4.0705 GHz | 16 (18.9) | 90.3 / 91.8 / 91.3 | fin2_tt |
| +10 % | DM 16, 3.950 GHz | 20 (21.0) | 85.5 / 87.4 / 87.3 | mim_p10_tt |
| -10 % | DM 21, 4.093 GHz | 24 (22.5) | 86.0 / 87.6 / 87.6 | mim_m10_tt21 |
| +10 % | DM 12, 4.050 GHz | 16 (15.9) | 91.2 / 92.4 / 91.4 | mim_p10_tt12 |

On a fixed band the MIM's +-10 % moves the maximum by 0 / +4 codes (f0 and F_CM scale together; the devices'
share does not). On the band near 4.07 GHz that band search would pick (DM 21-22 at -10 %, DM 11-12 at +10 %;
the runs took DM 21 and 12, 23 and 20 MHz from 4.07 GHz) the maximum moves to 24 and stays at 16: the MIM's
share of the corners' spread is ~8 codes at tt silicon; ss_hot's 8 (MIM +10 %, ss, 125 C) comes mostly from
the silicon and temperature (the CM switches' higher Ron tilts A_H2 down the codes there).

## Tuning bench (benches/tuning.py run_tuning on the final core)
Leaves from build/cmrange/snap/ (above), the core from blocks/vco_core.spice (devices as now);
build/cmrange/tun_fin2_{tt,ss_hot,ff_cold} (tuning_result.txt), design C at tt in tun_base_tt.

| corner | cm_pull_frac (band) | pull in MHz, span | bands in use, worst frac among them | fmin / fmax GHz | overlap_min | Kvco MHz/V (spread) | window V | fcm_shift_lsb | vstress V (where) |
|---|---|---|---|---|---|---|---|---|---|
| tt, design C | **0.574** (1) | 71.7 of 124.9 | 13-19 | 3.696 / 4.525 | 0.511 | -33.7..439 (-13.0) | 0.325-0.875 | 0.577 | 1.579 |
| tt | **0.136** (31) | 10.9 of 79.8 | 13-19, 0.036 | 3.705 / 4.543 | 0.723 | 147-219 (1.49) | 0.483-0.717 | 0.106 | 1.591 (varactor gcb) |
| ss_hot | **0.214** (31) | 16.1 of 75.1 | 9-15, 0.042 | 3.593 / 4.464 | 0.687 | 172-237 (1.38) | 0.441-0.699 | 0.198 | 1.523 (varactor gca) |
| ff_cold | **0.152** (31) | 12.8 of 83.9 | 17-24, 0.092 | 3.822 / 4.622 | 0.754 | 139-192 (1.38) | 0.462-0.798 | 0.140 | **1.659** (varactor gba, DM 2, vtune 0.9 V) |

Row cm_pull (<= 0.1667) holds at tt and ff_cold and misses at ss_hot. The residual pull now changes sign
across the bands: over codes 0-31 at vtune 0.6 V, band 4 falls by 10.4 / 8.3 / 0.9 MHz (tt / ss_hot / ff_cold) and
band 31 rises by 10.9 / 16.1 / 12.8 MHz; ss_hot's bands 27-31 are over 1/6 (0.171-0.214), every band in use is
under 0.1. The cells' own pull falls faster with the band than the share's compensation: on design C at tt it was
61 / 34 / 17 MHz on bands 4 / 16 / 31 (tun_base_tt), a deficit that shrinks with the band's capacitance, while
the MOS share is a fixed capacitance on the drain, sized at the bands in use. So the top bands are under-, the
bottom bands over-compensated. A smaller share moves both ends: with 5.0 instead of 5.85 um an LSB (the fixed
caps unchanged, f0 ~15 MHz higher), ss_hot band 31 gave +10.6 MHz over codes 0-31 against +15.1 MHz in
fixed-vtune screens (s50_ss31 against fin2_ss31), and the tuning bench at ss_hot (build/cmrange/tun_s50_ss_hot)
read cm_pull_frac **0.192**, now at band 1 (bands 1 / 2 / 3 / 31 / 4: 0.192 / 0.177 / 0.157 / 0.152 / 0.151).
Between 5.0 and 5.85 um the top and the bottom bands trade places near 0.17-0.19: no fixed share meets 1/6 on
all 32 bands at ss_hot. What would: a share whose effect falls with the band as the cells' deficit does (e.g.
part of it drain to drain, as the ideal share of the screens was, whose weight follows the class-D weight),
or a row read on the bands in use (at most 0.036 / 0.042 / 0.092 there). Not tried here.

The large cm_pull_frac of design C on the bench (0.574 against the screen's 0.36) is not all CM pull: band 16's
first codes read 4047.5 / 4065.5 / 4075.7 / 4080.0 MHz (codes 0-3, 1-5.5 ns after the DM switch 15 -> 16),
and band 0 rose 44 MHz over codes 0-6 after the 31 -> 0 wrap; with the share in place these transients are
3-15 MHz (band 0 at ff_cold: 14.9 MHz over 0-31, 2.8 MHz over 8-31). The other rows also read sanely now
(design C's Kvco spread -13.0 came from a negative segment).

vstress at ff_cold (1.659 V) is at the varactor's slice-B gate, as on design C (1.678 V at ff -40 C): the
varactor of the snapshot, not the one being changed in blocks/ at the same time.

## Not run
- The f2 sweep (noise, flicker, FOM) on the final core; the start-up bench; the stress bench. The new pair
  la-cm_j (the share's gate to source/drain) is not in tuning.py's stress list: it is at most the drain's peak
  with cm_j low (design C: 1.38 V at ff_cold; the swing here is ~1 % above C's at tt) and vdd with the drain at
  ground.
- Other bands than the ones named, and the A_H2 maximum on them (the tuning bench's pull covers bands 0-31).
- The cm_j lines' 2 f0 current in silicon: the benches drive cm_j from ideal sources; the calibration logic's
  drivers need a low impedance at 8 GHz on these lines (a local MIM to vss), not sized here.
- Mismatch; temperatures other than the three corners.
