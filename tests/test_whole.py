import numpy as np
import pytest

from restria import whole
from restria.simulate import SimulationError
from restria.waveform import MeasurementError, Record, Stimulus

from records import FIN, trapezoid

VDD = 1.8


def search_record(codes, locked_at, cycles=200, ratio=3, step=2e-12, offsets=(0, 120, 240)):
    """Outputs at FIN / ratio from the start, code bits stepping through codes, locked rising at locked_at."""
    period = ratio / FIN
    time = np.arange(0, cycles * period, step)
    columns = {"time": time}
    for name, offset in zip(("lo000", "lo120", "lo240"), offsets):
        rises = np.arange(cycles) * period + 50e-12 + offset / 360 * period
        columns[name] = trapezoid(time, rises, rises + period / 2, 30e-12)
    word = np.zeros(len(time), dtype=int)
    for start, code in codes:
        word[time >= start] = code
    for bit in range(4):
        columns[f"code{bit}"] = VDD * ((word >> bit) & 1)
    columns["locked"] = VDD * (time >= locked_at)
    return Record("search.txt", columns), Stimulus("stimulus.txt", {"fin": FIN, "vdd": VDD, "vddo": VDD})


def test_a_search_that_locks():
    record, stimulus = search_record([(0, 0), (20e-9, 8), (40e-9, 9), (60e-9, 7)], locked_at=100e-9)
    figures = whole.measure_search(record, stimulus)
    assert figures["code"] == 7
    assert figures["code_changes"] == 3
    assert figures["locked"] == 1 and figures["divided"] == 1
    assert figures["ratio"] == pytest.approx(3, abs=1e-3)
    assert figures["phase_error_deg"] < 0.1
    assert figures["locked_rise_ns"] == pytest.approx(100, abs=0.01)


def test_a_divide_by_two_is_not_divided():
    record, stimulus = search_record([(0, 0), (20e-9, 8)], locked_at=100e-9, ratio=2)
    figures = whole.measure_search(record, stimulus)
    assert figures["divided"] == 0 and "phase_error_deg" not in figures


def test_skewed_outputs_read_their_error():
    record, stimulus = search_record([(0, 0), (20e-9, 8)], locked_at=100e-9, offsets=(0, 125, 240))
    figures = whole.measure_search(record, stimulus)
    assert figures["phase_error_deg"] == pytest.approx(5, abs=0.1)


def test_no_locked_rise_reads_unlocked():
    record, stimulus = search_record([(0, 0), (20e-9, 8)], locked_at=1.0)
    assert whole.measure_search(record, stimulus)["locked"] == 0


def test_a_glitch_between_codes_is_not_a_step():
    time = np.arange(0, 10e-9, 1e-12)
    word = np.where(time < 4e-9, 7, 8)
    word[(time >= 4e-9) & (time < 4.05e-9)] = 15
    assert whole.code_steps(time, word) == [(0.0, 7), (pytest.approx(4.05e-9), 8)]


def test_too_few_cycles_at_the_held_code_fail():
    record, stimulus = search_record([(0, 0), (20e-9, 8), (110e-9, 9)], locked_at=100e-9)
    with pytest.raises(MeasurementError, match="lo000 cycles at the held code 9"):
        whole.measure_search(record, stimulus)


def test_missing_setting_fails():
    record, stimulus = search_record([(0, 8)], locked_at=100e-9)
    del stimulus["vdd"]
    with pytest.raises(MeasurementError, match="no vdd"):
        whole.measure_search(record, stimulus)


def test_fixture_loses_exactly_its_code_sources():
    text = "vsupply vdd 0 1.8\nvcode0 code0 0 0\nvcode1 code1 0 0\nvcode2 code2 0 0\nvcode3 code3 0 0\nxdut vdd restria\n"
    kept = whole.fixture_without_codes(text)
    assert "vcode" not in kept and "xdut" in kept and "vsupply" in kept
    with pytest.raises(SimulationError, match="3 code sources"):
        whole.fixture_without_codes(text.replace("vcode3 code3 0 0\n", ""))


def test_wrapper_target_matches_the_bench_refclk():
    text = (whole.ROOT / "rtl" / "restria_search_cosim.sv").read_text()
    window = int(text.split("localparam int WINDOW = ")[1].split(";")[0])
    target = int(text.split("localparam int TARGET = ")[1].split(";")[0])
    assert target == round(4.725e9 / 24 * window / whole.REFCLK_HZ)
