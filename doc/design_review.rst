Design review
=============

Before design work started, the plan was worked through against the
specification with concrete failing cases, each of which is listed below. A
second pass over the plan added cases S1 to S3, and a review of the first
cut's netlists and waveforms against the revised plan added T1 to T18. A
fourth reading, of the margin, CI on two cores and the drawn array, added U1
to U8, and a measurement of the delivered macro added U9. The last column gives the test or run that covers each one in this tree today, or
says that none does yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The replica wordline rose with the data wordline, so se came 300 ps or
       more after it. Every code passed on every die and the margin sweep read
       nothing.
     - serious
     - The strobe path is launched first and the data wordline waits in
       rs_wl_delay, a copy of the strobe path's gates. Code 1 lands at the
       replica's trip swing over k, code 0 one step earlier.
     - strobe bench (bitline differential at codes 0, 1 and 2), which holds
       the drawn slice and the read path's columns, and make margin on the
       whole path.
   * - R2
     - A write cycle never ended, because done was taken from se, which stays
       low in a write.
     - serious
     - done is taken from se_in, which fires in every cycle, and
       se = se_in AND ren AND act in rs_se_driver.
     - read bench (writes between reads, q checked unchanged across a write),
       powerup bench from act and we high.
   * - R3
     - At ss_1v62_m40 a read of row 1 after a write of row 0 opened row 1 on
       bitlines near 0 V, because the input latches reopened while the
       wordline was up.
     - serious
     - The input registers hold while act is high.
     - read bench at every corner, clock high for 1 ns with inputs changing at
       the falling edge.
   * - R4
     - The read bench cost twice its budget and timed out on a 2-core machine.
     - serious
     - Rows 0 and 15 only, array preset by .ic, -j at the core count and at
       most 6, 60 minutes for the read bench.
     - CPU time and memory of each bench in the README (read at tt_1v80_25:
       15.3 CPU minutes, 2.52 GB), and the whole CI run (25 to 28 minutes on 8
       cores). The read bench skips the operating point, which at
       ff_1v98_m40 did not converge in 60 minutes with the preset array.
   * - R5
     - The offset budget left out the latch pairs and the kit's small-device
       mismatch factor, giving about 15 mV.
     - serious
     - Offset budgeted as the root-sum-square of the input pair, NMOS latch and
       PMOS latch, with the factor per drawn finger.
     - offset bench with 30 samples on the schematic. The extracted slice is
       not drawn yet.
   * - R6
     - Chain sizing assumed zero parasitic delay and an even wordline chain
       inverted the wordlines.
     - minor
     - make size fits tau (p + f) and picks whole stages with the parity each
       chain needs.
     - pytest on the fit and the stage chooser, and the counts that make size
       prints.
   * - R7
     - The latch law was cited to the wrong section of the Mohsen and Mead
       paper.
     - minor
     - dV* = tau_l s is derived under the ln law and compared with section
       IV-B.
     - make size prints the bitline and latch times at dV*.
   * - R8
     - The offset bench loaded se with 4 amplifiers instead of 16.
     - minor
     - The other 12 amplifiers hang on se in the offset bench.
     - offset bench.
   * - R9
     - se fell back only through the code's delay stages, so the cycle grew
       with the code.
     - minor
     - se is gated by act and the delay stages reset through pre_n.
     - strobe bench at code 7 (done before the next edge).
   * - R10
     - The step window's edges and the fast corner were wrong.
     - minor
     - The fast corner is ff_1v98_m40 and the step aims at 100 ps.
     - strobe rows at every corner. The crossings outside CI are not run yet.
   * - R11
     - Tap 7 drove only the mux, so its step was about 10% shorter.
     - minor
     - A dummy load on tap 7.
     - strobe_step_min at ff_1v98_m40.
   * - R12
     - The energy budget assumed 1.2 V of bitline swing.
     - minor
     - Budget 5 pJ with full swing.
     - read_energy row.
   * - R13
     - The access table counted the wordline and the replica in series.
     - minor
     - The table follows the se path.
     - access_time row and the measured segment table in the README.
   * - R14
     - Power-up was shown from the idle state only.
     - minor
     - The powerup bench forces act and we high, and act low.
     - powerup bench and its row powerup_idle.
   * - R15
     - The stock flow loads only the typical Liberty.
     - minor
     - flow/run.sh sets slow and fast corners.
     - flow/run.sh with CORNERS = slow fast on the ss_n40C_1v60 and
       ff_n40C_1v95 cells, timed at both with a 5% derate: the flow rows
       (CI).
   * - R16
     - A layout slip had no short bench to show it.
     - minor
     - The layout fault aims at LVS of the slice.
     - tests/faults/latch_drain_open.patch, an outb drain strip of the NMOS
       latch left without its via in layout/rs_slice.tcl, caught by LVS in
       signoff/slice.toml (CI).
   * - R17
     - An analog slice configuration could not include the models limits.
     - minor
     - A locked limits file of kind analog for the slice.
     - signoff/slice.toml includes it, with DRC, LVS and the row
       slice_offset_sigma on the extracted slice alone (CI).
   * - S1
     - Code 1 lands at six offset sigmas plus three noise sigmas and one step
       is worth 200 to 400 mV, so a die with 2 mV of offset and one with 25 mV
       both pass codes 1 and 2 and fail code 0. The sweep cannot read out the
       sense margin.
     - serious
     - The code also moves the data wordline, in steps of T - delta, with
       default code 7, so each code removes s delta: 13.8 to 28.1 mV a code
       over the five corners in the strobe bench (signoff sim, extracted
       slice).
     - strobe bench rows margin_step_min and margin_step_max; make margin.
   * - S2
     - Wordlines stayed up about 490 ps (1 ns at slow corners) after act fell,
       while precharge fought the selected cells and the address registers
       were open.
     - serious
     - act gates the last stage of rs_wl_delay, and pre_n falls only after the
       wordline has fallen. The input registers are latches, open only while
       clk, act and pre_n are all low; they close two gates after clk rises
       and stay closed until pre_n falls, after the wordline.
     - strobe bench, row wordline_before_precharge (pre_after_wl_ps: 134 ps
       at tt_1v80_25, 197 ps at ss_1v62_m40, 84 ps at ff_1v98_m40, CI,
       extracted slice), and the read bench.
   * - S3
     - The strobe code went straight from the pins to the mux, so a sequencer
       changing it after the edge moved the strobe of the read in flight.
     - serious
     - rs_control captures code with addr and drives the mux from that
       register.
     - strobe bench, row code_captured (code_hold_errors, with the code pins
       changed 300 ps after the edge).
   * - T1
     - pre_n rose 12 ps after the replica wordline and the detector is
       NOR(pre, rbl), so tap 0 followed the release of precharge and not the
       replica bitline. K = 8 and K = 12 gave the same se.
     - serious
     - pre_n and the detector's clear release before rep_en rises.
     - strobe bench at every corner, and a strobe run at another K recorded
       in doc/failures.md.
   * - T2
     - At 2.5 to 8.4 mV/ps no default code gave both a failing code 0 and
       70 mV, because the fixed part of se minus the wordline follows gate
       delay while the bitline slew follows the cell current.
     - serious
     - A cell of about 30 to 35 uA, so the bitline slews about 1 mV/ps, and a
       vernier: the wordline's line has steps of T - delta.
     - strobe bench rows margin_step_min and margin_step_max, and
       bitline_differential at the default code in the read bench.
   * - T3
     - The amplifier integrates for 15 to 30 ps after se, so a differential
       of zero at se's 50% point did not make a code 0 read fail.
     - serious
     - Code 0 holds the data wordline low in a read.
     - strobe bench row code0_no_differential and the read result at each
       code, and make margin, where code 0 fails at every corner it ran.
   * - T4
     - The replica wordline outlived act and fought the replica precharge
       for 0.2 to 0.7 ns.
     - serious
     - The replica NAND3 is gated by act, and wordline_before_precharge takes
       the later of the two wordlines.
     - strobe bench row wordline_before_precharge, read_energy.
   * - T5
     - Read energy sat at 11.87 of 12 pJ, 2.1 pJ of it a DC current through
       the dummy row on the replica wordline, and the data wordline stayed up
       600 ps after se.
     - serious
     - Dummy cells without a DC path, a wordline that ends soon after se,
       lighter loads on pre_n and the output latches.
     - read_energy at tt_1v80_25 and the energy bench with a supply a block.
   * - T6
     - Latch noise missed 1.2 mV at three corners, and capacitance on the
       integrating nodes hardly helped.
     - serious
     - Input pair 16/0.35, drawn in 8 fingers of 2 um a side.
     - latch_noise at every corner.
   * - T7
     - The offset comes from the input pair and the NMOS latch, not the PMOS
       latch, and 0.1 fF between out and outb is 2.3 mV of systematic offset.
     - serious
     - PMOS latch small, out and outb drawn as mirror images, and the
       offset bench prints its mean. The NMOS latch is 5/0.25, not the
       planned 12/0.25: it is sized by read energy against offset (3.1 mV
       sigma at 12 um, 3.4 mV at 8 um, offset bench at tt_1v80_25,
       schematic).
     - offset_sigma on the extracted slice, slice_offset_sigma, and the mean
       offset in the README.
   * - T8
     - The strobe kicked the floating high bitline down by 0.6 V, which the
       offset bench hid by holding its bitlines through 5 kOhm.
     - serious
     - The offset bench precharges and releases its bitlines, and leaves
       the amplifier 3 ns with se low before its trial read, less than a
       5 ns cycle leaves.
     - offset bench, and the cell's write trip against the kicked bitline at
       fs_1v98_m40.
   * - T9
     - make size took s from I_cell/C_BL where the bench gave less.
     - minor
     - s from a bitline sweep in make size.
     - make size's printout against the strobe bench.
   * - T10
     - At the default code se follows the wordline closely, so the far end of
       a resistive wordline matters.
     - minor
     - The slower bitline makes 5 ps worth about 5 mV.
     - least differential over columns in the read bench.
   * - T11
     - The access table was stale.
     - minor
     - Rebased on the strobe bench.
     - segment table in the README.
   * - T12
     - With code 1 at 30 mV or more every die passed code 1 and read the
       same margin.
     - serious
     - The wordline copy is trimmed so that the commit-point differential is
       about zero at code 1, code 0 is an end stop, and the default is code 7.
     - strobe bench row code1_near_zero, with the drawn slice. The trim was
       first set with schematic columns, and then code 1 left about 50 mV in
       the read path (doc/failures.md, "Code 1 reads right in the read
       path").
   * - T13
     - No replica size could make the replica's own swing small enough to
       sit in the differential.
     - serious
     - Both lines start at the detector's output, so the replica's discharge
       is common to both.
     - strobe bench rows code1_near_zero, margin_step_min and margin_step_max
       at every corner.
   * - T14
     - The energy budget left out the larger NMOS latch and the second line.
     - minor
     - Budget 10 pJ, not met: the energy bench gives 10.56 pJ and the
       read bench 11.80 pJ at tt_1v80_25, inside the 12 pJ limit, after
       the four attempts in doc/failures.md.
     - read_energy, and the energy by block in the README.
   * - T15
     - A slower cell makes writes slow, and a code-dependent wordline pulse
       is shortest at code 0.
     - minor
     - A write fires the wordline long enough whatever the code.
     - a code 0 write at ss_1v62_m40 and sf_1v62_125.
   * - T16
     - The larger input pair makes C_BL about 32 fF, so delta must be 20 to
       30 ps.
     - minor
     - make size takes s with the input pair's load.
     - make size's printout against the strobe bench.
   * - T17
     - The access table used 90 ps steps and left out 868 ps from clk to se
       at code 0.
     - minor
     - Steps of 90 to 95 ps, the clock path and mux trimmed. The delay
       stages were then halved for read energy, which made the step 104 to
       106 ps at tt_1v80_25; access at code 7 stays inside access_time.
     - access_time on the extracted slice and the segment table in the
       README.
   * - T18
     - CI grows past its 30-minute aim with the slice, the model and the
       faults.
     - minor
     - Faults aimed at short benches, no bench run twice for one figure.
     - the whole CI time in the README.
   * - U1
     - A lighter transistor read in the model bench would read row 0 with a
       light array that holds row 0 in two columns only, so 14 amplifiers
       decide on nothing and model_agreement fails.
     - serious
     - The model bench's transistor read reads row 9, which the generated
       light array (netlist/rs_array_light.spice) holds in every column,
       with the read pattern's writes. The deck writer refuses any other
       row with the light array.
     - model_agreement at every corner, the README's table of the light
       read's access beside the read bench's, and tests/test_readdeck.py.
   * - U2
     - A poly wordline across 16 cells (about 1.6 kOhm) would open the far
       cell about 45 ps late, and a capacitance-only extraction would never
       show it.
     - serious
     - The drawn cell straps its wordline in m1 with a poly contact in every
       cell. The array's own extraction with resistance waits for the drawn
       array.
     - LVS of signoff/bitcell.toml and its planted fault, which leaves out
       the strap's contact. No bench holds the far-minus-near wordline delay
       yet, since the array is not drawn.
   * - U3
     - A logic-rule cell adds bitline capacitance that lands on
       bitline_differential and margin_step_min, which the margin aims left
       out.
     - serious
     - rs_bitcell is drawn and extracted alone first, and every bench that
       holds it simulates the extracted cell (3.825 um row pitch, 3.3 fF
       more wire on each bitline and 10.3 fF on each wordline than the
       estimates). The rows then won back their room: rep_en from act, the
       delay stages and step loads sized for matching with the loads on
       the stage NAND's output, a lighter amplifier, se driver and control,
       and 8 replica cells. Access at ss_1v62_m40, the least differential
       at sf_1v62_125 and the margin steps meet their aims. Read energy
       meets its 12 pJ limit but not the 11.0 pJ aim after four recorded
       attempts, and stands in signoff/pending (energy_aim).
     - the locked rows at the five corners with the extracted cell, and the
       README's "Room in the rows" table from CI. The crossings were not
       run on this design (signoff/pending, crossings).
   * - U4
     - The plan's levers did not bring CI within 180 CPU minutes.
     - serious
     - KLU in every transient deck but the noise bench's, a 7 ps cap in
       the read decks, the timing fault aimed at a bench of the timing path
       alone, the model bench's light read, five reads a sample in the
       offset search, and four sign-off runs at a time. The strobe bench with 12 separate
       amplifiers on se in place of 12 whole columns saved about 1% and was
       not taken, and a stand-in with m on our own subcircuits is not used.
     - the README's budget table and the clean-clone CI runs of commits
       08cb22e (130.0 CPU minutes, four runs at a time) and 36ab87a (126.8
       CPU minutes and 65.2 on the clock, held to two cores).
   * - U5
     - A coarser time step moves the figures, and read energy had 0.3% of
       room.
     - serious
     - Every transient deck states its step and options. KLU changed no
       printed digit. The read decks' cap went from 5 to 7 ps, which halving
       moves by 0.38% at most; no looser step held the differential within
       1% at both corners.
     - the README's convergence table, at tt_1v80_25 and ss_1v62_m40.
   * - U6
     - Mismatch in the two delay lines makes the margin a code uneven, and
       at sf_1v62_125 a die can fall under margin_step_min.
     - serious
     - make strobe-seeds runs the strobe bench over fixed mismatch draws.
       The stage NAND's nmos (1.68 um), the inverter's pmos (2.0 um) and
       the select NAND's nmos (2.5 um) are sized for matching, and the step
       loads hang on the NAND's output. The least step a code over eight
       draws went from 10.16 to 13.37 mV at sf_1v62_125. The two lines'
       stages are not interleaved, since the timing path is not drawn.
     - make strobe-seeds at tt_1v80_25 and sf_1v62_125 (README, "Margin a
       code over mismatch"), at sf_1v62_125 on the final design (least
       step 13.50 mV over eight draws); tt_1v80_25 only before the later
       control, slice and trim changes (signoff/pending, margin_mismatch).
   * - U7
     - The datasheet said code 1 reads right without mismatch, which holds
       in row 9 of the strobe bench, while make margin on rows 0 and 15
       failed code 1 in 2 bits of 64.
     - minor
     - The datasheet gives the whole path's result, with the run it came
       from.
     - make margin at tt_1v80_25 on the design before this step (README,
       Margin readout). It was not run on this design, nor at the other
       corners (signoff/pending, margin_runs).
   * - U8
     - Against the kit's OpenRAM sense amplifier, the larger input pair
       costs 15 times the energy a decision.
     - minor
     - None now. The amplifiers are the largest block of read energy, where
       the 11.0 pJ aim must be found.
     - the energy bench's split in the README.
   * - U9
     - The documents let inputs change at the edge, gave no setup or clock
       low time, and left out column 3's coupling to se_in and se and the
       neighbour bitline coupling.
     - serious
     - The documents state them.
     - None; bitline_coupling is pending.
