Design review
=============

Before design work started, the plan was worked through against the
specification with concrete failing cases, each of which is listed below; a
second pass over the plan added cases S1 to S3. The last column gives the test
or run that covers each one in this tree today, or says that none does yet.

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
     - strobe bench (bitline differential at codes 0, 1 and 2). make margin is
       not built yet.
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
     - not built yet (flow rows pending).
   * - R16
     - A layout slip had no short bench to show it.
     - minor
     - The layout fault aims at LVS of the slice.
     - not built yet (fault pending).
   * - R17
     - An analog slice configuration could not include the models limits.
     - minor
     - A locked limits file of kind analog for the slice.
     - not built yet (slice layout pending).
   * - S1
     - Code 1 lands at six offset sigmas plus three noise sigmas and one step
       is worth 200 to 400 mV, so a die with 2 mV of offset and one with 25 mV
       both pass codes 1 and 2 and fail code 0. The sweep cannot read out the
       sense margin.
     - serious
     - Open. The code must also move the data wordline, in slightly shorter
       steps than the strobe, so that each code removes about 20 mV, with a
       higher default code. The first-cut rs_wl_delay does not do this yet,
       and the strobe bench shows code 1 at 27.7 mV (tt_1v80_25), 0.16 mV
       (ss_1v62_m40) and 113 mV (ff_1v98_m40), schematic.
     - listed in signoff/pending as margin_resolution.
   * - S2
     - Wordlines stayed up about 490 ps (1 ns at slow corners) after act fell,
       while precharge fought the selected cells and the address registers
       were open.
     - serious
     - act gates the last stage of rs_wl_delay, and pre_n falls only after the
       wordline has fallen. The input registers are latches, open only while
       clk, act and pre_n are all low; they close two gates after clk rises
       and stay closed until pre_n falls, after the wordline.
     - strobe bench, row wordline_before_precharge (pre_after_wl_ps: 178 ps
       at tt_1v80_25, 262 ps at ss_1v62_m40, 97 ps at ff_1v98_m40,
       schematic), and the read bench.
   * - S3
     - The strobe code went straight from the pins to the mux, so a sequencer
       changing it after the edge moved the strobe of the read in flight.
     - serious
     - rs_control captures code with addr and drives the mux from that
       register.
     - strobe bench, row code_captured (code_hold_errors, with the code pins
       changed 300 ps after the edge).
