"""Lock bench: the nearest code for each target input, its lock, phase and lock time."""

import math
import os

from restria.simulate import Testbench, report, run_command

TARGETS_GHZ = (4.4, 4.725, 5.1)
TRIES = 3
START_PHASES = (0.0, math.pi / 2, math.pi, 3 * math.pi / 2)


def nearest_codes(table, target, tries=TRIES):
    """Codes ordered by how far their free-running 3 f0 lies from the target."""
    return sorted(table, key=lambda code: (abs(table[code][0] - target), code))[:tries]


def largest_step_pct(table):
    """Largest change of 3 f0 between neighbouring codes, in percent of their mean."""
    steps = []
    for code in sorted(table)[:-1]:
        low, high = table[code][0], table[code + 1][0]
        steps.append(200 * abs(high - low) / (high + low))
    return max(steps)


def main():
    bench = Testbench()
    table = bench.free_running(range(16))
    figures = {f"code{code:02d}_three_f0_ghz": table[code][0] for code in sorted(table)}
    figures["largest_step_pct"] = largest_step_pct(table)
    figures["feed_vsd_code15_v"] = float(os.environ["SIGNOFF_VDD"]) - table[15][1]

    chosen = {}
    for target in TARGETS_GHZ:
        key = f"{round(target * 1000):d}"
        figures[f"locked_{key}"] = 0
        for code in nearest_codes(table, target):
            result = bench.trial(f"lock{key}_code{code:02d}", code, target * 1e9)
            if result["locked"]:
                figures[f"locked_{key}"] = 1
                figures[f"code_{key}"] = code
                chosen[key] = (code, result)
                break

    # lock time and spacing at 4.725 GHz, worst of four start phases
    if "4725" in chosen:
        code, first = chosen["4725"]
        runs = [first] + [bench.trial(f"phase{index}", code, 4.725e9, phase)
                          for index, phase in enumerate(START_PHASES[1:], start=1)]
        locked = [run for run in runs if run["locked"]]
        figures["unlocked_start_phases"] = len(runs) - len(locked)
        figures["phase_error_deg"] = max(run["phase_error_deg"] for run in locked)

        # An unlocked start phase has no lock time, so the figure is left out and its row fails.
        if len(locked) == len(runs):
            figures["lock_cycles"] = max(run["lock_cycles"] for run in runs)
    figures["ngspice_runs"] = bench.count
    report(figures)


if __name__ == "__main__":
    run_command(main)
