# F2 sweep: why code 16's second read differs

Row f2_repeat (design review R4-5) wants |L(1 MHz)| of CM code 16's two reads in the F2 sweep
(benches/f2sweep.py cm_sweep; the repeat is the last read of every pass) within 0.15 dB. The CI runs
missed it: 0.333 / 0.071 / 0.093 dB with 2 ns flicker reads (CI run of 2ebfb16, tt / ss_hot / ff_cold),
0.218 / 0.410 / 0.729 dB with 4 ns reads (CI run of 88c573c). Analysis by hand, 2026-12-23: first from
those runs' model bench records (model/<corner>/model.json detail.f2.repeat and the pass-3 waveforms in
model/<corner>/f2), then pass 3's step runs on the CI run's header and cells at tt (and ff_cold, below),
build/f2rep2 (exp.py, the scripts beside it; not committed). Not fixed in this landing.

## Which part of L differs
L = the white part (pass 2: kicks, tank, pair) + sum over sources of K^2 S (K = df0/dv from pass 3).

| CI run, corner | dL(1 MHz) / dL(100 kHz) | white part | vtune step into the repeat | f0 (pass 2) | A_H2 |
|---|---|---|---|---|---|
| 2 ns, tt | +0.333 / +0.738 | +0.010 | -4.2 mV (from code 31) | +534 kHz | +0.57 mV |
| 2 ns, ss_hot | +0.071 / +0.401 | -0.096 | +0.7 mV | +9 kHz | +0.32 mV |
| 2 ns, ff_cold | +0.093 / +0.173 | +0.030 | +14.0 mV | -1242 kHz | +0.35 mV |
| 4 ns, tt | +0.218 / +0.524 | +0.010 | as 2 ns | as 2 ns | as 2 ns |
| 4 ns, ss_hot | -0.410 / -0.883 | -0.096 | | | |
| 4 ns, ff_cold | +0.729 / +2.028 | +0.030 | | | |

(second read less first, dB.) Passes 1 and 2 are the same in both CI runs, and so is the white part
(0.01-0.1 dB). All of the difference is in pass 3's K. Rescaling the first read's L by the second read's
K alone gives dL(1 MHz) +0.326 / +0.130 / +0.072 (2 ns) and +0.211 / -0.347 / +0.710 dB (4 ns). K of the
two reads, MHz/V (g1 / vg / vddo):

| CI run, corner | first read | second read |
|---|---|---|
| 2 ns, tt | -107.6 / -214.0 / -58.8 | -118.5 / -241.4 / -74.1 |
| 2 ns, ss_hot | -143.2 / -274.1 / -66.4 | -159.4 / -282.1 / -59.7 |
| 2 ns, ff_cold | -99.9 / -195.6 / -64.5 | -97.1 / -200.0 / -76.6 |
| 4 ns, ff_cold | -95.1 / -193.1 / -58.9 | -131.7 / -220.6 / -102.8 |

The code list's own scatter of K about a cubic over the codes is 2-7 MHz/V, but code 16's first read
(the only step that toggles all five CM bits) sits 2-4 of those rms off the cubic in 5 of the 6 runs.

VT_BIG's comment in f2sweep.py (the repeat ~0.1 V of vtune from code 31's) no longer holds: on this core vtune spans
0.596-0.605 V (tt), 0.594-0.601 (ss_hot) and 0.588-0.616 (ff_cold), so no read of pass 2 or 3 steps by
more than VT_BIG (20 mV) and none gets T_KV. Every read, the repeat too, settles 3 ns.

## Cause: two parts
1. **Numerical scatter of the K read at ngspice's default reltol (1e-3).** Pass 3's four runs with code
   16 held 150 ns (build/f2rep2/A, tt, schedule 15 / 16 held / 31 / 16): K in successive 2 ns windows
   wanders with an sd of 5.3 / 6.0 / 5.6 MHz/V (g1 / vg / vddo), white (uncorrelated past 1 ns); the
   three K share the reference run, so its error moves them alike. For code 16 at tt that is an sd of L(1 MHz)
   of 0.086 dB a read (L(100 kHz) 0.22 dB): two reads of a held code differ by more than 0.15 dB in 23 %
   of pairs. A 4 ns read: 0.052 dB (6 % of pairs over 0.15 dB). The same runs at reltol 1e-4
   (build/f2rep2/B): sd 1.3 / 2.4 / 0.1 MHz/V, and what is left is a slow drift, not noise; L(1 MHz)
   0.027 dB a read. (reltol 1e-4 also moves f by +4.4 MHz at tt, 4056.7 -> 4061.1 MHz: the default
   tolerance's frequency error, common to all codes and to both runs of a difference.)
2. **K read inside a slow transient that depends on the schedule's history.** With the numerical
   scatter removed (reltol 1e-4), K still settles over tens of ns after a code change, and the read at
   3-5 ns takes it at a point that depends on what came before: after code 15 held 70 ns, code 16 read
   K = -113.4 / -226.7 / -67.0; after code 16 held 40 ns and code 31 for 5 ns, code 16 read -148.5 /
   -246.0 / -93.6, still -137 / -245 / -87 18 ns later (build/f2rep2/C): dL(1 MHz) +0.53 dB, dL(100 kHz)
   +1.45 dB for the same code. After code 16 held 150 ns and code 31 for 5 ns the repeat read -110.3 /
   -249.3 / -63.7 (B): the state carries further back than the code before it. The white part does not
   show this (its ISF and bias hardly move); K, a 10 mV difference of two runs' frequencies (1-2 MHz), does.
   The nodes with such time constants are known: the CM bits' floating nodes that recharge through
   50 kohm when a bit turns off (~50 ns, note "tuning: the bench stays above its 12 min a corner"), the
   pair's gate coupling (2.0 pF + ~0.7 pF of gate through 5.2 kohm, ~14 ns), the start-up's swing with
   the gate bias (~40 ns). Which of them sets K was not separated. On ff_cold the repeat adds an
   unsettled vtune: its 14 mV step from code 31 (under VT_BIG) leaves f ramping by 0.1-0.2 MHz/ns through
   the read (f0 of pass 2 1.24 MHz low), and there the 4 ns run's repeat read K_vddo -100 to -107 MHz/V
   in every 1 ns window against -54 to -63 at the first read (the CI run's pass-3 waveforms).

The CI run's own tt schedule (codes 0-31, then 16) at reltol 1e-4 (build/f2rep2/D): the repeat reads
dL(1 MHz) +0.059 dB, dL(100 kHz) -0.093 dB (CI run, reltol 1e-3: +0.333 / +0.738), the codes' K scatter
about the cubic 2.6 / 4.0 / 1.7 MHz/V (CI run 5.0 / 7.1 / 5.0). Its K still differ by 5-17 %
(-117.0 / -226.5 / -74.4 against -110.7 / -249.2 / -63.0) and cancel in L; 16 read once more after 15 at
the end of that schedule: +0.013 / -0.214 dB, so approaching the repeat from code 15 does not make it
read like the first. At tt, then, most of the CI run's 0.333 dB is part 1; part 2 stays at 0.06-0.2 dB
here and reaches 0.5 dB with another history (C).

The same at ff_cold (build/f2rep2/Dff, the CI run's ff_cold header, cells and vtunes, reltol 1e-4): the
repeat reads dL(1 MHz) +0.128 dB, dL(100 kHz) +0.245 dB (CI run: +0.093 / +0.173 at 2 ns, +0.729 / +2.028
at 4 ns); K -107.2 / -215.7 / -77.9 first, -112.3 / -232.0 / -74.4 repeated, f 1.05 MHz low in the repeat's
read (the vtune step); code 16 once more after 15: -0.209 / -0.691 dB. The codes' K scatter about the cubic
2.3 / 2.0 / 2.0 MHz/V (CI run 3.0 / 5.6 / 3.2).

The same schedule with code 0 and the repeat settled T_KV (VT_BIG 3 mV; build/f2rep2/Eff): the repeat's f
now matches the first read's (4068.738 against 4068.733 MHz), but dL(1 MHz) reads -0.245 dB and
dL(100 kHz) -0.452 dB: the first read of code 16 moved to -132.4 / -240.2 / -102.1 MHz/V (from -107.2 /
-215.7 / -77.9) because code 0, 80 ns before it, settled 12 ns longer, and the codes' K scatter about the
cubic doubled to 4.9 / 5.6 / 4.9 MHz/V, code 16 again the farthest off (+18 / +22 / +17 MHz/V).

A candidate for part 2, not tested: the code steps fall at fixed times, and a stepped run and the
reference run reach them at different phases of the oscillation, since their frequencies differ by
K dv (1-2.4 MHz) and their phases walk apart by K dv t (0.1-0.6 cycle at 100-250 ns). If a code step's
transient (the CM switches' 20 ps edges, the charge they move) depends on the phase it lands at, the
frequency read 3-5 ns later carries a transient that does not cancel in the difference: largest at the
largest toggle (15 -> 16, all five bits; 31 -> 16, four), growing with the time since start-up (the 4 ns
CI run reads code 16 at 145 and 257 ns, against 113 and 193 ns), and moved by any change of the schedule
before it (Eff). The test: the same runs with the CM steps' edges slowed to several cycles (e.g. 1 ns), or
each step placed at the same phase of each run's own oscillation; K at 16 should then stop depending on
what came before.

## Fix (not made)
1. Pass 3's step runs at reltol 1e-4 (flicker_steps: ".options reltol=1e-4" with fl_params in the
   params of its run_tran calls; passes 1 and 2 unchanged). It removes part 1: K's read scatter from
   ~5-6 to <= 1-2 MHz/V, L(1 MHz) 0.086 -> 0.027 dB a read at tt. Cost: the four 210 ns runs took 3.6-3.7 min
   wall against 1.5 min at the default, four at once on this machine (A, B), i.e. pass 3 x ~2.4: its
   404 s of the 1528 s f2 part at tt in the CI run of 2ebfb16 would become ~970 s, unless its four runs
   (independent) run side by side. 2 ns reads stay (a 4 ns
   read does not help part 2 and costs 66 ns a run).
2. A read after a vtune step of more than a few mV settles T_KV: VT_BIG 20 mV -> 3 mV (the codes' own
   steps are 0.03-2.1 mV; the repeat steps 4.2 / 0.7 / 14.0 mV and code 0 2.7 / 5.7 / 15.5 mV, tt / ss_hot /
   ff_cold). It settles the repeat's f (Eff), +12 ns a read for two reads a run, but alone it did not bring
   dL under 0.15 dB at ff_cold (-0.245 dB, Eff), because of part 2.
3. Part 2 is the sweep's, not the repeat's: every code's K carries a history-dependent error of 5-20 %
   (code 16's first read 2-4 rms off the cubic over the codes) that the repeat only exposes. A settle long
   enough to ride it out (>= 40-60 ns a code, 33 reads, four runs) costs ~1.3-2 us of simulated time a run
   at reltol 1e-4, tens of minutes a corner: not affordable in CI's 90 min. First the test above (slowed
   CM edges: no extra simulated time); if it holds, slow the CM bits' PWL edges in deck_tran for pass 3
   (pwl(..., edge=...)) and re-read the row with (1) and (2). Until then the row stays on signoff/pending
   with its measured figures: by hand at reltol 1e-4 on the CI schedule, 0.059 dB at tt (D), 0.128 dB at
   ff_cold (Dff) and 0.245 dB with the repeat settled (Eff); 0.2-0.5 dB for other histories (C, and code
   16 read again after 15).

## Attempt 2: pass 3 at reltol 1e-4 (by hand, 2026-12-23)
The CI run of 1b6a75a's pass-3 schedule at each corner (its header, cells and vtunes; codes 0-31, the
repeat, then 15 and 16 again), the four step runs at `.options reltol=1e-4` (build/f2rep2/D, Dss, Dff;
exp.py and anaD.py beside them): the repeat reads dL(1 MHz) +0.059 / +0.256 / +0.128 dB (tt / ss_hot /
ff_cold), dL(100 kHz) -0.093 / +0.524 / +0.245. At ss_hot the codes' K scatter about the cubic falls
to 1.6 / 3.1 / 0.8 MHz/V (g1 / vg / vddo), yet code 16 after 31 reads K_vddo -71.0 against -58.8 first,
and after 15 again -55.3: the schedule's history (part 2) alone misses the 0.15 dB there. Not adopted:
it costs ~2.4x pass 3's time and leaves the row missed at ss_hot.
