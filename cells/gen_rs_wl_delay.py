#!/usr/bin/env python3
"""Types out cells/rs_wl_delay.sch, a copy of the strobe path's gates built
from the same pieces and sizes as rs_strobe_delay."""

from pathlib import Path

from gen_rs_strobe_delay import (
    MERGE_NAND, MERGE_NOR, OUTPUT_NAND, SELECT_NAND, SMALL_INVERTER, STAGE_NAND,
    Schematic, balanced_nand2, balanced_nor2, detector, inverter, nand, nor, stage,
)

# rs_se_driver's NAND3, then one NOR in place of its three inverters, into the
# decoder's wl_en (about a third of the se load). The NAND3 width sets how far
# the data wordline trails the strobe, so it trims the code 1 swing (28 mV at
# tt in the strobe testbench, moving about 4 mV for each ps of shift).
DRIVER_NAND = dict(wp=1.1, wn=1.65)
OUTPUT_NOR = dict(wp=16.0, wn=4.0)


def build():
    sch = Schematic("rs_wl_delay", "gen_rs_wl_delay.py")
    sch.pins(["in", "act"], ["out"])

    # The replica cell inverts between rwl and the detector, so the copy takes
    # one small inverter there. The detector's clear input becomes act_b, which
    # must fall ahead of in_b as pre does in the line.
    sch.section("DETECTOR COPY")
    inverter(sch, "in", "in_b", why="stands in for the replica cell", **SMALL_INVERTER)
    inverter(sch, "act", "act_b", why="settles before in_b", wp=3.0, wn=1.5)
    detector(sch, "in_b", "act_b", "tap0")

    sch.section("ONE STEP")
    stage(sch, "tap0", "act", "tap1")
    nand(sch, ["tap1", "act"], "tap1_load", why="next stage input, as in the line", **STAGE_NAND)

    sch.section("ONE MUX PATH")
    nand(sch, ["tap0", "vdd"], "other_tap_b", why="select gate load on tap0", **SELECT_NAND)
    nand(sch, ["tap1", "act"], "chosen_b", why="same gate as the select", **SELECT_NAND)
    balanced_nand2(sch, "vdd", "chosen_b", "merged", **MERGE_NAND)
    balanced_nor2(sch, "vss", "merged", "merged_b", **MERGE_NOR)
    balanced_nand2(sch, "vdd", "merged_b", "strobe", **OUTPUT_NAND)

    # The copy ends in a NOR with the inverted act, so the wordlines start to
    # fall two gates after act does. It drops two of the driver's inverters,
    # which aligns code 0 with the data wordline's rise at tt.
    sch.section("SE DRIVER COPY")
    nand(sch, ["strobe", "vdd", "act"], "gate_b", why="as rs_se_driver NAND3, drives the NOR", **DRIVER_NAND)
    inverter(sch, "act", "act_end", why="fast wordline end", wp=4.0, wn=2.0)
    nor(sch, ["act_end", "gate_b"], "out", why="series pmos, wl_en of 16 NAND3", **OUTPUT_NOR)
    return sch


if __name__ == "__main__":
    build().write(Path(__file__).with_name("rs_wl_delay.sch"))
