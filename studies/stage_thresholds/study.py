"""Effective thresholds of the whole stage: `python study.py FOLDER [--corners ...] [--thresholds ...]` sizes the
stage (or copies its cells from --cells), runs one ngspice process a corner in FOLDER/CORNER, and prints
'name = value' lines: each threshold's shift from (k - 8) Vref / 8.5 beside the comparator's predicted mean, the
stage's device count and the seconds a conversion takes."""
import argparse
import sys
import time
from pathlib import Path

import jinja2

from klamdacsizer import kit, netlist, spec as specs
from klamdacsizer.gmid import lookup
from klamdacsizer.sim import runner, values
from klamdacsizer.sizing import ladder as ladders, plan, stage

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
SOURCE = "specs/mdac_sky130.toml"
CELLS = ("mdac_ota", "mdac_array", "mdac_comparator", "mdac_stage")
THRESHOLDS = (1, 3, 8, 13, 15)
STEPS = 12              # bisection steps: a window of +-100 mV to 0.05 mV
WINDOW_V = 0.1
PHI1_US = 0.5           # the sample phase of a constant-input conversion, cut as in the benches
PROCESSES = 3

_ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                          keep_trailing_newline=True)


class StudyError(RuntimeError):
    """A run whose figures can't be read as thresholds."""


def cell_texts(design):
    """The four cells as views.py renders them."""
    return {
        "mdac_ota": netlist.render(design.ota.cell, source=SOURCE),
        "mdac_array": netlist.render_template("mdac_array", source=SOURCE, **design.array.context()),
        "mdac_comparator": netlist.render_template("mdac_comparator", source=SOURCE, **design.comparator.context()),
        "mdac_stage": netlist.render_template("mdac_stage", source=SOURCE, **stage.context(design)),
    }


def devices(texts):
    """Devices of the flattened stage: each cell's kit devices, the comparator's fifteen times."""
    def count(text):
        return sum(1 for line in text.splitlines()
                   if line[:1] in "Xx" and any(word.startswith("sky130_fd_pr__") for word in line.split()))
    return (count(texts["mdac_stage"]) + count(texts["mdac_ota"]) + count(texts["mdac_array"])
            + ladders.COMPARATORS * count(texts["mdac_comparator"]))


def deck(design, corner, thresholds, steps, window_v):
    t = design.timing
    period = PHI1_US + t.decision_us + t.phi2_us + t.gap_us
    edges = [n * period - t.gap_us / 2 for n in range(len(thresholds))]
    reads = [n * period + PHI1_US + t.decision_us - 0.01 for n in range(len(thresholds))]
    vcm, vref = plan.VCM_V, plan.VREF_PLAN_V
    return _ENV.get_template("thresholds.sp.j2").render(
        library=kit.library_line(corner), corner=corner, thresholds=thresholds, t=t, period_us=period,
        phi1_us=PHI1_US, edges=edges, reads=reads, stop_us=reads[-1] + 0.005, steps=steps, window=window_v,
        ideal={k: ladders.threshold_v(k, vref) for k in thresholds}, vdd=design.spec["supply.vdd_v"],
        ibias=f"{design.ota.currents['ibias'] * 1e6:g}u", vcm=vcm, vrefp=vcm + vref / 2, vrefn=vcm - vref / 2,
        cload=f"{design.spec['load.backend_ff']:g}f")


def shifts(log, thresholds, window_v, source):
    """{k: shift in mV}; a shift at the edge of the bisection window is an error, not a figure."""
    found = values.read(log, [f"shift_k{k}_mv" for k in thresholds], source)
    for k in thresholds:
        if abs(found[f"shift_k{k}_mv"]) > window_v * 1e3 * 0.999:
            raise StudyError(f"{source}: threshold {k} is at the edge of the +-{window_v * 1e3:g} mV window")
    return {k: found[f"shift_k{k}_mv"] for k in thresholds}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("--corners", nargs="+", default=list(kit.CORNERS), choices=kit.CORNERS)
    parser.add_argument("--thresholds", nargs="+", type=int, default=list(THRESHOLDS))
    parser.add_argument("--steps", type=int, default=STEPS)
    parser.add_argument("--window-mv", type=float, default=WINDOW_V * 1e3)
    parser.add_argument("--cells", help="a folder of rendered cells to run instead of the sizing's")
    parser.add_argument("--tables", default=str(ROOT / "build" / "gmid"))
    parser.add_argument("--processes", type=int, default=PROCESSES)
    args = parser.parse_args(argv)
    if bad := [k for k in args.thresholds if not 1 <= k <= ladders.COMPARATORS]:
        parser.error(f"no threshold {bad[0]}: thresholds are 1 to {ladders.COMPARATORS}")
    if args.steps < 1 or args.window_mv <= 0:
        parser.error("the bisection needs one step at least and a positive window")
    window_v = args.window_mv * 1e-3

    spec = specs.load()
    tables = {corner: {kind: lookup.load(args.tables, kind, corner) for kind in ("nfet", "pfet")}
              for corner in kit.CORNERS}
    design = stage.design(spec, tables)
    texts = ({name: (Path(args.cells) / f"{name}.spice").read_text() for name in CELLS} if args.cells
             else cell_texts(design))
    jobs = []
    for corner in args.corners:
        folder = Path(args.folder) / corner
        (folder / "cells").mkdir(parents=True, exist_ok=True)
        for name, text in texts.items():
            (folder / "cells" / f"{name}.spice").write_text(text)
        jobs.append((deck(design, corner, args.thresholds, args.steps, window_v), folder))
    started = time.monotonic()
    logs = runner.run_many(jobs, args.processes)
    seconds = time.monotonic() - started

    for corner, log in zip(args.corners, logs):
        found = shifts(log, args.thresholds, window_v, f"{corner} thresholds log")
        predicted = design.comparator.threshold_shifts_mv(corner)
        for k in args.thresholds:
            print(f"{corner}_shift_k{k}_mv = {found[k]:.3f}")
            print(f"{corner}_shift_k{k}_pred_mv = {predicted[k]:.3f}")
        print(f"{corner}_shift_worst_mv = {max(found.values(), key=abs):.3f}")
    print(f"devices = {devices(texts)}")
    conversions = args.steps * len(args.thresholds) * len(args.corners)
    # Runs at the same time slow each other, so this is an upper bound of one run alone.
    print(f"seconds_per_conversion = {seconds * min(args.processes, len(jobs)) / conversions:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
