* mmd_cml23: first 2/3 cell of the MMD, current-mode logic at the oscillator frequency (design: 4.85 GHz
* at ss_hot, the oscillator's top + 5 %; design review R-9).
*
* Two master-slave CML flip-flops on the oscillator clock (rising edge of ckp):
*   A flop: A+ = not A + M + restart   (toggle; M holds A high one period more: /3; restart holds A high)
*   M flop: M+ = X . not A,  X = modin.p0   (a one-period pulse in the modin window; p0 is folded in
*                                           because this cell's mod-out has no consumer)
* Every latch has its own tail and its own clock pair (R-9: no clock device shared by master and slave).
* Latch: tail -> clock pair (track side, hold side) -> input pair / cross-coupled hold pair -> rppd loads.
* The masters' OR / NOR is single-ended: inputs on one side against vref on the other; vref is the mean
* of A's two outputs (vdd - I.R/2, the middle of the swing at every corner), taken through two 20 kOhm.
* X is a CMOS-level NAND with a resistor load (modin and p0 are full-swing CMOS levels); its output xb and
* restart drive one CML input each at full CMOS swing. restart enters as an OR input, as M does, so the
* latches keep their full swing while it holds A high: forcing A low against the toggle input instead
* (a fight inside the master) left the flip-flop in a low-swing state for up to 7 input cycles after
* release at ss_hot, so the restart latency moved with the release phase (build/mmd/t/trel.py, 2026-12-20).
* ap/an, the A master's outputs (A half an input period early, CML, 0.4-0.6 V below vdd), go to the
* CML-to-CMOS converter: the master's outputs drive only the slave, while the slave's drive both masters;
* the converter's pair on a/ab slowed the /3 loop until it divided by 2 at ss_hot (build/mmd/t, 2026-12-20).
* modout: no cell precedes this one; the port is held at vss through a resistor.
*
* Bias: every tail mirrors the ib line, 24 units (sg13_lv_nmos w=4u l=1u) a latch. The line follows the beta
* multiplier, so its unit spreads 0.6-1.6 I_unit over the specification's supply and temperature (bias alone,
* a unit at 0.3 V: 11.7 uA at ss silicon, slow passives, -40 C, 1.14 V; 19.1 uA tt; 21.9 uA ss_hot; 32.6 uA
* ff, fast passives, 125 C, 1.26 V; build/x34/ib, 2026-12-24). The tails are sized at the low end: on the
* drains' settled half sines (1.06 V peak) at ss silicon, -40 C, 1.14 V the A flop toggles once each tail
* carries ~300 uA (an ideal line into 15 units stopped below 14 uA a unit, build/x34/ma_c_i*), and 24 units
* there swing a0p 0.40 V (15 units: 0.18 V and the chain stopped; note "mmd: the divider stopped at ss
* silicon, -40 C, 1.14 V on the bias block's line").
* Headroom: at the line's high end the tail leaves saturation and the stack's headroom sets the current:
* the mean tail node (A master, /2, 4.85 GHz) is 0.13 V at ss_hot and 0.18 V at tt on an ideal 20 uA line,
* 0.11 V at ss_hot and 0.15 V at ff, 125 C, 1.26 V on the bias block's line (build/x34/ma_v_*, ma_u_*), where
* every period still counts; the clock switch sets that node (8 um input pairs moved it by 5 mV,
* build/x34/ma_w8_*). 4 um input pairs lost the latches' swing at ss_hot: 6 um is the floor.
* Clock input: inp/inn are the tank drains (0 .. ~1.2 V, clipped sines); each couples through a 96 fF MIM
* into its side's four 6 um clock gates (~35 fF), self-biased at vck = 0.75 vdd through 20 kOhm. /3 holds
* at ss_hot from 0.3 V to 0.9 V of drain sine peak (build/mmd/t/tcml.py, 2026-12-20); with 60 fF and
* vck 0.62 vdd it failed below 0.6 V.
* 33 PSP devices.
.subckt mmd_cml23 inp inn p0 modin restart ap an modout ib vdd vss
* --- clock coupling and self-bias
XCP inp ckp cap_cmim w=8u l=8u                      ; 96 fF against ~35 fF of gate: 0.73 of the drain swing
XCN inn ckn cap_cmim w=8u l=8u                      ; reaches the clock gates (~0.85 V pp)
XRBP ckp vck vss rppd w=0.5u l=39u                  ; 20 kOhm: high-pass corner ~0.1 GHz, far below 4 GHz
XRBN ckn vck vss rppd w=0.5u l=39u
XRD1 vdd vck vss rppd w=0.5u l=19.5u                ; 10k/30k: vck = 0.75 vdd (0.86 V at 1.14 V); clock gates
XRD2 vck vss vss rppd w=0.5u l=58.5u                ; swing ~0.45 .. 1.3 V: off side below Vth above the tail node
XCK vck vss cap_cmim w=10u l=10u                    ; 150 fF: the bias node stays still under the gates' kickback
* --- vref: the mean of A's outputs, vdd - I.R/2
XRV1 a vref vss rppd w=0.5u l=39u
XRV2 ab vref vss rppd w=0.5u l=39u
XCV vref vss cap_cmim w=8u l=8u                     ; 96 fF: vref steady over a cycle (RC 1 ns)
* ======== A flop ========
* master (transparent while ckp low): ap = OR(not A, M, restart)
XTA1 sa1 ib  vss vss sg13_lv_nmos w=4u l=1u m=24    ; 24 units: ~300 uA at the line's lowest unit (0.40 V over 1.6 kOhm)
XCA1 ta1 ckn sa1 vss sg13_lv_nmos w=6u l=0.13u      ; track switch (ck low)
XCA2 ha1 ckp sa1 vss sg13_lv_nmos w=6u l=0.13u      ; hold switch (ck high)
XRMA1 vdd ap  vss rppd w=1u l=6u                    ; 1.6 kOhm drawn narrow: RC ~ 30 ps
XRMA2 vdd an vss rppd w=1u l=6u
XDMA1 an ab    ta1 vss sg13_lv_nmos w=6u l=0.13u ; not A  -> ap high (toggle)
XDMA2 an mp      ta1 vss sg13_lv_nmos w=6u l=0.13u ; M      -> ap high (A held high: /3)
XDMA3 an restart ta1 vss sg13_lv_nmos w=4u l=0.13u  ; restart (full CMOS high) -> ap high: A held high, an OR input like M
XDMA4 ap  vref    ta1 vss sg13_lv_nmos w=6u l=0.13u ; reference side: vref is mid-swing
XHMA1 an ap  ha1 vss sg13_lv_nmos w=4u l=0.13u     ; hold pair: regenerates while ck is high
XHMA2 ap  an ha1 vss sg13_lv_nmos w=4u l=0.13u
* slave (transparent while ckp high): a = A
XTA2 sa2 ib  vss vss sg13_lv_nmos w=4u l=1u m=24
XCA3 ta2 ckp sa2 vss sg13_lv_nmos w=6u l=0.13u
XCA4 ha2 ckn sa2 vss sg13_lv_nmos w=6u l=0.13u
XRSA1 vdd a vss rppd w=1u l=6u
XRSA2 vdd ab vss rppd w=1u l=6u
XDSA1 ab ap  ta2 vss sg13_lv_nmos w=6u l=0.13u
XDSA2 a an ta2 vss sg13_lv_nmos w=6u l=0.13u
XHSA1 ab a ha2 vss sg13_lv_nmos w=4u l=0.13u
XHSA2 a ab ha2 vss sg13_lv_nmos w=4u l=0.13u
* ======== M flop ========
* master (transparent while ckp low): mm = NOR(xb, A) = X . not A
XTM1 sm1 ib  vss vss sg13_lv_nmos w=4u l=1u m=24
XCM1 tm1 ckn sm1 vss sg13_lv_nmos w=6u l=0.13u
XCM2 hm1 ckp sm1 vss sg13_lv_nmos w=6u l=0.13u
XRMM1 vdd mm  vss rppd w=1u l=6u
XRMM2 vdd mmb vss rppd w=1u l=6u
XDMM1 mm  xb   tm1 vss sg13_lv_nmos w=6u l=0.13u    ; xb high (X = 0) -> mm low
XDMM2 mm  a tm1 vss sg13_lv_nmos w=6u l=0.13u    ; A high -> mm low
XDMM3 mmb vref tm1 vss sg13_lv_nmos w=6u l=0.13u
XHMM1 mmb mm  hm1 vss sg13_lv_nmos w=4u l=0.13u
XHMM2 mm  mmb hm1 vss sg13_lv_nmos w=4u l=0.13u
* slave (transparent while ckp high): mp = M
XTM2 sm2 ib  vss vss sg13_lv_nmos w=4u l=1u m=24
XCM3 tm2 ckp sm2 vss sg13_lv_nmos w=6u l=0.13u
XCM4 hm2 ckn sm2 vss sg13_lv_nmos w=6u l=0.13u
XRSM1 vdd mp vss rppd w=1u l=6u
XRSM2 vdd mn vss rppd w=1u l=6u
XDSM1 mn mm  tm2 vss sg13_lv_nmos w=6u l=0.13u
XDSM2 mp mmb tm2 vss sg13_lv_nmos w=6u l=0.13u
XHSM1 mn mp  hm2 vss sg13_lv_nmos w=4u l=0.13u
XHSM2 mp mn  hm2 vss sg13_lv_nmos w=4u l=0.13u
* --- X = modin.p0 at CMOS level, NAND with a resistor load (xb = not X)
XRX vdd xb vss rppd w=0.5u l=10u                    ; 5.2 kOhm: lifts xb (~12 fF) in ~60 ps once modin falls
XNX1 xb modin xx vss sg13_lv_nmos w=2u l=0.13u      ; series pair pulls xb below ~0.15 V (~200 uA while X = 1)
XNX2 xx p0 vss vss sg13_lv_nmos w=2u l=0.13u
* --- unused mod-out held low
XRMO modout vss vss rppd w=0.5u l=20u
.ends mmd_cml23
