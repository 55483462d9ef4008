# pump: the idle buffer A2 had no loop gain at ff silicon, 125 C, 1.14 V with DN held on at 0.9 V

**Failure.** The crossing run X2 (ff silicon, fast passives, 125 C, 1.14 V, coil Q 10; by hand on
2e7af1c, build/cross2/pump_X2, docs/review.md "Crossing runs (R3-8)") stopped in the pump bench's
local-loop test: with DN held on at vctrl 0.9 V, A2's loop read |T| 0.942 at 10 Hz and vidle sat at
1.003 V against vctrl's 0.9 V.

**Cause.** With DN on, UP's idle current (74.7 uA there) flows into vidle and A2 must sink it. At 0.9 V
only A2's NMOS-input half works, and its 5T OTA sinks at most its tail less what its mirror still
sources: 128.5 uA of tail (XBNT m=6) left the input pair at the edge of its range, and the output
rose out of the loop. The tail had been sized above Icp only, not above Icp plus UP's idle current
at the hot, fast, low-supply end.

**Fix.** XBNT m 6 -> 8 (160 uA at tt, 40 uA more; ~0.05 mW). Pump bench by hand with the change
(build/a2x2, 2026-12-23): at X2 it runs through, A2's loop 91.3 deg (state 3, 0.6 V), every local loop
>= 75.8 deg, ref_spur -45.8 dBc, bend 0.17 %; at tt / ss_hot / ff_cold A2 reads 90.6 / 91.9 / 89.6
deg, pump_dn_pm 71.9 / 76.7 / 65.9 deg, pump_local_pm 71.6 / 76.5 / 65.9, curve bend 0.23 / 0.36 /
0.25 %, ref_spur -46.8 / -49.3 / -45.4 dBc, the 1 MHz cycle noise 5.84 / 6.39 / 5.49 pA/rtHz: the
same as the CI run of 88c573c to within the bend's 0.02 %.
