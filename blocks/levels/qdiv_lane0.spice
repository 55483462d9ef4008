* qdiv_lane0: the quadrature divide-by-2 with lane 0's four buffers only (the loop deck's /2).
* The same two latches as the qdiv level; the latch outputs (mq mqb sq sqb) are ports, so the loop
* deck hangs on them the input load of the other twelve lane buffers, which its bench measures on
* one c2c at the corner (architecture, "Verification": RP-4).  Lane 0: l0i = I (0 deg), l0q = Q
* (90 deg), l0ib = I-bar (180 deg), l0qb = Q-bar (270 deg), wired as lane 0 of the qdiv level.
.subckt qdiv_lane0 inp inn ib l0i l0q l0ib l0qb mq mqb sq sqb vdd vss
xm inp inn sqb sq mq mqb ib vdd vss cml_latch
xs inn inp mq mqb sq sqb ib vdd vss cml_latch
x0i  mq  mqb l0i  ib vdd vss c2c
x0q  sq  sqb l0q  ib vdd vss c2c
x0ib mqb mq  l0ib ib vdd vss c2c
x0qb sqb sq  l0qb ib vdd vss c2c
.ends qdiv_lane0
