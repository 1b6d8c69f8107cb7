"""Each switch well's diode is simulated exactly once, with the drawn well's size.

Magic extracts no p-well to deep n-well diode, so the diode is written at the wiring
level, outside the drawn core. Magic's capacitance tables still count part of the junction
as plain overlap capacitance from each pixel to vdd. That part is kept as a small
conservative excess, and the wiring-level diode is not trimmed by it.
"""

import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
DIODE = "sky130_fd_pr__model__parasitic__diode_pw2dn"
PIXELS = ["pix0", "pix1", "pix2", "pix3"]
OVERLAP_AF_PER_UM2 = 120
PHOTODIODE_FF = 250


def diodes(text):
    """Anode net, area and perimeter of every well diode instance in a netlist."""
    found = []
    for line in text.lower().splitlines():
        fields = line.split()
        if DIODE in fields:
            params = dict(re.findall(r"(\w+)=([\d.e+-]+)", line))
            found.append((fields[1], float(params["area"]), float(params["perim"])))
    return found


def drawn_wells():
    """Area and perimeter of each isolated p-well in the built core, in um2 and um."""
    layout = db.Layout()
    layout.read(str(ROOT / "build" / "gds" / "tia_core.gds"))
    top = layout.cell("tia_core")
    deep = db.Region(top.begin_shapes_rec(layout.layer(64, 18)))
    nwell = db.Region(top.begin_shapes_rec(layout.layer(64, 20)))
    wells = (deep - nwell).merged()
    scale = layout.dbu
    return [(polygon.area() * scale * scale, polygon.perimeter() * scale) for polygon in wells.each()]


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    if not (ROOT / "build" / "gds" / "tia_core.gds").is_file():
        pytest.fail("build/gds/tia_core.gds is not built: run make layout")
    result = subprocess.run(["signoff", "extract", "signoff/tia_core.toml", "tia_core"], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    netlist = ROOT / "build" / "extracted" / "tia_core.spice"
    assert result.returncode == 0 and netlist.is_file(), result.stdout + result.stderr
    return netlist.read_text()


def test_wiring_level_has_one_diode_on_each_pixel():
    for source in ("spice/borlume.spice", "benches/core_zt.sp"):
        anodes = [net for net, _, _ in diodes((ROOT / source).read_text())]
        assert sorted(anodes) == PIXELS, source


def test_core_schematic_has_no_diode():
    assert diodes((ROOT / "spice" / "tia_core.spice").read_text()) == []


def test_extracted_core_has_no_diode(extracted):
    assert diodes(extracted) == []
    assert len(re.findall(r"nfet_01v8_lvt", extracted)) > 50


def test_diode_size_is_the_drawn_well():
    wells = drawn_wells()
    assert len(wells) == 4
    for source in ("spice/borlume.spice", "benches/core_zt.sp"):
        for net, area, perimeter in diodes((ROOT / source).read_text()):
            for drawn_area, drawn_perimeter in wells:
                assert area == pytest.approx(drawn_area, rel=0.01), (source, net)
                assert perimeter == pytest.approx(drawn_perimeter, rel=0.01), (source, net)


def test_overlap_part_is_a_small_excess(extracted):
    coupling = {pixel: 0.0 for pixel in PIXELS}
    for line in extracted.lower().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].startswith("c") and "vdd" in fields[1:3]:
            for net in fields[1:3]:
                if net in coupling:
                    coupling[net] += float(fields[3]) * 1e15
    area = drawn_wells()[0][0]
    for pixel, femtofarads in coupling.items():
        assert femtofarads >= 0.9 * OVERLAP_AF_PER_UM2 * area / 1000, pixel
        assert femtofarads < 0.02 * PHOTODIODE_FF, pixel
