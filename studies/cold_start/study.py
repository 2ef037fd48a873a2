"""Cold start of mdac_stage from ramped supplies, with no CMFB start held."""
import argparse
import sys
from pathlib import Path

import jinja2

from klamdacsizer import benches, kit
from klamdacsizer.sim import runner, values

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
CELLS = ("mdac_ota", "mdac_array", "mdac_comparator", "mdac_stage")
BENCH = ROOT / "benches" / "current.sp"
CORNERS = ("tt", "ss")
PERIODS = 10
RAMP_US = 1.0
LIMIT_MV = 10.0
# the current bench's conditions that the cold start takes over
CONDITIONS = ("vdd", "ibias", "vcm", "vrefp", "vrefn", "vid", "cload", "period", "phi1", "decision", "phi2", "gap",
              "edge", "p1e_lead", "lat_delay", "lat_end")
# The current bench reads the common mode 1 ns before p2 starts to fall.
BEFORE_P2_FALL_US = 0.001

_ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                          keep_trailing_newline=True)


class StudyError(ValueError):
    """A bench or a log that can't give the cold start's figures."""


def bench_conditions(text, source="benches/current.sp"):
    """{name: SPICE text} of the conditions, each set by exactly one .param of the bench and a number."""
    found = benches.deck_parameters(text)
    conditions = {}
    for name in CONDITIONS:
        settings = found.get(name, [])
        if len(settings) != 1:
            raise StudyError(f"{source}: {len(settings)} .param lines set {name}, not one")
        try:
            benches.spice_number(settings[0])
        except ValueError as error:
            raise StudyError(f"{source}: .param {name}: {error}") from None
        conditions[name] = settings[0]
    return conditions


def period_ends_us(conditions, periods):
    """The instant of each period's common-mode read, from t = 0, in us."""
    number = {name: benches.spice_number(value) * 1e6 for name, value in conditions.items()
              if name in ("period", "phi1", "decision", "phi2")}
    end = number["phi1"] + number["decision"] + number["phi2"] - BEFORE_P2_FALL_US
    return [n * number["period"] + end for n in range(periods)]


def deck(corner, conditions, periods, ramp_us=RAMP_US):
    ends = period_ends_us(conditions, periods)
    return _ENV.get_template("cold_start.sp.j2").render(
        corner=corner, library=kit.library_line(corner), conditions=conditions, ramp_us=f"{ramp_us:g}",
        ends=ends, stop_us=ends[-1] + 2 * BEFORE_P2_FALL_US, vcm=benches.spice_number(conditions["vcm"]))


def errors_mv(log, periods, source):
    """The common-mode error at the end of periods 1 to N, in mV."""
    found = values.read(log, [f"error_{n}_mv" for n in range(1, periods + 1)], source)
    return [found[f"error_{n}_mv"] for n in range(1, periods + 1)]


def ratios(errors):
    """Each error over the one before it; a zero error ends the list, since no ratio follows it."""
    found = []
    for before, after in zip(errors, errors[1:]):
        if before == 0:
            break
        found.append(after / before)
    return found


def step_ratios(errors):
    """Each period's change of the error over the change before it, which the steady offset of the common mode
    leaves out; a zero change ends the list."""
    changes = [after - before for before, after in zip(errors, errors[1:])]
    return ratios(changes)


def periods_to_limit(errors, limit_mv=LIMIT_MV):
    """The first period from which every error lies within the limit; None when the last one does not."""
    count = None
    for n in range(len(errors), 0, -1):
        if abs(errors[n - 1]) > limit_mv:
            break
        count = n
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=kit.CORNERS)
    parser.add_argument("--periods", type=int, default=PERIODS)
    parser.add_argument("--processes", type=int, default=1)
    args = parser.parse_args(argv)
    if args.periods < 2:
        parser.error("the ratio needs two periods at least")

    conditions = bench_conditions(BENCH.read_text())
    jobs = []
    for corner in args.corners:
        folder = Path(args.folder) / corner
        (folder / "cells").mkdir(parents=True, exist_ok=True)
        for name in CELLS:
            (folder / "cells" / f"{name}.spice").write_text((ROOT / "cells" / f"{name}.spice").read_text())
        jobs.append((deck(corner, conditions, args.periods), folder))
    logs = runner.run_many(jobs, args.processes)

    failed = 0
    for corner, log in zip(args.corners, logs):
        errors = errors_mv(log, args.periods, f"{corner} cold start log")
        for n, error in enumerate(errors, 1):
            print(f"{corner}_error_{n}_mv = {error:.3f}")
        for n, ratio in enumerate(ratios(errors), 2):
            print(f"{corner}_ratio_{n} = {ratio:.4f}")
        for n, ratio in enumerate(step_ratios(errors), 3):
            print(f"{corner}_step_ratio_{n} = {ratio:.4f}")
        count = periods_to_limit(errors)
        if count is None:
            print(f"# {corner}: the common mode is not within {LIMIT_MV:g} mV of VCM after {args.periods} periods")
            print(f"{corner}_periods_to_{LIMIT_MV:g}mv = failed")
            failed += 1
        else:
            print(f"{corner}_periods_to_{LIMIT_MV:g}mv = {count}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
