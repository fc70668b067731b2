from pathlib import Path

import pytest

from rusense import strobeseeds

CASES = Path(__file__).parent / "cases" / "strobeseeds"


def test_known_samples():
    samples = strobeseeds.sample_figures(CASES / "good", "tt_1v80_25")
    assert sorted(samples) == [1, 2, 3]
    assert samples[2]["margin_step_min_mv"] == 14.9
    figures = strobeseeds.summary(samples)
    assert figures["samples"] == 3
    assert figures["least_step_mv"] == 14.9
    assert figures["least_step_seed"] == 2
    assert figures["largest_step_mv"] == 21.0
    assert figures["largest_step_seed"] == 2
    assert figures["code1_least_mv"] == 0.5
    assert figures["code1_largest_mv"] == 12.7
    assert figures["strobe_step_least_ps"] == 110.7
    assert figures["strobe_step_largest_ps"] == 122.9


def test_nominal_run_is_apart_from_the_samples():
    nominal = strobeseeds.nominal_figures(CASES / "good", "tt_1v80_25")
    assert nominal["dv_code1_commit_mv"] == 8.0
    assert strobeseeds.nominal_figures(CASES / "single", "tt_1v80_25") is None
    text = strobeseeds.table(strobeseeds.sample_figures(CASES / "good", "tt_1v80_25"), nominal)
    assert text.splitlines()[-1].startswith("| none | 8.00 | 17.60 |")


def test_other_corner_is_kept_apart():
    # the good case holds one sf_1v62_125 sample of 3 mV a code, which the tt figures leave out
    assert strobeseeds.summary(strobeseeds.sample_figures(CASES / "good", "tt_1v80_25"))["least_step_mv"] > 10
    with pytest.raises(strobeseeds.StrobeSeedsError):
        strobeseeds.sample_figures(CASES / "good", "sf_1v62_125")


def sample(least, largest, code1=5.0, step_min=100.0, step_max=110.0):
    return {"margin_step_min_mv": least, "margin_step_max_mv": largest, "dv_code1_commit_mv": code1,
            "step_min_ps": step_min, "step_max_ps": step_max}


def test_worst_in_both_orders():
    low = sample(11.0, 20.0, code1=2.0, step_min=90.0, step_max=120.0)
    high = sample(14.0, 25.0, code1=9.0, step_min=95.0, step_max=115.0)
    for samples in ({1: low, 2: high}, {1: high, 2: low}):
        figures = strobeseeds.summary(samples)
        assert figures["least_step_mv"] == 11.0
        assert samples[figures["least_step_seed"]] is low
        assert figures["largest_step_mv"] == 25.0
        assert samples[figures["largest_step_seed"]] is high
        assert (figures["code1_least_mv"], figures["code1_largest_mv"]) == (2.0, 9.0)
        assert (figures["strobe_step_least_ps"], figures["strobe_step_largest_ps"]) == (90.0, 120.0)


@pytest.mark.parametrize("case", ["garbled", "lacking", "nolog", "single", "absent"])
def test_bad_runs_fail(case):
    with pytest.raises(strobeseeds.StrobeSeedsError):
        strobeseeds.sample_figures(CASES / case, "tt_1v80_25")


def test_command_reports_failure(capsys):
    assert strobeseeds.main([str(CASES / "garbled"), "tt_1v80_25"]) == 1
    assert strobeseeds.main([str(CASES / "good"), "tt_1v80_25"]) == 0
    assert "least step a code over the samples: 14.90 mV (seed 2)" in capsys.readouterr().out
