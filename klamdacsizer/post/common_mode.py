import math
import sys

from .. import benches, predict, spice
from ..sim import values
from . import ota_gain, runner

BENCH = "common_mode"
PHASES = ("p1", "p2")
# A void run prints every figure of the post as failed.
FIGURES = ("cm_error_mv", "cm_error_p1_mv", "cm_change_mv", "cm_change_p1_mv")
VCM_LIMIT_V = ota_gain.VCM_LIMIT_V
# Half the 0.1 mV to which the settings study holds the figure.
SETTLED_LIMIT_MV = 0.05
RUN_FILES = ("run.log", "run.sp")


class PostError(runner.PostError):
    """An input of the post script that is missing or can't be read."""


def condition(data, name):
    conditions = predict.conditions(data, BENCH)
    if name not in conditions:
        raise PostError(f"[{BENCH}.conditions] has no {name}")
    return conditions[name]


def periods(data):
    """The whole conversion periods that the deck runs; two at least, so that the last two can be compared."""
    conditions = {name: condition(data, name) for name in ("stop_us", "period_us")}
    if not conditions["period_us"] > 0:
        raise PostError(f"[{BENCH}.conditions] period_us = {conditions['period_us']:g} is not a period")
    count = conditions["stop_us"] / conditions["period_us"]
    if not math.isclose(count, round(count), rel_tol=0, abs_tol=1e-9) or round(count) < 2:
        raise PostError(f"[{BENCH}.conditions] stop_us = {conditions['stop_us']:g} is not two or more whole periods "
                        f"of {conditions['period_us']:g} us")
    return round(count)


def deck_reltol(text):
    """The reltol of the deck's .options lines, which must set it once."""
    try:
        lines = spice.logical_lines(text)
    except spice.SpiceError as error:
        raise benches.DeckError(str(error)) from None
    found = []
    for _, line in lines:
        words = line.split()
        if words[0].lower() not in (".option", ".options"):
            continue
        for word in words[1:]:
            name, _, value = word.partition("=")
            if name.lower() == "reltol":
                try:
                    found.append(benches.spice_number(value))
                except ValueError:
                    raise benches.DeckError(f"the deck that was run: reltol={value} is not a number") from None
    if len(found) != 1:
        raise benches.DeckError(f"the deck that was run sets reltol {len(found)} times, not once")
    return found[0]


def check_reltol(text, data):
    want = data.get(BENCH, {}).get("reltol")
    if isinstance(want, bool) or not isinstance(want, (int, float)) or not want > 0:
        raise predict.PredictionError(f"the prediction file: [{BENCH}] reltol = {want!r} is not a positive number")
    got = deck_reltol(text)
    if abs(got - want) > benches.REL_TOL * want:
        raise benches.DeckError(f"the deck that was run: reltol={got:g} is not the prediction file's {want:g}")


def judge(run_log, deck_text, data, corner):
    """The lines the post script prints, for one run of the deck deck_text."""
    benches.check(deck_text, data, BENCH, "the deck that was run")
    check_reltol(deck_text, data)
    vcm = condition(data, "vcm_v")
    count = periods(data)
    names = [f"vocm_{phase}_{n}_v" for n in range(count) for phase in PHASES]
    found = values.read(run_log, names, "run.log")
    error = {phase: [(found[f"vocm_{phase}_{n}_v"] - vcm) * 1e3 for n in range(count)] for phase in PHASES}
    change = {phase: error[phase][-1] - error[phase][-2] for phase in PHASES}
    ends = {"p1": "p1 (1 ns before p1e falls)", "p2": "p2 (1 ns before p2 falls)"}

    reasons = []
    for phase in PHASES:
        if not abs(error[phase][-1]) <= VCM_LIMIT_V * 1e3:
            reasons.append(f"{BENCH}: run void: the output common mode at the end of {ends[phase]} in the last "
                           f"period is {error[phase][-1]:+.2f} mV from VCM {vcm:.4f} V (limit "
                           f"{VCM_LIMIT_V * 1e3:.0f} mV)")
        if not abs(change[phase]) <= SETTLED_LIMIT_MV:
            reasons.append(f"{BENCH}: run void: the output common mode at the end of {ends[phase]} moved by "
                           f"{change[phase]:+.4f} mV between the last two of {count} periods, so it has not settled "
                           f"(limit {SETTLED_LIMIT_MV:g} mV)")
    if reasons:
        return [f"{name} = failed" for name in FIGURES] + reasons
    printed = {"cm_error_mv": error["p2"][-1], "cm_error_p1_mv": error["p1"][-1]}
    kinds = predict.compared(data, BENCH)
    if unknown := [name for name in kinds if name not in printed]:
        raise PostError(f"[{BENCH}.compared] names {', '.join(unknown)}, which the post script does not measure")
    measured = {name: printed[name] for name in kinds}
    predicted = predict.figures(data, BENCH, corner, list(measured))
    errors = predict.bench_errors(measured, data, BENCH, corner)
    return [f"cm_error_mv = {error['p2'][-1]:.6g}",
            f"cm_error_p1_mv = {error['p1'][-1]:.6g}",
            f"cm_change_mv = {change['p2']:.6g}",
            f"cm_change_p1_mv = {change['p1']:.6g}",
            *(f"{BENCH}: output common mode less VCM at the end of {ends[phase]}, periods 1 to {count}: "
              + ", ".join(f"{value:+.3f}" for value in error[phase]) + " mV" for phase in PHASES),
            *(f"{BENCH}: {name} at {corner}: {measured[name]:+.3f} mV measured, {predicted[name]:+.3f} mV "
              f"predicted, error {errors[name]:.1f} %" for name in measured)]


def main(argv=None):
    return runner.main(BENCH, "The settled output common mode of the clocked stage at the end of p2 and of p1.",
                       judge, RUN_FILES, argv, program="python3 -m klamdacsizer.post.common_mode")


if __name__ == "__main__":
    sys.exit(main())
