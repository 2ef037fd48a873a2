import re
from pathlib import Path

import pytest

from klamdacsizer import benches, predict, spice
from klamdacsizer.post import loopgain, ota_gain
from klamdacsizer.sim import values

# one schematic run at tt of the embedded specification's OTA and array, each case edits a copy
CASES = Path(__file__).parent / "cases" / "loopgain"
RUN_LOG = (CASES / "schematic_tt.run.log").read_text()
CELLS = (CASES / "schematic.cells.spice").read_text()
DECK = (CASES / "schematic_tt.run.sp").read_text()
PREDICTION = CASES / "predict.toml"
VCM = 1.65
CROSSOVER_HZ = 9.004521e5
PM_DEG = 8.986758e1


def judge(run_log=RUN_LOG, corner="tt", data=None, deck=DECK):
    return loopgain.judge(run_log, CELLS, deck, data if data is not None else predict.read(PREDICTION), corner)


def figures(lines):
    return {m[1]: m[2] for line in lines if (m := re.match(r"^(\w+) = (\S+)$", line))}


def with_vocm(value):
    return re.sub(r"^vocm_v = .*$", f"vocm_v = {value:.10e}", RUN_LOG, flags=re.M)


def with_prediction(crossover_hz, pm_deg):
    data = predict.read(PREDICTION)
    data["loopgain"]["tt"].update(crossover_hz=crossover_hz, pm_deg=pm_deg)
    return data


def test_clean_run_passes():
    found = figures(judge())
    assert set(found) == {"vds_margin_v", "pred_err_pct"}
    assert float(found["vds_margin_v"]) == pytest.approx(0.3974 - 0.1870, abs=2e-4)
    assert float(found["pred_err_pct"]) == pytest.approx((CROSSOVER_HZ / 847600.0 - 1) * 100, rel=1e-5)


@pytest.mark.parametrize("crossover_error, pm_error", [(0.10, 0.05), (0.05, 0.10)])
def test_largest_error_is_taken_in_both_orders(crossover_error, pm_error):
    data = with_prediction(CROSSOVER_HZ / (1 + crossover_error), PM_DEG / (1 - pm_error))
    found = figures(judge(data=data))
    assert float(found["pred_err_pct"]) == pytest.approx(max(crossover_error, pm_error) * 100, rel=1e-5)


@pytest.mark.parametrize("offset_mv", [60.0, -60.0])
def test_common_mode_60mv_off_voids(offset_mv):
    lines = judge(with_vocm(VCM + offset_mv / 1e3))
    assert figures(lines) == {name: "failed" for name in loopgain.FIGURES}
    assert any("output common mode" in line and "limit 50 mV" in line for line in lines)


def test_common_mode_just_past_50mv_voids():
    assert figures(judge(with_vocm(VCM + 0.0502)))["crossover_hz"] == "failed"
    assert figures(judge(with_vocm(VCM - 0.0502)))["crossover_hz"] == "failed"
    assert "crossover_hz" not in figures(judge(with_vocm(VCM + 0.0498)))
    assert "crossover_hz" not in figures(judge(with_vocm(VCM - 0.0498)))


def test_device_out_of_saturation_voids():
    # The sources xm3 and xm4 have 0.3974 V across them and a VDSAT of 0.1870 V. The first listed, xm4, is edited:
    # 0.1869 V puts it just out, 0.1871 V keeps it in.
    assert "vds_margin_v" in figures(judge(RUN_LOG.replace("0.397363", "0.187100", 1)))
    text = RUN_LOG.replace("0.397363", "0.186900", 1)
    assert text != RUN_LOG
    lines = judge(text)
    assert figures(lines)["pred_err_pct"] == "failed"
    assert any("xdut.xm4" in line and "out of saturation" in line for line in lines)


def test_missing_figure_fails():
    text = re.sub(r"^pm_deg = .*\n", "", RUN_LOG, flags=re.M)
    with pytest.raises(values.ParseError, match="pm_deg"):
        judge(text)


def test_garbled_number_fails():
    text = re.sub(r"^(crossover_hz\s*=\s*)\S+", r"\g<1>9.0o45e+05", RUN_LOG, flags=re.M)
    with pytest.raises(values.ParseError, match="crossover_hz"):
        judge(text)


def test_failed_measure_fails():
    text = re.sub(r"^(crossover_hz\s*=\s*)\S+", r"\g<1>failed", RUN_LOG, flags=re.M)
    with pytest.raises(values.ParseError, match="crossover_hz"):
        judge(text)


def test_missing_operating_points_fail():
    text = RUN_LOG.replace("loopgain: mosfet operating points end", "")
    with pytest.raises(ota_gain.PostError, match="one block"):
        judge(text)


def test_ota_gain_markers_are_refused():
    text = RUN_LOG.replace("loopgain: mosfet", "ota_gain: mosfet")
    with pytest.raises(ota_gain.PostError, match="one block"):
        judge(text)


def test_deck_with_other_conditions_fails():
    deck = DECK.replace(".param ron_feedback=17513", ".param ron_feedback=18000")
    assert deck != DECK
    with pytest.raises(benches.DeckError, match="ron_feedback"):
        judge(deck=deck)


def test_missing_corner_fails():
    with pytest.raises(predict.PredictionError, match="loopgain.nn"):
        judge(corner="nn")


def test_rendered_deck_is_the_run_deck():
    data = predict.read(PREDICTION)
    text = benches.render("loopgain.sp", data, None, "specs/mdac_sky130.toml", corner="tt")
    assert text == DECK
    benches.check(text, data, "loopgain")


def test_deck_composes_the_loop():
    lines = [line for _, line in spice.logical_lines(DECK)]
    assert "xdut sumn sump outp outn cmfb ibias vdd vss mdac_ota" in lines
    array = next(line.split() for line in lines if line.startswith("xarray "))
    assert array[1:3] == ["sump", "sumn"] and array[-2:] == ["vss", "mdac_array"] and len(array) == 1 + 2 + 34 + 2
    # the probe sits between each OTA output and the far side of its feedback switches
    assert "vprbp fbp outp dc 0 ac 0.5" in lines and "rfbp1 bpf1 fbp {ron_feedback}" in lines
    assert "vprbn fbn outn dc 0 ac 0.5 180" in lines and "rfbn2 bnf2 fbn {ron_feedback}" in lines
    assert sum(line.startswith("rdac") for line in lines) == 30


def test_main_reads_a_run_folder(tmp_path, capsys):
    (tmp_path / "run.log").write_text(RUN_LOG)
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "run.sp").write_text(DECK)
    assert loopgain.main(["--dir", str(tmp_path), "--corner", "tt", "--predict", str(PREDICTION)]) == 0
    assert "pred_err_pct = " in capsys.readouterr().out
    (tmp_path / "cells.spice").unlink()
    assert loopgain.main(["--dir", str(tmp_path), "--corner", "tt", "--predict", str(PREDICTION)]) == 1
    assert "cells.spice" in capsys.readouterr().err
