# vco: the class-D core's operating point fails with one method or another

Release 0.2 close-out, part 4 (the class-D core adopted). By hand, 2026-12-22, runs under build/ (not committed).

## What failed
- Start-up bench, ss silicon, 1.14 V: with `.options noopiter` (gmin stepping first) the operating point met
  "singular matrix: check node n.xvco.xhdr.xrz.nr1#i2" (the header's zero resistor's inner node) at -40 and
  27 C, DM 0 and DM 8; source stepping then found the point, but benches/spice.py refuses any log with a
  singular matrix (build/signoff/vioquad.sim.startup, ss_hot).
- The same deck with source stepping alone (`gminsteps=0`) failed at 27 C, DM 12, and at -40 C, DM 0
  ("Transient op failed, timestep too small", node ib), where the plain Newton pass followed by gmin stepping
  found it (build/lead/op2).
- With the gate bias's OTA (blocks/vco_gbias.spice), all three methods failed at ss, -40 C, DM 16, vtune 0.9 V.
- The header bench's oscillator run at ff_cold (singular matrix at the same node; build/f2print) and the
  loop deck's precheck at ff_cold (every stepping and the transient op failed, "trouble with node ib_cml";
  build/lead/loop1_ff_cold).
- Also: the start-up bench's one-session deck (every point's operating point solved after the previous
  point's transient) failed at tt on the second point; each point now runs in a deck of its own.

## Cause
The class-D pair draws ~14 mA at its DC point with its gates at vg and its sources grounded, and the CM
cells' nodes nc_j, off, have no DC path but junctions: the matrix is near-singular in gmin stepping, and
which method reaches the point depends on the corner and the codes. Not one circuit fault; no run showed a
second solution.

## Fix
- benches/spice.py's start-up file sets `option rshunt=1e12` (1 Tohm from every node to ground, 1 pA at
  1 V against the smallest currents read here, the pair's gate currents of tens of nA). With it each of the
  three methods found the ss, -40 C, DM 16 point (build/lead/op3).
- benches/spice.py `run()` tries the next method when a deck's operating point fails or meets a singular
  matrix: the deck as written, then `.options noopiter`, then `.options noopiter gminsteps=0`. The run that
  is read still has no error and no singular matrix in its log; a failed try's log is kept beside the run
  as NAME.opK.log.
- Start-up at the nine silicon and temperature points then: tt 0 / 0 / 0 fails (build/signoff/
  vioquad.sim.startup), ff 0 / 0 / 0 (build/lead/su_ff), ss 0 / 0 / 0 (build/lead/su_ss, with the three
  tries inside the bench itself, before run() took them over).
