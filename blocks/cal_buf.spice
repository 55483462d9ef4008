* cal_buf: common-mode sense of the oscillator drains and a common-source buffer at 2*f0.
* la, lb: the drains; en: active-high enable; vb: buffered CM second harmonic (DC ~ Vgs of xm1);
* ib: ib_cal line (unused here: the stage biases itself, see below); vdd, vss.
* The two 10 fF caps meet at cm, so the drains' differential swing cancels there and only their
* common mode (DC blocked, 2*f0 passed) reaches the gate of xm1. The 10 kOhm rppd from vb to cm
* sets the DC bias (xm1 is a diode at DC, so I = (vdd - Vgs)/RL with no mirror to a 0.41 V ib line
* that a 0.13 um device barely conducts at); at 8.1 GHz it is 15x the cm node's impedance, so it
* neither loads the coupling nor feeds vb back.
.subckt cal_buf la lb en vb ib vdd vss
xca la cm cap_cmim w=2.5u l=2.5u          ; C_PD 9.8 fF (1.5 fF/um2 area + edge): ratio to cm node sets coupling
xcb lb cm cap_cmim w=2.5u l=2.5u          ; C_PD 9.8 fF, equal to xca so la-lb cancels at cm
xrb vb cm vss rppd w=0.5u l=19u           ; 10 kOhm bias, >> 1/(w*C) of cm at 8.1 GHz (~0.6 kOhm)
xm1 vb cm sx vss sg13_lv_nmos w=2.5u l=0.13u ; CS, ~0.2 mA, gm ~1.7 mS: gain 1.05 at 2*f0 into peak_det; w=2.5u keeps the
*                                             on/off change of the CM load at 1.2 fF (4u gave 2.15 fF)
xrl vdd vb vss rppd w=1u l=11u           ; RL ~3 kOhm: pole with ~15 fF at vb above 8 GHz, DC vb ~ Vgs
xmf sx en vss vss sg13_lv_nmos w=10u l=0.13u ; enable footer: ~50 ohm on, no current with en low
.ends cal_buf
