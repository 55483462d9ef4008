* vco level, class-D design A: core (gates tied to the drains, no gate bias leaf) + varactor + header.
.subckt vco la lb ct vtune dm4 dm3 dm2 dm1 dm0 cm4 cm3 cm2 cm1 cm0 ib_hdr en rdy vdd vss
XCORE la lb ct dm4 dm3 dm2 dm1 dm0 cm4 cm3 cm2 cm1 cm0 vss vco_core
XVAR la lb vtune vdd vss varactor
XHDR vdd ib_hdr en ct rdy vss vco_header
.ends vco
