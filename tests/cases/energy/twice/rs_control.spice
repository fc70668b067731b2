.subckt rs_control clk pre_n vdd vss
xcore clk pre_n vdd vss rs_control_core
xaddr0 addr0 open closed a0 vdd vss rs_register
.ends rs_control
