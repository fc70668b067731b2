* rs_control: input registers, act state, precharge and enables
.subckt rs_control clk addr0 addr1 addr2 addr3 we din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 code0 code1 code2 se_in
+ a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 cs0 cs1 cs2 cw0 cw1 cw2 pre_n rep_en wen ren act vdd vss

* ACT STATE
xlatch set_b done_b act_state keep vdd vss rs_act_latch
xcore clk se_in act_state write set_b done_b act pre_n rep_en open closed wen ren vdd vss rs_control_core

* REGISTERS
* Open only while clk, act and pre_n are all low.
xaddr0 addr0 open closed a0 vdd vss rs_register
xaddr1 addr1 open closed a1 vdd vss rs_register
xaddr2 addr2 open closed a2 vdd vss rs_register
xaddr3 addr3 open closed a3 vdd vss rs_register
xwe we open closed write vdd vss rs_register
xdin0 din0 open closed d0 vdd vss rs_register
xdin1 din1 open closed d1 vdd vss rs_register
xdin2 din2 open closed d2 vdd vss rs_register
xdin3 din3 open closed d3 vdd vss rs_register
xdin4 din4 open closed d4 vdd vss rs_register
xdin5 din5 open closed d5 vdd vss rs_register
xdin6 din6 open closed d6 vdd vss rs_register
xdin7 din7 open closed d7 vdd vss rs_register
xdin8 din8 open closed d8 vdd vss rs_register
xdin9 din9 open closed d9 vdd vss rs_register
xdin10 din10 open closed d10 vdd vss rs_register
xdin11 din11 open closed d11 vdd vss rs_register
xdin12 din12 open closed d12 vdd vss rs_register
xdin13 din13 open closed d13 vdd vss rs_register
xdin14 din14 open closed d14 vdd vss rs_register
xdin15 din15 open closed d15 vdd vss rs_register
xcode0 code0 open closed c0 vdd vss rs_register
xcode1 code1 open closed c1 vdd vss rs_register
xcode2 code2 open closed c2 vdd vss rs_register

* CODE FORCING
* cs to the strobe line, cw to the wordline's line.
xforce0 c0 ren cs0 cw0 vdd vss rs_code_force
xforce1 c1 ren cs1 cw1 vdd vss rs_code_force
xforce2 c2 ren cs2 cw2 vdd vss rs_code_force

* WIRES
cw_open open vss 8.0f
cw_closed closed vss 8.0f
.ends rs_control
