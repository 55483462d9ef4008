# Release 0.2 close-out, parts 1-3: where it stood, as the README told it

The README opened with this history until part 4, where it became a manual again (design review R3-9,
R4-7). The text below is the README's, moved without change of figure; each figure keeps the CI run
that made it.

## The core until part 4

The oscillator was a tail-biased, current-limited NMOS LC core with AC-coupled gates, a 5-bit
differential band bank that carries a small common-mode share, a differential-mode varactor with an
F_CM compensator, and a 5-bit common-mode bank that an automatic calibration sets, meant to hold the
common-mode resonance at 2·f0 (F2). The specification names a class-D/F2 core: three class-D designs on
a coupled coil were measured with flicker counted, and the best beats this core's figure of merit and
starts everywhere, but its A_H2 has no peak to calibrate on, so this core stayed (note "vco: a class-D
core on a coupled coil (k 0.3) -- three designs, measured with flicker"). The design review of the
close-out (R4-1) found that the adoption test was stricter than row cal_accuracy; design C is the core
from part 4 on.

## Parts 1-3

The release 0.2 close-out: flicker counted in the F2 sweep (part 1); the CM range re-centred on the
bands in use, the class-D designs measured and the pair's gate bias made quiet with a filtered PMOS
follower, which takes the figure of merit to −177.2 / −175.3 / −179.1 dB at tt / ss_hot / ff_cold (part
2; CI runs of 324b9bc and b0e59db); part 3 has every noise source in the jitter as a spectrum, the
model's phase step within 5 % of the transistors' (step_agreement 1.47 / 1.52 / 4.89 %, CI run of
b0e59db) and the crossing runs, and is open on a calibration that finds the lowest phase noise.

## The CI run of b0e59db against that of 324b9bc

`.ci/run` on a clean clone of commit b0e59db (2026-12-22, started 15:40 UTC, eight cores, beside a copy
of shared/, HOME empty; two by-hand F2 sweeps shared the cores for its first 40 minutes). Its figures
equal those of the CI run of 324b9bc (32.3 min on a quiet machine) except the jitter, which now takes
the pump, the filter's resistors and the dividers as spectra, and step_agreement, whose model now
starts from the loop's state before the step. The CI run of b0e59db, beside two by-hand F2 sweeps for
its first 40 minutes and with the model's new noise spectra (about 15 s a corner), took 2726 s (45.4
min): loop 2312 / 2162 / 2596 s, model 1765 / 1658 / 2083 s.

## The gate bias before the filtered follower

Before it, the replica's small devices put 561 nV/√Hz on vg at 100 kHz (tt) and set L at every code
(L(1 MHz) −94.7 / −108.5 / −98.8 dBc/Hz at the kept code in the CI runs of dd4bd1a and 6ff5e10; note
"The pair's gate and tail bias sets the oscillator's phase noise"). The quiet bias costs CM pull at
the top bands (cm_pull 0.217 / 0.190 / 0.270 in the CI run of 324b9bc against 0.204 / 0.155 / 0.248
before, in the CI runs of dd4bd1a and 6ff5e10) and through it a wider Kvco window.
