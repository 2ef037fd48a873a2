from pathlib import Path

import pytest

from klamdacsizer import kit
from klamdacsizer import spec as spec_module
from klamdacsizer.gmid import lookup
from klamdacsizer.sizing import cmfb, logic, ota

TABLES = Path(__file__).parent.parent / "build" / "gmid"


@pytest.fixture(scope="module")
def tables():
    return {corner: {kind: lookup.load(TABLES, kind, corner) for kind in ("nfet", "pfet")} for corner in kit.CORNERS}


@pytest.fixture(scope="module")
def sized(tables):
    spec = spec_module.load()
    design, sizes = ota.design(spec, tables)
    found = cmfb.design(spec, tables, design, sizes)
    return spec, found, logic.design(spec, tables, found)


def test_dynamic_current_is_c_v_f_by_hand(tables, sized):
    spec, _, found = sized
    at = found.figures("tt")
    loads = found.loads_f
    clocks = sum(loads[name] for name in ("p1b", "p1eb", "p2b"))
    assert at["clock_ua"] == pytest.approx(clocks * 3.3 * 200e3 * 1e6)
    assert at["drive_ua"] == pytest.approx(15 * (loads["bit_gate_p"] + loads["bit_gate_n"]) * 3.3 * 200e3 * 1e6)
    assert at["dynamic_ua"] == pytest.approx(at["clock_ua"] + at["drive_ua"])
    # the plan gives comparators and logic together under 1 uA
    assert 0.05 < at["dynamic_ua"] < 1.0


def test_drivers_meet_the_edge_at_tt(sized):
    _, _, found = sized
    assert found.figures("tt")["edge_ns"] <= logic.Choices().edge_ns + 1e-9


def test_a_faster_edge_widens_the_drivers(tables, sized):
    spec, found_cmfb, found = sized
    faster = logic.design(spec, tables, found_cmfb, choices=logic.Choices(edge_ns=0.5))
    assert faster.drivers["p1b"][0].fingers > found.drivers["p1b"][0].fingers


def test_an_edge_past_the_driver_limit_is_refused(tables, sized):
    spec, found_cmfb, _ = sized
    with pytest.raises(ota.SizingError) as error:
        logic.design(spec, tables, found_cmfb, choices=logic.Choices(edge_ns=0.01))
    assert error.value.limit == "Choices.edge_ns"


def test_placeholder_switches_are_flagged(tables, sized):
    spec, found_cmfb, found = sized
    assert found.placeholder_switches
    given = logic.design(spec, tables, found_cmfb, switches=dict(logic.PLACEHOLDER_SWITCHES))
    assert not given.placeholder_switches


def test_a_missing_switch_is_refused(tables, sized):
    spec, found_cmfb, _ = sized
    switches = dict(logic.PLACEHOLDER_SWITCHES)
    del switches["vrefn"]
    with pytest.raises(ota.SizingError, match="vrefn"):
        logic.design(spec, tables, found_cmfb, switches=switches)


def test_unknown_corner_has_no_figures(sized):
    with pytest.raises(KeyError):
        sized[2].figures("nokit")
