* bias: beta multiplier, resistor start-up, four 20 uA bias lines and the vdd/2 reference vmid.
*
* I_unit = 20 uA at tt 27 C is set by K = 4 and R_B = rppd 1u x 19.7u (about 5.1 kOhm):
* Vgs(M1) - Vgs(M2) = I*R_B.  It follows the beta multiplier over corners, as blocks/README.md says;
* Icp does not come from here (the pump makes its own V/R current).
* Start-up: rhigh from vdd into nb keeps a fraction of a uA flowing, so the zero-current state is not
* an equilibrium for any vdd ramp; it is part of M1's current and is counted in the R_B trim above.
* pd high pulls nb to vss: the core, the four lines and the vmid buffer's tail all stop.
* In pd the start-up resistor and the vmid divider still draw about 7 uA from vdd.
* PSP devices: 4 core + 1 pd + 8 lines + 7 vmid buffer = 20 (budget 20).
.subckt bias vdd vss pd ib_cp ib_cml ib_hdr ib_cal vmid
* --- beta multiplier core ---
XM1 nb nb vss vss sg13_lv_nmos w=4u l=1u            ; unit diode, same W/L as the lines so they copy it
XM2 pb nb ns vss sg13_lv_nmos w=4u l=1u m=4         ; K = 4: dVgs = n*UT*ln4 + strong-inversion term
XRB ns vss vss rppd w=1u l=19.7u                     ; R_B ~ 5.1 kOhm: sets 20 uA at tt (swept)
XM3 pb pb vdd vdd sg13_lv_pmos w=10u l=1u           ; PMOS diode; w=10u gives Vsg ~ 0.6 V at 20 uA
XM4 nb pb vdd vdd sg13_lv_pmos w=10u l=1u           ; 1:1 mirror back into M1
XRSU vdd nb vss rhigh w=0.5u l=400u                  ; start-up, ~1.1 MOhm, ~0.6 uA: no zero-current state
XMPD nb pd vss vss sg13_lv_nmos w=1u l=0.13u        ; power-down: short nb (beats M4 and the start-up)
* --- bias lines: PMOS copies of M3 (same VDS ~0.6 V as M3) into the lines' own diodes ---
XP1 ib_cp pb vdd vdd sg13_lv_pmos w=10u l=1u        ; 20 uA
XN1 ib_cp ib_cp vss vss sg13_lv_nmos w=4u l=1u      ; line diode per blocks/README.md
XP2 ib_cml pb vdd vdd sg13_lv_pmos w=10u l=1u
XN2 ib_cml ib_cml vss vss sg13_lv_nmos w=4u l=1u
XP3 ib_hdr pb vdd vdd sg13_lv_pmos w=10u l=1u
XN3 ib_hdr ib_hdr vss vss sg13_lv_nmos w=4u l=1u
XP4 ib_cal pb vdd vdd sg13_lv_pmos w=10u l=1u
XN4 ib_cal ib_cal vss vss sg13_lv_nmos w=4u l=1u
* --- vmid = vdd/2: rhigh divider and a two-stage unity-gain buffer (Rout ~10 Ohm, sinks 160 uA) ---
XRD1 vdd vdiv vss rhigh w=1u l=74u                   ; ~110 kOhm each: 5.5 uA, ratio-matched halves
XRD2 vdiv vss vss rhigh w=1u l=74u
XMT tail nb vss vss sg13_lv_nmos w=4u l=1u          ; 20 uA first-stage tail
XMA da vmid tail vss sg13_lv_nmos w=8u l=0.5u       ; feedback input on the diode side (2nd stage inverts)
XMB o1 vdiv tail vss sg13_lv_nmos w=8u l=0.5u       ; reference input; Vgs ~0.35 V leaves the tail 0.25 V
XLA da da vdd vdd sg13_lv_pmos w=5u l=0.5u          ; mirror load, 10 uA a side
XLB o1 da vdd vdd sg13_lv_pmos w=5u l=0.5u
XMO vmid o1 vdd vdd sg13_lv_pmos w=10u l=0.5u m=8      ; output PMOS, 16x the load at 160 uA (fingers <= 10u: note "bias: single 80 um finger in the vmid buffer's output stage")
XMS vmid nb vss vss sg13_lv_nmos w=4u l=1u m=8      ; 160 uA class-A sink: holds vctrl against UP fully on
XCC o1 vmid cap_cmim w=44.7u l=44.7u                 ; 3 pF Miller: GBW ~10 MHz, below gm2/(C_vmid + C2 in hold)
XCM vmid vss cap_cmim w=36.5u l=36.5u                ; 2 pF: takes the pump's kicks in hold
.ends bias
