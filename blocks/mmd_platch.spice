* mmd_platch: the divider's p latch (design review DR-11) and its restart inverter, a leaf of the MMD.
*
* The cells read p one after another as the mod pulse runs back down the chain: the last cell reads p3
* while div is high, cell 2 reads p2 while m2 is high, cell 1 reads p1 and the first (CML) cell reads p0
* while m1 is high. mmd_ctrl writes p on div's rising edge (up to 2 ns later), i.e. inside those reads,
* so read straight the cells could mix two words.  Here p passes a full-swing transmission gate per bit
* only while ck1 is low and none of div, m2, m1 is high.  It closes for the last time in a cycle when ck1
* rises at the start of the edge that ripples into div (three cell delays before div rises, so before
* mmd_ctrl's write), stays closed through every read (div, m2, m1 high), and opens again in the first
* ck1-low half period after the chain edge that ends the first cell's read (m1 falling).  Every read of a
* cycle sees the word held since before div rose; the word mmd_ctrl writes after that div is taken after
* m1 falls and used in the next cycle (one cycle of latency from mmd_ctrl's register to the modulus).
* The outputs pl* swing rail to rail (R-9: the first NMOS-only latch left p at 0.53-0.64 V) and are held
* on the cells' p gates (a few fF) while the latch is closed, at most ~20 input periods (~5 ns).
* It is a leaf of its own because its window needs signals from the whole chain (m1, m2, div), which no
* single cell's port line carries; blocks/levels/mmd.spice wires it.  The restart inverter (restartb for
* the cells' PMOS restart devices) sits here as the divider's only other control gate.
* 16 PSP devices.
.subckt mmd_platch p3 p2 p1 p0 ck1 m1 m2 div restart pl3 pl2 pl1 pl0 restartb vdd vss
* --- window g = NOR(ck1, m1, m2, div): resistor load, NMOS pull-downs
XRG vdd g vss rppd w=0.5u l=16u                     ; 8 kOhm: lifts g (~8 fF) in ~0.1 ns, within a ck1-low half
XNG0 g  ck1 vss vss sg13_lv_nmos w=1u l=0.13u       ; period; the pull-downs close it in ~20 ps (140 uA while
XNG1 g  m1  vss vss sg13_lv_nmos w=1u l=0.13u       ; closed, about 60 % of the time)
XNG2 g  m2  vss vss sg13_lv_nmos w=1u l=0.13u
XNG3 g  div vss vss sg13_lv_nmos w=1u l=0.13u
XPGB gb g vdd vdd sg13_lv_pmos w=1u l=0.13u         ; gb = not g for the PMOS halves
XNGB gb g vss vss sg13_lv_nmos w=0.5u l=0.13u
* --- latch: transmission gates, pass while g is high; pl* held on the cells' p gates while closed
XL0N pl0 g  p0 vss sg13_lv_nmos w=0.5u l=0.13u
XL0P pl0 gb p0 vdd sg13_lv_pmos w=0.5u l=0.13u
XL1N pl1 g  p1 vss sg13_lv_nmos w=0.5u l=0.13u
XL1P pl1 gb p1 vdd sg13_lv_pmos w=0.5u l=0.13u
XL2N pl2 g  p2 vss sg13_lv_nmos w=0.5u l=0.13u
XL2P pl2 gb p2 vdd sg13_lv_pmos w=0.5u l=0.13u
XL3N pl3 g  p3 vss sg13_lv_nmos w=0.5u l=0.13u
XL3P pl3 gb p3 vdd sg13_lv_pmos w=0.5u l=0.13u
* --- restart inverter: restartb for the cells' PMOS restart devices (three 0.5 um gates)
XPRB restartb restart vdd vdd sg13_lv_pmos w=1u l=0.13u
XNRB restartb restart vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends mmd_platch
