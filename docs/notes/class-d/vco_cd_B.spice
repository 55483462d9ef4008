* vco level, class-D design B: core (AC-coupled gates) + its gate bias + varactor + header.
.subckt vco la lb ct vtune dm4 dm3 dm2 dm1 dm0 cm4 cm3 cm2 cm1 cm0 ib_hdr en rdy vdd vss
XCORE la lb ct dm4 dm3 dm2 dm1 dm0 cm4 cm3 cm2 cm1 cm0 vg vt vss vco_core
* the pair's gate bias vg from the ib_hdr line
XGB ib_hdr vdd vg vt vss vco_gbias
XVAR la lb vtune vdd vss varactor
XHDR vdd ib_hdr en ct rdy vss vco_header
.ends vco
