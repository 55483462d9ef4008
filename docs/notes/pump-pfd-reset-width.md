# pfd: reset pulse longer than 250 ps

- Failed: a NAND + NOR2B reset with a 24 fF MIM delay cap gave 600 ps of overlap (both up and dn high); with
  no cap still 440 ps (build/pump tpfd deck, tt, 8-20 fF loads).
- Cause: sg13g2_dfrbpq_1's RESET_B-to-Q is >= 220 ps by itself (liberty typ 1.2 V, 1 fF, fastest slew), so no
  delay element is needed and the two-stage NAND/NOR2B detector only adds to it.
- Fix: one a21oi_1 (RESET_B = !(up & dn | rst)), no added delay: 364 ps tt, 514 ps ss_hot, 266 ps ff_cold
  (pump_check.py, pfd_reset_s, PFD driving the cp). No dead zone; above the 150-250 ps target at every corner.
- Still open: a shorter pulse needs faster flops than the kit's (custom TSPC cells), outside "kit flip-flops".
