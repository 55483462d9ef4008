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

| block | release 0.1 deck | loop deck today | with the block budgets |
|---|---|---|---|
| bias | 20 | 20 | 20 |
| PFD (kit flip-flops) | 74 | 74 | <= 40 (pump helper) |
| pump | 31 | 31 | 31 |
| oscillator (core, varactor, header) | 32 | 32 | 32 |
| MMD | 107 | 107 (release-0.1 divider in the restart stand-in) | <= 70 (mmd helper) |
| /2 and lane buffers | 110 (16 c2c) | 38 (lane 0) | 38 |
| calibration front end | 45 | 2 (cal_buf) | 2 |
| **total** | **419** | **304** | **<= 233** |

## Cost of a simulated nanosecond (`vioquad.py time100`, 100 ns, band 16, from the operating point)

| deck | run folder | wall time | s/ns | time points | Newton iterations |
|---|---|---|---|---|---|
| release 0.1 whole deck (commit 42b70f0) | build/loop/before_time100 | 554.1 s | 5.54 | 22 895 | 78 794 (README's) |
| loop deck, release-0.1 MMD and PFD | build/loop/t100_a | 412.8 s | 4.13 | 23 109 | 78 504 |

The two ran side by side (2026-12-20 23:35-23:44). Time points and iterations are the same: the
step stays pinned at 5 ps and the cost follows the device count (304/419 = 0.73; measured 0.75).
With the PFD and MMD at their budgets (233 devices) the same load gives about 3.2 s/ns, and a
quiet machine (release 0.1 measured 3.1 s/ns for 419 devices) about 1.7 s/ns (computed, not run).

## The bench's own parts (tt, build/loop/run3_tt)
Band search: five 30 ns runs of the oscillator alone, 123 s; the lane-load run (20 ns, oscillator,
/2, sixteen c2c): 54 s; the dead-divider precheck (32 ns of the loop deck): 185 s. The loop deck
then runs 1.22 us (release at 20.3 ns, step 0.70 us later, 0.50 us after it).
