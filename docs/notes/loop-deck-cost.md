# loop: the loop deck of release 0.2 and its cost

Runs of 2026-12-20/21 at tt, by hand, in build/loop/ (folders named below), with four to eight
other helpers' runs on the eight cores (load average 8-12): every figure here moves with that load.

## What the deck holds (architecture, "Verification"; RP-4)
Bias, PFD, pump, filter, coil and vco level (core, varactor, header), MMD with its restart, the /2
(blocks/levels/qdiv_lane0.spice: the two latches and lane 0's four c2c on lane loads), the
calibration front end's input buffer (cal_buf, off), the MASH in SystemVerilog through d_cosim.
The other twelve c2c stand as the series R-C of benches/fixtures/c2c_load.spice, whose admittance
at f/2 the bench measures on lane 1's four c2c pins (transistors, driven by the corner's own /2 on
the oscillator's drains) in the same run folder; the front end's stages behind its buffer
(calfe_back) are left out and their off current is measured there too.

PSP devices by block (kit standard cells counted by their transistors), counted on the decks:

| block | release 0.1 deck (42b70f0) | loop deck, release-0.1 blocks (t100_a) | loop deck, 71549d5 + the mmd helper's working tree (run4) | with the block budgets |
|---|---|---|---|---|
| bias | 20 | 20 | 20 | 20 |
| PFD | 74 (kit flip-flops) | 74 | 33 (own flops) | <= 40 |
| pump | 31 | 31 | 31 | 31 |
| oscillator (core, varactor, header, gate bias) | 32 | 32 | 78 | 32 in the plan |
| MMD | 107 | 107 (restart stand-in) | 136 (with restart) | <= 70 |
| /2 and lane buffers | 110 (16 c2c) | 38 (lane 0) | 38 | 38 |
| calibration front end | 45 | 2 (cal_buf) | 2 | 2 |
| **total** | **419** | **304** | **338** | **~ 233** |

## Cost of a simulated nanosecond (`vioquad.py time100`, 100 ns, band 16, from the operating point)

| deck | run folder | wall time | s/ns | time points | Newton iterations |
|---|---|---|---|---|---|
| release 0.1 whole deck (commit 42b70f0) | build/loop/before_time100 | 554.1 s | 5.54 | 22 895 | 78 794 (README's) |
| loop deck, release-0.1 MMD and PFD | build/loop/t100_a | 412.8 s | 4.13 | 23 109 | 78 504 |
| loop deck, 71549d5 + mmd working tree, band 16 (00:30-00:35, load ~8) | build/loop/run4_t100 | 305.4 s | 3.05 | 20 810 | 69 564 |
| release 0.1 whole deck again (00:35-00:44, load ~8) | build/loop/before_time100b | 532.8 s | 5.33 | 22 895 | 81 298 |

The first two ran side by side (2026-12-20 23:35-23:44, load ~11). Time points and iterations are
the same: the step stays pinned at 5 ps and the cost follows the device count (304/419 = 0.73;
measured 0.75). At the same load (~8), the deck of today costs 3.05 s/ns against 5.33 for the
release 0.1 deck: 0.57 of it, with 338 devices (the new core and header and the divider with restart
grew; the new PFD and the lane-0 /2 shrank), and fewer iterations (the new core settles smoothly).
With the MMD and the oscillator at the plan's budgets (~233 devices) the same load would give
about 2.1 s/ns (computed from the device count, not run).

## The bench's own parts (tt, build/loop/run3_tt)
Band search: five 30 ns runs of the oscillator alone, 123 s; the lane-load run (20 ns, oscillator,
/2, sixteen c2c): 54 s; the dead-divider precheck (32 ns of the loop deck): 185 s. The loop deck
then runs 1.22 us (release at 20.3 ns, step 0.70 us later, 0.50 us after it).

## A first loop on the blocks of 2026-12-21 (by hand, not the bench's schedule)
build/loop/run5_tt: tt, commit f4844c1 with the mmd helper's uncommitted divider with restart, band
16 (the band search of build/loop/run4_tt), 0.55 us (`--tstop 0.55e-6`, no step): 2042 s, 3.71 s/ns.
Not locked 0.53 us after release: spread 142.7 ps, +724 ppm. The first reading, -2.04 ns (restart
latency 17.3 cycles), swung vtune 0.59 -> 0.33 V within 0.13 us; then the offset sat at +1.7-1.8 ns
while vtune crept up to 0.758 V at 0.54 us, still moving: the loop had not settled, cause not found
yet (the oscillator's gain in its loaded band and the pump's curve are the next things to read).
Power in that window (not in lock): deck 24.97 mW + twelve lane buffers 10.40 mW + front end off
4.4 nW = 35.38 mW.
