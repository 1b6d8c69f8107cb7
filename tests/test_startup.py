"""The start-up bench's settling arithmetic, run on a stand-in of known time constants."""

import math
from pathlib import Path

import pytest
from decks import run_bench

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "startup.sp"
STANDIN = ROOT / "tests" / "cases" / "startup_standin.spice"
RAMP = 1e-6
RELEASE_EDGE = 10e-9


def run(tmp_path, drop="", **taus):
    values = dict(TAU_VPB=1e-9, TAU_FP=1e-9, TAU_FN=1e-9, TAU_OUT=1e-9, TAU_VINT=1e-9, TAU_RAMP=1e-9, TAU_RELEASE=1e-9)
    values.update(taus)
    standin = STANDIN.read_text().replace(drop, "")
    for name, value in values.items():
        standin = standin.replace(name, f"{value:g}")
    return run_bench(tmp_path, BENCH, standin)


def settling(tau, ramp):
    """Time after a supply ramp of the given length ends until an rc follower is within 5%."""
    lag = tau * (1 - math.exp(-ramp / tau))
    return max(0.0, tau * math.log(lag / (0.05 * ramp)))


def after_ramp(tau):
    return settling(tau, RAMP)


def after_release(tau):
    # measured from the start of the release, whose own edge takes 10 ns
    return RELEASE_EDGE + settling(tau, RELEASE_EDGE)


@pytest.mark.parametrize("node", ["TAU_FP", "TAU_OUT", "TAU_VINT"])
def test_slowest_node_sets_both_events(tmp_path, node):
    printed, output = run(tmp_path, **{node: 200e-9})
    assert "Error" not in output, output
    assert printed["t_ramp_us"] == pytest.approx(after_ramp(200e-9) * 1e6, abs=0.01)
    assert printed["t_release_us"] == pytest.approx(after_release(200e-9) * 1e6, abs=0.01)
    assert printed["t_settle_us"] == pytest.approx(max(after_ramp(200e-9), after_release(200e-9)) * 1e6, abs=0.01)


def test_two_slow_nodes_give_the_slower(tmp_path):
    first, _ = run(tmp_path, TAU_VPB=100e-9, TAU_FN=300e-9)
    second, _ = run(tmp_path, TAU_VPB=300e-9, TAU_FN=100e-9)
    assert first["t_settle_us"] == pytest.approx(after_release(300e-9) * 1e6, abs=0.01)
    assert second["t_settle_us"] == pytest.approx(first["t_settle_us"], abs=0.005)


def test_doubling_the_time_constant_is_seen(tmp_path):
    short, _ = run(tmp_path, TAU_OUT=150e-9)
    long, _ = run(tmp_path, TAU_OUT=300e-9)
    assert long["t_settle_us"] > 1.8 * short["t_settle_us"]


def test_a_missing_watched_node_is_an_error(tmp_path):
    printed, output = run(tmp_path, drop="xvref target vref follower tau=1n\n", TAU_OUT=200e-9)
    assert "Error" in output


def ready(tau):
    """Time for a 100 mV differential offset decaying with tau to stay within 5 mV."""
    return tau * math.log(0.1 / 0.005)


@pytest.mark.parametrize("ramp, release", [(100e-9, 250e-9), (250e-9, 100e-9)])
def test_ready_time_is_the_later_event(tmp_path, ramp, release):
    printed, output = run(tmp_path, TAU_RAMP=ramp, TAU_RELEASE=release)
    assert "Error" not in output, output
    assert printed["t_ready_us"] == pytest.approx(ready(250e-9) * 1e6, abs=0.01)


def test_doubling_the_offset_decay_is_seen(tmp_path):
    short, _ = run(tmp_path, TAU_RELEASE=150e-9)
    long, _ = run(tmp_path, TAU_RELEASE=300e-9)
    assert short["t_ready_us"] == pytest.approx(ready(150e-9) * 1e6, abs=0.01)
    assert long["t_ready_us"] == pytest.approx(ready(300e-9) * 1e6, abs=0.01)
