"""Start-up figures counted from en rising."""

import numpy as np
import pytest

import records
from restria import post
from restria.post import from_enable
from restria.measure import measure_startup
from restria.waveform import MeasurementError

RISE = 150e-9


def enabled_late(rise=RISE):
    """The known start-up record, preceded by rise seconds of a powered-down divider."""
    record, stimulus = records.ring_startup()
    before = np.linspace(0, rise, 200, endpoint=False)
    late = {"time": np.concatenate([before, record["time"] + rise])}
    for name, column in record.items():
        if name != "time":
            idle = records.VDDO if name == "pgate" else 0.0
            late[name] = np.concatenate([np.full_like(before, idle), column])
    return late, {**stimulus, "t_en": rise}


def test_figures_are_counted_from_en_rising():
    figures = measure_startup(from_enable(*enabled_late()), {"vddo": records.VDDO})
    assert figures["started"] == 1
    assert figures["start_ns"] == pytest.approx(100, abs=1)
    assert figures["pgate_settle_ns"] == pytest.approx(103.86, abs=0.1)


def test_the_command_reads_t_en(tmp_path, capsys):
    record, stimulus = enabled_late()
    records.write_record(tmp_path / "startup.txt", record)
    records.write_stimulus(tmp_path / "stimulus.txt", stimulus)
    assert post.main(["startup", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["start_ns"]) == pytest.approx(100, abs=1)


def test_a_stimulus_without_t_en_fails(tmp_path, capsys):
    record, stimulus = enabled_late()
    del stimulus["t_en"]
    records.write_record(tmp_path / "startup.txt", record)
    records.write_stimulus(tmp_path / "stimulus.txt", stimulus)
    assert post.main(["startup", "--dir", str(tmp_path)]) == 1
    assert "no t_en setting" in capsys.readouterr().err


def test_en_rising_after_the_record_fails():
    record, stimulus = enabled_late()
    with pytest.raises(MeasurementError, match="outside the record"):
        from_enable(record, {**stimulus, "t_en": 1e-6})
