import numpy as np
import pytest

from restria.figures import main, read_lock_range, read_noise, read_spacings, read_tuning
from restria.waveform import MeasurementError


def write_lock_log(path, skip=None, garble=None):
    lines = ["largest_step_pct = 3.83782"]
    for code in range(16):
        if code == skip:
            continue
        value = "4.7x" if code == garble else f"{3.74 + 0.16 * code:.5g}"
        lines.append(f"code{code:02d}_three_f0_ghz = {value}")
    lines.append("ngspice_runs = 8")
    path.write_text("\n".join(lines) + "\n")


def test_tuning_reads_every_code(tmp_path):
    write_lock_log(tmp_path / "command.log")
    tuning = read_tuning(tmp_path / "command.log")
    assert len(tuning) == 16
    assert tuning[0] == pytest.approx(3.74)
    assert tuning[15] == pytest.approx(6.14)


def test_tuning_fails_on_a_missing_code(tmp_path):
    write_lock_log(tmp_path / "command.log", skip=5)
    with pytest.raises(MeasurementError, match="no code05_three_f0_ghz"):
        read_tuning(tmp_path / "command.log")


def test_tuning_fails_on_a_garbled_value(tmp_path):
    write_lock_log(tmp_path / "command.log", garble=9)
    with pytest.raises(MeasurementError, match="code09_three_f0_ghz is not a number"):
        read_tuning(tmp_path / "command.log")


def test_tuning_fails_on_a_line_without_a_value(tmp_path):
    path = tmp_path / "command.log"
    write_lock_log(path)
    path.write_text(path.read_text() + "Traceback (most recent call last):\n")
    with pytest.raises(MeasurementError, match="not a 'name = value' line"):
        read_tuning(path)


def test_tuning_fails_without_the_log(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_tuning(tmp_path / "command.log")


def write_samples(spec, errors):
    for sample, error in enumerate(errors, start=1):
        folder = spec / "divide" / f"tt_1v80_27C_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"locked = 1\nspacing_error_deg = {error}\n"
                                         "ring_spacing_error_deg = 0.5\n")


def test_spacings_read_in_sample_order(tmp_path):
    errors = np.linspace(-2, 2, 30)
    write_samples(tmp_path, errors)
    assert read_spacings(tmp_path) == pytest.approx(errors)


def test_spacings_fail_on_a_missing_sample(tmp_path):
    write_samples(tmp_path, np.zeros(30))
    (tmp_path / "divide" / "tt_1v80_27C_sample_17" / "post.log").unlink()
    with pytest.raises(MeasurementError, match="sample_17/post.log: no such file"):
        read_spacings(tmp_path)
    write_samples(tmp_path / "short", np.zeros(29))
    with pytest.raises(MeasurementError, match="no sample 30 of 30"):
        read_spacings(tmp_path / "short")


def test_spacings_fail_without_the_figure(tmp_path):
    write_samples(tmp_path, np.zeros(30))
    (tmp_path / "divide" / "tt_1v80_27C_sample_3" / "post.log").write_text("locked = 0\n")
    with pytest.raises(MeasurementError, match="no spacing_error_deg"):
        read_spacings(tmp_path)


def test_lock_range_rows_and_their_faults(tmp_path):
    path = tmp_path / "lock_range_amplitude.csv"
    path.write_text("amplitude_mv,view,range_pct,run\n300,transistor,12.70,CI 1860da1\n150,model,6.1,model run\n")
    assert read_lock_range(path) == [(300.0, "transistor", 12.7, "CI 1860da1"), (150.0, "model", 6.1, "model run")]

    path.write_text("amplitude_mv,view,range_pct,run\n")
    with pytest.raises(MeasurementError, match="no rows"):
        read_lock_range(path)
    path.write_text("amplitude_mv,view,range_pct,run\n300,extracted,12.7,CI 1860da1\n")
    with pytest.raises(MeasurementError, match="neither model nor transistor"):
        read_lock_range(path)


def test_main_fails_plainly_on_an_empty_spec(tmp_path, capsys):
    assert main(["--run", "test", "--spec", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "error:" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_noise_reads_the_model_log(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("lock_range_pct = 13.6\nnote: the spacing estimate is left out\npn_free_dbc_1mhz = -94.5\n"
                    "lock_bandwidth_mhz = 107\npn_locked_dbc_1mhz = -119.4\n")
    assert read_noise(path)["lock_bandwidth_mhz"] == pytest.approx(107)


def test_noise_fails_without_the_bandwidth(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("pn_free_dbc_1mhz = -94.5\npn_locked_dbc_1mhz = -119.4\n")
    with pytest.raises(MeasurementError, match="lock_bandwidth_mhz"):
        read_noise(path)


def test_commented_lock_range_table(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("# made by hand for this test\namplitude_mv,view,range_pct,run\n300,model,13.6,run a\n")
    assert read_lock_range(path) == [(300.0, "model", 13.6, "run a")]
