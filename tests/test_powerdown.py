"""Power-down figures from synthetic records with known answers."""

import re
from pathlib import Path

import numpy as np
import pytest

import records
from restria import powerdown
from restria.powerdown import measure_powerdown
from restria.waveform import MeasurementError, read_record

CASES = Path(__file__).parent / "cases"
VDD = 1.8
FREF = 16.368e6
OFF = (100e-9, 344e-9)
ON = (404e-9, 648e-9)


def stimulus():
    return {"vdd": VDD, "off_from": OFF[0], "off_to": OFF[1], "on_from": ON[0], "on_to": ON[1]}


def powered_down(vdd_ua=0.3, vddo_ua=0.1, input_on_ua=0.5, drift_ua=0.0, output_peak=(0.002, 0.003, 0.001)):
    """Record with the input coming on at 374 ns; drift_ua is added linearly over the off window."""
    time = records.sample_times(ON[1] + 2e-9, 50e-12)
    ramp = np.clip((time - OFF[0]) / (OFF[1] - OFF[0]), 0, 1)
    on = time >= 374e-9
    ivdd = 1e-6 * (vdd_ua + drift_ua * ramp + input_on_ua * on)
    # a 4.725 GHz ripple averages out
    ivdd = ivdd + 2e-6 * np.sin(2 * np.pi * 4.725e9 * time) * on
    record = {"time": time, "ivdd": ivdd, "ivddo": np.full_like(time, 1e-6 * vddo_ua),
              "ibias": np.full_like(time, 0.004),
              "refclk": VDD * (np.sin(2 * np.pi * FREF * time) > 0)}
    for name, peak in zip(("lo000", "lo120", "lo240"), output_peak):
        record[name] = peak * np.exp(-((time - 500e-9) / 1e-9) ** 2)
    return record


def test_known_currents():
    figures = measure_powerdown(powered_down(), stimulus())
    assert figures["current_ua"] == pytest.approx(0.4, rel=1e-3)
    assert figures["current_input_on_ua"] == pytest.approx(0.9, rel=2e-3)
    assert figures["current_vdd_ua"] == pytest.approx(0.3, rel=1e-3)
    assert figures["current_vddo_ua"] == pytest.approx(0.1, rel=1e-3)
    assert figures["ibias_pin_v"] == pytest.approx(0.004)


def test_each_output_keeps_its_own_highest_level():
    figures = measure_powerdown(powered_down(output_peak=(0.05, 0.01, 0.02)), stimulus())
    assert figures["lo000_max_v"] == pytest.approx(0.05, rel=0.02)
    assert figures["lo120_max_v"] == pytest.approx(0.01, rel=0.02)
    assert figures["lo240_max_v"] == pytest.approx(0.02, rel=0.02)
    figures = measure_powerdown(powered_down(output_peak=(0.01, 0.05, 0.02)), stimulus())
    assert figures["lo000_max_v"] == pytest.approx(0.01, rel=0.02)
    assert figures["lo120_max_v"] == pytest.approx(0.05, rel=0.02)


def test_a_current_still_drifting_fails():
    with pytest.raises(MeasurementError, match="input off has not settled"):
        measure_powerdown(powered_down(drift_ua=1.0), stimulus())


def test_a_stopped_refclk_fails():
    record = powered_down()
    record["refclk"] = np.zeros_like(record["time"])
    with pytest.raises(MeasurementError, match="refclk rises 0 times"):
        measure_powerdown(record, stimulus())


def test_a_window_past_the_record_fails():
    settings = stimulus()
    settings["on_to"] = 1e-6
    with pytest.raises(MeasurementError, match="lies outside the record"):
        measure_powerdown(powered_down(), settings)


def test_a_missing_window_fails():
    settings = stimulus()
    del settings["on_from"]
    with pytest.raises(MeasurementError, match="no on_from setting"):
        measure_powerdown(powered_down(), settings)


def test_the_command_prints_the_figures(tmp_path, capsys):
    records.write_record(tmp_path / "powerdown.txt", powered_down())
    records.write_stimulus(tmp_path / "stimulus.txt", stimulus())
    assert powerdown.main(["--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["current_ua"]) == pytest.approx(0.4, rel=1e-3)


def test_a_garbled_record_fails(tmp_path, capsys):
    (tmp_path / "powerdown.txt").write_text((CASES / "powerdown_garbled.txt").read_text())
    records.write_stimulus(tmp_path / "stimulus.txt", stimulus())
    assert powerdown.main(["--dir", str(tmp_path)]) == 1
    assert "ivddo value 'x.x' is not a number" in capsys.readouterr().err


def test_a_missing_record_fails(tmp_path, capsys):
    records.write_stimulus(tmp_path / "stimulus.txt", stimulus())
    assert powerdown.main(["--dir", str(tmp_path)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_the_garbled_case_has_every_column():
    with pytest.raises(MeasurementError, match="not a number"):
        read_record(CASES / "powerdown_garbled.txt", powerdown.COLUMNS)


# The deck

def test_the_deck_sets_no_parameter_that_signoff_sets():
    deck = (Path(__file__).parent.parent / "benches" / "powerdown.sp").read_text()
    includes = re.findall(r"^\.include\s+\$ROOT/(\S+)", deck, re.M)
    assert includes.index("benches/defaults.spice") < includes.index("benches/fixture.spice")
    names = set()
    for line in deck.splitlines():
        if line.lower().startswith(".param "):
            body = re.sub(r"\{[^}]*\}", "{}", line.split(None, 1)[1])
            names |= {name.lower() for name in re.findall(r"(\w+)\s*=", body)}
    assert names.isdisjoint({"vdd", "vddo", "temp", "code", "amplitude", "fin", "phase", "fref"})
    assert {"ten", "generator"} <= names
