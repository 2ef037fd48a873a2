import importlib.util
import re
from pathlib import Path

import jinja2
import pytest

from klamdacsizer import benches, predict, views
from klamdacsizer.sim import values

ROOT = Path(__file__).resolve().parent.parent
_SPEC = importlib.util.spec_from_file_location("bench_settings_study", ROOT / "studies" / "bench_settings" / "study.py")
study = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(study)

DECK = """* deck
.option seed=1
vvdd vdd 0 3.3
.options reltol=1e-5 klu
.control
set num_threads=1
tran 5e-09 1.87e-05 0 5e-09
meas tran x find v(a) at=1u
.endc
.end
"""

TIME_REPORT = """\tCommand being timed: "ngspice -b run.sp"
\tUser time (seconds): 357.48
\tSystem time (seconds): 2.61
\tElapsed (wall clock) time (h:mm:ss or m:ss): 1:06:02.25
"""


# settings of a deck

def test_solver_replaces_reltol_and_the_ceiling_only():
    changed = study.solver(DECK, study.Settings(1e-4, 20.0, True, 0))
    assert ".options reltol=0.0001 klu\n" in changed
    assert "\ntran 5e-09 1.87e-05 0 20n\n" in changed
    assert ".option seed=1\n" in changed
    assert changed.replace(".options reltol=0.0001 klu", ".options reltol=1e-5 klu").replace(
        " 0 20n\n", " 0 5e-09\n") == DECK


def test_solver_adds_reltol_to_a_deck_without_it():
    deck = DECK.replace(".options reltol=1e-5 klu\n", "")
    assert "\n.options reltol=0.0001\n.control\n" in study.solver(deck, study.Settings(1e-4, 1.0, False, 0))
    assert "\n.options reltol=0.0001 klu\n.control\n" in study.solver(deck, study.Settings(1e-4, 1.0, True, 0))


def test_solver_drops_klu():
    assert "\n.options reltol=0.001\n" in study.solver(DECK, study.Settings(1e-3, 10.0, False, 0))


@pytest.mark.parametrize("deck", [DECK.replace(".control\n", ".control\ntran 1n 2n\n"),
                                  DECK.replace("tran 5e-09 1.87e-05 0 5e-09\n", ""),
                                  DECK.replace(".control\n", ".options reltol=1e-3\n.control\n")])
def test_solver_refuses_a_deck_it_can_not_edit(deck):
    with pytest.raises(SystemExit):
        study.solver(deck, study.Settings(1e-4, 20.0, True, 0))


def conversions_deck():
    return (ROOT / "benches" / "conversions.sp").read_text()


def test_first_conversions_end_the_run_after_them():
    data = predict.read(predict.PREDICTION_FILE)
    cut = study.first_conversions(conversions_deck(), data, 5)
    names = data["conversions"]["conversions"]
    for name in names[:5]:
        assert f"\nmeas tran {name}_residue_v find vd at=" in cut
        assert f"\nprint {name}_code\n" in cut
    for name in names[5:]:
        assert f"_{name} " not in cut and f" {name}_" not in cut
    stop = float(study.TRAN.search(cut)[2])
    assert stop == pytest.approx(5 * data["conversions"]["conditions"]["period_us"] * 1e-6)
    assert "\nmeas tran vocm_first_v find vocm at=" in cut


@pytest.mark.parametrize("count", [0, 33])
def test_first_conversions_refuse_a_count_out_of_range(count):
    with pytest.raises(SystemExit):
        study.first_conversions(conversions_deck(), predict.read(predict.PREDICTION_FILE), count)


def test_a_run_folder_of_other_conditions_fails_before_ngspice(tmp_path):
    source = tmp_path / "signoff" / "spec" / "current" / "tt"
    source.mkdir(parents=True)
    deck = (ROOT / "benches" / "current.sp").read_text()
    (source / "run.sp").write_text(re.sub(r"^\.param step=\S+$", ".param step=1n", deck, flags=re.MULTILINE))
    with pytest.raises(SystemExit, match="run signoff sim again"):
        study.run("current", tmp_path / "signoff", tmp_path / "build", "tt", predict.PREDICTION_FILE,
                  study.Settings(1e-3, 50.0, True, 0))
    assert not (tmp_path / "build" / "current" / study.settings_name(study.Settings(1e-3, 50.0, True, 0)) /
                "run.log").exists()


# times of a run

def test_usage_reads_hours_minutes_and_seconds():
    found = study.usage(TIME_REPORT)
    assert found == {"wall_s": pytest.approx(3962.25), "user_s": 357.48, "system_s": 2.61}
    assert study.usage(TIME_REPORT.replace("1:06:02.25", "6:02.25"))["wall_s"] == pytest.approx(362.25)


def test_usage_without_the_wall_time_fails():
    with pytest.raises(SystemExit):
        study.usage(TIME_REPORT.replace("Elapsed", "Spent"))


def run_folder(tmp_path, log):
    folder = tmp_path / "current" / study.settings_name(study.Settings(1e-4, 1.0, False, 0))
    folder.mkdir(parents=True)
    (folder / "time.txt").write_text(TIME_REPORT)
    (folder / "run.log").write_text(log)
    (folder / "post.txt").write_text("total_ua = 19.1\ncurrent: a note\n")
    return folder


CURRENT_LOG = "".join(f"{name} = 1.5\n" for name in study.CURRENT_FIGURES)


def test_figures_of_a_run(tmp_path):
    folder = run_folder(tmp_path, CURRENT_LOG + "Accepted timepoints = 4012\nRejected timepoints = 37\n")
    found = study.figures(folder, "current", {})
    assert found["time_points"] == 4012 and found["rejected_points"] == 37
    assert found["cpu_s"] == pytest.approx(360.09) and found["vdd_ua"] == 1.5


@pytest.mark.parametrize("log", [CURRENT_LOG + "Accepted timepoints = 4012\n",
                                 CURRENT_LOG.replace("vcm_ua = 1.5\n", "") + "Accepted timepoints = 4012\n"
                                 "Rejected timepoints = 37\n"])
def test_figures_of_a_run_without_time_points_or_a_figure_fail(tmp_path, log):
    folder = run_folder(tmp_path, log)
    with pytest.raises((SystemExit, values.ParseError)):
        study.figures(folder, "current", {})


def test_report_without_the_tightest_run_fails(tmp_path):
    folder = run_folder(tmp_path, CURRENT_LOG + "Accepted timepoints = 4012\nRejected timepoints = 37\n")
    folder.rename(folder.parent / study.settings_name(study.Settings(1e-3, 10.0, False, 0)))
    with pytest.raises(SystemExit):
        study.report("current", tmp_path, predict.PREDICTION_FILE)


def test_report_gives_each_figure_from_the_tightest_run(tmp_path):
    run_folder(tmp_path, CURRENT_LOG + "Accepted timepoints = 4012\nRejected timepoints = 37\n")
    loose = tmp_path / "current" / study.settings_name(study.Settings(1e-3, 10.0, False, 0))
    loose.mkdir()
    (loose / "time.txt").write_text(TIME_REPORT)
    (loose / "run.log").write_text(CURRENT_LOG.replace("vdd_ua = 1.5", "vdd_ua = 1.45")
                                   + "Accepted timepoints = 1500\nRejected timepoints = 9\n")
    (loose / "post.txt").write_text("pred_err_pct = 0.3\n")
    lines = study.report("current", tmp_path, predict.PREDICTION_FILE)
    assert "current_reltol0.001_ceiling10ns_vdd_ua = 1.45" in lines
    assert "current_reltol0.001_ceiling10ns_vdd_ua_from_reltol0.0001_ceiling1ns = -0.05" in lines
    assert "current_reltol0.001_ceiling10ns_time_points = 1500" in lines
    assert not [line for line in lines if "time_points_from" in line or "cpu_s_from" in line]


# settings of the committed decks

@pytest.mark.parametrize("deck, bench, ceiling", [("settling.sp", "settling", lambda t: t["ceiling_ns"]),
                                                  ("current.sp", "current", lambda t: t["conditions"]["step_ns"]),
                                                  ("conversions.sp", "conversions",
                                                   lambda t: t["conditions"]["tstep_ns"])])
def test_decks_take_reltol_and_the_step_ceiling_from_the_prediction_file(deck, bench, ceiling):
    data = predict.read(predict.PREDICTION_FILE)
    text = benches.render(deck, data, views.STAGE_CELL, "specs/mdac_sky130.toml", "tt")
    table = data[bench]
    assert re.findall(r"^\.options .*$", text, re.MULTILINE) == [f".options reltol={table['reltol']} klu"]
    tran = study.TRAN.findall(text)
    assert len(tran) == 1 and benches.spice_number(tran[0][3]) == pytest.approx(ceiling(table) * 1e-9)


@pytest.mark.parametrize("deck, bench", [("settling.sp", "settling"), ("current.sp", "current"),
                                         ("conversions.sp", "conversions")])
def test_a_deck_without_its_reltol_does_not_render(deck, bench):
    data = predict.read(predict.PREDICTION_FILE)
    del data[bench]["reltol"]
    with pytest.raises(jinja2.UndefinedError):
        benches.render(deck, data, views.STAGE_CELL, "specs/mdac_sky130.toml", "tt")
