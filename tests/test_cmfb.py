import dataclasses
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from klamdacsizer import kit, predict
from klamdacsizer import spec as spec_module
from klamdacsizer.gmid import lookup
from klamdacsizer.sim import values
from klamdacsizer.sizing import cmfb, ota

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"
REPLICA = ("XMR1", "XMR2", "XMR3", "XMR4")
REPLICA_TOLERANCE_MV = 2.0
SIGN_FLOOR_MV = 1.0
HELD_MV = 2.0
LOOP_GAIN = 1000.0
PRINTED = ["vb_v", "cmfb_v", "vocm_v"]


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
        assert at["cm_error_p1_mv"] == pytest.approx(at["reference_error_mv"] + at["refresh_injection_mv"])
        assert at["cm_error_mv"] == pytest.approx(at["cm_error_p1_mv"] + at["sense_injection_mv"])
        # the replica follows the corner, so its error stays well inside the 50 mV window
        assert abs(at["cm_error_mv"]) < 25


NFET = ota.DeviceSize(0.42, 0.5, 1)
PFET = ota.DeviceSize(0.84, 0.5, 1)
NO_GATE = ota.DeviceSize(0.42, 0.5, 0)


def threshold(at, node_v):
    return at["nfet"].at_vgs(vgs=3.3 - node_v, l=0.5, vds=0.1, vsb=node_v, w=0.42)["vth"]


def test_channel_by_hand(tables):
    # W L Cox (VDD - V - VTH) of a 0.42/0.5 um nfet at 1 V, electrons
    at = tables["tt"]
    hand_fc = -0.42 * 0.5 * 3.9 * 8.854e-3 / 11.6e-3 * (2.3 - threshold(at, 1.0))
    assert cmfb.channel_c(at, NFET, 1.0, 3.3) * 1e15 == pytest.approx(hand_fc, rel=1e-9)
    assert -1 < hand_fc < -0.5


def test_dummy_by_hand(tables):
    # its channel and two overlaps of 0.2755 fF/um over 3.3 V, drawn from the node
    at = tables["tt"]
    hand_fc = 0.42 * 0.5 * 3.9 * 8.854e-3 / 11.6e-3 * (2.3 - threshold(at, 1.0)) + 2 * 0.2755 * 0.42 * 3.3
    assert cmfb.dummy_c(at, NFET, 1.0, 3.3) * 1e15 == pytest.approx(hand_fc, rel=1e-9)


def test_opening_keeps_the_switch_charge(tables):
    # the switch gives its channel and an overlap over the whole swing to each side; conduction only moves it across
    at = tables["tt"]
    found = cmfb.opening(at, NFET, NFET, PFET, 1.05, 230e-15, 0.0, 1.65, 144e-15, 3.3, 1e-9)
    hand_fc = cmfb.channel_c(at, NFET, 1.05, 3.3) * 1e15 - 2 * 0.2755 * 0.42 * 3.3
    assert (found.island_c + found.far_c) * 1e15 == pytest.approx(hand_fc, rel=0.02)
    assert found.far_step_v * 1e3 == pytest.approx(found.far_c / 230e-15 * 1e3, rel=1e-9)


def test_floating_plate_keeps_only_the_overlap_after_closing(tables):
    # Without a gate on the bottom of Cs the plates follow the far node, so all the channel goes there and the top
    # keeps the overlap charge of the swing below the closing, Cov W (V + VTH).
    at = tables["tt"]
    found = cmfb.opening(at, NFET, NO_GATE, NO_GATE, 1.05, 1e-6, 0.0, 1.65, 144e-15, 3.3, 1e-9)
    hand_fc = -0.2755 * 0.42 * (1.05 + threshold(at, 1.05))
    assert found.island_c * 1e15 == pytest.approx(hand_fc, rel=0.25)


@pytest.mark.parametrize("far_f, refresh_f, edge_s", [(0.0, 144e-15, 1e-9), (230e-15, -144e-15, 1e-9),
                                                       (230e-15, 144e-15, 0.0), (math.nan, 144e-15, 1e-9)])
def test_opening_without_a_capacitance_or_an_edge_fails(tables, far_f, refresh_f, edge_s):
    with pytest.raises(ValueError, match="positive"):
        cmfb.opening(tables["tt"], NFET, NFET, PFET, 1.05, far_f, 0.0, 1.65, refresh_f, 3.3, edge_s)


def test_smaller_far_node_leaves_more_on_the_plates(tables):
    # vb is a small node: its step pulls the plates down while the bottom gate holds them, so Cs keeps more
    at = tables["tt"]
    large = cmfb.opening(at, NFET, NFET, PFET, 1.05, 230e-15, 0.0, 1.65, 144e-15, 3.3, 1e-9)
    small = cmfb.opening(at, NFET, NFET, PFET, 1.05, 35e-15, 0.0, 1.65, 144e-15, 3.3, 1e-9)
    assert small.island_c < large.island_c < 0
    assert small.far_step_v < large.far_step_v < 0


def test_injection_terms_by_hand(tables, sized):
    _, _, _, found = sized
    at = found.figures("tt")
    # The output gate's nfet opens first, so the cmfb switches give cmfb their whole channels and the dummy takes
    # one of them up: one channel over the two sense capacitors. What the gate's nfet puts on the floating Cs
    # reaches cmfb through the closing switches and adds less than half a channel.
    one_channel = -cmfb.channel_c(tables["tt"], found.switch_nfet, at["cmfb_v"], 3.3) / (2 * found.sense_f) * 1e3
    assert one_channel < at["sense_injection_mv"] < 1.5 * one_channel
    # vb is the smaller node, so the vb switches leave more on Cs than the cmfb switches do and the end of p1
    # rises above the reference, by well under a channel on Cs
    assert 0 < at["refresh_injection_mv"] < one_channel / 2


def test_injection_terms_from_the_node_capacitances_by_hand(tables, sized):
    spec, design, sizes, found = sized
    at, fig = tables["tt"], found.figures("tt")
    switch, gate_n, gate_p = found.switch_nfet, found.gate_nfet, found.gate_pfet
    # cmfb: two sense capacitors, the gates of M9 and M10 with their overlaps, the dummy's and the switches'
    # overlaps and the wiring
    sinks_um = sizes.devices["M9"].w_total_um + sizes.devices["M10"].w_total_um
    cmfb_f = (2 * found.sense_f + 2 * design.predictions["tt"].ops["M9"].cgg + 2 * 0.2755e-15 * sinks_um
              + 4 * 0.2755e-15 * 0.42 + 5e-15)
    # vb: the replica diode's gate and overlap, its mirror's drain overlaps and the two switches' overlaps
    i_replica = fig["replica_ua"] * 1e-6
    diode = at["nfet"].at_current(id_w=i_replica / found.replica.w_total_um, l=found.replica.l_um, vds=fig["vb_v"],
                                  vsb=0.0, w=found.replica.w_finger_um)
    vb_f = ((diode["cgg_w"] + 0.2755e-15) * found.replica.w_total_um + 0.1942e-15 * found.mirror_out.w_total_um
            + 2 * 0.2755e-15 * 0.42)
    vb_s = (diode["gm_id"] + diode["gds_id"]) * i_replica
    sense = cmfb.opening(at, switch, gate_n, gate_p, fig["cmfb_v"], cmfb_f / 2, 0.0, 1.65, found.refresh_f, 3.3, 1e-9)
    refresh = cmfb.opening(at, switch, gate_n, gate_p, fig["vb_v"], vb_f / 2, vb_s / 2, 1.65, found.refresh_f, 3.3,
                           1e-9)
    refresh_mv = (sense.island_c - refresh.island_c) / found.refresh_f * 1e3
    step_mv = -(2 * sense.far_c + cmfb.dummy_c(at, found.dummy_nfet, fig["cmfb_v"], 3.3)) / (2 * found.sense_f) * 1e3
    assert fig["refresh_injection_mv"] == pytest.approx(refresh_mv, rel=1e-6)
    assert fig["sense_injection_mv"] == pytest.approx(step_mv, rel=1e-6)


def test_injection_terms_follow_the_formulas(tables, sized):
    _, _, _, found = sized
    at = found.figures("tt")
    assert at["cm_error_mv"] > 0 > at["cm_error_p1_mv"]
    assert at["cm_error_mv"] - at["cm_error_p1_mv"] == pytest.approx(at["sense_injection_mv"], rel=1e-9)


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


def replica_lines(netlist):
    """The replica's instance lines MR1 to MR4 of the stage netlist, each with its continuation lines, and a line
    a finger (XMR3_1, XMR3_2 and on) for a device of several fingers."""
    found = {name: {} for name in REPLICA}
    device = instance = None
    for line in netlist.splitlines():
        if line.startswith("+") and device is not None:
            found[device][instance] += " " + line[1:].strip()
            continue
        words = line.split(maxsplit=1)
        instance = words[0].upper() if words else ""
        device = re.sub(r"_\d+$", "", instance)
        if device not in REPLICA:
            device = None
            continue
        if instance in found[device]:
            raise ValueError(f"the stage netlist has {instance} twice")
        found[device][instance] = line.strip()
    if missing := [name for name in REPLICA if not found[name]]:
        raise ValueError(f"the stage netlist has no {', '.join(missing)}")
    return [line for name in REPLICA for line in found[name].values()]


def replica_deck(corner, conditions, ota_netlist, replica):
    vdd, ibias, vcm = conditions["vdd"], conditions["ibias"], conditions["vcm"]
    half = vdd / 2
    return "\n".join([
        "* replica reference of the SC CMFB against the operating point of mdac_ota",
        kit.library_line(corner),
        f".include {ota_netlist}",
        f".param vdd={vdd!r} ibias={ibias!r} vcm={vcm!r}",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "iibias 0 ibias {ibias}",
        "xdut outn outp outp outn cmfb ibias vdd vss mdac_ota",
        # ngspice pastes a brace expression into a B source without parentheses, so that {vdd/2} as a divisor
        # divides by vdd and then by 2; the loop's bounds and gain are written as numbers.
        f"bcmfb cmfb 0 v = {half!r}*(1 + tanh({LOOP_GAIN!r}*((v(outp) + v(outn))/2 - {vcm!r})/{half!r}))",
        *replica,
        ".control",
        "set num_threads=1",
        "op",
        "let vb_v = v(vb)",
        "let cmfb_v = v(cmfb)",
        "let vocm_v = (v(outp) + v(outn))/2",
        "print vb_v cmfb_v vocm_v",
        ".endc",
        ".end",
        ""])


def run_op(deck, folder):
    if not shutil.which("ngspice"):
        raise AssertionError("ngspice is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise AssertionError("PDK_ROOT is not set: the deck reads $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "replica.sp").write_text(deck)
    # A guard against a hung process only; a time-out fails the test.
    done = subprocess.run(["ngspice", "-b", "replica.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    assert done.returncode == 0, f"ngspice exited with {done.returncode}:\n{log[-2000:]}"
    assert not re.search(r"^\s*error", log, re.I | re.M), f"ngspice error:\n{log[-2000:]}"
    return log


def replica_misses(measured, predicted, tolerance_mv=REPLICA_TOLERANCE_MV):
    """What of the .op's vb, cmfb and their difference the prediction misses by more than tolerance_mv."""
    misses = []
    for name in ("vb_v", "cmfb_v"):
        off_mv = (measured[name] - predicted[name]) * 1e3
        if not abs(off_mv) <= tolerance_mv:
            misses.append(f"{name} is {measured[name]:.6g} V by .op, {predicted[name]:.6g} V predicted")
    error_mv = (measured["cmfb_v"] - measured["vb_v"]) * 1e3
    expected_mv = predicted["reference_error_mv"]
    if not abs(error_mv - expected_mv) <= tolerance_mv:
        misses.append(f"reference_error_mv is {error_mv:.4g} by .op, {expected_mv:.4g} predicted")
    # A predicted error under SIGN_FLOOR_MV has no sign worth comparing.
    if abs(expected_mv) > SIGN_FLOOR_MV and error_mv * expected_mv <= 0:
        misses.append(f"reference_error_mv has the sign of {error_mv:.4g} by .op, of {expected_mv:.4g} predicted")
    return misses


PREDICTED_TT = {"vb_v": 1.0563, "cmfb_v": 1.0518, "reference_error_mv": -4.5}


def measured_as(predicted, vb_shift_mv=0.0, cmfb_shift_mv=0.0):
    return {"vb_v": predicted["vb_v"] + vb_shift_mv * 1e-3, "cmfb_v": predicted["cmfb_v"] + cmfb_shift_mv * 1e-3}


def test_replica_agreement_is_no_miss():
    assert replica_misses(measured_as(PREDICTED_TT), PREDICTED_TT) == []


@pytest.mark.parametrize("name, shift_mv, missed", [
    ("vb_v", 2.1, True), ("vb_v", -2.1, True), ("vb_v", 1.9, False), ("vb_v", -1.9, False),
    ("cmfb_v", 2.1, True), ("cmfb_v", -2.1, True), ("cmfb_v", 1.9, False), ("cmfb_v", -1.9, False)])
def test_replica_node_just_past_the_tolerance_is_a_miss(name, shift_mv, missed):
    measured = measured_as(PREDICTED_TT, **{f"{name.removesuffix('_v')}_shift_mv": shift_mv})
    misses = replica_misses(measured, PREDICTED_TT)
    assert any(miss.startswith(f"{name} ") for miss in misses) is missed


@pytest.mark.parametrize("scale", [2.0, 0.5, -1.0])
def test_reference_error_off_by_a_factor_of_two_or_in_sign_is_a_miss(scale):
    change_mv = PREDICTED_TT["reference_error_mv"] * (scale - 1)
    measured = measured_as(PREDICTED_TT, cmfb_shift_mv=change_mv / 2, vb_shift_mv=-change_mv / 2)
    misses = replica_misses(measured, PREDICTED_TT)
    assert any(miss.startswith("reference_error_mv ") for miss in misses), misses


@pytest.mark.parametrize("first, second", [(-4.5, 4.5), (4.5, -4.5)])
def test_reference_error_of_the_other_sign_is_a_miss_in_both_orders(first, second):
    predicted = {"vb_v": 1.0, "cmfb_v": 1.0 + first * 1e-3, "reference_error_mv": first}
    measured = {"vb_v": 1.0, "cmfb_v": 1.0 + second * 1e-3}
    misses = replica_misses(measured, predicted, tolerance_mv=10.0)
    assert misses == [f"reference_error_mv has the sign of {second:.4g} by .op, of {first:.4g} predicted"]


@pytest.mark.parametrize("expected_mv, missed", [(1.1, True), (-1.1, True), (0.9, False), (-0.9, False)])
def test_reference_error_just_past_the_sign_floor_keeps_its_sign(expected_mv, missed):
    predicted = {"vb_v": 1.0, "cmfb_v": 1.0 + expected_mv * 1e-3, "reference_error_mv": expected_mv}
    measured = {"vb_v": 1.0, "cmfb_v": 1.0 - math.copysign(0.1e-3, expected_mv)}
    misses = replica_misses(measured, predicted)
    assert len(misses) == missed and all("sign" in miss for miss in misses), misses


def test_replica_lines_are_read_with_their_continuations():
    netlist = ("XMR1 rp ibias vss vss n w=1 l=8 m=1\nXMR2 rp rp vdd vdd p w=1\n+ l=8 m=2\n"
               "* XMR9 a comment\nxmr3 vb rp vdd vdd p w=1 l=8 m=13\nXMR4 vb vb vss vss n w=3 l=8 m=1\n")
    assert replica_lines(netlist) == ["XMR1 rp ibias vss vss n w=1 l=8 m=1", "XMR2 rp rp vdd vdd p w=1 l=8 m=2",
                                      "xmr3 vb rp vdd vdd p w=1 l=8 m=13", "XMR4 vb vb vss vss n w=3 l=8 m=1"]


def test_replica_lines_take_every_finger():
    netlist = ("XMR1 rp ibias vss vss n w=1 l=8 m=1\nXMR2_1 rp rp vdd vdd p w=1 l=8 m=1\n"
               "XMR2_2 rp rp vdd vdd p w=1\n+ l=8 m=1\nXMR3_1 vb rp vdd vdd p w=1 l=8 m=1\n"
               "XMR4 vb vb vss vss n w=3 l=8 m=1\nXMR10 x x vss vss n w=1 l=1 m=1\n")
    assert replica_lines(netlist) == ["XMR1 rp ibias vss vss n w=1 l=8 m=1", "XMR2_1 rp rp vdd vdd p w=1 l=8 m=1",
                                      "XMR2_2 rp rp vdd vdd p w=1 l=8 m=1", "XMR3_1 vb rp vdd vdd p w=1 l=8 m=1",
                                      "XMR4 vb vb vss vss n w=3 l=8 m=1"]


@pytest.mark.parametrize("netlist, problem", [
    ("XMR1 a\nXMR2 b\nXMR4 d\n", "no XMR3"),
    ("", "no XMR1, XMR2, XMR3, XMR4"),
    ("XMR1 a\nXMR2 b\nXMR3 c\nXMR4 d\nXMR2 e\n", "XMR2 twice"),
    ("XMR1 a\nXMR2 b\nXMR3_1 c\nXMR3_2 c\nXMR4 d\nXMR3_1 e\n", "XMR3_1 twice"),
])
def test_missing_or_doubled_replica_line_fails(netlist, problem):
    with pytest.raises(ValueError, match=problem):
        replica_lines(netlist)


@pytest.mark.parametrize("log", ["vb_v = 1.056354e+00\nvocm_v = 1.65e+00\n",
                                 "vb_v = 1.056354e+00\ncmfb_v = failed\nvocm_v = 1.65e+00\n"])
def test_replica_log_without_a_value_fails(log):
    with pytest.raises(values.ParseError, match="cmfb_v"):
        values.read(log, PRINTED, "replica run.log")


def test_replica_reference_against_the_operating_point_of_the_core(tmp_path):
    data = predict.read(ROOT / predict.PREDICTION_FILE)
    predicted = predict.figures(data, "cmfb", "tt", ["vb_v", "cmfb_v", "reference_error_mv"])
    conditions = predict.parameters(data, "ota_gain")
    replica = replica_lines((ROOT / "cells" / "mdac_stage.spice").read_text())
    deck = replica_deck("tt", conditions, ROOT / "cells" / "mdac_ota.spice", replica)
    measured = values.read(run_op(deck, tmp_path), PRINTED, "replica run.log")
    assert abs(measured["vocm_v"] - conditions["vcm"]) * 1e3 < HELD_MV, measured
    assert replica_misses(measured, predicted) == [], (measured, predicted)
