# The slow sources' K in the F2 sweep: step size and frequency reader (2026-12-21)

The F2 sweep reads each slow source's K = df0/dv (one pair device's gate, vg, vt, vddo) per CM code
from one stepped run a source against one shared unstepped run of the same schedule (benches/f2sweep.py,
flicker_steps). Before the sweep was built on it, the step and the reader were tried by hand at tt on
five codes (0, 8, 16, 24, 31, vtune 0.6 V, DM 16; 3 ns settling and a 2 ns read window a code, as the
sweep runs them), with steps of 5, 10 and 20 mV (build/fl/k_{c,a,b}_tt, build/fl/kfit.py).

## The failure
With f read from the first and last rising crossing of the window (the reader of passes 1 and 2), K
scattered from code to code by far more than the step sizes' disagreement: at 10 mV, the pair gate's
K read −81.6 MHz/V at code 16 against −72.5 at 20 mV and −72.3 at 5 mV, and K_vddo 29.5 MHz/V at code 8
against 20-21 at its neighbours. The two runs' crossings carry an interpolation error of a few
hundredths of a ps that the end points take whole: ~0.1 MHz of f over 2 ns, a tenth of the step's
0.3-2 MHz.

## The fix
f from a least-squares line through all rising and, separately, all falling crossings of the window
(freq_lsq, the two slopes averaged). K in MHz/V, codes 0 / 8 / 16 / 24 / 31:

| source | 5 mV | 10 mV | 20 mV |
|---|---|---|---|
| g1 (one gate) | −99.7 −88.9 −77.3 −65.8 −53.0 | −98.4 −88.0 −78.5 −63.0 −51.4 | −95.1 −86.9 −74.3 −59.7 −47.4 |
| vg (both gates) | −199.7 −179.0 −160.2 −129.4 −106.5 | −195.3 −178.4 −154.1 −126.4 −104.7 | −188.3 −173.3 −149.1 −119.9 −98.1 |
| vt (tail gate) | 212.4 169.8 102.0 21.1 −34.4 | 221.5 176.7 103.9 24.3 −35.6 | 231.5 180.1 106.9 27.4 −24.7 |
| vddo | 20.5 22.1 19.4 18.9 21.7 | 18.5 21.7 19.7 20.7 20.7 | 18.7 20.1 21.9 19.4 18.2 |

5 and 10 mV agree within 1-3 % (vddo within ~2 MHz/V); at 20 mV the gates read 3-5 % low and vt up to
9 % high (the second-order term of a 20 mV step on a 9 mA tail). The sweep steps by 10 mV. K_vddo is
the least precise (±2 MHz/V on ~20), and its term, with the header's 1.7-2.8 nV/rtHz at 1 MHz, lies
near −150 dBc/Hz, far below the others.

## What it shows of this core
The tail's gate K falls from +220 MHz/V at code 0 through zero near code 27 and the pair's gates' K
shrinks toward the high codes: the slow sources' upconversion depends on the CM code, which is what
the F2 calibration is meant to use. Where its minimum lies is read per code in the sweep with the
sources' spectra (the model bench's table).

## A check from the CI run of 1381908
By symmetry one gate's K is half of both gates' (vg) K; the two are read in separate stepped runs. At
the kept codes: −58.9 against −119.6 MHz/V (tt), −31.6 against −62.6 (ss_hot), −59.6 against −126.1
(ff_cold): ratios 0.49, 0.50, 0.47.
