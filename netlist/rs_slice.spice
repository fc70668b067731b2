* rs_slice: columns 0 to 3 of the read path and the se driver
.subckt rs_slice pre_n se_in ren act bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 q0 q1 q2 q3 se vdd vss

* COLUMN 0
xpre0 pre_n bl0 blb0 vdd rs_precharge
xsa0 se bl0 blb0 out0 outb0 vdd vss rs_sense_amp
xlat0 out0 outb0 q0 vdd vss rs_out_latch

* COLUMN 1
xpre1 pre_n bl1 blb1 vdd rs_precharge
xsa1 se bl1 blb1 out1 outb1 vdd vss rs_sense_amp
xlat1 out1 outb1 q1 vdd vss rs_out_latch

* COLUMN 2
xpre2 pre_n bl2 blb2 vdd rs_precharge
xsa2 se bl2 blb2 out2 outb2 vdd vss rs_sense_amp
xlat2 out2 outb2 q2 vdd vss rs_out_latch

* COLUMN 3
xpre3 pre_n bl3 blb3 vdd rs_precharge
xsa3 se bl3 blb3 out3 outb3 vdd vss rs_sense_amp
xlat3 out3 outb3 q3 vdd vss rs_out_latch

* SE DRIVER
xsed se_in ren act se vdd vss rs_se_driver

.ends rs_slice
