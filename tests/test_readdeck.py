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


def test_deck_measures_every_read_and_presets_every_cell():
    text = readdeck.deck([0, 15], "title")
    assert text.startswith("title\n")
    assert text.count(".ic v(xtop.xarray.") == 256
    assert len(re.findall(r"meas tran tclk_c\d+ when v\(clk\)=\$&half rise=1", text)) == 4
    assert "echo \"errors = $&errors\"" in text
    # the warm-up read is not judged
    assert "qs_c0_" not in text
    # every bit of the first checked read toggles, since it follows the preset word of row 0
    assert len(re.findall(r"meas tran tq_c3_\d+ ", text)) == 16


def test_energy_is_taken_over_whole_cycle():
    text = readdeck.deck([0, 15], "title")
    start = readdeck.edge_time(3)
    stop = readdeck.edge_time(4)
    assert f"meas tran e_c3 integ i(vmacro) from={start:.4g}n to={stop:.4g}n" in text
