#!/usr/bin/env python3

from pathlib import Path

from gates import Schematic, balanced_nand2, balanced_nor2, chain, inverter, nand, nor

GENERATOR = "gen_leaves.py"

# DELAY LINES (W and L in um)
DETECTOR = dict(wp=6.0, wn=0.42)                  # NOR2 on rbl, drives both lines
# The timed edges of a stage are the NAND's fall, into the step loads in the
# strobe line, and the inverter's rise into the next stage and a select gate.
# The NAND's nmos pair is twice its earlier 0.84 um (the first cut's size)
# and the inverter's pmos 1.6 times its earlier 1.26 um, for matching: with 0.84 and 1.26 one stage's delay moved by up to
# 7 ps over mismatch draws at sf_1v62_125 (timing path, node by node).
# The NAND's pmos only resets, but it lifts the NAND's output and its step
# loads after pre_n falls. At 0.42 um the strobe line took 1.3 ns to clear at
# ss_1v62_m40, and from a forced power-up state the control then missed idle
# before the first edge (powerup bench).
STAGE_NAND = dict(wp=1.0, wn=1.68)
STAGE_INVERTER = dict(wp=2.0, wn=0.42)            # nmos only resets
# An nmos gate on the stage's NAND output, which an nmos pulls down, so delta
# follows the nmos as the cell current does, where a load on the tap followed
# the pmos: sf_1v62_125 then gained against ff_1v98_m40. Its size sets delta,
# and so both the differential a code adds and the access time at code 7.
STEP_LOAD = dict(wn=4.6)                          # two units a tap
# Only the rising tap is timed: the select NAND falls, the merge NAND rises,
# the NOR falls and the output NAND rises. The other devices only reset.
SELECT_NAND = dict(wp=0.84, wn=2.5)          # about twice the earlier 1.26 um nmos, for matching
MERGE_NAND = dict(wp=2.5, wn=1.26)
MERGE_NOR = dict(wp=2.5, wn=3.0)
OUTPUT_NAND = dict(wp=5.0, wn=2.0)
SMALL_INVERTER = dict(wp=0.84, wn=0.42)
DECODE_NAND = dict(wp=0.42, wn=0.42)

# WORDLINE MUX OUTPUT
# Past the mux both sides have the same gates. se_in drives rs_se_driver, a
# NAND3 (P 2.0, N 2.5) and inverters of 5/2.5, 10/5 and 20.4/10.2 into 16
# amplifiers. wlg drives the decoder's row NAND3 (P 0.84, N 2.0) and the
# three-stage rs_wl_driver (2/1, 5.4/2.7, 14.5/7.2) into 16 cells. The
# wordline's mux ends in an AOI21, the strobe mux's NAND2 scaled to wlg with
# a stop input that ends the data wordline. Its pmos width is the trim that
# puts code 1 near zero differential at the commit point, set on the strobe
# bench with the drawn slice, and must follow any resize of rs_se_driver or
# of the step loads.
WORDLINE_OUTPUT = dict(wp=5.0, wn=2.0, stop_wp=10.0, stop_wn=4.0)
STOP_CHAIN = [(0.84, 0.42), (1.68, 0.84), (4.0, 2.0)]   # three inverters after se_in

# CONTROL
REGISTER_OUTPUT = dict(wp=1.68, wn=0.84)
KEEPER = dict(wp=0.42, l=0.5)
DELAY = dict(wp=0.84, wn=0.42, l=0.15)            # done's inverters; act must clear before a 3 ns edge at ss_1v62_m40
PRECHARGE_DELAY = dict(wp=0.84, wn=0.42, l=0.25)
PULSE_INVERTERS = 5
DONE_INVERTERS = 2
PRECHARGE_INVERTERS = 3

# DECODER
ADDRESS_INVERTER = dict(wp=0.84, wn=0.42)
PREDECODE_NAND = dict(wp=0.84, wn=0.84)
PREDECODE_INVERTER = dict(wp=2.0, wn=1.0)
ROW_NAND = dict(wp=0.84, wn=2.0)


# DELAY LINE LEAVES
def detector():
    sch = Schematic("rs_detector", GENERATOR)
    sch.pins(["rbl", "pre_n"], ["tap0"])
    inverter(sch, "pre_n", "pre", why="clear, one gate after pre_n", **SMALL_INVERTER)
    # The clear input is the outer device, so the inner node stays charged and
    # the trip point follows the rbl device alone.
    nor(sch, ["pre", "rbl"], "tap0", why="wide series pmos for a trip near vdd/2", **DETECTOR)
    return sch


def delay_stage():
    sch = Schematic("rs_delay_stage", GENERATOR)
    sch.pins(["in", "en"], ["out", "gated"])
    nand(sch, ["in", "en"], "gated", why="in next to the output, held low while en is low", **STAGE_NAND)
    inverter(sch, "gated", "out", why="one step with the next stage and a select gate as load", **STAGE_INVERTER)
    return sch


def step_load():
    sch = Schematic("rs_step_load", GENERATOR)
    sch.pins(["in"], [])
    sch.mos("n", STEP_LOAD["wn"], 0.15, "vss", "in", "vss", "gate load on a falling node, sets delta against the wordline line")
    return sch


def code_decoder():
    sch = Schematic("rs_code_decoder", GENERATOR)
    sch.pins(["c0", "c1", "c2"], [f"s{code}" for code in range(8)])
    for bit in range(3):
        inverter(sch, f"c{bit}", f"c{bit}_b", why="four select gates", **SMALL_INVERTER)
    for code in range(8):
        bits = [f"c{bit}" if code >> bit & 1 else f"c{bit}_b" for bit in range(3)]
        nand(sch, bits, f"s{code}_b", why="static during a cycle", **DECODE_NAND)
        inverter(sch, f"s{code}_b", f"s{code}", why="static during a cycle", **SMALL_INVERTER)
    return sch


def mux_select():
    sch = Schematic("rs_mux_select", GENERATOR)
    sch.pins(["tap", "sel"], ["out_b"])
    nand(sch, ["tap", "sel"], "out_b", why="tap next to the output, one gate kind for every tap", **SELECT_NAND)
    return sch


def mux_merge(cell, gate, sizes, why):
    sch = Schematic(cell, GENERATOR)
    sch.pins(["a", "b"], ["y"])
    gate(sch, "a", "b", "y", why=why, **sizes)
    return sch


def line_enable():
    sch = Schematic("rs_line_enable", GENERATOR)
    sch.pins(["pre_n", "se_in"], ["en", "stop"])
    # The wordline's line resets and its output stops once se_in rises, so
    # the data wordline ends soon after se rather than when done clears act.
    inverter(sch, "pre_n", "pre", why="one gate load", **SMALL_INVERTER)
    nor(sch, ["pre", "se_in"], "en", why="wide nmos, the timed fall into 8 stage enables", wp=3.36, wn=2.0)
    net = "en"
    for stage, (wp, wn) in enumerate(STOP_CHAIN):
        out = "stop" if stage == len(STOP_CHAIN) - 1 else f"stop_{stage + 1}"
        inverter(sch, net, out, wp, wn, why="tapered into the AOI21 stop gates")
        net = out
    return sch


def wordline_output():
    sch = Schematic("rs_wl_out", GENERATOR)
    sch.pins(["a", "b", "stop"], ["y"])
    sizes = WORDLINE_OUTPUT
    why = "a and b swapped in the two stacks, as in the strobe mux"
    for top, bottom in (("a", "b"), ("b", "a")):
        middle = sch.node("y_stack")
        sch.mos("n", sizes["wn"], 0.15, "y", top, middle, why)
        sch.mos("n", sizes["wn"], 0.15, middle, bottom, "vss", why)
    sch.mos("n", sizes["stop_wn"], 0.15, "y", "stop", "vss", "fast end of wlg")
    for gate in ("a", "b"):
        sch.mos("p", sizes["wp"], 0.15, "y", gate, "pass", "timed rise into 16 row NAND3 and wlg")
    sch.mos("p", sizes["stop_wp"], 0.15, "pass", "stop", "vdd", "in series with the timed rise")
    return sch


# CONTROL LEAVES
def register():
    sch = Schematic("rs_register", GENERATOR)
    sch.pins(["d", "open", "closed"], ["q"])
    sch.mos("n", 0.42, 0.15, "store", "open", "d", "input gate")
    sch.mos("p", 0.42, 0.15, "store", "closed", "d", "input gate, minimum width: open and closed switch every cycle")
    inverter(sch, "store", "store_b", why="keeper and output inverter", **SMALL_INVERTER)

    # Only the keeper's nmos is clocked, so open carries one gate of each of
    # the 24 latches and closed two. The input gate's nmos overdrives the
    # long keeper pmos, but its minimum pmos cannot write a 1 against an
    # unclocked keeper nmos.
    sch.mos("p", KEEPER["wp"], KEEPER["l"], "store", "store_b", "vdd", "weak keeper, long channel, not clocked")
    sch.mos("n", 0.42, 0.15, "store", "closed", "keep_n", "weak keeper")
    sch.mos("n", 0.42, 0.15, "keep_n", "store_b", "vss", "weak keeper")
    inverter(sch, "store_b", "q", why="drives the wire to its block", **REGISTER_OUTPUT)
    return sch


def act_latch():
    sch = Schematic("rs_act_latch", GENERATOR)
    sch.pins(["set_b", "done_b"], ["act_state", "keep"])
    nand(sch, ["set_b", "keep"], "act_state", why="wide pmos, drives the pre_n and act buffers", wp=5.0, wn=2.5)
    nand(sch, ["act_state", "done_b"], "keep", why="set-reset latch, wide pmos for the timed rise into act_state", wp=2.5, wn=0.84)
    return sch


def control_core():
    sch = Schematic("rs_control_core", GENERATOR)
    sch.pins(["clk", "se_in", "act_state", "write"],
             ["set_b", "done_b", "act", "pre_n", "rep_en", "open", "closed", "wen", "ren"])

    # act is set by a pulse on the rising edge and cleared by done. The set
    # side wins only while the pulse lasts, so done must be gone before the
    # next edge.
    sch.section("SET AND DONE")
    chain(sch, "clk", "clk_late_b", PULSE_INVERTERS, why="sets the set pulse width", **SMALL_INVERTER)
    nand(sch, ["clk", "clk_late_b"], "set_b", why="set pulse, wide nmos for the timed fall", wp=1.68, wn=3.36)
    chain(sch, "se_in", "se_in_late", DONE_INVERTERS, why="done after the amplifier resolves", **DELAY)
    nand(sch, ["se_in", "se_in_late"], "done_b", why="done falls with se_in", wp=0.84, wn=0.84)

    sch.section("ACT BUFFERS")
    inverter(sch, "act_state", "act_b", why="act, rep_en and the precharge delay", wp=4.0, wn=2.0)
    inverter(sch, "act_b", "act", why="se driver, write enable and the register gate", wp=8.0, wn=4.0)

    # pre_n rises two gates after act_state and falls after the delayed copy
    # of act, past the fall of both wordlines.
    sch.section("PRECHARGE")
    chain(sch, "act_b", "act_late", PRECHARGE_INVERTERS, why="wordline fall margin", **PRECHARGE_DELAY)
    nor(sch, ["act_late", "act_state"], "precharge", why="wide nmos for the fall into the pre_n driver", wp=4.0, wn=2.5)
    inverter(sch, "precharge", "pre_n", why="17 precharges, line resets and wire; not on the access path", wp=10.0, wn=5.0)

    # rep_en rises beside act and pre_n, two gates after act_state, and the
    # replica row gate and wordline driver add four more before rwl. That
    # keeps the replica precharge and the detector's clear off before rwl
    # rises without waiting for pre_n, whose rise is slowed by its load.
    sch.section("REPLICA ENABLE")
    inverter(sch, "act_b", "rep_en", why="replica row gate and wire, a light load beside act", wp=2.0, wn=1.0)

    # The registers close two gates after clk rises, inside the 300 ps that a
    # code pin may change after the edge at ss_1v62_m40.
    sch.section("REGISTER GATE")
    nor(sch, ["pre_n", "act", "clk"], "open", why="fast close and fast open, 24 input gates and wire", wp=3.0, wn=1.5)
    inverter(sch, "open", "closed", why="24 input gates and wire", wp=2.0, wn=1.0)

    sch.section("WRITE AND READ ENABLES")
    nand(sch, ["write", "act"], "wen_b", why="series nmos", wp=0.84, wn=0.84)
    inverter(sch, "wen_b", "wen", why="16 write drivers", wp=4.0, wn=2.0)
    inverter(sch, "write", "ren", why="se driver, wordline gate and code forcing", wp=1.68, wn=0.84)
    return sch


def code_force():
    sch = Schematic("rs_code_force", GENERATOR)
    sch.pins(["c", "ren"], ["cs", "cw"])
    # In a write the strobe line takes code 7 and the wordline's line code 0,
    # so the write pulse is seven steps long whatever the code.
    inverter(sch, "c", "c_b", why="one gate load", **SMALL_INVERTER)
    nand(sch, ["c_b", "ren"], "cs", why="c or write, into the strobe decoder", **SMALL_INVERTER)
    nand(sch, ["c", "ren"], "cw_b", why="c and read", **SMALL_INVERTER)
    inverter(sch, "cw_b", "cw", why="into the wordline decoder", **SMALL_INVERTER)
    return sch


# DECODER LEAVES
def predecoder():
    sch = Schematic("rs_predecoder", GENERATOR)
    sch.pins(["x0", "x1"], [f"y{code}" for code in range(4)])
    for bit in range(2):
        inverter(sch, f"x{bit}", f"x{bit}_b", why="drives two NAND2 inputs", **ADDRESS_INVERTER)
    for code in range(4):
        first = "x0" if code & 1 else "x0_b"
        second = "x1" if code & 2 else "x1_b"
        nand(sch, [first, second], f"y{code}_b", why="stack of 2 at 2x", **PREDECODE_NAND)
        inverter(sch, f"y{code}_b", f"y{code}", why="drives four row NAND3 inputs", **PREDECODE_INVERTER)
    return sch


def row_gate():
    sch = Schematic("rs_row_gate", GENERATOR)
    sch.pins(["a", "b", "c"], ["y"])
    # a arrives last (wlg, or rep_en in the replica row), so it sits next to
    # the output and only the top node discharges.
    nand(sch, ["a", "b", "c"], "y", why="stack of 3 at 2x, fan-out near 4 into the driver", **ROW_NAND)
    return sch


LEAVES = [
    detector, delay_stage, step_load, code_decoder, mux_select,
    lambda: mux_merge("rs_mux_nand", balanced_nand2, MERGE_NAND, "first merge, wide pmos for the timed rise"),
    lambda: mux_merge("rs_mux_nor", balanced_nor2, MERGE_NOR, "second merge, wide nmos for the timed fall"),
    lambda: mux_merge("rs_mux_out", balanced_nand2, OUTPUT_NAND, "mux output into the next gate and wire"),
    line_enable, wordline_output,
    register, act_latch, control_core, code_force, predecoder, row_gate,
]


if __name__ == "__main__":
    folder = Path(__file__).parent
    for build in LEAVES:
        build().write(folder)
