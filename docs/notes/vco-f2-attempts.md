# vco: making F2 measurable (R-1, RP-5) -- the designs tried

Bench: benches/f2sweep.py (method in its docstring). "Screen" = a pass-1 style run of the same deck at
vtune 0.6 V, CM codes 0, 4, ..., 28, 31, DM 16 (build/core/screen.py). All runs by hand on 2026-12-20/21,
corner tt unless said, with the varactor and header as committed in release 0.1 (the working copies of
those two blocks were being changed by their owners during these runs). Folders under build/core/.

| # | design | run | A_H2 (mV) code 0 / peak (code) / 31 | gates' 2 f0 CM | notes |
|---|---|---|---|---|---|
| 0 | first core: gates = other drain, sources grounded | base_tt (full sweep) | 57.5 / 63.2 (31) / 63.2: rising, no peak | = drains' | L(1 MHz) -122.0 dBc/Hz at code 16, FOM -183, 13.5 mW, f pull 21.3 MHz over the codes at vtune 0.6 (R-6 said 21.4); run before the kicks were spaced on the held f0, so some codes' kicks bunched in phase (the -115.7 at code 3) |
| 1 | gates AC-coupled (1.94 pF), sources grounded, ideal vg 0.6 V | s1 (screen) | 104.0 / 104.1 (4) / 101.7: flat | 0.79 of the drains' | RP-5 confirmed: coupling caps pass 2 f0; pull 33 MHz |
| 2 | as 1, pair on an ideal 12 mA tail with 0.3 pF on the common source s | s2 (screen) | 133.1 / 148.0 (12) / 109.7: clear peak | 1.0 | shows the mechanism: the CM must see a high impedance at s; drains went to -0.09 V: no real tail has that headroom |
| 3 | as 1, real tail 144/0.25 um, its gate at vg (replica bias) | s3 (screen) | 90.1 / 93.3 (16) / 90.0 | 0.81 | tail in triode at vg ~0.94 V: s is a 12 ohm resistor; 16 mW |
| 4 | tail 300/0.25 um on its own bias vt (ideal 0.6 V), vg ideal 0.75 V | s4a (screen) | 53.8 / 57.4 (12-16) / 52.8 | 0.85 | pull 12 MHz; 10.7 mW; 160 um pair (s4b): 59.0 / 61.8 (12) / 54.3 |
| 5 | **kept**: 4 with vg, vt from the replica leaf vco_gbias | d7_tt (full sweep) | 69.4 / 77.2 (20) / 74.4: interior peak, +3.8 % | 0.83 | L(1 MHz) -117.4..-118.8 flat within the bench's scatter (one outlier -114.7 at code 5); best code 10, not within 2 of the peak; FOM -178; 14.2 mW; pull 14.9 MHz at vtune 0.6, i.e. 0.106 of the band's 141 MHz span (kv7) |
| 5' | 5 with vddo raised to 0.55 vdd (header's divider changed in a copy) | kv8 (screen) | 61.2 / 67.6 (16) / 64.7 | -- | differential amplitude 1.12 V (0.82 V at 0.43 vdd), drains 0.17..1.31 V |

Design 5 at the three corners (full sweeps, DM 16, f0 held by vtune; build/core/d7_tt, d9_ss_hot,
d10_ff_cold; cells: this commit's coil, vco_core, vco_gbias with release 0.1's varactor and header):

| corner | A_H2 code 0 / peak (code) / 31, mV | peak/edge | L(1 MHz) at 16, best (code), worst | best to peak | FOM at 16 | P mW | diff. amplitude | f pull at vtune 0.6 | run |
|---|---|---|---|---|---|---|---|---|---|
| tt | 69.4 / 77.2 (20) / 74.4 | 1.038 | -117.5, -118.8 (10), -114.7 | 10 codes | -178.1 | 14.2 | 0.81 V | 14.9 MHz | 835 s |
| ss_hot | 38.1 / 41.2 (16) / 38.6 | 1.068 | -115.0, -115.8 (15), -114.0 | 1 code | -176.0 | 12.4 | 0.58 V | 7.2 MHz | 500 s |
| ff_cold | 99.5 / 106.4 (24) / 105.3 | 1.010 | -120.2, -120.9 (28), -118.8 | 4 codes | -180.6 | 15.6 | 1.01 V | 24.5 MHz | 656 s |

The gates' 2 f0 CM is 0.79-0.86 of the drains'. Over all codes the L(1 MHz) figures lie within about
+-0.5 dB of their median but for single outliers (tt code 5, ss_hot codes 27-30, ff_cold 29-31): the
"best" codes above are the bench's scatter, not an F2 minimum (ss_hot's 1-code distance included), and
cal_gain (worst less best: 4.0, 1.8, 2.1 dB) is scatter too. Largest voltage between saved nodes (drains,
gates, s, ct, ground): 1.25 V tt, 1.14 V ss_hot, 1.30 V ff_cold (gate to ground). Run times are on a
machine shared with seven other benches.

Start-up of design 5 (benches/startup.py: DM 0, 4, ..., 28, 31 at vtune 0.3 and 0.9 V, CM 16, from a
20 fC kick, 30 ns): every point starts at every run. Smallest steady differential amplitude and longest
time to 90 %: ss silicon, 1.14 V, -40 C (R-2's failing case) 0.70 V, 3 ns (build/core/su_ss_m40); tt
0.71 V, 3 ns (su_tt); ff_cold 0.90 V, 2.5 ns (su_ff_cold); ss_hot 0.48 V at DM 31, 4.5 ns (su_ss_hot).
The first core died on ss at -40 C in DM 0, 16 and 31 (R-2). Not run: ss at 27 C, ff at 125 C, all 32
bands.

## What failed
Only half of the acceptance: A_H2 has an interior peak (tt, design 5), but the 1 MHz phase noise is flat
over the codes within the bench's resolution (about +-0.5 dB from 10 kicks a code), so "PN lowest within 2
codes of the peak" is not shown. The peak is weak (4-7 %, against 35 % with the ideal tail of design 2).

## Cause
- The pair's common-mode conductance. With the gates' CM following the drains' (caps pass 2 f0: 0.8),
  the pair loads the CM tank with 2 gm unless its common source is a high impedance at 2 f0. A real
  tail's drain junction plus the pair's source junctions put ~0.5-0.8 pF on s, ~20-40 ohm at 8 GHz,
  against ~200 ohm for the CM tank's own parallel loss: the CM Q stays ~1.5-2.
- Headroom: vddo is 0.43 vdd (~0.52 V) from the header, and the tail needs ~0.1-0.15 V on s, so the
  drains swing only 0.14..1.0 V (0.8 V differential against 1.18 V before). That costs ~3.4 dB of L and
  is most of the FOM loss (-183 -> -178).
- The bench counts each drain's noise only through the differential ISF (its common half is not
  kicked); the F2 mechanism acts on that common half (CM-to-phase through the 2 f0 waveform), so a PN
  change with the code may be under-measured. A third, CM kick train (charge into la and lb together,
  taken back at ct) is the missing measurement.

## Fix, or why none yet
- Header (owner: header): vddo ~0.55 vdd with this core (design 5'): +0.3 V of swing, drains <= 1.31 V
  at tt; ff_cold stress to be checked.
- Core: less junction on s (a tail of longer L in weak inversion is larger; splitting the pair into
  fewer, longer fingers; or a pair of 160 um whose gm still starts every band at ss -40 C), and the CM
  kick train in the bench. Not done for lack of time in this session.
