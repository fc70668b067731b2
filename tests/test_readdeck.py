import re

import pytest

from rusense import readdeck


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


def test_inputs_change_at_falling_edge():
    wave = readdeck.input_wave([0, 1])
    times = [float(t) for t in re.findall(r"([0-9.]+)n", wave)]
    change = readdeck.START_NS + readdeck.HIGH_NS
    assert times == pytest.approx([0.0, change, change + 0.05])
    assert change < readdeck.edge_time(1)
    assert change > readdeck.edge_time(0)


def composed(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"compose {name} values "))
    return [float(value) for value in line.split()[3:]]


def test_deck_presets_the_written_rows():
    text = readdeck.deck([0, 15], "title")
    assert text.startswith("title\n")
    assert text.count(".ic v(xtop.xarray.") == 32
    assert ".ic v(xtop.xarray.xr0c1.q)={vdd*0}" in text
    assert ".ic v(xtop.xarray.xr15c0.q)={vdd*0}" in text
    assert "xr1c0" not in text


def test_deck_pattern_vectors():
    text = readdeck.deck([0, 15], "title")
    cycles = readdeck.pattern([0, 15])
    edges = composed(text, "edge")
    assert edges == pytest.approx([readdeck.edge_time(index) * 1e-9 for index in range(len(cycles))])
    assert composed(text, "checked") == [0] + [1] * (len(cycles) - 1)
    assert composed(text, "write") == [float(cycle.write) for cycle in cycles]
    assert composed(text, "word")[3] == 0xAAAA
    # the first checked read follows the warm-up read of the preset row 0
    assert composed(text, "before")[3] == 0x5555
    assert composed(text, "before")[0] == -1
    assert "echo \"errors = $&errors\"" in text


def test_deck_default_code_and_cycle_energy():
    text = readdeck.deck([0, 15], "title")
    levels = [line.split()[1] for line in text.splitlines() if line.startswith("xdcode")]
    assert len(levels) == 3 and readdeck.DEFAULT_CODE == 7
    assert levels == ["{vdd}"] * 3
    assert "integ i(vmacro) from=$&start to=$&stop" in text
    assert "let stop = start + period" in text
