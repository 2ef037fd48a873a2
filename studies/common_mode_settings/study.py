import argparse
import collections
import concurrent.futures
import re
import shutil
import subprocess
import sys
from pathlib import Path

from klamdacsizer import benches, predict, views
from klamdacsizer.post import common_mode
from klamdacsizer.sim import values
from studies.bench_settings.study import usage

BENCH = "common_mode"
DECK = "common_mode.sp"
SPLICE = "* conditions of the sizing\n"
CELLS = ".include cells.spice\n"
ENDC = "\n.endc\n"
POINTS = re.compile(r"^\s*Accepted timepoints\s*=\s*(\d+)", re.MULTILINE)

Settings = collections.namedtuple("Settings", "reltol ceiling_ns periods")

# The first run, the tightest, is the reference that the others are compared with. Each run prints the common mode of
# every period, so a run of 16 periods also gives the figure of each shorter run at its settings.
RUNS = [Settings(1e-7, 1.0, 16), Settings(1e-6, 2.0, 16),
        Settings(3e-6, 10.0, 16), Settings(3e-6, 20.0, 16), Settings(3e-6, 50.0, 16), Settings(3e-6, 100.0, 16),
        Settings(1e-5, 5.0, 16), Settings(1e-5, 10.0, 16), Settings(1e-5, 20.0, 16), Settings(1e-5, 50.0, 16),
        Settings(1e-4, 5.0, 16), Settings(1e-4, 10.0, 16), Settings(1e-4, 20.0, 16),
        Settings(1e-3, 10.0, 16), Settings(1e-3, 50.0, 16)]


def settings_name(settings):
    return f"reltol{settings.reltol:g}_ceiling{settings.ceiling_ns:g}ns_periods{settings.periods}"


def with_settings(data, settings):
    """The prediction data with the bench's reltol, step ceiling and run length replaced."""
    table = dict(data[BENCH])
    conditions = dict(table["conditions"])
    conditions["step_ns"] = settings.ceiling_ns
    conditions["stop_us"] = settings.periods * conditions["period_us"]
    table.update(reltol=settings.reltol, conditions=conditions)
    return {**data, BENCH: table}


def deck(signoff_deck, data):
    """The deck rendered from data, between the kit and cell lines and the closing lines that signoff wrote."""
    head, found, rest = signoff_deck.partition(CELLS)
    tail = rest.partition(ENDC)[2]
    if not found or ENDC not in rest:
        raise SystemExit(f"study: the signoff deck has no line {CELLS.strip()!r} or no {ENDC.strip()!r} after it")
    rendered = benches.render(DECK, data, views.STAGE_CELL, data["spec"]["file"])
    body = rendered.partition(SPLICE)[2].partition(ENDC)[0]
    if not body:
        raise SystemExit(f"study: the rendered deck has no line {SPLICE.strip()!r} or no {ENDC.strip()!r}")
    return head + CELLS + SPLICE + body + "\nrusage all" + ENDC + tail


def run(signoff_out, build, corner, prediction, settings):
    """One run at the given settings under /usr/bin/time, then the bench's post script against the prediction data
    of those settings."""
    source = signoff_out / "spec" / BENCH / corner
    folder = build / settings_name(settings)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    data = with_settings(predict.read(prediction), settings)
    (folder / "run.sp").write_text(deck((source / "run.sp").read_text(), data))
    predict.write(folder / "predict.toml", data, "studies/common_mode_settings/study.py")
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    shutil.copy(signoff_out / "spice" / ".spiceinit", folder / ".spiceinit")
    with open(folder / "run.log", "w") as log, open(folder / "time.txt", "w") as report:
        done = subprocess.run(["/usr/bin/time", "-v", "ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=report)
    if done.returncode:
        raise SystemExit(f"study: ngspice failed in {folder}")
    with open(folder / "post.txt", "w") as post:
        subprocess.run([sys.executable, "-m", "klamdacsizer.post.common_mode", "--dir", str(folder), "--corner",
                        corner, "--predict", str(folder / "predict.toml")], stdout=post, stderr=subprocess.STDOUT)
    return folder


def figures(folder, settings, vcm):
    """The run's times and time points, and the common mode less VCM (mV) at the end of each phase of each
    period."""
    log = (folder / "run.log").read_text()
    found = usage((folder / "time.txt").read_text())
    found["cpu_s"] = found.pop("user_s") + found.pop("system_s")
    points = POINTS.search(log)
    if not points:
        raise SystemExit(f"study: {folder}/run.log has no time-point count")
    found["time_points"] = int(points[1])
    names = [f"vocm_{phase}_{n}_v" for n in range(settings.periods) for phase in common_mode.PHASES]
    measured = values.read(log, names, str(folder / "run.log"))
    for n in range(settings.periods):
        for phase in common_mode.PHASES:
            found[f"{phase}_period{n + 1}_mv"] = (measured[f"vocm_{phase}_{n}_v"] - vcm) * 1e3
    return found


def report(build, prediction):
    """name = value lines of every run: its times, each period's figure and its difference from the reference run's
    figure of its last period, and at the bench's period count the figure and its change from the period before.
    Over that period and every later one, the largest difference from the reference and the largest change from
    one period to the next follow."""
    data = predict.read(prediction)
    vcm = predict.conditions(data, BENCH)["vcm_v"]
    count = common_mode.periods(data)
    runs = [(s, build / settings_name(s)) for s in RUNS if (build / settings_name(s) / "time.txt").exists()]
    if not runs or runs[0][0] != RUNS[0]:
        raise SystemExit(f"study: no run {settings_name(RUNS[0])} under {build} to compare with")
    reference = figures(runs[0][1], RUNS[0], vcm)
    last = {phase: reference[f"{phase}_period{RUNS[0].periods}_mv"] for phase in common_mode.PHASES}
    lines = []
    for settings, folder in runs:
        name = settings_name(settings)
        found = figures(folder, settings, vcm)
        for figure, value in found.items():
            lines.append(f"{name}_{figure} = {value:.7g}")
            phase = figure.partition("_")[0]
            if phase in last:
                lines.append(f"{name}_{figure}_from_reference = {value - last[phase]:.4g}")
        if settings.periods < count:
            continue
        for phase in common_mode.PHASES:
            each = [found[f"{phase}_period{n}_mv"] for n in range(1, settings.periods + 1)]
            largest = max((value - last[phase] for value in each[count - 1:]), key=abs)
            step = max((after - before for before, after in zip(each[count - 2:], each[count - 1:])), key=abs)
            lines += [f"{name}_{phase}_at_{count}_periods_mv = {each[count - 1]:.7g}",
                      f"{name}_{phase}_change_at_{count}_periods_mv = {each[count - 1] - each[count - 2]:.4g}",
                      f"{name}_{phase}_largest_from_reference_from_{count}_periods_mv = {largest:.4g}",
                      f"{name}_{phase}_largest_change_from_{count}_periods_mv = {step:.4g}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="The common-mode bench's solver settings against tighter runs.")
    parser.add_argument("action", choices=("run", "all", "report"))
    parser.add_argument("--signoff-out", type=Path, help="folder of a signoff sim run of the bench")
    parser.add_argument("--build", type=Path, required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--reltol", type=float)
    parser.add_argument("--ceiling-ns", type=float)
    parser.add_argument("--periods", type=int, default=16)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--predict", type=Path, default=predict.PREDICTION_FILE)
    args = parser.parse_args(argv)
    if args.action == "report":
        print("\n".join(report(args.build, args.predict)))
        return 0
    if not args.signoff_out:
        raise SystemExit("study: run and all need --signoff-out")
    if args.action == "run":
        if not (args.reltol and args.ceiling_ns):
            raise SystemExit("study: run needs --reltol and --ceiling-ns")
        runs = [Settings(args.reltol, args.ceiling_ns, args.periods)]
    else:
        runs = RUNS
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        done = [pool.submit(run, args.signoff_out, args.build, args.corner, args.predict, settings)
                for settings in runs]
        for job in done:
            job.result()
    return 0


if __name__ == "__main__":
    sys.exit(main())
