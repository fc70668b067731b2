rusense cell: read current, read bump and write trip of one bitcell, and the replica cell's read current
.include $ROOT/benches/lib/drivers.spice

vsup vdd 0 {vdd}
vgnd vss 0 0

* WORDLINE
* One driver raises the wordline of all three cells at 200 ps.
vwl wl_src vss pulse(0 {vdd} 200p 30p 30p 20n 40n)
xbwl wl_src wl vdd vss tb_buf

* READ
* The cell holds 0 on the bl side, with both bitlines held at vdd as a
* precharged column sees them at the start of a read.
vbl_read bl_read vss {vdd}
vblb_read blb_read vss {vdd}
xread wl bl_read blb_read vdd vss rs_bitcell

* REPLICA
* The replica cell reads into rbl held at vdd, as the data cell above does.
vrbl_read rbl_read vss {vdd}
xreplica wl rbl_read vdd vss rs_replica_cell

* WRITE TRIP
* The cell holds 1 on the bl side. bl falls slowly from vdd to 0, so the
* level at which the cell flips is a static trip point.
vbl_write bl_write vss pwl(0 {vdd} 400p {vdd} 10.4n 0)
vblb_write blb_write vss {vdd}
xwrite wl bl_write blb_write vdd vss rs_bitcell

* KICKED READ
* The strobe pulls both floating bitlines down through the input pair, to
* 0.61 to 0.87 V below vdd over the corners in the offset bench's second read.
* Both bitlines sit there for the whole read, and the cell must keep its 0.
vbl_kick bl_kick vss {vdd - 0.9}
vblb_kick blb_kick vss {vdd - 0.9}
xkick wl bl_kick blb_kick vdd vss rs_bitcell

* The supply and the held bitlines start up, so that the first step under uic
* kicks no storage node through its capacitance.
.ic v(vdd)={vdd} v(bl_read)={vdd} v(blb_read)={vdd} v(rbl_read)={vdd}
.ic v(bl_write)={vdd} v(blb_write)={vdd} v(bl_kick)={vdd - 0.9} v(blb_kick)={vdd - 0.9}
.ic v(xread.q)=0 v(xread.qb)={vdd}
.ic v(xwrite.q)={vdd} v(xwrite.qb)=0
.ic v(xkick.q)=0 v(xkick.qb)={vdd}

.tran 5p 10.6n uic
* 2.5 ps gave the same figures to five digits at ss_1v62_m40.
.options reltol=1e-3 trtol=7 klu
.save v(wl) v(vdd) i(vbl_read) i(vrbl_read) v(xread.q) v(bl_write) v(xwrite.q) v(xwrite.qb) v(xkick.q) v(xkick.qb)

.control
set num_threads=1
run
let supply = v(vdd)[0]
let half = supply / 2

* READ CURRENT AND BUMP
* Both currents are negative when measured, so they start positive.
let i_read = 1
let i_replica = 1
let bump = -1
meas tran i_read avg i(vbl_read) from=1.5n to=2n
meas tran i_replica avg i(vrbl_read) from=1.5n to=2n
meas tran bump max v(xread.q) from=0.3n to=2n

* WRITE TRIP
let flip = v(xwrite.q) - v(xwrite.qb)
let t_flip = -1
let bl_flip = -1
meas tran t_flip when flip=0 fall=1
meas tran bl_flip find v(bl_write) when flip=0 fall=1

* KICKED READ
let kick_low = -1
meas tran kick_low max v(xkick.q) from=0.3n to=10n

if i_read < 0 & i_replica < 0 & bump > -1 & t_flip > 0.4e-9 & kick_low > -1
  let read_current = -i_read * 1e6
  let replica_current = -i_replica * 1e6
  let replica_ratio = i_replica / i_read
  let read_bump = bump * 1e3
  let write_trip = bl_flip * 1e3
  let kicked = (supply - 0.9) * 1e3
  let disturb_margin = kicked - write_trip
  let kicked_read_ok = 0
  if kick_low < half
    let kicked_read_ok = 1
  end
  echo "read_current_ua = $&read_current"
  echo "replica_current_ua = $&replica_current"
  echo "replica_ratio = $&replica_ratio"
  echo "read_bump_mv = $&read_bump"
  echo "write_trip_mv = $&write_trip"
  echo "disturb_margin_mv = $&disturb_margin"
  echo "kicked_read_ok = $&kicked_read_ok"
else
  echo "cell: a read or write measure did not run"
end
.endc
.end
