# rusense datasheet

rusense is the read path of a 16-word by 16-bit SRAM in SKY130 at 1.8 V, for an accelerator's scratchpad. Each access reads or writes one whole 16-bit word. Sense-enable is timed by a replica bitline and a delay line whose tap is a 3-bit strobe code on pins, so a tester can move the strobe earlier, code by code, until reads fail and read the sense margin that was left.

Every figure below names its run. CI is `make check` on commit abbaae3 (run of 2026-12-27, clean clone), in which every bench that holds the bit cell, the replica cell or the slice runs them drawn and extracted: columns 0 to 3 and the se driver are the slice, and the rest of the path is the schematic. The noise bench runs the schematic amplifier. Minimum and maximum are taken over the five corners tt_1v80_25, ss_1v62_m40, ff_1v98_m40, sf_1v62_125 and fs_1v98_m40, and typical is tt_1v80_25.

## Pins

| Pin | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | rising edge starts a read or a write |
| addr | in | 4 | word address, captured at the rising edge |
| we | in | 1 | 1 writes din, 0 reads |
| din | in | 16 | write data, captured at the rising edge |
| code | in | 3 | strobe code, captured at the rising edge; 7 in normal use |
| q | out | 16 | read data, held until the next read |
| vdd, vss | supply | | |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.80 | 1.98 | V |
| temperature | -40 | 25 | 125 | C |
| load on each q | | 10 | | fF |
| clock period | 5 | | | ns |
| clock high time | 1 | | | ns |
| clock low time | 3.5 | | | ns |
| inputs settled before the next rising edge | 3.5 | | | ns |

addr, we, din and code are captured at the rising edge and held while the cycle is active. They must be held after the rising edge. The benches change addr, we and din at the clock's falling edge, 1 ns after it, and code also 300 ps after it. An input that changes at the edge itself is taken into that cycle and the access fails.

The input registers open only once the cycle has ended and clk is low, so the inputs must be settled, and clk low, for the time that the benches give them (3.5 ns in the strobe bench, 4 ns in the read bench). A clock held high for most of the period fails at the slow corners.

A cycle ends within 4.4 ns of its edge at ss_1v62_m40, and the 5 ns period leaves se low for more than 4 ns between reads. The sense amplifiers are characterized with 3 ns with se low before a read, and 1 ns is too short for them to reset. The macro has no reset pin. From the forced power-up states of the powerup bench (act and we high, and act low) the control is idle within the first clock low phase.

## Characteristics

| Parameter | Min | Typ | Max | Unit | Limit | Run |
|---|---|---|---|---|---|---|
| access time at code 7, clk 50% to q 50% | 1.601 | 2.216 | 3.182 | ns | at most 3.5 | CI, read, extracted slice and cells |
| bitline differential at se at code 7, least over columns | 97.9 | 124.7 | 180.4 | mV | at least 70 | CI, read, extracted slice and cells |
| read energy a cycle, precharge included | 9.35 | 11.82 | 14.59 | pJ | at most 12 at typical | CI, read, extracted slice and cells |
| read errors, rows 0 and 15, checkerboard and inverse | 0 | 0 | 0 | bits | 0 | CI, read, extracted slice and cells |
| sense amplifier offset, column 1, sigma of 30 samples |  | 5.91 |  | mV | at most 8 | CI, offset, extracted slice |
| sense amplifier offset, column 1, mean of the same samples |  | 1.45 |  | mV |  | CI, offset, extracted slice |
| latch input-referred noise (.noise estimate) | 0.74 | 0.92 | 1.14 | mV rms | at most 1.2 | CI, noise, schematic |
| strobe step between adjacent codes | 80.3 | 108.3 to 116.4 | 160.5 | ps | 60 to 240 | CI, strobe, extracted slice and cells |
| differential a code adds at the commit point (s delta) | 14.9 | 18.3 to 19.5 | 27.7 | mV | 10 to 30 | CI, strobe, extracted slice and cells |
| differential at the commit point at code 1, size, column 0 of row 9 | 0.46 | 7.34 | 8.73 | mV | at most 15 | CI, strobe, extracted slice and cells |
| differential at se in a code 0 read, column 0 of row 9 | 0.35 | 0.44 | 0.50 | mV | at most 2 | CI, strobe, extracted slice and cells |
| pre_n released before the replica wordline opens | 35 | 58 | 88 | ps | at least 0 | CI, strobe, extracted slice and cells |
| write wordline pulse at code 0 | 700 | 947 | 1268 | ps |  | CI, strobe, extracted slice and cells |
| clock cycles from a forced power-up state to idle | 0 | 0 | 0 | cycles | at most 1 | CI, powerup, extracted cells |
| access time, model against transistors | 0.27 | 0.42 | 0.71 | % | at most 10 | CI, model bench, extracted slice and cells |

Access at ss_1v62_m40 is 3.182 ns, against the 3.30 ns that the plan aims at before the array is drawn, and 2.5 ns at typical (stretch) is met with 2.216 ns. The read energy limit holds at typical with 11.82 pJ. The fast corners draw more, 13.94 pJ at ff_1v98_m40 and 14.59 pJ at fs_1v98_m40. The plan's aim of 11.0 pJ at typical is not met (README, "Read energy").

## Strobe code

Code c moves se by c steps of T and the data wordline by c steps of T - delta, so each code adds the bitline differential gained in delta, s delta, at the amplifier's commit point (when the input pair's drains have fallen 0.5 V). Code 0 holds the data wordline low in a read, so the amplifiers decide on offset and noise alone, and column 3 also on the coupling below.

Column 3 of the drawn slice, whose blb3 runs beside se_in and se, carries a systematic differential at se that exceeds both rows' limits at every corner and misreads at code 2 at ss_1v62_m40 without mismatch.

![se time and commit-point differential against the strobe code](strobe_codes.png)

se time after clk and commit-point differential at each code (CI, strobe bench with the drawn slice, extracted, column 0 in row 9):

| Code | se, tt, ps | se, ss_1v62_m40, ps | se, ff_1v98_m40, ps | differential, tt, mV | differential, least and largest over the corners, mV |
|---|---|---|---|---|---|
| 0 | 1046 | 1481 | 756 | -2.1 | -2.3 to -1.7 |
| 1 | 1162 | 1641 | 842 | 7.3 | -0.5 to 8.7 |
| 2 | 1271 | 1792 | 923 | 26.1 | 16.0 to 30.7 |
| 3 | 1380 | 1942 | 1004 | 44.8 | 33.0 to 54.6 |
| 4 | 1488 | 2092 | 1084 | 63.1 | 50.2 to 79.2 |
| 5 | 1597 | 2242 | 1165 | 81.8 | 67.9 to 104.3 |
| 6 | 1706 | 2392 | 1245 | 100.1 | 84.8 to 128.8 |
| 7 | 1815 | 2543 | 1326 | 119.6 | 100.6 to 156.5 |

s delta at each corner, the least and largest a code adds over codes 1 to 7 (CI, strobe bench, extracted slice and cells):

| Corner | tt_1v80_25 | ss_1v62_m40 | ff_1v98_m40 | sf_1v62_125 | fs_1v98_m40 |
|---|---|---|---|---|---|
| s delta, mV a code | 18.3 to 19.5 | 16.5 to 19.2 | 23.6 to 27.7 | 14.9 to 15.9 | 21.7 to 23.9 |

Over eight mismatch draws of the kit (`make strobe-seeds`, on commit af049ab, which holds the delay lines as drawn now except the stage NAND's reset pmos (0.42 um then), and not the later control, slice and trim changes, runs of 2026-12-27), the least step a code was 13.37 mV at sf_1v62_125 and 16.51 mV at tt_1v80_25, the largest 17.96 and 21.92 mV, and code 1 at the commit point 6.34 to 12.15 and 5.29 to 11.44 mV. The readout therefore places a die's margin within one code, 13 to 22 mV, and code 1's own spread over the draws shifts the scale by up to about 6 mV. On the final design the same eight draws at sf_1v62_125 gave a least step of 13.50 mV and code 1 at 4.56 to 9.82 mV (make strobe-seeds on commit 24fb1c5, run of 2026-12-27); tt_1v80_25 was not run again.

## Offset and noise

![offset over 30 mismatch samples](offset_histogram.png)

The offset bench finds the input offset of the amplifier of column 1 of the drawn slice by bisection over repeated reads on precharged and released bitlines, with the other 15 amplifiers on se. Over 30 fixed-seed mismatch samples at tt_1v80_25 the sigma is 5.91 mV and the mean 1.45 mV, with samples from -8.92 to 15.50 mV (CI). Column 3 has a systematic offset of its own from the same coupling (see Strobe code). The NMOS latch at 5/0.15 is the reason for the rise from 5.51 mV on the design before, a trade for read energy (README, "Room in the rows"). Latch noise is an estimate from .noise at the balanced strobe point (ngspice has no periodic noise analysis): 0.92 mV rms at tt_1v80_25 and 1.14 mV at sf_1v62_125, the largest.

## Read energy by block

![read energy by block](energy_blocks.png)

One read at code 7 at tt_1v80_25 with each block on its own supply (`make energy` on commit 302f0f4, which differs from the CI commit only in the delay stage's reset pmos, run of 2026-12-27, extracted slice and cells, 2.7 min CPU, 2.7 GB):

| Block | pJ |
|---|---|
| sense amplifiers | 3.19 |
| output latches and q | 1.28 |
| control and pre_n driver | 1.18 |
| wordline delay line and its mux | 1.05 |
| strobe delay line and its mux | 1.03 |
| se driver and trunk | 0.83 |
| decoder and wordline drivers | 0.76 |
| replica | 0.55 |
| bitline restore | 0.45 |
| input registers | 0.09 |
| total | 10.42 |

The read bench gives 11.82 pJ at tt_1v80_25 (CI). It sits above the energy bench because the four extracted columns carry 9 to 11 fF of wiring on each of their amplifier and latch nodes, and because one of its reads also loads the next write's data into the input registers.

## Layout

![the drawn slice](rs_slice.png)

The slice holds columns 0 to 3 (precharge, sense amplifier and output latch) and the se driver, at a 3.0 um column pitch: 16.9 by 76.65 um, 1295.4 um2 (Magic, layout/rs_slice.tcl). The input pair and the NMOS latch are split into fingers in common-centroid rows with dummies at both ends, and out and outb are drawn as mirror images. The bit cell and the replica cell are drawn at 3.0 by 3.825 um (layout/rs_bitcell.tcl). Both pass DRC and LVS (CI, slice and bit cell sign-offs). The array, the timing and columns 4 to 15 are not drawn.

## Test mode

A tester reads a pattern that reads both polarities in every column at code 7, then at each lower code, and notes the first code that fails. Every code between 7 and that one passed, so the margin left at code 7 is about (7 - first failing code + 1/2) s delta, with s delta from the table above. Code 0 fails on every die, so the sweep always ends. The test-mode sequencer rtl/rs_march.sv runs March C- at each code from 7 down to 0 and reports the first failing code (README, "Test-mode sequencer").

The wordline line's trim is set on the strobe bench with the drawn slice and the read path's columns, so code 1 leaves 0.5 to 8.7 mV at the commit point in column 0 of row 9 over the five corners (CI). The whole read path (rows 0 and 15 in make margin) was last run on the design before this step: at tt_1v80_25 without mismatch it read code 2 right and failed code 1 in 2 bits of 64, so there the readout first failed at code 1 (README, "Margin readout"). make margin was not run on this design, and stands in signoff/pending (margin_runs).

The plots are made by `make plots` (rusense/plots.py) from the strobe and offset logs of `make check` and the energy bench's log of `make energy`. The layout picture is made by `make slice-png` from the slice built by `make slice`.

