from pathlib import Path

import pytest

from rusense import fit, ngspice, size

CASES = Path(__file__).parent / "cases" / "size"
STAGE_NAMES = [f"{edge}_{f}" for f in range(1, 9) for edge in ("fall", "rise")]


# STAGE COUNTS
@pytest.mark.parametrize(
    "load_ratio, odd, stages",
    [(6, True, 1), (6, False, 2), (44, True, 3), (44, False, 4), (3000, True, 7), (3000, False, 6)],
)
def test_stage_count_follows_load_and_parity(load_ratio, odd, stages):
    count, ratio, _ = fit.choose_stages(load_ratio, 0.6, odd=odd)
    assert count == stages
    assert count % 2 == (1 if odd else 0)
    assert ratio ** count == pytest.approx(load_ratio)


def test_stage_count_rejects_a_zero_load():
    with pytest.raises(fit.FitError):
        fit.choose_stages(0, 0.6, odd=True)


def test_least_picks_the_smaller_value_in_either_order():
    assert fit.least([(3.0, "slow"), (1.0, "fast")]) == (1.0, "fast")
    assert fit.least([(1.0, "fast"), (3.0, "slow")]) == (1.0, "fast")


def test_unequal_chain_loads_get_their_own_counts_in_either_order():
    stage = (15e-12, 0.6, 0.0)
    latch = (10e-12, 80e-12, 0.0)
    # The wordline also carries the drawn cells' 19.9 fF strap and the se
    # line a 10 fF trunk, so both light loads come to 5 to 6 units.
    parts = {
        "unit_ff": 4.0, "wl_cells_ff": 1.0, "se_amplifiers_ff": 166.0,
        "bl_wire_ff": 6.4, "bl_cells_ff": 4.0, "bl_precharge_ff": 3.0,
        "bl_write_ff": 1.0, "bl_sense_ff": 5.6, "cell_current_ua": 100.0,
    }
    light_wordline = size.plan(stage, latch, parts, 5.0, 0.8, 0.9)["chains"]
    assert light_wordline["wordline"][2] == 1
    assert light_wordline["se"][2] == 3

    swapped = dict(parts, wl_cells_ff=166.0, se_amplifiers_ff=11.0)
    heavy_wordline = size.plan(stage, latch, swapped, 5.0, 0.8, 0.9)["chains"]
    assert heavy_wordline["wordline"][2] == 3
    assert heavy_wordline["se"][2] == 1


# STROBE SWING
STROBE_PARTS = {
    "unit_ff": 4.0, "wl_cells_ff": 14.0, "se_amplifiers_ff": 150.0,
    "bl_wire_ff": 6.4, "bl_cells_ff": 4.0, "bl_precharge_ff": 3.0,
    "bl_write_ff": 1.0, "bl_sense_ff": 5.6, "cell_current_ua": 100.0,
}


def test_strobe_swing_and_replica_ratio():
    stage = (15e-12, 0.6, 0.0)
    parts = STROBE_PARTS
    # C_BL = 20 fF and 100 uA give 5 mV/ps, so tau_l = 10 ps puts dV* at 50 mV.
    result = size.plan(stage, (10e-12, 80e-12, 0.0), parts, 5.0, 0.8, 0.9)
    assert result["bitline_ff"] == pytest.approx(20.0)
    assert result["best_swing"] == pytest.approx(0.050)
    assert result["bitline_time"] == pytest.approx(10e-12)
    assert result["target"] == pytest.approx(0.050)
    assert result["k"] == pytest.approx(18.0)

    # With tau_l = 2 ps, dV* is 10 mV and the statistical floor of 32.4 mV sets the swing.
    floor = size.plan(stage, (2e-12, 80e-12, 0.0), parts, 5.0, 0.8, 0.9)
    assert floor["target"] == pytest.approx(0.0324)
    assert floor["k"] == pytest.approx(0.9 / 0.0324)


# NGSPICE OUTPUT
def test_parse_reads_every_sweep_point():
    values = ngspice.parse_values((CASES / "stage_ok.log").read_text(), STAGE_NAMES)
    assert values["fall_1"] == pytest.approx(2.467867e-11)
    assert len(values) == len(STAGE_NAMES)


@pytest.mark.parametrize(
    "case, message",
    [("stage_missing.log", "rise_8"), ("stage_garbled.log", "not a number"), ("stage_nan.log", "fall_3")],
)
def test_parse_fails_on_a_bad_sweep(case, message):
    with pytest.raises(ngspice.NgspiceError, match=message):
        ngspice.parse_values((CASES / case).read_text(), STAGE_NAMES)


def test_log_with_an_error_line_fails():
    with pytest.raises(ngspice.NgspiceError, match="no such vector"):
        ngspice.check_log((CASES / "stage_error.log").read_text())


def test_missing_simulator_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="cannot start"):
        ngspice.run("* empty\n.end\n", tmp_path, "empty", ngspice="absent-ngspice")


def test_missing_cell_netlist_stops_size(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(size, "BUILD", tmp_path)
    assert size.main(["--out", str(tmp_path / "size")]) == 2
    assert "missing netlists" in capsys.readouterr().err


# BITLINE SLEW AND VERNIER
def test_slew_from_the_two_crossings():
    # 100 mV in 100 ps is 1 mV/ps, and 20 mV a code then needs 20 ps.
    values = ngspice.parse_values((CASES / "bitline_ok.log").read_text(), ["slew_from", "slew_to"])
    slew = size.bitline_slew(values["slew_from"], values["slew_to"])
    assert slew == pytest.approx(1e9)
    assert size.vernier_delta(slew) == pytest.approx(20e-12)
    assert size.vernier_delta(2 * slew) == pytest.approx(10e-12)


@pytest.mark.parametrize("t_from, t_to", [(3.1e-10, 2.1e-10), (0.0, 1e-10), (2e-10, 2e-10)])
def test_slew_rejects_swapped_or_empty_crossings(t_from, t_to):
    with pytest.raises(size.SizeError, match="must follow"):
        size.bitline_slew(t_from, t_to)


def test_vernier_rejects_a_slew_that_is_not_positive():
    with pytest.raises(size.SizeError, match="positive"):
        size.vernier_delta(-1e9)


def test_bitline_log_without_its_second_crossing_fails():
    with pytest.raises(ngspice.NgspiceError):
        ngspice.check_log((CASES / "bitline_missing.log").read_text())
        ngspice.parse_values((CASES / "bitline_missing.log").read_text(), ["slew_from", "slew_to"])


def test_plan_takes_the_swept_slew_over_the_estimate():
    stage = (15e-12, 0.6, 0.0)
    parts = dict(STROBE_PARTS, wl_cells_ff=64.0, cell_current_ua=20.0)
    # I_cell/C_BL is 1 mV/ps here; the sweep's 0.8 mV/ps sets s and delta.
    result = size.plan(stage, (10e-12, 80e-12, 0.0), parts, 5.0, 0.8, 0.9, swept_slew=0.8e9)
    assert result["slew_estimate"] == pytest.approx(1e9)
    assert result["slew"] == pytest.approx(0.8e9)
    assert result["delta"] == pytest.approx(25e-12)
