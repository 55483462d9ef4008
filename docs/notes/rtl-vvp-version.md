# rtl: d_cosim refused a VVP image from the other Icarus install

- **What failed:** `benches/checks/cosim_check.cir` with `loop_digital.vvp` compiled by
  `/usr/bin/iverilog` stopped at start-up: `Error: VVP input file 12.0 can not be run with run
  time version 13.0 (stable)`; no measure ran (tt, run folder build/rtl/v12).
- **Cause:** the machine has two Icarus installs, `/usr/bin` (12.0) and `/usr/local/bin` (13.0).
  ngspice's `ivlng` loads `/usr/local/lib/ngspice/libvvp.so`, built from 13.0, and a VVP image
  only runs under the release that wrote it. Which `iverilog` a build finds depends on PATH.
- **Fix:** `rtl/build.sh` compiles with the `iverilog` beside `ngspice` (same prefix as the
  libvvp it loads; `$IVERILOG` overrides) and prints the image's version line. `spice.run` turns
  the `Error:` line into a failed run, so a mismatch can never pass silently. `tests/test_rtl.py`
  runs `vvp` from the same folder as the `iverilog` it found, so it works with either release.
- **Run that shows the fix:** `benches/checks/cosim_check.py`, tt, ss_hot, ff_cold: p = 10 in
  integer mode, mean y = 0.49994 at fraction 0.5.
