import re
import tomllib
from pathlib import Path

import pytest

from klamdacsizer import benches, predict
from klamdacsizer.post import common_mode
from klamdacsizer.sim import values

CASES = Path(__file__).parent / "cases" / "common_mode"


@pytest.fixture(scope="module")
def case():
    return {"log": (CASES / "schematic_tt.run.log").read_text(), "deck": (CASES / "schematic_tt.run.sp").read_text(),
            "data": tomllib.loads((CASES / "predict.toml").read_text())}


def judged(case, log=None, deck=None, data=None):
    return common_mode.judge(log if log is not None else case["log"], deck if deck is not None else case["deck"],
                             data if data is not None else case["data"], "tt")


def figure(lines, name):
    return values.read("\n".join(lines), [name])[name]


def last(case):
    return common_mode.periods(case["data"]) - 1


def with_value(log, name, value):
    changed, count = re.subn(rf"^{name}\s*=\s*\S+", f"{name} = {value:.9e}", log, flags=re.MULTILINE)
    assert count == 1
    return changed


def measured(case, name):
    return values.read(case["log"], [name])[name]


def test_good_run_is_judged(case):
    lines = judged(case)
    assert not any("failed" in line for line in lines)
    vcm = case["data"]["common_mode"]["conditions"]["vcm_v"]
    n = last(case)
    assert figure(lines, "cm_error_mv") == pytest.approx((measured(case, f"vocm_p2_{n}_v") - vcm) * 1e3, abs=1e-6)
    assert figure(lines, "cm_error_p1_mv") == pytest.approx((measured(case, f"vocm_p1_{n}_v") - vcm) * 1e3, abs=1e-6)
    assert abs(figure(lines, "cm_change_mv")) <= common_mode.SETTLED_LIMIT_MV


@pytest.mark.parametrize("phase", common_mode.PHASES)
@pytest.mark.parametrize("step_mv, void", [(0.049, False), (0.051, True), (-0.049, False), (-0.051, True)])
def test_a_last_period_past_the_settled_limit_voids_the_run(case, phase, step_mv, void):
    n = last(case)
    before = measured(case, f"vocm_{phase}_{n - 1}_v")
    lines = judged(case, with_value(case["log"], f"vocm_{phase}_{n}_v", before + step_mv * 1e-3))
    assert any("= failed" in line for line in lines) == void
    assert any("has not settled" in line for line in lines) == void
    if void:
        assert [line.split()[0] for line in lines if "= failed" in line] == list(common_mode.FIGURES)


@pytest.mark.parametrize("phase", common_mode.PHASES)
@pytest.mark.parametrize("offset_mv, void", [(49.9, False), (50.1, True), (-49.9, False), (-50.1, True)])
def test_a_common_mode_past_50_mv_voids_the_run(case, phase, offset_mv, void):
    vcm = case["data"]["common_mode"]["conditions"]["vcm_v"]
    n = last(case)
    log = with_value(case["log"], f"vocm_{phase}_{n - 1}_v", vcm + offset_mv * 1e-3)
    log = with_value(log, f"vocm_{phase}_{n}_v", vcm + offset_mv * 1e-3)
    lines = judged(case, log)
    assert any("from VCM" in line for line in lines) == void
    assert any("= failed" in line for line in lines) == void


def test_a_real_run_of_two_periods_has_not_settled(case):
    data = tomllib.loads((CASES / "two_periods.predict.toml").read_text())
    lines = common_mode.judge((CASES / "two_periods.run.log").read_text(),
                              (CASES / "two_periods.run.sp").read_text(), data, "tt")
    assert [line.split()[0] for line in lines if "= failed" in line] == list(common_mode.FIGURES)
    assert any("end of p2" in line and "has not settled" in line for line in lines)


def test_a_missing_figure_fails(case):
    with pytest.raises(values.ParseError, match=f"vocm_p2_{last(case)}_v"):
        judged(case, (CASES / "missing.run.log").read_text())


def test_a_garbled_line_fails(case):
    with pytest.raises(values.ParseError, match="holds no number"):
        judged(case, (CASES / "garbled.run.log").read_text())


def test_a_deck_with_other_conditions_is_refused(case):
    with pytest.raises(benches.DeckError, match="vid"):
        judged(case, deck=(CASES / "other_conditions.run.sp").read_text())


def test_a_deck_with_another_reltol_is_refused(case):
    deck, count = re.subn(r"reltol=\S+", "reltol=1e-3", case["deck"])
    assert count == 1
    with pytest.raises(benches.DeckError, match="reltol"):
        judged(case, deck=deck)


def test_a_deck_without_reltol_is_refused(case):
    with pytest.raises(benches.DeckError, match="reltol 0 times"):
        judged(case, deck=re.sub(r"reltol=\S+", "", case["deck"]))


def test_a_run_length_of_part_of_a_period_fails(case):
    data = tomllib.loads((CASES / "predict.toml").read_text())
    data["common_mode"]["conditions"]["stop_us"] += 1.0
    with pytest.raises(common_mode.PostError, match="whole periods"):
        common_mode.periods(data)


def test_a_corner_not_predicted_fails(case):
    with pytest.raises(predict.PredictionError, match="corner xx"):
        common_mode.judge(case["log"], case["deck"], case["data"], "xx")


def test_the_command_reads_a_run_folder(tmp_path, capsys):
    for name in common_mode.RUN_FILES:
        (tmp_path / name).write_text((CASES / f"schematic_tt.{name}").read_text())
    argv = ["--dir", str(tmp_path), "--corner", "tt", "--predict", str(CASES / "predict.toml")]
    assert common_mode.main(argv) == 0
    assert "cm_error_mv = " in capsys.readouterr().out
    (tmp_path / "run.sp").unlink()
    assert common_mode.main(argv) == 1
    output = capsys.readouterr()
    assert output.out == "" and "run.sp" in output.err


def test_a_prediction_file_without_the_run_length_fails(case):
    data = tomllib.loads((CASES / "predict.toml").read_text())
    del data["common_mode"]["conditions"]["stop_us"]
    with pytest.raises(common_mode.PostError, match="no stop_us"):
        common_mode.periods(data)


def test_each_compared_end_gets_its_prediction_error(case):
    lines = judged(case)
    for name in ("cm_error_mv", "cm_error_p1_mv"):
        predicted = case["data"]["common_mode"]["tt"][name]
        error = abs(figure(lines, name) - predicted) / abs(predicted) * 100
        line = next(line for line in lines if line.startswith(f"common_mode: {name} at tt:"))
        assert line.endswith(f"error {error:.1f} %")


def test_a_compared_figure_the_post_does_not_measure_fails(case):
    data = tomllib.loads((CASES / "predict.toml").read_text())
    data["common_mode"]["compared"]["cm_swing_mv"] = "mV"
    with pytest.raises(common_mode.PostError, match="cm_swing_mv"):
        judged(case, data=data)
