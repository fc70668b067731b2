* rs_strobe_delay: replica detector, 7 steps of T and the tap mux
.subckt rs_strobe_delay rbl pre_n c0 c1 c2 tap0 se_in vdd vss
xdetect rbl pre_n tap0 vdd vss rs_detector

* DELAY LINE
xstage1 tap0 pre_n tap1 tap1_gated vdd vss rs_delay_stage
xstage2 tap1 pre_n tap2 tap2_gated vdd vss rs_delay_stage
xstage3 tap2 pre_n tap3 tap3_gated vdd vss rs_delay_stage
xstage4 tap3 pre_n tap4 tap4_gated vdd vss rs_delay_stage
xstage5 tap4 pre_n tap5 tap5_gated vdd vss rs_delay_stage
xstage6 tap5 pre_n tap6 tap6_gated vdd vss rs_delay_stage
xstage7 tap6 pre_n tap7 tap7_gated vdd vss rs_delay_stage

* Tap 7 drives no further stage, so it gets the input of one as a dummy load.
xstage_dummy tap7 pre_n tap8 tap8_gated vdd vss rs_delay_stage

* STEP LOADS
* Two load units on each stage's NAND output, which the wordline's line
* leaves bare, set delta, the difference of the two steps.
xload1a tap1_gated vdd vss rs_step_load
xload1b tap1_gated vdd vss rs_step_load
xload2a tap2_gated vdd vss rs_step_load
xload2b tap2_gated vdd vss rs_step_load
xload3a tap3_gated vdd vss rs_step_load
xload3b tap3_gated vdd vss rs_step_load
xload4a tap4_gated vdd vss rs_step_load
xload4b tap4_gated vdd vss rs_step_load
xload5a tap5_gated vdd vss rs_step_load
xload5b tap5_gated vdd vss rs_step_load
xload6a tap6_gated vdd vss rs_step_load
xload6b tap6_gated vdd vss rs_step_load
xload7a tap7_gated vdd vss rs_step_load
xload7b tap7_gated vdd vss rs_step_load

* MUX
xmux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 c0 c1 c2 half0_b half1_b vdd vss rs_tap_mux
xout half0_b half1_b se_in vdd vss rs_mux_out

* WIRES
cw_tap1 tap1 vss 1.0f
cw_tap2 tap2 vss 1.0f
cw_tap3 tap3 vss 1.0f
cw_tap4 tap4 vss 1.0f
cw_tap5 tap5 vss 1.0f
cw_tap6 tap6 vss 1.0f
cw_tap7 tap7 vss 1.0f
.ends rs_strobe_delay
