# pump: UP/DN mismatch over the control window

- Release 0.1: L = 2 um PMOS / 8 um NMOS sources, narrow steering switches that cascode the sources, MPD's
  VDS matched to MR's, MND 1.1 % wide: +3.7 %, -0.8 %, -3.7 % at vctrl 0.3, 0.6, 0.9 V (tt), -7.7 % at
  0.9 V ss_hot. Cause: the kit's lv NMOS gains ~2.5 % of current per 100 mV of VDS even at L = 8 um, and
  the UP source's PMOS nears triode at the window's top.
- Release 0.2 (blocks/cp.spice): a quarter-size replica of source, both switches (held on) and sink, whose
  middle node r an amplifier A3 holds at vctrl by setting the sinks' gate ng.
- Attempt 1, A3 as two 5T OTAs (NMOS and PMOS input) on one output: the sinks' gate sits at ~0.34 V (8u/8u
  fingers, weak inversion), which the NMOS OTA's output cannot reach with its input at 0.7-0.9 V; r stuck
  at 0.68 V and the mismatch stayed -3.1 % tt, -8.0 % ss_hot at 0.9 V (build/pump/tdc2_*, 2026-12-21).
- Fix: the NMOS pair's r-side current mirrored by PMOS into ng against a 1.25 uA sink (a transconductor:
  no output-level limit), the PMOS OTA as before. Measured (build/pump/tdc2_*, 2026-12-21), (Iup - Idn)/mean:

| vctrl (V) | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 |
|---|---|---|---|---|---|---|---|
| tt (%) | -0.12 | -0.30 | -0.47 | -0.58 | -0.60 | -0.55 | -0.22 |
| ss_hot (%) | -0.67 | -0.50 | -0.62 | -0.68 | -0.67 | -0.50 | +1.92 |
| ff_cold (%) | -0.01 | -0.17 | -0.30 | -0.44 | -0.50 | -0.49 | -0.39 |

- The bleed, 3 of the sink's 20 fingers on ng, is 15.3-15.8 % of Icp at tt, 14.7-15.9 % ss_hot, 15.2-16.1 %
  ff_cold over 0.3-0.9 V. What is left: mirror mismatch (not simulated: no mismatch models run here) and
  A3's offset; at ss_hot 0.9 V the UP source itself is near triode (Iup 78.6 uA against 84.6 at 0.3 V).
- Attempt 2's A3 (2.5-6.25 uA tails, no zero) rang at ~15 MHz with the pulses: the bleed wandered 14-17 uA
  from cycle to cycle and the charge curve at 0.6 V wobbled +-15 fC (build/pump/bench_tt, first run). Its
  loop crossed over near the pole at r. Fix: 0.2-0.4 uA tails and R_Z (6.6 kOhm) in series with the sink
  gates, a zero at ~2 MHz: the bleed steady to 0.01 uA (build/pump/tring, tt), the curve smooth.
- Bench (benches/pump.py, 2026-12-21): worst mismatch -0.56 % at 0.7 V (tt), +2.40 % at 0.9 V (ss_hot),
  -0.48 % at 0.7 V (ff_cold); bleed 15.2-16.2 % of Icp at all three.
