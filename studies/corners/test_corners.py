import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import judge  # noqa: E402


def test_header_of_a_passive_corner():
    deck = "* run at ss, 3.3 V, 27 C, res low, cap low\n.temp 27\n"
    assert judge.conditions_of(deck) == ("ss", 3.3, 27.0, "low", "low")


def test_header_of_a_temperature_run_has_nominal_passives():
    assert judge.conditions_of("* run at tt, 3.3 V, -40 C\n") == ("tt", 3.3, -40.0, "nom", "nom")


@pytest.mark.parametrize("first", ["* run at xx, 3.3 V, 27 C", "* loopgain bench", "", "* run at tt, 3.3 V"])
def test_header_garbled_or_missing_fails(first):
    with pytest.raises(judge.StudyError):
        judge.conditions_of(first + "\n.end\n")


def test_last_param_vdd_is_the_one_that_runs():
    assert judge.effective_vdd(".param vdd=3.0\n.param vdd=3.3\n.param vdd=3.0\n") == 3.0
    assert judge.effective_vdd(".param vdd=3.6\n.param vdd=3.3\n") == 3.3


@pytest.mark.parametrize("deck", ["v1 a 0 1\n", ".param vdd=abc\n"])
def test_vdd_missing_or_garbled_fails(deck):
    with pytest.raises(judge.StudyError):
        judge.effective_vdd(deck)


@pytest.mark.parametrize("total, missed", [(25.0, []), (25.001, ["stage_current"])])
def test_stage_current_just_past_its_limit(total, missed):
    assert [row for row, _ in judge.rows_missed("current", {"total_ua": total})] == missed


@pytest.mark.parametrize("gain, missed", [(66.0, []), (65.999, ["ota_dc_gain"])])
def test_ota_gain_just_past_its_limit(gain, missed):
    assert [row for row, _ in judge.rows_missed("ota_gain", {"dc_gain_db": gain})] == missed


def test_unmeasured_row_is_missed():
    assert [row for row, _ in judge.rows_missed("current", {})] == ["stage_current"]


@pytest.mark.parametrize("folder, name", [("tt_temp_-40.0", "tt_temp_m40"), ("ss_temp_85.0", "ss_temp_85"),
                                          ("fs_vdd_3.0", "fs_vdd_3p0"), ("ff_vdd_3.6", "ff_vdd_3p6"),
                                          ("sf_rc_low", "sf_rc_low")])
def test_run_names(folder, name):
    assert judge.run_name(folder) == name


def test_study_data_predicts_the_run_as_its_process_without_the_supply_condition():
    data = {"current": {"conditions": {"vdd_v": 3.3, "vcm_v": 1.65}, "tt": {"total_ua": 18.9},
                        "ss": {"total_ua": 18.8}}}
    changed = judge.study_data(data, "current", "ss_rc_low", "ss")
    assert changed["current"]["ss_rc_low"] == {"total_ua": 18.8}
    assert changed["current"]["conditions"] == {"vcm_v": 1.65}
    assert data["current"]["conditions"]["vdd_v"] == 3.3


def test_study_data_without_the_process_fails():
    with pytest.raises(judge.StudyError):
        judge.study_data({"current": {"tt": {}}}, "current", "ff_rc_high", "ff")


import comparator  # noqa: E402

STUDY_DECK = "* offsets\n.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice sf\n.param vdd=3.3 vcm=1.65\n.end\n"


def test_comparator_deck_takes_the_run_passives_temperature_and_supply():
    deck = comparator.deck_at(STUDY_DECK, comparator.condition("sf", "low", "low", temp=-40.0, vdd=3.6))
    assert "sky130.lib.spice sf" not in deck
    assert "continuous/parameters_fet_sf.spice" in deck
    assert "continuous/parameters_res_low.spice" in deck and "continuous/parameters_cap_low.spice" in deck
    assert "rescap/res_low__cap_low.spice" in deck
    assert ".temp -40\n" in deck
    assert ".param vdd=3.6 vcm=1.65" in deck


def test_comparator_nominal_passives_take_the_typical_tables():
    deck = comparator.deck_at(STUDY_DECK, comparator.condition("sf"))
    assert "rescap/res_typical__cap_typical__lin.spice" in deck and "parameters_res_nom.spice" in deck


@pytest.mark.parametrize("deck", [STUDY_DECK.replace(" sf\n", " tt\n"), STUDY_DECK.replace(".param vdd=3.3 ", ""),
                                  STUDY_DECK + ".param vdd=3.3\n"])
def test_comparator_deck_without_its_library_line_or_one_vdd_fails(deck):
    with pytest.raises(SystemExit):
        comparator.deck_at(deck, comparator.condition("sf"))
