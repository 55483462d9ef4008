# vco: the start-up bench stops at ff silicon, 125 C (header's vraw node)

- **What failed:** in the CI run of commit f6da96a (2026-12-21), the `startup` row at ff_cold with
  `at temp = 125` gave no figure: the run of DM 12, vtune 0.9 V printed ngspice's
  "Warning: singular matrix: check node xvco.xhdr.vraw" in its operating point, ngspice then found
  the point by dynamic gmin stepping and finished (exit 0), and benches/spice.py refuses any run whose
  log holds a singular-matrix line. The other eight corner-temperatures gave 0 fails (smallest swing
  0.48 V at ss_hot, 125 C).
- **Cause: not found.** vraw is the middle tap of the header's rppd reference divider (XRH to vhi,
  XRM to vth, blocks/vco_header.spice), with the 2 MOhm rhigh filter and the precharge resistor also
  on it, so it is not a floating node: the singular pivot came in the first Newton pass of the
  operating point, which ngspice then left by gmin stepping. Read only; no run was made to find why
  this one point (DM 12, vtune 0.9 V, ff silicon, 125 C) and no other hits it.
- **Fix, not yet made:** find what the first pass trips on (a .nodeset on the header's reference
  nodes from their known ratios is one candidate), then rerun `signoff sim signoff/vioquad.toml startup --corner ff_cold --at temp=125`
  and every oscillator bench. Accepting a recovered operating point in benches/spice.py is the other
  way; it was not taken, since a bench that reads a warning as a pass could hide a real failure.
