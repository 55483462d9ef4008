* cal_dac: 6-bit binary current DAC into an rppd resistor, the comparator's threshold.
* vdac = R * I_lsb * code, I_lsb ~1.6 uA (a 0.4u/1u copy of the 4u/1u ib_cal diode), R 7.1 kOhm:
* LSB ~12 mV, full scale (63) ~0.75 V at tt. Weights are m = 1..32 copies of one unit sink, all
* at the same drain voltage (the PMOS diode node x), so the code steps are monotonic by
* construction. The sum is turned around by one PMOS mirror into R to vss.
* code5..code0: binary, MSB first, active high; en: active-high enable; ib: ib_cal line.
.subckt cal_dac code5 code4 code3 code2 code1 code0 en vdac ib vdd vss
xn0 d0 ib vss vss sg13_lv_nmos w=0.4u l=1u m=1 ; unit sink ~1.6 uA (W/L 1/10 of the ib diode), source on vss
xn1 d1 ib vss vss sg13_lv_nmos w=0.4u l=1u m=2   ; 2 units
xn2 d2 ib vss vss sg13_lv_nmos w=0.4u l=1u m=4   ; 4 units
xn3 d3 ib vss vss sg13_lv_nmos w=0.4u l=1u m=8   ; 8 units
xn4 d4 ib vss vss sg13_lv_nmos w=0.4u l=1u m=16  ; 16 units
xn5 d5 ib vss vss sg13_lv_nmos w=0.4u l=1u m=32  ; 32 units
xs0 y code0 d0 vss sg13_lv_nmos w=0.5u l=0.13u m=1  ; bit switch, scaled with its sink: same drop per unit
xs1 y code1 d1 vss sg13_lv_nmos w=0.5u l=0.13u m=2
xs2 y code2 d2 vss sg13_lv_nmos w=0.5u l=0.13u m=4
xs3 y code3 d3 vss sg13_lv_nmos w=0.5u l=0.13u m=8
xs4 y code4 d4 vss sg13_lv_nmos w=0.5u l=0.13u m=16
xs5 y code5 d5 vss sg13_lv_nmos w=0.5u l=0.13u m=32
xmf x en y vss sg13_lv_nmos w=10u l=0.13u   ; enable switch on top of the bit switches: sink sources stay at vss, no degeneration
xpd x x vdd vdd sg13_lv_pmos w=40u l=1u m=2   ; diode: l=1u for a flat copy over vdac 0-0.75 V; Vdsat ~0.15 V at 100 uA
xpm vr x vdd vdd sg13_lv_pmos w=40u l=1u m=2  ; 1:1 copy into R; saturated to vdac = 0.75 V at vdd = 1.14 V
xr vr vss vss rppd w=1u l=27u                ; R 7.1 kOhm: full scale ~0.75 V at tt; rppd like the detector resistors
* the comparator sees vdac through the same network as vpd (cal_amp: Rout 54 kOhm, 0.1 pF), so its
* kickback lands equally on both inputs; no DC flows, vdac = vr
xrs vr vdac vss rppd w=0.5u l=92u            ; 47 kOhm: with R (7.1 kOhm) matches cal_amp's Rout (54 kOhm)
xcd vdac vss cap_cmim w=8.1u l=8.1u          ; 0.1 pF, as cal_amp's xcpd
.ends cal_dac
