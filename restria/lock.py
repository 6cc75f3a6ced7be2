"""Lock bench: the nearest code for each target input with its lock, phase and lock time, or a held code's."""

import math
import os

from restria.measure import OUTPUTS
from restria.simulate import MeasurementError, Testbench, bench_code, report, run_command
from restria.waveform import read_record

TARGETS_GHZ = (4.4, 4.725, 5.1)
TOP_CODE = 15
HEADROOM_CYCLES = 40
TRIES = 3
START_PHASES = (0.0, math.pi / 2, math.pi, 3 * math.pi / 2)

# At the configuration's reltol of 1e-3 the phase error moved 0.025 deg at tt, past the
# step study's 0.02, so this bench keeps 1e-4.
RELTOL = 1e-4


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


def falling_codes(table):
    """Number of codes whose 3 f0 lies below that of the code before."""
    codes = sorted(table)
    return sum(1 for low, high in zip(codes, codes[1:]) if table[high][0] < table[low][0])


def feed_headroom(path, supply, fin, cycles=HEADROOM_CYCLES):
    """Smallest V_SD of the feed over the last output cycles of a run: supply less the rail's peak."""
    record = read_record(path, ("time", "rail"), OUTPUTS)
    time, rail = record["time"], record["rail"]
    window = time >= time[-1] - cycles * 3 / fin
    if window.sum() < 10:
        raise MeasurementError(f"{path}: too few points in the last {cycles} output cycles")
    return supply - float(rail[window].max())


def start_phase_trials(bench, code):
    """4.725 GHz trials of one code from the start phases after the first."""
    return [bench.trial(f"phase{index}", code, 4.725e9, phase) for index, phase in enumerate(START_PHASES[1:], start=1)]


def start_phase_figures(runs):
    """Unlocked start phases, worst phase error and worst lock time over the trials of one code."""
    locked = [run for run in runs if run["locked"]]
    figures = {"unlocked_start_phases": len(runs) - len(locked)}
    if locked:
        figures["phase_error_deg"] = max(run["phase_error_deg"] for run in locked)

    # An unlocked start phase has no lock time, so the figure is left out and its row fails.
    if len(locked) == len(runs):
        figures["lock_cycles"] = max(run["lock_cycles"] for run in runs)
    return figures


def held_code(bench, code):
    """Figures of the 4.725 GHz trials at a code given with --at code=N, with no search."""
    first = bench.trial(f"lock4725_code{code:02d}", code, 4.725e9)
    runs = [first] + start_phase_trials(bench, code)

    # The four trials share the run before the input, so the first one's free-running 3 f0 stands for all.
    figures = {"locked_4725": first["locked"], "code_4725": code, "free_three_f0_ghz": first["free_three_f0_ghz"]}
    figures.update(start_phase_figures(runs))
    figures["ngspice_runs"] = bench.count
    return figures


def main():
    bench = Testbench(reltol=RELTOL)
    if "SIGNOFF_CODE" in os.environ:
        report(held_code(bench, bench_code()))
        return

    table = bench.free_running(range(16))
    figures = {f"code{code:02d}_three_f0_ghz": table[code][0] for code in sorted(table)}
    figures["largest_step_pct"] = largest_step_pct(table)
    figures["falling_codes"] = falling_codes(table)
    supply = float(os.environ["SIGNOFF_VDD"])
    figures["feed_vsd_code15_v"] = supply - table[TOP_CODE][1]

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

    # feed headroom at the top code with the input on, at the ripple's peak
    name = f"lock5100_code{TOP_CODE:02d}"
    if not (bench.folder / f"{name}.txt").is_file():
        bench.trial(name, TOP_CODE, 5.1e9)
    figures["feed_vsd_code15_input_on_v"] = feed_headroom(bench.folder / f"{name}.txt", supply, 5.1e9)

    # lock time and spacing at 4.725 GHz, worst of four start phases
    if "4725" in chosen:
        code, first = chosen["4725"]
        figures.update(start_phase_figures([first] + start_phase_trials(bench, code)))
    figures["ngspice_runs"] = bench.count
    report(figures)


if __name__ == "__main__":
    run_command(main)
