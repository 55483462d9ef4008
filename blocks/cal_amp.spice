* cal_amp: gain stage from the held peak vpk to a ground-referenced vpd.
* vpd = Rout/(Rd + 1/gm) * (vpk - vref) ~ 4*(vpk - vref), vref from a replica of peak_det
* (same divider, follower and bleed, no signal), so the detector's 0.3 V pedestal, vdd and Vt
* drop out and vpd ~ K_PD * A. A PMOS pair suits inputs at 0.1-0.5 V; the mirror subtracts
* the two halves, so only the difference current flows in Rout; with no signal vpd sits at
* ~0.09 V, xnb's triode knee.
* en: active-high enable (all returns through one footer); ib: ib_cal line.
.subckt cal_amp vpk en vpd ib vdd vss
* replica of peak_det's bias: vref = 0.70 V - Vgs(3.2 uA) ~ 0.3 V, tracks vpk0 over corners
xrt en gr vss rhigh w=0.5u l=18.5u       ; 60 kOhm, as peak_det's divider top (fed from en)
xrf gr vss vss rhigh w=0.5u l=26u        ; 84 kOhm, as peak_det's divider foot
xmr vdd gr vref vss sg13_lv_nmos w=2u l=0.13u ; as peak_det's follower
xmbr vref ib sf vss sg13_lv_nmos w=0.8u l=1u  ; as peak_det's bleed, ~3.2 uA
* degenerated PMOS pair, PMOS current tail
xnt pb ib sf vss sg13_lv_nmos w=6u l=1u   ; 30 uA from ib_cal (1.5x the 4u/1u diode) for the tail
xpd pb pb vdd vdd sg13_lv_pmos w=16u l=1u ; PMOS diode, Vdsat ~0.12 V, so the tail works at vdd = 1.14 V
xpt t pb vdd vdd sg13_lv_pmos w=16u l=1u  ; tail 30 uA; t ~0.9 V leaves it ~0.2 V
xrda t sa vss rppd w=0.5u l=6u           ; Rd 3 kOhm: with 1/gm ~10 kOhm sets the gain against Rout
xrdb t sb vss rppd w=0.5u l=6u           ; Rd 3 kOhm, equal to xrda
xpa da vpk sa sa sg13_lv_pmos w=8u l=0.5u  ; input; bulk to source (own well) to keep |Vgs| ~0.5 V for headroom
xpb vpd vref sb sb sg13_lv_pmos w=8u l=0.5u ; reference side, drives vpd
xna da da sf vss sg13_lv_nmos w=8u l=1u  ; takes the vpk side's current; wide: weak inversion, knee ~0.1 V
xnb vpd da sf vss sg13_lv_nmos w=9u l=1u ; subtracts it at vpd, 12% over xna: cancels ~2 uA of xpb excess from its larger Vsd (vpd 0 when vpk = vref)
xro vpd sf vss rppd w=0.5u l=106u        ; Rout 54 kOhm ~ 4*(Rd + 1/gm): K_PD ~1.75 at A = 0.3 V; linear to ~0.6 V (xpb headroom)
xcpd vpd vss cap_cmim w=8.1u l=8.1u      ; 0.1 pF: holds vpd against the comparator's kickback (1-2 fC);
*                                          Rout*C = 6.5 ns, and cal_dac gives vdac the same network
xmf sf en vss vss sg13_lv_nmos w=4u l=0.13u ; enable footer, ~65 uA, a few mV, common to every return
.ends cal_amp
