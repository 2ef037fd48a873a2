import re
import shutil
from pathlib import Path

import pytest

from klamdacsizer import benches, predict
from klamdacsizer.post import ota_gain

# one schematic run at tt on the start circuit (ibias 1.7 uA, cload 800 fF), each case edits a copy
CASES = Path(__file__).parent / "cases"
RUN_LOG = (CASES / "ota_gain_schematic_tt.run.log").read_text()
CELLS = (CASES / "ota_gain_schematic.cells.spice").read_text()
DECK = (CASES / "ota_gain_schematic_tt.run.sp").read_text()
PREDICTION = CASES / "ota_gain_predict.toml"
SOURCES = {"run.log": CASES / "ota_gain_schematic_tt.run.log", "cells.spice": CASES / "ota_gain_schematic.cells.spice",
           "run.sp": CASES / "ota_gain_schematic_tt.run.sp"}
VCM = 1.65


def judge(run_log=RUN_LOG, cells=CELLS, corner="tt", data=None, deck=DECK):
    return ota_gain.judge(run_log, cells, deck, data if data is not None else predict.read(PREDICTION), corner)


def figures(lines):
    found = {}
    for line in lines:
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            found[match[1]] = match[2]
    return found


def with_vocm(value):
    return re.sub(r"^vocm_v = .*$", f"vocm_v = {value:.10e}", RUN_LOG, flags=re.M)


def with_row_value(text, instance, row, value):
    """The run.log with one device's entry in one show row replaced."""
    lines = text.splitlines()
    for n, line in enumerate(lines):
        words = line.split()
        if words and words[0] == "model" and any(w.startswith(f"xdut.{instance}:") for w in words[1:]):
            column = [w.split(":")[0] for w in words[1:]].index(f"xdut.{instance}")
            for m in range(n + 1, n + 5):
                parts = lines[m].split()
                if parts and parts[0] == row:
                    parts[column + 1] = value
                    lines[m] = "    " + "   ".join(parts)
                    return "\n".join(lines) + "\n"
    raise AssertionError(f"no {row} of {instance} in the case")


def test_clean_run_passes():
    found = figures(judge())
    assert set(found) == {"vds_margin_v", "pred_err_pct"}
    assert float(found["vds_margin_v"]) == pytest.approx(0.392296 - 0.161278, abs=1e-6)
    # dc_gain 84.8457 dB against 80 dB is the largest error: 10^(4.8457/20) - 1.
    assert float(found["pred_err_pct"]) == pytest.approx((10 ** ((84.845663200 - 80) / 20) - 1) * 100, rel=1e-5)


@pytest.mark.parametrize("offset_mv", [60.0, -60.0])
def test_common_mode_60mv_off_voids(offset_mv):
    lines = judge(with_vocm(VCM + offset_mv / 1e3))
    found = figures(lines)
    assert found == {name: "failed" for name in ota_gain.FIGURES}
    assert any("output common mode" in line and "limit 50 mV" in line for line in lines)


@pytest.mark.parametrize("offset_mv", [40.0, -40.0])
def test_common_mode_40mv_off_passes(offset_mv):
    assert "failed" not in figures(judge(with_vocm(VCM + offset_mv / 1e3))).values()


def test_common_mode_just_past_50mv_voids():
    assert figures(judge(with_vocm(VCM + 0.0502)))["dc_gain_db"] == "failed"
    assert "dc_gain_db" not in figures(judge(with_vocm(VCM + 0.0498)))


def test_device_just_below_saturation_voids():
    # XM9: VDSAT 0.161278 V; VDS 1 mV below it.
    text = with_row_value(RUN_LOG, "xm9", "vds", "0.160278")
    lines = judge(text)
    assert figures(lines) == {name: "failed" for name in ota_gain.FIGURES}
    assert any("xdut.xm9" in line and "out of saturation" in line for line in lines)


def test_device_just_above_saturation_passes():
    text = with_row_value(RUN_LOG, "xm9", "vds", "0.162278")
    found = figures(judge(text))
    assert float(found["vds_margin_v"]) == pytest.approx(0.001, abs=1e-6)


@pytest.mark.parametrize("first,second", [("xm9", "xm10"), ("xm10", "xm9")])
def test_smallest_margin_wins_in_either_order(first, second):
    text = with_row_value(RUN_LOG, first, "vds", "0.200000")
    text = with_row_value(text, second, "vds", "0.180000")
    assert float(figures(judge(text))["vds_margin_v"]) == pytest.approx(0.180000 - 0.161278, abs=1e-6)


def test_exchanged_drain_and_source_reads_magnitudes():
    # An extracted device may have d and s exchanged: ngspice then reports VDS < 0.
    text = with_row_value(RUN_LOG, "xm9", "vds", "-0.200000")
    assert float(figures(judge(text))["vds_margin_v"]) == pytest.approx(0.200000 - 0.161278, abs=1e-6)


def test_bias_device_out_of_saturation_does_not_void():
    # MB7 (vbnc) is not on the signal path.
    text = with_row_value(RUN_LOG, "xmb7", "vds", "0.1")
    assert "failed" not in figures(judge(text)).values()


def test_dummy_without_current_is_left_out():
    cells = CELLS.replace(".ends mdac_ota",
                          "XDUM1 outp vss outp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1\n.ends mdac_ota")
    text = RUN_LOG.replace(ota_gain.END, " BSIM4v5: Berkeley Short Channel IGFET Model-4\n"
                           "     device m.xdut.xdum1.msky130_f\n      model xdut.xdum1:nhv_model.1\n"
                           "         id  1e-14\n        vds  0\n      vdsat  0.2\n" + ota_gain.END)
    assert "failed" not in figures(judge(text, cells)).values()
    # The same device carrying 2 uA counts, and voids the run.
    assert figures(judge(text.replace("id  1e-14", "id  2e-06"), cells))["vds_margin_v"] == "failed"


def test_unparsed_line_in_the_show_block_fails():
    text = RUN_LOG.replace("      vdsat              0.432945", "warning: something\n      vdsat              0.432945")
    with pytest.raises(ota_gain.PostError, match="unparsed line"):
        judge(text)


def test_garbled_value_in_the_show_block_fails():
    with pytest.raises(ota_gain.PostError, match="not a number"):
        judge(with_row_value(RUN_LOG, "xm1", "vdsat", "nan?"))


def test_cut_instance_name_fails():
    text = RUN_LOG.replace("xdut.xm1:nhv_model.39", "xdut.xm1_very_long_na")
    with pytest.raises(ota_gain.PostError, match="cut short"):
        judge(text)


def test_device_missing_from_either_side_fails():
    with pytest.raises(ota_gain.PostError, match="does not hold: xm33"):
        judge(run_log=RUN_LOG.replace("xdut.xm3:phv_model.30", "xdut.xm33:phv_model.30"))
    extra = "XM99 fa vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1\n.ends mdac_ota"
    with pytest.raises(ota_gain.PostError, match="does not list: xm99"):
        judge(cells=CELLS.replace(".ends mdac_ota", extra))
    with pytest.raises(ota_gain.PostError, match="does not hold: xm4"):
        judge(cells=re.sub(r"^XM4 .*\n", "", CELLS, flags=re.M))


def test_renamed_signal_net_fails():
    # An extraction that lost the name 'na' must not pass with fewer devices checked.
    cells = re.sub(r"\bna\b", "net7", CELLS)
    with pytest.raises(ota_gain.PostError, match="signal-path nets with no current-carrying device.*na"):
        judge(cells=cells)


def test_missing_figure_fails():
    text = re.sub(r"^ugf_hz .*$", "", RUN_LOG, flags=re.M)
    with pytest.raises(Exception, match="no value for ugf_hz"):
        judge(text)


def test_failed_measure_in_the_deck_fails():
    text = re.sub(r"^ugf_hz .*$", "ugf_hz = failed", RUN_LOG, flags=re.M)
    with pytest.raises(Exception, match="holds no number"):
        judge(text)


def test_missing_show_block_fails():
    with pytest.raises(ota_gain.PostError, match="one block of MOSFET operating points"):
        judge(RUN_LOG.replace(ota_gain.BEGIN, ""))


def test_missing_corner_fails():
    with pytest.raises(predict.PredictionError, match=r"no \[ota_gain.ff\] table"):
        judge(corner="ff")


def test_missing_predicted_figure_fails():
    data = predict.read(PREDICTION)
    del data["ota_gain"]["tt"]["pm_deg"]
    with pytest.raises(predict.PredictionError, match="no value for pm_deg"):
        judge(data=data)


def run_main(tmp_path, capsys, *extra, files=ota_gain.RUN_FILES):
    folder = tmp_path / "run"
    folder.mkdir()
    for name in files:
        shutil.copy(SOURCES[name], folder / name)
    status = ota_gain.main(["--dir", str(folder), *extra])
    return status, capsys.readouterr()


def test_main_prints_figures(tmp_path, capsys):
    status, out = run_main(tmp_path, capsys, "--corner", "tt", "--predict", str(PREDICTION))
    assert status == 0
    assert re.search(r"^vds_margin_v = 0\.231", out.out, re.M)
    assert re.search(r"^pred_err_pct = ", out.out, re.M)


@pytest.mark.parametrize("missing", ota_gain.RUN_FILES)
def test_main_missing_file_fails(tmp_path, capsys, missing):
    kept = tuple(name for name in ota_gain.RUN_FILES if name != missing)
    status, out = run_main(tmp_path, capsys, "--corner", "tt", "--predict", str(PREDICTION), files=kept)
    assert status == 1
    assert missing in out.err and "=" not in out.out


def test_main_missing_prediction_file_fails(tmp_path, capsys):
    status, out = run_main(tmp_path, capsys, "--corner", "tt", "--predict", str(tmp_path / "none.toml"))
    assert status == 1 and "no prediction file" in out.err


def test_main_missing_corner_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    status, out = run_main(tmp_path, capsys, "--predict", str(PREDICTION))
    assert status == 1 and "no corner" in out.err


def test_extraction_style_netlist():
    # Renumbered devices, one a finger, every other finger with drain and source exchanged (VDS < 0 in show),
    # tied-off dummies on tail and fa, wiring capacitors: the 32 finger devices count, the dummies do not.
    run_log = (CASES / "ota_gain_extracted_style_tt.run.log").read_text()
    cells = (CASES / "ota_gain_extracted_style.cells.spice").read_text()
    lines = judge(run_log, cells)
    found = figures(lines)
    assert float(found["vds_margin_v"]) == pytest.approx(0.231019, abs=2e-6)
    assert any("of 32 signal-path devices" in line for line in lines)
    counted = ota_gain.saturation(ota_gain.read_mosfets(run_log), ota_gain.read_devices(cells),
                                  predict.signal_path(predict.read(PREDICTION), "ota_gain"))
    assert all(device.d != device.s for _, _, device in counted)


def test_note_line_in_the_show_block_is_read_past():
    # ngspice's notes go to stderr; signoff's log holds both streams, whole lines each.
    text = RUN_LOG.replace("      vdsat              0.432945", "Note: Starting dynamic gmin stepping\n"
                           "      vdsat              0.432945")
    assert figures(judge(text)) == figures(judge())


def test_reason_lines_hold_no_figure():
    lines = judge(with_row_value(with_vocm(1.75), "xm9", "vds", "0.1"))
    reasons = [line for line in lines if line.startswith("ota_gain: run void")]
    assert len(reasons) == 2 and all("=" not in line for line in reasons)


def test_deck_run_with_another_load_fails():
    # The sizing's load moved (740.9 fF at a 90 uV budget) and the deck kept the old one.
    with pytest.raises(benches.DeckError, match=r"cload=635.8f is 6.358e-13, the prediction file's is 8e-13"):
        judge(deck=DECK.replace(".param cload=800f", ".param cload=635.8f"))


def test_supply_of_the_corner_unlike_the_sizing_fails():
    # signoff's .param vdd of the corner comes before the deck's own; both must be the sizing's.
    with pytest.raises(benches.DeckError, match=r"vdd=3.0 is 3, the prediction file's is 3.3"):
        judge(deck=DECK.replace(".param vdd=3.3", ".param vdd=3.0", 1))


def test_main_fails_on_a_deck_with_other_conditions(tmp_path, capsys):
    folder = tmp_path / "run"
    folder.mkdir()
    for name in ("run.log", "cells.spice"):
        shutil.copy(SOURCES[name], folder / name)
    (folder / "run.sp").write_text(DECK.replace(".param ibias=1.7u", ".param ibias=0.5u"))
    status = ota_gain.main(["--dir", str(folder), "--corner", "tt", "--predict", str(PREDICTION)])
    out = capsys.readouterr()
    assert status == 1 and "ibias=0.5u" in out.err and "=" not in out.out


def test_pieces_of_a_resistive_extraction_count_as_their_net():
    run_log = (CASES / "ota_gain_extracted_style_tt.run.log").read_text()
    cells = (CASES / "ota_gain_extracted_style.cells.spice").read_text()
    pieces = []
    for number, line in enumerate(cells.splitlines()):
        words = line.split()
        if words and words[0].startswith("X"):
            words[1] += f"__a_{number}_5t{number}"
            words[3] += f"__label{number}xt0"
        pieces.append(" ".join(words))
    pieced = "\n".join(pieces) + "\n"
    assert "outp__" in pieced and "fa__" in pieced
    assert figures(judge(run_log, pieced)) == figures(judge(run_log, cells))
