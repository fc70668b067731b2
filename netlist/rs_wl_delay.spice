* rs_wl_delay: from the detector, 7 steps of T - delta and the tap mux into wlg
.subckt rs_wl_delay tap0 pre_n wen se_in c0 c1 c2 out vdd vss

* ENABLE
* The stages reset and the output stops when se_in rises, which ends the
* data wordline in a read and in a write.
xenable pre_n se_in en stop vdd vss rs_line_enable

* DELAY LINE
xstage1 tap0 en tap1 tap1_gated vdd vss rs_delay_stage
xstage2 tap1 en tap2 tap2_gated vdd vss rs_delay_stage
xstage3 tap2 en tap3 tap3_gated vdd vss rs_delay_stage
xstage4 tap3 en tap4 tap4_gated vdd vss rs_delay_stage
xstage5 tap4 en tap5 tap5_gated vdd vss rs_delay_stage
xstage6 tap5 en tap6 tap6_gated vdd vss rs_delay_stage
xstage7 tap6 en tap7 tap7_gated vdd vss rs_delay_stage
xstage_dummy tap7 en tap8 tap8_gated vdd vss rs_delay_stage

* CODE 0
* Tap 0 reaches the mux only in a write, so a code 0 read leaves the data
* wordline low. A write always takes code 0 here.
xwrite_tap tap0 wen write_tap write_tap_gated vdd vss rs_delay_stage

* MUX
xmux write_tap tap1 tap2 tap3 tap4 tap5 tap6 tap7 c0 c1 c2 half0_b half1_b vdd vss rs_tap_mux
xout half0_b half1_b stop out vdd vss rs_wl_out

* WIRES
cw_tap1 tap1 vss 1.0f
cw_tap2 tap2 vss 1.0f
cw_tap3 tap3 vss 1.0f
cw_tap4 tap4 vss 1.0f
cw_tap5 tap5 vss 1.0f
cw_tap6 tap6 vss 1.0f
cw_tap7 tap7 vss 1.0f
cw_en en vss 2.0f
.ends rs_wl_delay
