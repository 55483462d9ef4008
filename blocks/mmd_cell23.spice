* mmd_cell23: CMOS 2/3 cell of the Vaucher chain (cells 1-3), true single-phase clocked.
*
* Two positive-edge TSPC flip-flops on ck:
*   A flop stores ab = not A:  ab+ = not(ab + m.p)   A toggles; with m.p it holds high one period more (/3)
*   M flop stores mb = not M:  mb+ = not(modin.ab)   M = one ck period pulse inside the modin window
* out = A (an inverter on ab): the next cell clocks on A rising, so its mod-out (this cell's modin) moves
* just after A rises and is read here two ck periods later, at the edge where A rises again (A low
* before it). With the next cell clocked on A falling (release 0.1) the read came one ck period after
* the change, and at ss_hot cell 1's clock-to-out (150 ps) plus cell 2's clock-to-mod-out (200 ps) left
* no setup in cell 1's 412 ps period at 4.85 GHz: cell 1 swallowed twice (build/mmd/bench, small run,
* modulus 22 counted 24, 2026-12-20).
* modout = M, buffered, is the previous cell's modin (and, in the last cell, the divider's div).
* Stage 1 of each flop is ratioed: a clocked PMOS against the NMOS logic, so the logic needs no PMOS
* network, and p drives one NMOS gate only (the MMD level latches p full-swing, DR-11).
* Stages 2 and 3 are the usual precharged N stage and N latch.
* Used for cell 1 only (2.43 GHz clock at 4.85 GHz in); cell 2 is mmd_cell23ab, cell 3 mmd_cell23l.
* restart (R-10): this cell's clock (ck1) stands high while restart is high (the CML cell holds A high),
* so stage 3 is transparent, the precharge PMOS are off and stage 1 only pulls down: restart pulls n2a
* and n2m low (two NMOS, nothing pulls them up): A = 0, M = 0, and out = A holds cell 2's clock low.
* (Release 0.2's first cut held A = 1 with three devices and a restartb PMOS; build/mmd2, 2026-12-21.)
* The two stage 2s share one clocked foot (XN5): both are precharged while ck is low, when the foot is
* off; one device less, measured with every modulus at ss_hot (build/mmd2/c3r_ss_hot, 2026-12-21).
* Sizes: stage-1 pull-ups 1 um against 2-3 um NMOS paths (ratio ~2.5 for the PMOS's lower mobility),
* stages 2-3 and the mod-out driver upsized from the first cut so that cell 1's modin moves in time at
* ss_hot (same run).
* 24 PSP devices.
.subckt mmd_cell23 ck p modin restart out modout vdd vss
* --- A flop: stage 1 (n1a = not(ab + m.p) while ck is low; only falls while ck is high)
XPA1 n1a ck  vdd vdd sg13_lv_pmos w=1u  l=0.13u   ; ratioed pull-up, ~2.5x weaker than the NMOS paths
XNA1 n1a ab vss vss sg13_lv_nmos w=2u    l=0.13u   ; ab: toggle term
XNA2 n1a modout xa  vss sg13_lv_nmos w=3u    l=0.13u   ; m.p: hold term, series pair sized 2x
XNA3 xa  p   vss vss sg13_lv_nmos w=3u    l=0.13u   ; p sits at the foot, its gate may be only vdd - Vth
* stage 2: precharged while ck low, n2a = not n1a after the rising edge
XPA2 n2a ck  vdd vdd sg13_lv_pmos w=1u    l=0.13u
XNA4 n2a n1a y   vss sg13_lv_nmos w=1.5u  l=0.13u
* stage 3: N latch, ab = ab = not n2a while ck is high, held while ck is low; drives the next cell's clock
XPA3 ab n2a vdd vdd sg13_lv_pmos w=3u    l=0.13u   ; next cell clock load ~10 fF
XNA6 ab ck  za  vss sg13_lv_nmos w=2u    l=0.13u
XNA7 za  n2a vss vss sg13_lv_nmos w=2u    l=0.13u
* --- M flop: stage 1 (n1m = not(modin.ab))
XPM1 n1m ck    vdd vdd sg13_lv_pmos w=1u l=0.13u  ; ratioed pull-up as in the A flop
XNM1 n1m modin xm  vss sg13_lv_nmos w=3u   l=0.13u
XNM2 xm  ab   vss vss sg13_lv_nmos w=3u   l=0.13u
XPM2 n2m ck    vdd vdd sg13_lv_pmos w=1.5u   l=0.13u
XNM4 n2m n1m   y   vss sg13_lv_nmos w=2u l=0.13u
XN5  y   ck    vss vss sg13_lv_nmos w=3u l=0.13u   ; clocked foot shared by both stage 2s (both off while ck low)
XPM3 mb  n2m   vdd vdd sg13_lv_pmos w=2u   l=0.13u
XNM6 mb  ck    zm  vss sg13_lv_nmos w=2u   l=0.13u
XNM7 zm  n2m   vss vss sg13_lv_nmos w=2u   l=0.13u
* --- M = not mb: static driver for the A flop's hold term, modout and (last cell) div
XPM8 modout mb    vdd vdd sg13_lv_pmos w=3u l=0.13u
XNM8 modout mb    vss vss sg13_lv_nmos w=1.5u   l=0.13u
* --- out = A = not ab: the next cell's clock, so the next cell clocks on A rising
XPO out ab vdd vdd sg13_lv_pmos w=3u l=0.13u        ; drives the next cell's clock gates (~15 fF) in ~30 ps
XNO out ab vss vss sg13_lv_nmos w=1.5u l=0.13u
* --- restart: known state while ck stands high (precharge PMOS off: no device fights these)
XNR1 n2a restart  vss vss sg13_lv_nmos w=0.5u l=0.13u ; n2a low: stage 3 drives ab high, A = 0, out low
XNR3 n2m restart  vss vss sg13_lv_nmos w=0.5u l=0.13u ; n2m low: stage 3 drives mb high, M = 0
.ends mmd_cell23
