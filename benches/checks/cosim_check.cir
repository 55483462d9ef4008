* cosim_check: loop_digital (mash111 + mmd_ctrl) run by ngspice's d_cosim under Icarus (ivlng),
* clocked by an ideal 156.25 MHz div. Build first with rtl/build.sh OUTDIR, run in OUTDIR.
* Phase 1 (0-200 ns): reset, then integer mode at N_int = 26: p must be 10 on every cycle.
* Phase 2 (from 205 ns): reset again while the settings change to fraction 0.5, N_int = 25:
* mean y over 400 cycles must be 0.5 and mean p 9.5 (moduli 22..30 around 25.5).
.param vdd=1.2
.param tdiv=6.4n

vdd vdd 0 {vdd}
* div: ideal 156.25 MHz, 50 ps edges, first rising edge at 1 ns
vdiv div_a 0 pulse(0 {vdd} 1n 50p 50p {tdiv/2-50p} {tdiv})
* rst: high at start to 5 ns, and 200-205 ns while the settings change (they change only in reset)
vrst rst_a 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 200n 0 200.05n {vdd} 205n {vdd} 205.05n 0)
* at 202 ns: int_mode 1 -> 0; n_int 26 (11010) -> 25 (11001); frac 0 -> 0.5 (bit 23)
vim imode_a 0 pwl(0 {vdd} 202n {vdd} 202.05n 0)
vn1 n1_a 0 pwl(0 {vdd} 202n {vdd} 202.05n 0)
vn0 n0_a 0 pwl(0 0 202n 0 202.05n {vdd})
vf23 f23_a 0 pwl(0 0 202n 0 202.05n {vdd})

* Into the logic: threshold vdd/2; 10 ps delay each way (the default is 1 ns). adc_bridge samples
* at the solver's time points, so an edge may land up to one time step late (here <= 20 ps).
abr [div_a rst_a imode_a n1_a n0_a f23_a] [div rst imode n1 n0 f23] adcb
.model adcb adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
* constant bits: no delay parameters (static levels)
ahi hi pullup
alo lo pulldown
.model pullup d_pullup load=0
.model pulldown d_pulldown load=0

* The logic. din[31:0] = {frac[23:0], n_int[4:0], int_mode, rst, div}, listed MSB first;
* dout[7:0] = {p[3:0], y[3:0]}. d_cosim output delay 10 ps (the default is 1 ns).
acosim [f23 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ hi hi lo n1 n0 imode rst div] [p3 p2 p1 p0 y3 y2 y1 y0] loopdig
.model loopdig d_cosim simulation="ivlng" sim_args=["loop_digital.vvp"] delay=10p

* Out of the logic to 0 / vdd, 50 ps edges (the default is 1 ns); total div -> p about 70 ps.
adac [p3 p2 p1 p0 y3 y2 y1 y0] [p3_a p2_a p1_a p0_a y3_a y2_a y1_a y0_a] dacb
.model dacb dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* p and y as numbers (y is two's complement)
bp pval 0 v = (8*v(p3_a) + 4*v(p2_a) + 2*v(p1_a) + v(p0_a)) / {vdd}
by yval 0 v = (-8*v(y3_a) + 4*v(y2_a) + 2*v(y1_a) + v(y0_a)) / {vdd}

.tran 20p 2.8u 0 100p
* phase 1: p after a few cycles and its extremes over cycles 3..29 (integer mode: 10 throughout)
.meas tran p_int   find v(pval) at=50n
.meas tran p_int_min min v(pval) from=20n to=190n
.meas tran p_int_max max v(pval) from=20n to=190n
.meas tran y_int_min min v(yval) from=20n to=190n
.meas tran y_int_max max v(yval) from=20n to=190n
* phase 2: 400 whole cycles from rising edge 33 (212.2 ns) + 1 ns
.meas tran y_mean avg v(yval) from=213.2n to=2773.2n
.meas tran p_mean avg v(pval) from=213.2n to=2773.2n
.meas tran y_min min v(yval) from=213.2n to=2773.2n
.meas tran y_max max v(yval) from=213.2n to=2773.2n
.end
