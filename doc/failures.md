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
