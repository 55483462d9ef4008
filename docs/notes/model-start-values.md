# The loop model on the architecture's start values

Run: `benches/model_bench.py start`, 2026-12-20 23:41 UTC, output in build/model/start.txt, plot
plots/pn_sources_start.png (was pn_sources_tt.png, which now holds the model run's spectra by source). No simulator: the sampled loop model of model/ on the start values of the
architecture (section "Blocks, ports and budgets", lpf row): C1 41 pF, R1 11.5 kOhm, C2 2.4 pF,
R3 1.6 kOhm plus the 2 kOhm varactor feed, C3 1.4 pF (the varactors' common node), Icp 100 uA,
Kvco 200 MHz/V, N 26, f_ref 156.25 MHz. The charge enters at the reference edge (t_q = 0).

## Bandwidth and phase margin

| loop gain | BW (closed-loop -3 dB) | PM | crossover |
|---|---|---|---|
| x1 | 2.099 MHz | 55.28 deg | 1.265 MHz |
| x1.29 | 2.653 MHz | 53.71 deg | 1.571 MHz |
| /1.33 | 1.603 MHz | 55.50 deg | 0.990 MHz |

The review of the revised plan (RP-2) computed 2.10 MHz and 55 deg, 53-54 deg at x1.29: the model
agrees. The sampled (z) and continuous (s) loops agree within 0.01 MHz and 0.01 deg here: C2 and
C3 smooth each charge before it reaches the oscillator. Without C2 (a second-order loop) each charge
moves the oscillator's phase at once through R1 and the sampled loop's BW is 3 % above the
continuous one at f_ref/BW = 90 (tests/test_model.py, test_second_order_sampled_tends_to_the_closed_form).
The judged figures come from the z domain. Where a change of timing moves the charge later in
the cycle, the sampled loop loses phase: in lock the divider's edge, 0.753 ns after the reference's
with the 12 uA bleed, ends the UP pulse, and with the charge there (t_q = 0.753 ns, the model
bench's default) the start values give 2.111 MHz and 54.94 deg (0.34 deg less).

## Jitter by source, 10 kHz-40 MHz, 1 MHz PN of -117 dBc/Hz

Stand-ins where no bench has measured a figure yet (each a parameter the bench fills):
an ideal pump of 100 uA with the 12 uA bleed and +2 % UP mismatch (the tt budget) as the
charge-versus-timing curve; pump noise 3 pA/rtHz averaged over the cycle; divider floor
-150 dBc/Hz; no header figure; 27 C.

| ratio | pump | R1 | R3 + feed | oscillator | dividers | MASH (time run) | total |
|---|---|---|---|---|---|---|---|
| 25.6 | 327 | 117 | 74 | 107 | 78 | 349 | 516 fs |
| 26.0 (integer) | 325 | 116 | 73 | 106 | 77 | 0 | 377 fs |
| 26.3 | 324 | 116 | 73 | 105 | 77 | 330 | 499 fs |
| 26.56 | 323 | 115 | 72 | 104 | 77 | 323 | 494 fs |

The pump's share scales with its noise: 109 fs per pA/rtHz; the architecture's 230 fs budget
needs about 2.1 pA/rtHz. The MASH runs 2^18 cycles bit-true (rtl/mash111.sv's LFSR dither) through
the curve; with the bleed the divider's lateness stays 0.28-1.23 ns, on the UP side (lock at
0.753 ns), so mismatch does not fold. Without the bleed and with 5 % mismatch the in-band
noise of the MASH run rises more than 30 times (test_mismatch_folds_mash_noise_without_bleed, DR-7).

Fractional spur: at 25.6 a tone at 50.73 MHz, -82.2 dBc; at 26.3 and 26.56 none stands 10 dB out of
the floor, and the figure printed is the bound a hidden tone stays under (-66.5, -67.2 dBc). The row
frac_spur (stretch, -45 dBc) is judged on that figure, tone or bound.

## Figure of merit

FOM counts the core, the header and the varactor feed's own FM noise: 4kT*2 kOhm at 200 MHz/V gives
-121.8 dBc/Hz at 1 MHz, which alone takes a -117 dBc/Hz core to -115.8 dBc/Hz (1.2 dB). The feed's
noise is also in the loop's R3 + feed source above; the FOM counts it once, for the oscillator
figure, and the core's 1 MHz figure must come without it (benches/model_bench.py, pn1m_dbc).

## Not modelled

The pump's noise is cyclostationary; the model takes the pump bench's cycle-averaged density. The
oscillator's phase is seen at the reference edges only: offsets near f_ref/2 alias. The reference
spur is the pump bench's (ripple on vtune), not the model's.
