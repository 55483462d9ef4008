# vco: rfmode=1 varactor would not load

- What failed: "Unknown model type pspnqs103va ... Unable to find definition of model
  xv:sg13g2_lv_nmos_psp_rf" (build/vco/char/char.cir, tt).
- Cause: the kit's rfmode=1 MOS models use PSP's NQS build, psp103_nqs.osdi. benches/spice.py's
  .spiceinit loads psp103.osdi, r3_cmc.osdi and mosvar.osdi only.
- Fix: the tuning decks load it themselves (`pre_osdi .../psp103_nqs.osdi` in .control). The lead should
  add it to spice.py's SPICEINIT and to signoff's start-up file, so that every deck holding the varactor
  (the loop deck too) loads it. A second load of the same file, if signoff already does one, has not been
  tried.
