import json

import pytest

from borlume import ambientplot

STEADY = [0, 2, 5, 10, 20, 50, 100]


def sweep(top=3.0):
    rise = [1.6 + (top - 1.6) * light / 100 for light in STEADY]
    return dict(steady_ua=STEADY, sens_ua_pp=rise, dc_corner_khz=[0] + [20] * 6,
                dc_noise_100mhz_pa_rthz=[0.1] + [3.0] * 6,
                shot_noise_pa_rthz=[(2 * 1.602e-19 * light * 1e-6) ** 0.5 * 1e12 for light in STEADY])


def write_run(run, sweeps):
    for corner, values in sweeps.items():
        folder = run / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model_ambient.json").write_text(json.dumps(values))


def test_known_sweep_reads_back(tmp_path):
    write_run(tmp_path, {"tt": sweep(3.0)})
    data = ambientplot.load_corner(tmp_path, "tt")
    assert data["steady_ua"].tolist() == STEADY
    assert ambientplot.at_ambient(data) == pytest.approx(3.0)


@pytest.mark.parametrize("order", [("ss_hot", "tt"), ("tt", "ss_hot")])
def test_worst_corner_in_either_order(tmp_path, order):
    write_run(tmp_path, {"ss_hot": sweep(3.4), "tt": sweep(2.9)})
    data = {corner: ambientplot.load_corner(tmp_path, corner) for corner in order}
    assert ambientplot.worst(data) == "ss_hot"


def test_whole_run_writes_a_png(tmp_path):
    write_run(tmp_path / "run", {"ss_hot": sweep(3.4), "tt": sweep(2.9)})
    output = tmp_path / "ambient.png"
    assert ambientplot.main([str(tmp_path / "run"), str(output), "--label", "test run"]) == 0
    assert output.read_bytes().startswith(b"\x89PNG")


def test_missing_corner_fails_and_writes_nothing(tmp_path):
    write_run(tmp_path / "run", {"tt": sweep()})
    output = tmp_path / "ambient.png"
    assert ambientplot.main([str(tmp_path / "run"), str(output)]) == 1
    assert not output.exists()


@pytest.mark.parametrize("damage", ["not json", "no sensitivity", "short", "nan", "text", "no 100 ua", "falling",
                                    "negative"])
def test_garbled_sweep_fails_and_writes_nothing(tmp_path, damage):
    values = sweep()
    if damage == "no sensitivity":
        del values["sens_ua_pp"]
    elif damage == "short":
        values["sens_ua_pp"] = values["sens_ua_pp"][:-1]
    elif damage == "nan":
        values["dc_corner_khz"][3] = float("nan")
    elif damage == "text":
        values["sens_ua_pp"][2] = "2.1 uA"
    elif damage == "no 100 ua":
        values["steady_ua"] = [0, 2, 5, 10, 20, 50, 90]
    elif damage == "falling":
        values["steady_ua"] = [0, 2, 10, 5, 20, 50, 100]
    elif damage == "negative":
        values["sens_ua_pp"][0] = -1.6
    write_run(tmp_path / "run", {"ss_hot": sweep(), "tt": values})
    path = tmp_path / "run" / "spec" / "model" / "tt" / "model_ambient.json"
    if damage == "not json":
        path.write_text(path.read_text()[:40])
    with pytest.raises(ambientplot.PlotError):
        ambientplot.load_corner(tmp_path / "run", "tt")
    output = tmp_path / "ambient.png"
    assert ambientplot.main([str(tmp_path / "run"), str(output)]) == 1
    assert not output.exists()
