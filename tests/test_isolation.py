"""The isolation bench's arithmetic, run on a stand-in receiver of known coupling."""

import math
import re
from pathlib import Path

import pytest
from decks import run_bench

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "isolation.sp"
STANDIN = ROOT / "tests" / "cases" / "isolation_standin.spice"


def run(tmp_path, sel, couplings):
    standin = STANDIN.read_text()
    for index, value in enumerate(couplings):
        standin = standin.replace(f"COUPLE{index}", f"{value:g}")
    printed, output = run_bench(tmp_path, BENCH, standin,
                               lambda deck: re.sub(r"^\.param sel=0$", f".param sel={sel}", deck, flags=re.M))
    assert "Error" not in output, output
    return printed


@pytest.mark.parametrize("sel, couplings, worst", [
    (0, [0, 0.01, 0.003, 0.02], 0.02),
    (0, [0, 0.02, 0.003, 0.01], 0.02),
    (2, [0.004, 0.001, 0, 0.0005], 0.004),
    (2, [0.0005, 0.001, 0, 0.004], 0.004),
])
def test_worst_unselected_pixel_sets_the_isolation(tmp_path, sel, couplings, worst):
    printed = run(tmp_path, sel, couplings)
    assert printed["iso_db"] == pytest.approx(-20 * math.log10(worst), abs=0.01)
    assert printed["iso_bright_db"] == pytest.approx(printed["iso_db"], abs=0.01)


def test_on_resistance_is_the_selected_pixel_drop(tmp_path):
    printed = run(tmp_path, 1, [0.01, 0, 0.01, 0.01])
    assert printed["ron_ohm"] == pytest.approx(1000, rel=1e-3)


def test_a_coupling_above_the_selected_gain_is_negative_isolation(tmp_path):
    printed = run(tmp_path, 3, [0.01, 2.0, 0.01, 0])
    assert printed["iso_db"] == pytest.approx(-20 * math.log10(2.0), abs=0.01)
