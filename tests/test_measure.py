"""Tests of the divider measurements on synthetic records."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

import records
from restria import post
from restria.measure import measure_divide, measure_free, measure_startup, worst_spacing
from restria.waveform import MeasurementError, read_record, read_stimulus

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
COLUMNS = ("time", "lo000", "lo120", "lo240")


# Phase spacing

def test_exact_spacing():
    figures = measure_divide(*records.divider(ripple_mv=10))
    for name in ("spacing_a_deg", "spacing_b_deg", "spacing_c_deg"):
        assert figures[name] == pytest.approx(120, abs=0.05)
    assert figures["phase_error_deg"] < 0.05
    assert figures["rail_ripple_mv"] == pytest.approx(10, abs=0.1)


def test_late_lo120():
    figures = measure_divide(*records.divider(offsets=(0, 123, 240)))
    assert figures["spacing_a_deg"] == pytest.approx(123, abs=0.05)
    assert figures["spacing_b_deg"] == pytest.approx(117, abs=0.05)
    assert figures["spacing_c_deg"] == pytest.approx(120, abs=0.05)
    assert figures["phase_error_deg"] == pytest.approx(3, abs=0.05)
    assert figures["spacing_error_deg"] == pytest.approx(3, abs=0.05)


def test_rising_edges_only():
    # Falling edges would give spacings of 50, 259 and 51 degrees here.
    figures = measure_divide(*records.divider(offsets=(0, 122, 237), duties=(0.5, 0.3, 0.7)))
    assert figures["spacing_a_deg"] == pytest.approx(122, abs=0.05)
    assert figures["spacing_b_deg"] == pytest.approx(115, abs=0.05)
    assert figures["spacing_c_deg"] == pytest.approx(123, abs=0.05)
    assert figures["spacing_error_deg"] == pytest.approx(-5, abs=0.05)


def test_swapped_outputs():
    figures = measure_divide(*records.divider(offsets=(0, 240, 120)))
    assert figures["spacing_a_deg"] == pytest.approx(240, abs=0.05)
    assert figures["phase_error_deg"] == pytest.approx(120, abs=0.05)


SPACINGS = [(124.0, 118.5, 117.5), (116.0, 121.5, 122.5)]
ORDERS = [(0, 1, 2), (1, 2, 0), (2, 0, 1), (2, 1, 0), (1, 0, 2), (0, 2, 1)]


def skewed(values, order):
    """Offsets that give the spacings in the given order, and the signed worst of them."""
    spacing_a, spacing_b, _ = (values[index] for index in order)
    return (0, spacing_a, spacing_a + spacing_b), max(values, key=lambda value: abs(value - 120)) - 120


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("values", SPACINGS)
def test_worst_spacing(values, order):
    offsets, expected = skewed(values, order)
    figures = measure_divide(*records.divider(offsets=offsets))
    assert figures["phase_error_deg"] == pytest.approx(abs(expected), abs=0.05)
    assert figures["spacing_error_deg"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("values", [(123, 117, 120), (117, 123, 120), (120, 117 - 1e-9, 123)])
def test_tied_spacing(values):
    assert worst_spacing(values) == pytest.approx((3, 3), abs=1e-6)


# Ring nodes

def test_ring_spacing():
    # Each node swings between its own levels with 150 ps edges, so a crossing at
    # vddo / 2 or on falling edges would move the answer by tens of degrees.
    figures = measure_divide(*records.divider(ring=(0, 122.5, 239), ring_duties=(0.5, 0.3, 0.7)))
    assert figures["ring_spacing_error_deg"] == pytest.approx(-3.5, abs=0.05)
    assert figures["spacing_error_deg"] == pytest.approx(0, abs=0.05)


def test_ring_levels_from_the_window():
    # A start-up overshoot on n1 must not move its mid-level in the locked window.
    record, stimulus = records.divider(ring=(0, 122.5, 239))
    record["n1"] = record["n1"] + 0.5 * (record["time"] < 10e-9)
    figures = measure_divide(record, stimulus)
    assert figures["ring_spacing_error_deg"] == pytest.approx(-3.5, abs=0.05)


def test_ring_spacing_apart_from_outputs():
    figures = measure_divide(*records.divider(offsets=(0, 121, 238), ring=(0, 120, 240)))
    assert figures["ring_spacing_error_deg"] == pytest.approx(0, abs=0.05)
    assert figures["spacing_error_deg"] == pytest.approx(-3, abs=0.05)


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("values", SPACINGS)
def test_worst_ring_spacing(values, order):
    offsets, expected = skewed(values, order)
    figures = measure_divide(*records.divider(ring=offsets))
    assert figures["ring_spacing_error_deg"] == pytest.approx(expected, abs=0.05)


def test_no_ring_nodes():
    assert "ring_spacing_error_deg" not in measure_divide(*records.divider())


def test_missing_ring_node():
    record, stimulus = records.divider(ring=(0, 120, 240))
    del record["n2"]
    with pytest.raises(MeasurementError, match="no n2 column"):
        measure_divide(record, stimulus)


def test_flat_ring_node():
    record, stimulus = records.divider(ring=(0, 120, 240))
    record["n3"] = record["n3"] * 0 + 0.7
    with pytest.raises(MeasurementError, match="ring node n3 does not swing"):
        measure_divide(record, stimulus)


# Lock

def test_divide_by_three_locks():
    figures = measure_divide(*records.divider())
    assert figures["locked"] == 1
    assert figures["ratio"] == pytest.approx(3, abs=0.001)
    assert figures["free_cycles"] == 31
    assert figures["free_three_f0_ghz"] == pytest.approx(3 * records.F0 / 1e9, rel=1e-3)


def test_free_running_frequency_is_read_before_the_input():
    figures = measure_divide(*records.divider(ratio=2))
    assert figures["free_three_f0_ghz"] == pytest.approx(3 * records.F0 / 1e9, rel=1e-3)


def test_divide_by_two_is_not_locked():
    figures = measure_divide(*records.divider(ratio=2))
    assert figures["locked"] == 0
    assert figures["ratio"] == pytest.approx(2, abs=0.001)
    assert "lock_cycles" not in figures
    assert "phase_error_deg" not in figures


def test_period_jitter_stays_locked():
    # Periods 0.5% off either way keep the phase within 1.8 degrees.
    figures = measure_divide(*records.divider(wobble=0.005))
    assert figures["locked"] == 1
    assert figures["ratio"] == pytest.approx(3, abs=0.001)


def test_uneven_periods_are_not_locked():
    # Periods 1.5% off either way also keep the mean, but not single periods.
    figures = measure_divide(*records.divider(wobble=0.015))
    assert figures["locked"] == 0
    assert figures["ratio"] == pytest.approx(3, abs=0.001)


def test_lock_time():
    # 60 exp(-(k - 1) / 8) first falls below 3 degrees at cycle 25.
    figures = measure_divide(*records.divider(settle_deg=60, settle_cycles=8, cycles=150))
    assert figures["lock_cycles"] == pytest.approx(25, abs=1)


def test_in_phase():
    with pytest.raises(MeasurementError, match=r"the outputs toggle in phase .*balance point"):
        measure_divide(*records.divider(offsets=(0, 0, 0)))


def test_few_free_cycles():
    with pytest.raises(MeasurementError,
                       match=r"^only 12 free-running output cycles before the input; 20 are needed$"):
        measure_divide(*records.divider(t_on=8e-9))


def test_free_running():
    figures = measure_free(*records.divider())
    assert figures["f0_ghz"] == pytest.approx(records.F0 / 1e9, rel=1e-6)
    assert figures["three_f0_ghz"] == pytest.approx(3 * records.F0 / 1e9, rel=1e-6)


# Start-up

def test_startup():
    figures = measure_startup(*records.ring_startup())
    assert figures["started"] == 1
    assert figures["start_ns"] == pytest.approx(100, abs=1)
    assert figures["pgate_settle_ns"] == pytest.approx(103.86, abs=0.1)


def test_half_swing_does_not_start():
    figures = measure_startup(*records.ring_startup(swing_before=0.5, swing_after=0.5))
    assert figures["started"] == 0
    assert "start_ns" not in figures


# Files

@pytest.mark.parametrize("name, problem", [
    ("absent.txt", "no such file"),
    ("no_lo240.txt", "no column lo240"),
    ("garbled.txt", r"line 4: lo120 value 'x.xx00000000e\+00' is not a number"),
    ("ragged.txt", "line 3: 3 values under a header of 4 names"),
    ("empty.txt", "empty record"),
])
def test_bad_record(name, problem):
    with pytest.raises(MeasurementError, match=f"{name}.*{problem}"):
        read_record(CASES / name, COLUMNS)


def test_missing_stimulus_key():
    record, _ = records.divider()
    with pytest.raises(MeasurementError, match="stimulus_no_fin.txt: no fin setting"):
        measure_divide(record, read_stimulus(CASES / "stimulus_no_fin.txt"))


def test_garbled_stimulus():
    with pytest.raises(MeasurementError, match="stimulus_garbled.txt line 1: fin = 4.725 GHz is not a number"):
        read_stimulus(CASES / "stimulus_garbled.txt")


# Command line

def test_command_line(tmp_path):
    record, stimulus = records.divider(ring=(0, 121, 240))
    records.write_record(tmp_path / "divide.txt", record)
    records.write_stimulus(tmp_path / "stimulus.txt", stimulus)

    run = subprocess.run([sys.executable, "-m", "restria.post", "divide", "--dir", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert figures["locked"] == "1"
    assert float(figures["ratio"]) == pytest.approx(3, abs=0.001)
    assert float(figures["phase_error_deg"]) < 0.05
    assert float(figures["ring_spacing_error_deg"]) == pytest.approx(1, abs=0.05)

    run = subprocess.run([sys.executable, "-m", "restria.post", "divide", "--dir", str(tmp_path),
                          "--record", str(CASES / "garbled.txt")],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr.startswith("error: ") and "garbled.txt" in run.stderr


@pytest.mark.parametrize("name, problem", [
    ("no_n2.txt", "no column n2"),
    ("ring_garbled.txt", "line 3: n3 value is not finite"),
])
def test_command_line_bad_ring(tmp_path, capsys, name, problem):
    records.write_stimulus(tmp_path / "stimulus.txt", records.divider()[1])
    assert post.main(["divide", "--dir", str(tmp_path), "--record", str(CASES / name)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert re.search(f"{name}.*{problem}", output.err)


def test_command_line_prefix(tmp_path, monkeypatch, capsys):
    record, stimulus = records.divider()
    records.write_record(tmp_path / "free.txt", record)
    records.write_stimulus(tmp_path / "stimulus.txt", stimulus)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert post.main(["free", "--prefix", "code0_"]) == 0
    assert capsys.readouterr().out.splitlines() == ["code0_f0_ghz = 1.55", "code0_three_f0_ghz = 4.65"]
