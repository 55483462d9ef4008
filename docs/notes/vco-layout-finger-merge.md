# pex: Magic's one-finger devices read 0.8 fF a finger more drain capacitance in the kit's model

**Failure.** The first sign-off run of the drawn core (build/signoff/vco_core, 2026-12-23) simulated
Magic's netlist as extracted, with every finger a device of its own: 419 MOSFETs against the schematic's
42. Two things went wrong:
- the tank bench took 140-150 s a point against ~25 s on the schematic, so tt and ff_cold timed out at
  8 minutes;
- ss_hot read its top band at 4142.1 MHz, with cover -7.9 MHz. The schematic reads 4411.4 there.

**Cause.** The kit's sg13_lv_nmos scales part of its capacitance by the finger count, not by the width. Its
parameter file sets the outer fringe cfrw = 2e-16 / ng, and its model file says that "if as is given
externally, no adjustment for ng is done! -> must be done in the extractor". One finger made a device of
its own carries the whole of that term. Measured by hand (build/lay/acc/pair2.cir, ss_hot, drain at 0.5 V,
gate 0.52 V, C_dd at 4 GHz), the pair's 500 um device drawn these ways:

| the pair's device drawn as | C_dd |
|---|---|
| one device, ng = 125, Magic's totals of ad / as / pd / ps | 245 fF |
| 125 devices of one finger with the same totals | 345 fF |
| one device, ng = 125, ad / as computed, pre_layout = 0 | 242 fF |
| the schematic's line (ng = 125, pre_layout = 1) | 302 fF |

The 100 fF a device (0.8 fF a finger) is in the model, not in the layout. Perimeter hardly moves it: with
pd = ps = 0 the two cases read 343 and 243 fF. On the whole core, the differential capacitance with every
DM bit on reads 2.497 pF on Magic's netlist and 2.292 pF merged (build/lay/acc/ac_*.cir).

**Fix.** layout/pex_merge.py merges fingers that share drain and source (either order), gate, bulk,
length and finger width into one device of ng fingers. w, ng, ad, as, pd and ps add; a finger written
source first has its ad / as and pd / ps turned with it; every capacitor and wire of Magic's netlist is
kept. `make layout` runs it on `signoff extract`'s netlist (layout/extract.toml: a configuration with no
netlist of the project's, so that Magic's is written), and signoff/vco_core.toml names the result as
vco_core's `extracted`. signoff checks that this netlist matches the schematic and holds at least half of
Magic's capacitance (it holds all of it).

**Result.** 33 devices. A point takes 20-22 s. At ss_hot the cover is 224.2 MHz, with DM 0 at 0.9 V at
4374.2 MHz, 37 MHz under the schematic (build/lay/tank_merged_ss, and signoff's own run of the
configuration: drawn_cover 224.2 / 307.4 MHz over the corners). A device whose source area Magic gave to
another (the f0 shares XVA / XVB: Magic puts cm_j's diffusion on one finger) keeps its 0 as 1e-6 um2.
With a 0, the kit's model would compute ad, as, pd and ps from w and ng instead.
