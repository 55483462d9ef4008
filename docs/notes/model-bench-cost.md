# model bench: cost at tt and the first run (2026-12-21)

- **Run:** `VIOQUAD_CORNER=tt .venv/bin/python benches/model_run.py`, build/model/run_tt, started
  00:52 UTC, cells gathered from blocks/ at that time (commit 508131b of the bench; the header block as
  of df489f0). Machine load 6-8 on 8 cores throughout.
- **Result:** failed, exit 1, after about 2450 s (the parts below 2249 s, the header ~200 s): `header: enable: rdy fell again after rising (461 points)`
  (benches/header.py header_figures; rdy first rose 2.40 us after en, then fell and rose again until
  5.49 us, ct moving 0.41-0.62 V: the regulator's limit cycle with a tail-biased core). The header's
  owner changed the pass gate's compensation at 00:59 (3f7c64d, "the tail-biased core left the loop in
  a limit cycle"), after this run had gathered its cells. No model figure was made; none is reported.
- **Times of the parts that ran** (wall, loaded machine):

| part | what | s |
|---|---|---|
| bands | 32 bands at vmid, CM 16, one transient (130 ns) | 127 |
| f2 | cm_sweep at DM 14 (the band nearest 4.0625 GHz: 4.0744 GHz at vmid), 32 codes | 1413 |
| kvco | bands in use 11-17 at 7 vtune points (268 ns) + drift (2 x 30 ns) | 266 |
| pump | measure_pump (osc 60, curve 90, locked loop ~280) + run_dc | 442 |
| pnoise | pump .noise, 4 states | 1 |
| header | failed in its enable run | ~200 |
| cal, model | not reached (cal ~4 min estimated from the calfe CLI's 180-210 s; model 24 s measured on the start values) | -- |

Band frequencies at vmid 0.6 V (bands run, tt): DM 0 4.480 GHz ... DM 31 3.701 GHz; steps 19-34 MHz.

## Budget
The whole comes to about 2700 s (45 min) at tt against the 35 min budget, and the F2 sweep's
pass 2 runs its kicked and reference transients on two cores at once (f2sweep.cm_sweep's thread
pool): on one core the sweep alone would be ~2500 s. Cuts, not yet applied or measured:
1. The pump's locked-loop run (~280 s) gives only the reference spur, which is the pump bench's row,
   not the model's: call run_osc, run_dc, run_ac, run_curve and curve_figures instead of
   measure_pump (then run_dc once, not twice).
2. The sweep: N_KICK 10 -> 8 and T2_SETTLE 5 -> 3 ns shortens pass 2 from 37.3 to 29.2 ns a code
   (-22 %, ~-270 s). Eight kicks are the fewest the 3rd-order Fourier fit of the ISF (7 coefficients)
   allows with one degree of freedom left; the L(1 MHz) scatter between codes (+-0.5 dB with 10 kicks,
   vco-f2 attempts note) will grow, not measured. cm_sweep takes neither as an argument today.
3. Pass 2 run serially on one core doubles its wall time: the budget "one core" cannot hold a
   32-code sweep with 10 kicks; 16 codes (every other code) would, at half the cal_loss resolution.

## Header part again, with the header as of fa60462 (build/model/hdr_now, tt, 01:34-01:37 UTC)
header_figures alone passes: pn_hdr_1m_dbc -150.3 dBc/Hz (vn on ct 2.02 nV/rtHz at 1 MHz, kvddo
21.3 MHz/V), t_ready 2.40 us, overshoot 0.007 mV, 198 s. The whole bench was not run again (45 min
against the time left); the next run at tt is the one to give the model's figures.
