import re
from pathlib import Path

import pytest

from klamdacsizer import kit
from klamdacsizer.sizing import array, ladder

CASES = Path(__file__).parent / "cases" / "kit"
CONTINUED_FIRST = CASES / "continued_first"


def test_continuations_are_joined_and_comments_dropped():
    lines = kit.read_lines(CASES / "joined.spice")
    assert [(number, " ".join(text.split())) for number, text in lines] == [
        (2, ".param sw_first = 1.0 sw_second = 2.0 sw_third = 3.0"), (7, ".param sw_fourth = 4.0")]


def test_relative_path_is_found_under_the_root():
    assert kit.read_lines("joined.spice", root=CASES) == kit.read_lines(CASES / "joined.spice")


def test_relative_path_is_found_under_pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(CASES))
    assert kit.read_lines("joined.spice") == kit.read_lines(CASES / "joined.spice")


def test_relative_path_without_a_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.read_lines("joined.spice")


def test_relative_pdk_root_is_made_absolute(monkeypatch):
    monkeypatch.chdir(CASES.parent)
    monkeypatch.setenv("PDK_ROOT", "kit")
    assert kit.pdk_root() == CASES
    assert kit.pdk_root("kit") == CASES


def test_missing_kit_file_fails_with_its_path(tmp_path):
    path = tmp_path / "sky130A" / "models.spice"
    with pytest.raises(kit.KitError, match=re.escape(f"{path}: can't be read")):
        kit.read_lines(path)
    with pytest.raises(kit.KitError, match=re.escape(f"{tmp_path / ladder.LIBRARY}: can't be read")):
        ladder.kit_parameters("tt", ladder.KIT_NAMES, root=tmp_path)


def test_leading_continuation_fails():
    path = CONTINUED_FIRST / "sky130A" / "libs.tech" / "combined" / "parameters.spice"
    with pytest.raises(kit.KitError, match=re.escape(f"{path}:2: a continuation line with no line before it")):
        kit.read_lines(path)


def test_leading_continuation_fails_in_the_ladder_kit():
    with pytest.raises(kit.KitError, match=r"combined/parameters.spice:2: a continuation line"):
        ladder.kit_parameters("tt", ladder.KIT_NAMES, root=CONTINUED_FIRST)


def test_leading_continuation_fails_in_the_capacitor_kit():
    with pytest.raises(kit.KitError, match=r"ngspice/parameters.spice:2: a continuation line"):
        array.capacitor_model("tt", CONTINUED_FIRST)


def test_one_kit_error():
    assert array.KitError is kit.KitError and ladder.KitError is kit.KitError
