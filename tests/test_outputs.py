"""Tests of the outputs' duty cycle and rise time on synthetic records."""

import numpy as np
import pytest

import records
from restria.measure import measure_divide, output_shape, worst_duty
from restria.waveform import MeasurementError


def test_known_duty_and_rise():
    # A linear edge of width w rises from 10% to 90% in 0.8 w. Swapping the edges
    # would give 60% and 64 ps here.
    figures = measure_divide(*records.divider(duties=(0.4, 0.4, 0.4), edges=30e-12, fall_edges=80e-12))
    assert figures["duty_worst_pct"] == pytest.approx(40, abs=0.05)
    assert figures["rise_worst_ps"] == pytest.approx(24, abs=0.5)


def test_square_outputs():
    figures = measure_divide(*records.divider())
    assert figures["duty_worst_pct"] == pytest.approx(50, abs=0.05)
    assert figures["rise_worst_ps"] == pytest.approx(32, abs=0.5)


# Worst of the three

@pytest.mark.parametrize("duties, expected", [
    ((0.46, 0.52, 0.50), 46),
    ((0.50, 0.52, 0.46), 46),
    ((0.535, 0.485, 0.50), 53.5),
    ((0.50, 0.485, 0.535), 53.5),
])
def test_worst_duty(duties, expected):
    figures = measure_divide(*records.divider(duties=duties))
    assert figures["duty_worst_pct"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("edges", [(30e-12, 55e-12, 40e-12), (40e-12, 55e-12, 30e-12), (55e-12, 30e-12, 40e-12)])
def test_worst_rise(edges):
    figures = measure_divide(*records.divider(edges=edges))
    assert figures["rise_worst_ps"] == pytest.approx(44, abs=0.5)


@pytest.mark.parametrize("duties", [(47, 53, 50), (53, 47, 50), (50, 47, 53 + 1e-9)])
def test_tied_duty(duties):
    assert worst_duty(duties) == pytest.approx(53, abs=1e-6)


def test_unlocked_has_no_shape():
    figures = measure_divide(*records.divider(ratio=2))
    assert "duty_worst_pct" not in figures
    assert "rise_worst_ps" not in figures


# Bad records

def test_missing_output():
    record, stimulus = records.divider()
    del record["lo240"]
    with pytest.raises(MeasurementError, match="no lo240 column"):
        measure_divide(record, stimulus)


@pytest.mark.parametrize("low, problem", [
    (0.1, "lo120 does not rise above 90% of vddo"),
    (0.8, "lo120 does not fall below 10% of vddo"),
])
def test_short_swing(low, problem):
    record, stimulus = records.divider()
    record["lo120"] = low + record["lo120"] / 2
    with pytest.raises(MeasurementError, match=problem):
        measure_divide(record, stimulus)


def test_not_finite():
    record, stimulus = records.divider()
    record["lo000"][-100] = np.nan
    with pytest.raises(MeasurementError, match="lo000 is not finite"):
        measure_divide(record, stimulus)


def test_few_cycles():
    record, _ = records.divider()
    short = record["time"] < 10e-9
    with pytest.raises(MeasurementError, match="^only 15 lo000 cycles .* 20 are needed$"):
        output_shape(record["time"][short], record["lo000"][short], records.VDDO, name="lo000")
