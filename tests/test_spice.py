import subprocess
import sys

import pytest

from klamdacsizer import benches, spice


def test_continuations_are_joined_to_their_line():
    text = "r1 a b\n+ 1k\n+ tc1=0\nc1 b 0 1p\n"
    assert spice.logical_lines(text) == [(1, "r1 a b  1k  tc1=0"), (4, "c1 b 0 1p")]


def test_comments_and_blank_lines_are_dropped():
    text = "* title\n\nv1 a 0 1 ; trailing\n   * indented\nr1 a 0 1k $ inline\n"
    assert spice.logical_lines(text) == [(3, "v1 a 0 1"), (5, "r1 a 0 1k")]


def test_continuation_joins_the_line_above_past_a_comment():
    assert spice.logical_lines(".param a=1\n* note\n\n+ b=2\n") == [(1, ".param a=1  b=2")]


def test_dollar_without_spaces_is_kept():
    assert spice.logical_lines("v1 a$b 0 1\n") == [(1, "v1 a$b 0 1")]


def test_empty_text_has_no_lines():
    assert spice.logical_lines("") == []
    assert spice.logical_lines("* only a comment\n\n") == []


def test_leading_continuation_fails_with_its_source_and_line():
    with pytest.raises(spice.SpiceError, match=r"^cells\.spice:2: a continuation line with no line before it$"):
        spice.logical_lines("* title\n+ 1k\n", "cells.spice")


def test_errors_of_the_callers():
    assert issubclass(spice.SpiceError, ValueError)
    with pytest.raises(benches.DeckError, match="the deck:1: a continuation"):
        benches.deck_parameters("+ cload=635.8f\n")


def test_kit_reader_does_not_load_the_benches():
    code = "import sys, klamdacsizer.kit; print('klamdacsizer.benches' in sys.modules)"
    found = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True)
    assert found.stdout.strip() == "False"
