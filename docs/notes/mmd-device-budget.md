# mmd: device budget (<= 70 PSP devices) not met: 126 (was 136)

- **Target:** the whole divider <= 70 PSP devices (architecture, "Blocks, ports and budgets"; R-11);
  release 0.1 had 116, the R-9/R-10 redesign 136. Counted as the simulator costs them: PSP instances,
  a multiplied tail (m=15) once; resistors and MIM capacitors not counted.
- **Now (126):** `mmd_cml23` 33, `mmd_c2m` 9, `mmd_cell23` 24 (cell 1), `mmd_cell23ab` 22 (cell 2),
  `mmd_cell23l` 22 (cell 3), `mmd_platch` 16.
- **Where the 10 came from:** the last cell has no out inverter (nothing follows it) and its modin
  is tied high (one NMOS instead of a series pair): -3. Cell 2 drives cell 3's clock with ab (cell 3
  clocks on A2 falling; its 0.82 ns or longer period leaves ~0.45 ns of setup for div back into cell 2):
  -2. Restart: cell 1 held at A = 0 by two NMOS on its stage-2 nodes (its clock stands high), cells 2
  and 3 held through their stage-3 nodes (their clocks stand low, stage 3 off): two devices a cell
  instead of three: -3. Cells 1 and 2 share one clocked foot between their two stage 2s: -2.

## Attempts (benches/mmd.py at 4.85 GHz, by hand, machine shared with seven other runs, 2026-12-21)

| attempt | devices | change | corner, run | wrong | restart cycles | folder |
|---|---|---|---|---|---|---|
| c1 | 130 | last-cell leaf, cell 2 out = ab | ss_hot, whole bench | 0 | 14.855 | build/mmd2/c1_ss_hot (454 s) |
| c2 | 126 | c1 + two-device restart in cells 1-2 + converter with one inverter | ss_hot, small | 6 | 38.6 | build/mmd2/c2_small_ss_hot |
| c2r | 128 | c2 with the converter as before | ss_hot, small | 0 | 12.644 | build/mmd2/c2r_small_ss_hot |
| c3 | 123 | c2 + shared stage-2 foot in cells 1-3 | ss_hot, small | 6 | 34.4 | build/mmd2/c3_small_ss_hot |
| c3r | 125 | c3 with the converter as before | ss_hot, small | 0 | 12.602 | build/mmd2/c3r_small_ss_hot |
| c3r | 125 | | ff_cold, small | 0 | 3.245 (a glitch) | build/mmd2/c3r_small_ff_cold |
| c3r | 125 | | ss_hot, whole bench | 0 | 12.808 | build/mmd2/c3r_ss_hot (~500 s) |
| c4 | 126 | c3r, cell 3 with its own feet again | ff_cold, probe | glitch stays | - | build/mmd2/probe_c4_ff_cold.txt |
| c5 | 126 | c4, cell 3 held at A = 0 | ff_cold, probe | clean first edge | - | build/mmd2/probe_c5_ff_cold.txt |
| c5 | 126 | | ff_cold, whole bench | 0 | 3.458 | build/mmd2/c5_ff_cold (459 s), 2.908 mW |
| c5 | 126 | | tt, whole bench | 0 | 3.982 | build/mmd2/c5_tt (379 s), 2.485 mW |
| c5 | 126 | | ss_hot, whole bench | 0 | 4.891 | build/mmd2/c5_ss_hot (421 s), 2.139 mW |

- c2, c3: the converter with one inverter (pair inputs swapped, 3u/1.6u inverter on d1) counted ~48
  input cycles for 16 and then no div edge at ss_hot; the two-inverter converter stays (9 devices).
- c3r at ff_cold: cell 3 held at A = 1; at the first ck3 rise after release n2m discharges while mb
  should stay high, ab rises at the same edge and cuts n1m off before n2m is down (n2m stuck at
  0.28 V), mb dipped and div gave a ~20 ps pulse to 0.72 V, 3.2 input cycles after release, which the
  bench counted as the first div edge. Cell 3's own feet (c4) did not remove it; holding cell 3 at
  A = 0 (c5) makes the first ck3 rise a real div rise.

## Why 70 is not reached, and the way on
- The CML cell (33) and converter (9) are what R-9 asked for (a tail and clock pair a latch, a
  rail-to-rail converter); a converter one inverter shorter failed (c2). The p latch (16) needs the
  PMOS halves (R-9: an NMOS-only latch left p at 0.53-0.64 V) and its window (DR-11).
- The three CMOS cells are now 68. A cell below ~20 needs another flop style (two-phase dynamic
  NMOS with resistor loads, or E-TSPC with the modulus logic in the flop's stack), each a new cell
  to verify with every modulus and the restart at three corners (~25 min of bench a candidate on the
  shared machine); not attempted in this pass. Estimated floor with such cells: ~95-100.
- Proposal: the budget is raised to ~100 PSP devices for the divider, or the loop deck's cost of
  the extra ~56 devices (~+13 % of ~430) is accepted.
