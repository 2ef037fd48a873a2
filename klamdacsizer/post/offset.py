import sys

from .. import benches, predict
from ..offset import BENCH, THRESHOLDS
from ..sim import values
from . import runner

RUN_FILES = ("run.log", "run.sp")
# A void run prints every figure of the post as failed.
FIGURES = tuple(f"k{k}_{kind}" for kind in ("mv", "over_pred", "shift_mv") for k in THRESHOLDS)


class PostError(runner.PostError):
    """An input of the post script that is missing or can't be read."""


def bisection(data):
    """(window in mV, steps) of the bench's bisection in the prediction data."""
    window = predict.conditions(data, BENCH)["window_mv"]
    steps = data.get(BENCH, {}).get("bisection_steps")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise PostError(f"the prediction file's [{BENCH}] bisection_steps = {steps!r} is not a whole number of at "
                        f"least 1")
    if not window > 0:
        raise PostError(f"the prediction file's [{BENCH}.conditions] window_mv = {window!r} is not positive")
    return window, steps


def at_edge(offset_mv, window_mv, steps):
    """True when the bisection ended in the outermost cell of its window, where an offset outside the window ends
    as well."""
    cell = 2 * window_mv / 2 ** steps
    return abs(offset_mv) > window_mv - cell


def judge(run_log, deck_text, data, corner):
    """The lines the post script prints, for one run of the deck deck_text."""
    benches.check(deck_text, data, BENCH, "the deck that was run")
    window, steps = bisection(data)
    found = values.read(run_log, ["bisection_steps"] + [f"raw_k{k}_mv" for k in THRESHOLDS], "run.log")
    if found["bisection_steps"] != steps:
        raise PostError(f"run.log: bisection_steps = {found['bisection_steps']:g}, the prediction file's is {steps}")
    names = [f"k{k}_{kind}_mv" for k in THRESHOLDS for kind in ("sigma", "shift")]
    predicted = predict.figures(data, BENCH, corner, names)
    reasons = []
    for k in THRESHOLDS:
        raw = found[f"raw_k{k}_mv"]
        if at_edge(raw, window, steps):
            reasons.append(f"{BENCH}: run void: the bisection of threshold {k} ended at {raw:+.4f} mV, the edge of "
                           f"its +-{window:g} mV window")
        if not predicted[f"k{k}_sigma_mv"] > 0:
            raise PostError(f"the prediction file's [{BENCH}.{corner}] k{k}_sigma_mv is not positive")
    if reasons:
        return [f"{name} = failed" for name in FIGURES] + reasons
    lines = []
    for k in THRESHOLDS:
        shift = predicted[f"k{k}_shift_mv"]
        offset = found[f"raw_k{k}_mv"] + shift
        lines += [f"k{k}_mv = {offset:.6g}", f"k{k}_over_pred = {offset / predicted[f'k{k}_sigma_mv']:.6g}",
                  f"k{k}_shift_mv = {shift:.6g}"]
    parts = ", ".join(f"k{k} {predicted[f'k{k}_sigma_mv']:.4g} mV" for k in THRESHOLDS)
    lines.append(f"{BENCH}: raw offsets on ideal taps plus the loaded-ladder shift at {corner}; predicted sigma {parts}")
    return lines


def main(argv=None):
    return runner.main(BENCH, "Offsets at thresholds 1, 8 and 15 with the loaded-ladder shift, over the predicted "
                              "sigma.", judge, RUN_FILES, argv)


if __name__ == "__main__":
    sys.exit(main())
