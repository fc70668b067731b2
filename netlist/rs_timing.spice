* rs_timing: replica wordline and bitline, strobe delay line and wordline delay
.subckt rs_timing rsel wl_en act pre_n c0 c1 c2 se_in wlg vdd vss

* REPLICA PATH
xrwl rsel rwl vdd vss rs_wl_driver
xrep rwl rbl vdd vss rs_replica_column
xpre pre_n rbl rbl_dummy vdd rs_precharge

* DUMMY ROW ON RWL
* rwl runs the width of the array like a data wordline, so it carries the
* access pairs of 16 - K cells of a dummy row on precharged bitlines. Its rise
* then follows the data wordline's for any driver and corner. The count is
* for K = 8 and must follow K in netlist/gen_array.py.
xdummy0 rwl vdd vdd vdd vss rs_bitcell
xdummy1 rwl vdd vdd vdd vss rs_bitcell
xdummy2 rwl vdd vdd vdd vss rs_bitcell
xdummy3 rwl vdd vdd vdd vss rs_bitcell
xdummy4 rwl vdd vdd vdd vss rs_bitcell
xdummy5 rwl vdd vdd vdd vss rs_bitcell
xdummy6 rwl vdd vdd vdd vss rs_bitcell
xdummy7 rwl vdd vdd vdd vss rs_bitcell

* STROBE DELAY
xstrobe rbl pre_n c0 c1 c2 se_in vdd vss rs_strobe_delay

* WORDLINE DELAY
xwldly wl_en act wlg vdd vss rs_wl_delay

* WIRES
* Estimated at 0.2 fF/um with the replica column beside the decoder and the
* delay line under it. rbl carries its in-column wire in rs_replica_column.
* rwl gets the rest of a 48 um row wire (9.6 fF less the 3.2 fF there).
cw_rwl rwl vss 6.4f
cw_rbl rbl vss 2.0f
cw_rbl_dummy rbl_dummy vss 1.0f
cw_wlg wlg vss 8.4f
cw_wl_en wl_en vss 2.0f
cw_pre pre_n vss 4.0f
cw_c0 c0 vss 2.0f
cw_c1 c1 vss 2.0f
cw_c2 c2 vss 2.0f
.ends rs_timing
