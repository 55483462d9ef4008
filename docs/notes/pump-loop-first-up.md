# pump: the locked-loop run lost its first UP at ss silicon, -40 C

Found by the crossing runs of the design review's R3-8 (2026-12-22, by hand, build/crossings; not
committed). At the crossing ss silicon with the slow passives, -40 C, 1.14 V, coil Q 12, the `pump`
bench failed in its locked-loop part: "loop: not locked (vtune mean 0.1239 V, drift 36.7 mV in 16
cycles)". The same bench passed at the three corners and at the other three crossings.

## Cause: the bench, not the pump

The loop deck releases the PFD's reset and lets go of the filter's held state, then meets the first
reference edge. It released the reset 0.5 ns before that edge. At that crossing the PFD's internal
reset falls below 0.2 V about 0.3 ns after the release, and the UP side's arm node (xp.a, charged
through two series PMOS) stands at 0.61 V when ref rises, against the ~0.7 V it needs (copy of the
deck with more saves, build/x1pump/diag1.cir). That reference edge is lost, the next divider edge
sets DN, and from then on the PFD pairs each divider edge with the next reference edge: DN for
5.4-5.7 ns a cycle, 430-520 fC a cycle out of vctrl, and vctrl runs from 0.60 V to ~0.1 V, where the
DN sink runs out of headroom.

A sweep of the lead from the reset's release to the first reference edge (the PFD and pump alone,
vctrl at 0.6 V, build/x1pump/arm_sweep.py) gives the lead UP needs: at 0.5 ns it misses at that
crossing and at ss silicon, -40 C, 1.14 V with typical passives, and fires at ss_hot only just; at
0.6 ns it fires everywhere; tt and ff silicon fire from 0.3-0.4 ns.

In the product the logic releases pfd_rst on ref's falling edge, half a reference cycle (3.2 ns)
before the next rising edge, and in lock the arm node recharges while ref is low for ~3.2 ns each
cycle, so the product never meets the bench's 0.5 ns. Copies of the failing deck with the release 2 ns
and 3.2 ns before the edge hold lock over the bench's 32 cycles (vtune mean 0.6007 V, drift -1.5 mV
in 16 cycles), UP ~1.25 ns and DN ~278 ps a cycle: diagnostics, not the fix.

The pump and PFD at that crossing are otherwise in order: Iup 86.4 and Idn 87.2 uA at 0.6 V, the
idle buffer follows vctrl within 25 mV from 0.05 to 1.0 V, the charge curve's lock offset 978 ps.
The PFD's reset pulse there, 285.5 ps against 150-250, is a separate miss (pfd-reset-temperature).

## Fix

`benches/pump.py` run_loop releases the reset half a reference cycle before the first reference edge,
as the logic does, and starts the filter from its periodic state at that phase. The runs after the
fix are in the design review table's crossing section and on signoff/pending.
