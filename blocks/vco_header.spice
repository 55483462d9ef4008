* vco_header: quiet regulated centre-tap supply vddo (ct) for the oscillator core, with enable and ready.
* vddo = 0.44 vdd (>= 0.50 V at 1.14 V for the class-D core, design review P3-4) from an rppd divider
* filtered to a ~2 kHz pole (2 Mohm rhigh, 40 pF MIM), so the divider's noise is gone at 1 MHz (design
* review R-3); a low-noise OTA (PMOS pair, 1.2 mA tail) drives the PMOS pass device, whose gate carries the
* loop's dominant pole. The class-D drains swing to ~2.5 vddo; the pair's gates sit on vg, not on vddo, so
* K_vddo is small and positive (+13 to +63 MHz/V on design C, not the tied-gate -380: P4-4).
* Noise on ct at 1 MHz is the OTA's input noise (the loop holds ct there): thermal and flicker of the
* pair, its gate current, the mirror: 1.7-2.8 nV/rtHz over the corners, 2.6 nV at ff, 125 C
* (benches/header.py; note "vco header: noise on ct at 1 MHz against the third of the oscillator's own").
* Enable (design review R-4, RP-1): en low holds the pass gate at vdd (ct at 0 V), the OTA, clamp, timer
* and comparator off, and the filter at 0 V.  At en a ~3 us timer ties the filter to the divider through
* 1 kohm (tau ~0.4 us with the divider: a soft start that the loop follows, so the core starts at a low
* vddo and a low DC current), then opens it: the filter is left quiet within ~0.1 % of its final value.
* rdy = (vddo above 0.95 of its target) and (timer expired).
* Ports: vco_header vdd ib_hdr en ct rdy vss.
.subckt vco_header vdd ib_hdr en ct rdy vss
*
* --- reference: divider, taps, precharge switch, filter -------------------------------------------------
* one resistor type, so the ratios hold over corners and temperature: vraw = 0.44 vdd (XRT 22.2 um), vth = 0.95 vraw
* (ready), vhi = 1.045 vraw (clamp).  ~22 kohm, 55 uA.
XRT vdd vhi vss rppd w=0.5u l=22.2u
XRH vhi vraw vss rppd w=2u l=3.2u
XRM vraw vth vss rppd w=2u l=3.6u
XRB vth vss vss rppd w=0.5u l=17.2u
* precharge: 1 kohm (rppd) and a transmission gate, closed while en is high and the timer runs (pc)
XRP vraw vpc vss rppd w=1u l=3.8u
XTN vpc pc vref vss sg13_lv_nmos w=2u l=0.13u
XTP vpc pcb vref vdd sg13_lv_pmos w=4u l=0.13u
* en low discharges the filter, so each enable starts from 0 V (a ramp, no step, into the loop)
XNRF vref en_b vss vss sg13_lv_nmos w=1u l=0.13u
* filter: 2 Mohm rhigh (1470 squares of 0.5 um) and 40 pF MIM (plus the pair's ~15 pF gate): pole ~1.5 kHz;
* its own noise at 1 MHz, sqrt(4kT/R)/(2 pi C f), ~0.3 nV/rtHz
XRF vraw vref vss rhigh w=0.5u l=735u
XCF vref vss cap_cmim w=163u l=163u
*
* --- bias: ib_hdr (20 uA diode line) mirrored 1:1, folded through a PMOS diode; en low turns every PMOS
* source off (pd0 to vdd)
XN0 pd0 ib_hdr vss vss sg13_lv_nmos w=4u l=1u
XP0 pd0 pd0 vdd vdd sg13_lv_pmos w=8u l=1u
XPOFF pd0 en vdd vdd sg13_lv_pmos w=2u l=0.13u
*
* --- OTA: PMOS pair (inputs near 0.5 V), NMOS mirror load, output on the pass gate gp -----------------------
* tail 60 x 20 uA = 1.2 mA.  Input noise goes as 1/sqrt(gm): 0.4 mA (100u/0.5u pair) gave 8.2 nV/rtHz on
* ct, 1.2 mA 2.2 nV; at 1.2 mA the pair's W/L (tt, .noise on ct at 1 MHz): 2400/0.8 2.62, 2400/0.4 2.22,
* 3600/0.3 2.04, 4800/0.25 1.97, 4800/0.3 1.95, 3600/0.2 2.16 nV: wide for weak inversion (gm/Id) and
* gate area against flicker, short against the gate current's noise, which grows with the area.
XPT tail pd0 vdd vdd sg13_lv_pmos w=8u l=1u m=60
* Feedback (ct) on the mirror's diode side, reference on the output side: vddo up -> gp up -> less drive.
XP1 n1 ct tail vdd sg13_lv_pmos w=4800u l=0.3u ng=480
XP2 gp vref tail vdd sg13_lv_pmos w=4800u l=0.3u ng=480
* mirror 64u/2u: Vov ~0.2 V keeps n1 (0.63 V at ss_hot) under the pair's source (0.85 V); 32u/2u and
* 64u/4u, quieter at tt (1.99, 1.92 nV), push n1 to 0.80-0.82 V at ss_hot and put the pair in triode.
XN1 n1 n1 ns vss sg13_lv_nmos w=64u l=2u ng=8
XN2 gp n1 ns vss sg13_lv_nmos w=64u l=2u ng=8
* footer: en low opens the mirror, so nothing pulls gp down through the pair (with its inputs at 0 V it
* conducts from gp to n1); 100 um: ~5 ohm, 6 mV at 1.2 mA
XNF ns en vss vss sg13_lv_nmos w=100u l=0.13u ng=20
* pass device: 320 um/0.13 um carries the core's 6-22 mA with Vsg 0.6-0.9 V; 64 fingers of 5 um
XPP ct gp vdd vdd sg13_lv_pmos w=320u l=0.13u ng=64
* pass gate to vdd, ~100 pF of PMOS gate (80 x 10u/10u, inverted at Vsg 0.5-0.9 V; 0.1-0.6 uA of gate
* current at Vsg 0.7-1.2 V, measured at tt): the loop's dominant pole.  gm_pair ~14 mS x (gm_pass R_core
* ~3) / 100 pF puts its unity gain near 50 MHz (estimated), under the output pole (R_core ~25 ohm with the
* 60 pF decap, ~110 MHz); with a 25 ohm load the closed-loop |Z(ct)| peaked at 18-23 ohm (before the zero
* below); with the zero and a current-source load it peaks at 26 ohm (tt, 89 MHz) and 36 ohm (ff, 125 C,
* 71 MHz), the decap's own reactance there.  At high frequency the gate rides with vdd (supply rejection); en low pulls
* it to vdd.
XCG vdd gcz vdd vdd sg13_lv_pmos w=10u l=10u m=80
* zero: ~50 ohm in series with the gate capacitor, 1/(2 pi 50 ohm 100 pF) ~ 32 MHz.  A tail-biased core is
* a current-source load (slope -1.1..+0.1 mS): ct is then a pure capacitor and, with the gate's pole, the
* loop had no phase left (a 0.2 V limit cycle at ff, 125 C once the precharge opened).
XRZ gp gcz vss rppd w=20u l=3.8u
XPG gp en vdd vdd sg13_lv_pmos w=2u l=0.13u
* decap 60 pF (200x200 um MIM): the CM return at 2 f0 (0.3 ohm at 8 GHz) and the output pole; with the
* first core 40 pF let the start-from-DC spike (clamp, below) take the drains to 1.634 V at ff, 125 C,
* 60 pF to 1.615 V.
XCD ct vss cap_cmim w=200u l=200u
*
* --- timer: 1.25 uA (PMOS 1/16 of the 20 uA diode) into 6.3 pF up to the inverter's ~0.6 V: ~3 us, ~7 tau
* of the precharge; en low resets it.  pc = en and not late: the precharge window.
XPTM tm pd0 vdd vdd sg13_lv_pmos w=0.5u l=1u
XCTM tm vss cap_cmim w=64.8u l=64.8u
XNTM tm en_b vss vss sg13_lv_nmos w=1u l=0.13u
XIEN en_b en vdd vss sg13g2_inv_1
XIT1 early tm vdd vss sg13g2_inv_1
XIT2 late early vdd vss sg13g2_inv_1
XAPC pc en early vdd vss sg13g2_and2_1
XIPC pcb pc vdd vss sg13g2_inv_1
*
* --- clamp: a core started from its DC point at full vddo (a bench's operating point, not the soft start)
* may drop its current faster than the loop's 100 pF gate can follow.  The first core (gates on the drains,
* 21 -> 13 mA at ff, 125 C) took ct up 147 mV and the drains to 1.84 V without a clamp
* (note "vco header: ct spikes when the core starts from its DC point at full vddo (ff, 125 C)"); the tail-biased core draws about the same current before and
* after it starts (ct +15-29 mV, drains <= 1.22 V at every corner, band 16).  A PMOS pair (0.2 mA) compares ct with
* vhi; its 2:1 mirror holds sg at 0.07-0.10 V (the shunt off, no noise) until ct passes vhi.  The 1:1
* mirror, whose sg rested at 0.26-0.40 V, clamped 2 ns sooner but its half-on shunt put 3.8 nV/rtHz on ct
* at ff, 125 C (2.6 nV with the 2:1 mirror).
XQT qtail pd0 vdd vdd sg13_lv_pmos w=8u l=1u m=10
XQ1 q1 ct qtail vdd sg13_lv_pmos w=5u l=0.13u
XQ2 sg vhi qtail vdd sg13_lv_pmos w=5u l=0.13u
XQN1 q1 q1 vss vss sg13_lv_nmos w=2u l=0.26u
XQN2 sg q1 vss vss sg13_lv_nmos w=4u l=0.26u
* shunt: 40 um sinks ~15 mA at Vgs 0.9 V
XSH ct sg vss vss sg13_lv_nmos w=40u l=0.13u ng=8
*
* --- ready comparator: vddo against vth (0.95 of the target), 5 uA PMOS pair, NMOS mirror, two inverters --
XPCT ctail pd0 vdd vdd sg13_lv_pmos w=2u l=1u
XPC1 c1 ct ctail vdd sg13_lv_pmos w=4u l=0.5u
XPC2 co vth ctail vdd sg13_lv_pmos w=4u l=0.5u
XNC1 c1 c1 vss vss sg13_lv_nmos w=1u l=1u
XNC2 co c1 vss vss sg13_lv_nmos w=1u l=1u
XIC1 cob co vdd vss sg13g2_inv_1
XIC2 cmp cob vdd vss sg13g2_inv_1
XAND rdy cmp late vdd vss sg13g2_and2_1
.ends vco_header
