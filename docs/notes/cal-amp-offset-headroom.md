# cal_amp: 0.12 V pedestal and half the intended gain

- **Failed:** the first gain stage (degenerated PMOS pair, resistor tail, NMOS mirror subtracting the
  vpk side at vpd) gave vpd = 0.12 V at vpk = vref and a slope of ~1 instead of 2, compressing above
  vpd ~ 0.5 V.
- **Cause:** (1) the output mirror xnb sat in its triode knee and xpb (drain at vpd) drew ~2 uA more
  than xpa (drain at the 0.45 V diode): a systematic offset; (2) with vref = 0.15 V the pair's sources
  sat at ~0.75 V, so xpb left saturation as vpd rose, and the resistor tail lost current as the
  inputs rose; the pair's 1/gm (~10 kOhm) also dominated the 12 kOhm degeneration.
- **Fix:** peak_det's bias raised so vref = vpk0 = 0.30 V; a PMOS current tail (30 uA from ib_cal);
  Rd 3 kOhm and Rout set against the measured 1/gm; xnb 12 % wider than xna to cancel the ~2 uA.
  Now the linear part of the curve crosses zero within 10 mV of vref.
- **Run:** build/cal/scratch amp1 (by-hand .dc of cal_amp, vpk 0.1-0.7 V, tt).
