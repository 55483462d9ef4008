* cp: current-steering charge pump, Icp = 100 uA, with a unity-gain buffer on the idle node, a
* replica-matched DN sink, a 15 % bleed from the same V/R reference, a hold switch to vmid and a 2-bit trim.
*
* Icp is a V/R current: A1 forces node x (top of R_V) to vref = 2/3*vdd, so I_ref = vref/R_V = 50 uA
* through MR; MP copies it x2 (100 uA UP source). R_V is rppd w=1u like the filter's R1
* (blocks/lpf.spice), so Icp*R1 = (2/3*vdd)*(R1/R_V)*2 holds the rppd corner out; what is left is vdd
* (+-5 %) and the mirrors.
* DN matching (note "pump: UP/DN mismatch over the control window"): a quarter-size replica of the UP source, both
* switches (held on) and the DN sink meet at node r; A3 (an NMOS pair mirrored into ng and a PMOS 5T OTA, inputs r and
* vctrl, 0.3-0.9 V) sets the sinks' gate ng so that v(r) = vctrl. The replica's source and sink then
* carry equal currents at the very VDS the main ones see in a pulse, so Idn = Iup over the window
* whatever the kit's output conductance; what is left is mirror mismatch and A3's offset.
* Each source's current is steered, never switched: to vctrl when its pulse is on, else to the idle
* node vidle, which the rail-to-rail buffer A2 holds at vctrl. The switches are narrow on purpose:
* in saturation they cascode the sources over half the window.
* The bleed (3 fingers of the sink's 20, gate ng) sinks 15 uA = 0.15*Icp from vctrl at all times, so
* in lock UP is on 0.15*T_ref = 0.96 ns longer than DN: above (2*T_vco + 250 ps)/T_ref = 12 %, so the
* MASH's +-2 periods never reach the PFD's zero (R-8). It tracks Icp because ng is set by Icp itself.
* trim1 trim0: 00 is nominal (100 uA); 01 = +10 % (R_T0 parallel to R_V), 10 = -20 % (R_T1 parallel
* to the divider's lower leg), 11 = -12 %; the bleed follows the trim.
* hold high ties vctrl to vmid through a transmission gate (about 100 Ohm at 0.6 V).
* PSP devices: A1 5, reference and sources 3, replica 4, A3 11, steering 4 and its make-before-break inverter and
* dummy 3, A2 10, bleed 1, hold 4, trim 2 = 47 (plus rppd
* R_V, R_Z and R_L, rhigh R_T, R_B, R_T0, R_T1, MIM CI, C_L and C_G).
.subckt cp up upb dn dnb ib trim1 trim0 hold vmid vctrl vdd vss
* --- vref = 2/3*vdd (0.533*vdd with trim1): rhigh divider, a ratio only ---
XRT vdd vref vss rhigh w=1u l=74u                 ; R_T ~ 110 kOhm, 4 uA
XRB vref vss vss rhigh w=1u l=148u                ; R_B = 2*R_T: vref = 2/3*vdd = 0.8 V
XRT1 vref t1n vss rhigh w=1u l=197u               ; 4/3*R_B: R_B becomes 4/7 R_B, vref = 0.533*vdd (-20 %)
XMT1 t1n trim1 vss vss sg13_lv_nmos w=1u l=0.13u  ; switch at the ground end: full 1.2 V gate drive
* --- V/R: A1 (NMOS-input 5T, CM 0.8 V) drives the PMOS gate pg so that v(x) = vref ---
XRV x vss vss rppd w=1u l=62u                     ; R_V = 16.0 kOhm, rppd w=1u as R1: 50 uA at 0.8 V
XRT0 x t0n vss rhigh w=1u l=108u                  ; 10*R_V = 160 kOhm: +10 % when switched in
XMT0 t0n trim0 vss vss sg13_lv_nmos w=1u l=0.13u  ; switch at the ground end
XA1T a1s ib vss vss sg13_lv_nmos w=4u l=1u        ; A1 tail, a copy of the 20 uA line
XA1P a1d x a1s vss sg13_lv_nmos w=4u l=1u         ; + input (diode side): x up -> pg up -> less current
XA1M pg vref a1s vss sg13_lv_nmos w=4u l=1u       ; - input; Vgs ~0.45 V leaves the tail 0.35 V
XA1L a1d a1d vdd vdd sg13_lv_pmos w=10u l=1u      ; mirror load, 10 uA a side
XA1R pg a1d vdd vdd sg13_lv_pmos w=10u l=1u
XMR x pg vdd vdd sg13_lv_pmos w=10u l=2u m=8      ; reference 50 uA; VDS = vdd - vref = 0.4 V, as MP's at mid window
XCG pg vdd cap_cmim w=45u l=45u                   ; ~3 pF on pg (to vdd, as the gates): A1's loop 58.8 -> 67.6 deg at ff_cold, 0.3 V
* --- sources: PMOS 10u/2u fingers at 6.25 uA (Vdsat ~0.1 V: MP stays saturated to vctrl = 0.9 V);
* NMOS 8u/8u fingers at 5 uA; the kit's NMOS gains ~2.5 %/100 mV of VDS even so, hence the replica ---
XMP sp pg vdd vdd sg13_lv_pmos w=10u l=2u m=16    ; UP source, 100 uA = 2 x MR
XMN sn ng vss vss sg13_lv_nmos w=8u l=8u m=20     ; DN sink, 100 uA, gate from A3
* --- replica, a quarter of each: source, both switches held on, sink; r is held at vctrl by A3 ---
XMPR spr pg vdd vdd sg13_lv_pmos w=10u l=2u m=4   ; 25 uA, same finger and VDS as MP
XSUR r vss spr vdd sg13_lv_pmos w=1u l=0.13u      ; a quarter of XSUP, gate low: on
XSDR r vdd snr vss sg13_lv_nmos w=0.5u l=0.13u    ; a quarter of XSDN, gate high: on
XMNR snr ng vss vss sg13_lv_nmos w=8u l=8u m=5    ; a quarter of XMN
* --- A3 sets ng so that v(r) = vctrl, from 0.3 to 0.9 V: two small transconductors into ngo, then R_Z to
* the ~12 pF of sink gates on ng. A3's output is a current, so ng is that current over s C_ng: the loop is
* an integrator whatever R_Z is (R_Z's zero shows at ngo, which nothing senses). The plant from ng to r
* has a gain of ~160 (replica gm times r's ~0.5 MOhm) with a pole at r near 5 MHz; alone that left
* 6-14 deg at a 7-14 MHz crossover (note "pump: the DN sink's gate loop"). R_L + C_L on r make r's load
* resistive (R_L) above 1/(2 pi R_L C_L): the loop crosses at 1.8-6.3 MHz with 66-77 deg, every state,
* vctrl 0.3-0.9 V, all corners (benches/pump.py run_loops).
*  - NMOS pair (works from vctrl ~0.55 V up): the r side's drain current is mirrored by PMOS into ngo,
*    against a 0.19 uA sink; this path never needs ngo above its input (ng sits at ~0.34 V)
*  - PMOS 5T OTA (works from ~0.65 V down): diode side r, output ngo. Where the NMOS pair is off it
*    sources the sink's 0.19 uA with ~30 mV of r error (0.7 % of current at 2.5 %/100 mV) ---
XANT ans ib vss vss sg13_lv_nmos w=0.15u l=2u     ; ~0.38 uA tail (20 uA x 0.075/4): gm ~5 uS a side
XANP vdd vctrl ans vss sg13_lv_nmos w=4u l=0.5u   ; vctrl side: drain to vdd
XANM nad r ans vss sg13_lv_nmos w=4u l=0.5u       ; r side: its current goes to ngo: ng rises with r
XANL nad nad vdd vdd sg13_lv_pmos w=2u l=1u       ; PMOS diode, low-impedance node
XANR ngo nad vdd vdd sg13_lv_pmos w=2u l=1u       ; 1:1 copy into ngo
XANS ngo ib vss vss sg13_lv_nmos w=0.15u l=4u     ; ~0.19 uA sink: half the NMOS pair's tail, balance at r = vctrl
XAPT aps pg vdd vdd sg13_lv_pmos w=0.6u l=2u      ; ~0.38 uA (6.25 uA x 0.6/10), from MR's gate
XAPP apd r aps vdd sg13_lv_pmos w=8u l=0.5u       ; + input (r) on the diode side
XAPM ngo vctrl aps vdd sg13_lv_pmos w=8u l=0.5u
XAPL apd apd vss vss sg13_lv_nmos w=2u l=1u
XAPR ngo apd vss vss sg13_lv_nmos w=2u l=1u
XRZ ngo ng vss rppd w=1u l=25.4u                  ; R_Z = 6.6 kOhm: in series with A3's current output, no zero in the loop (kept)
XRL r rl vss rppd w=0.5u l=250u                   ; R_L ~130 kOhm: fc = A3 gm x replica gm x R_L / C_ng; R_L x r's ~60 fF >= 2 fc
XCL rl vctrl cap_cmim w=85u l=85u                 ; C_L ~10.5 pF: R_L C_L zero ~0.12 MHz; no DC (A3's offset stays off Idn); larger C_L, less 1 MHz noise
* --- steering switches: minimum L; widths pass 100 uA with ~50 mV in triode and cascode in saturation ---
XSUP vctrl upb sp vdd sg13_lv_pmos w=4u l=0.13u  ; UP on: upb low
XSUI vidle upd sp vdd sg13_lv_pmos w=4u l=0.13u  ; UP off: current to the idle node; gate upd, after upb (make before break)
XUDP upd upb vdd vdd sg13_lv_pmos w=1u l=0.13u    ; upd = !upb: XSUI opens only once XSUP conducts, so sp takes no
XUDN upd upb vss vss sg13_lv_nmos w=0.5u l=0.13u  ;  break-before-make bump into vctrl (UP's start bent the curve at ss_hot)
*                                                   1u / 0.5u: it drives one 4u gate; a 2u / 1u one, without XUDM, put
*                                                   the reset overlap at 252.5 ps at ss_hot (note "pump: the charge curve's bend")
XUDM vdd up vdd vdd sg13_lv_pmos w=4u l=0.13u     ; dummy gate for the XSUI gate taken off up: the PFD's load and overlap stay
XSDN vctrl dn sn vss sg13_lv_nmos w=2u l=0.13u   ; DN on: dn high
XSDI vidle dnb sn vss sg13_lv_nmos w=2u l=0.13u  ; DN off: current from the idle node
XCI vidle vss cap_cmim w=44.7u l=44.7u            ; 3 pF: vidle droops ~3x less and nearly linearly in a lone UP or DN pulse
* --- A2: unity-gain buffer vidle = vctrl, NMOS and PMOS 5T OTAs in parallel (0.3-0.9 V input) ---
XBNT bns ib vss vss sg13_lv_nmos w=4u l=1u m=8    ; 160 uA: works from vctrl ~0.55 V up; sinks UP's idle current with DN on at 0.9 V (m=6 had no loop gain at ff, 125 C, 1.14 V)
XBNP bnd vctrl bns vss sg13_lv_nmos w=8u l=0.5u   ; + input on the diode side
XBNM vidle vidle bns vss sg13_lv_nmos w=8u l=0.5u ; - input = output (follower)
XBNL bnd bnd vdd vdd sg13_lv_pmos w=10u l=0.5u m=2    ; 80 uA a side
XBNR vidle bnd vdd vdd sg13_lv_pmos w=10u l=0.5u m=2
XBPT bps pg vdd vdd sg13_lv_pmos w=10u l=2u m=18  ; 112 uA, a copy of MR: works from vctrl ~0.65 V down; > Icp, else UP on at 0.3 V rails A2
XBPP bpd vctrl bps vdd sg13_lv_pmos w=10u l=0.5u m=2  ; + input on the diode side
XBPM vidle vidle bps vdd sg13_lv_pmos w=10u l=0.5u m=2
XBPL bpd bpd vss vss sg13_lv_nmos w=8u l=0.5u     ; NMOS mirror load
XBPR vidle bpd vss vss sg13_lv_nmos w=8u l=0.5u
* --- bleed: 15 uA sink from vctrl, always on: 3 of the DN sink's 20 fingers on its gate ng ---
XBL vctrl ng vss vss sg13_lv_nmos w=8u l=8u m=3   ; 0.15 x Icp (>= 12 %, R-8)
* --- hold: transmission gate vctrl - vmid ---
XHI holdb hold vss vss sg13_lv_nmos w=1u l=0.13u
XHIP holdb hold vdd vdd sg13_lv_pmos w=2u l=0.13u
XHN vctrl hold vmid vss sg13_lv_nmos w=10u l=0.13u m=2   ; Vgs 0.6 V: ~200 Ohm alone
XHP vctrl holdb vmid vdd sg13_lv_pmos w=10u l=0.13u m=4  ; in parallel: ~100 Ohm, holds 112 uA to ~10 mV
.ends cp
