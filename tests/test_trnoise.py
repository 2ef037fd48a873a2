import re
from pathlib import Path

import pytest

from klamdacsizer import benches, predict
from klamdacsizer.post import trnoise
from klamdacsizer.sim import values

# one schematic run at tt of the embedded specification's OTA and array, each case edits a copy
CASES = Path(__file__).parent / "cases" / "trnoise"
RUN_LOG = (CASES / "schematic_tt.run.log").read_text()
CELLS = (CASES / "schematic.cells.spice").read_text()
DECK = (CASES / "schematic_tt.run.sp").read_text()
PREDICTION = CASES / "predict.toml"
NOISE_UVRMS = 562.66399250
TRAN_UVRMS = 546.81877431
SOURCE_UVRMS = 554.11082952


def judge(run_log=RUN_LOG, corner="tt", deck=DECK):
    return trnoise.judge(run_log, CELLS, deck, predict.read(PREDICTION), corner)


def figures(lines):
    return {m[1]: m[2] for line in lines if (m := re.match(r"^(\w+) = (\S+)$", line))}


def with_line(name, value):
    text, count = re.subn(rf"^{name} = .*$", f"{name} = {value}", RUN_LOG, flags=re.M)
    assert count == 1
    return text


def test_recorded_run_passes():
    found = values.read(RUN_LOG, list(trnoise.DECK_FIGURES))
    assert found["noise_out_uvrms"] == pytest.approx(NOISE_UVRMS, rel=1e-6)
    assert found["tran_out_uvrms"] == pytest.approx(TRAN_UVRMS, rel=1e-6)
    assert found["source_out_uvrms"] == pytest.approx(SOURCE_UVRMS, rel=1e-6)
    result = figures(judge())
    error = (TRAN_UVRMS / NOISE_UVRMS - 1) * 100
    assert float(result["trnoise_err_pct"]) == pytest.approx(error, abs=1e-3)
    assert float(result["trnoise_abs_err_pct"]) == pytest.approx(abs(error), abs=1e-3)
    assert float(result["source_err_pct"]) == pytest.approx((SOURCE_UVRMS / NOISE_UVRMS - 1) * 100, abs=1e-3)


@pytest.mark.parametrize("error, voids", [(0.0801, True), (-0.0801, True), (0.0799, False), (-0.0799, False)])
def test_difference_at_the_limit(error, voids):
    lines = judge(with_line("tran_out_uvrms", f"{NOISE_UVRMS * (1 + error):.9e}"))
    found = figures(lines)
    if voids:
        assert found == {name: "failed" for name in trnoise.FIGURES}
        assert any("run void" in line and "limit 8 %" in line for line in lines)
    else:
        assert float(found["trnoise_err_pct"]) == pytest.approx(error * 100, abs=1e-3)


@pytest.mark.parametrize("offset_mv, voids", [(50.2, True), (-50.2, True), (49.8, False), (-49.8, False)])
def test_common_mode_just_past_50mv_voids(offset_mv, voids):
    found = figures(judge(with_line("vocm_v", f"{1.65 + offset_mv / 1e3:.10e}")))
    assert (found["trnoise_err_pct"] == "failed") == voids


@pytest.mark.parametrize("name", trnoise.DECK_FIGURES)
def test_missing_figure_fails(name):
    text = re.sub(rf"^{name} = .*\n", "", RUN_LOG, flags=re.M)
    with pytest.raises(values.ParseError, match=name):
        judge(text)


@pytest.mark.parametrize("word", ["abc", "failed", "nan", "1.2.3"])
def test_garbled_figure_fails(word):
    with pytest.raises(values.ParseError, match="tran_out_uvrms"):
        judge(with_line("tran_out_uvrms", word))


@pytest.mark.parametrize("name", trnoise.NOISE_FIGURES)
def test_figure_that_is_no_noise_fails(name):
    with pytest.raises(values.ParseError, match=name):
        judge(with_line(name, "0"))


def test_deck_with_other_conditions_fails():
    deck = DECK.replace(".param step=10n", ".param step=50n")
    assert deck != DECK
    with pytest.raises(benches.DeckError, match="step"):
        judge(deck=deck)


def test_main_without_run_files_fails(tmp_path, capsys):
    assert trnoise.main(["--dir", str(tmp_path), "--corner", "tt", "--predict", str(PREDICTION)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "run.log" in captured.err


def test_main_prints_the_figures(tmp_path, capsys):
    for name, text in (("run.log", RUN_LOG), ("cells.spice", CELLS), ("run.sp", DECK)):
        (tmp_path / name).write_text(text)
    assert trnoise.main(["--dir", str(tmp_path), "--corner", "tt", "--predict", str(PREDICTION)]) == 0
    assert "trnoise_err_pct" in figures(capsys.readouterr().out.splitlines())
