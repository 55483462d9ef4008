* mmd_c2m: CML to CMOS converter for the first cell's output (up to 2.43 GHz) into the first CMOS cell's
* clock, rail to rail at every corner (design review R-9: the first converter's node d1 rose only to
* 0.74 V at ss_hot and ck1 stuck low).
*
* An NMOS pair with a PMOS mirror load turns the ~0.4 V CML swing (common mode vdd - 0.2 V) into a large
* swing at node d1: while inp is high the mirror diode takes the whole tail and its copy lifts d1 to vdd;
* while inp is low the pair's d1 side takes the whole tail and pulls d1 down to the common source
* (~0.2 V). Two inverters square it: the first (1.5/0.8 um) trips near the middle of d1's 0.2 .. 1.0 V
* swing at ss_hot, the second drives the cell's clock gates. out follows inp (the first cell's A master,
* A half a period early): the next cell clocks on the rising edge of A. A first inverter skewed up
* (1.5/0.3 um) never pulled its output below 0.53 V at ss_hot and ck1 stayed low (build/mmd/t, 2026-12-20).
* Tail mirrors the ib line, 16 units (sg13_lv_nmos w=4u l=1u), sized with the first cell's tails for the line's
* lowest unit (11.7 uA at ss silicon, slow passives, -40 C, 1.14 V; see mmd_cml23): 10 units left ck1 at 0.43
* of vdd behind the first cell's 0.18 V there. Rail to rail now: ck1 -0.05 .. 1.20 V on the drains there
* (the mmdd bench, build/x34/dd_m24_16_X), -0.04 .. 1.21 V at ss_hot, 4.85 GHz (build/x34/ma_v_sshot_id).
* 9 PSP devices.
.subckt mmd_c2m inp inn out ib vdd vss
XT  t   ib  vss vss sg13_lv_nmos w=4u l=1u m=16     ; 190-520 uA over the line's spread: slews d1 (~8 fF) by 0.8 V in < 40 ps
XN1 d1  inn t   vss sg13_lv_nmos w=3u l=0.13u       ; 3 um: a wider pair loads the CML master and slowed
XN2 d2  inp t   vss sg13_lv_nmos w=3u l=0.13u       ; the first cell's /3 loop at ss_hot (6 um failed)
XP2 d2  d2  vdd vdd sg13_lv_pmos w=3u l=0.13u       ; mirror diode (inp side)
XP1 d1  d2  vdd vdd sg13_lv_pmos w=3u l=0.13u       ; mirror output: d1 = high-gain node, rises with inp
XPA d1b d1  vdd vdd sg13_lv_pmos w=1.5u l=0.13u       ; first inverter: trip near the middle of d1's swing
XNA d1b d1  vss vss sg13_lv_nmos w=0.8u l=0.13u
XPO out d1b vdd vdd sg13_lv_pmos w=3u l=0.13u       ; output inverter: drives the first CMOS cell's
XNO out d1b vss vss sg13_lv_nmos w=1.5u l=0.13u     ; clock gates (~12 fF) in ~30 ps
.ends mmd_c2m
