* qdiv: quadrature divide-by-2 and the 16 lane-clock buffers (Vioquad).
* inp/inn are the oscillator drains.  Master latch xm tracks while inp is high, slave xs while
* inn is high; the slave's inverted output closes the /2 loop.  The master output is I (0 deg),
* the slave output lags it by a quarter output period: Q (90 deg).
* Lane k: lki = I, lkq = Q, lkib = I-bar (180 deg), lkqb = Q-bar (270 deg).
* Each latch output drives 4 c2c inputs (4 lanes), plus the other latch's data input.
.subckt qdiv inp inn ib l0i l0q l0ib l0qb l1i l1q l1ib l1qb l2i l2q l2ib l2qb
+ l3i l3q l3ib l3qb vdd vss
xm inp inn sqb sq mq mqb ib vdd vss cml_latch
xs inn inp mq mqb sq sqb ib vdd vss cml_latch
x0i  mq  mqb l0i  ib vdd vss c2c
x0q  sq  sqb l0q  ib vdd vss c2c
x0ib mqb mq  l0ib ib vdd vss c2c
x0qb sqb sq  l0qb ib vdd vss c2c
x1i  mq  mqb l1i  ib vdd vss c2c
x1q  sq  sqb l1q  ib vdd vss c2c
x1ib mqb mq  l1ib ib vdd vss c2c
x1qb sqb sq  l1qb ib vdd vss c2c
x2i  mq  mqb l2i  ib vdd vss c2c
x2q  sq  sqb l2q  ib vdd vss c2c
x2ib mqb mq  l2ib ib vdd vss c2c
x2qb sqb sq  l2qb ib vdd vss c2c
x3i  mq  mqb l3i  ib vdd vss c2c
x3q  sq  sqb l3q  ib vdd vss c2c
x3ib mqb mq  l3ib ib vdd vss c2c
x3qb sqb sq  l3qb ib vdd vss c2c
.ends qdiv
