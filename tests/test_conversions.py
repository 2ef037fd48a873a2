import re
import tomllib
import types
from pathlib import Path

import pytest

from klamdacsizer import benches, predict
from klamdacsizer import spec as spec_module
from klamdacsizer.post import conversions as post
from klamdacsizer.post.runner import PostError
from klamdacsizer.sim import values
from klamdacsizer.sizing import conversions, settling
from klamdacsizer.sizing import plan as stage
from klamdacsizer.sizing.ota import SizingError

# One run of the deck at tt on the schematic, trimmed to the lead conversion and codes 0 and 15 with the reference
# after each; each case edits a copy.
CASES = Path(__file__).parent / "cases" / "conversions"
RUN_LOG = (CASES / "schematic_tt.run.log").read_text()
DECK = (CASES / "schematic_tt.run.sp").read_text()
PREDICTION = CASES / "predict.toml"
NAMES = ("lead", "code0", "reference0", "code15", "reference15")
STAGE_PORTS = (["vinp", "vinn", "voutp", "voutn", "vrefp", "vrefn", "vcm", "ibias", "p1", "p1e", "p2", "lat", "cal"]
               + [f"dcal{k}" for k in range(1, 16)] + [f"dout{k}" for k in range(1, 16)] + ["vdd", "vss"])


def data():
    return predict.read(PREDICTION)


def judge(run_log=RUN_LOG, deck=DECK, prediction=None, corner="tt"):
    return post.judge(run_log, deck, prediction if prediction is not None else data(), corner)


def figures(lines):
    found = {}
    for line in lines:
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            found[match[1]] = match[2]
    return found


def logged(name, text=RUN_LOG):
    return values.read(text, [name])[name]


def with_value(name, value, text=RUN_LOG):
    changed, count = re.subn(rf"^{name}\s*=.*$", f"{name} = {value}", text, flags=re.M)
    assert count == 1
    return changed


def without(name, text=RUN_LOG):
    changed, count = re.subn(rf"^{name}\s*=.*\n", "", text, flags=re.M)
    assert count == 1
    return changed


# recorded run

def test_recorded_run_prints_each_codes_error_and_writes_its_table():
    lines, table = judge()
    found = figures(lines)
    for k in (0, 15):
        assert float(found[f"code{k}_error_mv"]) == pytest.approx(logged(f"code{k}_residue_v") * 1e3, rel=1e-5)
        assert float(found[f"reference{k}_error_mv"]) == pytest.approx(logged(f"reference{k}_residue_v") * 1e3,
                                                                       rel=1e-5)
    errors = [logged(f"{name}_residue_v") for name in NAMES[1:]]
    assert float(found["worst_error_mv"]) == pytest.approx(max(abs(e) for e in errors) * 1e3, rel=1e-5)
    written = tomllib.loads(table)
    assert written["corner"] == "tt" and written["reference_code"] == 8
    assert set(written["after_reference"]) == {"0", "15"} == set(written["reference_after"])
    assert written["after_reference"]["15"] == pytest.approx(logged("code15_residue_v"), rel=1e-6)
    assert written["reference_after"]["0"] == pytest.approx(logged("reference0_residue_v"), rel=1e-6)


def test_recorded_run_decided_every_code():
    for name, code in zip(NAMES, (8, 0, 8, 15, 8)):
        assert logged(f"{name}_code") == code


def test_error_is_against_the_ideal_residue():
    prediction = data()
    prediction["conversions"]["residue_v"][3] = 0.001
    found = figures(judge(prediction=prediction)[0])
    assert float(found["code15_error_mv"]) == pytest.approx((logged("code15_residue_v") - 0.001) * 1e3, rel=1e-5)


# void runs

@pytest.mark.parametrize("name, code", [("code0", 1), ("code15", 14), ("reference0", 7), ("lead", 9)])
def test_a_wrong_code_voids_the_run(name, code):
    lines, table = judge(with_value(f"{name}_code", f"{code:.6e}"))
    assert table is None
    assert all(figures(lines)[figure] == "failed" for figure in post.FIGURES)
    assert any(f"conversion {name} decided code {code}" in line for line in lines)


@pytest.mark.parametrize("offset, void", [(0.0501, True), (-0.0501, True), (0.0499, False), (-0.0499, False)])
def test_output_common_mode_just_past_its_limit_voids(offset, void):
    lines, table = judge(with_value("code15_vocm_v", f"{1.65 + offset:.6e}"))
    assert (table is None) == void
    assert (figures(lines)["worst_error_mv"] == "failed") == void


@pytest.mark.parametrize("offset, void", [(0.0101, True), (-0.0101, True), (0.0099, False), (-0.0099, False)])
def test_start_up_common_mode_just_past_its_limit_voids(offset, void):
    start = logged("vocm_start_v")
    lines, table = judge(with_value("vocm_first_v", f"{start + offset:.9e}"))
    assert (table is None) == void


# inputs that fail

@pytest.mark.parametrize("name", ["code0_residue_v", "reference15_residue_v", "lead_code", "vocm_first_v"])
def test_a_missing_figure_fails(name):
    with pytest.raises(values.ParseError, match=name):
        judge(without(name))


@pytest.mark.parametrize("word", ["nan", "inf", "failed", "1.2.3", "x"])
def test_a_garbled_residue_fails(word):
    with pytest.raises(values.ParseError, match="code15_residue_v"):
        judge(with_value("code15_residue_v", word))


def test_a_code_between_codes_fails():
    with pytest.raises(PostError, match="not a code"):
        judge(with_value("code0_code", "5.000000e-01"))


@pytest.mark.parametrize("old, new", [(".param vcm=1.65", ".param vcm=1.6"), (".param phi1=0.5u", ".param phi1=2.4u"),
                                      (".param tstep=", ".param tstep=1n\n.param unused=")])
def test_a_deck_with_another_condition_fails(old, new):
    assert old in DECK
    with pytest.raises(benches.DeckError, match="conditions"):
        judge(deck=DECK.replace(old, new, 1))


def test_a_log_of_another_sequence_fails():
    line = "conversions: conversions " + " ".join(NAMES)
    assert line in RUN_LOG
    other = "conversions: conversions " + " ".join(NAMES[:3] + NAMES[4:2:-1])
    with pytest.raises(PostError, match="not the prediction file's sequence"):
        judge(RUN_LOG.replace(line, other))
    with pytest.raises(PostError, match="expected one line"):
        judge(RUN_LOG.replace(line, ""))


@pytest.mark.parametrize("change, message", [
    (lambda t: t.pop("residue_v"), "residue_v"),
    (lambda t: t["code"].pop(), "not all"),
    (lambda t: t.__setitem__("conversions", ["lead", "code0", "reference0", "reference15", "code15"]), "lead, then"),
    (lambda t: t.__setitem__("conversions", ["lead", "code0", "reference0", "code0", "reference0"]), "lead, then"),
    (lambda t: t["code"].__setitem__(2, 7), "reference0 has code 7"),
    (lambda t: t["code"].__setitem__(1, 16), "code 16"),
    (lambda t: t.__setitem__("reference_code", True), "reference_code"),
    (lambda t: t["residue_v"].__setitem__(0, "0"), "residue"),
])
def test_a_garbled_sequence_fails(change, message):
    prediction = data()
    change(prediction["conversions"])
    with pytest.raises(PostError, match=message):
        judge(prediction=prediction)


# picks

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_extreme_picks_the_largest_magnitude_in_either_order(order):
    values_ = {"a": -3e-5, "b": 2e-5}
    assert post.extreme({name: values_[name] for name in order}) == ("a", -3e-5)


def test_extreme_keeps_the_first_of_a_tie_and_refuses_an_empty_set():
    assert post.extreme({"b": -1.0, "a": 1.0}) == ("b", -1.0)
    with pytest.raises(PostError):
        post.extreme({})


def test_span():
    assert post.span({0: 2e-5, 1: -1e-5, 2: 0.0}) == pytest.approx(3e-5)
    assert post.span({0: 1.0}) == 0.0
    with pytest.raises(PostError):
        post.span({})


# post command

def run_folder(tmp_path, run_log=RUN_LOG):
    (tmp_path / "run.log").write_text(run_log)
    (tmp_path / "run.sp").write_text(DECK)
    return ["--dir", str(tmp_path), "--corner", "tt", "--predict", str(PREDICTION)]


def test_main_writes_the_table_in_the_run_folder(tmp_path, capsys):
    assert post.main(run_folder(tmp_path)) == 0
    assert "worst_error_mv = " in capsys.readouterr().out
    assert tomllib.loads((tmp_path / post.TABLE_FILE).read_text())["reference_code"] == 8


def test_main_leaves_no_table_after_a_void_or_failed_run(tmp_path, capsys):
    (tmp_path / post.TABLE_FILE).write_text("stale = 1\n")
    assert post.main(run_folder(tmp_path, with_value("code0_code", "3.000000e+00"))) == 0
    assert "worst_error_mv = failed" in capsys.readouterr().out
    assert not (tmp_path / post.TABLE_FILE).exists()
    (tmp_path / post.TABLE_FILE).write_text("stale = 1\n")
    assert post.main(run_folder(tmp_path, without("code0_residue_v"))) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "code0_residue_v" in captured.err
    assert not (tmp_path / post.TABLE_FILE).exists()


def test_main_fails_without_its_run_files(tmp_path, capsys):
    assert post.main(["--dir", str(tmp_path), "--corner", "tt", "--predict", str(PREDICTION)]) == 1
    assert "run.log" in capsys.readouterr().err
    assert post.main(["--corner", "tt", "--dir", ""]) == 1


# sizing and deck

def plan():
    return stage.stage_plan(spec_module.load())


def test_sequence_takes_each_code_after_the_reference_and_back():
    found = conversions.sequence(plan())
    assert [c.name for c in found[:3]] == ["lead", "code0", "reference0"] and found[-1].name == "reference15"
    assert len(found) == 33
    for c in found:
        assert settling.comparator_code(c.vid_v, 2.0, 8.5, 15) == c.code
        assert c.residue_v == 0.0
    assert all(c.code == 8 for c in found[::2])


@pytest.mark.parametrize("code", [-1, 16, True, 8.0])
def test_a_reference_code_out_of_range_stops_the_sizing(code):
    with pytest.raises(SizingError) as error:
        conversions.sequence(plan(), conversions.Choices(reference_code=code))
    assert error.value.limit == "Choices.reference_code"


@pytest.mark.parametrize("choices, field", [(conversions.Choices(step_ns=0.0), "Choices.step_ns"),
                                            (conversions.Choices(step_ns=100.1), "Choices.step_ns"),
                                            (conversions.Choices(phi1_us=0.01), "Choices.phi1_us"),
                                            (conversions.Choices(reltol=0.0), "Choices.reltol"),
                                            (conversions.Choices(reltol=1.1e-3), "Choices.reltol")])
def test_choices_past_their_limits_stop_the_sizing(choices, field):
    design = types.SimpleNamespace(plan=plan(), currents={"ibias": 0.5e-6})
    with pytest.raises(SizingError) as error:
        conversions.design(spec_module.load(), design, choices)
    assert error.value.limit == field


def test_conditions_cut_the_sample_phase_only():
    design = types.SimpleNamespace(plan=plan(), currents={"ibias": 0.5e-6})
    found = conversions.design(spec_module.load(), design).conditions
    assert found["phi1_us"] == 0.5 and found["phi2_us"] == 2.2 and found["decision_us"] == 0.3
    assert found["period_us"] == pytest.approx(3.1) and found["lat_end_ns"] == 270.0


def test_rendered_deck_reads_each_residue_where_p2_falls():
    prediction = data()
    cell = types.SimpleNamespace(name="mdac_stage", ports=STAGE_PORTS)
    text = benches.render("conversions.sp", prediction, cell, "spec.toml")
    benches.check(text, prediction, "conversions")
    times = re.findall(r"^meas tran (\w+)_residue_v find vd at=(\S+)$", text, flags=re.M)
    assert [name for name, _ in times] == list(NAMES)
    for i, (_, at) in enumerate(times):
        assert float(at) == pytest.approx(i * 3.1e-6 + 3.0e-6, rel=1e-9)
    assert re.search(r"^vcal cal 0 0$", text, flags=re.M)


def test_the_behavioural_model_reads_the_table_of_a_whole_sequence():
    from klamdacsizer.behav import pipeline

    after = {k: 1e-6 * k for k in range(16)}
    before = {k: -1e-6 * (k - 8) for k in range(16)}
    errors, memory = pipeline.normal_mode_errors(tomllib.loads(post.table_text(after, before, 8, "tt")))
    assert errors == pytest.approx([after[k] for k in range(16)])
    assert memory == pytest.approx([before[k] for k in range(16)])
