import argparse
import os
import sys
from pathlib import Path

from .. import benches, predict
from ..sim import values

# log, netlist and deck of a run
RUN_FILES = ("run.log", "cells.spice", "run.sp")


class PostError(ValueError):
    """An input of the post script that is missing or can't be read."""


ERRORS = (PostError, values.ParseError, predict.PredictionError, benches.DeckError)


def read_run(folder, files):
    """The texts of the run folder's files, in the order of files; a file that can't be read fails with its path."""
    folder = Path(folder)
    texts = []
    for name in files:
        try:
            texts.append((folder / name).read_text())
        except OSError as error:
            raise PostError(f"{folder / name}: can't be read: {error.strerror or error}") from None
    return texts


def main(bench, description, judge, files=RUN_FILES, argv=None, program=None):
    """The command line of a post script. judge gets the texts of files in their order, the prediction data and
    the corner, and returns the lines to print. Exit code 0 with the lines on stdout, or 1 with one error line on
    stderr and nothing on stdout."""
    parser = argparse.ArgumentParser(prog=program or f"python3 -m klamdacsizer.post.{bench}", description=description)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="corner of the prediction (default $SIGNOFF_CORNER)")
    parser.add_argument("--predict", default=str(predict.PREDICTION_FILE), help="prediction file")
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise PostError("no run folder: set SIGNOFF_DIR or give --dir")
        if not args.corner:
            raise PostError("no corner: set SIGNOFF_CORNER or give --corner")
        texts = read_run(args.dir, files)
        lines = judge(*texts, predict.read(args.predict), args.corner)
    except ERRORS as error:
        print(f"{bench} post: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
