"""The headroom table's parser and margins, on small logs of known values."""

import shutil
from pathlib import Path

import pytest

from borlume import headroom

CASES = Path(__file__).resolve().parent / "cases"

DEVICES = {
    "xlim.xm2a": ("stage 2 pair", "n"),
    "xlim.xm1a": ("stage 1 pair", "p"),
    "xlim.xm1b": ("stage 1 pair", "p"),
}
AWAY = {"xlim.xsw": ("p", "switch in triode")}


def runs(**logs):
    return {corner: headroom.read_log(CASES / f"headroom_{name}.log") for corner, name in logs.items()}


def table(**logs):
    return headroom.margins(runs(**logs), DEVICES, AWAY)


def test_known_margins_of_both_polarities():
    margins = table(tt="first")
    assert margins["xlim.xm2a"]["tt"][0] == pytest.approx(250)
    assert margins["xlim.xm1a"]["tt"][0] == pytest.approx(180)
    # the same pmos given with the terminal sign
    assert margins["xlim.xm1b"]["tt"][0] == pytest.approx(180)
    assert margins["xlim.xsw"]["tt"][0] == pytest.approx(-230)


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_the_worst_corner_is_kept_in_either_order(order):
    margins = table(fast=order[0], slow=order[1])
    worst_pair = headroom.worst(margins["xlim.xm1a"])
    worst_stage2 = headroom.worst(margins["xlim.xm2a"])
    corner_of = {"first": "fast", "second": "slow"}
    if order[0] == "second":
        corner_of = {"first": "slow", "second": "fast"}
    assert worst_pair[0] == corner_of["second"] and worst_pair[1][0] == pytest.approx(80)
    assert worst_stage2[0] == corner_of["first"] and worst_stage2[1][0] == pytest.approx(250)


def test_report_names_the_smallest_and_lists_the_switch_apart():
    text = headroom.report(table(tt="first", ss="second"), DEVICES, AWAY)
    assert "min_margin_mv = 80.0" in text
    assert "min_margin_device = xlim.xm1a at ss" in text
    away = text.split("in triode or off on purpose")[1]
    assert "xlim.xsw" in away and "switch in triode" in away


def test_a_swapped_sign_is_refused_or_reads_short():
    with pytest.raises(headroom.HeadroomError):
        headroom.margin_mv("n", -0.3, -0.12)
    assert headroom.margin_mv("n", -0.3, 0.12) == pytest.approx(-420)
    assert headroom.margin_mv("p", 0.3, 0.12) == pytest.approx(headroom.margin_mv("p", -0.3, -0.12))


def test_a_missing_device_fails():
    with pytest.raises(headroom.HeadroomError, match="xlim.xm1b"):
        table(tt="first", ss="missing")


def test_a_garbled_line_fails():
    with pytest.raises(headroom.HeadroomError, match="not a number"):
        table(tt="garbled")


def test_a_device_in_no_table_fails():
    with pytest.raises(headroom.HeadroomError, match="in no table"):
        headroom.margins(runs(tt="first"), {key: DEVICES[key] for key in ("xlim.xm1a", "xlim.xm1b")}, AWAY)


def test_a_run_that_printed_nothing_fails(tmp_path):
    folder = tmp_path / "spec" / "headroom" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Error: no such device or model name\n")
    with pytest.raises(headroom.HeadroomError, match="failed"):
        headroom.collect([(str(tmp_path), "tt")])
    shutil.rmtree(folder)
    with pytest.raises(headroom.HeadroomError, match="no run log"):
        headroom.collect([(str(tmp_path), "tt")])
