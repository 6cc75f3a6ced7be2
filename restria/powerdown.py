"""Print the power-down figures from the power-down bench's record."""

import argparse
import os
import sys

import numpy as np

from restria.measure import OUTPUTS
from restria.waveform import MeasurementError, read_record, read_stimulus

COLUMNS = ("time", "ivdd", "ivddo", "ibias", "refclk") + OUTPUTS
WINDOWS = {"off": ("off_from", "off_to"), "on": ("on_from", "on_to")}
# The two halves of a window must agree to this share of the current, or to SETTLE_FLOOR,
# whichever is larger, so that a node still charging cannot pass as a settled current.
SETTLE_SHARE = 0.1
SETTLE_FLOOR = 20e-9
FEWEST_POINTS = 20
FEWEST_CLOCK_EDGES = 3


def window_mean(time, values, start, stop, name="the signal"):
    """Time-weighted mean of values from start to stop."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"the window {start * 1e9:g} to {stop * 1e9:g} ns for {name} lies outside "
                               f"the record ({time[0] * 1e9:g} to {time[-1] * 1e9:g} ns)")
    inside = (time > start) & (time < stop)
    if inside.sum() < FEWEST_POINTS:
        raise MeasurementError(f"{name} has {inside.sum()} points from {start * 1e9:g} to {stop * 1e9:g} ns, "
                               f"fewer than {FEWEST_POINTS}")

    points = np.concatenate([[start], time[inside], [stop]])
    levels = np.interp(points, time, values)
    return float(np.sum(0.5 * (levels[1:] + levels[:-1]) * np.diff(points)) / (stop - start))


def settled_mean(time, current, start, stop, name):
    """Mean current over a window whose two halves agree."""
    middle = (start + stop) / 2
    first = window_mean(time, current, start, middle, name)
    second = window_mean(time, current, middle, stop, name)
    if abs(second - first) > max(SETTLE_SHARE * max(abs(first), abs(second)), SETTLE_FLOOR):
        raise MeasurementError(f"{name} has not settled: {first * 1e6:.4g} uA over the first half of its window "
                               f"and {second * 1e6:.4g} uA over the second")
    return (first + second) / 2


def clock_edges(time, clock, level, start, stop):
    """Number of rising crossings of level from start to stop."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    inside = (time >= start) & (time <= stop)
    above = clock[inside] > level
    return int(np.count_nonzero(above[1:] & ~above[:-1]))


def measure_powerdown(record, stimulus):
    """Supply current with the input off and on, output levels and the pin's voltage."""
    source = getattr(stimulus, "path", "the stimulus")
    settings = {}
    for key in ("vdd",) + sum(WINDOWS.values(), ()):
        if key not in stimulus:
            raise MeasurementError(f"{source}: no {key} setting")
        settings[key] = float(stimulus[key])
    if not settings["vdd"] > 0:
        raise MeasurementError(f"{source}: vdd = {settings['vdd']:g} must be positive")

    time = np.asarray(record["time"], dtype=float)
    drawn = np.asarray(record["ivdd"], dtype=float) + np.asarray(record["ivddo"], dtype=float)
    off = WINDOWS["off"]
    start, stop = settings[off[0]], settings[off[1]]
    edges = clock_edges(time, record["refclk"], settings["vdd"] / 2, start, stop)
    if edges < FEWEST_CLOCK_EDGES:
        raise MeasurementError(f"refclk rises {edges} times in the window, fewer than {FEWEST_CLOCK_EDGES}")

    figures = {}
    for label, name in (("off", "current_ua"), ("on", "current_input_on_ua")):
        begin, end = (settings[key] for key in WINDOWS[label])
        figures[name] = 1e6 * settled_mean(time, drawn, begin, end, f"the supply current with the input {label}")
    figures["current_vdd_ua"] = 1e6 * window_mean(time, record["ivdd"], start, stop, "the vdd current")
    figures["current_vddo_ua"] = 1e6 * window_mean(time, record["ivddo"], start, stop, "the vddo current")

    # outputs over both windows
    span = (time >= start) & (time <= settings[WINDOWS["on"][1]])
    for name in OUTPUTS:
        figures[f"{name}_max_v"] = float(np.max(np.asarray(record[name], dtype=float)[span]))
    figures["ibias_pin_v"] = window_mean(time, record["ibias"], start, stop, "the ibias pin")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m restria.powerdown",
                                     description="Print the power-down figures, one name = value a line.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding powerdown.txt and stimulus.txt (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no --dir given and SIGNOFF_DIR is not set")

    try:
        record = read_record(os.path.join(args.dir, "powerdown.txt"), COLUMNS)
        stimulus = read_stimulus(os.path.join(args.dir, "stimulus.txt"))
        figures = measure_powerdown(record, stimulus)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
