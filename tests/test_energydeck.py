from pathlib import Path

import pytest

from rusense import energydeck, readdeck

CASES = Path(__file__).parent / "cases" / "energy"


def split_lines(folder):
    levels = energydeck.read_levels(CASES / folder)
    text, blocks = energydeck.split_path(levels)
    return {line.split()[0]: line.split() for line in text if line.startswith("x")}, blocks


def test_leaves_take_the_supply_of_their_block():
    lines, blocks = split_lines("good")
    assert lines["xsa"][6] == "sup_amplifiers"
    # the precharge inside the timing level belongs to the replica, not to the bitline restore
    assert lines["xpre"][4] == "sup_replica"
    assert lines["xstrobe"][4] == "sup_strobe"
    assert lines["xcore"][3] == "sup_control"
    assert lines["xaddr0"][5] == "sup_registers"
    assert blocks == ["amplifiers", "control", "registers", "strobe", "replica"]


def test_levels_pass_every_used_supply_down():
    lines, blocks = split_lines("good")
    assert lines["xtim"][-1] == "rs_timing__replica"
    assert lines["xtim"][-1 - len(blocks):-1] == [f"sup_{block}" for block in blocks]
    assert "vdd" not in lines["xtim"]


def test_deck_prints_one_figure_per_used_block():
    levels = energydeck.read_levels(CASES / "good")
    text = energydeck.deck(levels)
    assert sum(line.startswith("vsup_") for line in text.splitlines()) == 5
    for block in ("amplifiers", "control", "registers", "strobe", "replica"):
        assert f"echo \"energy_{block}_pj" in text
    assert "energy_restore_pj" not in text


@pytest.mark.parametrize("folder", ["unknown_leaf", "no_vdd", "missing"])
def test_bad_levels_fail(folder):
    with pytest.raises(energydeck.EnergyDeckError):
        energydeck.split_path(energydeck.read_levels(CASES / folder))


def test_deck_sets_its_reads_from_the_pattern():
    levels = energydeck.read_levels(CASES / "good")
    text = energydeck.deck(levels)
    lines = [line.strip() for line in text.splitlines()]
    assert "compose row values 0 15 0" in lines
    assert "compose write values 0 0 0" in lines
    assert "compose code values 7 7 7" in lines
    assert lines.index("alter @v{$pin}[pwl] = wave") < lines.index("run")
    # every row is preset, one line a row
    assert sum(line.startswith(".ic v(xtop.xarray.") for line in lines) == 16
    assert "vaddr0 addr0_src 0 pwl(0 0)" in lines


def test_deck_takes_the_read_bench_transient_setting():
    levels = energydeck.read_levels(CASES / "good")
    lines = energydeck.deck(levels).splitlines()
    tran = [index for index, line in enumerate(lines) if line.startswith(".tran")]
    assert len(tran) == 1
    assert lines[tran[0]:tran[0] + 2] == readdeck.transient(12.05)


def test_a_level_defined_twice_fails():
    with pytest.raises(energydeck.EnergyDeckError, match="defined twice"):
        energydeck.read_levels(CASES / "twice")


def test_the_light_array_is_left_out():
    assert energydeck.read_levels(CASES / "light") == energydeck.read_levels(CASES / "good")


def test_deck_starts_every_supply_up():
    levels = energydeck.read_levels(CASES / "good")
    ic = [line for line in energydeck.deck(levels).splitlines() if line.startswith(".ic v(sup_")]
    assert len(ic) == 1
    for block in ("amplifiers", "control", "registers", "strobe", "replica"):
        assert f"v(sup_{block})={{vdd}}" in ic[0]
    assert "v(vdrv)={vdd}" in ic[0]
