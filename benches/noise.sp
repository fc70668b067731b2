* rusense noise: input-referred noise of the sense amplifier at its balanced strobe point

.include $ROOT/benches/lib/drivers.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0

* STROBE
* se is held at the level where the input pair's drains have fallen one threshold
* below vdd, the moment the latch takes over from the input pair. With se fully
* high the drains collapse to vss and the input pair has no gain, which makes
* the input-referred figure meaningless.
vse se_src 0 dc {vdd}
rse se_src se 1k noisy=0

* BITLINES AT THE PRECHARGE LEVEL
* The 100 Ohm source resistors are noiseless, so the figure holds the amplifier's
* own noise and not that of the bench. Their pole lies far above the band.
vbl bl_src 0 dc {vdd} ac 1
vblb blb_src 0 dc {vdd}
rbl bl_src bl 100 noisy=0
rblb blb_src blb 100 noisy=0
cbl bl vss 25f
cblb blb vss 25f

* TIMING COPY
* A second amplifier, strobed by the se driver into 16 amplifiers and the trunk,
* gives the integration time that sets the noise band at this corner.
vstep step_src 0 pulse(0 {vdd} 50p 40p 40p 1n 2n)
xstep_in step_src step_in vdd vss tb_buf
xstep_driver step_in vdd vdd step_se vdd vss rs_se_driver
cstep_trunk step_se vss 10f
rstep_bl bl_src step_bl 100 noisy=0
rstep_blb blb_src step_blb 100 noisy=0
cstep_bl step_bl vss 25f
cstep_blb step_blb vss 25f
xstep step_se step_bl step_blb step_out step_outb vdd vss rs_sense_amp
xstep_latch step_out step_outb step_q vdd vss rs_out_latch
cstep_q step_q vss 10f
xstep_load1 step_se step_bl step_blb load_out1 load_outb1 vdd vss rs_sense_amp
xstep_load2 step_se step_bl step_blb load_out2 load_outb2 vdd vss rs_sense_amp
xstep_load3 step_se step_bl step_blb load_out3 load_outb3 vdd vss rs_sense_amp
xstep_load4 step_se step_bl step_blb load_out4 load_outb4 vdd vss rs_sense_amp
xstep_load5 step_se step_bl step_blb load_out5 load_outb5 vdd vss rs_sense_amp
xstep_load6 step_se step_bl step_blb load_out6 load_outb6 vdd vss rs_sense_amp
xstep_load7 step_se step_bl step_blb load_out7 load_outb7 vdd vss rs_sense_amp
xstep_load8 step_se step_bl step_blb load_out8 load_outb8 vdd vss rs_sense_amp
xstep_load9 step_se step_bl step_blb load_out9 load_outb9 vdd vss rs_sense_amp
xstep_load10 step_se step_bl step_blb load_out10 load_outb10 vdd vss rs_sense_amp
xstep_load11 step_se step_bl step_blb load_out11 load_outb11 vdd vss rs_sense_amp
xstep_load12 step_se step_bl step_blb load_out12 load_outb12 vdd vss rs_sense_amp
xstep_load13 step_se step_bl step_blb load_out13 load_outb13 vdd vss rs_sense_amp
xstep_load14 step_se step_bl step_blb load_out14 load_outb14 vdd vss rs_sense_amp
xstep_load15 step_se step_bl step_blb load_out15 load_outb15 vdd vss rs_sense_amp
.ic v(xstep_latch.state)=0

* AMPLIFIER AND ITS OUTPUT LATCH
xsa se bl blb out outb vdd vss rs_sense_amp
xlat out outb q vdd vss rs_out_latch
cout out vss 0.8f
coutb outb vss 0.8f
cq q vss 10f
.nodeset v(xlat.state)=0 v(xlat.state_b)={vdd}

.control
set num_threads=1

* INTEGRATION TIME
* From se at half supply until the input pair's drains are one threshold down.
save step_se xstep.pair_bl vdd
tran 1p 0.6n
let half = v(vdd)[0] / 2
let drain_level = v(vdd)[0] - 0.5
meas tran strobe_time when v(step_se)=$&half rise=1
meas tran drain_time when v(xstep.pair_bl)=$&drain_level fall=1
setplot const
let band = 0.5 / (tran1.drain_time - tran1.strobe_time)
let drain_level = tran1.drain_level
delete all

* STROBE POINT
dc vse 0 2 0.005
meas dc se_level when v(xsa.pair_bl)=$&drain_level fall=1
alter vse dc = $&se_level

* BALANCED POINT
* With equal inputs out and outb must sit together. A latched point gives no figure.
op
let split = abs(v(out) - v(outb))
if split < 1e-3

* NOISE BAND
* This is an estimate from .noise, since ngspice has no periodic noise analysis.
* The amplifier integrates its input on the input pair's drains for the time T
* measured above (75 ps in this bench at tt_1v80_25) before the latch takes over,
* and an integration over T has a noise bandwidth of 1/(2T). The input-referred
* density at those drains is therefore integrated from 1 MHz to 1/(2T). The input
* pair runs here at a small part of its strobe current, so the figure is
* pessimistic.
  noise v(xsa.pair_bl, xsa.pair_blb) vbl dec 40 1meg $&band 1
  setplot noise2
  let vn_mv = inoise_total * 1000
  echo "vn_mv = $&vn_mv"

* BREAKDOWN
* Share of the input-referred noise power, per device of the amplifier and for
* the output latch as a whole. The summary points of .noise keep each
* generator's integral.
  let total_power = inoise_total^2
  foreach device m.xsa.xm1.msky130_fd_pr__nfet_01v8 m.xsa.xm2.msky130_fd_pr__nfet_01v8 m.xsa.xm3.msky130_fd_pr__nfet_01v8 m.xsa.xm4.msky130_fd_pr__nfet_01v8 m.xsa.xm11.msky130_fd_pr__nfet_01v8 m.xsa.xm5.msky130_fd_pr__pfet_01v8 m.xsa.xm6.msky130_fd_pr__pfet_01v8 m.xsa.xm7.msky130_fd_pr__pfet_01v8 m.xsa.xm8.msky130_fd_pr__pfet_01v8 m.xsa.xm9.msky130_fd_pr__pfet_01v8 m.xsa.xm10.msky130_fd_pr__pfet_01v8
    let share = 100 * inoise_total.$device^2 / total_power
    echo "noise share, $device: $&share %"
  end
  let latch_power = 0
  foreach device m.xlat.xm2.msky130_fd_pr__nfet_01v8 m.xlat.xm4.msky130_fd_pr__nfet_01v8 m.xlat.xm7.msky130_fd_pr__nfet_01v8 m.xlat.xm8.msky130_fd_pr__nfet_01v8 m.xlat.xm11.msky130_fd_pr__nfet_01v8 m.xlat.xm12.msky130_fd_pr__nfet_01v8 m.xlat.xm15.msky130_fd_pr__nfet_01v8 m.xlat.xm16.msky130_fd_pr__nfet_01v8 m.xlat.xm1.msky130_fd_pr__pfet_01v8 m.xlat.xm3.msky130_fd_pr__pfet_01v8 m.xlat.xm5.msky130_fd_pr__pfet_01v8 m.xlat.xm6.msky130_fd_pr__pfet_01v8 m.xlat.xm9.msky130_fd_pr__pfet_01v8 m.xlat.xm10.msky130_fd_pr__pfet_01v8 m.xlat.xm13.msky130_fd_pr__pfet_01v8 m.xlat.xm14.msky130_fd_pr__pfet_01v8
    let latch_power = latch_power + inoise_total.$device^2
  end
  let share = 100 * latch_power / total_power
  echo "noise share, output latch: $&share %"
end
.endc

.end
