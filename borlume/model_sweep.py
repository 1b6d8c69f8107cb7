"""Sensitivity levers, and inductor, RF and CF sweeps, of the receiver model at each corner's own parameters."""

import argparse
import itertools
import math
import os
import re
import subprocess
import sys

import numpy as np

from borlume import model

CORNERS = ("ss_hot", "ss_cold", "ff_cold", "ff_hot", "tt")
SHORTED = 1e-15
INDUCTANCES = (0.0, 3e-9, 7e-9, 10e-9, 13e-9, 20e-9, 30e-9, 50e-9)
RESISTANCES = (6e3, 7e3, 8.1e3, 9.3e3, 11e3, 13e3, 15e3)
CAPACITANCES = (1e-15, 2e-15, 3e-15, 4e-15, 6e-15, 8e-15, 12e-15, 16e-15)
DESIGN_RESISTANCE = 8.1e3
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


# the aim at every corner
SENSITIVITY_AIM = 2.0
CROSSED_SENSITIVITY_AIM = 3.0
BANDWIDTH_AIM = 350.0
TYPICAL_BANDWIDTH_AIM = 450.0

# levers
SECTION_FREQUENCIES = (550e6, 600e6, 650e6, 700e6, 750e6, 800e6, 900e6, 1000e6)
SECTION_QS = (0.5, 0.6, 0.71, 0.8)
POLE_FREQUENCIES = (400e6, 550e6, 700e6, 850e6, 1000e6, 1200e6)
LIMITER_SLOWING = (1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.5)
INPUT_CAPACITANCE_STEPS = (-40e-15, -20e-15, 20e-15, 40e-15)
LIMITER_GAIN_STEPS_DB = (3.0, 6.0)
NEW_CORE_CAPACITANCE = 40e-15
MIM_CORNER = {"high": 1.115, "low": 0.89, "typical": 1.0}

BUILT_TEXT = (
    "The design point already holds the lever that was built, a second-order section formed by the limiter's stage 2 "
    "and its output stage, whose frequency follows the MOS corner (the design notes give its attempts). The levers "
    "above are therefore what-ifs on top of it.\n\n")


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


def chain_figures(run, corners):
    """Each corner's measured chain bandwidth and the model's, from the bench's log."""
    figures = {}
    for corner in corners:
        path = os.path.join(run, "spec", "model", corner, "command.log")
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise SweepError(f"{path}: {error.strerror}") from None
        values = {}
        for name in ("chain_bw_mhz", "model_bw_mhz", "chain_noise_ua_rms", "model_noise_ua_rms"):
            match = re.search(rf"^{name} = (\S+)$", text, re.M)
            if not match:
                raise SweepError(f"{path}: no {name}")
            values[name] = float(match.group(1))
        figures[corner] = values
    return figures


def mim_corner(run, corner):
    path = os.path.join(run, "spec", "model", corner, "header.spice")
    try:
        with open(path) as handle:
            match = re.search(r"rescap/res_\w+?__cap_(high|low|typical)\.spice", handle.read())
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}") from None
    if not match:
        raise SweepError(f"{path}: no resistor and capacitor corner")
    return MIM_CORNER[match.group(1)]


def variant(p, inductance=None, resistance=None, capacitance=None):
    """p with the drawn L, RF and CF changed; RF follows the corner's own
    ratio to the drawn value, and CF keeps its wiring and corner offset."""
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


# sensitivity levers

def slowed_limiter(p, factor):
    return p.replace(limiter_denominator=[c * factor**k for k, c in enumerate(p.limiter_denominator, 1)],
                     limiter_zero_time=p.limiter_zero_time * factor)


def core_speed(p):
    return p.core_gain / p.core_denominator[0]


def lever_rows(parameters, typical):
    """Every lever as (family, label, function of corner and parameters).

    A section's frequency follows its circuit over the corners: poly resistors and MIM capacitors follow the
    measured RF ratio and the MIM corner, MOS devices follow the core's own gain-bandwidth product. Capacitance
    added at the limiter's nodes is a MIM on that node's own resistance."""
    tt = parameters[typical]
    tracking = {
        "ideal": lambda corner, p: 1.0,
        "poly and MIM": lambda corner, p: 1 / (p.feedback_resistance / tt.feedback_resistance * p.mim),
        "MOS": lambda corner, p: core_speed(p) / core_speed(tt),
    }
    rows = []
    for name, follow in tracking.items():
        for q in SECTION_QS:
            for frequency in SECTION_FREQUENCIES:
                rows.append(("section", f"{name}, Q {q:g}, {frequency / 1e6:.0f} MHz",
                             lambda corner, p, f=frequency, q=q, follow=follow:
                             p.replace(section_frequency=f * follow(corner, p), section_q=q)))
    for name in ("ideal", "poly and MIM"):
        for frequency in POLE_FREQUENCIES:
            rows.append(("pole", f"{name}, {frequency / 1e6:.0f} MHz",
                         lambda corner, p, f=frequency, follow=tracking[name]:
                         p.replace(section_frequency=f * follow(corner, p), section_q=None)))
    for factor in LIMITER_SLOWING:
        rows.append(("limiter", f"bandwidth / {factor:g}",
                     lambda corner, p, k=factor: slowed_limiter(p, 1 + (k - 1) * p.mim)))
    for step in LIMITER_GAIN_STEPS_DB:
        rows.append(("limiter gain", f"+{step:g} dB",
                     lambda corner, p, g=step: p.replace(limiter_gain=p.limiter_gain * 10**(g / 20))))
    for value in RESISTANCES:
        rows.append(("RF", f"{value / 1e3:g} kohm", lambda corner, p, r=value: variant(p, resistance=r)))
    for value in CAPACITANCES:
        rows.append(("CF", f"{value * 1e15:g} fF", lambda corner, p, c=value: variant(p, capacitance=c)))
    for step in INPUT_CAPACITANCE_STEPS:
        rows.append(("input capacitance", f"{step * 1e15:+.0f} fF",
                     lambda corner, p, c=step: p.replace(input_capacitance=p.input_capacitance + c)))
    return rows


class Corner:
    """A corner's parameters with its MIM factor and its measured chain figures."""

    def __init__(self, p, mim, measured, crossed):
        self.p, self.mim, self.measured, self.crossed = p, mim, measured, crossed

    @property
    def bandwidth_ratio(self):
        return self.measured["chain_bw_mhz"] / self.measured["model_bw_mhz"]


class Tagged:
    """Parameters with the MIM factor that the levers read."""

    def __init__(self, p, mim):
        self.__dict__.update(p.__dict__)
        self.parameters, self.mim = p, mim

    def replace(self, **changes):
        return self.parameters.replace(**changes)


def lever_point(corner, p, typical):
    result = model.figures(p)
    chain = result["model_bw_mhz"] * corner.bandwidth_ratio
    aim = CROSSED_SENSITIVITY_AIM if corner.crossed else SENSITIVITY_AIM
    bandwidth_aim = TYPICAL_BANDWIDTH_AIM if typical else BANDWIDTH_AIM
    margin = min(aim / result["sens_ua_pp"], chain / bandwidth_aim) - 1
    return dict(sensitivity=result["sens_ua_pp"], bandwidth=result["model_bw_mhz"], chain=chain,
                noise_bandwidth=result["model_noise_bw_mhz"], noise=result["model_noise_ua_rms"],
                meets=result["sens_ua_pp"] <= aim and chain >= bandwidth_aim,
                margin=margin)


def evaluate_lever(corners, build, typical, extra_input=0.0):
    points = {}
    for name, corner in corners.items():
        p = corner.p.replace(input_capacitance=corner.p.input_capacitance + extra_input)
        try:
            points[name] = lever_point(corner, build(name, Tagged(p, corner.mim)), name == typical)
        except model.ModelError as error:
            points[name] = dict(error=str(error), meets=False, margin=-1.0)
    return points


def levers(corners, typical, log):
    design = {name: lever_point(corner, corner.p, name == typical) for name, corner in corners.items()}
    new_core = evaluate_lever(corners, lambda name, p: p.parameters, typical, NEW_CORE_CAPACITANCE)
    results = []
    for family, label, build in lever_rows({name: Tagged(c.p, c.mim) for name, c in corners.items()}, typical):
        points = evaluate_lever(corners, build, typical)
        with_core = evaluate_lever(corners, build, typical, NEW_CORE_CAPACITANCE)
        results.append((family, label, points, with_core))
        log(f"lever {family:18s} {label:34s} meets at {sum(pt['meets'] for pt in points.values())} of "
            f"{len(points)} corners, {sum(pt['meets'] for pt in with_core.values())} with 40 fF more at tin")
    return design, new_core, results


def lever_summary(corners, points):
    locked = [n for n in corners if not corners[n].crossed]
    crossed = [n for n in corners if corners[n].crossed]
    if any("error" in points[n] for n in corners):
        bad = next(n for n in corners if "error" in points[n])
        return dict(error=f"{points[bad]['error']} ({bad})")

    def worst(names, key, pick):
        name = pick(names, key=lambda n: points[n][key])
        return points[name][key], name
    return dict(locked=worst(locked, "sensitivity", max), crossed=worst(crossed, "sensitivity", max) if crossed else None,
                bandwidth=worst(list(corners), "chain", min), margin=min(points[n]["margin"] for n in corners),
                meets=all(points[n]["meets"] for n in corners))


def chosen(corners, results):
    """The lever that meets the aim with the largest smallest margin, first with the new core's input."""
    passing = [r for r in results if lever_summary(corners, r[2]).get("meets")]
    both = [r for r in passing if lever_summary(corners, r[3]).get("meets")]
    pool = both or passing
    if not pool:
        return None, False
    return max(pool, key=lambda r: lever_summary(corners, r[2])["margin"]), bool(both)


def best_of_family(corners, results, family):
    rows = [r for r in results if r[0] == family and "error" not in lever_summary(corners, r[2])]
    return max(rows, key=lambda r: lever_summary(corners, r[2])["margin"]) if rows else None


def failure_text(corners, points, typical):
    misses = []
    for name, corner in corners.items():
        point = points[name]
        if "error" in point:
            misses.append(f"{point['error']} at {name}")
            continue
        aim = CROSSED_SENSITIVITY_AIM if corner.crossed else SENSITIVITY_AIM
        if point["sensitivity"] > aim:
            misses.append(f"{point['sensitivity']:.2f} uA pp at {name}")
        bandwidth_aim = TYPICAL_BANDWIDTH_AIM if name == typical else BANDWIDTH_AIM
        if point["chain"] < bandwidth_aim:
            misses.append(f"{point['chain']:.0f} MHz at {name}")
    return ", ".join(misses) or "nothing"


def lever_document(run, crossed_run, corners, typical, design, new_core, results):
    text = ["Sensitivity at every corner\n---------------------------\n\n"]
    text.append(
        "The aim is a sensitivity of at most 2 uA pp at every locked corner and 3 uA pp at every crossed corner, "
        "with the chain's bandwidth at least 350 MHz at every corner and 450 MHz at tt. The locked corners come "
        f"from the model runs in {run} and the crossed corners from those in {crossed_run}. The chain's bandwidth "
        "with a lever is estimated as the model's bandwidth times the ratio of the transistor chain's bandwidth to "
        "the model's at the design point of that corner ("
        f"{min(c.bandwidth_ratio for c in corners.values()):.2f} to {max(c.bandwidth_ratio for c in corners.values()):.2f}). "
        "Noise bandwidth is the integral of the "
        "squared response from 1 MHz to 20 GHz against its square at 10 MHz, and output noise is referred to the "
        "input through the transimpedance at 10 MHz.\n\n")
    rows = []
    for name, corner in corners.items():
        point, measured = design[name], corner.measured
        rows.append([name, "crossed" if corner.crossed else "locked", f"{point['sensitivity']:.2f}",
                     f"{point['bandwidth']:.0f}", f"{measured['chain_bw_mhz']:.0f}", f"{point['noise_bandwidth']:.0f}",
                     f"{point['noise']:.3f}", f"{measured['chain_noise_ua_rms']:.3f}",
                     f"{new_core[name]['sensitivity']:.2f}", f"{new_core[name]['chain']:.0f}"])
    text.append(table("Design point",
                      ["Corner", "Set", "Sensitivity (uA pp)", "Model bandwidth (MHz)", "Chain bandwidth (MHz)",
                       "Noise bandwidth (MHz)", "Model noise (uA rms)", "Chain noise (uA rms)",
                       "Sensitivity, 40 fF more at TIN (uA pp)", "Chain bandwidth, 40 fF more at TIN (MHz)"], rows))
    text.append(f"\nAt the design point the aim misses {failure_text(corners, design, typical)}. With 40 fF more at TIN "
                f"and no lever it misses {failure_text(corners, new_core, typical)}.\n\n")

    # levers
    text.append(
        "Each lever below is applied at every corner. A filter after the limiter is a flat second-order section "
        "(f0 and Q) or a lone real pole, and its frequency follows its circuit over the corners: ideal (no "
        "corner dependence, for reference), poly resistors with MIM capacitors (the measured RF ratio to tt times "
        "the MIM corner, +11.5 % and -11 %), or MOS devices (the TIA core's own gain-bandwidth product against "
        "tt). The limiter's bandwidth is divided by a factor with the added capacitance a MIM on each node's own "
        "resistance, so the added part follows the MIM corner and the limiter's own corner dependence. RF and CF "
        "are the drawn values, as in the sweeps further down. Input capacitance is added at TIN. The last column "
        "repeats the test with 40 fF more at TIN, as a margin against input capacitance.\n\n")
    rows = []
    for family, label, points, with_core in results:
        summary, core_summary = lever_summary(corners, points), lever_summary(corners, with_core)
        if "error" in summary:
            rows.append([family, label, summary["error"], "", "", "", "", ""])
            continue
        crossed = summary["crossed"]
        rows.append([family, label, f"{summary['locked'][0]:.2f} ({summary['locked'][1]})",
                     f"{crossed[0]:.2f} ({crossed[1]})" if crossed else "",
                     f"{summary['bandwidth'][0]:.0f} ({summary['bandwidth'][1]})", f"{points[typical]['chain']:.0f}",
                     "yes" if summary["meets"] else "no",
                     "yes" if core_summary.get("meets") else "no"])
    text.append(table("Levers against the aim",
                      ["Lever", "Value", "Worst locked sensitivity (uA pp)", "Worst crossed sensitivity (uA pp)",
                       "Lowest chain bandwidth (MHz)", "Chain bandwidth at tt (MHz)", "Meets the aim",
                       "Meets with 40 fF more at TIN"], rows, [10, 22, 14, 14, 14, 8, 7, 9]))

    best, holds = chosen(corners, results)
    text.append("\n")
    for family, words in (("section", "The best flat section"), ("pole", "The best lone real pole"),
                          ("limiter", "The best limiter bandwidth"), ("limiter gain", "More limiter gain"),
                          ("RF", "The best RF"), ("CF", "The best CF"),
                          ("input capacitance", "The best input capacitance")):
        row = best_of_family(corners, results, family)
        if row is None:
            continue
        summary = lever_summary(corners, row[2])
        if summary["meets"]:
            text.append(f"{words} ({row[1]}) meets the aim with a smallest margin of {100 * summary['margin']:.0f} %"
                        f", and with 40 fF more at TIN it misses {failure_text(corners, row[3], typical)}.\n\n")
        else:
            text.append(f"{words} ({row[1]}) misses {failure_text(corners, row[2], typical)}.\n\n")
    if best is None:
        text.append("No lever meets the aim at every corner. The sensitivity comes first, and the bandwidth "
                    "stretch at tt stands as missed where the model cannot hold both.\n\n")
        return "".join(text)
    text.append(f"The largest smallest margin is the {best[0]} lever at {best[1]} "
                f"({100 * lever_summary(corners, best[2])['margin']:.0f} %)"
                + (", which also meets the aim with 40 fF more at TIN.\n\n" if holds else ".\n\n"))

    text.append(BUILT_TEXT)
    return "".join(text)


def document(run, parameters, design, inductor, resistor, capacitor, grid, lever_text=""):
    corners = list(parameters)
    text = [f".. Generated by make model-sweep (python3 -m borlume.model_sweep) from the model runs in {run}\n"
            f".. at commit {commit()}. Do not edit by hand.\n\n"]
    text.append("Receiver model sweep\n====================\n\n")
    text.append(
        "The receiver model is fed at each corner by its own block simulations, which hold the extracted TIA core "
        "with the other blocks as schematics. Every figure below is from the model. The inductor keeps Q = 8 at "
        "500 MHz. RF is given as its drawn value, and each corner scales it by its own measured ratio to the drawn "
        f"{DESIGN_RESISTANCE / 1e3:g} kohm. CF is given as the drawn MIM, and the difference from the drawn 2 fF is added to the measured "
        f"feedback capacitance, which also holds about 1 fF of wiring. The design point is 10 nH, {DESIGN_RESISTANCE / 1e3:g} kohm and "
        "2 fF.\n\n")
    text.append(
        "Poles are listed below 5 GHz as frequency in GHz with their Q, the upper one of each complex pair. A star "
        "marks a pole of the input network, whose frequency moves by at least 0.2 % per % of inductance. The input "
        "pair is the lowest complex pair of the input network at any frequency, and the input poles count as "
        "complex when that pair lies below 5 GHz. The loop margin is the worst over every 0 dB crossing of the TIA "
        "loop (count in parentheses), with the phase unwrapped from 1 MHz. Bandwidth is the chain's -3 dB point "
        "against 10 MHz, noise is input-referred over 1 to 500 MHz, and sensitivity is the peak-to-peak "
        "photocurrent for a BER of 1e-12 with the 20 mV offset limit.\n\n")

    text.append(lever_text)

    # design point
    text.append("\nDesign point\n------------\n\n")
    rows = []
    for corner in corners:
        p, point = parameters[corner], design[corner]
        rows.append([corner, f"{p.feedback_resistance / 1e3:.2f}", f"{p.feedback_capacitance * 1e15:.2f}",
                     f"{p.switch_resistance:.0f}", pole_text(point["poles"]), pair_text(point["pair"]),
                     margin_text(point), f"{point['bandwidth']:.0f}", f"{point['noise']:.1f}",
                     f"{point['sensitivity']:.2f}"])
    text.append(table(f"Model at 10 nH, {DESIGN_RESISTANCE / 1e3:g} kohm and 2 fF",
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
                             ["Corner", "Combinations", f"L (nH) at {DESIGN_RESISTANCE / 1e3:g} kohm and 2 fF", "Smallest L"], rows))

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
    parser = argparse.ArgumentParser(description="sweep the receiver model over its sensitivity levers, L, RF and CF")
    parser.add_argument("run", help="signoff output folder of the model bench")
    parser.add_argument("output", help="RST file to write")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--crossed", help="signoff output folder of the model bench at the crossed corners")
    arguments = parser.parse_args(argv)
    try:
        locked = arguments.corners.split(",")
        parameters = load(arguments.run, locked)
        if "tt" not in parameters:
            raise SweepError("the levers need tt among the corners")
        corners = {name: Corner(parameters[name], mim_corner(arguments.run, name), measured, False)
                   for name, measured in chain_figures(arguments.run, locked).items()}
        if arguments.crossed:
            names = sorted(os.listdir(os.path.join(arguments.crossed, "spec", "model")))
            crossed = load(arguments.crossed, names)
            corners.update({name: Corner(crossed[name], mim_corner(arguments.crossed, name), measured, True)
                            for name, measured in chain_figures(arguments.crossed, names).items()})
        lever_text = lever_document(arguments.run, arguments.crossed, corners, "tt", *levers(corners, "tt", print))
        results = sweep(parameters, print)
        text = document(arguments.run, parameters, *results, lever_text=lever_text)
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
