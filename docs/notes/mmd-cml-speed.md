# mmd: CML cell divided by 2 but not by 3 at 4.36 GHz (RC of the latch nodes)

- **Failed:** with 2 kΩ loads, 6 µm pairs and 200 µA a pair, `mmd_cml23` divided by 2 at 4.36 GHz
  but counted 3,2,2,2,3,… instead of 3 in its /3 mode (modin = p0 = 1); /3 was clean at 2 and 3 GHz.
- **Cause:** each output node carried ~30 fF (two drains, the hold pair's gate, the next pair's gate,
  the logic input, a wide rppd's own capacitance): RC ≈ 60 ps against a 115 ps half period, so the
  A → M → A loop of the /3 mode did not settle within a half period.
- **Fix:** 1.33 kΩ loads drawn narrow (rppd w=1u, a quarter of the parasitic), 5 µm pairs, 300 µA a
  pair (tail 600 µA a flip-flop): RC ≈ 25 ps, swing still 0.4 V.
- **Run:** `build/mmd/t_cml.py 4.36e9 1.2 1.2` (scratch deck), tt.
