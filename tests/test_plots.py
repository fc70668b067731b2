from pathlib import Path

import pytest

from rusense import plots

CASES = Path(__file__).parent / "cases" / "plots"


def test_reads_every_code_in_order():
    se, dv = plots.strobe_figures(CASES / "good", "tt_1v80_25")
    assert se == [800, 900, 1000.5, 1100, 1200, 1300, 1400, 1500]
    assert dv == [0, 30, 500]


def test_missing_log_fails():
    with pytest.raises(plots.PlotError, match="no strobe log"):
        plots.strobe_figures(CASES / "good", "ss_1v62_m40")


def test_garbled_value_fails():
    with pytest.raises(plots.PlotError, match="se_t3_ps"):
        plots.strobe_figures(CASES / "garbled", "tt_1v80_25")


def test_missing_value_fails():
    with pytest.raises(plots.PlotError, match="dv_code2_mv"):
        plots.strobe_figures(CASES / "short", "tt_1v80_25")


def test_se_times_out_of_order_fail():
    with pytest.raises(plots.PlotError, match="do not rise"):
        plots.strobe_figures(CASES / "unordered", "tt_1v80_25")


def test_main_fails_without_a_run(tmp_path):
    assert plots.main([str(tmp_path), str(tmp_path / "out.png")]) == 1
    assert not (tmp_path / "out.png").exists()


def test_plot_writes_a_png(tmp_path):
    se, dv = plots.strobe_figures(CASES / "good", "tt_1v80_25")
    out = tmp_path / "strobe.png"
    plots.plot({"tt_1v80_25": (se, dv)}, out)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
