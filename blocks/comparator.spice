* comparator: PMOS-input StrongARM latch and a ratioed SR resample latch.
* trip = 1 when vpd > vdac. PMOS inputs because vpd and vdac span 0-0.75 V, below an NMOS pair's
* threshold. The latch evaluates while clk is low (tail on) and resets its outputs to vss while
* clk is high; the SR latch holds trip through the reset, so trip is valid from ~2 ns after the
* falling edge of clk to the next falling edge (the logic samples it on the rising edge).
* No static current: with clk stopped high (front end off) nothing conducts.
* Kickback: the tail's turn-on couples ~1-2 fC into both inputs. vpd (cal_amp) and vdac (cal_dac) are
* therefore driven through equal source networks (~54 kOhm, 0.1 pF), so the kick is common mode.
.subckt comparator vpd vdac clk trip vdd vss
xp0 ts clk vdd vdd sg13_lv_pmos w=4u l=0.13u    ; tail switch, on while clk low
xp1 d1 vpd ts vdd sg13_lv_pmos w=4u l=0.5u      ; input: W*L = 2 um2, noise estimated ~0.3 mV rms (LSB/40); small Cgs, less kick
xp2 d2 vdac ts vdd sg13_lv_pmos w=4u l=0.5u     ; input, as xp1
xp3 o1 o2 d1 vdd sg13_lv_pmos w=1u l=0.13u      ; cross-coupled PMOS of the regenerative pair
xp4 o2 o1 d2 vdd sg13_lv_pmos w=1u l=0.13u
xn3 o1 o2 vss vss sg13_lv_nmos w=1u l=0.13u     ; cross-coupled NMOS
xn4 o2 o1 vss vss sg13_lv_nmos w=1u l=0.13u
xn5 o1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u  ; reset o1 to vss while clk high
xn6 o2 clk vss vss sg13_lv_nmos w=0.5u l=0.13u  ; reset o2; d1, d2 fall to ~|Vtp| through xp3, xp4 (no own reset: device budget)
* resample: weak cross-coupled inverters, set/reset by the StrongARM outputs (o2 high: vpd > vdac)
xns qb o2 vss vss sg13_lv_nmos w=1u l=0.13u     ; set: pulls qb low, overpowers the weak PMOS
xnr trip o1 vss vss sg13_lv_nmos w=1u l=0.13u   ; reset: pulls trip low
xpl1 trip qb vdd vdd sg13_lv_pmos w=0.3u l=0.5u  ; weak keeper, 1/10 of the set device's drive
xnl1 trip qb vss vss sg13_lv_nmos w=0.3u l=0.5u
xpl2 qb trip vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xnl2 qb trip vss vss sg13_lv_nmos w=0.3u l=0.5u
.ends comparator
