* mmd_cml23: first 2/3 cell of the MMD, current-mode logic at the oscillator frequency (<= 4.36 GHz).
*
* Two master-slave CML flip-flops on the oscillator clock ck (inp side), rising edge:
*   A flop: A+ = not A + M              (toggle; with M it stays high one period more: /3)
*   M flop: M+ = X . not A,  X = modin.p0  (a one-period pulse in the modin window; p0 is folded in
*                                           because this cell's mod-out has no consumer)
* Each flop has one tail and one clock pair: the ck side feeds the master's hold pair and the slave's
* track pair, the ckb side the master's track pair and the slave's hold pair, so each pair gets half
* the tail current (300 uA) and the tank sees two clock gates a side instead of four.
* The masters' OR / NOR is single-ended: parallel NMOS on one side of the track pair against
* vref = vdd - 300 uA * R / 2 (the middle of the CML swing) on the other.
* X is a ratioed CMOS-level NAND: modin and p0 are slow CMOS levels, and p0 may arrive at only
* vdd - Vth from the level's p latch; its output xb drives one NMOS of the M master at full swing.
* outp/outn = A, not A (CML, vdd-0.4 .. vdd) to the CML-to-CMOS converter.
* modout: no cell precedes this one; the port is held at vss through a resistor.
*
* Clock input: inp/inn are the tank drains (0 .. 1.35 V, class-D, mean 0.43 V); each couples through a
* 40 fF MIM into its side's two 10 um clock gates (~28 fF), self-biased at vck = 0.8 V through 20 kOhm.
* Bias: tails mirror the ib line (unit sg13_lv_nmos w=4u l=1u = 20 uA).
.subckt mmd_cml23 inp inn p0 modin outp outn modout ib vdd vss
* --- clock coupling and self-bias
XCP inp ckp cap_cmim w=5.2u l=5.2u                  ; 40 fF: the drain sees 40 fF in series with ~28 fF of gate (~16 fF)
XCN inn ckn cap_cmim w=5.2u l=5.2u                  ; and the gates get 1.35 V * 40/68 = 0.8 V pp a side
XRBP ckp vck vss rppd w=0.5u l=39u                  ; 20 kOhm: high-pass corner ~0.2 GHz, far below 4 GHz
XRBN ckn vck vss rppd w=0.5u l=39u
XRD1 vdd vck vss rppd w=0.5u l=39u                  ; divider 20k/40k: vck = 0.8 V, 20 uA; clock high ~1.2 V
XRD2 vck vss vss rppd w=0.5u l=78u                  ; leaves the tails ~0.4 V
* --- reference for the single-ended inputs: half a pair's current through one load
XRREF vdd vref vss rppd w=1u l=5u                   ; 1.33 kOhm, as the loads
XNREF vref ib vss vss sg13_lv_nmos w=6u l=1u m=5    ; 150 uA -> vref = vdd - 0.2 V
* --- A flop: tail 400 uA, clock pair
XTA  sa  ib  vss vss sg13_lv_nmos w=4u l=1u m=30    ; 600 uA: 300 uA a pair
XCA1 ca1 ckn sa  vss sg13_lv_nmos w=10u l=0.13u      ; ck low: master tracks, slave holds
XCA2 ca2 ckp sa  vss sg13_lv_nmos w=10u l=0.13u      ; ck high: master holds, slave tracks
* master: ma = OR(not A, M); loads 1.33 kOhm (w=1u: little parasitic) -> 0.4 V swing, RC ~ 25 ps
XRMA1 vdd ma  vss rppd w=1u l=5u
XRMA2 vdd mab vss rppd w=1u l=5u
XDMA1 mab outn ca1 vss sg13_lv_nmos w=5u l=0.13u    ; not A -> ma high
XDMA2 mab mp   ca1 vss sg13_lv_nmos w=5u l=0.13u    ; M     -> ma high (A held high: /3)
XDMA3 ma  vref ca1 vss sg13_lv_nmos w=10u l=0.13u   ; reference side, 2x: its gate is 0.2 V below a high input
XHMA1 mab ma  ca2 vss sg13_lv_nmos w=5u l=0.13u
XHMA2 ma  mab ca2 vss sg13_lv_nmos w=5u l=0.13u
* slave: outp = A
XRSA1 vdd outp vss rppd w=1u l=5u
XRSA2 vdd outn vss rppd w=1u l=5u
XDSA1 outn ma  ca2 vss sg13_lv_nmos w=5u l=0.13u
XDSA2 outp mab ca2 vss sg13_lv_nmos w=5u l=0.13u
XHSA1 outn outp ca1 vss sg13_lv_nmos w=5u l=0.13u
XHSA2 outp outn ca1 vss sg13_lv_nmos w=5u l=0.13u
* --- M flop: tail 400 uA, clock pair
XTM  sm  ib  vss vss sg13_lv_nmos w=4u l=1u m=30
XCM1 cm1 ckn sm  vss sg13_lv_nmos w=10u l=0.13u
XCM2 cm2 ckp sm  vss sg13_lv_nmos w=10u l=0.13u
* master: mm = NOR(xb, A) = X . not A
XRMM1 vdd mm  vss rppd w=1u l=5u
XRMM2 vdd mmb vss rppd w=1u l=5u
XDMM1 mm  xb   cm1 vss sg13_lv_nmos w=5u l=0.13u    ; xb high (X = 0) -> mm low
XDMM2 mm  outp cm1 vss sg13_lv_nmos w=5u l=0.13u    ; A high -> mm low
XDMM3 mmb vref cm1 vss sg13_lv_nmos w=10u l=0.13u
XHMM1 mmb mm  cm2 vss sg13_lv_nmos w=5u l=0.13u
XHMM2 mm  mmb cm2 vss sg13_lv_nmos w=5u l=0.13u
* slave: mp = M
XRSM1 vdd mp vss rppd w=1u l=5u
XRSM2 vdd mn vss rppd w=1u l=5u
XDSM1 mn mm  cm2 vss sg13_lv_nmos w=5u l=0.13u
XDSM2 mp mmb cm2 vss sg13_lv_nmos w=5u l=0.13u
XHSM1 mn mp  cm1 vss sg13_lv_nmos w=5u l=0.13u
XHSM2 mp mn  cm1 vss sg13_lv_nmos w=5u l=0.13u
* --- X = modin.p0 at CMOS level, ratioed NAND (xb = not X)
XPX xb vss vdd vdd sg13_lv_pmos w=0.5u l=0.13u     ; load: lifts xb (~10 fF) in ~120 ps once modin falls; ~100 uA while X = 1 (1 of N cycles)
XNX1 xb modin xx vss sg13_lv_nmos w=3u l=0.13u        ; pulls xb below ~0.4 V against the load
XNX2 xx p0 vss vss sg13_lv_nmos w=3u l=0.13u        ; p0 at the foot: its high may be vdd - Vth
* --- unused mod-out held low
XRMO modout vss vss rppd w=0.5u l=20u
.ends mmd_cml23
