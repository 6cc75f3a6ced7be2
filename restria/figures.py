"""Datasheet plots from a sign-off run folder."""

import argparse
import csv
import math
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from restria import model, plot
from restria.waveform import MeasurementError, read_text

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "build" / "signoff" / "restria" / "spec"
DOC = ROOT / "doc"
LOCK_RANGE_CSV = DOC / "lock_range_amplitude.csv"

CORNERS = ("tt_1v80_27C", "ss_1v62_m40C", "ff_1v98_85C")
TYPICAL = "tt_1v80_27C"
CODES = range(16)
BAND_GHZ = (4.4, 5.1)
SAMPLES = 30
EXTRACTED = "extracted cells, the prescaler schematic"
VIEWS = {"model": "model", "transistor": EXTRACTED}
CSV_HEADER = ["amplitude_mv", "view", "range_pct", "run"]

SIZE_INCHES = (5, 3.2)
DPI = 100
DIVIDE_DPI = 90
LIMIT_BYTES = 200_000


# sources

def read_figures(path):
    """Figures of one bench log, one name = value a line."""
    path = Path(path)
    text = read_text(path)
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        # a command bench's notes share its log with the figures
        if not line.strip() or line.startswith("note: "):
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or not name or " " in name:
            raise MeasurementError(f"{path}, line {number}: not a 'name = value' line: {line.strip()!r}")
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: {name} is not a number: {value!r}") from None
        if not math.isfinite(figures[name]):
            raise MeasurementError(f"{path}, line {number}: {name} is {value}")
    return figures


def read_tuning(path):
    """Free-running 3 f0 in GHz at every code, from the lock bench's log."""
    figures = read_figures(path)
    names = [f"code{code:02d}_three_f0_ghz" for code in CODES]
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return [figures[name] for name in names]


def read_spacings(spec, count=SAMPLES):
    """Signed phase spacing error in degrees of every mismatch sample at typical."""
    folder = Path(spec) / "divide"
    suffixes = [path.name.rsplit("_", 1)[1] for path in folder.glob(f"{TYPICAL}_sample_*")]
    found = [int(suffix) for suffix in suffixes if suffix.isdigit()]
    missing = sorted(set(range(1, count + 1)) - set(found))
    extra = sorted(set(found) - set(range(1, count + 1)))
    if missing:
        raise MeasurementError(f"{folder}: no sample {', '.join(map(str, missing))} of {count}")
    if extra:
        raise MeasurementError(f"{folder}: sample {', '.join(map(str, extra))} beyond the {count} expected")

    errors = []
    for sample in range(1, count + 1):
        path = folder / f"{TYPICAL}_sample_{sample}" / "post.log"
        figures = read_figures(path)
        if "spacing_error_deg" not in figures:
            raise MeasurementError(f"{path}: no spacing_error_deg")
        errors.append(figures["spacing_error_deg"])
    return np.array(errors)


def read_lock_range(path):
    """Rows of the lock range against amplitude table: (amplitude mV, view, range %, run)."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            # a leading comment names the table's generator
            text = [line for line in handle if not line.startswith("#")]
        reader = csv.reader(text)
        header = next(reader, None)
        lines = list(enumerate(reader, start=2))
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    if header is None or [name.strip() for name in header] != CSV_HEADER:
        raise MeasurementError(f"{path}: header must be {','.join(CSV_HEADER)}")
    rows = []
    for number, fields in lines:
        if not any(field.strip() for field in fields):
            continue
        if len(fields) != len(CSV_HEADER):
            raise MeasurementError(f"{path}, line {number}: {len(fields)} fields, not {len(CSV_HEADER)}")
        amplitude, view, range_pct, run = (field.strip() for field in fields)
        if view not in VIEWS:
            raise MeasurementError(f"{path}, line {number}: view {view!r} is neither model nor transistor")
        try:
            amplitude, range_pct = float(amplitude), float(range_pct)
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: amplitude or range is not a number") from None
        if not (math.isfinite(amplitude) and math.isfinite(range_pct)):
            raise MeasurementError(f"{path}, line {number}: amplitude or range is not finite")
        if not run:
            raise MeasurementError(f"{path}, line {number}: no run")
        rows.append((amplitude, view, range_pct, run))
    if not rows:
        raise MeasurementError(f"{path}: no rows")
    return rows


# plots

def caption(figure, text, height=0.07, fontsize=6.5):
    width = int(figure.get_figwidth() * 72 / (0.6 * fontsize))
    figure.tight_layout(rect=(0, height, 1, 1))
    figure.text(0.01, 0.015, textwrap.fill(text, width), fontsize=fontsize, color="0.3", va="bottom")


def save(figure, output, dpi=DPI):
    figure.savefig(output, dpi=dpi)
    plt.close(figure)
    if not output.is_file():
        raise MeasurementError(f"{output}: not written")
    size = output.stat().st_size
    if size >= LIMIT_BYTES:
        raise MeasurementError(f"{output}: {size} bytes, over the {LIMIT_BYTES} byte limit")
    print(f"{output} ({size // 1000} kB)")


def plot_tuning(tuning, run, output):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.axhspan(*BAND_GHZ, color="tab:green", alpha=0.15, label="4.4 to 5.1 GHz")
    for corner, values in tuning.items():
        axes.plot(list(CODES), values, marker="o", markersize=3, label=corner)
    axes.set_xlabel("tuning code")
    axes.set_ylabel("3 f0 (GHz)")
    axes.set_xticks(list(CODES))
    axes.tick_params(labelsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title("Free-running 3 f0 over the codes", fontsize=9)
    caption(figure, f"View: {EXTRACTED}. Run: {run}.")
    save(figure, output)


def plot_spacings(errors, run, output):
    sigma = float(np.std(errors, ddof=1))
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.hist(errors, bins=np.arange(math.floor(errors.min() * 2) / 2, errors.max() + 0.5, 0.25),
              color="tab:blue", edgecolor="white")
    axes.set_xlabel("signed phase spacing error (deg)")
    axes.set_ylabel("samples")
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.tick_params(labelsize=8)
    axes.grid(alpha=0.3, axis="y")
    axes.set_title(f"Phase spacing error, tt, {len(errors)} mismatch samples, sigma {sigma:.2f} deg", fontsize=9)
    caption(figure, f"View: {EXTRACTED}. Run: {run}.")
    save(figure, output)


def plot_lock_range(rows, output):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for view, marker, color, fill in (("model", "o", "tab:blue", "none"),
                                      ("transistor", "s", "tab:orange", "tab:orange")):
        points = [(amplitude, range_pct) for amplitude, name, range_pct, _ in rows if name == view]
        if points:
            amplitude, range_pct = zip(*sorted(points))
            axes.plot(amplitude, range_pct, linestyle="none", marker=marker, markersize=6, color=color,
                      markerfacecolor=fill, label=view)
    axes.set_xlim(0, 1.1 * max(row[0] for row in rows))
    axes.set_ylim(0, 1.15 * max(row[2] for row in rows))
    axes.set_xlabel("input amplitude at rfin (mV peak)")
    axes.set_ylabel("lock range (%)")
    axes.tick_params(labelsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title("Lock range at the nominal code against input amplitude, tt", fontsize=9)

    # Each row carries its own run, so the caption names those and not --run.
    views = [f"{view} ({VIEWS[view]})" if view != VIEWS[view] else view
             for view in VIEWS if any(row[1] == view for row in rows)]
    runs = list(dict.fromkeys(row[3] for row in rows))
    caption(figure, f"Views: {', '.join(views)}. Runs: {', '.join(runs)}.", height=0.09)
    save(figure, output)


def read_noise(path):
    """Phase-noise figures of the model bench at typical."""
    figures = read_figures(path)
    names = ("pn_free_dbc_1mhz", "lock_bandwidth_mhz", "pn_locked_dbc_1mhz")
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return figures


def plot_noise(figures, run, output):
    offsets = np.logspace(4, 9, 101)
    slope = 20 * np.log10(offsets / model.OFFSET)
    source = model.INPUT_PHASE_NOISE_DBC - slope
    free = figures["pn_free_dbc_1mhz"] - slope
    bandwidth = figures["lock_bandwidth_mhz"] * 1e6
    locked = [model.locked_phase_noise_dbc(offset, near, far, bandwidth)
              for offset, near, far in zip(offsets, source, free)]

    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.semilogx(offsets, source, color="0.5", linestyle="--", label="input (assumed, 4.725 GHz)")
    axes.semilogx(offsets, free, color="tab:red", linestyle=":", label="ring free-running")
    axes.semilogx(offsets, locked, color="tab:blue", label="locked output, 1.575 GHz")
    axes.axvline(bandwidth, color="0.7", linewidth=0.8)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.tick_params(labelsize=8)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"Phase noise, tt, lock bandwidth {bandwidth / 1e6:.0f} MHz", fontsize=9)
    caption(figure, f"View: model estimate (ring noise from .noise at the balance point, weighted by the "
                    f"impulse sensitivity). Run: {run}.", height=0.09)
    save(figure, output)


def plot_divide(folder, run, output):
    """The make sim plot, remade with a caption."""
    before = set(plt.get_fignums())
    plot.main(folder, output)
    opened = [number for number in plt.get_fignums() if number not in before]
    if len(opened) != 1:
        raise MeasurementError(f"{output}: restria.plot left {len(opened)} figures open, not one")
    figure = plt.figure(opened[0])
    caption(figure, f"View: {EXTRACTED}. Run: {run}.", height=0.05)
    save(figure, output, dpi=DIVIDE_DPI)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m restria.figures",
                                     description="Make the datasheet plots from a sign-off run folder.")
    parser.add_argument("--run", required=True, help="run named in every caption, e.g. 'clean-clone CI of 1860da1'")
    parser.add_argument("--spec", type=Path, default=SPEC, help=f"sign-off spec folder (default {SPEC})")
    parser.add_argument("--csv", type=Path, default=LOCK_RANGE_CSV,
                        help=f"lock range against amplitude table (default {LOCK_RANGE_CSV})")
    parser.add_argument("--out", type=Path, default=DOC, help=f"folder the plots go to (default {DOC})")
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run must name the run")

    # Every source is read before any plot is written, to avoid a half-updated doc folder.
    try:
        if not args.spec.is_dir():
            raise MeasurementError(f"{args.spec}: no such folder")
        tuning = {corner: read_tuning(args.spec / "lock" / corner / "command.log") for corner in CORNERS}
        errors = read_spacings(args.spec)
        rows = read_lock_range(args.csv)
        noise = read_noise(args.spec / "model" / TYPICAL / "command.log")
        divide = args.spec / "divide" / TYPICAL
        if not divide.is_dir():
            raise MeasurementError(f"{divide}: no such folder")

        args.out.mkdir(parents=True, exist_ok=True)
        plot_tuning(tuning, args.run, args.out / "tuning.png")
        plot_spacings(errors, args.run, args.out / "spacing_histogram.png")
        plot_lock_range(rows, args.out / "lock_range_amplitude.png")
        plot_noise(noise, args.run, args.out / "phase_noise.png")
        plot_divide(divide, args.run, args.out / "divide_tt.png")
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
