import math
import re
from pathlib import Path

import numpy as np
import pytest

from klamdacsizer import kit, spec as spec_module
from klamdacsizer.gmid import lookup
from klamdacsizer.sizing import switches
from klamdacsizer.sizing.ota import DeviceSize, SizingError

CASES = Path(__file__).parent / "cases" / "switches"
# The switches' lengths and VDS = 0.1 V need the full tables of make gmid.
TABLES = Path(__file__).parent.parent / "build" / "gmid"
N_MIN = DeviceSize(0.42, 0.5, 1)
P_TG = DeviceSize(0.84, 0.5, 1)
VDD = 3.3


@pytest.fixture(scope="module")
def tables():
    return {corner: {kind: lookup.load(TABLES, kind, corner) for kind in ("nfet", "pfet")} for corner in kit.CORNERS}


@pytest.fixture(scope="module")
def spec():
    return spec_module.load(spec_module.DEFAULT)


@pytest.fixture(scope="module")
def stage(spec, tables):
    return switches.size(spec, tables, 49e-15, 22.9e-15)


def ngspice_ron():
    """(v, nfet, pfet, gate) on-resistances of the committed .op sweep at tt."""
    data = np.loadtxt(CASES / "ron_tt.dat")
    return data[:, 0], -data[:, 1], -data[:, 3], -data[:, 5]


def test_on_resistance_against_ngspice_op(tables):
    v, r_n, r_p, r_gate = ngspice_ron()
    predicted = np.array([switches.on_point(tables["tt"], "tg", N_MIN, P_TG, x, VDD).ron_ohm for x in v])
    # The VDS = 0 extrapolation reads 2 to 7 % high over the whole range, the VSB extrapolation included.
    assert np.all(predicted / r_gate > 1.0) and np.all(predicted / r_gate < 1.08)
    nfet = switches.on_point(tables["tt"], "nfet", N_MIN, None, 0.65, VDD).ron_ohm
    pfet = switches.on_point(tables["tt"], "pfet", None, P_TG, 2.65, VDD).ron_ohm
    assert nfet == pytest.approx(r_n[0], rel=0.08) and pfet == pytest.approx(r_p[-1], rel=0.08)


def test_worst_point_against_ngspice_op(tables):
    v, _, _, r_gate = ngspice_ron()
    point = switches.worst(switches.scan(tables["tt"], "tg", N_MIN, P_TG, 0.65, 2.65, VDD, 41))
    assert point.v == pytest.approx(v[np.argmax(r_gate)], abs=0.1)
    assert point.ron_ohm == pytest.approx(r_gate.max(), rel=0.08)


def test_extrapolation_above_the_tables_vsb_is_continuous(tables):
    nfet = tables["tt"]["nfet"]
    top = nfet.vsb[-1]
    at_top, _ = switches.conductance_w(nfet, VDD - top, top, 0.5, 0.42)
    past, _ = switches.conductance_w(nfet, VDD - top - 0.001, top + 0.001, 0.5, 0.42)
    assert past == pytest.approx(at_top, rel=0.01) and past < at_top


def test_off_device_does_not_conduct(tables):
    g, vth = switches.conductance_w(tables["tt"]["nfet"], 0.0, 0.0, 0.5, 0.42)
    assert g < 1e-9 and vth > 0.3


def ngspice_injection():
    text = (CASES / "injection_tt.log").read_text()
    return {m[1]: float(m[2]) for m in re.finditer(r"^(\w+_mv) = (\S+)$", text, re.M)}


def test_injection_against_ngspice(tables):
    measured = ngspice_injection()
    tt = tables["tt"]
    net, n, p = switches.injection(tt, "tg", N_MIN, P_TG, 1.65, VDD, 50e-15)
    assert n * 1e3 == pytest.approx(measured["plate_n_mv"], rel=0.3)
    assert p * 1e3 == pytest.approx(measured["plate_p_mv"], rel=0.3)
    # The gate's net step is a difference of two parts, so only its sign and size within a factor of 2 hold.
    assert 0.5 < net * 1e3 / measured["plate_mv"] < 2.0
    summing, _, _ = switches.injection(tt, "tg", N_MIN, P_TG, 1.65, VDD, 856e-15)
    assert 0.5 < summing * 1e3 / measured["sum_mv"] < 2.0
    alone, _, _ = switches.injection(tt, "nfet", N_MIN, None, 0.65, VDD, 49e-15)
    assert alone * 1e3 == pytest.approx(measured["dac_n_mv"], rel=0.1)


def test_injection_by_hand(tables):
    tt = tables["tt"]
    _, vth = switches.conductance_w(tt["nfet"], 2.65, 0.65, 0.5, 0.42)
    channel = 0.42 * 0.5 * switches.COX_F_PER_UM2["nfet"] * (2.65 - vth) / 2
    overlap = switches.COV_F_PER_UM["nfet"] * 0.42 * (0.65 + vth)
    net, n, p = switches.injection(tt, "nfet", N_MIN, None, 0.65, VDD, 49e-15)
    assert net == n == pytest.approx(-(channel + overlap) / 49e-15, rel=1e-9) and p == 0.0


@pytest.mark.parametrize("scale, widened", [(1.001, False), (0.999, True)])
def test_limit_just_past_the_smallest_switch(tables, scale, widened):
    found = {c: switches.worst(switches.scan(tables[c], "tg", N_MIN, P_TG, 0.65, 2.65, VDD, 41)) for c in tables}
    highest = max(point.ron_ohm for point in found.values())
    cap, accuracy = 50e-15, 1e-3
    time = highest * scale * cap * math.log(1 / accuracy)
    n, p, _ = switches.size_gate(tables, "tg", cap, time, accuracy, 0.65, 2.65, VDD)
    assert (n.w_total_um > N_MIN.w_total_um) == widened
    assert p.w_total_um == pytest.approx(2 * n.w_finger_um * n.fingers, abs=0.02)


def test_sized_gate_meets_its_limit_at_every_corner(tables):
    n, p, found = switches.size_gate(tables, "tg", 1e-12, 20e-9, 1e-3, 0.65, 2.65, VDD)
    limit = switches.ron_limit_ohm(1e-12, 20e-9, 1e-3)
    assert all(point.ron_ohm <= limit for point in found.values())
    assert n.w_total_um > 1.0 and n.w_finger_um <= 4.0 and n.l_um == 0.5


def test_too_few_widenings_fail(tables):
    choices = switches.Choices(width_steps=1)
    with pytest.raises(SizingError) as error:
        switches.size_gate(tables, "tg", 1e-12, 20e-9, 1e-3, 0.65, 2.65, VDD, choices)
    assert error.value.limit == "Choices.width_steps"


def test_switch_with_no_gate_drive_fails(tables):
    with pytest.raises(SizingError, match="does not conduct"):
        switches.size_gate(tables, "nfet", 50e-15, 1e-6, 1e-3, VDD, VDD, VDD)


def test_nfet_near_its_threshold_is_refused_as_too_wide(tables):
    with pytest.raises(SizingError) as error:
        switches.size_gate(tables, "nfet", 50e-15, 1e-6, 1e-3, 2.65, 2.65, VDD)
    assert error.value.limit == "Choices.max_fingers"


@pytest.mark.parametrize("kind, cap, time, accuracy", [("cmos", 50e-15, 1e-6, 1e-3), ("tg", 0.0, 1e-6, 1e-3),
                                                       ("tg", 50e-15, -1e-6, 1e-3), ("tg", 50e-15, 1e-6, 1.0)])
def test_garbled_request_fails(tables, kind, cap, time, accuracy):
    with pytest.raises(ValueError):
        switches.size_gate(tables, kind, cap, time, accuracy, 0.65, 2.65, VDD)


@pytest.mark.parametrize("first, second", [(1000.0, 2000.0), (2000.0, 1000.0)])
def test_worst_point_in_both_orders(first, second):
    points = [switches.Point(1.0, first, 0.8, 0.9), switches.Point(2.0, second, 0.8, 0.9)]
    assert switches.worst(points).ron_ohm == 2000.0
    assert switches.worst(points[::-1]).ron_ohm == 2000.0


def test_stage_switches(stage):
    assert set(stage.switches) == {"sample", "top", "dac_p", "dac_n", "feedback", "cmfb_output", "cmp_input",
                                   "cmp_tap", "plate"}
    assert stage.switches["dac_p"].n is None and stage.switches["dac_n"].p is None
    assert stage.settling_limit_mv == pytest.approx(2.0)
    for switch in stage.switches.values():
        for corner in kit.CORNERS:
            assert switch.figures(corner)["ron_ohm"] <= switch.ron_limit_ohm


def test_stage_figures_by_hand(stage):
    tt = stage.figures("tt")
    top = stage.switches["top"].corners["tt"]
    assert tt["sum_injection_out_mv"] == pytest.approx(top.injection_v * (17 * 49 + 22.9) / 98 * 1e3, rel=1e-9)
    sample = stage.switches["sample"].corners["tt"]
    assert tt["sample_tau_us"] == pytest.approx((sample.ron_ohm * 49e-15 + top.ron_ohm * (17 * 49 + 22.9) * 1e-15)
                                                * 1e6, rel=1e-9)
    dac_p = stage.switches["dac_p"].corners["tt"]
    crossover = 1 / (2 * math.pi * stage.loop_tau_s)
    assert tt["dac_p_phase_deg"] == pytest.approx(math.degrees(math.atan(2 * math.pi * crossover * dac_p.ron_ohm
                                                                         * 49e-15)), rel=1e-9)
