# From the behavioural loop to transistors (release 0.1, 2026-12-20)

Moved here from the README, which keeps the results; the runs are those of release 0.1.


The loop was closed on behavioural blocks first (benches/behavioural.cir: ideal PFD and pump, the
filter's ideal R and C, a phase-integrating oscillator, a counting divider), then on the bench's
own deck with blocks swapped for transistors (`benches/vioquad.py loop --ideal LIST`, stand-ins in
benches/fixtures/ideal.spice). Runs of 2026-12-20 at tt, band 17, 1.5 µs:

| deck | behavioural blocks | result |
|---|---|---|
| benches/behavioural.cir (`make behavioural`) | all | locked; 1.27 µs at 4.05 GHz and 200 MHz/V; 0.82 µs at the tt band's 4.067 GHz and 315 MHz/V; 0.39–1.39 µs as the reference's phase at release moves over a cycle |
| `--ideal pfd,cp,vco,mmd` | PFD, pump, oscillator, divider (bias, filter, /2 and lane buffers, calibration front end, MASH as built) | stopped unfinished after 45 CPU minutes (docs/notes/loop-ideal-oscillator-kink.md) |
| `--ideal vco,mmd` | oscillator, divider | stopped unfinished after 45 CPU minutes (same note) |
| `--ideal vco` | oscillator | first try stopped at 3 fs (same note); with the near-sine stand-in it ran 124 CPU minutes and was stopped unfinished to free the machine for the CI run |
| none (lock_a) | — | locked: 1.03 µs after release, 21 ps spread, −52 ppm, 33.6 mW |

