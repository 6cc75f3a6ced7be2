"""restria_search through the stock OpenROAD flow, as a command bench."""
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from restria.simulate import SimulationError, report, run_command

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
DESIGN = Path("sky130hd") / "restria_search" / "base"

# flow metrics and their figure names
ROUTE_METRICS = {
    "detailedroute__route__drc_errors": "route_drc_errors",
    "detailedroute__antenna__violating__nets": "antenna_nets",
    "detailedroute__antenna__violating__pins": "antenna_pins",
}
FINISH_METRICS = {
    "finish__design__instance__area__stdcell": "area_um2",
    "finish__design__instance__count__stdcell": "cells",
    "finish__design__die__area": "die_area_um2",
}
TIMING_FIGURES = ("setup_slack_ns", "hold_slack_ns", "setup_violations", "hold_violations",
                  "max_slew_violations", "max_capacitance_violations")
TIMING_LINE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")


def metrics(path, names):
    """The named metrics of one flow step's JSON, under their figure names."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SimulationError(f"cannot read flow metrics {path}: {error}") from None
    missing = [name for name in names if name not in data]
    if missing:
        raise SimulationError(f"{path} lacks {', '.join(missing)}")
    return {figure: float(data[name]) for name, figure in names.items()}


def timing(path, corner):
    """Slack and violation figures that flow/timing.tcl printed for one corner."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from None
    found = {}
    for line in text.splitlines():
        if line.startswith(TIMING_FIGURES):
            match = TIMING_LINE.match(line.strip())
            if not match:
                raise SimulationError(f"{path}: unreadable line {line!r}")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in TIMING_FIGURES if name not in found]
    if missing:
        raise SimulationError(f"{path} lacks {', '.join(missing)}")
    return {f"{name.removesuffix('_ns')}_{corner}" + ("_ns" if name.endswith("_ns") else ""): value
            for name, value in found.items()}


def figures(work):
    work = Path(work)
    logs = work / "logs" / DESIGN
    result = metrics(logs / "5_2_route.json", ROUTE_METRICS)
    result.update(metrics(logs / "6_report.json", FINISH_METRICS))
    for corner in CORNERS:
        result.update(timing(work / f"timing_{corner}.log", corner))
    return result


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "flow"))
    work = work / "flow" if "SIGNOFF_DIR" in os.environ else work
    done = subprocess.run(["bash", str(SCRIPT), str(work)], cwd=ROOT)
    if done.returncode != 0:
        raise SimulationError(f"flow/run.sh exited {done.returncode}; see {work}/flow.log")
    report(figures(work))


if __name__ == "__main__":
    run_command(main)
