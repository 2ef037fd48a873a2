import math
import re
from pathlib import Path

import pytest

from klamdacsizer import benches, predict
from klamdacsizer.post import noise, ota_gain, runner
from klamdacsizer.sim import values

# one schematic run at tt of the embedded specification's OTA and array, each case edits a copy
CASES = Path(__file__).parent / "cases" / "noise_bench"
RUN_LOG = (CASES / "schematic_tt.run.log").read_text()
CELLS = (CASES / "schematic.cells.spice").read_text()
DECK = (CASES / "schematic_tt.run.sp").read_text()
PREDICTION = CASES / "predict.toml"
PHI1_UVRMS = 85.205485
PHI2_UVRMS = 67.115219
HAND_UVRMS = 64.353007
# sqrt(kT/C) of 1 pF at 27 C, and the hand case's error in the committed run (20 points a decade)
HAND_KTC_UVRMS = math.sqrt(1.380649e-23 * 300.15 / 1e-12) * 1e6
HAND_ERROR_PCT = -0.0327


def judge(run_log=RUN_LOG, corner="tt", data=None, deck=DECK):
    return noise.judge(run_log, CELLS, deck, data if data is not None else predict.read(PREDICTION), corner)


def figures(lines):
    return {m[1]: m[2] for line in lines if (m := re.match(r"^(\w+) = (\S+)$", line))}


def with_line(name, value):
    text, count = re.subn(rf"^{name} = .*$", f"{name} = {value}", RUN_LOG, flags=re.M)
    assert count == 1
    return text


def with_prediction(phi1, phi2, total=None):
    data = predict.read(PREDICTION)
    total = math.hypot(PHI1_UVRMS, PHI2_UVRMS) if total is None else total
    data["noise_bench"]["tt"].update(phi1_uvrms=phi1, phi2_uvrms=phi2, input_uvrms=total)
    return data


def test_clean_run_passes():
    found = figures(judge())
    assert float(found["input_uvrms"]) == pytest.approx(math.hypot(PHI1_UVRMS, PHI2_UVRMS), rel=1e-5)
    assert float(found["phi1_predicted_uvrms"]) == 84.93
    assert float(found["phi2_predicted_uvrms"]) == 66.535
    assert float(found["pred_err_pct"]) == pytest.approx((PHI2_UVRMS / 66.535 - 1) * 100, rel=1e-4)
    assert float(found["vds_margin_v"]) == pytest.approx(0.339108 - 0.234339, abs=1e-6)


def test_hand_case_reads_sqrt_kt_over_c():
    found = values.read(RUN_LOG, ["hand_rc_uvrms", "hand_ktc_uvrms"])
    assert found["hand_ktc_uvrms"] == pytest.approx(HAND_KTC_UVRMS, rel=1e-6)
    assert found["hand_rc_uvrms"] == pytest.approx(HAND_UVRMS, rel=1e-6)
    assert round(found["hand_rc_uvrms"], 1) == 64.4
    error = (found["hand_rc_uvrms"] / HAND_KTC_UVRMS - 1) * 100
    assert error == pytest.approx(HAND_ERROR_PCT, abs=0.001)
    assert float(figures(judge())["hand_rc_err_pct"]) == pytest.approx(HAND_ERROR_PCT, abs=0.001)


@pytest.mark.parametrize("factor, voids", [(1.0051, True), (0.9949, True), (1.0049, False), (0.9951, False)])
def test_hand_case_just_past_its_limit_voids(factor, voids):
    lines = judge(with_line("hand_rc_uvrms", f"{HAND_KTC_UVRMS * factor:.6e}"))
    found = figures(lines)
    if voids:
        assert found == {name: "failed" for name in noise.FIGURES}
        assert any("hand case" in line and "limit 0.5 %" in line for line in lines)
    else:
        assert found["pred_err_pct"] != "failed"


def test_hand_case_at_the_kit_trap_voids():
    # An on nfet_g5v0d10v5's .noise reads about 38 uV for 64 uV on 1 pF.
    assert figures(judge(with_line("hand_rc_uvrms", "3.8e+01")))["input_uvrms"] == "failed"


@pytest.mark.parametrize("error", [0.201, -0.201])
def test_prediction_just_past_20_pct_in_each_direction(error):
    data = with_prediction(PHI1_UVRMS / (1 + error), PHI2_UVRMS)
    assert float(figures(judge(data=data))["pred_err_pct"]) == pytest.approx(abs(error) * 100, rel=1e-4)
    assert float(figures(judge(data=data))["pred_err_pct"]) > 20


@pytest.mark.parametrize("error", [0.199, -0.199])
def test_prediction_just_inside_20_pct_in_each_direction(error):
    data = with_prediction(PHI1_UVRMS, PHI2_UVRMS / (1 + error))
    assert float(figures(judge(data=data))["pred_err_pct"]) == pytest.approx(abs(error) * 100, rel=1e-4)
    assert float(figures(judge(data=data))["pred_err_pct"]) < 20


@pytest.mark.parametrize("phi1_error, phi2_error", [(0.10, -0.05), (-0.05, 0.10), (0.41, 0.02), (0.02, 0.41)])
def test_largest_part_error_is_taken_in_both_orders(phi1_error, phi2_error):
    data = with_prediction(PHI1_UVRMS / (1 + phi1_error), PHI2_UVRMS / (1 + phi2_error))
    found = figures(judge(data=data))
    assert float(found["pred_err_pct"]) == pytest.approx(max(abs(phi1_error), abs(phi2_error)) * 100, rel=1e-4)


def test_total_error_counts():
    data = with_prediction(PHI1_UVRMS, PHI2_UVRMS, total=math.hypot(PHI1_UVRMS, PHI2_UVRMS) / 1.3)
    assert float(figures(judge(data=data))["pred_err_pct"]) == pytest.approx(30, rel=1e-4)


@pytest.mark.parametrize("name", ["phi1_uvrms", "phi2_uvrms", "hand_rc_uvrms", "hand_ktc_uvrms", "vocm_v",
                                  "vocm_phi1_v"])
def test_missing_figure_fails(name):
    text = re.sub(rf"^{name} = .*\n", "", RUN_LOG, flags=re.M)
    with pytest.raises(values.ParseError, match=name):
        judge(text)


@pytest.mark.parametrize("word", ["abc", "failed", "nan", "1.2.3"])
def test_garbled_figure_fails(word):
    with pytest.raises(values.ParseError, match="phi1_uvrms"):
        judge(with_line("phi1_uvrms", word))


@pytest.mark.parametrize("name", ["vocm_v", "vocm_phi1_v"])
@pytest.mark.parametrize("offset_mv, voids", [(50.2, True), (-50.2, True), (49.8, False), (-49.8, False)])
def test_common_mode_just_past_50mv_voids(name, offset_mv, voids):
    found = figures(judge(with_line(name, f"{1.65 + offset_mv / 1e3:.10e}")))
    assert (found["pred_err_pct"] == "failed") == voids


def test_device_out_of_saturation_voids():
    # xdut.xm4 has 0.339108 V across it and a VDSAT of 0.234339 V.
    line = "        vds               1.31131               1.31131              0.339108"
    assert RUN_LOG.count(line) == 1
    assert "pred_err_pct" in figures(judge(RUN_LOG.replace(line, line.replace("0.339108", "0.234340"))))
    lines = judge(RUN_LOG.replace(line, line.replace("0.339108", "0.234338")))
    assert figures(lines)["pred_err_pct"] == "failed"
    assert any("xdut.xm4" in line and "out of saturation" in line for line in lines)


def test_only_the_amplify_loop_ota_is_read():
    mosfets = ota_gain.read_mosfets(noise.dut_block(RUN_LOG), bench=noise.BENCH)
    assert sorted(m.instance for m in mosfets) == sorted(ota_gain.read_devices(CELLS))
    with pytest.raises(runner.PostError, match="not an instance directly inside xdut"):
        ota_gain.read_mosfets(RUN_LOG, bench=noise.BENCH)


def test_operating_points_missing_fails():
    text = RUN_LOG.replace("noise_bench: mosfet operating points end", "")
    with pytest.raises(runner.PostError, match="expected one block"):
        judge(text)


def test_garbled_show_row_fails():
    line = "        vds               1.31131               1.31131              0.339108"
    with pytest.raises(runner.PostError):
        judge(RUN_LOG.replace(line, "        vds               1.31131"))


def test_deck_with_other_conditions_fails():
    deck = DECK.replace(".param lowest_bin=48.828", ".param lowest_bin=100")
    assert deck != DECK
    with pytest.raises(benches.DeckError, match="lowest_bin"):
        judge(deck=deck)


def test_corner_not_predicted_fails():
    with pytest.raises(predict.PredictionError, match="nokit"):
        judge(corner="nokit")


def test_main_without_run_files_fails(tmp_path, capsys):
    assert noise.main(["--dir", str(tmp_path), "--corner", "tt", "--predict", str(PREDICTION)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "run.log" in captured.err


def test_main_prints_the_figures(tmp_path, capsys):
    for name, text in (("run.log", RUN_LOG), ("cells.spice", CELLS), ("run.sp", DECK)):
        (tmp_path / name).write_text(text)
    assert noise.main(["--dir", str(tmp_path), "--corner", "tt", "--predict", str(PREDICTION)]) == 0
    assert "input_uvrms" in figures(capsys.readouterr().out.splitlines())

