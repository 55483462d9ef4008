* cal_pga: gain stage with a 2-bit gain select from the held peak vpk to a ground-referenced vpd
* (RP-3: the drains' CM second harmonic A_H2 spreads x14 over the corners, more than one gain spans).
* vpd = 2*Rout/(Rd + 2/gm) * (vpk - vref), vref from a replica of peak_det (same divider, follower
* and bleed, no signal), so the detector's pedestal, vdd and Vt drop out. Rd is a ladder between the
* two sources of a PMOS pair with a tail each, so no DC flows in Rd and the headroom is the same at
* every gain; the ladder's segments X, X, 2X, 4X (X = R0 + 2/gm ~ 8 kOhm) give Rd + 2/gm = X, 2X, 4X,
* 8X for gain codes 3, 2, 1, 0 (about x8, x4, x2, x1). Code 1 is the first cut's gain (cal_amp).
* g1 g0: gain code, MSB first, active high, rail to rail; en: active-high enable; ib: ib_cal line.
.subckt cal_pga vpk en g1 g0 vpd ib vdd vss
* replica of peak_det's bias: vref = 0.70 V - Vgs(3.2 uA) ~ 0.3 V, tracks vpk0 over corners
xrt en gr vss rhigh w=0.5u l=18.5u       ; 60 kOhm, as peak_det's divider top (fed from en)
xrf gr vss vss rhigh w=0.5u l=26u        ; 84 kOhm, as peak_det's divider foot
xmr vdd gr vref vss sg13_lv_nmos w=2u l=0.13u ; as peak_det's follower
xmbr vref ib sf vss sg13_lv_nmos w=0.8u l=1u  ; as peak_det's bleed, ~3.2 uA
* PMOS tails, one a side
xnt pb ib sf vss sg13_lv_nmos w=6u l=1u   ; 30 uA from ib_cal (1.5x the 4u/1u diode)
xpd pb pb vdd vdd sg13_lv_pmos w=16u l=1u ; PMOS diode, Vdsat ~0.12 V, so the tails work at vdd = 1.14 V
xpta sa pb vdd vdd sg13_lv_pmos w=16u l=1u ; tail a, 30 uA: twice the first cut's 15 uA a side, 2/gm ~6 kOhm
xptb sb pb vdd vdd sg13_lv_pmos w=16u l=1u ; tail b, 30 uA
xpa da vpk sa sa sg13_lv_pmos w=24u l=0.5u ; input; bulk to source (own well) to keep |Vgs| ~0.5 V for headroom
xpb vpd vref sb sb sg13_lv_pmos w=24u l=0.5u; reference side, drives vpd
* degeneration ladder sa - R0 - n1 - R1 - n2 - R2 - n3 - R3 - sb (rppd ~260 Ohm/sq at w=0.5u: l = R/520 um)
xr0 sa n1 vss rppd w=0.5u l=4u           ; R0 2 kOhm: with 2/gm ~6 kOhm, X ~8 kOhm
xr1 n1 n2 vss rppd w=0.5u l=16u          ; R1 = X, 8 kOhm: shorted at code 3
xr2 n2 n3 vss rppd w=0.5u l=32u          ; R2 = 2X, 16 kOhm: shorted at codes 2, 3
xr3 n3 sb vss rppd w=0.5u l=64u          ; R3 = 4X, 32 kOhm: shorted at codes 1, 2, 3
xs1 n1 s1b n2 vdd sg13_lv_pmos w=4u l=0.13u ; ~0.3 kOhm at |Vgs| 0.85 V: 4 % of R1; gate low at code 3
xs2 n2 s2b n3 vdd sg13_lv_pmos w=4u l=0.13u ; gate low at codes 2, 3
xs3 n3 s3b sb vdd sg13_lv_pmos w=4u l=0.13u ; gate low at codes 1, 2, 3
xg1 s1b g1 g0 vdd vss sg13g2_nand2_1      ; decode, no static current
xg2 s2b g1 vdd vss sg13g2_inv_1
xg3 s3b g1 g0 vdd vss sg13g2_nor2_1
xna da da sf vss sg13_lv_nmos w=8u l=1u  ; takes the vpk side's current; wide: weak inversion, knee ~0.1 V
xnb vpd da sf vss sg13_lv_nmos w=7.6u l=1u ; subtracts 0.95 of it at vpd: 1.5 uA left at balance lift vpd to ~0.15 V, out of xnb's triode knee
xro vpd sf vss rppd w=0.5u l=106u        ; Rout 54 kOhm: Rout*C = 5.4 ns; gain 2*Rout/(8X) ~1.7 at code 0
xcpd vpd vss cap_cmim w=8.1u l=8.1u      ; 0.1 pF: holds vpd against the comparator's kickback (1-2 fC);
*                                          cal_dac gives vdac the same network
xmf sf en vss vss sg13_lv_nmos w=4u l=0.13u ; enable footer, ~95 uA, a few mV, common to every return
.ends cal_pga
