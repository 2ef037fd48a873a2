import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "comparator"))

import study  # noqa: E402

from klamdacsizer import kit  # noqa: E402
from klamdacsizer.sim import runner, values  # noqa: E402

PROCESSES = 3
COMBINED = "$PDK_ROOT/sky130A/libs.tech/combined"
USAGE = "python comparator.py [--processes N] FOLDER [RUN ...]"
RESCAP = {"nom": "typical", "high": "high", "low": "low"}
LIMIT_MV = 30.0


def condition(process, res="nom", cap="nom", temp=27.0, vdd=3.3):
    return {"process": process, "res": res, "cap": cap, "temp": temp, "vdd": vdd}


# runs by name
# The comparator's worst process at 27 C and 3.3 V is sf, with the largest offset at thresholds 1 and 15.
RUNS = {f"{process}_rc_{side}": condition(process, side, side) for process in kit.CORNERS for side in ("high", "low")}
RUNS |= {f"{process}_temp_{name}": condition(process, temp=temp) for process in ("tt", "sf")
         for name, temp in (("m40", -40.0), ("85", 85.0))}
RUNS |= {f"{process}_vdd_{name}": condition(process, vdd=vdd) for process in ("tt", "sf")
         for name, vdd in (("3p0", 3.0), ("3p6", 3.6))}


def header(process, res, cap):
    """The kit's process section with its res and cap parameters and tables replaced by the run's."""
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    continuous = [f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}", "models_global",
                  "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
    lines += [f".include {COMBINED}/continuous/{name}.spice" for name in continuous]
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines += [f".include {COMBINED}/corners/{process}.spice",
              f".include {COMBINED}/corners/{process}/specialized_cells.spice",
              f".include {COMBINED}/rescap/{rescap}.spice", f".include {COMBINED}/rescap/{rescap}__lin.spice"]
    return "\n".join(lines)


def deck_at(text, conditions):
    """A study deck with its library line, temperature and supply set to the run's."""
    line = kit.library_line(conditions["process"])
    if text.count(line) != 1:
        raise SystemExit(f"the study deck does not hold its library line {line!r} once")
    text = text.replace(line, header(conditions["process"], conditions["res"], conditions["cap"])
                        + f"\n.temp {conditions['temp']:g}")
    text, count = re.subn(r"^\.param vdd=\S+", f".param vdd={conditions['vdd']:g}", text, flags=re.M)
    if count != 1:
        raise SystemExit(f"the study deck sets .param vdd {count} times, not once")
    return text


def main(argv):
    processes = PROCESSES
    if argv[:1] == ["--processes"]:
        if len(argv) < 2 or not argv[1].isdigit() or int(argv[1]) < 1:
            print(f"usage: {USAGE}", file=sys.stderr)
            return 2
        processes, argv = int(argv[1]), argv[2:]
    if not argv:
        print(f"usage: {USAGE}", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    names = argv[1:] or list(RUNS)
    if unknown := [name for name in names if name not in RUNS]:
        print(f"unknown runs: {', '.join(unknown)}; known: {', '.join(RUNS)}", file=sys.stderr)
        return 2
    spec, design = study.design()
    jobs = []
    for name in names:
        for deck in ("offsets", "loaded"):
            text, where = study.render(design, spec, RUNS[name]["process"], deck, folder / name / deck)
            jobs.append((deck_at(text, RUNS[name]), where))
    logs = iter(runner.run_many(jobs, processes))
    for name in names:
        conditions = RUNS[name]
        process = conditions["process"]
        offsets, loaded = next(logs), next(logs)
        predicted = design.figures(process)
        print(f"# {name}: {process}, {conditions['vdd']:g} V, {conditions['temp']:g} C, res {conditions['res']}, "
              f"cap {conditions['cap']}")
        found = values.read(offsets, [f"offset_k{k}_mv" for k in study.THRESHOLDS] + ["injection_cm_mv"],
                            f"{name} offsets log")
        found |= values.read(loaded, [f"shift_k{k}_mv" for k in study.THRESHOLDS] + ["current_ua"],
                             f"{name} loaded log")
        stops = []
        for k in study.THRESHOLDS:
            offset = found[f"offset_k{k}_mv"]
            reach = abs(offset) + 3 * predicted[f"k{k}_sigma_with_ladder_mv"]
            print(f"{name}.offset_k{k}_mv = {offset:.4f}")
            print(f"{name}.loaded_shift_k{k}_mv = {found[f'shift_k{k}_mv']:.4f}")
            print(f"{name}.offset_k{k}_3sigma_mv = {reach:.4f}")
            if abs(offset) > study.WINDOW_V * 1e3 * 0.999:
                stops.append(f"threshold {k} at the edge of the bisection window: no decision")
            elif reach > LIMIT_MV:
                stops.append(f"threshold {k}: |offset| + 3 sigma {reach:.2f} mV > {LIMIT_MV:g} mV")
        print(f"{name}.injection_cm_mv = {found['injection_cm_mv']:.4f}")
        print(f"{name}.ladder_current_ua = {found['current_ua']:.4f}")
        print(f"# {name}: {'; '.join(stops) or 'holds'}; sigma is the {process} prediction at 27 C, 3.3 V")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
