# cal: what resolution the calibration's search needs on the measured A_H2

Analysis of the CI run of 324b9bc (the model bench's F2 sweeps at the three corners, model.json;
Python on the saved records, no simulation, 2026-12-22). It sets the target for the front end's gain
and pedestal (release 0.2 close-out, part 3; design review R3-4) before any circuit changes.

## The search as the specification gives it

The DAC starts above any detector output; at each DAC level every CM code is swept 0 to 31; if nothing
trips the DAC drops one LSB; the first code to trip is kept. So the kept code is the lowest code whose
vpd exceeds the highest DAC level below the largest vpd. Referred to A_H2 (vpd is monotonic in A_H2
over the sweep's range), the search keeps the lowest code with A_H2 above a level that lies somewhere
within one LSB below the peak, where in that LSB depends on the DAC's levels against vpd (its offset).

## The largest LSB that always keeps a good code

For each corner, the search was run on the sweep's own A_H2 per code with the LSB (in mV of A_H2) from
0.05 to 3 mV and the DAC's offset at 100 phases within an LSB; a kept code is good when its L(1 MHz)
is within 1 dB of the sweep's lowest (the row cal_accuracy).

| corner | A_H2 over the codes, mV | codes within 1 dB of the lowest L(1 MHz) | largest LSB, mV of A_H2 | today's LSB, mV of A_H2 |
|---|---|---|---|---|
| tt | 75.23-76.93 | 6-31 | 0.80 | 1.72 (7.95 mV of vpd at 4.6 mV/mV) |
| ss_hot | 47.54-50.68 | 0-31 | any | 5.7 (7.40 mV of vpd at 1.3 mV/mV) |
| ff_cold | 102.08-105.47 | 12-14, 16-21, 24-31 | none | 4.5 (8.67 mV of vpd at 4.4 mV/mV, gain 2) |

- tt needs about 2.2 times today's resolution: the low codes 0-5 are up to 1.7 dB worse and lie on
  A_H2's rising flank, 0.8-1.4 mV below the peak.
- ss_hot keeps a good code whatever the LSB: L(1 MHz) spans 0.89 dB over all 32 codes.
- ff_cold has no LSB that always works. A_H2 is flat within 0.04 mV over codes 20-24 (105.43-105.47
  mV), while codes 22 and 23 lie 1.07 dB above the lowest L(1 MHz) (-121.59 against -122.66 at code
  26) and codes 20, 21 and 24 do not: where the level falls between 105.447 (code 21) and 105.454 (code
  22), code 22 is kept. L(1 MHz) at ff_cold moves 0.3-0.6 dB from code to code (its white part alone
  -122.48 to -123.41 over codes 12-31, its flicker part 0.7-1.4 dB), and the lowest, code 26, lies
  0.5 dB below its neighbours: the figure the row judges against carries the sweep's code-to-code
  scatter, which is of the size of the row's 1 dB at ff_cold.

## The review's criterion

R3-4 asks for the DAC's LSB to be at most 1/3 of the vpd drop from the peak to a code 1 dB worse in
L(100 kHz). In A_H2: tt 0.947 mV (so an LSB of 0.32 mV of A_H2, 5.4 times today's), ss_hot 1.574 mV
(0.52 mV, 11 times), ff_cold 0.000 mV: code 22's A_H2 is within 0.02 mV of the peak while its
L(100 kHz) is 2.5 dB above the lowest. At ff_cold the criterion cannot be met by any front end on this
observable; it needs a sweep whose L per code is steadier than the 1 dB it is judged on.

## The sweep's repeatability at ff_cold (by hand, build/hand/f2rep/dv5, 2026-12-22)

The F2 sweep at ff_cold rerun on the CI run's header and cells with the flicker steps at 5 mV instead
of 10 (FL_DV; the note "The slow sources' K in the F2 sweep" had found 5 and 10 mV within 1-3 % at
tt): the white part is the same to the digit, and L(1 MHz) moves by -0.39 to +0.77 dB per code (rms
0.44 dB over the 32 codes): code 22 goes from -121.59 to -121.98 dBc/Hz, 23 from -121.59 to -120.82,
15 from -121.09 to -120.62; the lowest stays at code 26 (-122.66 / -122.64). So at ff_cold the flicker
part of L(1 MHz) per code, through the slow sources' K read by 10 mV steps over 190 ns, carries about
+-0.4 dB of scatter, and whether codes 22 and 23 lie more than 1 dB above the lowest is inside it.

The same sweep with the flicker steps read over 8 ns a code instead of 2 (T3_READ; runs of 382 ns
instead of 190; build/hand/f2rep/r8_*): 10 against 5 mV steps now differ by 0.24 dB rms (0.65 at most)
instead of 0.44 (0.86), and the 8 ns read at 10 mV lies 0.18 dB rms from the CI run's 2 ns read. With
the 8 ns read at 10 mV every code from 16 to 31 lies within 1 dB of the lowest (-122.56 at code 28;
codes 22 and 23 at -121.96 and -121.64), so the figure the row judges against at ff_cold is steadier and
its lowest code moves to 28. Not adopted in this landing: it changes the model bench's figures at every
corner (five flicker runs of 382 ns instead of 190, about +5 min a corner), to be taken with the
calibration's redesign.

## What follows

1. The K reading first: the scatter comes from the flicker steps' K, not the white part; the 8 ns read
   halves it at ff_cold (above) for about 5 min more of the model bench a corner.
2. At tt the front end needs about 2.2 times today's resolution (LSB at most 0.8 mV of A_H2), with a
   margin 3 times; at the picked gain (x6, vpd 431-439 mV) that is an LSB of about 2.5 mV of vpd, or a
   pedestal-subtracted gain stage with the DAC as it is.
