# vco header: noise on ct at 1 MHz against the third of the oscillator's own

- **Since (2026-12-21):** on the tail-biased core of commit ccae18c (gate and tail bias from vco_gbias)
  the oscillator moves far less with vddo, and the same header noise costs far less phase noise.
  Final header (commit 3f7c64d: clamp's shunt off, 50 ohm zero on the pass gate's capacitor),
  `benches/header.py` on HEAD's core, gate bias, varactor and coil (build/header/fin_*, 3-3.5 min a corner):

  | corner | vn on ct, nV/√Hz | kvddo, MHz/V | kpush DC / 1 MHz, MHz/V | pn_hdr 1 MHz, dBc/Hz | t_ready, µs | power, mW |
  |---|---|---|---|---|---|---|
  | tt | 2.02 | −92 | −76 / −11 | −137.6 | 2.40 | 1.74 |
  | ss_hot | 2.81 | +37 | −48 / +5 | −142.6 | 2.74 | 1.55 |
  | ff_cold | 1.62 | −543 | −271 / −71 | −124.1 | 2.00 | 2.00 |
  | ff silicon, 125 °C | 2.57 | −669 | −325 / −95 | −118.3 | 2.10 | 2.06 |

  Only ff silicon at 125 °C stays above −120 dBc/Hz (the core's vddo sensitivity there). With a 1:1
  clamp mirror (shunt half on) that corner gave 3.79 nV/√Hz, −114.9 dBc/Hz (build/header/new_ff125).
  The rest of this note is the first core (gates on the drains, commit 4a257f0), where the target was
  missed everywhere.
- **Target** (design review R-3; architecture, `vco_header`): the header's phase noise at 1 MHz at most
  a third of the oscillator's own (about −115 to −120 dBc/Hz), so −120 to −125 dBc/Hz; with the core's
  −850 to −930 MHz/V on vddo that is 0.9–1.6 nV/√Hz on ct.
- **Reached:** 1.95 nV/√Hz at tt, −118.5 dBc/Hz from the header alone. Release 0.1's header gave
  22.6 nV/√Hz (−97 dBc/Hz): the filtered reference took the divider's noise out; what is left is the
  regulator's amplifier. `benches/header.py` on the core, varactor and coil of commit 4a257f0 with the
  final header (build/header/final_*, 2026-12-21, 2.5–3 min a corner):

  | corner | vn on ct, nV/√Hz | kvddo, MHz/V | pn_hdr at 1 MHz, dBc/Hz | power, mW |
  |---|---|---|---|---|
  | tt | 1.95 | −859 | −118.5 | 1.76 |
  | ss_hot | 2.59 | −457 | −121.5 | 1.56 |
  | ff_cold | 1.63 | −1006 | −118.7 | 2.07 |
  | ff silicon, 125 °C | 3.32 | −938 | −113.2 | 2.57 |

  At ff, 125 °C the clamp's shunt (docs/notes/vco-header-start-spike.md) rests half on and adds its
  pair's noise.
- **Attempts** (all `.noise` of v(ct) at 1 MHz, the header with the core as its measured load,
  11.2 mA at 0.52 V, slope 44 mS; tt; build/header/dev, 2026-12-20):
  1. NMOS source follower as the pass device, its gate on a large quiet capacitor set by a slow loop
     (the follower's own noise, ~0.3 nV/√Hz, would be the floor): the kit has no low-threshold NMOS,
     and with the body at vss the gate needs 1.04 V (tt), 1.035 V (ss, 125 °C), 1.134 V (ss, −40 °C)
     for 11 mA at 0.52 V with 2000 µm (build/header/load, `fol.py`): no room under a 1.14 V supply.
  2. PMOS pass, OTA with a 0.4 mA tail, pair 100u/0.5u: 8.2 nV/√Hz; the pair and mirror in strong
     inversion, thermal and flicker alike.
  3. 1.0 mA, pair 2000u/0.5u, mirror 64u/2u, 100 pF on the pass gate: 2.47 nV/√Hz.
  4. 1.2 mA, pair sweep: 2400/0.8 2.62, 2400/0.4 2.22, 3600/0.3 2.04, 4800/0.25 1.97, 4800/0.3
     1.95, 3600/0.2 2.16 nV/√Hz. At 2400/0.4 the shares were the pair's channel thermal noise
     (~1.0 nV each), its flicker (~0.75) and gate-current noise (~0.6), the mirror (~0.6 each).
     Mirrors 32u/2u and 64u/4u are quieter at tt (1.99, 1.92) but leave the pair in triode at ss_hot.
- **Cause:** a regulator whose loop holds ct at 1 MHz puts its amplifier's input noise on ct one to
  one; scaling the measured 1.95 nV/√Hz at 1.2 mA as 1/√I asks ~4.6 mA of tail for 1 nV/√Hz
  (computed). A loop slow enough to filter its amplifier at 1 MHz cannot hold ct when the core's current moves (6 → 11 mA at tt as it
  starts, 21 → 13 mA at ff, 125 °C), and the follower that would hold it has no headroom (1).
- **What would close it:** a core with less supply sensitivity (the class-D core's swing set by vddo
  alone is the premise; today's current-limited core moves 860–1010 MHz/V at tt and ff_cold), or ~4.6 mA in the amplifier
  (≈ +4 mW, computed: the FOM loses about what the phase noise gains). At 1.2 mA the header's own supply
  current costs 1.76 mW at tt beside the oscillator's 15.0 mW (both in that run).
