# loop: the slow lock tail at ff_cold was the oscillator's gate bias settling after start-up

- **What failed:** at ff_cold the loop deck passed its lock window only just (+91 ppm against 100,
  CI run of f2a9ae0) and a run 0.08 µs longer failed (+127.7 ppm, build/lead/lk2_ff_cold); the step
  that follows met a loop still drifting (step agreement 26.67 % against 20). The model's
  acquisition from the same start followed the transistors within 50 ps for the first 54 reference
  cycles, then the two parted (docs/notes/loop-release-preset.md).
- **Reading the CI record** (loop/ff_cold/loop.txt of the CI run of f2a9ae0, by hand with
  build/lead/ana/drift.py and ripple.py, 2026-12-21): per reference cycle, the oscillator's
  frequency less Kvco (181 MHz/V, the bench's own) times the cycle's mean vtune less vmid, i.e. the
  oscillator's frequency at vmid as the loop meets it, fell from +7.1 MHz (40 ns) through +5.0
  (155-231 ns) and +4.4 (270-460 ns) to +4.1 MHz (615-730 ns). The loop was tracking a drifting
  oscillator: the divider's lateness stayed 40-60 ps past the pump curve's zero (981 ps) and the
  mean frequency kept +0.5 MHz (~+120 ppm) into the judged window. The tuning bench's band 20 at
  0.6106 V (the cycle-mean vtune in lock) reads 4.0620 GHz, within 0.5 MHz of N f_ref: the settled
  oscillator is where the tuning bench says; band search's 50 ns run (4.07038 GHz at vmid) and the
  precheck's hold window (11-19.5 ns, +6.32 MHz) read it early.
  vtune carries 86 mV peak-to-peak in lock: 28 mV at 2 f0 (the drains' 87 mV common mode at 2 f0
  through the varactors; also 60 mV pp before the release) and 11 mV at f_ref (the pump's pulses).
- **The node:** the oscillator alone at ff_cold, band 20, CM 16, vtune 0.63 V, 600 ns
  (build/lead/drift_ff, drift.cir and probe.cir): f fell 4.07084 -> 4.06808 GHz (-2.8 MHz) with a
  ~150 ns time constant while the pair's gate bias vg rose 0.8448 -> 0.8572 V and the replica's
  sr with it; vddo (ct), vt, the header's reference, the varactors' node, the DM bank's off nodes
  and the CM bank's nodes stood still. The start-up burst leaves charge on the gates (2.5 pF each
  behind 5 kOhm from vg), and vco_gbias's replica stack at 34 uA, its tail just below saturation,
  gives vg ~50 kOhm: it put the charge back with ~150 ns.
- **Fix:** the replica four times over (m=4 on its PMOS source, pair replica and tail replica,
  136 uA; +0.12 mW at tt): the same run settles 0.8 MHz, within ~100 ns (build/lead/drift_ff/A;
  vg 0.8501 -> 0.8531 V). vg's DC point is unchanged (0.8526 V at ff_cold by .op, both versions).
  A smaller vg capacitor (1 pF) on top changed nothing (build/lead/drift_ff/B): the gates' own
  capacitance dominates. In the chip the oscillator runs for microseconds of band search before
  the release, so this drift was mostly the deck's; the faster replica also shortens the settling
  after every band or CM code change. One wide PMOS finger instead of m=4 (w 54.4 um, l 1 um) carried
  20 uA, not 136 (build/lead/drift_ff/A/op2.cir): multiples it is.
- **The loop with the fix** (by hand, commit 2c19191's blocks and benches, build/lead/g4_*, three
  corners side by side under a load of 8-12 on 8 cores, 2026-12-21):

  | corner | residue read before release | k_rel | locked, after release | judged window (0.51-0.72 us) | step_err_pct | deck | CI run of f2a9ae0 |
  |---|---|---|---|---|---|---|---|
  | tt | -12.36 MHz | -4 | 0.480 us | 10.7 ps, +49.3 ppm | 4.32 | 5.06 s/ns | 0.47 us, +49 ppm, 2.94 % |
  | ss_hot | +2.63 MHz | +2 | 0.339 us | 14.9 ps, +74.9 ppm | 16.18 | 4.59 s/ns | 0.34 us, +77 ppm, 16.86 % |
  | ff_cold | +5.63 MHz | +1 | 0.365 us | 17.7 ps, +89.8 ppm | 19.56 | 5.77 s/ns | 0.39 us, +91 ppm, 26.67 % |

  At ff_cold the oscillator's frequency at vmid as the loop meets it now holds +4.5 MHz within
  0.2 MHz from 150 ns on (it fell from +7.1 to +4.1 MHz over 0.7 us before), and the model's
  acquisition from the run's own start comes within 26 ps of the transistors' divider lateness at
  0.41 us, 9 ps at 0.58 us and 1.4 ps at 0.74 us (47, 34 and 21 ps before; build/lead/ana/traj.py). The step agreement at ff_cold comes under 20 % (19.56), without margin. The lock window
  keeps +89.8 ppm: what is left is the loop's own slow tail after the preset's overshoot, which the
  model shows too, at about half the transistors' rate (the lateness falling 0.32 ps a cycle in the
  model, 0.65 in the transistors over 0.58-0.74 us); lock-ff-cold-tail stays on signoff/pending.
