* cal_buf: common-mode sense of the oscillator drains and two common-source stages at 2*f0.
* la, lb: the drains; en: active-high enable; vb: buffered CM second harmonic (DC ~0.76 V at tt);
* ib: ib_cal line (unused here: the stages bias from a replica, see below); vdd, vss.
* The two 10 fF caps meet at cm, so the drains' differential swing cancels there and only their
* common mode (DC blocked, 2*f0 passed) reaches the gate of xm1.
* Why two stages: peak_det is a square-law detector below ~2nUt (70 mV), so vpd's slope at a small A_H2
* goes as the square of this block's gain (review R-5: K_PD 0.59 at 60 mV with one stage of gain 1.05).
* Gain at 2*f0 from the drains' CM to vb (benches/checks/cal_check.py cmload, build/calfe/check,
* 2026-12-21): 1.73 tt, 1.16 ss_hot, 2.16 ff_cold; CM load change on/off 1.47, 1.28, 1.60 fF
* (one stage with its 10 kOhm drain-to-gate bias gave 1.05 tt: that resistor shunted cm through the
* Miller effect). Bias: a full-size replica (xmr, rr) sets vbias = the stages' own Vgs, fed to cm
* through 100 kOhm (no feedback from vb), and stage 2's gate sits at v1 = the same Vgs, so the
* DC-coupled chain lands vb = v1 = vbias at every corner (a 0.5u replica's narrow-width Vt moved vb
* 0.16 V off v1). Each device has its own footer at the same current density, so the drops match.
.subckt cal_buf la lb en vb ib vdd vss
xca la cm cap_cmim w=2.5u l=2.5u          ; C_PD 9.8 fF (1.5 fF/um2 area + edge): ratio to the cm node sets coupling (0.76)
xcb lb cm cap_cmim w=2.5u l=2.5u          ; C_PD 9.8 fF, equal to xca so la-lb cancels at cm
xrb cm vbias vss rhigh w=0.5u l=31u       ; ~100 kOhm: >100x cm's 0.85 kOhm at 8.1 GHz, so it does not load the coupling
xrr vdd vbias vss rppd w=1u l=11u         ; replica load, = xrl1: same current, so vbias = Vgs of a stage at its current
xmr vbias vbias sr vss sg13_lv_nmos w=2u l=0.13u ; replica of xm1, diode-connected
xmfr sr en vss vss sg13_lv_nmos w=8u l=0.13u ; replica footer, as xmf1
xm1 v1 cm s1 vss sg13_lv_nmos w=2u l=0.13u ; stage 1, ~0.16 mA: 2u keeps the on/off change of the CM load at 1.5 fF (2.5u: 1.9 fF)
xmf1 s1 en vss vss sg13_lv_nmos w=8u l=0.13u ; footer, 4x the device's width: a few mV, no current with en low
xrl1 vdd v1 vss rppd w=1u l=11u           ; RL ~3 kOhm: DC v1 ~ Vgs; pole with stage 2's gate above 8 GHz
xm2 vb v1 s2 vss sg13_lv_nmos w=2u l=0.13u ; stage 2, as stage 1 (same current density, same DC level)
xmf2 s2 en vss vss sg13_lv_nmos w=8u l=0.13u ; footer, as xmf1
xrl2 vdd vb vss rppd w=1u l=11u           ; RL ~3 kOhm into peak_det's 59 fF coupling cap
.ends cal_buf
