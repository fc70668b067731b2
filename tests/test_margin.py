from pathlib import Path

import pytest

from rusense import margin

CASES = Path(__file__).parent / "cases" / "margin"
CODES = list(range(7, -1, -1))


@pytest.mark.parametrize("errors, passing, first", [
    ({7: 0, 6: 0, 2: 0, 1: 32, 0: 32}, [7, 6, 2], 1),
    ({0: 32, 1: 32, 2: 0, 6: 0, 7: 0}, [7, 6, 2], 1),
    ({7: 0, 3: 2, 2: 0, 1: 9}, [7, 2], 3),
    ({1: 9, 2: 0, 3: 2, 7: 0}, [7, 2], 3),
    ({7: 0, 0: 0}, [7, 0], None),
    ({7: 5}, [], 7),
])
def test_readout(errors, passing, first):
    assert margin.readout(errors) == (passing, first)


def test_runs_of_known_corners():
    found = margin.runs(CASES / "corners", CODES)
    assert list(found) == ["ss_1v62_m40", "tt_1v80_25"]
    assert found["tt_1v80_25"][1] == (32, 5)
    assert found["tt_1v80_25"][0][1] == pytest.approx(0.1)
    errors = {code: figures[0] for code, figures in found["ss_1v62_m40"].items()}
    assert margin.readout(errors) == ([7, 6, 5, 4, 3], 2)


def test_report_sets_offset_beside_each_sample():
    found = margin.runs(CASES / "samples", CODES)
    offsets = {name: margin.sample_offset(CASES / "offset", name) for name in found}
    assert offsets == {"tt_1v80_25_sample_1": -15.43, "tt_1v80_25_sample_2": -1.30}
    lines = margin.report(found, offsets)
    assert lines[3].startswith("| tt_1v80_25_sample_1 | 7 6 5 4 2 1 0 | 3 | 0 0 0 0 3 0 0 0 |")
    assert lines[3].endswith(" -15.43 |")
    assert lines[4].startswith("| tt_1v80_25_sample_2 | 7 6 5 4 3 2 | 1 |")


def test_missing_code_or_run_fails():
    with pytest.raises(margin.MarginError):
        margin.runs(CASES / "garbled", CODES)
    with pytest.raises(margin.MarginError):
        margin.runs(CASES / "nothing", CODES)
    with pytest.raises(margin.MarginError):
        margin.sample_offset(CASES / "offset", "tt_1v80_25_sample_3")


def test_fewer_codes_read_only_those(capsys):
    assert margin.main([str(CASES / "garbled"), "--codes", "5..7"]) == 0
    assert "| tt_1v80_25 | 7 6 5 | none |" in capsys.readouterr().out
    assert margin.main([str(CASES / "garbled"), "--codes", "0..7"]) == 1
    assert margin.main([str(CASES / "corners"), "--codes", "0..9"]) == 1
    assert margin.main([str(CASES / "samples"), "--offsets", str(CASES / "corners")]) == 1
