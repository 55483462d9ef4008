# loop: the behavioural oscillator's half-sine stalled the swap runs

- **What failed:** the block-by-block swap from the behavioural loop to transistors. With the
  oscillator behavioural and the divider on transistors (`benches/vioquad.py loop --ideal vco`,
  tt, band 17), ngspice stopped at t = 2.7 fs: "Timestep too small", trouble at vvdd#branch
  (build/lead/swap_s3, first try). The two runs with the divider also behavioural
  (`--ideal pfd,cp,vco,mmd` and `--ideal vco,mmd`) ran over 45 CPU minutes without ending and were
  stopped, where the whole transistor deck needs about 100 for the same 1.5 µs.
- **Cause:** the behavioural drains were a class-D half-sine, `1.382*max(0, sin(2*pi*phase))`,
  whose slope jumps at every zero. Into the AC-coupled inputs of the divider and the /2 each jump
  is a current step, and the solver cut its step at every half cycle.
- **Fix:** the behavioural oscillator now gives the near-sine that the transistor core gives,
  0.45 ± 0.43 V in antiphase (benches/fixtures/ideal.spice, docs/notes/vco-sine-regime.md). The
  run with the oscillator behavioural then started and ran (build/lead/swap_s3).
