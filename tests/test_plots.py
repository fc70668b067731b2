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
    assert plots.main(["strobe", str(tmp_path), str(tmp_path / "out.png")]) == 1
    assert not (tmp_path / "out.png").exists()


def test_plot_writes_a_png(tmp_path):
    se, dv = plots.strobe_figures(CASES / "good", "tt_1v80_25")
    out = tmp_path / "strobe.png"
    plots.plot_strobe({"tt_1v80_25": (se, dv)}, out)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# OFFSET
def test_offset_histogram_from_a_run(tmp_path):
    out = tmp_path / "offset.png"
    assert plots.main(["offset", str(CASES.parent / "offsets" / "good"), str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_offset_main_fails_without_samples(tmp_path):
    assert plots.main(["offset", str(tmp_path), str(tmp_path / "offset.png")]) == 1
    assert not (tmp_path / "offset.png").exists()


# ENERGY
def test_energy_split_in_bench_order():
    split, total = plots.energy_split(CASES / "energy" / "good.log")
    assert list(split) == ["amplifiers", "latches", "control"]
    assert split == {"amplifiers": 3.5, "latches": 1.25, "control": 0.75}
    assert total == 5.5


@pytest.mark.parametrize(
    "case, message",
    [
        ("short_sum", "add up to 4.750"),
        ("unknown", "unknown block heater"),
        ("garbled", "energy_latches_pj is nan"),
        ("no_total", "energy_total_pj"),
        ("absent", "no energy log"),
    ],
)
def test_bad_energy_log_fails(case, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.energy_split(CASES / "energy" / f"{case}.log")


def test_energy_plot_writes_a_png(tmp_path):
    out = tmp_path / "energy.png"
    assert plots.main(["energy", str(CASES / "energy" / "good.log"), str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
