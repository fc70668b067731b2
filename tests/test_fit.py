import csv
import math
from pathlib import Path

import pytest

from rusense import fit

CASES = Path(__file__).parent / "cases" / "fit"


def read_curve(name):
    with open(CASES / name) as handle:
        rows = list(csv.reader(handle))
    return [float(row[0]) for row in rows[1:]], [float(row[1]) for row in rows[1:]]


# STAGE DELAY
def test_stage_fit_recovers_tau_and_parasitic():
    fanouts, delays_ps = read_curve("stage_tau15_p3.csv")
    tau, parasitic, spread = fit.fit_stage(fanouts, [d * 1e-12 for d in delays_ps])
    assert tau == pytest.approx(15e-12, rel=0.02)
    assert parasitic == pytest.approx(3.0, rel=0.05)
    assert spread < 0.01


def test_stage_fit_rejects_a_bent_curve():
    fanouts, delays_ps = read_curve("stage_bent.csv")
    with pytest.raises(fit.FitError, match="poor fit"):
        fit.fit_stage(fanouts, delays_ps)


def test_stage_fit_rejects_delay_falling_with_fanout():
    fanouts, delays_ps = read_curve("stage_tau15_p3.csv")
    with pytest.raises(fit.FitError):
        fit.fit_stage(fanouts, delays_ps[::-1])


def test_stage_fit_needs_three_points():
    with pytest.raises(fit.FitError, match="at least 3"):
        fit.fit_stage([1, 2], [1.0, 2.0])


# LATCH DELAY
def test_latch_fit_recovers_tau_and_offset_time():
    differences_mv, delays_ps = read_curve("latch_tau20_t80.csv")
    tau_l, t0, _ = fit.fit_latch([d / 1000 for d in differences_mv], [d * 1e-12 for d in delays_ps], 0.9)
    assert tau_l == pytest.approx(20e-12, rel=0.01)
    assert t0 == pytest.approx(80e-12, rel=0.01)


def test_latch_fit_rejects_delay_rising_with_input():
    differences_mv, delays_ps = read_curve("latch_rising.csv")
    with pytest.raises(fit.FitError, match="falls as the input shrinks"):
        fit.fit_latch([d / 1000 for d in differences_mv], delays_ps, 0.9)


def test_latch_fit_rejects_a_zero_difference():
    with pytest.raises(fit.FitError, match="positive"):
        fit.fit_latch([0.0, 0.01, 0.1], [3.0, 2.0, 1.0], 0.9)


# STAGE RATIO
def test_best_ratio_is_e_without_parasitic_delay():
    assert fit.best_ratio(0) == pytest.approx(math.e)


def test_best_ratio_solves_the_optimum_condition():
    ratio = fit.best_ratio(3.0)
    assert ratio == pytest.approx(4.97, abs=0.01)
    assert ratio * (math.log(ratio) - 1) == pytest.approx(3.0, rel=1e-6)


def test_best_ratio_rejects_negative_parasitic_delay():
    with pytest.raises(fit.FitError):
        fit.best_ratio(-0.5)
