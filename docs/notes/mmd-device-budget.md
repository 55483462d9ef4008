# mmd: device budget (<= 70 PSP devices) not met: 136

- **Target:** the whole divider <= 70 PSP devices (architecture, "Blocks, ports and budgets"; R-11),
  release 0.1 had 116.
- **Built (release 0.2, this redesign):** 136 PSP device instances (a multiplied tail, m=15, counts
  once, as the simulator costs it): `mmd_cml23` 33 (four latches of 7 with their own tail and clock
  pair, 3 extra single-ended logic inputs, 2 in the NAND for X), `mmd_c2m` 9, `mmd_cell23` 26 x 3 (two
  TSPC flip-flops 19, the mod-out driver 2, the out = A inverter 2, restart 3), `mmd_platch` 16 (four
  transmission gates 8, window NOR4 4, its inverter 2, the restart inverter 2). Resistors and MIM
  capacitors are not counted.
- **Cost measured:** `benches/mmd.py` at ss_hot, 4.85 GHz, 2026-12-20, machine shared with seven other
  runs: about 1.3 s of wall time a simulated ns for the divider alone (static run 219 s for ~170 ns).
- **Why not met:** the requirements of R-9 and R-10 each cost devices against release 0.1: a tail and a
  clock pair per latch (+4 in the CML cell), a rail-to-rail converter (+2), full-swing p (+8 PMOS halves
  and an inverter), restart (+1 in the CML cell, +3 a cell, the inverter), and the cells' out = A
  inverter that cell 1's timing at ss_hot needs (docs/notes/mmd-cell1-modin-setup.md). No attempt at a
  smaller cell was made in this pass: the priority was a divider that counts at every corner.
- **Floor estimate and the way to it (not built):** CML cell ~31, converter 7-9; the three CMOS cells
  are the lever (78 now): two-phase dynamic NMOS logic with resistor loads (pass transistor + one-NMOS
  ratioed gate a latch, clock pair from the previous cell's A and not A) needs about 13, 13 and 10 (the
  last cell's modin is tied high), i.e. ~36, and the p latch ~12: about 90 in all. 70 does not look
  reachable with a CML first cell of four own-tail latches, a rail-to-rail converter, a full-swing 4-bit
  latch and restart; the lead should either raise the budget (~100) or accept the 136 with its cost in
  the loop deck (+20 devices on ~430, ~+5 % a ns).
