.subckt rusense clk q0 vdd vss
xsa se bl blb out outb vdd vss rs_sense_amp
xtim rsel pre_n se_in
+ wlg vdd vss rs_timing
xctl clk pre_n vdd vss rs_control
cw_clk clk vss 4f
.ends rusense
.subckt rs_timing rep_en vdd vss
.ends rs_timing
