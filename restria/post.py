"""Print the figures of a divider bench from its waveform record."""

import argparse
import os
import sys

import numpy as np

from restria.measure import OUTPUTS, RING_NODES, measure_divide, measure_free, measure_ring, measure_startup
from restria.waveform import MeasurementError, Record, read_record, read_stimulus

REQUIRED = {"divide": OUTPUTS + RING_NODES, "free": OUTPUTS, "startup": OUTPUTS, "ring": RING_NODES}
OPTIONAL = {"divide": ("rail",), "free": (), "startup": ("pgate",), "ring": ("rail",)}


def format_value(value):
    if isinstance(value, (bool, int, np.integer)):
        return str(int(value))
    return f"{float(value):.6g}"


def from_enable(record, stimulus):
    """The record from en rising on, with its time counted from the rise."""
    if "t_en" not in stimulus:
        raise MeasurementError(f"{getattr(stimulus, 'path', 'the stimulus')}: no t_en setting (when en rises)")
    rise = float(stimulus["t_en"])
    time = np.asarray(record["time"], dtype=float)
    if not 0 <= rise < time[-1]:
        raise MeasurementError(f"en rises at {rise * 1e9:g} ns, outside the record (0 to {time[-1] * 1e9:g} ns)")

    kept = time >= rise
    columns = {name: np.asarray(column)[kept] for name, column in record.items()}
    shifted = Record(getattr(record, "path", "the record"), columns)
    shifted["time"] = time[kept] - rise
    return shifted


def _figures(kind, record_path, stimulus_path, cycles):
    record = read_record(record_path, ("time",) + REQUIRED[kind], OPTIONAL[kind])
    if kind == "ring":
        return measure_ring(record)
    stimulus = read_stimulus(stimulus_path)
    if kind == "divide":
        return measure_divide(record, stimulus)
    if kind == "free":
        return measure_free(record, stimulus, cycles)
    return measure_startup(from_enable(record, stimulus), stimulus)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m restria.post",
        description="Print the figures of a divider bench, one name = value a line.")
    parser.add_argument("kind", choices=("divide", "free", "startup", "ring"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding the record and stimulus.txt (default $SIGNOFF_DIR)")
    parser.add_argument("--record", help="record file name in DIR (default KIND.txt)")
    parser.add_argument("--prefix", default="", help="text put in front of every figure name")
    parser.add_argument("--cycles", type=int, default=20,
                        help="output cycles averaged for the free-running frequency (free only)")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no --dir given and SIGNOFF_DIR is not set")
    if args.cycles < 1:
        parser.error("--cycles must be at least 1")

    record_path = os.path.join(args.dir, args.record or f"{args.kind}.txt")
    stimulus_path = os.path.join(args.dir, "stimulus.txt")
    try:
        figures = _figures(args.kind, record_path, stimulus_path, args.cycles)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{args.prefix}{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
