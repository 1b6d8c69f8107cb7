"""Receiver model: transimpedance, noise, inter-symbol interference and BER.

Every parameter comes from block simulations at the corner in hand. The
equations take s as a numpy array of complex frequencies, and the poles come
from the same node equations in descriptor form.
"""

import dataclasses
import json
import math
import os
import re
import subprocess
import sys

import control
import numpy as np
from scipy import linalg, optimize, special

from borlume import noise_split, stimulus
from borlume.raw import RawError, read_raw

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
INDUCTANCE = 10e-9
INDUCTOR_Q = 8.0
INDUCTOR_Q_FREQUENCY = 500e6
BER_TARGET = 1e-12
OFFSET_LIMIT = 20e-3
NOISE_BAND = (1e6, 500e6)
OUTPUT_BAND = (1e6, 20e9)
REFERENCE_FREQUENCY = 10e6
SAMPLES_PER_UI = 64
MAX_LATENCY_BITS = 4
NANOSECOND = 1e-9
STEADY_CURRENTS_UA = (0, 2, 5, 10, 20, 50, 100)
AMBIENT_UA = 100
LOOP_CURRENTS_UA = (2, 100)
DC_NOISE_FREQUENCIES = (10e6, 100e6, 1e9)
# the loop nulls OUT - VREF to the core's offset, which reads as up to about 1.5 uA of light
CURRENT_TOLERANCE = 1.5e-6
SHOT_NOISE_NOTE = ("note: ngspice's sources make no shot noise, so the model adds 2 q I of the steady light "
                   "at the pixel to the dc_cancel noise that the block simulation gives")


class ModelError(RuntimeError):
    pass


@dataclasses.dataclass
class Parameters:
    temperature: float                  # K
    core_gain: float                    # magnitude, the core inverts
    core_zero_time: float               # s, right-half-plane zero as (1 - s t)
    core_denominator: list              # s, s^2, s^3 coefficients
    input_capacitance: float
    input_time_constant: float
    feedback_resistance: float
    feedback_capacitance: float
    switch_resistance: float
    pixel_capacitance: float            # photodiode, well diode, switch and wiring
    pixel_conductance: float            # pixel bias resistor
    sum_capacitance: float
    inductance: float
    inductor_resistance: float
    limiter_gain: float
    limiter_highpass: float             # rad/s, the offset loop's corner
    limiter_zero_time: float
    limiter_denominator: list
    noise_frequency: list
    core_noise: list                    # V/rtHz at tin, tin held
    reference_noise: list               # V/rtHz at vref
    limiter_noise: list                 # V/rtHz at the limiter input, per block
    offset_loop_noise: list
    bias_noise: list
    load_noise: list
    section_frequency: float = 0.0      # Hz, a filter after the limiter, 0 for none
    section_q: float = None             # a second-order section, or None for a lone real pole
    steady_current: float = 0.0         # A, steady light on the selected pixel
    dc_highpass: float = 0.0            # rad/s, dc_cancel's loop crossing, 0 for none
    dc_noise: list = None               # A/rtHz from dc_cancel into tin, on noise_frequency

    def save(self, path):
        with open(path, "w") as handle:
            json.dump(dataclasses.asdict(self), handle, indent=1)

    @classmethod
    def load(cls, path):
        with open(path) as handle:
            return cls(**json.load(handle))

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)


def inductor_loss(inductance):
    return 2 * math.pi * INDUCTOR_Q_FREQUENCY * inductance / INDUCTOR_Q


# transfer functions

def polynomial(s, coefficients):
    result = 1
    for power, coefficient in enumerate(coefficients, 1):
        result = result + coefficient * s**power
    return result


def core_gain(s, p):
    return -p.core_gain * (1 - s * p.core_zero_time) / polynomial(s, p.core_denominator)


def limiter_gain(s, p):
    gain = p.limiter_gain * (1 + s * p.limiter_zero_time) / polynomial(s, p.limiter_denominator)
    if p.limiter_highpass == 0:
        return gain
    return gain * s / (s + p.limiter_highpass)


def section(s, p):
    if not p.section_frequency:
        return 1
    w = 2 * np.pi * p.section_frequency
    if p.section_q is None:
        return 1 / (1 + s / w)
    return w**2 / (s**2 + s * w / p.section_q + w**2)


def dc_highpass(s, p):
    if not p.dc_highpass:
        return 1
    return s / (s + p.dc_highpass)


def tia(s, p):
    """Pieces of the shunt-feedback TIA with its input network, at s."""
    A = core_gain(s, p)
    Y_in = s * p.input_capacitance / (1 + s * p.input_time_constant)
    Y_f = 1 / p.feedback_resistance + s * p.feedback_capacitance
    Z_L = s * p.inductance + p.inductor_resistance
    Y_p = s * p.pixel_capacitance + p.pixel_conductance
    Y_s = s * p.sum_capacitance
    R_on = p.switch_resistance

    # looking back from tin, and the short-circuit current into tin per pixel current
    Z_rest = 1 / (Y_s + 1 / Z_L)
    Z_up = 1 / (Y_s + 1 / (R_on + 1 / Y_p))
    Y_source = 1 / (Z_L + Z_up)
    G = (1 / (R_on + Z_rest)) / (Y_p + 1 / (R_on + Z_rest)) * (1 / Z_L) / (Y_s + 1 / Z_L)

    D = Y_source + Y_in + Y_f * (1 - A)
    return dict(A=A, Y_in=Y_in, Y_f=Y_f, Z_L=Z_L, Y_p=Y_p, Z_up=Z_up, Y_source=Y_source, G=G, D=D,
                # photocurrent leaves the pixel node
                Z=-A * G / D,
                loop=-A * Y_f / (Y_source + Y_in + Y_f))


def chain(s, p):
    return tia(s, p)["Z"] * dc_highpass(s, p) * limiter_gain(s, p) * section(s, p)


def tin_transimpedance(s, p):
    """OUT against a current into TIN, the path that dc_cancel's loop closes."""
    network = tia(s, p)
    return network["A"] / network["D"]


def response(p, frequency, transfer=chain):
    return transfer(2j * np.pi * np.asarray(frequency, dtype=float), p)


def three_db(frequency, gain, what):
    """First -3 dB point above 10 MHz against the value at 10 MHz."""
    relative = gain / at(frequency, gain, REFERENCE_FREQUENCY)
    below = np.nonzero((frequency > REFERENCE_FREQUENCY) & (relative < 1 / np.sqrt(2)))[0]
    if below.size == 0:
        raise ModelError(f"{what} stays within 3 dB up to 20 GHz")
    k = below[0]
    x = np.log10(frequency[k - 1:k + 1])
    y = 20 * np.log10(relative[k - 1:k + 1])
    return 10 ** np.interp(-10 * np.log10(2), y[::-1], x[::-1])


def bandwidth(p, transfer=chain):
    frequency = np.logspace(np.log10(REFERENCE_FREQUENCY), np.log10(OUTPUT_BAND[1]), 4000)
    return three_db(frequency, np.abs(response(p, frequency, transfer)), "the response")


def phase_margin(loop, frequency):
    """Worst phase margin over every 0 dB crossing of the loop gain.

    The phase is unwrapped from the lowest frequency, where a negative
    feedback loop sits near 0 degrees, so a lag past 180 degrees reads as a
    negative margin."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    crossings = np.nonzero(np.diff(np.sign(magnitude - 1)) != 0)[0]
    if crossings.size == 0:
        raise ModelError("the loop gain never crosses 0 dB")
    margins = []
    for k in crossings:
        t = (1 - magnitude[k]) / (magnitude[k + 1] - magnitude[k])
        margins.append(180 + phase[k] + t * (phase[k + 1] - phase[k]))
    return min(margins), len(margins)


def tia_poles(p, below=5e9):
    """Natural frequencies of the TIA with its input network, below a frequency.

    They are the finite generalized eigenvalues of the node equations
    (F + s E) x = 0, with the core as the state-space form that python-control
    gives for its transfer. Time is in ns, to keep the matrices near unity."""
    scale = 1 / NANOSECOND
    numerator = [-p.core_gain * -p.core_zero_time * scale, -p.core_gain]
    denominator = [c * scale**k for k, c in enumerate(p.core_denominator, 1)][::-1] + [1]
    if p.core_zero_time and not p.core_denominator:
        raise ModelError("a core zero without a pole has no state-space form")
    core = control.ss(control.tf(numerator if p.core_zero_time else numerator[1:], denominator))
    states = core.nstates

    # unknowns: v_pix, v_sum, v_tin, v_out, i_L, i_in, then the core's states
    pix, sum_, tin, out, inductor, inner = range(6)
    size = 6 + states
    F = np.zeros((size, size))
    E = np.zeros((size, size))
    g_on = 1 / p.switch_resistance
    g_f = 1 / p.feedback_resistance

    F[pix, [pix, sum_]] = [p.pixel_conductance + g_on, -g_on]
    E[pix, pix] = p.pixel_capacitance * scale
    F[sum_, [pix, sum_, inductor]] = [-g_on, g_on, 1]
    E[sum_, sum_] = p.sum_capacitance * scale
    F[inductor, [sum_, tin, inductor]] = [1, -1, -p.inductor_resistance]
    E[inductor, inductor] = -p.inductance * scale
    F[tin, [inductor, inner, tin, out]] = [-1, 1, g_f, -g_f]
    E[tin, [tin, out]] = [p.feedback_capacitance * scale, -p.feedback_capacitance * scale]
    F[inner, inner] = 1
    E[inner, [inner, tin]] = [p.input_time_constant * scale, -p.input_capacitance * scale]

    # core: s x = A x + B v_tin, v_out = C x + D v_tin
    rows = slice(6, size)
    F[rows, rows] = -core.A
    E[rows, rows] = np.eye(states)
    F[rows, tin] = -core.B[:, 0]
    F[out, out] = 1
    F[out, rows] = -core.C[0]
    F[out, tin] = -core.D[0, 0]

    eigenvalues = linalg.eigvals(-F, E)
    poles = eigenvalues[np.isfinite(eigenvalues)] * scale
    return poles[np.abs(poles) < 2 * np.pi * below]


def check_stable(p):
    poles = tia_poles(p, below=1e13)
    if np.any(poles.real >= 0):
        worst = poles[np.argmax(poles.real)]
        raise ModelError(f"the TIA loop is unstable, pole at {worst / (2 * np.pi * 1e6):.4g} MHz")


# noise

def shot_noise(current):
    """Shot noise density of a steady current, A/rtHz."""
    return math.sqrt(2 * ELECTRON * current)


def source_densities(p, frequency):
    """Input-referred noise density of each source, A^2/Hz at the pixel."""
    network = tia(2j * np.pi * frequency, p)
    four_kt = 4 * BOLTZMANN * p.temperature
    G, Y_p = network["G"], network["Y_p"]
    at_tin = 1 / np.abs(G)**2
    after_tia = 1 / np.abs(network["Z"])**2

    def density(values):
        return np.interp(np.log(frequency), np.log(p.noise_frequency), np.square(values))

    dc_cancel = density(p.dc_noise) * at_tin if p.dc_noise is not None else np.zeros_like(frequency)
    return {
        "feedback_resistor": four_kt / p.feedback_resistance * at_tin,
        "pixel_bias": four_kt * p.pixel_conductance * np.ones_like(frequency),
        "switch": four_kt * p.switch_resistance * np.abs(Y_p)**2,
        "inductor_loss": four_kt * p.inductor_resistance * at_tin / np.abs(network["Z_L"] + network["Z_up"])**2,
        "core": density(p.core_noise) * np.abs(network["Y_source"] + network["Y_in"] + network["Y_f"])**2 * at_tin,
        "reference": density(p.reference_noise) * after_tia,
        "limiter": density(p.limiter_noise) * after_tia,
        "offset_loop": density(p.offset_loop_noise) * after_tia,
        "bias": density(p.bias_noise) * after_tia,
        "next_stage": density(p.load_noise) * after_tia,
        "dc_cancel": dc_cancel,
        "shot": shot_noise(p.steady_current)**2 * np.ones_like(frequency),
    }


def integrate(frequency, density):
    return float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(frequency)))


def input_noise(p, band=NOISE_BAND, points=2000):
    """Input-referred rms noise over the band, in total and by source."""
    frequency = np.logspace(np.log10(band[0]), np.log10(band[1]), points)
    powers = {name: integrate(frequency, density) for name, density in source_densities(p, frequency).items()}
    return math.sqrt(sum(powers.values())), powers


def band_noise(frequency, density, band=OUTPUT_BAND):
    """rms of a sampled noise density over a band that the samples must cover."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise ModelError("a noise spectrum needs a density at each of two or more frequencies")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)):
        raise ModelError("a noise spectrum must rise in frequency and be finite")
    if frequency[0] > band[0] * (1 + 1e-6) or frequency[-1] < band[1] * (1 - 1e-6):
        raise ModelError(f"the noise spectrum covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                         f"not {band[0]:.4g} to {band[1]:.4g} Hz")

    # the band's ends fall between samples
    power = density**2
    inside = (frequency > band[0]) & (frequency < band[1])
    ends = np.interp(np.log(band), np.log(frequency), power)
    grid = np.concatenate([[band[0]], frequency[inside], [band[1]]])
    return math.sqrt(integrate(grid, np.concatenate([[ends[0]], power[inside], [ends[1]]])))


def noise_bandwidth(frequency, gain, band=OUTPUT_BAND):
    """Integral of |gain|^2 over the band, against |gain| at 10 MHz squared."""
    magnitude = np.abs(gain)
    return band_noise(frequency, magnitude, band)**2 / abs(at(frequency, magnitude, REFERENCE_FREQUENCY))**2


def output_noise(p, points=4000):
    """rms noise at OUTP - OUTN, over the whole output band."""
    frequency = np.logspace(np.log10(OUTPUT_BAND[0]), np.log10(OUTPUT_BAND[1]), points)
    total = sum(source_densities(p, frequency).values())
    return math.sqrt(integrate(frequency, total * np.abs(response(p, frequency))**2))


# inter-symbol interference

def pulse_response(p, transfer=chain, bit_count=127, unit_interval=stimulus.UNIT_INTERVAL,
                   edge=stimulus.EDGE, samples=SAMPLES_PER_UI):
    """Response to one bit of 1 A, periodic over the pattern's length."""
    count = bit_count * samples
    step = unit_interval / samples
    time = np.arange(count) * step
    if edge > 0:
        pulse = np.clip(time / edge, 0, 1) - np.clip((time - unit_interval) / edge, 0, 1)
    else:
        pulse = (time < unit_interval).astype(float)
    frequency = np.fft.rfftfreq(count, step)
    return np.fft.irfft(np.fft.rfft(pulse) * response(p, frequency, transfer), count)


def eye_opening(pulse, bits, samples=SAMPLES_PER_UI):
    """Best vertical opening over sampling phase and latency, per 1 A of swing.

    Each bit's sample is classed by the bit that was sent, so an inverting
    chain gives a negative opening."""
    bits = np.asarray(bits)
    if pulse.size != bits.size * samples:
        raise ModelError("the pulse response does not span the pattern")
    best = -np.inf
    for phase in range(samples * MAX_LATENCY_BITS):
        latency, offset = divmod(phase, samples)
        taps = pulse[offset::samples]
        levels = np.fft.irfft(np.fft.rfft(bits) * np.fft.rfft(taps), bits.size)
        sent = np.roll(bits, latency)
        opening = levels[sent == 1].min() - levels[sent == 0].max()
        best = max(best, opening)
    return best


def prbs7_bits():
    return np.array(stimulus.prbs7(127))


# bit error rate

def ber(q):
    return 0.5 * special.erfc(q / math.sqrt(2))


def q_for_ber(target=BER_TARGET):
    return optimize.brentq(lambda q: math.log(ber(q)) - math.log(target), 1, 20)


def sensitivity(half_opening, noise_rms, offset, target=BER_TARGET):
    """Smallest peak-to-peak current with a BER of at most the target.

    half_opening is the eye's half opening per ampere of swing, noise_rms and
    offset are in the same units as half_opening times amperes."""
    if half_opening <= 0:
        raise ModelError("the eye is closed by inter-symbol interference at every current")
    return (q_for_ber(target) * noise_rms + offset) / half_opening


def ber_curve(half_opening, noise_rms, offset, currents):
    q = (half_opening * np.asarray(currents) - offset) / noise_rms
    return ber(q)


# figures

def figures(p):
    check_stable(p)
    reference = abs(response(p, [REFERENCE_FREQUENCY])[0])
    sigma = output_noise(p)
    half_opening = eye_opening(pulse_response(p), prbs7_bits()) / 2
    frequency = np.logspace(6, np.log10(OUTPUT_BAND[1]), 4000)
    try:
        margin, crossings = phase_margin(tia(2j * np.pi * frequency, p)["loop"], frequency)
    except ModelError:
        # a loop gain above 0 dB out to 20 GHz, as in an ideal core
        margin, crossings = None, 0
    noise, powers = input_noise(p)
    shorted = p.replace(inductance=1e-15, inductor_resistance=inductor_loss(1e-15))
    band = np.logspace(np.log10(OUTPUT_BAND[0]), np.log10(OUTPUT_BAND[1]), 4000)
    return dict(
        sens_ua_pp=1e6 * sensitivity(half_opening, sigma, OFFSET_LIMIT),
        model_bw_mhz=bandwidth(p) / 1e6,
        model_noise_bw_mhz=noise_bandwidth(band, response(p, band)) / 1e6,
        model_bw_no_inductor_mhz=bandwidth(shorted) / 1e6,
        model_zt_dbohm=20 * math.log10(reference),
        model_noise_na=1e9 * noise,
        model_output_noise_mv=1e3 * sigma,
        model_noise_ua_rms=1e6 * sigma / reference,
        model_offset_ua=1e6 * OFFSET_LIMIT / reference,
        model_eye_fraction=half_opening * 2 / reference,
        model_loop_margin_deg=margin,
        model_loop_crossings=crossings,
        noise_powers=powers,
    )


def light_sensitivity(p):
    """Sensitivity in uA pp, as figures() gives it, without the other figures."""
    half_opening = eye_opening(pulse_response(p), prbs7_bits()) / 2
    return 1e6 * sensitivity(half_opening, output_noise(p), OFFSET_LIMIT)


def combined_highpass(first, second):
    """-3 dB point of two first-order high-passes in cascade, in the corners' unit."""
    total = first**2 + second**2
    return math.sqrt((total + math.sqrt(total**2 + 4 * first**2 * second**2)) / 2)


def under_light(p, current, state):
    """Parameters at a steady current: dc_cancel's noise and corner, the switch
    as the light's own current leaves it, and the light's shot noise."""
    return p.replace(steady_current=current, dc_highpass=state["highpass"], dc_noise=state["noise"],
                     switch_resistance=p.switch_resistance * state["switch_ratio"])


# block simulations

BLOCKS = {"tia_core", "sel_decoder", "limiter", "offset_loop", "bias", "test_injector", "dc_cancel"}
CORE_LABELS = {"n1", "n2", "vcore", "vpb", "pwdnb"}


def run_deck(name, root, run_dir):
    with open(os.path.join(root, "benches", name + ".sp")) as handle:
        text = handle.read().replace("$ROOT", root)
    deck = os.path.join(run_dir, name + ".sp")
    log = os.path.join(run_dir, name + ".log")
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", name + ".sp", "-o", name + ".log"], cwd=run_dir,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    errors = [line for line in output.splitlines()
              if re.search(r"\berror\b|is not available|no such vector", line, re.I)]
    if result.returncode != 0 or errors:
        raise ModelError(f"{name}: ngspice failed ({result.returncode}): " + "; ".join(errors[:3]))
    return output


def printed(output, name):
    match = re.search(rf"^{name} = (\S+)\s*$", output, re.M)
    if not match:
        raise ModelError(f"no '{name} = ' line in the simulation output")
    try:
        return float(match.group(1))
    except ValueError:
        raise ModelError(f"'{name}' is not a number: {match.group(1)}") from None


def vector(raw, name):
    # a let vector copied from a node voltage is written as v(name)
    for key in (name, f"v({name})", f"i({name})"):
        if key in raw:
            values = raw[key]
            break
    else:
        raise ModelError(f"no vector {name} in the simulation output")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"vector {name} holds a value that is not finite")
    return values


def at(frequency, values, target):
    return values[np.argmin(np.abs(frequency - target))]


def fit(frequency, measured, model, start, band):
    """Least squares on the complex logarithm of the ratio to the measurement."""
    keep = (frequency >= band[0]) & (frequency <= band[1])
    s = 2j * np.pi * frequency[keep] * NANOSECOND

    def residual(x):
        error = np.log(model(s, x) / measured[keep])
        return np.concatenate([error.real, error.imag])

    result = optimize.least_squares(residual, start, method="lm", max_nfev=20000)
    if not result.success:
        raise ModelError(f"fit did not converge: {result.message}")
    return result.x, float(np.sqrt(np.mean(residual(result.x)**2)))


def core_fit(frequency, gain):
    def model(s, x):
        return -np.exp(x[0]) * (1 - s * x[1]) / polynomial(s, np.exp(x[2:]))
    tau = 1 / (2 * np.pi * 3)
    start = [np.log(abs(gain[0])), 0.0, np.log(3 * tau), np.log(3 * tau**2), np.log(tau**3)]
    x, error = fit(frequency, gain, model, start, (1e6, 10e9))
    return dict(core_gain=float(np.exp(x[0])), core_zero_time=float(x[1]) * NANOSECOND,
                core_denominator=[float(c) * NANOSECOND**k for k, c in enumerate(np.exp(x[2:]), 1)]), error


def limiter_fit(frequency, gain):
    def model(s, x):
        return np.exp(x[0]) * s / (s + np.exp(x[1])) * (1 + s * x[2]) / polynomial(s, np.exp(x[3:]))
    tau = 1 / (2 * np.pi * 1.5)
    corner = 2 * np.pi * frequency[0] * NANOSECOND * abs(np.tan(np.angle(gain[0])))
    start = [np.log(np.abs(gain).max()), np.log(max(corner, 1e-6)), 0.0,
             np.log(3 * tau), np.log(3 * tau**2), np.log(tau**3)]
    x, error = fit(frequency, gain, model, start, (1e6, 10e9))
    return dict(limiter_gain=float(np.exp(x[0])), limiter_highpass=float(np.exp(x[1])) / NANOSECOND,
                limiter_zero_time=float(x[2]) * NANOSECOND,
                limiter_denominator=[float(c) * NANOSECOND**k for k, c in enumerate(np.exp(x[3:]), 1)]), error


def noise_by_block(raw, gain):
    """Output noise density of the limiter bench's devices, summed per block
    and referred to the limiter input."""
    devices = {name for name in raw if name.startswith("onoise.")}

    # a generator's vector is named after its device's, plus one more field
    totals = [name for name in devices
              if not any(name[:k] in devices for k in range(len(name)) if name[k] == ".")]
    blocks = {"xlim": "limiter", "xos": "offset_loop", "xbias": "bias", "xload": "next_stage", "xinj": "bias"}
    power = {block: 0 for block in set(blocks.values())}
    for name in totals:
        path = name.split(".")
        if len(path) < 4 or path[2] not in blocks:
            raise ModelError(f"noise source {name} belongs to no known block")
        power[blocks[path[2]]] = power[blocks[path[2]]] + vector(raw, name)**2
    if not totals:
        raise ModelError("the limiter noise run gave no device contributions")
    return {block: np.sqrt(value) / np.abs(gain) for block, value in power.items()}


def measure(root, run_dir, temperature):
    """Run the block decks and the transistor chain, return parameters and
    the chain's own figures."""
    core_log = run_deck("model_core", root, run_dir)
    levels = {name: printed(core_log, name) for name in ("out_level", "ref_level")}
    with open(os.path.join(run_dir, "levels.spice"), "w") as handle:
        handle.write(".param " + " ".join(f"{k}={v:.6g}" for k, v in levels.items()) + "\n")
    run_deck("model_limiter", root, run_dir)
    run_deck("model_chain", root, run_dir)

    def load(name):
        try:
            return read_raw(os.path.join(run_dir, name + ".raw"))
        except RawError as error:
            raise ModelError(str(error)) from None

    core, pixel, sum_run = load("model_core"), load("model_pixel"), load("model_sum")
    frequency = vector(core, "frequency")
    omega = 2 * np.pi * frequency

    # core, input and feedback
    values, core_error = core_fit(frequency, vector(core, "core_gain"))
    Y_in = vector(core, "core_admittance")
    (capacitance, time_constant), _ = fit(
        frequency, Y_in, lambda s, x: s * np.exp(x[0]) / (1 + s * np.exp(x[1])),
        [np.log(at(frequency, Y_in.imag / omega, 1e8) / NANOSECOND), np.log(0.01)], (1e7, 5e9))
    Y_f = vector(core, "feedback_admittance")
    values.update(input_capacitance=float(np.exp(capacitance)) * NANOSECOND,
                  input_time_constant=float(np.exp(time_constant)) * NANOSECOND,
                  feedback_resistance=float(1 / at(frequency, Y_f.real, REFERENCE_FREQUENCY)),
                  feedback_capacitance=float(at(frequency, Y_f.imag / omega, 1e8)))

    # switch and the nodes either side
    # the switch's conductance is H Y_node, so these never take the difference of two
    # nearly equal admittances
    R_on = printed(core_log, "switch_ron_ohm")
    Y_node = -1 / vector(pixel, "pixel_voltage")
    H = vector(sum_run, "switch_transfer")
    Y_p = Y_node * (1 - H)
    Y_s = vector(sum_run, "sum_admittance") - (1 - H) * H * Y_node
    values.update(switch_resistance=R_on,
                  pixel_capacitance=float(at(frequency, Y_p.imag / omega, 1e8)),
                  pixel_conductance=float(at(frequency, Y_p.real, 1e6)),
                  sum_capacitance=float(at(frequency, Y_s.imag / omega, 1e8)),
                  inductance=INDUCTANCE, inductor_resistance=inductor_loss(INDUCTANCE))

    # limiter with its offset loop
    limiter = load("model_limiter")
    limiter_values, limiter_error = limiter_fit(vector(limiter, "frequency"), vector(limiter, "limiter_gain"))
    values.update(limiter_values)

    # noise densities
    core_noise = load("model_noise_core")
    blocks = noise_by_block(load("model_noise_limiter"), vector(limiter, "limiter_gain"))
    values.update(noise_frequency=vector(core_noise, "frequency").tolist(),
                  core_noise=vector(core_noise, "inoise_spectrum").tolist(),
                  reference_noise=vector(load("model_noise_vref"), "onoise_spectrum").tolist(),
                  limiter_noise=blocks["limiter"].tolist(), offset_loop_noise=blocks["offset_loop"].tolist(),
                  bias_noise=blocks["bias"].tolist(), load_noise=blocks["next_stage"].tolist())
    parameters = Parameters(temperature=temperature, **values)

    # dc_cancel in the dark is part of the receiver's own figures
    steady = measure_steady_light(root, run_dir, parameters)
    parameters = under_light(parameters, 0.0, steady[0])

    # transistor chain
    chain_ac = load("model_chain_ac")
    chain_frequency = vector(chain_ac, "frequency")
    chain_response = vector(chain_ac, "chain_transimpedance")
    chain_bw = three_db(chain_frequency, np.abs(chain_response), "the transistor chain")
    chain_noise, groups = transistor_noise(root, run_dir)
    chain_reference = abs(at(chain_frequency, chain_response, REFERENCE_FREQUENCY))
    whole_band = load("model_chain_onoise")
    chain_output_noise = band_noise(vector(whole_band, "frequency"), vector(whole_band, "onoise_spectrum"))
    transistors = dict(chain_bw_mhz=chain_bw / 1e6,
                       chain_noise_bw_mhz=noise_bandwidth(chain_frequency, chain_response) / 1e6,
                       chain_zt_dbohm=20 * np.log10(chain_reference),
                       chain_noise_na=1e9 * chain_noise,
                       chain_output_noise_mv=1e3 * chain_output_noise,
                       chain_noise_ua_rms=1e6 * chain_output_noise / chain_reference,
                       core_fit_error_pct=100 * core_error, limiter_fit_error_pct=100 * limiter_error)
    chain_noise_run = load("model_chain_noise")
    curves = dict(frequency=chain_frequency, chain=chain_response,
                  noise_frequency=vector(chain_noise_run, "frequency"),
                  chain_noise=vector(chain_noise_run, "inoise_spectrum"))
    return parameters, transistors, curves, groups, steady


def dc_loop(frequency, through):
    """Crossing frequency and phase margin of dc_cancel's loop, or None for an
    idle loop.

    through is the share of the light that the block carries, T / (1 + T) of
    its loop gain T, so T follows without opening the loop."""
    loop = through / (1 - through)
    magnitude = np.abs(loop)
    if magnitude[-1] >= 1:
        raise ModelError("dc_cancel's loop gain stays above 0 dB to the end of its sweep")
    if magnitude[0] < 1:
        return None
    margin, count = phase_margin(loop, frequency)
    if count != 1:
        raise ModelError(f"dc_cancel's loop gain crosses 0 dB {count} times")
    k = np.nonzero(magnitude < 1)[0][0]
    x, y = np.log(frequency[k - 1:k + 1]), np.log(magnitude[k - 1:k + 1])
    return dict(crossing=float(np.exp(np.interp(0, y[::-1], x[::-1]))), margin=float(margin))


def measure_steady_light(root, run_dir, p):
    """The switch's resistance and dc_cancel's current, loop and noise at each
    steady current. dc_cancel's loop is closed around a transimpedance that
    carries the core's own from TIN to OUT at DC."""
    core_log = run_deck("model_core_light", root, run_dir)
    switch = {light: printed(core_log, f"switch_ron_{light}") for light in STEADY_CURRENTS_UA}
    if not all(value > 0 for value in switch.values()):
        raise ModelError("the switch resistance under steady light is not positive")

    # the core's own levels, without the current that dc_cancel gives in the dark
    levels = {name: printed(core_log, name) for name in ("out_level", "ref_level", "tin_level")}
    levels["rtia"] = abs(tin_transimpedance(2j * np.pi * 1e3, p))
    with open(os.path.join(run_dir, "light_levels.spice"), "w") as handle:
        handle.write(".param " + " ".join(f"{k}={v:.6g}" for k, v in levels.items()) + "\n")
    log = run_deck("model_dc_cancel", root, run_dir)
    return read_steady_light(run_dir, log, switch, p.noise_frequency)


def read_steady_light(run_dir, log, switch, noise_grid):
    """dc_cancel's state at each steady current from its deck's output, with
    its noise on the grid of the model's other sources."""

    steady = {}
    for light in STEADY_CURRENTS_UA:
        current = printed(log, f"dc_current_{light}")
        if light and abs(current - light * 1e-6) > 0.02 * light * 1e-6 + CURRENT_TOLERANCE:
            raise ModelError(f"dc_cancel carries {1e6 * current:.4g} uA under {light} uA of steady light")

        try:
            loop_run = read_raw(os.path.join(run_dir, f"model_dc_loop_{light}.raw"))
            noise_run = read_raw(os.path.join(run_dir, f"model_dc_noise_{light}.raw"))
        except RawError as error:
            raise ModelError(str(error)) from None
        frequency = vector(loop_run, "frequency").real
        loop = dc_loop(frequency, vector(loop_run, "through"))
        if loop is None and light:
            raise ModelError(f"dc_cancel's loop gain stays below 0 dB at {light} uA")

        noise_frequency = vector(noise_run, "frequency").real
        density = vector(noise_run, "onoise_spectrum").real
        if noise_frequency[0] > noise_grid[0] * (1 + 1e-6) or noise_frequency[-1] < noise_grid[-1] * (1 - 1e-6):
            raise ModelError("dc_cancel's noise run does not cover the model's noise band")
        noise = np.sqrt(np.interp(np.log(noise_grid), np.log(noise_frequency), density**2))
        steady[light] = dict(current=current, loop=loop, noise=noise.tolist(),
                             highpass=2 * np.pi * loop["crossing"] if loop else 0.0,
                             switch_ratio=switch[light] / switch[0])
    return steady


def transistor_noise(root, run_dir):
    """The chain's input noise and its split by device groups, from the
    netlist that was simulated, so the extracted core's renumbered fingers
    are grouped by the nets that they reach."""
    try:
        total, devices = noise_split.read_spectra(read_raw(os.path.join(run_dir, "model_chain_noise.raw")))
        texts = []
        for path in (os.path.join(run_dir, "model_chain.sp"), os.path.join(run_dir, "cells.spice"),
                     os.path.join(root, "spice", "borlume.spice"), os.path.join(root, "benches", "harness.spice")):
            with open(path) as handle:
                texts.append(handle.read())
        texts[0] = texts[0].split("\n", 1)[1]
        groups = noise_split.split(devices, noise_split.read_netlist("\n".join(texts)), BLOCKS, CORE_LABELS)
    except (OSError, ValueError, KeyError) as error:
        raise ModelError(f"transistor noise split: {error}") from None
    return total, groups


def write_curves(path, p, curves, figures_):
    frequency = curves["frequency"]
    model = response(p, frequency)
    noise_frequency = curves["noise_frequency"]
    density = np.sqrt(sum(source_densities(p, noise_frequency).values()))
    with open(path, "w") as handle:
        json.dump(dict(frequency=frequency.tolist(), chain_db=(20 * np.log10(np.abs(curves["chain"]))).tolist(),
                       model_db=(20 * np.log10(np.abs(model))).tolist(),
                       noise_frequency=noise_frequency.tolist(), chain_noise=curves["chain_noise"].tolist(),
                       model_noise=density.tolist(), figures={k: v for k, v in figures_.items()
                                                              if k != "noise_powers" and v is not None}), handle)


def steady_light_figures(p, steady):
    """Sensitivity at each steady current, and the figures of dc_cancel and
    the shot noise beside the ambient one."""
    sweep = dict(steady_ua=list(STEADY_CURRENTS_UA), sens_ua_pp=[], dc_corner_khz=[],
                 dc_noise_100mhz_pa_rthz=[], shot_noise_pa_rthz=[])
    for light in STEADY_CURRENTS_UA:
        lit = under_light(p, light * 1e-6, steady[light])
        sweep["sens_ua_pp"].append(light_sensitivity(lit))
        sweep["dc_corner_khz"].append(lit.dc_highpass / (2e3 * math.pi))
        sweep["dc_noise_100mhz_pa_rthz"].append(1e12 * noise_at(lit, 100e6))
        sweep["shot_noise_pa_rthz"].append(1e12 * shot_noise(lit.steady_current))

    ambient = under_light(p, AMBIENT_UA * 1e-6, steady[AMBIENT_UA])
    reference = abs(response(ambient, [REFERENCE_FREQUENCY])[0])
    lines = dict(sens_ambient_ua_pp=sweep["sens_ua_pp"][STEADY_CURRENTS_UA.index(AMBIENT_UA)],
                 steady_current_ua=AMBIENT_UA,
                 model_noise_ambient_ua_rms=1e6 * output_noise(ambient) / reference,
                 shot_noise_pa_rthz=1e12 * shot_noise(ambient.steady_current),
                 switch_resistance_ambient_ohm=ambient.switch_resistance)
    for frequency in DC_NOISE_FREQUENCIES:
        lines[f"dc_noise_{frequency_name(frequency)}_pa_rthz"] = 1e12 * noise_at(ambient, frequency)
    lines["dc_noise_dark_100mhz_pa_rthz"] = 1e12 * noise_at(p, 100e6)
    for light in LOOP_CURRENTS_UA:
        lines[f"dc_corner_{light}ua_khz"] = steady[light]["loop"]["crossing"] / 1e3
        lines[f"dc_margin_{light}ua_deg"] = steady[light]["loop"]["margin"]
    lines["dc_corner_dark_khz"] = p.dc_highpass / (2e3 * math.pi)
    lines["dc_current_dark_ua"] = 1e6 * steady[0]["current"]
    lines["highpass_ambient_khz"] = combined_highpass(p.limiter_highpass, ambient.dc_highpass) / (2e3 * math.pi)
    return lines, sweep


def noise_at(p, frequency):
    """dc_cancel's current noise density into TIN, A/rtHz."""
    if p.dc_noise is None:
        return 0.0
    return math.sqrt(np.interp(math.log(frequency), np.log(p.noise_frequency), np.square(p.dc_noise)))


def frequency_name(frequency):
    return f"{frequency / 1e9:g}ghz" if frequency >= 1e9 else f"{frequency / 1e6:g}mhz"


def report(p, transistors, result, groups, light, shown=12):
    print(SHOT_NOISE_NOTE)
    lines = {
        "sens_ua_pp": result["sens_ua_pp"],
        "sens_ambient_ua_pp": light["sens_ambient_ua_pp"],
        "bw_err_pct": 100 * abs(result["model_bw_mhz"] - transistors["chain_bw_mhz"]) / transistors["chain_bw_mhz"],
    }
    lines.update({k: v for k, v in result.items() if k != "noise_powers" and v is not None})
    lines.update(transistors)
    lines.update(light)
    lines.update(
        core_gain=p.core_gain, input_capacitance_ff=1e15 * p.input_capacitance,
        input_time_constant_ps=1e12 * p.input_time_constant,
        feedback_resistance_kohm=1e-3 * p.feedback_resistance, feedback_capacitance_ff=1e15 * p.feedback_capacitance,
        switch_resistance_ohm=p.switch_resistance, pixel_capacitance_ff=1e15 * p.pixel_capacitance,
        pixel_bias_kohm=1e-3 / p.pixel_conductance, sum_capacitance_ff=1e15 * p.sum_capacitance,
        inductance_nh=1e9 * p.inductance, inductor_resistance_ohm=p.inductor_resistance,
        limiter_gain_db=20 * math.log10(p.limiter_gain), limiter_highpass_khz=p.limiter_highpass / (2e3 * math.pi))
    for block, denominator in (("core", p.core_denominator), ("limiter", p.limiter_denominator)):
        poles = np.roots(list(reversed([1] + denominator)))
        poles = poles[np.abs(poles) < 2 * math.pi * 1e12]
        for index, pole in enumerate(sorted(poles, key=abs), 1):
            lines[f"{block}_pole{index}_mhz"] = abs(pole) / (2e6 * math.pi)
            lines[f"{block}_pole{index}_q"] = abs(pole) / (2 * abs(pole.real))
    total = sum(result["noise_powers"].values())
    for name, power in sorted(result["noise_powers"].items(), key=lambda item: -item[1]):
        lines[f"noise_share_{name}_pct"] = 100 * power / total
    for group in groups[:shown]:
        name = re.sub(r"[^a-z0-9]+", "_", group.label.lower())
        lines[f"chain_noise_{name}_pct"] = 100 * group.share
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")


def main():
    try:
        run_dir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError) as error:
        print(f"model: signoff's environment is incomplete: {error}", file=sys.stderr)
        return 1
    root = os.getcwd()
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        target = os.path.join(run_dir, name)
        if os.path.abspath(source) != os.path.abspath(target):
            with open(source) as handle, open(target, "w") as copy:
                copy.write(handle.read())
    try:
        parameters, transistors, curves, groups, steady = measure(root, run_dir, temperature)
        parameters.save(os.path.join(run_dir, "model_parameters.json"))
        result = figures(parameters)
        write_curves(os.path.join(run_dir, "model_curves.json"), parameters, curves, result)
        light, sweep = steady_light_figures(parameters, steady)
        with open(os.path.join(run_dir, "model_ambient.json"), "w") as handle:
            json.dump(sweep, handle, indent=1)
    except (ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    report(parameters, transistors, result, groups, light)
    return 0


if __name__ == "__main__":
    sys.exit(main())
