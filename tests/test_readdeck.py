import re
import subprocess

import pytest

from pathlib import Path

from rusense import readdeck

ROOT = Path(__file__).resolve().parent.parent


def test_checkerboard_words():
    assert readdeck.checkerboard(0) == 0xAAAA
    assert readdeck.checkerboard(15) == 0x5555
    assert readdeck.checkerboard(0, inverse=True) == 0x5555
    assert readdeck.checkerboard(15, inverse=True) == 0xAAAA


def test_short_pattern_order():
    cycles = readdeck.pattern([0, 15])
    assert [(c.write, c.row, c.word) for c in cycles[1:]] == [
        (True, 0, 0xAAAA), (True, 15, 0x5555), (False, 0, 0xAAAA), (False, 15, 0x5555),
        (True, 0, 0x5555), (True, 15, 0xAAAA), (False, 15, 0xAAAA), (False, 0, 0x5555),
    ]
    assert not cycles[0].checked and not cycles[0].write


def test_preset_is_inverse_of_first_write():
    contents = readdeck.preset()
    for cycle in readdeck.pattern(range(16)):
        if cycle.write:
            assert contents[cycle.row] == cycle.word ^ 0xFFFF
            break


def test_toggled_both_orders():
    assert readdeck.toggled(0x0001, 0x0003) == [1]
    assert readdeck.toggled(0x0003, 0x0001) == [1]
    assert readdeck.toggled(0x8000, 0x0001) == [0, 15]
    assert readdeck.toggled(0xAAAA, 0x5555) == list(range(16))
    assert readdeck.toggled(0x1234, 0x1234) == []


def test_held_words_follow_reads_not_writes():
    cycles = readdeck.pattern([0, 15])
    held = readdeck.read_words(cycles, readdeck.preset())
    assert held[0] == 0x5555
    assert held[1] == 0x5555 and held[2] == 0x5555
    assert held[3] == 0xAAAA and held[4] == 0x5555
    assert held[-1] == 0x5555


def test_every_checked_read_toggles_every_bit():
    for rows in ([0, 15], range(16)):
        cycles = readdeck.pattern(rows)
        held = readdeck.read_words(cycles, readdeck.preset())
        previous = held[0]
        for cycle in cycles[1:]:
            if not cycle.write:
                assert readdeck.toggled(previous, cycle.word) == list(range(16))
                previous = cycle.word


def test_garbled_pattern_fails():
    cycles = [readdeck.Cycle(False, 0, 0x1234)]
    with pytest.raises(ValueError):
        readdeck.read_words(cycles, readdeck.preset())
    with pytest.raises(ValueError):
        readdeck.pattern([])
    with pytest.raises(ValueError):
        readdeck.pattern([16])


def composed(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"compose {name} values "))
    return [float(value) for value in line.split()[3:]]


def test_deck_presets_the_written_rows():
    text = readdeck.deck([0, 15], "title")
    assert text.startswith("title\n")
    preset = [line for line in text.splitlines() if line.startswith(".ic v(xtop.xarray.")]
    assert len(preset) == 2
    assert all(line.count("=") == 32 for line in preset)
    assert "v(xtop.xarray.xr0c1.q)={vdd*0}" in preset[0]
    assert "v(xtop.xarray.xr15c0.q)={vdd*0}" in preset[1]
    assert "xr1c0" not in text


def test_light_deck_reads_the_row_that_every_column_holds():
    text = readdeck.deck([readdeck.LIGHT_ROW], "title", light=True)
    assert ".include $ROOT/netlist/rs_array_light.spice" in text
    assert "netlist/rs_array.spice" not in text
    preset = [line for line in text.splitlines() if line.startswith(".ic v(xtop.xarray.")]
    assert len(preset) == 1 and preset[0].count("=") == 32
    assert f"v(xtop.xarray.xr{readdeck.LIGHT_ROW}c15.q)" in preset[0]
    assert ".include $ROOT/netlist/rs_array.spice" in readdeck.deck([0], "title")


@pytest.mark.parametrize("rows", [[0], [readdeck.LIGHT_ROW, 15]])
def test_light_deck_refuses_rows_the_light_array_lacks(rows):
    with pytest.raises(ValueError):
        readdeck.deck(rows, "title", light=True)


def array_cells(text):
    return {(int(row), int(column)) for row, column in re.findall(r"^xr(\d+)c(\d+) ", text, re.M)}


def test_light_array_holds_its_row_in_every_column():
    text = (ROOT / "netlist" / "rs_array_light.spice").read_text()
    generated = subprocess.run(["python3", str(ROOT / "netlist" / "gen_array.py"), "--light"],
                               capture_output=True, text=True, check=True).stdout
    assert text == generated
    cells = array_cells(text)
    assert {(readdeck.LIGHT_ROW, column) for column in range(readdeck.BITS)} <= cells
    assert {(row, column) for row in range(readdeck.WORDS) for column in (0, 1)} <= cells
    assert len(cells) == readdeck.BITS + 2 * (readdeck.WORDS - 1)
    assert (0, 2) not in cells and (8, 15) not in cells
    assert ".subckt rs_array " in text and ".subckt rs_replica_column " in text
    # Row 9 holds all 16 cells and needs no wire; the other rows miss 14
    # cells of 1.243 fF, and columns 2 to 15 miss 15 cells of 0.609 fF.
    wordline_wire = dict(re.findall(r"^cw_wl(\d+) \S+ vss (\S+)f$", text, re.M))
    assert sorted(map(int, wordline_wire)) == [row for row in range(readdeck.WORDS) if row != readdeck.LIGHT_ROW]
    assert {float(value) for value in wordline_wire.values()} == {17.40}
    bitline_wire = dict(re.findall(r"^cw_bl(\d+) \S+ vss (\S+)f$", text, re.M))
    assert sorted(map(int, bitline_wire)) == list(range(2, readdeck.BITS))
    assert {float(value) for value in bitline_wire.values()} == {9.13}
    assert not re.search(r"^cw_", (ROOT / "netlist" / "rs_array.spice").read_text(), re.M)
    assert len(array_cells((ROOT / "netlist" / "rs_array.spice").read_text())) == readdeck.WORDS * readdeck.BITS


def test_deck_pattern_vectors():
    text = readdeck.deck([0, 15], "title")
    cycles = readdeck.pattern([0, 15])
    assert composed(text, "row") == [cycle.row for cycle in cycles]
    assert composed(text, "checked") == [0] + [1] * (len(cycles) - 1)
    assert composed(text, "write") == [float(cycle.write) for cycle in cycles]
    assert composed(text, "word")[3] == 0xAAAA
    assert composed(text, "code") == [7] * len(cycles)
    assert "let edge = 2e-09 + period*vector(length(row))" in text
    assert "echo \"errors = $&errors\"" in text
    assert "errors_code" not in text


def test_deck_sources_are_set_in_control():
    text = readdeck.deck([0, 15], "title")
    lines = text.splitlines()
    for name in readdeck.INPUTS:
        assert f"v{name} {name}_src 0 pwl(0 0)" in lines
        assert f"xd{name} {name}_src {name} vdrv 0 tb_buf" in lines
    stripped = [line.strip() for line in lines]
    assert stripped.index("alter @v{$pin}[pwl] = wave") < stripped.index("run")
    assert "integ i(vmacro) from=$&start to=$&stop" in text
    assert "let stop = start + period" in text


def test_margin_deck_reads_at_every_code():
    text = readdeck.deck([0, 15], "title", code=[7, 2])
    codes = composed(text, "code")
    writes = composed(text, "write")
    assert [code for code, write in zip(codes, writes) if not write] == [7] + [7, 7, 2, 2] * 2
    assert "echo \"errors_code{$&c} = $&code_count\"" in text


@pytest.mark.parametrize("code", [8, -1, [], [7, 9]])
def test_bad_code_fails(code):
    with pytest.raises(ValueError):
        readdeck.deck([0, 15], "title", code=code)


@pytest.mark.parametrize("text, codes", [
    ("0..7", [7, 6, 5, 4, 3, 2, 1, 0]),
    ("3", [3]),
    ("2,6,5", [6, 5, 2]),
    ("1..2,6", [6, 2, 1]),
    ("4..4", [4]),
])
def test_parse_codes(text, codes):
    assert readdeck.parse_codes(text) == codes


@pytest.mark.parametrize("text", ["", "7..0", "0..8", "x", "1-3", "3,,4"])
def test_garbled_codes_fail(text):
    with pytest.raises(ValueError):
        readdeck.parse_codes(text)


def test_main_rejects_garbled_codes(capsys):
    assert readdeck.main(["margin", "--codes", "0..9"]) != 0
    assert "0 to 7" in capsys.readouterr().err
    assert readdeck.main(["rows", "--first", "14", "--count", "4"]) != 0


def test_row_groups_cover_every_word_once():
    groups = readdeck.row_groups()
    assert groups == [[0, 1, 2, 3], [4, 5, 6, 7], [8, 9, 10, 11], [12, 13, 14, 15]]
    assert readdeck.row_groups(8)[1] == list(range(8, 16))
    with pytest.raises(ValueError):
        readdeck.row_groups(5)
    with pytest.raises(ValueError):
        readdeck.row_groups(0)


def test_margin_pattern_toggles_every_bit():
    cycles = readdeck.pattern([0, 15], readdeck.parse_codes("0..7"))
    held = readdeck.read_words(cycles, readdeck.preset())
    reads = [cycle for cycle in cycles[1:] if not cycle.write]
    assert len(reads) == 32
    assert [cycle.code for cycle in reads[:16]] == [code for code in range(7, -1, -1) for _ in range(2)]
    previous = held[0]
    for cycle in reads:
        assert readdeck.toggled(previous, cycle.word) == list(range(16))
        previous = cycle.word
    assert all(cycle.code == 7 for cycle in cycles if cycle.write)


def sampled_inputs(tmp_path, cycles):
    """Each input's level at every rising clock edge and just before and after its change."""
    lines = ["stimulus check", ".param vdd=1.8", "vdrive vdrv 0 {vdd}"]
    lines += [line for line in readdeck.sources() if line.startswith("v") and not line.startswith("vclk")]
    lines += [f"r{name} {name}_src 0 1k" for name in readdeck.INPUTS]
    lines += [f".tran 10p {readdeck.edge_time(len(cycles)):g}n", ".control", *readdeck.stimulus(cycles), "run"]
    for index in range(len(cycles)):
        edge = readdeck.edge_time(index)
        change = readdeck.edge_time(index) + readdeck.HIGH_NS
        for name in readdeck.INPUTS:
            lines.append(f"meas tran {name}_{index}_edge find v({name}_src) at={edge:g}n")
            lines.append(f"meas tran {name}_{index}_before find v({name}_src) at={change - 0.01:g}n")
            lines.append(f"meas tran {name}_{index}_after find v({name}_src) at={change + readdeck.SLOPE_NS + 0.01:g}n")
    lines += [".endc", ".end"]
    deck = tmp_path / "stimulus.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    found = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def expected_level(name, cycle):
    if name == "we":
        return int(cycle.write)
    if name.startswith("addr"):
        return (cycle.row >> int(name[4:])) & 1
    if name.startswith("din"):
        return (cycle.word >> int(name[3:])) & 1 if cycle.write else 0
    return (cycle.code >> int(name[4:])) & 1


@pytest.mark.parametrize("rows, codes", [([3, 12], [6, 1]), ([12, 3], [1, 6])])
def test_stimulus_follows_the_pattern(tmp_path, rows, codes):
    cycles = readdeck.pattern(rows, codes)
    found = sampled_inputs(tmp_path, cycles)
    for index, cycle in enumerate(cycles):
        for name in readdeck.INPUTS:
            level = 1.8 * expected_level(name, cycle)
            assert found[f"{name}_{index}_edge"] == pytest.approx(level, abs=1e-6), (name, index)
            # the level of the next cycle arrives at this cycle's falling edge
            assert found[f"{name}_{index}_before"] == pytest.approx(level, abs=1e-6), (name, index)
            if index + 1 < len(cycles):
                following = 1.8 * expected_level(name, cycles[index + 1])
                assert found[f"{name}_{index}_after"] == pytest.approx(following, abs=1e-6), (name, index)


def test_decks_state_the_transient_setting():
    deck = readdeck.deck([0, 15], "rusense read: rows 0 and 15").splitlines()
    tran = [line for line in deck if line.startswith(".tran")]
    assert tran == [f".tran {readdeck.STEP_PS}p 47.05n uic"]
    options = deck[deck.index(tran[0]) + 1]
    assert options == f".options {readdeck.OPTIONS}"


def test_transient_lines():
    assert readdeck.transient(47.05) == [f".tran {readdeck.STEP_PS}p 47.05n uic", f".options {readdeck.OPTIONS}"]


@pytest.mark.parametrize("stop_ns", [0, -5.0, float("nan")])
def test_transient_refuses_a_run_that_does_not_advance(stop_ns):
    with pytest.raises(ValueError):
        readdeck.transient(stop_ns)


def test_decks_start_with_the_supplies_up():
    deck = readdeck.deck([0, 15], "rusense read: rows 0 and 15").splitlines()
    assert ".ic v(vdd)={vdd} v(vdrv)={vdd}" in deck
    assert readdeck.supplies_up(["sup_a", "vdrv"]) == [".ic v(sup_a)={vdd} v(vdrv)={vdd}"]


def test_supplies_up_needs_a_node():
    with pytest.raises(ValueError):
        readdeck.supplies_up([])
