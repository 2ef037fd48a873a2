import argparse
import collections
import concurrent.futures
import re
import shutil
import subprocess
import sys
from pathlib import Path

from klamdacsizer import benches, predict
from klamdacsizer.sim import values

BENCHES = ("settling", "current", "conversions")
CURRENT_FIGURES = ("vdd_ua", "ibias_ua", "vrefp_ua", "vrefn_ua", "vcm_ua", "total_ua", "vocm_op_v", "startup_error_mv")
OPTIONS = re.compile(r"^\.options? .*\breltol=.*$", re.MULTILINE)
TRAN = re.compile(r"^tran (\S+) (\S+) (\S+) (\S+)$", re.MULTILINE)
USAGE = {"wall_s": re.compile(r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): (\S+)"),
         "user_s": re.compile(r"User time \(seconds\): (\S+)"),
         "system_s": re.compile(r"System time \(seconds\): (\S+)")}
POINTS = re.compile(r"^\s*Accepted timepoints\s*=\s*(\d+)", re.MULTILINE)
REJECTED = re.compile(r"^\s*Rejected timepoints\s*=\s*(\d+)", re.MULTILINE)


Settings = collections.namedtuple("Settings", "reltol ceiling_ns klu conversions")

# Each bench's runs. The first, ten times tighter in reltol and step ceiling than the bench's settings at commit
# 5edb61e, is the one that the others are compared with. conversions is 0 for the whole deck, else the conversions
# kept.
RUNS = {"settling": [Settings(1e-6, 0.5, True, 0), Settings(1e-5, 5.0, True, 0), Settings(1e-5, 20.0, True, 0),
                     Settings(3e-5, 20.0, True, 0), Settings(3e-5, 50.0, True, 0), Settings(1e-4, 5.0, True, 0),
                     Settings(1e-4, 20.0, True, 0), Settings(1e-4, 50.0, True, 0)],
        "current": [Settings(1e-4, 1.0, False, 0), Settings(1e-3, 10.0, False, 0), Settings(1e-3, 10.0, True, 0),
                    Settings(1e-3, 20.0, True, 0), Settings(1e-3, 50.0, True, 0)],
        "conversions": [Settings(1e-6, 2.0, True, 5), Settings(1e-5, 20.0, True, 5), Settings(1e-4, 20.0, True, 5),
                        Settings(1e-4, 50.0, True, 5), Settings(1e-3, 20.0, True, 5), Settings(1e-3, 50.0, True, 5)]}


def settings_name(settings):
    """The run folder's name: reltol, step ceiling and KLU, and the conversions kept when the deck is cut."""
    name = f"reltol{settings.reltol:g}_ceiling{settings.ceiling_ns:g}ns" + ("_klu" if settings.klu else "")
    return name + (f"_first{settings.conversions}" if settings.conversions else "")


def solver(deck, settings):
    """The deck with its transient's step ceiling, its reltol and its choice of KLU replaced, every other option
    kept."""
    tran = re.findall(r"^tran .*$", deck, re.MULTILINE)
    if len(tran) != 1 or not TRAN.fullmatch(tran[0]):
        raise SystemExit(f"study: the deck has {len(tran)} tran lines, not one with its step ceiling")
    deck = TRAN.sub(lambda m: f"tran {m[1]} {m[2]} {m[3]} {settings.ceiling_ns:g}n", deck)
    options = OPTIONS.findall(deck)
    if len(options) > 1:
        raise SystemExit(f"study: the deck sets reltol on {len(options)} options lines, not one at most")
    kept = [word for word in (options[0].split()[1:] if options else [])
            if not word.lower().startswith("reltol=") and word.lower() != "klu"]
    line = " ".join([".options", f"reltol={settings.reltol:g}"] + kept + (["klu"] if settings.klu else []))
    if options:
        return OPTIONS.sub(line, deck)
    return deck.replace("\n.control\n", f"\n{line}\n.control\n", 1)


def first_conversions(deck, data, count):
    """The conversions deck cut to its first count conversions: the transient ends with them, and the measures
    of the later ones are dropped. Every input changes in the gap before its conversion, so the kept ones see the
    same history as in the whole run."""
    names = data["conversions"]["conversions"]
    if not 0 < count < len(names):
        raise SystemExit(f"study: {count} conversions of {len(names)} can't be kept")
    period = data["conversions"]["conditions"]["period_us"] * 1e-6
    dropped = re.compile(r"\b(?:m_d\d+_)?(" + "|".join(names[count:]) + r")(?:_\w+)?\b")
    lines = [line for line in deck.splitlines() if not (
        line.split()[:1] and line.split()[0] in ("meas", "let", "print") and dropped.search(line))]
    deck = "\n".join(lines) + "\n"
    return TRAN.sub(lambda m: f"tran {m[1]} {count * period:.9g} {m[3]} {m[4]}", deck)


def usage(text):
    found = {}
    for key, pattern in USAGE.items():
        match = pattern.search(text)
        if not match:
            raise SystemExit(f"study: no {key} in the time report")
        words = [float(w) for w in match[1].split(":")]
        found[key] = sum(w * 60 ** n for n, w in enumerate(reversed(words)))
    return found


def run(bench, signoff_out, build, corner, prediction, settings):
    """One run of the bench's deck as signoff wrote it, with the given settings, under /usr/bin/time; then its
    post script, unless the deck is cut."""
    source = signoff_out / "spec" / bench / corner
    folder = build / bench / settings_name(settings)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = (source / "run.sp").read_text()
    try:
        benches.check(deck, predict.read(prediction), bench, str(source / "run.sp"))
    except benches.DeckError as error:
        raise SystemExit(f"study: {error}; run signoff sim again") from None
    deck = solver(deck, settings)
    if settings.conversions:
        deck = first_conversions(deck, predict.read(prediction), settings.conversions)
    if deck.count("\n.endc\n") != 1:
        raise SystemExit(f"study: {source / 'run.sp'} has not one .endc line")
    (folder / "run.sp").write_text(deck.replace("\n.endc\n", "\nrusage all\n.endc\n"))
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    shutil.copy(signoff_out / "spice" / ".spiceinit", folder / ".spiceinit")
    with open(folder / "run.log", "w") as log, open(folder / "time.txt", "w") as report:
        done = subprocess.run(["/usr/bin/time", "-v", "ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=report)
    if done.returncode:
        raise SystemExit(f"study: ngspice failed in {folder}")
    if not settings.conversions:
        with open(folder / "post.txt", "w") as post:
            done = subprocess.run([sys.executable, "-m", f"klamdacsizer.post.{bench}", "--dir", str(folder),
                                   "--corner", corner, "--predict", str(prediction)], stdout=post)
        if done.returncode:
            raise SystemExit(f"study: the post script failed in {folder}")
    return folder


def figures(folder, bench, data):
    """{figure: value} of one run folder: the post script's figures, each measured conversion's figures of a
    settling run, or each residue error of a conversions run, and the run's times and time points."""
    log = (folder / "run.log").read_text()
    found = usage((folder / "time.txt").read_text())
    found["cpu_s"] = found.pop("user_s") + found.pop("system_s")
    points, rejected = POINTS.search(log), REJECTED.search(log)
    if not points or not rejected:
        raise SystemExit(f"study: {folder}/run.log has no time-point counts")
    found["time_points"], found["rejected_points"] = int(points[1]), int(rejected[1])
    post = folder / "post.txt"
    if post.exists():
        text = post.read_text()
        for line in text.splitlines():
            match = re.match(r"^(\w+) = (\S+)$", line)
            if match and re.fullmatch(values.NUMBER, match[2]):
                found[match[1]] = float(match[2])
    if bench == "current":
        found.update(values.read(log, list(CURRENT_FIGURES), str(folder / "run.log")))
    if bench == "settling":
        table = data[bench]
        names = [n for n, m in zip(table["conversions"], table["measured"]) if m]
        wanted = ["error_pct_fs"] + [f"{n}_{figure}" for n in names for figure in ("residue_v", "settled_v",
                                                                                   "error_pct_fs")]
        found.update(values.read(log, wanted, str(folder / "run.log")))
        tails = {}
        for line in post.read_text().splitlines():
            match = re.match(r"^settling: (\w+): .*settling time (\S+) us .*tau (\S+) us", line)
            if match:
                tails[match[1]] = (float(match[2]), float(match[3]))
        if sorted(tails) != sorted(names):
            raise SystemExit(f"study: {post} has the tails of {sorted(tails)}, not of {sorted(names)}")
        for name, (time_us, tau_us) in tails.items():
            found[f"{name}_settling_time_us"], found[f"{name}_tau_us"] = time_us, tau_us
    if bench == "conversions":
        table = data[bench]
        deck = (folder / "run.sp").read_text()
        kept = [n for n in table["conversions"] if re.search(rf"^meas tran {n}_residue_v ", deck, re.MULTILINE)]
        measured = values.read(log, [f"{n}_{figure}" for n in kept for figure in ("residue_v", "code", "vocm_v")],
                               str(folder / "run.log"))
        for name in kept:
            ideal = table["residue_v"][table["conversions"].index(name)]
            found[f"{name}_error_mv"] = (measured[f"{name}_residue_v"] - ideal) * 1e3
            found[f"{name}_code"] = measured[f"{name}_code"]
            found[f"{name}_vocm_v"] = measured[f"{name}_vocm_v"]
    return found


def report(bench, build, prediction):
    """name = value lines of every run of the bench, each figure also as its difference from the first run of
    RUNS, which must be there."""
    data = predict.read(prediction)
    names = [settings_name(settings) for settings in RUNS[bench]]
    folders = [build / bench / name for name in names if (build / bench / name / "time.txt").exists()]
    if not folders or folders[0].name != names[0]:
        raise SystemExit(f"study: no run {names[0]} of {bench} under {build} to compare with")
    results = {p.name: figures(p, bench, data) for p in folders}
    reference = results[names[0]]
    lines = []
    for name, found in results.items():
        for figure, value in found.items():
            lines.append(f"{bench}_{name}_{figure} = {value:.7g}")
            if name != names[0] and figure in reference and not figure.endswith(("_s", "_points")):
                lines.append(f"{bench}_{name}_{figure}_from_{names[0]} = {value - reference[figure]:.4g}")
        if name != names[0]:
            lines += [f"{bench}_{name}_{figure} = {value:.4g}"
                      for figure, value in largest_changes(bench, data, found, reference).items()]
    return lines


def largest_changes(bench, data, found, reference):
    """The largest change from the reference run over the conversions that the row reads: of each measured
    settling conversion's error (residue less settled value, uV), settling time and tau (%), or of each
    conversions residue after the lead (uV)."""
    table = data.get(bench, {})
    if bench == "settling":
        names = [n for n, m in zip(table["conversions"], table["measured"]) if m]
        error = {n: (found[f"{n}_residue_v"] - found[f"{n}_settled_v"]
                     - reference[f"{n}_residue_v"] + reference[f"{n}_settled_v"]) * 1e6 for n in names}
        time = {n: (found[f"{n}_settling_time_us"] / reference[f"{n}_settling_time_us"] - 1) * 100 for n in names}
        tau = {n: (found[f"{n}_tau_us"] / reference[f"{n}_tau_us"] - 1) * 100 for n in names}
        return {"largest_error_change_uv": max(error.values(), key=abs),
                "largest_settling_time_change_pct": max(time.values(), key=abs),
                "largest_tau_change_pct": max(tau.values(), key=abs)}
    if bench == "conversions":
        names = [n for n in table["conversions"][1:] if f"{n}_error_mv" in found and f"{n}_error_mv" in reference]
        if not names:
            raise SystemExit("study: no conversion after the lead in both runs")
        return {"largest_error_change_uv": max(((found[f"{n}_error_mv"] - reference[f"{n}_error_mv"]) * 1e3
                                                for n in names), key=abs)}
    return {}


def main(argv=None):
    parser = argparse.ArgumentParser(description="A stage bench's solver settings against tighter runs.")
    parser.add_argument("action", choices=("run", "all", "report"))
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--signoff-out", type=Path, help="folder of a signoff sim run of the bench")
    parser.add_argument("--build", type=Path, required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--reltol", type=float)
    parser.add_argument("--ceiling-ns", type=float)
    parser.add_argument("--klu", action="store_true")
    parser.add_argument("--conversions", type=int, default=0, help="keep the first N conversions of the deck")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--predict", type=Path, default=predict.PREDICTION_FILE)
    args = parser.parse_args(argv)
    if args.action == "report":
        print("\n".join(report(args.bench, args.build, args.predict)))
        return 0
    if not args.signoff_out:
        raise SystemExit("study: run and all need --signoff-out")
    if args.action == "run":
        if not (args.reltol and args.ceiling_ns):
            raise SystemExit("study: run needs --reltol and --ceiling-ns")
        runs = [Settings(args.reltol, args.ceiling_ns, args.klu, args.conversions)]
    else:
        runs = RUNS[args.bench]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        done = [pool.submit(run, args.bench, args.signoff_out, args.build, args.corner, args.predict, settings)
                for settings in runs]
        for job in done:
            job.result()
    return 0


if __name__ == "__main__":
    sys.exit(main())
