import math
from pathlib import Path

import numpy as np
import pytest

from klamdacsizer import kit, netlist
from klamdacsizer import spec as spec_module
from klamdacsizer.sizing import ladder
from klamdacsizer.sizing.ota import SizingError

CASES = Path(__file__).parent / "cases" / "comparator"
VREFP, VREFN, VCM = 2.65, 0.65, 1.65
# the load of the second review's case 5: 30 fF on 10 fF of floating plate
CASE5 = ladder.TapLoad(cin_f=30e-15, cplate_f=10e-15, cbottom_f=0.0)
HELD = ladder.TapLoad(cin_f=30e-15, cplate_f=1.0, cbottom_f=0.0)
LOAD = ladder.TapLoad(cin_f=72e-15, cplate_f=20e-15, cbottom_f=5e-15)


def threshold15_shift_mv(load, current_a, t_s=100e-9):
    r = np.full(ladder.SEGMENTS, (VREFP - VREFN) / current_a / ladder.SEGMENTS)
    error = ladder.loaded_tap_error_v(r, VREFP, VREFN, VCM, ladder.threshold_v(15, 2.0), load, 1e-18, t_s)
    tapp, tapn = ladder.comparator_taps(15)
    return 1e3 * (error[tapp] - error[tapn])


# kit parameters

def test_kit_parameters_read_the_sheet_and_matching_terms():
    found = ladder.kit_parameters("tt", ladder.KIT_NAMES)
    assert found["sw_sky130_fd_pr__res_xhigh_po_rs"][0] == 2000.0
    assert found["sw_mm_sky130_fd_pr__res_xhigh_po"][0] == pytest.approx(0.0464)
    assert found["sw_sky130_fd_pr__res_xhigh_po_rs"][1].endswith("parameters_res_nom.spice")


def test_kit_parameters_without_a_kit_fail(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ladder.KitError, match="PDK_ROOT"):
        ladder.kit_parameters("tt", ladder.KIT_NAMES)
    with pytest.raises(ladder.KitError, match="can't be read"):
        ladder.kit_parameters("tt", ladder.KIT_NAMES, root=tmp_path)


def test_kit_parameters_of_a_garbled_kit_fail():
    root = CASES / "garbled_kit"
    with pytest.raises(ladder.KitError, match="does not start with a number"):
        ladder.kit_parameters("tt", ("sw_sky130_fd_pr__res_xhigh_po_rs",), root=root)
    with pytest.raises(ladder.KitError, match="no sw_poly_head_res"):
        ladder.kit_parameters("tt", ("sw_poly_head_res",), root=root)
    with pytest.raises(ladder.KitError, match="no section .lib ss"):
        ladder.kit_parameters("ss", ("sw_poly_head_res",), root=root)
    with pytest.raises(ValueError, match="unknown corner"):
        ladder.kit_parameters("nokit", ladder.KIT_NAMES, root=root)


# resistor model

def test_segment_length_meets_its_resistance_on_the_grid():
    model = ladder.resistor_model("tt")
    target = 2.0 / 3e-6 / ladder.SEGMENTS
    length = model.length_um(1.41, target)
    body, head = model.parts_ohm(1.41, length)
    assert abs(body + 2 * head - target) <= model.parts_ohm(1.41, 1.0 + ladder.LENGTH_BIAS_UM)[0] * 0.01
    assert round(length / ladder.GRID_UM) * ladder.GRID_UM == pytest.approx(length)


def test_narrow_resistor_by_hand():
    # w = 0.35: weff = 0.35 - 0.056 - 0.0672 (0.69 - 0.35) = 0.271152 um; body 2000 (l - 0.0592) / weff at 25 C
    model = ladder.resistor_model("tt")
    body, head = model.parts_ohm(0.35, 8.0, temp_c=25.0)
    assert body == pytest.approx(2000 * (8.0 - 0.0592) / 0.271152, rel=1e-6)
    assert head == pytest.approx(188.2 / (0.271152 + 1.41), rel=1e-6)


def test_taps_of_equal_segments():
    v = ladder.taps_v(np.ones(ladder.SEGMENTS), VREFP, VREFN)
    assert v[17] == pytest.approx(VCM)
    assert v[3] - v[31] == pytest.approx(ladder.threshold_v(1, 2.0))


# loaded taps, against the second review's case 5 (-92 mV held at VCM, -0.3 mV floating on 10 fF; 1 uA, 100 ns)

def test_loaded_taps_reproduce_case5():
    assert threshold15_shift_mv(HELD, 1e-6) == pytest.approx(-92, rel=0.05)
    assert threshold15_shift_mv(CASE5, 1e-6) == pytest.approx(-0.3, rel=0.1)


def test_loaded_tap_error_falls_with_current_and_time():
    assert abs(threshold15_shift_mv(LOAD, 2e-6)) < abs(threshold15_shift_mv(LOAD, 1e-6))
    assert abs(threshold15_shift_mv(LOAD, 1e-6, 200e-9)) < abs(threshold15_shift_mv(LOAD, 1e-6, 100e-9))


def test_switched_capacitance_is_the_series_pair_and_the_bottom_plate():
    assert LOAD.switched_f == pytest.approx(72e-15 * 20e-15 / 92e-15 + 5e-15)


# mismatch

def test_mismatch_sigma_by_hand():
    # equal segments: tapp - tapn of comparator 1 spans 28 of 34 segments; var = f^2 (1-f)^2 (1/28 + 1/6) s^2 Vref^2
    r = np.full(ladder.SEGMENTS, 1e4)
    sigma = ladder.mismatch_sigma_v(r, VREFP, VREFN, 1, 0.01, 0.0)
    f = 28 / 34
    assert sigma == pytest.approx(2.0 * 0.01 * f * (1 - f) * math.sqrt(1 / 28 + 1 / 6), rel=1e-9)
    assert ladder.mismatch_sigma_v(r, VREFP, VREFN, 15, 0.01, 0.0) == pytest.approx(sigma)
    assert ladder.mismatch_sigma_v(r, VREFP, VREFN, 8, 0.01, 0.0) == 0.0


# sizing

@pytest.fixture(scope="module")
def spec():
    return spec_module.load()


def loads():
    return {corner: LOAD for corner in kit.CORNERS}


def shift_at(spec, current_ua):
    design = ladder.size(spec, loads(), ladder.LadderChoices(currents_ua=(current_ua,), tap_error_share_mv=1e9))
    return max(abs(s) for at in design.corners.values() for s in at.shift_mv.values())


def test_least_current_within_the_share(spec):
    at_3 = shift_at(spec, 3.0)
    just_above = ladder.LadderChoices(currents_ua=(2.0, 3.0, 4.0), tap_error_share_mv=at_3 * 1.001)
    assert ladder.size(spec, loads(), just_above).current_target_ua == 3.0
    just_below = ladder.LadderChoices(currents_ua=(2.0, 3.0, 4.0), tap_error_share_mv=at_3 * 0.999)
    assert ladder.size(spec, loads(), just_below).current_target_ua == 4.0
    reversed_order = ladder.LadderChoices(currents_ua=(4.0, 3.0, 2.0), tap_error_share_mv=at_3 * 1.001)
    assert ladder.size(spec, loads(), reversed_order).current_target_ua == 3.0


def test_no_current_within_the_share_names_it(spec):
    choices = ladder.LadderChoices(currents_ua=(1.0, 1.5), tap_error_share_mv=1e-6)
    with pytest.raises(SizingError) as error:
        ladder.size(spec, loads(), choices)
    assert error.value.limit == "LadderChoices.tap_error_share_mv"
    assert error.value.best == pytest.approx(shift_at(spec, 1.5))


def test_unknown_model_and_missing_load_fail(spec):
    with pytest.raises(SizingError, match="LadderChoices.model"):
        ladder.size(spec, loads(), ladder.LadderChoices(model="sky130_fd_pr__res_xhigh_po_9p99"))
    with pytest.raises(SizingError, match="load"):
        ladder.size(spec, {}, ladder.LadderChoices())


def test_figures_of_every_corner(spec):
    design = ladder.size(spec, loads())
    for corner in kit.CORNERS:
        figures = design.figures(corner)
        assert figures["current_ua"] == pytest.approx(design.current_target_ua, rel=0.02)
        assert abs(figures["shift_worst_mv"]) <= ladder.LadderChoices().tap_error_share_mv
        assert all(isinstance(value, float) for value in figures.values())
    with pytest.raises(KeyError):
        design.figures("nokit")


# netlist

def test_ladder_macro_writes_34_segments():
    env = netlist._ENV
    text = env.from_string('{% from "ladder.spice.j2" import ladder %}{{ ladder("m", 13.31) }}').render()
    lines = [line for line in text.splitlines() if line.strip()]
    assert len(lines) == ladder.SEGMENTS
    assert lines[0] == "XRL1 vrefn tap1 vss m l=13.31"
    assert lines[16] == "XRL17 tap16 tap17 vss m l=13.31"
    assert lines[-1] == "XRL34 tap33 vrefp vss m l=13.31"
