import math
from pathlib import Path

import pytest

from rusense import modelbench, ngspice, readdeck, size

CASES = Path(__file__).parent / "cases" / "modelbench"


# TIMING RUN
def timing_values():
    log = (CASES / "timing_ok.log").read_text()
    names = [f"{line}_code{code}_ps" for line in ("se", "wl") for code in (1, 7)] + ["window_ps"]
    return ngspice.parse_values(log, names, "timing case")


def test_timing_parameters_from_codes_1_and_7():
    parameters = modelbench.timing_parameters(timing_values(), 1, 7)
    assert parameters["step_ps"] == pytest.approx(100.0)
    assert parameters["t_se0_ps"] == pytest.approx(1100.0)
    assert parameters["delta_ps"] == pytest.approx(20.0)
    assert parameters["t_wl0_ps"] == pytest.approx(1060.0)
    assert parameters["window_ps"] == pytest.approx(50.0)


def test_timing_parameters_give_the_measured_code_7_edges():
    values = timing_values()
    parameters = modelbench.timing_parameters(values, 1, 7)
    assert parameters["t_se0_ps"] + 7 * parameters["step_ps"] == pytest.approx(values["se_code7_ps"])
    wl_step = parameters["step_ps"] - parameters["delta_ps"]
    assert parameters["t_wl0_ps"] + 7 * wl_step == pytest.approx(values["wl_code7_ps"])


def test_timing_parameters_refuse_swapped_codes():
    values = timing_values()
    swapped = dict(values, se_code1_ps=values["se_code7_ps"], se_code7_ps=values["se_code1_ps"])
    with pytest.raises(modelbench.ModelBenchError):
        modelbench.timing_parameters(swapped, 1, 7)
    swapped = dict(values, wl_code1_ps=values["wl_code7_ps"], wl_code7_ps=values["wl_code1_ps"])
    with pytest.raises(modelbench.ModelBenchError):
        modelbench.timing_parameters(swapped, 1, 7)


# COMMIT-POINT FIT
# The timing case leaves 110 ps at code 1 and 230 ps at code 7 from the
# wordline's 50% point to the commit point, and 50 and 130 mV there.
def commit_differentials():
    names = [f"dv_commit_code{code}_mv" for code in (1, 7)]
    return ngspice.parse_values((CASES / "timing_ok.log").read_text(), names, "timing case")


def test_commit_fit_from_codes_1_and_7():
    timing = modelbench.timing_parameters(timing_values(), 1, 7)
    commit = modelbench.commit_parameters(timing, 0.5, commit_differentials(), 1, 7)
    assert commit["kept_share"] == pytest.approx(80 / 120 / 0.5, rel=1e-9)
    assert commit["kick_ps"] == pytest.approx(35.0, rel=1e-9)


def test_commit_fit_gives_the_measured_differentials_at_both_codes():
    timing = modelbench.timing_parameters(timing_values(), 1, 7)
    differentials = commit_differentials()
    commit = modelbench.commit_parameters(timing, 0.8, differentials, 1, 7)
    for code in (1, 7):
        dv_mv = commit["kept_share"] * 0.8 * (modelbench.developing_ps(timing, code) - commit["kick_ps"])
        assert dv_mv == pytest.approx(differentials[f"dv_commit_code{code}_mv"], rel=1e-9)


def test_commit_fit_refuses_swapped_codes_and_differentials():
    timing = modelbench.timing_parameters(timing_values(), 1, 7)
    differentials = commit_differentials()
    with pytest.raises(modelbench.ModelBenchError):
        modelbench.commit_parameters(timing, 1.0, differentials, 7, 1)
    swapped = {"dv_commit_code1_mv": differentials["dv_commit_code7_mv"],
               "dv_commit_code7_mv": differentials["dv_commit_code1_mv"]}
    with pytest.raises(modelbench.ModelBenchError):
        modelbench.commit_parameters(timing, 1.0, swapped, 1, 7)


@pytest.mark.parametrize("change", [
    {"dv_commit_code7_mv": 50.0},
    {"dv_commit_code7_mv": 0.0},
    {"dv_commit_code1_mv": -1000.0},
    {"dv_commit_code7_mv": 1200.0},
    {"dv_commit_code7_mv": float("nan")},
    {"dv_commit_code1_mv": "53.2 mV"},
])
def test_commit_fit_refuses_differentials_that_make_no_sense(change):
    timing = modelbench.timing_parameters(timing_values(), 1, 7)
    with pytest.raises(modelbench.ModelBenchError):
        modelbench.commit_parameters(timing, 1.0, dict(commit_differentials(), **change), 1, 7)


@pytest.mark.parametrize("missing", ["dv_commit_code1_mv", "dv_commit_code7_mv"])
def test_commit_fit_refuses_a_missing_differential(missing):
    timing = modelbench.timing_parameters(timing_values(), 1, 7)
    differentials = {name: value for name, value in commit_differentials().items() if name != missing}
    with pytest.raises(modelbench.ModelBenchError):
        modelbench.commit_parameters(timing, 1.0, differentials, 1, 7)


@pytest.mark.parametrize("slew_mv_ps", [0.0, -0.9])
def test_commit_fit_refuses_a_slew_that_is_not_positive(slew_mv_ps):
    timing = modelbench.timing_parameters(timing_values(), 1, 7)
    with pytest.raises(modelbench.ModelBenchError):
        modelbench.commit_parameters(timing, slew_mv_ps, commit_differentials(), 1, 7)


def test_commit_fit_refuses_a_wordline_that_keeps_pace_with_se():
    timing = dict(modelbench.timing_parameters(timing_values(), 1, 7), delta_ps=0.0)
    with pytest.raises(modelbench.ModelBenchError):
        modelbench.commit_parameters(timing, 1.0, commit_differentials(), 1, 7)


def test_timing_log_with_a_missing_edge_fails():
    names = [f"{line}_code{code}_ps" for line in ("se", "wl") for code in (1, 7)] + ["window_ps"]
    with pytest.raises(ngspice.NgspiceError):
        ngspice.parse_values((CASES / "timing_missing.log").read_text(), names, "timing case")


# LATCH RUN
def test_latch_points_read_every_run_and_column():
    points = modelbench.latch_points((CASES / "latch_ok.log").read_text(), 6)
    assert len(points) == 24
    assert points[(4, 1)] == pytest.approx((25.0, 20 * math.log(900 / 25) + 150, 210.0))
    assert points[(0, 1)][0] == pytest.approx(-5.0)


@pytest.mark.parametrize("case", ["latch_missing.log", "latch_garbled.log"])
def test_latch_points_refuse_a_missing_or_garbled_figure(case):
    with pytest.raises(modelbench.ModelBenchError):
        modelbench.latch_points((CASES / case).read_text(), 6)


def test_latch_points_refuse_fewer_runs_than_asked():
    with pytest.raises(modelbench.ModelBenchError):
        modelbench.latch_points((CASES / "latch_ok.log").read_text(), 8)


def test_latch_fit_recovers_tau_l_and_t0():
    points = modelbench.latch_points((CASES / "latch_ok.log").read_text(), 6)
    latch = modelbench.latch_parameters(points, 3, 900.0)
    assert latch["tau_l_ps"] == pytest.approx(20.0, rel=1e-6)
    assert latch["t0_ps"] == pytest.approx(150.0, rel=1e-6)
    # column 3 carries the slowest output, 230 ps
    assert latch["t_out_ps"] == pytest.approx(230.0)


@pytest.mark.parametrize("slow_first", [True, False])
def test_slowest_column_is_picked_in_either_order(slow_first):
    slow = (-10.0, 300.0, 250.0)
    fast = (12.0, 200.0, 200.0)
    order = [slow, fast] if slow_first else [fast, slow]
    points = {(0, 0): order[0], (0, 1): order[1]}
    chosen = modelbench.slowest_by_size(points, 1)
    assert chosen == [(pytest.approx(11.0), 300.0, 250.0)]


def test_sizes_come_out_in_rising_order_with_their_own_runs():
    points = {(0, 0): (40.0, 200.0, 210.0), (1, 0): (4.0, 280.0, 260.0),
              (2, 0): (-40.0, 205.0, 215.0), (3, 0): (-4.0, 270.0, 300.0)}
    chosen = modelbench.slowest_by_size(points, 2)
    assert chosen[0] == (pytest.approx(4.0), 270.0, 300.0)
    assert chosen[1] == (pytest.approx(40.0), 205.0, 215.0)


def test_latch_fit_refuses_a_zero_differential():
    points = {(0, 0): (0.0, 300.0, 200.0), (1, 0): (0.0, 300.0, 200.0)}
    with pytest.raises(modelbench.ModelBenchError):
        modelbench.slowest_by_size(points, 1)


# DECKS
def test_read_deck_takes_the_run_header_and_cells_in_place_of_the_schematic_slice():
    text = modelbench.read_deck(Path("/run/header.spice"), Path("/run/cells.spice"))
    lines = text.splitlines()
    assert lines[0].startswith("rusense model read")
    assert lines[1] == ".include /run/header.spice"
    assert lines[2] == ".include /run/cells.spice"
    assert "rs_slice.spice" not in text
    assert "$ROOT" not in text
    assert f".include {modelbench.ROOT}/netlist/rs_timing.spice" in text
    assert f".include {modelbench.ROOT}/netlist/rs_array_light.spice" in text
    assert "netlist/rs_array.spice" not in text
    assert "access_ns" in text


def test_transistor_read_and_model_replay_the_light_array_row(tmp_path):
    assert modelbench.READ_ROWS == [readdeck.LIGHT_ROW]
    text = modelbench.read_deck(Path("/run/header.spice"), Path("/run/cells.spice"))
    rows = [line for line in text.splitlines() if line.startswith("compose row values ")]
    assert rows == [readdeck.compose("row", [cycle.row for cycle in readdeck.pattern([readdeck.LIGHT_ROW])])]
    cycles_path, _ = modelbench.stimulus(tmp_path)
    assert {line.split()[1] for line in cycles_path.read_text().splitlines()} == {str(readdeck.LIGHT_ROW)}
    with pytest.raises(ValueError):
        modelbench.read_deck(Path("/run/header.spice"), Path("/run/cells.spice"), rows=[0])


def test_fill_renames_slice_nets_only_for_the_extracted_slice():
    template = "$SIGNOFF_HEADER $SIGNOFF_NETLIST $ROOT v(xslice.xsa2.pair_blb) v(xtop.xslice.xsa0.pair_bl)"
    flat = modelbench.fill(template, "h.sp", "c.sp", True)
    assert flat == f"h.sp c.sp {modelbench.ROOT} v(xslice.xsa2_pair_blb) v(xtop.xslice.xsa0_pair_bl)"
    schematic = modelbench.fill(template, "h.sp", "c.sp", False)
    assert schematic.endswith("v(xslice.xsa2.pair_blb) v(xtop.xslice.xsa0.pair_bl)")


def test_flat_slice_is_told_from_the_schematic_one():
    flat = ".subckt rs_slice pre_n se_in\nX0 xsa0_pair_bl bl0 xsa0_tail vss sky130_fd_pr__nfet_01v8\n.ends\n"
    schematic = ".subckt rs_slice pre_n se_in\nxsa0 se bl0 blb0 out0 outb0 vdd vss rs_sense_amp\n.ends\n"
    assert modelbench.flat_slice(flat)
    assert not modelbench.flat_slice(schematic)


def test_bitline_levels_are_those_of_make_size():
    text = (modelbench.BENCHES / "model_bitline.sp").read_text()
    assert f"let from_level = v(vdd)[0] - {size.SLEW_FROM_MV / 1000:g}" in text
    assert f"let to_level = v(vdd)[0] - {size.SLEW_TO_MV / 1000:g}" in text


def test_templates_carry_the_run_includes():
    for name in ("model_timing.sp", "model_latch.sp", "model_bitline.sp"):
        text = (modelbench.BENCHES / name).read_text()
        assert ".include $SIGNOFF_HEADER" in text
        assert ".include $SIGNOFF_NETLIST" in text


# ENVIRONMENT
def test_environment_needs_every_signoff_variable(tmp_path):
    header = tmp_path / "header.spice"
    cells = tmp_path / "cells.spice"
    header.write_text("* header\n")
    cells.write_text("* cells\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells),
           "SIGNOFF_VDD": "1.62", "SIGNOFF_CORNER": "ss_1v62_m40"}
    assert modelbench.environment(env)["vdd"] == pytest.approx(1.62)
    for name in env:
        with pytest.raises(modelbench.ModelBenchError):
            modelbench.environment({key: value for key, value in env.items() if key != name})
    with pytest.raises(modelbench.ModelBenchError):
        modelbench.environment(dict(env, SIGNOFF_VDD="low"))
    with pytest.raises(modelbench.ModelBenchError):
        modelbench.environment(dict(env, SIGNOFF_NETLIST=str(tmp_path / "none.spice")))


def test_main_fails_outside_signoff(capsys):
    assert modelbench.main([], env={}) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# MODEL
def test_model_figures_read_the_access_time():
    assert modelbench.model_figures((CASES / "model_ok.log").read_text()) == (pytest.approx(2177.286), {7: pytest.approx(170.0), 1: pytest.approx(60.0)})


@pytest.mark.parametrize("case", ["model_errors.log", "model_garbled.log"])
def test_model_figures_refuse_wrong_reads_and_garbled_output(case):
    with pytest.raises(modelbench.ModelBenchError):
        modelbench.model_figures((CASES / case).read_text())


def test_stimulus_follows_the_read_pattern(tmp_path):
    cycles_path, preset_path = modelbench.stimulus(tmp_path, [0])
    cycles = cycles_path.read_text().splitlines()
    pattern = readdeck.pattern([0])
    assert len(cycles) == len(pattern)
    for line, cycle in zip(cycles, pattern):
        write, row, word, checked = line.split()
        assert (int(write), int(row), int(word, 16), int(checked)) == (cycle.write, cycle.row, cycle.word, cycle.checked)
    assert any(cycle.write for cycle in pattern) and any(not cycle.write for cycle in pattern)
    preset = preset_path.read_text().splitlines()
    assert len(preset) == readdeck.WORDS
    assert preset[0] == "5555" and preset[1] == "aaaa"


def model_parameters(**changes):
    parameters = dict(modelbench.QUIET, t_se0_ps=1100.0, step_ps=100.0, delta_ps=20.0, t_wl0_ps=1060.0,
                      slew_mv_ps=1.0, window_ps=50.0, kick_ps=0.0, kept_share=1.0, tau_l_ps=20.0, t0_ps=150.0,
                      swing_mv=900.0, t_out_ps=200.0, cycle_ps=5000.0)
    parameters.update(changes)
    return parameters


def test_model_access_is_se_plus_latch_plus_output(tmp_path):
    parameters = model_parameters()
    dv_mv = 1.0 * (1100 + 700 + 50 - (1060 + 7 * 80))
    expected = 1100 + 700 + 150 + 20 * math.log(900 / dv_mv) + 200
    access_ps, dv = modelbench.model_read(parameters, tmp_path)
    assert access_ps == pytest.approx(expected, abs=0.01)
    assert dv[7] == pytest.approx(dv_mv, abs=0.01)
    assert dv[1] == pytest.approx(1.0 * (1100 + 100 + 50 - (1060 + 80)), abs=0.01)

    slower = dict(parameters, t_out_ps=400.0)
    assert modelbench.model_read(slower, tmp_path / "slower")[0] == pytest.approx(expected + 200, abs=0.01)


def test_model_takes_the_fitted_commit_differentials(tmp_path):
    timing = modelbench.timing_parameters(timing_values(), 1, 7)
    commit = modelbench.commit_parameters(timing, 1.0, commit_differentials(), 1, 7)
    parameters = model_parameters(**timing, **commit)
    expected = 1800 + 150 + 20 * math.log(900 / 130) + 200
    access_ps, dv = modelbench.model_read(parameters, tmp_path)
    assert dv == {7: pytest.approx(130.0, abs=0.01), 1: pytest.approx(50.0, abs=0.01)}
    assert access_ps == pytest.approx(expected, abs=0.01)


def test_commit_fit_takes_a_code_1_below_zero(tmp_path):
    # -10 mV at code 1 and 110 mV at code 7 over the case's 120 ps span
    timing = modelbench.timing_parameters(timing_values(), 1, 7)
    differentials = {"dv_commit_code1_mv": -10.0, "dv_commit_code7_mv": 110.0}
    commit = modelbench.commit_parameters(timing, 0.5, differentials, 1, 7)
    assert commit["kept_share"] == pytest.approx(2.0, rel=1e-9)
    assert commit["kick_ps"] == pytest.approx(120.0, rel=1e-9)
    parameters = model_parameters(**timing, **commit, slew_mv_ps=0.5)
    _, dv = modelbench.model_read(parameters, tmp_path)
    assert dv[1] == 0.0
    assert dv[7] == pytest.approx(110.0, abs=0.01)


def test_model_differential_stops_at_zero_before_the_kick(tmp_path):
    # 110 ps from the wordline to the commit point at code 1 and 230 ps at code 7
    parameters = model_parameters(kick_ps=150.0, kept_share=0.5)
    dv = modelbench.model_read(parameters, tmp_path)[1]
    assert dv == {7: pytest.approx(0.5 * 80, abs=0.01), 1: 0.0}


# ERROR
@pytest.mark.parametrize("model_ns, transistor_ns", [(2.0, 2.5), (3.0, 2.5)])
def test_error_is_a_share_of_the_transistor_figure_in_either_direction(model_ns, transistor_ns):
    assert modelbench.error_pct(model_ns, transistor_ns) == pytest.approx(20.0)


def test_error_refuses_a_zero_transistor_figure():
    with pytest.raises(modelbench.ModelBenchError):
        modelbench.error_pct(2.0, 0.0)


# LOG CHECK
def test_read_errors_figure_passes_the_log_check_and_a_real_error_does_not():
    log = "errors = 0\naccess_ns = 2.3\n"
    with pytest.raises(ngspice.NgspiceError):
        ngspice.check_log(log)
    ngspice.check_log(log, figures=("errors",))
    with pytest.raises(ngspice.NgspiceError):
        ngspice.check_log(log + "Error: measure t_q when : out of interval\n", figures=("errors",))
    with pytest.raises(ngspice.NgspiceError):
        ngspice.check_log("read_errors = 1\n", figures=("errors",))
