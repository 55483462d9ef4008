# loop: the MMD's restart aligns the loop only if its latency is about N input cycles

- **What the bench does:** the sequencer's flop lets the MMD's `restart`, the pump's `hold` and the
  PFD's `rst` go together, 100 ps (its clock-to-q) after a reference rising edge (benches/vioquad.py,
  T_REL = 20.3 ns). The PFD is held reset during band search, so it never sees the reference alone
  (a tristate PFD would otherwise hold UP high through the whole hold and dump a full cycle of
  charge at release). The first reference edge the PFD sees is the next one, T_ref later.
- **What failed:** with a divider whose first edge after restart comes K input cycles later, the
  first phase error the PFD reads is K*T_vco + 100 ps - T_ref, i.e. -(N - K)*T_vco + 100 ps: the loop
  starts phase-aligned only when K is about N (26 in integer mode). Runs with the restart stand-in
  (build/loop/standin/mmd_restart.spice, the release-0.1 divider whose inputs are frozen while
  restart is high; not the product): run1 (inputs frozen at t = 0) gave K = 4.2 cycles, the first
  div edge 1.03 ns after release and a 5.3 ns DN pulse, vctrl 0.60 -> 0.47 V within 12 ns
  (build/loop/run1_tt, precheck). run3 (frozen just after a div edge, armed after 5 ns) froze the
  chain with div half-risen and gave K = 18: the first div edge 1.86 ns before the reference's
  (build/loop/run3_tt/precheck.txt, tt, 2026-12-21).
  With the mmd helper's divider with restart (its working tree of 2026-12-21 00:22, not yet
  committed; build/loop/run4_tt, tt, band 16 at 4.0622 GHz): the first div edge came 4.27 ns after
  the release, K = 17.3 input cycles, then 6.408 and 6.410 ns periods (it divides by 26); the PFD's
  first reading is -2.04 ns (div early), a third of a reference cycle.
- **Cause:** the release is phase-aligned by the divider's latency, not by the deck. A restart that
  starts the count (the chain's state just after a div edge) gives K = N - (a fraction of a cycle).
- **Fix, for the mmd helper and the lead:** the mmd bench prints restart_cycles (K). With K = N +- 1
  the deck as written starts aligned (error within a cycle of T_vco, ~0.25 ns). With a small K the
  sequencer should instead let the PFD's reset go half a reference cycle before the release edge
  (on refclk's falling edge), so that the release edge itself pairs with the first div edge: error
  K*T_vco + 100 ps. The deck takes whichever the MMD's stated K calls for; until the mmd level with
  restart is committed it runs on the stand-in and says so.

## Release 0.2, later the same day: two divider latencies, two release schemes
- **Falling-edge release (for K ~ 18):** with the 136-device divider (K = 17.8-19.1 cycles over the
  corners, benches/mmd.py) the sequencer let restart, hold and the PFD's reset go on refclk's falling
  edge: the first div edge then falls (K - N/2) T_vco + clock-to-q after the next rising edge,
  1.1-1.5 ns, beside the bleed's lock offset (0.94-0.98 ns). Built in rtl/vioquad_logic.sv and the
  deck (commit 40fa82b); its precheck at tt (build/lead/loop_tt, band 15) put the first div edge at
  27.837 ns, 1.24 ns after the reference edge at 26.6 ns.
- **Cause of the change:** the divider was cut to 126 devices (commit 17aded3) and its last cell now
  sets div on its first clock edge after restart: K = 3.0-5.9 cycles (0.8-1.5 ns), so the
  falling-edge scheme would start the loop half a reference cycle out.
- **Fix:** restart and hold fall on a rising refclk edge, and the PFD leaves reset half a cycle
  before (on the falling edge after seq's restart_r, then restart through one more rising-edge flop;
  rtl/vioquad_logic.sv, the logic test checks the half cycle). The PFD takes that rising edge as its
  first reference edge and the divider's first edge follows K cycles later. Precheck at tt
  (build/lead/loop_tt, band 15, commit efa3606): first div edge at 21.181 ns, 0.98 ns after the
  reference edge at 20.2 ns; the lock offset there is 0.976 ns (benches/pump.py). The whole loop run
  by hand was stopped to give the machine to the CI run; the CI run's loop bench is its first.
- **Still open:** the alignment rests on K, which moves ~2 cycles over the corners (0.5 ns); a
  restart that starts a full count (K ~ N) would make it independent of the divider's cells
  (signoff/pending, mmd-device-budget's note).
