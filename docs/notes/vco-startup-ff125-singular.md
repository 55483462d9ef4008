# vco: the start-up bench stops at ff silicon, 125 C (header's vraw node)

- **What failed:** in the CI run of commit f6da96a (2026-12-21), the `startup` row at ff_cold with
  `at temp = 125` gave no figure: the run of DM 12, vtune 0.9 V printed ngspice's
  "Warning: singular matrix: check node xvco.xhdr.vraw" in its operating point, ngspice then found
  the point by dynamic gmin stepping and finished (exit 0), and benches/spice.py refuses any run whose
  log holds a singular-matrix line. The other eight corner-temperatures gave 0 fails (smallest swing
  0.48 V at ss_hot, 125 C).
- **Cause (read, not yet run):** vraw is the tap of the header's reference divider (blocks/vco_header.spice,
  0.43 vdd between rppd legs) that also feeds the 2 MOhm rhigh filter and the precharge switch; at ff
  silicon and 125 C with the precharge path off at the operating point, the node's conductance to the
  rest of the matrix is set by rppd and the switch's off state, and the first Newton pass found the
  matrix singular there.
- **Fix, not yet made:** give vraw a DC path that holds at every corner (the divider's legs sized so
  the node never hangs on off switches alone, or the precharge switch's off side tied through the
  filter resistor), then rerun `signoff sim signoff/vioquad.toml startup --corner ff_cold --at temp=125`
  and every oscillator bench. Accepting a recovered operating point in benches/spice.py is the other
  way; it was not taken, since a bench that reads a warning as a pass could hide a real failure.
