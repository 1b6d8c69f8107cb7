"""Eye diagram of a wrdata waveform, folded at the measured sampling delay."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from borlume import eye, stimulus


def plot(waveform, output, title, label=""):
    time, value = eye.read_waveform(waveform)
    bits = stimulus.pattern_bits()
    unit = stimulus.UNIT_INTERVAL
    delays, opening, margin = eye.openings(time, value, bits, unit)
    height, width = eye.measure(time, value, bits, unit)

    # centre of the region open at the zero threshold, else the best delay
    best = int(np.argmax(opening))
    open_delays = delays[margin > 0]
    near = open_delays[np.abs(open_delays - delays[best]) < unit]
    centre = 0.5 * (near.min() + near.max()) if near.size else delays[best]

    # two unit intervals around the best sampling instant
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    start = eye.SKIP_BITS * unit + centre - unit
    for first in np.arange(start, time[-1] - 2 * unit, unit):
        keep = (time >= first) & (time <= first + 2 * unit)
        axes.plot((time[keep] - first) / unit, value[keep] * 1e3, color="tab:blue", lw=0.4, alpha=0.5)
    axes.axvline(1.0, color="gray", lw=0.6, ls="--")
    axes.axhline(0.0, color="gray", lw=0.6)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("OUTP - OUTN (mV)")
    axes.set_title(f"{title}\neye height {height * 1e3:.1f} mV, width {width:.2f} UI")
    figure.tight_layout()
    figure.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=6, color="gray")
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the eye of a wrdata waveform")
    parser.add_argument("waveform")
    parser.add_argument("output")
    parser.add_argument("--title", default="Extracted core, other blocks schematic, tt, PRBS-7 at 500 Mb/s, 3 uA pp")
    parser.add_argument("--label", default="", help="the run that made the waveform")
    arguments = parser.parse_args(argv)
    try:
        plot(arguments.waveform, arguments.output, arguments.title, arguments.label)
    except eye.EyeError as error:
        print(f"eyeplot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
