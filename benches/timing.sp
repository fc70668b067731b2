rusense timing path: se_in and data wordline gate after rep_en at each strobe code, and the advance a code gains
.include $ROOT/benches/lib/drivers.spice
.include $ROOT/netlist/rs_timing.spice
.include $ROOT/netlist/rs_decoder.spice
.include $ROOT/netlist/rs_array.spice

* The timing path alone, driven as the control drives it in a read, with the
* se driver and the decoder as its next stages. The other blocks of the read
* path do not bear on the two lines.

vsup vdd 0 {vdd}
vgnd vss 0 0

* CONTROL EDGES
* One read a cycle at codes 0 to 7, 4.5 ns apart as in the strobe bench. In
* the read path rep_en rises with act and pre_n follows. Here rep_en comes
* 100 ps after act, which moves every code alike, and the figures are
* differences between codes. The three fall at a fixed time, 2.9 ns after act,
* which is after se_in at code 7 at every corner; a cycle whose se_in comes
* later is void. The captured code moves while act is low.
vact act_src vss pulse(0 {vdd} 1n 30p 30p 2.87n 4.5n)
vpre pre_src vss pulse(0 {vdd} 1.02n 30p 30p 2.95n 4.5n)
vrep rep_src vss pulse(0 {vdd} 1.1n 30p 30p 2.77n 4.5n)
vcode0 code0_src vss pulse(0 {vdd} 4.6n 30p 30p 4.47n 9n)
vcode1 code1_src vss pulse(0 {vdd} 9.1n 30p 30p 8.97n 18n)
vcode2 code2_src vss pulse(0 {vdd} 18.1n 30p 30p 17.97n 36n)
xbact act_src act vdd vss tb_buf
xbpre pre_src pre_n vdd vss tb_buf
xbrep rep_src rep_en vdd vss tb_buf
xbren vdd ren vdd vss tb_buf
xbwen vss wen vdd vss tb_buf

* A read takes the captured code into both lines.
xbcs0 code0_src cs0 vdd vss tb_buf
xbcs1 code1_src cs1 vdd vss tb_buf
xbcs2 code2_src cs2 vdd vss tb_buf
xbcw0 code0_src cw0 vdd vss tb_buf
xbcw1 code1_src cw1 vdd vss tb_buf
xbcw2 code2_src cw2 vdd vss tb_buf

* TIMING PATH
xtim rep_en act pre_n wen cs0 cs1 cs2 cw0 cw1 cw2 se_in wlg vdd vss rs_timing

* LOADS ON SE_IN
* The se driver, and one bench inverter whose 3 um of gate stands for the
* control's four gates on se_in (2.9 um). se carries the 16 amplifiers'
* gates and trunk as a lump, which the driver's first stage keeps from se_in.
xsed se_in ren act se vdd vss rs_se_driver
xctl_load se_in done_load vdd vss tb_inv
cse se vss 150f
cw_sein se_in vss 4f

* LOADS ON WLG
* The decoder with row 9 selected, and that row's wordline driver. The other
* rows' gates hold their outputs and load wlg alone.
xba0 vdd a0 vdd vss tb_buf
xba1 vss a1 vdd vss tb_buf
xba2 vss a2 vdd vss tb_buf
xba3 vdd a3 vdd vss tb_buf
xdec a0 a1 a2 a3 wlg sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 vdd vss rs_decoder
xwl9 sel9 wl9 vdd vss rs_wl_driver
cw_wl9 wl9 vss 9.6f
cw_a0 a0 vss 6f
cw_a1 a1 vss 6f
cw_a2 a2 vss 6f
cw_a3 a3 vss 6f

.tran 10p 37n
.options reltol=1e-3 trtol=7 klu
.save v(vdd) v(act) v(rep_en) v(se_in) v(wlg) v(wl9) v(se)

.control
set num_threads=1
run
let half = v(vdd)[0] / 2
let low = v(vdd)[0] / 10

* PER-CYCLE EDGES
* Cycle k reads at code k. Times are from rep_en rising, 50% to 50%. A
* measure that fails keeps its old value, so each starts at -1, and a cycle
* counts only when all its edges ran in order.
let period = 4.5e-9
let codes = 8
let se_time = vector(codes)
let wl_time = vector(codes)
let ran = vector(codes)
let k = 0
while k < codes
  let start = 0.8e-9 + period * k
  let stop = start + period
  let t_rep = -1
  let t_se = -1
  let t_act = -1
  let wl_peak = -1
  meas tran t_rep when v(rep_en)=$&half rise=1 td=$&start
  meas tran t_se when v(se_in)=$&half rise=1 td=$&start
  meas tran t_act when v(act)=$&half fall=1 td=$&start
  meas tran wl_peak max v(wlg) from=$&start to=$&stop
  let ran[k] = (t_rep gt start) * (t_se gt t_rep) * (t_act gt t_se) * (t_act lt stop) * (wl_peak gt -1)
  let se_time[k] = t_se - t_rep

  * A code 0 read leaves the data wordline low.
  if k = 0
    let ran[k] = ran[k] * (wl_peak lt low)
  else
    let t_wl = -1
    meas tran t_wl when v(wlg)=$&half rise=1 td=$&start
    let ran[k] = ran[k] * (t_wl gt t_rep) * (t_wl lt t_act)
    let wl_time[k] = t_wl - t_rep
  end
  let k = k + 1
end

* FIGURES
* T is the strobe line's step over codes 0 to 7, T - delta the wordline
* line's over codes 1 to 7, and delta the advance of se over the data wordline
* that each code from 2 to 7 adds to the one before.
if vecmin(ran) > 0
  let se_ps = se_time * 1e12
  let wl_ps = wl_time * 1e12
  let k = 0
  while k < codes
    let value = se_ps[k]
    echo "se_in_code{$&k}_ps = $&value"
    if k > 0
      let value = wl_ps[k]
      echo "wlg_code{$&k}_ps = $&value"
    end
    let k = k + 1
  end

  let strobe_steps = vector(7)
  let wl_steps = vector(6)
  let deltas = vector(6)
  let k = 0
  while k < 7
    let strobe_steps[k] = se_ps[k + 1] - se_ps[k]
    if k > 0
      let wl_steps[k - 1] = wl_ps[k + 1] - wl_ps[k]
      let deltas[k - 1] = strobe_steps[k] - wl_steps[k - 1]
    end
    let k = k + 1
  end
  let value = vecmin(strobe_steps)
  echo "strobe_step_min_ps = $&value"
  let value = vecmax(strobe_steps)
  echo "strobe_step_max_ps = $&value"
  let value = vecmin(wl_steps)
  echo "wl_step_min_ps = $&value"
  let value = vecmax(wl_steps)
  echo "wl_step_max_ps = $&value"
  let value = vecmin(deltas)
  echo "delta_min_ps = $&value"
  let value = vecmax(deltas)
  echo "delta_max_ps = $&value"
  let value = se_ps[1] - wl_ps[1]
  echo "lead_code1_ps = $&value"
else
  echo "timing: a cycle lacks its rep_en, se_in, wordline or act edge, or a code 0 read raised the wordline"
  print ran
end
.endc
.end
