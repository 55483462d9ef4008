* c2c: CML to CMOS lane-clock buffer, one per lane and phase (16 in Vioquad qdiv).
* A resistor-loaded NMOS pair takes inp-inn and sheds most of the latch outputs' common-mode
* ripple (the latch's tail current dips at every clock crossing, so q/qb's common mode ripples
* at f_vco; read single-ended, that ripple moves rising and falling edges opposite ways).
* Its output a (in phase with inp) is AC-coupled into a self-biased inverter, which holds its
* input at its own trip point (~vdd/2); a second inverter drives the lane load.
* out is in phase with inp.  ib is not used: the pair's tail is a resistor (6 devices).
.subckt c2c inp inn out ib vdd vss
* input pair: 4 um each, ~5 fF per gate on the latch outputs (each output drives 8 of these)
XM1  ab  inp s   vss sg13_lv_nmos w=4u l=0.13u
XM2  a   inn s   vss sg13_lv_nmos w=4u l=0.13u
* loads ~1.8 kohm: ~0.35 mA tail gives ~0.55 V single-ended at a; pole with ~25 fF ~ 3.5 GHz
XRL1 vdd ab  vss rppd w=0.5u l=3.2u
XRL2 vdd a   vss rppd w=0.5u l=3.2u
* tail resistor ~0.9 kohm from s (~0.33 V with the latch common mode ~0.98 V): ~0.35 mA;
* common-mode gain RL/(2 RT) ~ 1 against a differential gain ~3.5 (fully switched here)
XRT  s   vss vss rppd w=0.5u l=1.6u
* coupling: 30 um^2 cmim ~ 45 fF against ~25 fF of inverter input: x swings ~0.38 V
XC   a   x   cap_cmim w=5.5u l=5.5u
* self-bias: 65 kohm rhigh holds x at the first inverter's trip point (~0.6 V)
XRf  x   y   vss rhigh w=0.5u l=20u
* first inverter: Wp/Wn = 1.8 puts its trip point at ~vdd/2; drives y 0.1..1.1 V at 2 GHz
XN1  y   x   vss vss sg13_lv_nmos w=3u l=0.13u
XP1  y   x   vdd vdd sg13_lv_pmos w=5.4u l=0.13u
* driver: fan-out ~2 from the first stage; 100 fF lane load; Wp/Wn = 2.1 centres the duty
* at the samplers at tt (the duty moves ~2 % per 1 um of Wn here: y is not quite rail to rail)
XN2  out y   vss vss sg13_lv_nmos w=5u l=0.13u
XP2  out y   vdd vdd sg13_lv_pmos w=10.5u l=0.13u ng=2
.ends c2c
