* calfe: the common-mode calibration front end (level; .include after the leaves' netlist).
* drains -> cal_buf -> peak_det -> cal_amp -> vpd; cal_dac -> vdac; comparator: trip = vpd > vdac.
* en powers down every biased leaf; the comparator draws nothing with clk stopped.
* calfe_back holds the stages behind the buffer: they cannot reach the loop, so the loop deck
* keeps only cal_buf (its load on the drains) and its bench measures calfe_back's off current
* on a supply of its own (architecture, "Verification": RP-4).
.subckt calfe_back vb en clk code5 code4 code3 code2 code1 code0 trip ib vdd vss
xpk vb en vpk ib vdd vss peak_det
xamp vpk en vpd ib vdd vss cal_amp
xcmp vpd vdac clk trip vdd vss comparator
xdac code5 code4 code3 code2 code1 code0 en vdac ib vdd vss cal_dac
.ends calfe_back

.subckt calfe la lb en clk code5 code4 code3 code2 code1 code0 trip ib vdd vss
xbuf la lb en vb ib vdd vss cal_buf
xback vb en clk code5 code4 code3 code2 code1 code0 trip ib vdd vss calfe_back
.ends calfe
