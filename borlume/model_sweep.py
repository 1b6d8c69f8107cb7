"""Inductor, RF and CF sweeps of the receiver model at each corner's own parameters."""

import argparse
import itertools
import math
import os
import subprocess
import sys

import numpy as np

from borlume import model

CORNERS = ("ss_hot", "ss_cold", "ff_cold", "ff_hot", "tt")
SHORTED = 1e-15
INDUCTANCES = (0.0, 3e-9, 7e-9, 10e-9, 13e-9, 20e-9, 30e-9, 50e-9)
RESISTANCES = (6e3, 7e3, 8e3, 9.3e3, 11e3, 13e3, 15e3)
CAPACITANCES = (1e-15, 2e-15, 3e-15, 4e-15, 6e-15, 8e-15, 12e-15, 16e-15)
DESIGN_RESISTANCE = 9.3e3
DESIGN_CAPACITANCE = 2e-15
POLE_LIMIT = 5e9
MARGIN_LIMIT = 45.0
BANDWIDTH_LIMIT = 350.0
SENSITIVITY_LIMIT = 3.0

# a pole belongs to the input network when its frequency moves by at least
# 0.2 % per % of inductance; the LC resonance itself moves by 0.5 %
MOVING = 0.2
STEP = 1.02
COMPLEX_Q = 0.5 + 1e-3


class SweepError(RuntimeError):
    pass


def load(run, corners):
    parameters = {}
    for corner in corners:
        path = os.path.join(run, "spec", "model", corner, "model_parameters.json")
        try:
            parameters[corner] = model.Parameters.load(path)
        except (OSError, ValueError, TypeError) as error:
            raise SweepError(f"{path}: {error}") from None
    return parameters


def variant(p, inductance=None, resistance=None, capacitance=None):
    """p with the drawn L, RF and CF changed; RF follows the corner's own
    ratio to the drawn 9.3 kohm, and CF keeps its wiring and corner offset."""
    changes = {}
    if inductance is not None:
        value = inductance if inductance > 0 else SHORTED
        changes.update(inductance=value, inductor_resistance=model.inductor_loss(value))
    if resistance is not None:
        changes.update(feedback_resistance=p.feedback_resistance * resistance / DESIGN_RESISTANCE)
    if capacitance is not None:
        changes.update(feedback_capacitance=p.feedback_capacitance + capacitance - DESIGN_CAPACITANCE)
    return p.replace(**changes)


# poles

def upper(poles):
    return poles[poles.imag >= 0]


def quality(pole):
    return abs(pole) / (2 * abs(pole.real))


def classified(p):
    """Poles in the upper half plane with the log-sensitivity of their
    frequency to the inductance."""
    poles = upper(model.tia_poles(p, below=np.inf))
    if p.inductance <= SHORTED:
        return [(pole, 0.0) for pole in sorted(poles, key=abs)]
    moved = upper(model.tia_poles(variant(p, inductance=p.inductance * STEP), below=np.inf))
    result = []
    for pole in sorted(poles, key=abs):
        partner = moved[np.argmin(np.abs(moved - pole))]
        result.append((pole, math.log(abs(partner) / abs(pole)) / math.log(STEP)))
    return result


def input_pair(poles):
    """Lowest complex pair that moves with the inductor, at any frequency."""
    for pole, sensitivity in poles:
        if abs(sensitivity) >= MOVING and quality(pole) > COMPLEX_Q:
            return pole
    return None


def pole_text(poles):
    below = [(pole, s) for pole, s in poles if abs(pole) < 2 * math.pi * POLE_LIMIT]
    if not below:
        return "none"
    words = []
    for pole, sensitivity in below:
        frequency = abs(pole) / (2e9 * math.pi)
        kind = f"Q {quality(pole):.2f}" if quality(pole) > COMPLEX_Q else "real"
        mark = "*" if abs(sensitivity) >= MOVING else ""
        words.append(f"{frequency:.2f}{mark} {kind}")
    return ", ".join(words)


def pair_text(pair):
    if pair is None:
        return "none"
    return f"{abs(pair) / (2e9 * math.pi):.2f} GHz, Q {quality(pair):.2f}"


# loop margin

def loop_margin(p):
    frequency = np.logspace(6, np.log10(model.OUTPUT_BAND[1]), 8000)
    return model.phase_margin(model.tia(2j * np.pi * frequency, p)["loop"], frequency)


# one point

def evaluate(p, full=True):
    poles = classified(p)
    pair = input_pair(poles)
    margin, crossings = loop_margin(p)
    point = dict(poles=poles, pair=pair, margin=margin, crossings=crossings,
                 stable=all(pole.real < 0 for pole, _ in poles),
                 complex_input=pair is not None and abs(pair) < 2 * math.pi * POLE_LIMIT)
    point["passes"] = point["complex_input"] and point["stable"] and margin >= MARGIN_LIMIT
    if full:
        result = model.figures(p)
        point.update(bandwidth=result["model_bw_mhz"], noise=result["model_noise_na"],
                     sensitivity=result["sens_ua_pp"], model_margin=result["model_loop_margin_deg"])
    return point


def margin_text(point):
    text = f"{point['margin']:.1f} ({point['crossings']})"
    return text if point["stable"] else text + " unstable"


# tables

def table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(w) for w in widths))
    lines.append("")
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines.extend("     - " + str(cell) for cell in row[1:])
    return "\n".join(lines) + "\n"


def nh(value):
    return "shorted" if value == 0 else f"{value * 1e9:g}"


def worst(points, key, pick):
    corner = pick(points, key=lambda name: points[name][key])
    return f"{points[corner][key]:.{1 if key != 'sensitivity' else 2}f} ({corner})"


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise SweepError(f"git: {error}") from None
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


def sweep(parameters, log):
    corners = list(parameters)
    design = {c: evaluate(variant(p, inductance=model.INDUCTANCE)) for c, p in parameters.items()}

    def line(label, corner, point):
        log(f"{label:28s} {corner:8s} poles {pole_text(point['poles'])}; input pair {pair_text(point['pair'])}; "
            f"margin {margin_text(point)} (model.figures {point['model_margin']:.1f}); "
            f"bw {point['bandwidth']:.1f} MHz; noise {point['noise']:.1f} nA; sens {point['sensitivity']:.3f} uA pp")

    # design point
    for corner, point in design.items():
        line("design", corner, point)

    # inductor
    inductor = {}
    for value in INDUCTANCES:
        for corner, p in parameters.items():
            point = evaluate(variant(p, inductance=value))
            inductor[value, corner] = point
            line(f"L {nh(value)}", corner, point)

    # feedback resistor and capacitor at 10 nH
    resistor, capacitor = {}, {}
    for value in RESISTANCES:
        for corner, p in parameters.items():
            resistor[value, corner] = evaluate(variant(p, inductance=model.INDUCTANCE, resistance=value))
            line(f"RF {value / 1e3:g} k", corner, resistor[value, corner])
    for value in CAPACITANCES:
        for corner, p in parameters.items():
            capacitor[value, corner] = evaluate(variant(p, inductance=model.INDUCTANCE, capacitance=value))
            line(f"CF {value * 1e15:g} f", corner, capacitor[value, corner])

    # every combination, figures only where a corner passes
    grid = {}
    for value, resistance, capacitance in itertools.product(INDUCTANCES[1:], RESISTANCES, CAPACITANCES):
        points = {}
        for corner, p in parameters.items():
            points[corner] = evaluate(variant(p, value, resistance, capacitance), full=False)
        if any(point["passes"] for point in points.values()):
            for corner, p in parameters.items():
                points[corner] = evaluate(variant(p, value, resistance, capacitance))
        grid[value, resistance, capacitance] = points
        passing = [c for c in corners if points[c]["passes"]]
        low = min(points.values(), key=lambda point: point["margin"])
        log(f"grid L {nh(value)} RF {resistance / 1e3:g} k CF {capacitance * 1e15:g} f: "
            f"complex input poles at {' '.join(c for c in corners if points[c]['complex_input']) or 'none'}; "
            f"worst margin {low['margin']:.1f}; passes at {' '.join(passing) or 'none'}")
    return design, inductor, resistor, capacitor, grid


def document(run, parameters, design, inductor, resistor, capacitor, grid):
    corners = list(parameters)
    text = [f".. Generated by make model-sweep (python3 -m borlume.model_sweep) from the model runs in {run}\n"
            f".. at commit {commit()}. Do not edit by hand.\n\n"]
    text.append("Receiver model sweep\n====================\n\n")
    text.append(
        "The receiver model is fed at each corner by its own block simulations, which hold the extracted TIA core "
        "with the other blocks as schematics. Every figure below is from the model. The inductor keeps Q = 8 at "
        "500 MHz. RF is given as its drawn value, and each corner scales it by its own measured ratio to the drawn "
        f"9.3 kohm. CF is given as the drawn MIM, and the difference from the drawn 2 fF is added to the measured "
        "feedback capacitance, which also holds about 1 fF of wiring. The design point is 10 nH, 9.3 kohm and "
        "2 fF.\n\n")
    text.append(
        "Poles are listed below 5 GHz as frequency in GHz with their Q, the upper one of each complex pair. A star "
        "marks a pole of the input network, whose frequency moves by at least 0.2 % per % of inductance. The input "
        "pair is the lowest complex pair of the input network at any frequency, and the input poles count as "
        "complex when that pair lies below 5 GHz. The loop margin is the worst over every 0 dB crossing of the TIA "
        "loop (count in parentheses), with the phase unwrapped from 1 MHz. Bandwidth is the chain's -3 dB point "
        "against 10 MHz, noise is input-referred over 1 to 500 MHz, and sensitivity is the peak-to-peak "
        "photocurrent for a BER of 1e-12 with the 20 mV offset limit.\n\n")

    # design point
    text.append("Design point\n------------\n\n")
    rows = []
    for corner in corners:
        p, point = parameters[corner], design[corner]
        rows.append([corner, f"{p.feedback_resistance / 1e3:.2f}", f"{p.feedback_capacitance * 1e15:.2f}",
                     f"{p.switch_resistance:.0f}", pole_text(point["poles"]), pair_text(point["pair"]),
                     margin_text(point), f"{point['bandwidth']:.0f}", f"{point['noise']:.1f}",
                     f"{point['sensitivity']:.2f}"])
    text.append(table("Model at 10 nH, 9.3 kohm and 2 fF",
                      ["Corner", "RF (kohm)", "CF (fF)", "Switch (ohm)", "Poles below 5 GHz", "Input pair",
                       "Margin (deg)", "Bandwidth (MHz)", "Noise (nA)", "Sensitivity (uA pp)"], rows))

    # inductor
    text.append("\nInductor\n--------\n\n")
    onset = {}
    for corner in corners:
        complex_at = [value for value in INDUCTANCES if inductor[value, corner]["complex_input"]]
        onset[corner] = complex_at[0] if complex_at else None
    text.append(
        "RF and CF are at the design point. The input poles become complex below 5 GHz from "
        + ", ".join(f"{nh(onset[c])} nH at {c}" if onset[c] else f"no swept value at {c}" for c in corners)
        + ".\n\n")
    rows = []
    for value in INDUCTANCES:
        for corner in corners:
            point = inductor[value, corner]
            rows.append([nh(value), corner, pole_text(point["poles"]), pair_text(point["pair"]), margin_text(point),
                         f"{point['bandwidth']:.0f}", f"{point['noise']:.1f}", f"{point['sensitivity']:.2f}"])
    text.append(table("Inductor sweep",
                      ["L (nH)", "Corner", "Poles below 5 GHz", "Input pair", "Margin (deg)", "Bandwidth (MHz)",
                       "Noise (nA)", "Sensitivity (uA pp)"], rows, [7, 8, 34, 16, 12, 9, 7, 9]))
    rows = []
    for corner in corners:
        shorted = inductor[0.0, corner]["bandwidth"]
        row = [corner, f"{shorted:.0f}"]
        for value in (7e-9, 10e-9, 13e-9):
            bandwidth = inductor[value, corner]["bandwidth"]
            row.append(f"{bandwidth:.0f} ({100 * (bandwidth / shorted - 1):+.1f} %)")
        rows.append(row)
    text.append("\n" + table("Bandwidth with the inductor shorted and in place (MHz)",
                             ["Corner", "Shorted", "7 nH", "10 nH", "13 nH"], rows))

    # rf and cf
    for title, name, values, points, label in (
            ("Feedback resistor", "RF (kohm)", RESISTANCES, resistor, lambda v: f"{v / 1e3:g}"),
            ("Feedback capacitor", "CF drawn (fF)", CAPACITANCES, capacitor, lambda v: f"{v * 1e15:g}")):
        text.append(f"\n{title}\n{'-' * len(title)}\n\n")
        text.append("The inductor is 10 nH and the other feedback element is at the design point. Each column gives "
                    "the worst corner's figure with that corner in parentheses.\n\n")
        rows = []
        for value in values:
            at = {corner: points[value, corner] for corner in corners}
            complex_at = " ".join(c for c in corners if at[c]["complex_input"]) or "none"
            rows.append([label(value), complex_at, worst(at, "margin", min), worst(at, "bandwidth", min),
                         worst(at, "noise", max), worst(at, "sensitivity", max)])
        text.append(table(f"{title} sweep",
                          [name, "Complex input poles at", "Margin (deg)", "Bandwidth (MHz)", "Noise (nA)",
                           "Sensitivity (uA pp)"], rows))

    # combinations
    text.append("\nComplex input poles with 45 degrees of margin\n"
                "---------------------------------------------\n\n")
    text.append(
        "Every combination of the swept inductors (3 to 50 nH), RF and CF was tried. A combination passes at a "
        "corner when its input poles are complex below 5 GHz, every pole is in the left half plane and the loop "
        f"margin is at least 45 degrees. Of {len(grid)} combinations, "
        + ", ".join(f"{sum(points[c]['passes'] for points in grid.values())} pass at {c}" for c in corners)
        + f", and {sum(all(points[c]['passes'] for c in corners) for points in grid.values())} at every corner. "
        "Each cell of the first table lists the inductances in nH that pass at every corner.\n\n")
    rows = []
    for resistance in RESISTANCES:
        row = [f"{resistance / 1e3:g}"]
        for capacitance in CAPACITANCES:
            passing = [nh(value) for value in INDUCTANCES[1:]
                       if all(grid[value, resistance, capacitance][c]["passes"] for c in corners)]
            row.append(", ".join(passing) or "none")
        rows.append(row)
    text.append(table("Inductances that pass at every corner",
                      ["RF (kohm)"] + [f"CF {c * 1e15:g} fF" for c in CAPACITANCES], rows))

    rows = []
    for corner in corners:
        passing = [key for key, points in grid.items() if points[corner]["passes"]]
        smallest = min(passing, default=None, key=lambda key: (key[0], abs(key[1] - DESIGN_RESISTANCE), key[2]))
        design_rf_cf = [nh(v) for v in INDUCTANCES[1:] if grid[v, DESIGN_RESISTANCE, DESIGN_CAPACITANCE][corner]["passes"]]
        rows.append([corner, str(len(passing)), ", ".join(design_rf_cf) or "none",
                     f"{nh(smallest[0])} nH, {smallest[1] / 1e3:g} kohm, {smallest[2] * 1e15:g} fF" if smallest else "none"])
    text.append("\n" + table("Passing combinations at each corner",
                             ["Corner", "Combinations", "L (nH) at 9.3 kohm and 2 fF", "Smallest L"], rows))

    everywhere = [key for key, points in grid.items() if all(points[c]["passes"] for c in corners)]
    within = [key for key in everywhere
              if all(grid[key][c]["bandwidth"] >= BANDWIDTH_LIMIT and grid[key][c]["sensitivity"] <= SENSITIVITY_LIMIT
                     for c in corners)]
    text.append(f"\nOf the {len(everywhere)} that pass at every corner, {len(within)} also keep the model's bandwidth at "
                "350 MHz or more and its sensitivity at 3 uA pp or less at every corner.\n\n")
    if everywhere:
        choices = {}
        nearest = [key for key in everywhere if key[1:] == (DESIGN_RESISTANCE, DESIGN_CAPACITANCE)]
        if nearest:
            choices["design RF and CF"] = min(nearest)
        choices["smallest inductance"] = min(everywhere, key=lambda key: (
            key[0], abs(math.log(key[1] / DESIGN_RESISTANCE)), abs(math.log(key[2] / DESIGN_CAPACITANCE))))
        if within:
            choices["best sensitivity within limits"] = min(
                within, key=lambda key: max(grid[key][c]["sensitivity"] for c in corners))
        text.append("\nThe table below sets a few of the passing combinations against the design point at each "
                    "corner.\n\n")
        rows = []
        for corner in corners:
            base = design[corner]
            rows.append(["design point", corner, pair_text(base["pair"]), margin_text(base),
                         f"{base['bandwidth']:.0f}", f"{base['noise']:.1f}", f"{base['sensitivity']:.2f}"])
        for reason, key in choices.items():
            for corner in corners:
                point, base = grid[key][corner], design[corner]
                rows.append([f"{nh(key[0])} nH, {key[1] / 1e3:g} kohm, {key[2] * 1e15:g} fF ({reason})", corner,
                             pair_text(point["pair"]), margin_text(point),
                             f"{point['bandwidth']:.0f} ({100 * (point['bandwidth'] / base['bandwidth'] - 1):+.0f} %)",
                             f"{point['noise']:.1f} ({100 * (point['noise'] / base['noise'] - 1):+.0f} %)",
                             f"{point['sensitivity']:.2f} ({100 * (point['sensitivity'] / base['sensitivity'] - 1):+.0f} %)"])
        text.append(table("Passing combinations against the design point",
                          ["L, RF, CF", "Corner", "Input pair", "Margin (deg)", "Bandwidth (MHz)", "Noise (nA)",
                           "Sensitivity (uA pp)"], rows, [24, 8, 16, 12, 13, 13, 14]))
    else:
        text.append("No swept combination passes at every corner.\n")
    return "".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="sweep the receiver model over L, RF and CF")
    parser.add_argument("run", help="signoff output folder of the model bench")
    parser.add_argument("output", help="RST file to write")
    parser.add_argument("--corners", default=",".join(CORNERS))
    arguments = parser.parse_args(argv)
    try:
        parameters = load(arguments.run, arguments.corners.split(","))
        results = sweep(parameters, print)
        text = document(arguments.run, parameters, *results)
    except (SweepError, model.ModelError) as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1
    temporary = arguments.output + ".tmp"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, arguments.output)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
