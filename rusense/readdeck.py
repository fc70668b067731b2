import argparse
import re
import sys
from dataclasses import dataclass

WORDS = 16
BITS = 16
ADDRESS_BITS = 4
CODE_BITS = 3
CODES = 2 ** CODE_BITS
EVEN_WORD = 0xAAAA
ODD_WORD = 0x5555
DEFAULT_CODE = 7

# At code 7 a cycle at ss_1v62_m40 ends 4.4 ns after its edge, when the strobe
# line has reset and se_in is low again, so the bench runs a 5 ns period.
PERIOD_NS = 5.0
HIGH_NS = 1.0
START_NS = 2.0
SLOPE_NS = 0.05
SAMPLE_BEFORE_NS = 0.1
Q_LOAD_FF = 10.0

# A failed ngspice measure keeps the value it had, so each one starts here.
UNMEASURED = -10

INPUTS = ([f"addr{bit}" for bit in range(ADDRESS_BITS)] + ["we"]
          + [f"din{bit}" for bit in range(BITS)] + [f"code{bit}" for bit in range(CODE_BITS)])

# make read splits the 16 words into runs of this many rows
GROUP_ROWS = 4

# netlist/rs_array_light.spice holds this row in every column, and all rows
# only in columns 0 and 1, so a read with it may use this row alone.
LIGHT_ROW = 9

# TRANSIENT SETTING
# Every deck typed out here, the energy deck and the model bench's read run
# with these. ngspice caps its step at the first .tran argument, and the
# figures follow the cap (10 ps lost 1.2% of the least differential at
# tt_1v80_25), so the cap is 7 ps with ngspice's default tolerances. Halving
# it moved the least differential by 0.13% at ss_1v62_m40 and access and
# energy by less. KLU gives the same figures for less CPU. A 50 ps cap under
# reltol=1e-4 took a third of the CPU, but the least differential at
# ss_1v62_m40 moved by 3% when that cap was halved.
STEP_PS = 7
OPTIONS = "reltol=1e-3 trtol=7 klu"


@dataclass(frozen=True)
class Cycle:
    write: bool
    row: int
    word: int
    checked: bool = True
    code: int = DEFAULT_CODE


def checkerboard(row, inverse=False):
    word = EVEN_WORD if row % 2 == 0 else ODD_WORD
    return word ^ 0xFFFF if inverse else word


def supplies_up(nodes):
    """.ic of the supply nodes: under uic a supply that steps from 0 at the first
    step would kick every preset node through its capacitance."""
    if not nodes:
        raise ValueError("no supply node to start up")
    return [".ic " + " ".join(f"v({node})={{vdd}}" for node in nodes)]


def transient(stop_ns):
    """The .tran and .options lines of a run that starts from the preset state."""
    if not stop_ns > 0:
        raise ValueError(f"run length {stop_ns!r} ns is not positive")
    return [f".tran {STEP_PS}p {stop_ns:.4g}n uic", f".options {OPTIONS}"]


def check_codes(codes):
    codes = list(codes)
    if not codes:
        raise ValueError("the pattern needs at least one strobe code")
    for code in codes:
        if not isinstance(code, int) or not 0 <= code < CODES:
            raise ValueError(f"strobe code {code!r} is outside 0 to {CODES - 1}")
    return codes


def pattern(rows, codes=(DEFAULT_CODE,)):
    """Warm-up read of the preset array, then checkerboard writes and reads, then the inverse.

    The reads of each pass are repeated at every code in turn. The inverse pass
    reads its rows in reverse order, so that every read toggles q.
    """
    rows = list(rows)
    codes = check_codes(codes)
    if not rows:
        raise ValueError("the pattern needs at least one row")
    for row in rows:
        if not 0 <= row < WORDS:
            raise ValueError(f"row {row} is outside 0 to {WORDS - 1}")
    cycles = [Cycle(False, rows[0], checkerboard(rows[0], inverse=True), checked=False)]
    for inverse in (False, True):
        cycles += [Cycle(True, row, checkerboard(row, inverse)) for row in rows]
        order = list(reversed(rows)) if inverse else rows
        for code in codes:
            cycles += [Cycle(False, row, checkerboard(row, inverse), code=code) for row in order]
    return cycles


def preset():
    """Array contents before the run: the inverse of what is written first, so every write flips its cells."""
    return {row: checkerboard(row, inverse=True) for row in range(WORDS)}


def bits(word):
    return [(word >> bit) & 1 for bit in range(BITS)]


def toggled(previous, word):
    """Bits that q must change in a read that follows a read of previous."""
    return [bit for bit in range(BITS) if ((previous ^ word) >> bit) & 1]


def read_words(cycles, contents):
    """The value q must hold after every cycle, given the array contents; writes update them."""
    memory = dict(contents)
    held = None
    after = []
    for cycle in cycles:
        if cycle.write:
            memory[cycle.row] = cycle.word
        else:
            if memory[cycle.row] != cycle.word:
                raise ValueError(f"row {cycle.row} holds {memory[cycle.row]:#06x}, not {cycle.word:#06x}")
            held = cycle.word
        after.append(held)
    return after


def parse_codes(text):
    """Strobe codes from '0..7', '3' or '2,5,6', highest first, as a tester lowers them."""
    codes = set()
    for item in text.split(","):
        match = re.fullmatch(r"\s*(\d+)\s*(?:\.\.\s*(\d+)\s*)?", item)
        if not match:
            raise ValueError(f"cannot read strobe codes '{text}'; write them as 0..7, 3 or 2,5,6")
        low = int(match.group(1))
        high = int(match.group(2)) if match.group(2) is not None else low
        if low > high:
            raise ValueError(f"strobe code range {item.strip()} runs downwards")
        codes.update(range(low, high + 1))
    return sorted(check_codes(sorted(codes)), reverse=True)


def row_groups(size=GROUP_ROWS):
    if size < 1 or WORDS % size:
        raise ValueError(f"{WORDS} words do not split into runs of {size}")
    return [list(range(first, first + size)) for first in range(0, WORDS, size)]


def edge_time(index):
    return START_NS + index * PERIOD_NS


def compose(name, values):
    return f"compose {name} values " + " ".join(f"{value:g}" for value in values)


def sources():
    """Clock, the input sources and their drivers; .control sets every input wave."""
    lines = [
        "* CLOCK",
        f"vclk clk_src 0 pulse(0 {{vdd}} {START_NS:g}n {SLOPE_NS * 1e3:g}p {SLOPE_NS * 1e3:g}p "
        f"{HIGH_NS - SLOPE_NS:g}n {PERIOD_NS:g}n)",
        "xdclk clk_src clk vdrv 0 tb_buf",
        "",
        "* INPUTS",
    ]
    for name in INPUTS:
        lines += [f"v{name} {name}_src 0 pwl(0 0)", f"xd{name} {name}_src {name} vdrv 0 tb_buf"]
    return lines


def preset_lines(rows, contents):
    lines = []
    for row in sorted(set(rows)):
        lines.append(".ic")
        for column, value in enumerate(bits(contents[row])):
            cell = f"xtop.xarray.xr{row}c{column}"
            lines[-1] += f" v({cell}.q)={{vdd*{value}}} v({cell}.qb)={{vdd*{1 - value}}}"
    return lines


def vectors(cycles):
    """.control lines that hold the pattern, one entry a cycle."""
    return [
        "* PATTERN",
        compose("row", [cycle.row for cycle in cycles]),
        compose("write", [int(cycle.write) for cycle in cycles]),
        compose("word", [cycle.word for cycle in cycles]),
        compose("code", [cycle.code for cycle in cycles]),
        compose("checked", [int(cycle.checked) for cycle in cycles]),
        f"let period = {PERIOD_NS * 1e-9:g}",
        f"let high = {HIGH_NS * 1e-9:g}",
        f"let slope = {SLOPE_NS * 1e-9:g}",
        f"let sample_before = {SAMPLE_BEFORE_NS * 1e-9:g}",
        f"let edge = {START_NS * 1e-9:g} + period*vector(length(row))",
    ]


def stimulus(cycles):
    """.control lines that turn the pattern into the input waves, before the run."""
    lines = vectors(cycles) + [
        "",
        "* INPUT LEVELS BY CYCLE",
        "let level_we = write",
        "let b = 0",
        f"while b lt {ADDRESS_BITS}",
        "  let level_addr{$&b} = floor(row/2^b) - 2*floor(row/2^(b + 1))",
        "  let b = b + 1",
        "end",
        "let b = 0",
        f"while b lt {BITS}",
        "  let level_din{$&b} = write*(floor(word/2^b) - 2*floor(word/2^(b + 1)))",
        "  let b = b + 1",
        "end",
        "let b = 0",
        f"while b lt {CODE_BITS}",
        "  let level_code{$&b} = floor(code/2^b) - 2*floor(code/2^(b + 1))",
        "  let b = b + 1",
        "end",
        "",
        "* INPUT WAVES",
        "* Each input moves to its next cycle's level at the falling clock edge.",
        "let drive = @vdrive[dc]",
        "foreach pin " + " ".join(INPUTS),
        "  let level = level_$pin*drive",
        "  let wave = vector(4*length(edge) - 2)",
        "  let wave[1] = level[0]",
        "  let k = 1",
        "  while k lt length(edge)",
        "    let change = edge[k - 1] + high",
        "    let wave[4*k - 2] = change",
        "    let wave[4*k - 1] = level[k - 1]",
        "    let wave[4*k] = change + slope",
        "    let wave[4*k + 1] = level[k]",
        "    let k = k + 1",
        "  end",
        "  alter @v{$pin}[pwl] = wave",
        "end",
    ]
    return lines


def deck(rows, title, code=DEFAULT_CODE, light=False):
    """The read bench of rows at one strobe code, or at each of a list of codes.

    With a list, the deck also prints errors and the least bitline differential
    for every code. A light deck has the light array, which holds every column
    of LIGHT_ROW alone.
    """
    by_code = not isinstance(code, int)
    codes = check_codes(code if by_code else [code])
    if light and set(rows) != {LIGHT_ROW}:
        raise ValueError(f"the light array holds every column of row {LIGHT_ROW} alone, not rows "
                         f"{', '.join(str(row) for row in rows)}")
    cycles = pattern(rows, codes)
    contents = preset()
    read_words(cycles, contents)
    stop_ns = edge_time(len(cycles)) + 0.05
    lines = [title, "* Generated by python3 -m rusense.readdeck; do not edit by hand", ""]
    lines += [
        ".include $ROOT/benches/lib/drivers.spice",
        ".include $ROOT/netlist/rs_timing.spice",
        f".include $ROOT/netlist/{'rs_array_light' if light else 'rs_array'}.spice",
        ".include $ROOT/netlist/rs_slice.spice",
        ".include $ROOT/netlist/rs_columns.spice",
        ".include $ROOT/netlist/rusense.spice",
        "",
        "* SUPPLIES",
        "* The macro has its own source, so the read energy leaves out the bench drivers.",
        "vmacro vdd 0 {vdd}",
        "vdrive vdrv 0 {vdd}",
        "",
        "* MACRO",
        "xtop clk addr0 addr1 addr2 addr3 we "
        + " ".join(f"din{bit}" for bit in range(BITS))
        + " code0 code1 code2 "
        + " ".join(f"q{bit}" for bit in range(BITS))
        + " vdd 0 rusense",
    ]
    lines += [f"cq{bit} q{bit} 0 {Q_LOAD_FF:g}f" for bit in range(BITS)]
    lines += [""] + sources()
    lines += [
        "",
        "* CONTROL IDLE",
        ".ic v(xtop.xctl.act_state)=0 v(xtop.xctl.keep)={vdd}",
        *supplies_up(["vdd", "vdrv"]),
        "",
        "* ARRAY PRESET",
        "* Written rows only hold the inverse of their first write, so every write",
        "* flips its cells. The other rows are never selected. ngspice can set no",
        "* initial condition from its control language, so these stay netlist lines.",
    ]
    lines += preset_lines([cycle.row for cycle in cycles], contents)
    # The operating point is skipped (uic): at ff_1v98_m40 ngspice spent an hour
    # in gmin stepping on the operating point with the preset cell nodes.
    lines += [
        "",
        "* The run starts from the preset state with the supply up, skipping the",
        "* operating point, and settles before the first clock edge.",
        *transient(stop_ns),
        "",
    ]
    saves = ["v(vdd)", "v(clk)", "v(xtop.se)", "i(vmacro)"]
    saves += [f"v(q{bit})" for bit in range(BITS)]
    saves += [f"v(xtop.bl{bit})" for bit in range(BITS)] + [f"v(xtop.blb{bit})" for bit in range(BITS)]
    lines.append(".save " + " ".join(saves))
    lines += [".control", "set num_threads=1", ""]
    lines += stimulus(cycles)
    lines += ["", "run", ""]
    lines += measures(by_code)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measures(by_code=False):
    """ngspice .control lines that judge every checked cycle, looping over cycles and bits.

    They use the pattern vectors of vectors(). A read must give its word on q,
    and q must cross half supply wherever it starts the cycle at the other
    level; a write must leave q alone. errors is printed only when every bit
    was sampled, and the timing, swing and energy only when every measure ran.
    """
    lines = [
        "* COUNTERS",
        "* A failed meas keeps its old value, so each measure starts out of range.",
        "let half = -1",
        "let half = v(vdd)[0]/2",
        "let supply = 2*half",
        "let errors = 0",
        "let unsampled = 0",
        "let missing = 0",
        "let access = 0",
        "let swing = 10",
        "let energy = 0",
        "let reads = 0",
        f"let code_errors = 0*vector({CODES})",
        f"let code_reads = 0*vector({CODES})",
        f"let code_swing = 10 + 0*vector({CODES})",
        "if half lt 0.5",
        "  let unsampled = unsampled + 1",
        "  let missing = missing + 1",
        "end",
        "",
        "* CYCLES",
        "let k = 0",
        "while k lt length(edge)",
        "  let start = edge[k]",
        "  let sample = start + period - sample_before",
        "  let settled = start - 0.05e-9",
        "  let stop = start + period",
        "  if checked[k] gt 0",
        "    if write[k] gt 0",
        "",
        "      * WRITE: q holds",
        "      let b = 0",
        f"      while b lt {BITS}",
        f"        let q_before = {UNMEASURED}",
        f"        let q_after = {UNMEASURED}",
        "        meas tran q_before find v(q$&b) at=$&settled",
        "        meas tran q_after find v(q$&b) at=$&sample",
        f"        if (q_before lt {UNMEASURED + 1}) or (q_after lt {UNMEASURED + 1})",
        "          let unsampled = unsampled + 1",
        "        end",
        "        let errors = errors + (((q_before gt half) + (q_after gt half)) eq 1)",
        "        let b = b + 1",
        "      end",
        "    else",
        "",
        "      * READ: clock, strobe and energy of the cycle",
        "      let c = code[k]",
        "      let from_clock = start - 0.3e-9",
        "      let t_clk = -1",
        "      let t_se = -1",
        "      let cycle_charge = 1",
        "      meas tran t_clk when v(clk)=$&half rise=1 td=$&from_clock",
        "      meas tran t_se when v(xtop.se)=$&half rise=1 td=$&start",
        "      meas tran cycle_charge integ i(vmacro) from=$&start to=$&stop",
        "      if (t_clk lt 0) or (t_se lt 0) or (cycle_charge ge 0)",
        "        let missing = missing + 1",
        "      end",
        "      let energy = energy - cycle_charge*supply",
        "      let reads = reads + 1",
        "      let code_reads[c] = code_reads[c] + 1",
        "",
        "      * READ: every bit",
        "      * A bit that starts the cycle at its new level has no crossing to time,",
        "      * which happens after a failed read at a low code.",
        "      let b = 0",
        f"      while b lt {BITS}",
        "        let expected = floor(word[k] / 2^b) - 2*floor(word[k] / 2^(b + 1))",
        f"        let q_start = {UNMEASURED}",
        f"        let q_level = {UNMEASURED}",
        "        meas tran q_start find v(q$&b) at=$&settled",
        "        meas tran q_level find v(q$&b) at=$&sample",
        f"        if (q_start lt {UNMEASURED + 1}) or (q_level lt {UNMEASURED + 1})",
        "          let unsampled = unsampled + 1",
        "        end",
        "        let wrong = (q_level gt half) ne expected",
        "        let errors = errors + wrong",
        "        let code_errors[c] = code_errors[c] + wrong",
        "        if (wrong eq 0) and ((q_start gt half) ne expected)",
        "          let t_q = -1",
        "          meas tran t_q when v(q$&b)=$&half cross=1 td=$&start",
        "          if t_q lt 0",
        "            let missing = missing + 1",
        "          else",
        "            let access = max(access, t_q - t_clk)",
        "          end",
        "        end",
        "        if t_se gt 0",
        "          let difference = v(xtop.bl$&b) - v(xtop.blb$&b)",
        f"          let dv = {UNMEASURED}",
        "          meas tran dv find difference at=$&t_se",
        f"          if dv lt {UNMEASURED + 1}",
        "            let missing = missing + 1",
        "          else",
        "            let swing = min(swing, abs(dv))",
        "            let code_swing[c] = min(code_swing[c], abs(dv))",
        "          end",
        "        end",
        "        let b = b + 1",
        "      end",
        "    end",
        "  end",
        "  let k = k + 1",
        "end",
        "",
        "* FIGURES",
        "if unsampled eq 0",
        "  echo \"errors = $&errors\"",
        "else",
        "  echo \"read_unsampled_bits = $&unsampled\"",
        "end",
        "if missing eq 0",
        "  let access_ns = access*1e9",
        "  let bl_diff_mv = swing*1e3",
        "  let energy_pj = energy/reads*1e12",
        "  echo \"access_ns = $&access_ns\"",
        "  echo \"bl_diff_mv = $&bl_diff_mv\"",
        "  echo \"energy_pj = $&energy_pj\"",
        "else",
        "  echo \"read_missing_measures = $&missing\"",
        "end",
    ]
    if by_code:
        lines += [
            "",
            "* FIGURES BY CODE",
            "if (unsampled eq 0) and (missing eq 0)",
            "  let c = 0",
            f"  while c lt {CODES}",
            "    if code_reads[c] gt 0",
            "      let code_count = code_errors[c]",
            "      let code_mv = code_swing[c]*1e3",
            "      echo \"errors_code{$&c} = $&code_count\"",
            "      echo \"bl_diff_code{$&c}_mv = $&code_mv\"",
            "    end",
            "    let c = c + 1",
            "  end",
            "end",
        ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes a read bench of the whole path.")
    parser.add_argument("which", choices=["short", "rows", "margin"])
    parser.add_argument("--first", type=int, default=0, help="first row of a rows deck")
    parser.add_argument("--count", type=int, default=GROUP_ROWS, help="rows of a rows deck")
    parser.add_argument("--codes", default="0..7", help="strobe codes of a margin deck")
    args = parser.parse_args(argv)
    try:
        if args.which == "short":
            text = deck([0, 15], "rusense read: rows 0 and 15, checkerboard then inverse")
        elif args.which == "rows":
            last = args.first + args.count - 1
            rows = range(args.first, last + 1)
            text = deck(rows, f"rusense read: rows {args.first} to {last}, checkerboard then inverse")
        else:
            codes = parse_codes(args.codes)
            text = deck([0, 15], f"rusense margin: rows 0 and 15, checkerboard then inverse, at codes "
                        f"{' '.join(str(code) for code in codes)}", code=codes)
    except ValueError as error:
        print(f"readdeck: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
