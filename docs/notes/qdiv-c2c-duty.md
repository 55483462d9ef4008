# qdiv: single-ended c2c gave 39-43 % duty

- **Failed:** c2c as an AC-coupled self-biased inverter on inp plus a driver: duty at the lane
  loads 38.9 % (first sizes), 42.6 % (larger stages), all 16 outputs alike.
- **Cause:** (1) the latch outputs' common mode ripples at f_vco (the half-sine clock makes the
  tail current dip at every clock crossing), and a single-ended detector reads that ripple as
  a shift of opposite sign on its rising and falling edges; (2) the first inverter saw only
  ~0.3 V at 2 GHz and never drove the driver rail to rail, so the driver's trip point set the
  duty.
- **Fix:** a resistor-loaded NMOS pair on inp-inn in front (sheds most of the common mode and
  gives ~0.55 V single-ended), 45 fF coupling into the self-biased inverter, driver 5u/10.5u:
  duty 50.6 % at tt, 49.7-51.8 % over 3.7-4.5 GHz, both drives and all three corners
  (final latch).
- **Run:** `benches/checks/quad_check.py 4.15 3.7 4.5`, tt.
