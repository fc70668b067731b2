from pathlib import Path

import pytest

from rusense import netcap

CASES = Path(__file__).parent / "cases" / "netcap"


def test_sums_ground_and_coupling():
    totals = netcap.net_caps(CASES / "two_columns.spice")
    assert totals["out0"] == pytest.approx(2.5)
    assert totals["outb0"] == pytest.approx(2.0)
    assert totals["outb1"] == pytest.approx(3.25)
    assert totals["vss"] == pytest.approx(7.5)


def test_difference_keeps_its_sign_both_ways():
    totals = netcap.net_caps(CASES / "two_columns.spice")
    rows = netcap.pairs(totals, "out", "outb", 2)
    assert rows[0][3] == pytest.approx(0.5)
    assert rows[1][3] == pytest.approx(-2.0)
    flipped = netcap.pairs(totals, "outb", "out", 2)
    assert flipped[0][3] == pytest.approx(-0.5)
    assert flipped[1][3] == pytest.approx(2.0)


@pytest.mark.parametrize("text, farads", [("2f", 2e-15), ("1.5e-15", 1.5e-15), ("3000a", 3e-15), ("0.002P", 2e-15)])
def test_values_with_and_without_a_suffix(text, farads):
    assert netcap.value(text) == pytest.approx(farads)


@pytest.mark.parametrize(
    "case, message",
    [
        ("garbled", "not a number"),
        ("short_line", "without two nets"),
        ("no_caps", "no capacitors"),
    ],
)
def test_bad_netlist_fails(case, message):
    with pytest.raises(netcap.NetcapError, match=message):
        netcap.net_caps(CASES / f"{case}.spice")


def test_missing_net_fails():
    totals = netcap.net_caps(CASES / "two_columns.spice")
    with pytest.raises(netcap.NetcapError, match="out2"):
        netcap.pairs(totals, "out", "outb", 3)


def test_main_prints_a_table(capsys):
    assert netcap.main([str(CASES / "two_columns.spice"), "out0", "--pairs", "out", "outb", "--columns", "2"]) == 0
    printed = capsys.readouterr().out
    assert "out0 = 2.500 fF" in printed
    assert "| 1 | 1.250 | 3.250 | -2.000 |" in printed


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert netcap.main([str(tmp_path / "none.spice"), "out0"]) == 1
