# rusense datasheet

rusense is the read path of a 16-word by 16-bit SRAM in SKY130 at 1.8 V, for an accelerator's scratchpad. Each access reads or writes one whole 16-bit word. Sense-enable is timed by a replica bitline and a delay line whose tap is a 3-bit strobe code on pins, so a tester can move the strobe earlier, code by code, until reads fail and read the sense margin that was left.

Every figure below names its run. CI is `make check` on commit b6dbfdb (run of 2026-12-26, clean clone), in which the read, offset, strobe and model benches use the drawn and extracted slice for columns 0 to 3 and the se driver and the schematic elsewhere, and the noise and powerup benches use the schematic. Minimum and maximum are taken over the five corners tt_1v80_25, ss_1v62_m40, ff_1v98_m40, sf_1v62_125 and fs_1v98_m40, and typical is tt_1v80_25.

The figures below are of the design with the schematic bit cell. With the drawn and extracted cell, access at code 7 is 2.364 ns at tt_1v80_25 and 3.485 ns at ss_1v62_m40, the least bitline differential at se is 80.4 mV at sf_1v62_125, and read energy is 12.17 pJ at tt_1v80_25, over its 12 pJ limit (clean-clone CI on commit 949a3fb; README, "What the drawn cell did to the rows").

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

addr, we, din and code are captured at the rising edge and held while the cycle is active, so they may change at any time after the edge. A cycle ends within 4.4 ns of its edge at ss_1v62_m40, and the 5 ns period leaves se low for more than 4 ns between reads. The sense amplifiers are characterized with 3 ns with se low before a read, and 1 ns is too short for them to reset. The macro has no reset pin. From the forced power-up states of the powerup bench (act and we high, and act low) the control is idle within the first clock low phase.

## Characteristics

| Parameter | Min | Typ | Max | Unit | Limit | Run |
|---|---|---|---|---|---|---|
| access time at code 7, clk 50% to q 50% | 1.722 | 2.340 | 3.451 | ns | at most 3.5 | CI, read, extracted slice |
| bitline differential at se at code 7, least over columns | 93.0 | 130.3 | 230.9 | mV | at least 70 | CI, read, extracted slice |
| read energy a cycle, precharge included | 9.59 | 11.96 | 14.76 | pJ | at most 12 at typical | CI, read, extracted slice |
| read errors, rows 0 and 15, checkerboard and inverse | 0 | 0 | 0 | bits | 0 | CI, read, extracted slice |
| sense amplifier offset, sigma of 30 samples | | 5.50 | | mV | at most 8 | CI, offset, extracted slice |
| sense amplifier offset, mean of the same samples | | 2.55 | | mV | | CI, offset, extracted slice |
| latch input-referred noise (.noise estimate) | 0.76 | 0.94 | 1.14 | mV rms | at most 1.2 | CI, noise, schematic |
| strobe step between adjacent codes | 88.0 | 114.6 to 117.7 | 177.1 | ps | 60 to 240 | CI, strobe, extracted slice |
| differential a code adds at the commit point (s delta) | 13.8 | 17.6 to 18.9 | 28.1 | mV | 10 to 30 | CI, strobe, extracted slice |
| differential at the commit point at code 1, size | 3.29 | 8.03 | 10.16 | mV | at most 15 | CI, strobe, extracted slice |
| differential at se in a code 0 read | 0.29 | 0.44 | 0.55 | mV | at most 2 | CI, strobe, extracted slice |
| write wordline pulse at code 0 | 734 | 958 | 1392 | ps | | CI, strobe, extracted slice |
| clock cycles from a forced power-up state to idle | 0 | 0 | 0 | cycles | at most 1 | CI, powerup, schematic |
| access time, model against transistors | 0.46 | 0.60 | 0.66 | % | at most 10 | CI, model bench, extracted slice |

The access time at ss_1v62_m40 is set by the drawn slice's columns, whose wiring adds about 0.25 ns against the schematic columns. The se driver's first stages are wide for the drawn column's wiring, which saved 122 ps of access at ss_1v62_m40, and the longer strobe steps that give a larger differential a code took back 110 ps of it. The read energy limit holds at typical, by 0.04 pJ. The fast corners draw more, 14.12 pJ at ff_1v98_m40 and 14.76 pJ at fs_1v98_m40.

## Strobe code

Code c moves se by c steps of T and the data wordline by c steps of T - delta, so each code adds the bitline differential gained in delta, s delta, at the amplifier's commit point (when the input pair's drains have fallen 0.5 V). Code 0 holds the data wordline low in a read, so the amplifiers decide on offset and noise alone.

![se time and commit-point differential against the strobe code](strobe_codes.png)

se time after clk and commit-point differential at each code (CI, strobe bench with the drawn slice, extracted, column 0 in row 9):

| Code | se, tt, ps | se, ss_1v62_m40, ps | se, ff_1v98_m40, ps | differential, tt, mV | differential, least and largest over the corners, mV |
|---|---|---|---|---|---|
| 0 | 1105 | 1574 | 808 | -1.8 | -2.2 to -1.5 |
| 1 | 1223 | 1751 | 900 | 8.0 | 3.3 to 10.2 |
| 2 | 1338 | 1924 | 989 | 26.9 | 23.5 to 36.4 |
| 3 | 1453 | 2096 | 1077 | 44.9 | 37.5 to 62.1 |
| 4 | 1567 | 2269 | 1165 | 62.6 | 51.4 to 88.1 |
| 5 | 1682 | 2442 | 1254 | 80.5 | 65.2 to 114.9 |
| 6 | 1797 | 2615 | 1342 | 98.2 | 79.0 to 141.3 |
| 7 | 1912 | 2787 | 1431 | 116.6 | 92.9 to 169.4 |

s delta at each corner, the least and largest a code adds over codes 1 to 7 (CI, strobe bench, extracted slice):

| Corner | tt_1v80_25 | ss_1v62_m40 | ff_1v98_m40 | sf_1v62_125 | fs_1v98_m40 |
|---|---|---|---|---|---|
| s delta, mV a code | 17.6 to 18.9 | 20.7 to 22.3 | 25.7 to 28.1 | 13.8 to 15.0 | 21.1 to 22.2 |

In the whole read path on this design (`make margin CODE=0..2 CORNER=tt_1v80_25`, extracted slice, no mismatch, run of 2026-12-26) code 2 reads right and code 1 fails in 2 bits of 64, with 6.2 and 11.4 mV at se on the least column. On the design before the se driver, step load and trim change (`make margin CODE=0..7 CORNER=tt_1v80_25`, the same day), the least bitline differential at se over the 16 columns and the result of reading rows 0 and 15 in both polarities, beside the access time that the model gives at each code (model with the parameters of `make model compare CORNER=tt_1v80_25` on this design, its read replayed with +code=c):

| Code | differential at se, mV | read | access, model, ns |
|---|---|---|---|
| 7 | 155.2 | right | 2.332 |
| 6 | 116.9 | right | 2.230 |
| 5 | 91.9 | right | 2.129 |
| 4 | 67.5 | right | 2.027 |
| 3 | 43.4 | right | 1.926 |
| 2 | 19.9 | right | 1.825 |
| 1 | 2.2 | right | 1.725 |
| 0 | 0.0 | 32 of 64 bits wrong | |

On that design the transistors gave 2.344 ns at code 7 in the model bench's read and 2.348 ns in CI's read bench, and the model's differential ran above the transistors' at lower codes (doc/failures.md, "Model's commit differential above the transistors'"), so its access there was low by up to about 30 ps at code 1.

## Offset and noise

![offset over 30 mismatch samples](offset_histogram.png)

The offset bench finds the input offset of one amplifier of the drawn slice by bisection over repeated reads on precharged and released bitlines, with the other 15 amplifiers on se. Over 30 fixed-seed mismatch samples at tt_1v80_25 the sigma is 5.50 mV and the mean 2.55 mV, with samples from -8.92 to +12.07 mV (CI on commit b6dbfdb). The run before the se driver change gave 5.09 and 1.44 mV. The slice alone, without the schematic amplifiers on se, gives 5.58 mV and a mean of 2.64 mV (CI, slice sign-off). Latch noise is an estimate from .noise at the balanced strobe point (ngspice has no periodic noise analysis): 0.94 mV rms at tt_1v80_25 and 1.14 mV at sf_1v62_125, the largest.

## Read energy by block

![read energy by block](energy_blocks.png)

One read at code 7 at tt_1v80_25 with each block on its own supply (`make energy` on commit b6dbfdb, run of 2026-12-26, schematic, 4.8 min CPU, 2.7 GB):

| Block | pJ |
|---|---|
| sense amplifiers | 3.41 |
| control and pre_n driver | 1.44 |
| output latches and q | 1.37 |
| se driver and trunk | 0.96 |
| wordline delay line and its mux | 0.89 |
| strobe delay line and its mux | 0.76 |
| decoder and wordline drivers | 0.72 |
| replica | 0.66 |
| bitline restore | 0.41 |
| input registers | 0.07 |
| total | 10.69 |

The read bench gives 11.96 pJ at tt_1v80_25 (CI), 0.04 pJ under the limit. It sits above the energy bench because the four extracted columns carry 9 to 11 fF of wiring on each of their amplifier and latch nodes, and because one of its reads also loads the next write's data into the input registers.

## Layout

![the drawn slice](rs_slice.png)

The slice holds columns 0 to 3 (precharge, sense amplifier and output latch) and the se driver, at a 3.0 um column pitch: 16.9 by 76.65 um, 1295.4 um2 (Magic, layout/rs_slice.tcl). The input pair and the NMOS latch are split into fingers in common-centroid rows with dummies at both ends, and out and outb are drawn as mirror images. It passes DRC and LVS (CI, slice sign-off). The array, the timing and columns 4 to 15 are not drawn.

## Test mode

A tester reads a pattern that reads both polarities in every column at code 7, then at each lower code, and notes the first code that fails. Every code between 7 and that one passed, so the margin left at code 7 is about (7 - first failing code + 1/2) s delta, with s delta from the table above. Code 0 fails on every die, so the sweep always ends. The test-mode sequencer rtl/rs_march.sv runs March C- at each code from 7 down to 0 and reports the first failing code (README, "Test-mode sequencer").

The wordline line's trim is set on the strobe bench with the drawn slice and the read path's columns, so code 1 leaves 3.3 to 10.2 mV at the commit point in row 9 over the five corners (signoff sim, extracted slice, run of 2026-12-26). In row 9 of the strobe bench code 1 reads right without mismatch, but the whole read path fails it: make margin on rows 0 and 15 at tt_1v80_25 gave 2 wrong bits of 64 at code 1 without mismatch, so there the readout first fails at code 1. Row 0 leaves 15.4 mV at code 1 at tt_1v80_25 (model bench's timing run), so its columns fail code 1 later. The whole read path was run in make margin on this design only at tt_1v80_25 (README, "Margin readout").

The plots are made by `make plots` (rusense/plots.py) from the strobe and offset logs of `make check` and the energy bench's log of `make energy`. The layout picture is made by `make slice-png` from the slice built by `make slice`.
