import dataclasses
import math
import sys

from .. import benches, predict
from ..sim import values
from . import runner
from .runner import PostError

BENCH = "settling"
# A void run prints every figure of the bench, deck and post as failed.
FIGURES = ("error_pct_fs", "settling_time_us", "tau_us", "pred_err_pct")
# pred_err_pct is the largest error of these two. The error at the end of phi2 is exponential in tau, so it is
# compared on a line of its own and does not set pred_err_pct.
PRED_FIGURES = ("settling_time_us", "tau_us")
RUN_FILES = ("run.log", "run.sp")
RESIDUE_LIMIT_VREF = 0.05   # settled residue from 8.5 Vid - (k - 7.5) Vref
START_LIMIT_V = 0.010       # output common mode at the first measured conversion from the run's start
VCM_LIMIT_V = 0.050
FULL_SCALE_VREFS = 2.0
MIN_FIT_SAMPLES = 8
SEQUENCE = ("conversions", "vid_v", "code", "comparator_code", "cal", "measured", "residue_v")


@dataclasses.dataclass(frozen=True)
class Conversion:
    name: str
    comparator_code: int
    measured: bool
    residue_v: float


@dataclasses.dataclass(frozen=True)
class Tail:
    """The settling of one measured conversion, read from its error samples."""

    tau_s: float
    settling_time_s: float
    fit_samples: int
    fit_from_v: float
    fit_to_v: float


def sequence(data, source="the prediction file"):
    """The conversions of [settling], one entry a conversion in each of its lists."""
    table = data.get(BENCH)
    if not isinstance(table, dict):
        raise PostError(f"{source}: no [{BENCH}] table")
    lists = {}
    for key in SEQUENCE:
        value = table.get(key)
        if not isinstance(value, list) or not value:
            raise PostError(f"{source} [{BENCH}]: {key} must be a non-empty list, not {value!r}")
        lists[key] = value
    count = len(lists["conversions"])
    if any(len(value) != count for value in lists.values()):
        raise PostError(f"{source} [{BENCH}]: the lists {', '.join(SEQUENCE)} are not all {count} long")
    names = lists["conversions"]
    if len(set(names)) != count or not all(isinstance(n, str) and n.isidentifier() for n in names):
        raise PostError(f"{source} [{BENCH}]: conversions must be distinct names, not {names!r}")
    found = []
    for n, name in enumerate(names):
        code, measured, residue = lists["comparator_code"][n], lists["measured"][n], lists["residue_v"][n]
        if isinstance(code, bool) or not isinstance(code, int) or measured not in (0, 1) or isinstance(
                residue, bool) or not isinstance(residue, (int, float)) or not math.isfinite(residue):
            raise PostError(f"{source} [{BENCH}]: conversion {name} has code {code!r}, measured {measured!r} and "
                            f"residue {residue!r}")
        found.append(Conversion(name, code, bool(measured), float(residue)))
    if not any(c.measured for c in found):
        raise PostError(f"{source} [{BENCH}]: no conversion is measured")
    return found


def _number(table, key, source):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PostError(f"{source}: {key} must be a positive number, not {value!r}")
    return float(value)


def read_samples(text, names, source="run.log"):
    """{name: [(time after p2 rises, error)]} of each measured conversion's block of 'sample T E' lines. Every
    line inside a block must be read, and the times must rise."""
    lines = text.splitlines()
    found = {}
    for name in names:
        begin, end = f"{BENCH}: samples {name} begin", f"{BENCH}: samples {name} end"
        starts = [n for n, line in enumerate(lines) if line.strip() == begin]
        ends = [n for n, line in enumerate(lines) if line.strip() == end]
        if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
            raise PostError(f"{source}: expected one block of samples of {name} between '{begin}' and '{end}'; "
                            f"found {len(starts)} begin and {len(ends)} end lines")
        points = []
        for number in range(starts[0] + 1, ends[0]):
            words = lines[number].split()
            if not words:
                continue
            where = f"{source}:{number + 1}"
            if len(words) != 3 or words[0] != "sample":
                raise PostError(f"{where}: not a sample line: {lines[number].strip()[:120]!r}")
            try:
                time, error = float(words[1]), float(words[2])
            except ValueError:
                raise PostError(f"{where}: a sample that is not two numbers: {lines[number].strip()[:120]!r}") from None
            if not (math.isfinite(time) and math.isfinite(error)):
                raise PostError(f"{where}: a sample that is not finite: {lines[number].strip()[:120]!r}")
            if points and time <= points[-1][0]:
                raise PostError(f"{where}: the sample times of {name} do not rise")
            points.append((time, error))
        if len(points) < MIN_FIT_SAMPLES:
            raise PostError(f"{source}: {len(points)} samples of {name}, fewer than {MIN_FIT_SAMPLES}")
        found[name] = points
    return found


def fit_tau(points, high_v, low_v, name="the conversion"):
    """(tau, count, first, last) of the least-squares fit of ln|e| against time over the tail: the samples after the
    last one at or above high_v, up to the last one at or above low_v. The tail must keep one sign."""
    last_high = max((n for n, (_, e) in enumerate(points) if abs(e) >= high_v), default=-1)
    last_low = max((n for n, (_, e) in enumerate(points) if abs(e) >= low_v), default=-1)
    tail = points[last_high + 1:last_low + 1]
    if len(tail) < MIN_FIT_SAMPLES:
        raise PostError(f"{name}: {len(tail)} samples between {high_v * 1e3:.4g} and {low_v * 1e3:.4g} mV, fewer "
                        f"than the {MIN_FIT_SAMPLES} that the fit of tau needs")
    if any(e == 0 for _, e in tail) or len({math.copysign(1.0, e) for _, e in tail}) != 1:
        raise PostError(f"{name}: the error changes sign between {high_v * 1e3:.4g} and {low_v * 1e3:.4g} mV, so "
                        f"the tail is not one exponential")
    times = [t for t, _ in tail]
    logs = [math.log(abs(e)) for _, e in tail]
    mean_t, mean_y = sum(times) / len(times), sum(logs) / len(logs)
    slope = (sum((t - mean_t) * (y - mean_y) for t, y in zip(times, logs))
             / sum((t - mean_t) ** 2 for t in times))
    if not slope < 0:
        raise PostError(f"{name}: the error does not fall over its tail (slope {slope:.4g} /s)")
    return -1 / slope, len(tail), abs(tail[0][1]), abs(tail[-1][1])


def settling_time(points, limit_v, tau_s):
    """The time after which the error stays below limit_v: between the last sample at or above it and the next, in
    the logarithm of the error where both have one sign. An error still above it at the last sample is carried on
    by tau."""
    above = max((n for n, (_, e) in enumerate(points) if abs(e) >= limit_v), default=-1)
    if above < 0:
        return points[0][0]
    t0, e0 = points[above]
    if above == len(points) - 1:
        return t0 + tau_s * math.log(abs(e0) / limit_v)
    t1, e1 = points[above + 1]
    if e1 != 0 and math.copysign(1.0, e0) == math.copysign(1.0, e1):
        share = math.log(abs(e0) / limit_v) / math.log(abs(e0) / abs(e1))
    else:
        share = (abs(e0) - limit_v) / (abs(e0) + abs(e1))
    return t0 + (t1 - t0) * share


def tail(points, limit_v, high_v, low_v, name="the conversion"):
    tau, count, first, last = fit_tau(points, high_v, low_v, name)
    return Tail(tau, settling_time(points, limit_v, tau), count, first, last)


def worst(figures):
    """(name, value) of the largest value; on a tie the first in order. An empty set is an error."""
    if not figures:
        raise PostError("no figure to pick the worst of")
    best = None
    for name, value in figures.items():
        if best is None or value > best[1]:
            best = (name, value)
    return best


def checks(measured, conversions, vref, vcm):
    """The reasons the run is void: a wrong code, a settled residue off its expected value or the common mode."""
    reasons = []
    for c in conversions:
        code = measured[f"{c.name}_code"]
        if abs(code - round(code)) > 1e-6 or not 0 <= round(code) <= 15:
            raise PostError(f"run.log: {c.name}_code = {code!r} is not a code")
        if round(code) != c.comparator_code:
            reasons.append(f"{BENCH}: run void: conversion {c.name} decided code {round(code)}, not "
                           f"{c.comparator_code}")
        settled = measured[f"{c.name}_settled_v"]
        if abs(settled - c.residue_v) > RESIDUE_LIMIT_VREF * vref:
            reasons.append(f"{BENCH}: run void: conversion {c.name} settled at {settled:.4f} V, "
                           f"{(settled - c.residue_v) * 1e3:+.1f} mV from its residue {c.residue_v:.4f} V (limit "
                           f"{RESIDUE_LIMIT_VREF * vref * 1e3:.0f} mV, {RESIDUE_LIMIT_VREF * 100:g} % of Vref)")
        vocm = measured[f"{c.name}_vocm_v"]
        if abs(vocm - vcm) > VCM_LIMIT_V:
            reasons.append(f"{BENCH}: run void: output common mode {vocm:.4f} V at the end of conversion {c.name} "
                           f"is {(vocm - vcm) * 1e3:+.1f} mV from VCM {vcm:.4f} V (limit {VCM_LIMIT_V * 1e3:.0f} mV)")
    start, first = measured["vocm_start_v"], measured["vocm_first_v"]
    if abs(first - start) > START_LIMIT_V:
        reasons.append(f"{BENCH}: run void: output common mode {first:.4f} V at the first measured conversion is "
                       f"{(first - start) * 1e3:+.1f} mV from the {start:.4f} V the run started from (limit "
                       f"{START_LIMIT_V * 1e3:.0f} mV)")
    return reasons


def judge(run_log, deck_text, data, corner):
    """The lines the post script prints, for one run of the deck deck_text."""
    benches.check(deck_text, data, BENCH, "the deck that was run")
    conditions = predict.conditions(data, BENCH)
    vref, vcm = conditions["vrefp_v"] - conditions["vrefn_v"], conditions["vcm_v"]
    conversions = sequence(data)
    table = data[BENCH]
    accuracy = data.get("spec", {}).get("accuracy") if isinstance(data.get("spec"), dict) else None
    limit_pct = _number(accuracy, "settling_error_pct_fs", "the prediction file [spec.accuracy]")
    full_scale = FULL_SCALE_VREFS * vref
    high = _number(table, "fit_high_pct_fs", f"the prediction file [{BENCH}]") / 100 * full_scale
    low = _number(table, "fit_low_pct_fs", f"the prediction file [{BENCH}]") / 100 * full_scale
    if not low < high:
        raise PostError(f"the prediction file [{BENCH}]: fit_low_pct_fs is not below fit_high_pct_fs")
    wanted = ["vocm_start_v", "vocm_first_v"]
    for c in conversions:
        wanted += [f"{c.name}_code", f"{c.name}_settled_v", f"{c.name}_vocm_v"]
        if c.measured:
            wanted.append(f"{c.name}_error_pct_fs")
    measured = values.read(run_log, wanted, "run.log")
    reasons = checks(measured, conversions, vref, vcm)
    if reasons:
        return [f"{name} = failed" for name in FIGURES] + reasons
    names = [c.name for c in conversions if c.measured]
    samples = read_samples(run_log, names)
    tails = {name: tail(samples[name], limit_pct / 100 * full_scale, high, low, f"run.log: {name}") for name in names}
    worst_error = worst({name: measured[f"{name}_error_pct_fs"] for name in names})
    worst_time = worst({name: t.settling_time_s for name, t in tails.items()})
    worst_tau = worst({name: t.tau_s for name, t in tails.items()})
    figures = {"settling_time_us": worst_time[1] * 1e6, "tau_us": worst_tau[1] * 1e6,
               "error_pct_fs": worst_error[1]}
    errors = predict.bench_errors(figures, data, BENCH, corner)
    if missing := [name for name in (*PRED_FIGURES, "error_pct_fs") if name not in errors]:
        raise PostError(f"the prediction file [{BENCH}.compared] does not name {', '.join(missing)}")
    predicted = predict.figures(data, BENCH, corner, ["error_pct_fs"] + [
        f"{name}_{figure}" for name in names for figure in ("start_v", "error_pct_fs")])
    lines = [f"settling_time_us = {figures['settling_time_us']:.6g}", f"tau_us = {figures['tau_us']:.6g}"]
    for name, t in tails.items():
        start = samples[name][0][1] + measured[f"{name}_settled_v"]
        lines.append(f"{BENCH}: {name}: output {start:.4f} V when p2 rises ({predicted[f'{name}_start_v']:.4f} V "
                     f"predicted), settling time {t.settling_time_s * 1e6:.4f} us to {limit_pct:g} % FS, tau "
                     f"{t.tau_s * 1e6:.4f} us fitted on {t.fit_samples} samples from {t.fit_from_v * 1e3:.4g} to "
                     f"{t.fit_to_v * 1e3:.4g} mV, error {measured[f'{name}_error_pct_fs']:.4g} % FS "
                     f"({predicted[f'{name}_error_pct_fs']:.4g} predicted)")
    parts = ", ".join(f"{name} {error:.2f} %" for name, error in errors.items())
    lines += [f"{BENCH}: worst error {worst_error[1]:.4g} % FS ({worst_error[0]}), settling time of "
              f"{worst_time[0]}, tau of {worst_tau[0]}",
              f"{BENCH}: error at the end of phi2 {worst_error[1]:.4g} % FS against {predicted['error_pct_fs']:.4g} "
              f"% FS predicted, {errors['error_pct_fs']:.2f} % off",
              f"pred_err_pct = {max(errors[name] for name in PRED_FIGURES):.6g}",
              f"{BENCH}: prediction error at {corner}: {parts}"]
    return lines


def main(argv=None):
    return runner.main(BENCH, "Codes, residues, settling time, tau and prediction error of a settling run.", judge,
                       RUN_FILES, argv)


if __name__ == "__main__":
    sys.exit(main())
