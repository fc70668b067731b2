rusense model bitline: slew of column 0 of the drawn slice in a read, amplifier off
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/lib/drivers.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* WORDLINE
* Row 0's driver into its 16 cells, which carry their own wordline strap.
* Column 0's cell holds 0, so bl0 falls; the other 15 sit on bitlines held
* at vdd.
vsel sel_src 0 pwl(0 {vdd} 100p {vdd} 140p 0)
xsel sel_src sel vdd vss tb_buf
xwl sel wl vdd vss rs_wl_driver
xc0 wl bl0 blb0 vdd vss rs_bitcell
.ic v(xc0.q)=0 v(xc0.qb)={vdd}
xr1 wl bl_idle blb_idle vdd vss rs_bitcell
xr2 wl bl_idle blb_idle vdd vss rs_bitcell
xr3 wl bl_idle blb_idle vdd vss rs_bitcell
xr4 wl bl_idle blb_idle vdd vss rs_bitcell
xr5 wl bl_idle blb_idle vdd vss rs_bitcell
xr6 wl bl_idle blb_idle vdd vss rs_bitcell
xr7 wl bl_idle blb_idle vdd vss rs_bitcell
xr8 wl bl_idle blb_idle vdd vss rs_bitcell
xr9 wl bl_idle blb_idle vdd vss rs_bitcell
xr10 wl bl_idle blb_idle vdd vss rs_bitcell
xr11 wl bl_idle blb_idle vdd vss rs_bitcell
xr12 wl bl_idle blb_idle vdd vss rs_bitcell
xr13 wl bl_idle blb_idle vdd vss rs_bitcell
xr14 wl bl_idle blb_idle vdd vss rs_bitcell
xr15 wl bl_idle blb_idle vdd vss rs_bitcell
vidle bl_idle 0 {vdd}
vidleb blb_idle 0 {vdd}

* COLUMN 0
* The other 15 cells hold 1 and carry the rest of the bitline, and the
* write driver is off. Precharge and the amplifier are those of the slice, with
* pre_n high and se low; columns 1 to 3 sit at vdd.
xc1 vss bl0 blb0 vdd vss rs_bitcell
xc2 vss bl0 blb0 vdd vss rs_bitcell
xc3 vss bl0 blb0 vdd vss rs_bitcell
xc4 vss bl0 blb0 vdd vss rs_bitcell
xc5 vss bl0 blb0 vdd vss rs_bitcell
xc6 vss bl0 blb0 vdd vss rs_bitcell
xc7 vss bl0 blb0 vdd vss rs_bitcell
xc8 vss bl0 blb0 vdd vss rs_bitcell
xc9 vss bl0 blb0 vdd vss rs_bitcell
xc10 vss bl0 blb0 vdd vss rs_bitcell
xc11 vss bl0 blb0 vdd vss rs_bitcell
xc12 vss bl0 blb0 vdd vss rs_bitcell
xc13 vss bl0 blb0 vdd vss rs_bitcell
xc14 vss bl0 blb0 vdd vss rs_bitcell
xc15 vss bl0 blb0 vdd vss rs_bitcell
.ic v(xc1.q)={vdd} v(xc1.qb)=0
.ic v(xc2.q)={vdd} v(xc2.qb)=0
.ic v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)={vdd} v(xc4.qb)=0
.ic v(xc5.q)={vdd} v(xc5.qb)=0
.ic v(xc6.q)={vdd} v(xc6.qb)=0
.ic v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)={vdd} v(xc8.qb)=0
.ic v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc10.q)={vdd} v(xc10.qb)=0
.ic v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)={vdd} v(xc12.qb)=0
.ic v(xc13.q)={vdd} v(xc13.qb)=0
.ic v(xc14.q)={vdd} v(xc14.qb)=0
.ic v(xc15.q)={vdd} v(xc15.qb)=0
xwrite vss vss bl0 blb0 vdd vss rs_write_driver
xslice vdd vss vss vss bl0 vdd vdd vdd blb0 vdd vdd vdd q0 q1 q2 q3 se vdd vss rs_slice
.ic v(bl0)={vdd} v(blb0)={vdd}
cq0 q0 vss 10f
cq1 q1 vss 10f
cq2 q2 vss 10f
cq3 q3 vss 10f

* The read bench's tolerances and solver
.options reltol=1e-3 trtol=7 klu

.control
set num_threads=1
save bl0 wl vdd
tran 1p 1.5n

* The slew is taken between 20 and 120 mV below the supply, as make size does.
let from_level = v(vdd)[0] - 0.02
let to_level = v(vdd)[0] - 0.12
meas tran slew_from when v(bl0)=$&from_level fall=1
meas tran slew_to when v(bl0)=$&to_level fall=1
.endc
.end
