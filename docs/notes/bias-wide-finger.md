# bias: single 80 um finger in the vmid buffer's output stage

- Failed: vmid sat at 0.581 V instead of 0.600 V (build/pump tbias deck, tt); the first-stage output o1 was at
  0.40 V where the mirror diode da sat at 0.695 V.
- Cause: XMO written as one sg13_lv_pmos finger of w=80u l=0.5u carries far less than 16 copies of the
  5u/0.5u load at the same Vsg in this PSP model; the buffer made up the loss with a 19 mV input offset.
- Fix: XMO as w=10u m=8 (and every wide device in bias and cp kept at <= 10 um a finger, using m=):
  vmid = 0.5993 V at tt (pump_check.py, bias_vmid_V).
