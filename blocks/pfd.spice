* pfd: tristate phase-frequency detector of two kit flip-flops with a delayed reset.
*
* Each sg13g2_dfrbpq_1 has D tied high and is clocked by ref (UP) or div (DN). When both are high the
* a21oi pulls RESET_B low and both flops clear; rst high holds RESET_B low, both outputs low.
* The reset delay is the loop itself: a21oi (~60 ps) + the flop's RESET_B-to-Q (>= 220 ps, kit liberty),
* so no delay element is added: the overlap (both high) is 364 ps at tt, 266-514 ps over corners,
* longer than the pump's switch turn-on (no dead zone) but above the 150-250 ps target (docs/notes).
* upb and dnb are one inv_1 later than up and dn (~60 ps at the pump's gates): the current-steering
* pump only moves its current between two branches, so the skew is a brief overlap, not charge.
* Transistors: 2 x 32 (dfrbpq_1) + 6 (a21oi_1) + 2 x 2 (inv_1) = 74 (budget 80).
.subckt pfd ref div rst up upb dn dnb vdd vss
XFU up ref vdd rstb vdd vss sg13g2_dfrbpq_1        ; UP flop, D high, clocked by ref
XFD dn div vdd rstb vdd vss sg13g2_dfrbpq_1        ; DN flop, D high, clocked by div
XRS rstb up dn rst vdd vss sg13g2_a21oi_1          ; RESET_B = !(up & dn | rst), one stage
XIU upb up vdd vss sg13g2_inv_1                    ; complement for the PMOS steering pair
XID dnb dn vdd vss sg13g2_inv_1                    ; complement for the NMOS steering pair
.ends pfd
