# pump: UP/DN mismatch over the control window

- Failed: first cut (L = 1 um sources, wide switches) gave Iup - Idn of +3 %, -6 %, -11 % at vctrl 0.3, 0.6, 0.9 V
  (benches/checks/pump_check.py, pump_dc, tt).
- Cause: the kit's lv NMOS gains about 2.5 % of current per 100 mV of VDS even at L = 4-8 um (PSP output
  conductance), and the DN sink's VDS follows vctrl (0.24-0.44 V); the PMOS source loses ~2.5 % at the top.
- Fix so far: L = 2 um PMOS / 8 um NMOS, narrow steering switches that cascode the sources over half the
  window, MPD's VDS matched to MR's by a 7.1 kOhm drop, MND 1.1 % wide to centre: +3.7 %, -0.8 %, -3.7 % (tt).
- Still open: <= 2 % needs a replica branch plus a rail-to-rail amplifier setting the DN gate (about 12 more
  devices than the 35 budget); ss_hot reaches -7.8 % at 0.9 V.
