* mmd_cell23: CMOS 2/3 cell of the Vaucher chain (cells 2-4), true single-phase clocked.
*
* Two positive-edge TSPC flip-flops on ck:
*   A flop stores ab = not A:  ab+ = not(ab + m.p)   A toggles; with m.p it holds high one period more (/3)
*   M flop stores mb = not M:  mb+ = not(modin.ab)   M = one ck period pulse inside the modin window
* out = ab: the next cell clocks on its rise (A falling), so modin comes back one ck period before
* this cell samples it at the next A rise.  modout = M, buffered, is the previous cell's modin
* (and, in the last cell, the divider's div).
* Stage 1 of each flop is ratioed: a small clocked PMOS against the NMOS logic, so the logic needs
* no PMOS network, and p drives one NMOS gate only (the MMD level latches p through an NMOS pass,
* whose high level is vdd - Vth).  Stages 2 and 3 are the usual precharged N stage and N latch.
* 21 PSP devices.
.subckt mmd_cell23 ck p modin out modout vdd vss
* --- A flop: stage 1 (n1a = not(ab + m.p) while ck is low; only falls while ck is high)
XPA1 n1a ck  vdd vdd sg13_lv_pmos w=0.5u  l=0.13u   ; ratioed pull-up, ~4x weaker than the 2u NMOS paths
XNA1 n1a out vss vss sg13_lv_nmos w=1u    l=0.13u   ; ab: toggle term
XNA2 n1a modout xa  vss sg13_lv_nmos w=2u    l=0.13u   ; m.p: hold term, series pair sized 2x
XNA3 xa  p   vss vss sg13_lv_nmos w=2u    l=0.13u   ; p sits at the foot, its gate may be only vdd - Vth
* stage 2: precharged while ck low, n2a = not n1a after the rising edge
XPA2 n2a ck  vdd vdd sg13_lv_pmos w=1u    l=0.13u
XNA4 n2a n1a ya  vss sg13_lv_nmos w=1.5u  l=0.13u
XNA5 ya  ck  vss vss sg13_lv_nmos w=1.5u  l=0.13u
* stage 3: N latch, out = ab = not n2a while ck is high, held while ck is low; drives the next cell's clock
XPA3 out n2a vdd vdd sg13_lv_pmos w=2u    l=0.13u   ; next cell clock load ~10 fF
XNA6 out ck  za  vss sg13_lv_nmos w=2u    l=0.13u
XNA7 za  n2a vss vss sg13_lv_nmos w=2u    l=0.13u
* --- M flop: stage 1 (n1m = not(modin.ab))
XPM1 n1m ck    vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; ratioed pull-up as in the A flop
XNM1 n1m modin xm  vss sg13_lv_nmos w=2u   l=0.13u
XNM2 xm  out   vss vss sg13_lv_nmos w=2u   l=0.13u
XPM2 n2m ck    vdd vdd sg13_lv_pmos w=1u   l=0.13u
XNM4 n2m n1m   ym  vss sg13_lv_nmos w=1.5u l=0.13u
XNM5 ym  ck    vss vss sg13_lv_nmos w=1.5u l=0.13u
XPM3 mb  n2m   vdd vdd sg13_lv_pmos w=1u   l=0.13u
XNM6 mb  ck    zm  vss sg13_lv_nmos w=1u   l=0.13u
XNM7 zm  n2m   vss vss sg13_lv_nmos w=1u   l=0.13u
* --- M = not mb: static driver for the A flop's hold term, modout and (last cell) div
XPM8 modout mb    vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XNM8 modout mb    vss vss sg13_lv_nmos w=1u   l=0.13u
.ends mmd_cell23
