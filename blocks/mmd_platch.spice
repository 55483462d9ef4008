* mmd_platch: the divider's p latch (design review DR-11), a leaf of the MMD.
* The cells read p one after another: in a cycle that starts with div
* rising at t0, the last cell reads p3 about 8 input periods later (1.8 ns at 4.36 GHz), the first cell
* reads p0 as the mod pulse comes back down the chain, up to ~15 periods later.  p[3:0] may change at any
* time in the 2 ns after div's edge, so read straight it could mix two values.  Here p is latched on
* chain edges: the latch is transparent only while ck1 is low and none of the mod pulses m1, m2, div is
* high, i.e. in the ck1-low half periods after the first cell's read and before the next div.  It closes
* when ck1 rises at the start of the edge that ripples into div, a whole cell chain before div rises,
* so the value taken is the one written after the previous div; every read of a cycle uses it.
* (One cycle of latency from mmd_ctrl's register to the modulus.)
* The window gate is a ratioed NOR4; the latch is one NMOS pass per bit holding the value on the cell's
* p gate (the cells take p on one NMOS gate only, so the vdd - Vth high level serves at tt and ff_cold).
* It is a leaf of its own because its window needs signals from the whole chain (ck1, m1, m2,
* div), which no single cell's port line carries; blocks/levels/mmd.spice wires it.
.subckt mmd_platch p3 p2 p1 p0 ck1 m1 m2 div pl3 pl2 pl1 pl0 vdd vss
* --- window g = NOR(ck1, m1, m2, div), ratioed
XPG g   vss vdd vdd sg13_lv_pmos w=0.5u l=0.13u    ; load: lifts g (~4 fF) in ~60 ps, the shortest window is one input period; ~80 uA while g is low
XNG1 g  ck1 vss vss sg13_lv_nmos w=1u l=0.13u
XNG2 g  m1  vss vss sg13_lv_nmos w=1u l=0.13u
XNG3 g  m2  vss vss sg13_lv_nmos w=1u l=0.13u
XNG4 g  div vss vss sg13_lv_nmos w=1u l=0.13u
* --- latch: pass while g is high; pl* is held on the cells' p gates (a few fF) for one output cycle
XL0 pl0 g p0 vss sg13_lv_nmos w=0.5u l=0.13u
XL1 pl1 g p1 vss sg13_lv_nmos w=0.5u l=0.13u
XL2 pl2 g p2 vss sg13_lv_nmos w=0.5u l=0.13u
XL3 pl3 g p3 vss sg13_lv_nmos w=0.5u l=0.13u
.ends mmd_platch
