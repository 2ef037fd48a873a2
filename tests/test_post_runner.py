from pathlib import Path

import pytest

from klamdacsizer import benches, predict
from klamdacsizer.post import ota_gain, runner
from klamdacsizer.sim import values

PREDICTION = Path(__file__).parent / "cases" / "ota_gain_predict.toml"
FILES = ("run.log", "run.sp")


def run_folder(tmp_path, files=FILES):
    folder = tmp_path / "run"
    folder.mkdir()
    for name in files:
        (folder / name).write_text(f"text of {name}\n")
    return folder


def echo(run_log, deck_text, data, corner):
    return [f"corner = {corner}", f"log: {run_log.strip()}", f"deck: {deck_text.strip()}",
            f"tables: {', '.join(sorted(data))}"]


def run(capsys, judge, argv, files=FILES):
    status = runner.main("trial", "A trial post script.", judge, files, argv)
    return status, capsys.readouterr()


def test_judge_gets_the_texts_in_order(tmp_path, capsys):
    folder = run_folder(tmp_path)
    status, out = run(capsys, echo, ["--dir", str(folder), "--corner", "ss", "--predict", str(PREDICTION)])
    assert status == 0 and out.err == ""
    lines = out.out.splitlines()
    assert lines[:3] == ["corner = ss", "log: text of run.log", "deck: text of run.sp"]
    assert "ota_gain" in lines[3]


def test_folder_and_corner_from_the_environment(tmp_path, capsys, monkeypatch):
    folder = run_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    status, out = run(capsys, echo, ["--predict", str(PREDICTION)])
    assert status == 0 and out.out.startswith("corner = ff\nlog: text of run.log\n")


def test_missing_run_folder_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status, out = run(capsys, echo, ["--corner", "tt", "--predict", str(PREDICTION)])
    assert status == 1 and out.out == ""
    assert out.err == "trial post: error: no run folder: set SIGNOFF_DIR or give --dir\n"


def test_missing_corner_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    folder = run_folder(tmp_path)
    status, out = run(capsys, echo, ["--dir", str(folder), "--predict", str(PREDICTION)])
    assert status == 1 and out.out == "" and "no corner" in out.err


@pytest.mark.parametrize("missing", FILES)
def test_missing_file_fails_naming_it(tmp_path, capsys, missing):
    folder = run_folder(tmp_path, [name for name in FILES if name != missing])
    status, out = run(capsys, echo, ["--dir", str(folder), "--corner", "tt", "--predict", str(PREDICTION)])
    assert status == 1 and out.out == ""
    assert f"{folder / missing}: can't be read" in out.err


def test_unreadable_file_fails(tmp_path, capsys):
    folder = run_folder(tmp_path, ["run.sp"])
    (folder / "run.log").mkdir()
    status, out = run(capsys, echo, ["--dir", str(folder), "--corner", "tt", "--predict", str(PREDICTION)])
    assert status == 1 and out.out == "" and "run.log: can't be read" in out.err


def test_missing_prediction_file_fails(tmp_path, capsys):
    folder = run_folder(tmp_path)
    status, out = run(capsys, echo, ["--dir", str(folder), "--corner", "tt", "--predict", str(tmp_path / "no.toml")])
    assert status == 1 and out.out == "" and "no prediction file" in out.err


@pytest.mark.parametrize("error", [runner.PostError("garbled sample"), values.ParseError("garbled sample"),
                                   predict.PredictionError("garbled sample"), benches.DeckError("garbled sample")])
def test_judge_error_gives_exit_1_and_no_figures(tmp_path, capsys, error):
    def judge(run_log, deck_text, data, corner):
        raise error

    folder = run_folder(tmp_path)
    status, out = run(capsys, judge, ["--dir", str(folder), "--corner", "tt", "--predict", str(PREDICTION)])
    assert status == 1 and out.out == ""
    assert out.err == "trial post: error: garbled sample\n"


def test_other_exceptions_are_not_caught(tmp_path, capsys):
    def judge(run_log, deck_text, data, corner):
        raise ZeroDivisionError("a bug of the judge")

    folder = run_folder(tmp_path)
    with pytest.raises(ZeroDivisionError):
        run(capsys, judge, ["--dir", str(folder), "--corner", "tt", "--predict", str(PREDICTION)])
    assert capsys.readouterr().out == ""


def test_default_files_and_program(tmp_path, capsys):
    folder = run_folder(tmp_path, runner.RUN_FILES)
    status = runner.main("trial", "A trial post script.", lambda *texts: [f"texts = {len(texts) - 2}"],
                         argv=["--dir", str(folder), "--corner", "tt", "--predict", str(PREDICTION)])
    assert status == 0 and capsys.readouterr().out == "texts = 3\n"
    with pytest.raises(SystemExit):
        runner.main("trial", "A trial post script.", echo, argv=["--help"])
    assert "python3 -m klamdacsizer.post.trial" in capsys.readouterr().out


def test_one_post_error_for_every_script():
    assert ota_gain.PostError is runner.PostError
