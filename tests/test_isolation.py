"""The isolation bench's arithmetic, run on a stand-in receiver of known coupling."""

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "isolation.sp"
STANDIN = ROOT / "tests" / "cases" / "isolation_standin.spice"


def run(tmp_path, sel, couplings):
    standin = STANDIN.read_text()
    for index, value in enumerate(couplings):
        standin = standin.replace(f"COUPLE{index}", f"{value:g}")
    (tmp_path / "standin.spice").write_text(standin)
    (tmp_path / "empty.spice").write_text("* nothing\n")
    deck = BENCH.read_text()
    deck = deck.replace("$ROOT/spice/borlume.spice", "empty.spice")
    deck = deck.replace("$ROOT/benches/harness.spice", "standin.spice")
    deck = deck.replace(".include $ROOT/benches/well_diodes.control\n", "")
    deck = re.sub(r"^\.param sel=0$", f".param sel={sel}", deck, flags=re.M)
    deck = deck.replace("{vdd}", "1.8")
    (tmp_path / "isolation.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "isolation.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert "Error" not in result.stdout + result.stderr, result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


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
