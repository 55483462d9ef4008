# mmd: restart latency moved with the release phase (restart forced A low by a fight)

- **Failed:** the first restart (`mmd_cml23` held A low with an 8 um device on the master's `ap` side,
  against the toggle input; the CMOS cells were held at A = 0, M = 0 with all clocks low). At ss_hot,
  4.85 GHz, the first div rise came 9.03 input cycles after restart fell in the `static` run (release
  phase 0.37 of an input period) and 3.32 / 3.51 cycles in the `mash` / `small` runs (phases 0.81 /
  0.62), and the first period after it was 15.76 instead of 16.
- **Cause:** while restart was high the master's two sides fought (0.26 V apart instead of 0.45 V); after
  release the A flip-flop sat ~1.4 ns in a low-swing state (both master outputs near 0.9 V) before it
  toggled. First ck1 rise after release, CML cell and converter alone (build/mmd/t/trel.py): 1.44, 7.14,
  1.79, 1.58 input cycles for release phases 0.10, 0.37, 0.60, 0.81.
- **Fix:** restart is an OR input of the A master, as M is (A held high, the latches keep their full
  swing); every clock of the chain stands high, and each CMOS cell holds A = 1, M = 0 through its
  stage-1/2 nodes, which nothing drives while the clock is high (no fight). Same test: 2.19, 3.05, 2.75,
  2.53 cycles; latency + phase = 2.29, 3.42, 3.35, 3.34 (one input-edge bin, the 0.10 release caught one
  edge earlier).
- **Runs:** build/mmd/bench (ss_hot, 2026-12-20: `benches/mmd.py`), build/mmd/t/trel.py (ss_hot).

## Release 0.2, fewer devices (2026-12-21)
- The CML cell still holds A high (ck1 high); cell 1 is held at A = 0, M = 0 by two NMOS on its stage-2
  nodes (nothing pulls those up while ck1 is high), so ck2 stands low; cells 2 and 3 (clocks low, stage
  3 off) are held through their stage-3 nodes: cell 2 at A = 1 (ck3 = not A2 low), cell 3 at A = 0,
  every M = 0. Two devices a cell instead of three; the restartb inverter stays (three PMOS use it).
- Cell 3 held at A = 1 gave a ~20 ps div glitch after release at ff_cold (docs: the mmd device budget
  note); at A = 0 the first ck3 rise is the first div rise.
- Restart latency, input cycles from restart's fall to the first div rise (static / mash / small runs,
  release phases 0.37 / 0.81 / 0.62 of an input period; benches/mmd.py, build/mmd2/c5_<corner>):
  ss_hot 4.891 / 5.054 / 4.626, tt 3.982 / 3.533 / 3.733, ff_cold 3.458 / 3.006 / 3.206 (was 17.0-18.7).
