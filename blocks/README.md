# Vioquad blocks: ports and conventions

One leaf block a file, `blocks/NAME.spice`, holding `.subckt NAME` and nothing else but comments
(no `.include`, no models, no `.param` outside the subckt). Leaves instantiate kit devices
(`sg13_lv_nmos`, `sg13_lv_pmos`, `rppd`, `rhigh`, `cap_cmim`, ...) and kit standard cells
(`sg13g2_*`), never another leaf. Levels above the leaves (`vco`, `mmd`, `qdiv`, `qdiv_lane0`, `calfe`)
are files of their own in `blocks/levels/`, instantiate leaves only, and are `.include`d by decks
after the leaves' netlist; they are never listed as cells.

The reasons for each size stand in a short comment beside the device.

## Supplies and logic levels
- `vdd` is 1.2 V ± 5 %, `vss` is 0 V. Every block with active devices has `vdd vss` as its last
  two ports (the coil has none; blocks that need only one have that one).
- Logic inputs and outputs (`rst`, `hold`, `pd`, `en`, `dm*`, `cm*`, `p*`, `code*`, `trim*`, `div`,
  `ref`, `up`/`dn`, lane clocks) swing rail to rail, active high unless named `...b`.
- Buses are single ports, most significant bit first: `dm4 dm3 dm2 dm1 dm0`.

## Bias lines
`bias` makes four bias lines; each is the gate of a diode-connected `sg13_lv_nmos w=4u l=1u`
inside `bias` carrying the reference current `I_unit` = 20 µA at tt, 27 °C (it follows the beta
multiplier over corners). A consumer mirrors it with `sg13_lv_nmos l=1u`, `w = 4u·I/I_unit`
(or, for large tails, `m=` copies of the unit, or a shorter L with the current it gives at tt
stated beside it), and, where it needs a PMOS source, folds it through its own PMOS diode. Over the specification's supply and temperature the unit spreads 0.6–1.6 `I_unit` (11.7 µA at ss
silicon, slow passives, −40 °C, 1.14 V; 32.6 µA at ff, fast passives, 125 °C, 1.26 V; note "mmd: the divider stopped at ss
silicon, -40 C, 1.14 V on the bias block's line"): a consumer that needs a least current sizes its mirror for the low end, as
the divider's CML cells do. In a block's own test bench the line is made by an ideal 20 µA
source into the same diode.

| line | consumers |
|---|---|
| `ib_cp` | `cp` (buffer, bleed), `pfd` none |
| `ib_cml` | `mmd_cml23`, `mmd_c2m`, `cml_latch`, `c2c` |
| `ib_hdr` | `vco_header` (its amplifier), `vco_gbias` |
| `ib_cal` | `cal_buf`, `peak_det`, `cal_amp`, `cal_pga`, `cal_dac`, `comparator` |
`vmid` is vdd/2, buffered, from `bias`: the pump's idle and hold level.

## Leaf ports
| leaf | `.subckt` line |
|---|---|
| bias | `bias vdd vss pd ib_cp ib_cml ib_hdr ib_cal vmid` |
| pfd | `pfd ref div rst up upb dn dnb vdd vss` |
| cp | `cp up upb dn dnb ib trim1 trim0 hold vmid vctrl vdd vss` |
| lpf | `lpf vctrl vtune vss` |
| coil | `coil la lb ct` (param `qcoil`; halves coupled k 0.3) |
| vco_core | `vco_core la lb ct dm4 dm3 dm2 dm1 dm0 cm4 cm3 cm2 cm1 cm0 vg vss` (class-D: a tailless pair, gates AC-coupled and biased on vg) |
| vco_gbias | `vco_gbias ib vdd rdy vg vss` (the pair's gate bias from ib_hdr, not vddo: R-2; its filter bypassed while rdy is low) |
| varactor | `varactor la lb vtune vdd vss` (three slices; vdd feeds the slices' gate-bias ladder) |
| vco_header | `vco_header vdd ib_hdr en ct rdy vss` (en from the sequencer; rdy: vddo ready, RP-1) |
| mmd_cml23 | `mmd_cml23 inp inn p0 modin outp outn modout ib vdd vss` |
| mmd_c2m | `mmd_c2m inp inn out ib vdd vss` |
| mmd_cell23 | `mmd_cell23 ck p modin out modout vdd vss` |
| mmd_platch | `mmd_platch p3 p2 p1 p0 ck1 m1 m2 div pl3 pl2 pl1 pl0 vdd vss` (p latched on chain edges, DR-11) |
| cml_latch | `cml_latch ck ckb d db q qb ib vdd vss` |
| c2c | `c2c inp inn out ib vdd vss` |
| cal_buf | `cal_buf la lb en vb ib vdd vss` |
| peak_det | `peak_det vb en vpk ib vdd vss` |
| cal_amp | `cal_amp vpk en vpd ib vdd vss` (release 0.1's gain stage; no longer in the calfe level) |
| cal_pga | `cal_pga vpk en g1 g0 vpd ib vdd vss` (gain stage with a 2-bit gain select, RP-3; in the calfe level, g1 g0 from the logic's cal_gain) |
| comparator | `comparator vpd vdac clk trip vdd vss` |
| cal_dac | `cal_dac code5 code4 code3 code2 code1 code0 en vdac ib vdd vss` |

## Levels
| level | `.subckt` line |
|---|---|
| vco | `vco la lb ct vtune dm4 dm3 dm2 dm1 dm0 cm4 cm3 cm2 cm1 cm0 ib_hdr en rdy vdd vss` (core, gate bias, varactor, header; the coil stays outside) |
| mmd | `mmd inp inn p3 p2 p1 p0 restart div ib vdd vss` (`div` is the last cell's mod-out; restart high holds the chain, R-10) |
| qdiv | `qdiv inp inn ib l0i l0q l0ib l0qb l1i ... l3qb vdd vss` (CML /2 and 16 `c2c`) |
| calfe | `calfe la lb en clk g1 g0 code5 ... code0 trip ib vdd vss` (cal_buf and `calfe_back`) |
| calfe_back | `calfe_back vb en clk g1 g0 code5 ... code0 trip ib vdd vss` (the stages behind the buffer, left out of the loop deck) |
| qdiv_lane0 | `qdiv_lane0 inp inn ib l0i l0q l0ib l0qb mq mqb sq sqb vdd vss` (the /2 with lane 0's four buffers: the loop deck's, RP-4) |
| pll | not shipped as a netlist: the loop bench's deck (`loop_deck` in `benches/vioquad.py`) wires the loop's blocks, their bias lines, codes and loads, with lanes 1-3's buffers as their measured input load and the MASH and divider control in d_cosim; the rest of the logic is not in it |
