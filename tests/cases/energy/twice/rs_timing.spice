.subckt rs_timing rsel pre_n se_in wlg vdd vss
xpre pre_n rbl rbl_dummy vdd rs_precharge
xstrobe rbl pre_n se_in vdd vss rs_strobe_delay
.ends rs_timing
