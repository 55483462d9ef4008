# jitter: the loop's other sources as spectra, 1 kHz-100 MHz with flicker (R3-1, jitter part)

Before: the pump as one white density (its 1 MHz value), R1 and R3 + feed as 4kT/R, the dividers as a
floor passed as "excluded" (-300 dBc/Hz). Now (benches/model_run.py parts 6, 6b, 6c; model/noise.py
sources(); all .noise sweeps 1 kHz-100 MHz at 100 points a decade):

- **pump** (part 6): the four static states (idle: bleed, idle buffer, references; UP; DN; both) by .noise
  over the sweep, averaged by duty at every offset as the 1 MHz figure was (pump_i_n2). The bleed and
  idle path are on all cycle, so their flicker counts whole. The switched noise's images around f_ref
  are not counted (as before).
- **R1, R3 + feed** (part 6b): .noise on the blocks' own rppd lines (lpf XR1, XR3, varactor XR), one end
  on a 0 V source read through a CCVS. The kit's r3_cmc has a flicker term (res_rppd kfn 4.6e-11,
  afn 1.89, bfn 0.996) that goes with the DC current; in lock neither carries DC, so the model takes
  the 0 A run: flat 4kT/R (R1 1.200 pA/rtHz = 4kT/11.50 kOhm; R3 + feed 2.400 pA/rtHz = 4kT/2.88 kOhm,
  the rppd alone; the model's old 4kT/(R3 + R_feed) used 3.23 kOhm, the feed as measured small signal
  with the varactor channels' series part). At a 5 uA probe the flicker adds 3.6 % (R1) and 10.7 %
  (R3 + feed) in amplitude at 1 kHz, 0.4 % and 1.1 % at 10 kHz: nothing in the jitter band.
- **dividers** (part 6c): the div rising edge's timing noise, node by node from the first cell's CML
  master (ap - an) through c2m (d1, d1b, ck1), cell 1 (ab, ck2), cell 2 (n2a, ck3) and cell 3 (mb, div).
  A transient of the MMD (modulus 26, 4.0625 GHz clipped sines, PFD load, 13 s) gives each node's
  crossing, slew SR and window t_w (10 % of its swing to the crossing); a .noise deck holds the node at
  the crossing with its own devices' gates at their transient values and reads S_i(f) and the current
  I = C SR. S_t = (S_i - S_w) t_w^2 / I^2 + S_w t_w / (I^2 f_div) (slow part one value over the window;
  white part sampled once per div edge, S_w = S_i at 100 MHz, where flicker is still falling, so high).
  Quasi-static; the approximations are in divider_noise's docstring.

## By hand at tt (93d7a86, build/jit/tt/spectra, 22 Dec 2026)
`VIOQUAD_CORNER=tt SIGNOFF_DIR=build/jit/tt/spectra benches/model_run.py spectra
/work/main/build/hand/m_tt/model.json`: parts 6, 6b, 6c run here; part 8 (run_model) on that run's figures
(kept code 5, DM 14, Icp 100.1 uA, t_lock 976 ps, reset 199.5 ps) with the spectra put in. Worst ratio 25.6,
pump curve 1, before and after. Not a model run of this commit: the other parts were not rerun.

| source | before (fs) | after (fs) |
|---|---|---|
| pump | 576.8 | 615.5 |
| R1 | 113.5 | 113.5 |
| R3 + feed | 65.9 | 69.8 |
| osc | 93.3 | 93.3 |
| div | 0 (excluded) | 97.7 |
| mash | 1024.8 | 1024.8 |
| total | 1187.0 | 1210.4 |

- Pump, cycle average: 47.0 / 15.7 / 7.0 / 5.42 pA/rtHz at 1 kHz / 10 kHz / 100 kHz / 1 MHz (5.42 is the
  old single figure), and a narrow peak of 35.8 pA/rtHz at 10.5 MHz (35.9 at 10.6 MHz at 200 points a decade), strongest in the DN and both states
  (113 pA/rtHz at 10 MHz against 18.8 at 1 MHz): the DN sink's gate loop (A3, R_Z and the sink gates) with 6-14 degrees of phase margin, found after this note (note "pump: the DN sink's gate loop has 6-14 degrees of phase margin (a 7-15 MHz noise peak)").
  Of the +38.7 fs, the flicker below 1 MHz gives +29.7 and the table above 1 MHz (the peak) +9.5. 20
  points a decade read the peak 2.6 dB low (jitter 614.3 against 615.5 fs).
- Dividers: L_div at div -126.3 / -136.2 / -144.6 / -148.6 / -149.4 dBc/Hz at 1 kHz / 10 kHz / 100 kHz /
  1 MHz / 10 MHz; c2m's d1 (10 V/ns, 102 uA) is the largest node (-150.9 at 1 MHz, -138.2 at 10 kHz), the
  others -158 to -168 at 1 MHz. A flat floor at the 1 MHz value would give 88.7 fs.
- plots/pn_sources_tt.png is this run (benches/plots.py pn build/jit/tt/spectra).

## What the model bench must rerun for these to stand
The whole `model` bench at every corner (signoff), which now runs parts 6, 6b and 6c itself (~15 s at tt
by hand, most of it the divider's transient) and prints jitter_pump_ps, jitter_r_ps, jitter_osc_ps,
jitter_div_ps, jitter_mash_ps and i_n_1m_pa_rthz beside jitter_ps; model.json keeps S_phi by source
(detail model s_phi_worst) for `plots.py pn`.

## Not counted
The PFD's own timing noise (part 6 holds UP and DN static). The divider spectrum is taken at modulus 26
for every ratio.
