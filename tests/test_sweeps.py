import pytest

from restria import sweeps
from restria.waveform import MeasurementError


def amplitude_run(folder, source, text):
    run = folder / f"tt_1v80_27C_amplitude_{source}"
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


def test_amplitude_at_rfin_is_half_the_source(tmp_path):
    amplitude_run(tmp_path, "0.6", "range_pct = 12.7\n")
    amplitude_run(tmp_path, "0.15", "range_pct = 3.3\n")
    assert sweeps.amplitude_points(tmp_path, "range_pct") == {300.0: 12.7, 75.0: 3.3}


def test_amplitude_run_without_its_figure(tmp_path):
    amplitude_run(tmp_path, "0.3", "low_ghz = 4.56\n")
    with pytest.raises(MeasurementError, match="no range_pct"):
        sweeps.amplitude_points(tmp_path, "range_pct")


def test_no_amplitude_runs(tmp_path):
    with pytest.raises(MeasurementError, match="no amplitude runs"):
        sweeps.amplitude_points(tmp_path, "range_pct")


def test_coverage_rows_need_every_figure(tmp_path):
    (tmp_path / "ss_1v62_85C").mkdir()
    (tmp_path / "ss_1v62_85C" / "command.log").write_text(
        "coverage_low_ghz = 3.9\ncoverage_high_ghz = 5.6\ngapless_4400_5100 = 1\nlock_range_pct = 9.1\n")
    assert sweeps.coverage_rows(tmp_path) == [["ss_1v62_85C", 3.9, 5.6, 1.0, 9.1]]
    (tmp_path / "ff_1v98_m40C").mkdir()
    (tmp_path / "ff_1v98_m40C" / "command.log").write_text("coverage_low_ghz = 4.1\n")
    with pytest.raises(MeasurementError, match="coverage_high_ghz"):
        sweeps.coverage_rows(tmp_path)
