#!/usr/bin/env python3
"""Types out cells/rs_control.sch with the gate writer of gen_rs_strobe_delay.py."""

from pathlib import Path

from gen_rs_strobe_delay import Schematic, chain, inverter, nand, nor

COLUMNS = 16

# Registers, as (input pin, output pin, output inverter)
ADDRESS = [(f"addr{bit}", f"a{bit}", dict(wp=1.68, wn=0.84)) for bit in range(4)]
DATA = [(f"din{bit}", f"d{bit}", dict(wp=1.68, wn=0.84)) for bit in range(COLUMNS)]
CODE = [(f"code{bit}", f"c{bit}", dict(wp=0.84, wn=0.42)) for bit in range(3)]
WRITE = [("we", "write", dict(wp=0.84, wn=0.42))]

SMALL = dict(wp=0.84, wn=0.42)
DELAY = dict(wp=0.84, wn=0.42, l=0.3)   # long channel, one element of a timed chain
PRECHARGE_DELAY = dict(wp=0.84, wn=0.42, l=0.4)
PULSE_INVERTERS = 5
DONE_INVERTERS = 2      # se_in to done, past the amplifier's resolution
PRECHARGE_INVERTERS = 3  # act to pre_n, past the wordline fall


def register(sch, pin, out, driver):
    """Latch, open only while clk, act and pre_n are all low."""
    store = f"{out}_store"
    store_b = f"{out}_store_b"
    sch.mos("n", 0.42, 0.15, store, "open", pin, "input gate")
    sch.mos("p", 0.84, 0.15, store, "closed", pin, "input gate")
    inverter(sch, store, store_b, **SMALL)
    pull_up = sch.node(f"{out}_keep")
    pull_down = sch.node(f"{out}_keep")
    sch.mos("p", 0.42, 0.15, pull_up, store_b, "vdd", "weak keeper")
    sch.mos("p", 0.42, 0.15, store, "open", pull_up, "weak keeper")
    sch.mos("n", 0.42, 0.15, store, "closed", pull_down, "weak keeper")
    sch.mos("n", 0.42, 0.15, pull_down, store_b, "vss", "weak keeper")
    inverter(sch, store_b, out, why="drives the wire to its block", **driver)


def build():
    sch = Schematic("rs_control", "gen_rs_control.py")
    inputs = (["clk"] + [pin for pin, _, _ in ADDRESS] + ["we"] + [pin for pin, _, _ in DATA]
              + [pin for pin, _, _ in CODE] + ["se_in"])
    outputs = ([out for _, out, _ in ADDRESS] + [out for _, out, _ in DATA]
               + [out for _, out, _ in CODE] + ["pre_n", "rep_en", "wl_en", "wen", "ren", "act"])
    sch.pins(inputs, outputs)

    # act is set by a short pulse on the rising edge and cleared by done. The
    # set side wins only while the pulse lasts, so done must be gone before the
    # next edge. done falls with se_in once pre_n resets the delay line, and
    # that sets the least clock period at the high codes.
    sch.section("ACT STATE")
    chain(sch, "clk", "clk_late_b", PULSE_INVERTERS, why="sets the set pulse width", **SMALL)
    nand(sch, ["clk", "clk_late_b"], "set_b", why="set pulse", wp=1.68, wn=1.68)
    chain(sch, "se_in", "se_in_late", DONE_INVERTERS, why="done delay", **DELAY)
    nand(sch, ["se_in", "se_in_late"], "done_b", why="done falls with se_in", wp=0.84, wn=0.84)
    nand(sch, ["set_b", "keep"], "act_state", why="drives pre_n and act buffers", wp=2.0, wn=2.0)
    nand(sch, ["act_state", "done_b"], "keep", why="set-reset latch", wp=0.84, wn=0.84)

    sch.section("ACT BUFFERS")
    inverter(sch, "act_state", "act_b", wp=2.5, wn=1.25)
    inverter(sch, "act_b", "act", why="se driver and wordline delay gates", wp=4.0, wn=2.0)
    inverter(sch, "act_b", "rep_en", why="replica NAND3 and wire", wp=2.0, wn=1.0)
    inverter(sch, "act_b", "wl_en", why="wordline delay input", wp=2.0, wn=1.0)

    # pre_n rises two gates after act_state, ahead of the replica wordline, and
    # falls only after the delayed copy of act, which covers the wordline's
    # fall through rs_wl_delay, the NAND3 and its driver.
    sch.section("PRECHARGE")
    chain(sch, "act_b", "act_late", PRECHARGE_INVERTERS, why="wordline fall margin", **PRECHARGE_DELAY)
    nor(sch, ["act_late", "act_state"], "precharge", why="series pmos into pre_n driver", wp=6.0, wn=1.5)
    inverter(sch, "precharge", "pre_n", why="17 precharges, delay line reset, wire", wp=24.0, wn=12.0)

    # The registers close two gates after clk rises, inside the 300 ps that a
    # code pin may change after the edge at ss_1v62_m40. The wide series pmos
    # opens them soon after pre_n falls, which a long cycle at code 7 needs to
    # meet setup before the next edge.
    sch.section("REGISTER GATE")
    nor(sch, ["pre_n", "act", "clk"], "open", why="fast close and fast open", wp=5.0, wn=2.0)
    inverter(sch, "open", "closed", why="24 latches", wp=3.0, wn=1.5)

    sch.section("REGISTERS")
    for pin, out, driver in ADDRESS + WRITE + DATA + CODE:
        register(sch, pin, out, driver)

    sch.section("WRITE AND READ ENABLES")
    nand(sch, ["write", "act"], "wen_b", why="series nmos", wp=0.84, wn=0.84)
    inverter(sch, "wen_b", "wen", why="16 write drivers", wp=4.0, wn=2.0)
    inverter(sch, "write", "ren", why="one se driver gate", **SMALL)
    return sch


if __name__ == "__main__":
    build().write(Path(__file__).with_name("rs_control.sch"))
