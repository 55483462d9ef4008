* varactor: differential-mode-only tuning in three slices of inversion-mode thin-oxide NMOS (rfmode=1), back
* to back.  Every slice has its sources/drains on vc, fed from vtune through 2 kohm of rppd with no capacitor
* on it, so for the common mode vc follows the drains and the slices add almost no CM load.  A slice's C rises
* while its gate stands more than ~Vth above vc, so f RISES with vtune.
*
* Why slices (review finding R-7): one slice whose gates sit on the drains (DC level vddo ~0.52 V, swing
* ~0..1.2-1.35 V) only inverts near the drains' peaks once vtune passes ~0.5 V: Kvco fell from ~550 to ~40
* MHz/V over 0.3-0.9 V (tt, band 16).  Under a large swing a slice's Kvco against vtune is its C-V smeared
* over the gate's swing: a hump centred where vtune ~ Vgate_dc - Vth, as wide as the gate swing.  Three humps
* at staggered gate bias sum to a flat Kvco around vmid = vdd/2 at all three corners:
*   A  gates on the drains (DC ~vddo): the hump's upper half covers vtune above vmid;
*   B  gates AC-coupled (Cc ~ 4x the slice's mean C: ~85 % of the drain swing), biased at vbb = 0.70 vdd;
*   C  gates AC-coupled through Cc ~ 1.5x the slice's mean C (~60 % of the swing), biased at vbc = 0.90 vdd:
*      the hump sits below vmid; the smaller coupling keeps its gate under 1.65 V at ff_cold.
* Largest gate, old core, ff_cold: 1.62 V (C) and 1.60 V (B) (build/tuning/v4_ff_cold); with taps at
* 0.92/0.71 vdd and couplings of ~90/65 % it was 1.69-1.70 V (v2_ff_cold): the taps sit at the rating.
* Sizes from a harness that drives single slices with each corner's recorded drain waveform (band 16,
* vtune 0.6, build/tuning/h_*, h2_*, 2026-12-20) and a least-squares/minimax fit of the three weights for a
* flat dC/dvtune over vmid +- 0.15 V at tt, ss_hot and ff_cold (+-8.7 % predicted before the f^3 of the
* bands), then scaled on the oscillator's measured Kvco (coil + vco level, bands 12/16/20, 7 vtune points:
* build/tuning/v1..v4; note "vco: the varactor's Kvco over the control window (review finding R-7)").  The CM capacitance reaches the drains only
* through vc's junctions and the gates' couplings: F_CM moves 1.7 CM LSB over the window at tt (tuning bench,
* AC at the DC point, build/tuning/bench_tt), against < 1 planned: still open.
* Each slice device: w 10 um (ng 2, 5 um fingers) at L 0.3 um: C ratio ~3.5 (12 -> 45 fF, tt) at Q ~15 at 4 GHz.
.subckt varactor la lb vtune vdd vss
* --- feed: 2 kohm, ~7 squares of rppd (260 ohm/sq) at w 0.5 um plus its heads.  Its pole with vc's
* capacitance stays far above the loop's 1.25 MHz crossover (row varactor_feed_pole, >= 20 MHz; tuning
* bench, tt: 66 MHz, i.e. ~1.2 pF on vc, the filter's C3).
XR vtune vc vss rppd w=0.5u l=3.4u
*
* --- slice A: gates on the drains
XAA vc la vc vss sg13_lv_nmos w=10u l=0.3u ng=2 m=5 rfmode=1
XAB vc lb vc vss sg13_lv_nmos w=10u l=0.3u ng=2 m=5 rfmode=1
*
* --- slice B: 8 devices a side, Cc 0.6 pF (20 um square MIM, ~4x the slice's 0.1-0.36 pF), gate bias through
* 3 kohm of rppd.  The gate bias makes a doublet in vtune -> C: zero 1/(2 pi Rb Cc) ~ 90 MHz, pole
* 1/(2 pi Rb (Cc + C)) ~ 60 MHz, far above the 1.25 MHz crossover.  Rb's RF loss seen from the drain is
* Rb/k^2 ~ 4 kohm, ~2.5 % of the tank's ~100 ohm a side; its noise on the gate, 7 nV/rtHz, is one slice's.
XCBA la gba cap_cmim w=20u l=20u
XCBB lb gbb cap_cmim w=20u l=20u
XRBA gba vbb vss rppd w=0.5u l=5.4u
XRBB gbb vbb vss rppd w=0.5u l=5.4u
XBA vc gba vc vss sg13_lv_nmos w=10u l=0.3u ng=2 m=8 rfmode=1
XBB vc gbb vc vss sg13_lv_nmos w=10u l=0.3u ng=2 m=8 rfmode=1
*
* --- slice C: 16 devices a side, Cc 0.3 pF (14.1 um square, ~19 fF a device), gate bias through 3 kohm
* (doublet ~ 100-180 MHz)
XCCA la gca cap_cmim w=14.1u l=14.1u
XCCB lb gcb cap_cmim w=14.1u l=14.1u
XRCA gca vbc vss rppd w=0.5u l=5.4u
XRCB gcb vbc vss rppd w=0.5u l=5.4u
XCA vc gca vc vss sg13_lv_nmos w=10u l=0.3u ng=2 m=16 rfmode=1
XCB vc gcb vc vss sg13_lv_nmos w=10u l=0.3u ng=2 m=16 rfmode=1
*
* --- gate bias: one rhigh ladder from vdd (~1 uA), taps 0.90 vdd (vbc) and 0.70 vdd (vbb), each tap
* decoupled by 10 pF of MIM (81.6 um square): the tap's pole (~60 kHz) leaves ~4 nV/rtHz of ladder noise at
* 1 MHz, below the 2 kohm feed's 5.7.  The taps follow vdd as vmid = vdd/2 does, so the humps follow the
* window (vdd pushing through the taps is inside the loop's band).  rhigh 1360 ohm/sq at w_eff 0.46 um:
* 120 k, 240 k, 840 k.  The taps settle in ~3 us after power-up (before band search: bias settle, vddo ready).
XL1 vdd vbc vss rhigh w=0.5u l=40.6u
XL2 vbc vbb vss rhigh w=0.5u l=81.2u
XL3 vbb vss vss rhigh w=0.5u l=284u
XDC vbc vss cap_cmim w=81.6u l=81.6u
XDB vbb vss cap_cmim w=81.6u l=81.6u
* --- F_CM compensator (row varactor_fcm_shift, note "vco: the varactor moves F_CM"): the fixed 320 fF a
* drain of differential load goes from each drain to vc (DM-neutral: vc is a DM virtual ground), so vc follows
* the drains' CM and its own capacitance is what the CM sees; a thick-oxide gate on vc, whose capacitance
* rises with vtune, cancels slices B and C's CM fall (~17 fF a drain over the window). F_CM moved 0.6-0.8
* CM LSB of release 0.2 over the window with it, against 1.3-2.0 without (attempts F1, P2 of that note).
XCXA la vc cap_cmim w=14.5u l=14.5u
XCXB lb vc cap_cmim w=14.5u l=14.5u
XK vss vc vss vss sg13_hv_nmos w=30u l=0.5u ng=6
.ends varactor
