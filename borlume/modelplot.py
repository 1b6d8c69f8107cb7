"""Datasheet plots from the model bench's run folders."""

import argparse
import io
import json
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from borlume import model

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
NOISE_CORNER = "ss_hot"
TYPICAL = "tt"
SENSITIVITY_LIMIT = 3.0
SOURCE_COUNT = 5
MAX_BYTES = 100_000
SIZE = (8, 5)
DPI = 100
COLOURS = dict(tt="black", ss_hot="tab:red", ss_cold="tab:blue", ff_cold="tab:cyan", ff_hot="tab:orange")
SOURCE = "extracted core, other blocks schematic"


class PlotError(RuntimeError):
    pass


def series(curves, name, path, positive=False):
    values = curves.get(name)
    if not isinstance(values, list) or not values:
        raise PlotError(f"{path}: no list '{name}'")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise PlotError(f"{path}: '{name}' holds a value that is not a number") from None
    if array.ndim != 1 or not np.all(np.isfinite(array)) or (positive and np.any(array <= 0)):
        raise PlotError(f"{path}: '{name}' is not a list of finite{' positive' if positive else ''} numbers")
    return array


def load_corner(run, corner):
    folder = os.path.join(run, "spec", "model", corner)
    path = os.path.join(folder, "model_curves.json")
    try:
        with open(path) as handle:
            curves = json.load(handle)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None
    if not isinstance(curves, dict):
        raise PlotError(f"{path}: not a JSON object")
    data = {name: series(curves, name, path, positive=name in ("frequency", "noise_frequency", "chain_noise",
                                                                  "model_noise"))
            for name in ("frequency", "chain_db", "model_db", "noise_frequency", "chain_noise", "model_noise")}
    for axis, names in (("frequency", ("chain_db", "model_db")), ("noise_frequency", ("chain_noise", "model_noise"))):
        for name in names:
            if data[name].size != data[axis].size:
                raise PlotError(f"{path}: '{name}' and '{axis}' differ in length")
        if np.any(np.diff(data[axis]) <= 0):
            raise PlotError(f"{path}: '{axis}' does not rise")
    figures = curves.get("figures")
    if not isinstance(figures, dict) or not isinstance(figures.get("sens_ua_pp"), (int, float)) \
            or not math.isfinite(figures["sens_ua_pp"]):
        raise PlotError(f"{path}: no finite figures.sens_ua_pp")
    data["sensitivity"] = float(figures["sens_ua_pp"])

    parameters_path = os.path.join(folder, "model_parameters.json")
    try:
        data["parameters"] = model.Parameters.load(parameters_path)
    except (OSError, ValueError, TypeError) as error:
        raise PlotError(f"{parameters_path}: {error}") from None
    return data


def render(figure):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    return buffer.getvalue()


def write_png(path, image, name):
    """Write the PNG through a temporary file, or say why not and return 1."""
    if len(image) > MAX_BYTES:
        print(f"{name}: {path} would take {len(image)} bytes", file=sys.stderr)
        return 1
    with open(path + ".tmp", "wb") as handle:
        handle.write(image)
    os.replace(path + ".tmp", path)
    print(f"wrote {path}")
    return 0


def corner_plot_main(argv, name, description, bench, plot, load_corner, corners):
    """Command line of a plot that reads one bench's run folder at each corner."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("run", help=f"signoff output folder of the {bench} bench")
    parser.add_argument("output", help="PNG file")
    parser.add_argument("--label", help="run named on the plot, the run folder by default")
    arguments = parser.parse_args(argv)
    label = arguments.label or f"{bench} bench run {arguments.run}"
    try:
        image = plot({corner: load_corner(arguments.run, corner) for corner in corners}, label)
    except PlotError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return write_png(arguments.output, image, name)


def finish(figure, axes, xlabel, ylabel, legend, title, label):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(loc=legend, fontsize=8)
    axes.set_title(title, fontsize=10)
    figure.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=7, color="gray")
    figure.tight_layout()
    return render(figure)


def chain_plot(data, label):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, values in data.items():
        colour = COLOURS.get(corner)
        axes.semilogx(values["frequency"], values["chain_db"], color=colour, lw=1.2, label=corner)
        axes.semilogx(values["frequency"], values["model_db"], color=colour, lw=1.0, ls="--")
    top = max(values["chain_db"].max() for values in data.values())
    axes.set_ylim(top - 50, top + 5)
    return finish(figure, axes, "frequency (Hz)", "transimpedance (dBohm)", "lower left",
                  f"Chain transimpedance, pixel to OUTP - OUTN\n{SOURCE}; model dashed", label)


def noise_plot(values, label):
    p = values["parameters"]
    frequency = values["noise_frequency"]
    band = (frequency >= model.NOISE_BAND[0]) & (frequency <= model.NOISE_BAND[1])
    if np.count_nonzero(band) < 2:
        raise PlotError("the noise run does not cover the noise band")
    sources = model.source_densities(p, frequency)
    power = {name: model.integrate(frequency[band], density[band]) for name, density in sources.items()}
    largest = sorted(power, key=power.get, reverse=True)[:SOURCE_COUNT]

    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(frequency, values["chain_noise"] * 1e12, color="black", lw=1.5, label="transistor chain")
    axes.loglog(frequency, values["model_noise"] * 1e12, color="black", lw=1.2, ls="--", label="model, total")
    for name in largest:
        axes.loglog(frequency, np.sqrt(sources[name]) * 1e12, lw=0.7, label=f"model, {name.replace('_', ' ')}")
    return finish(figure, axes, "frequency (Hz)", "input-referred noise (pA/rtHz)", "upper left",
                  f"Input-referred noise density at {NOISE_CORNER}\n{SOURCE}; model dashed, "
                  f"its {len(largest)} largest sources thin", label)


def ber_plot(data, label):
    worst = max(data, key=lambda corner: data[corner]["sensitivity"])
    figure, axes = plt.subplots(figsize=SIZE)
    currents = np.linspace(0.2e-6, 4e-6, 400)
    for corner in dict.fromkeys((worst, TYPICAL)):
        p = data[corner]["parameters"]
        half_opening = model.eye_opening(model.pulse_response(p), model.prbs7_bits()) / 2
        sigma = model.output_noise(p)
        sensitivity = model.sensitivity(half_opening, sigma, model.OFFSET_LIMIT)
        rates = model.ber_curve(half_opening, sigma, model.OFFSET_LIMIT, currents)
        keep = rates > 1e-20
        axes.semilogy(currents[keep] * 1e6, rates[keep], color=COLOURS.get(corner), lw=1.2,
                      label=f"{corner}, {sensitivity * 1e6:.2f} uA pp at 1e-12")
    axes.axhline(model.BER_TARGET, color="gray", lw=0.8, ls="--")
    axes.axvline(SENSITIVITY_LIMIT, color="gray", lw=0.8, ls=":")
    axes.text(SENSITIVITY_LIMIT + 0.03, 1e-17, "3 uA pp limit", fontsize=8, color="gray")
    axes.text(currents[0] * 1e6, model.BER_TARGET * 3, "1e-12", fontsize=8, color="gray")
    axes.set_ylim(1e-20, 1)
    axes.set_xlim(0, currents[-1] * 1e6)
    return finish(figure, axes, "photocurrent (uA pp)", "bit error rate", "lower left",
                  f"Model BER at 500 Mb/s with the 20 mV offset limit, worst corner and tt\n"
                  f"parameters from the {SOURCE}", label)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the model bench's curves for the datasheet")
    parser.add_argument("run", help="signoff output folder of the model bench")
    parser.add_argument("output", help="folder for the PNG files")
    parser.add_argument("--label", help="run named on every plot, the run folder by default")
    arguments = parser.parse_args(argv)
    label = arguments.label or f"model bench run {arguments.run}"
    try:
        data = {corner: load_corner(arguments.run, corner) for corner in CORNERS}
        images = {"chain_ac.png": chain_plot(data, label),
                  "input_noise.png": noise_plot(data[NOISE_CORNER], label),
                  "ber.png": ber_plot(data, label)}
    except (PlotError, model.ModelError) as error:
        print(f"modelplot: {error}", file=sys.stderr)
        return 1
    for name, image in images.items():
        if len(image) > MAX_BYTES:
            print(f"modelplot: {name} would take {len(image)} bytes", file=sys.stderr)
            return 1

    # every image is rendered before the first is written
    for name, image in images.items():
        target = os.path.join(arguments.output, name)
        with open(target + ".tmp", "wb") as handle:
            handle.write(image)
        os.replace(target + ".tmp", target)
        print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
