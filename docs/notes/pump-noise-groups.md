# pump: its in-band noise by state and device group

Design review R4-4: the pump's term of the jitter is 583 / 707 / 466 fs (tt / ss_hot / ff_cold, the CI
run of 1609c93) against the plan's 230 / 260, and its make-up was not printed. It is printed here, on
that run's blocks/cp.spice (the tables below), and on the repaired one of 87593a3 (the last section).

## Method
`benches/pump.py` `run_noise_groups(wd, header, netlist, vmid, t_lock_s, t_reset_s)`: the model bench's
pump deck (`model_run.pump_noise`: vctrl held at vdd/2, its current read through a 1 Ohm CCVS, the four
static states idle, UP on, DN on, both on) with `pts_per_summary` = 1 on each `noise` line. ngspice then
writes every device's share of the output density, and each of its generators', into the spectra plot,
the kit's OSDI devices included (PSP 103: `idid`, `flicker` (twice), `igig`, the series resistors ...;
r3_cmc: body thermal and 1/f, ends): for `n.xc.xmp.nsg13_lv_pmos` the vector
`onoise_n.xc.xmp.nsg13_lv_pmos` is the device's total. The function reads the plot (ascii raw file), adds
the devices by group, and raises unless each device's generators, each group's devices and all groups add
up to the `.noise` total within 2 % (they agree to better than 1e-6: ngspice sums uncorrelated
generators, so the split is exact within the small-signal model). The cycle average takes the model
bench's weights (`model_run.pump_i_n2`): idle all cycle, UP on for |t_lock|, both on for the reset
overlap. The totals equal the CI run's pump spectra (5.416 pA/rtHz at 1 MHz, tt, both ways).

Groups (cp instances): **up_src** MP; **pg_ref** what sets pg: MR, A1, the vref divider and the trim
switches; **r_v** R_V; **dn_sink** MN; **bleed** XBL; **ng_loop** ng's drivers: the replica (MPR, MNR and
its two switches), A3 and R_Z; **idle_buf** A2 and CI; **steer** the four steering switches; **hold** the
hold gate; **bias** the bench's 20 uA line diode XIB (the tails of A1, A2, A3; on the chip the bias
block's). The jitter by group scales the CI run's pump S_phi (worst ratio, 25.6) by each group's share of
the cycle average at every offset, so the parts add in squares to the pump's term.

Runs (2026-12-23, by hand, `build/pgroups/run_groups.py`, 1 kHz-100 MHz at 100 points a decade; t_lock
and reset_ps from the CI run of 1609c93: 976 / 936 / 969 ps and 200 / 248 / 155 ps): build/pgroups/g_tt,
g_ss_hot, g_ff_cold; the function's own two-point sweep at tt, build/pgroups/q_tt, gives the same figures.

## By state and group, pA/rtHz at 100 kHz / 1 MHz
Cycle average: idle 0.816, UP 0.153, both 0.031 of the cycle at tt (0.815 / 0.146 / 0.039 ss_hot, 0.824 /
0.151 / 0.024 ff_cold); the DN-on state does not occur in lock (the bleed puts the divider late) and is
printed for completeness. Share: of the cycle average's power.

tt (build/pgroups/g_tt)

| group | idle | UP on | DN on | both on | cycle average | share | jitter (fs) |
|---|---|---|---|---|---|---|---|
| up_src | 0.00 / 0.01 | 6.78 / 5.11 | 0.01 / 0.05 | 6.78 / 5.11 | 2.91 / 2.19 | 17 / 16 % | 233 |
| pg_ref | 1.98 / 1.47 | 10.52 / 7.71 | 14.56 / 10.78 | 2.06 / 1.67 | 4.50 / 3.30 | 41 / 37 % | 358 |
| r_v | 0.33 / 0.32 | 1.73 / 1.69 | 2.40 / 2.36 | 0.34 / 0.37 | 0.74 / 0.72 | 1 / 2 % | 74 |
| dn_sink | 0.00 / 0.01 | 0.00 / 0.01 | 3.85 / 3.59 | 3.85 / 3.59 | 0.68 / 0.63 | 1 / 1 % | 65 |
| bleed | 1.56 / 1.45 | 1.56 / 1.45 | 1.56 / 1.45 | 1.56 / 1.45 | 1.56 / 1.45 | 5 / 7 % | 148 |
| ng_loop | 2.50 / 2.00 | 2.50 / 2.00 | 18.38 / 14.69 | 18.38 / 14.68 | 4.07 / 3.25 | 34 / 36 % | 354 |
| idle_buf | 0.00 / 0.01 | 0.01 / 0.03 | 0.02 / 0.06 | 0.00 / 0.01 | 0.01 / 0.02 | 0 / 0 % | 4 |
| steer | 0.00 / 0.00 | 0.70 / 0.23 | 0.93 / 0.30 | 1.16 / 0.38 | 0.34 / 0.11 | 0 / 0 % | 17 |
| hold | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 | 0 / 0 % | 0 |
| bias | 0.02 / 0.01 | 0.13 / 0.06 | 0.18 / 0.08 | 0.02 / 0.01 | 0.06 / 0.02 | 0 / 0 % | 3 |
| total | 3.57 / 2.89 | 12.99 / 9.72 | 23.95 / 18.77 | 20.17 / 16.12 | 6.99 / 5.42 | 100 % | 583 |

ss_hot (build/pgroups/g_ss_hot)

| group | idle | UP on | DN on | both on | cycle average | share | jitter (fs) |
|---|---|---|---|---|---|---|---|
| up_src | 0.00 / 0.01 | 6.41 / 5.03 | 0.01 / 0.07 | 6.41 / 5.03 | 2.76 / 2.16 | 16 / 15 % | 270 |
| pg_ref | 2.01 / 1.52 | 10.62 / 7.84 | 14.74 / 11.11 | 2.11 / 1.95 | 4.47 / 3.32 | 42 / 36 % | 429 |
| r_v | 0.35 / 0.35 | 1.85 / 1.81 | 2.56 / 2.57 | 0.37 / 0.45 | 0.78 / 0.77 | 1 / 2 % | 94 |
| dn_sink | 0.00 / 0.01 | 0.00 / 0.02 | 3.58 / 3.40 | 3.58 / 3.40 | 0.70 / 0.67 | 1 / 1 % | 81 |
| bleed | 1.45 / 1.37 | 1.45 / 1.37 | 1.45 / 1.38 | 1.45 / 1.38 | 1.45 / 1.37 | 4 / 6 % | 165 |
| ng_loop | 2.37 / 1.97 | 2.37 / 1.96 | 17.41 / 14.46 | 17.41 / 14.45 | 4.14 / 3.44 | 36 / 39 % | 447 |
| idle_buf | 0.00 / 0.01 | 0.01 / 0.05 | 0.02 / 0.09 | 0.00 / 0.02 | 0.01 / 0.02 | 0 / 0 % | 6 |
| steer | 0.01 / 0.01 | 0.83 / 0.27 | 1.00 / 0.33 | 1.30 / 0.42 | 0.41 / 0.13 | 0 / 0 % | 24 |
| hold | 0.03 / 0.03 | 0.03 / 0.03 | 0.03 / 0.03 | 0.03 / 0.03 | 0.03 / 0.03 | 0 / 0 % | 3 |
| bias | 0.03 / 0.01 | 0.15 / 0.07 | 0.21 / 0.10 | 0.03 / 0.02 | 0.06 / 0.03 | 0 / 0 % | 4 |
| total | 3.45 / 2.86 | 12.87 / 9.79 | 23.30 / 18.78 | 19.11 / 15.87 | 6.93 / 5.52 | 100 % | 707 |

ff_cold (build/pgroups/g_ff_cold)

| group | idle | UP on | DN on | both on | cycle average | share | jitter (fs) |
|---|---|---|---|---|---|---|---|
| up_src | 0.00 / 0.01 | 7.09 / 5.16 | 0.02 / 0.04 | 7.09 / 5.16 | 2.97 / 2.16 | 18 / 17 % | 193 |
| pg_ref | 1.97 / 1.42 | 10.49 / 7.54 | 14.51 / 10.48 | 2.04 / 1.55 | 4.47 / 3.22 | 42 / 38 % | 289 |
| r_v | 0.31 / 0.30 | 1.65 / 1.59 | 2.28 / 2.21 | 0.32 / 0.33 | 0.70 / 0.68 | 1 / 2 % | 57 |
| dn_sink | 0.00 / 0.01 | 0.00 / 0.01 | 4.07 / 3.73 | 4.07 / 3.73 | 0.63 / 0.58 | 1 / 1 % | 49 |
| bleed | 1.64 / 1.51 | 1.64 / 1.51 | 1.64 / 1.51 | 1.64 / 1.51 | 1.64 / 1.51 | 6 / 8 % | 128 |
| ng_loop | 2.61 / 2.03 | 2.61 / 2.02 | 19.18 / 14.90 | 19.18 / 14.89 | 3.94 / 3.06 | 32 / 34 % | 273 |
| idle_buf | 0.00 / 0.01 | 0.01 / 0.02 | 0.02 / 0.05 | 0.00 / 0.01 | 0.01 / 0.01 | 0 / 0 % | 2 |
| steer | 0.00 / 0.00 | 0.61 / 0.20 | 0.82 / 0.27 | 1.03 / 0.34 | 0.29 / 0.09 | 0 / 0 % | 12 |
| hold | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 | 0 / 0 % | 0 |
| bias | 0.02 / 0.01 | 0.11 / 0.05 | 0.15 / 0.07 | 0.02 / 0.01 | 0.05 / 0.02 | 0 / 0 % | 2 |
| total | 3.67 / 2.91 | 13.15 / 9.61 | 24.57 / 18.78 | 21.04 / 16.35 | 6.93 / 5.24 | 100 % | 466 |

The 7-15 MHz peak of the DN loop (note "pump: the DN sink's gate loop has 6-14 degrees of phase margin")
is carried by the same two groups: at tt 35.8 pA/rtHz at 10.5 MHz, of it ng_loop 28.3 and pg_ref 21.0.

## What sets it
By device, the cycle average's power at 1 MHz, tt: the replica source MPR 24 %, the reference MR 23 %, the
UP source MP 16 %, the replica sink MNR 12 %, the bleed XBL 7 %, the vref divider (R_T, R_B) 9 %, A1 ~5 %,
R_V 2 %, the DN sink MN 1 %; the steering switches, A2, the hold gate and the bias line are below 0.3 %
each. The same order holds at ss_hot and ff_cold (MR first at ff_cold). Three paths:

- **pg is copied twice into the output.** MP is 2 x MR on one gate, so MR's channel noise, A1's input
  noise and the vref divider's noise (as a current through R_V) reach MP doubled; A1 holding v(x) does not
  help, since it moves pg to correct MR's current, which MP copies. With DN on, the same pg noise arrives
  in the sink through the replica (MPR, on pg) and A3 (14.6 pA/rtHz at 100 kHz against UP's 10.5), so in
  the both-on state the two largely cancel (2.1): the reference costs during UP's lone time, not in the
  overlap.
- **The replica is a quarter scale.** MPR and MNR carry a quarter of the current, so their own noise
  current is half the main devices', but A3 copies it into the sink x4 (x4.6 with the bleed: 15.8 pA/rtHz
  from MPR alone with DN on at 100 kHz, against MP's own 6.8). It is in-band because the DN loop's
  crossover is (6.7-14.4 MHz today, 1.4-5.3 MHz with the repair of P4-3 as measured on a copy).
- **The bleed's gate is ng.** While DN is off the bleed (3 of the sink's 20 fingers on ng) passes ng's
  noise: the replica's x0.6 and pg's through the replica, 2.0 and 1.5 pA/rtHz at 1 MHz, against the
  bleed's own channel noise 1.45 pA/rtHz.

So, to R4-4's question, by mechanism (jitter, fs, tt / ss_hot / ff_cold; they add in squares to the
pump's term):

| mechanism | tt | ss_hot | ff_cold |
|---|---|---|---|
| A: UP on alone for t_lock (the bleed's 15 % duty): MP, pg's reference and R_V | 392 | 456 | 322 |
| B: the reset overlap (both on): the replica through the sink, MP, MN | 309 | 407 | 226 |
| C: the bleed's gate while DN is off: the replica, A3, pg through the replica | 262 | 314 | 215 |
| D: the bleed's own channel noise at full duty | 148 | 165 | 128 |
| pump's term | 583 | 707 | 466 |

The sources set it (A and B, through the reference and the quarter-scale replica); the bleed's gate (C)
comes next; the bleed's own channel at full duty (D) is the smallest part.

## With the DN loop's R-C (P4-3), on a copy
The same function on a copy of cp.spice with the R-C of note "pump: the DN sink's gate loop has 6-14
degrees of phase margin" (R_L rppd 0.5 x 190 um, 5.3 pF MIM, r to vctrl; named XRL, XCL, in ng_loop),
weights as above (t_lock and reset not measured again): build/pgroups/rc_tt, rc_ss_hot, rc_ff_cold. The
peak goes, and the cycle average at 1 MHz rises from 5.42 / 5.52 / 5.24 to 6.19 / 6.96 / 5.65 pA/rtHz
(100 kHz: +1 / +3 / +0.4 %): ng_loop 3.25 -> 4.18 and pg_ref 3.30 -> 3.59 at tt, 3.44 -> 4.64 and
3.32 -> 4.33 at ss_hot. By device (tt, 1 MHz): A3's own devices, ~0.03 pA/rtHz each before, reach
0.6 idle and 2.2-2.5 both on (XAPP, XAPM, XANR); R_L adds 0.7 and 2.4; the replica's MPR and MNR rise by
~25 % while DN is off; and pg's noise no longer cancels in the overlap (MR 1.3 -> 3.7 both on), since the
slower loop's copy of pg in the sink lags MP's. Through the CI run's loop transfer the pump's term would
be 650 / 834 / 497 fs (mechanism C, the bleed's gate, 262 -> 352 fs at tt; B 309 -> 332; A 392 -> 408).

## What a fix would take (not done; estimates from the per-device split, not simulated)
- **pg's reference** (MR, A1, the divider, R_V): were it silent in the band, the pump's term would be ~454 /
  554 / 361 fs; that is the most its repair can give. Its parts: MR (23 % of the power at 1 MHz, tt) is
  copied x2, so MR at MP's current (1:1, +50 uA) halves its share; the divider (9 %) is filtered by a
  capacitor on vref (its 73 kOhm with 100 pF: a corner at 22 kHz, with no noise of its own); A1 (5 %) by a
  larger input pair and loads (flicker). An R-C low-pass between pg and the sources' gates would take all
  of it out, but its resistor's noise reaches MP through gm_MP (~2 mS: 100 uA at a Vdsat of ~0.1 V): a
  corner near 10 kHz from 1.6 MOhm and 10 pF would put ~30 pA/rtHz into MP at 100 kHz, more than twice
  today's whole UP state (13 pA/rtHz); it takes ~100 MOhm (a pseudo-resistor) into >= 20 pF to come near 2
  pA/rtHz, and Icp then settles over milliseconds at power-up and at a trim change.
- **The replica** (MPR, MNR: 36 % of the power at 1 MHz, tt): full size (MPR 16 fingers, MNR 20, its
  switches x4; +75 uA) cuts its noise in the sink by 4 in power: with the reference silent as well, ~336 /
  399 / 274 fs. Narrowing the DN loop to well below the band instead keeps the quarter scale but slows the
  DN tracking during acquisition, against the repair of P4-3 (crossover 1.4-5.3 MHz).
- What is then left at tt: MP's own noise during t_lock (233 fs), the bleed's channel (148), the full-size
  replica (~176) and MN (65): ~335 fs, still above the plan's 230. Beyond that it takes a lower noise-to-
  Icp ratio: a larger Icp (x2 gives about -3 dB for thermal noise, with R1 halved and C1, C2 doubled), a
  smaller UP duty (the bleed at R-8's floor, 12 % instead of 15 %, cuts mechanism A's weight by 20 %), or
  a shorter reset overlap (mechanism B; note "pfd: reset pulse width over the corners"). Each moves the
  loop's filter, the reference spur or R-8's margin and needs the model bench.

## Open
- The split is of the static-state model (the model bench's): the switched noise folded from f_ref's
  images and the PFD's own timing noise are not counted, as in the pump's term itself.
- The jitter by group scales the CI run's pump S_phi; it is exact for 1609c93's cp.spice (its spectra equal
  the CI run's); for the copy and for 87593a3 it keeps that run's loop, t_lock and reset (not re-measured).
- The review's 616 / 732 / 503 fs are from an earlier run; the CI run of 1609c93 gives 583 / 707 / 466.

## On the repaired pump (87593a3: R_L 130 kOhm + C_L 10.5 pF from r to vctrl, C_G 3 pF on pg, A2's tails)
build/pgroups/f_tt, f_ss_hot, f_ff_cold (blocks/cp.spice of 87593a3, copied into each folder as
cp.spice.used; weights and loop transfer of the CI run of 1609c93). Cycle average, pA/rtHz at 100 kHz /
1 MHz, and the pump's term:

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| pg_ref | 4.50 / 3.47 | 4.48 / 3.93 | 4.47 / 3.26 |
| ng_loop | 4.31 / 3.71 | 4.61 / 4.03 | 4.06 / 3.37 |
| up_src | 2.91 / 2.19 | 2.76 / 2.17 | 2.97 / 2.16 |
| bleed | 1.56 / 1.45 | 1.45 / 1.36 | 1.64 / 1.51 |
| total | 7.13 / 5.81 | 7.23 / 6.29 | 7.00 / 5.46 |
| pump's term (fs) | 619 | 780 | 483 |
| by mechanism A / B / C / D (fs) | 405 / 316 / 313 / 147 | 498 / 412 / 406 / 163 | 325 / 232 / 241 / 128 |

The larger C_L takes back about half of what the copy's R-C cost (tt 5.42 -> 5.81 pA/rtHz at 1 MHz
against 6.19 on the copy); the make-up is the same: the reference and the replica lead, the bleed's own
channel is the smallest part, and the plan's 230 / 260 fs stays out of reach without the changes above.


## In the CI run of 88c573c (the pump bench's own run_noise_groups)
The pump bench now runs run_noise_groups at every corner after its curve (t_lock and the reset overlap from
that run) and prints the cycle average by group (pn_<group>_100k_pa, pn_<group>_1m_pa); the tables are its
pump_noise_groups.json of the CI run of 88c573c, pA/rtHz at 100 kHz / 1 MHz. The block is the repaired one
(R_L, C_L, C_G, A2's tails) with the curve's fix (CI 3 pF, upd's make-before-break). The pump's term of the
jitter in that run: 623 / 793 / 487 fs (tt / ss_hot / ff_cold).

tt (weights: idle 0.811, UP alone 0.159, both 0.031)

| group | idle | UP on | DN on | both on | cycle average |
|---|---|---|---|---|---|
| up_src | 0.00 / 0.01 | 6.78 / 5.11 | 0.01 / 0.05 | 6.78 / 5.11 | 2.95 / 2.22 |
| pg_ref | 2.04 / 1.63 | 10.46 / 7.87 | 14.76 / 10.87 | 2.28 / 3.62 | 4.57 / 3.52 |
| r_v | 0.34 / 0.36 | 1.72 / 1.72 | 2.43 / 2.38 | 0.37 / 0.79 | 0.75 / 0.77 |
| dn_sink | 0.01 / 0.12 | 0.01 / 0.12 | 3.86 / 3.59 | 3.86 / 3.59 | 0.68 / 0.64 |
| bleed | 1.56 / 1.45 | 1.56 / 1.45 | 1.56 / 1.45 | 1.56 / 1.45 | 1.56 / 1.45 |
| ng_loop | 2.75 / 2.55 | 2.75 / 2.55 | 18.97 / 15.51 | 18.97 / 15.50 | 4.29 / 3.70 |
| idle_buf | 0.00 / 0.01 | 0.01 / 0.06 | 0.02 / 0.08 | 0.00 / 0.03 | 0.01 / 0.03 |
| steer | 0.00 / 0.01 | 0.70 / 0.23 | 0.93 / 0.32 | 1.16 / 0.38 | 0.35 / 0.11 |
| hold | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 |
| bias | 0.02 / 0.01 | 0.13 / 0.06 | 0.17 / 0.07 | 0.02 / 0.03 | 0.06 / 0.03 |
| total | 3.78 / 3.38 | 12.99 / 9.98 | 24.53 / 19.48 | 20.73 / 17.19 | 7.18 / 5.84 |

ss_hot (weights: idle 0.802, UP alone 0.160, both 0.038)

| group | idle | UP on | DN on | both on | cycle average |
|---|---|---|---|---|---|
| up_src | 0.00 / 0.01 | 6.41 / 5.03 | 0.01 / 0.06 | 6.41 / 5.05 | 2.85 / 2.24 |
| pg_ref | 2.13 / 1.87 | 10.50 / 8.70 | 15.17 / 10.52 | 2.59 / 6.35 | 4.64 / 4.06 |
| r_v | 0.37 / 0.43 | 1.83 / 2.01 | 2.64 / 2.43 | 0.45 / 1.47 | 0.81 / 0.94 |
| dn_sink | 0.02 / 0.21 | 0.02 / 0.21 | 3.60 / 3.35 | 3.60 / 3.35 | 0.70 / 0.68 |
| bleed | 1.45 / 1.36 | 1.45 / 1.36 | 1.45 / 1.35 | 1.45 / 1.35 | 1.45 / 1.36 |
| ng_loop | 2.86 / 2.85 | 2.86 / 2.86 | 18.58 / 14.75 | 18.58 / 14.74 | 4.59 / 4.02 |
| idle_buf | 0.00 / 0.02 | 0.02 / 0.09 | 0.02 / 0.10 | 0.00 / 0.06 | 0.01 / 0.04 |
| steer | 0.01 / 0.02 | 0.83 / 0.27 | 0.99 / 0.37 | 1.29 / 0.45 | 0.42 / 0.14 |
| hold | 0.03 / 0.03 | 0.03 / 0.03 | 0.03 / 0.03 | 0.03 / 0.03 | 0.03 / 0.03 |
| bias | 0.03 / 0.01 | 0.16 / 0.08 | 0.20 / 0.08 | 0.03 / 0.06 | 0.07 / 0.04 |
| total | 3.87 / 3.70 | 12.87 / 10.73 | 24.46 / 18.64 | 20.25 / 17.28 | 7.36 / 6.39 |

ff_cold (weights: idle 0.819, UP alone 0.158, both 0.024)

| group | idle | UP on | DN on | both on | cycle average |
|---|---|---|---|---|---|
| up_src | 0.00 / 0.01 | 7.09 / 5.16 | 0.02 / 0.04 | 7.09 / 5.16 | 3.02 / 2.20 |
| pg_ref | 2.00 / 1.51 | 10.46 / 7.54 | 14.60 / 10.63 | 2.14 / 2.37 | 4.54 / 3.31 |
| r_v | 0.31 / 0.32 | 1.65 / 1.59 | 2.30 / 2.24 | 0.34 / 0.50 | 0.71 / 0.70 |
| dn_sink | 0.01 / 0.07 | 0.01 / 0.07 | 4.08 / 3.74 | 4.08 / 3.74 | 0.63 / 0.58 |
| bleed | 1.64 / 1.51 | 1.64 / 1.51 | 1.65 / 1.51 | 1.65 / 1.51 | 1.64 / 1.51 |
| ng_loop | 2.74 / 2.37 | 2.74 / 2.37 | 19.49 / 15.58 | 19.49 / 15.58 | 4.05 / 3.36 |
| idle_buf | 0.01 / 0.01 | 0.01 / 0.03 | 0.02 / 0.07 | 0.01 / 0.01 | 0.01 / 0.02 |
| steer | 0.00 / 0.01 | 0.61 / 0.20 | 0.82 / 0.27 | 1.02 / 0.34 | 0.29 / 0.09 |
| hold | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 |
| bias | 0.02 / 0.01 | 0.12 / 0.05 | 0.15 / 0.06 | 0.02 / 0.01 | 0.05 / 0.02 |
| total | 3.78 / 3.20 | 13.16 / 9.70 | 24.87 / 19.42 | 21.34 / 17.08 | 7.06 / 5.49 |

