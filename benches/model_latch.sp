rusense model latch: amplifier and output latch delay of the drawn slice against input difference
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/lib/drivers.spice

* Input difference of each slice column in the second strobe, in volts.
* Positive leaves blb low, so outb falls and q rises.
.param dv0 = 0.1
.param dv1 = -0.1
.param dv2 = 0.1
.param dv3 = -0.1

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* STROBE
* Two strobes 3 ns apart. The first decides each column the other way with
* 100 mV, so that the second one moves q, as every read in the read bench does.
* The amplifier's 1 um precharge devices need about 1 ns to restore the pair
* drains after se falls, so the strobes are not closer.
vse se_src 0 pulse(0 {vdd} 200p 50p 50p 950p 3n)
ven en_src 0 {vdd}
xse se_src se_in vdd vss tb_buf
xren en_src ren vdd vss tb_buf
xact en_src act vdd vss tb_buf

* BITLINES
* Each level steps between the strobes, once se is low. The strobe kicks the
* lines by a few hundred mV, and the 1 kOhm sources settle them again well
* before the next strobe. The fit takes the differential that the amplifier
* holds at its commit point, not the source's.
vbl0 bl_src0 0 pwl(0 {vdd - 0.1*max(0, sgn(dv0))} 2.2n {vdd - 0.1*max(0, sgn(dv0))} 2.25n {vdd - max(0, -dv0)})
vblb0 blb_src0 0 pwl(0 {vdd - 0.1*max(0, -sgn(dv0))} 2.2n {vdd - 0.1*max(0, -sgn(dv0))} 2.25n {vdd - max(0, dv0)})
vbl1 bl_src1 0 pwl(0 {vdd - 0.1*max(0, sgn(dv1))} 2.2n {vdd - 0.1*max(0, sgn(dv1))} 2.25n {vdd - max(0, -dv1)})
vblb1 blb_src1 0 pwl(0 {vdd - 0.1*max(0, -sgn(dv1))} 2.2n {vdd - 0.1*max(0, -sgn(dv1))} 2.25n {vdd - max(0, dv1)})
vbl2 bl_src2 0 pwl(0 {vdd - 0.1*max(0, sgn(dv2))} 2.2n {vdd - 0.1*max(0, sgn(dv2))} 2.25n {vdd - max(0, -dv2)})
vblb2 blb_src2 0 pwl(0 {vdd - 0.1*max(0, -sgn(dv2))} 2.2n {vdd - 0.1*max(0, -sgn(dv2))} 2.25n {vdd - max(0, dv2)})
vbl3 bl_src3 0 pwl(0 {vdd - 0.1*max(0, sgn(dv3))} 2.2n {vdd - 0.1*max(0, sgn(dv3))} 2.25n {vdd - max(0, -dv3)})
vblb3 blb_src3 0 pwl(0 {vdd - 0.1*max(0, -sgn(dv3))} 2.2n {vdd - 0.1*max(0, -sgn(dv3))} 2.25n {vdd - max(0, dv3)})
rbl0 bl_src0 bl0 1k
rblb0 blb_src0 blb0 1k
rbl1 bl_src1 bl1 1k
rblb1 blb_src1 blb1 1k
rbl2 bl_src2 bl2 1k
rblb2 blb_src2 blb2 1k
rbl3 bl_src3 bl3 1k
rblb3 blb_src3 blb3 1k

* Sixteen access junctions, the write driver and 6.4 fF of wire on each line,
* from make size. The amplifier and the precharge are in the slice.
cbl0 bl0 vss 12f
cblb0 blb0 vss 12f
cbl1 bl1 vss 12f
cblb1 blb1 vss 12f
cbl2 bl2 vss 12f
cblb2 blb2 vss 12f
cbl3 bl3 vss 12f
cblb3 blb3 vss 12f

* SLICE AND THE OTHER AMPLIFIERS
* Amplifiers 4 to 15 load se as in the read path. They see a fixed 90 mV
* from a divider.
xslice vdd se_in ren act bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 q0 q1 q2 q3 se vdd vss rs_slice
cq0 q0 vss 10f
cq1 q1 vss 10f
cq2 q2 vss 10f
cq3 q3 vss 10f
rref1 vdd ref 1k
rref2 ref vss 19k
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

* The read bench's transient setting
.options reltol=1e-3 trtol=7 klu

.control
set num_threads=1
save se q0 q1 q2 q3 bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 xslice.xsa0.pair_bl xslice.xsa0.pair_blb xslice.xsa1.pair_bl xslice.xsa1.pair_blb xslice.xsa2.pair_bl xslice.xsa2.pair_blb xslice.xsa3.pair_bl xslice.xsa3.pair_blb xslice.out0 xslice.outb0 xslice.out1 xslice.outb1 xslice.out2 xslice.outb2 xslice.out3 xslice.outb3 vdd

* SWEEP
* Each run gives every column the same size of difference, with the signs
* of the first half of the runs swapped in the second half, so each column
* decides both ways. The sizes start at 10 mV because at ss_1v62_m40 a 4 mV
* input left out and outb both near mid-supply to the end of the se pulse.
compose sizes values 0.01 0.02 0.04 0.08 0.16 0.3
let count = length(sizes)
let run = 0
while run lt 2*count
  let second = run ge count
  let size = sizes[run - count*second]
  let sign = 1 - 2*second
  let even = sign*size
  let odd = -sign*size
  alterparam dv0 = $&even
  alterparam dv1 = $&odd
  alterparam dv2 = $&even
  alterparam dv3 = $&odd
  reset
  tran 5p 5.6n

  * SECOND STROBE
  * The commit point is when the input pair's drains have fallen 0.5 V.
  let half = v(vdd)[0]/2
  let committed = v(vdd)[0] - 0.5
  let drains0 = (v(xslice.xsa0.pair_bl) + v(xslice.xsa0.pair_blb))/2
  let drains1 = (v(xslice.xsa1.pair_bl) + v(xslice.xsa1.pair_blb))/2
  let drains2 = (v(xslice.xsa2.pair_bl) + v(xslice.xsa2.pair_blb))/2
  let drains3 = (v(xslice.xsa3.pair_bl) + v(xslice.xsa3.pair_blb))/2
  let input0 = v(bl0) - v(blb0)
  let input1 = v(bl1) - v(blb1)
  let input2 = v(bl2) - v(blb2)
  let input3 = v(bl3) - v(blb3)
  let t_se = -1
  meas tran t_se when v(se)=$&half rise=2
  let c = 0
  while c lt 4
    let falling = -1
    let t_q = -1
    let t_commit = -1
    let polarity = sign*(1 - 2*(c % 2))
    meas tran t_commit when drains$&c=$&committed fall=1 td=$&t_se
    if polarity gt 0
      meas tran falling when v(xslice.outb$&c)=$&half fall=1 td=$&t_se
      meas tran t_q when v(q$&c)=$&half rise=1 td=$&t_se
    else
      meas tran falling when v(xslice.out$&c)=$&half fall=1 td=$&t_se
      meas tran t_q when v(q$&c)=$&half fall=1 td=$&t_se
    end
    if (t_se gt 0) and (t_commit gt t_se) and (falling gt t_se) and (t_q gt falling)
      * 10 V lies outside any node's swing, so a find that failed shows.
      let commit_dv = 10
      meas tran commit_dv find input$&c at=$&t_commit
      if abs(commit_dv) lt 5
        let latch_ps = (falling - t_se)*1e12
        let out_ps = (t_q - falling)*1e12
        let input_mv = commit_dv*1e3
        echo "latch_r{$&run}_c{$&c}_ps = $&latch_ps"
        echo "out_r{$&run}_c{$&c}_ps = $&out_ps"
        echo "input_r{$&run}_c{$&c}_mv = $&input_mv"
      else
        echo "model latch: run $&run column $&c lacks its input at the commit point"
      end
    else
      echo "model latch: run $&run column $&c lacks an edge"
    end
    let c = c + 1
  end
  destroy all
  let run = run + 1
end
.endc
.end
