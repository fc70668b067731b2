rusense model timing: se and data wordline after clk at codes 1 and 7, and the amplifier's integration window
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/lib/drivers.spice
.include $ROOT/netlist/rs_timing.spice
.include $ROOT/netlist/rs_columns.spice
.include $ROOT/netlist/rs_control.spice
.include $ROOT/netlist/rs_decoder.spice
.include $ROOT/netlist/rs_array.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0
vdrive vdrv 0 {vdd}

* READ PATH
* The read path's own top level, with a light array in place of rs_array.

* CONTROL
xctl clk addr0 addr1 addr2 addr3 we din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 code0 code1 code2 se_in a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 cs0 cs1 cs2 cw0 cw1 cw2 pre_n rep_en wen ren act vdd vss rs_control

* TIMING PATH
xtim rep_en act pre_n wen cs0 cs1 cs2 cw0 cw1 cw2 se_in wlg vdd vss rs_timing

* ROW DECODER AND WORDLINE DRIVERS
xdec a0 a1 a2 a3 wlg sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd vss rs_decoder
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

* COLUMNS
xslice pre_n se_in ren act bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 q0 q1 q2 q3 se vdd vss rs_slice
xcols pre_n se wen d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss rs_columns

* WIRES BETWEEN BLOCKS
* Estimated at 0.2 fF/um with the control beside the decoder, the timing path
* between them and the slice, and the data wires along the column edge.
cw_clk clk vss 4f
cw_a0 a0 vss 6f
cw_a1 a1 vss 6f
cw_a2 a2 vss 6f
cw_a3 a3 vss 6f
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
cw_sein se_in vss 4f
cw_ren ren vss 4f
cw_act act vss 6f
cw_pre pre_n vss 4f
cw_wen wen vss 4f

* LIGHT ARRAY
* Row 0 is read in every cycle and carries its 16 cells. Column 0 carries all
* 16 rows, as the integration window is taken there; the other columns carry
* row 0 alone, as their amplifiers only load se here. The drawn cells carry
* their own wire, and the other rows get the strap of the 15 cells left off
* (1.243 fF a cell, extracted).
xr0c0 wl0 bl0 blb0 vdd vss rs_bitcell
xr0c1 wl0 bl1 blb1 vdd vss rs_bitcell
xr0c2 wl0 bl2 blb2 vdd vss rs_bitcell
xr0c3 wl0 bl3 blb3 vdd vss rs_bitcell
xr0c4 wl0 bl4 blb4 vdd vss rs_bitcell
xr0c5 wl0 bl5 blb5 vdd vss rs_bitcell
xr0c6 wl0 bl6 blb6 vdd vss rs_bitcell
xr0c7 wl0 bl7 blb7 vdd vss rs_bitcell
xr0c8 wl0 bl8 blb8 vdd vss rs_bitcell
xr0c9 wl0 bl9 blb9 vdd vss rs_bitcell
xr0c10 wl0 bl10 blb10 vdd vss rs_bitcell
xr0c11 wl0 bl11 blb11 vdd vss rs_bitcell
xr0c12 wl0 bl12 blb12 vdd vss rs_bitcell
xr0c13 wl0 bl13 blb13 vdd vss rs_bitcell
xr0c14 wl0 bl14 blb14 vdd vss rs_bitcell
xr0c15 wl0 bl15 blb15 vdd vss rs_bitcell
xr1c0 wl1 bl0 blb0 vdd vss rs_bitcell
xr2c0 wl2 bl0 blb0 vdd vss rs_bitcell
xr3c0 wl3 bl0 blb0 vdd vss rs_bitcell
xr4c0 wl4 bl0 blb0 vdd vss rs_bitcell
xr5c0 wl5 bl0 blb0 vdd vss rs_bitcell
xr6c0 wl6 bl0 blb0 vdd vss rs_bitcell
xr7c0 wl7 bl0 blb0 vdd vss rs_bitcell
xr8c0 wl8 bl0 blb0 vdd vss rs_bitcell
xr9c0 wl9 bl0 blb0 vdd vss rs_bitcell
xr10c0 wl10 bl0 blb0 vdd vss rs_bitcell
xr11c0 wl11 bl0 blb0 vdd vss rs_bitcell
xr12c0 wl12 bl0 blb0 vdd vss rs_bitcell
xr13c0 wl13 bl0 blb0 vdd vss rs_bitcell
xr14c0 wl14 bl0 blb0 vdd vss rs_bitcell
xr15c0 wl15 bl0 blb0 vdd vss rs_bitcell
cw_wl1 wl1 vss 18.65f
cw_wl2 wl2 vss 18.65f
cw_wl3 wl3 vss 18.65f
cw_wl4 wl4 vss 18.65f
cw_wl5 wl5 vss 18.65f
cw_wl6 wl6 vss 18.65f
cw_wl7 wl7 vss 18.65f
cw_wl8 wl8 vss 18.65f
cw_wl9 wl9 vss 18.65f
cw_wl10 wl10 vss 18.65f
cw_wl11 wl11 vss 18.65f
cw_wl12 wl12 vss 18.65f
cw_wl13 wl13 vss 18.65f
cw_wl14 wl14 vss 18.65f
cw_wl15 wl15 vss 18.65f

* OUTPUT LOADS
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

* CLOCK AND INPUTS
* The read bench's clock: 5 ns period, 1 ns high, first edge at 2 ns. Two
* reads of row 0, at code 1 and then at code 7; the code pins move at the
* falling edge between them.
vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p 0.95n 5n)
xdclk clk_src clk vdrv 0 tb_buf
vcode1 code1_src 0 pwl(0 0 3n 0 3.05n {vdd})
vcode2 code2_src 0 pwl(0 0 3n 0 3.05n {vdd})
xdcode0 vdrv code0 vdrv 0 tb_buf
xdcode1 code1_src code1 vdrv 0 tb_buf
xdcode2 code2_src code2 vdrv 0 tb_buf
xdaddr0 0 addr0 vdrv 0 tb_buf
xdaddr1 0 addr1 vdrv 0 tb_buf
xdaddr2 0 addr2 vdrv 0 tb_buf
xdaddr3 0 addr3 vdrv 0 tb_buf
xdwe 0 we vdrv 0 tb_buf
xddin0 0 din0 vdrv 0 tb_buf
xddin1 0 din1 vdrv 0 tb_buf
xddin2 0 din2 vdrv 0 tb_buf
xddin3 0 din3 vdrv 0 tb_buf
xddin4 0 din4 vdrv 0 tb_buf
xddin5 0 din5 vdrv 0 tb_buf
xddin6 0 din6 vdrv 0 tb_buf
xddin7 0 din7 vdrv 0 tb_buf
xddin8 0 din8 vdrv 0 tb_buf
xddin9 0 din9 vdrv 0 tb_buf
xddin10 0 din10 vdrv 0 tb_buf
xddin11 0 din11 vdrv 0 tb_buf
xddin12 0 din12 vdrv 0 tb_buf
xddin13 0 din13 vdrv 0 tb_buf
xddin14 0 din14 vdrv 0 tb_buf
xddin15 0 din15 vdrv 0 tb_buf

* STATE AT START
* Idle control, and row 0 holding the read bench's first word, 0x5555.
.ic v(vdd)={vdd} v(vdrv)={vdd}
.ic v(xctl.act_state)=0 v(xctl.keep)={vdd}
.ic v(xr0c0.q)={vdd} v(xr0c0.qb)=0
.ic v(xr0c1.q)=0 v(xr0c1.qb)={vdd}
.ic v(xr0c2.q)={vdd} v(xr0c2.qb)=0
.ic v(xr0c3.q)=0 v(xr0c3.qb)={vdd}
.ic v(xr0c4.q)={vdd} v(xr0c4.qb)=0
.ic v(xr0c5.q)=0 v(xr0c5.qb)={vdd}
.ic v(xr0c6.q)={vdd} v(xr0c6.qb)=0
.ic v(xr0c7.q)=0 v(xr0c7.qb)={vdd}
.ic v(xr0c8.q)={vdd} v(xr0c8.qb)=0
.ic v(xr0c9.q)=0 v(xr0c9.qb)={vdd}
.ic v(xr0c10.q)={vdd} v(xr0c10.qb)=0
.ic v(xr0c11.q)=0 v(xr0c11.qb)={vdd}
.ic v(xr0c12.q)={vdd} v(xr0c12.qb)=0
.ic v(xr0c13.q)=0 v(xr0c13.qb)={vdd}
.ic v(xr0c14.q)={vdd} v(xr0c14.qb)=0
.ic v(xr0c15.q)=0 v(xr0c15.qb)={vdd}

* As in the read bench, the run starts from the preset state with uic.
.tran 5p 11n uic
.options reltol=1e-3 trtol=7 klu
.save v(vdd) v(clk) v(se) v(wl0) v(bl0) v(blb0) v(xslice.xsa0.pair_bl) v(xslice.xsa0.pair_blb)

.control
set num_threads=1
run
let half = v(vdd)[0]/2
let committed = v(vdd)[0] - 0.5
let drains = (v(xslice.xsa0.pair_bl) + v(xslice.xsa0.pair_blb))/2

* CYCLES
* A measure that fails keeps its old value, so each starts at -1. In each
* read the commit point of column 0 is when its input pair's drains have
* fallen 0.5 V, and the differential there and at se are printed beside the
* edges. The integration window is taken in the code 7 read.
compose codes values 1 7
let difference = v(bl0) - v(blb0)
let missing = 0
let k = 0
while k lt 2
  let start = 1.7e-9 + 5e-9*k
  let code = codes[k]
  let t_clk = -1
  let t_se = -1
  let t_wl = -1
  let t_commit = -1
  meas tran t_clk when v(clk)=$&half rise=1 td=$&start
  meas tran t_se when v(se)=$&half rise=1 td=$&start
  meas tran t_wl when v(wl0)=$&half rise=1 td=$&start
  if t_se gt 0
    meas tran t_commit when drains=$&committed fall=1 td=$&t_se
  end
  if (t_clk gt 0) and (t_se gt t_clk) and (t_wl gt t_clk) and (t_commit gt t_se)
    let se_ps = (t_se - t_clk)*1e12
    let wl_ps = (t_wl - t_clk)*1e12
    * 10 V lies outside any node's swing, so a find that failed shows.
    let dv_se = 10
    let dv_commit = 10
    meas tran dv_se find difference at=$&t_se
    meas tran dv_commit find difference at=$&t_commit
    if (abs(dv_se) lt 5) and (abs(dv_commit) lt 5)
      let dv_se_mv = dv_se*1e3
      let dv_commit_mv = dv_commit*1e3
      echo "se_code{$&code}_ps = $&se_ps"
      echo "wl_code{$&code}_ps = $&wl_ps"
      echo "dv_se_code{$&code}_mv = $&dv_se_mv"
      echo "dv_commit_code{$&code}_mv = $&dv_commit_mv"
      if code eq 7
        let window = (t_commit - t_se)*1e12
        echo "window_ps = $&window"
      end
    else
      let missing = missing + 1
    end
  else
    let missing = missing + 1
  end
  let k = k + 1
end
if missing gt 0
  echo "model timing: $&missing cycles lack an edge or a differential"
end
.endc
.end
