rusense offset: input offset of sense amplifier column 1 on precharged floating bitlines, by bisection over repeated reads

.include $ROOT/netlist/rs_slice.spice
.include $ROOT/benches/lib/drivers.spice

* The input is a charge step through a small capacitor onto one released
* bitline. kick is the step at the source in volts: positive pulls blb1 down,
* negative pulls bl1 down. The bitline sees about 37 mV a volt at tt_1v80_25,
* and the figure uses the differential measured at se, not this ratio.
.param kick = 0
.param kick_blb = {max(kick, 0)}
.param kick_bl = {max(-kick, 0)}

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* CONTROLS
* Two reads. The first one has a large input and leaves every output latch in
* a known state. The second one carries the trial input after 3 ns with se low,
* in which the amplifier resets and the bitlines settle. A read cycle at the
* 5 ns period leaves more: act falls 57 to 137 ps after se rises (strobe
* bench, five corners) and se follows through its driver (177 to 324 ps), so
* se is high for about 0.5 ns at most. pre_n releases the bitlines 100 ps before the step and 200 ps
* before se_in.
vpre pre_src 0 pwl(0 0 0.15n 0 0.19n {vdd} 0.85n {vdd} 0.89n 0 3.65n 0 3.69n {vdd})
xpre pre_src pre_n vdd vss tb_buf
ven en_src 0 {vdd}
xren en_src ren vdd vss tb_buf
xact en_src act vdd vss tb_buf
vse se_src 0 pwl(0 0 0.35n 0 0.39n {vdd} 0.8n {vdd} 0.84n 0 3.85n 0 3.89n {vdd})
xse se_src se_in vdd vss tb_buf

* CHARGE STEPS
* The steps fall after release and return while precharge holds the lines.
vkick_blb kick_blb_src 0 pwl(0 0 0.25n 0 0.3n -1.6 0.95n -1.6 1.1n 0 3.75n 0 3.8n {-kick_blb})
vkick_bl kick_bl_src 0 pwl(0 0 3.75n 0 3.8n {-kick_bl})
vkick_other kick_other_src 0 pwl(0 0 0.25n 0 0.3n -1.6 0.95n -1.6 1.1n 0 3.75n 0 3.8n -1.6)
ckick_blb1 blb1 kick_blb_src 2f
ckick_bl1 bl1 kick_bl_src 2f
ckick_blb0 blb0 kick_other_src 2f
ckick_blb2 blb2 kick_other_src 2f
ckick_blb3 blb3 kick_other_src 2f

* COLUMN LOADS
* Sixteen access junctions, the write driver and 6.4 fF of wire on each line,
* from make size. The amplifier and the precharge are in the slice.
cbl0 bl0 vss 12f
cbl1 bl1 vss 12f
cbl2 bl2 vss 12f
cbl3 bl3 vss 12f
cblb0 blb0 vss 12f
cblb1 blb1 vss 12f
cblb2 blb2 vss 12f
cblb3 blb3 vss 12f

* SLICE
xslice pre_n se_in ren act bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 q0 q1 q2 q3 se vdd vss rs_slice
cq0 q0 vss 10f
cq1 q1 vss 10f
cq2 q2 vss 10f
cq3 q3 vss 10f

* COLUMNS 4 TO 15 ON SE
* A divider gives them about 90 mV of input, so they resolve promptly and
* load se as in a read.
rref1 vdd ref 1k
rref2 ref vss 19k
cref ref vss 1p
cse_trunk se vss 7.2f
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

* TRANSIENT SETTING
* The read bench's tolerances and solver
.options reltol=1e-3 trtol=7 klu

.control
set num_threads=1
save xslice.out1 xslice.outb1 bl1 blb1 se q1 vdd

* BISECTION
* The first bracket is +-0.64 V of kick, about +-24 mV at the bitline at
* tt_1v80_25, which the 30 samples run so far (-8.9 to +16.5 mV) fill to about
* two thirds. Five reads leave an interval of about 1.5 mV, whose 0.4 mV rms
* of rounding adds under 0.5% to a sigma of 5 mV. A search that
* has shrunk to that interval with one decision only moves its untried bound
* out by the first bracket's width and goes on, at most twice (about +-120
* mV), so a sample beyond the bracket is still found and one beyond that
* gives no figure. The decision is the sign of out1 - outb1 about 0.9 ns after
* se_in (the end of the run), and a split under 50 mV counts as a balanced
* read. Each read also gives the differential that the amplifier saw at se's
* 50% point.
let low = -0.64
let high = 0.64
let width = high - low
let resolution = width / 30
let widened = 0
let low_dv = 0
let high_dv = 0
let balanced_dv = 0
let above = 0
let below = 0
let balanced = 0
let missed = 0
repeat 21
  let middle = (low + high) / 2
  alterparam kick = $&middle
  reset
  tran 5p 4.8n
  let half = v(vdd)[0] / 2
  let input = v(bl1) - v(blb1)
  let dv_se = 1
  meas tran dv_se find input when v(se)=$&half rise=2
  if dv_se = 1
    let missed = missed + 1
  end
  let split = v(xslice.out1)[length(time) - 1] - v(xslice.outb1)[length(time) - 1]
  if split > 0.05
    let high = middle
    let high_dv = dv_se
    let above = above + 1
  else
    if split < -0.05
      let low = middle
      let low_dv = dv_se
      let below = below + 1
    else
      let balanced_dv = dv_se
      let balanced = 1
    end
  end
  destroy all
  if balanced > 0
    break
  end
  if high - low < resolution
    if (above > 0 & below > 0) | widened >= 2
      break
    end
    if below = 0
      let low = low - width
    else
      let high = high + width
    end
    let widened = widened + 1
  end
end

* RESULT
* A search gives a figure once it has seen both decisions, or a balanced read,
* and every se edge. The offset is the bitline differential at se midway
* between the last read of each decision. A read still balanced at the end of
* the run sits at the offset, even as the first read of the search (at the
* slowest corners), so it ends the search and its own differential is the offset.
if ((above > 0 & below > 0) | balanced > 0) & missed = 0
  let offset_mv = 500 * (low_dv + high_dv)
  if balanced > 0
    let offset_mv = 1000 * balanced_dv
    echo "offset: search ended on a balanced read"
  end
  let interval_mv = 1000 * (high_dv - low_dv)
  echo "offset_mv = $&offset_mv"
  echo "offset: last interval $&interval_mv mV at the bitlines"
else
  echo "offset: search gave no figure (above $&above, below $&below, missed $&missed)"
end
.endc

.end
