# vco: varactor saturates toward vtune 0.9 V

- What failed: at vddo 0.367 vdd almost all of the tuning lay between vtune 0.3 and 0.6 V; from 0.6 to 0.9 V
  f moved only 10-18 MHz (benches/tuning.py, tt, first cut).
- Cause: the varactor's Vgs is v(la) - vtune. With drains swinging 0..0.85 V, the C-V step (Vgs ~ 0.35 V)
  sweeps only vtune -0.35 .. 0.5 V. The sizing had assumed a class-D swing to 1.4 V.
- Fix (partial): vddo raised (0.46 vdd, then 0.43 vdd for stress) and the varactor cut to 480 um a side.
  At 0.46 vdd, tt, Kvco was ~600-700 MHz/V at 0.4-0.5 V, ~330-410 at 0.6 V, ~180 at 0.75 V and ~60-90 at
  0.85 V (build/vco/hand/run2.py, DM 0/13/31). It misses +-15 % over any window wider than ~0.1 V, and at
  0.43 vdd the top of the window flattens further.
- Still open: the gates need a DC bias near 0.9-1.0 V (MIM coupling plus a bias resistor from a supply).
  That needs a port the varactor's line (la lb vtune vss) doesn't have.
- Followed up in release 0.2 by the sliced varactor (gates of two slices AC-coupled and biased from a vdd
  ladder, the port line gains vdd): docs/notes/vco-varactor-slices.md.
