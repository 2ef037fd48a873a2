import dataclasses
import math
import re
from pathlib import Path

import pytest

from klamdacsizer import kit, netlist
from klamdacsizer import spec as spec_module
from klamdacsizer.gmid import lookup
from klamdacsizer.sizing import comparator
from klamdacsizer.sizing.ota import SizingError

TABLES = Path(__file__).parent.parent / "build" / "gmid"
UNIT_UM = 5.84


@pytest.fixture(scope="module")
def spec():
    return spec_module.load()


@pytest.fixture(scope="module")
def tables():
    return {corner: {kind: lookup.load(TABLES, kind, corner) for kind in ("nfet", "pfet")} for corner in kit.CORNERS}


@pytest.fixture(scope="module")
def design(spec, tables):
    return comparator.size(spec, tables, UNIT_UM, UNIT_UM)


def with_worst(design, worst):
    """A copy whose corners have the given |mean| + 3 sigma at threshold 1, {corner: mV}."""
    corners = {}
    for corner, value in worst.items():
        at = design.corners["tt"]
        offset = {k: dict(v) for k, v in at.offset.items()}
        offset[1]["worst_mv"] = value
        corners[corner] = dataclasses.replace(at, offset=offset)
    return dataclasses.replace(design, corners=corners)


# kit

def test_kit_matching_parameters():
    mismatch = comparator.kit_mismatch("tt")
    assert mismatch.avt_n_v_um == pytest.approx(8.2e-3)
    assert mismatch.avt_p_v_um == pytest.approx(12e-3)
    assert mismatch.cox_f_um2 == pytest.approx(2.977e-15, rel=1e-3)
    assert any(name.endswith("models_global.spice") for name in mismatch.files)


def test_design_review_six_by_hand():
    # four input devices at 2.75 um2 give 9.9 mV
    avt = comparator.kit_mismatch("tt").avt_n_v_um
    assert math.sqrt(4) * avt / math.sqrt(2.75) * 1e3 == pytest.approx(9.9, abs=0.05)


# prediction

def test_pair_term_by_hand(design):
    w, l = design.choices.pair
    for corner, at in design.corners.items():
        assert at.sigma_mv["pair"] == pytest.approx(math.sqrt(2) * 8.2 / math.sqrt(w * l) / at.attenuation, rel=1e-6)


def test_sigma_is_the_root_sum_square_of_its_terms(design):
    for at in design.corners.values():
        assert at.offset[8]["sigma_mv"] == pytest.approx(math.sqrt(sum(v * v for v in at.sigma_mv.values())))
        for k in comparator.THRESHOLDS:
            o = at.offset[k]
            assert o["worst_mv"] == pytest.approx(abs(o["mean_mv"]) + 3 * math.hypot(o["sigma_mv"],
                                                                                   o["ladder_sigma_mv"]))


def test_figures_of_every_corner(design):
    for corner in kit.CORNERS:
        figures = design.figures(corner)
        assert all(isinstance(value, float) for value in figures.values()), figures
        assert figures["k15_worst_mv"] <= design.choices.offset_limit_mv
        assert figures["current_all_ua"] < 1.0
    with pytest.raises(KeyError):
        design.figures("nokit")


# the offset limit

def test_limit_just_past_the_worst_fails_and_names_a_choice(design):
    worst = max(at.offset[k]["worst_mv"] for at in design.corners.values() for k in comparator.THRESHOLDS)
    tight = dataclasses.replace(design, choices=dataclasses.replace(design.choices, offset_limit_mv=worst - 0.01))
    with pytest.raises(SizingError) as error:
        comparator.check(tight)
    assert error.value.limit.startswith("Choices.") or error.value.limit.startswith("LadderChoices.")
    assert error.value.best == pytest.approx(worst)
    loose = dataclasses.replace(design, choices=dataclasses.replace(design.choices, offset_limit_mv=worst + 0.01))
    assert comparator.check(loose) is loose


@pytest.mark.parametrize("worst", [{"tt": 40.0, "ss": 30.0}, {"ss": 30.0, "tt": 40.0},
                                   {"tt": 30.0, "ss": 40.0}, {"ss": 40.0, "tt": 30.0}])
def test_worst_corner_in_both_orders(design, worst):
    corner = max(worst, key=worst.get)
    with pytest.raises(SizingError, match=f"threshold 1, {corner}") as error:
        comparator.check(with_worst(design, worst))
    assert error.value.best == 40.0


# garbled choices

def test_input_capacitor_must_be_whole_units(spec, tables):
    for units in (0, 1.5):
        with pytest.raises(SizingError) as error:
            comparator.size(spec, tables, UNIT_UM, UNIT_UM, comparator.Choices(cin_units=units))
        assert error.value.limit == "Choices.cin_units"


def test_device_narrower_than_the_kit_fails(spec, tables):
    with pytest.raises(SizingError) as error:
        comparator.size(spec, tables, UNIT_UM, UNIT_UM, comparator.Choices(pair=(0.3, 2.0)))
    assert error.value.limit == "Choices.pair"


def test_tail_that_leaves_the_tables_fails(spec, tables):
    with pytest.raises(SizingError) as error:
        comparator.size(spec, tables, UNIT_UM, UNIT_UM, comparator.Choices(tail=(4.0, 0.5)))
    assert error.value.limit == "Choices.tail"


# netlist

def test_template_writes_every_device_and_unit(design):
    text = netlist.render_template("mdac_comparator", **design.context())
    lines = text.splitlines()
    assert lines[0].startswith("* Generated by klamdacsizer.netlist")
    assert lines[1].startswith("* mdac_comparator: ")
    assert lines[2] == f".subckt mdac_comparator {' '.join(comparator.PORTS)}"
    names = [line.split()[0] for line in lines if line.startswith("X")]
    assert sorted(names) == sorted([f"X{name}" for name in comparator.NETS] +
                                   [f"XC{side}{unit}" for side in "PN" for unit in
                                    range(1, design.sizes.cin_units + 1)])
    for line in lines:
        if line.startswith("XM"):
            assert re.search(r" w=\d+\.\d{3} l=\d+\.\d{3} m=1$", line), line


def test_decision_sense_of_the_netlist():
    # dout is high when on falls, which the pair does when an is above ap, that is vinp - vinn above tapp - tapn
    nets = comparator.NETS
    assert nets["M1"][2] == "ap" and nets["M1"][1] == "dp" and nets["M3"][1] == "op"
    assert nets["MBNN"][2] == "on" and nets["MRB3"][2] == "onb" and nets["MIN"][2] == "qb"
    assert nets["MSTP"][3] == "tapp" and nets["MSVP"][3] == "vinp" and nets["MSCP"][1] == "ap"
