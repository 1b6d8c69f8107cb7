"""Supply-rejection plot from the psrr bench's run folders."""

import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from borlume.modelplot import COLOURS, CORNERS, SOURCE, PlotError, corner_plot_main, render

LIMIT = 4.0
LIMIT_FREQUENCY = 100e6
BAND = (1e6, 1e9)
SIZE = (6, 4)
COLUMNS = 4


def read_table(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    if len(lines) < 2:
        raise PlotError(f"{path}: fewer than two points")
    if any(len(fields) != COLUMNS for fields in lines):
        raise PlotError(f"{path}: a line without exactly {COLUMNS} columns")
    try:
        table = np.array([[float(field) for field in fields] for fields in lines])
    except ValueError:
        raise PlotError(f"{path}: a field that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: a value that is not finite")

    frequency, equivalent, repeated, gain = table.T
    if not np.array_equal(frequency, repeated):
        raise PlotError(f"{path}: the two frequency columns differ")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path}: the frequency does not rise from above zero")
    if np.any(equivalent <= 0) or np.any(gain < 0):
        raise PlotError(f"{path}: a response that is not positive")
    if frequency[0] > BAND[0] * (1 + 1e-6) or frequency[-1] < BAND[1] * (1 - 1e-6):
        raise PlotError(f"{path}: the sweep does not cover 1 MHz to 1 GHz")
    return frequency, equivalent, gain


def load_corner(run, corner):
    return read_table(os.path.join(run, "spec", "psrr", corner, "psrr.dat"))


def value_at(frequency, values, target):
    """Log-log interpolation, as the response is a power law between points."""
    return math.exp(np.interp(math.log(target), np.log(frequency), np.log(values)))


def plot(data, label):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (frequency, equivalent, _) in data.items():
        at_limit = value_at(frequency, equivalent, LIMIT_FREQUENCY)
        axes.loglog(frequency, equivalent, color=COLOURS.get(corner), lw=1.2,
                    label=f"{corner}, {at_limit:.3g} nA/mV at 100 MHz")
    axes.plot([LIMIT_FREQUENCY], [LIMIT], marker="v", color="gray", ls="none", ms=7)
    axes.axhline(LIMIT, color="gray", lw=0.8, ls="--")
    axes.axvline(LIMIT_FREQUENCY, color="gray", lw=0.8, ls=":")
    axes.text(LIMIT_FREQUENCY * 1.1, LIMIT * 1.15, "4 nA/mV limit at 100 MHz", fontsize=7, color="gray")
    axes.set_xlim(*BAND)
    axes.set_xlabel("ripple frequency (Hz)")
    axes.set_ylabel("equivalent photocurrent (nA/mV)")
    axes.grid(True, which="both", lw=0.3)
    axes.legend(loc="upper left", fontsize=7)
    axes.set_title(f"VDD ripple referred to the photocurrent at OUTP - OUTN\n{SOURCE}", fontsize=9)
    figure.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=6, color="gray")
    figure.tight_layout()
    return render(figure)


def main(argv=None):
    return corner_plot_main(argv, "psrrplot", "plot the psrr bench's response to VDD at every corner", "psrr",
                            plot, load_corner, CORNERS)


if __name__ == "__main__":
    sys.exit(main())
