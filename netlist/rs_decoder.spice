* rs_decoder: two 2-to-4 predecoders and 16 row gates on wlg
.subckt rs_decoder a0 a1 a2 a3 wlg sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd vss
xlow a0 a1 low0 low1 low2 low3 vdd vss rs_predecoder
xhigh a2 a3 high0 high1 high2 high3 vdd vss rs_predecoder

* ROW GATES
xrow0 wlg high0 low0 sel0 vdd vss rs_row_gate
xrow1 wlg high0 low1 sel1 vdd vss rs_row_gate
xrow2 wlg high0 low2 sel2 vdd vss rs_row_gate
xrow3 wlg high0 low3 sel3 vdd vss rs_row_gate
xrow4 wlg high1 low0 sel4 vdd vss rs_row_gate
xrow5 wlg high1 low1 sel5 vdd vss rs_row_gate
xrow6 wlg high1 low2 sel6 vdd vss rs_row_gate
xrow7 wlg high1 low3 sel7 vdd vss rs_row_gate
xrow8 wlg high2 low0 sel8 vdd vss rs_row_gate
xrow9 wlg high2 low1 sel9 vdd vss rs_row_gate
xrow10 wlg high2 low2 sel10 vdd vss rs_row_gate
xrow11 wlg high2 low3 sel11 vdd vss rs_row_gate
xrow12 wlg high3 low0 sel12 vdd vss rs_row_gate
xrow13 wlg high3 low1 sel13 vdd vss rs_row_gate
xrow14 wlg high3 low2 sel14 vdd vss rs_row_gate
xrow15 wlg high3 low3 sel15 vdd vss rs_row_gate

* WIRES
cw_low0 low0 vss 2.0f
cw_high0 high0 vss 2.0f
cw_low1 low1 vss 2.0f
cw_high1 high1 vss 2.0f
cw_low2 low2 vss 2.0f
cw_high2 high2 vss 2.0f
cw_low3 low3 vss 2.0f
cw_high3 high3 vss 2.0f
.ends rs_decoder
