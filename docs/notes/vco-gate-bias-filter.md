# The pair's gate and tail bias through RC filters with a bypass (attempt, 2026-12-22; not adopted)

Follows the note "The pair's gate and tail bias sets the oscillator's phase noise". All runs by hand
in a separate working copy for this change (release 0.2 close-out, part 2), IHP SG13G2 models, one thread
a run; run folders are under build/ of that copy (not committed). Not adopted: the blocks stay as they
were (vco_gbias with its m=4 replica and 2 pF caps), because of the drift after start-up at ff_cold
(section 4), which the loop deck at ff_cold, whose lock has no margin, was not run against, and because
it leaves L(1 MHz) 11-12 dB above the white part anyway. The device lines below are this note's record. "Before" is the present vco_gbias (commit fdec895), run from an
export of that commit in build/before_src.

## What was built

vco_gbias (ports now `ib vdd rdy vg vt vss`); blocks/levels/vco.spice passes the header's rdy;
the bias_noise() deck of the F2 sweep ties rdy to vdd (bypass open, as in lock).

| node | series rhigh | MIM to ground | pole | DC through the resistor |
|---|---|---|---|---|
| vtr, the replica tail's gate (new node) | 8 MΩ (5880 sq of 0.5 µm) | 5 pF (58 × 58 µm) | ~4 kHz | the replica gate's own (pA) |
| vg to the core | 20 kΩ (14.7 sq) | 20 pF (115 × 115 µm) | ~400 kHz | the core's gates: 90-270 nA while it runs (section below) |
| vt to the core | 20 kΩ (14.7 sq) | 15 pF (100 × 100 µm) | ~530 kHz | the tail's gate: 15-100 nA while it runs |

40 pF of MIM in all (the 2 pF caps on vg and vt are gone). A transmission gate (NMOS 1/0.13 µm, PMOS
2/0.13 µm) across each resistor is closed while rdy is low and open once it is high; rdy_b from a
sg13g2_inv_1. The DC point does not move: vg 0.8536 V at ff_cold by .op against 0.8526 before (the
note "loop: the slow lock tail at ff_cold was the oscillator's gate bias settling after start-up").

## The failure on the way: the filter the brief asked for meets a DC current

The first version put 8 MΩ and 20 pF (pole ~1 kHz) on both vg and vt, with the replica tail on the
filtered vt. Noise alone (tt) fell to 4.75 nV/√Hz at 100 kHz and 0.36 at 1 MHz on vg. But:

- .op (not oscillating): the gates' leakage already left vt 1.6-8.1 mV and vg 0.2-5.9 mV below their
  sources (ss_hot to ff_cold), and vt's offset went into vg through the
  replica ×-5.6: vg sat at 0.9212 V at ff_cold against 0.8526 V before, 69 mV high (that version's
  .op folder was overwritten by the final one; the figures are kept here).
- Oscillating (ff_cold, DM 20, CM 16, vtune 0.6 V, 0.6 µs; build/gb/drift_8meg_ff_cold): vg climbed
  3.2 mV and vt 1 mV in 0.57 µs, at a steady rate, i.e. ~140 nA flowing into vg and ~37 nA into vt.
- The core alone with vg and vt from ideal sources (build/gb/igate_{tt,ss_hot,ff_cold}, mean over
  whole cycles 40-145 ns): the running core pushes a DC current out of its gates into the vg line,
  +170 nA at ff_cold, +90 nA at tt (ss_hot +4 nA, noisy between windows: −44/+47 nA), and +34 / +29 /
  +16 nA into vt. The mechanism (gate-overlap tunnelling or another conductive path in the models)
  was not isolated. The old replica showed the same current: the vg steps of 12 mV (50 kΩ) and 3 mV
  (12 kΩ) in the loop note are ~250 nA; it is not start-up charge, it stays.

So a series R sets a steady offset I R (8 MΩ × 170 nA would be 1.4 V) reached with the time constant
RC, and the oscillator's frequency drifts while it gets there. With 20 kΩ on each, the offset is a
few mV; the resistor cannot be made larger without the same drift after start-up at the loop's time
scale. The replica tail's gate draws no such current, so it takes the big filter: the noise of the
tail diode and its PMOS reaches vg through the replica's ×-5.6 only below ~4 kHz. It turned out that
this is not where most of vg's noise comes from: with vtr filtered and vg unfiltered, vg kept 410
nV/√Hz at 100 kHz and 106 at 1 MHz (tt, build/gb/try_B_tt), so the replica's own devices (its tail
at ×-5.6, its PMOS source) set vg, and only the vg filter removes that.

Trade on vg at tt (build/gb/try_D/E/F_tt, vg 20 pF): 20 kΩ 42 nV/√Hz at 1 MHz, 40 kΩ 24, 80 kΩ 13;
offset at ff_cold 170 nA × R: 3.4 / 6.8 / 14 mV, time constant 0.4 / 0.8 / 1.6 µs. 20 kΩ was kept
for the loop at ff_cold, which passes its lock without margin. A second pass with 80 kΩ on vt
(build/gb/f2_r80k_tt, build/gb/drift_r80k_ff_cold) bought 0.5 dB of L(1 MHz) (vg's share hides vt's)
for vt still rising 1.8 mV above its source after 0.6 µs; vt went back to 20 kΩ.

## Figures (final version)

### 1. Noise on vg and vt, nV/√Hz at 10 kHz / 100 kHz / 1 MHz (bias_noise's deck)

Before: build/gb/noise_before_{corner}; after: build/gb/noise_after_{corner}.

| corner | vg before | vg after | vt before | vt after |
|---|---|---|---|---|
| tt | 1759 / 561 / 191 | 1495 / 387 / 42.2 | 291 / 93.7 / 34.1 | 292 / 92.8 / 14.4 |
| ss_hot | 1037 / 331 / 115 | 837 / 224 / 25.2 | 356 / 115 / 42.3 | 357 / 112 / 15.8 |
| ff_cold | 1849 / 589 / 200 | 1740 / 437 / 55.0 | 243 / 78.3 / 28.4 | 244 / 78.4 / 14.7 |

### 2. F2 sweep at tt, codes 8, 16, 24 (DM 16), L in dBc/Hz

Before: build/before/f2_tt (commit fdec895's blocks, run here); after: build/core/f2_tt.

| code | L(100 kHz) before / after | L(1 MHz) before / after | white part at 1 MHz (before / after) | the bias's share at 100 kHz / 1 MHz, before → after |
|---|---|---|---|---|
| 8 | −61.8 / −65.9 | −91.2 / −105.2 | −118.1 / −117.7 | −61.8 / −91.2 → −65.9 / −105.4 |
| 16 | −63.5 / −67.2 | −92.9 / −106.4 | −118.6 / −118.4 | −63.5 / −92.9 → −67.2 / −106.7 |
| 24 | −65.8 / −68.8 | −95.1 / −107.8 | −119.2 / −119.1 | −65.8 / −95.2 → −68.8 / −108.2 |

L(1 MHz) is 13-14 dB lower and still 11-12 dB above the white part; L(100 kHz) is 3-4 dB lower and
the bias still sets it (vg's 387 nV/√Hz there is below the 400 kHz pole). FOM at the best code
−155.2 → −167.9 dB (−172 required). K read with the filtered bias moved: K_vg −155.7 → −168.7 and
K_vt +101 → +132 MHz/V at code 16 (the K steps sit at the core's gates; the core's point in the
sweep's 100 ns transients differs, cause not isolated).

### 3. Start-up and stress

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| startup (benches/startup.py): fails, smallest swing, slowest t90 | 0, 0.712 V, 3.0 ns (build/core/startup_tt) | 0, 0.486 V, 4.5 ns (build/core/startup_ss_hot) | 0, 0.913 V, 2.5 ns (build/core/startup_ff_cold) |
| stress at 125 °C (vioquad.py stress): vstress_v, after (before: the CI run of 1381908) | 1.414 V (1.413), build/stress_tt_125 | 1.378 V (1.376), build/stress_ss_hot | 1.438 V (1.437), build/stress_ff_125 |
| power-ups in those runs (peak) | | 1.153 V | 1.301 V |

Before, the same bench on the present blocks (build/before/startup_{tt,ss_hot,ff_cold}): 0 fails,
0.716 / 0.483 / 0.923 V, 3.0 / 4.5 / 2.5 ns. The start-up from the DC point is unchanged within
10 mV of swing.

The worst point stays in the stress sweep (the varactor's gcb at DM 0, CM 16, vtune 0.9 V), not in
the power-ups. The power-up decks run 70 ns: the oscillator does not start in them (v(la)'s peak is
vddo's, e.g. 0.469 V at ss_hot), so "it starts" is judged on longer power-ups below.

The power-up deck (vdd 0 → 1.14 V in 1 ns, DM 0, CM 0, vtune 0.9 V, ss_hot) run to 400 ns with vg, vt,
ct and rdy recorded (build/gb/pwr_before_ss_hot, build/gb/pwr_after_ss_hot): before, vg and vt
are at their values by ~100 ns; after, vt is at 0.559 V of 0.666 at 400 ns and vg overshoots to
1.05 V at 340 ns (the replica's tail gate lags) on its way down. In neither does the core start in
400 ns: vddo (ct) is at 0.32-0.33 V there, still in the header's soft start. With the tail slow,
the header's output rises faster early on (0.41 V at 140 ns, against 0.11 V before).
The same power-up with the new blocks run to 3 µs at a 10 ps step limit (the bench's is 5 ps;
build/gb/pwrlong_after_ss_hot, 100 ns windows): the core starts in the 700-800 ns window (0.32 V
differential amplitude), reaches 0.67 V by 2.7 µs; rdy rises in the 2.7-2.8 µs window, the bypass
opens, and vg then moves +0.9 mV and vt +0.5 mV in the last 0.2 µs (the gates' DC current through
the resistors). Peak device voltage in the run 1.14 V (vdd). The present blocks were not run to 3 µs.

### 4. After start-up at ff_cold (the loop deck's concern)

The oscillator alone, ff_cold, DM 20, CM 16, vtune 0.6 V, from its 20 fC kick over 0.6 µs; f from the
zero crossings on 10 ns windows, means over 100 ns (build/gb/drift_before_ff_cold,
build/gb/drift_after_ff_cold, f_t.txt in each):

| window | 0-100 ns | 100-200 | 200-300 | 300-400 | 400-500 | 500-600 |
|---|---|---|---|---|---|---|
| before, MHz | 4062.25 | 4061.72 | 4061.70 | 4061.67 | 4061.66 | 4061.64 |
| after, MHz | 4058.80 | 4058.44 | 4058.29 | 4058.14 | 4058.00 | 4057.89 |

Before, f settles within ~100 ns and holds within 0.1 MHz. After, it keeps falling: −0.55 MHz from
the 100-200 ns window to the 500-600 ns one, ~−1.1 MHz/µs at the end, while vg climbs 4.7 mV over
0.6 µs (0.8522 → 0.8569 V, its source 0.8533 → 0.8543 V) and vt 2.6 mV (0.5946 → 0.5972 V): the DC
current of section "The failure on the way" charging the 20 and 15 pF, not a constant offset. The
band also sits 3.4 MHz lower (likely vt's 15 pF at 2 f0 against 2 pF before; not isolated). This
drift is of the kind that gave the loop deck its slow lock tail at ff_cold; the loop deck was not run
with these blocks, so whether the lock window (+89.8 ppm against 100) still passes is open.

rdy in the decks: at the operating point rdy is at vdd at tt, ss_hot and ff_cold (build/gb/op_final_*,
the oscillator deck with the header's enable tied to vdd, as in the loop deck: the timer's capacitor
sits at vdd and vddo at its target), and it stays ≥ 1.2599 V through the 0.6 µs at ff_cold
(drift.txt). So in the loop deck the bypass is open from the DC point and the filters act from t = 0;
the bypass never closes mid-run. In the chip it opens 2.0-2.7 µs after enable (header_ready in the
README's results of the CI run of 1381908), after the start-up.

### 5. The bypass and the switches

vco_gbias alone, vdd 0 → vdd in 1 ns, rdy rising at 3 µs, the core's gates as 5 pF on vg and 1 pF on
vt (build/gb/pu_{corner}): with the bypass closed vg reaches 90 % in 102-159 ns and is within 1 mV by
1.38-1.60 µs, vt 90 % in 255-496 ns and within 1 mV by 0.57-1.18 µs (tt, ss_hot, ff_cold): the 40 µA
diode line slews 20 pF (vt and vtr) where it had 2 pF; in the power-up deck above the present block's vt
was at its value by ~100 ns. Both are inside the header's ~3 µs timer. The step when the bypass opens: vg −0.04 to −0.28 mV, vt +0.03 mV.
Leakage at 125 °C by .op (the core not running): vg within 8 µV and vt within 28 µV of their sources
at ff silicon, 1.26 V (build/gb/op_ff_cold_125), 3 and 12 µV at tt (build/gb/op_tt_125).

## Not run

- The loop deck (vioquad.py loop) with these blocks, at any corner: the drift above is its open risk.
- The F2 sweep at ss_hot and ff_cold, the full 32 codes, the model bench (osc_fom, jitter, cal_accuracy
  are not re-read).
- The tuning bench (bands, Kvco window, F_CM shift with the band's 3.4 MHz offset at ff_cold).
- The oscillator's steady state with the filters: the drift was followed for 0.6 µs only; the final
  offsets (I R, a few mV) are estimated, not simulated.
- The noise of the core's gate DC current through the filters (shot noise, not in bias_noise's deck).

## What would meet the brief's noise goal

vg's noise at 100 kHz comes from the replica's own small devices, and vg carries a DC current from
the running core, so a passive filter on vg is bounded by I R. Either a quieter replica (larger tail
replica and PMOS source, the replica tail further from the edge of saturation so its gain into vg is
smaller), or a buffered vg (a low-noise follower or amplifier that supplies the gate current) behind
a filter that carries no DC, as vtr does here; or the class-D core's own gate bias of the release 0.2
close-out, part 2.

## The attempt's block (vco_gbias as tried, not in blocks/)

```spice
* vco_gbias: the oscillator pair's gate bias vg and tail bias vt from the ib_hdr line (not from vddo: R-2),
* RC-filtered, each filter bypassed until the header's rdy.
.subckt vco_gbias ib vdd rdy vg vt vss
* ib_hdr mirrored x2 (w 8u l 1u: 40 uA at tt) and folded through a PMOS diode
XN0 pd0 ib vss vss sg13_lv_nmos w=8u l=1u
XP0 pd0 pd0 vdd vdd sg13_lv_pmos w=16u l=1u
* 40 uA into the tail diode; 4 x 34 uA (0.85 of it, m=4) into the replica stack: multiples, since one
* 54.4 um finger at l=1 um carried 20 uA, not 136; m=4 brings vgs's impedance from ~50 to ~12 kohm
XP1 vts pd0 vdd vdd sg13_lv_pmos w=16u l=1u
XP2 vgs pd0 vdd vdd sg13_lv_pmos w=13.6u l=1u m=4
* tail diode, 1/265 of the core's tail (300u at L 0.25 um, ~10.6 mA at tt): the ratio holds over corners
XD1 vts vts vss vss sg13_lv_nmos w=1.13u l=0.25u
* replica tail's gate vtr through 8 Mohm rhigh (5880 squares of 0.5 um) and 5 pF MIM (58 x 58 um), pole
* ~4 kHz: this gate draws only its own pA, so the big resistor leaves no offset, and the diode's noise,
* which the replica amplifies ~-5.6 into vg, is filtered before it gets there
XRR vts vtr vss rhigh w=0.5u l=2940u
XCR vtr vss cap_cmim w=58u l=58u
* replica tail: at 34 uA just below saturation, so sr sits where the core's common source sits at DC
* (0.1-0.15 V)
XR2 sr vtr vss vss sg13_lv_nmos w=1.13u l=0.25u m=4
* replica pair device, 1/132 of 320u at L 0.13 um, diode-connected: vgs = Vgs(pair) + v(sr), the core's
* DC point x1/265, so the core's current and start-up gain follow silicon and temperature
XR1 vgs vgs sr vss sg13_lv_nmos w=2.42u l=0.13u m=4
* vg: 20 kohm rhigh (14.7 squares) and 20 pF MIM (115 x 115 um), pole ~400 kHz.  The oscillating core
* sends 90-170 nA of DC out of its gates into vg (tt, ff_cold), so R sets an offset I R and a settling
* after start-up of RC: 20 kohm, 3.4 mV and 0.4 us at ff_cold; 40 and 80 kohm would give 24 and 13
* nV/rtHz at 1 MHz (20 kohm: 42) for 6.8 and 14 mV
XRG vgs vg vss rhigh w=0.5u l=7.35u
XCG vg vss cap_cmim w=115u l=115u
* vt: 20 kohm rhigh (14.7 squares) and 15 pF MIM (100 x 100 um), pole ~530 kHz; the tail's gate gives
* off ~30-90 nA of DC while the core runs.  80 kohm left vt 1.8 mV above the diode and rising after 0.6 us
* at ff_cold, for a share of L that vg's noise hides anyway
XRT vts vt vss rhigh w=0.5u l=7.35u
XCT vt vss cap_cmim w=100u l=100u
* bypass: rdy low (power-up, en low, vddo out of its window) closes a transmission gate across each
* resistor: from power-up vg is at 90 % in 0.1-0.16 us and vt in 0.26-0.5 us (40 uA slews its 20 pF),
* where vtr's filter alone takes 40 us
XIRB rdyb rdy vdd vss sg13g2_inv_1
* small switches (1u/2u at 0.13 um): opening steps vg by -0.04..-0.28 mV, vt by +0.03 mV; off at 125 C
* their junctions leave vg and vt within 30 uV of their sources
XBRN vts rdyb vtr vss sg13_lv_nmos w=1u l=0.13u
XBRP vts rdy vtr vdd sg13_lv_pmos w=2u l=0.13u
XBGN vgs rdyb vg vss sg13_lv_nmos w=1u l=0.13u
XBGP vgs rdy vg vdd sg13_lv_pmos w=2u l=0.13u
XBTN vts rdyb vt vss sg13_lv_nmos w=1u l=0.13u
XBTP vts rdy vt vdd sg13_lv_pmos w=2u l=0.13u
.ends vco_gbias
```
