# mmd: cell 1 swallowed twice at ss_hot (modin came back too late)

- **Failed:** `benches/mmd.py --only small` at ss_hot, 4.85 GHz: modulus 16 right, 22 counted 24 and 31
  counted 36 (2026-12-20, build/mmd/bench). Cell 1 (first TSPC cell) gave two m1 pulses in one cycle.
- **Cause:** cells clocked the next cell on A falling (out = not A), so a cell's modin moved one clock
  period before it was read again. For cell 1 at 2.43 GHz (412 ps): ck1 to ck2 rise 152 ps, ck2 rise to
  m2 fall 198 ps, so m2 fell 58 ps before cell 1's next read and its ratioed stage 1 had not recovered.
  Upsizing cell 1's stage-1 pull-ups and stages 2-3 fixed 31 but not 22.
- **Fix:** each cell's out is A (an inverter on ab): the next cell clocks on A rising, so modin moves just
  after A rises and is read two clock periods later, at the edge where A rises again (as the CML cell
  already does with the converter following A). The restart state moved with it (clocks held high).
- **Run that shows the fix:** same bench at ss_hot: 16, 22, 31 all right (0 wrong); then the whole
  bench (`benches/mmd.py`: every modulus 16..31, a MASH-like sequence, the small drive) at 4.85 GHz,
  wrong_moduli = 0 at ss_hot, tt and ff_cold (build/mmd/bench_<corner>, 2026-12-21), and the MASH-like
  sequence with p written 2 ns after div at ss_hot (`--only late`, build/mmd/late_ss_hot): 0 wrong.
