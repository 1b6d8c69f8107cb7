import shutil
from pathlib import Path

import pytest

from borlume import modelplot

CASES = Path(__file__).parent / "cases"


def test_missing_run_fails_and_writes_nothing(tmp_path):
    output = tmp_path / "doc"
    output.mkdir()
    assert modelplot.main([str(tmp_path / "no_run"), str(output)]) == 1
    assert not any(output.iterdir())


@pytest.mark.parametrize("case", ["modelplot_truncated_curves.json", "modelplot_text_curves.json"])
def test_garbled_curves_fail_and_write_nothing(tmp_path, case):
    run = tmp_path / "run"
    for corner in modelplot.CORNERS:
        folder = run / "spec" / "model" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / case, folder / "model_curves.json")
    output = tmp_path / "doc"
    output.mkdir()
    assert modelplot.main([str(run), str(output)]) == 1
    assert not any(output.iterdir())
