* peak_det: NMOS source-follower peak detector of the buffered CM second harmonic.
* vb: from cal_buf (8.1 GHz, DC ~0.68 V, ignored: AC-coupled); en: active-high enable;
* vpk: held peak, vpk = Vg - Vgs(I_bleed) + ~A, A the 8.1 GHz amplitude at g; ib: ib_cal line.
* The gate g sits at Vg = en*84k/144k = 0.70 V from a divider fed from en, and cal_amp builds the same
* divider, follower and bleed as its reference, so vpk - vref ~ A - 60 mV with vdd, Vt and
* temperature cancelled; the bleed returns through the enable footer, the divider through en itself.
.subckt peak_det vb en vpk ib vdd vss
xcc vb g cap_cmim w=6.2u l=6.2u          ; Cc 59 fF: >> ~3 fF at g (bootstrapped Cgs), 0.95 of vb reaches g
* the divider hangs from en (a rail-to-rail logic level; 8 uA here, 8 uA in cal_amp): with en low g is at 0, so vpk is never
* precharged high while off (it was: see note "peak_det: 150 ns to settle after enable, ~50 ns after a step")
xrt en g vss rhigh w=0.5u l=18.5u        ; 60 kOhm top of divider, Thevenin 35 kOhm: Cc*R = 2 ns, so g recovers
*                                          from the -0.5 V kick of vb at enable in ~15 ns
xrf g vss vss rhigh w=0.5u l=26u        ; 84 kOhm foot of divider (Vg = 0.70 V at en = vdd = 1.2 V): vpk0 ~0.3 V
xm2 vdd g vpk vss sg13_lv_nmos w=2u l=0.13u  ; follower: short L so it follows 8.1 GHz peaks; Vgs(3.2 uA) ~0.42 V
xch vpk vss cap_cmim w=13u l=13u         ; hold 0.26 pF: droop 1.5 mV per 8.1 GHz cycle at 3.2 uA (filtered in cal_amp)
xmb vpk ib sf vss sg13_lv_nmos w=0.8u l=1u   ; bleed ~3.2 uA from ib_cal: decay 12 mV/ns, tau_up ~ Ch*nUt/I ~ 3 ns
xmf sf en vss vss sg13_lv_nmos w=2u l=0.13u  ; enable footer for the bleed
.ends peak_det
