# mmd: the divider stopped at ss silicon, -40 C, 1.14 V on the bias block's line

**Failure.** On the oscillator's own drains and on the bias block's ib_cml line, at ss silicon with the
slow passives, -40 C, 1.14 V and coil Q 10 (the ss_hot corner at -40 C), the divider gave no div edge
over 120-200 ns: the mmdd bench (benches/mmd_drains.py; `signoff sim signoff/vioquad.toml mmdd --corner
ss_hot --at temp=-40` on commit 305d7cb, 2026-12-24) read wrong = 11, a0p (the first cell's A master)
swinging 0.18 V and ck1 0.43 of vdd, the drains' settled peak 1.06 V at 4.097 GHz. At tt and ff_cold at
-40 C it counted (0 wrong; a0p 0.26 and 0.35 V, by hand, build/x34/dd_base_*).

**Why the benches passed.** `mmd` and `mmdq` make the line from an ideal 20 uA at every corner and drive
with clipped 0-1.2 V sines; the loop runs at the three corners only, where the line gives more.

**Cause.** The tails mirror ib_cml, which follows the beta multiplier: its unit spreads 0.6-1.6 I_unit
over the specification's supply and temperature (the bias alone, a unit at 0.3 V: 11.7 uA at ss silicon,
slow passives, -40 C, 1.14 V, 19.1 uA at tt, 21.9 uA at ss_hot, 32.6 uA at ff, fast passives, 125 C,
1.26 V; build/x34/ib). mmd_cml23 (15 units a latch) and mmd_c2m (10 units) were sized for 20 uA. The
divider alone at that crossing on the drains' half sines (1.09 V peak, 4.0 GHz) and an ideal line into the
unit diode stopped below 14 uA a unit (12 uA: a0p 0.18 V, ck1 dead; 14 uA counted; build/x34/ma_c_i*): the
first cell's toggle flop needs ~210-300 uA a tail there, and its swing collapses below it. On the bias
block's line the /2's 160 tail units lift the line a little (0.4422 against 0.4357 V); without them the
divider alone stopped as well (build/x34/ma_x3).

**Fix.** Size the two cells for the line's lowest unit: mmd_cml23's four tails 15 -> 24 units, mmd_c2m's
tail 10 -> 16. At the failing crossing the mmdd bench then reads 0 wrong, a0p 0.40 V, ck1 rail to rail
(build/x34/dd_m24_16_X; 20 and 13 units gave 0 wrong with a0p 0.32 V, build/x34/dd_m20_13_X, and 24/16
was kept for the margin). The structure stays: the Vaucher chain of four 2/3 cells, its CML first cell,
every line from the beta multiplier; no device is added.

**What it costs.** At the line's high end the tail leaves saturation and the stack's headroom sets the
current (the mean tail node of the A master 0.13 V at ss_hot on an ideal 20 uA line, 0.11 V on the bias
block's line; 0.22 V before); every period still counts there and at ff, 125 C, 1.26 V (build/x34/ma_v_*,
ma_u_*). The clock switch sets that node: 8 um input pairs moved it by 5 mV (build/x34/ma_w8_*), so the
architecture's "tail in saturation at 1.14 V, 125 C" is not held (mmd-tail-headroom on signoff/pending).
The divider's power at 4.85 GHz on the ideal 20 uA line rose from 2.48 / 2.14 / 2.91 mW (CI run of 2ebfb16) to 3.28 / 2.67 /
3.83 mW (tt / ss_hot / ff_cold, `signoff sim signoff/vioquad.toml mmd`, 2026-12-24; limit 5); on the bias
block's line at ff, 125 C, 1.26 V it draws 4.76 mW (build/x34/ma_u_ffh126_clip, no row).

**Figures after the fix (by hand, 2026-12-24).**
- mmdd at -40 C (build/x34/dd_fix_*): 0 wrong at tt / ss_hot / ff_cold, a0p 0.51 / 0.40 / 0.63 V, ck1
  1.07 / 1.10 / 1.06 of vdd peak to peak, the divider's power 2.73 / 2.02 / 3.64 mW at 4.173 / 4.096 /
  4.268 GHz.
- The crossings of the review table's "Crossing runs" (build/x34/cross_mmdd_X*, cross_mmdq_X*): mmdd 0
  wrong at X1-X4 (a0p 0.41 / 0.46 / 0.54 / 0.64 V), mmdq 0 wrong of 12 at each.
- `signoff sim signoff/vioquad.toml mmd` and `mmdq`: 0 wrong at the three corners, restart latency
  3.83 / 4.62 / 3.32 input cycles.

**The bench's own miscount.** The first mmdd judge counted the oscillator's crossings between two div
edges as an integer. At ff_cold, -40 C the div edge sits on a crossing (0.001-0.2 ps from one), and that
count read one period as 27 while every div period was 6092.4 ps, 26.000 cycles (build/x34/dd_fix_ff_cold).
The judge now takes the oscillator's interpolated phase at each div edge, and a test holds the case.

**In CI.** The CI run of 710ba61 (exit 0, 61.8 min, SIGNOFF OPEN with 40 of 51 items): mmd_drains_cold
0 / 0 / 0 wrong (a0p 0.51 / 0.40 / 0.63 V), mmd_moduli 0, mmd_power 3.28 / 2.67 / 3.83 mW, mmdq 0, the loop
locked at the three corners (+83.5 / +97.8 / -63.5 ppm), power 40.7 mW at tt, the dividers' jitter term
63 / 95 / 50 fs (93 / 131 / 75 in the CI run of 88c573c), jitter 0.677 / 0.845 / 0.546 ps.
