* cml_latch: CML D-latch, one half of the quadrature divide-by-2 (Vioquad qdiv).
* Transparent while ck is high (ck above ckb), holds while ckb is high.
* ck/ckb are the oscillator drains themselves: AC-coupled here and re-biased at vck, so the
* drains see only the series coupling caps (two latches on each drain).
* Stack: rppd load / track or hold pair / clock pair / tail mirrored from ib (l=1u, 20 uA per 4u).
.subckt cml_latch ck ckb d db q qb ib vdd vss
* clock AC coupling: 31 um^2 cmim ~ 47 fF against the ~16 fF clock gate: ~0.75 of the drain
* swing reaches the gate, and each drain sees ~12 fF per latch (two latches: ~24 fF, within
* the 25 fF budget)
XCk   ck  cki  cap_cmim w=5.6u l=5.6u
XCkb  ckb ckbi cap_cmim w=5.6u l=5.6u
* gate self-bias vck ~0.78 V (rhigh divider, ~7 uA): high enough that at a clock crossing both
* switches carry half the tail with node t above the tail's saturation, low enough that the
* off switch is cut when the on switch lifts t.  Measured window is narrow at ss_hot (see
* note "qdiv: the clock-gate bias has a narrow window").  65 kohm into each gate: high-pass ~40 MHz
XRt   vdd vck  vss rhigh w=0.5u l=14u
XRbt  vck vss  vss rhigh w=0.5u l=26u
XRg1  vck cki  vss rhigh w=0.5u l=20u
XRg2  vck ckbi vss rhigh w=0.5u l=20u
* loads ~340 ohm each: 1.6 mA tail gives ~0.55 V single-ended swing, enough to switch the
* next latch's pair and the c2c pairs fully; RC with ~110 fF of fan-out ~37 ps
XRL1  vdd q  vss rppd w=2u l=2.35u
XRL2  vdd qb vss rppd w=2u l=2.35u
* track pair: 4 fingers of 6 um, ~33 uA/um at full tail, so Vgs stays low and its source
* (the clock switch's drain) sits high enough for the stack below
XM1   qb d  s1 vss sg13_lv_nmos w=24u l=0.13u ng=4
XM2   q  db s1 vss sg13_lv_nmos w=24u l=0.13u ng=4
* hold pair: gm*RL ~2 regenerates within the hold half-cycle; a little smaller than the track
* pair so it loads q/qb less
XM3   qb q  s2 vss sg13_lv_nmos w=20u l=0.13u ng=4
XM4   q  qb s2 vss sg13_lv_nmos w=20u l=0.13u ng=4
* clock pair: 2 fingers of 4 um; small gate (~16 fF) so the coupling ratio stays ~0.75 within
* the drain budget; steers the whole tail with the near-sine drive's ~+-0.3 V at the gate
XM5   s1 cki  t vss sg13_lv_nmos w=8u l=0.13u ng=2
XM6   s2 ckbi t vss sg13_lv_nmos w=8u l=0.13u ng=2
* tail: 80 copies of the ib unit (w=4u l=1u, 20 uA) = 1.6 mA at tt; its drain capacitance
* also holds node t through the clock crossings
XM7   t  ib vss vss sg13_lv_nmos w=4u l=1u m=80
.ends cml_latch
