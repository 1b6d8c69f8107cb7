"""Eye height and width of the differential receiver output.

The transmitted bits are known, so every sample is classed by the bit that it
carries, never by its own sign. A receiver that inverts the data therefore
shows a closed eye (negative height) instead of a good one.
"""

import argparse
import os
import sys

import numpy as np

from borlume import stimulus

SKIP_BITS = 8
MAX_LATENCY_UI = 4.0
STEPS_PER_UI = 200


class EyeError(ValueError):
    pass


def read_waveform(path):
    """Time and value columns of an ngspice wrdata file of one vector."""
    if not os.path.isfile(path):
        raise EyeError(f"no waveform file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise EyeError(f"{path}:{number}: not a number: {line.strip()}") from None
            if len(values) != 2:
                raise EyeError(f"{path}:{number}: expected time and value, got {len(values)} columns")
            rows.append(values)
    if len(rows) < 2:
        raise EyeError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise EyeError(f"{path}: the waveform holds nan or inf")
    time, value = data[:, 0], data[:, 1]
    if np.any(np.diff(time) <= 0):
        raise EyeError(f"{path}: time does not increase")
    return time, value


def openings(time, value, bits, unit_interval, skip=SKIP_BITS,
             max_latency=MAX_LATENCY_UI, steps=STEPS_PER_UI):
    """Inner opening and threshold margin against the sampling delay.

    For each delay tau, bit k is sampled at k T + tau. The opening is the
    lowest one less the highest zero. The margin is the same taken against the
    zero threshold: the lower of the lowest one and minus the highest zero.
    """
    bits = np.asarray(bits)
    count = len(bits)
    delays = np.arange(0.0, max_latency * steps) * unit_interval / steps
    last = count - int(np.ceil(max_latency)) - 1
    if last <= skip + 2:
        raise EyeError("too few bits for the latency window")
    index = np.arange(skip, last)
    if time[0] > index[0] * unit_interval or time[-1] < (last - 1) * unit_interval + delays[-1]:
        raise EyeError(f"the waveform from {time[0]:.3e} s to {time[-1]:.3e} s "
                       f"does not cover bits {skip} to {last} and the latency window")
    ones = bits[index] == 1
    zeros = ~ones
    if not ones.any() or not zeros.any():
        raise EyeError("the measured bits hold only one level")
    samples = np.interp(index[None, :] * unit_interval + delays[:, None], time, value)
    lowest_one = np.where(ones, samples, np.inf).min(axis=1)
    highest_zero = np.where(zeros, samples, -np.inf).max(axis=1)
    return delays, lowest_one - highest_zero, np.minimum(lowest_one, -highest_zero)


def measure(time, value, bits, unit_interval):
    """Eye height (V) at the best delay, and eye width (UI) at the zero threshold."""
    delays, opening, margin = openings(time, value, bits, unit_interval)
    best = int(np.argmax(opening))
    height = float(opening[best])
    if margin[best] <= 0:
        return height, 0.0
    low = best
    while low > 0 and margin[low - 1] > 0:
        low -= 1
    high = best
    while high < len(margin) - 1 and margin[high + 1] > 0:
        high += 1
    if low == 0 or high == len(margin) - 1:
        raise EyeError("the open region reaches the end of the latency window")
    step = delays[1] - delays[0]
    # crossings placed between grid points by the margins either side
    left = delays[low] - step * margin[low] / (margin[low] - margin[low - 1])
    right = delays[high] + step * margin[high] / (margin[high] - margin[high + 1])
    return height, float((right - left) / unit_interval)


def main(argv=None):
    parser = argparse.ArgumentParser(description="eye of the differential output over the PRBS-7 pattern")
    parser.add_argument("waveform", nargs="?", help="wrdata file of v(outp)-v(outn); default eye.dat in $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    path = arguments.waveform
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("eye: no waveform given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, "eye.dat")
    try:
        time, value = read_waveform(path)
        height, width = measure(time, value, stimulus.pattern_bits(), stimulus.UNIT_INTERVAL)
    except EyeError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1
    print(f"eye_height_mv = {height * 1e3:.3f}")
    print(f"eye_width_ui = {width:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
