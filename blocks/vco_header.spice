* vco_header: quiet regulated centre-tap supply vddo (ct) for the oscillator core, with enable and ready.
* vddo = 0.43 vdd from an rppd divider, filtered to a ~2 kHz pole (2 Mohm rhigh, 40 pF MIM), so the divider's
* noise is gone at 1 MHz; a low-noise OTA (PMOS pair, 0.4 mA tail) drives the PMOS pass device.  The core
* runs current-limited near a sine (docs/notes/vco-sine-regime.md): its drains peak at ~2.4-2.9 vddo, so
* vddo stays at 0.43 vdd (docs/notes/vco-varactor-window.md, vco-ffcold-stress.md).
* Enable: en low holds the pass gate at vdd (ct at 0), the OTA and the timer off, and the filter at 0 V.
* At en the timer (~2 us) keeps the filter tied to the divider through 1 kohm (precharge, tau ~0.28 us with
* the divider: a soft start that the loop follows), then opens it: the filter starts quiet within 0.1 %
* of its final value (design review RP-1).  rdy = (vddo > 0.95 of the target) and
* the timer expired.  Ports: vco_header vdd ib_hdr en ct rdy vss.
.subckt vco_header vdd ib_hdr en ct rdy vss
*
* --- reference: divider, threshold tap, precharge switch, filter ------------------------------------
* one resistor type, so the ratios hold over corners and temperature: vraw = 0.43 vdd, vth = 0.95 vraw.
* 12.5 k + 0.47 k + 9.0 k ~ 22 kohm, 55 uA.
XRT vdd vraw vss rppd w=0.5u l=24u
XRM vraw vth vss rppd w=2u l=3.6u
XRB vth vss vss rppd w=0.5u l=17.2u
* precharge path: 1 kohm (rppd) in series with a transmission gate, closed while en is high and the timer
* runs (pc): with the divider's 5.9 kohm it charges the 40 pF filter with tau ~0.28 us from 0 V, a soft
* start that the loop follows; ~3 us of timer is ~10 tau.
XRP vraw vpc vss rppd w=1u l=3.8u
XTN vpc pc vref vss sg13_lv_nmos w=2u l=0.13u
XTP vpc pcb vref vdd sg13_lv_pmos w=4u l=0.13u
* en low discharges the filter, so each enable starts from 0 V (no step into the loop)
XNRF vref en_b vss vss sg13_lv_nmos w=1u l=0.13u
* filter: 2 Mohm rhigh (1470 squares of 0.5 um) and 40 pF MIM: pole 2 kHz; its own noise at 1 MHz,
* sqrt(4kT/R)/(2 pi C f) ~ 0.36 nV/rtHz
XRF vraw vref vss rhigh w=0.5u l=735u
XCF vref vss cap_cmim w=163u l=163u
*
* --- bias: ib_hdr (20 uA diode line) mirrored 1:1, folded through a PMOS diode; all off when en is low --
XN0 pd0 ib_hdr vss vss sg13_lv_nmos w=4u l=1u
XP0 pd0 pd0 vdd vdd sg13_lv_pmos w=8u l=1u
XPOFF pd0 en vdd vdd sg13_lv_pmos w=2u l=0.13u
*
* --- OTA: PMOS pair (inputs near 0.5 V), NMOS mirror load, output on the pass gate gp -----------------
* tail 50 x 20 uA = 1 mA: 0.5 mA a side
XPT tail pd0 vdd vdd sg13_lv_pmos w=8u l=1u m=60
* Feedback (ct) on the mirror's diode side, reference on the output side: vddo up -> gp up -> less drive.
XP1 n1 ct tail vdd sg13_lv_pmos w=2400u l=0.4u ng=240
XP2 gp vref tail vdd sg13_lv_pmos w=2400u l=0.4u ng=240
* mirror: l 1 um, Vov ~0.25 V, so its noise (gm_L/gm_1) adds little
XN1 n1 n1 ns vss sg13_lv_nmos w=64u l=2u ng=8
XN2 gp n1 ns vss sg13_lv_nmos w=64u l=2u ng=8
* footer: en low opens the mirror, so nothing pulls gp down through the pair (inputs at 0 V conduct
* from gp to n1); 100 um: ~5 ohm, 6 mV at 1.2 mA.
XNF ns en vss vss sg13_lv_nmos w=100u l=0.13u ng=20
* pass device: 320 um/0.13 um carries the core's 6-22 mA with Vsg 0.6-0.9 V; 64 fingers of 5 um
XPP ct gp vdd vdd sg13_lv_pmos w=320u l=0.13u ng=64
* pass gate to vdd: the dominant pole of the loop; at high frequency the gate rides with vdd (supply
* rejection), and en low pulls it to vdd
XCG vdd gp vdd vdd sg13_lv_pmos w=10u l=10u m=80
XPG gp en vdd vdd sg13_lv_pmos w=2u l=0.13u
* decap 40 pF (160x160 um MIM): CM return at 2 f0 (0.5 ohm at 8 GHz) and the output pole
XCD ct vss cap_cmim w=160u l=160u
*
* --- timer: 1.25 uA (PMOS 1/16 of the 20 uA diode) into 6.3 pF to the inverter's ~0.6 V: ~3 us, 10 tau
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
* --- ready comparator: vddo against vth (0.95 of the target), 5 uA PMOS pair, NMOS mirror -----------------
XPCT ctail pd0 vdd vdd sg13_lv_pmos w=2u l=1u
XPC1 c1 ct ctail vdd sg13_lv_pmos w=4u l=0.5u
XPC2 co vth ctail vdd sg13_lv_pmos w=4u l=0.5u
XNC1 c1 c1 vss vss sg13_lv_nmos w=1u l=1u
XNC2 co c1 vss vss sg13_lv_nmos w=1u l=1u
XIC1 cob co vdd vss sg13g2_inv_1
XIC2 cmp cob vdd vss sg13g2_inv_1
XAND rdy cmp late vdd vss sg13g2_and2_1
.ends vco_header
