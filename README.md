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

RESULTS_TABLE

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
| rusense/ | sizing (`make size`) and the read bench writer |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review and design failures |

SIZING

LONG_RUNS

BUDGETS
