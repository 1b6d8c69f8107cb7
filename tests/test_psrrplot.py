import math

import numpy as np
import pytest

from borlume import psrrplot

FREQUENCY = [1e6, 1e7, 1e8, 1e9]
EQUIVALENT = [0.2, 2.0, 20.0, 200.0]
GAIN = [1.5e-4, 1.5e-3, 1.5e-2, 1.5e-1]


def write_table(path, rows):
    path.write_text("".join(" " + "  ".join(f"{value:.10e}" for value in row) + " \n" for row in rows))


def write_run(run, corners=psrrplot.CORNERS):
    for corner in corners:
        folder = run / "spec" / "psrr" / corner
        folder.mkdir(parents=True)
        write_table(folder / "psrr.dat", [(frequency, equivalent, frequency, gain)
                                          for frequency, equivalent, gain in zip(FREQUENCY, EQUIVALENT, GAIN)])


def test_known_table_reads_back_exactly(tmp_path):
    write_run(tmp_path / "run", corners=["tt"])
    frequency, equivalent, gain = psrrplot.load_corner(tmp_path / "run", "tt")
    assert frequency.tolist() == FREQUENCY
    assert equivalent.tolist() == EQUIVALENT
    assert gain.tolist() == GAIN


def test_value_between_points_follows_the_slope():
    frequency = np.array(FREQUENCY)
    assert psrrplot.value_at(frequency, np.array(EQUIVALENT), 1e8) == pytest.approx(20.0, rel=1e-12)
    assert psrrplot.value_at(frequency, np.array(EQUIVALENT), 10 ** 7.5) == pytest.approx(2.0 * math.sqrt(10))


def test_whole_run_writes_a_png(tmp_path):
    write_run(tmp_path / "run")
    output = tmp_path / "psrr.png"
    assert psrrplot.main([str(tmp_path / "run"), str(output), "--label", "test run"]) == 0
    assert output.read_bytes().startswith(b"\x89PNG")


def test_missing_corner_fails_and_writes_nothing(tmp_path):
    write_run(tmp_path / "run", corners=psrrplot.CORNERS[:-1])
    output = tmp_path / "psrr.png"
    assert psrrplot.main([str(tmp_path / "run"), str(output)]) == 1
    assert not output.exists()


@pytest.mark.parametrize("text", [
    "",
    " 1.0e+06  2.0e-01  1.0e+06 \n 1.0e+09  2.0e+02  1.0e+09 \n",
    " 1.0e+06  2.0e-01  1.0e+06  1.5e-04 \n 1.0e+09  nan  1.0e+09  1.5e-01 \n",
    " 1.0e+06  2.0e-01  1.0e+06  1.5e-04 \n 1.0e+09  2.0e+02  1.0e",
    " 1.0e+06  2.0e-01  1.0e+06  1.5e-04 \n 1.0e+09  2.0e+02  2.0e+09  1.5e-01 \n",
    " 1.0e+09  2.0e-01  1.0e+09  1.5e-04 \n 1.0e+06  2.0e+02  1.0e+06  1.5e-01 \n",
    " 1.0e+06  2.0e-01  1.0e+06  1.5e-04 \n 1.0e+08  2.0e+01  1.0e+08  1.5e-02 \n",
    " 1.0e+06  -2.0e-01  1.0e+06  1.5e-04 \n 1.0e+09  2.0e+02  1.0e+09  1.5e-01 \n",
    "frequency equivalent\n 1.0e+06  2.0e-01  1.0e+06  1.5e-04 \n",
])
def test_garbled_table_fails_and_writes_nothing(tmp_path, text):
    write_run(tmp_path / "run")
    (tmp_path / "run" / "spec" / "psrr" / "ss_cold" / "psrr.dat").write_text(text)
    with pytest.raises(psrrplot.PlotError):
        psrrplot.load_corner(tmp_path / "run", "ss_cold")
    output = tmp_path / "psrr.png"
    assert psrrplot.main([str(tmp_path / "run"), str(output)]) == 1
    assert not output.exists()
