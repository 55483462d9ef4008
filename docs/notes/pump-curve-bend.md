# pump: the charge curve's bend at 0.6 V was the DN loop ringing through the sweep; the idle node and UP's switch edge bent the rest

Design review R4-2: the 0.6 V curve of benches/pump.py run_curve stepped from 93.7 to 101.4 uA (tt)
across dt ~ 0.9-1.2 ns, inside the MASH's span t_lock +- 2 T_vco (0.50-1.44 ns); the 0.35 and 0.85 V
curves bent 1-3 %. Studied 2026-12-23 on copies of blocks/cp.spice in build/bend (not committed): the bench's
curve deck (same schedule, sources and window, PFD and pump on transistors) with probes on vidle, sp, sn,
ng, r and A2's two halves, each candidate removed on a copy. The figure is benches/pump.py curve_bend: per
curve, the worst |local slope / least-squares slope - 1| over the span, local slopes between neighbouring
100 ps points both in the span. Figures at a 5 ps time step unless said (see "The bench's time step").

## Cause
Three things, in order of size.

1. The 8 % bend at 0.6 V is the DN replica loop's ringing (R4-3, Q 9-10 near 10 MHz), not a property
   of the timing. Every cycle's pulses kick ng (through the sinks' gates and the idle node); the kick
   depends on dt, the sweep changes dt by 100 ps a cycle, and a loop that rings for ~300 ns (47 cycles)
   turns that slow ramp of kicks into a slow swing of ng and r across the sweep (r off vctrl by up to
   +-100 mV, ng by +-1 mV, a peak near dt = 0.9 ns). The charge a cycle then depends on the sweep's
   history: the same circuit run at 0.6 V alone (no 0.35 V block before it) bends the other way, 99.7 to
   95.7 uA, 2.9 % (build/bend/head_tt_norc_none). Holding ng by an ideal source at its DC value takes
   the bend to 0.61 % (head_tt_norc_ng_held); an ideal vidle = vctrl leaves 2.3 % (head_tt_norc_ideal_vidle).
   The R-C load on r that repairs the DN loop's margin (R4-3) removes it on its own: 4.22 -> 0.55 % at
   0.6 V, tt, with the note's 100 kOhm / 5.3 pF (base_tt_norc -> base_tt_rc, both at the bench's 20 ps step).
2. The idle buffer A2 lets vidle droop, nonlinearly, in a lone UP pulse. UP steered to vctrl leaves DN's
   100 uA drawing on vidle; A2 (about 0.75 mS of output conductance at 0.6 V, the hand-over of its two
   halves) catches up with a ~1 ns time constant, so vidle falls 80 mV at dt = 1.5 ns along a curve, not
   a line (596 -> 515 mV at tt, 0.6 V; 6.3 mV per 100 ps at dt = 0.5 ns, 2.8 at 1.5 ns), and is still
   18 mV low at the next cycle. The droop reaches vctrl when DN's switch turns on at the reset (sn from
   the idle level to the on level: -5.3 fC at ff_cold, 0.35 V, dt = 1.4 ns) and through A2's input
   gates. The slope rises along the span: ff_cold 0.35 V 111.7 -> 114.7 uA, 1.46 % (rep_ff_cold, on the
   repaired loop). An ideal vidle takes every ff_cold curve to <= 0.12 % (var_ff_cold_rc_ideal_vidle).
   Not the hand-over as such: 0.35 V, where only the PMOS half works, bends most.
3. UP's switch edge: the PFD's upb is one inverter after up, so at UP's start the idle switch XSUI
   (gate up) opens ~100 ps before XSUP (gate upb) closes; MP's 100 uA charges sp 50-80 mV above its
   level (803 -> 852 mV, ss_hot, 0.6 V) and that charge drains into vctrl with tau ~0.2 ns through XSUP
   in saturation. The UP current into vctrl is still settling at the span's start (UP on for dt + 0.24 ns
   = 0.74 ns at ss_hot): the slope falls along the span, 84.8 -> 83.5 uA, 0.8 % with vidle ideal
   (var_ss_hot_ideal_vidle). Wider UP switches shorten tau but raise the bump by as much (below).

## Measurements (curve_bend %, 0.35 / 0.6 / 0.85 V)
| circuit (run folder in build/bend) | tt | ss_hot | ff_cold |
|---|---|---|---|
| HEAD, bench's 20 ps step (base_tt_norc) | 0.58 / **4.22** / **1.21** | | |
| HEAD + R-C 100 k / 5.3 pF, 20 ps (base_*_rc) | 0.54 / 0.55 / 1.00 | 0.97 / **1.24** / 0.73 | **1.12** / 0.63 / 0.69 |
| same, 5 ps (base_*_rc_5p; 2 ps at tt: base_tt_rc_2p agrees) | 0.47 / 0.42 / 0.54 | 0.88 / **1.13** / 0.66 | **1.26** / 0.60 / 0.47 |
| repaired cp (R-C 130 k / 10.5 pF, C_G on pg, A2 tails 120 / 112 uA; rep_*) | 0.74 / 0.38 / 0.22 | 0.73 / **1.18** / 0.52 | **1.46** / **1.21** / 0.40 |
| repaired + fix (fix_*) | 0.10 / 0.32 / 0.26 | 0.35 / 0.53 / 0.12 | 0.26 / 0.23 / 0.06 |

## Fix (on the repaired loop)
- CI 1 -> 3 pF (MIM 44.7 um square): the droop a third and nearly linear over the span; A2's own
  pole moves down, and as a single-stage OTA it only gains margin.
- XSUI's gate from a small local inverter of upb (upd = !upb, 1u / 0.5u): make-before-break at UP's start,
  so sp keeps its level and no bump drains into vctrl; the break-before-make moves to UP's end, where the
  bump goes to vidle. A dummy 4u PMOS gate on up replaces the gate taken off it, so the PFD's load and
  its reset overlap stay.

| fix_* (5 ps) | tt | ss_hot | ff_cold |
|---|---|---|---|
| curve_bend %, the bench's three-block sweep | 0.10 / 0.32 / 0.26 | 0.35 / 0.53 / 0.12 | 0.26 / 0.23 / 0.06 |
| same fix, one vctrl a run, bench's 20 ps step (ci3mbd20_*) | 0.14 / 0.09 / 0.33 | 0.36 / 0.18 / 0.13 | 0.34 / 0.33 / 0.31 |
| t_lock ps (0.6 V), before (rep_*) -> after | 956 -> 1012 | 942 -> 1026 | 967 -> 1004 |
| reset overlap ps, before -> after (bench's definition) | 198.0 -> 196.0 | 247.5 -> 244.5 | 154.0 -> 152.5 |
| mismatch % / bleed fraction (run_dc; unchanged, static states are the same) | 0.56 / 0.152 | 2.40 / 0.154 | 0.48 / 0.152 |

The lock offset moves 40-85 ps later (the bump's charge, ~6 fC, no longer reaches vctrl): the margin to
the PFD's zero (R-8) grows. Power: no static current (410 uA of the pump at tt, idle, 0.6 V, before and
after); the inverter and dummy switch ~13 fF once a cycle, ~3 uW. Area: CI grows by ~1300 um^2.

## The bench's time step
run_curve's `.tran 5p ... 0 20p` lets ngspice take 20 ps steps; the local slopes then zigzag +-0.5 %
between odd and even dt points (tt, 0.85 V with the 100 k / 5.3 pF R-C: 98.0, 96.9, 97.6, 96.6, ...,
1.00 %); at a 5 ps maximum step the same curve is smooth (0.54 %) and equals a 2 ps run within 0.1 uA.
The run takes 95 s instead of 29 s. With the fix the 20 ps figures stay within 0.4 % (the zigzag came
mostly from the sp bump's sharp edge), but a 5 ps maximum step is what separates a bend from the solver.

## Attempts that missed
- The R-C alone: straight at tt, but 1.1-1.5 % at ff_cold 0.35 / 0.6 V and ss_hot 0.6 V (rep_*, base_*_rc_5p).
- CI 2 / 3 / 4 pF alone (ci2_*, ci3_ss_hot, ci4_*): ff_cold to 0.51 / - / 0.15 %, but ss_hot 0.35 V stays
  at 1.04-1.07 % (the UP edge, item 3, no longer partly cancelled by the droop's opposite curvature).
- CI 2-3 pF with the UP switches (XSUP, XSUI, replica XSUR) 2-3x wider (ci2sup8_*, ci3sup12_*): 0.79-0.81 %
  at ss_hot 0.35 V; the wider switch's gate feedthrough raised the sp bump as much as its gm shortened
  tau. Passes 1 % with little margin; it also changes the mismatch (0.81 % at ss_hot, 0.9 V).
- Holding pg (A1's loop) ideal at ss_hot 0.35 V: no change (ci3sup12pg_ss_hot, 0.87 %).
- Make-before-break with the inverter's load only (no dummy on up, 2u / 1u inverter; ci3mbb_*): the curves
  as straight, but the reset overlap at ss_hot rose to 252.5 ps, over the 250 ps budget.

## In the block and the bench (2026-12-23)
The fix went into blocks/cp.spice with the DN loop's repair (87593a3). The pump bench prints the bend
(curve_bend_pct, row pump_curve_bend <= 1 %) and runs the curve at a 5 ps maximum step. Two more bench
changes came from the first CI run with it (549b222):
- The model's MASH run left the curve's table: the straightened curve's lock offset is 1.00-1.03 ns, and
  at ratio 25.6 the MASH reaches t_lock + 0.52 ns, past the table's +1.5 ns end (1500.1 / 1526.7 /
  1507.8 ps). The table is now -1.0..+2.0 ns; -1 ns, 0 and +-100 ps, which the reset overlap, the PFD's
  zero and the dead zone read, are kept.
- With that table the ss_hot 0.6 V curve read 0.96 % by hand (build/lead/p6_ss_hot), against 0.53 % with
  the old one: the three levels shared one deck, and each 0.25 V step of vctrl set the repaired DN loop
  (its R-C's pole-zero pair near 0.1 MHz) settling through the next block, so the figure followed the
  sweep's start. Each level now runs in its own deck from its own operating point, as vctrl sits in
  lock: 0.08 / 0.07 / 0.25 % (tt), 0.37 / 0.21 / 0.14 % (ss_hot), 0.24 / 0.23 / 0.02 % (ff_cold) at
  0.35 / 0.6 / 0.85 V (build/lead/p7_*, by hand on the tree of 88c573c), for the same run time.
