* calfe: the common-mode calibration front end (level; .include after the leaves' netlist).
* drains -> cal_buf -> peak_det -> cal_pga -> vpd; cal_dac -> vdac; comparator: trip = vpd > vdac.
* g1 g0: cal_pga's gain code (about x1, x2, x4, x8 for codes 0..3 near balance), picked by the
* logic (cm_cal) at CM code 16 before the sweep (RP-3); rail to rail, from flops.
* en powers down every biased leaf; the comparator draws nothing with clk stopped; cal_pga's gain
* decode is three CMOS gates (no static current).
* calfe_back holds the stages behind the buffer: they cannot reach the loop, so the loop deck
* keeps only cal_buf (its load on the drains) and its bench measures calfe_back's off current
* on a supply of its own (architecture, "Verification": RP-4).
.subckt calfe_back vb en clk g1 g0 code5 code4 code3 code2 code1 code0 trip ib vdd vss
xpk vb en vpk ib vdd vss peak_det
xpga vpk en g1 g0 vpd ib vdd vss cal_pga
xcmp vpd vdac clk trip vdd vss comparator
xdac code5 code4 code3 code2 code1 code0 en vdac ib vdd vss cal_dac
.ends calfe_back

.subckt calfe la lb en clk g1 g0 code5 code4 code3 code2 code1 code0 trip ib vdd vss
xbuf la lb en vb ib vdd vss cal_buf
xback vb en clk g1 g0 code5 code4 code3 code2 code1 code0 trip ib vdd vss calfe_back
.ends calfe
