# rusense datasheet

rusense is the read path of a 16-word by 16-bit SRAM in SKY130 at 1.8 V, for an accelerator's scratchpad. Each access reads or writes one whole 16-bit word. Sense-enable is timed by a replica bitline and a delay line whose tap is a 3-bit strobe code on pins, so a tester can move the strobe earlier, code by code, until reads fail and read the sense margin that was left.

Every figure below names its run. CI is `make check` on commit 84e56db (run of 2026-12-26, clean clone; the read path's figures repeat those of commit e4e5592's run), in which the read and offset benches use the drawn and extracted slice for columns 0 to 3 and the schematic elsewhere, and every other bench uses the schematic. Minimum and maximum are taken over the five corners tt_1v80_25, ss_1v62_m40, ff_1v98_m40, sf_1v62_125 and fs_1v98_m40, and typical is tt_1v80_25.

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
| access time at code 7, clk 50% to q 50% | 1.723 | 2.348 | 3.463 | ns | at most 3.5 | CI, read, extracted slice |
| bitline differential at se at code 7, least over columns | 115.3 | 155.2 | 261.6 | mV | at least 70 | CI, read, extracted slice |
| read energy a cycle, precharge included | 9.45 | 11.80 | 14.59 | pJ | at most 12 at typical | CI, read, extracted slice |
| read errors, rows 0 and 15, checkerboard and inverse | 0 | 0 | 0 | bits | 0 | CI, read, extracted slice |
| sense amplifier offset, sigma of 30 samples | | 5.09 | | mV | at most 8 | CI, offset, extracted slice |
| sense amplifier offset, mean of the same samples | | 1.44 | | mV | | CI, offset, extracted slice |
| latch input-referred noise (.noise estimate) | 0.76 | 0.94 | 1.14 | mV rms | at most 1.2 | CI, noise, schematic |
| strobe step between adjacent codes | 79.8 | 103.7 to 106.4 | 159.6 | ps | 60 to 240 | CI, strobe, schematic |
| differential a code adds at the commit point (s delta) | 10.2 | 12.2 to 13.7 | 20.6 | mV | 10 to 30 | CI, strobe, schematic |
| differential at the commit point at code 1, size | 1.08 | 5.27 | 6.89 | mV | at most 15 | CI, strobe, schematic |
| differential at se in a code 0 read | 0.000 | 0.001 | 0.010 | mV | at most 2 | CI, strobe, schematic |
| write wordline pulse at code 0 | 684 | 895 | 1293 | ps | | CI, strobe, schematic |
| clock cycles from a forced power-up state to idle | 0 | 0 | 0 | cycles | at most 1 | CI, powerup, schematic |
| access time, model against transistors | 0.39 | 0.51 | 0.64 | % | at most 10 | CI, model bench, extracted slice |

The access time at ss_1v62_m40 is set by the drawn slice's columns, whose wiring adds about 0.25 ns against the schematic columns. The read energy limit holds at typical. The fast corners draw more, 13.95 pJ at ff_1v98_m40 and 14.59 pJ at fs_1v98_m40.

## Strobe code

Code c moves se by c steps of T and the data wordline by c steps of T - delta, so each code adds the bitline differential gained in delta, s delta, at the amplifier's commit point (when the input pair's drains have fallen 0.5 V). Code 0 holds the data wordline low in a read, so the amplifiers decide on offset and noise alone.

![se time and commit-point differential against the strobe code](strobe_codes.png)

se time after clk and commit-point differential at each code (CI, strobe bench, schematic, one data column in row 9):

| Code | se, tt, ps | se, ss_1v62_m40, ps | se, ff_1v98_m40, ps | differential, tt, mV | differential, least and largest over the corners, mV |
|---|---|---|---|---|---|
| 0 | 1070 | 1516 | 789 | 0.0 | 0.0 to 0.0 |
| 1 | 1176 | 1675 | 872 | -5.3 | -6.9 to -1.1 |
| 2 | 1281 | 1832 | 952 | 7.0 | 5.9 to 17.0 |
| 3 | 1385 | 1988 | 1032 | 20.2 | 16.3 to 36.0 |
| 4 | 1489 | 2144 | 1112 | 33.7 | 26.9 to 55.9 |
| 5 | 1593 | 2300 | 1192 | 46.9 | 37.4 to 74.9 |
| 6 | 1697 | 2456 | 1272 | 60.7 | 47.6 to 95.5 |
| 7 | 1801 | 2612 | 1352 | 73.7 | 58.2 to 115.2 |

s delta at each corner, the least and largest a code adds over codes 1 to 7 (CI, strobe bench, schematic):

| Corner | tt_1v80_25 | ss_1v62_m40 | ff_1v98_m40 | sf_1v62_125 | fs_1v98_m40 |
|---|---|---|---|---|---|
| s delta, mV a code | 12.2 to 13.7 | 13.9 to 16.2 | 18.1 to 20.6 | 10.2 to 10.6 | 14.6 to 16.6 |

In the whole read path with the drawn slice (`make margin CODE=0..7 CORNER=tt_1v80_25`, extracted slice, no mismatch, run of 2026-12-26), the least bitline differential at se over the 16 columns and the result of reading rows 0 and 15 in both polarities, beside the access time that the model gives at each code (model with the parameters of `make model compare CORNER=tt_1v80_25` on this design, its read replayed with +code=c):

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

The transistors give 2.344 ns at code 7 in the model bench's read and 2.348 ns in CI's read bench. At lower codes the model's differential runs above the transistors' (doc/failures.md, "Model's commit differential above the transistors'"), so its latch decides sooner and its access is low by up to about 30 ps at code 1.

## Offset and noise

![offset over 30 mismatch samples](offset_histogram.png)

The offset bench finds the input offset of one amplifier of the drawn slice by bisection over repeated reads on precharged and released bitlines, with the other 15 amplifiers on se. Over 30 fixed-seed mismatch samples at tt_1v80_25 the sigma is 5.09 mV and the mean 1.44 mV, with samples from -8.12 to +16.52 mV (CI). The slice alone, without the schematic amplifiers on se, gives 5.15 mV (CI, slice sign-off). Latch noise is an estimate from .noise at the balanced strobe point (ngspice has no periodic noise analysis): 0.94 mV rms at tt_1v80_25 and 1.14 mV at sf_1v62_125, the largest.

## Read energy by block

![read energy by block](energy_blocks.png)

One read at code 7 at tt_1v80_25 with each block on its own supply (`make energy`, run of 2026-12-26, schematic, 4.0 min CPU, 2.7 GB):

| Block | pJ |
|---|---|
| sense amplifiers | 3.44 |
| control and pre_n driver | 1.44 |
| output latches and q | 1.37 |
| wordline delay line and its mux | 0.90 |
| se driver and trunk | 0.89 |
| decoder and wordline drivers | 0.72 |
| strobe delay line and its mux | 0.71 |
| replica | 0.66 |
| bitline restore | 0.36 |
| input registers | 0.07 |
| total | 10.56 |

The read bench gives 11.80 pJ at tt_1v80_25 (CI). It sits above the energy bench because the four extracted columns carry 9 to 11 fF of wiring on each of their amplifier and latch nodes, and because one of its reads also loads the next write's data into the input registers.

## Layout

![the drawn slice](rs_slice.png)

The slice holds columns 0 to 3 (precharge, sense amplifier and output latch) and the se driver, at a 3.0 um column pitch: 16.9 by 76.65 um, 1295.4 um2 (Magic, layout/rs_slice.tcl). The input pair and the NMOS latch are split into fingers in common-centroid rows with dummies at both ends, and out and outb are drawn as mirror images. It passes DRC and LVS (CI, slice sign-off). The array, the timing and columns 4 to 15 are not drawn.

## Test mode

A tester reads a pattern that reads both polarities in every column at code 7, then at each lower code, and notes the first code that fails. Every code between 7 and that one passed, so the margin left at code 7 is about (7 - first failing code + 1/2) s delta, with s delta from the table above. Code 0 fails on every die, so the sweep always ends. The test-mode sequencer rtl/rs_march.sv runs March C- at each code from 7 down to 0 and reports the first failing code (README, "Test-mode sequencer").

The readout does not yet resolve the margin in the whole read path. There code 1 reads right at every corner (make margin, extracted slice), so every die first fails at code 0 and reads the same margin. The wordline line's trim was set on the strobe bench, where one data column sits beside schematic columns, and in the whole path the data wordline reaches the amplifiers about 60 ps earlier against se. Until the trim is set on the read path, the margin test gives a pass or fail at each code and not the margin.

The plots are made by `make plots` (rusense/plots.py) from the strobe and offset logs of `make check` and the energy bench's log of `make energy`. The layout picture is made by `make slice-png` from the slice built by `make slice`.
