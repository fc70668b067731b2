* rs_timing: replica wordline and bitline, strobe delay line and wordline delay line
.include rs_tap_mux.spice
.include rs_strobe_delay.spice
.include rs_wl_delay.spice

.subckt rs_timing rep_en act pre_n wen cs0 cs1 cs2 cw0 cw1 cw2 se_in wlg vdd vss

* REPLICA PATH
* The replica row gate is a data row gate with its address inputs tied high,
* so rwl follows rep_en, which rises and falls with act.
xrgate rep_en vdd vdd rsel vdd vss rs_row_gate
xrwl rsel rwl vdd vss rs_wl_driver
xrep rwl rbl vdd vss rs_replica_column
xpre pre_n rbl rbl_dummy vdd rs_precharge

* BOTH LINES FROM THE DETECTOR
xstrobe rbl pre_n cs0 cs1 cs2 tap0 se_in vdd vss rs_strobe_delay
xwldly tap0 pre_n wen se_in cw0 cw1 cw2 wlg vdd vss rs_wl_delay

* WIRES
* Estimated at 0.2 fF/um with the replica column beside the decoder and both
* lines under it. The drawn replica cells carry the in-column wire of rbl and rwl.
cw_rwl rwl vss 6.4f
cw_rbl rbl vss 2.0f
cw_rbl_dummy rbl_dummy vss 1.0f
cw_tap0 tap0 vss 3.0f
cw_wlg wlg vss 8.4f
cw_rep_en rep_en vss 2.0f
cw_pre pre_n vss 4.0f
cw_cs0 cs0 vss 1.0f
cw_cs1 cs1 vss 1.0f
cw_cs2 cs2 vss 1.0f
cw_cw0 cw0 vss 1.0f
cw_cw1 cw1 vss 1.0f
cw_cw2 cw2 vss 1.0f
.ends rs_timing
