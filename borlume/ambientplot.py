"""Sensitivity against steady light from the model bench's run folders."""

import json
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from borlume.modelplot import COLOURS, SOURCE, PlotError, corner_plot_main, render

CORNERS = ("ss_hot", "tt")
LIMIT = 4.0
AMBIENT_UA = 100
SIZE = (6, 4)
SERIES = ("steady_ua", "sens_ua_pp", "dc_corner_khz", "dc_noise_100mhz_pa_rthz", "shot_noise_pa_rthz")


def load_corner(run, corner):
    path = os.path.join(run, "spec", "model", corner, "model_ambient.json")
    try:
        with open(path) as handle:
            sweep = json.load(handle)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None
    if not isinstance(sweep, dict):
        raise PlotError(f"{path}: not a JSON object")

    data = {}
    for name in SERIES:
        values = sweep.get(name)
        if not isinstance(values, list) or not values:
            raise PlotError(f"{path}: no list '{name}'")
        try:
            data[name] = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise PlotError(f"{path}: '{name}' holds a value that is not a number") from None
        if data[name].shape != (len(sweep["steady_ua"]),) or not np.all(np.isfinite(data[name])):
            raise PlotError(f"{path}: '{name}' is not one finite number for each steady current")
    steady = data["steady_ua"]
    if steady[0] != 0 or np.any(np.diff(steady) <= 0) or AMBIENT_UA not in steady:
        raise PlotError(f"{path}: the steady currents do not rise from 0 through {AMBIENT_UA} uA")
    if np.any(data["sens_ua_pp"] <= 0):
        raise PlotError(f"{path}: a sensitivity that is not positive")
    return data


def at_ambient(data):
    return float(data["sens_ua_pp"][list(data["steady_ua"]).index(AMBIENT_UA)])


def worst(data):
    """Corner with the highest sensitivity at the ambient current."""
    return max(data, key=lambda corner: at_ambient(data[corner]))


def plot(data, label):
    figure, axes = plt.subplots(figsize=SIZE)
    highest = worst(data)
    for corner, values in data.items():
        mark = ", worst" if corner == highest else ""
        axes.plot(values["steady_ua"], values["sens_ua_pp"], color=COLOURS.get(corner), marker="o", ms=3, lw=1.2,
                  label=f"{corner}, {at_ambient(values):.3g} uA pp at {AMBIENT_UA} uA{mark}")
    axes.axhline(LIMIT, color="gray", lw=0.8, ls="--")
    axes.text(2, LIMIT * 1.02, f"{LIMIT:g} uA pp limit at {AMBIENT_UA} uA", fontsize=7, color="gray", va="bottom")
    top = max(LIMIT, max(values["sens_ua_pp"].max() for values in data.values()))
    axes.set_ylim(0, math.ceil(top * 1.15))
    axes.set_xlim(0, None)
    axes.set_xlabel("steady photocurrent on the selected pixel (uA)")
    axes.set_ylabel("sensitivity at BER 1e-12 (uA pp)")
    axes.grid(True, lw=0.3)
    axes.legend(loc="lower right", fontsize=7)
    axes.set_title(f"Sensitivity under steady light, model with shot noise added\n{SOURCE}", fontsize=9)
    figure.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=6, color="gray")
    figure.tight_layout()
    return render(figure)


def main(argv=None):
    return corner_plot_main(argv, "ambientplot", "plot the model's sensitivity against steady light", "model",
                            plot, load_corner, CORNERS)


if __name__ == "__main__":
    sys.exit(main())
