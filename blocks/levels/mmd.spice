* mmd: multi-modulus divider, a Vaucher chain of four 2/3 cells, modulus N = 16 + 8.p3 + 4.p2 + 2.p1 + p0.
*
* cell 1: mmd_cml23 (CML) on the tank drains, mmd_c2m to CMOS levels, cells 2-4: mmd_cell23 (TSPC).
* div = the last cell's mod-out, one pulse per output cycle; the PFD takes its rising edge.
*
* p is latched on chain edges (design review DR-11) by the leaf mmd_platch, which holds the
* reasons; the modulus uses the p written after the previous div (one cycle of latency).
.subckt mmd inp inn p3 p2 p1 p0 div ib vdd vss
X0 inp inn pl0 m1 o0p o0n mo0 ib vdd vss mmd_cml23
XC o0p o0n ck1 ib vdd vss mmd_c2m
X1 ck1 pl1 m2 ck2 m1 vdd vss mmd_cell23
X2 ck2 pl2 div ck3 m2 vdd vss mmd_cell23
X3 ck3 pl3 vdd ck4 div vdd vss mmd_cell23
XPL p3 p2 p1 p0 ck1 m1 m2 div pl3 pl2 pl1 pl0 vdd vss mmd_platch
.ends mmd
