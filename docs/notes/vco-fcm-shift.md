# vco: the varactor moves F_CM over the control window (row varactor_fcm_shift)

Row: F_CM (peak of the drains' CM impedance, small-signal AC at the DC point, band 16, CM 16) may move
< 1 CM LSB over the control window in use (architecture, "Oscillator and calibration": the varactor is
differential-mode only). CI run of f6da96a (and of f2a9ae0, same core): 1.69 tt, 1.34 ss_hot, 2.01
ff_cold. F_CM rises with vtune at every corner (tt, CI: 8.929, 8.954, 8.991, 9.018, 9.037, 9.056, 9.064
GHz at vtune 0.3 .. 0.9 V; LSB 52.4 MHz).

## Where the shift comes from (measured, by hand, 2026-12-21, folders under build/core/)
- The varactor alone (build/core/varcm.py: its drains held at the oscillator's DC level, 0.544 V at
  ff_cold; CM capacitance from the AC current at 8.5 GHz, per drain; vc0_ff): 166.6 fF at vtune 0.40 V,
  149.1 fF at 0.85 V, so 17.5 fF a drain over the ff_cold window, about two CM LSBs (~9.5 fF a drain
  switched per LSB). Its DM capacitance moves 753 -> 562 fF a drain over the same range: the CM share
  of the move is ~9 %.
- Split by slice (the slice's two devices deleted, vc_noA/noB/noC_ff): slice A (gates on the drains)
  carries 0.5 fF of the move, slice B 8.4 fF, slice C 10.3 fF. The AC-coupled slices carry it: their
  gates follow the drains' CM through Cc, and the gate's capacitance goes from the channel (on vc) when
  inverted to the bulk (ground) when depleted, while vc itself sits on ~1 pF of junction to ground.
- In the oscillator (probe p0_ff, transient, band 0/16, vtune 0.6 V) vc's 2 f0 swing is 0.92 of the
  drains' CM and the B and C gates' 0.79 and 0.89: nothing on the varactor's side is a CM ground, but
  nothing follows the CM fully either.

## Attempts (F_CM shift by the tuning bench unless said)
Judged figures are the whole tuning bench (benches/tuning.py as committed, by hand on a copy of benches/ and
blocks/ with the attempt's blocks: build/core/bench.sh; run folders build/core/runs/NAME_CORNER).

CI row figures (ff_cold, CI run of f2a9ae0) for comparison: fmin 3.784, fmax 4.666 GHz, overlap 0.776,
cm_pull 0.287, stress 1.583 V, feed pole 71.2 MHz, Kvco 146.2-210.7 MHz/V (spread 1.440), window 0.412-0.848 V,
F_CM shift 2.010 LSB, f0 at DM 16, CM 16, vtune 0.6 V 4.1528 GHz.

| # | change | corner, run | F_CM shift LSB (LSB MHz) | other rows | verdict |
|---|---|---|---|---|---|
| F1 | la-lb 160 fF -> 318 fF from each drain to vc (DM the same), and a thick-oxide NMOS 20/0.5 um, gate on vc, rest on vss | ff_cold, runs/F1_ff_cold (2488 s) | 0.636 (46.7) | fmin 3.784, fmax 4.658, overlap 0.770, cm_pull 0.325, stress 1.571, pole 49.7, Kvco 145.6-213.2 (1.464), window 0.394-0.866, f0 4.1522 | row met; not kept: F_CM falls ~4 LSB (9.224 -> 9.034 GHz at 0.6 V), so the pull grows (0.287 -> 0.325), the window widens with it and the Kvco spread worsens (1.440 -> 1.464) |
| F2 | F1, and the CM bank's caps and switches x0.75 (CF plus 0.25 of the bank's DM share): F_CM back to 9.284 GHz at 0.6 V | ff_cold, runs/F2_ff_cold | AC only: 0.70 (38.3) on the CI window | not judged: stopped by hand at 12:27 before its sweep ended, to give the slots to P2's tt and ss_hot | none |
| P2 | F1 with the compensator at W 30 um, and the core's CM bank halved with 260 fF single-ended a drain (docs/notes/vco-cm-pull.md, attempt P2) | ff_cold, runs/P2_ff_cold (2296 s) | 0.739 (18.5) | fmin 3.785, fmax 4.620, overlap 0.769, cm_pull 0.179, stress 1.606 (slice C gate to ground), pole 49.3, Kvco 149.0-200.1 (1.343), window 0.451-0.809, f0 4.1449 | met at ff_cold; tt and ss_hot below |

P2_TT_SS

## Why F1 works
The drains see the varactor's CM capacitance through vc; the MIMs from the drains to vc make vc follow the
CM more closely (so vc's own capacitance to ground is what the CM sees), and a MOS gate on vc whose
capacitance rises with vtune (Vgs = vtune) cancels the slices' fall. It is DM-neutral: vc is a virtual
ground for the DM. Its cost is the mean capacitance it adds to the CM (F_CM ~4 LSB lower) and ~0.7 pF more on
vc (feed pole 71 -> 49 MHz at ff_cold). The compensator's C-V step is sharper than the slices' fall, so what
is left is an S-shaped F_CM(vtune) of ~0.5-0.7 LSB (AC, build/core/a_kh_20_*: 0.531 ff_cold, 0.528 tt,
0.517 ss_hot on the CI windows).
