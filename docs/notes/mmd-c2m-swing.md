# mmd: chain stalls at ss_hot (open)

- **Failed:** `benches/checks/mmd_check.py` at ss_hot: no div edge at 4.0625 GHz, N = 26, although
  the CML cell with its converter divided there (`build/mmd/t_cml.py`) and the three TSPC cells
  divided from an ideal 2 GHz clock with p at 0.65 V (`build/mmd/t_cells.py`), both at ss_hot.
- **Seen in the whole level at ss_hot:** the converter's node d1 rose only to 0.74 V (1:1 PMOS
  mirror), so ck1 stayed at 0.18 V when low and the first TSPC cell stopped (4 ck2 edges in 17 ns);
  the NMOS-only p latch left p at 0.53–0.64 V on the cells' p gates.
- **Tried:** a 1:2 mirror (ck1 then −0.02 … 1.15 V) and a transmission-gate p latch. The level still
  gave no div edge at ss_hot, and the changed netlist lost its DC operating point at tt, so both
  were taken back out; the committed netlist is the one verified at tt and ff_cold.
- **Run:** `benches/checks/mmd_check.py --quick` at ss_hot and tt.

## Release 0.2 (redesign, design review R-9)
The first cell now has a tail and a clock pair per latch and takes its converter input from the A
master; the converter's first inverter sits in the middle of d1's swing, and ck1 swings rail to rail at
every corner (-0.02 .. 1.14 V at ss_hot, build/mmd/t/tc2m.py, 2026-12-20); p passes a transmission-gate
latch (full swing). The whole divider counts at ss_hot: benches/mmd.py (see docs/notes/mmd-restart-fight.md
and docs/notes/mmd-cell1-modin-setup.md for the two failures met on the way).
