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


# canceller devices under steady light

LIT_DEVICES = {
    "xlim.xm2a": ("stage 2 pair", "n"),
    "xdc.xpcb": ("cascode bias feed", "p"),
    "xdc.xpo": ("integrator mirror", "p"),
    "xdc.xp1": ("source unit", "p"),
    "xdc.xam.xl2oa": ("regulation amplifier pull-up", "p"),
}
LIT_AWAY = {"xdc.xsh1": ("p", "hold, off while the block runs")}
LIT_JUDGED = {
    "xdc.xpcb": headroom.EVERY,
    "xdc.xpo": headroom.INTEGRATOR,
    "xdc.xp1": headroom.LIT,
    "xdc.xam.xl2oa": headroom.LIT,
    "xdc.xsh1": headroom.EVERY,
}


def lit_table(**logs):
    points = {name.replace("_at_", " at "): headroom.read_log(CASES / f"headroom_{log}.log")
              for name, log in logs.items()}
    return headroom.margins(points, LIT_DEVICES, LIT_AWAY, LIT_JUDGED, "xdc.xam.xl2oa")


def test_known_margins_where_each_device_is_judged():
    margins = lit_table(tt="dark_railed", tt_at_2u="low", tt_at_100u="high")
    # the core's devices count in the dark only, so the lit 10 mV is not seen
    assert set(margins["xlim.xm2a"]) == {"tt"}
    assert headroom.worst(margins["xlim.xm2a"])[1][0] == pytest.approx(250)
    assert set(margins["xdc.xpcb"]) == {"tt", "tt at 2u", "tt at 100u"}
    assert headroom.worst(margins["xdc.xpcb"])[0] == "tt at 2u"
    assert margins["xdc.xpcb"]["tt at 100u"][0] == pytest.approx(290)
    # the source is off in the dark and counts only when lit
    assert set(margins["xdc.xp1"]) == {"tt at 2u", "tt at 100u"}
    assert headroom.worst(margins["xdc.xp1"]) == ("tt at 100u", pytest.approx((60, 0.26, 0.2)))
    assert headroom.worst(margins["xdc.xsh1"])[1][0] == pytest.approx(-180)


def test_the_integrator_skips_a_railed_dark_point_only():
    railed = lit_table(tt="dark_railed", tt_at_2u="low", tt_at_100u="high")
    assert "tt" not in railed["xdc.xpo"]
    assert headroom.worst(railed["xdc.xpo"]) == ("tt at 2u", pytest.approx((90, 0.29, 0.2)))
    closed = lit_table(tt="dark_closed", tt_at_2u="low", tt_at_100u="high")
    assert headroom.worst(closed["xdc.xpo"]) == ("tt", pytest.approx((20, 0.22, 0.2)))


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_the_worst_steady_light_is_kept_in_either_order(order):
    margins = lit_table(tt="dark_railed", tt_at_2u=order[0], tt_at_100u=order[1])
    level_of = {order[0]: "2u", order[1]: "100u"}
    assert headroom.worst(margins["xdc.xp1"]) == (f"tt at {level_of['high']}", pytest.approx((60, 0.26, 0.2)))
    assert headroom.worst(margins["xdc.xam.xl2oa"]) == (f"tt at {level_of['low']}", pytest.approx((30, 0.23, 0.2)))


def test_report_says_where_the_integrator_was_judged_in_the_dark():
    railed = headroom.report(lit_table(tt="dark_railed", tt_at_2u="low"), LIT_DEVICES, LIT_AWAY, LIT_JUDGED)
    assert "integrator judged in the dark at: none" in railed
    assert "min_margin_device = xdc.xam.xl2oa at tt at 2u" in railed
    closed = headroom.report(lit_table(ss="dark_closed", ss_at_2u="low"), LIT_DEVICES, LIT_AWAY, LIT_JUDGED)
    assert "integrator judged in the dark at: ss" in closed
    assert "min_margin_mv = 20.0" in closed


def test_a_missing_or_garbled_lit_line_fails():
    with pytest.raises(headroom.HeadroomError, match="xdc.xp1"):
        lit_table(tt="dark_railed", tt_at_2u="low", tt_at_100u="high_missing")
    with pytest.raises(headroom.HeadroomError, match="not a number"):
        lit_table(tt="dark_railed", tt_at_2u="low", tt_at_100u="high_garbled")


def test_a_lit_only_device_without_a_lit_run_fails():
    margins = lit_table(tt="dark_railed")
    with pytest.raises(headroom.HeadroomError, match="no operating point"):
        headroom.report(margins, LIT_DEVICES, LIT_AWAY, LIT_JUDGED)


def test_lit_runs_are_read_from_their_own_folders(tmp_path):
    for name, log in (("tt", "dark_railed"), ("tt_steady_2u", "low"), ("tt_steady_100u", "high")):
        folder = tmp_path / "spec" / "headroom" / name
        folder.mkdir(parents=True)
        shutil.copy(CASES / f"headroom_{log}.log", folder / "run.log")
    points = headroom.collect([(str(tmp_path), "tt")], [(str(tmp_path), "tt", "2u,100u")])
    assert set(points) == {"tt", "tt at 2u", "tt at 100u"}
    assert points["tt at 100u"]["xdc_xp1"]["vds"] == pytest.approx(0.26)
    with pytest.raises(headroom.HeadroomError, match="no run log"):
        headroom.collect([(str(tmp_path), "tt")], [(str(tmp_path), "tt", "2u,20u")])
