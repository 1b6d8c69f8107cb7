"""The photocurrent monitor bench's error arithmetic, run on a stand-in of known ratio and offset."""

import re
from pathlib import Path

import pytest
from decks import run_bench

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "imon.sp"
STANDIN = ROOT / "tests" / "cases" / "imon_standin.spice"


def run(tmp_path, ratio, offset=0.0, steady="20u"):
    standin = STANDIN.read_text().replace("RATIO", f"{ratio:g}").replace("OFFSET", f"{offset:g}")
    printed, output = run_bench(tmp_path, BENCH, standin,
                               lambda deck: re.sub(r"^\.param steady=20u$", f".param steady={steady}", deck, flags=re.M))
    assert "Error" not in output, output
    return printed


@pytest.mark.parametrize("steady, value", [("20u", 20), ("100u", 100)])
def test_a_true_tenth_reads_no_error(tmp_path, steady, value):
    printed = run(tmp_path, 0.1, steady=steady)
    assert printed["steady_ua"] == pytest.approx(value)
    assert printed["imon_ua"] == pytest.approx(value / 10, rel=1e-6)
    assert printed["imon_err_pct"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("ratio, error", [(0.105, 5), (0.09, -10), (0.05, -50), (0.2, 100)])
def test_ratio_error_and_its_sign(tmp_path, ratio, error):
    assert run(tmp_path, ratio)["imon_err_pct"] == pytest.approx(error, abs=1e-3)


def test_an_offset_counts_ten_times_at_the_pin(tmp_path):
    printed = run(tmp_path, 0.1, offset=0.02e-6)
    assert printed["imon_err_pct"] == pytest.approx(1.0, abs=1e-3)
    assert printed["imon_5u_error_ua"] == pytest.approx(0.2, abs=1e-4)
    assert printed["imon_5u_allowed_ua"] == pytest.approx(0.65)
    assert printed["level_mv"] == pytest.approx(20, abs=1e-6)
