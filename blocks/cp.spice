* cp: current-steering charge pump, Icp = 100 uA, with a unity-gain buffer on the idle node,
* a 12 uA bleed, a hold switch to vmid and a 2-bit trim.
*
* Icp is a V/R current: A1 forces node x (top of R_V) to vref = 2/3*vdd, so I_ref = vref/R_V = 50 uA
* through MR; MP copies it x2 (100 uA UP source) and MPD x1 into the NMOS diode MND, which MN copies
* x2 (100 uA DN sink). R_V is rppd w=1u like the filter's R1 (blocks/lpf.spice), so
* Icp*R1 = (2/3*vdd)*(R1/R_V)*2 holds the rppd corner out; what is left is vdd (+-5 %) and the mirrors.
* Each source's current is steered, never switched: to vctrl when its pulse is on, else to the idle
* node vidle, which the rail-to-rail buffer A2 holds at vctrl. The switches are narrow on purpose:
* in saturation they cascode the sources over half the window (sn <= ~0.44 V, sp >= ~0.76 V).
* The bleed sinks 12 uA from vctrl at all times, so in lock UP is on about 0.12*T_ref longer than DN.
* trim1 trim0: 00 is nominal (100 uA); 01 = +10 % (R_T0 parallel to R_V), 10 = -20 % (R_T1 parallel
* to the divider's lower leg), 11 = -12 %.
* hold high ties vctrl to vmid through a transmission gate (about 100 Ohm at 0.6 V).
* PSP devices: A1 5, sources 5, steering 4, A2 10, bleed 1, hold 4, trim 2 = 31 (budget 35).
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
* --- sources: PMOS 10u/2u fingers at 6.25 uA (Vdsat ~0.1 V: MP stays saturated to vctrl = 0.9 V);
* NMOS 8u/8u fingers: long, yet the kit's NMOS still gains ~2.5 %/100 mV of VDS (see docs/notes) ---
XMP sp pg vdd vdd sg13_lv_pmos w=10u l=2u m=16    ; UP source, 100 uA = 2 x MR
XMPD ndr pg vdd vdd sg13_lv_pmos w=10u l=2u m=8   ; 50 uA into the NMOS diode
XRD ndr nd vss rppd w=1u l=27.4u                  ; 7.1 kOhm drop: MPD sees VDS 0.4 V, as MR and MP
XMND nd nd vss vss sg13_lv_nmos w=8.09u l=8u m=10 ; diode, VDS = Vgs ~0.41 V; 1.1 % wide: centres Iup-Idn over 0.3-0.9 V
XMN sn nd vss vss sg13_lv_nmos w=8u l=8u m=20   ; DN sink, 100 uA
* --- steering switches: minimum L; widths pass 100 uA with ~50 mV in triode and cascode in saturation ---
XSUP vctrl upb sp vdd sg13_lv_pmos w=4u l=0.13u  ; UP on: upb low
XSUI vidle up sp vdd sg13_lv_pmos w=4u l=0.13u   ; UP off: current to the idle node
XSDN vctrl dn sn vss sg13_lv_nmos w=2u l=0.13u   ; DN on: dn high
XSDI vidle dnb sn vss sg13_lv_nmos w=2u l=0.13u  ; DN off: current from the idle node
XCI vidle vss cap_cmim w=25.8u l=25.8u            ; 1 pF: holds vidle through a pulse while A2 catches up
* --- A2: unity-gain buffer vidle = vctrl, NMOS and PMOS 5T OTAs in parallel (0.3-0.9 V input) ---
XBNT bns ib vss vss sg13_lv_nmos w=4u l=1u m=4    ; 80 uA: works from vctrl ~0.55 V up
XBNP bnd vctrl bns vss sg13_lv_nmos w=8u l=0.5u   ; + input on the diode side
XBNM vidle vidle bns vss sg13_lv_nmos w=8u l=0.5u ; - input = output (follower)
XBNL bnd bnd vdd vdd sg13_lv_pmos w=10u l=0.5u m=2    ; 40 uA a side
XBNR vidle bnd vdd vdd sg13_lv_pmos w=10u l=0.5u m=2
XBPT bps pg vdd vdd sg13_lv_pmos w=10u l=2u m=12  ; 75 uA, a copy of MR: works from vctrl ~0.65 V down
XBPP bpd vctrl bps vdd sg13_lv_pmos w=10u l=0.5u m=2  ; + input on the diode side
XBPM vidle vidle bps vdd sg13_lv_pmos w=10u l=0.5u m=2
XBPL bpd bpd vss vss sg13_lv_nmos w=8u l=0.5u     ; NMOS mirror load
XBPR vidle bpd vss vss sg13_lv_nmos w=8u l=0.5u
* --- bleed: 12 uA sink from vctrl, always on ---
XBL vctrl ib vss vss sg13_lv_nmos w=2.4u l=1u     ; 20 uA x 2.4/4 = 12 uA
* --- hold: transmission gate vctrl - vmid ---
XHI holdb hold vss vss sg13_lv_nmos w=1u l=0.13u
XHIP holdb hold vdd vdd sg13_lv_pmos w=2u l=0.13u
XHN vctrl hold vmid vss sg13_lv_nmos w=10u l=0.13u m=2   ; Vgs 0.6 V: ~200 Ohm alone
XHP vctrl holdb vmid vdd sg13_lv_pmos w=10u l=0.13u m=4  ; in parallel: ~100 Ohm, holds 112 uA to ~10 mV
.ends cp
