* varactor: differential-mode-only tuning, two inversion-mode thin-oxide NMOS (rfmode=1) back to back.
* Gates on the drains, sources/drains joined at vc; vc is fed from vtune through 2 kohm of rppd with no
* capacitor on it, so for the common mode vc follows the drains and the pair adds almost no CM load.
* Vgs = v(la) - vtune: a higher vtune inverts less of each cycle, C falls and f RISES with vtune.
.subckt varactor la lb vtune vss
* L 0.3 um: C ratio 3.5 (12 -> 43 fF per 10 um, tt) at Q ~ 15 at 4 GHz; 5 um fingers (ng=2).
* 480 um a side (m=48 x 10 um): the drains swing 0..~1.3 V, so only part of each cycle moves with vtune;
* ~200 MHz over vtune 0.3-0.9 V in the bands near 4.06 GHz at tt (>= 120 MHz with margin for corners).
XVA vc la vc vss sg13_lv_nmos w=10u l=0.3u ng=2 m=48 rfmode=1
XVB vc lb vc vss sg13_lv_nmos w=10u l=0.3u ng=2 m=48 rfmode=1
* 2 kohm: ~7 squares of rppd (260 ohm/sq) at w 0.5 um plus its heads.  The pole vtune -> vc, measured
* while oscillating (0.60 -> 0.65 V step, band 16, tt), has tau 3.1 ns, i.e. 52 MHz (5 kohm, scaled: ~21 MHz),
* far above the 1.25 MHz crossover.  It is still >> the varactors' reactance at 8 GHz (~10-20 ohm), so vc
* follows the drains for the common mode.
XR vtune vc vss rppd w=0.5u l=3.4u
.ends varactor
