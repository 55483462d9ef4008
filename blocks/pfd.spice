* pfd: tristate phase-frequency detector of its own transistors, dynamic (TSPC-style) flops with D = 1.
*
* Each side (UP clocked by ref, DN by div) has an arm node a and the active-low state node ub:
*   - with the reset low and ref low, a charges high (armed);
*   - ref rising with a high pulls ub low (series NMOS ref, a): up = !ub goes high;
*   - the reset rsti pulls a low, which pulls ub high (up low); a stays low while ref is still high,
*     so a long reset or a late ref edge cannot fire the side twice: it re-arms when ref falls.
* ub has a weak keeper (the output inverter fed back through 0.15u/0.5u devices), so the state holds
* statically through long pulses in acquisition; a floats only while ref is high (<= 3.2 ns).
* Reset: rsti = !((ub | db) & !rst) in one OAI21 stage on the active-low state nodes (one stage less
* than an AND of up and dn), then an rhigh-MOS-gate R-C of about 65 ps. The gate part of the loop
* (OAI, a falls, ub rises, output inverter) spreads 1.8x from ff_cold to ss_hot; the R-C part spreads
* only 1.17x (rhigh's -2300 ppm/K offsets its wcs/bcs sheet at 125/-40 C; the gate cap moves little),
* which is what holds the overlap inside 150-250 ps at every corner (measured with the cp as load:
* note "pfd: reset pulse width over the corners", benches/pump.py reset_ps).
* upb and dnb are one inverter after up and dn (the pump's complementary steering switches).
* PSP devices: 2 x 12 (arm 3, state 3, keeper 2, up 2, upb 2) + reset 8 + R-C gate 1 = 33 (budget 40);
* plus one rhigh resistor.
.subckt pfd ref div rst up upb dn dnb vdd vss
* --- UP side, clocked by ref ---
XPA1 na rsti vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; arm: only re-charges a while ref is low (3.2 ns), small
XPA2 a ref na vdd sg13_lv_pmos w=0.5u l=0.13u
XNA a rsti vss vss sg13_lv_nmos w=2u l=0.13u       ; reset path: 2u pulls a (~6 fF) down in ~35 ps at tt
XPB ub a vdd vdd sg13_lv_pmos w=3u l=0.13u         ; reset path: ub rises in ~45 ps at tt
XNB1 ub ref nb vss sg13_lv_nmos w=2u l=0.13u       ; set: ref on top, so ub's fall couples into ref, not a
XNB2 nb a vss vss sg13_lv_nmos w=2u l=0.13u
XKP ub up vdd vdd sg13_lv_pmos w=0.15u l=0.5u      ; keeper: ~1 uA, overpowered by XPB / XNB in < 5 ps
XKN ub up vss vss sg13_lv_nmos w=0.15u l=0.5u
XPO up ub vdd vdd sg13_lv_pmos w=4u l=0.13u        ; drives the pump's idle PMOS switch (4u) and XPP/XNP
XNO up ub vss vss sg13_lv_nmos w=2u l=0.13u
XPP upb up vdd vdd sg13_lv_pmos w=2u l=0.13u       ; drives the pump's UP PMOS switch (4u)
XNP upb up vss vss sg13_lv_nmos w=1u l=0.13u
* --- DN side, clocked by div (same sizes) ---
XPC1 nc rsti vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XPC2 c div nc vdd sg13_lv_pmos w=0.5u l=0.13u
XNC c rsti vss vss sg13_lv_nmos w=2u l=0.13u
XPD db c vdd vdd sg13_lv_pmos w=3u l=0.13u
XND1 db div nd vss sg13_lv_nmos w=2u l=0.13u
XND2 nd c vss vss sg13_lv_nmos w=2u l=0.13u
XKQ db dn vdd vdd sg13_lv_pmos w=0.15u l=0.5u
XKM db dn vss vss sg13_lv_nmos w=0.15u l=0.5u
XPE dn db vdd vdd sg13_lv_pmos w=4u l=0.13u        ; drives the pump's DN NMOS switch (2u) and XPF/XNF
XNE dn db vss vss sg13_lv_nmos w=2u l=0.13u
XPF dnb dn vdd vdd sg13_lv_pmos w=2u l=0.13u       ; drives the pump's DN idle NMOS switch (2u)
XNF dnb dn vss vss sg13_lv_nmos w=1u l=0.13u
* --- reset: rsti = !((ub | db) & rstb); rst high holds rsti high, both outputs low ---
XRI rstb rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; rst is static: a small inverter off the timing path
XRJ rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u
XOP1 rsp ub vdd vdd sg13_lv_pmos w=4u l=0.13u      ; series pair: 4u each, ~50 ps to raise rsr at tt
XOP2 rsr db rsp vdd sg13_lv_pmos w=4u l=0.13u
XOP3 rsr rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XON1 rsr ub on vss sg13_lv_nmos w=1.5u l=0.13u     ; release path (rsti low again): not timing-critical
XON2 rsr db on vss sg13_lv_nmos w=1.5u l=0.13u
XON3 on rstb vss vss sg13_lv_nmos w=1.5u l=0.13u
XR rsr rsti vss rhigh w=0.5u l=1.4u                ; ~4.7 kOhm with heads: swept 0.2-4u, 1.4u centres the overlap
XCD vss rsti vss vss sg13_lv_nmos w=1u l=0.5u      ; ~4 fF gate cap with a, c's pull-downs: the R-C's C
.ends pfd
