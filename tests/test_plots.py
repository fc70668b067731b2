from pathlib import Path

import pytest

from rusense import plots

CASES = Path(__file__).parent / "cases" / "plots"


def test_reads_every_code_in_order():
    se, dv = plots.strobe_figures(CASES / "good", "tt_1v80_25")
    assert se == [800, 900, 1000.5, 1100, 1200, 1300, 1400, 1500]
    assert dv == [0.5, 4, 18, 31.5, 45, 58, 72, 85]


@pytest.mark.parametrize(
    "case, corner, message",
    [
        ("good", "ss_1v62_m40", "no strobe log"),
        ("garbled", "tt_1v80_25", "se_t3_ps"),
        ("short", "tt_1v80_25", "dv_commit_code7_mv"),
        ("unordered", "tt_1v80_25", "do not rise"),
    ],
)
def test_bad_log_fails(case, corner, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.strobe_figures(CASES / case, corner)


def test_main_fails_without_a_run(tmp_path):
    assert plots.main([str(tmp_path), str(tmp_path / "out.png")]) == 1
    assert not (tmp_path / "out.png").exists()


def test_plot_writes_a_png(tmp_path):
    se, dv = plots.strobe_figures(CASES / "good", "tt_1v80_25")
    out = tmp_path / "strobe.png"
    plots.plot({"tt_1v80_25": (se, dv)}, out)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
