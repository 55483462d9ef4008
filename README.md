# Vioquad

Vioquad is clock IP for a network switch chip on IHP SG13G2 at 1.2 V ± 5 %, −40 to 125 °C: a
4.00–4.15 GHz fractional-N charge-pump PLL from a 156.25 MHz reference, whose NMOS LC oscillator
has a 5-bit common-mode bank meant to hold its common-mode resonance at 2·f0 by an automatic
calibration, and whose quadrature divide-by-2 gives four phases at 2.000–2.075 GHz to each of the
four lanes of a half-rate serial-link macro. This is release 0.1: the whole loop on first-cut
transistors, with the MASH in SystemVerilog in the loop, locked in integer mode at N = 26
(4.0625 GHz) at the typical corner.

```
 refclk 156.25 MHz                                          coil (pi model, Q 10-12, not drawn)
   |    +-----+ up  +-------+ vctrl +-----+ vtune  +------------------------------+   |
   +--->| PFD |---->|  CP   |------>| LPF |------->| VCO: pair, DM bank, CM bank, |<--+
   +--->|     |---->| +UGB  |       +-----+        | DM-only varactor, header     |
   |div +-----+ dn  | bleed |                      +--+-----------+-----------+---+
   |                +-------+                AC couple|  | tank p/n  |CM node    |
   |    +--------------------+  p[3:0]  +---------v--+-+   +-----v---+  +----v-----------------+
   +----| MMD 4x(2/3) 16..31 |<---------| MASH 1-1-1  |   | CML /2  |  | cal FE: CS buffer, pk |
        | CML cell 1, latches|  (div    | + N_int     |   | I/Q     |  | det, gain, StrongARM, |
        | p latched inside   |  clock)  +-------------+   +--+------+  | 6-bit I-DAC (off)     |
        +--------------------+   rtl/, d_cosim               |16 c2c    +-----------------------+
   bias: beta multiplier -> ib_cp, ib_cml, ib_hdr, ib_cal, vmid   v 4 lanes x 4 phases
```

## Results

RESULTS_TABLE

Only the last line of `signoff run signoff/vioquad.toml`, SIGNOFF PASS, is a sign-off. Release 0.1
ends SIGNOFF OPEN: every row not met or not built yet is listed, with its reason, in
`signoff/pending`, which CI prints.

## Two commands

```
make lock     # sets up .venv, runs the whole transistor loop at tt, draws plots/lock_tt.png
make test     # sets up .venv, runs pytest and `signoff run signoff/vioquad.toml`
```

Both set up everything on a fresh machine of this project's kind (`make setup`: a Python venv with
the pinned packages of `requirements.txt`). The project needs these tools on the machine:
`signoff` (the project's sign-off command: only SIGNOFF PASS is signed off), ngspice 45 with its
XSPICE code models and `ivlng` (d_cosim under Icarus), Icarus Verilog 13 (the `iverilog` beside
ngspice), Yosys (one RTL test synthesises the MASH), and the IHP SG13G2 kit under `$PDK_ROOT`.
`.ci/run` installs the Debian packages it uses and runs `make test`.

Other targets: `make tuning` (the tuning bench at tt and its plot), `make behavioural` (the loop on
ideal blocks, plots/lock_behavioural.png), `make time100` (100 ns of the whole deck, timed).

## Simulation cost

SIM_COST

## Layout of the repository

| folder | what |
|---|---|
| `blocks/` | one leaf block a file, hand-written SPICE, ports and conventions in `blocks/README.md`; `blocks/levels/` the levels above (vco, mmd, qdiv, calfe) |
| `rtl/` | `mash111.sv`, `mmd_ctrl.sv`, `loop_digital.sv` (the d_cosim top), `build.sh` |
| `benches/` | `vioquad.py` (benches `tuning` and `loop`), `tuning.py`, `behavioural.cir`/`.py`, `spice.py`, fixtures; `benches/checks/` design checks of single blocks (not sign-off benches) |
| `measure/` | edge times, frequency, phase error, lock judgement; tested in `tests/` |
| `signoff/` | `vioquad.toml` (cells, benches, own rows), the locked `vioquad.limits.toml`, `pending` |
| `docs/` | `review.md` (design-review findings and what shows each), `notes/` (design failures, cause and fix) |
| `plots/` | tuning curves, lock transients |
