import shutil
from pathlib import Path

import pytest

from restria import flow
from restria.simulate import SimulationError



FLOW = Path(__file__).parent / "cases" / "flow"


def test_figures_from_a_known_run():
    figures = flow.figures(FLOW)
    assert figures["route_drc_errors"] == 3
    assert figures["antenna_pins"] == 1
    assert figures["cells"] == 146
    assert figures["setup_slack_slow_ns"] == 1.25
    assert figures["hold_slack_fast_ns"] == -0.042
    assert figures["hold_violations_fast"] == 2
    assert figures["max_capacitance_violations_fast"] == 1
    assert figures["hold_slack_slow_ns"] == 0.31


def test_missing_corner_fails(tmp_path):
    shutil.copytree(FLOW, tmp_path / "run")
    (tmp_path / "run" / "timing_fast.log").unlink()
    with pytest.raises(SimulationError, match="timing_fast.log"):
        flow.figures(tmp_path / "run")


def test_missing_metric_fails(tmp_path):
    shutil.copytree(FLOW, tmp_path / "run")
    route = tmp_path / "run" / "logs" / flow.DESIGN / "5_2_route.json"
    route.write_text('{"detailedroute__antenna__violating__nets": 0}')
    with pytest.raises(SimulationError, match="drc_errors"):
        flow.figures(tmp_path / "run")


def test_garbled_timing_line_fails(tmp_path):
    shutil.copytree(FLOW, tmp_path / "run")
    log = tmp_path / "run" / "timing_slow.log"
    log.write_text(log.read_text().replace("hold_slack_ns = 0.3100", "hold_slack_ns = INF"))
    with pytest.raises(SimulationError, match="unreadable"):
        flow.figures(tmp_path / "run")


def test_truncated_timing_log_fails(tmp_path):
    shutil.copytree(FLOW, tmp_path / "run")
    log = tmp_path / "run" / "timing_slow.log"
    log.write_text("\n".join(log.read_text().splitlines()[:3]))
    with pytest.raises(SimulationError, match="lacks"):
        flow.figures(tmp_path / "run")
