"""The noise split on hand-made cases and on the receiver's noise bench, schematic and extracted core."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import numpy as np

from borlume.noise_split import read_netlist, read_noise, read_spectra, split
from borlume.raw import read_raw

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BLOCKS = {"tia_core", "sel_decoder", "limiter", "offset_loop", "bias", "test_injector"}
NOISE = "noise v(outp,outn) iph lin 500 1meg 500meg"


def run_ngspice(folder, deck, env=None):
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=600, env=env)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"^\s*(error|fatal)", output, re.I | re.M), output
    return output


def by_nets(groups, block, kind, *nets):
    found = [group for group in groups if (group.block, group.kind, set(group.nets)) == (block, kind, set(nets))]
    assert len(found) == 1, f"no single {block} {kind} group on {nets}"
    return found[0]


# hand-made resistor case

@pytest.fixture(scope="module")
def chain_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("chain")
    shutil.copy(CASES / "noise_split_chain.sp", folder)
    run_ngspice(folder, "noise_split_chain.sp")
    return folder


@pytest.fixture(scope="module")
def chain_print(chain_run):
    return (chain_run / "noise_print.txt").read_text()


def check_resistor_case(total, devices):
    four_kt = 4 * 1.380649e-23 * 300.15
    assert total == pytest.approx(math.sqrt(four_kt * (1 / 10e3 + 1 / 30e3) * (1e6 - 1e3)), rel=1e-4)
    assert sorted(devices) == [f"r.xfront.{cell}.r{name}" for cell, names in (("xchain", "abc"), ("xpair", "de"))
                               for name in names]
    return read_netlist((CASES / "noise_split_chain.sp").read_text().split("\n", 1)[1])


def test_resistor_noise_is_read_and_split_as_calculated(chain_print):
    total, devices = read_noise(chain_print)
    cells = check_resistor_case(total, devices)
    groups = split(devices, cells)
    assert [(group.label, group.fingers) for group in groups] == [
        ("chain res bottom-top", 3), ("pair res a-mid", 1), ("pair res b-mid", 1)]
    assert [group.share for group in groups] == pytest.approx([0.75, 0.125, 0.125], rel=1e-4)

    groups = split(devices, cells, blocks={"front"})
    assert [group.label for group in groups] == ["front res in", "front res in-tap", "front res tap"]

    groups = split(devices, cells, labels={"j1"})
    assert {group.label: round(group.share, 4) for group in groups} == {
        "chain res j1-top": 0.15, "chain res bottom-j1": 0.6, "pair res a-mid": 0.125, "pair res b-mid": 0.125}


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"(?m)^inoise_total = .*\n", "", text), "no inoise_total"),
    (lambda text: "", "no inoise_total"),
    (lambda text: re.sub(r"(?m)^inoise_total_.*\n", "", text), "no per-device"),
    (lambda text: text.replace("rb = ", "rb = nan ", 1), "not a noise total"),
    (lambda text: re.sub(r"(?m)^(inoise_total_r\.xfront\.xpair\.rd = )\S+", r"\1-5.2e-10", text), "not a noise total"),
    (lambda text: text + "Note: no such vector\n", "not a noise total"),
    (lambda text: "\n".join(line for line in text.splitlines() if ".xchain.ra" not in line), "devices add to"),
    (lambda text: text.replace("rd_thermal", "rd_shot"), "devices add to"),
])
def test_a_garbled_noise_print_fails(chain_print, edit, message):
    with pytest.raises(ValueError, match=message):
        read_noise(edit(chain_print))


@pytest.fixture(scope="module")
def chain_spectra(chain_run):
    return read_raw(chain_run / "noise_spectra.raw")


def test_resistor_spectra_are_integrated_as_calculated(chain_spectra):
    total, devices = read_spectra(chain_spectra)
    cells = check_resistor_case(total, devices)
    assert [group.share for group in split(devices, cells)] == pytest.approx([0.75, 0.125, 0.125], rel=1e-4)


def notch_spectra():
    """Two devices on a 1 MHz grid, one with a notch 60 dB deep at 5 MHz, and a gain of 2."""
    frequency = np.arange(1.0, 11.0) * 1e6
    flat = np.full(10, 1e-24)
    notched = flat.copy()
    notched[4] = 1e-30
    return {"frequency": frequency, "inoise_spectrum": np.sqrt(flat + notched),
            "onoise_spectrum": 2 * np.sqrt(flat + notched),
            "onoise.m.xa": 2 * np.sqrt(flat), "onoise.m.xa.id": 2 * np.sqrt(flat),
            "onoise.m.xb": 2 * np.sqrt(notched), "onoise.m.xb.id": 2 * np.sqrt(notched)}


def test_a_notch_is_integrated_where_a_power_law_overflows():
    # between 4 and 5 MHz the density falls as f to the -62, past what exp() holds at 5 MHz
    total, devices = read_spectra(notch_spectra())
    assert devices == pytest.approx({"m.xa": math.sqrt(9e-18), "m.xb": math.sqrt(8.000001e-18)}, rel=1e-9)
    assert total == pytest.approx(math.sqrt(17.000001e-18), rel=1e-9)


@pytest.mark.parametrize("edit, message", [
    (lambda vectors: vectors.pop("inoise_spectrum"), "no inoise_spectrum"),
    (lambda vectors: vectors.pop("frequency"), "no frequency"),
    (lambda vectors: vectors["frequency"].__setitem__(3, 2e6), "no rising frequency"),
    (lambda vectors: vectors["onoise_spectrum"].__setitem__(2, 0.0), "onoise_spectrum is not a positive"),
    (lambda vectors: vectors["onoise.m.xb"].__setitem__(4, np.nan), "not a device noise spectrum"),
    (lambda vectors: vectors.__setitem__("onoise.m.xa", vectors["onoise.m.xa"][:5]), "not a device noise spectrum"),
    (lambda vectors: vectors.__setitem__("v(out)", vectors["onoise.m.xa"]), "not a device noise spectrum"),
    (lambda vectors: [vectors.pop(name) for name in ("onoise.m.xb", "onoise.m.xb.id")], "devices add to"),
    (lambda vectors: vectors.__setitem__("onoise.m.xa", 2 * vectors["onoise.m.xa"]), "devices add to"),
])
def test_garbled_noise_spectra_fail(edit, message):
    vectors = notch_spectra()
    edit(vectors)
    with pytest.raises(ValueError, match=message):
        read_spectra(vectors)


def test_a_missing_noise_print_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "borlume.noise_split", str(tmp_path / "none.txt"),
                             str(CASES / "noise_split_cells.spice")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "none.txt" in result.stderr


# hand-made cells

def test_fingers_and_swapped_terminals_make_one_group():
    cells = read_netlist((CASES / "noise_split_cells.spice").read_text())
    assert cells["stage"].instances["xn1b"].params == {"w": "1", "l": "0.15"}
    assert cells["stage"].instances["cw"].nodes == ["out", "vss"]
    devices = {f"m.xt.{stage}.{device}.msky130_fd_pr__nfet_01v8": 1e-9
               for stage in ("xs1", "xs2") for device in ("xn1a", "xn1b", "xn2")}
    devices |= {"m.xt.xs1.xs.msky130_fd_pr__nfet_01v8_lvt": 1e-9, "m.xt.xs1.xp1.msky130_fd_pr__pfet_01v8": 1e-9,
                "r.xt.xs1.xr.rbody": 2e-9, "r.xt.xs1.xr.rhead": 1e-9, "m.xt.xm.msky130_fd_pr__nfet_01v8": 1e-9}

    groups = {(group.path, group.label): group for group in split(devices, cells, blocks={"stage"})}
    assert {key: group.fingers for key, group in groups.items()} == {
        ("xt.xs1", "stage nfet in-out-tail"): 2, ("xt.xs2", "stage nfet in-out-tail"): 2,
        ("xt.xs1", "stage nfet bias-tail"): 6, ("xt.xs2", "stage nfet bias-tail"): 6,
        ("xt.xs1", "stage nfet bias-in-out"): 1, ("xt.xs1", "stage pfet out"): 1,
        ("xt.xs1", "stage res out"): 1, ("xt", "top nfet bias"): 1}
    assert groups["xt.xs1", "stage res out"].power == pytest.approx(5e-18)
    assert sum(group.share for group in groups.values()) == pytest.approx(1)

    labels = {group.label for group in split(devices, cells, blocks={"top"})}
    assert {"top nfet in-mid-xs1.tail", "top nfet mid-out-xs2.tail", "top nfet bias-xs1.tail", "top res mid"} <= labels


@pytest.mark.parametrize("device", [
    "m.xt.xs3.xn1a.msky130_fd_pr__nfet_01v8", "m.xt.xs1.xn9.msky130_fd_pr__nfet_01v8", "r.xt.rx", "xt.xs1"])
def test_a_device_outside_the_netlist_fails(device):
    cells = read_netlist((CASES / "noise_split_cells.spice").read_text())
    with pytest.raises(KeyError):
        split({device: 1e-9, "m.xt.xm.msky130_fd_pr__nfet_01v8": 1e-9}, cells)


def test_an_unknown_netlist_line_fails():
    with pytest.raises(ValueError, match="unparsed"):
        read_netlist(".subckt cell a b\na1 a b adc_model\n.ends cell\n")


# the receiver at tt

@pytest.fixture(scope="module")
def receiver(tmp_path_factory):
    """Bench figure, total and groups of the noise bench, per netlist of the core."""
    found = {}
    for name, options in (("schematic", ["--schematic"]), ("extracted", [])):
        folder = tmp_path_factory.mktemp(name)
        command = ["signoff", "sim", "signoff/borlume.toml", "noise", "--corner", "tt", "--out", str(folder), *options]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
        assert result.returncode == 0, result.stdout + result.stderr

        # the bench's own deck, with per-device totals printed to a file
        run = folder / "spec" / "noise" / "tt"
        deck = (run / "run.sp").read_text()
        assert deck.count(NOISE + "\n") == 1 and deck.count("setplot noise2\n") == 1
        deck = deck.replace(NOISE + "\n", NOISE + " 1\n")
        deck = deck.replace("setplot noise2\n", "setplot noise2\nprint all > noise_print.txt\n")
        (run / "split.sp").write_text(deck)
        output = run_ngspice(run, "split.sp", os.environ | {"SPICE_USERINIT_DIR": str(folder / "spice")})

        figures = [re.search(r"^in_rms_na = (\S+)$", text, re.M) for text in (output, (run / "run.log").read_text())]
        assert all(figures), output
        assert float(figures[0][1]) == pytest.approx(float(figures[1][1]), rel=1e-6)
        total, devices = read_noise((run / "noise_print.txt").read_text())
        cells = read_netlist(deck + (run / "cells.spice").read_text())
        found[name] = float(figures[0][1]), total, split(devices, cells, BLOCKS)
    return found


@pytest.mark.parametrize("name", ["schematic", "extracted"])
def test_receiver_split_holds_the_major_sources(receiver, name):
    figure, total, groups = receiver[name]
    assert total * 1e9 == pytest.approx(figure, rel=1e-4)
    assert sum(group.share for group in groups) == pytest.approx(1, abs=1e-9)

    major = [("tia_core", "nfet", "tin", "n1", "vcore"), ("tia_core", "pfet", "tin", "n1"),
             ("tia_core", "res", "out", "fb"), ("tia_core", "nfet", "g0", "pix0", "sum"),
             ("tia_core", "res", "pix0", "vpb"),
             ("offset_loop", "nfet", "fp", "s1p", "tail"), ("offset_loop", "nfet", "fn", "s1n", "tail"),
             ("limiter", "pfet", "in", "s1n", "tail1"), ("limiter", "pfet", "ref", "s1p", "tail1")]
    for block, kind, *nets in major:
        assert by_nets(groups, block, kind, *nets).share > 0.005
    assert by_nets(groups, "tia_core", "res", "pix0", "vpb").fingers == 5
    assert by_nets(groups, "tia_core", "nfet", "g0", "pix0", "sum").fingers == 2

    stage = by_nets(groups, "tia_core", "nfet", "tin", "n1", "vcore")
    assert stage.fingers == 16
    assert len(stage.members) == {"schematic": 1, "extracted": 16}[name]


def test_schematic_and_extraction_give_the_same_groups(receiver):
    shown = {name: {(group.path, group.label, group.fingers) for group in groups if group.share > 0.005}
             for name, (_, _, groups) in receiver.items()}
    assert shown["schematic"] == shown["extracted"]
