* mmd_c2m: CML to CMOS converter for the first cell's output (~2.2 GHz) into the first CMOS cell's clock.
*
* An NMOS pair with a PMOS mirror load turns the 0.4 V CML swing (common mode ~1.0 V) into a near
* rail-to-rail swing at node d1; an inverter squares it.  The mirror's diode sits on the inn side, so
* d1 falls when inp rises and out follows inp: the next cell clocks on the rising edge of A.
* Tail mirrors the ib line (unit sg13_lv_nmos w=4u l=1u = 20 uA): m=8 -> 160 uA.
.subckt mmd_c2m inp inn out ib vdd vss
XT  t   ib  vss vss sg13_lv_nmos w=4u l=1u m=8      ; 160 uA: slews d1 (~8 fF) by 1 V in ~50 ps
XN1 d1  inp t   vss sg13_lv_nmos w=4u l=0.13u       ; pair steers the whole tail on a 0.4 V input
XN2 d2  inn t   vss sg13_lv_nmos w=4u l=0.13u
XP2 d2  d2  vdd vdd sg13_lv_pmos w=4u l=0.13u       ; mirror diode (inn side)
XP1 d1  d2  vdd vdd sg13_lv_pmos w=4u l=0.13u       ; mirror output: d1 = high-gain node
XPO out d1  vdd vdd sg13_lv_pmos w=3u l=0.13u       ; output inverter: drives the first CMOS cell's
XNO out d1  vss vss sg13_lv_nmos w=2u l=0.13u       ; six clock gates (~10 fF) in ~30 ps
.ends mmd_c2m
