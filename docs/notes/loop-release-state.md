# loop: the filter did not start at vmid; the deck's .ic fought the hold

- **What failed:** in the CI run of commit f6da96a (2026-12-21) the loop was not locked at tt and
  ss_hot 0.55 µs after release. Reading that run's records (build/signoff/vioquad/spec/loop/CORNER/
  precheck.txt of the clean clone) before the release, with hold on: vctrl sat at 0.591 V (tt, vmid
  0.600), 0.523 V (ss_hot, vmid 0.570) and 0.652 V (ff_cold, vmid 0.630), and the filter's inner node
  z behind R1 at 0.598 V at ss_hot. The bias block alone puts vmid at 0.5993, 0.5690 and 0.6295 V at
  its operating point (by hand, 2026-12-21, /tmp/vm/*.cir on that run's header and cells).
- **Cause:** the loop deck held `.ic v(vctrl)=0.6 v(vtune)=0.6 v(xlpf.z)=0.6` at every corner. The
  operating point then forced vctrl to 0.6 V against the hold switch, so vmid's buffer left it with its
  output device cut off; released at t = 0 it slewed through its 3 pF Miller capacitor and pulled vmid
  and vctrl 50 mV low at ss_hot within 10 ns (a 20 ns rerun of that deck with vmid saved,
  /tmp/vm/ss/pre.txt: vmid 0.517 V at 10 ns, 0.526 V at 20 ns), while C1 (37-41 pF behind R1,
  0.4 µs) kept the .ic's 0.6 V. The loop was let go with vctrl and C1 apart by 30-75 mV, a kick of
  6-15 MHz on top of band search's residue.
- **Fix:** no .ic (commit 1a094ea). Hold ties vctrl to vmid through the transmission gate, and at DC
  no current flows in R1 or R3, so the operating point puts vctrl, z and vtune at the corner's vmid by
  itself, as band search leaves them in the chip.
- **Also read in that run:** even from a release near the lock offset the loop settles slowly. At tt
  the oscillator started 13 MHz low (band 15, band search's 4.0532 GHz at vmid plus the deck's loads),
  overshot to +610 ppm at 0.40 µs and was still at +490 ppm at 0.56 µs: a type-II loop with its zero a
  third of the crossover overshoots a frequency step by about a quarter and settles on the slow
  closed-loop pole near the zero. The sampled model with the ff_cold fit (2.05 MHz, 53°) needs a
  window starting 0.77 µs (8 MHz) to 0.86 µs (14 MHz) after release to pass the 32-cycle lock test
  (by hand, /tmp/lockstudy.py, not committed), so 0.55 µs cannot show lock from band search's worst
  residue (half a band step, 12-14 MHz).
