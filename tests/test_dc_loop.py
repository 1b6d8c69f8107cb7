"""The steady-light loop bench's double injection and corners, on a stand-in integrating loop."""

import math
from pathlib import Path

import numpy as np
import pytest
from decks import run_bench

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "dc_loop.sp"
STANDIN = ROOT / "tests" / "cases" / "dc_loop_standin.spice"
CAPACITANCE = 5.3e-9


def run(tmp_path, f_pole, sign=1):
    standin = STANDIN.read_text()
    standin = standin.replace("CAPACITANCE", f"{CAPACITANCE:g}").replace("F_POLE", f"{f_pole:g}")
    standin = standin.replace("SIGN", f"{sign:g}")
    printed, output = run_bench(tmp_path, BENCH, standin,
                               lambda deck: deck.replace("$ROOT/benches/", f"{ROOT}/benches/"))
    assert "Error" not in output, output
    return printed


def loop(frequency, f_pole):
    s = 2j * np.pi * frequency
    return 1e-3 * 1e-3 * 1e3 / (s * CAPACITANCE) / (1 + s / (2 * np.pi * f_pole))


def expected(f_pole):
    """Crossing, margin and the closed loop's high-pass corner on a dense grid."""
    frequency = np.logspace(2, 8, 600001)
    response = loop(frequency, f_pole)
    crossing = frequency[np.argmin(np.abs(np.abs(response) - 1))]
    margin = 180 + np.degrees(np.angle(loop(crossing, f_pole)))
    closed = np.abs(1 / (1 + response))
    corner = frequency[np.argmin(np.abs(closed - 10 ** (-3 / 20)))]
    return crossing, margin, corner


@pytest.mark.parametrize("f_pole", [3e6, 60e3, 20e3])
def test_crossing_margin_and_corners(tmp_path, f_pole):
    crossing, margin, corner = expected(f_pole)
    printed = run(tmp_path, f_pole)
    assert printed["n_cross"] == 1
    assert printed["fc_khz"] == pytest.approx(crossing / 1e3, rel=0.01)
    assert printed["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert printed["tia_hp_khz"] == pytest.approx(corner / 1e3, rel=0.02)
    assert printed["chain_hp_khz"] == pytest.approx(corner / 1e3, rel=0.02)


def test_a_slower_pole_lowers_the_margin(tmp_path):
    fast = run(tmp_path, 3e6)
    slow = run(tmp_path, 20e3)
    assert fast["pm_deg"] > 85 > 60 > slow["pm_deg"]


def test_positive_feedback_prints_no_margin(tmp_path):
    printed = run(tmp_path, 3e6, sign=-1)
    assert "pm_deg" not in printed
    assert "fc_khz" not in printed
