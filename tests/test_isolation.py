"""The isolation bench's arithmetic, run on a stand-in receiver of known coupling."""

import math
import re
from pathlib import Path

import pytest
from decks import run_bench

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "isolation.sp"
STANDIN = ROOT / "tests" / "cases" / "isolation_standin.spice"


def run(tmp_path, sel, couplings, loads=(1e3, 1e3, 1e3, 1e3)):
    standin = STANDIN.read_text()
    for index, value in enumerate(couplings):
        standin = standin.replace(f"COUPLE{index}", f"{value:g}")
    for index, value in enumerate(loads):
        standin = standin.replace(f"LOAD{index}", f"{value:g}")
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
    assert printed["iso_ambient_db"] == pytest.approx(printed["iso_db"], abs=0.01)


def test_on_resistance_is_the_selected_pixel_drop(tmp_path):
    printed = run(tmp_path, 1, [0.01, 0, 0.01, 0.01])
    assert printed["ron_ohm"] == pytest.approx(1000, rel=1e-3)


def test_a_coupling_above_the_selected_gain_is_negative_isolation(tmp_path):
    printed = run(tmp_path, 3, [0.01, 2.0, 0.01, 0])
    assert printed["iso_db"] == pytest.approx(-20 * math.log10(2.0), abs=0.01)


@pytest.mark.parametrize("sel, loads, worst", [
    (0, [1e3, 2e3, 0.5e3, 1.5e3], 200),
    (0, [1e3, 1.5e3, 0.5e3, 2e3], 200),
    (1, [0.5e3, 5e3, 0.3e3, 0.2e3], 50),
    (3, [0.2e3, 0.3e3, 0.5e3, 5e3], 50),
])
def test_worst_unselected_pixel_sets_the_level_under_steady_light(tmp_path, sel, loads, worst):
    printed = run(tmp_path, sel, [0.01, 0.01, 0.01, 0.01], loads)
    assert printed["pixel_offset_mv"] == pytest.approx(worst, abs=0.01)
    for index, load in enumerate(loads):
        name = f"pix{index}_tin_mv"
        if index == sel:
            assert name not in printed
        else:
            assert printed[name] == pytest.approx(-100e-6 * load * 1e3, abs=0.01)
