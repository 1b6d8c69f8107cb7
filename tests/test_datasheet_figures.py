import pytest

from borlume import datasheet_figures as figures
from borlume.datasheet import DatasheetError


def write(spec, bench, folder, text, log="run.log"):
    path = spec / bench / folder
    path.mkdir(parents=True, exist_ok=True)
    (path / log).write_text(text)


def isolation_run(spec, first, second):
    for corner in figures.CORNERS:
        write(spec, "isolation", f"{corner}_sel_0", f"noise line\niso_ambient_db = {first}\n")
        write(spec, "isolation", f"{corner}_sel_1", f"iso_ambient_db = {second}\n")


@pytest.mark.parametrize("first, second", [(47.5, 45.2), (45.2, 47.5)])
def test_worst_pixel_in_both_orders(tmp_path, first, second):
    isolation_run(tmp_path, first, second)
    spec, values = figures.corner_values([tmp_path], "isolation", "iso_ambient_db", "_sel_.")
    assert min(values["ss_hot"]) == 45.2 and max(values["ss_hot"]) == 47.5


def test_folder_suffix_keeps_rows_apart(tmp_path):
    for corner in figures.CORNERS:
        write(tmp_path, "tia_loop", f"{corner}_sel_0", "pm_deg = 70\n")
        write(tmp_path, "tia_loop", f"{corner}_lval_7n_sel_0", "pm_deg = 60\n")
        write(tmp_path, "tia_loop", f"{corner}_lval_13n_sel_0", "pm_deg = 50\n")
    for suffix, expected in (("_sel_.", 70), ("_lval_7n_sel_.", 60), ("_lval_13n_sel_.", 50)):
        _, values = figures.corner_values([tmp_path], "tia_loop", "pm_deg", suffix)
        assert values["tt"] == [expected]


def test_later_run_fills_a_missing_corner(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    write(first, "power", "tt", "p_mw = 10.3\n")
    for corner in figures.CORNERS:
        write(second, "power", corner, "p_mw = 9.9\n")
    spec, values = figures.corner_values([first, second], "power", "p_mw", "")
    assert spec == second and values["tt"] == [9.9]


def test_missing_corner_fails(tmp_path):
    write(tmp_path, "power", "tt", "p_mw = 10.3\n")
    with pytest.raises(DatasheetError):
        figures.corner_values([tmp_path], "power", "p_mw", "")


def test_measure_and_echo_of_one_value(tmp_path):
    write(tmp_path, "chain_ac", "tt", "zt_chain_dbohm      =  1.036899e+02\nzt_chain_dbohm = 103.69\n")
    assert figures.printed(tmp_path / "chain_ac" / "tt", "zt_chain_dbohm") == 103.69


@pytest.mark.parametrize("text", ["p_mw = ten\n", "p_mw = 1\np_mw = 2\n", "other = 1\n", ""])
def test_garbled_or_doubled_value_fails(tmp_path, text):
    write(tmp_path, "power", "tt", text)
    with pytest.raises(DatasheetError):
        figures.printed(tmp_path / "power" / "tt", "p_mw")


def test_command_log_is_read(tmp_path):
    write(tmp_path, "model", "tt", "sens_ua_pp = 2.06\n", log="command.log")
    assert figures.printed(tmp_path / "model" / "tt", "sens_ua_pp") == 2.06
