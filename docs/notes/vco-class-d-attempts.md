# vco: a class-D core on a coupled coil (k 0.3) -- three designs, measured with flicker; the tail core stays

Design review R3-2, P3-1..P3-4; architecture, "Oscillator and calibration". Every figure below is from a
run by hand on 2026-12-22 in a separate working copy of the project (release 0.2 close-out, part 2); run
folders under build/classd/ of that copy (not committed). The designs' files are kept here in
docs/notes/class-d/ (not in blocks/: none is a cell of the sign-off); the bench changes and by-hand check
scripts that ran them (last section) stayed in that copy. Cells: the candidate's coil, core,
header and gate bias from docs/notes/class-d/ (picked by $VIOQUAD_ALT in that copy, see "Bench changes"),
release 0.2's varactor and DM bank. f2 sweep = benches/f2sweep.py (method in its docstring), CM codes
4, 10, 16, 22, 27, f0 held by vtune, vddo's noise counted through the header runs, in the band nearest
4.07 GHz (DM 16 tt, 11 ss_hot, 21 ff_cold).

## The three designs

All three share the coil and the pair:
- Coil (docs/notes/class-d/coil_k3.spice): two coupled halves of 0.27 nH, k 0.3 (K element), L_diff 0.70 nH, so
  the DM sees 0.351 nH a side and the CM 0.189 nH + 2 x 15 pH a drain; losses set so that the
  differential coil has Q = {qcoil} at 4 GHz (checked by AC: L_diff 0.70 nH, Q 11.0 at 4 GHz, CM
  0.219 nH a drain, build/classd/coilchk). Geometry it stands for: 2 turns, octagonal, ~140 um outer
  diameter, 10 um wide, 6 um spacing, TopMetal2, tap beside the ports; k 0.3 is a segment estimate, not an
  EM solve. C_se/C_d = L(1+k)/(4(L(1-k) + 2 L_ct)) = 0.40.
- Pair: 500/0.13 um a side, grounded sources, no tail. Kit sweep (build/classd/kit, Vds 10 mV): Ron*W
  635 / 808 / 567 ohm.um at Vgs 1.2 V and 528 / 664 / 482 at 1.4 V (tt / ss 125 C / ff -40 C); Cdd 0.48-0.93,
  Cgg 0.82-1.69 fF/um over the bias, in line with the review's 3.0 fF/um a drain over a cycle. Ron/(w L(1+k))
  ~ 0.12-0.16.
- CM bank: release 0.2's cells scaled x1.78 with C_se (LSB 20 fF a drain, switch 9 um an LSB); off-state share
  left at 1/2 (P3-2 measured, not fixed). DM bank as in release 0.2. No fixed 693 fF: the pair's
  drain-to-drain share takes its place; small fixed MIMs trim f0 and the A_H2 maximum (screens below).
- Header: release 0.2's with the divider at 0.44 vdd (XRT 22.2 um): vddo 0.50 V at 1.14 V, 0.53 V at tt
  (measured: 0.504 V at the DC point at ss -40 C, 0.529 V oscillating at tt), 0.55 V at 1.26 V (computed)
  (docs/notes/class-d/vco_header_44.spice).

| | A | B | C |
|---|---|---|---|
| gates | tied to the other drain (DC cross-coupled): vddo is the bias | AC-coupled (2.0 pF) from the other drain, 5.2 kohm to vg | as B |
| gate bias vg | none (no vco_gbias in the level) | diode 2/0.13 um at 40 uA behind 2 Mohm / 20 pF: 0.60 V tt, 0.68 ss -40 C, 0.49 ff 125 C | diode 4/0.13 um: 0.52 V tt, 0.61 ss -40 C, 0.42 ff 125 C |
| fixed caps a drain | 0.37 pF to ground, 90 fF drain to drain | 0.18 pF to ground, 0.33 pF drain to drain | as B |
| files | coil_k3, vco_core_cd_A, vco_header_44, vco_cd_A (level) | coil_k3, vco_core_cd_B, vco_gbias_cd, vco_header_44, vco_cd_B | coil_k3, vco_core_cd_B, vco_gbias_cd_C, vco_header_44, vco_cd_B |

## Results

FOM = L - 20 log10(f0/f_off) + 10 log10(P/1 mW), P the whole supply power from vdd (core, header, gate
bias, the 20 uA line). L with flicker: white part from the kicks + sum K^2 S_v/(2 f^2) over the pair's gates,
the gate bias network (B, C) and vddo (the header's spectrum). "Best" = code of the lowest L(100 kHz).
K in MHz/V: one gate (g1) / both gates (vg) / vddo.

| design | corner, DM | run | f0 GHz | P mW | A_H2 mV over codes 4/10/16/22/27 (peak) | best code (100k) | L(100k) / L(1M) dBc/Hz at best | L(100k) without bias net | K g1 / vg / vddo MHz/V at best | FOM 100k / 1M at best | lowest L(1M) code, FOM 1M | at the A_H2 peak: L(100k), over best; FOM 100k / 1M | peak voltage steady / whole record |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | tt, 16 | build/classd/A/f2_tt | 4.058-4.068 | 17.0-17.0 | 102.3/104.2/105.8/106.4/106.7 (27) | 4 | -103.5 / -126.6 | -103.5 | -83 / -165 / -118 | -183.4 / -186.5 | 4, -186.5 | -97.3, +6.2 dB; -177.2 / -183.7 | 1.29 / 1.29 V |
| A | ss_hot, 11 | build/classd/A/f2_ss_hot | 4.114-4.121 | 14.8-14.8 | 51.4/54.8/56.5/57.1/57.2 (27) | 4 | -99.9 / -123.5 | -99.9 | -107 / -202 / -156 | -180.5 / -184.1 | 4, -184.1 | -93.0, +6.9 dB; -173.6 / -179.9 | 1.12 / 1.12 V |
| A | ff_cold, 21 | build/classd/A/f2_ff_cold | 4.024-4.036 | 19.4-19.5 | 151.1/151.8/152.7/153.7/153.9 (27) | 10 | -105.6 / -128.7 | -105.6 | -58 / -144 / -110 | -184.8 / -187.9 | 10, -187.9 | -100.5, +5.1 dB; -179.8 / -186.5 | 1.44 / 1.58 V |
| B | tt, 16 | build/classd/B/f2_tt | 4.065-4.076 | 19.0-19.2 | 131.8/137.4/140.1/141.0/141.1 (27) | 10 | -106.6 / -127.0 | -106.7 | 10 / 16 / 36 | -186.0 / -186.4 | 22, -186.9 | -100.2, +6.4 dB; -179.6 / -186.7 | 1.35 / 1.75 V |
| B | ss_hot, 11 | build/classd/B/f2_ss_hot | 4.066-4.078 | 18.0-18.2 | 109.0/111.6/114.0/114.6/114.4 (22) | 10 | -103.7 / -124.5 | -104.0 | -16 / -31 / 41 | -183.3 / -184.1 | 16, -184.2 | -98.5, +5.2 dB; -178.1 / -184.1 | 1.25 / 1.54 V |
| B | ff_cold, 21 | build/classd/B/f2_ff_cold | 4.079-4.090 | 20.2-20.5 | 150.7/155.5/157.2/158.2/158.8 (27) | 10 | -108.8 / -129.0 | -108.9 | -6 / 8 / 13 | -187.9 / -188.1 | 16, -188.6 | -102.2, +6.6 dB; -181.4 / -188.5 | 1.46 / 1.89 V |
| C | tt, 16 | build/classd/C/f2_tt | 4.068-4.074 | 17.0-17.2 | 79.5/83.1/85.2/86.5/87.4 (27) | 16 | -106.7 / -127.2 | -107.1 | 6 / 27 / 29 | -186.6 / -187.1 | 27, -187.2 | -102.6, +4.1 dB; -182.5 / -187.2 | 1.25 / 1.25 V |
| C | ss_hot, 11 | build/classd/C/f2_ss_hot | 4.076-4.081 | 15.6-15.8 | 54.6/57.0/58.3/58.9/59.1 (27) | 16 | -103.8 / -124.6 | -104.2 | -18 / -37 / 39 | -184.1 / -184.9 | 22, -184.9 | -98.6, +5.3 dB; -178.8 / -184.8 | 1.12 / 1.12 V |
| C | ff_cold, 21 | build/classd/C/f2_ff_cold | 4.080-4.087 | 18.3-18.6 | 98.0/101.6/103.7/105.4/106.5 (27) | 22 | -108.2 / -129.2 | -108.9 | -16 / -28 / 30 | -187.8 / -188.8 | 27, -188.9 | -105.0, +3.3 dB; -184.6 / -188.9 | 1.36 / 1.38 V |

Start-up (benches/startup.py one point a deck, benches/checks/classd_su.py: DM 0, 4, ..., 28, 31 at vtune 0.3 and 0.9 V,
CM 16, from a 20 fC kick; corner silicon with vdd 1.14 / 1.2 / 1.26 V) and stress:

| design | start-up | stress |
|---|---|---|
| A | ss -40 C, 1.14 V: **16 of 18 points fail** (DM 0 starts at 1.02 V; DM 4-12 still growing at 30 ns; DM 16 and above die), build/classd/A/su_ss_m40c | 1.29 / 1.12 / 1.44 V steady (tt / ss_hot / ff_cold), 1.58 V at ff_cold in the start from the DC point (drain to ground, f2 records) |
| B | ss -40 C: 0 of 18 fail, smallest swing 1.19 V, t90 <= 2.5 ns (B/su_ss_m40); ff 125 C: 0 fail, 1.35 V, 2.5 ns (B/su_ff_125). Other temperatures not run | steady 1.35 / 1.25 / 1.46 V (tt / ss_hot / ff_cold), but **1.75 / 1.54 / 1.89 V** drain to ground in the first ~30 ns of each f2 record: the start from the DC point, where vg 0.60 V draws a large DC current, vddo sags, then overshoots +0.13 V (0.66 V at tt) when the core starts and draws less (B/scr2_tt); stress bench (tuning.py run_stress with the pair's gates added) at ff 125 C: **vstress 1.793 V** at the varactor's slice-B gate 3.7 ns into the run (the same start overshoot), over 1.65 V (B/stress_ff_125) |
| C | 0 fails at all nine silicon/temperature points (tt, ss, ff at -40, 27, 125 C); smallest swing 0.98 V (ss 125 C), longest t90 8.5 ns (ss 125 C) (C/su_*) | steady and whole record 1.25 / 1.12 / 1.38 V (no start overshoot); stress bench (tuning.py run_stress with the pair's gates added): ff 125 C vstress 1.616 V, ff -40 C **1.678 V**, both at the varactor's slice-B gate to ground (slice C 1.656 V at -40 C; DM 0, vtune 0.9 V), over 1.65 V at -40 C; the core's own terminals at most 1.53 V (drains) and 1.43 V (gate to drain) (C/stress_ff_125, C/stress_ff_cold) |

Bands of C (from the start-up records, CM 16): DM 0 / DM 31 at vtune 0.3-0.9 V: tt 4.45-4.58 / 3.69-3.78 GHz,
ss 125 C 4.34-4.47 / 3.56-3.63, ff 125 C 4.57-4.70 / 3.83-3.92, ff -40 C 4.56-4.70 / 3.83-3.92: 4.00-4.15
GHz is inside at every corner (the tuning bench's rows were not run).

CM cells' f0 pull (P3-2), tt, DM 16, vtune 0.6 V, codes 0-31 (screens): A 54 MHz (A/scr2_tt), B 66 MHz
(B/scr2_tt), C 37 MHz (C/scr_tt), against a band span of ~104 MHz (C, DM 16, 0.3-0.9 V): 0.36 of the span
for C, over the 1/6 of row cm_pull. The cells' off-state share was left at 1/2; not fixed here.


Plot: plots/classd_C_f2.png (design C at the three corners: A_H2, L(100 kHz) with and without the
bias network, L(1 MHz) against the code; drawn with f2sweep.plot from the runs above; committed as a record of the attempt).

Reference, the tail core (CI run of 1381908, kept code): white FOM at 1 MHz -180.2 / -176.5 / -182.2 dB
(tt / ss_hot / ff_cold); its own flicker (without the gate-bias network) adds 0.3-1 dB at 100 kHz, so its FOM
at 100 kHz without the bias network is about -179.9..-179.2 / -176.2..-175.5 / -181.9..-181.2.

## Analysis

**Against the tail core on FOM.** At its best code every class-D design beats the tail core by 2.9-8.6 dB at
both offsets at every corner it was run at (all three corners for each), with flicker and vddo's
noise counted and, for B and C, their own gate-bias network counted too (the tail core's reference leaves
its network out). The gain is the swing: 1.10-1.45 V differential against 0.58-1.01 V on the tail core, for
14.8-20.5 mW against 12-16 mW, and a white L(1 MHz) of -123.9..-129.7 dBc/Hz. Even at the code the calibration
would keep (the A_H2 maximum, here the top code 27 or 22), C beats the tail core at 100 kHz by 2.6-3.3 (tt),
2.6-3.3 (ss_hot) and 2.7-3.4 dB (ff_cold), and at 1 MHz by 6.7-8.3 dB; B ties it at 100 kHz at tt
(-179.6) and ff_cold (-181.4). A loses at its A_H2 code at tt, ss_hot and ff_cold (-177.2, -173.6, -179.8 at 100 kHz).

**A (tied gates) loses on start-up and flicker.** vddo is both supply and bias: at ss -40 C, 1.14 V
(vddo 0.50 V) the pair's Vgs at DC is 0.50 V and 16 of 18 points do not start (P3-4 foresaw it at
0.45-0.475 V; 0.50 V is not enough). Its slow-source sensitivities are large and have no zero in the range:
K_vddo -118..-321 MHz/V (tt), -156..-434 (ss_hot), -107..-234 (ff_cold), one gate's K -58..-232; with the header's 4.4-6.1 nV/rtHz on ct
at 100 kHz (1.6-2.8 at 1 MHz; the sweep's header noise deck, A/f2_*/header) vddo alone is -108 dBc/Hz at 100 kHz at the best code (tt, code 4), as
large as the white part (-107.4), and L is lowest at the bottom end of the range (code 4; 10 at ff_cold), 5.1-6.9 dB
below the A_H2 code. A would need a higher vddo for start-up (how much was not measured; its drains rise with it, 1.29 V
at tt now) and a header several times quieter at 100 kHz, or the gates off vddo: design B.

**B and C (AC-coupled gates on their own bias).** The gates' DC point no longer hangs on vddo: K_vddo is +13..+63
MHz/V (against -380 foreseen in P3-4 for tied gates), and vddo's term is 9-19 dB under the white part at
100 kHz at the best code. One gate's K crosses zero inside the range: near codes 7-12 with vg 0.60 V (B) and 12-19 with
vg 0.52 V (C) (interpolated between the swept codes over the three corners); the 1/f^3 corner at the best
code is 18-51 kHz. The zero moves with vg (a lower gate bias moves
it toward more single-ended capacitance): the flicker optimum is set by the gates' DC bias against the CM
capacitance, and it is not where A_H2 peaks. C beats B everywhere it matters: 2 mW less, no start
overshoot (a lower DC current at the operating point), a smaller CM pull (37 against 66 MHz), K's zero
mid-range, and it starts at all nine silicon/temperature points.

**Why none passes the adoption test: A_H2.** In no design does A_H2 have a usable interior peak in codes
4-27: it rises by 4-11 % over the range and is largest at code 27 (at 22 in B at ss_hot, 0.2 % over code 27).
The CM resonance is loaded by the on switch: each drain sits on ~1-1.5 ohm for half of every cycle, so the
CM tank's Q is low and A_H2 moves only a few per cent over +-7.5 % of F_CM (the screens: 103-109 mV over
the codes for 0 to 1.1 pF of single-ended trim, A at tt). A calibration that keeps the A_H2 maximum lands
3.3-6.9 dB above the lowest L(100 kHz) over codes 4-27 (C: 4.1 / 5.3 / 3.3 dB at tt / ss_hot / ff_cold;
6.4 / 7.6 / 6.1 dB over 0-31), not within 1 dB.
At that code most of the excess is C's own gate-bias filter (2 Mohm / 20 pF, 6.9-7.3 nV/rtHz on vg at
100 kHz through K_vg ~ -80..-180 MHz/V): recomputed from C's sweeps with a 10 Mohm / 40 pF filter's
spectrum (bias_noise on that leaf: 1.5-1.6 nV/rtHz at 100 kHz; every K and other source as measured,
build/classd/C/quiet), the A_H2 code lands 1.2 / 2.0 / 0.6 dB above the lowest L(100 kHz), and C's FOM at
that code becomes -185.7 / -182.5 / -187.8 dB at 100 kHz. That is a computation on measured K's, not a run
of a fourth design.

C over the whole range (f2 sweeps, codes 0, 4, ..., 28, 31; build/classd/C/f2_tt9, f2_ss_hot9, f2_ff_cold9):
A_H2 rises monotonically to code 31 at every corner, with no maximum (77.5 -> 87.9 mV tt, 53.1 -> 59.2
ss_hot, 96.1 -> 107.3 ff_cold). L(100 kHz) is lowest at code 20 (tt, -106.9 dBc/Hz), 12 (ss_hot, -104.3) and
20 (ff_cold, -108.8), where one gate's K crosses zero; at code 31, where a calibration on the A_H2 maximum
would land, it is 6.4 / 7.6 / 6.1 dB higher. Even there C's FOM at 100 kHz (-180.3 / -177.0 / -182.3 dB)
is 0.4-1.5 dB better than the tail core's estimate, and at 1 MHz (-187.1 / -184.5 / -188.9) 6.7-8.0 dB
better. (Code 16 read again at tt: L(100 kHz) -106.67 against -106.70 in the five-code run, one gate's K
2.1 against 6.2 MHz/V: the bench's repeatability.)

Re-centring does not bring them together. A K screen of C with its CM range moved ~6 codes toward more
single-ended capacitance (0.30 pF instead of 0.18 pF to ground, 0.27 instead of 0.33 pF drain to drain;
pass 1 and the vg and vddo steps of the f2 sweep only, tt, DM 16, build/classd/var/Cup/k_tt): A_H2 83.0 /
85.7 / 87.7 / 88.9 / 89.3 mV at codes 4 / 10 / 16 / 22 / 27, still largest at 27, while K_vg's zero moved
from ~17 to ~11 (92 / 16 / -46 / -135 / -190 MHz/V). The A_H2 maximum sits ~15 codes or more
(>= ~0.3 pF of C_se) above the gates' K zero whatever the centring; the gate bias moves the zero
(B at vg 0.60 V: ~7-12; C at 0.52 V: ~12-19; the K screen that chose C's vg,
build/classd/var/Bv4/k_tt, is the same circuit as C and gave the same K's).

## What would be needed
- A calibration observable other than A_H2, or a core where the two coincide: the flicker optimum is the
  zero of the gates' K, which the gate bias moves (B -> C: ~6 codes for -80 mV); the A_H2 maximum barely
  exists. Either a detector that reads K (a small vg step and the loop's vtune or the divider count
  before and after, keeping the code where f0 moves least) or a fixed code per band from the sweep.
- A quiet gate bias: the 2 Mohm / 20 pF filter is the largest slow source away from K's zero; 10 Mohm /
  40 pF brings the A_H2 code within 0.6-2.0 dB; it needs a precharge at enable (tau 40 us for 2 Mohm / 20 pF, 400 us for 10 Mohm / 40 pF), which this
  design does not have: in tuning.py's 70 ns power-up runs vg is still near 0 V and the core does not start
  (B/pu_ff_cold: 1.31 V largest, no oscillation).
- The CM cells' off-state share (P3-2): the pull is 24-46 MHz over codes 4-27 (f2 pass 1, vtune 0.6 V) and
  37-66 MHz over 0-31 at tt (screens), 0.36 of a band's span for C.
- The varactor's slice-B and slice-C gate taps (0.70 and 0.90 vdd) or couplings lowered for the class-D
  drain swing: 1.68 / 1.66 V at ff -40 C with C.
- Confirm k ~ 0.3 for the 140 um two-turn coil by EM; the band plan, tuning rows (osc_high, band_overlap,
  cm_pull) and the model bench on the class-D core.

## Verdict per design
- A (tied gates, vddo 0.44 vdd): rejected. Does not start at ss -40 C; its flicker through vddo and the
  gates has no zero in the range; FOM wins only near the range's low end (codes 4-10).
- B (AC-coupled gates, vg 0.60 V): FOM wins at every corner at its best code (by 6.0-7.8 dB at 100 kHz), starts
  at ss -40 C and ff 125 C, but overshoots to 1.54-1.89 V when started from the DC point (1.79 V in the stress
  bench at ff 125 C: fails the 1.65 V rating), and A_H2 gives no
  calibration within 1 dB (5.2-6.6 dB). Superseded by C.
- C (as B, vg 0.52 V): the best of the three. FOM better than the tail core at 100 kHz and 1 MHz at every
  corner, at its best code (by 5.9-8.6 dB at 100 kHz, 6.6-8.4 dB at 1 MHz) and at the A_H2 code (by 2.6-3.4 dB at
  100 kHz); starts at all nine silicon/temperature points; the core's own devices stay <= 1.53 V, but
  release 0.2's varactor, sized for the tail core's swing, reaches 1.68 V at its slice-B gate at ff -40 C
  (its taps or couplings need lowering for the class-D swing). On the adoption test it fails
  the calibration clause: A_H2 has no interior peak in codes 4-27 (nor in 0-31) and a calibration on its
  maximum would land 3.3-5.3 dB (codes 4-27) or 6.1-7.6 dB (codes 0-31) above the lowest L(100 kHz). By the rule in the architecture (three recorded designs cannot),
  the tail core stays for now. C wins the FOM clause (at both offsets, every corner, even at the code an
  A_H2 calibration keeps) and the start-up clause; it is the candidate once the calibration reads the
  flicker optimum (a quieter gate bias alone brings the A_H2 code to 0.6-2.0 dB of it, computed, not
  run), the varactor's taps are lowered for its swing and the CM cells are made f0-neutral.

## Not run
- A's start-up beyond ss -40 C, and its stress bench; B's start-up at tt and at -40/27/125 C beyond ss -40 C and ff
  125 C; B and C power-up stress with vg precharged; all 32 codes in any f2 sweep (5 codes: 4, 10, 16, 22, 27, and C at 9 codes 0-31);
  other bands than the one nearest 4.07 GHz; the tuning bench (band plan, Kvco rows, cm_pull row) and the
  model/loop benches on any class-D design; the stress bench at 125 C on tt and ss silicon and for B at ff
  -40 C; mismatch; an EM check of the coil's k.

## Bench changes made for these runs (in that copy only, not committed)
- benches/spice.py: `$VIOQUAD_ALT` names a folder of alternative leaves and levels (`leaf()`, `level()`);
  `netlist()` and the vco level of f2sweep.py, header.py, startup.py and tuning.py's decks take the
  alternative when it has one. Without the variable nothing changes.
- benches/f2sweep.py: the pair's noise table runs to Vgs 1.6 V (was 1.2 V; a class-D gate peaks at 1.2-1.45 V,
  and the table clipped there); with no gate-bias leaf in the level (design A) the bias network's noise is
  zero instead of vco_gbias's.
- Start-up: benches/checks/classd_su.py runs benches/startup.py one point a deck. The bench's single deck solves each
  point's operating point after the previous point's transient; with design A at ss -40 C that failed
  ("timestep too small", build/classd/A/su_ss_m40) or, without noopiter, came out unphysical (~4 V across
  la-lb at t = 0, su_ss_m40b). One point a deck, from the bench's gmin stepping, solves (both drains at vddo).
- benches/checks/classd_screen.py (A_H2, f, power over the codes at fixed vtune), classd_kscreen.py (pass 1
  and the vg, vddo flicker steps of the f2 sweep only), classd_su.py (the start-up bench one point a deck),
  classd_vpeak.py (largest voltage between the pair's saved terminals in the f2 sweep's reference record),
  classd_pu.py and classd_stress.py (tuning.py's power-up and short stress schedule with the pair's gates
  added), classd_bands.py (f of each start-up point), classd_quiet_vg.py (C's L recomputed with the quiet
  filter docs/notes/class-d/vco_gbias_cd_Cq.spice): by-hand checks, not sign-off benches; run from build/classd/.
