"""The recovery bench's arithmetic, run on a stand-in whose level decays with a known time constant."""

import math
import re
from pathlib import Path

import pytest
from decks import run_bench

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "recovery.sp"
STANDIN = ROOT / "tests" / "cases" / "recovery_standin.spice"
STEP = 0.1
RAMP = 0.1e-6
MOVE = 0.02


def run(tmp_path, tau, drop=""):
    standin = STANDIN.read_text().replace("TAU", f"{tau:g}").replace(drop, "")
    printed, output = run_bench(tmp_path, BENCH, standin)
    assert "Error" not in output or drop, output
    return printed


def left_after_step(tau):
    """What is left of a 100 mV ramped step 50 us after it started, through the high-pass."""
    peak = STEP * tau / RAMP * (1 - math.exp(-RAMP / tau))
    return peak * math.exp(-(50e-6 - RAMP) / tau)


def select_time(tau, end=40e-6, band=5e-3):
    """Time after the move until the high-passed 20 mV step stays within band of its final value."""
    return tau * -math.log(band / MOVE + math.exp(-end / tau))


@pytest.mark.parametrize("tau", [10e-6, 20e-6])
def test_recovery_is_what_is_left_at_50_us(tmp_path, tau):
    printed = run(tmp_path, tau)
    assert printed["recovery_mv"] == pytest.approx(1e3 * left_after_step(tau), rel=0.02)
    assert printed["dark_level_mv"] == pytest.approx(0, abs=0.01)
    # the level rises as pix0 falls, and the state is half of it with its own sign
    assert printed["late_level_mv"] == pytest.approx(-1e3 * left_after_step(tau), rel=0.02)
    assert printed["offset_state_mv"] == pytest.approx(-0.5e3 * left_after_step(tau), rel=0.02)


def test_doubling_the_time_constant_is_seen(tmp_path):
    short = run(tmp_path, 10e-6)
    long = run(tmp_path, 20e-6)
    assert long["recovery_mv"] > 10 * short["recovery_mv"]


@pytest.mark.parametrize("tau", [5e-6, 20e-6])
def test_select_time_is_the_last_exit_from_the_band(tmp_path, tau):
    printed = run(tmp_path, tau)
    assert printed["t_select_us"] == pytest.approx(1e6 * select_time(tau), abs=0.05)


def test_a_missing_offset_loop_probe_prints_no_recovery(tmp_path):
    printed = run(tmp_path, 20e-6, drop="xos level standin_loop\n")
    assert "recovery_mv" not in printed
