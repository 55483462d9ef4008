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
| P2 | F1 with the compensator at W 30 um, and the core's CM bank halved with 260 fF single-ended a drain (docs/notes/vco-cm-pull.md, attempt P2) | ff_cold, runs/P2_ff_cold (2296 s) | 0.739 (18.5) | fmin 3.785, fmax 4.620, overlap 0.769, cm_pull 0.179, stress 1.606 (slice C gate to ground), pole 49.3, Kvco 149.0-200.1 (1.343), window 0.451-0.809, f0 4.1449 | met at all three corners; not kept (below) |

P2 at the other corners (runs/P2_tt 1854 s, runs/P2_ss_hot 1711 s; CI figures of f2a9ae0 in brackets):

| corner | F_CM shift LSB | cm_pull | Kvco MHz/V (spread) | window V | overlap | stress V | pole MHz | fmin-fmax GHz | f0 16/16/0.6 GHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.588 (1.690) | 0.161, band 1 (0.194) | 161.3-218.5 (1.354; CI 1.313) | 0.450-0.750 | 0.738 | 1.474 | 41.0 | 3.660-4.511 | 4.0233 (4.0241) |
| ss_hot | 0.834 (1.344) | 0.196, band 16 (0.150) | 135.0-247.5 (1.833; CI 1.383) | 0.424-0.716 | 0.628 | 1.357 | 37.8 | 3.553-4.408 | 3.9181 (3.9158) |
| ff_cold | 0.739 (2.010) | 0.179, band 1 (0.287) | 149.0-200.1 (1.343; CI 1.440) | 0.451-0.809 | 0.769 | 1.606 | 49.3 | 3.785-4.620 | 4.1449 (4.1528) |

Verdict: P2 meets varactor_fcm_shift at all three corners, but it is not kept (blocks left as in release
0.2): at ss_hot cm_pull (0.150 met in CI) becomes 0.196 and the Kvco spread 1.833, and at tt the spread is
1.354 against CI's 1.313 (limit 1.353). Both ss_hot figures come from one point: band 16's first code
after the band change 15 -> 16 (all five DM bits switch, 1 ns of settling in the bench) reads +14 MHz
against its neighbours (CI: +10 MHz); the real spread there is ~5 MHz (0.06). That point also sets the
window's CM-pull term (14.2 MHz), which pushes the window's top past 0.70 V into the 0.7-0.8 V segment
(135-153 MHz/V). At tt the window's top, 0.750 V, takes in the 0.7-0.8 V segment at bands 11-17.
P2's device lines (vco_core: XCF 20.8 um square; XSA/XSB la/lb to vss 13.1 um square; CM caps 1.91 x 1.87,
2.70 x 2.66, 2.70 x 5.36, 2.70 x 10.76, 2.70 x 21.56 um; CM switches 2.5, 5, 10, 20, 40 um at L 0.13.
varactor: XCX replaced by XCXA/XCXB la/lb to vc 14.5 um square; XK vss vc vss vss sg13_hv_nmos w=30u
l=0.5u ng=6) are in build/core/att/P2 (not committed: build/ is ignored).

Status: the row is met at every corner by P2 (0.588-0.834 LSB) but P2 breaks cm_pull at ss_hot and the
Kvco spread at tt and ss_hot (above), so it is not kept. F1 alone at the old LSB met it at ff_cold (0.636)
and cost the pull. A compensator that adds no mean CM capacitance (or F1 with the CM bank re-centred, F2,
unjudged) is the next step; tt and ss_hot of F1 were not run.

## Why F1 works
The drains see the varactor's CM capacitance through vc; the MIMs from the drains to vc make vc follow the
CM more closely (so vc's own capacitance to ground is what the CM sees), and a MOS gate on vc whose
capacitance rises with vtune (Vgs = vtune) cancels the slices' fall. It is DM-neutral: vc is a virtual
ground for the DM. Its cost is the mean capacitance it adds to the CM (F_CM ~4 LSB lower) and ~0.7 pF more on
vc (feed pole 71 -> 49 MHz at ff_cold). The compensator's C-V step is sharper than the slices' fall, so what
is left is an S-shaped F_CM(vtune) of ~0.5-0.7 LSB (AC, build/core/a_kh_20_*: 0.531 ff_cold, 0.528 tt,
0.517 ss_hot on the CI windows).
