# vco gbias: the class-D pair's gate bias and its gate current (design review P4-1, P4-2)

IHP SG13G2 models, one ngspice thread a run, by hand with benches/gbias.py; the run folders named here
are under build/gbias/ (not committed). The bench's method is in its docstring. blocks/varactor.spice
changed in the tree during these runs (slice A m=5 -> m=7 and slices B, C larger): the g_*, v1_* and
v2_{tt,ss_hot,ff_cold} runs have the earlier varactor, the v2_* temperature runs and every v3_* run the
later one (f0 at tt 4.072 -> 4.015 GHz).

## The gate current: ten times the review's, and it follows the oscillator's state

The oscillator as benches/tuning.py's oscillator() (band 16, CM 16, vtune 0.6 V, the header regulating
vddo), vco_gbias replaced by an ideal source at the block's vg on each of the two 5.2 kohm gate
resistors, 300 ns, each gate's current averaged over the whole cycles of the last 150 ns. Negative:
current flows out of the gates into vg.

| run | silicon, vdd, T | ideal vg, V | gate a / gate b, nA | sum, nA |
|---|---|---|---|---|
| g_tt | tt, 1.2 V, 27 C | 0.5406 | -11.8 / -36.0 | -47.8 |
| v1_tt | tt, 1.2 V, 27 C | 0.5282 | -6.5 / -5.5 | -12.0 |
| v2_tt | tt, 1.2 V, 27 C | 0.5421 | -14.8 / -10.6 | -25.4 |
| v3_tt | tt, 1.2 V, 27 C | 0.5422 | -13.8 / -13.9 | -27.6 |
| g_tt_m40 / v2_tt_m40 / v3_tt_m40 | tt, 1.2 V, -40 C | 0.5783 / 0.5762 / 0.5762 | -1.7 / -1.6; -25.7 / -25.8; -25.1 / -25.8 | -3.3; -51.4; -50.9 |
| g_tt_125 / v2_tt_125 / v3_tt_125 | tt, 1.2 V, 125 C | 0.4845 / 0.4986 / 0.4946 | -14.1 / -13.3; -13.6 / -13.7; -14.5 / -14.8 | -27.3; -27.3; -29.3 |
| g_ss_hot / v2_ss_hot / v3_ss_hot | ss, 1.14 V, 125 C | 0.5370 / 0.5409 / 0.5369 | -20.2 / -21.2; -21.1 / -20.0; -27.5 / -25.2 | -41.4; -41.1; -52.7 |
| g_ss_m40 / v2_ss_m40 / v3_ss_m40 | ss, 1.14 V, -40 C | 0.6242 / 0.6165 / 0.6165 | -14.0 / -15.0; -20.4 / -17.7; -16.8 / -22.4 | -29.0; -38.0; -39.2 |
| g_ff_cold / v2_ff_cold / v3_ff_cold | ff, 1.26 V, -40 C | 0.5287 / 0.5322 / 0.5324 | -13.7 / -18.1; -15.8 / -14.3; -6.6 / -6.5 | -31.8; -30.1; -13.1 |
| g_ff_125 / v2_ff_125 / v3_ff_125 | ff, 1.26 V, 125 C | 0.4345 / 0.4654 / 0.4619 | -36.9 / -37.1; -24.7 / -23.8; -25.3 / -24.9 | -74.0; -48.5; -50.2 |

(g_*: the first cut's vco_gbias gave the ideal source's value; v1_*, v2_*, v3_*: the buffered block's.)

- The review read -4.7 nA at tt, +2.7 / +3.2 nA at ss (125 / -40 C) and -0.05 / +0.65 nA at ff (-40 /
  125 C), with an ideal vddo. Here the gates send 3-74 nA into vg, and 13-74 nA in all runs but one.
- A first reading of the plain mean over the 150 ns window gave -28.6 and -18.4 nA for the two gates at
  tt: each branch carries ~0.1 mA at f0, so the part cycle a window leaves reads tens of nA. The bench
  averages between the first and last rising zero crossings of v(la)-v(lb) in the window. The sum of
  the two gates, whose f0 parts cancel, is within 0.2-1.2 nA of the plain mean at most runs, but 6-9 nA
  off at ff silicon and at tt in v3.
- The figure is not unique: the same condition reads -3 and -51 nA (tt, -40 C) or -12 to -48 nA (tt,
  27 C) from runs a few mV of vg apart or with the other varactor, and the split between the two gates
  moves (-11.8 / -36.0 in g_tt, steady from 100 to 300 ns; 25 ns windows in v2_tt wander between -7
  and -17 nA a gate). The drains' mean differs by +26, -18 and +8 mV (la - lb) in three tt runs: the core
  settles into slightly asymmetric states, and the gate current follows them. It is the difference of
  the thin-oxide gate's tunnelling out of the gate (gate high, drain low) and into it from the drain
  (gate low, drain at ~2.4 vddo), each far larger than the difference. Not isolated further.

So a passive filter on vg fails: I R <= 5 mV at 74 nA needs R <= 68 kohm, and that resistor's own noise,
sqrt(4kT/R) / (2 pi f C), is down to 1.5 nV/rtHz at 100 kHz only with ~0.5 nF. The first cut (1 Mohm
rhigh, 150 pF of thick-oxide NMOS, a transmission gate until rdy) read, with the review's -4.7 nA x 2
drawn: vg offset 11.2 mV, noise 3.48 / 2.97 nV/rtHz at 100 kHz / 1 MHz, 0.12 mW (build/gbias/cut1_tt);
with the gate currents above, 27-86 mV of offset (g_*).

## The design: a filtered diode into a unity-gain NMOS-input OTA

blocks/vco_gbias.spice (reasons beside each device):
- reference: four 4/0.13 um NMOS diodes at 160 uA (design C's density, 40 uA a finger) from the 20 uA
  line x2 x4; 40 Mohm rhigh into ~50 pF of thick-oxide NMOS (2 um channels) and XM1's gate: pole ~70 Hz.
- tail: 2 mA mirrored from the ib line through 10 Mohm and ~25 pF on its gate.
- OTA: NMOS pair 2400/0.5 um in weak inversion (the tail node at 0.25-0.30 V), PMOS mirror 1120/2 um, output
  = inverting input = vg, 30 pF MIM on vg; |Zout| ~40 ohm, peaking at 53 ohm (tt, AC on vg).
- rdy low: a PMOS 10/0.13 um with its n-well on vd across the 40 Mohm, an NMOS switch across the 10 Mohm.

Why this topology: at 0.42-0.61 V on 1.14 V, a PMOS pair or a PMOS follower has no headroom (the kit's
lv PMOS needs ~0.6-0.7 V of Vsg), and an NMOS follower needs its gate at ~2 Vgs (up to ~1.2 V at ss, -40
C); the NMOS pair's tail node sits at 0.25-0.30 V, 0.16-0.37 V under vg over the six runs below.

### The steps (.noise on vg, vco_gbias alone, nV/rtHz at 100 kHz / 1 MHz; build/gbias/try/*, 36 nA drawn)

| step | tt | ss_hot | power, mW (tt) |
|---|---|---|---|
| first OTA: 10 Mohm / 9 pF reference filter, tail on the ib line unfiltered, 1.5 mA, pair 800/0.5, PMOS 200/1 (b1a) | 10.5 / 3.42 | | 2.18 |
| 40 Mohm / 60 pF, pair 1600/0.5, PMOS 200/2, tail gate 4 Mohm / 6 pF (b2a) | 4.89 / 1.49 | | 2.18 |
| tail gate 10 Mohm / 25 pF (b2b) | 3.05 / 1.45 | | 2.15 |
| tail 2 mA, pair 2400/0.5, PMOS 280/2 (b2d; v1) | 2.67 / 1.25 | 6.29 / 2.44 (vg 45 mV low) | 2.81 |
| tail 3 mA, pair 3200/0.5, PMOS 400/2 (b2c) | 2.44 / 1.08 | | 4.07 |
| pair L 1 um (b3a-c) | 2.48-2.55 / 1.31-1.41 | | 2.16-2.81 |
| PMOS 560/1 (p1, p3) | 2.74 / 1.37 | 3.41 / 1.77 | 2.82 |
| PMOS 1120/2, 30 pF out (f1: the block) | 2.33 / 1.29 | 2.84 / 1.67 | 2.82 |

- The bench's ib diode (outside the block) gave 5.6 nV at 100 kHz through the unfiltered tail; the
  first cut's 40 um channels of thick-oxide capacitor a flat 1.25-3 nV (their own channel resistance,
  "igig" in the model's noise); the reference filter's resistor 7.5 nV with 9 pF. Each was filtered or
  shortened.
- At ss_hot the PMOS mirror 280/2 um took Vsg 0.85 V at 1 mA, left XM1 at Vds 36 mV and vg 45 mV under
  the diode (v1_ss_hot); 1120/2 um takes 0.58 V (XM1 at Vds 0.27 V).
- What is left is the OTA's four devices, thermal and flicker alike (at ss_hot, 1 MHz: mirror 0.96 /
  0.74, pair 0.91 / 0.87 nV each): 1.45 / 1.25 / 1.08 nV at 1 MHz for 1.5 / 2 / 3 mA of tail (tt).

### The bypass (a failure on the way)

A 1/2 um transmission gate across the 40 Mohm (v2) charged vf too slowly at ss, -40 C, 1.14 V, where
both devices pass ~0.62 V at the edge of conduction: vg 0.595 V at 2.9 us against 0.616, 19.6 mV short
at rdy, then 2.4 ms of RC to close the rest (build/gbias/v2_ss_m40). A wider gate would put its drain
junctions' leakage at 125 C on the 40 Mohm (the 1/2 um gate already set vf 2.4-2.9 mV off vd hot). A
PMOS alone with its n-well on vd has no body effect and no junction bias on vf: 2.9 mV at rdy at ss,
-40 C (build/gbias/v3_ss_m40), the rdy step 0.11-0.18 mV.

## Figures of the block (benches/gbias.py by hand, build/gbias/v3_*)

| figure | tt | ss_hot | ff_cold | tt, -40 C | tt, 125 C | ss, -40 C | ff, 125 C |
|---|---|---|---|---|---|---|---|
| gate_current_na (larger gate, signed) | -13.9 | -27.5 | -6.6 | -25.7 | -14.8 | -22.4 | -25.3 |
| vg_v, V | 0.5422 | 0.5369 | 0.5324 | 0.5762 | 0.4946 | 0.6165 | 0.4619 |
| the diodes' vd, V (.op) | 0.5406 | 0.5368 | 0.5287 | 0.5783 | 0.4844 | 0.6242 | 0.4344 |
| vg_offset_mv at 2 x gate current drawn (<= 5) | 0.001 | 0.003 | 0.001 | 0.001 | 0.002 | 0.001 | 0.002 |
| vg_noise_100k_nv (<= 2) | **2.33** | **2.84** | **2.02** | 1.99 | **2.81** | **2.02** | **2.83** |
| vg_noise_1m_nv (<= 1) | **1.29** | **1.67** | **1.03** | **1.04** | **1.68** | **1.04** | **1.68** |
| power_mw (the block's supply) | 3.00 | 2.80 | 3.17 | 3.07 | 2.93 | 2.94 | 3.02 |
| vg at rdy against its DC value, mV | +3.06 | +1.21 | +4.37 | +4.00 | +1.45 | +2.90 | -6.86 |
| vg's step across rdy, mV | 0.15 | 0.11 | 0.18 | 0.17 | 0.12 | 0.16 | 0.13 |

- vg against the diodes: +1.6 / +0.1 / +3.7 mV at tt / ss_hot / ff_cold, -2.1 / +10.2 / -7.7 / +27.5 mV at
  tt -40 C / tt 125 C / ss -40 C / ff 125 C. Two causes: the leakage into vf through 40 Mohm (vf -4.8 to +6.7 mV from
  vd), and the OTA's systematic offset: its mirror's diode side n1 sits at 0.52-0.79 V and vg at
  0.46-0.62 V, so the two PMOS and the two NMOS see different Vds (DIBL at L 0.5 um), most at ff, 125 C
  (vg 20.8 mV over vf). vg still follows the diode over silicon and temperature (0.46-0.62 V).
- Settling: vdd 0 -> vdd in 1 us, rdy at 3 us, the gates as 5.2 kohm / 3 pF with the current drawn. vg
  is within 0.01 mV of its bypassed value by 1.5-2 us at tt and ff_cold. The error at rdy in the table
  is not unsettled charge: with the bypass open, the leakage into vf sets the DC point 1-7 mV from the
  bypassed one, and vg walks there with RC ~2.4 ms after rdy: with K_vg of -80 to -180 MHz/V, up to
  ~1.2 MHz over milliseconds, which the loop follows. The loop bench starts from the DC point and does
  not see it.

## Open

- Noise: 1.99-2.84 nV/rtHz at 100 kHz and 1.03-1.68 at 1 MHz against 2 and 1: the 1 MHz row is not met
  in any run, the 100 kHz row only at tt, -40 C; the cold runs are the nearest, the hot ones ~1.7 nV. The review's "~11 mS, ~0.9 mW" counts one device's thermal noise;
  a unity-gain OTA has four, and flicker is still a third of the total at 1 MHz. 1 nV at ss_hot this way
  takes ~3x the tail current (~6 mA, ~7 mW). Either the noise rows are re-derived from the oscillator's
  measured K_vg with this spectrum (the F2 sweep's bias-noise deck), or a topology with one noisy device
  is found (an NMOS follower needs ~2 Vgs of headroom that 1.14 V does not give).
- Power: 2.8-3.2 mW against the review's ~0.9 mW: the oscillator's P (17 mW for core and header) grows by
  ~17 %.
- vg's systematic offset hot (+28 mV at ff, 125 C): a cascode or a balanced drain on the output side
  would take it out; not tried. It raises the gates' peak, and osc_stress_hot with it, by as much.
- The gate current's dependence on the core's asymmetric state (above) is for the core's owner; the
  buffer makes vg indifferent to it, but the bench's gate_current_na moves from run to run.
- Not run: any oscillator bench (tuning, startup, stress, header, model, loop) with this block; the F2
  sweep's bias-noise deck with it.
