# Design failures

Each entry gives what failed, its cause and the fix. Figures name the run that showed them.

## Read bench stuck in the operating point
- Seen: the first schematic read bench at tt_1v80_25 spent over 10 minutes in dynamic gmin stepping before it was stopped.
- Cause: the control's act state is a loop of two gates with no preferred state at DC, on top of 256 preset cells and the output latches.
- Fix: the read bench sets the control idle with .ic on act_state and keep, as the strobe bench does. The operating point then took about a minute.

## Read measures ran against an unsaved supply node
- Seen: the same run printed errors = 0 while every timing measure had failed.
- Cause: the threshold was taken from v(vdd), which the .save list left out, so every comparison with it silently failed and the error count stayed at its start value.
- Fix: v(vdd) is saved, the threshold starts at -1 and a bad threshold counts as a missing measure, every sampled bit is checked to have been measured, and errors is printed only when every bit was sampled.

## Decoder and control netlists lost ports
- Seen: rs_decoder came out of make netlist with ports only up to sel14, and rs_control was cut the same way.
- Cause: xschem wraps a long .subckt line into comment continuation lines (`*+`), and the netlist rule restored only the first line.
- Fix: the rule restores the continuation lines too.

## Wordline path too slow
- Seen: wl_en to wordline took 155 ps at tt against 120 ps in a one-row bench.
- Cause: the driver stage ran at a fan-out of about 8 and the NAND3 at about 3.
- Fix: NAND3 NMOS 2.0 um and driver PMOS 4.8 um, NMOS 1.5 um, skewed for the rise, giving 122 ps. The wordline fall is slower (229 ps at tt).

## Precharge too weak
- Seen: 350 ps to restore 99% of vdd at tt, and 271 mV of imbalance 300 ps after pre_n at ss_1v62_m40.
- Fix: 3.0 um precharge devices and a 1.5 um equalizer, giving 198 ps at tt and 14 mV at ss.

## Systematic offset from the output latch
- Seen: about 36 mV of offset with a NAND set-reset latch on out and outb.
- Cause: out drove the bottom of one NAND stack and outb the top of the other, and their loads depended on the stored state. 1 fF of imbalance moved the offset by more than 40 mV.
- Fix: equal inverters on out and outb ahead of a NOR latch, which leaves about 0.2 mV. The cell is a NOR latch behind inverters, not the NAND latch of the plan.

## Offset sigma over the limit
- Seen: 11.7 mV over 6 samples with a 2/0.3 NMOS latch pair.
- Cause: with the inputs near vdd the input pair runs at about 1 V of overdrive, so the NMOS latch's mismatch reached the input at a gain of about 1.4.
- Fix: input pair 8/0.35, NMOS latch 6/0.25, PMOS latch 1.5/0.15 and tail 3/0.15, giving 6.82 mV over 30 samples.

## Offset bench gave no figure near the offset
- Cause: near its offset the latch was still undecided after 1 ns at a 0.2 V threshold.
- Fix: the decision is the sign of a split of at least 50 mV, read 0.7 ns after se.

## Noise bench without gain
- Seen: 217 mV at the bias the plan names (se high, outputs balanced).
- Cause: with se fully high the input pair's drains sit at vss, so the pair is in triode and has no gain.
- Fix: se is biased where the drains sit one threshold below vdd, the point where the latch takes over, and noise is read at the drains.

## Output latch fall too slow
- Seen: q fell 207 ps after out.
- Cause: the reset inverter drove too many gates.
- Fix: wider input inverters and output device, giving 145 ps.

## Mismatch samples not reproduced outside sign-off
- Cause: sign-off's ngspice start-up sets ngbehavior=hsa, which changes the mismatch draws.
- Fix: make size writes the same start-up file, and scratch reruns point SPICE_USERINIT_DIR at sign-off's.

## Unequal strobe steps
- Seen: steps from 75 to 161 ps with a NAND-NAND mux tree ending in a NAND4.
- Cause: taps entered the series stacks at different positions.
- Fix: one NAND2 per tap and merge gates with swapped twin stacks, giving 100 to 104 ps at tt.

## Strobe steps too long
- Seen: 375 ps a step with four gates at L = 0.3 um, 145 ps at L = 0.15 um.
- Fix: a NAND2 and one inverter a stage at L = 0.17 um, giving 100 ps at tt, 150 to 160 ps at ss_1v62_m40 and 72 to 74 ps at ff_1v98_m40.

## Replica precharge on while the replica wordline rose
- Seen: the detector waited 262 ps.
- Cause: pre_n rose five gates after act, so the replica bitline's precharge fought the replica cells.
- Fix: pre_n is driven from the act latch through a NOR2 and one large inverter, ahead of rep_en, giving 80 ps for the detector.

## Precharge before the wordline fell
- Seen: pre_n fell 52 ps before the data wordline.
- Cause: the wordline delay fell back through the whole copy of the se driver, 434 ps after act.
- Fix: the copy ends in a NOR with inverted act, and the pre_n delay chain uses L = 0.4 um, giving 178 ps of margin at tt, 97 ps at ff_1v98_m40 and 262 ps at ss_1v62_m40.

## Code 0 read
- Seen: se at code 0 came 93 ps after the data wordline, with 360 mV on the bitline.
- Cause: the wordline copy was slower than the strobe path.
- Fix: a NAND3 straight into the output NOR, a faster act_b and a trimmed NAND3, so code 0 gives no differential at the corners run.

## Code register hold at ss
- Seen: code_hold_errors = 1 at ss_1v62_m40.
- Cause: the registers closed four gates after clk, more than 300 ps at ss.
- Fix: a NOR3 on the clk pin drives the transmission gates directly, and its series PMOS was widened from 2.5 to 5 um for the setup after a long cycle.

## Read bench operating point at ff_1v98_m40
- Seen: in the first whole signoff run the read bench at ff_1v98_m40 spent its 60 minutes in dynamic gmin stepping and gave no figure; the other four corners found their operating point at once.
- Cause: the operating point of a transient holds every .ic node with a large conductance. With the 512 preset cell nodes at ff_1v98_m40 the first Newton iteration failed, and gmin stepping did not converge. Without the cell presets it converged in under a minute. Spice3 gmin stepping, source stepping, itl1 = 1000, rshunt = 1e12, .nodeset beside the .ic, and presets on rows 0 and 15 only were each tried on the operating point alone, and none had converged when stopped after 4 to 12 minutes of CPU; an operating point found by a transient run (optran) converged but dropped the presets.
- Fix: the read bench skips the operating point (uic). It starts from the preset cells and the idle control with the supply up and every other node at 0, and settles for 2 ns before the first edge. A scratch run of the read deck to 1.95 ns at each of the five corners found none of the 256 preset cells lost, the control idle, pre_n low, the wordlines low and the bitlines at vdd. At ss_1v62_m40 pre_n is high from about 0.2 to 0.65 ns while the control settles, so the bitlines reach vdd only at about 1 ns, and q0 is still undecided (0.70 V) at 1.95 ns; the warm-up read, which is not checked, settles it before the first checked cycle.

## Latch noise over its limit (not fixed)
- Seen: vn_mv = 1.23 at tt_1v80_25 in the noise bench (schematic), against 1.2 mV rms; 1.42 at ss_1v62_m40 and 1.51 at sf_1v62_125.
- Cause: the integrated noise is kT/C-like on the small internal nodes of the latch; the input pair is sized for offset and speed, not for node capacitance.
- Attempt 1: 4 fF of gate capacitance added on the internal nodes pair_bl and pair_blb gave 1.19 mV at tt but slowed the resolution; reverted for a poor return.
- Attempt 2: 17 fF on the same nodes gave 1.125 mV at tt, still over the limit at the slow corners, with a larger loss of resolution time; reverted.
- Status: two attempts recorded; the row stays in signoff/pending with its figure. A third attempt (a longer input pair, which also lowers the offset) waits for the slice layout, where the node capacitances are known.

## Code 1 swing does not track the corners (not fixed)
- Seen: the data-bitline differential at code 1 is 27.7 mV at tt_1v80_25, 0.16 mV at ss_1v62_m40, 113 mV at ff_1v98_m40, 14.8 mV at sf_1v62_125 and 60.6 mV at fs_1v98_m40 in the strobe bench (signoff run, schematic), against a target swing of 74.2 mV from make size.
- Cause: the data wordline waits in a copy of the strobe path's gates, so code 0 holds at about 0 mV at every corner, but one step of the delay line is worth a different bitline swing at each corner. The replica's k does not move it: k = 12, as make size asks, gave 27.6 mV at tt_1v80_25 against 27.7 mV with k = 8 (strobe bench, signoff sim, schematic, k = 12 in a scratch copy).
- Status: open and listed in signoff/pending as margin_resolution, together with the need for steps of about 20 mV each.

## Shortest clock period at the slow corner
- Seen: the strobe bench runs a 4 ns period; its comments record that a 3 ns period left the slow corner at code 7 too little time to precharge before the next edge. That run is not in this tree and was not repeated.
- Cause: seven steps of 150 to 160 ps add about 1.1 ns to the slow corner's cycle, on top of the replica, the wordline fall and the precharge.
- Fix: none in the circuit; the row done_before_next_edge checks that done at code 7 comes before a 3 ns edge. The specification sets no cycle time.

## Access segments voided the strobe bench
- Seen: the first strobe bench with access segments gave no figure at tt_1v80_25, and signoff voided every strobe row.
- Cause: it measured the fall of outb0 as well as out0, and outb0 never falls when row 9 holds 0; a failed measure that other lines use voids the run.
- Fix: only out0, the output that falls in a correct read, is measured.

## Wordline edge kicks the bitlines through the long access device
- Seen: strobe bench at tt_1v80_25 (signoff sim, schematic), first run of the slower cell. The rising replica wordline took rbl from 1.93 to 2.27 V, and the detector tripped 287 ps after rwl. On the data column the bitline of the cell reading 0 sat 17 mV above its partner 50 ps after wl9 rose, and with wl9 75 ps ahead of se at code 7 the differential at se was 0.2 mV.
- Cause: the gate of the 0.42/1.4 access device couples the wordline edge into the bitline, and the long channel takes about 100 ps to carry the full read current, so the discharge starts well after the wordline's 50% point.
- Fix: the data wordline is placed earlier against se (next entry), and every cell of the replica row reads (K = 16), which brought the detector to 204 ps after rwl at tt.

## Data wordline too late for code 1
- Seen: the same run. wl9 rose 75 ps after se at code 1, codes 1 to 4 read wrong, and one code added 2 to 12 mV at the commit point.
- Cause: the copy of the se driver (its NAND3 and one inverter) ahead of the row NAND3 and the three-stage wordline driver made the wordline side about 140 ps longer than the strobe side.
- Fix: the copy is gone. The wordline's line ends in its own mux output gate sized for wlg, an AOI21 whose stop input ends the wordline, and a code 0 read is held by a write-only gate on tap 0. With three load units a tap on the strobe line the same bench gave 0.25 mV at the commit point at code 1 and 14.7 to 15.2 mV a code.

## Write wordline held into the next cycle
- Seen: strobe bench at tt_1v80_25, the code 0 write's wordline fell 215 ps before the next rising edge, and the read that followed failed.
- Cause: the wordline ended through the reset edge of the mux, whose devices were sized for the rising tap alone and were slowest into the wide output gate.
- Fix: the stop input of the output AOI21, three inverters after se_in, ends the wordline in reads and writes. The code 0 write's wordline pulse is 1051 ps at tt_1v80_25, 1513 ps at ss_1v62_m40 and 1255 ps at sf_1v62_125, and pre_n falls 118 ps or more after the later wordline at every corner.

## Strobe bench voided by a comparison in let
- Seen: "ambiguous output redirect" in the strobe bench log, and no figure.
- Cause: in ngspice's control language `>` in a let expression is an output redirection.
- Fix: comparisons in let use gt and lt.

## Lost cycles at ss_1v62_m40
- Seen: strobe bench at ss_1v62_m40 (signoff sim, schematic). With a 3.5 ns period act was cleared just after it was set in cycle 1 and se never rose. With done two inverters shorter and a 4 ns period, pre_n fell 3.52 ns after the code 7 edge, the next cycle kept code 7 (se 2.52 ns after clk where code 3 gives 1.98 ns), and the write after it failed.
- Cause: done was four L = 0.3 inverters after se_in and pre_n three L = 0.4 inverters after act, so se_in was still high at the next edge. With those shortened, the registers, which open only once pre_n falls, had 0.48 ns to take the new code before the edge.
- Fix: the precharge delay uses L = 0.25, done two inverters, and the strobe bench runs a 4.5 ns period. At ss_1v62_m40 a code 7 read then ends with act falling 2.89 ns after the edge, inside the 3 ns that the row done_before_next_edge allows, and every cycle reads right. The shortest period at code 7 at that corner is between 4 and 4.5 ns.

## Replica size moves the detector, not the differential
- Seen: strobe bench at tt_1v80_25 (signoff sim, schematic) with K = 8 replica cells in a scratch copy, against the design's K = 16. The detector fired 262.0 ps after the replica wordline against 203.8 ps, and se at code 1 came at 1261.2 ps after clk against 1200.5 ps. The commit-point differential at code 1 was 0.41 mV against 0.28 mV, and one code added 14.8 to 15.1 mV against 14.7 to 15.2 mV.
- Cause: pre_n rises 77 ps before rep_en, so the replica bitline is released first and its discharge times the detector. Both delay lines start at the detector, so that time is common to se and the data wordline.
- Fix: none needed. K = 16 is kept for the shorter access.

## Amplifier reset too slow for the larger latch
- Seen: in the first run of the offset bench on released bitlines (tt_1v80_25, schematic, no mismatch), every read decided for bl even with bl1 17.7 mV below blb1 at se. outb1 was still at 0.7 V 850 ps after se fell, and the bitlines had been lifted to 2.1 V through the input pair's gates while the pair drains recovered.
- Cause: the four precharge devices were still 0.84 um wide, against the 16 um input pair and 12 um NMOS latch on the nodes they reset, so the next read started from the last decision.
- Fix: 2/0.15 on the pair drains and 1.5/0.15 on out and outb, with the tail at 4/0.15. Every node is back at vdd 450 ps after se falls, and the bench gives 0.12 mV of offset without mismatch.

## Offset search undecided at the offset
- Seen: 2 of 30 samples gave no figure in the first 30-sample run of the new offset bench at tt_1v80_25 (schematic).
- Cause: the last read of the bisection fell within 0.1 mV of the offset, and out1 and outb1 were still within 50 mV of each other 0.7 ns after se_in.
- Fix: a balanced read lies inside the last interval, so it ends the search and its own differential at se is the offset.

## Offset search undecided at its first read at ss_1v62_125
- Seen: make crossings gave no offset figure at ss_1v62_125 (offset bench, no mismatch), before and after the read energy fix. In the later run the search's first read, with 4.7 mV at se, still had out1 and outb1 within 50 mV of each other at the end of the run, and the search stopped there.
- Cause: at that corner the amplifier's own offset lies near the bitline differential of the search's first read, so that read was balanced and ended the search, but a figure was only given once both decisions had been seen.
- Fix: a balanced read gives the figure even as the first read of the search. The offset bench then gave 5.84 mV at ss_1v62_125 (signoff sim, extracted slice, run of 2026-12-26).
- Later: with the 3 ns gap of the fix in "Offset over its limit after the read energy fix", make crossings gave -0.28 mV at ss_1v62_125, again from a first read still balanced at the end of the run.

## Offset over its limit after the read energy fix
- Seen: the first CI run of the read energy fix gave an offset sigma of 9.35 mV over 30 samples at tt_1v80_25 (mean -5.20 mV, samples from -22.6 to +22.2 mV) against 8 mV, and 8.26 mV for the drawn slice alone. 28 of the 30 searches ended on a balanced read, with out1 and outb1 both near 0.8 V at the end of the run.
- Cause: the pair-drain precharge at 1 um, which saved 0.22 pJ a read, no longer resets the amplifier in the 1 ns with se low that the offset bench left between its two reads, so the trial read started from the first read's decision. Run alone on sample 23 of that run (extracted netlist, ngspice outside sign-off with its start-up file), the offset was -22.6 mV as run, -11.3 mV with the pair-drain precharge back at 2 um, and -8.1 mV with 1 um and 3 ns with se low. A wider PMOS latch (2.5 and 3 um) left it near -23 mV.
- Fix: the offset bench leaves 3 ns with se low before its trial read. A read cycle at the 5 ns period leaves the amplifier more than that: in the strobe bench act falls 57 to 137 ps after se rises at the five corners (CI run of commit 84e56db), and se follows it through its driver (177 to 324 ps from se_in to se), so se is high for about 0.5 ns at most. That bound adds the two delays and was not measured as one interval. The offset bench then gave a sigma of 5.09 mV and a mean of 1.44 mV over the same 30 samples, from -8.12 to +16.52 mV (signoff sim, extracted slice, 32 min CPU). The pair-drain precharge back at 2 um with the 1 ns gap gave 6.60 mV and a mean of -0.26 mV over the 30 samples (signoff sim, extracted slice), and would have put the read energy at about 12.0 pJ.

## Read energy over its limit with the larger amplifier
- Seen: 14.21 pJ for one read at tt_1v80_25 in the energy bench (schematic) with an 18/0.35 input pair and a 12/0.25 NMOS latch, against 12 pJ. The amplifiers drew 4.56 pJ, against 2.69 pJ with the first cut's pair and latch in the same bench. After the timing rework the read bench gave 14.90 pJ at tt_1v80_25 (signoff sim, extracted slice in columns 0 to 3, schematic elsewhere), and the energy bench 13.69 pJ.
- Cause: the input pair and the nodes it discharges swing fully in every read in all 16 amplifiers, both delay lines run all their stages at code 7, and the drawn slice adds about 11 fF of wiring on each of out, outb and the pair nodes of its four columns.
- Attempt 1, the amplifier: NMOS latch 8/0.25, then 6/0.25, output precharge 1 um and a 3.5 um tail gave 13.16 pJ in the energy bench (amplifiers 4.59 pJ). A 12/0.35 pair with the 6/0.25 latch gave 11.79 pJ but 1.26 mV of latch noise; a 14/0.35 pair 12.45 pJ and 1.18 mV (noise bench at ss_1v62_m40 and sf_1v62_125). Shorter pairs saved little: 16/0.30 and 16/0.25 drew 0.09 and 0.18 pJ less than 16/0.35 and gave 1.08 and 1.15 mV at ss_1v62_m40.
- Attempt 2, fingers as drawn: the pair in 8 fingers of 2 um at 16/0.35, the NMOS latch in 4 and the tail in 2, so the schematic carries the drawn drain areas: amplifiers 3.80 pJ, total 12.37 pJ in the energy bench.
- Attempt 3, the delay lines and pre_n: both lines' stages at half size with MOS capacitors as step loads (strobe line 1.17 to 0.72 pJ, wordline line 1.17 to 0.94 pJ), then bitline precharge 2 um with the pre_n driver at 18/9 (control 1.74 to 1.56 pJ): 11.41 pJ in the energy bench and 12.73 pJ in the read bench at tt_1v80_25 (signoff sim). The step grew from 91 to 104 ps at tt_1v80_25. The pre_n driver went back to 24/12 for access at ss_1v62_m40 (below), which left 11.43 pJ in the energy bench and 12.68 pJ in the read bench (CI run).
- Attempt 4, crossover and the drawn drain areas: the energy bench with a supply for each block, and a copy of it that wrote the waveforms of one amplifier, showed where the charge went. Each change was then run alone in the energy bench at tt_1v80_25 (schematic) against 11.43 pJ: the pair-drain precharge at 1 um (less 0.22 pJ), the tail at 2.5 um (less 0.21 pJ), bitline precharge at 1.5/1.5/0.75 with the pre_n driver at 18/9 (less 0.21 pJ), and the wide devices of the control, wordline driver and se driver in fingers of at most 4 um as they would be drawn (less 0.12 pJ). Together, with the Q driver's series pmos at 3 um, they gave 10.69 pJ. The read bench then gave 11.91 pJ at tt_1v80_25 but 3.495 ns of access at ss_1v62_m40 (signoff sim, extracted slice).
- A finding on the way: the se driver that make size picks for the lighter load (10.96 units in place of 15.3) drew 0.5 pJ a read more, all of it in the amplifiers. While se slews, the precharge devices and the tail of each amplifier conduct together, so a slower edge costs crossover current in all 16. A larger driver (20 units) saved only 0.04 pJ in the amplifiers and cost 0.10 pJ in itself, so the driver stays at 15.3 units.
- Fix: the tail at 3 um, the NMOS latch at 5/0.25 and bitline precharge at 1.25/1.25/0.625 with the pre_n driver at 15/7.5: 10.56 pJ in the energy bench, and at ss_1v62_m40 3.463 ns of access (signoff sim). Of the three candidates run side by side, the tail at 2.5 um with the 5 um latch gave 10.48 pJ and 3.489 ns, and the tail at 3 um with the 6 um latch 10.71 pJ and 3.469 ns. The noise bench gives 1.14 mV rms at sf_1v62_125 with these sizes, against 1.06 mV before. The read bench gives 11.80 pJ at tt_1v80_25 (signoff sim, extracted slice), inside the limit.

## Latch noise met
- Seen: the open entry above. With the input pair at 18/0.35 and the pair-drain precharge at 2/0.15 the noise bench gives 0.79, 0.96, 0.67, 0.97 and 0.63 mV rms at tt_1v80_25, ss_1v62_m40, ff_1v98_m40, sf_1v62_125 and fs_1v98_m40 (schematic).
- Cause of the earlier miss: the input pair's channel noise was most of the power, and the figure also falls as the pair-drain precharge widens, because the bench's operating point then carries more of the pair's current.
- Fix: the sizes above. The input pair is 82% of the noise power at tt_1v80_25 and 81% at sf_1v62_125, and the pair-drain precharge the rest. For read energy the pair then went to the plan's 16/0.35 in 8 fingers, which gives 0.88, 1.02, 0.73, 1.06 and 0.72 mV rms at the same corners (CI run, schematic).

## Extracted slice decided against its input
- Seen: in the first two extracted offset runs (signoff sim of signoff/slice.toml, offset bench, tt_1v80_25, two samples each) every read of the search came out with out1 low, so no sample gave a figure. In a scratch run of the second deck with the largest trial input, out1 fell although bl1 stood 35 mV above blb1 when se fired. The same deck on the schematic gave -2.06 and +1.14 mV.
- Cause: two layout asymmetries. In the first layout out and outb ran on the margin tracks, so outb of one column ran 0.19 um beside out of the next, and the extracted netlist held 2.5 fF between them, from a neighbour that switches in the same read. In the second, out and outb had moved inward, but both dummies at the ends of the NMOS latch row were still tied to pair_bl, so only that node carried their gate and junction capacitance.
- Fix: out and outb run on the inner tracks I2 and I3 with their gate contacts in the gaps between the latch diffusions, the latch is drawn in four diffusions whose dummies go two to each pair node, the input pair's B fingers get two gate contacts like the A fingers, and each mirrored pair of nets (bl and blb, the pair nodes, out and outb, set and reset) is drawn over the same length. The extracted out and outb of column 1 then differ by 0.065 fF, and the two samples gave +6.01 and -1.75 mV.

## Reads lost at ss_1v62_m40 in the read bench
- Seen: with the half-size delay stages the read bench at ss_1v62_m40 (signoff sim, 4 ns period, code 7) gave 32 wrong bits and no access time. In a copy of the deck cut at 19 ns, se_in of the warm-up read rose 2.35 ns after its edge and fell only 4.41 ns after it, past the next edge, so done still held act clear when the write's set pulse came and that write was lost.
- Cause: at code 7 the strobe line reaches se_in late in the cycle, and after pre_n falls the halved stages take about 0.8 ns to reset, so a cycle at that corner ends about 4.4 ns after its edge. The specification sets no cycle time.
- Fix: the read bench runs a 5 ns period. The strobe bench keeps its 4.5 ns period and the row done_before_next_edge its 3 ns bound on done.

## Margin step under 10 mV at the hot low-supply crossings
- Seen: make crossings with 0.84/0.42 step loads gave margin_step_min of 7.29 mV at ss_1v62_125 and 9.44 mV at ff_1v62_125, and the strobe bench at sf_1v62_125 gave 10.18 mV (signoff sim, schematic). ff_1v98_m40 gave 19.84 mV at most.
- Cause: one code adds s times delta. The cell current, and so s, falls most at 125 C and 1.62 V, while delta in ps grows less, so the differential a code adds spreads by 2.7 times over the corners, against the 3 times between 10 and 30 mV.
- Attempts: step loads of 1.15/0.575, with the wordline line's output pmos trimmed from 10 to 7 um so that code 1 stays near zero, gave 10.49 to 11.83 mV a code at ss_1v62_125, 12.77 to 13.91 at ff_1v62_125, 13.43 to 14.63 at sf_1v62_125 and 25.21 to 27.14 at ff_1v98_m40 (strobe bench, signoff sim, schematic). Loads of 1.26/0.63 gave 11.50 mV at ss_1v62_125, and 1.18/0.59 gave 29.87 mV at ff_1v98_m40. But the longer steps put the access at ss_1v62_m40 over 3.5 ns (next entry), and stage inverters of 2.5/0.84, which shorten the step, cut delta with it: 8.33 mV a code at sf_1v62_125.
- Kept: the 0.84/0.42 loads with the 7 um trim. The crossings miss margin_step_min and stand in signoff/pending with their figures. With the amplifier and precharge sizes of the read energy fix ("Read energy over its limit with the larger amplifier") make crossings gave 6.92 mV at ss_1v62_125 and 9.48 mV at ff_1v62_125.
- Fixed with the se driver's wider first stages ("Code 1 reads right in the read path"), which paid for the 1.15/0.575 loads at ss_1v62_m40: the read bench gave 3.451 ns there, and the strobe bench 11.2, 15.6 and 12.7 mV a code at least at ss_1v62_125, ff_1v98_125 and ff_1v62_125 (signoff sim with --at, extracted slice, run of 2026-12-26).

## Access over 3.5 ns at ss_1v62_m40 with the extracted slice
- Seen: 3.575 ns at ss_1v62_m40 in the read bench (signoff sim, extracted slice in columns 0 to 3) with 1.15/0.575 step loads. Columns 0 to 3 gave q 3.54 to 3.57 ns after clk and the schematic columns 3.33 ns.
- Cause: seven steps of 174 ps at code 7, and the drawn slice's wiring (about 11 fF on each of out, outb and the pair nodes, 9 to 11 fF on set, reset and state_b) slows the amplifier and the output latch of its columns by about 240 ps at that corner.
- Fix: 0.84/0.42 step loads, and the pre_n driver back at 24/12 with its NOR at 6/4, because rep_en waits for pre_n to rise. The read bench then gave 3.448 ns at ss_1v62_m40. The pre_n driver alone moved it by 18 ps.

## Done after the 3 ns edge at ss_1v62_m40
- Seen: with the larger step loads act fell 3.12 ns after the code 7 edge at ss_1v62_m40 (strobe bench, signoff sim), so done_before_next_edge gave 0.
- Cause: seven steps of 174 ps put se_in 130 ps later, and done still waited two L = 0.3 inverters after se_in and a 0.84 um keep NAND driving the 5 um pmos of act_state.
- Fix: the done inverters at L = 0.15 and the keep NAND's pmos at 2.5 um. act then fell 2.91 ns after the edge with 1.18/0.59 step loads, and done_before_next_edge gave 1 with 1.15/0.575 loads. The fix stays with the 0.84/0.42 loads kept.

## Slice sign-off refused its offset bench
- Seen: the first CI run with signoff/slice.toml in make check failed slice_offset_sigma with "rs_sense_amp, rs_out_latch has no layout yet", although the figure met its limit.
- Cause: the offset bench hangs twelve schematic amplifiers and output latches on se to load it as in a read, and that configuration judges the drawn slice alone.
- Fix: make netlist builds build/offset_slice.sp, the same deck without columns 4 to 15, and signoff/slice.toml runs it. It gave 5.87 mV over 30 samples (CI). signoff/rusense.toml keeps the loaded deck, which gave 5.82 mV.

## Strobe kick deeper than the cell bench assumed
- Seen: in the offset bench's second read (schematic, no mismatch, a copy of the deck that wrote the waveforms) both floating bitlines fell from about 60 mV above vdd to 0.61 V below vdd at ss_1v62_m40 and 0.87 V below at ff_1v98_m40 once se rose (0.77 V at tt_1v80_25). The cell bench held its kicked bitlines at vdd - 0.6 V.
- Cause: the input pair's gate capacitance couples the fall of the tail and the pair drains onto the released bitlines.
- Fix: the cell bench holds them at vdd - 0.9 V. Every corner still keeps its 0, and the disturb margin falls from 624 to 910 mV to 325 to 610 mV.

## March bench read the last sweep's flags
- Seen: the first `make march` run of the sequencer's bench (model, 2026-12-26) failed two checks on every second die, each with no reads counted.
- Cause: the bench began waiting for done in the clock where the sequencer took start, so it still saw done from the die before and judged the flags at once.
- Fix: the bench waits one clock after start before it waits for done. Every die then saw 1280 reads and the run gave failures = 0.

## Model's commit differential above the transistors'
- Seen: the model bench at tt_1v80_25 (signoff sim, extracted slice) gave the model a commit-point differential of 362.8 mV at code 7, from s (t_se + t_w - t_wl) with its block-run parameters, while its own timing run measured 175.6 mV at se and 135.6 mV at the commit point on column 0.
- Cause: the wordline's rising edge first kicks both bitlines up, so the differential only starts to grow about 85 ps after the wordline's 50% point and then grows at about 0.8 mV/ps (waveforms of a copy of the timing run's deck at tt_1v80_25). The strobe then takes about 40 mV off before the commit point.
- First kept as it was, because through the logarithm the difference was only tau_l ln(362.8/135.6), about 25 ps of amplifier delay at tt, and the model's access time was within 0.51% of the transistors'. At code 1 the model gave 184.1 mV against 53.2 mV, so its step a code (29.8 mV) was about twice the read path's (13.7 mV).
- Fix: the model takes dV = a s (t_se + t_w - t_wl - t_k), held at 0 from below. t_k is the time from the wordline's 50% point until the bitlines part, and a the share of the differential left at the commit point. The model bench fits both so that the model gives the timing run's commit-point differentials at codes 1 and 7 exactly, and refuses a fit whose code 7 differential is not positive or not above code 1's, or lies outside a bitline's swing. At tt_1v80_25, before the se driver and step load change, the fit gave t_k = 71.7 ps and a = 0.461, the model held 53.2 and 135.6 mV, its step a code was 13.7 mV, and its access error was 0.56% (signoff sim of the model bench).

## Bitline slew from the schematic column
- Seen: the first model bench took s from make size's bitline sweep, 1.155 mV/ps at tt_1v80_25 (schematic amplifier as the load). Column 0 of the drawn slice gives 0.957 mV/ps (model bench's bitline run).
- Cause: the slice's bitlines run the height of the slice and carry its wiring capacitance.
- Fix: the bitline run hangs column 0 of the slice, with its 16 cells, wire and write driver.

## Amplifier undecided at 4 mV at ss_1v62_m40
- Seen: in the model bench's latch run at ss_1v62_m40 (extracted slice; waveforms from a copy of its deck), a 4 mV input left out and outb both between 0.6 and 0.8 V at the end of a 1 ns se pulse, and at 7 mV the output latch took 590 to 670 ps after the amplifier's output crossed half the supply, against about 420 ps at 146 mV.
- Cause: at the slow, cold corner the NMOS latch resolves slowly once its inputs are within a few mV, and the output latch waits for out and outb to part.
- Fix: the latch run sweeps 10 to 300 mV. The amplifier is unchanged. A strobe code that leaves a few mV at the commit point is a failing code for the tester anyway.

## Input edges lost after 100 ns in the 16-word read deck
- Seen: the input waves of the old build/read_full.sp, run through ngspice beside the waves that the read decks now build in .control, differed by up to 1.78 V at 103 ns. ngspice warned of non-increasing PWL time points on every address and data source.
- Cause: the deck writer printed PWL times with four significant figures, so from 100 ns on the 50 ps input slope became 103n and 103n, a step in zero time, and from 125 ns a 100 ps slope. The two-row CI deck ends at 43 ns and was not touched.
- Fix: the decks now compose the pattern as vectors in .control and build each input's wave there at full precision. The CI deck's waves agree with the old ones to 5e-13 V.

## Code 1 reads right in the read path
- Seen: make margin (extracted slice, run of 2026-12-26) read code 1 right at all five corners and in three mismatch samples at tt_1v80_25, and code 0 wrong everywhere, so every die's first failing code was 0. The model bench's timing run, row 0 through the same top level with the drawn slice, gave 53.2 mV at the commit point at code 1 at tt_1v80_25, where the strobe bench gave -5.27 mV.
- Cause: the wordline line's output was trimmed on the strobe bench, whose one data column then sat in row 9 beside schematic columns and a schematic se driver. The data wordline came at the same time in both (1181 ps after clk at code 1 in the strobe bench, 1186 ps in the timing run), but se rose 339 ps after se_in with the drawn slice against 231 ps in the schematic (tt_1v80_25, copies of both decks with the edges of every block measured). The drawn se driver column hangs 9, 8 and 11 fF of wire on gate_b, chain_1 and chain_2, which its NAND3 (P 1.0, N 1.5) and first inverter (2/1) were not sized for.
- The strobe bench now holds the read path's own blocks: the drawn slice (extracted under sign-off), rs_columns, and row 9 with all 16 cells on their own bitlines. With the trim and sizes unchanged it gave 45.7 mV at code 1 at tt_1v80_25, 47.4 at ss_1v62_m40, 39.5 at sf_1v62_125 and 54.1 at fs_1v98_m40, and se 1295 ps after clk at code 1, as in the read path (signoff sim, extracted slice).
- Attempt 1: the wordline line's output pmos from 7 to 5, 4 and 3 um gave 35.7, 27.0 and 15.5 mV at code 1 at tt_1v80_25. At 3 um, sf_1v62_125 gave 17.1 mV with margin_step_min at 8.19 mV, and code 7 left 81.7 mV at se on column 0 against 131.9 mV at 7 um. Each mV taken from code 1 at the commit point took about 2 mV from code 7 at se.
- Attempt 2: one more stage of the wordline line ahead of tap 1, which moves the data wordline by T - delta at every code, gave 24.1 mV at tt_1v80_25 and 22.4 mV at sf_1v62_125, with 99.4 mV at se at code 7 at sf_1v62_125.
- Attempt 3: that stage and a 5 um output pmos gave 16.0 and 17.0 mV, with margin_step_min at 9.06 mV at sf_1v62_125. At that corner the read bench's least column sits about 17 mV under column 0 of the strobe bench (115.3 against 131.9 mV before these changes), so code 1 under 15 mV there left bitline_differential under its 70 mV: with about 10.5 mV a code, code 1 and code 7 cannot both be met by moving the wordline alone.
- Fix: the se driver's first stages are widened for the drawn column's wiring, NAND3 P 2.0 and N 2.5, and inverters of 5/2.5 and 10/5 (chain_2 was 7.8/3.9). se now follows se_in by 252 ps at tt_1v80_25, and with the old step loads the access at code 7 fell by 80 ps there and by 122 ps at ss_1v62_m40 (strobe bench, extracted slice). That time pays for step loads of 1.15/0.575 in place of 0.84/0.42, so delta and the differential a code grow by about a third, and the wordline line's output pmos goes from 7 to 5.5 um. The strobe bench then gave 8.0, 3.3, 10.2, 8.6 and 10.1 mV at code 1 at tt_1v80_25, ss_1v62_m40, ff_1v98_m40, sf_1v62_125 and fs_1v98_m40, 13.8 to 28.1 mV a code, and 114.5 mV at se at code 7 on column 0 at sf_1v62_125 (signoff sim, extracted slice). The whole read path then failed code 1 in 2 bits of 64 at tt_1v80_25 without mismatch and read code 2 right (`make margin CODE=0..2`, extracted slice). Sizes 1.0/0.5 with a 6 um output pmos gave 8.3 to 10.7 mV at code 1 and 12.0 to 23.7 mV a code with 52 ps less access at ss_1v62_m40, but 96.0 mV at se at code 7 at sf_1v62_125.

## Bitline differential under 70 mV at ss_1v62_125
- Seen: with the se driver, step loads and trim of the entry above, the read bench at ss_1v62_m40 with --at temp=125 gave 66.1 mV at se at code 7 on its least column, against 89.6 mV on column 0 of the strobe bench at the same crossing (signoff sim, extracted slice). Before the change it gave 85.9 mV.
- Cause: the trim now puts code 1 near zero in the read path, so code 7 holds about seven codes of differential and no longer the 40 to 50 mV more that the old trim left at every code. The hot, low-supply crossing has the least cell current.
- Attempt: a 6 um trim in place of 5.5 um moved the data wordline earlier. The read bench at ss_1v62_125 then gave 69.2 mV, still under 70, and code 1 rose from 10.1 to 13.2 mV at fs_1v98_m40 and from 10.2 to 13.8 mV at ff_1v98_m40 (strobe bench), near the 15 mV of code1_near_zero. It was not kept.
- Status: open, in signoff/pending as crossings. ss_1v62_125 lies outside CI's corners, and its reads were right. With the drawn cell it fell to 57.2 mV (commit 6b0b94a). The delay lines' step loads on the stage NAND's output, which raised delta at the hot low-supply corners against the fast ones, then gave 83.0 mV (signoff sim with --at temp=125 on commit 24fb1c5, run of 2026-12-27), so the row is met at that crossing; the other crossings were not run on this design.

## se driver rows widened past the column
- Seen: the first redraw of the wider se driver gave the driver cell a width of 6.3 um against its 4.5 um pitch, and the next one 14 Magic met1.2 spacing errors and one KLayout m1.2 error near y = -31.4 um (make lvs).
- Cause: the row procedure draws W across the column, so wider single devices ran into the neighbouring sense column. With fingers in place of width, the NMOS rows moved down, and the spine of chain_2's NMOS row came 0.035 um from the columns' se rail, which crosses the driver's left side at that height.
- Fix: chain_1 and chain_2 take their width in fingers of at most 2.5 um, and the driver's NMOS section starts 0.3 um lower. DRC and LVS then pass with the slice's area unchanged (1295.4 um2).

## Read energy over its limit with the drawn cell
- Seen: with the drawn and extracted bit cell in every bench, the read bench gave 12.17 pJ at tt_1v80_25 against the 12 pJ of read_energy, where the schematic cell gave 11.96 pJ (clean-clone CI runs on commits 949a3fb and b6dbfdb). Access rose from 2.340 to 2.364 ns at tt_1v80_25 and from 3.451 to 3.485 ns at ss_1v62_m40, and the least differential at sf_1v62_125 fell from 93.0 to 80.4 mV, all still within their rows.
- Cause: each extracted cell brings 0.61 fF of bitline and 1.24 fF of wordline wire, 3.3 fF more on each bitline and 10.3 fF more on each wordline than the 2.0 um pitch estimate, and 20.6 fF more on the replica wordline, whose strap runs down the column in m2. The extracted devices carry no source and drain resistance, so the cell also reads 4 to 5% more current. The split between these was not run apart (the energy bench was not run with the drawn cell).
- The energy bench with the drawn cell failed at first (.ic syntax error) because it read the light array's rs_array, which shares the whole array's name. It now leaves the light array out and refuses a level defined twice. Its split at tt_1v80_25 was then 10.91 pJ: amplifiers 3.47, control and pre_n driver 1.44, output latches and q 1.37, se driver 0.96, wordline line 0.89, decoder and wordline drivers 0.76, strobe line 0.76, replica 0.75, bitline restore 0.42, registers 0.07 (signoff sim, extracted slice and cells, run of 2026-12-26).
- Attempt 1, control and replica: rep_en from act rather than from pre_n, the pre_n driver at 10/5 with its NOR at 4/2.5, minimum register input gates with only the keeper's nmos clocked, and 8 replica cells with no dummy load on rwl. The read bench at tt_1v80_25 gave 11.73 pJ (signoff sim, run of 2026-12-26).
- Attempt 2, slice: the amplifier's precharge devices at 0.84 um, its PMOS latch at 1 um and NMOS latch at 5/0.15, the bitline precharge at 0.84 um, the se driver's last stage at 20.4/10.2, and wider output latch pull-ups. Amplifiers 3.26 pJ and se driver 0.83 pJ in the energy bench, and 11.93 pJ in the read bench alone.
- Attempt 3, delay lines: nmos-only step loads carry about 20% less gate than MOS pairs for the same delta, but the stages sized for matching took the two lines from 1.65 to 2.09 pJ, and the three parts together gave 11.99 pJ (read bench at tt_1v80_25, run of 2026-12-27). A select NAND back at 1.26 um gave 0.06 pJ back and was not taken, because the margin over mismatch was run with the matched select.
- Attempt 4, output latch: its input inverters' pull-ups back at 2 um and the q pull-up at 3 um gave 11.70 pJ, for 83 ps more access at ss_1v62_m40 (3.109 ns). The delay stage's wider reset pmos (the entry "Strobe line slow to clear from a forced state") then added 0.12 pJ, and CI on commit abbaae3 gave 11.82 pJ.
- Status: read_energy is met, 11.82 pJ in CI on commit abbaae3. The 11.0 pJ aim is not reached after these four attempts and stands in signoff/pending as energy_aim. The largest lever found, the amplifier without its pair-node precharge (0.75 pJ less in a screening deck), is not taken, because the noise bench's estimate sets its balanced point through that precharge and could not then judge latch_noise.

## Bit cell columns too close across the joint
- Seen: the first drawing of rs_bitcell passed Magic's DRC alone and in a tile, but KLayout's deck reported nsdm.1 and psdm.1 (0.38 um implant spacing) across the joint between two columns of cells (scratch tile of 2 columns by 3 rows). A tile with rows placed one on another without mirroring failed ndiff to n-well and n-well spacing in both tools.
- Cause: the n diffusions of the access and pull-down devices sat 0.015 um too near the cell's side, where the next column's p implant begins, and the cell's top and bottom edges are only legal against their own mirror image.
- Fix: the n columns moved 0.015 um inward, and rows are to be mirrored, so that neighbours share the bitline contacts and the n-well tap. Both tiles are then clean in Magic and KLayout. The tiles are scratch checks; no committed check abuts cells until the array is drawn.

## Registers could not take a 1 with an unclocked keeper
- Seen: the energy bench at tt_1v80_25 gave read_errors 8 and no data wordline, with the register input gate's pmos at 0.42 um and the keeper an unclocked inverter of 0.42/0.5 (signoff sim, run of 2026-12-26).
- Cause: the deck starts with uic, so every register holds 0, and the keeper's nmos held it there against the minimum pmos and the nmos passing a degraded 1. The code registers kept code 0.
- Fix: the keeper's nmos is clocked by closed again, and only its long pmos is unclocked. The same bench then read right.

## Slice LVS shorts after the se driver and latch change
- Seen: LVS of rs_slice failed with se shorted to xsed/gate_b once the NMOS latch rows shrank with their 0.15 um gates, and with se shorted to every column's set net when the driver's last stage was drawn in eight wider fingers (signoff run signoff/slice.toml).
- Cause: the columns' se rails run across to the driver's output track, and rows that moved up or a shorter driver put those rails onto the driver's gate_b and set wiring.
- Fix: a 1.2 um gap below the shorter latch rows keeps every row beneath where it was, and the last stage keeps 12 fingers at 1.7/0.85 um. DRC and LVS then pass with the slice's area unchanged.

## Offset sigma up with the short NMOS latch
- Seen: with the NMOS latch at 5/0.15 in place of 5/0.25, the offset bench gave 6.87 mV over 30 samples in the read path and 7.13 mV in the slice's configuration, against 5.51 and 5.63 mV (signoff sim and signoff run, extracted slice, runs of 2026-12-26). With the output latch's pull-ups set back, CI on commit abbaae3 gave 5.91 mV in the read path.
- Cause: the latch's mismatch reaches the input at a gain of about 0.9, and its threshold mismatch grows as its area shrinks.
- Attempt: the latch back at 0.25 um, with the wider output latch pull-ups of that time, gave 12.12 pJ at tt_1v80_25 against 11.99 pJ with the short latch, over read_energy's 12 pJ, and 3.061 against 3.026 ns at ss_1v62_m40 (read bench, runs of 2026-12-27). The short latch is kept, because read energy has less room than the offset, which stays under its 8 mV limit. The long latch with the narrower output latch pull-ups was not run.

## Margin a code near its limit over mismatch
- Seen: at sf_1v62_125 the least step a code was 10.16 mV over 8 mismatch draws, against 13.24 mV without mismatch (make strobe-seeds, run of 2026-12-27). One strobe stage moved by up to 6.8 ps and the select NANDs by up to 3.7 ps, each tap's offset showing as a long step beside a short one.
- Cause: the stage inverter's 1.26 um pmos drove three step loads on each tap, and the stage and select devices were at or near minimum width.
- Fix: the step loads hang on each stage's NAND output as nmos gates (two of 4.6 um a stage), so delta follows an nmos as the cell current does, and the stage NAND's nmos is 1.68 um, the inverter's pmos 2.0 um and the select NAND's nmos 2.5 um. The same draws then gave 13.37 mV, and the spread of the step a code over the five corners fell from 2.1 to 1.8 times.

## Supply step kicked the preset cells
- Seen: in the cell bench at sf_1v62_125 the write cell's q rose to about 2.8 V in the first picoseconds and every qb to about 0.7 V, settling within about 1 ns, with the schematic cell as with the extracted one (waveform of signoff sim, run of 2026-12-26). Every measure started at 0.3 ns or later.
- Cause: the decks that start under uic left the supply node at 0 V in their initial state, so its step to vdd at the first time point coupled into every preset node.
- Fix: the cell, read, margin, energy and model timing decks set vdd, the drivers' supply and the held bitlines in .ic. The write cell's q then stayed within 53 mV of vdd, from the wordline's rise, and the cell bench's figures did not change in their printed digits.

## Strobe line slow to clear from a forced state
- Seen: the clean-clone CI run on commit 302f0f4 failed powerup_idle at ss_1v62_m40 with 2 cycles. From the forced state with act and we high, se_in was still high 50 ps before the first clock edge, so the edge started a cycle that was not over by the next check. pre_n fell at 0.79 ns, the strobe line's NAND outputs rose through 0.8 V at 1.30 ns, the taps fell at 1.5 to 1.6 ns and se_in at 2.12 ns (ngspice on the run's deck, run of 2026-12-27).
- Cause: each stage NAND's pmos, 0.42 um and only there to reset, lifts the NAND's output with its two 4.6 um step loads and the inverter's input once pre_n falls. With the loads moved onto that node, the reset at ss_1v62_m40 took about 0.5 ns a stage, all stages at once, where it had been quicker with the loads on the tap.
- Fix: the NAND's pmos is 1.0 um. The powerup bench then gave 0 cycles at ss_1v62_m40 (signoff sim), and CI on commit abbaae3 0 at every corner. Its gate on every tap cost 9 ps a step and 72 ps of access at ss_1v62_m40, and 0.12 pJ a read.

## Column 3 coupled to se_in and se (not fixed)
- Seen: a measurement of the delivered macro outside the project's benches, with the extracted slice and no mismatch, found column 3 with a systematic differential at se in code 0 and code 1 reads above the limits of code0_no_differential and code1_near_zero at every corner, and a misread at code 2 at ss_1v62_m40. Column 0, which the strobe bench reads, stayed within them. No project bench has repeated it.
- Cause: in the drawn slice blb3 runs beside se_in and se, and is the only bitline with more than a trace of coupling to either. The se_in edge, shortly before se, lifts the floating blb3.
- Status: open. The offset sigma, and bitline_differential in the checkerboard read, still hold with it, and the readout's first failing code gives the margin of the worst column, column 3 included. The README and datasheet state the coupling, and that the rows are of column 0 of row 9.

## Neighbour bitline coupling under 70 mV at ss_1v62_125 (not fixed)
- Seen: a measurement of the delivered macro outside the project's benches, with the coupling of the scratch extraction between each bl and the blb of the column before, and the same data in every column, gave a differential at se under the 70 mV of bitline_differential at ss_1v62_125, least in column 3. The checkerboard, whose neighbouring bitlines fall together, kept the row. No project bench has repeated it.
- Cause: a column whose reference bitline lies beside a falling neighbour loses part of its differential, and column 3 also carries the coupling of the entry above.
- Status: open, in signoff/pending as bitline_coupling, until the array is drawn and extracted whole.
