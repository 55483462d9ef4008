# vco layout: la and lb carry ~255 fF of wiring; the top band loses 34-37 MHz, the bottom band none

**Drawn.** layout/vco_core.py: the pair's two devices in five segments of 25 fingers each, interdigitated
with a dummy at each end; la's drain bus above the row and lb's below it, the gate capacitors in the
corners they turn to; the DM and CM bits one row each, the two capacitors of a bit mirrored about the
centre line with their switch on it; la's and lb's spines on TopMetal1 at the outer edges; the controls
down the centre on Metal3. drc, lvs and pex pass with the kit's decks (signoff run signoff/vco_core.toml,
2026-12-23, build/signoff/vco_core: 69 devices, 15 ports, 56 434 um2).

**Failure.** The first floorplan drew DM 4's capacitors as one 99.2 um piece a side, which set the spines
136 um off the centre line. Magic's extraction then gave la 302 fF and lb 308 fF of wiring, 260 fF of it to
vss (build/signoff/lay_core, first pex).

**Cause.** TopMetal1's edges over the substrate. Magic's node record for la (flat.ext) holds 9 400 um2 of
TopMetal1 with 3 650 um of edge, at 5.6 aF/um2 and 37 aF/um (the kit's extraction rules). That is
~53 fF of area and ~137 fF of edges: the runs from the smaller bits' top plates out to a distant spine,
the spines and the drain buses.

**Fix.** DM 4's and CM 4's capacitors are drawn in two halves (m=2 in blocks/vco_core.spice; the same
capacitance, and the kit's model adds its 55 mOhm a half in parallel), so the widest row is 49.6 um a side.
The spines now sit at 86 um and carry TopMetal2 only where the coil lands. la then has 253 fF and lb
261 fF of wiring (202 / 200 fF to vss).

In la's record:

| layer | area (um2) | edge (um) | share of la's pex |
|---|---|---|---|
| TopMetal1 | 7 525 | 2 731 | ~144 fF |
| Metal1 (the pair's drain strips) | | 584 | ~23 fF |
| Metal5 (XCB's bottom plate) | 1 518 | | ~18 fF |
| TopMetal2 | 1 447 | 388 | ~17 fF |

The bank's bottom plates carry their own Metal5 to the substrate (na4 36, nb4 34, nc4 46 fF), which the
MIM model leaves out.

**What it does to the tank.** The tank bench, on the schematic and on the merged extraction
(build/tank/ci_* and build/signoff/vco_core/spec/tank/*, 2026-12-23; MHz):

| corner | DM 31 at 0.3 V, schematic / drawn | DM 0 at 0.9 V, schematic / drawn | cover, schematic / drawn |
|---|---|---|---|
| tt | 3650.1 / 3653.3 | 4492.7 / 4457.4 | 342.7 / 307.4 |
| ss_hot | 3539.6 / 3540.1 | 4411.4 / 4374.2 | 261.4 / 224.2 |
| ff_cold | 3763.4 / 3768.3 | 4575.1 / 4541.5 | 236.6 / 231.7 |

- **The bottom band does not move.** Every bit is on there, and the wiring's ~200 fF a drain is about offset
  by the devices' own figures. The schematic's pre_layout = 1 gives the pair 302 fF of drain against 245 fF
  from its drawn diffusion, 57 fF a device (note "pex: Magic's one-finger devices read 0.8 fF a finger
  more drain capacitance in the kit's model"). The rest of the offset was not separated.
- **The top band loses 34-37 MHz.** With every bit off, the bits' bottom plates now carry their own
  Metal5 to the substrate, which raises each bit's off-state capacitance.
- Row drawn_cover holds at every corner.
- **The single-ended share** may matter more than either. 200 fF a drain to vss on a C_se of ~1.75 pF
  moves F_CM against 2 f0; the F2 sweep on the drawn core has to measure that (release 0.3's vioquad run).

**Left.** The top plates' runs on TopMetal1 could be shortened further by putting each bit's capacitors
against the spine and bringing the bottom plates in on Metal5. That trades la's parasitic for the
bottom plates' (the off state of each bit), and it has not been measured.
