import re
import tomllib
from pathlib import Path

import pytest

from klamdacsizer import benches
from klamdacsizer.post import current
from klamdacsizer.sim import values

CASES = Path(__file__).parent / "cases" / "current"


@pytest.fixture(scope="module")
def case():
    return {"log": (CASES / "schematic_tt.run.log").read_text(), "cells": (CASES / "schematic.cells.spice").read_text(),
            "deck": (CASES / "schematic_tt.run.sp").read_text(),
            "data": tomllib.loads((CASES / "predict.toml").read_text())}


def judged(case, log=None, deck=None):
    return current.judge(log if log is not None else case["log"], case["cells"],
                         deck if deck is not None else case["deck"], case["data"], "tt")


def figure(lines, name):
    return values.read("\n".join(lines), [name])[name]


def with_value(log, name, value):
    changed, count = re.subn(rf"^{name} = \S+", f"{name} = {value}", log, flags=re.MULTILINE)
    assert count == 1
    return changed


def test_good_run_is_judged(case):
    lines = judged(case)
    assert not any("failed" in line for line in lines)
    assert 0 < figure(lines, "vds_margin_v") < 3.3
    assert figure(lines, "pred_err_pct") >= 0


@pytest.mark.parametrize("error_mv, void", [(9.99, False), (10.01, True), (-9.99, False), (-10.01, True)])
def test_startup_error_just_past_10_mv_voids_the_run(case, error_mv, void):
    lines = judged(case, with_value(case["log"], "startup_error_mv", error_mv))
    assert any("failed" in line for line in lines) == void
    if void:
        assert any("first measured period" in line for line in lines)


@pytest.mark.parametrize("offset_v, void", [(0.0499, False), (0.0501, True), (-0.0501, True)])
def test_common_mode_past_50_mv_voids_the_run(case, offset_v, void):
    vcm = case["data"]["current"]["conditions"]["vcm_v"]
    lines = judged(case, with_value(case["log"], "vocm_op_v", vcm + offset_v))
    assert any("failed" in line for line in lines) == void


def test_a_source_flowing_out_counts_zero():
    averages = {"vdd_ua": 15.0, "ibias_ua": 0.5, "vrefp_ua": 3.0, "vrefn_ua": -3.1, "vcm_ua": 0.2}
    assert current.stage_total(averages) == pytest.approx(18.7)
    averages.update(vcm_ua=-0.2, vrefn_ua=0.4)
    assert current.stage_total(averages) == pytest.approx(18.9)


def test_a_source_flowing_out_is_named_and_the_total_follows(case):
    found = values.read(case["log"], list(current.SOURCES))
    assert found["vrefn_ua"] < 0
    lines = judged(case)
    assert any("counted zero" in line and "vrefn_ua" in line for line in lines)
    total = sum(max(0.0, value) for value in found.values())
    assert values.read(case["log"], ["total_ua"])["total_ua"] == pytest.approx(total, rel=1e-5)


def test_a_total_that_counts_an_outflowing_source_is_refused(case):
    found = values.read(case["log"], list(current.SOURCES))
    wrong = sum(found.values())
    with pytest.raises(current.PostError, match="not the sum"):
        judged(case, with_value(case["log"], "total_ua", f"{wrong:.6e}"))


@pytest.mark.parametrize("name", ["vdd_ua", "total_ua", "startup_error_mv", "vocm_op_v"])
def test_missing_figure_fails(case, name):
    log = re.sub(rf"^{name} = .*$", "", case["log"], flags=re.MULTILINE)
    with pytest.raises(values.ParseError, match=name):
        judged(case, log)


@pytest.mark.parametrize("name", ["vrefp_ua", "startup_error_mv"])
def test_garbled_figure_fails(case, name):
    with pytest.raises(values.ParseError):
        judged(case, with_value(case["log"], name, "nan"))
    with pytest.raises(values.ParseError):
        judged(case, with_value(case["log"], name, "failed"))


def test_no_core_device_in_the_operating_points_fails(case):
    log = case["log"].replace("xdut.xota.", "xdut.xother.")
    with pytest.raises(current.PostError, match="no device of xdut.xota"):
        judged(case, log)


def test_operating_points_missing_fails(case):
    log = case["log"].replace(current.END, "")
    with pytest.raises(current.PostError, match="one block"):
        judged(case, log)


def test_deck_with_other_conditions_is_refused(case):
    deck = re.sub(r"^\.param vid=\S+", ".param vid=0.2", case["deck"], flags=re.MULTILINE)
    with pytest.raises(benches.DeckError, match="vid"):
        judged(case, deck=deck)


def test_prediction_error_is_the_largest_in_both_orders(case):
    data = case["data"]
    found = values.read(case["log"], list(data["current"]["compared"]))
    for low, high in (("vdd_ua", "vrefp_ua"), ("vrefp_ua", "vdd_ua")):
        changed = {**data, "current": {**data["current"], "tt": dict(data["current"]["tt"])}}
        changed["current"]["tt"].update({name: found[name] for name in data["current"]["compared"]})
        changed["current"]["tt"][low] = found[low] * 1.05
        changed["current"]["tt"][high] = found[high] / 0.8
        lines = current.judge(case["log"], case["cells"], case["deck"], changed, "tt")
        assert figure(lines, "pred_err_pct") == pytest.approx(20.0, rel=1e-6)
