"""Writes the energy bench: one read of the whole path, with a supply for each block."""
import sys
from pathlib import Path

from rusense import readdeck

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ROOT / "netlist"
TOP = "rusense"

# BLOCKS
# Printed in this order. The pre_n driver sits inside the control cell, so its
# energy is part of the control's.
BLOCKS = {
    "amplifiers": "sense amplifiers",
    "latches": "output latches and q",
    "restore": "bitline restore (precharge)",
    "se": "se driver and trunk",
    "wordline_delay": "wordline delay",
    "control": "control and pre_n driver",
    "registers": "input registers",
    "strobe": "strobe delay",
    "decoder": "decoder and wordline drivers",
    "replica": "replica",
    "array": "cells",
    "write": "write drivers",
}

# Leaves at the top of the path, outside any block of the timing or control.
CELL_BLOCK = {
    "rs_sense_amp": "amplifiers",
    "rs_out_latch": "latches",
    "rs_precharge": "restore",
    "rs_se_driver": "se",
    "rs_write_driver": "write",
    "rs_bitcell": "array",
    "rs_wl_driver": "decoder",
}

# A level or leaf named here starts its own block wherever it is placed, and
# every leaf inside it that is not named here is charged to that block.
OWN_BLOCK = {
    "rs_decoder": "decoder",
    "rs_timing": "replica",
    "rs_replica_column": "replica",
    "rs_strobe_delay": "strobe",
    "rs_wl_delay": "wordline_delay",
    "rs_control": "control",
    "rs_register": "registers",
}

# A warm-up read of row 0, the measured read of row 15, which turns every q
# over, and a read of row 0 whose address the registers take during the
# measured cycle, as in a stream of reads.
CYCLE_ROWS = (0, 15, 0)
MEASURED = 1


class EnergyDeckError(RuntimeError):
    pass


def supply(block):
    return f"sup_{block}"


def supplies(blocks):
    return [supply(block) for block in blocks]


# The light array holds a few rows for the strobe, powerup and model benches,
# under the same subcircuit names as the whole array.
LIGHT = ("rs_array_light.spice",)


def read_levels(folder=LEVELS):
    """Subcircuits of the SPICE levels: name -> (ports, element lines), continuations joined."""
    levels = {}
    for path in sorted(folder.glob("*.spice")):
        if path.name in LIGHT:
            continue
        current = None
        for raw in path.read_text().splitlines():
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and current is not None and current[1]:
                current[1][-1] += " " + line[1:].strip()
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                if words[1] in levels:
                    raise EnergyDeckError(f"{path.name}: {words[1]} is defined twice")
                current = (words[2:], [])
                levels[words[1]] = current
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                if line.startswith("+"):
                    current[0].extend(line[1:].split())
                else:
                    current[1].append(line)
    return levels


def split_name(level, block):
    return f"{level}__{block or 'top'}"


def split_level(level, block, levels, written, blocks, used):
    """Subcircuit text of level with its vdd replaced by one supply per block.

    Every block that a leaf is charged to is added to used.
    """
    name = split_name(level, block)
    if name in written:
        return []
    written.add(name)
    if level not in levels:
        raise EnergyDeckError(f"no level {level}")
    ports, elements = levels[level]
    if "vdd" not in ports:
        raise EnergyDeckError(f"{level} has no vdd port")
    new_ports = [port for port in ports if port != "vdd"] + supplies(blocks)
    body = []
    children = []
    for element in elements:
        words = element.split()
        if words[0][0].lower() != "x":
            if "vdd" in words:
                raise EnergyDeckError(f"{words[0]} in {level} ties to vdd outside a cell")
            body.append(element)
            continue
        cell = words[-1]
        nets = words[1:-1]
        if cell in levels:
            child = OWN_BLOCK.get(cell, block)
            nets = [net for net in nets if net != "vdd"]
            children.append((cell, child))
            body.append(" ".join([words[0], *nets, *supplies(blocks), split_name(cell, child)]))
            continue
        owner = OWN_BLOCK.get(cell) or block or CELL_BLOCK.get(cell)
        if owner is None:
            raise EnergyDeckError(f"no block for {cell} in {level}")
        used.add(owner)
        body.append(" ".join([words[0], *[supply(owner) if net == "vdd" else net for net in nets], cell]))
    text = [f".subckt {name} {' '.join(new_ports)}", *body, f".ends {name}", ""]
    for cell, child in children:
        text = split_level(cell, child, levels, written, blocks, used) + text
    return text


def split_path(levels):
    """The top level split by block, and the blocks that hold a leaf, in print order."""
    used = set()
    split_level(TOP, None, levels, set(), list(BLOCKS), used)
    blocks = [block for block in BLOCKS if block in used]
    return split_level(TOP, None, levels, set(), blocks, set()), blocks


def deck(levels=None):
    levels = read_levels() if levels is None else levels
    if TOP not in levels:
        raise EnergyDeckError(f"no {TOP} level in {LEVELS}")
    split, blocks = split_path(levels)
    contents = readdeck.preset()
    cycles = [readdeck.Cycle(False, row, contents[row]) for row in CYCLE_ROWS]
    bits = readdeck.BITS
    stop_ns = readdeck.edge_time(MEASURED + 1) + 0.05
    lines = [
        "rusense energy: supply energy of one 16-bit read, by block",
        "* Generated by python3 -m rusense.energydeck; do not edit by hand",
        "",
        ".include $ROOT/benches/lib/drivers.spice",
        "",
        "* LEVELS WITH A SUPPLY PER BLOCK",
        *split,
        "* SUPPLIES",
        "* The bench drivers have their own source and are left out.",
        *[f"v{supply(block)} {supply(block)} 0 {{vdd}}" for block in blocks],
        "vdrive vdrv 0 {vdd}",
        "",
        "* MACRO",
        f"xtop clk addr0 addr1 addr2 addr3 we {' '.join(f'din{bit}' for bit in range(bits))} code0 code1 code2 "
        f"{' '.join(f'q{bit}' for bit in range(bits))} 0 {' '.join(supplies(blocks))} {split_name(TOP, None)}",
        *[f"cq{bit} q{bit} 0 {readdeck.Q_LOAD_FF:g}f" for bit in range(bits)],
        "",
        *readdeck.sources(),
        "",
        "* CONTROL IDLE AND ARRAY PRESET",
        ".ic v(xtop.xctl.act_state)=0 v(xtop.xctl.keep)={vdd}",
        *readdeck.supplies_up([*supplies(blocks), "vdrv"]),
        *readdeck.preset_lines(range(readdeck.WORDS), contents),
    ]
    lines += [
        "",
        "* The operating point is skipped as in the read bench, and the run settles",
        "* before the first edge.",
        *readdeck.transient(stop_ns),
        ".save v(vdd_probe) " + " ".join(f"i(v{supply(block)})" for block in blocks)
        + " " + " ".join(f"v(q{bit})" for bit in range(bits)),
        "vprobe vdd_probe 0 {vdd}",
        "",
        *control(cycles, blocks),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def control(cycles, blocks):
    word = cycles[MEASURED].word
    start = readdeck.edge_time(MEASURED)
    stop = readdeck.edge_time(MEASURED + 1)
    sample = stop - readdeck.SAMPLE_BEFORE_NS
    lines = [
        ".control",
        "set num_threads=1",
        "",
        *readdeck.stimulus(cycles),
        "",
        "run",
        "let supply = v(vdd_probe)[0]",
        "let missing = 0",
        "let errors = 0",
        "let total = 0",
        "",
        "* ENERGY BY BLOCK",
        "* One cycle from the read's clock edge to the next, precharge included.",
    ]
    for block in blocks:
        lines += [
            f"let q_{block} = 1",
            f"meas tran q_{block} integ i(v{supply(block)}) from={start:.4g}n to={stop:.4g}n",
            f"if q_{block} gt 0.5",
            "  let missing = missing + 1",
            "end",
            f"let e_{block} = -q_{block} * supply * 1e12",
            f"let total = total + e_{block}",
        ]
    lines += ["", "* READ CHECK"]
    for bit, value in enumerate(readdeck.bits(word)):
        lines += [
            f"let qs_{bit} = -1",
            f"meas tran qs_{bit} find v(q{bit}) at={sample:.4g}n",
            f"if qs_{bit} lt -0.5",
            "  let missing = missing + 1",
            "end",
            f"let errors = errors + ((qs_{bit} gt supply / 2) ne {value})",
        ]
    lines += ["", "* FIGURES", "if missing eq 0"]
    lines += [f"  echo \"energy_{block}_pj = $&e_{block}\"" for block in blocks]
    lines += [
        "  echo \"energy_total_pj = $&total\"",
        "  echo \"read_errors = $&errors\"",
        "else",
        "  echo \"energy: $&missing measures missing\"",
        "end",
        ".endc",
    ]
    return lines


def main():
    sys.stdout.write(deck())


if __name__ == "__main__":
    main()
