* mmd_cell23ab: CMOS 2/3 cell of the Vaucher chain for cell 2 (clock up to 1.2 GHz at 4.85 GHz in),
* the cell mmd_cell23 without its out = A inverter: out = ab = not A, taken from the A flop's stage 3.
*
* The last cell clocks on out rising, i.e. on A falling, so the last cell's mod-out (this cell's modin,
* div) moves ~0.35 ns after a ck rising edge (this cell's ck-to-ab ~0.15 ns plus the last cell's
* ck-to-modout ~0.2 ns at ss_hot) and is read at the next ck rising edge, at least 4 input cycles
* (0.82 ns at 4.85 GHz) later: ~0.45 ns of setup. Cell 1 has no such slack at 2.43 GHz (0.41 ns) and
* keeps the inverter (docs: mmd cell 1 modin setup note); here it is 2 devices and an inverter delay less.
*
* Logic and flops as mmd_cell23 (A flop ab+ = not(ab + m.p), M flop mb+ = not(modin.ab)), with the
* stage 2s on one shared clocked foot as there.
* restart: cell 1 holds A1 = 0 while restart is high, so this cell's clock stands LOW: stages 1-2 are
* precharged and stage 3 is off (PMOS gate precharged high, NMOS clock low), out and mb are only held.
* restart pulls out = ab low (A = 1: the last cell's clock stands low) and restartb lifts mb (M = 0);
* nothing fights either.
* Sizes as mmd_cell23 (measured there); stage 3's 3u/2u drive the last cell's clock gates as in
* release 0.1, where ab clocked the next cell. Every modulus at 4.85 GHz, three corners: build/mmd2/c5_*.
* 22 PSP devices.
.subckt mmd_cell23ab ck p modin restart restartb out modout vdd vss
* --- A flop: stage 1 (n1a = not(out + m.p) while ck is low; only falls while ck is high); out = ab
XPA1 n1a ck  vdd vdd sg13_lv_pmos w=1u  l=0.13u   ; ratioed pull-up, ~2.5x weaker than the NMOS paths
XNA1 n1a out vss vss sg13_lv_nmos w=2u    l=0.13u  ; ab: toggle term
XNA2 n1a modout xa  vss sg13_lv_nmos w=3u    l=0.13u   ; m.p: hold term, series pair sized 2x
XNA3 xa  p   vss vss sg13_lv_nmos w=3u    l=0.13u   ; p at the foot
* stage 2: precharged while ck low, n2a = not n1a after the rising edge
XPA2 n2a ck  vdd vdd sg13_lv_pmos w=1u    l=0.13u
XNA4 n2a n1a y   vss sg13_lv_nmos w=1.5u  l=0.13u
* stage 3: N latch, out = ab = not n2a while ck is high, held while ck is low; the last cell's clock
XPA3 out n2a vdd vdd sg13_lv_pmos w=3u    l=0.13u  ; last cell's clock gates (~10 fF) in ~40 ps
XNA6 out ck  za  vss sg13_lv_nmos w=2u    l=0.13u
XNA7 za  n2a vss vss sg13_lv_nmos w=2u    l=0.13u
* --- M flop: stage 1 (n1m = not(modin.ab))
XPM1 n1m ck    vdd vdd sg13_lv_pmos w=1u l=0.13u  ; ratioed pull-up as in the A flop
XNM1 n1m modin xm  vss sg13_lv_nmos w=3u   l=0.13u
XNM2 xm  out   vss vss sg13_lv_nmos w=3u   l=0.13u
XPM2 n2m ck    vdd vdd sg13_lv_pmos w=1.5u   l=0.13u
XNM4 n2m n1m   y   vss sg13_lv_nmos w=2u l=0.13u
XN5  y   ck    vss vss sg13_lv_nmos w=3u l=0.13u   ; clocked foot shared by both stage 2s (both off while ck low)
XPM3 mb  n2m   vdd vdd sg13_lv_pmos w=2u   l=0.13u
XNM6 mb  ck    zm  vss sg13_lv_nmos w=2u   l=0.13u
XNM7 zm  n2m   vss vss sg13_lv_nmos w=2u   l=0.13u
* --- M = not mb: static driver for the A flop's hold term, modout (the previous cell's modin)
XPM8 modout mb    vdd vdd sg13_lv_pmos w=3u l=0.13u
XNM8 modout mb    vss vss sg13_lv_nmos w=1.5u   l=0.13u
* --- restart: known state while ck stands low (stages 1-2 precharged, stage 3 off: nothing fights)
XNR1 out restart  vss vss sg13_lv_nmos w=0.5u l=0.13u ; out = ab low: A = 1, the last cell's clock low
XPR2 mb  restartb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; mb high: M = 0
.ends mmd_cell23ab
