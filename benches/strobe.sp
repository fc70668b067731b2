rusense strobe code sweep: sense-enable time, bitline differential and read result per code
.include $ROOT/benches/lib/drivers.spice
.include $ROOT/netlist/rs_timing.spice
.include $ROOT/netlist/rs_control.spice
.include $ROOT/netlist/rs_decoder.spice
.include $ROOT/netlist/rs_array.spice
.include $ROOT/netlist/rs_slice.spice
.include $ROOT/netlist/rs_columns.spice

* The read path's own blocks: control, timing path, decoder, the drawn slice
* (extracted under sign-off) and the other 12 columns, so that se and the data
* wordline meet as they do in a read. The array is light: columns 0 and 1
* carry all 16 rows, and row 9, which every cycle reads, all 16 columns.

vsup vdd 0 {vdd}
vgnd vss 0 0

* CLOCK AND INPUTS
* Clock high for 1 ns in a 4.5 ns period, which ss_1v62_m40 needs after a
* code 7 read to precharge and reopen the registers. The code pins move at the falling
* edges: reads at codes 0 to 7, a read at code 3 whose pins move to 6 at
* 300 ps after the rising edge, a write at code 0 and a read at code 7.
vclk clk_src vss pulse(0 {vdd} 1n 30p 30p 0.97n 4.5n)
vcode0 code0_src vss pwl(0 0 2n 0 2.03n {vdd} 6.5n {vdd} 6.53n 0 11n 0 11.03n {vdd} 15.5n {vdd} 15.53n 0
+ 20n 0 20.03n {vdd} 24.5n {vdd} 24.53n 0 29n 0 29.03n {vdd} 37.3n {vdd} 37.33n 0 42.5n 0 42.53n {vdd})
vcode1 code1_src vss pwl(0 0 6.5n 0 6.53n {vdd} 15.5n {vdd} 15.53n 0 24.5n 0 24.53n {vdd} 38n {vdd} 38.03n 0
+ 42.5n 0 42.53n {vdd})
vcode2 code2_src vss pwl(0 0 15.5n 0 15.53n {vdd} 33.5n {vdd} 33.53n 0 37.3n 0 37.33n {vdd} 38n {vdd} 38.03n 0
+ 42.5n 0 42.53n {vdd})
vwe we_src vss pwl(0 0 38n 0 38.03n {vdd} 42.5n {vdd} 42.53n 0)
xbclk clk_src clk vdd vss tb_buf
xbc0 code0_src code0 vdd vss tb_buf
xbc1 code1_src code1 vdd vss tb_buf
xbc2 code2_src code2 vdd vss tb_buf
xbwe we_src we vdd vss tb_buf

* Row 9 is read in every cycle. The write puts 1 into column 0 and 0 into
* column 1, the inverse of their preset data.
xba0 vdd addr0 vdd vss tb_buf
xba1 vss addr1 vdd vss tb_buf
xba2 vss addr2 vdd vss tb_buf
xba3 vdd addr3 vdd vss tb_buf
xbdin0 we_src din0 vdd vss tb_buf
xbdin vss din vdd vss tb_buf

* CONTROL, DECODER AND TIMING PATH
xctl clk addr0 addr1 addr2 addr3 we din0 din din din din din din din din din din din din din din din
+ code0 code1 code2 se_in a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ cs0 cs1 cs2 cw0 cw1 cw2 pre_n rep_en wen ren act vdd vss rs_control
xdec a0 a1 a2 a3 wlg sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd vss rs_decoder
xtim rep_en act pre_n wen cs0 cs1 cs2 cw0 cw1 cw2 se_in wlg vdd vss rs_timing

* WORDLINES
* The drawn cells carry their own wordline strap and bitline. A row with only
* columns 0 and 1 gets the strap of the 14 cells left off, and a bitline of
* columns 2 to 15 that of its 15 (1.243 and 0.609 fF a cell, extracted).
xwl0 sel0 wl0 vdd vss rs_wl_driver
xwl1 sel1 wl1 vdd vss rs_wl_driver
xwl2 sel2 wl2 vdd vss rs_wl_driver
xwl3 sel3 wl3 vdd vss rs_wl_driver
xwl4 sel4 wl4 vdd vss rs_wl_driver
xwl5 sel5 wl5 vdd vss rs_wl_driver
xwl6 sel6 wl6 vdd vss rs_wl_driver
xwl7 sel7 wl7 vdd vss rs_wl_driver
xwl8 sel8 wl8 vdd vss rs_wl_driver
xwl9 sel9 wl9 vdd vss rs_wl_driver
xwl10 sel10 wl10 vdd vss rs_wl_driver
xwl11 sel11 wl11 vdd vss rs_wl_driver
xwl12 sel12 wl12 vdd vss rs_wl_driver
xwl13 sel13 wl13 vdd vss rs_wl_driver
xwl14 sel14 wl14 vdd vss rs_wl_driver
xwl15 sel15 wl15 vdd vss rs_wl_driver
cw_wl0 wl0 vss 17.4f
cw_wl1 wl1 vss 17.4f
cw_wl2 wl2 vss 17.4f
cw_wl3 wl3 vss 17.4f
cw_wl4 wl4 vss 17.4f
cw_wl5 wl5 vss 17.4f
cw_wl6 wl6 vss 17.4f
cw_wl7 wl7 vss 17.4f
cw_wl8 wl8 vss 17.4f
cw_wl10 wl10 vss 17.4f
cw_wl11 wl11 vss 17.4f
cw_wl12 wl12 vss 17.4f
cw_wl13 wl13 vss 17.4f
cw_wl14 wl14 vss 17.4f
cw_wl15 wl15 vss 17.4f

* Row 9 carries the other 14 cells of its word, each on its own bitlines, so
* that all 16 amplifiers read as in the array.
xw9c2 wl9 bl2 blb2 vdd vss rs_bitcell
xw9c3 wl9 bl3 blb3 vdd vss rs_bitcell
xw9c4 wl9 bl4 blb4 vdd vss rs_bitcell
xw9c5 wl9 bl5 blb5 vdd vss rs_bitcell
xw9c6 wl9 bl6 blb6 vdd vss rs_bitcell
xw9c7 wl9 bl7 blb7 vdd vss rs_bitcell
xw9c8 wl9 bl8 blb8 vdd vss rs_bitcell
xw9c9 wl9 bl9 blb9 vdd vss rs_bitcell
xw9c10 wl9 bl10 blb10 vdd vss rs_bitcell
xw9c11 wl9 bl11 blb11 vdd vss rs_bitcell
xw9c12 wl9 bl12 blb12 vdd vss rs_bitcell
xw9c13 wl9 bl13 blb13 vdd vss rs_bitcell
xw9c14 wl9 bl14 blb14 vdd vss rs_bitcell
xw9c15 wl9 bl15 blb15 vdd vss rs_bitcell
cw_bl2 bl2 vss 9.13f
cw_blb2 blb2 vss 9.13f
cw_bl3 bl3 vss 9.13f
cw_blb3 blb3 vss 9.13f
cw_bl4 bl4 vss 9.13f
cw_blb4 blb4 vss 9.13f
cw_bl5 bl5 vss 9.13f
cw_blb5 blb5 vss 9.13f
cw_bl6 bl6 vss 9.13f
cw_blb6 blb6 vss 9.13f
cw_bl7 bl7 vss 9.13f
cw_blb7 blb7 vss 9.13f
cw_bl8 bl8 vss 9.13f
cw_blb8 blb8 vss 9.13f
cw_bl9 bl9 vss 9.13f
cw_blb9 blb9 vss 9.13f
cw_bl10 bl10 vss 9.13f
cw_blb10 blb10 vss 9.13f
cw_bl11 bl11 vss 9.13f
cw_blb11 blb11 vss 9.13f
cw_bl12 bl12 vss 9.13f
cw_blb12 blb12 vss 9.13f
cw_bl13 bl13 vss 9.13f
cw_blb13 blb13 vss 9.13f
cw_bl14 bl14 vss 9.13f
cw_blb14 blb14 vss 9.13f
cw_bl15 bl15 vss 9.13f
cw_blb15 blb15 vss 9.13f

* DATA COLUMNS 0 AND 1
xc0 wl0 bl0 blb0 vdd vss rs_bitcell
xc1 wl1 bl0 blb0 vdd vss rs_bitcell
xc2 wl2 bl0 blb0 vdd vss rs_bitcell
xc3 wl3 bl0 blb0 vdd vss rs_bitcell
xc4 wl4 bl0 blb0 vdd vss rs_bitcell
xc5 wl5 bl0 blb0 vdd vss rs_bitcell
xc6 wl6 bl0 blb0 vdd vss rs_bitcell
xc7 wl7 bl0 blb0 vdd vss rs_bitcell
xc8 wl8 bl0 blb0 vdd vss rs_bitcell
xc9 wl9 bl0 blb0 vdd vss rs_bitcell
xc10 wl10 bl0 blb0 vdd vss rs_bitcell
xc11 wl11 bl0 blb0 vdd vss rs_bitcell
xc12 wl12 bl0 blb0 vdd vss rs_bitcell
xc13 wl13 bl0 blb0 vdd vss rs_bitcell
xc14 wl14 bl0 blb0 vdd vss rs_bitcell
xc15 wl15 bl0 blb0 vdd vss rs_bitcell
xd0 wl0 bl1 blb1 vdd vss rs_bitcell
xd1 wl1 bl1 blb1 vdd vss rs_bitcell
xd2 wl2 bl1 blb1 vdd vss rs_bitcell
xd3 wl3 bl1 blb1 vdd vss rs_bitcell
xd4 wl4 bl1 blb1 vdd vss rs_bitcell
xd5 wl5 bl1 blb1 vdd vss rs_bitcell
xd6 wl6 bl1 blb1 vdd vss rs_bitcell
xd7 wl7 bl1 blb1 vdd vss rs_bitcell
xd8 wl8 bl1 blb1 vdd vss rs_bitcell
xd9 wl9 bl1 blb1 vdd vss rs_bitcell
xd10 wl10 bl1 blb1 vdd vss rs_bitcell
xd11 wl11 bl1 blb1 vdd vss rs_bitcell
xd12 wl12 bl1 blb1 vdd vss rs_bitcell
xd13 wl13 bl1 blb1 vdd vss rs_bitcell
xd14 wl14 bl1 blb1 vdd vss rs_bitcell
xd15 wl15 bl1 blb1 vdd vss rs_bitcell

* COLUMNS, SE DRIVER AND OUTPUT LOADS
* As in the read path: the drawn slice holds columns 0 to 3 and the se
* driver, and rs_columns the other 12 columns and every write driver.
xslice pre_n se_in ren act bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 q0 q1 q2 q3 se vdd vss rs_slice
xcols pre_n se wen d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss rs_columns
cq0 q0 vss 10f
cq1 q1 vss 10f
cq2 q2 vss 10f
cq3 q3 vss 10f
cq4 q4 vss 10f
cq5 q5 vss 10f
cq6 q6 vss 10f
cq7 q7 vss 10f
cq8 q8 vss 10f
cq9 q9 vss 10f
cq10 q10 vss 10f
cq11 q11 vss 10f
cq12 q12 vss 10f
cq13 q13 vss 10f
cq14 q14 vss 10f
cq15 q15 vss 10f

* WIRES BETWEEN BLOCKS
* The read path's estimates at 0.2 fF/um.
cw_clk clk vss 4f
cw_d0 d0 vss 6.0f
cw_d1 d1 vss 6.6f
cw_d2 d2 vss 7.2f
cw_d3 d3 vss 7.8f
cw_d4 d4 vss 8.4f
cw_d5 d5 vss 9.0f
cw_d6 d6 vss 9.6f
cw_d7 d7 vss 10.2f
cw_d8 d8 vss 10.8f
cw_d9 d9 vss 11.4f
cw_d10 d10 vss 12.0f
cw_d11 d11 vss 12.6f
cw_d12 d12 vss 13.2f
cw_d13 d13 vss 13.8f
cw_d14 d14 vss 14.4f
cw_d15 d15 vss 15.0f
cw_a0 a0 vss 6f
cw_a1 a1 vss 6f
cw_a2 a2 vss 6f
cw_a3 a3 vss 6f
cw_sein se_in vss 4f
cw_ren ren vss 4f
cw_act act vss 6f
cw_pre pre_n vss 4f
cw_wen wen vss 4f

* STATE AT START
* Idle control. Row 9 holds 0 in column 0 and 1 in column 1, against 1 and 0
* in the other rows, and 0 and 1 in turn in columns 2 to 15.
.ic v(xctl.act_state)=0 v(xctl.keep)={vdd}
.ic v(xw9c2.q)=0 v(xw9c2.qb)={vdd}
.ic v(xw9c3.q)={vdd} v(xw9c3.qb)=0
.ic v(xw9c4.q)=0 v(xw9c4.qb)={vdd}
.ic v(xw9c5.q)={vdd} v(xw9c5.qb)=0
.ic v(xw9c6.q)=0 v(xw9c6.qb)={vdd}
.ic v(xw9c7.q)={vdd} v(xw9c7.qb)=0
.ic v(xw9c8.q)=0 v(xw9c8.qb)={vdd}
.ic v(xw9c9.q)={vdd} v(xw9c9.qb)=0
.ic v(xw9c10.q)=0 v(xw9c10.qb)={vdd}
.ic v(xw9c11.q)={vdd} v(xw9c11.qb)=0
.ic v(xw9c12.q)=0 v(xw9c12.qb)={vdd}
.ic v(xw9c13.q)={vdd} v(xw9c13.qb)=0
.ic v(xw9c14.q)=0 v(xw9c14.qb)={vdd}
.ic v(xw9c15.q)={vdd} v(xw9c15.qb)=0
.ic v(xc9.q)=0 v(xc9.qb)={vdd} v(xd9.q)={vdd} v(xd9.qb)=0
.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xd0.q)=0 v(xd0.qb)={vdd}
.ic v(xc1.q)={vdd} v(xc1.qb)=0 v(xd1.q)=0 v(xd1.qb)={vdd}
.ic v(xc2.q)={vdd} v(xc2.qb)=0 v(xd2.q)=0 v(xd2.qb)={vdd}
.ic v(xc3.q)={vdd} v(xc3.qb)=0 v(xd3.q)=0 v(xd3.qb)={vdd}
.ic v(xc4.q)={vdd} v(xc4.qb)=0 v(xd4.q)=0 v(xd4.qb)={vdd}
.ic v(xc5.q)={vdd} v(xc5.qb)=0 v(xd5.q)=0 v(xd5.qb)={vdd}
.ic v(xc6.q)={vdd} v(xc6.qb)=0 v(xd6.q)=0 v(xd6.qb)={vdd}
.ic v(xc7.q)={vdd} v(xc7.qb)=0 v(xd7.q)=0 v(xd7.qb)={vdd}
.ic v(xc8.q)={vdd} v(xc8.qb)=0 v(xd8.q)=0 v(xd8.qb)={vdd}
.ic v(xc10.q)={vdd} v(xc10.qb)=0 v(xd10.q)=0 v(xd10.qb)={vdd}
.ic v(xc11.q)={vdd} v(xc11.qb)=0 v(xd11.q)=0 v(xd11.qb)={vdd}
.ic v(xc12.q)={vdd} v(xc12.qb)=0 v(xd12.q)=0 v(xd12.qb)={vdd}
.ic v(xc13.q)={vdd} v(xc13.qb)=0 v(xd13.q)=0 v(xd13.qb)={vdd}
.ic v(xc14.q)={vdd} v(xc14.qb)=0 v(xd14.q)=0 v(xd14.qb)={vdd}
.ic v(xc15.q)={vdd} v(xc15.qb)=0 v(xd15.q)=0 v(xd15.qb)={vdd}
.tran 10p 50.5n
* 5 ps moved the strobe and margin steps by 0.9% at most and the near-zero
* differentials by 0.1 mV at tt_1v80_25 and ss_1v62_m40. KLU gave the same
* figures in about 0.6 of the time at tt, ff and sf in two CI runs, though
* not at ss.
.options reltol=1e-3 trtol=7 klu
.save v(clk) v(se) v(bl0) v(blb0) v(act) v(pre_n) v(wl9) v(vdd) v(we)
.save v(xslice.xsa0.pair_bl) v(xslice.xsa0.pair_blb) v(xslice.out0) v(xslice.outb0) v(xslice.out1) v(xslice.outb1) v(q0)
.save v(xtim.rbl) v(rep_en) v(xtim.rwl) v(xtim.tap0) v(se_in) v(xc9.q) v(xd9.q)

.control
set num_threads=1
run
let supply = v(vdd)[0]
let half = supply / 2
let low = supply / 10
let committed = supply - 0.5
let released = supply * 0.8
let opening = supply / 5
let drains = (v(xslice.xsa0.pair_bl) + v(xslice.xsa0.pair_blb)) / 2
let diff = v(blb0) - v(bl0)

* PER-CYCLE MEASURES
* A measure that fails keeps its old value, so each starts from -1 and a
* cycle counts only when every measure it needs ran. Cycles 0 to 7 read at
* codes 0 to 7, cycle 8 is the code hold read, cycle 9 the code 0 write and
* cycle 10 a read at code 7 of the written data.
let period = 4.5e-9
let cycles = 11
let edge = vector(cycles)
let se_time = vector(cycles)
let dv_se = vector(cycles)
let dv_commit = vector(cycles)
let wl_late = vector(cycles)
let pre_after = vector(cycles)
let release_lead = vector(cycles)
let act_fall = vector(cycles)
let read_ok = vector(cycles)
let ran = vector(cycles)
let k = 0
while k < cycles
  let start = 0.8e-9 + period * k
  let stop = start + period
  let t_clk = -1
  let t_rwl = -1
  let wl_peak = -1
  let t_pre = -1
  let t_act = -1
  meas tran t_clk when v(clk)=$&half rise=1 td=$&start
  meas tran t_rwl when v(xtim.rwl)=$&half fall=1 td=$&start
  meas tran wl_peak max v(wl9) from=$&start to=$&stop
  meas tran t_pre when v(pre_n)=$&half fall=1 td=$&start
  meas tran t_act when v(act)=$&half fall=1 td=$&start
  let ran[k] = (t_clk gt 0) * (t_rwl gt t_clk) * (t_pre gt t_clk) * (t_pre lt stop) * (t_act gt t_clk)
  let edge[k] = t_clk
  let act_fall[k] = t_act

  * rep_en no longer waits for pre_n, so the replica precharge and the
  * detector's clear must be off before the replica cells open.
  let t_released = -1
  let t_open = -1
  meas tran t_released when v(pre_n)=$&released rise=1 td=$&start
  meas tran t_open when v(xtim.rwl)=$&opening rise=1 td=$&start
  let ran[k] = ran[k] * (t_released gt t_clk) * (t_open gt t_clk) * (t_open lt stop)
  let release_lead[k] = t_open - t_released

  * The data wordline stays low in a code 0 read, so only the replica
  * wordline then bounds precharge.
  let wl_end = t_rwl
  if wl_peak > low
    let t_wl = -1
    meas tran t_wl when v(wl9)=$&half fall=1 td=$&start
    let ran[k] = ran[k] * (t_wl gt t_clk) * (t_wl lt stop)
    if t_wl > t_rwl
      let wl_end = t_wl
    end
  end
  let pre_after[k] = t_pre - wl_end

  * READS
  * Column 0 holds 0 and column 1 holds 1 until cycle 9 writes the inverse.
  if k <> 9
    let t_se = -1
    let t_commit = -1
    let least_out0 = -1
    let least_outb0 = -1
    let least_out1 = -1
    let least_outb1 = -1
    meas tran t_se when v(se)=$&half rise=1 td=$&start
    let ran[k] = ran[k] * (t_se gt t_clk) * (t_se lt stop)
    if ran[k] > 0
      meas tran t_commit when drains=$&committed fall=1 td=$&t_se
      meas tran least_out0 min v(xslice.out0) from=$&t_se to=$&stop
      meas tran least_outb0 min v(xslice.outb0) from=$&t_se to=$&stop
      meas tran least_out1 min v(xslice.out1) from=$&t_se to=$&stop
      meas tran least_outb1 min v(xslice.outb1) from=$&t_se to=$&stop
      let ran[k] = ran[k] * (t_commit gt t_se) * (t_commit lt stop) * (least_out0 gt -1) * (least_outb0 gt -1) * (least_out1 gt -1) * (least_outb1 gt -1)
    end
    if ran[k] > 0
      * 10 V lies outside any node's swing, so a find that failed voids the cycle.
      let d_se = 10
      let d_commit = 10
      meas tran d_se find diff at=$&t_se
      meas tran d_commit find diff at=$&t_commit
      let ran[k] = ran[k] * (abs(d_se) lt 5) * (abs(d_commit) lt 5)
      let se_time[k] = t_se - t_clk
      let dv_se[k] = d_se
      let dv_commit[k] = d_commit
      let zero_right = (least_out0 lt half) * (least_outb0 gt half) * (least_outb1 lt half) * (least_out1 gt half)
      let one_right = (least_outb0 lt half) * (least_out0 gt half) * (least_out1 lt half) * (least_outb1 gt half)
      let read_ok[k] = zero_right
      if k = 10
        let read_ok[k] = one_right
      end
    end
  end
  let k = k + 1
end

* FIGURES
if vecmin(ran) > 0
  let se_ps = se_time * 1e12
  let dv_se_mv = dv_se * 1e3
  let dv_commit_mv = dv_commit * 1e3
  let k = 0
  while k < 8
    let value = se_ps[k]
    echo "se_t{$&k}_ps = $&value"
    let value = abs(dv_se_mv[k])
    echo "dv_code{$&k}_mv = $&value"
    let value = dv_commit_mv[k]
    echo "dv_commit_code{$&k}_mv = $&value"
    let value = read_ok[k]
    echo "read_ok_code{$&k} = $&value"
    let k = k + 1
  end

  let steps = vector(7)
  let margins = vector(6)
  let k = 0
  while k < 7
    let steps[k] = se_ps[k + 1] - se_ps[k]
    if k > 0
      let margins[k - 1] = dv_commit_mv[k + 1] - dv_commit_mv[k]
    end
    let k = k + 1
  end
  let step_min = vecmin(steps)
  let step_max = vecmax(steps)
  let margin_min = vecmin(margins)
  let margin_max = vecmax(margins)
  let code1_commit = abs(dv_commit_mv[1])
  echo "step_min_ps = $&step_min"
  echo "step_max_ps = $&step_max"
  echo "dv_code1_commit_mv = $&code1_commit"
  echo "margin_step_min_mv = $&margin_min"
  echo "margin_step_max_mv = $&margin_max"

  let pre_after_wl = vecmin(pre_after) * 1e12
  echo "pre_after_wl_ps = $&pre_after_wl"
  let release_before_rwl = vecmin(release_lead) * 1e12
  echo "release_before_rwl_ps = $&release_before_rwl"
  let done_ok = (act_fall[7] lt (edge[7] + 3e-9)) * (act_fall[10] lt (edge[10] + 3e-9))
  echo "done_ok = $&done_ok"
  let code_hold_errors = 0
  if abs(se_time[8] - se_time[3]) > abs(se_time[6] - se_time[3]) / 6
    let code_hold_errors = 1
  end
  echo "code_hold_errors = $&code_hold_errors"

  * CODE 0 WRITE
  * The wordline pulse of the write, and both cells flipped before the next
  * edge; the read of cycle 10 then checks the inverse data.
  let start = 0.8e-9 + period * 9
  let stop = start + period
  let t_up = -1
  let t_down = -1
  let cell0 = -1
  let cell1 = -1
  meas tran t_up when v(wl9)=$&half rise=1 td=$&start
  meas tran t_down when v(wl9)=$&half fall=1 td=$&start
  meas tran cell0 find v(xc9.q) at=$&stop
  meas tran cell1 find v(xd9.q) at=$&stop
  if t_up > start & t_down > t_up & cell0 > -1 & cell1 > -1
    let write_pulse = (t_down - t_up) * 1e12
    let write_ok = (cell0 gt half) * (cell1 lt half) * read_ok[10]
    echo "write_wl_pulse_ps = $&write_pulse"
    echo "write_ok = $&write_ok"
  else
    echo "strobe: the code 0 write lacks a wordline edge"
  end

  * ACCESS SEGMENTS
  * Along the se path of the code 7 read in cycle 10, 50% to 50%. Column 0
  * now holds 1, so outb0 falls and q0 rises in a right read, and the output
  * edges are measured only then.
  let start = 0.8e-9 + period * 10
  let t_clk = -1
  let t_act = -1
  let t_rep = -1
  let t_rwl = -1
  let t_tap = -1
  let t_sein = -1
  let t_se = -1
  let t_out = -1
  let t_q = -1
  meas tran t_clk when v(clk)=$&half rise=1 td=$&start
  meas tran t_act when v(act)=$&half rise=1 td=$&start
  meas tran t_rep when v(rep_en)=$&half rise=1 td=$&start
  meas tran t_rwl when v(xtim.rwl)=$&half rise=1 td=$&start
  meas tran t_tap when v(xtim.tap0)=$&half rise=1 td=$&start
  meas tran t_sein when v(se_in)=$&half rise=1 td=$&start
  meas tran t_se when v(se)=$&half rise=1 td=$&start
  if read_ok[10] > 0
    meas tran t_out when v(xslice.outb0)=$&half fall=1 td=$&t_se
    meas tran t_q when v(q0)=$&half rise=1 td=$&t_out
  end
  if t_clk > 0 & t_act > t_clk & t_rep > t_clk & t_rwl > t_rep & t_tap > t_rwl & t_sein > t_tap & t_se > t_sein & t_out > t_se & t_q > t_out
    let seg_clk_act = (t_act - t_clk) * 1e12
    let seg_clk_rep = (t_rep - t_clk) * 1e12
    let seg_rep_rwl = (t_rwl - t_rep) * 1e12
    let seg_rwl_detect = (t_tap - t_rwl) * 1e12
    let seg_detect_sein = (t_sein - t_tap) * 1e12
    let seg_sein_se = (t_se - t_sein) * 1e12
    let seg_se_out = (t_out - t_se) * 1e12
    let seg_out_q = (t_q - t_out) * 1e12
    let seg_total = (t_q - t_clk) * 1e12
    echo "seg_clk_act_ps = $&seg_clk_act"
    echo "seg_clk_rep_en_ps = $&seg_clk_rep"
    echo "seg_rep_en_rwl_ps = $&seg_rep_rwl"
    echo "seg_rwl_detector_ps = $&seg_rwl_detect"
    echo "seg_detector_se_in_ps = $&seg_detect_sein"
    echo "seg_se_in_se_ps = $&seg_sein_se"
    echo "seg_se_out_ps = $&seg_se_out"
    echo "seg_out_q_ps = $&seg_out_q"
    echo "seg_clk_q_ps = $&seg_total"
  else
    echo "strobe: an access segment edge is missing"
  end
else
  echo "strobe: a cycle lacks its clock, se, commit, wordline or precharge edge"
  print ran
end
.endc
.end
