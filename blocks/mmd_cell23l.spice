* mmd_cell23l: the last 2/3 cell of the Vaucher chain (cell 3), TSPC, clocked by cell 2's out = not A2
* (so on A2 falling, up to 0.6 GHz at 4.85 GHz in); its mod-out is the divider's div.
*
* As mmd_cell23 with what the last cell does not need taken out: no cell follows, so no out = A
* inverter (-2); its modin is tied high, so the M flop's stage 1 is one NMOS on ab (-1):
*   A flop stores ab = not A:  ab+ = not(ab + m.p)
*   M flop stores mb = not M:  mb+ = not(ab)          (M = not A one period late: the div pulse)
* restart (R-10): cell 2 holds A2 = 1 while restart is high, so this cell's clock (not A2) stands LOW:
* stage 1 and stage 2 are precharged, stage 3 is off (its PMOS gate precharged high, its NMOS clock low)
* and ab, mb are only held. One device each sets them with nothing to fight: restartb lifts ab (A = 0)
* and mb (M = 0, div low), so the first ck rise after release sets M: div rises there.
* Held at A = 1 instead, the first ck rise discharges n2m while mb stays high, and at ff_cold ab rose
* and cut n1m off before n2m was down: mb dipped, a ~20 ps div pulse to 0.72 V came 3.2 input cycles
* after release and was counted as the first div edge (build/mmd2/c3r_small_ff_cold, probe_c4_ff_cold,
* 2026-12-21).
* Sizes as mmd_cell23 (measured there); the M stage-1 NMOS is 1.5 um, the series 3u/3u pair's
* strength, so the ratio against the 1 um clocked pull-up is kept.
* 22 PSP devices.
.subckt mmd_cell23l ck p restart restartb modout vdd vss
* --- A flop: stage 1 (n1a = not(ab + m.p) while ck is low; only falls while ck is high)
XPA1 n1a ck  vdd vdd sg13_lv_pmos w=1u  l=0.13u   ; ratioed pull-up, ~2.5x weaker than the NMOS paths
XNA1 n1a ab vss vss sg13_lv_nmos w=2u    l=0.13u   ; ab: toggle term
XNA2 n1a modout xa  vss sg13_lv_nmos w=3u    l=0.13u   ; m.p: hold term, series pair sized 2x
XNA3 xa  p   vss vss sg13_lv_nmos w=3u    l=0.13u   ; p at the foot
* stage 2: precharged while ck low, n2a = not n1a after the rising edge
XPA2 n2a ck  vdd vdd sg13_lv_pmos w=1u    l=0.13u
XNA4 n2a n1a ya  vss sg13_lv_nmos w=1.5u  l=0.13u
XNA5 ya  ck  vss vss sg13_lv_nmos w=1.5u  l=0.13u
* stage 3: N latch, ab = not n2a while ck is high, held while ck is low (load: own stage 1s only)
XPA3 ab n2a vdd vdd sg13_lv_pmos w=3u    l=0.13u   ; as mmd_cell23 (measured there)
XNA6 ab ck  za  vss sg13_lv_nmos w=2u    l=0.13u
XNA7 za  n2a vss vss sg13_lv_nmos w=2u    l=0.13u
* --- M flop: stage 1 (n1m = not ab, modin high)
XPM1 n1m ck    vdd vdd sg13_lv_pmos w=1u l=0.13u  ; ratioed pull-up as in the A flop
XNM2 n1m ab    vss vss sg13_lv_nmos w=1.5u l=0.13u ; one device of the 3u/3u pair's strength
XPM2 n2m ck    vdd vdd sg13_lv_pmos w=1.5u   l=0.13u
XNM4 n2m n1m   ym  vss sg13_lv_nmos w=2u l=0.13u
XNM5 ym  ck    vss vss sg13_lv_nmos w=2u l=0.13u
XPM3 mb  n2m   vdd vdd sg13_lv_pmos w=2u   l=0.13u
XNM6 mb  ck    zm  vss sg13_lv_nmos w=2u   l=0.13u
XNM7 zm  n2m   vss vss sg13_lv_nmos w=2u   l=0.13u
* --- div = M = not mb: the A flop's hold term, cell 2's modin, the p latch window and the PFD
XPM8 modout mb    vdd vdd sg13_lv_pmos w=3u l=0.13u
XNM8 modout mb    vss vss sg13_lv_nmos w=1.5u   l=0.13u
* --- restart: known state while ck stands low (stages 1-2 precharged, stage 3 off: nothing fights)
XPR1 ab restartb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; ab high: A = 0, so the first ck rise sets M (div rises)
XPR2 mb restartb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; mb high: M = 0, div low
.ends mmd_cell23l
