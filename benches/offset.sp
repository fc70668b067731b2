* rusense offset: input offset of sense amplifier column 1 by bisection over repeated strobes

.include $ROOT/netlist/rs_slice.spice
.include $ROOT/benches/lib/drivers.spice

* The higher bitline sits at the precharge level and the other one is dv below it,
* so bl - blb = dv with the common mode of a real read.
.param dv = 0
.param bl_level = {vdd - 0.5 * (abs(dv) - dv)}
.param blb_level = {vdd - 0.5 * (abs(dv) + dv)}

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* CONTROLS
* Precharge stays off, and the bitlines are held by the bench sources below.
vpre pre_src 0 {vdd}
xpre pre_src pre_n vdd vss tb_buf
ven en_src 0 {vdd}
xren en_src ren vdd vss tb_buf
xact en_src act vdd vss tb_buf
vse se_src 0 pulse(0 {vdd} 100p 40p 40p 2n 4n)
xse se_src se_in vdd vss tb_buf

* BITLINES
* A 5 kOhm source resistance keeps the kickback of the strobe on the bitline, as
* the floating bitline of a read sees it. 25 fF plus the amplifier and precharge
* gives about 35 fF on each line.
vbl bl_src 0 {bl_level}
vblb blb_src 0 {blb_level}
rbl0 bl_src bl0 5k
rbl1 bl_src bl1 5k
rbl2 bl_src bl2 5k
rbl3 bl_src bl3 5k
rblb0 blb_src blb0 5k
rblb1 blb_src blb1 5k
rblb2 blb_src blb2 5k
rblb3 blb_src blb3 5k
cbl0 bl0 vss 25f
cbl1 bl1 vss 25f
cbl2 bl2 vss 25f
cbl3 bl3 vss 25f
cblb0 blb0 vss 25f
cblb1 blb1 vss 25f
cblb2 blb2 vss 25f
cblb3 blb3 vss 25f

* SLICE
xslice pre_n se_in ren act bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 q0 q1 q2 q3 se vdd vss rs_slice
cq0 q0 vss 10f
cq1 q1 vss 10f
cq2 q2 vss 10f
cq3 q3 vss 10f

* COLUMNS 4 TO 15 ON SE
* Their bitlines are shared, since only their load on se matters here.
rblx bl_src blx 5k
rblbx blb_src blbx 5k
cblx blx vss 300f
cblbx blbx vss 300f
cse_trunk se vss 7.2f
xsa4 se blx blbx out4 outb4 vdd vss rs_sense_amp
xsa5 se blx blbx out5 outb5 vdd vss rs_sense_amp
xsa6 se blx blbx out6 outb6 vdd vss rs_sense_amp
xsa7 se blx blbx out7 outb7 vdd vss rs_sense_amp
xsa8 se blx blbx out8 outb8 vdd vss rs_sense_amp
xsa9 se blx blbx out9 outb9 vdd vss rs_sense_amp
xsa10 se blx blbx out10 outb10 vdd vss rs_sense_amp
xsa11 se blx blbx out11 outb11 vdd vss rs_sense_amp
xsa12 se blx blbx out12 outb12 vdd vss rs_sense_amp
xsa13 se blx blbx out13 outb13 vdd vss rs_sense_amp
xsa14 se blx blbx out14 outb14 vdd vss rs_sense_amp
xsa15 se blx blbx out15 outb15 vdd vss rs_sense_amp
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

* LATCH STATES
.ic v(xslice.xlat0.state)=0 v(xslice.xlat1.state)=0 v(xslice.xlat2.state)=0 v(xslice.xlat3.state)=0
.ic v(xlat4.state)=0 v(xlat5.state)=0 v(xlat6.state)=0 v(xlat7.state)=0
.ic v(xlat8.state)=0 v(xlat9.state)=0 v(xlat10.state)=0 v(xlat11.state)=0
.ic v(xlat12.state)=0 v(xlat13.state)=0 v(xlat14.state)=0 v(xlat15.state)=0

.control
set num_threads=1
save xslice.out1 xslice.outb1

* BISECTION
* Eight strobes over +-40 mV leave a 0.31 mV interval. The sign of out1 - outb1 at
* the end of each strobe is the decision. Near the offset the latch starts from a
* fraction of a millivolt, so each strobe gets 0.7 ns after se to reach a 50 mV
* split, and a smaller split counts as no decision.
let low = -0.04
let high = 0.04
let above = 0
let below = 0
let undecided = 0
repeat 8
  let middle = (low + high) / 2
  alterparam dv = $&middle
  reset
  tran 2p 1.1n
  let split = v(xslice.out1)[length(time) - 1] - v(xslice.outb1)[length(time) - 1]
  if split > 0.05
    let high = middle
    let above = above + 1
  else
    if split < -0.05
      let low = middle
      let below = below + 1
    else
      let undecided = undecided + 1
    end
  end
  destroy all
end

* RESULT
* Only a search that saw both decisions and no undecided strobe gives a figure.
if above > 0
  if below > 0
    if undecided = 0
      let offset_mv = 500 * (low + high)
      echo "offset_mv = $&offset_mv"
    end
  end
end
.endc

.end
