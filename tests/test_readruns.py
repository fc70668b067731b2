from pathlib import Path

import pytest

from rusense import readruns

CASES = Path(__file__).parent / "cases" / "readruns"
RUNS = ["read_rows0", "read_rows4", "read_rows8", "read_rows12"]


def good_runs():
    return {bench: readruns.run_figures(CASES / "good", "tt_1v80_25", bench) for bench in RUNS}


def test_whole_pattern_from_known_runs():
    whole = readruns.combine(good_runs())
    assert whole["errors"] == 2
    assert whole["access_ns"] == pytest.approx(2.50)
    assert whole["bl_diff_mv"] == pytest.approx(150.0)
    assert whole["energy_pj"] == pytest.approx((12.0 + 13.0 + 11.0 + 12.4) / 4)


def test_worst_and_least_in_both_orders():
    runs = good_runs()
    forward = readruns.combine(runs)
    backward = readruns.combine(dict(reversed(list(runs.items()))))
    assert forward == backward
    swapped = {"a": {"errors": 0, "access_ns": 3.0, "bl_diff_mv": 80.0, "energy_pj": 1.0},
               "b": {"errors": 0, "access_ns": 1.0, "bl_diff_mv": 90.0, "energy_pj": 3.0}}
    for order in (1, -1):
        whole = readruns.combine(dict(list(swapped.items())[::order]))
        assert whole["access_ns"] == 3.0 and whole["bl_diff_mv"] == 80.0 and whole["energy_pj"] == 2.0


@pytest.mark.parametrize("bench", ["read_rows4", "read_rows8", "read_rows12"])
def test_missing_or_garbled_run_fails(bench):
    with pytest.raises(readruns.ReadRunError):
        readruns.run_figures(CASES / "garbled", "tt_1v80_25", bench)


def test_main_fails_on_wrong_bits_and_on_a_bad_run(capsys):
    assert readruns.main([str(CASES / "good"), "tt_1v80_25", *RUNS]) == 1
    assert "2 bits read wrong" in capsys.readouterr().err
    assert readruns.main([str(CASES / "good"), "tt_1v80_25", "read_rows0", "read_rows4"]) == 0
    output = capsys.readouterr().out
    assert "| all runs | 0 | 2.500 | 150.0 | 12.50 |" in output
    assert readruns.main([str(CASES / "garbled"), "tt_1v80_25", *RUNS]) == 1
    assert readruns.main([str(CASES / "good"), "ss_1v62_m40", "read_rows0"]) == 1
