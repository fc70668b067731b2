.subckt rusense clk q0 vdd vss
xodd clk q0 vdd vss rs_unknown
.ends rusense
