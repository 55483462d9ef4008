* cal_dac: 6-bit binary current DAC with a fixed pedestal into an rppd resistor, the comparator's threshold.
* The unit current is a V/R current, as the pump's Icp (blocks/cp.spice): an NMOS 5T amplifier forces
* the top of R_V (rppd) to vref = 2/3*vdd from an rhigh divider (the pump's ratio), so
*   I_ref = (2/3*vdd)/R_V = 13.7 uA,   I_lsb = I_ref/10,   vdac = (24 + code) * I_lsb * R_out,
* and vdac = (24 + code) * (2/3*vdd) * R_out/(10*R_V) = (24 + code) * vdd/150: R_V is ten segments
* of R_out's own geometry and the diode ten fingers of the unit sink, so the ratios hold by construction
* (a one-piece 40 kOhm R_V against a 5.8 kOhm R_out and a 4u diode against 0.4u sinks left the full
* scale 7 % below the vdd ratio at ss_hot: end resistance and narrow-width Vt); the rppd corner and temperature drop out and full scale follows vdd as the pump's Icp*R1 does (RP-3: the
* first DAC, fed from ib_cal, moved x2.2 over temperature).
* Levels: code 0 = pedestal 24 LSB (0.19 V, just below cal_pga's idle vpd of 0.21-0.22 V), code 63 =
* 87 LSB (0.70 V at 1.2 V, above the 0.65 V that vpd never exceeds). LSB 8 mV: 1/3 of the 26.6 mV vpd
* drop for A_H2 1 dB below 60 mV at tt, gain code 3 (benches/calfe.py, build/calfe/tt, 2026-12-21);
* a 12-LSB pedestal gave 9.9 mV, 0.37 of that drop.
* Weights are m = 1..32 copies of one unit sink, all at the same drain voltage (the PMOS diode x),
* so the code steps are monotonic by construction. The sum is turned around by one PMOS mirror into R_out.
* code5..code0: binary, MSB first, active high; en: active-high enable; ib: ib_cal line (the amplifier's tail only).
.subckt cal_dac code5 code4 code3 code2 code1 code0 en vdac ib vdd vss
* --- V/R reference: vref = 2/3*vdd across R_V ---
xrt vdd vref vss rhigh w=1u l=74u                 ; R_T ~110 kOhm, 4 uA: the pump's divider (cp XRT/XRB)
xrb vref vr0 vss rhigh w=1u l=148u                ; R_B = 2*R_T: vref = 2/3*vdd = 0.8 V at tt
xrbf vr0 en vss vss sg13_lv_nmos w=2u l=0.13u         ; divider's foot switch: no 4 uA while en is low
xrv1 xv rv1 vss rppd w=1u l=22.6u                 ; R_V = 10 segments of R_out (w=1u l=22.6u, ~5.85 kOhm each): 58.5 kOhm, 13.7 uA at 0.8 V
xrv2 rv1 rv2 vss rppd w=1u l=22.6u
xrv3 rv2 rv3 vss rppd w=1u l=22.6u
xrv4 rv3 rv4 vss rppd w=1u l=22.6u
xrv5 rv4 rv5 vss rppd w=1u l=22.6u
xrv6 rv5 rv6 vss rppd w=1u l=22.6u
xrv7 rv6 rv7 vss rppd w=1u l=22.6u
xrv8 rv7 rv8 vss rppd w=1u l=22.6u
xrv9 rv8 rv9 vss rppd w=1u l=22.6u
xrv10 rv9 vss vss rppd w=1u l=22.6u
xat as ib atf vss sg13_lv_nmos w=4u l=1u          ; amplifier tail, a copy of the 20 uA line
xatf atf en vss vss sg13_lv_nmos w=4u l=0.13u      ; tail's enable switch: nothing flows with en low
xpu pg en vdd vdd sg13_lv_pmos w=1u l=0.13u        ; en low: pg to vdd, every PMOS copy off
xap ad xv as vss sg13_lv_nmos w=4u l=1u            ; + input (diode side): xv up -> pg up -> less current
xam pg vref as vss sg13_lv_nmos w=4u l=1u          ; - input; Vgs ~0.45 V leaves the tail ~0.35 V
xal ad ad vdd vdd sg13_lv_pmos w=10u l=1u          ; mirror load, 10 uA a side
xar pg ad vdd vdd sg13_lv_pmos w=10u l=1u
xmr xv pg vdd vdd sg13_lv_pmos w=10u l=2u m=4      ; 13.7 uA into R_V; VDS = vdd - 0.8 V, as the copy below
xcc pg vdd cap_cmim w=36u l=36u                    ; 1.9 pF on pg: dominant pole of the V/R loop. 55 fF oscillated at ~63 MHz (vdac 74-159 mV p-p at code 46; 1.0 pF decays, 1.9 pF steady from ~200 ns at every corner: build/calfe/dacosc*, note "cal_dac: the V/R reference loop oscillates at ~63 MHz; vdac swings 74-159 mV p-p")
xmc nb pg vdd vdd sg13_lv_pmos w=10u l=2u m=4      ; 1:1 copy of I_ref into the NMOS diode
xrc nb nbd vss rppd w=1u l=62u                     ; 16 kOhm: drops the copy's drain ~0.2 V toward 0.8 V, so its VDS ~ xmr's
xnd nbd nbd vss vss sg13_lv_nmos w=0.4u l=1u m=10  ; diode: ten fingers of the unit sink, so I_lsb = I_ref/10 by construction
* --- unit sinks: 0.4u/1u, one finger of the diode each, 1.37 uA ---
xn0 d0 nbd vss vss sg13_lv_nmos w=0.4u l=1u m=1    ; 1 unit, source on vss
xn1 d1 nbd vss vss sg13_lv_nmos w=0.4u l=1u m=2    ; 2 units
xn2 d2 nbd vss vss sg13_lv_nmos w=0.4u l=1u m=4    ; 4 units
xn3 d3 nbd vss vss sg13_lv_nmos w=0.4u l=1u m=8    ; 8 units
xn4 d4 nbd vss vss sg13_lv_nmos w=0.4u l=1u m=16   ; 16 units
xn5 d5 nbd vss vss sg13_lv_nmos w=0.4u l=1u m=32   ; 32 units
xnp dp nbd vss vss sg13_lv_nmos w=0.4u l=1u m=24   ; pedestal: 24 units, always on with en
xs0 y code0 d0 vss sg13_lv_nmos w=0.5u l=0.13u m=1 ; bit switch, scaled with its sink: same drop per unit
xs1 y code1 d1 vss sg13_lv_nmos w=0.5u l=0.13u m=2
xs2 y code2 d2 vss sg13_lv_nmos w=0.5u l=0.13u m=4
xs3 y code3 d3 vss sg13_lv_nmos w=0.5u l=0.13u m=8
xs4 y code4 d4 vss sg13_lv_nmos w=0.5u l=0.13u m=16
xs5 y code5 d5 vss sg13_lv_nmos w=0.5u l=0.13u m=32
xsp y en dp vss sg13_lv_nmos w=0.5u l=0.13u m=24    ; pedestal's switch, as the bit switches
xmf x en y vss sg13_lv_nmos w=10u l=0.13u          ; enable switch on top of the bit switches: sink sources stay at vss
xpd x x vdd vdd sg13_lv_pmos w=40u l=1u m=2        ; diode: l=1u for a flat copy over vdac 0-0.8 V; Vdsat ~0.15 V at 150 uA
xpm vo x vdd vdd sg13_lv_pmos w=40u l=1u m=2       ; 1:1 copy into R_out; saturated to vdac = 0.8 V at vdd = 1.14 V
xro vo vss vss rppd w=1u l=22.6u                   ; R_out ~5.85 kOhm, one segment of R_V: LSB = vdd/150 = 8 mV at 1.2 V
* the comparator sees vdac through the same network as vpd (cal_pga: Rout, 0.1 pF), so its kickback
* lands equally on both inputs; no DC flows, vdac = vo
xrs vo vdac vss rppd w=0.5u l=94u                  ; 48 kOhm: with R_out (5.8 kOhm) matches cal_pga's Rout (54 kOhm)
xcd vdac vss cap_cmim w=8.1u l=8.1u                ; 0.1 pF, as cal_pga's xcpd
.ends cal_dac
