* vco level: core + its gate bias + varactor + header (the coil stays outside, instantiated by decks).
.subckt vco la lb ct vtune dm4 dm3 dm2 dm1 dm0 cm4 cm3 cm2 cm1 cm0 ib_hdr en rdy vdd vss
XCORE la lb ct dm4 dm3 dm2 dm1 dm0 cm4 cm3 cm2 cm1 cm0 vg vss vco_core
* the pair's gate bias vg from the ib_hdr line (not from vddo), filtered once rdy is high
XGB ib_hdr vdd rdy vg vss vco_gbias
* the varactor takes vdd for its slices' gate-bias ladder
XVAR la lb vtune vdd vss varactor
* en high enables the header; rdy: vddo within 5 % of its target and the reference filter settled
XHDR vdd ib_hdr en ct rdy vss vco_header
.ends vco
