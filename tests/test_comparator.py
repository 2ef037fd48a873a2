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
    assert nets["M1"][2] == "gp" and nets["MGP"][1:4] == ("gp", "lat", "ap")
    assert nets["M1"][1] == "dp" and nets["M3"][1] == "op"
    assert nets["MBNN"][2] == "on" and nets["MRB3"][2] == "onb" and nets["MIN"][2] == "qb"
    assert nets["MSTP"][3] == "tapp" and nets["MSVP"][3] == "vinp" and nets["MSCP"][1] == "ap"


def test_strobe_reaches_the_latch_two_inverters_after_the_isolation():
    nets = comparator.NETS
    assert {nets[name][2] for name in ("MGP", "MGN", "MLBP", "MLBN")} == {"lat"}
    assert nets["MLBP"][1] == nets["MLBN"][1] == "latb" and {nets["MLDP"][2], nets["MLDN"][2]} == {"latb"}
    assert nets["MLDP"][1] == nets["MLDN"][1] == "latd"
    assert {nets[name][2] for name in ("M0", "M7", "M8", "M9", "M10")} == {"latd"}
    assert not [name for name, net in nets.items() if "lat" in net[1:5] and not name.startswith(("MG", "ML"))]


# gate isolation

def open_state(tables, design, corner):
    """(plate load, gate capacitance) before the strobe, as the sizing takes them."""
    s = design.sizes
    point = comparator._open_point(tables[corner], s, 1.65, 3.3)
    pair_f = point["cgg_w"] * s.devices["M1"].w_total_um
    return (comparator._plate_load(s, design.choices, design.mismatch, pair_f),
            pair_f + comparator.CJ_F_PER_UM * s.devices["MGP"].w_total_um)


def segments(design, corner):
    model = comparator.ladder_sizing.resistor_model(corner)
    return comparator.ladder_sizing.biased_segments(model, design.ladder.w_um, design.ladder.l_um, 2.65, 0.65)


def test_prediction_reads_the_ladder_segments_by_default(spec, tables, design):
    found = comparator.predict(spec, tables["ss"], design.sizes, design.choices, design.mismatch, design.ladder, "ss")
    assert found.offset[1]["mean_mv"] == pytest.approx(design.corners["ss"].offset[1]["mean_mv"], rel=1e-12)
    assert found.offset[1]["sigma_mv"] == pytest.approx(design.corners["ss"].offset[1]["sigma_mv"], rel=1e-12)


def kick(tables, design, corner, resistances, steps=comparator.KICK_STEPS, gate_f=None):
    load, gate_open_f = open_state(tables, design, corner)
    return comparator.isolation_kick_mv(tables[corner]["pfet"], design.sizes, design.choices, design.mismatch, load,
                                        gate_open_f if gate_f is None else gate_f, resistances, design.ladder.ctap_f,
                                        3.3, 1.65, 2.0, 1e-9, steps)


def test_plate_before_the_strobe_by_hand(tables, design):
    # The tail is off, so the pair carries only the tail's off current and its gates hold far less than at the strobe.
    s = design.sizes
    n = tables["tt"]["nfet"]
    point = comparator._open_point(tables["tt"], s, 1.65, 3.3)
    tail = 1.65 - point["vgs"]
    off = n.at_vgs(vgs=0.0, l=8.0, vds=tail, vsb=0.0, w=0.42)["id_w"] * 0.42
    assert 2 * point["id_w"] * 4.0 == pytest.approx(off, rel=1e-6)
    at = design.corners["tt"]
    cplate = point["cgg_w"] * 4.0 + 1e-15 * (0.42 + 0.42 + 2 * 0.42) + 3e-15
    assert at.cplate_f == pytest.approx(cplate, rel=1e-9)
    assert at.attenuation == pytest.approx(at.cin_f / (at.cin_f + cplate), rel=1e-9)
    assert 0.85 < at.attenuation < 0.9
    for corner, at in design.corners.items():
        assert at.cplate_f < design.ladder.load[corner].cplate_f - 8e-15


def test_isolation_kick_by_hand(tables, design):
    # With the ladder's spreading taken out, only comparator 15's p plate (tap 31) moves threshold 1's taps apart:
    # comparator 1's own plates load both taps alike, and comparator 15's n plate sits too low to conduct. Comparator
    # 1's gates take the step through their own pfets, a small share, so the first-order integral holds to a few %.
    load, gate_f = open_state(tables, design, "tt")
    p = tables["tt"]["pfet"]
    size = design.sizes.devices["MGP"]
    attenuation = load.cin_f / (load.cin_f + load.cplate_f)
    tap_f = design.ladder.ctap_f + 2 * load.switched_f
    plate = 1.65 + attenuation * (0.65 + 2 * 31 / 34 - (1.65 + comparator.ladder_sizing.threshold_v(1, 2.0) / 2))
    level = plate - comparator._isolation_vth(p, size, plate, 3.3)
    assert 1.0 < level < 3.3
    steps = 2000
    dt, dlat = 1e-9 / steps, 3.3 / steps
    total = 0.0
    for i in range(steps):
        lat = (i + 0.5) * dlat
        step = 0.5 * design.mismatch.cox_f_um2 * 0.42 * 0.5 * attenuation * min(lat, level) / tap_f
        conductance = comparator.switch_sizing.conductance_w(p, 1.65 - lat, 1.65, 0.5, 0.42)[0] * 0.42
        total -= step * conductance / gate_f * dt
    found = kick(tables, design, "tt", [1e30] * 34)
    assert found[1] == pytest.approx(1e3 * total, rel=0.05)
    assert found[15] == pytest.approx(-1e3 * total, rel=0.05)
    # the spreading lowers it and keeps its sign
    spread = kick(tables, design, "tt", segments(design, "tt"))
    assert found[1] < spread[1] < 0.7 * found[1] < 0
    assert spread[1] == pytest.approx(design.corners["tt"].kick_mv[1], rel=1e-9)


def test_isolation_kick_is_odd_about_the_middle_threshold(design):
    for at in design.corners.values():
        assert at.kick_mv[8] == 0.0
        for k in range(1, 8):
            assert at.kick_mv[k] == pytest.approx(-at.kick_mv[16 - k], rel=1e-3)
            # outer thresholds move away from zero
            assert at.kick_mv[k] < 0.0


@pytest.mark.parametrize("steps, gate_f, count", [(0, 6e-15, 34), (2.5, 6e-15, 34), (10, 0.0, 34),
                                                  (10, float("nan"), 34), (10, 6e-15, 33)])
def test_isolation_kick_refuses_garbled_inputs(tables, design, steps, gate_f, count):
    with pytest.raises(ValueError):
        kick(tables, design, "tt", [2e4] * count, steps=steps, gate_f=gate_f)


def test_loaded_shift_with_the_ladder_load_is_the_ladder_shift(design):
    # the same relaxation as the ladder's sizing, so only the load differs
    for corner in ("tt", "sf"):
        found = comparator.loaded_shift_mv(segments(design, corner), design.ladder.load[corner], design.ladder.ctap_f,
                                           design.ladder.settle_ns * 1e-9, 1.65, 2.0)
        for k in range(1, 16):
            assert found[k] == pytest.approx(design.ladder.corners[corner].shift_mv[k], rel=1e-9, abs=1e-12)


def test_mean_terms_at_threshold_1(tables, design):
    at = design.corners["tt"]
    load, _ = open_state(tables, design, "tt")
    shift = comparator.loaded_shift_mv(segments(design, "tt"), load, design.ladder.ctap_f, 100e-9, 1.65, 2.0)
    offset = at.offset[1]
    assert offset["ladder_load_mv"] == pytest.approx(shift[1], rel=1e-9)
    # the plate before the strobe loads the taps less, so they have settled further by lat rise
    assert 0 < offset["ladder_load_mv"] < 0.1 * design.ladder.corners["tt"].shift_mv[1]
    assert offset["mean_mv"] == pytest.approx(offset["ladder_load_mv"] + offset["ladder_bias_mv"]
                                              + offset["isolation_kick_mv"], rel=1e-12)
    assert -0.5 < offset["mean_mv"] < -0.05
    assert at.offset[15]["mean_mv"] == pytest.approx(-offset["mean_mv"], rel=1e-3)


def test_threshold_shifts_of_every_comparator(design):
    for corner, at in design.corners.items():
        shifts = design.threshold_shifts_mv(corner)
        assert sorted(shifts) == list(range(1, 16))
        for k in comparator.THRESHOLDS:
            assert shifts[k] == pytest.approx(at.offset[k]["mean_mv"])
    with pytest.raises(KeyError):
        design.threshold_shifts_mv("nokit")


def test_isolation_just_past_its_settling_fails(spec, tables, design):
    at = design.corners["ss"]
    time_constant = at.isolation_ohm * at.gate_f
    limit_s = comparator.clocks.timing(spec).lat_delay_ns * 1e-9
    mismatch, s = design.mismatch, design.sizes
    point = comparator._tail_node(tables["ss"], s, 1.65, spec["supply.vdd_v"])[1]
    for factor, fails in ((1.001, True), (0.999, False)):
        accuracy = math.exp(-limit_s * factor / time_constant)
        choices = dataclasses.replace(design.choices, switch_accuracy=accuracy)
        if fails:
            with pytest.raises(SizingError) as error:
                comparator.isolation(spec, tables["ss"]["pfet"], s, choices, mismatch, point, "ss")
            assert error.value.limit == "Choices.isolation"
        else:
            found = comparator.isolation(spec, tables["ss"]["pfet"], s, choices, mismatch, point, "ss")
            assert found["ron_ohm"] == pytest.approx(at.isolation_ohm)


def test_isolation_that_does_not_conduct_fails(spec, tables, design, monkeypatch):
    point = comparator._tail_node(tables["tt"], design.sizes, 1.65, spec["supply.vdd_v"])[1]
    monkeypatch.setattr(comparator.switch_sizing, "conductance_w", lambda *args: (0.0, 1.7))
    with pytest.raises(SizingError, match="does not conduct") as error:
        comparator.isolation(spec, tables["tt"]["pfet"], design.sizes, design.choices, design.mismatch, point, "tt")
    assert error.value.limit == "Choices.isolation"


def test_isolation_terms_of_every_corner(design):
    for corner, at in design.corners.items():
        figures = design.figures(corner)
        assert 0.2 < figures["isolation_opens_v"] < 0.8
        assert figures["sigma_isolation_mv"] > 0 and figures["gate_noise_mv"] > 0
        # lat now drives the isolation gates and one inverter instead of the tail and the resets
        assert figures["c_lat_ff"] < 5.0
