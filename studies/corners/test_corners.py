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


@pytest.mark.parametrize("error, missed", [(0.05, []), (0.05001, ["residue_settling"])])
def test_residue_settling_just_past_its_limit(error, missed):
    assert [row for row, _ in judge.rows_missed("settling", {"error_pct_fs": error})] == missed


@pytest.mark.parametrize("noise, missed", [(120.0, []), (120.001, ["input_noise"])])
def test_input_noise_just_past_its_limit(noise, missed):
    assert [row for row, _ in judge.rows_missed("noise", {"input_uvrms": noise})] == missed


def test_unmeasured_row_is_missed():
    assert [row for row, _ in judge.rows_missed("current", {})] == ["stage_current"]


@pytest.mark.parametrize("folder, name", [("tt_temp_-40.0", "tt_temp_m40"), ("ss_temp_85.0", "ss_temp_85"),
                                          ("fs_vdd_3.0", "fs_vdd_3p0"), ("ff_vdd_3.6", "ff_vdd_3p6"),
                                          ("sf_rc_low", "sf_rc_low")])
def test_run_names(folder, name):
    assert judge.run_name(folder) == name


def test_folders_sort_by_their_temperature_or_supply():
    names = ["tt_temp_125.0", "tt_temp_27.0", "tt_temp_-40.0", "tt_temp_90.0", "fs_vdd_3.6", "fs_vdd_3.0", "ss_rc_low",
             "ss_rc_high"]
    ordered = [path.name for path in sorted((Path(name) for name in names), key=judge.folder_order)]
    assert ordered == ["fs_vdd_3.0", "fs_vdd_3.6", "ss_rc_high", "ss_rc_low", "tt_temp_-40.0", "tt_temp_27.0",
                       "tt_temp_90.0", "tt_temp_125.0"]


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


def test_noise_study_data_takes_the_noise_bench_table():
    data = {"noise_bench": {"conditions": {"vdd_v": 3.3}, "tt": {"input_uvrms": 107.9}}}
    changed = judge.study_data(data, "noise", "tt_temp_90", "tt")
    assert changed["noise_bench"]["tt_temp_90"] == {"input_uvrms": 107.9}
    assert changed["noise_bench"]["conditions"] == {}


@pytest.mark.parametrize("points", [[(85.0, 118.0), (95.0, 121.0)], [(95.0, 121.0), (85.0, 118.0)]])
def test_crossing_between_two_runs_in_either_order(points):
    assert judge.crossing(points, 120.0) == pytest.approx(85.0 + 10.0 * 2.0 / 3.0)


def test_crossing_is_the_first_rise_through_the_limit():
    points = [(27.0, 108.0), (90.0, 119.0), (100.0, 121.0), (110.0, 119.5), (125.0, 122.0)]
    assert judge.crossing(points, 120.0) == pytest.approx(95.0)


def test_crossing_just_at_and_just_under_the_limit():
    assert judge.crossing([(80.0, 119.0), (90.0, 120.0)], 120.0) == pytest.approx(90.0)
    assert judge.crossing([(80.0, 119.0), (90.0, 119.999)], 120.0) is None


@pytest.mark.parametrize("points", [[(27.0, 121.0), (50.0, 122.0)], [(27.0, 108.0)], []])
def test_crossing_not_bracketed_gives_none(points):
    assert judge.crossing(points, 120.0) is None


def test_crossing_with_two_runs_at_one_temperature_fails():
    with pytest.raises(judge.StudyError):
        judge.crossing([(90.0, 119.0), (90.0, 121.0)], 120.0)


def test_crossings_print_the_temperature(capsys):
    judged = {"tt_temp_85.0": (85.0, {"input_uvrms": 118.0}), "tt_temp_95.0": (95.0, {"input_uvrms": 121.0})}
    assert judge.print_crossings("noise", judged, 0) == 0
    assert "noise.input_noise_reached_at_c = 91.67" in capsys.readouterr().out


@pytest.mark.parametrize("judged, failed", [
    ({"a": (85.0, {"input_uvrms": 118.0}), "b": (95.0, {})}, 0),
    ({"a": (85.0, {"input_uvrms": 118.0}), "b": (95.0, {"input_uvrms": 121.0})}, 1),
    ({"a": (85.0, {"input_uvrms": 118.0})}, 0),
    ({"a": (85.0, {"input_uvrms": 118.0}), "b": (95.0, {"input_uvrms": 119.0})}, 0),
])
def test_crossings_missing_a_figure_a_run_or_the_limit_fail(capsys, judged, failed):
    assert judge.print_crossings("noise", judged, failed) == 1
    assert "noise.input_noise_reached_at_c = failed" in capsys.readouterr().out


def test_crossing_of_a_row_with_only_a_least_value_fails(capsys):
    judged = {"a": (85.0, {"dc_gain_db": 70.0}), "b": (95.0, {"dc_gain_db": 64.0})}
    assert judge.print_crossings("ota_gain", judged, 0) == 1
    assert "ota_gain.ota_dc_gain_reached_at_c = failed" in capsys.readouterr().out


SETTLING = {"settling": {"conversions": ["lead", "cal_up", "cal_down", "up", "down"],
                         "residue_v": [-2.0, 2.0, -2.0, 0.7, -0.7]}}


def test_cal_residues_are_short_of_the_ideal_on_either_side():
    figures = {"cal_up_residue_v": 1.9908, "cal_up_settled_v": 1.9910, "cal_up_vocm_v": 1.6461,
               "cal_down_residue_v": -1.9950, "cal_down_settled_v": -1.9960, "cal_down_vocm_v": 1.6440}
    found = judge.cal_residues(figures, SETTLING)
    assert found["cal_up_short_mv"] == pytest.approx(9.2)
    assert found["cal_up_settled_short_mv"] == pytest.approx(9.0)
    assert found["cal_up_voutp_v"] == pytest.approx(2.6415)
    assert found["cal_down_short_mv"] == pytest.approx(5.0)
    assert found["cal_down_settled_short_mv"] == pytest.approx(4.0)
    assert found["cal_down_voutn_v"] == pytest.approx(2.6415)


def test_cal_residue_past_the_ideal_is_negative():
    figures = {"cal_up_residue_v": 2.001, "cal_up_settled_v": 2.0, "cal_up_vocm_v": 1.65,
               "cal_down_residue_v": -2.001, "cal_down_settled_v": -2.0, "cal_down_vocm_v": 1.65}
    found = judge.cal_residues(figures, SETTLING)
    assert found["cal_up_short_mv"] == pytest.approx(-1.0)
    assert found["cal_down_short_mv"] == pytest.approx(-1.0)


@pytest.mark.parametrize("table", [{}, {"conversions": ["lead", "up"], "residue_v": [-2.0, 0.7]},
                                   {"conversions": ["cal_up", "cal_down"], "residue_v": [2.0]},
                                   {"conversions": ["cal_up", "cal_down"], "residue_v": [2.0, "x"]},
                                   {"conversions": ["cal_up", "cal_down"], "residue_v": [2.0, 0.0]}])
def test_cal_residues_without_their_ideal_fail(table):
    figures = {f"{name}_{figure}": 1.0 for name in judge.CAL_CONVERSIONS
               for figure in ("residue_v", "settled_v", "vocm_v")}
    with pytest.raises(judge.StudyError):
        judge.cal_residues(figures, {"settling": table})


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


@pytest.mark.parametrize("argv", [[], ["--processes"], ["--processes", "0", "folder"], ["--processes", "x", "folder"],
                                  ["--processes", "2"]])
def test_comparator_command_line_without_a_folder_or_a_count_fails(argv):
    assert comparator.main(argv) == 2
