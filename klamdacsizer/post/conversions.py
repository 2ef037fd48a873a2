import argparse
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

from .. import benches, predict
from ..sim import values
from .runner import ERRORS, PostError, read_run

BENCH = "conversions"
# A void run prints every figure of the post as failed and writes no table.
FIGURES = ("worst_error_mv", "code_span_mv", "reference_span_mv")
RUN_FILES = ("run.log", "run.sp")
TABLE_FILE = "conversions.toml"
START_LIMIT_V = 0.010       # output common mode at the second conversion from the run's start
VCM_LIMIT_V = 0.050
SEQUENCE = ("conversions", "vid_v", "code", "residue_v")


@dataclasses.dataclass(frozen=True)
class Conversion:
    name: str
    code: int
    residue_v: float


@dataclasses.dataclass(frozen=True)
class Sequence:
    reference_code: int
    conversions: tuple      # Conversion, in the order of the run
    codes: tuple            # the codes converted after the reference, in order


def _code(value):
    return not isinstance(value, bool) and isinstance(value, int) and 0 <= value <= 15


def sequence(data, source="the prediction file"):
    """The conversions of [conversions]: a lead conversion of the reference code, then code{k} and reference{k}
    for each code k, the first converting k after the reference and the second the reference after k."""
    table = data.get(BENCH)
    if not isinstance(table, dict):
        raise PostError(f"{source}: no [{BENCH}] table")
    reference = table.get("reference_code")
    if not _code(reference):
        raise PostError(f"{source} [{BENCH}]: reference_code = {reference!r} is not a code of 0 .. 15")
    lists = {}
    for key in SEQUENCE:
        value = table.get(key)
        if not isinstance(value, list) or not value:
            raise PostError(f"{source} [{BENCH}]: {key} must be a non-empty list, not {value!r}")
        lists[key] = value
    count = len(lists["conversions"])
    if any(len(value) != count for value in lists.values()):
        raise PostError(f"{source} [{BENCH}]: the lists {', '.join(SEQUENCE)} are not all {count} long")
    found = []
    for name, code, residue in zip(lists["conversions"], lists["code"], lists["residue_v"]):
        if not _code(code) or isinstance(residue, bool) or not isinstance(residue, (int, float)) or not math.isfinite(
                residue):
            raise PostError(f"{source} [{BENCH}]: conversion {name!r} has code {code!r} and residue {residue!r}")
        found.append(Conversion(name, code, float(residue)))
    names = [c.name for c in found]
    codes = [int(n[4:]) for n in names[1::2] if re.fullmatch(r"code\d+", str(n))]
    expected = ["lead"] + [name for k in codes for name in (f"code{k}", f"reference{k}")]
    if names != expected or len(set(codes)) != len(codes) or count < 3:
        raise PostError(f"{source} [{BENCH}]: conversions must be lead, then code<k>, reference<k> for each code k "
                        f"once, not {names!r}")
    for c in found:
        want = int(c.name[4:]) if c.name.startswith("code") else reference
        if c.code != want:
            raise PostError(f"{source} [{BENCH}]: conversion {c.name} has code {c.code}, not {want}")
    return Sequence(reference, tuple(found), tuple(codes))


def check_order(run_log, planned, source="run.log"):
    """The run's own list of its conversions, echoed before the transient, must be the prediction file's."""
    lines = [line.split(":", 1)[1].split() for line in run_log.splitlines()
             if line.strip().startswith(f"{BENCH}: conversions")]
    if len(lines) != 1:
        raise PostError(f"{source}: expected one line '{BENCH}: conversions ...', found {len(lines)}")
    ran = lines[0][1:]
    wanted = [c.name for c in planned.conversions]
    if ran != wanted:
        raise PostError(f"{source}: the run converted {' '.join(ran)[:200]}, not the prediction file's sequence")


def extreme(figures, key=abs):
    """(name, value) of the figure with the largest key; on a tie the first in order. An empty set is an error."""
    if not figures:
        raise PostError("no figure to pick the extreme of")
    best = None
    for name, value in figures.items():
        if best is None or key(value) > key(best[1]):
            best = (name, value)
    return best


def span(figures):
    """The largest figure less the least; an empty set is an error."""
    if not figures:
        raise PostError("no figure to take the span of")
    return max(figures.values()) - min(figures.values())


def checks(measured, planned, vcm):
    """The reasons the run is void: a wrong code, or the output common mode."""
    reasons = []
    for c in planned.conversions:
        code = measured[f"{c.name}_code"]
        if abs(code - round(code)) > 1e-6 or not 0 <= round(code) <= 15:
            raise PostError(f"run.log: {c.name}_code = {code!r} is not a code")
        if round(code) != c.code:
            reasons.append(f"{BENCH}: run void: conversion {c.name} decided code {round(code)}, not {c.code}")
        vocm = measured[f"{c.name}_vocm_v"]
        if abs(vocm - vcm) > VCM_LIMIT_V:
            reasons.append(f"{BENCH}: run void: output common mode {vocm:.4f} V at the end of conversion {c.name} "
                           f"is {(vocm - vcm) * 1e3:+.1f} mV from VCM {vcm:.4f} V (limit {VCM_LIMIT_V * 1e3:.0f} mV)")
    start, first = measured["vocm_start_v"], measured["vocm_first_v"]
    if abs(first - start) > START_LIMIT_V:
        reasons.append(f"{BENCH}: run void: output common mode {first:.4f} V at the second conversion is "
                       f"{(first - start) * 1e3:+.1f} mV from the {start:.4f} V the run started from (limit "
                       f"{START_LIMIT_V * 1e3:.0f} mV)")
    return reasons


def table_text(after_reference, reference_after, reference, corner):
    """The TOML that the behavioural model reads: code -> residue error in V, of each code after the reference
    and of the reference after each code."""
    lines = [f"# Normal-mode residue errors of the {BENCH} bench at {corner}, in V, against 8.5 Vid - (k - 7.5) Vref.",
             f'corner = "{corner}"', f"reference_code = {reference}", "", "[after_reference]"]
    lines += [f"{k} = {value:.9g}" for k, value in after_reference.items()]
    lines += ["", "[reference_after]"]
    lines += [f"{k} = {value:.9g}" for k, value in reference_after.items()]
    return "\n".join(lines) + "\n"


def judge(run_log, deck_text, data, corner):
    """(lines to print, table text or None when the run is void) of one run of the deck deck_text."""
    benches.check(deck_text, data, BENCH, "the deck that was run")
    conditions = predict.conditions(data, BENCH)
    found = sequence(data)
    check_order(run_log, found)
    wanted = ["vocm_start_v", "vocm_first_v"]
    for c in found.conversions:
        wanted += [f"{c.name}_code", f"{c.name}_residue_v", f"{c.name}_vocm_v"]
    measured = values.read(run_log, wanted, "run.log")
    reasons = checks(measured, found, conditions["vcm_v"])
    if reasons:
        return [f"{name} = failed" for name in FIGURES] + reasons, None
    error = {c.name: measured[f"{c.name}_residue_v"] - c.residue_v for c in found.conversions}
    after_reference = {k: error[f"code{k}"] for k in found.codes}
    reference_after = {k: error[f"reference{k}"] for k in found.codes}
    lines = []
    for k in found.codes:
        lines += [f"code{k}_error_mv = {after_reference[k] * 1e3:.6g}",
                  f"reference{k}_error_mv = {reference_after[k] * 1e3:.6g}"]
    every = {f"code{k}": after_reference[k] for k in found.codes}
    every.update({f"reference{k}": reference_after[k] for k in found.codes})
    name, worst = extreme(every)
    lines += [f"worst_error_mv = {abs(worst) * 1e3:.6g}",
              f"code_span_mv = {span(after_reference) * 1e3:.6g}",
              f"reference_span_mv = {span(reference_after) * 1e3:.6g}",
              f"{BENCH}: worst error {worst * 1e3:+.4f} mV ({name}); each code after {found.reference_code} spans "
              f"{span(after_reference) * 1e3:.4f} mV, code {found.reference_code} after each code "
              f"{span(reference_after) * 1e3:.4f} mV"]
    return lines, table_text(after_reference, reference_after, found.reference_code, corner)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m klamdacsizer.post.{BENCH}",
                                     description="Codes and residue errors of a conversions run; writes the errors "
                                                 f"as {TABLE_FILE} in the run folder.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"),
                        help="corner of the run (default $SIGNOFF_CORNER)")
    parser.add_argument("--predict", default=str(predict.PREDICTION_FILE), help="prediction file")
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise PostError("no run folder: set SIGNOFF_DIR or give --dir")
        if not args.corner:
            raise PostError("no corner: set SIGNOFF_CORNER or give --corner")
        table = Path(args.dir) / TABLE_FILE
        # A table of an earlier run in the same folder must not outlive a void or failed one.
        table.unlink(missing_ok=True)
        lines, text = judge(*read_run(args.dir, RUN_FILES), predict.read(args.predict), args.corner)
        if text is not None:
            try:
                table.write_text(text)
            except OSError as error:
                raise PostError(f"{table}: can't be written: {error.strerror or error}") from None
    except ERRORS as error:
        print(f"{BENCH} post: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
