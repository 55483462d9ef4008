# loop: d_cosim made every time point cost five times as much

- **What failed:** the loop deck with ideal PFD, pump, oscillator and divider, the transistor bias
  and filter, and the MASH in d_cosim, took 64 s for 20 ns: 14 673 time points and 323 762
  Newton iterations, 22 a point (tt, build/lead/ideal, 20 ns). Without the MASH the same deck
  needed 3 iterations a point.
- **Cause:** the dac_bridge driven straight from d_cosim's outputs. With the bridge removed, or
  with d_cosim's input clock held still, the count fell back to 3 a point only when the bridge
  was gone: each time point the bridge was re-evaluated with the analog solution, whether p
  changed or not (5 ns runs: 33 450 iterations with the bridge on d_cosim, 4 164 without it).
- **Fix:** each p bit passes through an XSPICE d_buffer (10 ps) between d_cosim and the
  dac_bridge (benches/fixtures/mash_cosim.spice): 4 711 iterations in the same 5 ns run. The
  logic's latency from div to p grows by 10 ps, to about 80 ps, far inside the 2 ns that the
  divider allows.
