import dataclasses
import math
from pathlib import Path

import pytest

from klamdacsizer import kit
from klamdacsizer import spec as spec_module
from klamdacsizer.gmid import lookup
from klamdacsizer.sizing import cmfb, ota

TABLES = Path(__file__).parent.parent / "build" / "gmid"


@pytest.fixture(scope="module")
def tables():
    return {corner: {kind: lookup.load(TABLES, kind, corner) for kind in ("nfet", "pfet")} for corner in kit.CORNERS}


@pytest.fixture(scope="module")
def sized(tables):
    spec = spec_module.load()
    design, sizes = ota.design(spec, tables)
    return spec, design, sizes, cmfb.design(spec, tables, design, sizes)


@pytest.mark.parametrize("ratio, expected", [(4.5, (2, 9)), (2.0, (1, 2)), (1.25, (4, 5)), (1 / 3, (3, 1))])
def test_mirror_ratio_takes_the_smallest_diode(ratio, expected):
    assert cmfb.mirror_ratio(ratio) == expected


@pytest.mark.parametrize("ratio", [0.2, 4.3, 0.0, -2.0, math.nan, math.inf])
def test_mirror_ratio_refuses_what_no_whole_fingers_give(ratio):
    with pytest.raises(ota.SizingError) as error:
        cmfb.mirror_ratio(ratio)
    assert error.value.limit == "Choices.replica_fingers"


def test_replica_has_the_sinks_finger_and_current_density(sized):
    _, design, sizes, found = sized
    sink = sizes.devices["M9"]
    assert (found.replica.w_finger_um, found.replica.l_um) == (sink.w_finger_um, sink.l_um)
    ratio = found.mirror_out.fingers / found.mirror_diode.fingers
    finger = sizes.ibias_a / sizes.devices["MB1"].fingers
    assert found.mirror_nfet == ota.DeviceSize(sizes.devices["MB1"].w_finger_um, sizes.devices["MB1"].l_um, 1)
    assert ratio * finger == pytest.approx(sizes.i_cas_a * found.replica.fingers / sink.fingers)


def test_reference_error_is_cmfb_less_vb_at_every_corner(sized):
    _, design, _, found = sized
    for corner, prediction in design.predictions.items():
        at = found.figures(corner)
        assert at["cmfb_v"] == pytest.approx(prediction.cmfb_v)
        assert at["reference_error_mv"] == pytest.approx((prediction.cmfb_v - at["vb_v"]) * 1e3)
        assert at["cm_error_mv"] == pytest.approx(at["reference_error_mv"] + at["injection_mv"])
        # the replica follows the corner, so its error stays well inside the 50 mV window
        assert abs(at["cm_error_mv"]) < 25


def test_injection_falls_with_the_refresh_capacitor(tables, sized):
    spec, design, sizes, found = sized
    larger = cmfb.design(spec, tables, design, sizes, choices=cmfb.Choices(refresh_units=4.0))
    for corner in kit.CORNERS:
        assert larger.figures(corner)["injection_mv"] < found.figures(corner)["injection_mv"]
        assert larger.figures(corner)["injection_mv"] == pytest.approx(found.figures(corner)["injection_mv"] / 2,
                                                                       rel=0.05)


def test_injection_by_hand(tables):
    # half the channel charge of a 0.42/0.5 um nfet at 1 V over 98 fF: cgg W (VDD - V - VTH) / 2 / C
    at = tables["tt"]
    size = ota.DeviceSize(0.42, 0.5, 1)
    point = at["nfet"].at_vgs(vgs=2.3, l=0.5, vds=0.1, vsb=1.0, w=0.42)
    hand = point["cgg_w"] * 0.42 * (2.3 - point["vth"]) / 2 / 98e-15
    assert cmfb.injection_v(at, size, 1.0, 3.3, 98e-15) == pytest.approx(hand)
    assert 1e-3 < hand < 10e-3


def test_capacitor_under_the_kit_minimum_is_refused(tables, sized):
    spec, design, sizes, _ = sized
    with pytest.raises(ota.SizingError) as error:
        cmfb.design(spec, tables, design, sizes, choices=cmfb.Choices(sense_units=0.01))
    assert error.value.limit == "Choices.sense_units"


def test_output_switch_without_a_pfet_is_refused(tables, sized):
    spec, design, sizes, _ = sized
    switch = dataclasses.make_dataclass("Switch", ["n", "p"])(ota.DeviceSize(0.42, 0.5, 1), None)
    with pytest.raises(ota.SizingError) as error:
        cmfb.design(spec, tables, design, sizes, output_switch=switch)
    assert error.value.limit == "switches.cmfb_output"


def test_unknown_corner_has_no_figures(sized):
    with pytest.raises(KeyError):
        sized[3].figures("nokit")
