"""The phase-margin scan that the loop benches include, against loops of known form."""

import re
from pathlib import Path

import numpy as np
import pytest
from decks import run_deck

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "loop_margin.control"
CASE = ROOT / "tests" / "cases" / "loop_known.sp"
DEFAULTS = dict(gain=10, f_dominant=10e6, f_second=300e6, bump=2, f_bump=500e6, q_bump=2, f_lag=600e6, sign=1)


def loop(frequency, gain, f_dominant, f_second, bump, f_bump, q_bump, f_lag, sign):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f_bump
    low = gain / (1 + s / (2 * np.pi * f_dominant)) / (1 + s / (2 * np.pi * f_second))
    peak = bump * (s * w0 / q_bump) / (s ** 2 + s * w0 / q_bump + w0 ** 2) / (1 + s / (2 * np.pi * f_lag)) ** 2
    return sign * (low + peak)


def expected(**values):
    """Margins at every unity crossing, on a dense grid, phase unwrapped from dc."""
    frequency = np.logspace(5, np.log10(30e9), 400000)
    response = loop(frequency, **values)
    gain = 20 * np.log10(np.abs(response))
    phase = np.degrees(np.unwrap(np.angle(response)))
    crossings = np.flatnonzero(np.sign(gain[:-1]) != np.sign(gain[1:]))
    margins = [phase[index] + 180 for index in crossings]
    margins = [margin if margin <= 180 else 360 - margin for margin in margins]
    return margins, frequency[crossings]


def scan(tmp_path, script=SCRIPT, **changes):
    values = dict(DEFAULTS, **changes)
    deck = CASE.read_text().replace("LOOP_MARGIN", str(script))
    line = ".param " + " ".join(f"{name}={value:g}" for name, value in values.items())
    deck = re.sub(r"^\.param gain=.*$", line, deck, count=1, flags=re.M)
    (tmp_path / "loop.sp").write_text(deck)
    return run_deck(tmp_path, "loop.sp", timeout=120)


def test_single_crossing_of_a_two_pole_loop(tmp_path):
    margins, frequencies = expected(**dict(DEFAULTS, bump=0))
    printed, _ = scan(tmp_path, bump=0)
    assert printed["n_cross"] == 1 == len(margins)
    assert printed["pm_worst"] == pytest.approx(margins[0], abs=0.5)
    assert printed["pm_first"] == pytest.approx(margins[0], abs=0.5)
    assert printed["f_cross"] == pytest.approx(frequencies[0], rel=0.01)


def test_worst_of_three_crossings_is_the_last(tmp_path):
    margins, _ = expected(**DEFAULTS)
    assert len(margins) == 3 and np.argmin(margins) == 2
    printed, _ = scan(tmp_path)
    assert printed["n_cross"] == 3
    assert printed["pm_worst"] == pytest.approx(min(margins), abs=0.5)
    assert printed["pm_first"] == pytest.approx(margins[0], abs=0.5)


def test_worst_of_three_crossings_is_the_first(tmp_path):
    changes = dict(f_second=1e9, f_lag=100e9)
    margins, _ = expected(**dict(DEFAULTS, **changes))
    assert len(margins) == 3 and np.argmin(margins) == 0
    printed, _ = scan(tmp_path, **changes)
    assert printed["n_cross"] == 3
    assert printed["pm_worst"] == pytest.approx(margins[0], abs=0.5)


def test_margin_moves_with_the_second_pole(tmp_path):
    # halving the second pole costs tens of degrees, which a margin read at the wrong point would miss
    low, _ = expected(**dict(DEFAULTS, bump=0, f_second=150e6))
    high, _ = expected(**dict(DEFAULTS, bump=0, f_second=300e6))
    printed_low, _ = scan(tmp_path, bump=0, f_second=150e6)
    assert high[0] - low[0] > 10
    assert printed_low["pm_worst"] == pytest.approx(low[0], abs=0.5)


def test_positive_feedback_shows_in_the_dc_gain(tmp_path):
    printed, _ = scan(tmp_path, bump=0, sign=-1)
    assert printed["loop_dc_gain"] == pytest.approx(-10, rel=1e-3)
    normal, _ = scan(tmp_path, bump=0)
    assert normal["loop_dc_gain"] == pytest.approx(10, rel=1e-3)


def test_no_crossing_leaves_no_margin(tmp_path):
    printed, _ = scan(tmp_path, gain=0.5, bump=0)
    assert printed["n_cross"] == 0
    assert printed["pm_worst"] == 1000


def test_missing_loop_gain_is_an_error(tmp_path):
    broken = tmp_path / "no_t.control"
    broken.write_text(SCRIPT.read_text().replace("db(t)", "db(t_missing)"))
    printed, output = scan(tmp_path, script=broken)
    assert "Error" in output
    assert printed.get("n_cross", 0) == 0
    assert printed.get("pm_worst", 1000) == 1000
