"""Print the figures of a divider bench from its waveform record."""

import argparse
import os
import sys

import numpy as np

from restria.measure import OUTPUTS, RING_NODES, measure_divide, measure_free, measure_ring, measure_startup
from restria.waveform import MeasurementError, read_record, read_stimulus

REQUIRED = {"divide": OUTPUTS + RING_NODES, "free": OUTPUTS, "startup": OUTPUTS, "ring": RING_NODES}
OPTIONAL = {"divide": ("rail",), "free": (), "startup": ("pgate",), "ring": ("rail",)}


def format_value(value):
    if isinstance(value, (bool, int, np.integer)):
        return str(int(value))
    return f"{float(value):.6g}"


def _figures(kind, record_path, stimulus_path, cycles):
    record = read_record(record_path, ("time",) + REQUIRED[kind], OPTIONAL[kind])
    if kind == "ring":
        return measure_ring(record)
    stimulus = read_stimulus(stimulus_path)
    if kind == "divide":
        return measure_divide(record, stimulus)
    if kind == "free":
        return measure_free(record, stimulus, cycles)
    return measure_startup(record, stimulus)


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
