"""Tests of the search logic's command benches and case tables."""

from pathlib import Path

import pytest

from restria import logic
from restria.logic import LogicError

BENCH_OUTPUT = """# pass tt_1v80_27C_search_27C_nominal: code 8 locked in 15.09 us
failures = 0
listed_misses = 4
listed_passes = 0
cases = 43
search_time_us = 20.100
drop_time_us = 2.261
recovery_time_us = 19.306
timeout = 0
"""


# bench output

def test_bench_output_is_read():
    figures = logic.check_figures(logic.read_figures(BENCH_OUTPUT), logic.BENCHES["bench"][2])
    assert figures["failures"] == 0
    assert figures["listed_misses"] == 4
    assert figures["cases"] == 43
    assert figures["search_time_us"] == pytest.approx(20.1)


def test_bench_output_missing_a_figure():
    text = BENCH_OUTPUT.replace("failures = 0\n", "")
    with pytest.raises(LogicError, match="did not print failures"):
        logic.check_figures(logic.read_figures(text), logic.BENCHES["bench"][2])


@pytest.mark.parametrize("line", ["failures = x", "failures: 0", "failures = 1 2", "VCD info: dumping"])
def test_bench_output_garbled(line):
    with pytest.raises(LogicError, match="not a figure"):
        logic.read_figures(BENCH_OUTPUT + line + "\n")


def test_bench_output_twice_or_timed_out():
    with pytest.raises(LogicError, match="twice"):
        logic.read_figures(BENCH_OUTPUT + "cases = 31\n")
    with pytest.raises(LogicError, match="cycle limit"):
        logic.check_figures(logic.read_figures(BENCH_OUTPUT.replace("timeout = 0", "timeout = 1")),
                            logic.BENCHES["bench"][2])


# benches in Icarus

def test_reset_bench_runs(tmp_path):
    figures, _ = logic.run_bench("reset", tmp_path)
    assert figures["unknown_outputs"] == 0
    assert figures["checks"] > 100


def test_bench_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["bench"]) == 1


def test_bench_compile_error_fails(tmp_path, monkeypatch):
    (tmp_path / "rtl" / "tb").mkdir(parents=True)
    for source in logic.BENCHES["reset"][0]:
        (tmp_path / "rtl" / source).write_text("module broken(;\n")
    monkeypatch.setattr(logic, "RTL", tmp_path / "rtl")
    with pytest.raises(LogicError, match="iverilog failed"):
        logic.run_bench("reset", tmp_path / "run")


def test_bench_timeout_fails_before_missing_figures():
    with pytest.raises(LogicError, match="cycle limit"):
        logic.check_figures(logic.read_figures("timeout = 1\n"), logic.BENCHES["bench"][2])
