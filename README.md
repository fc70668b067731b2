# rusense

rusense is the read path of a 16-word by 16-bit SRAM in SKY130 at 1.8 V, meant for an accelerator's scratchpad. Every access reads or writes one whole 16-bit row, so there is no column multiplexer. Its main figure is clock-to-Q access time into 10 fF.

Sense-enable is not a fixed inverter chain. A replica column with its own wordline times a detector, and two delay lines start from the detector's output: the strobe line, seven steps of T into an 8:1 mux that gives se_in, and the wordline line, seven steps of T - delta into a matching mux that fires the data wordline. The replica's discharge is common to both, so a 3-bit strobe code on pins moves se by c T and the data wordline by c (T - delta), and each code adds the bitline differential gained in delta. A tester lowers the code from 7 until reads fail and reads the sense margin that was left. The chains are sized with the Mohsen-Mead delay optimization (A. M. Mohsen and C. A. Mead, "Delay-Time Optimization for Driving and Sensing of Signals on High-Capacitance Paths of VLSI Systems", IEEE Journal of Solid-State Circuits, 1979).

```
 clk addr we din code                                          
  |    |   |   |   |                                           
 +------------------+ rep_en +-------------------------------+ 
 | rs_control       |------->| rs_timing                     | 
 | input registers  | wl_en  |  replica wordline and column  | 
 | (addr we din     |------->|  rs_strobe_delay: detector,   | 
 |  code), act,     |        |   7 taps, 8:1 mux -> se_in    | 
 | done, pre_n      |<-------|  rs_wl_delay -> wlg           | 
 +--+-----+---------+ se_in  +------+---------------+--------+ 
    |pre_n|wen, d                   | wlg           | se_in    
    |     |            +------------v--+            v          
    |     |            | rs_decoder    |     rs_se_driver (ren, act)
    |     |            | 16 wordline   |            | se       
    |     |            | drivers       |            |          
    |     |            +------+--------+            |          
    |     |                   | wl[15:0]            |          
    |     |    +--------------v---------------+     |          
    |     +--->| 16 x 16 rs_bitcell array     |     |          
    |          +--------------+---------------+     |          
    |                         | bl, blb x 16        |          
    |   +---------------------+----------+  +-------+------------------+
    +-->| rs_slice: columns 0-3          |  | columns 4-15: precharge, |
        | precharge, sense amplifier,    |  | sense amplifier, output  |
        | output latch, rs_se_driver  se-+->| latch; write drivers 0-15|
        +---------------+----------------+  +------------+-------------+
                        q[3:0]                           q[15:4]
```

## Results

Every figure here is from ngspice on the kit's transistors, except the sequencer's rows (Icarus around the real-number model, and the stock flow). Every bench that holds the bit cell, the replica cell or the slice runs them drawn and extracted (Magic extraction, wiring capacitance): columns 0 to 3 and the se driver are the slice, and every rs_bitcell and rs_replica_cell is the extracted cell. The rest of the path is the schematic netlists, and the noise bench runs the schematic amplifier. Runs of 2026-12-26 and 2026-12-27 on this design (CI on commit abbaae3):

- **CI**: `signoff run` on signoff/rusense.toml, signoff/slice.toml and signoff/bitcell.toml as `make check` runs them, from a clean clone with an empty HOME.
- **sim**: `signoff sim signoff/rusense.toml BENCH --corner CORNER`, the same decks as CI.
- **size**: `make size`, schematic sweeps at tt_1v80_25.
- **make flow**: flow/run.sh, the flow bench's command.

| Figure | Limit | tt_1v80_25 | ss_1v62_m40 | ff_1v98_m40 | sf_1v62_125 | fs_1v98_m40 | Run |
|---|---|---|---|---|---|---|---|
| read errors, bits (writes and reads of rows 0 and 15) | 0 | 0 | 0 | 0 | 0 | 0 | CI, read, extracted slice and cells |
| access time at code 7, clk 50% to q 50% into 10 fF, ns | at most 3.5; 2.5 at tt (stretch) | 2.216 | 3.182 | 1.601 | 2.724 | 1.790 | CI, read, extracted slice and cells |
| bitline differential at se at code 7, least, mV | at least 70 | 124.7 | 97.9 | 180.4 | 101.8 | 151.9 | CI, read, extracted slice and cells |
| read energy a cycle, precharge included, pJ | at most 12, at tt | 11.82 | 9.35 | 13.94 | 9.50 | 14.59 | CI, read, extracted slice and cells |
| offset sigma, 30 samples, mV | at most 8 (stretch 5) | **5.91** | | | | | CI, offset, extracted slice |
| latch input-referred noise, mV rms (.noise estimate) | at most 1.2 | 0.92 | 1.04 | 0.77 | 1.14 | 0.74 | CI, noise, schematic |
| strobe step, least / largest, ps | 60 to 240 | 108.3 / 116.4 | 149.7 / 160.5 | 80.3 / 86.5 | 132.1 / 141.7 | 88.5 / 95.1 | CI, strobe, extracted slice and cells |
| differential at se in a code 0 read, column 0 of row 9, mV | at most 2 (own row) | 0.44 | 0.42 | 0.46 | 0.35 | 0.50 | CI, strobe, extracted slice and cells |
| differential at the commit point at code 1, size, column 0 of row 9, mV | at most 15 (own row) | 7.34 | 0.46 | 6.88 | 8.35 | 8.73 | CI, strobe, extracted slice and cells |
| differential a code adds at the commit point, codes 1 to 7, mV | 10 to 30 (own rows) | 18.3 to 19.5 | 16.5 to 19.2 | 23.6 to 27.7 | 14.9 to 15.9 | 21.7 to 23.9 | CI, strobe, extracted slice and cells |
| advance a code gives se_in over the data wordline, least, ps | at least 13 (own row) | 43.6 | 53.5 | 31.7 | 54.0 | 34.9 | CI, timing, extracted replica cells |
| pre_n through 80% before the replica wordline through 20%, ps | at least 0 (own row) | 58 | 88 | 35 | 74 | 46 | CI, strobe, extracted slice and cells |
| pre_n falls after the later wordline, ps | at least 0 (own row) | 149 | 206 | 100 | 184 | 118 | CI, strobe, extracted slice and cells |
| cycles whose strobe moved when code changed 300 ps after the edge | 0 (own row) | 0 | 0 | 0 | 0 | 0 | CI, strobe, extracted slice and cells |
| done before the next edge at code 7, 3 ns period | 1 (own row) | 1 | 1 | 1 | 1 | 1 | CI, strobe, extracted slice and cells |
| write wordline pulse at code 0, ps, and the write right |  | 947, yes | 1268, yes | 700, yes | 1150, yes | 783, yes | CI, strobe, extracted slice and cells |
| cycles from a forced state to idle | at most 1 (own row) | 0 | 0 | 0 | 0 | 0 | CI, powerup, extracted cells |
| access time, model against transistors, error, % | at most 10 | 0.42 | 0.71 | 0.33 | 0.27 | 0.61 | CI, model bench, extracted slice and cells |
| March bench failed checks, and unknown outputs after reset | 0 and 0 | 0 and 0 | | | | | CI, march and march_reset, model in Icarus |
| flow violations, and setup and hold slack at slow and at fast, ns | 0, and at least 0 | 0, and 2.062, 0.760, 4.025, 0.169 | | | | | CI, flow, sky130hd |

Figures in bold miss a target and stand in signoff/pending. Every locked row is met at the five corners. Read energy at tt_1v80_25 is 11.82 pJ, inside its 12 pJ limit again but above the 11.0 pJ that the plan aims at (see Room in the rows). The specification sets read energy at typical only, and the fast corners' figures are given for information. The offset sigma meets 8 mV but not the 5 mV stretch target; the NMOS latch at 5/0.15 took it from 5.51 mV, a trade for read energy. The mean offset of the same 30 samples is 1.45 mV (samples from -8.92 to +15.50 mV, five reads of the bisection each). The slice's own sign-off, `signoff run signoff/slice.toml`, passes DRC, LVS and the planted layout fault, and gives an offset sigma of 6.15 mV over 30 samples of the drawn slice alone, and `signoff run signoff/bitcell.toml` passes DRC, LVS, its planted fault and its seven rows on the extracted cells (see Bit cell). The strobe bench holds the drawn slice and the read path's columns, so its se and data wordline meet as in a read. In it code 0 fails to read at every corner by design, and code 1 leaves 0.5 to 8.7 mV at the commit point in column 0 of row 9. The crossings outside CI were not run on this design (see Crossings). The model agrees with the transistors on access time within 0.8% at every corner and gives the read path's commit-point differential at codes 1 and 7, and the test-mode sequencer meets its bench, reset test and flow rows (see their sections).

## Getting started

The project needs the chip machine's tools on PATH: ngspice, xschem, Magic, Icarus Verilog, Yosys and OpenROAD, OpenROAD-flow-scripts under FLOW_HOME (/opt/orfs/flow by default), the SKY130 kit under PDK_ROOT, and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. While rows or parts are still open it ends SIGNOFF OPEN, and signoff/pending lists each of them with its reason.

Set up and run the main job, a read of all 16 words (checkerboard then inverse) at typical:

    make setup read

Set up and run the tests (pytest, then `signoff run` on signoff/rusense.toml with every bench at every corner, on signoff/slice.toml for the drawn slice and on signoff/bitcell.toml for the drawn bit cells, then the open items):

    make setup check

`make read CORNER=ss_1v62_m40` reads at another corner of the configuration. It runs the 16 words as four runs of four rows side by side (`-j JOBS`, 4 at most) and prints one summary. `make margin CODE=0..7 CORNER=...` reads rows 0 and 15 at each code (see Margin readout). `make size` prints the chain sizing, `make energy` the energy of one read by block, `make mc` runs 30 fixed-seed mismatch samples of the offset bench, `make strobe-seeds CORNER=sf_1v62_125` runs the strobe bench over eight mismatch draws (see Margin a code over mismatch), `make crossings` runs the corners outside CI, `make slice lvs pex` draws, checks and extracts the slice, and `make bitcell` draws both bit cells. `make model compare CORNER=ss_1v62_m40` runs the model against the transistors, `make march` and `make march-reset` run the sequencer's bench and reset test in Icarus, and `make flow` takes the sequencer through the stock OpenROAD flow.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | rising edge starts a read or a write |
| addr | in | 4 | word address, captured at the rising edge |
| we | in | 1 | 1 writes din, 0 reads |
| din | in | 16 | write data |
| code | in | 3 | strobe code, captured at the rising edge; 3'd7 in normal use |
| q | out | 16 | read data into 10 fF, held until the next read |
| vdd, vss | supply | | 1.62 to 1.98 V, -40 to 125 C |

Inputs are captured at the rising edge and held while a cycle is active. They must be held after the rising edge. The benches change addr, we and din at the clock's falling edge, 1 ns after it, and code also 300 ps after it. An input that changes at the edge itself is taken into that cycle and the access fails. q changes only in a read. A write fires the wordline at every code. At code 7 a cycle at ss_1v62_m40 ends about 4.4 ns after its edge, when the strobe line has reset, so the read bench runs a 5 ns period and the strobe bench 4.5 ns. That period also leaves se low for more than 4 ns between reads, more than the 3 ns in which the offset bench lets the sense amplifiers reset, while 1 ns was too short for them (doc/failures.md, "Offset over its limit after the read energy fix"). The specification sets no cycle time.

## Strobe code and sense margin

Code c moves se by c steps of T and the data wordline by c steps of T - delta, so each code adds the bitline differential gained in delta. Code 0 holds the data wordline low in a read, so the amplifiers decide on offset and noise alone, and column 3 also on the coupling below. The wordline line's output is trimmed so that code 1 gives almost no differential at the amplifier's commit point (when the pair's drains have fallen 0.5 V). A tester lowers the code from 7 until reads fail. The codes between 7 and the first failing one, times the differential a code adds, give the sense margin that was left.

![se time and commit-point differential against the strobe code at the five corners](doc/strobe_codes.png)

se time after the clock and the data-bitline differential at the commit point against the code (strobe bench with the drawn slice, extracted; `make plots` draws it from the strobe logs of the last `make check`). At tt_1v80_25 (CI on commit abbaae3, run of 2026-12-27):

| Code | se after clk, ps | differential at the commit point, mV | read of both polarities |
|---|---|---|---|
| 0 | 1046 | -2.1 | fails |
| 1 | 1162 | 7.3 | right |
| 2 | 1271 | 26.1 | right |
| 3 | 1380 | 44.8 | right |
| 4 | 1488 | 63.1 | right |
| 5 | 1597 | 81.8 | right |
| 6 | 1706 | 100.1 | right |
| 7 | 1815 | 119.6 | right |

Column 3 of the drawn slice, whose blb3 runs beside se_in and se, carries a systematic differential at se that exceeds both rows' limits at every corner and misreads at code 2 at ss_1v62_m40 without mismatch.

Without mismatch code 1 reads right in column 0 of row 9 with its 7.3 mV, so a die fails code 1 when one of its columns has an offset of about that size against the data; column 3 fails earlier, from its systematic differential. Over the five corners code 1 leaves 0.5 to 8.7 mV at the commit point in column 0 of row 9. The same bench also prints the differential at se's 50% point, which does not rise steadily over codes 1 to 3 (11.8, 8.0 and 16.2 mV at tt_1v80_25). The rows use the commit point, where the amplifier has taken its input.


The timing bench (benches/timing.sp) runs the timing path alone, driven as the control drives it in a read and loaded by the se driver and the decoder, and reads once at each code. It gives the strobe step T, the wordline line's step T - delta and the advance over the data wordline that each code adds to se_in (delta). The project's row code_lead_min holds that advance to at least 13 ps at every corner: at ff_1v98_m40, where the commit-point differential grows fastest, a code adds about 0.77 mV a ps of advance (25.7 to 28.1 mV in the strobe bench for 33 to 36 ps here), so a smaller advance could not give margin_step_min's 10 mV at any corner. Before the cell was drawn the least advance was 41.2, 63.6, 33.3, 47.9 and 34.5 ps at tt_1v80_25, ss_1v62_m40, ff_1v98_m40, sf_1v62_125 and fs_1v98_m40 (signoff sim, runs of 2026-12-26). With the step loads on the stage NAND's output, the least advance in CI on commit abbaae3 is 43.6, 53.5, 31.7, 54.0 and 34.9 ps at the same corners. The planted fault tests/faults/wordline_line_strobe_step.patch gives the wordline line the strobe line's step loads, and the timing bench then gave -0.14 ps at ff_1v98_m40 on the delay lines' commit af049ab (signoff sim on a patched copy), so code_lead_min fails; before the step loads moved it gave -0.08 to -0.02 ps at every corner. The fault reruns only this bench, about a sixth of the strobe bench's CPU.

## Margin a code over mismatch

Mismatch in the two delay lines moves each stage's delay and each select gate's edge, so the differential that a code adds varies from code to code and from die to die. `make strobe-seeds CORNER=... [SAMPLES=8] [SEED=0]` runs the strobe bench over fixed mismatch draws (the kit's mismatch on every device) beside the run without mismatch, and rusense/strobeseeds.py prints a row for each draw. signoff numbers draw k of a run with SEED*10000 + k and takes two draws at least, so SAMPLES=8 SEED=0 gives ngspice seeds 1 to 8.

The delay stages and select gates are sized for matching. On the design before this step the least step a code over the same eight draws was 10.16 mV at sf_1v62_125 (13.24 mV without mismatch), because one stage moved by up to 6.8 ps and the select NANDs by up to 3.7 ps (doc/failures.md, "Margin a code near its limit over mismatch"). The stage NAND's nmos is now 1.68 um, the inverter's pmos 2.0 um and the select NAND's nmos 2.5 um, and the step loads are nmos gates on the NAND's output. The runs below are `make strobe-seeds` at both corners on commit af049ab, which holds the delay lines as drawn now except the stage NAND's reset pmos (0.42 um then), before the control, slice, output latch and trim changes of this step (extracted slice and cells, runs of 2026-12-27, about 3000 s of CPU for the nine runs of a corner, 1.8 GB a run). They were not run again on the final design for lack of machine time, and stand in signoff/pending (margin_mismatch) until they are.

At sf_1v62_125:

| Draw | code 1 at the commit point, mV | least step a code, mV | largest step a code, mV | least strobe step, ps | largest strobe step, ps |
|---|---|---|---|---|---|
| seed 1 | 7.48 | 14.47 | 16.74 | 121.1 | 137.5 |
| seed 2 | 7.66 | 13.82 | 15.99 | 121.6 | 133.6 |
| seed 3 | 6.38 | 13.75 | 16.71 | 122.7 | 136.3 |
| seed 4 | 7.49 | 14.24 | 16.57 | 122.9 | 132.1 |
| seed 5 | 10.15 | 14.56 | 16.31 | 120.7 | 132.3 |
| seed 6 | 8.41 | 13.37 | 17.37 | 118.9 | 137.0 |
| seed 7 | 6.34 | 13.65 | 16.77 | 121.2 | 137.4 |
| seed 8 | 12.15 | 13.92 | 17.96 | 119.7 | 138.2 |
| without mismatch | 8.80 | 14.80 | 16.11 | 124.1 | 133.2 |

At tt_1v80_25:

| Draw | code 1 at the commit point, mV | least step a code, mV | largest step a code, mV | least strobe step, ps | largest strobe step, ps |
|---|---|---|---|---|---|
| seed 1 | 6.47 | 17.72 | 20.38 | 99.7 | 112.8 |
| seed 2 | 6.67 | 17.03 | 19.60 | 100.2 | 109.9 |
| seed 3 | 5.59 | 16.94 | 20.52 | 100.9 | 112.4 |
| seed 4 | 6.54 | 17.63 | 19.88 | 101.2 | 108.6 |
| seed 5 | 9.38 | 16.98 | 20.20 | 99.2 | 108.8 |
| seed 6 | 7.56 | 16.51 | 20.67 | 98.3 | 112.5 |
| seed 7 | 5.29 | 16.71 | 20.62 | 100.3 | 113.2 |
| seed 8 | 11.44 | 17.06 | 21.92 | 98.5 | 113.3 |
| without mismatch | 7.87 | 18.25 | 19.45 | 102.0 | 109.7 |

On the final design (commit 24fb1c5, the same circuit as CI's abbaae3), `make strobe-seeds CORNER=sf_1v62_125 JOBS=8` gave, for seeds 1 to 8, least steps a code of 15.24, 13.50, 14.40, 14.30, 13.94, 13.69, 15.17 and 13.75 mV (14.90 without mismatch), largest steps of 16.10 to 17.64 mV, code 1 at the commit point 4.56 to 9.82 mV (8.35 without) and strobe steps of 128.1 to 142.5 ps (run of 2026-12-27, beside one other run). The least step over the draws is 13.50 mV there. tt_1v80_25 was not run on the final design. On af049ab the least step a code over the draws was 13.37 mV at sf_1v62_125 and 16.51 mV at tt_1v80_25, against margin_step_min's 10 mV, and the draws take 0.2 to 1.4 mV off the step without mismatch where they took 1.3 to 3.1 mV before. The sizes cost 0.44 pJ a read in the two lines (see Read energy), and the stronger stages shortened the step at ss_1v62_m40 from 172 to 177 ps to 141 to 151 ps on that commit (150 to 160 ps in CI on the final design, with the reset pmos).

The readout's resolution follows from the table. A die first fails at the code whose differential its worst column's offset and noise exceed, so the first failing code places that margin within one code: 13.4 to 18.0 mV at sf_1v62_125 and 16.5 to 21.9 mV at tt_1v80_25 over these draws. Code 1's own residual moves from draw to draw by up to 5.8 mV at sf_1v62_125 and 6.2 mV at tt_1v80_25, which shifts the whole scale by as much. The first failing code can therefore sit up to about one step and 6 mV from the margin that the offset bench measures for a die. Note that a sample number does not give the same draws in the offset bench and the read path (see Margin readout), so no seed here is compared with an offset sample.

## Margin readout

`make margin CODE=0..7 CORNER=...` runs the whole path on transistors with the extracted slice (bench margin, deck build/margin_0to7.sp). It writes checkerboard words to rows 0 and 15, reads both rows at each code of CODE from the highest down, then writes the inverse words and reads again. Writes and the warm-up read run at code 7. A code passes when all 64 bits of its four reads are right, and the summary gives the codes that pass, the first code to fail as the code is lowered, and the errors and the least bitline differential at se for each code. One run holds every code, so the write cycles are paid once; a run of codes 0 to 7 is 37 cycles.

`SAMPLES=N` adds the kit's mismatch (samples 1 to N, which signoff seeds with `.option seed=1` to N, and N must be 2 or more) and runs the offset bench at the same samples, and `SEED=S` takes signoff's other draw, samples S*10000 + 1 on. Note that a sample number does not give the same draws in the two benches. ngspice draws each device's mismatch in netlist order, and column 1's amplifier sits at a different place in the two netlists. With seed 1 its input pair's threshold shifts were -1.42 and +0.93 mV in the offset bench and -5.17 and -3.34 mV in the read path (ngspice `show` of delvto on the decks that signoff wrote). The offset beside a sample below is therefore the drawn slice's offset under the same seed, not the offset of the amplifiers in that margin run.

On this design, with the extracted slice and no mismatch (run of 2026-12-26, CPU the user time of the make target from `/usr/bin/time -v`):

| Corner | Codes run | Codes that pass | First failing code | Errors at codes 2, 1 and 0, of 64 bits | Least differential at se at codes 2, 1 and 0, mV | Command | CPU |
|---|---|---|---|---|---|---|---|
| tt_1v80_25 | 0 to 2 | 2 | 1 | 0, 2, 32 | 6.2, 11.4, 0.0 | `make margin CODE=0..2 CORNER=tt_1v80_25` | 44.2 min (2652 s) |
| tt_1v80_25, sample 1 (offset bench, same seed: -3.26 mV) | 1 | none | 1 | -, 5, - | -, 11.4, - | `make margin CODE=1 SAMPLES=2` | 33.5 min (2007 s) for both samples and their offset runs |
| tt_1v80_25, sample 2 (offset bench, same seed: -1.48 mV) | 1 | none | 1 | -, 3, - | -, 11.4, - | the same | |

Without mismatch the whole read path now fails code 1 at tt_1v80_25, in 2 bits of 64, and reads code 2 right, so the readout ends one code above code 0 as the strobe bench expects. Both mismatch samples also fail code 1, in 5 and 3 bits. The two-sample run ran only code 1, beside no other job, and took 19 minutes on the clock with its offset runs. The differential at se does not rise from code 1 to code 2, as in the strobe bench; the amplifiers take their input at the commit point. Codes 2 to 7 with mismatch and the other corners were not run on this design for lack of machine time, and stand in signoff/pending (margin_runs).

The runs below are of the design before the se driver, step load and trim change of 2026-12-26, with the extracted slice and no mismatch unless a sample is named. Writes and reads of rows 0 and 15 at the codes run.

| Corner or sample | Codes run | Codes that pass | First failing code | Offset, offset bench, same sample, mV | Command | CPU |
|---|---|---|---|---|---|---|
| tt_1v80_25 | 0 to 7 | 7 6 5 4 3 2 1 | 0 | | `make margin CODE=0..7 CORNER=tt_1v80_25` | 58.7 min (3523 s) |
| ss_1v62_m40 | 1 to 3, then 0 | 3 2 1 | 0 | | `make margin CODE=1..3 CORNER=ss_1v62_m40`, then `CODE=0` | 26.6 min (1593 s) and 15.5 min (933 s) |
| ff_1v98_m40 | 0 to 3 | 3 2 1 | 0 | | `make margin CODE=0..3 CORNER=ff_1v98_m40` | 35.7 min (2141 s) |
| sf_1v62_125 | 1 and 2 | 2 1 | none of 1 and 2 | | `make margin CODE=1..2 CORNER=sf_1v62_125` | 20.5 min (1231 s) |
| fs_1v98_m40 | 1 and 2 | 2 1 | none of 1 and 2 | | `make margin CODE=1..2 CORNER=fs_1v98_m40` | 21.7 min (1302 s) |
| tt_1v80_25, sample 1 | 1 to 3 | 3 2 1 | none of 1 to 3 | -3.52 | `make margin CODE=1..3 SAMPLES=3` | 89 min (5345 s) for the three samples and their offset runs |
| tt_1v80_25, sample 2 | 1 to 3 | 3 2 1 | none of 1 to 3 | +2.19 | the same | |
| tt_1v80_25, sample 3 | 1 to 3 | 3 2 1 | none of 1 to 3 | -1.10 | the same | |

On that design the least bitline differential at se at tt_1v80_25 was 155.2, 116.9, 91.9, 67.5, 43.4, 19.9, 2.2 and 0.0 mV at codes 7 to 0. Code 0 gave 32 wrong bits of 64 wherever it was run: with the data wordline low, each amplifier decides the same way for both words. Code 1 read right at every corner and sample where it was run, because the wordline line's trim had been set on a strobe bench with schematic columns and a schematic se driver, and in the read path the drawn se driver brought se about 107 ps later (doc/failures.md, "Code 1 reads right in the read path"). A tester lowering the code therefore first failed at code 0 on every die. The offsets beside the samples come from the offset bench with its 3 ns reset gap (`signoff sim signoff/rusense.toml offset --samples 3`), not from the run that `make margin SAMPLES=3` made beside them, which used the earlier 1 ns gap.


## Test-mode sequencer

rtl/rs_march.sv runs March C- over the 16 words at the default code 7, then at each lower code down to 0, and reports the first code at which a read failed. At each code it runs up(w0), up(r0,w1), up(r1,w0), down(r0,w1), down(r1,w0) and up(r0) twice, first with 16'h0000 as the 0 word and then with 16'hFFFF, so every column reads each polarity 80 times a code. The sweep does not stop at the first failure. Every code is run and has its own failure bit, so a tester also sees whether the codes below the first failing one fail too.

The sequencer runs on its own 100 MHz clock and gives the macro one cycle every two system clocks. At the first edge addr, we, din and code are set with mem_clk low, and at the second mem_clk rises. At the next edge, 10 ns after the macro's edge against the datasheet's 3.5 ns, q is taken into a register, and it is compared one clock later. The macro therefore sees a 20 ns cycle with its clock high for 10 ns, and its inputs change 10 ns after its edge. A code takes 320 macro cycles, and the whole sweep 2560, or 51.2 us.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | system clock, 100 MHz |
| rst | in | 1 | synchronous reset, active high |
| start | in | 1 | starts a sweep when busy is low; clears the results |
| mem_clk, mem_addr, mem_we, mem_din, mem_code | out | 1, 4, 1, 16, 3 | the macro's clk, addr, we, din and code, each from a register |
| mem_q | in | 16 | the macro's q |
| busy | out | 1 | a sweep is running |
| done | out | 1 | the last sweep has finished, held until the next start |
| fail_found | out | 1 | a read failed at some code |
| fail_code | out | 3 | the first failing code (the highest with a failed read), valid with fail_found |
| pass_all | out | 1 | no code failed, set with done |
| code_failed | out | 8 | bit c is set when a read at code c failed |

| Register | Width | Function |
|---|---|---|
| code | 3 | code of the operation being issued, 7 down to 0 |
| background | 1 | 0 while w0 writes 16'h0000, 1 while it writes 16'hFFFF |
| element, operation | 3, 1 | March element 0 to 5, and its first or second operation |
| word | 4 | word counter; the address is its complement in the down elements |
| phase | 1 | 0 sets the macro's inputs, 1 raises mem_clk |
| q_sample | 16 | q taken 10 ns after the macro's edge |
| check_code, check_expect | 3, 1 | code and expected bit of the sampled read |

rst clears every register. The compare is written so that a q that is unknown in simulation reaches code_failed and fail_found, and a read of an unwritten word is not missed.

### Verification

`make march` runs tb/tb_march.sv in Icarus around model/rs_model.sv. The model's column offsets are drawn with sigma 5.09 mV and mean 1.44 mV and its noise is 0.94 mV rms, the CI offset and noise runs at tt_1v80_25 before the se driver change (the CI run on commit b6dbfdb gave 5.50 and 2.55 mV). The bench keeps the model's typical timing, the model bench's figures at tt_1v80_25 for row 0 (see Model). The model counts an edge closer than 5 ns to the one before as an error. The bench runs 24 dies (seeds 1 to 24), two dies with a stuck cell (seed 25 with word 5 bit 9 stuck at 0, seed 26 with word 12 bit 3 stuck at 1), and on every die it also asks that code 0 fails. Each die fails a check when:

- the macro's pins, cycle by cycle, differ from the bench's own list of March C- operations, or the sweep does not end within 8000 clocks,
- mem_clk is high for less than 1 ns, two macro edges are closer than 5 ns, or q is taken less than 3.5 ns after the macro's edge or in the step where it changes,
- the model did not see 1280 reads, or fail_found, pass_all and fail_code disagree with code_failed,
- code 0 passed, a stuck die's first failing code is not 7, or a code disagrees with the prediction.

The prediction takes the model's commit-point differential at each code, the die's 16 offsets and the noise, and gives the chance that at least one of the code's 2560 reads fails (a stored 1 fails when the noise draw is below offset - dv, a stored 0 when it is above offset + dv). A code whose chance is at least 0.999 must fail and one whose chance is at most 0.001 must pass. A code in between lies within a few noise sigmas of its boundary, where the outcome depends on the noise draws and not on the sequencer, so it may do either. Such dies are counted and printed.

| Run | Result | CPU |
|---|---|---|
| `signoff sim signoff/rusense.toml march --corner tt_1v80_25` (model) | failures = 0 | 4 s |
| `signoff sim signoff/rusense.toml march_reset --corner tt_1v80_25` | unknown_outputs = 0 | under 1 s |
| `make flow`, the flow bench's command | see below | 81 s, 0.67 GB peak |

With the model's 15.4 mV at code 1 and 33.7 mV at code 2 at the commit point, 21 of the 24 dies flag code 0 and three (seeds 3, 4 and 14, largest column offsets 14.06, 13.95 and 14.18 mV) flag code 1. Seven dies, those with a largest offset from 11.5 to 14.1 mV, lie within a few noise sigmas of failing code 1 and are counted near the boundary. Both stuck dies flag code 7 and fail at every code (CI run on commit b6dbfdb, `make march`, 4 s). Row 0, whose timing the model takes, leaves more at code 1 than row 9 of the strobe bench (8.0 mV), so a die fails code 1 less often in the model than in the transistors, where the row with the least differential sets the first failing code.

The reset test (tb/tb_march_reset.sv, `make march-reset`) starts with every register and q unknown, resets for two clocks and watches the 40 output bits for 40 clocks, then starts a sweep, resets it 700 clocks in and watches them again. Any bit seen unknown counts once.

flow/run.sh takes the sequencer through the kit's stock OpenROAD-flow-scripts flow on sky130hd (flow/config.mk, flow/constraint.sdc, 2 threads, into build/flow) with CORNERS = slow fast on sky130_fd_sc_hd__ss_n40C_1v60 and sky130_fd_sc_hd__ff_n40C_1v95, the kit's slowest and fastest cells within the supply range. It then times the routed design at each corner alone with the flow's OpenRCX parasitics, 5% added to late delays and 5% taken from early ones. The violations are the routing DRC report's entries, the flow's own antenna, slew, capacitance, fanout, setup and hold counts, each pin over a limit at either corner, and every line of check_setup. The input delay of mem_q is 5 ns (q 3.5 ns after mem_clk, which leaves its register about 1 ns after clk), and the other ports have 2 ns. Synthesis gives 323 cells (2619 um2), placed at 50% utilization.

| Figure | Limit | Value |
|---|---|---|
| violations | 0 | 0 |
| setup slack at slow, ns | at least 0 | 2.062 |
| hold slack at slow, ns | at least 0 | 0.760 |
| setup slack at fast, ns | at least 0 | 4.025 |
| hold slack at fast, ns | at least 0 | 0.169 |

The planted fault tests/faults/march_reports_next_code.patch reports the code one step further down the sweep than the first failing one. The bench then fails 28 checks (one on every offset die, two on each stuck die), and the sign-off's fault check on it alone reports it caught by march_bench.

## Design files

| Where | What |
|---|---|
| cells/*.sch | leaf cells as xschem schematics. The delay line, mux, decoder and control leaves are typed out by cells/gen_leaves.py with the gate functions of cells/gates.py; the bit cell, replica cell, precharge, amplifier, output latch, se driver, write driver and wordline driver are drawn by hand |
| netlist/ | levels above the leaves in SPICE: rs_slice, rs_timing, rs_strobe_delay, rs_wl_delay, rs_tap_mux, rs_control and rs_decoder by hand; rs_array, its light version rs_array_light (row 9 and columns 0 and 1), rs_columns and the top rusense typed out by netlist/gen_*.py |
| layout/rs_slice.tcl | the Magic script that draws the slice (columns 0 to 3 and the se driver) into build/layout/rs_slice.gds; layout/render.py draws doc/rs_slice.png |
| layout/rs_bitcell.tcl | the Magic script that draws rs_bitcell and rs_replica_cell into build/layout; layout/render.py draws doc/rs_bitcell.png |
| rtl/rs_march.sv | the March C- test-mode sequencer |
| tb/ | the sequencer's bench around the model and its reset test, in Icarus |
| flow/ | the sequencer's flow script, its flow configuration and its constraints |
| benches/ | ngspice decks for the cell, strobe, timing, offset, noise and power-up benches, and the model bench's block runs |
| model/ | the real-number model and its read testbench |
| rusense/ | sizing (`make size`), the model bench, the read, margin and energy bench writers (build/read.sp, build/read_rows*.sp, build/margin_*.sp and build/energy.sp, made by `make netlist`) and the summaries of make read and make margin, the offset statistics and the datasheet plot (`make plots`) |
| signoff/ | the sign-off configurations of the read path, the slice and the bit cells, their limits and the open items |
| tests/ | pytest for the project's own measurement code, its cases, and the planted faults |
| doc/ | design review, design failures, and the datasheet plots |

## Sizing

`make size` runs two ngspice sweeps at tt_1v80_25 on the kit's transistors and fits them (run of 2026-12-26, schematic, 48 s CPU, 0.41 GB peak):

| Figure | Value |
|---|---|
| stage delay fit, d = tau (p + f) | tau = 15.42 ps, p = 0.61, residual 0.2% |
| best stage ratio, f (ln f - 1) = p | 3.27 |
| latch delay fit, t = tau_l ln(V_swing/dV) + t0 | tau_l = 16.28 ps, t0 = 106.6 ps, V_swing = 0.90 V, residual 0.7% |
| wordline chain (16 cells 63.7 fF and wire 10 fF) | 3 stages after the NAND3, ratio 2.69, 153 ps |
| se chain (16 amplifiers 139.9 fF and trunk 10 fF) | 3 stages after the NAND3, ratio 3.41, 186 ps |
| column C_BL and cell current | 27.9 fF (amplifier input 14.5 fF, wire 6.4 fF), 33.4 uA |
| bitline slew s, swept 20 to 120 mV below vdd | 1.155 mV/ps (I_cell/C_BL gives 1.197) |
| delta for 20 mV a code, 20 mV / s | 17.3 ps |
| dV* = tau_l s | 18.8 mV |
| six offset sigmas plus three noise sigmas, from the plan's 5 mV and 0.8 mV | 32.4 mV |

The wordline driver has the counts above. The se driver keeps three stages. Its last stage is 10.2 units (20.4/10.2 in 12 fingers), near the 11.6 that make size asks, since the amplifiers' precharge devices are now 0.84 um and load se less. Its NAND3 (P 2.0, N 2.5) and first two inverters (5/2.5 and 10/5) are wider than the taper asks, because the drawn column hangs 9, 8 and 11 fF of wire on their outputs, and se comes 252 ps after se_in at tt_1v80_25 (CI strobe bench, extracted slice). rep_en rises with act, two gates after the act latch, and the replica row gate and wordline driver put four more gates before the replica wordline, so pre_n has released the replica bitline and the detector's clear before the replica cells open. The project's row precharge_before_replica holds that order in every cycle of the strobe bench (pre_n through 80% before the replica wordline reaches 20%), with 35 ps at ff_1v98_m40, the least (CI). The replica has K = 8 cells and no dummy load on its wordline. Both delay lines start at the detector, so K sets only how soon the detector fires: 260 ps after the replica wordline at tt_1v80_25 (CI), and 8 cells cost 25 ps at ss_1v62_m40 against 16 (timing bench) for 0.2 pJ less a read (doc/failures.md, "Replica size moves the detector, not the differential"). make size asks 17.3 ps of delta for 20 mV a code. Each delay stage is a NAND2 (nmos 1.68 um, and a 1.0 um pmos that resets it) and an inverter (pmos 2.0 um), and the strobe line's stages carry two nmos gate loads of 4.6 um on the NAND's output, where the wordline line's carry none. The loads sit where an nmos pulls the node down, so delta follows an nmos current as the cell's read current does, and the step a code spreads over the five corners by 1.9 times (14.9 to 27.7 mV in CI) against 2.1 with MOS pairs on each tap. The stage and select sizes are set by matching (see Margin a code over mismatch). The wordline line's output pmos (5.0 um) is the trim that puts code 1 near zero at the commit point, set on the strobe bench with the drawn slice (doc/failures.md, "Code 1 reads right in the read path").

## Bit cell

![the drawn bit cell alone and four cells abutted, rows mirrored](doc/rs_bitcell.png)

layout/rs_bitcell.tcl draws rs_bitcell and rs_replica_cell under the kit's ordinary logic rules, at the slice's 3.0 um column pitch and a 3.825 um row pitch (11.48 um2 a cell). The access devices (0.42/1.4) run vertically under one poly wordline, which an m1 strap crosses with one poly contact in the middle of the cell. bl and blb run down the column in m2 at the slice's port positions (0.225 and 2.775 um), so a column of cells meets the slice's bitlines without a wire of its own. The bitline contacts sit on the top edge and the n-well tap and vdd rail on the bottom edge, so rows must be mirrored to share them. The replica cell has the same devices with qb and its right bitline strip tied to vdd, and carries its wordline down the free track in m2. The storage nodes are labelled q and qb, so the benches' .ic lines reach them in the extracted cell. `make bitcell` writes both GDS into build/layout, and `make bitcell-png` draws the picture above.

`signoff run signoff/bitcell.toml` (kind analog, the four corners that stress a cell) passes Magic's and KLayout's DRC and netgen's LVS on both cells, and judges the cell bench on the extracted cells. The planted fault tests/faults/bitcell_wordline_contact.patch leaves out the contact between the wordline strap and the poly, and LVS catches it (port wl then misses the two access gates). The cell bench holds one cell of each kind on ideal bitlines and raises its wordline. Write trip is the bitline level at which a cell holding 1 flips as bl falls slowly. Disturb margin is how far the level that the strobe leaves on both floating bitlines (held at vdd - 0.9 V, below the 0.61 to 0.87 V under vdd that the offset bench's bitlines reach) lies above that trip. Figures from `signoff run signoff/bitcell.toml` on the extracted cells, with the schematic in brackets (signoff sim with --schematic), runs of 2026-12-26:

| Row | Limit | tt_1v80_25 | ss_1v62_m40 | sf_1v62_125 | fs_1v98_m40 |
|---|---|---|---|---|---|
| read current, uA | 30 to 35 at tt, 19.5 to 64 at every corner | 34.70 (33.38) | 27.95 (26.86) | 22.41 (21.81) | 51.40 (48.80) |
| read bump on the 0 node, mV | at most 250 | 84 (97) | 78 (88) | 65 (74) | 108 (126) |
| cell keeps its 0 with both bitlines at vdd - 0.9 V | yes | yes | yes | yes | yes |
| disturb margin, mV | at least 100 | 537 (504) | 353 (325) | 452 (420) | 644 (610) |
| write trip, mV | at least 200 | 363 (396) | 367 (396) | 268 (300) | 436 (470) |
| replica read current over the data cell's | 0.97 to 1.03 | 1.000 | 1.000 | 1.000 | 1.000 |

The read current limits are the slew the design is built on (about 1 mV/ps on a 16-row bitline at typical) and the 0.65 to 1.82 times typical that the code steps assume over the corners. The extracted cell reads 4 to 5% more than the schematic, because Magic gives its devices no source and drain resistance, and leaves 0.9% of room under 35 uA at typical. Halving the cell bench's 5 ps step moved no figure by more than 0.05 mV.

The wiring that one extracted cell adds, from its netlist, against the estimates that the read path carried before the cell was drawn:

| Net | Wiring a cell | Device part a cell | Wiring over 16 cells | Estimate before |
|---|---|---|---|---|
| bl or blb | 0.61 fF | 0.28 fF | 9.7 fF | 6.4 fF (2.0 um row pitch at 0.2 fF/um) |
| wl | 1.24 fF | 3.98 fF | 19.9 fF | 9.6 fF |
| replica rbl | 0.61 fF | 0.28 fF | 9.8 fF | 6.4 fF |
| replica wordline | 1.69 fF | 4.0 fF | 27.0 fF | 6.4 fF |

signoff/rusense.toml gives both cells their layout keys, so every bench that holds them simulates the extracted cells, and the per-cell wire capacitors have left rs_array, the replica column and the benches whose rows or columns are whole. A bench with a light array (the strobe, powerup and model benches) keeps a capacitor for the wire of the cells it leaves off, at the extracted figures above. Nothing stays between cells, which abut on their bitlines, strap and rails, nor between the array and the slice, where the overhanging m2 bitlines meet with the 0.20 um gap that the slice's precharge well needs (checked in scratch layouts with four slice columns and mirrored cells, not committed). rs_timing keeps its estimated routes outside the column (rwl 6.4 fF, rbl 2.0 fF).

A cell extracted alone carries no coupling to the next column. The slice's port positions leave bl of one column 0.19 um from blb of the next in m2, and a scratch extraction of 3 columns by 2 rows gave 0.41 fF of that coupling a cell, about 6.6 fF over 16 rows against a bitline of about 35 fF. A column whose reference bitline lies beside a falling neighbour can then lose part of its differential. With it, a read with the same data in every column fails bitline_differential at ss_1v62_125, in column 3 of the slice. No bench holds it until the array is drawn and extracted whole, so it stands in signoff/pending (bitline_coupling).

## What the drawn cell did to the rows

Both runs are clean-clone CI runs of 2026-12-26 with the extracted slice: commit b6dbfdb with the schematic bit cell and the per-cell wire estimates, and commit 949a3fb with the drawn and extracted bit and replica cells, the same 5 ps read step and KLU (which changed no printed figure).

| Figure | Limit | Corner | Schematic cell (b6dbfdb) | Drawn cell (949a3fb) |
|---|---|---|---|---|
| access at code 7, ns | at most 3.5 | ss_1v62_m40 | 3.451 | 3.485 |
| access at code 7, ns | 2.5 at tt (stretch) | tt_1v80_25 | 2.340 | 2.364 |
| least bitline differential at se, mV | at least 70 | sf_1v62_125 | 93.0 | 80.4 |
| least bitline differential at se, mV | at least 70 | tt_1v80_25 | 130.3 | 113.7 |
| margin_step_min, mV | at least 10 | sf_1v62_125 | 13.8 | 13.2 |
| code 1 at the commit point, mV | at most 15 | five corners | 3.3 to 10.2 | 0.5 to 7.3 |
| read energy, pJ | at most 12 | tt_1v80_25 | 11.96 | **12.17** |
| model against transistors, % | at most 10 | five corners | 0.46 to 0.66 | 0.53 to 0.73 |

The drawn cell adds 3.3 fF of wire to each bitline, 10.3 fF to each wordline and 20.6 fF to the replica wordline, and the extracted cell reads 4 to 5% more current. Read energy went over its limit, and the least differential at sf_1v62_125 kept only 10.4 mV over its 70 mV and access at ss_1v62_m40 0.015 ns under 3.5 ns. The next section gives the room that the rows have won back. At the crossing ss_1v62_125 the drawn cell left 57.2 mV at se at code 7, against 66.1 mV with the schematic cell (read bench with --at temp=125, signoff sim on commit 6b0b94a, run of 2026-12-27).

## Room in the rows

The drawn cell's loads left three rows close to their limits. Each aim below is judged in CI with the drawn and extracted cells and slice, against the clean-clone CI run before this step.

| Row | Aim | Before (CI on 34ce155) | Now (CI on abbaae3) | Aim met |
|---|---|---|---|---|
| access at code 7, ss_1v62_m40, ns | 3.30 or less (limit 3.5) | 3.486 | 3.182 | yes |
| read energy, tt_1v80_25, pJ | 11.0 or less (limit 12) | **12.18** | 11.82 | **no** |
| least bitline differential at se, sf_1v62_125, mV | 88 or more (limit 70) | 80.3 | 101.8 | yes |
| margin_step_min and margin_step_max over the five corners, mV | inside 10 to 30 | 13.2 and 27.4 | 14.9 and 27.7 | yes |
| latch_noise, largest over the five corners, mV | under 1.2, no more gate on the bitlines | 1.14 | 1.14 | yes |
| offset sigma, 30 samples, tt_1v80_25, mV | at most 8 (not an aim) | 5.51 | 5.91 |  |

Access at ss_1v62_m40, the least differential at sf_1v62_125 and the margin steps meet their aims, and latch noise holds. Read energy meets read_energy's 12 pJ but not the 11.0 pJ aim, after four recorded attempts (doc/failures.md, "Read energy over its limit with the drawn cell"), and stands in signoff/pending as energy_aim. What moved the rows:

- Control and replica: rep_en rises with act, two gates after the act latch, where it waited for pre_n's rise. The pre_n driver is 10/5 with its NOR at 4/2.5, the registers' input gates are at minimum width with only the keeper's nmos clocked, and the replica column reads with 8 cells and carries no dummy load on its wordline. This took 165 ps from clk to rep_en at ss_1v62_m40 and about 0.45 pJ from a read. The project's row precharge_before_replica holds the replica precharge off before the replica wordline opens in every cycle of the strobe bench.
- Delay lines: the step loads are nmos gates on each stage's NAND output, where an nmos pulls the node down, so delta follows an nmos current as the cell's read current does, and the stage and select devices are sized for matching (see Margin a code over mismatch). The steps at ss_1v62_m40 fell from 172 to 177 ps to 150 to 160 ps, the step a code now spreads 1.8 times over the corners where it spread 2.1 times, and the least differential at sf_1v62_125 rose with it. The two lines draw 0.44 pJ more a read.
- Slice: the amplifier's precharge devices are 0.84 um, its PMOS latch 1 um and its NMOS latch 5/0.15, the bitline precharge 0.84 um with a 0.42 um equalizer, and the se driver's last stage 20.4/10.2. The amplifiers and the se driver draw about 0.4 pJ less. The short NMOS latch took the offset sigma from 5.51 to the figure in the table, inside its 8 mV limit, because read energy has less room (doc/failures.md, "Offset sigma up with the short NMOS latch").
- Output latch: its pull-ups were widened for speed and set back to 2 and 3 um, which gave 0.28 pJ back for 83 ps of access at ss_1v62_m40.
- Trim: the wordline line's output pmos went from 5.5 to 5.0 um, so code 1 stays near zero at the commit point with the faster amplifier.
- The delay stage NAND's reset pmos is 1.0 um. At 0.42 um the strobe line took 1.3 ns to clear after pre_n fell at ss_1v62_m40, and from a forced power-up state the control missed idle before the first edge (powerup_idle 2 cycles in the CI run on commit 302f0f4, doc/failures.md). Its gate on every tap cost 9 ps a step and 72 ps of access at ss_1v62_m40 and 0.12 pJ a read (CI on 302f0f4 against abbaae3).

The access segments are in Budgets, the energy split in Read energy. The crossings and make margin were not run on this design (signoff/pending, crossings and margin_runs).


## Read energy

The read bench's figure is the supply energy of each read cycle, precharge included, averaged over the four checked reads, every one of which toggles all of q. The energy bench (`make energy`) runs one read at code 7 with each block on its own supply. Its split at tt_1v80_25, beside the first cut's from the plan, the design with the drawn cell before this step (commit 09296e1) and this design before the delay stage's reset pmos was widened (commit 302f0f4), all `make energy` runs of 2026-12-26 and 2026-12-27 with the extracted slice and cells, 3 to 4 min CPU and 2.7 GB each:

| Block | First cut, pJ | Drawn cell, before, pJ | Now, pJ |
|---|---|---|---|
| sense amplifiers | 2.61 | 3.47 | 3.19 |
| output latches and q | 1.52 | 1.37 | 1.28 |
| control and pre_n driver | 1.45 | 1.44 | 1.18 |
| wordline delay line and its mux | 0.77 | 0.89 | 1.05 |
| strobe delay line and its mux | 0.50 | 0.76 | 1.03 |
| se driver and trunk | 0.81 | 0.96 | 0.83 |
| decoder and wordline drivers | 0.36, with the replica | 0.76 | 0.76 |
| replica | | 0.75 | 0.55 |
| bitline restore | 1.21 | 0.42 | 0.45 |
| input registers | 0.22 | 0.07 | 0.09 |
| dummy row on the replica wordline | 2.09 | none, no DC path | none |
| total | 11.87 (read bench) | 10.91 | 10.42 |

The read bench gives 11.82 pJ at tt_1v80_25 (CI on commit abbaae3), against 12.18 pJ before this step, so read_energy has 0.18 pJ of room. The split is of commit 302f0f4, whose read bench gave 11.70 pJ; the delay stage's wider reset pmos of the final design added 0.12 pJ. It sits about 1.3 pJ above the energy bench because the four extracted columns carry 9 to 11 fF of wiring on each of out, outb, the pair nodes, the tail, set, reset and state_b, and because one of its reads also loads the next write's data into the input registers. The energy came from the control (rep_en from act, a lighter pre_n driver and register gate), the replica (8 cells, no dummy load), the amplifiers (lighter precharge devices, PMOS latch and NMOS latch gates) and the se driver that they let shrink, and the output latch. The delay lines gave 0.44 pJ of it back, for the stage sizes that matching needs (see Margin a code over mismatch). The plan's aim of 11.0 pJ, which would leave read_energy room for the drawn array, is not reached after four recorded attempts (doc/failures.md, "Read energy over its limit with the drawn cell") and stands in signoff/pending as energy_aim. The largest lever left is the amplifier's pair-node precharge, about 0.75 pJ in a screening deck, which the noise bench's method needs as it stands.

## Slice layout

![the drawn slice: four columns and the se driver](doc/rs_slice.png)

layout/rs_slice.tcl draws columns 0 to 3 (precharge, amplifier, output latch) at a 3.0 um pitch and the se driver beside them, 16.9 by 76.65 um (1295.4 um2). Each column stacks, from the bitlines down: precharge, tail, the input pair in 8 fingers of 2 um a side in ABBA order with a dummy at each end, the NMOS latch in four diffusions mirrored about the middle, the amplifier's PMOS and the output latch. out and outb, the pair nodes and bl and blb run as mirrored pairs of equal length. `signoff run signoff/slice.toml` (CI) passes Magic's and KLayout's DRC and netgen's LVS on it, and simulates its extracted netlist in the offset bench. The read bench uses the same extracted netlist for columns 0 to 3. Columns 4 to 15 and the timing are not drawn.

## Crossings

`make crossings` runs each block's shortest benches (noise, offset, powerup, strobe, timing and read) at three supply and temperature pairs that the specification allows but CI's corners do not hold, reached from a CI corner with `--at`. On this design the read bench at ss_1v62_125 gave 83.0 mV at se at code 7, with its reads right and access 3.236 ns (signoff sim with --at temp=125 on commit 24fb1c5, the same circuit as CI's abbaae3, run of 2026-12-27), so bitline_differential is met there with the checkerboard and without neighbour coupling (see bitline_coupling). The other crossings and benches of make crossings were not run on this design, and stand in signoff/pending. With the drawn cell, before the changes of "Room in the rows", the read bench at ss_1v62_125 gave 57.2 mV at se at code 7 (signoff sim with --at temp=125 on commit 6b0b94a, run of 2026-12-27, 611 s CPU), with its reads right and access 3.380 ns. The table below is of the design with the schematic cell, without KLU and with the 5 ps read step. The strobe and read figures are from runs of 2026-12-26 on the design with the schematic cell, the same signoff sim lines as `make crossings`, with the extracted slice. The noise, offset and powerup figures are from runs of the same day on the design before the se driver and step load change (the noise bench on the schematic, the offset bench on the extracted slice without mismatch), and were not run again.

| Figure | ss_1v62_125 | ff_1v98_125 | ff_1v62_125 |
|---|---|---|---|
| read errors, bits | 0 | 0 | 0 |
| access time at code 7, ns | 3.344 | 1.863 | 2.467 |
| bitline differential at se, least, mV | **66.1** | 100.5 | 84.4 |
| latch noise, mV rms | 1.12 | 1.02 | 1.05 |
| offset without mismatch, mV | -0.28 | 2.44 | 2.05 |
| strobe step, ps | 157.3 to 161.7 | 89.1 to 92.8 | 117.6 to 121.4 |
| differential a code adds, mV | 11.20 to 12.52 | 15.62 to 17.12 | 12.69 to 14.05 |
| code 1 at the commit point, mV | 9.72 | 9.07 | 10.33 |
| cycles from a forced state to idle | 0 | 0 | 0 |

At ss_1v62_125 the least column holds 66.1 mV at se at code 7, under the 70 mV of bitline_differential, although every read there is right. It stands in signoff/pending. With code 1 trimmed near zero, code 7 holds seven codes of differential, and a trim that moves the data wordline earlier brings code 1 at the fast corners close to its 15 mV row before it gives the crossing 70 mV (doc/failures.md, "Bitline differential under 70 mV at ss_1v62_125"). At ss_1v62_125 the offset search's first read, with -0.28 mV at se, was still undecided 0.9 ns after se_in, and that read gives the figure. The read bench at ff_1v98_125 draws 16.17 pJ a cycle, which the read energy limit at typical does not cover.

## Model

model/rs_model.sv is the read path as real-number SystemVerilog, for benches that need many reads (Icarus, `iverilog -g2012`). In a read at code c, se comes t_se0 + c T after clk and the data wordline t_wl0 + c (T - delta) after clk, and the amplifier takes the commit-point differential dV = a s (t_se + t_w - t_wl - t_k), held at 0 from below and 0 at code 0. The wordline's edge first kicks both bitlines up, so they part only t_k after its 50% point, and the strobe then takes part of the differential back, so a is the share left at the commit point. Each bit decides on +dV or -dV less its column's offset and a noise draw, and q follows se after t0 + tau_l ln(V_swing/|input|) + t_out. Every parameter can be set with +name=value.

The model bench (CI's model bench at every corner, or `make model compare CORNER=...`) takes the parameters from block runs at the corner and then holds the model to one transistor read:

| Block run | Deck | Parameters |
|---|---|---|
| reads of row 0 at codes 1 and 7 through the control, timing, decoder, drawn slice and the other 12 columns, with a light array | benches/model_timing.sp | t_se0, T, delta and t_wl0 from se and the wordline at 50%, t_w from se to where the input pair's drains have fallen 0.5 V, and t_k and a from column 0's differential at the commit point at codes 1 and 7, with s from the bitline run, which they give exactly |
| column 0 of the drawn slice with its 16 cells, se low | benches/model_bitline.sp | s, between 20 and 120 mV below vdd |
| the drawn slice strobed twice, 10 to 300 mV of both signs on its four columns | benches/model_latch.sp | tau_l and t0, fitted to se to the amplifier's output against the differential at the commit point (slowest column), and t_out from the amplifier's output to q into 10 fF at the largest input |

The transistor read is the read bench's pattern on row 9 alone (warm-up read, then a write and a read of each of 16'h5555 and 16'hAAAA at code 7), with the extracted slice and the light array of netlist/rs_array_light.spice, and model/tb_read.sv replays its cycles on the model. The light array holds row 9 in all 16 columns and all rows in columns 0 and 1, so all 16 amplifiers read real data, and its capacitors carry the wire of the cells it leaves off. The deck writer refuses any other row with the light array. The model runs without offset and noise, because the read has no mismatch and a transient run has no noise. V_swing is vdd/2.

The light read took the model bench from 1102 to 743 CPU seconds at ss_1v62_m40 (signoff sim of the model bench before and after, side by side, schematic cell, run of 2026-12-26), and its access stays within 0.1% of the read bench's, which reads rows 0 and 15 with the whole array:

| Corner | read bench, rows 0 and 15, ns | model bench's light read, row 9, ns | difference |
|---|---|---|---|
| tt_1v80_25 | 2.340 | 2.3410 | +0.04% |
| ss_1v62_m40 | 3.451 | 3.4544 | +0.10% |
| ff_1v98_m40 | 1.722 | 1.7223 | +0.02% |
| sf_1v62_125 | 2.829 | 2.8313 | +0.08% |
| fs_1v98_m40 | 1.908 | 1.9072 | -0.04% |

The read bench's figures are those of the CI run on commit b6dbfdb and the light read's those of signoff sim runs of the model bench on the same design (schematic cell, runs of 2026-12-26). With the drawn cell and the changes of "Room in the rows", in the CI run on commit abbaae3:

| Corner | read bench, ns | model bench's light read, ns | difference | model, ns | model against the light read |
|---|---|---|---|---|---|
| tt_1v80_25 | 2.216 | 2.2151 | -0.03% | 2.2243 | 0.42% |
| ss_1v62_m40 | 3.182 | 3.1819 | -0.02% | 3.2043 | 0.71% |
| ff_1v98_m40 | 1.601 | 1.6001 | -0.04% | 1.6054 | 0.33% |
| sf_1v62_125 | 2.724 | 2.7237 | -0.01% | 2.7312 | 0.27% |
| fs_1v98_m40 | 1.790 | 1.7891 | -0.06% | 1.8000 | 0.61% |

The model bench in the CI run on commit abbaae3 (the same bench as `make model compare`). The access times are at code 7, clk 50% to q 50% of the slowest bit, from the model with the run's parameters and from the one-row transistor read with the extracted slice. T and delta come from se and the data wordline at codes 1 and 7 in the timing run, and t_k and a from column 0's commit-point differential there, which the model then gives exactly. A run on the design before took 11 to 13 CPU minutes a corner and peaked at 2.9 GB, in the transistor read.

| Corner | T, ps | delta, ps | s, mV/ps | t_k, ps | a | tau_l, ps | t0, ps | t_out, ps | commit differential at codes 1 / 7, mV | model, ns | transistors, ns | error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_1v80_25 | 108.6 | 44.4 | 0.918 | 69.7 | 0.467 | 20.5 | 135.4 | 236.7 | 14.5 / 128.8 | 2.224 | 2.215 | 0.42% |
| ss_1v62_m40 | 150.2 | 55.2 | 0.741 | 83.1 | 0.434 | 33.8 | 176.7 | 418.5 | 5.2 / 111.6 | 3.204 | 3.182 | 0.71% |
| ff_1v98_m40 | 80.5 | 32.2 | 1.659 | 45.5 | 0.476 | 11.8 | 88.6 | 172.8 | 15.1 / 167.7 | 1.605 | 1.600 | 0.33% |
| sf_1v62_125 | 132.6 | 54.8 | 0.612 | 89.7 | 0.465 | 26.3 | 162.2 | 283.9 | 15.2 / 108.8 | 2.731 | 2.724 | 0.27% |
| fs_1v98_m40 | 88.8 | 36.5 | 1.335 | 53.9 | 0.469 | 16.5 | 116.5 | 188.4 | 16.3 / 153.4 | 1.800 | 1.789 | 0.61% |

Access agrees within 0.8% at every corner, with the model 5 to 22 ps slower than the transistors. The fit of t_k and a makes the model's commit-point differential at codes 1 and 7 that of the timing run, so its step a code (a s delta) is the read path's. Before the fit the model's straight line from the wordline's 50% point gave 184.1 and 362.8 mV at codes 1 and 7 at tt_1v80_25 where the transistors held 53.2 and 135.6 mV, twice the margin a code (doc/failures.md, "Model's commit differential above the transistors'"). Note that row 0, which the timing run reads, leaves more at code 1 than row 9 of the strobe bench (14.5 against 7.3 mV at tt_1v80_25 in CI on commit abbaae3). The two benches differ in the row they read and in their light arrays, and the cause was not run apart.

The planted fault tests/faults/input_pair_minimum.patch draws the amplifier's input pair at 0.42/0.15 in one finger. On a patched copy the noise bench gives 3.47, 5.23, 3.46, 4.07 and 2.84 mV rms at tt_1v80_25, ss_1v62_m40, ff_1v98_m40, sf_1v62_125 and fs_1v98_m40 against 1.2 mV (signoff sim, schematic), so latch_noise fails at every corner. The patch changes the schematic and not the drawn slice, so its effect on the model was taken from the model bench's latch run alone on the schematic netlists that `signoff sim --schematic` gives, at tt_1v80_25, with and without the patch: tau_l moves from 19.9 to 13.8 ps, t0 from 93.9 to 131.4 ps and t_out from 141.7 to 172.0 ps.

## Long runs

| Command | What it ran | Result | CPU | Peak memory |
|---|---|---|---|---|
| `signoff sim signoff/rusense.toml offset --samples 30 -j 3`, as `make mc`, on the design before the se driver change | offset bench, 30 fixed-seed mismatch samples at tt_1v80_25, extracted slice | sigma 5.09 mV, mean 1.44 mV, samples from -8.12 to +16.52 mV | 32 min (1895 s), 11.4 min on the clock | 0.56 GB |
| `make energy` (the same signoff sim) | energy bench at tt_1v80_25, commit b6dbfdb | 10.69 pJ, split above | 4.8 min (286 s) | 2.7 GB |
| `make size` | the sizing sweeps and fits | see Sizing | 48 s | 0.41 GB |
| `make crossings`, then `make crossings CROSSING_BENCHES="offset read"`, on the design before the se driver change | see Crossings | see Crossings | 81 min, then 47 min (2821 s) | 2.9 GB a read |

`make read`, the main job, ran all 16 words at tt_1v80_25 as four runs of four rows side by side (run of 2026-12-26 on the design before the se driver and step load change, extracted slice, not run again on this one): 0 errors in every run, access 2.348 ns, least bitline differential 141.4 mV and 11.63 pJ a read in each, 116 CPU minutes (6970 s) and 29 minutes on the clock, 2.9 GB a run. The first cut's single 16-word run took 92 CPU minutes on the clock. The four runs gave the same figures to the printed digits, because the schematic array's rows carry the same loads and each run holds two even and two odd rows.

## Budgets

### CI on two cores

A machine may have only 2 cores, where CI must still finish within 120 minutes, so a clean clone's `.ci/run` must use at most 180 CPU minutes (user time of the whole run, from `/usr/bin/time -v`). **The clean-clone run of commit 08cb22e took 130.0 CPU minutes** (7798 s of user time, 102 s of system time) and 36.1 minutes on the clock on 8 cores, four runs at a time (make's default of JOBS, nproc capped at 4), with nothing else running (`/usr/bin/time -v bash .ci/run` with an empty HOME, run of 2026-12-27). Its circuits are those of commit abbaae3, whose clean-clone run with JOBS=6 in the environment took 210.2 CPU minutes, because ngspice runs with the kit's models are bound by memory traffic and slow each other down. All three configurations ran in it: the read path's (29.1 minutes of spec and 4.1 of its three planted faults on the clock), the slice's with its 30 offset samples (2.4 minutes) and the bit cells' (under 10 s). **On 2 cores the clean-clone run of commit 36ab87a took 126.8 CPU minutes** (7606 s of user time, 84 s of system time) and 65.2 minutes on the clock, with the whole run held to two cores by `taskset -c 0,1`, so that nproc gave 2 and make ran two at a time (run of 2026-12-27). It passed with the same figures as the run of 08cb22e.

Each lever was timed at ss_1v62_m40 before it was chosen (signoff sim of the bench under `/usr/bin/time -v`, runs of 2026-12-26, with other benches running beside them, so a pair run side by side is the fair comparison):

| Lever | Before | After | Taken |
|---|---|---|---|
| KLU in the read bench, same 5 ps step | 1366 s | 770 s, every printed figure the same | yes, and in the energy, make read, make margin, model, strobe, powerup, offset, cell and timing decks |
| KLU in the strobe bench | 702 s at ss_1v62_m40 side by side; 585 and 579 s at tt_1v80_25 and sf_1v62_125 in a CI run of four at a time, where ff_1v98_m40 was stopped after 827 s | 956 s at ss_1v62_m40 side by side; 344, 357 and 386 s at tt_1v80_25, sf_1v62_125 and ff_1v98_m40 in a CI run of six at a time, the same figures | yes, it loses at ss_1v62_m40 alone |
| the timing fault reruns the timing bench (the timing path alone) in place of the strobe bench | 561 s a corner | 70 to 102 s a corner | yes |
| the model bench's transistor read on row 9 with the light array, in place of row 0 with the whole array | 1102 s | 743 s | yes |
| 12 amplifiers, latches and precharge devices on se and pre_n in the strobe bench, in place of rs_columns' 12 whole columns, side by side | 551 s | 545 s | no, it saves about 1% |
| offset search of five reads from +-0.64 V of kick, in place of ten from +-2.4 V (a sample at tt_1v80_25) | 147 s | 36 s (two samples in 73 s) | yes |
| the read bench's cap at 7 ps in place of 5 ps, KLU | 770 s (schematic cell) | 530 s (drawn cell) | yes, halving it moves no figure by more than 0.13% (see Convergence) |
| a coarser step with tighter tolerances in the read bench (50 ps, reltol=1e-4, KLU) | 770 s | 447 s | no, halving the step moved the least differential by 3.1% (see Convergence) |

A stand-in of one amplifier, latch and precharge device with m=12 took a third off the strobe bench with the same figures, but it puts m on subcircuits of our own, which ngspice can silently drop, so it is not used.

Each bench in the clean-clone run of commit 08cb22e, four runs at a time. The time is each run's own on the clock, from the times of its deck and its log; ngspice runs one thread, so it is close to the run's CPU time. Peak memory is from `/usr/bin/time -v` on signoff sim runs of 2026-12-26.

| Bench | What it runs | Runs in CI | Time a run | Peak memory |
|---|---|---|---|---|
| read | whole path, rows 0 and 15, 4 writes and 5 reads, extracted slice and cells, 7 ps, KLU | 5 corners | 426 to 441 s | 2.9 GB |
| model | three block runs and a read of row 9 with the light array, extracted slice and cells, the model in Icarus | 5 corners | 297 to 316 s (the read 151 to 162 s, timing 76 to 85 s, latch 58 to 68 s, bitline 10 to 14 s) | 1.9 GB |
| strobe | control, timing, decoder, the drawn slice and the other 12 columns, row 9 and two full columns of cells, one cycle a code, 10 ps, KLU | 5 corners | 190 to 363 s | 1.8 GB |
| timing | the timing path alone with its loads, one read a code, 10 ps, KLU | 5 corners, and 5 more in the timing fault | 45 to 51 s, 49 to 102 s in the fault | 0.66 GB |
| offset | the slice and 12 amplifiers on se, five reads of a bisection, one sample, 5 ps, KLU | 30 samples in each of the two configurations | 30 to 44 s a sample with the 12 amplifiers (1070 s in all), 491 s for the 30 of the slice alone | 0.56 GB |
| powerup | control and one row from forced states, 10 ps, KLU | 5 corners | 50 to 90 s | 2.3 GB |
| noise | one amplifier, .op and .noise | 5 corners, and 5 more in the noise fault | 12 to 91 s, 13 to 122 s in the fault | 0.30 GB |
| cell | one cell of each kind on ideal bitlines, 5 ps, KLU | 4 corners in signoff/bitcell.toml | 0.7 to 1.5 s | 0.10 GB |
| march, march_reset | the sequencer's bench and reset test in Icarus | once each, and once in the sequencer fault | 4 s and under 1 s (runs of 2026-12-26) | 0.01 GB |
| flow | the stock OpenROAD flow on sky130hd and timing at slow and fast | once | 112 s | 0.67 GB |
| energy (outside CI) | one read with a supply a block | | 3 to 4 min (see Read energy) | 2.7 GB |

### Convergence

ngspice caps its time step at the first .tran argument, and the figures follow that cap, so every transient deck states its cap and its options. The read decks take theirs from one place, rusense/readdeck.py. KLU changed no printed figure of the read, strobe, powerup or cell benches. The CI setting against half the step, at one corner each with the extracted slice and cells (signoff sim, or the clean-clone CI run where a row says so; runs of 2026-12-26):

| Bench, corner | Setting | Figures | CPU | Memory |
|---|---|---|---|---|
| read, ss_1v62_m40, drawn cell | CI: 7 ps, KLU | errors 0, access 3.4858 ns, least differential 143.03 mV, energy 9.6147 pJ | 530 s | 2.9 GB |
| read, ss_1v62_m40, drawn cell | 3.5 ps, KLU | errors 0, access 3.4848 ns (-0.03%), least differential 143.22 mV (+0.13%), energy 9.6148 pJ (0.00%) | 932 s | 2.9 GB |
| read, tt_1v80_25, drawn cell | CI: 7 ps, KLU | errors 0, access 2.3649 ns, least differential 113.46 mV, energy 12.176 pJ | 548 s | 2.9 GB |
| read, tt_1v80_25, drawn cell | 3.5 ps, KLU | errors 0, access 2.3634 ns (-0.06%), least differential 113.89 mV (+0.38%), energy 12.173 pJ (-0.02%) | 902 s | 2.9 GB |
| strobe, tt_1v80_25, drawn cell | CI: 10 ps, KLU (clean-clone CI on commit 34ce155) | steps 114.49 / 118.17 ps, code 0 0.386 mV, code 1 at the commit point 5.555 mV, step a code 17.473 / 17.960 mV | 286 s on the clock | 1.8 GB |
| strobe, tt_1v80_25, drawn cell | 5 ps, KLU | steps 114.43 / 117.95 ps (-0.05% / -0.18%), code 0 0.393 mV (+0.006 mV), code 1 5.550 mV (-0.006 mV), step a code 17.474 / 18.012 mV (+0.01% / +0.29%) | 465 s | 1.8 GB |
| strobe, ss_1v62_m40, drawn cell | CI: 10 ps, KLU (clean-clone CI on commit 34ce155) | steps 172.35 / 177.10 ps, code 0 0.371 mV, code 1 0.542 mV, step a code 19.891 / 21.840 mV | 492 s on the clock | 1.8 GB |
| strobe, ss_1v62_m40, drawn cell | 5 ps, KLU | steps 172.28 / 176.97 ps (-0.04% / -0.07%), code 0 0.372 mV (+0.001 mV), code 1 0.507 mV (-0.035 mV), step a code 19.920 / 21.846 mV (+0.15% / +0.03%) | 696 s | 1.8 GB |

Access and read energy move by less than 0.3% and the differentials by less than 1% in both benches at both corners. With the schematic cell, the read bench's earlier 5 ps cap against 2 ps moved access by 0.03% and the least differential by 0.2% at tt_1v80_25 (the design review's runs), and against 2.5 ps by 0.03% at most at ss_1v62_m40. The near-zero figures move by 0.04 mV at most, far inside their limits of 2 and 15 mV, and every row passes at both settings. With the schematic cell the same strobe pairs moved the margin step a code by 0.84% at most and code 1 by 0.1 mV. No coarser step held: a 20 ps cap with trtol=1 gave a least differential 1.3% low at tt_1v80_25, because ngspice's default chgtol of 1e-14 C sets the truncation tolerance on nodes of a few fF, and a 50 ps cap with reltol=1e-4 moved it by 3.1% at ss_1v62_m40 when halved (in the first read after the writes, so we take it to be the precharge tail). The noise bench's 1 ps .tran, which only times the integration window for its .noise, has no options line and so runs at ngspice's default tolerances (reltol 1e-3, trtol 7) without KLU, which breaks .noise.

Access time along the se path at code 7, 50% to 50%, from the strobe bench (extracted slice and cells), against the plan's table. "Before" is the CI run on commit 34ce155, and "now" the CI run on commit abbaae3 (run of 2026-12-27):

| Segment | Plan, tt | Before, tt_1v80_25 | Now, tt_1v80_25 | Plan, slowest | Before, ss_1v62_m40 | Now, ss_1v62_m40 | Measured between |
|---|---|---|---|---|---|---|---|
| clock buffer, registers, act | 150 | 280 | 169 | 230 | 409 | 244 | clk to rep_en, which now rises with act |
| replica NAND3 and wordline driver | 110 | 182 | 173 | 170 | 258 | 246 | rep_en to the replica wordline |
| replica discharge and detector | 110 | 185 | 260 | 200 | 254 | 352 | replica wordline to the detector output |
| mux and code 7 | 760 | 1012 | 960 | 1150 | 1510 | 1341 | detector output to se_in |
| se gate and driver into 16 amplifiers | 220 | 252 | 252 | 320 | 356 | 360 | se_in to se |
| amplifier resolution | 100 | 185 | 170 | 200 | 243 | 236 | se to the amplifier output |
| output latch and Q driver | 120 | 237 | 226 | 240 | 408 | 392 | amplifier output to q |
| total | 1570 | 2334 | 2210 | 2510 | 3438 | 3171 | clk to q |

Column 0 of the strobe bench is a column of the drawn slice. The read bench, whose slowest bit is also in the drawn slice, gives 2.216 and 3.182 ns in the same run. At the slowest corner 267 ps came off. rep_en no longer waits for pre_n, whose rise is slowed by 17 precharges, which took 165 ps from the clock path. The stronger delay stages took the steps from 172 to 177 ps down to 150 to 160 ps, 169 ps over seven codes. The lighter amplifier took 7 ps off its resolution and 16 ps off the output latch, whose pull-ups were widened and then set back for read energy (doc/failures.md, "Read energy over its limit with the drawn cell"). Eight replica cells in place of 16 gave 98 ps back between the replica wordline and the detector, for 0.2 pJ less a read.

