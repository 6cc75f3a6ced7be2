"""Tables of the sweeps too long for CI, from the folders that make sweeps leaves."""

import argparse
import sys
from pathlib import Path

from restria.figures import CSV_HEADER, read_figures
from restria.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SWEEPS = ROOT / "build" / "signoff" / "restria_sweeps" / "spec"
CROSSINGS = ROOT / "build" / "signoff" / "restria_crossings_model" / "spec"
DOC = ROOT / "doc"
TYPICAL = "tt_1v80_27C"
COVERAGE_HEADER = ["corner", "coverage_low_ghz", "coverage_high_ghz", "gapless_4400_5100", "lock_range_pct", "run"]


def amplitude_points(folder, figure):
    """Figure of every amplitude run under folder, keyed by the amplitude at rfin in mV."""
    runs = sorted(Path(folder).glob(f"{TYPICAL}_amplitude_*"))
    if not runs:
        raise MeasurementError(f"{folder}: no amplitude runs")
    points = {}
    for run in runs:
        text = run.name.rsplit("_", 1)[1]
        try:
            source = float(text)
        except ValueError:
            raise MeasurementError(f"{run}: amplitude {text!r} is not a number") from None
        figures = read_figures(run / "command.log")
        if figure not in figures:
            raise MeasurementError(f"{run / 'command.log'}: no {figure}")

        # The source is open-circuit behind 50 ohm into 50 ohm, so rfin sees half of it.
        points[1e3 * source / 2] = figures[figure]
    return points


def coverage_rows(folder):
    """Coverage figures of the model at every corner under folder."""
    runs = sorted(path for path in Path(folder).iterdir() if path.is_dir())
    if not runs:
        raise MeasurementError(f"{folder}: no corners")
    rows = []
    for run in runs:
        figures = read_figures(run / "command.log")
        missing = [name for name in COVERAGE_HEADER[1:-1] if name not in figures]
        if missing:
            raise MeasurementError(f"{run / 'command.log'}: no {', '.join(missing)}")
        rows.append([run.name] + [figures[name] for name in COVERAGE_HEADER[1:-1]])
    return rows


def write_table(path, header, rows):
    lines = ["# made by python3 -m restria.sweeps", ",".join(header)]
    lines += [",".join(f"{value:.4g}" if isinstance(value, float) else str(value) for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m restria.sweeps",
                                     description="Write the lock range and coverage tables of make sweeps.")
    parser.add_argument("--run", required=True, help="run named in every row, e.g. 'make sweeps on 1a2b3c4'")
    parser.add_argument("--lockrange", type=Path, default=SWEEPS / "lockrange", help="transistor lock-range runs")
    parser.add_argument("--model", type=Path, default=SWEEPS / "model", help="model runs at the same amplitudes")
    parser.add_argument("--crossings", type=Path, nargs="+", default=[CROSSINGS],
                        help="model runs at the crossings, one or more spec folders")
    parser.add_argument("--out", type=Path, default=DOC)
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run must name the run")

    try:
        transistor = amplitude_points(args.lockrange, "range_pct")
        model = amplitude_points(args.model, "lock_range_pct")
        coverage = [row for folder in args.crossings for row in coverage_rows(folder / "model")]
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    rows = [[amplitude, "transistor", value, args.run] for amplitude, value in sorted(transistor.items())]
    rows += [[amplitude, "model", value, args.run] for amplitude, value in sorted(model.items())]
    write_table(args.out / "lock_range_amplitude.csv", CSV_HEADER, rows)
    write_table(args.out / "coverage_crossings.csv", COVERAGE_HEADER, [row + [args.run] for row in coverage])
    return 0


if __name__ == "__main__":
    sys.exit(main())
