* lpf: third-order passive loop filter, rppd and cap_cmim (1.5 fF/um^2).
*
* Type II, 4th-order loop (blocks/README.md, architecture.md "Loop"): zero at 1/(2*pi*R1*C1) = 338 kHz,
* C2 puts the first pole at about 4.5 MHz, R3-C3 the second at about 32 MHz; with Icp = 100 uA and
* N = 26 this gives the 2.1 MHz closed-loop bandwidth and 55 degrees of the plan.
* R1 is rppd w=1u, the same type and width as the pump's R_V (blocks/cp.spice), so Icp*R1 is a
* resistor ratio. rppd w=1u measures 257 Ohm/um + 60 Ohm of heads at tt.
* The MIM bottom plates go to vss (cap_cmim has no substrate model; the drawn cell puts the bottom
* plate, the noisier one, on the ground side).
.subckt lpf vctrl vtune vss
XR1 vctrl z vss rppd w=1u l=44.5u          ; R1 = 11.5 kOhm: zero with C1
XC1 z vss cap_cmim w=165.3u l=165.3u        ; C1 = 41 pF (27330 um^2)
XC2 vctrl vss cap_cmim w=46.9u l=46.9u      ; C2 = 3.3 pF (2200 um^2)
XR3 vctrl vtune vss rppd w=1u l=38.7u      ; R3 = 10 kOhm
XC3 vtune vss cap_cmim w=18.26u l=18.26u    ; C3 = 0.5 pF (333 um^2)
.ends lpf
