# vco: the tail-biased core leaves blocks/ (where its last figures stand)

Release 0.2 close-out, part 4 (design review R4-1). The class-D core (design C of note "vco: a class-D core on
a coupled coil (k 0.3) -- three designs, measured with flicker") replaced the tail-biased core in blocks/ on
2026-12-22. The tail core's files are in git history: blocks/coil.spice, blocks/vco_core.spice,
blocks/vco_gbias.spice and blocks/vco_header.spice at commit 7d1b00e (vddo 0.43 vdd, uncoupled coil, pair
320/0.13 um on a 300/0.25 um tail, the filtered-follower gate bias).

Its last figures are those of the CI run of ecc35ee (the last commit on it; `.ci/run` on a clean clone,
2100 s, pytest 126 passed, SIGNOFF OPEN, 33 of 42 spec items met, the planted faults 4 of 4), whose every
figure equals the CI run of b0e59db's (tt / ss_hot / ff_cold):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| lock, time after release, error | 1, 0.422 us, +40.5 ppm | 1, 0.282 us, -10.2 ppm | 1, 0.474 us, +82.6 ppm |
| step_agreement (%) | 1.47 | 1.52 | 4.89 |
| power in lock (mW, tt) | 35.9 | | |
| bandwidth (MHz) / phase margin (deg) | 1.70-2.19 / 51.5 | 1.76-2.17 / 51.4 | 1.72-2.30 / 50.2 |
| jitter (ps): total, MASH, pump | 1.210, 1.025, 0.616 | 0.811, 0.240, 0.732 | 1.151, 1.024, 0.503 |
| osc_fom at 1 MHz / at 100 kHz (dB) | -177.2 / -175.3 | -175.3 / -174.2 | -179.1 / -176.2 |
| cal_accuracy (dB), kept code | 1.02, 5 | 0.85, 0 | 1.44, 7 |
| ref_spur (dBc) | -46.1 | -48.3 | -44.1 |
| cm_pull / kvco_window | 0.217 / 1.356 | 0.190 / 1.774 | 0.270 / 1.368 |
| osc_stress / at 125 C (V) | 1.478 / 1.417 | 1.365 / 1.395 | 1.613 / 1.483 |

Why it left: it is not the specification's class-D core (it runs current-limited near a sine, F2 a 4-7 %
bump in A_H2), and design C beats its FOM at 1 MHz by ~10 dB at every corner (R4-1). The release 0.2
close-out's account of it is in note "Release 0.2 close-out, parts 1-3: where it stood, as the README told it".
