"""The datasheet generator on handwritten values of the project's own configurations."""

from pathlib import Path

import pytest

from borlume.datasheet import COLUMNS, DatasheetError, electrical_rows, main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BORLUME = ROOT / "signoff" / "borlume.toml"
CORE = ROOT / "signoff" / "tia_core.toml"
BORLUME_VALUES = CASES / "datasheet_borlume_values.csv"
CORE_VALUES = CASES / "datasheet_core_values.csv"
RECEIVER_SOURCE = "extracted core; sel_decoder, limiter, offset_loop, bias, test_injector, dc_cancel schematic"


def table(config, values):
    return {cells[0].split("``")[1]: dict(zip(COLUMNS, cells))
            for cells in electrical_rows(config, values, ROOT)}


def reversed_copy(tmp_path, values):
    lines = values.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("row,"))
    path = tmp_path / values.name
    path.write_text("\n".join(lines[:start + 1] + lines[:start:-1]) + "\n")
    return path


def garbled_copy(tmp_path, old, new):
    path = tmp_path / "garbled.csv"
    text = BORLUME_VALUES.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


# sources from the configuration

def test_receiver_rows_hold_the_extracted_core():
    rows = table(BORLUME, BORLUME_VALUES)
    for name in ["zt", "bw", "noise", "test_current", "tia_phase_margin_inductor"]:
        assert rows[name]["Source"] == RECEIVER_SOURCE


def test_core_row_is_extracted():
    assert table(CORE, CORE_VALUES)["core_zt"]["Source"] == "extracted core"


def test_model_rows():
    rows = table(BORLUME, BORLUME_VALUES)
    for name in ["sensitivity", "sensitivity_stretch", "model_bandwidth"]:
        assert rows[name]["Source"] == "model"
    assert rows["model_bandwidth"]["Typical"] == "4.2"


def test_stretch_rows_are_marked():
    names = [cells[0] for cells in electrical_rows(BORLUME, BORLUME_VALUES, ROOT)]
    assert "``bw_stretch`` (stretch)" in names
    assert "``bw`` (stretch)" not in names


# minimum, typical, maximum and the worst

@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_picks_do_not_depend_on_order(tmp_path, order):
    values = BORLUME_VALUES if order == "as written" else reversed_copy(tmp_path, BORLUME_VALUES)
    rows = table(BORLUME, values)
    assert [rows["zt"][key] for key in ["Minimum", "Typical", "Maximum", "Worst at"]] == ["76.933", "78.633", "80.23", "ff_cold"]
    assert [rows["bw"][key] for key in ["Minimum", "Typical", "Maximum", "Worst at"]] == ["507.22", "657.32", "657.32", "ff_hot"]
    # two-sided limit, the high value is nearer its bar
    assert [rows["test_current"][key] for key in ["Minimum", "Typical", "Maximum", "Worst at"]] == ["9.8401", "9.9134", "10.61", "ff_hot"]
    assert rows["offset"]["Worst at"] == "tt, 3sigma of 50 samples"
    assert rows["offset"]["Typical"] == "-7.52 to 9.698"
    assert rows["test_current_each_pixel"]["Typical"] == "9.9134 to 9.9201"
    assert rows["test_current_each_pixel"]["Worst at"] == "ss_cold sel=3"
    assert rows["tia_phase_margin_inductor"]["Worst at"] == "ss_cold lval=7n sel=0"
    assert rows["eye_height_mismatch"]["Worst at"] == "tt sample 3"


def test_row_without_tt_run():
    noise = table(BORLUME, BORLUME_VALUES)["noise"]
    assert [noise[key] for key in ["Limit", "Minimum", "Typical", "Maximum"]] == ["at most 170", "84.151", "not run at tt", "84.151"]


def test_row_without_value_is_not_measured():
    sensitivity = table(BORLUME, BORLUME_VALUES)["sensitivity"]
    for key in ["Minimum", "Typical", "Maximum", "Worst at"]:
        assert sensitivity[key] == "not measured"


# inputs that must fail

def test_missing_values_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    output = tmp_path / "table.rst"
    assert main([str(output), f"signoff/borlume.toml:{tmp_path / 'none.csv'}"]) == 1
    assert "cannot read the values" in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.parametrize("old, new", [
    ("zt,ss_hot,80.23036,", "zt,ss_hot,80.23O36,"),
    ("zt,ss_hot,80.23036,dBohm,schematic", "zt,ss_hot,80.23036,dBohm"),
    ("zt,ss_hot,80.23036,dBohm", "zt,ss_hot,80.23036,mV"),
    ("zt,ss_hot,80.23036,dBohm,schematic", "zt,ss_hot,80.23036,dBohm,extracted"),
    ("zt,ss_hot,", "zt_dbohm,ss_hot,"),
    ("zt,ss_hot,", "zt,ss_warm,"),
    ("noise,ss_hot,84.151,", "noise,ss_hot,nan,"),
    ("test_current,tt,", "\ntest_current,tt,"),
])
def test_garbled_line_fails(tmp_path, old, new):
    with pytest.raises(DatasheetError, match=r"garbled\.csv:\d+:"):
        electrical_rows(BORLUME, garbled_copy(tmp_path, old, new), ROOT)


def test_garbled_line_stops_the_command(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    output = tmp_path / "table.rst"
    assert main([str(output), f"signoff/borlume.toml:{garbled_copy(tmp_path, 'zt,ss_hot,', 'zt,ss_hot,,')}"]) == 1
    assert not output.exists()


def test_header_and_empty_values_fail(tmp_path):
    with pytest.raises(DatasheetError, match="header"):
        electrical_rows(BORLUME, garbled_copy(tmp_path, "row,where,value,unit,netlist", "row,where,value,unit"), ROOT)
    (tmp_path / "empty.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(DatasheetError, match="no value"):
        electrical_rows(BORLUME, tmp_path / "empty.csv", ROOT)


def test_unreadable_configuration_fails(tmp_path):
    config = tmp_path / "broken.toml"
    config.write_text('include = "signoff/borlume.limits.toml"\n[[bench]\nname = "tia_ac"\n')
    with pytest.raises(DatasheetError, match="not a readable configuration"):
        electrical_rows(config, BORLUME_VALUES, ROOT)
    with pytest.raises(DatasheetError, match="cannot read the configuration"):
        electrical_rows(tmp_path / "none.toml", BORLUME_VALUES, ROOT)


def test_values_of_another_configuration_fail():
    with pytest.raises(DatasheetError, match="no row core_zt"):
        electrical_rows(BORLUME, CORE_VALUES, ROOT)


def test_generated_file(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    output = tmp_path / "table.rst"
    assert main([str(output), f"signoff/borlume.toml:{BORLUME_VALUES}", f"signoff/tia_core.toml:{CORE_VALUES}"]) == 0
    text = output.read_text()
    assert text.startswith(".. Generated by python3 -m borlume.datasheet")
    assert text.count(".. list-table::") == 2
    assert "     - 0\n" not in text
