# qdiv: the /2 loaded each drain with 25.2 fF

- **Failed:** input capacitance per drain 25.24 fF at 4.15 GHz, over the 25 fF budget
  (clock switches 12u, 24 fF coupling caps).
- **Cause:** each drain drives two clock gates (one per latch) through its coupling caps; the
  ~24 fF gate in series gave ~12.6 fF per latch.
- **Fix:** smaller clock switches (8u, ~16 fF gate) with larger coupling (47 fF), which also
  raised the swing at the gate: 22.6 fF per drain at tt, 21.7-22.8 fF over corners and drives.
- **Run:** `benches/checks/quad_check.py 4.15`, tt (figure cin_ff).
