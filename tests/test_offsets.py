from pathlib import Path

import pytest

from rusense import offsets

CASES = Path(__file__).parent / "cases" / "offsets"


def test_mean_and_sigma_of_known_samples():
    found = offsets.sample_offsets(CASES / "good")
    assert found == {1: 1.0, 2: 3.0, 3: -1.0, 4: 5.0}
    figures = offsets.summary(found)
    assert figures["samples"] == 4
    assert figures["mean_mv"] == pytest.approx(2.0)
    # sample sigma of 1, 3, -1, 5
    assert figures["sigma_mv"] == pytest.approx(2.5819889)
    assert figures["least_mv"] == -1.0
    assert figures["greatest_mv"] == 5.0


def test_other_corner_is_kept_apart():
    # the good case holds a single ss_1v62_m40 sample of 100 mV, which the tt figures leave out
    with pytest.raises(offsets.OffsetError):
        offsets.sample_offsets(CASES / "good", "ss_1v62_m40")


def test_extremes_in_both_orders():
    assert offsets.summary({1: -4.0, 2: 6.0})["least_mv"] == -4.0
    assert offsets.summary({1: 6.0, 2: -4.0})["least_mv"] == -4.0
    assert offsets.summary({1: -4.0, 2: 6.0})["greatest_mv"] == 6.0
    assert offsets.summary({1: 6.0, 2: -4.0})["greatest_mv"] == 6.0


@pytest.mark.parametrize("case", ["garbled", "single", "missing"])
def test_bad_runs_fail(case):
    with pytest.raises(offsets.OffsetError):
        offsets.sample_offsets(CASES / case)


def test_command_reports_failure():
    assert offsets.main([str(CASES / "garbled")]) == 1
    assert offsets.main([str(CASES / "good")]) == 0
