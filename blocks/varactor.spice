* varactor: differential-mode-only tuning in three slices of inversion-mode thin-oxide NMOS (rfmode=1), back
* to back.  Every slice has its sources/drains on vc, fed from vtune through 2 kohm of rppd with no capacitor
* on it, so for the common mode vc follows the drains and the slices add almost no CM load.  A slice's C rises
* while its gate stands more than ~Vth above vc, so f RISES with vtune.
*
* Why slices (review finding R-7; note "vco: the varactor's Kvco over the control window"): under the drains'
* large swing a slice's Kvco against vtune is its C-V smeared over the gate's swing: a hump centred where
* vtune ~ Vgate_dc - Vth, as wide as the gate swing.  Three humps at staggered gate bias sum to a flat Kvco
* around vmid = vdd/2:
*   A  gates on the drains (DC vddo): the hump's upper half covers the low end of vtune;
*   B  gates AC-coupled (~0.8 of the drain's swing), biased at vbb = 0.66 vdd: the middle;
*   C  gates AC-coupled (~0.55 of the swing), biased at vbc = 0.90 vdd: the top of the window.
* On the class-D core (design C, design review R4-1) the drains peak at ~2.6 vddo (1.44 V at ff -40 C against
* ~1.2 V on the tail core), the up-swing from vddo (~0.9 V) twice the down-swing: a gate's peak to ground is
* its tap plus its coupling times the up-swing, largest at vtune 0.9 V where the slice is depleted and its
* small C lets the coupling rise.  With release 0.2's slices (B 8 devices on 0.6 pF at 0.70 vdd, C 16 on
* 0.3 pF at 0.90 vdd) the stress bench read 1.672 V at slice B's gate at ff_cold (wrap DM 31 -> 0 at 0.9 V;
* steady 1.615 V, C 1.632 V).  Now B's tap is 0.66 vdd and both slices carry more devices on each
* coupling (B 12 on 0.58 pF, C 32 on 0.30 pF): the larger gate load lowers the coupled swing, the extra
* devices keep the humps' height.  Steady peaks at ff_cold, DM 0, vtune 0.9 V: B 1.51 V, C 1.49 V (taps at
* their DC value, build/varstress/h/v9g_ffc0_down).
* Stress bench at ff_cold 1.580 V (gba, a band switch's kick at vtune 0.9 V; build/varstress/s3_ff_cold),
* 1.43 / 1.39 / 1.53 V at 125 C on tt / ss / ff silicon (s3_*_125).  Sizes from the oscillator itself (coil +
* vco level, one band, CM 16, vtune 0.3-0.9 V in 0.1 V steps, build/varstress/harness.py; attempts v1-v10 in
* note "vco: the varactor under the class-D swing").  Tuning bench, bands in use: Kvco 183-236 MHz/V over
* 0.4-0.8 V at tt, 180-228 at ff_cold, falling to 0.6-0.75 of that over 0.8-0.9 V; span 111-123 MHz (>= 120
* only in the top bands in use: open).  The taps' 10 pF hold ~1 us against ~2 pF of gate-to-vc capacitance:
* a fast vtune ramp carries them (the bench's 20 ns steps read the top segments up to ~20 % off the
* quasi-static Kvco).
* Each slice device: w 10 um (ng 2, 5 um fingers) at L 0.3 um: C ratio ~3.5 (12 -> 45 fF, tt) at Q ~15 at 4 GHz.
.subckt varactor la lb vtune vdd vss
* --- feed: 2 kohm, ~7 squares of rppd (260 ohm/sq) at w 0.5 um plus its heads.  Its pole with vc's
* capacitance stays far above the loop's 1.25 MHz crossover (row varactor_feed_pole, >= 20 MHz).  Tuning
* bench on the class-D core: 26.6 MHz at tt (build/varstress/t3_tt), i.e. ~3 pF on vc with the larger slices
* and compensator (42.7 MHz with release 0.2's slices, t0_tt): vc is the filter's C3, which the lpf sees.
XR vtune vc vss rppd w=0.5u l=3.4u
*
* --- slice A: gates on the drains, 7 devices a side (5 on the tail core): with B and C enlarged it keeps
* the low end of vtune level with the middle.  Its gate-to-vc stays < 1.0 V (drain peak - vtune 0.3 V).
XAA vc la vc vss sg13_lv_nmos w=10u l=0.3u ng=2 m=7 rfmode=1
XAB vc lb vc vss sg13_lv_nmos w=10u l=0.3u ng=2 m=7 rfmode=1
*
* --- slice B: 12 devices a side, Cc 0.58 pF (19.6 um square MIM, ~48 fF a device against 75 before: ~0.8 of
* the swing, not ~0.85), gate bias through 3 kohm of rppd.  The gate bias makes a doublet in vtune -> C: zero
* 1/(2 pi Rb Cc) ~ 90 MHz, pole 1/(2 pi Rb (Cc + C)) ~ 40 MHz, far above the 1.25 MHz crossover.  Rb's RF loss
* seen from the drain is Rb/k^2 ~ 4.5 kohm, a few % of the tank's ~100 ohm a side; its noise on the gate,
* 7 nV/rtHz, is one slice's.  Peak to ground at ff_cold, DM 0, vtune 0.9: 1.51 V steady (1.615 V before).
XCBA la gba cap_cmim w=19.6u l=19.6u
XCBB lb gbb cap_cmim w=19.6u l=19.6u
XRBA gba vbb vss rppd w=0.5u l=5.4u
XRBB gbb vbb vss rppd w=0.5u l=5.4u
XBA vc gba vc vss sg13_lv_nmos w=10u l=0.3u ng=2 m=12 rfmode=1
XBB vc gbb vc vss sg13_lv_nmos w=10u l=0.3u ng=2 m=12 rfmode=1
*
* --- slice C: 32 devices a side on the same Cc 0.3 pF (14.1 um square, ~9.3 fF a device, 19 before), gate
* bias through 3 kohm (doublet ~ 30-180 MHz).  Twice the devices on one coupling: the gate swings ~0.5 of the
* drain's and the hump is as tall as 16 devices' at 0.6 of it, so the top of the window (0.7-0.8 V) holds
* while the gate's peak to ground at ff_cold, DM 0, vtune 0.9 stays 1.49 V steady (1.632 V before).
XCCA la gca cap_cmim w=14.1u l=14.1u
XCCB lb gcb cap_cmim w=14.1u l=14.1u
XRCA gca vbc vss rppd w=0.5u l=5.4u
XRCB gcb vbc vss rppd w=0.5u l=5.4u
XCA vc gca vc vss sg13_lv_nmos w=10u l=0.3u ng=2 m=32 rfmode=1
XCB vc gcb vc vss sg13_lv_nmos w=10u l=0.3u ng=2 m=32 rfmode=1
*
* --- gate bias: one rhigh ladder from vdd (~1 uA), taps 0.90 vdd (vbc) and 0.66 vdd (vbb; 0.70 on the tail
* core: 0.04 vdd = 50 mV less on B's gate at ff_cold, whose hump moves down by as much), each tap
* decoupled by 10 pF of MIM (81.6 um square): the tap's pole (~60 kHz) leaves ~4 nV/rtHz of ladder noise at
* 1 MHz, below the 2 kohm feed's 5.7.  The taps follow vdd as vmid = vdd/2 does, so the humps follow the
* window (vdd pushing through the taps is inside the loop's band).  rhigh 1360 ohm/sq at w_eff 0.46 um:
* 120 k, 288 k, 792 k.  The taps settle in ~3 us after power-up (before band search: bias settle, vddo ready).
* B's and C's ~2 pF of gate to vc pull the taps by ~C_g/10 pF of a vtune step faster than their ~1-3 us (open:
* note "vco: the varactor under the class-D swing", taps' drift).
XL1 vdd vbc vss rhigh w=0.5u l=40.6u
XL2 vbc vbb vss rhigh w=0.5u l=97.4u
XL3 vbb vss vss rhigh w=0.5u l=267.8u
XDC vbc vss cap_cmim w=81.6u l=81.6u
XDB vbb vss cap_cmim w=81.6u l=81.6u
* --- F_CM compensator (row varactor_fcm_shift, note "vco: the varactor moves F_CM"): the fixed 320 fF a
* drain of differential load goes from each drain to vc (DM-neutral: vc is a DM virtual ground), so vc follows
* the drains' CM and its own capacitance is what the CM sees; gates on vc, whose capacitance rises with
* vtune, cancel slices B and C's CM fall.  Release 0.2 had the thick-oxide XK alone (30 um): F_CM moved
* 0.6-0.8 CM LSB over the window with it, against 1.3-2.0 without.  With B and C enlarged for the class-D
* swing their CM fall doubled and sits at vtune 0.3-0.6 V: 1.01-1.08 LSB over the tt bench's window
* 0.36-0.84 V at tt / ss_hot / ff_cold.  XK doubled (its rise at ~0.6-0.75 V, the hv Vth) and a thin-oxide
* gate XK2 (its rise at ~0.3-0.45 V): 0.54-0.55 LSB at the three corners (AC at the DC point, DM 16;
* build/varstress/fcm/klv30k60*).  XK2's gate sees vc (< 1.1 V) to vss: no stress.
XCXA la vc cap_cmim w=14.5u l=14.5u
XCXB lb vc cap_cmim w=14.5u l=14.5u
XK vss vc vss vss sg13_hv_nmos w=60u l=0.5u ng=12
XK2 vss vc vss vss sg13_lv_nmos w=30u l=0.3u ng=6
.ends varactor
