# pfd: reset pulse width over the corners

- Release 0.1 (kit flops, 74 devices): a21oi reset, no added delay: overlap 364 ps tt, 514 ps ss_hot, 266 ps
  ff_cold, above 150-250 ps at every corner: sg13g2_dfrbpq_1's RESET_B-to-Q alone is >= 220 ps.
- Release 0.2 (blocks/pfd.spice, 33 PSP devices + one rhigh): own dynamic flops with D = 1 (arm node, state
  node with a weak keeper, output and complement inverters) and an OAI21 reset on the active-low state nodes.
- Attempt 1, OAI with no delay: a dead zone. With one side's edge 1 ns late the reset fired while that
  side's state node was only half-way down (0.6 V): no pulse on the late output (build/pump/tpfd_tt, tt).
  A PMOS pair wired in parallel instead of series in the OAI also left rsti at 0.36 V (fixed).
- Attempt 2, gate delays only (widened loop): overlap 147 ps tt, 199 ps ss_hot, 108 ps ff_cold: gate
  delays spread 1.8x from ff_cold to ss_hot, while 150-250 ps allows 1.67x.
- Fix: an R-C of rhigh (w 0.5u, l swept 0.2-4u) into a 1u/0.5u MOS gate after the OAI. rhigh's
  -2300 ppm/K offsets its wcs/bcs sheet at 125/-40 C, so the R-C part spreads only ~1.17x. At l = 1.4u, PFD
  driving the cp, vctrl 0.6 V (build/pump/tpfd_*, 2026-12-21):

| overlap of up and dn (ps) | tt | ss_hot | ff_cold |
|---|---|---|---|
| dt = +1 ns (ref leads: the lock offset's side, DN's pulse) | 193 | 240 | 151 |
| dt = -1 ns (div leads, UP's pulse) | 199 | 249 | 154 |
| dt = 0 (in phase) | 208 | **261** | 162 |

- Still open: in phase, ss_hot is 11 ps over 250 ps. In lock the bleed holds ref 0.96 ns ahead (the first
  row), so the loop never sits in phase; the bench prints reset_ps (the larger of dt = +-1 ns),
  reset_min_ps and reset_inphase_ps. Making the gate part faster still (it is ~145 ps of the 200 at tt)
  would let the R-C take a larger share and narrow the spread.
- The pump bench (benches/pump.py, curve run, 0.5 ps grid, 2026-12-21; build/pump/bench_<corner>):
  reset_ps / reset_min_ps / reset_inphase_ps = 199.5 / 194.5 / 207 (tt), 248 / 241.5 / 258 (ss_hot, first
  run), 155 / 152 / 162.5 (ff_cold). The curve's slope at dt = 0 is 0.96-1.03 of Icp: no dead zone.
