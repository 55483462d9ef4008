* mmd: multi-modulus divider, a Vaucher chain of four 2/3 cells, modulus N = 16 + 8.p3 + 4.p2 + 2.p1 + p0.
*
* cell 0: mmd_cml23 (CML) on the tank drains, mmd_c2m to CMOS levels, cells 1-3 TSPC: cell 1 mmd_cell23
* (out = A: cell 2 clocks on A1 rising), cell 2 mmd_cell23ab (out = not A: the last cell clocks on A2
* falling, which its 0.82 ns or longer clock period allows), cell 3 mmd_cell23l (modin high, no out).
* div = the last cell's mod-out, one pulse per output cycle; the PFD takes its rising edge.
* p is latched on chain edges (design review DR-11) by the leaf mmd_platch, which holds the reasons; the
* modulus uses the p written after the previous div (one cycle of latency).
*
* restart (R-10, active high, rail to rail): the first cell holds A high, so ck1 stands high; cell 1 is
* held at A = 0 (ck2 low), cell 2 at A = 1 (ck3 = not A2 low), cell 3 at A = 0; every M = 0, div low.
* After restart falls the first div rising edge comes a fixed number of input cycles later (the mmd
* bench prints it as restart_cycles); the leaves hold the reasons for each held state.
.subckt mmd inp inn p3 p2 p1 p0 restart div ib vdd vss
X0 inp inn pl0 m1 restart a0p a0n mo0 ib vdd vss mmd_cml23
XC a0p a0n ck1 ib vdd vss mmd_c2m
X1 ck1 pl1 m2  restart ck2 m1  vdd vss mmd_cell23
X2 ck2 pl2 div restart rstb ck3 m2  vdd vss mmd_cell23ab
X3 ck3 pl3 restart rstb div vdd vss mmd_cell23l
XPL p3 p2 p1 p0 ck1 m1 m2 div restart pl3 pl2 pl1 pl0 rstb vdd vss mmd_platch
.ends mmd
