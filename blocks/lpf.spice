* lpf: third-order passive loop filter, rppd and cap_cmim (1.5 fF/um^2); C3 is the varactors' node.
*
* Type II, 4th-order loop (architecture, "Loop"; design review RP-2): zero at 1/(2*pi*R1*C1) = 338 kHz,
* C2 the first pole, R3 + the varactor's feed with the varactors' common node the second. That node
* (1.55 pF while oscillating, band 16, tt: benches/pump.py c3_pf) is C3 itself: no MIM on vtune, which
* would only add to it. R3 + feed = 1.0 kOhm + 2.58 kOhm (the feed's series resistance measured small
* signal, pump.py feed_kohm) = 3.58 kOhm.
* Sized with python-control on the measured Icp 100 uA and Kvco 196 MHz/V (build/pump/dev_tt, tt,
* 2026-12-21; benches/pump.py loop_bw_pm), N = 26: closed-loop -3 dB 2.06 MHz at 55.3 deg; 1.58 MHz at
* 55.5 deg for gain /1.33, 2.61 MHz at 53.9 deg for x1.29. C2 2.2 pF rather than the review's 2.4 pF buys
* 0.7 deg at x1.29 (2.0 pF: +1.4 deg, but more ripple at f_ref for the spur).
* R1 is rppd w=1u, the same type and width as the pump's R_V (blocks/cp.spice), so Icp*R1 is a
* resistor ratio. rppd w=1u measures 257 Ohm/um + 60 Ohm of heads at tt.
* The MIM bottom plates go to vss (cap_cmim has no substrate model; the drawn cell puts the bottom
* plate, the noisier one, on the ground side).
.subckt lpf vctrl vtune vss
XR1 vctrl z vss rppd w=1u l=44.5u          ; R1 = 11.5 kOhm: zero with C1
XC1 z vss cap_cmim w=165.3u l=165.3u        ; C1 = 41 pF (27330 um^2)
XC2 vctrl vss cap_cmim w=38.3u l=38.3u      ; C2 = 2.2 pF (1467 um^2)
XR3 vctrl vtune vss rppd w=1u l=3.66u      ; R3 = 1.0 kOhm: with the 2.58 kOhm feed and C3 = the varactor node
.ends lpf
