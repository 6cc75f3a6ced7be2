"""Plot the locked outputs of a divide run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from restria.measure import OUTPUTS, measure_divide
from restria.waveform import MeasurementError, read_record, read_stimulus


def main(folder, output):
    folder = Path(folder)
    stimulus = read_stimulus(folder / "stimulus.txt")
    record = read_record(folder / "divide.txt", ("time",) + OUTPUTS, ("rail",))
    figures = measure_divide(record, stimulus)

    # last four output periods
    time = record["time"]
    start = time[-1] - 4 * 3 / stimulus["fin"]
    window = time >= start
    figure, axes = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    for name in OUTPUTS:
        axes[0].plot(1e9 * (time[window] - start), record[name][window], label=name)
    axes[0].set_ylabel("output (V)")
    axes[0].legend(loc="upper right", ncol=3, fontsize=8)
    axes[0].set_title(f"divide, tt: spacings {figures['spacing_a_deg']:.2f}, "
                      f"{figures['spacing_b_deg']:.2f}, {figures['spacing_c_deg']:.2f} deg", fontsize=9)
    if "rail" in record:
        axes[1].plot(1e9 * (time[window] - start), record["rail"][window], color="black")
    axes[1].set_ylabel("rail (V)")
    axes[1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m restria.plot RUN_FOLDER OUTPUT.png")
    try:
        main(*sys.argv[1:])
    except MeasurementError as error:
        sys.exit(f"error: {error}")
