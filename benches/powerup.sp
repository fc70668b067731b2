rusense power-up: control, timing path and one row from forced states
.include $ROOT/benches/lib/drivers.spice
.include $ROOT/netlist/rs_timing.spice
.include $ROOT/netlist/rs_control.spice
.include $ROOT/netlist/rs_decoder.spice
.include $ROOT/netlist/rs_array.spice

vsup vdd 0 {vdd}
vgnd vss 0 0

* ROW UNDER TEST
* Control, decoder, wordline drivers, timing path and se driver, with row 0's
* 16 cells on their own columns (precharge and write driver). The other rows'
* cells are left off, a lighter load, and only the strap and bitline wire they
* would carry stand in for them (drawn cell, extracted: 1.243 fF of wordline
* and 0.609 fF of bitline a cell). The pins ask for a read of row 0 at code 7.
.subckt powerup_row clk_src vdd vss
xbclk clk_src clk vdd vss tb_buf
xblow vss low vdd vss tb_buf
xbhigh vdd high vdd vss tb_buf
xctl clk low low low low low low low low low low low low low low low low low low low low low
+ high high high se_in a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ cs0 cs1 cs2 cw0 cw1 cw2 pre_n rep_en wen ren act vdd vss rs_control
xdec a0 a1 a2 a3 wlg sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ sel13 sel14 sel15 vdd vss rs_decoder
xtim rep_en act pre_n wen cs0 cs1 cs2 cw0 cw1 cw2 se_in wlg vdd vss rs_timing
xsed se_in ren act se vdd vss rs_se_driver
cw_se se vss 170f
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
cw_wl1 wl1 vss 19.9f
cw_wl2 wl2 vss 19.9f
cw_wl3 wl3 vss 19.9f
cw_wl4 wl4 vss 19.9f
cw_wl5 wl5 vss 19.9f
cw_wl6 wl6 vss 19.9f
cw_wl7 wl7 vss 19.9f
cw_wl8 wl8 vss 19.9f
cw_wl9 wl9 vss 19.9f
cw_wl10 wl10 vss 19.9f
cw_wl11 wl11 vss 19.9f
cw_wl12 wl12 vss 19.9f
cw_wl13 wl13 vss 19.9f
cw_wl14 wl14 vss 19.9f
cw_wl15 wl15 vss 19.9f
xr0c0 wl0 bl0 blb0 vdd vss rs_bitcell
xpre0 pre_n bl0 blb0 vdd rs_precharge
xwd0 wen d0 bl0 blb0 vdd vss rs_write_driver
cw_bl0 bl0 vss 9.1f
cw_blb0 blb0 vss 9.1f
xr0c1 wl0 bl1 blb1 vdd vss rs_bitcell
xpre1 pre_n bl1 blb1 vdd rs_precharge
xwd1 wen d1 bl1 blb1 vdd vss rs_write_driver
cw_bl1 bl1 vss 9.1f
cw_blb1 blb1 vss 9.1f
xr0c2 wl0 bl2 blb2 vdd vss rs_bitcell
xpre2 pre_n bl2 blb2 vdd rs_precharge
xwd2 wen d2 bl2 blb2 vdd vss rs_write_driver
cw_bl2 bl2 vss 9.1f
cw_blb2 blb2 vss 9.1f
xr0c3 wl0 bl3 blb3 vdd vss rs_bitcell
xpre3 pre_n bl3 blb3 vdd rs_precharge
xwd3 wen d3 bl3 blb3 vdd vss rs_write_driver
cw_bl3 bl3 vss 9.1f
cw_blb3 blb3 vss 9.1f
xr0c4 wl0 bl4 blb4 vdd vss rs_bitcell
xpre4 pre_n bl4 blb4 vdd rs_precharge
xwd4 wen d4 bl4 blb4 vdd vss rs_write_driver
cw_bl4 bl4 vss 9.1f
cw_blb4 blb4 vss 9.1f
xr0c5 wl0 bl5 blb5 vdd vss rs_bitcell
xpre5 pre_n bl5 blb5 vdd rs_precharge
xwd5 wen d5 bl5 blb5 vdd vss rs_write_driver
cw_bl5 bl5 vss 9.1f
cw_blb5 blb5 vss 9.1f
xr0c6 wl0 bl6 blb6 vdd vss rs_bitcell
xpre6 pre_n bl6 blb6 vdd rs_precharge
xwd6 wen d6 bl6 blb6 vdd vss rs_write_driver
cw_bl6 bl6 vss 9.1f
cw_blb6 blb6 vss 9.1f
xr0c7 wl0 bl7 blb7 vdd vss rs_bitcell
xpre7 pre_n bl7 blb7 vdd rs_precharge
xwd7 wen d7 bl7 blb7 vdd vss rs_write_driver
cw_bl7 bl7 vss 9.1f
cw_blb7 blb7 vss 9.1f
xr0c8 wl0 bl8 blb8 vdd vss rs_bitcell
xpre8 pre_n bl8 blb8 vdd rs_precharge
xwd8 wen d8 bl8 blb8 vdd vss rs_write_driver
cw_bl8 bl8 vss 9.1f
cw_blb8 blb8 vss 9.1f
xr0c9 wl0 bl9 blb9 vdd vss rs_bitcell
xpre9 pre_n bl9 blb9 vdd rs_precharge
xwd9 wen d9 bl9 blb9 vdd vss rs_write_driver
cw_bl9 bl9 vss 9.1f
cw_blb9 blb9 vss 9.1f
xr0c10 wl0 bl10 blb10 vdd vss rs_bitcell
xpre10 pre_n bl10 blb10 vdd rs_precharge
xwd10 wen d10 bl10 blb10 vdd vss rs_write_driver
cw_bl10 bl10 vss 9.1f
cw_blb10 blb10 vss 9.1f
xr0c11 wl0 bl11 blb11 vdd vss rs_bitcell
xpre11 pre_n bl11 blb11 vdd rs_precharge
xwd11 wen d11 bl11 blb11 vdd vss rs_write_driver
cw_bl11 bl11 vss 9.1f
cw_blb11 blb11 vss 9.1f
xr0c12 wl0 bl12 blb12 vdd vss rs_bitcell
xpre12 pre_n bl12 blb12 vdd rs_precharge
xwd12 wen d12 bl12 blb12 vdd vss rs_write_driver
cw_bl12 bl12 vss 9.1f
cw_blb12 blb12 vss 9.1f
xr0c13 wl0 bl13 blb13 vdd vss rs_bitcell
xpre13 pre_n bl13 blb13 vdd rs_precharge
xwd13 wen d13 bl13 blb13 vdd vss rs_write_driver
cw_bl13 bl13 vss 9.1f
cw_blb13 blb13 vss 9.1f
xr0c14 wl0 bl14 blb14 vdd vss rs_bitcell
xpre14 pre_n bl14 blb14 vdd rs_precharge
xwd14 wen d14 bl14 blb14 vdd vss rs_write_driver
cw_bl14 bl14 vss 9.1f
cw_blb14 blb14 vss 9.1f
xr0c15 wl0 bl15 blb15 vdd vss rs_bitcell
xpre15 pre_n bl15 blb15 vdd rs_precharge
xwd15 wen d15 bl15 blb15 vdd vss rs_write_driver
cw_bl15 bl15 vss 9.1f
cw_blb15 blb15 vss 9.1f
cw_pre pre_n vss 10f
cw_act act vss 6f
cw_wen wen vss 4f
cw_sein se_in vss 5f
.ends powerup_row


* CLOCK
* The clock starts low for 2 ns, then runs with 1 ns high in a 3 ns period.
vclk clk_src vss pulse(0 {vdd} 2n 30p 30p 0.97n 3n)

* RUN 1: act and we high together, code 7 and row 0 held
xrun1 clk_src vdd vss powerup_row
.ic v(xrun1.xctl.act_state)={vdd} v(xrun1.xctl.keep)=0
.ic v(xrun1.xctl.xwe.store)={vdd} v(xrun1.xctl.xwe.store_b)=0
.ic v(xrun1.xctl.xaddr0.store)=0 v(xrun1.xctl.xaddr0.store_b)={vdd} v(xrun1.xctl.xaddr1.store)=0 v(xrun1.xctl.xaddr1.store_b)={vdd}
.ic v(xrun1.xctl.xaddr2.store)=0 v(xrun1.xctl.xaddr2.store_b)={vdd} v(xrun1.xctl.xaddr3.store)=0 v(xrun1.xctl.xaddr3.store_b)={vdd}
.ic v(xrun1.xctl.xcode0.store)={vdd} v(xrun1.xctl.xcode0.store_b)=0 v(xrun1.xctl.xcode1.store)={vdd} v(xrun1.xctl.xcode1.store_b)=0
.ic v(xrun1.xctl.xcode2.store)={vdd} v(xrun1.xctl.xcode2.store_b)=0

* RUN 2: act low with we held high
xrun2 clk_src vdd vss powerup_row
.ic v(xrun2.xctl.act_state)=0 v(xrun2.xctl.keep)={vdd}
.ic v(xrun2.xctl.xwe.store)={vdd} v(xrun2.xctl.xwe.store_b)=0

.tran 10p 8n
* 5 ps gave the same cycles to idle in both runs at ss_1v62_m40.
.options reltol=1e-3 trtol=7 klu
.save v(vdd) v(xrun1.pre_n) v(xrun1.se_in) v(xrun1.xtim.rwl) v(xrun2.pre_n) v(xrun2.se_in) v(xrun2.xtim.rwl)
.save v(xrun1.wl0) v(xrun1.wl1) v(xrun1.wl2) v(xrun1.wl3) v(xrun1.wl4) v(xrun1.wl5) v(xrun1.wl6) v(xrun1.wl7) v(xrun1.wl8) v(xrun1.wl9) v(xrun1.wl10) v(xrun1.wl11) v(xrun1.wl12) v(xrun1.wl13) v(xrun1.wl14) v(xrun1.wl15)
.save v(xrun2.wl0) v(xrun2.wl1) v(xrun2.wl2) v(xrun2.wl3) v(xrun2.wl4) v(xrun2.wl5) v(xrun2.wl6) v(xrun2.wl7) v(xrun2.wl8) v(xrun2.wl9) v(xrun2.wl10) v(xrun2.wl11) v(xrun2.wl12) v(xrun2.wl13) v(xrun2.wl14) v(xrun2.wl15)

.control
set num_threads=1
run
let supply = v(vdd)[0]
let low_level = 0.1 * supply
let wl_sum1 = v(xrun1.wl0) + v(xrun1.wl1) + v(xrun1.wl2) + v(xrun1.wl3) + v(xrun1.wl4) + v(xrun1.wl5) + v(xrun1.wl6) + v(xrun1.wl7) + v(xrun1.wl8) + v(xrun1.wl9) + v(xrun1.wl10) + v(xrun1.wl11) + v(xrun1.wl12) + v(xrun1.wl13) + v(xrun1.wl14) + v(xrun1.wl15) + v(xrun1.xtim.rwl)
let wl_sum2 = v(xrun2.wl0) + v(xrun2.wl1) + v(xrun2.wl2) + v(xrun2.wl3) + v(xrun2.wl4) + v(xrun2.wl5) + v(xrun2.wl6) + v(xrun2.wl7) + v(xrun2.wl8) + v(xrun2.wl9) + v(xrun2.wl10) + v(xrun2.wl11) + v(xrun2.wl12) + v(xrun2.wl13) + v(xrun2.wl14) + v(xrun2.wl15) + v(xrun2.xtim.rwl)

* IDLE CHECKS
* Idle is checked 50 ps before each rising clock edge: pre_n, se_in and the
* sum of every wordline (rwl included) all below 10% of the supply.
let worst = -1
let run = 1
while run <= 2
  let found = -1
  let check = 0
  while check < 3
    let at_time = 1.95e-9 + 3e-9 * check
    let pre_level = -1
    let se_level = -1
    let wl_level = -1
    if run = 1
      meas tran pre_level find v(xrun1.pre_n) at=$&at_time
      meas tran se_level find v(xrun1.se_in) at=$&at_time
      meas tran wl_level find wl_sum1 at=$&at_time
    else
      meas tran pre_level find v(xrun2.pre_n) at=$&at_time
      meas tran se_level find v(xrun2.se_in) at=$&at_time
      meas tran wl_level find wl_sum2 at=$&at_time
    end
    if found < 0 & pre_level > -1 & se_level > -1 & wl_level > -1
      if pre_level < low_level & se_level < low_level & wl_level < low_level
        let found = check
      end
    end
    let check = check + 1
  end
  echo "run $&run: first idle before rising edge $&found"
  if found < 0
    let worst = 99
  end
  if found > worst
    let worst = found
  end
  let run = run + 1
end

if worst >= 0 & worst < 99
  echo "cycles_to_idle = $&worst"
else
  echo "powerup: a run never reached idle within two cycles"
end
.endc
.end
