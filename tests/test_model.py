import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from borlume import model
from borlume.raw import RawError, read_raw

HERE = os.path.dirname(__file__)
ROOT = os.path.dirname(HERE)
KT4 = 4 * model.BOLTZMANN * 300.0


def one_pole(rf=10e3, cf=20e-15):
    """A TIA whose core gain is so high that only RF and CF shape it."""
    return model.Parameters(
        temperature=300.0, core_gain=1e6, core_zero_time=0.0, core_denominator=[],
        input_capacitance=100e-15, input_time_constant=0.0,
        feedback_resistance=rf, feedback_capacitance=cf,
        switch_resistance=1e-3, pixel_capacitance=300e-15, pixel_conductance=1e-12, sum_capacitance=10e-15,
        inductance=1e-15, inductor_resistance=model.inductor_loss(1e-15),
        limiter_gain=1.0, limiter_highpass=0.0, limiter_zero_time=0.0, limiter_denominator=[],
        noise_frequency=[1e5, 1e11], core_noise=[0.0, 0.0], reference_noise=[0.0, 0.0],
        limiter_noise=[0.0, 0.0], offset_loop_noise=[0.0, 0.0], bias_noise=[0.0, 0.0], load_noise=[0.0, 0.0])


# transfer and noise

def test_one_pole_bandwidth():
    assert model.bandwidth(one_pole()) == pytest.approx(1 / (2 * math.pi * 10e3 * 20e-15), rel=0.005)


def test_factor_of_two_in_a_parameter_moves_the_bandwidth():
    nominal = model.bandwidth(one_pole())
    assert model.bandwidth(one_pole(cf=40e-15)) == pytest.approx(nominal / 2, rel=0.01)
    assert model.bandwidth(one_pole(rf=20e3)) == pytest.approx(nominal / 2, rel=0.01)


def test_transimpedance_sign_and_value():
    z = model.response(one_pole(), [1e6])[0]
    assert z.real == pytest.approx(10e3, rel=1e-3)


def test_one_pole_noise():
    rms, powers = model.input_noise(one_pole())
    assert rms == pytest.approx(math.sqrt(KT4 / 10e3 * (500e6 - 1e6)), rel=0.005)
    assert powers["feedback_resistor"] / rms**2 == pytest.approx(1, abs=1e-3)
    assert model.input_noise(one_pole(rf=20e3))[0] == pytest.approx(rms / math.sqrt(2), rel=0.005)


def test_one_pole_output_noise():
    corner = 1 / (2 * math.pi * 10e3 * 20e-15)
    band = corner * (math.atan(model.OUTPUT_BAND[1] / corner) - math.atan(model.OUTPUT_BAND[0] / corner))
    assert model.output_noise(one_pole()) == pytest.approx(math.sqrt(KT4 * 10e3 * band), rel=0.01)


def test_noise_bandwidth_of_one_pole():
    corner = 1 / (2 * math.pi * 10e3 * 20e-15)
    expected = corner * (math.atan(model.OUTPUT_BAND[1] / corner) - math.atan(model.OUTPUT_BAND[0] / corner))
    assert model.figures(one_pole())["model_noise_bw_mhz"] * 1e6 == pytest.approx(expected, rel=0.005)


# a lone pole's tail above 20 GHz is cut off, the section's falls too fast to count
@pytest.mark.parametrize("q, ratio", [(None, math.atan(40) - math.atan(1 / 500)),
                                      (1 / math.sqrt(2), math.pi / (2 * math.sqrt(2)))])
def test_noise_bandwidth_of_a_section(q, ratio):
    # the tia's own pole sits far above the band, so the section alone shapes the chain
    p = one_pole(cf=1e-19).replace(section_frequency=500e6, section_q=q)
    result = model.figures(p)
    assert result["model_noise_bw_mhz"] == pytest.approx(500 * ratio, rel=0.01)
    if q is not None:
        assert result["model_bw_mhz"] == pytest.approx(500, rel=0.005)


def test_band_noise_of_known_spectra():
    frequency = np.logspace(5, np.log10(3e10), 200)
    flat = np.full_like(frequency, 1e-8)
    assert model.band_noise(frequency, flat) == pytest.approx(1e-8 * math.sqrt(2e10 - 1e6), rel=1e-6)

    # density rising with frequency, as the amplifier's noise on the input capacitance
    fine = np.logspace(5, np.log10(3e10), 4000)
    rising = 1e-18 * fine
    expected = 1e-18 * math.sqrt((2e10**3 - 1e6**3) / 3)
    assert model.band_noise(fine, rising) == pytest.approx(expected, rel=0.001)
    assert model.band_noise(fine, rising, band=(1e6, 500e6)) == pytest.approx(
        1e-18 * math.sqrt((500e6**3 - 1e6**3) / 3), rel=0.001)


@pytest.mark.parametrize("damage", ["short", "late", "nan", "order", "length"])
def test_band_noise_rejects_a_damaged_spectrum(damage):
    frequency = np.logspace(6, np.log10(25e9), 90)
    density = np.full_like(frequency, 1e-8)
    if damage == "short":
        # a sweep that stops at the grid's last decade point short of 20 GHz
        frequency = frequency[frequency < 1.995e10]
        density = density[:frequency.size]
    elif damage == "late":
        frequency, density = frequency[1:], density[1:]
    elif damage == "nan":
        density[40] = np.nan
    elif damage == "order":
        frequency[[40, 41]] = frequency[[41, 40]]
    else:
        density = density[:-1]
    with pytest.raises(model.ModelError):
        model.band_noise(frequency, density)


def test_whole_band_noise_needs_its_own_vector():
    with pytest.raises(model.ModelError):
        model.vector({"frequency": np.array([1e6, 2e10]), "inoise_spectrum": np.array([1e-12, 1e-12])},
                     "onoise_spectrum")


def test_core_noise_on_the_input_capacitance():
    p = one_pole().replace(core_noise=[1e-9, 1e-9])
    frequency = np.array([100e6])
    density = model.source_densities(p, frequency)["core"][0]
    capacitance = p.input_capacitance + p.pixel_capacitance + p.sum_capacitance + p.feedback_capacitance
    assert density == pytest.approx((1e-9 * 2 * math.pi * 100e6 * capacitance)**2, rel=0.02)


# inter-symbol interference

def test_known_pulse():
    # one pole of a fifth of a bit: a lone one after a run of zeros reaches 1 - exp(-5),
    # a zero after a run of ones falls to exp(-5)
    p = one_pole(cf=model.stimulus.UNIT_INTERVAL / 5 / 10e3)
    pulse = model.pulse_response(p, edge=0) / 10e3
    bits = model.prbs7_bits()
    expected = 1 - 2 * math.exp(-5)
    assert model.eye_opening(pulse, bits) == pytest.approx(expected, abs=0.005)
    assert model.eye_opening(pulse, bits[::-1]) == pytest.approx(expected, abs=0.005)

    slower = model.pulse_response(one_pole(cf=model.stimulus.UNIT_INTERVAL / 2.5 / 10e3), edge=0) / 10e3
    assert model.eye_opening(slower, bits) == pytest.approx(1 - 2 * math.exp(-2.5), abs=0.005)


def test_inverted_pulse_closes_the_eye():
    pulse = model.pulse_response(one_pole(cf=model.stimulus.UNIT_INTERVAL / 5 / 10e3), edge=0)
    assert model.eye_opening(-pulse, model.prbs7_bits()) < 0


def test_swapped_sign_of_a_gain_is_caught():
    assert model.figures(one_pole())["sens_ua_pp"] > 0

    # an inverting limiter closes the eye, a non-inverting core makes the loop positive
    with pytest.raises(model.ModelError, match="closed"):
        model.figures(one_pole().replace(limiter_gain=-1.0))
    core = one_pole().replace(core_gain=13.0, core_denominator=[1 / (2 * math.pi * 3e9)])
    assert model.figures(core)["model_loop_margin_deg"] > 45
    with pytest.raises(model.ModelError, match="unstable"):
        model.figures(core.replace(core_gain=-13.0))


def test_pulse_length_must_match_the_pattern():
    with pytest.raises(model.ModelError):
        model.eye_opening(np.ones(100), model.prbs7_bits())


# bit error rate

def test_q_at_1e12():
    assert model.q_for_ber(1e-12) == pytest.approx(7.034, abs=0.001)
    assert model.ber(7.034) == pytest.approx(1e-12, rel=0.01)


def test_sensitivity_arithmetic():
    assert model.sensitivity(1e5, 1e-3, 0.02) == pytest.approx((7.0345 * 1e-3 + 0.02) / 1e5, rel=1e-3)
    assert model.sensitivity(2e5, 1e-3, 0.02) == pytest.approx(model.sensitivity(1e5, 1e-3, 0.02) / 2)
    currents = [model.sensitivity(1e5, 1e-3, 0.02)]
    assert model.ber_curve(1e5, 1e-3, 0.02, currents)[0] == pytest.approx(1e-12, rel=0.02)


# worst picks, both orders

def test_phase_margin_takes_the_worst_crossing():
    frequency = np.arange(6.0)
    magnitude = np.array([2, 0.5, 2, 0.5, 0.5, 0.5])
    phase = np.radians([-120, -120, -150, -150, -150, -150])
    margin, count = model.phase_margin(magnitude * np.exp(1j * phase), frequency)
    assert (margin, count) == (pytest.approx(30), 3)
    margin, count = model.phase_margin(magnitude * np.exp(1j * phase[::-1]), frequency)
    assert (margin, count) == (pytest.approx(30), 3)


def test_phase_margin_needs_a_crossing():
    with pytest.raises(model.ModelError):
        model.phase_margin(np.full(4, 0.5 + 0j), np.arange(4.0))


def test_bandwidth_needs_a_roll_off():
    with pytest.raises(model.ModelError):
        model.bandwidth(one_pole(), transfer=lambda s, p: np.ones_like(s))


# simulation output

# two points of one complex vector, in ngspice's ascii raw layout
RAW = """Title: raw reader case
Date: none
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tgain\tnotype
Values:
 0\t1.0e+06,0.0e+00
\t-4.0e+00,0.0e+00

 1\t1.0e+09,0.0e+00
\t-2.0e+00,5.0e-01

"""


def test_raw_reader_round_trip(tmp_path):
    path = tmp_path / "case.raw"
    path.write_text(RAW)
    vectors = read_raw(str(path))
    assert list(vectors) == ["frequency", "gain"]
    assert vectors["gain"][1] == pytest.approx(-2 + 0.5j)


@pytest.mark.parametrize("damage", ["truncate", "garble", "count"])
def test_raw_reader_rejects_damage(tmp_path, damage):
    text = RAW
    if damage == "truncate":
        text = text[:text.rindex("\n", 0, len(text) - 2)]
    elif damage == "garble":
        text = text.replace("-2.0", "-2.x")
    else:
        text = text.replace("No. Points: 2", "No. Points: 3")
    path = tmp_path / "damaged.raw"
    path.write_text(text)
    with pytest.raises(RawError):
        read_raw(str(path))


def test_raw_reader_missing_file(tmp_path):
    with pytest.raises(RawError):
        read_raw(str(tmp_path / "none.raw"))


def test_missing_and_garbled_figures():
    with pytest.raises(model.ModelError):
        model.printed("out_level = 0.75\n", "ref_level")
    with pytest.raises(model.ModelError):
        model.printed("ref_level = nan?\n", "ref_level")
    with pytest.raises(model.ModelError):
        model.vector({"gain": np.array([1.0, np.nan])}, "gain")
    with pytest.raises(model.ModelError):
        model.vector({"gain": np.array([1.0])}, "loss")


@pytest.mark.parametrize("line", ["print v(nowhere)", "write out.raw nowhere", "tran 1n"])
def test_failing_deck_fails(tmp_path, line):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "broken.sp").write_text(
        f"broken deck\nr1 a 0 1k\n.control\nop\n{line}\n.endc\n.end\n")
    with pytest.raises(model.ModelError):
        model.run_deck("broken", str(tmp_path), str(tmp_path))


def test_incomplete_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1


# the bench on the extracted and the schematic core

def run_bench(out, *options):
    result = subprocess.run(["signoff", "sim", "signoff/borlume.toml", "model", "--corner", "tt",
                             "--samples", "0", "--out", str(out), *options],
                            cwd=ROOT, capture_output=True, text=True, timeout=900)
    log = os.path.join(out, "spec", "model", "tt", "command.log")
    assert os.path.isfile(log), result.stdout + result.stderr
    figures = {}
    with open(log) as handle:
        for line in handle:
            name, _, value = line.partition(" = ")
            if value:
                figures[name.strip()] = float(value)
    return figures


@pytest.fixture(scope="module")
def both_cores(tmp_path_factory):
    return (run_bench(tmp_path_factory.mktemp("extracted")),
            run_bench(tmp_path_factory.mktemp("schematic"), "--schematic"))


def test_model_bench_on_both_cores(both_cores):
    for figures in both_cores:
        assert 0 < figures["sens_ua_pp"] < 3
        assert 0 <= figures["bw_err_pct"] < 10
        assert figures["feedback_resistance_kohm"] == pytest.approx(8.11, rel=0.02)
        assert figures["chain_noise_tia_core_res_fb_out_pct"] > 10
        assert figures["chain_noise_tia_core_nfet_tin_n1_vcore_pct"] > 10
        assert figures["chain_noise_ua_rms"] == pytest.approx(figures["model_noise_ua_rms"], rel=0.1)
        assert figures["chain_noise_bw_mhz"] == pytest.approx(figures["model_noise_bw_mhz"], rel=0.1)
        assert figures["sens_ambient_ua_pp"] > figures["sens_ua_pp"]
        assert figures["shot_noise_pa_rthz"] == pytest.approx(5.66, rel=0.01)
        assert 0 < figures["dc_noise_100mhz_pa_rthz"] < 100
        assert figures["dc_corner_100ua_khz"] > 0
        assert figures["model_noise_ambient_ua_rms"] > figures["model_noise_ua_rms"]
    extracted, schematic = both_cores
    assert extracted["pixel_capacitance_ff"] > schematic["pixel_capacitance_ff"]
    assert extracted["model_noise_na"] > schematic["model_noise_na"]


# listed miss: a roll-off of more than one pole can put the noise bandwidth below the 3 dB bandwidth
@pytest.mark.xfail(reason="the limiter's second-order section (Q near 0.8) rolls off faster than one pole, "
                          "so at tt the noise bandwidth (about 572 MHz) falls just below the 3 dB bandwidth (574 MHz)",
                   strict=False)
def test_model_noise_bandwidth_above_3db(both_cores):
    for figures in both_cores:
        assert figures["model_noise_bw_mhz"] > figures["model_bw_mhz"]


# steady light

def lit_state(light, noise=1e-12, corner=20e3):
    return dict(current=light * 1e-6, noise=[noise, noise], highpass=2 * math.pi * corner, switch_ratio=1.0,
                loop=dict(crossing=corner, margin=80.0))


def added_noise(p, changed):
    return math.sqrt(model.output_noise(changed)**2 - model.output_noise(p)**2)


def test_shot_noise_of_100_ua():
    assert model.shot_noise(100e-6) == pytest.approx(5.657e-12, rel=1e-3)
    p = one_pole().replace(steady_current=100e-6)
    assert model.source_densities(p, np.array([1e8]))["shot"][0] == pytest.approx(5.657e-12**2, rel=2e-3)
    assert model.source_densities(one_pole(), np.array([1e8]))["shot"][0] == 0


def test_white_current_through_a_known_transimpedance():
    # 10 kohm with one pole, integrated over the model's whole output band
    corner = 1 / (2 * math.pi * 10e3 * 20e-15)
    band = corner * (math.atan(model.OUTPUT_BAND[1] / corner) - math.atan(model.OUTPUT_BAND[0] / corner))
    p = one_pole()
    assert added_noise(p, p.replace(dc_noise=[4e-12, 4e-12])) == pytest.approx(4e-12 * 10e3 * math.sqrt(band),
                                                                               rel=0.01)
    assert added_noise(p, p.replace(steady_current=100e-6)) == pytest.approx(5.657e-12 * 10e3 * math.sqrt(band),
                                                                             rel=0.01)


def test_dc_cancel_noise_enters_at_tin():
    # behind a 500 ohm switch a current at the pixel is filtered and one at tin is not
    p = one_pole().replace(switch_resistance=500.0, dc_noise=[4e-12, 4e-12])
    s = 2j * np.pi * np.array([2e9])
    at_output = model.source_densities(p, np.array([2e9]))["dc_cancel"] * np.abs(model.tia(s, p)["Z"])**2
    assert at_output[0] == pytest.approx(4e-12**2 * abs(model.tin_transimpedance(s, p)[0])**2, rel=1e-9)
    assert abs(model.tin_transimpedance(s, p)[0]) > 1.5 * abs(model.tia(s, p)["Z"][0])


def test_dc_loop_of_an_integrator():
    frequency = np.logspace(1, 8, 141)
    loop = 20e3 / (1j * frequency)
    result = model.dc_loop(frequency, loop / (1 + loop))
    assert result["crossing"] == pytest.approx(20e3, rel=1e-3)
    assert result["margin"] == pytest.approx(90, abs=0.1)

    # a second pole at the crossing takes 45 degrees
    s = 2j * np.pi * frequency
    loop = 2 * np.pi * 20e3 * math.sqrt(2) / (s * (1 + s / (2 * np.pi * 20e3)))
    result = model.dc_loop(frequency, loop / (1 + loop))
    assert result["crossing"] == pytest.approx(20e3, rel=0.01)
    assert result["margin"] == pytest.approx(45, abs=0.5)


def test_dc_loop_idle_or_never_closing():
    frequency = np.logspace(1, 8, 141)
    idle = 0.5 / (1 + 1j * frequency / 1e3)
    assert model.dc_loop(frequency, idle / (1 + idle)) is None
    with pytest.raises(model.ModelError):
        model.dc_loop(frequency, np.full(frequency.size, 0.999 + 0j))


def test_combined_highpass():
    assert model.combined_highpass(200e3, 0) == pytest.approx(200e3)
    assert model.combined_highpass(0, 30e3) == pytest.approx(30e3)
    assert model.combined_highpass(100e3, 100e3) == pytest.approx(100e3 * math.sqrt(1 + math.sqrt(2)))
    assert model.combined_highpass(200e3, 30e3) == model.combined_highpass(30e3, 200e3)
    for first, second in ((200e3, 30e3), (100e3, 100e3)):
        s = 2j * np.pi * model.combined_highpass(first, second)
        assert abs(s / (s + 2 * np.pi * first) * s / (s + 2 * np.pi * second)) == pytest.approx(1 / math.sqrt(2))


def test_sensitivity_rises_with_steady_current():
    p = one_pole()
    steady = {light: lit_state(light) for light in model.STEADY_CURRENTS_UA}
    lines, sweep = model.steady_light_figures(p, steady)
    assert sweep["steady_ua"] == list(model.STEADY_CURRENTS_UA)
    assert np.all(np.diff(sweep["sens_ua_pp"]) > 0)
    assert lines["sens_ambient_ua_pp"] == sweep["sens_ua_pp"][-1]
    assert lines["shot_noise_pa_rthz"] == pytest.approx(5.657, rel=1e-3)
    assert lines["dc_noise_100mhz_pa_rthz"] == pytest.approx(1.0)

    # the light's shot noise alone, added in power to the dark noise
    dark = model.output_noise(p)
    lit = model.output_noise(model.under_light(p, 100e-6, lit_state(100, noise=0.0)))
    corner = 1 / (2 * math.pi * 10e3 * 20e-15)
    band = corner * (math.atan(model.OUTPUT_BAND[1] / corner) - math.atan(model.OUTPUT_BAND[0] / corner))
    assert lit**2 - dark**2 == pytest.approx(2 * model.ELECTRON * 100e-6 * 10e3**2 * band, rel=0.01)


def test_dc_cancel_corner_reaches_the_chain():
    p = one_pole()
    lit = model.under_light(p, 100e-6, lit_state(100, corner=20e3))
    ratio = model.response(lit, [20e3])[0] / model.response(p, [20e3])[0]
    assert abs(ratio) == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert model.under_light(p, 100e-6, dict(lit_state(100), switch_ratio=0.8)).switch_resistance == \
        pytest.approx(0.8 * p.switch_resistance)


# dc_cancel's deck around a stand-in of known loop and noise

LEVELS = ".param out_level=0.7 ref_level=0.7 tin_level=0.7 rtia=7500\n"
SWITCH = {light: 200.0 for light in model.STEADY_CURRENTS_UA}


@pytest.fixture(scope="module")
def standin_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dc_cancel")
    (folder / "header.spice").write_text(".param vdd=1.8\n")
    (folder / "cells.spice").write_text((Path(HERE) / "cases" / "dc_cancel_standin.spice").read_text())
    (folder / "light_levels.spice").write_text(LEVELS)
    return folder, model.run_deck("model_dc_cancel", ROOT, str(folder))


def test_dc_cancel_deck_known_answer(standin_run):
    folder, log = standin_run
    grid = np.logspace(6, 10, 81)
    steady = model.read_steady_light(str(folder), log, SWITCH, grid)
    crossing = 7500 * 1e-6 * 100e-6 / (2 * math.pi * 10e-12)
    for light, state in steady.items():
        assert state["current"] == pytest.approx(light * 1e-6, rel=0.005, abs=1e-9)
        assert state["loop"]["crossing"] == pytest.approx(crossing, rel=0.005)
        assert state["loop"]["margin"] == pytest.approx(90, abs=1)
        # 1 kohm at 27 C, above the loop's reach
        assert np.array(state["noise"])[grid >= 1e7] == pytest.approx(math.sqrt(4 * model.BOLTZMANN * 300.15 / 1e3),
                                                                      rel=0.002)


@pytest.mark.parametrize("damage", ["missing raw", "truncated raw", "missing figure", "garbled figure",
                                    "current short of the light", "noise band"])
def test_damaged_dc_cancel_output_fails(standin_run, tmp_path, damage):
    folder, log = standin_run
    for path in folder.iterdir():
        shutil.copy(path, tmp_path)
    grid = np.logspace(6, 10, 81)
    if damage == "missing raw":
        (tmp_path / "model_dc_noise_100.raw").unlink()
    elif damage == "truncated raw":
        text = (tmp_path / "model_dc_loop_2.raw").read_text()
        (tmp_path / "model_dc_loop_2.raw").write_text(text[:len(text) // 2])
    elif damage == "missing figure":
        log = re.sub(r"^dc_current_50 = .*$", "", log, flags=re.M)
    elif damage == "garbled figure":
        log = re.sub(r"^(dc_current_20 = ).*$", r"\g<1>1.9e-05?", log, flags=re.M)
    elif damage == "current short of the light":
        log = re.sub(r"^(dc_current_100 = ).*$", r"\g<1>5e-05", log, flags=re.M)
    else:
        grid = np.logspace(6, np.log10(25e9), 81)
    with pytest.raises(model.ModelError):
        model.read_steady_light(str(tmp_path), log, SWITCH, grid)
