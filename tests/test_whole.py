import numpy as np
import pytest

from restria import whole
from restria.simulate import SimulationError, deck_text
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


def wrapper_parameter(name):
    text = (whole.ROOT / "rtl" / "restria_search_cosim.sv").read_text()
    return int(text.split(f"localparam int {name} = ")[1].split(";")[0])


def test_wrapper_target_matches_the_bench_refclk():
    assert wrapper_parameter("TARGET") == round(4.725e9 / 24 * wrapper_parameter("WINDOW") / whole.REFCLK_HZ)


def test_the_waits_cover_start_up_and_settling():
    # pgate settles within 168 ns of en and the ring locks within 40 ns more (start-up and lock
    # benches), and the ring is within 1% of a new code's frequency 100 ns after the step (whole
    # run at ss_1v62_m40C)
    period = 1 / whole.REFCLK_HZ
    assert wrapper_parameter("START") * period > 168e-9 + 40e-9
    assert wrapper_parameter("SETTLE") * period > 100e-9


def whole_deck(tmp_path):
    text = deck_text("whole", whole.control_lines(VDD, 4e-6), tmp_path / "header.spice", tmp_path / "cells.spice",
                     saved=whole.SAVED)
    return text.split(".control")[1].splitlines()


def test_the_deck_keeps_only_the_eight_recorded_vectors(tmp_path):
    # reset forgets an earlier save, and the run then kept all 650 nodes (2.7 GB a microsecond)
    control = whole_deck(tmp_path)
    reset, tran = control.index("reset"), next(index for index, line in enumerate(control) if line.startswith("tran "))
    saves = [line for line in control[reset:tran] if line.startswith("save ")]
    assert saves and all(line.split()[1:] == [f"v({name})" for name in whole.RECORDED] for line in saves)
    assert len(whole.RECORDED) == 8


def test_the_run_keeps_the_transistor_benches_trtol(tmp_path):
    control = whole_deck(tmp_path)
    assert "set xtrtol=7" in control[:next(index for index, line in enumerate(control) if line.startswith("tran "))]


@pytest.mark.parametrize("text, value", [("300n", 300e-9), ("3e-7", 300e-9), ("1.5u", 1.5e-6), ("2US", 2e-6),
                                         ("4e-06", 4e-6), ("20ps", 20e-12), ("10meg", 10e6), ("2m", 2e-3)])
def test_a_stop_time_reads_as_spice_reads_it(text, value):
    assert whole.spice_number(text) == pytest.approx(value)


def test_a_stop_time_that_is_not_a_number_fails():
    with pytest.raises(SimulationError, match="not a number"):
        whole.spice_number("soon")

