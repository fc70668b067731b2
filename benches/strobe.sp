rusense strobe code sweep: sense-enable timing and bitline differential per code
.include $ROOT/benches/lib/drivers.spice
.include $ROOT/netlist/rs_timing.spice
.include $ROOT/netlist/rs_array.spice

vsup vdd 0 {vdd}
vgnd vss 0 0

* CLOCK AND INPUTS
* Clock high for 1 ns in a 4 ns period, which the slow corner needs at code 7
* to precharge before the next edge. done_ok still holds code 7 to the edge
* of a 3 ns period. The code pins step through 0 to 7 at the falling edges,
* then hold 3 for a last cycle in which they move to 6 at 300 ps after the
* rising edge.
vclk clk_src vss pulse(0 {vdd} 1n 30p 30p 0.97n 4n)
vcode0 code0_src vss pwl(0 0 2n 0 2.03n {vdd} 6n {vdd} 6.03n 0 10n 0 10.03n {vdd} 14n {vdd} 14.03n 0 18n 0 18.03n {vdd} 22n {vdd} 22.03n 0 26n 0 26.03n {vdd} 33.3n {vdd} 33.33n 0)
vcode1 code1_src vss pwl(0 0 6n 0 6.03n {vdd} 14n {vdd} 14.03n 0 22n 0 22.03n {vdd})
vcode2 code2_src vss pwl(0 0 14n 0 14.03n {vdd} 30n {vdd} 30.03n 0 33.3n 0 33.33n {vdd})
xbclk clk_src clk vdd vss tb_buf
xbc0 code0_src code0 vdd vss tb_buf
xbc1 code1_src code1 vdd vss tb_buf
xbc2 code2_src code2 vdd vss tb_buf

* Row 9 is read in every cycle, and din is held at 0.
xba0 vdd addr0 vdd vss tb_buf
xba1 vss addr1 vdd vss tb_buf
xba2 vss addr2 vdd vss tb_buf
xba3 vdd addr3 vdd vss tb_buf
xbwe vss we vdd vss tb_buf
xbdin vss din vdd vss tb_buf

* CONTROL, DECODER AND TIMING PATH
xctl clk addr0 addr1 addr2 addr3 we din din din din din din din din din din din din din din din din
+ code0 code1 code2 se_in a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ c0 c1 c2 pre_n rep_en wl_en wen ren act vdd vss rs_control
xdec a0 a1 a2 a3 wlg rep_en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ sel13 sel14 sel15 rsel vdd vss rs_decoder
xtim rsel wl_en act pre_n c0 c1 c2 se_in wlg vdd vss rs_timing

* WORDLINES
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

* Row 9 carries the other 15 cells of its word, on bitlines held at vdd as
* they are in a precharged array. The idle rows carry only their wire.
xw9c1 wl9 vdd vdd vdd vss rs_bitcell
xw9c2 wl9 vdd vdd vdd vss rs_bitcell
xw9c3 wl9 vdd vdd vdd vss rs_bitcell
xw9c4 wl9 vdd vdd vdd vss rs_bitcell
xw9c5 wl9 vdd vdd vdd vss rs_bitcell
xw9c6 wl9 vdd vdd vdd vss rs_bitcell
xw9c7 wl9 vdd vdd vdd vss rs_bitcell
xw9c8 wl9 vdd vdd vdd vss rs_bitcell
xw9c9 wl9 vdd vdd vdd vss rs_bitcell
xw9c10 wl9 vdd vdd vdd vss rs_bitcell
xw9c11 wl9 vdd vdd vdd vss rs_bitcell
xw9c12 wl9 vdd vdd vdd vss rs_bitcell
xw9c13 wl9 vdd vdd vdd vss rs_bitcell
xw9c14 wl9 vdd vdd vdd vss rs_bitcell
xw9c15 wl9 vdd vdd vdd vss rs_bitcell
cw_wl0 wl0 vss 9.6f
cw_wl1 wl1 vss 9.6f
cw_wl2 wl2 vss 9.6f
cw_wl3 wl3 vss 9.6f
cw_wl4 wl4 vss 9.6f
cw_wl5 wl5 vss 9.6f
cw_wl6 wl6 vss 9.6f
cw_wl7 wl7 vss 9.6f
cw_wl8 wl8 vss 9.6f
cw_wl9 wl9 vss 9.6f
cw_wl10 wl10 vss 9.6f
cw_wl11 wl11 vss 9.6f
cw_wl12 wl12 vss 9.6f
cw_wl13 wl13 vss 9.6f
cw_wl14 wl14 vss 9.6f
cw_wl15 wl15 vss 9.6f

* DATA COLUMN 0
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
cw_bl0 bl0 vss 6.4f
cw_blb0 blb0 vss 6.4f
xpre0 pre_n bl0 blb0 vdd rs_precharge
xwd0 wen d0 bl0 blb0 vdd vss rs_write_driver
xsa0 se bl0 blb0 out0 outb0 vdd vss rs_sense_amp
xlat0 out0 outb0 q0 vdd vss rs_out_latch
cq0 q0 vss 10f

* COLUMNS 1 TO 15
* Their precharge and write drivers load pre_n, wen and d1 to d15 as in the
* array. The bitlines sit at vdd, which only these gates see.
xpre1 pre_n vdd vdd vdd rs_precharge
xpre2 pre_n vdd vdd vdd rs_precharge
xpre3 pre_n vdd vdd vdd rs_precharge
xpre4 pre_n vdd vdd vdd rs_precharge
xpre5 pre_n vdd vdd vdd rs_precharge
xpre6 pre_n vdd vdd vdd rs_precharge
xpre7 pre_n vdd vdd vdd rs_precharge
xpre8 pre_n vdd vdd vdd rs_precharge
xpre9 pre_n vdd vdd vdd rs_precharge
xpre10 pre_n vdd vdd vdd rs_precharge
xpre11 pre_n vdd vdd vdd rs_precharge
xpre12 pre_n vdd vdd vdd rs_precharge
xpre13 pre_n vdd vdd vdd rs_precharge
xpre14 pre_n vdd vdd vdd rs_precharge
xpre15 pre_n vdd vdd vdd rs_precharge
xwd1 wen d1 vdd vdd vdd vss rs_write_driver
xwd2 wen d2 vdd vdd vdd vss rs_write_driver
xwd3 wen d3 vdd vdd vdd vss rs_write_driver
xwd4 wen d4 vdd vdd vdd vss rs_write_driver
xwd5 wen d5 vdd vdd vdd vss rs_write_driver
xwd6 wen d6 vdd vdd vdd vss rs_write_driver
xwd7 wen d7 vdd vdd vdd vss rs_write_driver
xwd8 wen d8 vdd vdd vdd vss rs_write_driver
xwd9 wen d9 vdd vdd vdd vss rs_write_driver
xwd10 wen d10 vdd vdd vdd vss rs_write_driver
xwd11 wen d11 vdd vdd vdd vss rs_write_driver
xwd12 wen d12 vdd vdd vdd vss rs_write_driver
xwd13 wen d13 vdd vdd vdd vss rs_write_driver
xwd14 wen d14 vdd vdd vdd vss rs_write_driver
xwd15 wen d15 vdd vdd vdd vss rs_write_driver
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
cw_d0 d0 vss 6.0f
cw_a0 a0 vss 6f
cw_a1 a1 vss 6f
cw_a2 a2 vss 6f
cw_a3 a3 vss 6f

* SE DRIVER AND ITS 16 AMPLIFIERS
* The other 15 amplifiers see a fixed 90 mV input from a bench divider, so
* they resolve promptly and load se as they do in a read.
xsed se_in ren act se vdd vss rs_se_driver
cw_se se vss 10f
cw_sein se_in vss 5f
cw_act act vss 6f
cw_ren ren vss 4f
cw_pre pre_n vss 14f
cw_wen wen vss 4f
rref1 vdd ref 1k
rref2 ref vss 19k
xsa1 se vdd ref out1 outb1 vdd vss rs_sense_amp
xsa2 se vdd ref out2 outb2 vdd vss rs_sense_amp
xsa3 se vdd ref out3 outb3 vdd vss rs_sense_amp
xsa4 se vdd ref out4 outb4 vdd vss rs_sense_amp
xsa5 se vdd ref out5 outb5 vdd vss rs_sense_amp
xsa6 se vdd ref out6 outb6 vdd vss rs_sense_amp
xsa7 se vdd ref out7 outb7 vdd vss rs_sense_amp
xsa8 se vdd ref out8 outb8 vdd vss rs_sense_amp
xsa9 se vdd ref out9 outb9 vdd vss rs_sense_amp
xsa10 se vdd ref out10 outb10 vdd vss rs_sense_amp
xsa11 se vdd ref out11 outb11 vdd vss rs_sense_amp
xsa12 se vdd ref out12 outb12 vdd vss rs_sense_amp
xsa13 se vdd ref out13 outb13 vdd vss rs_sense_amp
xsa14 se vdd ref out14 outb14 vdd vss rs_sense_amp
xsa15 se vdd ref out15 outb15 vdd vss rs_sense_amp
xlat1 out1 outb1 q1 vdd vss rs_out_latch
xlat2 out2 outb2 q2 vdd vss rs_out_latch
xlat3 out3 outb3 q3 vdd vss rs_out_latch
xlat4 out4 outb4 q4 vdd vss rs_out_latch
xlat5 out5 outb5 q5 vdd vss rs_out_latch
xlat6 out6 outb6 q6 vdd vss rs_out_latch
xlat7 out7 outb7 q7 vdd vss rs_out_latch
xlat8 out8 outb8 q8 vdd vss rs_out_latch
xlat9 out9 outb9 q9 vdd vss rs_out_latch
xlat10 out10 outb10 q10 vdd vss rs_out_latch
xlat11 out11 outb11 q11 vdd vss rs_out_latch
xlat12 out12 outb12 q12 vdd vss rs_out_latch
xlat13 out13 outb13 q13 vdd vss rs_out_latch
xlat14 out14 outb14 q14 vdd vss rs_out_latch
xlat15 out15 outb15 q15 vdd vss rs_out_latch

* STATE AT START
* Idle control, and row 9 holding 0 against 15 cells holding 1. q0 starts
* at 1, so the first read of row 9 moves it, for the output segment.
.ic v(xlat0.state)={vdd} v(xlat0.state_b)=0
.ic v(xctl.act_state)=0 v(xctl.keep)={vdd}
.ic v(xc9.q)=0 v(xc9.qb)={vdd}
.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)={vdd} v(xc2.qb)=0
.ic v(xc3.q)={vdd} v(xc3.qb)=0 v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)={vdd} v(xc5.qb)=0
.ic v(xc6.q)={vdd} v(xc6.qb)=0 v(xc7.q)={vdd} v(xc7.qb)=0 v(xc8.q)={vdd} v(xc8.qb)=0
.ic v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)={vdd} v(xc11.qb)=0 v(xc12.q)={vdd} v(xc12.qb)=0
.ic v(xc13.q)={vdd} v(xc13.qb)=0 v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)={vdd} v(xc15.qb)=0

.tran 10p 37n
.save v(clk) v(se) v(bl0) v(blb0) v(act) v(pre_n) v(wl9) v(vdd)
.save v(rep_en) v(xtim.rwl) v(xtim.rbl) v(xtim.xstrobe.tap0) v(se_in) v(out0) v(outb0) v(q0)

.control
set num_threads=1
run
let supply = v(vdd)[0]
let half = supply / 2
let diff = v(bl0) - v(blb0)

* PER-CODE MEASURES
* A measure that fails keeps its old value, so each starts from -1 and is used
* only when it ran.
let cycles = 9
let edge = vector(cycles)
let se_time = vector(cycles)
let dv = vector(cycles)
let wl_fall = vector(cycles)
let pre_fall = vector(cycles)
let act_fall = vector(cycles)
let ran = vector(cycles)
let k = 0
while k < cycles
  let start = 0.8e-9 + 4e-9 * k
  let stop = start + 4e-9
  let t_clk = -1
  let t_se = -1
  let d_se = -1
  let t_wl = -1
  let t_pre = -1
  let t_act = -1
  meas tran t_clk when v(clk)=$&half rise=1 td=$&start
  meas tran t_se when v(se)=$&half rise=1 td=$&start
  meas tran d_se find diff when v(se)=$&half rise=1 td=$&start
  meas tran t_wl when v(wl9)=$&half fall=1 td=$&start
  meas tran t_pre when v(pre_n)=$&half fall=1 td=$&start
  meas tran t_act when v(act)=$&half fall=1 td=$&start
  let edge[k] = t_clk
  let se_time[k] = t_se - t_clk
  let dv[k] = abs(d_se)
  let wl_fall[k] = t_wl
  let pre_fall[k] = t_pre - t_wl
  let act_fall[k] = t_act
  let ran[k] = 0
  if t_clk > 0 & t_se > t_clk & t_se < stop & t_wl > t_clk & t_pre > t_wl & t_pre < stop & t_act > t_clk
    let ran[k] = 1
  end
  let k = k + 1
end

* FIGURES
let all_ran = vecmin(ran)
if all_ran > 0
  let se_ps = se_time * 1e12
  let se_t0 = se_ps[0]
  let se_t1 = se_ps[1]
  let se_t2 = se_ps[2]
  let se_t3 = se_ps[3]
  let se_t4 = se_ps[4]
  let se_t5 = se_ps[5]
  let se_t6 = se_ps[6]
  let se_t7 = se_ps[7]
  echo "se_t0_ps = $&se_t0"
  echo "se_t1_ps = $&se_t1"
  echo "se_t2_ps = $&se_t2"
  echo "se_t3_ps = $&se_t3"
  echo "se_t4_ps = $&se_t4"
  echo "se_t5_ps = $&se_t5"
  echo "se_t6_ps = $&se_t6"
  echo "se_t7_ps = $&se_t7"
  let steps = vector(7)
  let k = 0
  while k < 7
    let steps[k] = se_time[k + 1] - se_time[k]
    let k = k + 1
  end
  let step_min = vecmin(steps) * 1e12
  let step_max = vecmax(steps) * 1e12
  echo "step_min_ps = $&step_min"
  echo "step_max_ps = $&step_max"
  let dv0 = dv[0] * 1e3
  let dv1 = dv[1] * 1e3
  let dv2 = dv[2] * 1e3
  echo "dv_code0_mv = $&dv0"
  echo "dv_code1_mv = $&dv1"
  echo "dv_code2_mv = $&dv2"
  let pre_after_wl = vecmin(pre_fall) * 1e12
  echo "pre_after_wl_ps = $&pre_after_wl"
  let done_ok = 0
  if act_fall[7] < edge[7] + 3e-9
    let done_ok = 1
  end
  echo "done_ok = $&done_ok"
  let code_hold_errors = 0
  if abs(se_time[8] - se_time[3]) > abs(se_time[4] - se_time[3]) / 2
    let code_hold_errors = 1
  end
  echo "code_hold_errors = $&code_hold_errors"

  * ACCESS SEGMENTS
  * Along the se path in the code 2 cycle, 50% to 50%, as the access table
  * of the plan splits it. Row 9 holds 0, so out0 is the amplifier output
  * that falls in a correct read. The output segment is taken from the read
  * that moved q0, from the out0 fall within 500 ps before it.
  let start = 0.8e-9 + 4e-9 * 2
  let t_clk = -1
  let t_rep = -1
  let t_act = -1
  let t_rwl = -1
  let t_tap = -1
  let t_sein = -1
  let t_se = -1
  let t_out = -1
  let t_q = -1
  let t_qsrc = -1
  meas tran t_clk when v(clk)=$&half rise=1 td=$&start
  meas tran t_act when v(act)=$&half rise=1 td=$&start
  meas tran t_rep when v(rep_en)=$&half rise=1 td=$&start
  meas tran t_rwl when v(xtim.rwl)=$&half rise=1 td=$&start
  meas tran t_tap when v(xtim.xstrobe.tap0)=$&half rise=1 td=$&start
  meas tran t_sein when v(se_in)=$&half rise=1 td=$&start
  meas tran t_se when v(se)=$&half rise=1 td=$&start
  meas tran t_out when v(out0)=$&half fall=1 td=$&t_se
  meas tran t_q when v(q0)=$&half fall=1 td=0.8e-9
  let from_q = t_q - 0.5e-9
  meas tran t_qsrc when v(out0)=$&half fall=1 td=$&from_q
  if t_clk > 0 & t_act > t_clk & t_rep > t_clk & t_rwl > t_rep & t_tap > t_rwl & t_sein > t_tap & t_se > t_sein & t_out > t_se & t_q > 0 & t_qsrc > 0 & t_qsrc < t_q
    let seg_clk_act = (t_act - t_clk) * 1e12
    let seg_clk_rep = (t_rep - t_clk) * 1e12
    let seg_rep_rwl = (t_rwl - t_rep) * 1e12
    let seg_rwl_detect = (t_tap - t_rwl) * 1e12
    let seg_detect_sein = (t_sein - t_tap) * 1e12
    let seg_sein_se = (t_se - t_sein) * 1e12
    let seg_se_out = (t_out - t_se) * 1e12
    let seg_out_q = (t_q - t_qsrc) * 1e12
    echo "seg_clk_act_ps = $&seg_clk_act"
    echo "seg_clk_rep_en_ps = $&seg_clk_rep"
    echo "seg_rep_en_rwl_ps = $&seg_rep_rwl"
    echo "seg_rwl_detector_ps = $&seg_rwl_detect"
    echo "seg_detector_se_in_ps = $&seg_detect_sein"
    echo "seg_se_in_se_ps = $&seg_sein_se"
    echo "seg_se_out_ps = $&seg_se_out"
    echo "seg_out_q_ps = $&seg_out_q"
  else
    echo "strobe: an access segment edge is missing"
  end
else
  echo "strobe: a cycle lacks its clock, se, wordline or precharge edge"
  print ran
end
.endc
.end
