# rusense

rusense is the read path of a 16-word by 16-bit SRAM in SKY130 at 1.8 V, meant for an accelerator's scratchpad. Every access reads or writes one whole 16-bit row, so there is no column multiplexer. Its main figure is clock-to-Q access time into 10 fF.

Sense-enable is not a fixed inverter chain. A replica bitline starts the strobe path first, and the data wordline waits in a copy of that path's gates, so both sides track over process, supply and temperature. A 3-bit strobe code on pins picks the tap of a 7-stage delay line, so a tester can move the strobe earlier, code by code, until reads fail. The chains and the target strobe swing are sized with the Mohsen-Mead delay optimization (A. M. Mohsen and C. A. Mead, "Delay-Time Optimization for Driving and Sensing of Signals on High-Capacitance Paths of VLSI Systems", IEEE Journal of Solid-State Circuits, 1979).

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

Every figure here comes from ngspice on the kit's transistors with the schematic netlists (no part is drawn yet, so nothing is extracted), at the corners of signoff/rusense.toml. Runs, all of 2026-12-25:

- **CI**: `signoff run signoff/rusense.toml` as `make check` runs it, schematic.
- **sim**: `signoff sim signoff/rusense.toml BENCH --corner CORNER`, schematic, the same deck as CI.
- **size**: `make size`, schematic sweeps at tt_1v80_25.

| Figure | Limit | tt_1v80_25 | ss_1v62_m40 | ff_1v98_m40 | sf_1v62_125 | fs_1v98_m40 | Run |
|---|---|---|---|---|---|---|---|
| read errors, bits (writes and reads of rows 0 and 15) | 0 | 0 | 0 | 0 | 0 | 0 | CI, read |
| access time, clk 50% to q 50% into 10 fF, ns | at most 3.5; 2.5 at tt (stretch) | 1.302 | 1.881 | 0.954 | 1.578 | 1.070 | CI, read |
| bitline differential at se, default code, least, mV | at least 70 | 499.7 | 368.7 | 725.1 | 460.6 | 542.3 | CI, read |
| read energy a cycle, precharge included, pJ | at most 12, at tt | 11.87 | 9.50 | 14.35 | 9.82 | 14.23 | CI, read |
| strobe step, least, ps | at least 60 | 100.1 | 148.1 | 72.6 | 123.1 | 81.8 | CI, strobe |
| strobe step, largest, ps | at most 240 | 103.5 | 159.6 | 74.6 | 125.3 | 83.7 | CI, strobe |
| se time after clk at code 0 / 7, ps | | 868 / 1586 | 1234 / 2332 | 650 / 1164 | 1039 / 1909 | 720 / 1300 | CI, strobe |
| bitline differential at code 0, mV | | 0.00 | 0.00 | 0.00 | 0.03 | 0.00 | CI, strobe |
| bitline differential at code 1, mV | | 27.7 | 0.16 | 112.7 | 14.8 | 60.6 | CI, strobe |
| bitline differential at code 2 (default), mV | | 508 | 376 | 729 | 469 | 550 | CI, strobe |
| pre_n falls after the wordline, ps | at least 0 (own row) | 178 | 262 | 97 | 252 | 116 | CI, strobe |
| cycles whose strobe moved when code changed after the edge | 0 (own row) | 0 | 0 | 0 | 0 | 0 | CI, strobe |
| done before the next edge at code 7 | 1 (own row) | 1 | 1 | 1 | 1 | 1 | CI, strobe |
| offset sigma, 30 samples, mV | at most 8 (stretch 5) | 6.82 | | | | | CI, offset |
| latch input-referred noise, mV rms (.noise estimate) | at most 1.2 | **1.23** | **1.42** | 1.03 | **1.51** | 0.97 | CI, noise |
| cycles from a forced state to idle | at most 1 (own row) | 0 | 0 | 0 | 0 | 0 | CI, powerup |

Figures in bold miss their limit and stand in signoff/pending. The specification sets read energy at typical only, where it is met with little room (11.87 of 12 pJ); the fast corners draw more, for information. The offset sigma meets 8 mV but not the 5 mV stretch target. Not built yet, and listed in signoff/pending: the real-number model and model_agreement, the March C- sequencer with its bench, reset test and flow rows, the slice layout with its extracted runs, the four planted faults, make margin, and the crossings outside CI. Code 1 does not yet read out the sense margin (pending as margin_resolution; see doc/design_review.rst, case S1).

![se time and bitline differential against the strobe code at the five corners](doc/strobe_codes.png)

Sense-enable time after the clock and the data-bitline differential at se, against the strobe code, at each corner (strobe bench, CI run, schematic). The plot is generated by `make plots` from the strobe logs of the last `make check`. Each code moves se by 73 to 160 ps. Code 0 gives no differential at any corner, and the step from code 1 to code 2 is worth 376 to 616 mV, which is why the sweep cannot yet read out the sense margin.

## Getting started

The project needs the chip machine's tools on PATH: ngspice, xschem, the SKY130 kit under PDK_ROOT, and `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. While rows or parts are still open it ends SIGNOFF OPEN, and signoff/pending lists each of them with its reason.

Set up and run the main job, a read of all 16 words (checkerboard then inverse) at typical:

    make setup read

Set up and run the tests (pytest, then `signoff run` on signoff/rusense.toml with every bench at every corner, then the open items):

    make setup check

`make read CORNER=ss_1v62_m40` reads at another corner of the configuration. `make size` prints the chain sizing, and `make mc` runs 30 fixed-seed mismatch samples of the offset bench.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | rising edge starts a read or a write |
| addr | in | 4 | word address, captured at the rising edge |
| we | in | 1 | 1 writes din, 0 reads |
| din | in | 16 | write data |
| code | in | 3 | strobe-delay code, captured at the rising edge, default 3'd2 |
| q | out | 16 | read data into 10 fF, held until the next read |
| vdd, vss | supply | | 1.62 to 1.98 V, -40 to 125 C |

Inputs are captured at the rising edge and held while a cycle is active, so they may change at any time after the edge. q changes only in a read.

## Design files

| Where | What |
|---|---|
| cells/*.sch | leaf cells as xschem schematics; the decoder, control, strobe delay and wordline delay are typed out by the cells/gen_*.py beside them |
| netlist/ | levels above in SPICE: rs_slice and rs_timing by hand; rs_array, rs_columns and the top rusense typed out by netlist/gen_*.py |
| benches/ | ngspice decks; read.sp and read_full.sp are typed out by `python3 -m rusense.readdeck` |
| rusense/ | sizing (`make size`), the read bench writer and the datasheet plot (`make plots`) |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review, design failures, and the datasheet plot that `make plots` generates |

## Sizing

`make size` runs two ngspice sweeps at tt_1v80_25 on the kit's transistors and fits them (run of 2026-12-25, schematic, 73 s CPU, 0.41 GB peak):

| Figure | Value |
|---|---|
| stage delay fit, d = tau (p + f) | tau = 15.42 ps, p = 0.61, residual 0.2% |
| best stage ratio, f (ln f - 1) = p | 3.27 |
| latch delay fit, t = tau_l ln(V_swing/dV) + t0 | tau_l = 12.23 ps, t0 = 101.9 ps, V_swing = 0.90 V, residual 1.0% |
| wordline chain (16 cells and wire, 22.2 fF) | 1 stage after the NAND3, ratio 5.86 |
| se chain (16 amplifiers and trunk, 140.7 fF) | 3 stages after the gate, ratio 3.34 |
| column C_BL, I_cell, slew s = I_cell/C_BL | 22.0 fF, 133.4 uA, 6.06 mV/ps |
| dV* = tau_l s | 74.2 mV (bitline 12.2 ps, latch 30.5 ps plus t0) |
| six offset sigmas plus three noise sigmas, from the plan's 5 mV and 0.8 mV | 32.4 mV |
| target strobe swing | 74.2 mV |
| replica k = (vdd - V_trip) / target | 12.1 |

The chains follow these counts. The replica has K = 8 cells, not 12: at tt_1v80_25 the strobe bench gave 27.7 mV at code 1 with K = 8 and 27.6 mV with K = 12 (signoff sim, schematic), because the data wordline waits in a copy of the strobe path and code 0 lands at the wordline's rise (see doc/failures.md, "Code 1 swing does not track the corners"). With the measured offset sigma (6.82 mV) and noise (1.23 mV), six and three sigmas give 44.6 mV, still below dV*, so the target swing stays at dV*.

## Long runs

Runs outside CI, on the schematic, 2026-12-25, CPU time (user) and peak memory from `/usr/bin/time -v`:

| Command | What it ran | Result | CPU | Peak memory |
|---|---|---|---|---|
| `make read` | all 16 words at tt_1v80_25: warm-up read, checkerboard written and read, then the inverse | errors 0, access 1.304 ns, least bitline differential 497.8 mV, energy 11.72 pJ a read | 92 min (5542 s) | 2.55 GB |
| `make mc` | offset bench, 30 fixed-seed mismatch samples at tt_1v80_25, several at once | sigma 6.82 mV, samples from -15.8 to +10.2 mV | 25 min in all (1515 s, 50 s a sample), 3.8 min on the clock | 0.40 GB a sample |
| `make size` | the two sizing sweeps and fits at tt_1v80_25 | see Sizing | 73 s | 0.41 GB |

make read ran from a clean clone. An earlier run, with the operating point still computed, gave the same figures in 104 CPU minutes.


## Budgets

CPU time (user) and peak resident memory of one bench run at tt_1v80_25, from `/usr/bin/time -v` around `signoff sim` (sim runs above, with other simulations sharing the machine), against the plan:

| Bench | Plan, CPU | Measured, CPU | Plan, memory | Measured, peak |
|---|---|---|---|---|
| read, rows 0 and 15 | 15 min | 15.3 min (919 s) | 3 GB | 2.52 GB |
| strobe | 4 min | 5.5 min (328 s) | 1 GB | 1.40 GB |
| offset, one sample | 30 s | 50 s (1515 s for 30 samples, make mc) | 0.5 GB | 0.40 GB |
| noise | 10 s | 26 s | 0.1 GB | 0.22 GB |
| powerup | 1 min | 2.5 min (152 s) | 0.3 GB | 1.88 GB |
| model, march, march_reset, flow | 6 min, 5 min | not built | 3 GB, 2 GB | not built |

The strobe and powerup benches carry the whole control, decoder, wordline drivers and a full column, more than the plan counted, and powerup runs two forced states. The whole of `.ci/run` on a clean clone with an empty HOME took 25 and 28 minutes on 8 cores in two runs of 2026-12-25 (`signoff run -j 6`: 1506 and 1752 s, while one `make read` ran beside it), against the plan's aim of 30 minutes.

Access time per segment at tt_1v80_25 along the se path, 50% to 50%, from the strobe bench at code 2 (the default), CI run, schematic, against the plan's table:

| Segment | Plan, ps | Measured, ps | Measured between |
|---|---|---|---|
| clock buffer, registers, act | 120 | 226 | clk to rep_en (act itself at 283) |
| replica NAND3 and wordline driver | 120 | 91 | rep_en to the replica wordline |
| replica discharge and detector | 60 | 115 | replica wordline to the detector output |
| mux and default code (two steps) | 330 | 416 | detector output to se_in |
| se gate and driver into 16 amplifiers | 230 | 222 | se_in to se |
| amplifier resolution | 100 | 103 | se to the amplifier output |
| output latch and Q driver | 120 | 123 | amplifier output to q |
| total | 1080 | 1296 | |

The segments add up to 1.296 ns; the read bench gives 1.302 ns worst clk to q at tt_1v80_25. The output segment is taken from the read that first moved q0, which at tt_1v80_25 is the code 1 read with 27.7 mV at the amplifier; at the other corners that read has almost no input, so the bench's output segment there is not quoted. At ss_1v62_m40 the other six segments are 325, 130, 152, 621, 314 and 132 ps against the plan's slowest-corner 240, 260, 120, 660, 460 and 200. The clock path to rep_en and the two steps plus mux are over the plan; the slack against the 3.5 ns limit is still large, and the extracted slice will add to the last three segments.
